LP offset: the yield of the 40-sample figure
============================================

Failure
-------
The offset row is met on one fixed set of 40 samples (sigma 3.6 mV), but the measured shares of
every device add to 4.36 mV sigma (table of offset shares). With a true sigma of 4.4 mV a fresh draw,
or a layout change that reassigns the draws, fails the 15 mV limit of mean plus 3 sigma in one case in five to
two in five.

Cause
-----
The Z current chains carry more than their lines of the budget. In the second conveyor the Z
common-mode sinks alone give 1.51 mV, the Z copies 1.19 mV and the follower sources 1.08 mV, and
the LP output buffer gives 1.80 mV. The Z2 current error reaches LP through R2, which is 1.54 times
longer than R1, so the second conveyor's chain weighs 1.5 times the first's. The pairs give 2.26 mV
together, so the rest of the budget for 3.0 mV is 1.98 mV, which asks for about four times the
area in every Z chain device of both conveyors.

Fix
---
Not done yet. The Z common-mode sinks, copies and sources sit on Z nodes of 5 and 10 pF, so they
can grow at little cost in speed, but the copy units' lag raises Q (four 2/8 um units were the best
trade in the note on the copy chain), and every device of coquad_int1 that grows must be drawn
again. The LP buffer is not drawn, and its input pair can grow without layout, at the cost of the
buffer's margin. The shares total stays on the pending list until they are re-measured on the final
cells at 3.0 mV or less.
