COQUAD stability: loop gain of every feedback loop by Tian's double injection, code 32, and of the X loops at code 0
.include ../cells/coquad.spice

* the wiring of coquad with each loop opened at its pin pair by a probe (S side s_NAME)
xi1 inp z1p z2n inn z1n z2p x1p x1n s_x1p s_x1n z1p z1n xcm1 s_xcm1 cm1 s_cm1 vg vcm vdd 0 if1 ic1 ix1 coquad_int1
xi2 z1p vcm vcm z1n vcm vcm x2p x2n s_x2p s_x2n z2p z2n xcm2 s_xcm2 cm2 s_cm2 vg vcm vdd 0 if2 ic2 ix2 coquad_int2
xhp x1p x1n hpp hpn s_hpp s_hpn vdd 0 ihp coquad_obuf
xbp z1p z1n bpp bpn s_bpp s_bpn vdd 0 ibp coquad_obuf
xlp z2p z2n lpp lpn s_lpp s_lpn vdd 0 ilp coquad_lpbuf
xdac vref code0 code1 code2 code3 code4 code5 vg vcm vdd 0 coquad_dac
xbias ibias if1 if2 ic1 ic2 ix1 ix2 ihp ibp ilp vdd 0 coquad_bias
cwz1p z1p 0 30f
cwz1n z1n 0 30f
cwz2p z2p 0 30f
cwz2n z2n 0 30f
cwx1p x1p 0 20f
cwx1n x1n 0 20f
cwvg vg 0 40f
cwvcm vcm 0 60f

* probes
vt_x1p s_x1p x1p dc 0 ac 0
it_x1p 0 x1p dc 0 ac 0
vt_x1n s_x1n x1n dc 0 ac 0
it_x1n 0 x1n dc 0 ac 0
vt_x2p s_x2p x2p dc 0 ac 0
it_x2p 0 x2p dc 0 ac 0
vt_x2n s_x2n x2n dc 0 ac 0
it_x2n 0 x2n dc 0 ac 0
vt_cm1 s_cm1 cm1 dc 0 ac 0
it_cm1 0 cm1 dc 0 ac 0
vt_xcm1 s_xcm1 xcm1 dc 0 ac 0
it_xcm1 0 xcm1 dc 0 ac 0
vt_cm2 s_cm2 cm2 dc 0 ac 0
it_cm2 0 cm2 dc 0 ac 0
vt_xcm2 s_xcm2 xcm2 dc 0 ac 0
it_xcm2 0 xcm2 dc 0 ac 0
vt_hpp s_hpp hpp dc 0 ac 0
it_hpp 0 hpp dc 0 ac 0
vt_hpn s_hpn hpn dc 0 ac 0
it_hpn 0 hpn dc 0 ac 0
vt_bpp s_bpp bpp dc 0 ac 0
it_bpp 0 bpp dc 0 ac 0
vt_bpn s_bpn bpn dc 0 ac 0
it_bpn 0 bpn dc 0 ac 0
vt_lpp s_lpp lpp dc 0 ac 0
it_lpp 0 lpp dc 0 ac 0
vt_lpn s_lpn lpn dc 0 ac 0
it_lpn 0 lpn dc 0 ac 0

* bench around it, as in every other bench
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
clhpp hpp 0 2p
clhpn hpn 0 2p
clbpp bpp 0 2p
clbpn bpn 0 2p
cllpp lpp 0 2p
cllpn lpn 0 2p

* Start the operating point on the loop nodes. Without these the DC solution failed at tt, -40 C,
* 1.89 V and ngspice fell back to a transient operating point for every second AC run.
* Every X, Z and output node sits at the input common mode, the CMFB diode gates near 0.78 V.
.nodeset v(x1p)={vicm} v(x1n)={vicm} v(x2p)={vicm} v(x2n)={vicm}
.nodeset v(z1p)={vicm} v(z1n)={vicm} v(z2p)={vicm} v(z2n)={vicm}
.nodeset v(hpp)={vicm} v(hpn)={vicm} v(bpp)={vicm} v(bpn)={vicm} v(lpp)={vicm} v(lpn)={vicm}
.nodeset v(xcm1)=0.78 v(xcm2)=0.78 v(cm1)=0.78 v(cm2)=0.78

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach name xcm1 xcm2 cm1 cm2 hpp hpn bpp bpn lpp lpn
  alter vt_$name acmag = 1
  ac dec 20 10k 2g
  set first = $curplot
  let ivolt = i(vt_$name)
  alter vt_$name acmag = 0
  alter it_$name acmag = 1
  ac dec 20 10k 2g
  alter it_$name acmag = 0
  let vd1 = {$first}.v($name)
  let vs1 = {$first}.v(s_$name)
  let iv1 = {$first}.ivolt
  let vd2 = v($name)
  let vs2 = v(s_$name)
  let iv2 = i(vt_$name)
  wrdata loop_$name vd1 vs1 iv1 vd2 vs2 iv2
end

* x loops span both sides of one amplifier, so both pins are opened and driven in antiphase. They
* are run at code 32 and again at code 0, where the triode pairs load X least and the loops cross
* highest.
foreach code 32 0
  foreach name x1 x2
    alter vt_{$name}p acmag = 1
    alter vt_{$name}n acmag = -1
    ac dec 20 10k 2g
    set first = $curplot
    alter vt_{$name}p acmag = 0
    alter vt_{$name}n acmag = 0
    alter it_{$name}p acmag = 1
    alter it_{$name}n acmag = -1
    ac dec 20 10k 2g
    alter it_{$name}p acmag = 0
    alter it_{$name}n acmag = 0
    let vd1p = {$first}.v({$name}p)
    let vd1n = {$first}.v({$name}n)
    let vs1p = {$first}.v(s_{$name}p)
    let vs1n = {$first}.v(s_{$name}n)
    let vd2p = v({$name}p)
    let vd2n = v({$name}n)
    let vs2p = v(s_{$name}p)
    let vs2n = v(s_{$name}n)
    let iv2p = i(vt_{$name}p)
    let iv2n = i(vt_{$name}n)
    wrdata loop_{$name}_code$code vd1p vd1n vs1p vs1n vd2p vd2n vs2p vs2n iv2p iv2n
  end
  alter vc5 dc = 0
end
.endc

.end
