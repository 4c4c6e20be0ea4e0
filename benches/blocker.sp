COQUAD blocker: trim, then a 100 kHz tone of 100 mVpp with and without a 3 MHz blocker of 800 mVpp, both differential, at both neighbouring codes
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}

* the wanted tone carries the common mode and the AC drive of the trim search, the blocker is in series
vsp sp spb dc {vicm} ac 0.5 sin({vicm} 0.025 100k)
vsn sn snb dc {vicm} ac -0.5 sin({vicm} -0.025 100k)
vbp spb 0 dc 0 sin(0 0.2 3meg)
vbn snb 0 dc 0 sin(0 -0.2 3meg)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

.control
set cm_check = 0
.endc

.include trim_search.inc

.control
* The fit in the post step keeps one of the two codes, as the trim and thd benches do, so both
* runs are made at both codes. Each record carries its code, which the post step checks.
* code_high is a vector of the last AC plot of the search, so it is copied before the transients.
set code_high = "$&code_high"
set side = low
save sp sn lpp lpn hpp hpn
foreach trial $code $code_high
  let volts = $vhigh * floor($trial / 32)
  alter vc5 dc = volts
  let volts = $vhigh * (floor($trial / 16) - 2 * floor($trial / 32))
  alter vc4 dc = volts
  let volts = $vhigh * (floor($trial / 8) - 2 * floor($trial / 16))
  alter vc3 dc = volts
  let volts = $vhigh * (floor($trial / 4) - 2 * floor($trial / 8))
  alter vc2 dc = volts
  let volts = $vhigh * (floor($trial / 2) - 2 * floor($trial / 4))
  alter vc1 dc = volts
  let volts = $vhigh * ($trial - 2 * floor($trial / 2))
  alter vc0 dc = volts

  * 5 us to settle, then one period of the tone (30 of the blocker, 83 points each at 4 ns)
  alter @vbp[sin] = [ 0 0.2 3meg ]
  alter @vbn[sin] = [ 0 -0.2 3meg ]
  tran 4n 15u 0 4n
  let in = v(sp)-v(sn)
  let lp = v(lpp)-v(lpn)
  let hp = v(hpp)-v(hpn)
  let code = 0 * time + $trial
  wrdata blocker_{$side}.txt in lp hp code

  * the same tone alone
  alter @vbp[sin] = [ 0 0 3meg ]
  alter @vbn[sin] = [ 0 0 3meg ]
  tran 4n 15u 0 4n
  let in = v(sp)-v(sn)
  let lp = v(lpp)-v(lpn)
  let hp = v(hpp)-v(hpn)
  let code = 0 * time + $trial
  wrdata alone_{$side}.txt in lp hp code
  set side = high
end
.endc

.end
