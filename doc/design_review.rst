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

Review of the signed-off filter under the product's conditions
---------------------------------------------------------------

The signed-off filter was run at tt with the extracted coquad_int1 under conditions that its
benches did not use: a blocker above f0, an input common mode off VCM, temperature at a fixed code,
overload, a late VREF and a running code step. A second reader compared the layout with its claims.
The cases below came out, each now held by a row of the filter's configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - An 800 mVpp differential blocker at 3 MHz at code 38: HP gain 0.46 against 1.24 small
       signal, THD -24 dB at HP. The Z copy has 5 uA standing and cuts off near 225 mV across R1.
     - critical
     - Not fixed. Three class-AB schemes were tried on the schematic; the best reached -36.9 dB
       and left the LP shift at +1.77 dB (note on blockers above f0). Findings 26 to 30 set the
       next scheme.
     - blocker_lp_shift, blocker_hp_thd at every corner; open
   * - 22
     - 50 mV of input common mode below and above VCM moved f0 by +9.9 and +11.3 % at tt, Q to
       0.646 and the LP gain by -1.3 dB. VCM is a 38 kOhm tap.
     - major
     - The window stays VCM +/- 10 mV and the datasheet states it with the 50 mV figures.
       Degenerated input pairs met the 50 mV rows on the schematic but not the offset and
       margin rows (note on the input common mode). The VCM load limit, 0.26 uA for 10 mV, is
       stated from the vcm_load bench.
     - f0_cm50_low, f0_cm50_high, q_cm50_low, q_cm50_high, lp_cm50_low, lp_cm50_high (open);
       vcm_load, vcm_load_10mv
   * - 23
     - The offset shares add to 4.36 mV sigma against the 3.6 mV budget; a fresh draw fails the
       15 mV row in roughly one case in five to two in five. The plan and the offset note gave
       different coefficients for pfet_01v8_lvt.
     - major
     - The continuous models that every simulation loads give 10.89 mV um; the 13.89 mV um of the
       binned corner is not simulated, and the notes are corrected. Growing the Z chains is still
       to come (note on the offset yield).
     - offset (40 samples); offset_shares on the pending list
   * - 24
     - The X margin is 56.4 degrees at ff, 85 C, 1.89 V, and one crossing gives -3.12 dB of HP gain
       at 10 MHz. At tt, -40 C, 1.89 V the stability bench fell back to a transient operating
       point in 12 of its 24 AC runs.
     - minor
     - Nodesets on the loop nodes make the DC operating point converge, and the stability bench
       counts every fallback. The
       compensation became 0.56 pF in series with 14.8 kOhm of res_high_po, a zero near 19 MHz. The
       extracted X margin at code 32 was then at least 61.7 degrees at every corner and crossing,
       and the HP gain at 10 MHz -2.86 dB at the worst crossing. The fs corner, which the
       configuration does not list, gave 57.5 degrees.
     - dc_op_all; pm_x_all, pm_x_all_60; function_hp_hot at the crossings
   * - 25
     - A fixed code drifts -0.31 %/K at tt (1.254, 0.991, 0.837 MHz at -40, 27 and 85 C), so a few
       kelvin of warm-up leave the 3 % window.
     - major
     - The drift bench prints the drift of the kept code, and the datasheet gives a re-trim rule
       (3 K). The tuning mode that removes the drift is the next work.
     - drift
   * - 35
     - At code 0 the X1 margin was 53.0 degrees with slow transistors, low passives, 85 C and
       1.89 V. The stability bench ran code 32 only.
     - minor
     - HP and BP buffer pairs 80/1 um, which load X1 less, with 1.25 times the tail current.
     - pm_x_code0_all

The layout reading found the copy mirrors' diodes 4.4 um from their copies and the tails 28 um from
the reference that sets them, against the common-centroid claim. Both banks are rearranged so each
group shares one centroid. One MIM unit extracts with 56 fF between its plates beside the device,
a second count of the met4 to met3 coupling under the shielding capm plate; it is listed as a tool
item (MIM extraction).

Review of the class-AB X stage and the input pairs' linear range
-----------------------------------------------------------------

