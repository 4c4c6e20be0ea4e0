Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-25 (00:44, on the present cells: the Z
current chains at l=20 with the X sinks and Z common-mode sinks sized for their references'
current, R2 at l=4.0 um, and the LP buffer as a cell of its own), which calls ``signoff sim crossings/coquad_crossings.toml BENCH --corner CROSSING --samples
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
     - -0.36 / -43.8
     - -1.66 / -1.59
     - 62.6 / 83.9 / 65.6
     - 62.3
     - 36, 1.003, 0.698
     - 1.004 / 1.011
   * - ff, 85 C, 1.89 V, low passives
     - -0.37 / -43.8
     - -1.59 / -1.59
     - 62.3 / 83.9 / 65.4
     - 62.3
     - 37, 1.007, 0.698
     - 1.010 / 1.013
   * - ss, -40 C, 1.71 V, low passives
     - -0.22 / -42.4
     - -0.89 / -1.13
     - 69.7 / 77.1 / 64.0
     - 61.1
     - 30, 0.986, 0.688
     - 0.985 / 1.001
   * - ff, -40 C, 1.89 V, high passives
     - -0.21 / -43.8
     - -1.90 / -2.82
     - 74.7 / 79.6 / 63.7
     - 72.6
     - 28, 1.000, 0.680
     - 1.003 / 1.010
   * - tt, 85 C, 1.89 V, high passives
     - -0.32 / -50.4
     - -2.47 / -2.47
     - 71.7 / 81.6 / 62.2
     - 71.7
     - 52, 1.005, 0.698
     - 1.009 / 1.011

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
85 C and 1.89 V (-2.82 dB against -3 dB) and the X margin with slow transistors and low passives at
85 C and 1.89 V (61.1 degrees). A corner with fast nmos and slow pmos, which neither the locked
corners nor these crossings contain, gave 57.0 degrees at 85 C and 1.89 V with low passives in a
separate stability run on the extracted cell (signoff sim with a configuration that adds that
corner, 2026-12-24, on the present cells).
