Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-24 (07:00, after the change of the X loop's
compensation to 0.85 pF), which calls ``signoff sim
crossings/coquad_crossings.toml BENCH --corner CROSSING --samples 0`` for each bench and crossing.
That configuration includes signoff/coquad.toml and adds the five corners, so coquad_int1 is the
extracted layout and every other block is its schematic. The margins in the table are those at the crossing
itself; the pm_x_all row also repeats the stability bench at 1.71 and 1.89 V and at -40 and 85 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LP gain 100 kHz / 10 MHz (dB)
     - HP gain (dB) / phase (deg) at 10 MHz
     - Margin X / CM / buffer (deg)
     - Code, f0 (MHz), Q
     - f0 with input CM -10 / +10 mV (MHz)
   * - ff, 85 C, 1.71 V, low passives
     - -0.35 / -39.1
     - -1.58 / -119.7
     - 56.7 / 78.3 / 64.9
     - 36, 1.007, 0.708
     - 1.007 / 1.014
   * - ff, 85 C, 1.89 V, low passives
     - -0.36 / -39.0
     - -1.48 / -118.6
     - 56.4 / 77.4 / 64.7
     - 36, 0.991, 0.703
     - 0.994 / 0.997
   * - ss, -40 C, 1.71 V, low passives
     - -0.25 / -38.4
     - -0.40 / -84.0
     - 60.5 / 70.3 / 63.2
     - 31, 1.010, 0.683
     - 1.008 / 1.026
   * - ff, -40 C, 1.89 V, high passives
     - -0.27 / -39.3
     - -1.59 / -96.5
     - 65.0 / 73.9 / 62.8
     - 28, 0.999, 0.675
     - 1.002 / 1.009
   * - tt, 85 C, 1.89 V, high passives
     - -0.35 / -44.0
     - -2.61 / -125.1
     - 62.3 / 75.2 / 61.5
     - 51, 0.992, 0.698
     - 0.994 / 0.996

Every block started and worked at every crossing, and every row of signoff/coquad.toml was met.

The first run of the crossings, with 0.9 pF of compensation, missed one row. At tt, 85 C, 1.89 V
with high passives the high-pass gain at 10 MHz was -3.04 dB against the -3 dB of function_hp. The
high-pass output is X1, and at 10 MHz it follows the input only as far as the X loop's bandwidth
allows, which high MIM capacitance and heat both reduce. The compensation is now 0.85 pF, which
gives -2.61 dB there, and the X margin stays above 55 degrees at every corner and crossing (see the
note on the X loop and its input pairs). The case stays a row of the crossing configuration
(function_hp at tt_hot_high_rc), and CI holds the high-pass gain at 85 C and 1.89 V at each of its
own corners (row function_hp_hot, -2.31 dB at ss_hot in one run of the powerup bench).

Three figures are close to their limits: the X margin at 85 C and 1.89 V (55.9 degrees with slow
transistors and low passives, 56.4 degrees with fast ones), f0 with the input common mode 10 mV high
at ss, -40 C, 1.71 V with low passives (1.026 MHz against 1.03 MHz), where the kept code already
sits 1 % high, and the high-pass gain at tt, 85 C, 1.89 V with high passives.
