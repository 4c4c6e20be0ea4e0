X common mode: systematic error from current ratios
===================================================

Failure
-------
With the X common-mode loop closed through two units of each fold sink, the X common mode sat
17 to 28 mV above VCM in the int1 block bench over five corners, and 43 mV above at ff, 85 C in a
later sizing. The Z common mode of the first cut had sat 11 to 15 mV high for a related reason.

Cause
-----
The loop corrects whatever current imbalance the op and on nodes see, and its gain is only about
25 uS, so 0.4 uA of imbalance is 16 mV. Three ratios were off by 1 to 6 %: the CMFB output diode
at 0.85 V against the sinks it drives at the fold voltage, the pmos reference at 1.3 V of
source-drain voltage against tails and loads at 0.55 to 1.1 V (l=12 still moves 2 % a volt), and
tail units of 8/20 um mirrored from a 10/12 um reference.

Fix
---
Every reference now sits where its copies sit. The CMFB output diode is a self cascode (an lvt top
over the units), and every sink it drives is the same stack, so both bottoms see the same drain
voltage whatever the fold or Z voltage. The nmos references are cascoded by the fold cascode's
gate, so their units sit at the fold voltage. The pmos references are cascoded from an lvt device
whose gate is on the nmos reference, which puts their units near 0.75 V. The tails have their own
reference built from the tail unit. The X common mode is now -5 to +3 mV over seven corners and
supplies, and the Z common mode 3 to 6 mV above VCM.

A first version of the self cascode raised the output diode to 0.82 V at ff, 85 C, where the
VCM-side pair device of the CMFB went into triode and the loop gain collapsed (X common mode 14 mV
high at 1.89 V, 10 mV low at 1.71 V). Output units of 2/4 um instead of 2/8 um lowered the diode
by about 60 mV and fixed it.
