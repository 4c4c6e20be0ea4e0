X common mode: random error and CMRR outliers
=============================================

Failure
-------
The 40-sample CMRR run had its worst sample at 35.2 dB and ten samples under 45 dB, although the
sum of the single-device sensitivities of the first integrator gave 57 dB for one sigma. In the
worst sample the X1 common mode sat 17 mV above VCM. Over 40 samples the X common mode had 5.8 mV
sigma against the plan's 1.5 mV.

Cause
-----
An X common-mode error unbalances the (YA, XS) pairs, whose gm is then first order in their own
mismatch, and a common-mode input reaches X through that product. The error itself came from the
current ratios of the bias chain: each branch (fold reference, pmos reference, tail reference,
CMFB tails) was one or two small devices, 16 um2 lvt for the IB diodes, and with the loop gain of
25 uS a 0.1 % ratio error of a 25 uA branch is 1 mV.

Fix
---
Every bias branch runs at 10 uA in four units, the IB diodes and their mirrors are lvt units of
10/10 um, the CMFB pairs are 48/2 um and the tails of the (YA, XS) pairs are eight pmos units
each. Over 40 samples the X common mode has 2.9 mV sigma and the worst CMRR is above 45 dB. The
X common-mode sigma is still twice the plan's share. The next step would be a larger CMFB pair,
which loads X and costs X margin.
