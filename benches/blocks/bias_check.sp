* coquad_bias block check

* The control section loads the library section bench of this file once per
* corner, so the deck must be run from its own folder. The wrapper subcircuit
* is never placed and only keeps the section out of the first parse.
.subckt bias_sections
.lib bench
.include ../../cells/coquad_bias.spice

vdd vdd 0 {vsup}

* outputs held at a common pin voltage, vdd - vdrop
ibias vdd ibias 10u
vdrop vdd pin 0.75
vmif1 pin if1 0
vmif2 pin if2 0
vmic1 pin ic1 0
vmic2 pin ic2 0
vmihp pin ihp 0
vmibp pin ibp 0
vmilp pin ilp 0
xbias ibias if1 if2 ic1 ic2 ihp ibp ilp vdd 0 coquad_bias

* supply ramp, outputs into the block bias diodes
vramp vddr 0 pwl(0 0 2u {vsup})
ibr vddr ibiasr pwl(0 0 2u 10u)
xramp ibiasr rf1 rf2 rc1 rc2 rhp rbp rlp vddr 0 coquad_bias
vmrf1 df1 rf1 0
vmrf2 df2 rf2 0
vmrc1 dc1 rc1 0
vmrc2 dc2 rc2 0
vmrhp dhp rhp 0
vmrbp dbp rbp 0
vmrlp dlp rlp 0
xdf1 df1 df1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdf2 df2 df2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdc1 dc1 dc1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdc2 dc2 dc2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdhp dhp dhp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbp dbp dbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlp dlp dlp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.endl bench
.ends bias_sections

.control
set num_threads=1
setcs sourcepath = ( /opt/pdk/sky130A/libs.tech/combined . )

set names = ( tt ss_hot ff_cold ss_cold )
set fets = ( tt ss ff ss )
set rescaps = ( nom high low high )
set temps = ( 27 85 -40 -40 )
set vsups = ( 1.8 1.71 1.89 1.71 )

foreach k 1 2 3 4
  remcirc
  circbyline * coquad_bias $names[$k]
  circbyline .param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include continuous/parameters_fet_$fets[$k].spice
  circbyline .include continuous/parameters_res_$rescaps[$k].spice
  circbyline .include continuous/parameters_cap_$rescaps[$k].spice
  circbyline .include continuous/models_global.spice
  circbyline .include continuous/models_fet.spice
  circbyline .include continuous/models_resistors.spice
  circbyline .include continuous/models_capacitors.spice
  circbyline .temp $temps[$k]
  circbyline .param vsup=$vsups[$k]
  circbyline .lib bias_check.sp bench
  circbyline .end

  echo
  echo "corner $names[$k]"

  * operating point
  op
  let x = v(ibias)
  echo "  ibias pin                      $&x V"
  let x = v(xbias.zin)
  echo "  mirror drain, input            $&x V"

  * output current against vdd - pin voltage
  dc vdrop 0.3 1.2 0.01
  echo "  output  at 0.6 V   0.75 V   0.9 V   worst over 0.6 to 0.9 V"
  set worst = 0
  foreach o if1 if2 ic1 ic2 ihp ibp ilp
    let io = i(vm$o)*1e6
    meas dc a06 find io at=0.6
    meas dc a075 find io at=0.75
    meas dc a09 find io at=0.9
    meas dc amax max io from=0.6 to=0.9
    meas dc amin min io from=0.6 to=0.9
    let dev = 100*max(abs(amax - 5), abs(amin - 5))/5
    echo "  $o     $&a06 $&a075 $&a09 uA  $&dev %"
    let x = max($worst, dev)
    set worst = "$&x"
  end
  echo "  worst output error, 0.6 to 0.9 V   $worst %"
  meas dc wide_min min i(vmihp) from=0.4 to=1.2
  meas dc wide_max max i(vmihp) from=0.4 to=1.2
  let lo = wide_min*1e6
  let hi = wide_max*1e6
  echo "  ihp over 0.4 to 1.2 V          $&lo to $&hi uA"

  * supply ramp
  tran 10n 10u
  echo "  ramp, output currents at 10 us and vdd - pin"
  foreach o f1 f2 c1 c2 hp bp lp
    meas tran ir find i(vmr$o) at=10u
    meas tran vr find v(d$o) at=10u
    let x = ir*1e6
    let y = $vsups[$k] - vr
    echo "  i$o     $&x uA   $&y V"
  end
end

* output mismatch at tt
setseed 17
echo
echo "mismatch at tt, 30 samples, all seven outputs at vdd - 0.75 V"
set m_sum = 0
set m_sumsq = 0
foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  remcirc
  circbyline * coquad_bias mismatch
  circbyline .param mc_mm_switch=1 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
  circbyline .include continuous/parameters_fet_tt.spice
  circbyline .include continuous/parameters_res_nom.spice
  circbyline .include continuous/parameters_cap_nom.spice
  circbyline .include continuous/models_global.spice
  circbyline .include continuous/models_fet.spice
  circbyline .include continuous/models_resistors.spice
  circbyline .include continuous/models_capacitors.spice
  circbyline .temp 27
  circbyline .param vsup=1.8
  circbyline .lib bias_check.sp bench
  circbyline .end
  op
  foreach o if1 if2 ic1 ic2 ihp ibp ilp
    let e = 100*(i(vm$o)/5u - 1)
    let x = $m_sum + e
    set m_sum = "$&x"
    let x = $m_sumsq + e^2
    set m_sumsq = "$&x"
  end
end
let mean = $m_sum/210
let sigma = sqrt($m_sumsq/210 - mean^2)
echo "  output error mean, sigma       $&mean $&sigma %"
.endc

.end
