Input common mode 50 mV off VCM moves f0
========================================

Failure
-------
The trim_cm50 bench trims the filter and then moves the input common mode 50 mV below and above
VCM at the kept code. At tt, f0 became 1.101 and 1.143 MHz and the LP gain at 100 kHz fell by
1.33 and 1.30 dB (signoff sim of the trim bench at tt before the 50 mV runs had a bench of their own, 2026-12-24). At ff_cold f0 reached 1.180 MHz with
Q 0.625, and at ss_cold the +50 mV response carries a real pole near 4.7 MHz that the biquad fit
refuses. The rows hold f0 within 3 %, Q from 0.64 to 0.78 and the LP gain within 0.5 dB.

Cause
-----
The X common-mode loop holds X1 at VCM, so the (YA, XS) pairs of the first conveyor see the input
common mode against VCM as a DC imbalance between their gates. Each device is three 40/2.5 um
pfet_01v8_lvt units at 5 uA, deep in weak inversion, where a 50 mV imbalance compresses the pair's
gm by more than 10 % against the balanced (YC, YB) pairs, and the coefficients of the conveyor's
sum move with it. At ss_cold, +50 mV also pushes the pmos tails towards triode.

Fix
---
The ±10 mV window of the operating conditions stands, and the datasheet states it. More overdrive
leaves the pmos tails no room at ss, -40 C, 1.71 V, and pairing YAP with YAN would put the whole
input on each pair and lose the cancellation that gives the THD. The linear range must come from
source degeneration.

One attempt was run on the schematic (scratch sweep of the input common mode at code 38, and the
trim, stability, powerup, thd, supply, cmrr and offset benches by signoff sim, 2026-12-24). Each
pair device reaches its tail through its own res_high_po leg (w=2.85 l=62, 7.2 kOhm), the tails go
from 10 to 15 uA and the fold sinks from 10 to 14 units a side to win back most of the gm, and the
compensation capacitor from 0.85 to 0.66 pF to keep the X loop's speed. f0 then moved by +0.69 and
+1.57 % at -50 and +50 mV at tt, +0.44 and +1.89 % at ss_cold and +1.13 and +2.46 % at ff_cold, with
Q within 1.1 % and the LP gain within 0.2 dB, which meets the 50 mV rows. It was not taken, for
four reasons. The 40-sample offset became -14.55 to +14.55 mV around a 4.80 mV sigma against the
15 mV limit, because the fold sinks, loads and X common-mode sinks are referred to the input through
the lower gm. The X margin at ff, 85 C, 1.89 V and the HP gain at 10 MHz at ss_hot, 1.89 V could no
longer both be held (0.61 pF: 54.5 degrees, 0.72 pF: -3.62 dB). The legs' noise exceeds the pairs'
own (60 against 47 uV at LP), for a dynamic range of 62.2 dB. The supply rose to 0.642 mA.

The degeneration therefore waits for the offset work (larger fold sinks, loads and X common-mode
sinks) and for a compensation with more bandwidth at the same margin. The +50 mV side is the worse
one because the X CMFB leaves X1 6.2 mV below VCM at ss_cold. The rows stay on the pending list.
