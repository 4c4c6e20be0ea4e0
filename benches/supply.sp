COQUAD supply: settled current from VDD at code 32, bias reference included
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 {vicm}
vsn sn 0 {vicm}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}

.control
set num_threads=1
save i(vdd) i(vref)
tran 20n 20u
meas tran iddavg avg i(vdd) from=15u to=20u
meas tran irefavg avg i(vref) from=15u to=20u
let idd_ma = -1000 * iddavg
let iref_ua = -1e6 * irefavg
echo idd_ma = $&idd_ma
echo iref_ua = $&iref_ua
.endc

.end
