COQUAD noise: trim, then the differential low-pass output noise and a THD ladder of 100 kHz inputs at both neighbouring codes, and the noise of the VCM tap
.include coquad_tb.inc

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias {ibias}
vsp sp 0 dc {vicm} ac 0.5 sin({vicm} 0.125 100k)
vsn sn 0 dc {vicm} ac -0.5 sin({vicm} -0.125 100k)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* a current into the VCM pin, the input of the noise run that sees the DAC string's own noise
ivcm 0 vcm dc 0 ac 0

.control
set cm_check = 0
.endc

.include trim_search.inc

.control
* The fit in the post step keeps one of the two codes, as the trim and thd benches do, so the
* noise and the ladder are run at both. Each record carries its code, which the post step checks.
* code_high is a vector of the last AC plot of the search, so it is copied before other analyses.
set code_high = "$&code_high"

* VCM is a tap of the res_high_po string, which only its resistors make noisy. Against the
* current input, inoise is onoise over the impedance at the pin; the summary of one point keeps
* each device's share, of which one string piece is written.
noise v(vcm) ivcm lin 1 10k 10k 1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
let resistor = onoise_r.xdut.xdac.xrcm_1.rbody
wrdata vcm_noise.txt onoise inoise resistor

* The code pins of each trial, then the differential output noise density at both codes, before
* the ladder's save (after a save, noise writes nothing). No KLU: it breaks .noise.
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
  * The sweep runs past 20 MHz because a decade grid that stops at 20meg ends on 19.95 MHz.
  * It leaves its integrated plot current, and the densities are in the plot before it.
  noise v(lpp,lpn) vsp dec 20 1k 30meg
  setplot previous
  let onoise = onoise_spectrum
  let code = 0 * frequency + $trial
  wrdata noise_{$side}.txt onoise code
  set side = high
end

* the ladder: 1 Vpp differential and down in steps of 2 dB until the THD at LP is under 1 %
save sp sn lpp lpn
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

  * amplitude of each input, a quarter of the differential peak-to-peak
  set amplitude = 0.25
  set rung = 0
  while $rung < 10
    let minus = -$amplitude
    alter @vsp[sin] = [ $vicm_dc $amplitude 100k ]
    alter @vsn[sin] = [ $vicm_dc $&minus 100k ]
    * 5 us to settle, then one period
    tran 5n 15u 0 5n
    let in = v(sp)-v(sn)
    let lp = v(lpp)-v(lpn)
    let code = 0 * time + $trial
    wrdata ladder_{$side}_{$rung}.txt in lp code

    * A rough THD of the last period on a uniform grid, only to end the ladder; the post step
    * measures every record. It ends half a dB under the 1 % that the post step judges.
    linearize lp
    let n = length(time)
    let w = lp[n - 2001, n - 2]
    let ph = 2 * pi * 1e5 * time[n - 2001, n - 2]
    let h1 = mean(w * sin(ph))^2 + mean(w * cos(ph))^2
    let hd = mean(w * sin(2 * ph))^2 + mean(w * cos(2 * ph))^2
    let hd = hd + mean(w * sin(3 * ph))^2 + mean(w * cos(3 * ph))^2
    let hd = hd + mean(w * sin(4 * ph))^2 + mean(w * cos(4 * ph))^2
    let hd = hd + mean(w * sin(5 * ph))^2 + mean(w * cos(5 * ph))^2
    let rough_db = 10 * log10(hd / h1)
    echo ladder $side $rung $amplitude $&rough_db
    if rough_db < -40.5
      break
    end
    let tmp = $amplitude * 0.794328
    set amplitude = "$&tmp"
    let tmp = $rung + 1
    set rung = "$&tmp"
  end
  set side = high
end
.endc

.end
