COQUAD thd: trim, then a 100 kHz tone of 200 mVpp differential at the low-pass output at both neighbouring codes
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 dc {vicm} ac 0.5 sin({vicm} 0.05 100k)
vsn sn 0 dc {vicm} ac -0.5 sin({vicm} -0.05 100k)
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
* The fit in the post step keeps one of the two codes, as the trim bench does, so the tone is
* run at both. Each record carries its code, which the post step checks against trim_codes.txt.
* code_high is a vector of the last AC plot of the search, so it is copied before the transient.
set code_high = "$&code_high"
set side = low
save lpp lpn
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

  * 10 us to settle, about 4 us at typical, then the two periods that are measured
  tran 5n 30u 0 5n
  let lp = v(lpp)-v(lpn)
  let code = 0 * time + $trial
  wrdata thd_{$side}.txt lp code
  set side = high
end
.endc

.end
