COQUAD range: f0 at the lowest and highest tuning codes
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac -0.5
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

.control
set num_threads=1
* band-pass peak, as in the trim search
ac dec 40 1k 20meg
let bpslope = deriv(mag((v(bpp)-v(bpn))/(v(sp)-v(sn))))
meas ac flow when bpslope=0 fall=1
let f0_low_mhz = flow / 1e6
echo f0_low_mhz = $&f0_low_mhz
op
let high = v(vdd)
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
ac dec 40 1k 20meg
let bpslope = deriv(mag((v(bpp)-v(bpn))/(v(sp)-v(sn))))
meas ac fhigh when bpslope=0 fall=1
let f0_high_mhz = fhigh / 1e6
echo f0_high_mhz = $&f0_high_mhz
.endc

.end
