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

Zero in the compensation
------------------------

The capacitor is now 0.56 pF (16.6 um square) behind 14.8 kohm of res_high_po (w=0.69 um, l=31 um),
which puts a zero near 19 MHz and lets the X loop cross near 19 MHz instead of 11 MHz. The resistor
lies in the band under the loads, with its op end next to the op trunk, because wiring on op sits
behind the resistor. The slowest case is now fast nmos with slow pmos (fs), which the locked corners
do not contain: there the extracted plain capacitor gave 52.3 degrees at 85 C and 1.89 V with low
passives.

.. list-table:: X margin at 85 C and 1.89 V with low passives, and high-pass gain at 10 MHz at 85 C and 1.89 V with high passives
   :header-rows: 1

   * - Compensation
     - Cell
     - Margin ff / ss / fs (deg)
     - HP gain, ff (dB)
   * - 0.85 pF
     - schematic
     - 57.7 / - / 53.2
     - -2.75
   * - 0.85 pF
     - extracted
     - 56.4 / 55.9 / 52.3
     - -3.12
   * - 0.56 pF and 14.8 kohm
     - schematic
     - 66.4 / 65.1 / 60.4
     - -2.88
   * - 0.56 pF and 14.8 kohm
     - extracted
     - 63.1 / 61.7 / 57.5
     - -2.86

The runs were single `signoff sim` runs on 2026-12-24 (stability and powerup, --samples 0, with
crossings/coquad_crossings.toml and a copy of it with sf and fs corners). The gain at 10 MHz depends
on the peaking of the X loop as much as on its crossing, so margin alone costs gain: 5 kohm with the
full 0.85 pF gave 69.9 degrees and -4.30 dB (schematic). Every mix of capacitor and resistor
that was tried lay on one line of about 0.08 to 0.1 dB of gain per degree, set by the fold and X
poles between 50 and 150 MHz, and extraction costs this compensation about 3 degrees at fs against
1 degree for the plain capacitor, because the loop crosses closer to those poles. 60 degrees at fs
would leave about -3.3 dB at 10 MHz.

Other compensations were worse on the schematic at ff, 85 C, 1.89 V with low passives. A capacitor
from XP to fb, the cascode source that feeds op, closes a positive loop through the follower (4.8
degrees). From XP to fa and XN to fb the differential loop is negative, but the common-mode loop
becomes positive: 0.3 pF with 0.45 pF to VSS gave 46.9 degrees differential and 18.6 degrees common
mode. Capacitors from XP to on and XN to op gave 49.8 degrees, and from op to XP they changed little.

The X loop's lag near f0 shrinks with it, so Q at tt after trim fell from 0.689 to 0.670 (code 38
to 39, f0 0.998 and 1.003 MHz, extracted core). The supply current at tt is unchanged at 0.602 mA.
