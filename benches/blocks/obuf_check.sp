* coquad_obuf block check

* The control section loads the library section bench of this file once per
* corner, so the deck must be run from its own folder. The wrapper subcircuit
* is never placed and only keeps the section out of the first parse.
.subckt obuf_sections
.lib bench
.include ../../cells/coquad_obuf.spice
.include ../../cells/coquad_bias.spice
.options reltol=1e-4 abstol=1e-13 vntol=1e-7

vdd vdd 0 {vsup}

* closed loop, both sides
vmeas vdd vddc 0
ibc ibc 0 5u
vinp inp 0 dc 0.5 ac 1 sin(0.5 0.05 100k)
vinn inn 0 dc 0.5 ac 1 180 sin(0.5 -0.05 100k)
xclosed inp inn outp outn outp outn vddc 0 ibc coquad_obuf
clp outp 0 2p
cln outn 0 2p
cwp outp 0 0.1p $ estimated wire load
cwn outn 0 0.1p $ estimated wire load

* p side opened at fbp, dc loop closed through lbreak
ibl ibl 0 5u
vlin lin 0 0.5
xloop lin lin lop lon lfb lon vdd 0 ibl coquad_obuf
clop lop 0 2p
clon lon 0 2p
cwlp lop 0 0.1p $ estimated wire load
cwln lon 0 0.1p $ estimated wire load
lbreak lop lfb 1g
cbreak lfb linj 1
vinj linj 0 dc 0 ac 1

