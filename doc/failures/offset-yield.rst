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
Not taken yet. One attempt was run on the schematic (signoff sim of the offset, trim, stability,
powerup and supply benches, 2026-12-24). The Z current chains of both conveyors were grown where the
node can take the gate area. The X sinks, follower sources and Z sources keep the w/l of their reference units at
the longest l that the kit's models accept (20 um, so 5/20 and 16.67/20 um), and the Z common-mode
sinks went from 2/4 to 6/12 um. On the schematic at tt, 40 samples with the fixed seeds of the
offset row, the LP offset sigma fell from 4.39 to 3.85 mV. Q after trim at tt moved from 0.658
to 0.663, the X margin at ff_cold, 85 C and 1.89 V from 57.7 to 58.4 deg, and the supply
current at tt is 0.601 mA.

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

The shares come to 3.74 mV sigma against 3.0 mV, with the grown groups measured again and the
others taken from the table of offset shares. The rest lies in the LP buffer, which can grow only as a cell of its own that leaves the HP buffer as it is, in the Z copies,
whose area is bound by their lag, and in the fold and X common-mode sinks, which need more range
in the X CMFB first. The shares total stays on the pending list.

The grown chains wait for coquad_int1 to be drawn again with its X sink, p2 and common-mode banks
about 12,000 um2 larger (an estimate from the bank geometry), because the drawn cell and its
schematic must stay one circuit.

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
