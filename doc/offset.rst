LP offset shares
================

The differential LP offset is set by the threshold mismatch of the devices that carry a DC current
difference into C1 and C2, or that sit between an X node and its Y inputs. The shares below were
measured on the final cells by shifting the threshold of one MOSFET at a time by one sigma of its
own (the kit's Pelgrom coefficient over the square root of its gate area) at tt, with mismatch off,
and recording the change of the settled LP offset of the offset testbench. A group's share is the
root sum of squares of its devices' changes. The run took 687 simulations and 41 minutes on three
cores (``make offset-shares``, 2026-12-24 05:34).

Shares against the budget
-------------------------

The plan budgets 3.6 mV σ in all, within a σ of 4 mV that keeps the mean plus three sigma under
15 mV. The measured groups are summed into the plan's budget lines as follows.

.. list-table:: LP offset, 1 sigma, tt
   :header-rows: 1
   :widths: 30 40 12 12

   * - Budget line
     - Groups
     - Budget (mV)
     - Measured (mV)
   * - X1 DDA
     - xi1 pairs, tails, fold sinks and cascodes, loads, X common-mode sinks, X followers
     - 2.0
     - 1.81
   * - X2 DDA
     - the same groups of xi2
     - 2.0
     - 1.82
   * - R1 times the Z1 current mismatch
     - xi1 X sinks, follower sources, Z copies, Z sources, Z common-mode sinks
     - 1.2
     - 1.67
   * - R2 times the Z2 current mismatch
     - the same groups of xi2
     - 1.2
     - 2.53
   * - LP buffer
     - xlp
     - 1.5
     - 1.80
   * - Total
     -
     - 3.6
     - 4.36

The two DDAs are inside their budget. The Z current chains and the LP buffer are not, and the
total is 4.36 mV against 3.6 mV. The largest single group is the Z common-mode sink stack of xi2
(1.51 mV), whose two 2/4 nfet_01v8 units set the common-mode current that is subtracted on each Z
side. The xi2 chain weighs about 1.5 times the xi1 chain because the Z2 current difference flows
into the LP node through R2, which is 1.54 times longer than R1. The bias mirrors, both CMFBs, the
DAC and the triode resistors contribute nothing to the differential offset, as expected for
common-mode devices.

The run used the mismatch of the kit's continuous models, the library that every simulation of
the sign-off loads. It gives pfet_01v8_lvt a threshold coefficient of 10.89 mV·µm
(``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt``, divided by the root of the gate area). The 13.89
mV·µm that the pairs were first sized with is the ``vth0_slope`` of the binned models' mismatch
corner, which the sign-off does not load, so the 4.36 mV total stands as measured.

The 40-sample run of the offset row on the present cells (``.ci/run`` on a clean clone, 2026-12-24,
extracted core) gave a mean of 0.8 mV and a sigma of 4.7 mV, so mean plus three sigma is 14.8 mV
against the 15 mV limit. The row is met with 0.2 mV to spare. An earlier run on the same seeds,
before the copy and tail banks of coquad_int1 were rearranged and the compensation resistor was
drawn, gave 3.6 mV of sigma and 12.7 mV. The drawn layout decides which draw falls on which device,
so each layout change reshuffles the draws, and the sigma of 4.7 mV agrees with the 4.36 mV of the
shares within the 11 % scatter of a 40-sample estimate. That is the yield risk that the note on the
offset yield describes, and the shares must come down to 3.0 mV to remove it.

The shares were measured before the last changes of the conveyor, the X loop's compensation (0.9
pF, then 0.85 pF, now 0.56 pF in series with a 14.8 kOhm res_high_po) and the tail units (8/14 to
11.4/20 um). The tails' share was 0.006 mV, and neither the capacitor nor its resistor carries a
DC current, so none of these changes moves the table by a visible amount. The shares were not
measured again.

Measured shares
---------------

.. include:: offset_shares.rst
