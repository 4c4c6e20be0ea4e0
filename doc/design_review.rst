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
     - Every 0.5 V pair and the tap tree are pfet_01v8_lvt. Current sources are pfet_01v8_lvt too,
       because a pfet_01v8 source of reasonable size pulled the bias pins to 0.25 V at typical.
     - function and function_stop at ss_cold
   * - 2
     - The trim step is about 6 % of f0 at ff_cold, and a search on "faster or slower" ends on the code
       below target, up to a whole step low.
     - critical
     - Segmented string with 6.36 mV fine steps over codes 10 to 55. The trim bench measures both
       codes either side of the target and keeps the nearer one by the fitted f0.
     - f0 at every corner; ``search_error_pct`` and ``trim_error_pct`` in the trim log
   * - 3
     - The offset shares added to 4.77 mV sigma, so a 40-sample estimate of mean plus 3 sigma fails
       about half the time.
     - major
     - Budget lowered to 4 mV sigma with new shares. Not yet met: see the pending list.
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
     - Budget of 0.5 mV sigma on that voltage. Not yet met (3.8 mV sigma in the first cut): see the
       pending list.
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
     - Still open. The four rows are in the configuration; the two f0 rows miss at ff_cold and are
       on the pending list, the two Q rows are met.
     - f0_cm_low, f0_cm_high, q_cm_low, q_cm_high at every corner
   * - 2
     - The last two codes of a six-step search do not always bracket the target, so keeping the
       nearer of them can miss the nearest code.
     - major
     - The trim bench measures the last code below the target and the one above it. The trim logic
       is not built yet. Its rule is recorded on the pending list: keep the nearest codes below and
       above the target with their errors, and test both halves of all 63 steps.
     - f0 at every corner
   * - 3
     - No measurement request ties an f0 error to its code, so a held error_valid walks the code to
       the bottom of the range.
     - major
     - The trim logic is not built yet. The rule is recorded on the pending list: a measure request
       after the code settles, one error_valid pulse for each request, a signed and saturating error
       with a stated LSB, and tests with stale and held valid signals.
     - logic_bench, when built
   * - 4
     - No row sees the high-pass output, so a swapped or dead HP buffer passes.
     - major
     - The powerup bench prints the HP gain and phase at 10 MHz into 2 pF, held by two rows at every
       corner.
     - function_hp, function_hp_polarity
