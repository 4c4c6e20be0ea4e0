Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-24 (18:20, on the present cells: 0.56 pF of X
loop compensation in series with 14.8 kOhm of res_high_po, and the common-centroid copy and tail
banks), which calls ``signoff sim crossings/coquad_crossings.toml BENCH --corner CROSSING --samples
0`` for each bench and crossing. That configuration includes signoff/coquad.toml and adds the five
corners, so coquad_int1 is the extracted layout and every other block is its schematic. The margins
in the table are those at the crossing itself, and the last column is the worst X margin of the
stability bench repeated at 1.71 and 1.89 V and at -40 and 85 C. The HP figures are at the
crossing and, after the slash, at 85 C and 1.89 V, where row function_hp_hot takes them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LP gain 100 kHz / 10 MHz (dB)
     - HP gain at 10 MHz, crossing / 85 C 1.89 V (dB)
     - Margin X / CM / buffer (deg)
     - Worst X margin, four ends (deg)
     - Code, f0 (MHz), Q
     - f0 with input CM -10 / +10 mV (MHz)
   * - ff, 85 C, 1.71 V, low passives
     - -0.27 / -42.4
     - -1.72 / -1.64
     - 63.3 / 84.0 / 65.6
     - 63.1
     - 37, 1.007, 0.683
     - 1.006 / 1.014
   * - ff, 85 C, 1.89 V, low passives
     - -0.28 / -42.4
     - -1.64 / -1.64
     - 63.1 / 83.2 / 65.4
     - 63.1
     - 37, 0.991, 0.679
     - 0.993 / 0.997
   * - ss, -40 C, 1.71 V, low passives
     - -0.17 / -41.4
     - -0.88 / -1.17
     - 69.9 / 77.1 / 63.9
     - 61.7
     - 31, 0.994, 0.668
     - 0.992 / 1.009
   * - ff, -40 C, 1.89 V, high passives
     - -0.16 / -42.9
     - -1.89 / -2.86
     - 75.2 / 84.4 / 63.7
     - 73.5
     - 29, 1.004, 0.659
     - 1.007 / 1.015
   * - tt, 85 C, 1.89 V, high passives
     - -0.26 / -49.0
     - -2.50 / -2.50
     - 72.5 / 84.0 / 62.2
     - 72.5
     - 53, 1.008, 0.676
     - 1.011 / 1.014

Every block started and worked at every crossing, and every row was met, function_hp_hot and the
X margin of 60 degrees (row pm_x_all_60) among them. No stability run fell back to a transient
operating point.

The high-pass output is X1, and at 10 MHz it follows the input only as far as the X loop's
bandwidth allows, which high MIM capacitance and heat both reduce. With a plain shunt capacitor the
margin at fast, hot, low passives and the bandwidth at hot, high passives bounded the capacitor
from both sides, and 0.85 pF left -3.12 dB with fast transistors and high passives at 85 C and
1.89 V. The series resistor puts a zero near 19 MHz, so the loop crosses near 19 MHz at a larger
margin (see the note on the X loop and its input pairs).

The closest figures are the high-pass gain at 10 MHz with fast transistors and high passives at
85 C and 1.89 V (-2.86 dB against -3 dB) and the X margin with slow transistors and low passives at
85 C and 1.89 V (61.7 degrees). A corner with fast nmos and slow pmos, which neither the locked
corners nor these crossings contain, gave 57.5 degrees at 85 C and 1.89 V with low passives in a
separate stability run on the extracted cell (signoff sim, 2026-12-24).
