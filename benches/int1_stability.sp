COQUAD int1_stability: differential loop gain of the X followers of coquad_int1, loaded as in the filter
.include ../cells/coquad_fdccii.spice
.include ../cells/coquad_cmfb.spice
.include ../cells/coquad_int2.spice
.include ../cells/coquad_obuf.spice
.include ../cells/coquad_dac.spice
.include ../cells/coquad_bias.spice

* first integrator with its X loop opened at XSP and XSN; no low-pass feedback on YC
xi1 inp z1p vcm inn z1n vcm x1p x1n s_x1p s_x1n z1p z1n xcm1 xcm1 cm1 cm1 vg vcm vdd 0 if1 ic1 ix1 coquad_int1

* its loads: the high-pass and band-pass buffers and the second integrator's inputs
xi2 z1p vcm vcm z1n vcm vcm x2p x2n x2p x2n z2p z2n xcm2 xcm2 cm2 cm2 vg vcm vdd 0 if2 ic2 ix2 coquad_int2
xhp x1p x1n hpp hpn hpp hpn vdd 0 ihp coquad_obuf
xbp z1p z1n bpp bpn bpp bpn vdd 0 ibp coquad_obuf
clhpp hpp 0 2p
clhpn hpn 0 2p
clbpp bpp 0 2p
clbpn bpn 0 2p

* tuning and bias as in the filter, code 32; the low-pass buffer branch is parked on VDD
xdac vref code0 code1 code2 code3 code4 code5 vg vcm vdd 0 coquad_dac
xbias ibias if1 if2 ic1 ic2 ix1 ix2 ihp ibp vdd vdd 0 coquad_bias

* estimated wire load between blocks
cwz1p z1p 0 30f
cwz1n z1n 0 30f
cwx1p x1p 0 20f
cwx1n x1n 0 20f
cwvg vg 0 40f
cwvcm vcm 0 60f

* probes
vt_x1p s_x1p x1p dc 0 ac 0
it_x1p 0 x1p dc 0 ac 0
vt_x1n s_x1n x1n dc 0 ac 0
it_x1n 0 x1n dc 0 ac 0

* sources
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp inp 1k
rsn sn inn 1k
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 c5 0 {vdd}
rc5 c5 code5 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the loop spans both sides of one amplifier, so both pins are opened and driven in antiphase
alter vt_x1p acmag = 1
alter vt_x1n acmag = -1
ac dec 20 10k 2g
set first = $curplot
alter vt_x1p acmag = 0
alter vt_x1n acmag = 0
alter it_x1p acmag = 1
alter it_x1n acmag = -1
ac dec 20 10k 2g
let vd1p = {$first}.v(x1p)
let vd1n = {$first}.v(x1n)
let vs1p = {$first}.v(s_x1p)
let vs1n = {$first}.v(s_x1n)
let vd2p = v(x1p)
let vd2n = v(x1n)
let vs2p = v(s_x1p)
let vs2n = v(s_x1n)
let iv2p = i(vt_x1p)
let iv2n = i(vt_x1n)
wrdata loop_x1 vd1p vd1n vs1p vs1n vd2p vd2n vs2p vs2n iv2p iv2n
.endc

.end
