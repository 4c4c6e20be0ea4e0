COQUAD vcm_load: VCM pin voltage with 0 and 1 uA drawn from it, code 32, inputs at the common mode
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

* the load: nothing for 10 us, then 1 uA out of the pin for 10 us
iload vcm 0 pwl(0 0 10u 0 10.1u 1u)

.control
set num_threads=1
save vcm xdut.vg lpp lpn
* from a transient, as the offset bench, so that no operating point fallback sets the loops
tran 20n 20u
meas tran vcm0 avg v(vcm) from=8u to=10u
meas tran vcm1 avg v(vcm) from=18u to=20u
meas tran vg0 avg v(xdut.vg) from=8u to=10u
meas tran vg1 avg v(xdut.vg) from=18u to=20u
meas tran lp0 avg v(lpp) from=8u to=10u
meas tran lp1 avg v(lpp) from=18u to=20u
* The string is linear, so the shift per uA gives the current of any other shift.
let vcm_v = vcm0
let vcm_shift_mv_per_ua = 1000 * (vcm0 - vcm1)
let vcm_10mv_ua = 10 / vcm_shift_mv_per_ua
let vg_shift_mv_per_ua = 1000 * (vg0 - vg1)
let lp_cm_shift_mv_per_ua = 1000 * (lp0 - lp1)
echo vcm_v = $&vcm_v
echo vcm_shift_mv_per_ua = $&vcm_shift_mv_per_ua
echo vcm_10mv_ua = $&vcm_10mv_ua
echo vg_shift_mv_per_ua = $&vg_shift_mv_per_ua
echo lp_cm_shift_mv_per_ua = $&lp_cm_shift_mv_per_ua
.endc

.end
