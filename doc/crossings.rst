Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-25 (started 12:18, on the present cells: the HP
and BP buffer pairs at 80/1 um with 1.25 times the tail current, and the stability bench running
the X loops at code 32 and at code 0), which calls ``signoff sim crossings/coquad_crossings.toml
BENCH --corner CROSSING --samples 0`` for each bench and crossing. That configuration includes
signoff/coquad.toml and adds the five corners, so coquad_int1 is the extracted layout and every
other block is its schematic. The margins in the table are those at the crossing itself, and the
next column is the worst X margin of the stability bench repeated at 1.71 and 1.89 V and at -40
and 85 C, at code 32 and at code 0. The HP figures are at the crossing and, after the slash, at
85 C and 1.89 V, where row function_hp_hot takes them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LP gain 100 kHz / 10 MHz (dB)
     - HP gain at 10 MHz, crossing / 85 C 1.89 V (dB)
     - Margin X at code 32 / X at code 0 / CM / buffer (deg)
     - Worst X margin, four ends, code 32 / code 0 (deg)
     - Code, f0 (MHz), Q
     - f0 with input CM -10 / +10 mV (MHz)
   * - ff, 85 C, 1.71 V, low passives
     - -0.36 / -43.5
     - -1.58 / -1.51
     - 65.0 / 56.9 / 83.9 / 66.8
     - 64.8 / 56.7
     - 36, 1.002, 0.698
     - 1.003 / 1.010
   * - ff, 85 C, 1.89 V, low passives
     - -0.37 / -43.4
     - -1.51 / -1.51
     - 64.8 / 56.7 / 84.0 / 66.8
     - 64.8 / 56.7
     - 37, 1.006, 0.697
     - 1.009 / 1.012
   * - ss, -40 C, 1.71 V, low passives
     - -0.22 / -42.0
     - -0.81 / -1.08
     - 72.1 / 63.8 / 77.1 / 65.6
     - 63.6 / 56.5
     - 30, 0.985, 0.688
     - 0.983 / 1.000
   * - ff, -40 C, 1.89 V, high passives
     - -0.21 / -43.5
     - -1.94 / -2.75
     - 77.7 / 58.4 / 79.6 / 66.6
     - 75.7 / 58.4
     - 28, 0.999, 0.680
     - 1.002 / 1.009
   * - tt, 85 C, 1.89 V, high passives
     - -0.32 / -49.9
     - -2.45 / -2.45
     - 74.8 / 63.3 / 81.6 / 64.5
     - 74.8 / 59.8
     - 52, 1.004, 0.697
     - 1.008 / 1.010

Every block started and worked at every crossing, and every row was met, function_hp_hot, the X
margin of 60 degrees at code 32 (row pm_x_all_60) and of 55 degrees at code 0 (row pm_x_code0_all)
among them. No stability run fell back to a transient operating point.

The high-pass output is X1, and at 10 MHz it follows the input only as far as the X loop's
bandwidth allows, which high MIM capacitance and heat both reduce. With a plain shunt capacitor the
margin at fast, hot, low passives and the bandwidth at hot, high passives bounded the capacitor
from both sides, and 0.85 pF left -3.12 dB with fast transistors and high passives at 85 C and
1.89 V. The series resistor puts a zero near 19 MHz, so the loop crosses near 19 MHz at a larger
margin (see the note on the X loop and its input pairs).

The closest figures are the X margin at code 0 with low passives at 85 C and 1.89 V (56.5 degrees
with slow and 56.7 degrees with fast transistors), where the triode pairs load X least, and the
high-pass gain at 10 MHz with fast transistors and high passives at 85 C and 1.89 V (-2.75 dB
against -3 dB). A corner with fast nmos and slow pmos, which neither the locked corners nor these
crossings contain, gave 59.9 degrees at code 32 and 52.9 degrees at code 0 at 85 C and 1.89 V with
low passives in a separate stability run on the extracted cell (signoff sim with a configuration
that adds that corner, 2026-12-25, on the present cells).