* supply ramp with the bias block
vramp vddr 0 pwl(0 0 2u {vsup})
vmramp vddr vddro 0
ibr vddr ibiasr pwl(0 0 2u 10u)
xbiasr ibiasr spare1 spare2 spare3 spare4 ibro spare6 spare7 vddr 0 coquad_bias
xspare1 spare1 spare1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspare2 spare2 spare2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspare3 spare3 spare3 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspare4 spare4 spare4 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspare6 spare6 spare6 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspare7 spare7 spare7 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vrin rin 0 0.5
xramp rin rin rop ron rop ron vddro 0 ibro coquad_obuf
crp rop 0 2.1p $ 2 pF plus estimated wire load
crn ron 0 2.1p $ 2 pF plus estimated wire load
.endl bench
.ends obuf_sections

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
  circbyline * coquad_obuf $names[$k]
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
  circbyline .lib obuf_check.sp bench
  circbyline .end

  * operating point
  op
  let x = i(vmeas)*1e6/2
  set r_idd = "$&x"
  let x = v(vdd) - v(ibc)
  set r_vib = "$&x"
  let x = (v(outp) - v(inp))*1e3
  set r_vosp = "$&x"
  let x = (v(outn) - v(inn))*1e3
  set r_vosn = "$&x"

  * dc transfer, p side
  dc vinp 0.3 0.7 0.005
  meas dc o35 find v(outp) at=0.35
  meas dc o45 find v(outp) at=0.45
  meas dc o55 find v(outp) at=0.55
  meas dc o65 find v(outp) at=0.65
  let x = (1 - (o55 - o45)/0.1)*100
  set r_gerr = "$&x"
  let x = (1 - (o65 - o35)/0.3)*100
  set r_gerrw = "$&x"

  * closed-loop and loop-gain response
  ac dec 50 1k 1g
  let hdb = vdb(outp)
  let hph = 180/pi*cph(v(outp))
  meas ac h0 find hdb at=1k
  meas ac h1 find hdb at=1meg
  meas ac h10 find hdb at=10meg
  meas ac hmax max hdb
  meas ac ph1 find hph at=1meg
  meas ac ph10 find hph at=10meg
  let cin = -imag(i(vinp))/(2*pi*frequency)
  meas ac cin1 find cin at=1meg
  let loopg = -v(lop)/v(lfb)
  let ldb = db(loopg)
  let lph = 180/pi*cph(loopg)
  meas ac a0 find ldb at=1k
  meas ac fu when ldb=0
  meas ac lphu find lph when ldb=0
  let x = h1 - h0
  set r_g1 = "$&x"
  let x = h10 - h0
  set r_g10 = "$&x"
  let x = hmax - h0
  set r_peak = "$&x"
  set r_ph1 = "$&ph1"
  set r_ph10 = "$&ph10"
  let x = cin1*1e15
  set r_cin = "$&x"
  set r_a0 = "$&a0"
  let x = fu/1e6
  set r_fu = "$&x"
  let x = 180 + lphu
  set r_pm = "$&x"

  * start-up from a supply ramp
  tran 10n 20u
  let errp = abs(v(rop) - 0.5)
  let errn = abs(v(ron) - 0.5)
  meas tran tsetp when errp=5m cross=last
  meas tran tsetn when errn=5m cross=last
  meas tran rampp find v(rop) at=20u
  meas tran rampn find v(ron) at=20u
  meas tran rampi find i(vmramp) at=20u
  let x = tsetp*1e6
  set r_tsetp = "$&x"
  let x = tsetn*1e6
  set r_tsetn = "$&x"
  let x = (rampp - 0.5)*1e3
  set r_rampp = "$&x"
  let x = (rampn - 0.5)*1e3
  set r_rampn = "$&x"
  let x = rampi*1e6
  set r_rampi = "$&x"

  * distortion at 100 kHz, 100 mVpp per side
  tran 5n 60u 20u
  linearize v(outp) v(outn)
  let last = length(time) - 2
  let tw = time[0,last] - time[0]
  let vop = v(outp)[0,last]
  let vod = v(outp)[0,last] - v(outn)[0,last]
  let h = 1
  let psum = 0
  let dsum = 0
  while h <= 5
    let cp = 2*mean(vop*cos(2*pi*h*100k*tw))
    let sp = 2*mean(vop*sin(2*pi*h*100k*tw))
    let cd = 2*mean(vod*cos(2*pi*h*100k*tw))
    let sd = 2*mean(vod*sin(2*pi*h*100k*tw))
    if h = 1
      let f1p = sqrt(cp^2 + sp^2)
      let f1d = sqrt(cd^2 + sd^2)
    else
      let psum = psum + cp^2 + sp^2
      let dsum = dsum + cd^2 + sd^2
    end
    let h = h + 1
  end
  let x = 10*log10(psum/f1p^2)
  set r_thdp = "$&x"
  let x = 10*log10(dsum/f1d^2)
  set r_thdd = "$&x"

  * 10 MHz tone, 100 mVpp per side
  alter @vinp[sin] = [ 0.5 0.05 10meg ]
  alter @vinn[sin] = [ 0.5 -0.05 10meg ]
  tran 0.1n 3u 2u
  linearize v(outp) v(outn)
  let last = length(time) - 2
  let tw = time[0,last] - time[0]
  let vop = v(outp)[0,last]
  let vod = v(outp)[0,last] - v(outn)[0,last]
  let h = 1
  let psum = 0
  let dsum = 0
  while h <= 5
    let cp = 2*mean(vop*cos(2*pi*h*10meg*tw))
    let sp = 2*mean(vop*sin(2*pi*h*10meg*tw))
    let cd = 2*mean(vod*cos(2*pi*h*10meg*tw))
    let sd = 2*mean(vod*sin(2*pi*h*10meg*tw))
    if h = 1
      let t1p = sqrt(cp^2 + sp^2)
      let t1d = sqrt(cd^2 + sd^2)
    else
      let psum = psum + cp^2 + sp^2
      let dsum = dsum + cd^2 + sd^2
    end
    let h = h + 1
  end
  let x = 20*log10(t1p/0.05)
  set r_tone = "$&x"
  let x = 10*log10(psum/t1p^2)
  set r_thd10 = "$&x"
  let x = 10*log10(dsum/t1d^2)
  set r_thd10d = "$&x"

  echo
  echo "corner $names[$k]"
  echo "  supply current per follower    $r_idd uA"
  echo "  vdd - v(ib)                    $r_vib V"
  echo "  systematic offset p, n         $r_vosp $r_vosn mV"
  echo "  gain error +-50 mV, +-150 mV   $r_gerr $r_gerrw %"
  echo "  gain at 1 MHz, 10 MHz          $r_g1 $r_g10 dB"
  echo "  phase at 1 MHz, 10 MHz         $r_ph1 $r_ph10 deg"
  echo "  peaking                        $r_peak dB"
  echo "  input capacitance at 1 MHz     $r_cin fF"
  echo "  loop gain at 1 kHz             $r_a0 dB"
  echo "  unity-gain frequency           $r_fu MHz"
  echo "  phase margin                   $r_pm deg"
  echo "  100 kHz thd, p side, diff      $r_thdp $r_thdd dB"
  echo "  10 MHz tone gain               $r_tone dB"
  echo "  10 MHz tone thd, p side, diff  $r_thd10 $r_thd10d dB"
  echo "  ramp, outp and outn error      $r_rampp $r_rampn mV"
  echo "  ramp, settled to 5 mV          $r_tsetp $r_tsetn us"
  echo "  ramp, supply current           $r_rampi uA"
end

* random offset at tt
setseed 17
echo
echo "mismatch at tt, 50 samples"
set m_sum = 0
set m_sumsq = 0
foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  remcirc
  circbyline * coquad_obuf mismatch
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
  circbyline .lib obuf_check.sp bench
  circbyline .end
  op
  let vosp = (v(outp) - v(inp))*1e3
  let vosn = (v(outn) - v(inn))*1e3
  echo "  sample $s offset p, n  $&vosp $&vosn mV"
  let x = $m_sum + vosp + vosn
  set m_sum = "$&x"
  let x = $m_sumsq + vosp^2 + vosn^2
  set m_sumsq = "$&x"
end
let mean = $m_sum/100
let sigma = sqrt($m_sumsq/100 - mean^2)
echo "  offset mean, sigma per side  $&mean $&sigma mV"
.endc

.end
