COQUAD model check: the whole filter on transistors, AC at the codes that the model is compared at
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coquad.spice

xdut vdd 0 inp inn hpp hpn bpp bpn lpp lpn vref ibias code0 code1 code2 code3 code4 code5 vcm coquad

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}

* 1 kohm source on each input
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* code pins through 1 kohm
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k

* next stage, 2 pF on every output
clhpp hpp 0 2p
clhpn hpn 0 2p
clbpp bpp 0 2p
clbpn bpn 0 2p
cllpp lpp 0 2p
cllpn lpn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @VDD@
foreach code @CODES@
  alter vc0 dc = supply * ($code - 2 * floor($code / 2))
  alter vc1 dc = supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vc2 dc = supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vc3 dc = supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vc4 dc = supply * (floor($code / 16) - 2 * floor($code / 32))
  alter vc5 dc = supply * floor($code / 32)
  ac dec 40 10k 20meg
  let in = v(sp) - v(sn)
  let lp = v(lpp) - v(lpn)
  let bp = v(bpp) - v(bpn)
  let hp = v(hpp) - v(hpn)
  wrdata filter_code$code in lp bp hp
  destroy all
end
.endc

.end
