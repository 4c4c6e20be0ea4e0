.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every analysis makes a new plot, so search state lives in set variables
op
let tmp = v(vdd)
set vhigh = "$&tmp"
let tmp = v(sp)
set vicm_dc = "$&tmp"
set target = 1e6

* six search steps find the last code below target, then both neighbours are measured
set step = 0
set code = 0
set bit = 32
set trial = 0
set flow = 0
set fhigh = 0
set chosen = 0
set fchosen = 0
while $step < 9
  if $step < 6
    let tmp = $code + $bit
    set trial = "$&tmp"
  end
  if $step = 6
    set trial = "$code"
  end
  if $step = 7
    let tmp = $code + 1
    if tmp > 63
      let tmp = 63
    end
    set trial = "$&tmp"
  end
  if $step = 8
    set trial = "$chosen"
  end

  * code pins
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

  if $step < 8
    * the band-pass peak marks f0 and, unlike a phase crossing, ignores the output buffer lag
    ac dec 40 10k 20meg
    let bpslope = deriv(mag((v(bpp)-v(bpn))/(v(sp)-v(sn))))
    * no peak means f0 below 10 kHz
    let fsearch = 0
    meas ac fsearch when bpslope=0 fall=1
    set fmeasured = "$&fsearch"
    if $step < 6
      if $fmeasured < $target
        set code = "$trial"
      end
      let tmp = $bit / 2
      set bit = "$&tmp"
    end
    if $step > 5
      * both neighbours are kept for the fit, which makes the final choice
      set side = low
      if $step = 7
        set side = high
      end
      let in = v(sp)-v(sn)
      let lp = v(lpp)-v(lpn)
      let bp = v(bpp)-v(bpn)
      let hp = v(hpp)-v(hpn)
      wrdata trim_{$side}.txt in lp bp hp
      if $cm_check = 1
        * the input common mode moved by each of the deck's cm_shifts (mV), into trim_SIDE_LABEL.txt
        foreach shift $cm_shifts
          set label = unlisted_shift
          if $shift = -10
            set label = cm_low
          end
          if $shift = 10
            set label = cm_high
          end
          if $shift = -50
            set label = cm50_low
          end
          if $shift = 50
            set label = cm50_high
          end
          let volts = $vicm_dc + $shift / 1000
          alter vsp dc = volts
          alter vsn dc = volts
          ac dec 40 10k 20meg
          let in = v(sp)-v(sn)
          let lp = v(lpp)-v(lpn)
          let bp = v(bpp)-v(bpn)
          wrdata trim_{$side}_{$label}.txt in lp bp
        end
        let volts = $vicm_dc
        alter vsp dc = volts
        alter vsn dc = volts
      end
    end
    if $step = 6
      set flow = "$fmeasured"
    end
    if $step = 7
      let code_low = $code
      let code_high = $trial
      echo $&code_low $&code_high > trim_codes.txt
      set fhigh = "$fmeasured"
      set chosen = "$code"
      set fchosen = "$flow"
      if abs($fhigh - $target) < abs($flow - $target)
        set chosen = "$trial"
        set fchosen = "$fhigh"
      end
    end
  end
  let tmp = $step + 1
  set step = "$&tmp"
end

let search_code = $chosen
let search_low_mhz = $flow / 1e6
let search_high_mhz = $fhigh / 1e6
let search_error_pct = 100 * ($fchosen / $target - 1)
let code_low = $code
echo code_low = $&code_low
echo search_code = $&search_code
echo search_low_mhz = $&search_low_mhz
echo search_high_mhz = $&search_high_mhz
echo search_error_pct = $&search_error_pct
.endc
