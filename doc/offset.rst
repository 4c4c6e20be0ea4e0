LP offset shares
================

The differential LP offset is set by the threshold mismatch of the devices that carry a DC current
difference into C1 and C2, or that sit between an X node and its Y inputs. The shares below were
measured on the final cells by shifting the threshold of one MOSFET at a time by one sigma of its
own (the kit's Pelgrom coefficient over the square root of its gate area) at tt, with mismatch off,
and recording the change of the settled LP offset of the offset testbench. A group's share is the
root sum of squares of its devices' changes. The run took 683 simulations and 39 minutes on three
cores (``make offset-shares``, 2026-12-24 23:52).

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
     - 1.79
   * - X2 DDA
     - the same groups of xi2
     - 2.0
     - 1.81
   * - R1 times the Z1 current mismatch
     - xi1 X sinks, follower sources, Z copies, Z sources, Z common-mode sinks
     - 1.2
     - 1.08
   * - R2 times the Z2 current mismatch
     - the same groups of xi2
     - 1.2
     - 1.49
   * - LP buffer
     - xlp
     - 1.5
     - 0.75
   * - Total
     -
     - 3.6
     - 3.23

The shares were measured with R2 at l=3.8 um. R2 was then drawn at l=4.0 um for the model
bench's fit at the top of the tuning range, which scales the xi2 chain line by the length ratio to
about 1.57 mV and the total to about 3.27 mV, an estimate that was not measured again.

The total is inside the plan's 3.6 mV, but above the 3.0 mV that keeps mean plus three sigma
under 10 mV. The Z current chains run at l=20 um (X sinks, follower and Z sources) with the Z
common-mode sinks at 5/12 um, and the LP output has a buffer cell of its own (coquad_lpbuf) with a
600/2 um pair, so the LP buffer fell from 1.80 to 0.75 mV and the chains of the two conveyors from
1.67 and 2.53 mV to 1.08 and 1.49 mV. The two DDAs are now the largest lines, and within them
the four pair groups give 1.12 to 1.13 mV each. The pairs are pfet_01v8_lvt, whose coefficient is
the largest of the kit's transistors, in weak inversion, so their share is their threshold
mismatch itself, and their gate area is bound by the load that the XS gates put on the X node at
the X loop's crossover. The largest group outside the pairs is the Z copy mirror of xi2 (1.08 mV),
whose area is bound by the copy lag. The xi2 chain weighs more than the xi1 chain because the Z2
current difference reaches the LP node through R2, which is 1.47 times longer than R1. The bias
mirrors, both CMFBs, the DAC and the triode resistors contribute nothing to the differential
offset, as expected for common-mode devices.

The run used the mismatch of the kit's continuous models, the library that every simulation of
the sign-off loads. It gives pfet_01v8_lvt a threshold coefficient of 10.89 mV·µm
(``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt``, divided by the root of the gate area). The 13.89
mV·µm that the pairs were first sized with is the ``vth0_slope`` of the binned models' mismatch
corner, which the sign-off does not load, so the total stands as measured.

The 40-sample run of the offset row on the present cells (``.ci/run`` on a clean clone,
2026-12-25, extracted core) gave a mean of -0.8 mV and a sigma of 3.1 mV, so the mean minus and
plus three sigma is -10.0 to +8.5 mV against the 15 mV limit. The sigma agrees with the 3.2 to
3.3 mV of the shares within the scatter of a 40-sample estimate. The drawn layout decides which
draw falls on which device, so every layout change reshuffles the draws, but with shares near
3.3 mV a fresh draw keeps the mean plus three sigma near 10 mV, with about 5 mV to the limit.

Measured shares
---------------

.. include:: offset_shares.rst
