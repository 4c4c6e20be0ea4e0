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
The ±10 mV window of the operating conditions stands, and the datasheet states it. A linear range
of several times 50 mV needs source degeneration of the input pairs, because more overdrive leaves
the tails no room at ss, -40 C, 1.71 V. Degeneration divides the pairs' gm, so the fold sinks, the
loads and the X common-mode sinks grow in their offset share by the same factor and must grow in
area with it. That change is coupled to the offset budget and is still open and on the pending list.
