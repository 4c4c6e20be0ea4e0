COQUAD model block deck: tuning DAC taps at every code
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vmdac vdd vddd 0
vref vref 0 {vref}

* code pins through 1 kohm, as in the filter benches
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

xdac vref code0 code1 code2 code3 code4 code5 vg vcm vddd 0 coquad_dac

.control
set num_threads=1
let supply = @VDD@
let code = 0
while code < 64
  alter vc0 dc = supply * (code - 2 * floor(code / 2))
  alter vc1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vc2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vc3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vc4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vc5 dc = supply * floor(code / 32)
  op
  let tap = v(vg)
  echo dac_vg $&code $&tap
  if code = 32
    let level = v(vcm)
    let drawn = -i(vmdac)
    let reference = -i(vref)
    echo dac_vcm_v = $&level
    echo dac_idd_a = $&drawn
    echo dac_iref_a = $&reference
  end
  destroy all
  let code = code + 1
end
.endc

.end
