COQUAD offset: differential low-pass output at code 32 with both inputs at the common mode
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
* the operating point can land the feedback loops in a wrong state unseen, so settle in time
save lpp lpn vcm xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 20n 30u
let lp = v(lpp)-v(lpn)
let r1 = v(xdut.x1p)-v(xdut.x1n)
meas tran lpavg avg lp from=25u to=30u
meas tran r1avg avg r1 from=25u to=30u
let x1cm = (v(xdut.x1p)+v(xdut.x1n))/2 - v(vcm)
let x2cm = (v(xdut.x2p)+v(xdut.x2n))/2 - v(vcm)
meas tran x1avg avg x1cm from=25u to=30u
meas tran x2avg avg x2cm from=25u to=30u
let vos_mv = 1000 * lpavg
let vr1_mv = 1000 * r1avg
echo vos_mv = $&vos_mv
echo vr1_mv = $&vr1_mv
let x1_cm_mv = 1000 * x1avg
let x2_cm_mv = 1000 * x2avg
echo x1_cm_mv = $&x1_cm_mv
echo x2_cm_mv = $&x2_cm_mv
.endc

.end
