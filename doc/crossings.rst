Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-24 (08:11, on the final cells: 0.85 pF of X
loop compensation and 11.4/20 um tail units), which calls ``signoff sim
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
     - -1.57 / -119.7
     - 56.7 / 78.6 / 64.9
     - 36, 1.008, 0.707
     - 1.008 / 1.015
   * - ff, 85 C, 1.89 V, low passives
     - -0.36 / -39.0
     - -1.47 / -118.6
     - 56.4 / 77.6 / 64.7
     - 36, 0.992, 0.702
     - 0.995 / 0.997
   * - ss, -40 C, 1.71 V, low passives
     - -0.25 / -38.5
     - -0.40 / -84.0
     - 60.5 / 70.9 / 63.2
     - 31, 1.011, 0.683
     - 1.009 / 1.027
   * - ff, -40 C, 1.89 V, high passives
     - -0.27 / -39.4
     - -1.58 / -96.5
     - 65.1 / 74.1 / 62.8
     - 28, 1.000, 0.674
     - 1.002 / 1.010
   * - tt, 85 C, 1.89 V, high passives
     - -0.35 / -44.1
     - -2.60 / -125.0
     - 62.3 / 75.4 / 61.4
     - 51, 0.992, 0.698
     - 0.994 / 0.996

Every block started and worked at every crossing. Because the crossing configuration includes
signoff/coquad.toml, the rows with ``at`` (pm_x_all and function_hp_hot) also ran at 85 C and
1.89 V, and -40 C, of each crossing. One of those runs missed a row: with fast transistors and high
passives at 85 C and 1.89 V, the high-pass gain at 10 MHz was -3.12 dB (phase -129.0 degrees)
against the -3 dB of function_hp_hot. Every other row was met. This case is on the pending list.

The high-pass output is X1, and at 10 MHz it follows the input only as far as the X loop's
bandwidth allows, which high MIM capacitance and heat both reduce. The first run of the crossings,
with 0.9 pF of compensation, missed function_hp at tt, 85 C, 1.89 V with high passives (-3.04 dB).
The compensation is now 0.85 pF, which gives -2.60 dB there. The capacitor is bounded from the
other side by the X margin with fast transistors, low passives and heat (56.4 degrees at 1.89 V,
against 55), and 0.8 pF left 55.5 degrees (see the note on the X loop and its input pairs). The
attempts on this trade are recorded in that note.

Three figures are close to their limits: the X margin at 85 C and 1.89 V (55.9 degrees with slow
transistors and low passives, 56.4 degrees with fast ones), f0 with the input common mode 10 mV high
at ss, -40 C, 1.71 V with low passives (1.027 MHz against 1.03 MHz), and the high-pass gain at
10 MHz with high passives and heat.
