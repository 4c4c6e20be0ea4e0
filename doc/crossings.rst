Crossings of the operating range
================================

The locked corners pair slow transistors with slow passives and fast with fast. Five more
combinations that the operating range allows were run once, outside CI, with the powerup,
stability and trim benches of the filter. Together these cover every block: the powerup bench
starts the bias cell, the DAC, both integrators with their common-mode loops and the three
buffers from 0 V and checks the low-pass and high-pass responses, the stability bench opens every
feedback loop, and the trim bench searches the code and fits f0 and Q with the input common mode
at VCM and 10 mV either side.

The runs were made with ``make crossings`` on 2026-12-24, which calls ``signoff sim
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
     - -0.35 / -39.3
     - -1.94 / -122.3
     - 58.0 / 78.6 / 64.9
     - 35, 0.991, 0.708
     - 0.993 / 0.999
   * - ff, 85 C, 1.89 V, low passives
     - -0.36 / -39.2
     - -1.83 / -121.2
     - 57.8 / 77.7 / 64.8
     - 36, 0.994, 0.707
     - 0.998 / 1.001
   * - ss, -40 C, 1.71 V, low passives
     - -0.26 / -38.4
     - -0.60 / -86.2
     - 61.6 / 70.7 / 63.2
     - 31, 1.013, 0.686
     - 1.011 / 1.029
   * - ff, -40 C, 1.89 V, high passives
     - -0.28 / -39.6
     - -1.90 / -98.8
     - 65.8 / 74.4 / 62.8
     - 28, 1.004, 0.678
     - 1.006 / 1.014
   * - tt, 85 C, 1.89 V, high passives
     - -0.35 / -44.3
     - -3.04 / -127.5
     - 63.3 / 75.5 / 61.5
     - 51, 0.997, 0.705
     - 0.999 / 1.000

Every block started and worked at every crossing, and every row of signoff/coquad.toml was met
except one. At tt, 85 C, 1.89 V with high passives the high-pass gain at 10 MHz was -3.04 dB
against the -3 dB of function_hp. The high-pass output is X1, and at 10 MHz it follows the input
only as far as the X loop's bandwidth allows. High MIM capacitance at 85 C slows that loop, and
its compensation is already the smallest that keeps 55 degrees at ff, 85 C, 1.89 V (see the note on
the X loop and its input pairs). The case is on the pending list.

Two figures are close to their limits: f0 with the input common mode 10 mV high at ss, -40 C,
1.71 V with low passives (1.029 MHz against 1.03 MHz), where the trimmed code already sits 1.3 %
high, and the X margin at ff, 85 C (57.8 degrees).
