X loop at code 0: the HP buffer's load with low passives
========================================================

Failure
-------
With slow transistors, 85 C and low passives the X loop of coquad_int1 had 53.0 degrees of phase
margin at code 0 and 1.89 V (crossing at 17.7 MHz), against 55 degrees at slow, hot. Fast
transistors at 85 C and 1.89 V with low passives gave 53.1 degrees at code 0. At code 32, the only
code that the stability bench ran, the slow case gave 61.1 degrees (extracted coquad_int1, the X
loops opened at XSP and XSN as in the stability bench; signoff sim with a private configuration
that adds slow transistors with low passives, 2026-12-25). The same case at 1.71 V and at codes 1
and 2 was also reported under 55 degrees, and those runs were not repeated here.

Cause
-----
At the lowest codes the triode pair is near cut-off (f0 at code 0 is about 45 kHz at tt), so X1
carries no resistive load and the loop gain near its crossing is highest. The dominant pole sits on
0.56 pF of cap_mim_m3_1 behind 14.8 kOhm of res_high_po, and with low passives the MIM capacitance
is 11 % low, which moves the crossing up further, towards the poles of the follower and the fold.
There the 160/1 um input pair of the HP buffer, which no longer follows near the crossing, is a
large part of the load on X1. With the buffer's inputs taken off X1 the same case gave 60.6
degrees, and with the Z1 and Z2 inputs of the conveyor held at VCM it gained another 3 to 5
degrees (schematic of coquad_int1).

Attempts
--------
The first exploration edited the netlists of the runs above (extracted coquad_int1, the failing
case at code 0, and fast transistors with high passives at 85 C, 1.89 V and code 32 for the HP gain
at 10 MHz of the powerup bench), with ngspice on 2026-12-25.

.. list-table:: X margin at code 0 (slow, 85 C, 1.89 V, low passives) and HP gain at 10 MHz (fast, 85 C, 1.89 V, high passives), netlists edited
   :header-rows: 1

   * - Change
     - X margin (deg)
     - HP gain (dB)
   * - none
     - 53.0
     - -2.82
   * - MIM capacitor 10 % larger
     - 57.1
     - -3.17
   * - MIM capacitor 10 % larger, resistor 10 % shorter
     - 57.2
     - -3.17
   * - HP and BP buffer tails 1.5 times wider
     - 53.3
     - -2.39
   * - HP and BP buffer pairs 80/1 um
     - 56.4
     - -3.01
   * - HP and BP buffer pairs 80/1 um, tails 1.25 times wider
     - 56.4
     - -2.72
   * - HP buffer at twice its current, pairs 80/1 um
     - 57.1
     - -2.39
   * - gate oxide in place of the MIM capacitor, 0.63 pF at tt
     - 63.6
     - -2.79

More MIM capacitance buys margin only at the cost of the HP gain, because high passives make the
same capacitor 11 % larger at 85 C, where the loop is slowest. A faster HP buffer raises the HP gain
but barely the margin, and at twice its current the buffer's own loop fell to 54.7 degrees at
ss_hot with the 160/1 um pair. A smaller buffer pair loads X1 less, and it costs HP gain unless
the buffer is faster, because part of the HP gain at 10 MHz is the peaking of the X1 loop.

Two changes were then drawn or run whole. The first replaced the MIM capacitor by five
nfet_01v8_lvt units of 8.2/2 um a side, gate oxide that does not follow the passive corner (about
0.63 pF at tt with op near 1.1 V). It was drawn beside the X sinks and passed DRC and LVS. On the
drawn core the X margin at code 0 was at least 58.2 degrees at every corner and crossing, and the
HP gain at the hot crossing with high passives -2.66 dB (signoff sim, 2026-12-25). But with low
passives the oxide is about a quarter larger than the MIM was, and the X lag grew with it: a whole
sign-off run found row model_f0 without a value at ff_cold (the model bench's fit at code 48
refused a real pole near 5.97 MHz) and the 50 mV common-mode fits refused at tt as well. That
change was left out.

The second keeps the compensation and changes the HP and BP buffer cell, below.

Fix
---
The input pairs of coquad_obuf are 80/1 um instead of 160/1 um, and its tails 6.56 units of the
bias device instead of 5.25 (33 uA instead of 26 uA a side), which keeps the HP gain at 10 MHz.
Neither buffer lies on the path to LP, and the BP buffer's smaller pair takes a little gate
capacitance off Z1. By area the offsets of the HP and BP outputs grow by about the square root of
2, which was not simulated. The supply current at tt rises from 0.618 to 0.645 mA.

.. list-table:: Drawn core with the new buffer cell (signoff sim, 2026-12-25)
   :header-rows: 1

   * - Case
     - X margin, code 0 / code 32 (deg)
   * - slow, 85 C, 1.89 V, low passives
     - 56.5 / 63.6
   * - fast, 85 C, 1.89 V, low passives
     - 56.7 / 64.8
   * - ss_hot, both supplies and ends of the temperature range
     - 61.4 / 74.1

The HP gain at 10 MHz at fast, 85 C, 1.89 V with high passives is -2.75 dB, and the HP buffers'
margin at ss_hot 63.7 degrees. Under the blocker the HP THD at tt moved from -20.4 to -18.5 dB and
the LP shift at ff_cold from -3.43 to -3.88 dB (blocker bench on the same netlists with the old and
new buffer cell), and the smaller pair or the larger tail alone gave most of each change. The worst
figures of both blocker rows, -5.70 dB and -15.2 dB at ss_cold, moved by less than a tenth. At a
corner with fast nmos and slow pmos, which neither the configuration nor the crossings contain, the
X margin at 85 C, 1.89 V and low passives is 59.9 degrees at code 32 and 52.9 degrees at code 0.

The stability bench runs the X loops at code 0 as well as at code 32, and row pm_x_code0_all holds
them at 55 degrees at every corner, at both ends of the supply and temperature ranges.
