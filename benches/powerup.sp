COQUAD powerup: VDD and VREF ramp together from 0 V, then 100 kHz and 10 MHz tones at the reset code
.include coquad_tb.inc

vdd vdd 0 pwl(0 0 5u {vdd})
vref vref 0 pwl(0 0 5u {vref})
ibias vdd ibias pwl(0 0 5u {ibias})

* two tones of 100 mVpp differential each
vsp1 sp spm sin(0 0.025 100k 20u)
vsp2 spm 0 sin({vicm} 0.025 10meg 20u)
vsn1 sn snm sin(0 -0.025 100k 20u)
vsn2 snm 0 sin({vicm} -0.025 10meg 20u)

* code 32 from the reset register, which follows VDD
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn lpp lpn hpp hpn
tran 4n 60u 0 4n uic
let in = v(sp)-v(sn)
let lp = v(lpp)-v(lpn)
let hp = v(hpp)-v(hpn)
wrdata powerup_tran.txt in lp hp
.endc

.end
