COQUAD cmrr: low-pass gain to a differential and to a common-mode input at 10 kHz, code 32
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
vc5 c5 0 {vdd}

.control
set num_threads=1
ac lin 1 10k 10k
let differential = mag((v(lpp)-v(lpn))/(v(sp)-v(sn)))
set gain_dm = "$&differential"
alter vsn ac = 0.5
ac lin 1 10k 10k
let common = mag((v(lpp)-v(lpn))/v(sp))
let cmrr_db = 20*log10($gain_dm / common)
let dm_gain_db = 20*log10($gain_dm)
echo cmrr_db = $&cmrr_db
echo dm_gain_db = $&dm_gain_db
.endc

.end
