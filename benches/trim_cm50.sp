COQUAD trim at 50 mV of input common mode: the trim search, then both neighbours with the input common mode 50 mV off VCM either way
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

* A bench of its own, because at ss_cold the +50 mV response carries a real pole inside the band
* that the fit refuses, and that must not void the trimmed f0 and Q.
.control
set cm_check = 1
set cm_shifts = ( -50 50 )
.endc

.include trim_search.inc

.end
