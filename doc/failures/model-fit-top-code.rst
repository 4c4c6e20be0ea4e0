Model bench: the fit at code 48 at ff_cold
==========================================

Failure
-------
With R2 drawn at l=3.8 um to put Q after trim near 0.71, the clean-clone run stopped with row
model_f0 not measured at ff_cold: the model bench's fit of the transistor response at code 48
(f0 near 2.1 MHz) was refused, "a real pole or zero near 7.0 MHz bends the band 0.71 to 6.35 MHz
by more than 50 %" (.ci/run on a clean clone, 2026-12-25). The schematic fitted at every corner.

Cause
-----
At code 48 the X and copy lags sit about three times above f0, and on the drawn core at ff_cold
they bend the band that the bench fits even after it cuts the data at 2.5 times the band-pass peak.
Q at that code is 0.84, so the fit is at its edge, and whether it is refused depends on where the
band's ends fall on the frequency grid: on the drawn core at ff_cold, R2 at l=3.8, 3.9 and 4.2 um
was refused and l=4.0 um fitted (signoff sim of the model bench, 2026-12-25). The LP buffer cell
was not the cause, because the HP and BP buffer cell on LP gave the same refusal.

Fix
---
R2 is drawn at l=4.0 um, which fits at the four corners (model_f0 1.17 % at ff_cold, 0.24 to
0.39 % elsewhere) and puts Q after trim at 0.685 to 0.704. The fit at the top code stays close to
its limit, so any change that adds lag to the conveyors must be checked with the model bench at
ff_cold on the drawn core.
