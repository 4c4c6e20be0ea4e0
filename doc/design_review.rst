Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and read only the
requirements and the plan. Each finding below was shown with a failing case. A second reading of the
plan against the specification followed, and its cases are listed after the first.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A pfet_01v8 pair at 0.5 V common mode needs about 1.7 V of tail at ss_cold (|Vt| near 1.16 V),
       so every pair starves at 1.71 V. The tap switches near 1.2 V are barely on.
     - critical
     - Every 0.5 V pair, the IB diodes and the tap tree are pfet_01v8_lvt. The current sources
       are pfet_01v8 units fed from internal references, which leave the bias pins near 0.9 V.
     - function and function_stop at ss_cold
   * - 2
     - The trim step is about 6 % of f0 at ff_cold, and a search on "faster or slower" ends on the code
       below target, up to a whole step low.
     - critical
     - Segmented string whose fine segment (codes 6 to 59) steps in proportion to the tap's
       height above 1.07 V, 2 to 3 % of f0 at every corner. The trim bench measures both codes
       either side of the target and keeps the nearer one by the fitted f0.
     - f0 at every corner; ``search_error_pct`` and ``trim_error_pct`` in the trim log
   * - 3
     - The offset shares added to 4.77 mV sigma, so a 40-sample estimate of mean plus 3 sigma fails
       about half the time.
     - major
     - Budget lowered to 4 mV sigma with new shares. Met with little margin; the measured shares
       are in the offset shares table.
     - offset (40 samples)
   * - 4
     - With YA and YB on one pair, input common mode reaches X1 with the gain ratio of two pairs,
       about 33 dB in the worst of 40 samples.
     - major
     - Each side pairs YA with its own output XS, and (YC, YB) carries the feedback terms.
     - cmrr (40 samples)
   * - 5
     - The DC voltage across R1 (R1 times the Z1 current mismatch) turns input common mode into a
       differential signal through the overdrive of R1.
     - major
     - Budget of 0.5 mV sigma on that voltage. Not met as a share (about 1.5 mV sigma, from the Z
       copy and the standing currents), but the X common-mode loop keeps the input common mode
       off R1, so CMRR is met.
     - cmrr; ``vr1_mv`` printed by the offset bench
   * - 6
     - Input common mode moves Q by twice what the plan said.
     - major
     - Datasheet input common mode VCM +/- 10 mV; benches drive from VCM. The trim bench refits f0
       and Q with the common mode moved 10 mV either way.
     - rows f0_cm_low, f0_cm_high, q_cm_low, q_cm_high
   * - 7
     - Offset-sized lvt pairs put about 0.8 pF on the Z nodes and coupled HP into LP.
     - major
     - Followers bootstrap their own input (YA, XS). The (YC, YB) gate load is counted in the node
       totals, and R2 is sized on them.
     - q at every corner; function_stop rows
   * - 8
     - VREF present before VDD forward-biases a tap switch junction into an n-well at VDD.
     - minor
     - Tap-tree n-wells on VREF; the powerup bench ramps VDD and VREF together.
     - function at every corner
   * - 9
     - LP gain at 100 kHz cannot tell a working filter from almost anything with f0 above 0.14 MHz.
     - minor
     - The powerup bench adds a 10 MHz tone, held at -25 dB or less.
     - function_stop_tt, function_stop
   * - 10
     - The supply shares added to 0.30 mA, not the stated 0.40 mA.
     - minor
     - Text corrected.
     - supply
   * - 11
     - A trim search with one ngspice process a step costs about an hour of CPU in CI.
     - minor
     - The search runs in one ngspice process and changes the code pins with ``alter``, which keeps
       the mismatch sample and needs no reload.
     - wall time printed by ``.ci/run``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Input common mode moved 10 mV after trim shifts f0 by 1/sqrt of the change in R1. At ff_cold
       this was confirmed by simulation: from 1.010 MHz to 1.051 MHz (+4.0 %) and 0.967 MHz
       (-4.3 %), against a 3 % limit.
     - major
     - Fixed by holding each X common mode at VCM (finding 12) and by finer trim steps; the input
       common mode still moves f0 by up to 1.8 % through the (YA, XS) pairs.
     - f0_cm_low, f0_cm_high, q_cm_low, q_cm_high at every corner
   * - 2
     - The last two codes of a six-step search do not always bracket the target, so keeping the
       nearer of them can miss the nearest code.
     - major
     - The trim bench measures the last code below the target and the one above it. coquad_trim keeps
       the nearest codes below and above the target with their errors, measures code 0 when it
       becomes the lower bracket, and ends on the code of smaller error.
     - f0 at every corner; logic_bench, with targets in both halves of all 63 steps
   * - 3
     - No measurement request ties an f0 error to its code, so a held error_valid walks the code to
       the bottom of the range.
     - major
     - coquad_trim raises a measure request once the code has settled, takes exactly one error_valid
       pulse for each request, and reads a signed error saturated at +-127 with an LSB of 0.25 % of
       the target.
     - logic_bench, with stale, early, repeated and held valid signals
   * - 4
     - No row sees the high-pass output, so a swapped or dead HP buffer passes.
     - major
     - The powerup bench prints the HP gain and phase at 10 MHz into 2 pF, held by two rows at every
       corner.
     - function_hp, function_hp_polarity

