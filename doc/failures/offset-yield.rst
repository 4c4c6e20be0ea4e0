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
Taken in part. The Z current chains of both conveyors were grown where the node can take the gate
area. The X sinks, follower sources and Z sources run at the longest l that the kit's models
accept (20 um), and the Z common-mode sinks went from 2/4 to 5/12 um. The first cut kept the w/l of
the reference units (5/20 and 16.67/20 um, Z common-mode sinks 6/12 um). On the schematic at tt, 40
samples with the fixed seeds of the offset row, the LP offset sigma fell from 4.39 to 3.85 mV, and
the shares came to 3.74 mV with the grown groups measured again. Long units do not carry the
current of a short reference at the same w/l, so the X sinks are now 4.63/20 um and the Z
common-mode sinks 5/12 um (note on the Z copy current). coquad_int1 was drawn again with the larger
banks (93,951 um2 against 83,602 um2).

Three further steps were tried on the schematic and taken back:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Z copy units 3/12 instead of 2/8 um
     - the copy lag peaked BP at 1.5 and the trim fit failed at tt
   * - fold sinks 4.5/18 and X common-mode sinks 3/6 um
     - X common mode 40 and 12 mV below VCM, because the X CMFB cannot absorb the change in the
       fixed fold current
   * - output buffer pair 320/2 um with the compensation cut to 8x8 um
     - X margin at ff_cold, 85 C and 1.89 V down to 49.9 deg and buffer margin down 5.7 deg,
       because the HP buffer's pair loads X1 at the X loop's crossover

The LP buffer was then split off as coquad_lpbuf, which only the LP output uses, so the HP
buffer keeps its load on X1. Its pair is 600/2 um. Current sinks of nfet_01v8 take 10 uA of each
16 uA pair half ahead of the 8/4 um mirror, whose gm then falls to a quarter of the pair's, and
the cascodes are left out because both pair drains sit near VCM. On the schematic at tt the
buffer's share fell from 1.80 to 0.75 mV, and the 40-sample sigma with the fixed seeds from 4.27
to 3.74 mV. The LP buffer margin at ff_cold, 85 C and 1.89 V rose from 68.2 to 73.1 deg, and the
supply current at tt rose from 0.601 to 0.618 mA.

A first version kept the cascodes and grew the pair to 500/2 um and the mirror to 160/20 um. It
gave 0.65 mV, but it put the mirror pole near 1 MHz. The LP response then no longer shared the
parasitic pole of the HP and BP outputs, and the model's f0 missed the transistors by 10.8 % at
code 48 at ff_cold. With the sinks the LP loop crosses over near 10 MHz, as the other buffers do,
and the same comparison gives 1.29 %.

The shares of the final cells add to 3.23 mV (table of offset shares, ``make offset-shares``,
2026-12-24 23:52), inside the plan's 3.6 mV and still above the 3.0 mV target (about 3.27 mV with R2 at its final l=4.0 um instead of the 3.8 um of that run, scaled by the length ratio). The two DDAs
now give 1.79 and 1.81 mV, and within them the four pair groups 1.12 to 1.13 mV each. Two
attempts are recorded, the grown chains and the LP buffer of its own. Sizing the long units for
their references' current brought the copy current back to 5 uA, and with it the Z copy shares
rose from 0.66 to 0.78 mV (xi1) and from 1.00 to 1.08 mV (xi2). What is left lies in the pfet_01v8_lvt pairs, whose gate area is bound
by the X loop, and in the Z copies, whose area is bound by their lag, so the 3.0 mV needs a pair
of a better-matched device type. The shares total stays on the pending list.
