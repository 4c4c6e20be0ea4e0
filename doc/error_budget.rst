Error budget of f0 and Q after trim
===================================

The trim sets f0 by the absolute conductance of the triode pairs, so every error that scales R1 R2
C1 C2 together is taken out at the kept code. What remains in f0 is the step of the code, the
resolution of the meter and what moves f0 after the trim (the input common mode). Q is a ratio and
is not trimmed, so it carries its systematic terms and the random mismatch of the ratios R1/R2 and
C1/C2 in full.

The figures below come from two sources. The model terms were computed by ``python3
model/budget.py``, which runs the real-number model with the parameters that its block decks
measured at each corner (``make sweep``, 2026-12-25, on the present cells) and sets one term at a time to its ideal value
or shifts it by one sigma of the kit's mismatch. The 40-sample figure comes from the last
sign-off run of the filter. The generated table is at the end.

f0
--

.. list-table:: f0 after trim, worst over the four corners
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Share
     - Source
   * - DAC step, half the step at the kept code
     - 1.1 to 1.6 %
     - model sweep; 1.6 % at ss_cold, where the step is 3.1 %
   * - meter resolution, half an LSB of f0_error
     - 0.125 %
     - the trim interface (LSB 0.25 % of the target)
   * - input common mode 10 mV off VCM after trim
     - up to 1.6 %
     - trim bench, rows f0_cm_low and f0_cm_high, 1.57 % at ss_cold and 1.18 % at ff_cold
   * - capacitor ratio C1/C2
     - none after trim
     - the trim takes out the product C1 C2
   * - triode mismatch
     - none after trim
     - the trim takes out the product R1 R2
   * - total, worst-case sum
     - 3.3 %
     - against 3 %; 2.87 % measured at ss_cold with +10 mV

The DAC step and the meter's half LSB are the trim's own error and add to at most 1.7 %. The
input common-mode term is larger than the 0.3 % that the plan allotted to it. It is largest at the
cold corners and it was not split further into its causes. The three terms do not reach their
worst together, but nearly so at ss_cold: there the kept code sat 1.28 % high and the input common
mode 10 mV high added 1.57 %, which gave 1.0287 MHz against the 1.03 MHz limit. The transistor trim
of the last sign-off run (.ci/run on a clean clone, 2026-12-25) kept f0 between 0.999 and 1.013 MHz
at the four corners, and the rows with the input common mode 10 mV off kept it between 1.001 and
1.029 MHz.

The model shows how far the circuit stands from the ideal equations before trim. At tt, the lag of
the X followers and Z copies raises f0 by about 17 % against a lagless model, while the device
and wire capacitance on the Z nodes, the coupling between YB and YC through the first conveyor's
shared tail and the X node load lower it by 9, 6 and 6 %. The Z output resistance, the X gain and
the Z copy ratio move it by under 2 % each. All of these are taken out by the trim.

Q
-

.. list-table:: Q, tt
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Share
     - Source
   * - X follower and Z copy lag
     - +10.2 %
     - model, systematic
   * - Z node devices and wire
     - +5.8 %
     - model, systematic
   * - YB to YC coupling
     - +2.8 %
     - model, systematic
   * - X node load
     - -3.4 %
     - model, systematic
   * - Z copy ratio
     - -0.5 %
     - model, systematic
   * - Z output resistance (2.7 Mohm, about 75 R1)
     - -0.7 %
     - model, systematic
   * - R2 drawn 1.47 times as long as R1
     - about -17 %
     - design, takes back the terms above
   * - triode mismatch R1/R2, one side
     - 0.47 % sigma
     - model with the kit's threshold mismatch of each half
   * - capacitor ratio C1/C2, one side
     - 0.006 % sigma
     - model with the kit's MIM area mismatch
   * - all mismatch, 40 samples
     - 1.27 % sigma
     - sign-off run, row q_mismatch

The systematic terms add up to about +14 % at tt in the model, and R2 is drawn 47 % longer than R1
to take them back. They vary little across the corners (the lag term spans 8.2 to 12.3 %, see the
table below), so the transistors keep Q between 0.685 and 0.703 after trim (.ci/run on a clean clone, 2026-12-25).

The triode pairs and the MIM units account for 0.47 % of the 1.27 % that the 40 samples show at
tt. The rest comes from terms that the model does not carry sample by sample: the gm ratio of the
(YC, YB) and (YA, XS) pairs, the X1 against X2 common mode and the Z copy ratio of each integrator,
which the plan budgets at 0.6, 0.5 and 0.7 % of Q. They were not measured one at a time. The
capacitor ratio is negligible because each unit is 617 um2, where the kit gives 0.019 % sigma.

The model's own Q runs 1 to 3 % below the transistors' at the codes that the model bench compares,
because the model takes Q from its dominant pole pair while the transistor figure comes from the fit
of the whole response. The model is therefore a guide to the Q terms and not their measurement.

Model terms by corner
---------------------

Each f0 and Q term is the change, in %, of the model's figure at the code nearest 1 MHz when that
term is set to its ideal value (an infinite Z output resistance, unity X gain and copy ratio, no lag,
no X load, no device or wire capacitance on Z, no YB to YC coupling). The mismatch rows shift the
conductance of one side's pair by one sigma of the kit's threshold mismatch of its two halves, and
C1 by one sigma of the MIM ratio.

.. include:: error_budget_table.rst