Review of the first cut and of the revised conveyor
---------------------------------------------------

The first cut was run at typical, over 40 samples and at five crossings of the operating range, and
the revised conveyor (one fully differential amplifier with its own X common-mode loop) was given
to one more reviewer with the specification, the plan and the first-cut netlists. Each case below
was checked against the kit's model files before the plan changed again.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The X common mode, which sets every triode's overdrive, was not controlled: X1 took
       IN - Z1 + Z2 and X2 took Z1. Over 40 samples X1's common mode had 10.5 mV sigma, Q had
       4.4 % sigma (0.657 to 0.772), CMRR was 29.4 dB in the worst sample, and 10 mV of input
       common mode moved f0 to 1.051 and 0.967 MHz at ff_cold.
     - critical
     - One fully differential amplifier per conveyor and a second CMFB on the X nodes, closed at
       XCMO and XCMC. The X common mode is -5 to +3 mV over seven corners and supplies, with
       2.9 mV sigma over 40 samples, which is twice the plan's 1.5 mV share (see the note on the
       random X common mode).
     - q_mismatch, cmrr, f0_cm_low and f0_cm_high at every corner; ``x1_cm_mv`` and ``x2_cm_mv``
       of the offset bench
   * - 13
     - Pairs on whole differential signals leave the sum of four different tanh currents, about
       -22 dB of THD at 200 mVpp.
     - critical
     - The per-side pairs stay, (YAP, XSP), (YCP, YBP), (YAN, XSN), (YCN, YBN), and their drains
       are summed crosswise in one folded cascode.
     - thd and thd_stretch at every corner
   * - 14
     - Gates of offset-sized pairs on X move the X pole and cost margin, and their current is
       conveyed to Z.
     - major
     - The (YA, XS) pair keeps its own tail and bootstraps its gates in the signal band. At the
       loop crossing half of the XS gate still loads X, so the pairs are 300 um2 in moderate
       inversion, the follower runs at 15 uA and the compensation is 1 pF. Follower and copy
       lag raise Q by about 6 %, which R2 at 1.38 times R1 takes back.
     - pm_x and pm_x_all at every corner; function_hp; q
   * - 15
     - A Tian probe at one pin of a loop that spans both sides returns A/(2 + A) and never
       crosses unity.
     - major
     - The stability bench opens XSP and XSN together with antisymmetric voltage and current
       probes, and the measurement computes the differential-mode loop gain; each
       common-mode loop is opened at its own pin pair.
     - pm_x, pm_cm, int1_pm_x; unit tests of the differential loop gain on a known network,
       which fail on a reversed probe, a one-sided drive and a formula off by 2
   * - 16
     - The plan took 11 mV um for pfet_01v8_lvt, the binned models' mismatch corner gives 13.9 mV um,
       and the first-cut copy chain used 8 um2 lvt devices.
     - major
     - Sizes use the coefficients of the continuous models that every simulation loads, 10.89 mV um
       for the lvt pmos; the 13.9 mV um of the binned corner is not simulated. The copy chain
       could not move to pfet_01v8 for lack of headroom and is folded onto nfet_01v8 instead
       (see the note on the copy chain).
     - offset (40 samples); the table of offset shares
   * - 17
     - The random Q shares added to 1.9 %, not 1.5 %, and 8/4 um tails gave 1.2 % per tail.
     - minor
     - Tails are eight 11.4/20 um units from a reference of the same unit.
     - q_mismatch (Q sigma printed with the 40 samples)
   * - 18
     - The X loop margin is thinnest at fast and hot (55.9 degrees at ff, 85 C, 1.89 V), where no
       row looked.
     - minor
     - Row pm_x_all holds the X margin at every corner and at 1.71 and 1.89 V, -40 and 85 C.
       The follower current and the compensation were raised for it.
     - pm_x_all
   * - 19
     - The thd bench measured at the code of its band-pass-peak search, not at the code that the
       trim keeps.
     - minor
     - The thd bench records both neighbouring codes and the post step keeps the one that the
       trim keeps, with the same function.
     - thd; unit tests of the choice
   * - 20
     - The f0 fit used magnitudes out to 5 f0, where a parasitic pole at 10 to 30 f0 biases f0 by
       up to 2.4 % and Q by up to 4 %.
     - major
     - The fit models one real pole shared by every output over f0/3 to 3 f0, and refuses a
       pole inside the band.
     - unit tests with one pole from 10 to 100 f0 and either band-pass sign; model_f0
