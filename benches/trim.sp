COQUAD trim: search the tuning code for 1 MHz, fit the two codes either side and keep the nearer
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

* both neighbours are also run with the input common mode 10 mV off either way
.control
set cm_check = 1
set cm_shifts = ( -10 10 )
.endc

.include trim_search.inc

.end