The planned change of the X stage, the input pairs and the offset budget was given to one more
reviewer with the specification and the plan only, after the first two class-AB attempts and before
the third, the degenerated pairs and the new compensation. The reviewer sized example devices,
because the plan gives none, and ran them with the kit's binned model library, while the filter's
benches load its continuous models. Every case below was worked with a figure.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - An nmos source follower with its drain sensed by a pfet_01v8 diode from VDD has -0.38 V of
       drain-source voltage at the 1 Vpp X peak at ss, -40 C, 1.71 V, and -0.12 V at rest. With an
       lvt diode 0.07 V remain, and the follower's gate needs about 40 mV more than a folded
       cascode output can reach.
     - critical
     - The conveyor keeps the folded nmos sense of the follower drain, which sits near 0.7 V. A
       class-AB stage must drive X from common-source devices with gate-driven replicas for Z, or
       keep the folded sense; headroom at ss_cold, 1.71 V is checked before sizing.
     - function_hp, every-corner rows; open with the blocker rows
   * - 27
     - Two independent copies a side at 5 uA standing, 224 um2 each, give 74.9 nA of Z error a side
       over 40 samples, 1.69 mV at LP against a 0.8 mV share. Only a standing current of 2 uA or
       less fits.
     - major
     - The copy share is written as the standing current times the root sum of the two mirrors'
       sigmas, and the standing current of a class-AB stage is chosen from it.
     - offset; the table of offset shares
   * - 28
     - A copy mirror large enough for that share puts its pole at 0.8 to 9 MHz, and with those
       poles in the integrators Q is 0.81 to 2.14.
     - major
     - Large devices stay off a node of their own: replicas on the amplifier output, whose node
       is already the dominant pole, or regulated mirrors.
     - q, q_mismatch
   * - 29
     - A class-AB law rectifies a 3 MHz blocker through the mismatch of its two copies: the Z
       error a side grows from 28.6 to 55.1 nA sigma, an in-band LP step of 0.85 mV sigma that the
       offset row, taken without signal, does not see.
     - major
     - The blocker bench reports the LP gain shift; the LP DC shift under the blocker over the
       40 samples is still to be added with the class-AB stage.
     - blocker_lp_shift; open
   * - 30
     - A pull device driven through a mirror adds a doublet and up to 19.5 degrees of lag to the X
       loop; one driven from the opposite output cancels the X common-mode transconductance, so the
       X CMFB loses about 20 dB for a 10 % gm difference and can change sign.
     - major
     - A floating class-AB control between the push and pull gates, driven from one output, and
       stability runs at both output-current extremes.
     - pm_x_all, pm_cm, cmrr
   * - 31
     - The binned models apply other coefficients than vth0_slope in some bins (nfet_01v8 with L
       from 4 to 8 um and W of 7 um or more), and the effective figures at 0.2 and 5 uA differ
       from the plan's.
     - minor
     - Every bench of the filter loads the continuous models, whose coefficients (nfet_01v8 3.356,
       nfet_01v8_lvt 5.456, pfet_01v8 5.856, pfet_01v8_lvt 10.89 mV um) the shares use. New groups
       are sized from a Monte Carlo of their own bias point.
     - offset (40 samples); the table of offset shares
   * - 32
     - More overdrive on the lvt pairs leaves their tails 87 mV at ss, -40 C, 1.71 V at the area
       that the offset needs (19/19 um), and adds 2 pF to each input gate.
     - major
     - The linear range is taken from degeneration, not from overdrive.
     - f0_cm50_low, f0_cm50_high, cmrr
   * - 33
     - Degeneration for 50 mV (38.9 kOhm between the sources of a 20/1 pair) more than doubles the
       fold sinks' share of the amplifier's offset, adds 0.89 mV a pair with split tails, cuts the
       X loop gain by 7.4 dB and adds 4.8 dB of noise.
     - major
     - The split-leg form (one tail, a resistor in each leg, at least 2 um wide) has no tail term;
       the fold sinks grow with the degeneration factor; the noise bench and the dynamic range row
       hold the noise.
     - dynamic_range, noise_lp, offset; open with the 50 mV rows
   * - 34
     - A tuning mode that biases a master triode pair from VCM draws microamperes from a 38 kOhm
       tap, while 17.5 nA already uses the common-mode share of f0.
     - major
     - VCM is buffered before the tuning mode is built, and the master pair and both CMFBs take
       the same buffered node.
     - vcm_load, vcm_load_10mv; the tuning mode's own rows
