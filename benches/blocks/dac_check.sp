COQUAD tuning DAC block check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/coquad_dac.spice
.temp 27
.param supply=1.8
.param reference=1.6
.option noinit

vref vref 0 {reference}
vdd vdd 0 dc {supply} pulse({supply} {supply} 1u 100n 100n 1 2)

* code drivers, 1 kohm each
vcode0 drive0 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
vcode1 drive1 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
vcode2 drive2 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
vcode3 drive3 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
vcode4 drive4 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
vcode5 drive5 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k

xdac vref code0 code1 code2 code3 code4 code5 vg vcm vdd 0 coquad_dac

* triode resistor gates on VG, common-mode gates on VCM
cgates vg 0 0.5p
ccm vcm 0 1p

* AC probe for the VG output impedance
iprobe 0 vg dc 0 ac 1

.control
set num_threads=1
set width=120
let supply = @vdd[dc]

* fine codes of the default segment edges in cells/gen_dac.py
let fine_first = 10
let fine_last = 55

* tap table
let code = vector(64)
let vg_code = vector(64)
let vcm_code = vector(64)
let iref_ua = vector(64)
let step_mv = vector(64)
let index = 0
while index lt 64
  let b0 = index - 2*floor(index/2)
  let b1 = floor(index/2) - 2*floor(index/4)
  let b2 = floor(index/4) - 2*floor(index/8)
  let b3 = floor(index/8) - 2*floor(index/16)
  let b4 = floor(index/16) - 2*floor(index/32)
  let b5 = floor(index/32)
  alter vcode0 dc = supply*b0
  alter vcode1 dc = supply*b1
  alter vcode2 dc = supply*b2
  alter vcode3 dc = supply*b3
  alter vcode4 dc = supply*b4
  alter vcode5 dc = supply*b5
  op
  let code[index] = index
  let vg_code[index] = v(vg)
  let vcm_code[index] = v(vcm)
  let iref_ua[index] = -i(vref)*1e6
  if index gt 0
    let step_mv[index] = (vg_code[index] - vg_code[index - 1])*1e3
  end
  destroy
  let index = index + 1
end
print code vg_code step_mv vcm_code iref_ua

let fine_max = 0
let index = fine_first + 1
while index le fine_last
  if step_mv[index] gt fine_max
    let fine_max = step_mv[index]
  end
  let index = index + 1
end
let steps_all = step_mv[1,63]
let step_min = vecmin(steps_all)
let step_max = vecmax(steps_all)
let vcm_value = vcm_code[0]
let iref_max = vecmax(iref_ua)
echo "fine_step_max_mv $&fine_max"
echo "step_min_mv $&step_min"
echo "step_max_mv $&step_max"
echo "vcm_v $&vcm_value"
echo "iref_max_ua $&iref_max"

* VG output impedance at 1 kHz, codes 0, 32 and 63
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
ac lin 1 1k 1k
let zout = mag(v(vg))/1e3
echo "zout_code0_kohm $&zout"
destroy
alter vcode5 dc = supply
ac lin 1 1k 1k
let zout = mag(v(vg))/1e3
echo "zout_code32_kohm $&zout"
destroy
alter vcode0 dc = supply
alter vcode1 dc = supply
alter vcode2 dc = supply
alter vcode3 dc = supply
alter vcode4 dc = supply
ac lin 1 1k 1k
let zout = mag(v(vg))/1e3
echo "zout_code63_kohm $&zout"
destroy

* code steps at 1 us, VG within 1 mV of the final tap
let start = 0
let finish = 32
let final_vg = vg_code[33]
alter @vcode0[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode1[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode2[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode3[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode4[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode5[pulse] = [ $&supply $&supply 1u 1n 1n 10u 20u ]
tran 1n 4u
let late = time*(abs(v(vg) - const.final_vg) gt 1m)
let settle_ns = (vecmax(late) - 1u)*1e9
echo "settle_32_33_ns $&settle_ns"
destroy

let final_vg = vg_code[63]
alter @vcode0[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode1[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode2[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode3[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode4[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
alter @vcode5[pulse] = [ 0 $&supply 1u 1n 1n 10u 20u ]
tran 1n 4u
let late = time*(abs(v(vg) - const.final_vg) gt 1m)
let settle_ns = (vecmax(late) - 1u)*1e9
echo "settle_0_63_ns $&settle_ns"
destroy

let final_vg = vg_code[0]
alter @vcode0[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
alter @vcode1[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
alter @vcode2[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
alter @vcode3[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
alter @vcode4[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
alter @vcode5[pulse] = [ $&supply 0 1u 1n 1n 10u 20u ]
tran 1n 4u
let late = time*(abs(v(vg) - const.final_vg) gt 1m)
let settle_ns = (vecmax(late) - 1u)*1e9
echo "settle_63_0_ns $&settle_ns"
destroy

* power-up at code 0, VREF present and VDD ramped from 0 V at 1 us in 100 ns
let final_vg = vg_code[0]
alter @vcode0[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode1[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode2[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode3[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode4[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vcode5[pulse] = [ 0 0 1u 1n 1n 10u 20u ]
alter @vdd[pulse] = [ 0 $&supply 1u 100n 100n 10u 20u ]
tran 1n 4u
let iref_off = -i(vref)[0]*1e6
let iref_peak = vecmax(abs(i(vref)))*1e6
let vg_off = v(vg)[0]
let vcm_off = v(vcm)[0]
let late = time*(abs(v(vg) - const.final_vg) gt 1m)
let settle_ns = (vecmax(late) - 1.1u)*1e9
echo "powerup_iref_vdd0_ua $&iref_off"
echo "powerup_iref_peak_ua $&iref_peak"
echo "powerup_vg_vdd0_v $&vg_off"
echo "powerup_vcm_vdd0_v $&vcm_off"
echo "settle_powerup_ns $&settle_ns"
.endc
.end
