X loop: offset-sized input pairs cost the phase margin
======================================================

Failure
-------
The first sizing of the fully differential conveyor gave each input device 480 um2 (two 40/6 um
units) for the offset budget. In the int1 block bench (YB from its own Z, 50 fF on X) the
differential X loop had -18 degrees of margin at tt and the common-mode X loop -46 degrees.
Shrinking the (YA, XS) devices to 80 um2 brought the differential loop to 53 degrees only.

Cause
-----
Two poles, both from the pairs. The XS gate is driven by X while YA is not, so at the crossing the
tail follows only half of it and X carries half of the XS gate capacitance (355 fF for a 20/4 um
device). With about 7 kohm at X the X pole fell near 30 MHz. Second, the fold sinks were in triode
(0.28 V on the fold against 0.30 V of saturation voltage), which put 40 fF a unit on the fold node,
and the wide pair drains added more, so the fold pole sat near 25 MHz.

Fix
---
The cascode gate is one regular nmos diode higher (w=2 l=16), which holds the folds near 0.38 V
with every sink saturated. The pairs are short and wide enough to sit in moderate inversion, where
a unit of area carries about half the gate capacitance of a long device (three 40/2.5 um units a
device, 300 um2). The class-A follower current is 15 uA instead of 5 uA, which alone gave 1 to 2
degrees, and the compensation capacitor sets the rest.

The capacitor is bounded from both sides by the extracted filter. With 1 pF the X loop crossed near
9 MHz at ss_hot and the high-pass gain at 10 MHz fell to -3.56 dB (row function_hp, limit -3 dB),
while pm_x_all read 59.7 degrees at ff, 85 C, 1.89 V. With 0.8 pF the gain was -2.15 dB but the
margin 55.5 degrees. 0.9 pF gave -2.84 dB and 57.8 degrees. More follower current (20 and 25 uA
were tried) moved the margin by 1 degree and the gain by 0.1 dB.

The crossing runs then found -3.04 dB at tt, 85 C, 1.89 V with high passives, where high MIM
capacitance and heat both slow the loop. The capacitor is now 0.85 pF (20.4 um square). One run of
each bench (signoff sim, 2026-12-24) gave -2.61 dB at that crossing and -2.42 dB at ss_hot, 56.4
degrees for pm_x_all at ff, 85 C, 1.89 V with low passives, and 62.0 degrees for the extracted
coquad_int1 alone at ss_hot.

A (YC, YB) pair larger than the (YA, XS) pair was also tried: the two pairs then run at different
inversion levels, their gm ratio fell to 0.93 and the low-pass DC gain with it, so both pairs keep
one size.

The crossing runs on the final cells (make crossings, 2026-12-24) then found -3.12 dB with fast
transistors, high passives, 85 C and 1.89 V. That case would need less capacitance again, which
the margin at ff, 85 C, 1.89 V with low passives (56.4 degrees) does not leave room for, so it is
listed as open.
