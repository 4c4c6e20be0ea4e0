X follower: two-stage amplifier could not serve both modes
==========================================================

The first cut of the FDCCII drove X with a class-A common-source NMOS (5 uA) after a mirror-loaded
differential-difference stage, Miller compensated.

Failure
-------
In the differential mode X sees R/2 (22.5 kohm), so the output stage gain gm2 R/2 was about 0.8 and the
Miller capacitor gave little pole splitting. In the common mode X sees only the output resistances
(megohms) and its capacitance, so the same amplifier has two low poles. A sweep of the Miller
capacitor and nulling resistor at typical (int1 with ideal bias currents) gave either 25 dB of
common-mode peaking near 40 MHz, or a 60 degree margin with 4 degrees of lag at 1 MHz, which raises Q
by about 6 %. A wider output device did not help, because gm2 saturates in weak inversion while the X
capacitance grows.

Cause
-----
One device set both the X impedance and the current copied to Z, at 5 uA.

Fix
---
A folded-cascode differential-difference amplifier drives an NMOS source follower onto X, and the
follower drain current is sensed by a PMOS diode and copied to Z. X is then about 8 kohm in both
modes, the only low pole is at the amplifier output, and the copy devices run at a low gm/Id. With
0.1 pF there, the per-side loop had 60 to 65 degrees at all four corners in the int1 bench and 2.0 to
2.6 degrees of lag at 1 MHz. The capacitor was later raised to 0.2 pF for the load of the high-pass
buffer (see the note on that buffer).
