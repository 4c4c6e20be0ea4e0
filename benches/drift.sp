COQUAD drift: trim at the corner's temperature, then f0 of both neighbouring codes at -40, 27 and 85 C
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac -0.5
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
* code_high is a vector of the last AC plot of the search, so it is copied first
set code_high = "$&code_high"
set side = low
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

  foreach celsius -40 27 85
    option temp = $celsius
    ac dec 40 10k 20meg
    let in = v(sp)-v(sn)
    let lp = v(lpp)-v(lpn)
    let bp = v(bpp)-v(bpn)
    wrdata drift_{$side}_{$celsius}.txt in lp bp
  end
  set side = high
end
.endc

.end
