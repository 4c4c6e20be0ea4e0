COQUAD model block deck: conveyors, output buffer and bias with their inputs and Z nodes held by sources
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vm1 vdd vdd1 0
vm2 vdd vdd2 0
vmhp vdd vddhp 0
vmbp vdd vddbp 0
vmlp vdd vddlp 0
ibias vdd ibias {ibias}
vcm vcm 0 @VCM@
vg vg 0 @VG@

xbias ibias if1 if2 ic1 ic2 ix1 ix2 ihp ibp ilp vdd 0 coquad_bias

* first conveyor, every Y input on its own source
vyap1 yap1 0 dc @VCM@ ac 0
vyan1 yan1 0 dc @VCM@ ac 0 180
vybp1 ybp1 0 dc @VCM@ ac 0
vybn1 ybn1 0 dc @VCM@ ac 0 180
vycp1 ycp1 0 dc @VCM@ ac 0
vycn1 ycn1 0 dc @VCM@ ac 0 180
vzp1 zp1 0 dc @VCM@ ac 0
vzn1 zn1 0 dc @VCM@ ac 0 180
xi1 yap1 ybp1 ycp1 yan1 ybn1 ycn1 xp1 xn1 xp1 xn1 zp1 zn1 xcm1 xcm1 cm1 cm1 vg vcm vdd1 0 if1 ic1 ix1 coquad_int1

* second conveyor, YB and YC on VCM as in the filter
vyap2 yap2 0 dc @VCM@ ac 0
vyan2 yan2 0 dc @VCM@ ac 0 180
vzp2 zp2 0 dc @VCM@ ac 0
vzn2 zn2 0 dc @VCM@ ac 0 180
xi2 yap2 vcm vcm yan2 vcm vcm xp2 xn2 xp2 xn2 zp2 zn2 xcm2 xcm2 cm2 cm2 vg vcm vdd2 0 if2 ic2 ix2 coquad_int2

* output buffers into 2 pF, the band-pass one measured
vbp bpin 0 dc @VCM@ ac 0
vbn bnin 0 dc @VCM@ ac 0 180
xhp vcm vcm hpp hpn hpp hpn vddhp 0 ihp coquad_obuf
xbp bpin bnin bpp bpn bpp bpn vddbp 0 ibp coquad_obuf
xlp vcm vcm lpp lpn lpp lpn vddlp 0 ilp coquad_lpbuf
clhpp hpp 0 2p
clhpn hpn 0 2p
clbpp bpp 0 2p
clbpn bpn 0 2p
cllpp lpp 0 2p
cllpn lpn 0 2p

* one MIM unit of each size drawn on a Z node
@MIM@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the operating point can land a common-mode loop in a wrong state unseen, so settle in time
tran 20n 20u
meas tran idd1 avg i(vm1) from=15u to=20u
meas tran idd2 avg i(vm2) from=15u to=20u
meas tran iddhp avg i(vmhp) from=15u to=20u
meas tran iddbp avg i(vmbp) from=15u to=20u
meas tran iddlp avg i(vmlp) from=15u to=20u
let iz1 = i(vzp1) - i(vzn1)
let iz2 = i(vzp2) - i(vzn2)
meas tran iz1off avg iz1 from=15u to=20u
meas tran iz2off avg iz2 from=15u to=20u
let vlpbuf = v(lpp) - v(lpn)
meas tran lpbufoff avg vlpbuf from=15u to=20u
echo block_idd_int1_a = $&idd1
echo block_idd_int2_a = $&idd2
echo block_idd_obuf_hp_a = $&iddhp
echo block_idd_obuf_bp_a = $&iddbp
echo block_idd_obuf_lp_a = $&iddlp
echo block_z1_offset_a = $&iz1off
echo block_z2_offset_a = $&iz2off
echo block_lpbuf_offset_v = $&lpbufoff
destroy all

* YB of the first conveyor and YA of the second, differential, at two gate voltages
* Driven on YB, the first conveyor's XS gates move apart from its YA gates as they do in the
* filter, and the X follower conveys their gate current to Z. The second conveyor is driven on
* YA, which its XS gates follow.
alter @vybp1[acmag] = 0.5
alter @vybn1[acmag] = 0.5
alter @vyap2[acmag] = 0.5
alter @vyan2[acmag] = 0.5
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
foreach side 1 2
  if $side = 1
    alter vg dc = @VGLOW@
  else
    alter vg dc = @VGHIGH@
  end
  ac dec 40 10k 20meg
  let yb1 = v(ybp1) - v(ybn1)
  let x1 = v(xp1) - v(xn1)
  let z1 = i(vzp1) - i(vzn1)
  let ib1 = -(i(vybp1) - i(vybn1))
  let if1 = i(vycp1) - i(vycn1)
  let ya2 = v(yap2) - v(yan2)
  let x2 = v(xp2) - v(xn2)
  let z2 = i(vzp2) - i(vzn2)
  let ia2 = -(i(vyap2) - i(vyan2))
  let bufy = v(bpin) - v(bnin)
  let bufi = -(i(vbp) - i(vbn))
  let bufo = v(bpp) - v(bpn)
  wrdata conveyor_y$side yb1 x1 z1 ib1 if1 ya2 x2 z2 ia2 bufy bufi bufo
  destroy all
end
alter vg dc = @VG@
alter @vybp1[acmag] = 0
alter @vybn1[acmag] = 0
alter @vyap2[acmag] = 0
alter @vyan2[acmag] = 0
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0

* YC of the first conveyor, differential: its gates to ground
alter @vycp1[acmag] = 0.5
alter @vycn1[acmag] = 0.5
ac dec 40 10k 20meg
let yc1 = v(ycp1) - v(ycn1)
let ic1 = -(i(vycp1) - i(vycn1))
let ifc1 = i(vybp1) - i(vybn1)
wrdata conveyor_yc yc1 ic1 ifc1
destroy all
alter @vycp1[acmag] = 0
alter @vycn1[acmag] = 0

* differential Z drive: output admittance
alter @vzp1[acmag] = 0.5
alter @vzn1[acmag] = 0.5
alter @vzp2[acmag] = 0.5
alter @vzn2[acmag] = 0.5
ac dec 40 10k 20meg
let vz1 = v(zp1) - v(zn1)
let iz1 = -(i(vzp1) - i(vzn1))
let vz2 = v(zp2) - v(zn2)
let iz2 = -(i(vzp2) - i(vzn2))
wrdata conveyor_z vz1 iz1 vz2 iz2
destroy all
alter @vzp1[acmag] = 0
alter @vzn1[acmag] = 0
alter @vzp2[acmag] = 0
alter @vzn2[acmag] = 0

* one MIM unit of each size
@MIMRUN@
.endc

.end
