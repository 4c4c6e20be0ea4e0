Trim: f0 with the input common mode 10 mV high at ss, -40 C
===========================================================

Failure
-------
After the conveyor change, the f0_cm_high row read 1.031 MHz at ss_cold and 1.0306 MHz at ff_cold
against 1.03 MHz. The trimmed f0 was already 1.2 to 2.2 % high at those corners, and 10 mV of
input common mode added 1.5 to 2 %.

Cause
-----
Two shares. The DAC's fine segment had equal 6.36 mV steps, which are 4 % of f0 where the triode
overdrive is smallest (ff_cold) and about 2 % where it is largest, so the nearest code could be
2 % off. The input common mode no longer reaches R1, because X is held at VCM, but it unbalances
the (YA, XS) pairs by the same 10 mV, and the loss of their gm raises f0. At ss, -40 C the pairs
were in weak inversion, where that loss is largest.

Fix
---
The fine segment now spans codes 6 to 59 with steps in proportion to each tap's height above
1.07 V (2.2 % of that height), so one step is 2 to 3 % of f0 at every corner. The input devices
are 40/2.5 um instead of 50/2 um, which moved them towards moderate inversion, and the tail units
are 8/14 um instead of 8/20 um, which gives them about 0.1 V more room at ss, -40 C, 1.71 V, where
the input common mode pushes the tails towards triode. Together they cut the shift at ss_cold from
1.95 to 1.5 % for +10 mV. The longer tail unit matched better, and the worst CMRR sample fell from
52.7 to 46.1 dB with the shorter one.

The tail units were later drawn 11.4/20 um, the width and length of 8/14 scaled together. That keeps
the overdrive and the room of 8/14 and gives the length of 8/20 for matching, at twice the area.
The worst CMRR sample had fallen to 44.2 dB with 8/14 units once the layout changed (see the note
on the CMRR of the input pairs).
