CMRR: gm match of the (YA, XS) tails
====================================

Failure
-------
After the X loop's compensation went from 0.9 to 0.85 pF, the clean-clone CI run of 2026-12-24
found the worst CMRR sample at 44.2 dB against 45 dB (tt, sample 1). With 0.9 pF the worst sample
had read 45.0 dB.

Cause
-----
The smaller capacitor did not lower the CMRR itself. It changed the layout, and Magic extracted the
devices of coquad_int1 in another order, so each device of the core drew another mismatch value in
every one of the 40 fixed-seed samples. The row was already within 0.05 dB of its limit, so a new
draw could miss it.

The mechanism was found on sample 1 with internal probes at 10 kHz. The X common-mode loop held
X1 within 0.3 % of the input common mode, and the voltage across R1 was 4.7 mV, which through the
change of R1 gives about 1 % of the error seen. The rest comes from the (YA, XS) pairs. Each pair
sees the input common mode against an X node that is held at VCM, and the crosswise sum cancels
the two pairs' outputs only as far as their gm is equal. Their gm follows their tail currents, so
the tails' mismatch sets the CMRR. Its current error is 2 sigma(Vt)/Vov of the tail, which at a
fixed current falls only with the tail length.

Attempts
--------
All on sample 1 of that run, with its netlist:

* Tails 8/20 um in place of 8/14 um: 47.0 dB. This is the size that an earlier change had left,
  because its overdrive left too little room at ss, -40 C with the input common mode 10 mV high
  (see the note on the trim and the input common mode).
* Tails 11.4/20 um, width and length scaled together, so the overdrive and the room of 8/14 stay:
  46.9 dB.

Fix
---
Every tail unit, and the tail reference, is 11.4/20 um (228 um2). The tail bank of the layout grew
by 17 um in height, and coquad_int1 is now 239 x 350 um. One run of each bench (signoff sim,
2026-12-24) gave the worst of 40 CMRR samples at 48.9 dB, f0 with the input common mode 10 mV high
at ss_cold at 1.028 MHz (1.027 MHz before), and 62.0 degrees for the extracted coquad_int1 alone at
ss_hot.
