Z copy current: long units against short references
====================================================

Failure
-------
With the Z current chains grown for the offset (X sinks 5/20 um instead of 3/12 um, follower and
Z sources 16.67/20 um instead of 10/12 um, both at the w/l of their reference units), the trim
bench refused the fitted response at ss_hot on the drawn core: "a real pole or zero near 4.18 MHz
bends the band 0.33 to 3.0 MHz by more than 50 %". Q after trim rose by about 0.01 at every corner.
The schematic still fitted, with the shared real pole of the fit at 5.4 MHz against 6.5 MHz before
(signoff sim of the trim bench at ss_hot, 2026-12-24).

Cause
-----
The standing copy current is the difference of two large currents: 20 uA from the follower
sources less 15 uA into the X sinks. Their units are mirrored from reference units of 3/12 um
(nmos) and 10/12 um (pfet_01v8), and a unit at l=20 does not carry the same current as one at
l=12 with the same w/l. The 5 uA left for the sense diode fell, its transconductance with it, and
the Z copy lag rose by 20 to 27 % at every corner (z1_copy_lag_s of the model bench on the
schematic: 16.9 to 20.3 ns at tt, 14.3 to 17.3 ns at ff_cold, 15.0 to 19.1 ns at ss_cold, 19.3 to
23.2 ns at ss_hot). The drawn core adds its own wire lag, and at ss_hot the sum crossed the fit's
limit. Reverting the sources alone moved the pole from 5.38 to 5.70 MHz, reverting the X sinks
alone to 5.93 MHz, and reverting the Z common-mode sinks did nothing, because the Z CMFB absorbs
their current.

Fix
---
Every long unit is now sized for the current of its reference unit, read from the operating point
of the model bench's conveyor deck at tt, ff_cold, ss_hot and ss_cold on the schematic. The X sinks
are 4.63/20 um, so that with the follower sources at 16.67/20 um (2.48 uA a unit) the sense diode
keeps 4.6 to 5.0 uA at the four corners and the copy lag is 3.5 to 6.4 % above its value before
the chains grew (17.5, 14.8, 20.0 and 16.0 ns at tt, ff_cold, ss_hot and ss_cold). The Z common-mode sinks are 5/12 um. At 6/12 um they carried 21 % more than the
2/4 um CMFB output unit at the same gate, and once the X sinks were first cut to 4.5/20 um for the
copy lag, the Z CMFB ran out of range: Z1 sat 40 mV below VCM at tt, the largest clean input
fell to 0.47 Vpp (dynamic range 57.6 dB) and the LP gain at 100 kHz fell to -0.62 dB with fast
transistors at 85 C. With the final sizes the X sinks carry 2.47 to 2.51 uA a unit, the follower sources 2.46 to
2.48 uA and the Z common-mode sinks 2.49 to 2.68 uA, against the 2.5 uA of the reference units,
and the trim at ss_hot fits again on the drawn core. A unit whose length differs from
its reference's must be checked by its current at every corner.
