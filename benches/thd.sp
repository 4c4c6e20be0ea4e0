COQUAD thd: trim, then a 100 kHz tone of 200 mVpp differential at the low-pass output
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 dc {vicm} ac 0.5 sin({vicm} 0.05 100k)
vsn sn 0 dc {vicm} ac -0.5 sin({vicm} -0.05 100k)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

.control
set cm_check = 0
.endc

.include trim_search.inc

.control
* the search left the code pins at its choice
save lpp lpn
tran 5n 40u 0 5n
let lp = v(lpp)-v(lpn)
wrdata thd_tran.txt lp
.endc

.end
