COQUAD 1 MHz fully differential MOSFET-C biquad
===============================================

COQUAD is a second-order continuous-time filter for SKY130 with high-pass, band-pass and low-pass
outputs, all available at the same time from one fully differential input. It is designed for
f0 = 1 MHz and Q = 0.707 and is intended as the anti-alias and channel-select stage ahead of an
on-chip ADC.

Each resistor of the filter is a balanced pair of nfet_01v8_lvt devices in triode, connected between
the X+ and X- terminals of a fully differential second-generation current conveyor (FDCCII). Both
ends of the pair swing in antiphase, so the even-order nonlinearity of the triode devices cancels,
and Q is set by ratios of device sizes and capacitors. f0 follows the absolute triode
conductance and the MIM capacitance, which vary with process and temperature. A six-bit
resistor-string DAC sets the common gate voltage of the triode devices from the CODE pins, and this
code trims f0 to 1 MHz.

Block diagram
-------------

::

                    R1 (triode pair, gates on VG)
                   +----/\/\/----+
                   |             |
    INP,INN ------>| coquad_int1 |-- X1 = HP ------------------------> coquad_obuf --> HPP,HPN
                   | FDCCII      |-- Z1 = BP on C1 --+---------------> coquad_obuf --> BPP,BPN
                   | X CMFB      |                   |
                   | Z CMFB      |                   v
                   +-------------+            +-------------+
                     ^ Z1        ^ Z2         | coquad_int2 |-- Z2 = LP on C2 --> coquad_lpbuf --> LPP,LPN
                     |           |  crossed   | FDCCII      |
                     +-----------+------------| X CMFB      |
                                 |            | Z CMFB      |
                                 |            +------/\/\/--+ R2
                                 +------------------ Z2 ----+

    VREF, CODE[5:0] --> coquad_dac --> VG (triode gates), VCM
    IBIAS ------------> coquad_bias --> nine 5 uA branches

The first integrator forces the high-pass voltage HP = IN - BP - LP across R1 and integrates its
current into BP on C1. The second integrator integrates BP into LP on C2. With C1 = 5 pF and
C2 = 10 pF on each side and R1 and R2 near 45 kOhm, the transfer functions are::

    D(s)  = s^2 + 2 s/(R1 C1) + 4/(R1 R2 C1 C2)
    HP/IN = s^2/D(s)      BP/IN = (2 s/(R1 C1))/D(s)      LP/IN = (4/(R1 R2 C1 C2))/D(s)
    w0    = 2/sqrt(R1 R2 C1 C2)                           Q = sqrt(R1 C1/(R2 C2))

All three outputs are non-inverting. The ideal gains are unity for LP at DC, for BP at f0 and for HP
at high frequency. Each output leaves through a unity-gain buffer that drives 2 pF (coquad_obuf on HP
and BP, coquad_lpbuf on LP).

Each FDCCII is one fully differential folded-cascode difference amplifier with NMOS source
followers onto its X terminals and folded copies of the follower currents onto its Z terminals. One
common-mode loop holds the X nodes at VCM and a second holds the Z nodes, so the overdrive of every
triode device is VG - VCM whatever the common mode of the input.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
   * - coquad
     - top cell, closes every loop of the blocks below at its pin pair
   * - coquad_int1, coquad_int2
     - FDCCII with its X and Z common-mode feedback, the triode pair R1 or R2, and C1 or C2 in
       cap_mim_m3_1 units
   * - coquad_obuf
     - two unity-gain followers with pfet_01v8_lvt inputs for the HP and BP output pairs
   * - coquad_lpbuf
     - two unity-gain followers for the LP output pair, with a 600/2 um pfet_01v8_lvt pair and
       current sinks that carry most of the pair current past the mirror, for a lower offset
   * - coquad_dac
     - 64-tap segmented res_high_po string from VREF with a pfet_01v8_lvt tap tree, giving VG
       from 1.0 to 1.6 V and VCM from a tap of the bottom section
   * - coquad_bias
     - cascoded NMOS mirror that copies IBIAS into nine 5 uA branches

Pins
----

.. list-table:: Pins of the top cell coquad
   :header-rows: 1
   :widths: 16 10 40 34

   * - Pin
     - Direction
     - Function
     - Level
   * - VDD
     - supply
     - positive supply
     - 1.71 to 1.89 V
   * - VSS
     - supply
     - ground, substrate and MIM bottom plates
     - 0 V
   * - INP, INN
     - input
     - differential filter input
     - common mode VCM +/- 10 mV
   * - HPP, HPN
     - output
     - high-pass output
     - common mode near VCM, 2 pF load per pin
   * - BPP, BPN
     - output
     - band-pass output
     - common mode near VCM, 2 pF load per pin
   * - LPP, LPN
     - output
     - low-pass output
     - common mode near VCM, 2 pF load per pin
   * - VREF
     - input
     - top of the DAC resistor string
     - 1.6 V, drawing 7.7 to 10.8 uA over the corners
   * - IBIAS
     - input
     - bias current into the pin, the only current reference of the block
     - 10 uA, pin voltage 1.07 to 1.18 V over the corners
   * - CODE0 to CODE5
     - input
     - f0 tuning code, CODE0 is the LSB
     - CMOS, 0 V or VDD
   * - VCM
     - output
     - 0.5 V common-mode reference for the driver of INP and INN
     - 0.5 V, high impedance (see below)

The VREF current and the IBIAS pin voltage are operating-point figures of the thd testbench in the
run build/final_run_coquad (.ci/run on a clean clone, 2026-12-25), with the extracted core.

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference voltage VREF
     -
     - 1.6
     -
     - V
   * - Bias current into IBIAS
     -
     - 10
     -
     - uA
   * - Input common mode, against VCM
     - -10
     - 0
     - 10
     - mV
   * - Source resistance per input pin
     -
     - 1
     -
     - kOhm
   * - Load capacitance per output pin
     -
     - 2
     -
     - pF

VREF and IBIAS were verified at their typical values only. The filter was verified with each input
driven through 1 kOhm and each output loaded with 2 pF, which stands for the next stage.

The input common-mode window is VCM +/- 10 mV. Outside it the (YA, XS) input pairs of the first
conveyor, which compare the input with the X common mode held at VCM, lose gm in weak inversion and
move f0. At 50 mV below and above VCM the trimmed f0 was 1.096 and 1.143 MHz at tt, Q 0.644 and
0.647, and the LP gain at 100 kHz fell by 1.39 and 1.36 dB (trim_cm50 bench, .ci/run on a clean clone, 2026-12-25). At ss_hot
and ss_cold the response 50 mV above VCM carries a real pole near 3.5 to 3.6 MHz. The rows for
+/- 50 mV are not met and are listed as open.

Power-up
~~~~~~~~

VREF must not rise before VDD. VDD, VREF and IBIAS can ramp together, which is the sequence that the
powerup testbench checks at every corner. All three rise from zero to their final values in 5 us
with CODE5 following VDD (code 32), and the low-pass gain is measured from 40 to 60 us after the
start of the ramp. A sequence with VREF ahead of VDD has not been simulated.

The n-wells of the DAC tap switches are tied to VREF and not to VDD. With the wells on VDD, a p+
junction of a tap switch would be forward biased into its n-well while VREF is present and VDD is
still low, which is a latch-up path. With VREF present and VDD low, every tap switch is on and
shorts the taps together, so VREF draws about 13 uA and VCM rises to about 0.73 V until VDD comes
up.

Common-mode reference VCM
~~~~~~~~~~~~~~~~~~~~~~~~~

VCM is a tap of the DAC resistor string, so it sits at 0.3125 VREF (0.5 V) and has no buffer. Its
source resistance is that of the string below and above the tap in parallel. From the string
current of 9 uA at typical this is about 38 kOhm, and from the VREF current over the corners 32 to
45 kOhm. The node also carries a 0.5 pF MIM capacitor, about 1 pF of gates inside the filter and an
estimated 60 fF of wiring. Inside the filter VCM drives only gates.

The vcm_load testbench draws a DC current from the pin at code 32 and measures the shift. VCM moves
by 38.2 mV per uA drawn, and 0.262 uA moves it by 10 mV, the whole input common-mode window
(.ci/run on a clean clone, 2026-12-25). The string's resistor values give the same 38.2 kOhm. The load
limit of the pin is therefore 0.26 uA DC at typical. The driver of INP and INN must take VCM into a
gate (for example the reference input of its common-mode feedback) and draw no DC current from it.

Trim
----

f0 follows the absolute triode conductance and MIM capacitance, so every part is trimmed after
power-up at its own supply and temperature, and again after either has moved (Temperature and
re-trim). The trim sequencer coquad_trim (rtl/coquad_trim.sv)
drives CODE[5:0] and asks an f0 meter of the product chip for the error of each code it tries. The
meter is not part of the IP. It measures the low-pass or band-pass response and answers with the
signed f0 error against the target. f0 is the natural frequency of the dominant pole pair, as the
trim bench fits it. The follower and copy lag put the -90 degree point of the low-pass phase well
below f0 and the band-pass peak a little below it, so a meter that reads either must correct for
that lag.

Procedure
~~~~~~~~~

1. Apply VDD, VREF and IBIAS and release ``rst_n``. The code is 32.
2. Assert ``start`` (a rising edge starts a search; a level held high starts exactly one).
3. For each rising edge of ``measure``, measure f0 at the code on ``code`` and answer with exactly
   one ``error_valid`` pulse that carries ``f0_error``.
4. Wait for ``done``. The kept code is already on ``code``; ``residual`` holds its error and
   ``out_of_range`` flags a saturated one.

The sequencer runs a binary search on the sign of the error from code 32. It keeps the nearest
code below the target and the nearest above, with their errors, measures code 0 when that becomes
the lower bracket, and ends on the code of smaller error (the lower one on a tie). A search takes
six measurements, or seven when it ends on code 0. The code then stays put until the next
``start`` or reset.

Interface of coquad_trim
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, 50 MHz (20 ns, as timed in flow/coquad_trim.sdc)
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; sets code 32
   * - start
     - input
     - 1
     - a rising edge starts a search; ignored while a search runs
   * - code
     - output
     - 6
     - tuning code, to CODE5 to CODE0 of coquad
   * - measure
     - output
     - 1
     - request for one measurement, asserted once the code has settled and cleared when the answer is taken
   * - error_valid
     - input
     - 1
     - answer strobe; only a rising edge from the second cycle of a request is taken
   * - f0_error
     - input
     - 8
     - f0 minus target, two's complement, LSB 0.25 % of the target, saturated at +127 and -127
   * - done
     - output
     - 1
     - the search has ended; held until the next start
   * - residual
     - output
     - 8
     - f0_error of the kept code
   * - out_of_range
     - output
     - 1
     - set with done when the kept error is saturated, so the target lies outside the tuning range

``start``, ``error_valid`` and ``f0_error`` must be synchronous to ``clk``. A pulse of
``error_valid`` with no request open, a second pulse for one request and a level held high are all
ignored. The settle time is the parameter ``SETTLE_CYCLES`` (500 cycles, 10 us), from the last
code change to ``measure``. It covers the settling of VG on the string and the filter's own
transient, which decays with 2Q/w0 (0.23 us near 1 MHz).

The logic bench (``sh rtl/logic_bench.sh``, row logic_bench) closes the loop through the
real-number model at tt with a meter model that answers after a random delay. It checks the kept
code against the model's nearest code for targets in both halves of all 63 steps and beyond both
ends of the range, and stale, early, repeated and held ``error_valid``. A reset test in Icarus runs
on the RTL and on a generic Yosys netlist and fails on any unknown output. coquad_trim goes through
the stock OpenROAD flow for sky130hd (``sh flow/run_flow.sh``) with its slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries and a 5 % derate.

Temperature and re-trim
~~~~~~~~~~~~~~~~~~~~~~~

A kept code holds f0 only at the supply and temperature of its trim. The triode conductance falls
as the die warms, and VDD moves f0 through the lag of the followers and copies while VG and VCM stay
put. The drift testbench trims at 27 C and runs the kept code (38) at -40, 27 and 85 C,
where f0 was 1.275, 1.000 and 0.839 MHz at tt. That is -0.35 %/K over the range on average, -0.41
%/K below 27 C and -0.28 %/K above (drift bench, .ci/run on a clean clone, 2026-12-25). The trim leaves up
to 1.6 % of the 3 % window, so the code must be trimmed again after VDD has moved, or after the die
temperature has moved by more than 3 K since the last trim. A move from 1.71 to 1.89 V after a
trim at the slow, cold corner takes f0 outside the window.

Tuning range and step
~~~~~~~~~~~~~~~~~~~~~

.. figure:: f0_vs_code.png

   f0 against code at the four corners, from the real-number model with the parameters that its
   block decks measured at each corner (model, make sweep, 2026-12-25).

The string gives coarse steps below code 6 and above code 59 and a fine segment in between, whose
steps near 1 MHz are 2.2 to 3.1 % of f0, so the kept code lies within 1.6 % of the target. The
nearest code of each corner is listed in the model sweep (Model sweep, Nearest code to 1 MHz). The model agrees with the
transistors within 2 % (row model_f0) at the kept code and at codes 16 and 48 of every corner.

Performance
-----------

The figures below come from one sign-off run of the filter. The testbenches drive INP and INN
through 1 kOhm from a source at the common mode 0.5 V, load each output with 2 pF, feed IBIAS with
10 uA and VREF with 1.6 V, and run at the four corners below. f0 and Q are taken after trim, at the
code kept for each corner, which is given in the legend of the response figure. The offset, CMRR
and power-up figures are taken at code 32, before any trim.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.71
     - 85
     - high
   * - ff_cold
     - fast
     - 1.89
     - -40
     - low
   * - ss_cold
     - slow
     - 1.71
     - -40
     - high

The mismatch figures come from 40 fixed-seed samples at tt. Q and CMRR must hold in every sample,
and the offset is judged as the mean plus and minus three standard deviations of the 40 samples.

.. include:: performance.rst


Responses
~~~~~~~~~

.. figure:: coquad_responses.png

   Magnitude of the LP, BP and HP responses at the four corners, each at the code that the trim
   kept. Extracted core, run build/final_run_coquad (.ci/run on a clean clone, 2026-12-25).

At the kept codes of this run the low-pass gain is -0.19 to -0.20 dB at 10 kHz. The band-pass
peak is 1.14 to 1.26 (1.1 to 2.0 dB) over the corners, above the ideal unity. The high-pass gain
peaks at 1.14 to 1.23 between 2.0 and 2.7 MHz and falls off above about 5 MHz, where the bandwidth
of the X1 loop and of the output buffer limits it. With fast transistors, high passives, 85 C and
1.89 V, a combination outside the four corners, the high-pass gain at 10 MHz was -2.75 dB in a
crossing run (make crossings, 2026-12-25).

Blockers above f0
~~~~~~~~~~~~~~~~~

The blocker testbench adds an 800 mVpp differential tone at 3 MHz to a 100 mVpp tone at 100 kHz,
at the trimmed code. The filter does not yet carry such a blocker. Each X output of the conveyors
can deliver only 5 uA more than its standing current into the triode resistor before its Z copy
cuts off, and above f0 the high-pass node follows the input, so a blocker larger than about
0.45 Vpp clips. At tt the THD of the blocker at HP was -18.5 dB and the LP gain of the 100 kHz tone
fell by 3.56 dB, and at ss_cold -15.2 dB and 5.70 dB (blocker bench, .ci/run on a clean clone,
2026-12-25), against rows of -40 dB and 0.5 dB that are listed as open. The X compensation with its
series resistor made the clipping harsher: with the plain 0.85 pF capacitor the same bench gave
-23.2 dB and 4.61 dB at tt (signoff sim, 2026-12-24). No blocker level at which both rows
are met has been measured yet.

Noise and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~

The noise testbench runs .noise of the differential LP output at the trimmed code. From 1 kHz to
20 MHz the output noise is 218 uV rms at tt and 220 uV rms at ss_hot. The density is 265 nV/rtHz at
10 kHz and 131 nV/rtHz at 1 MHz at tt. A 1 Vpp differential input at 100 kHz stays under 1 % THD at
LP, so the dynamic range is 1 Vpp in rms over the integrated noise, 64.2 dB at tt (noise bench,
.ci/run on a clean clone, 2026-12-25). The res_high_po pieces of the DAC string
make their thermal noise in this simulation: the noise at the VCM tap is 1.000 times the thermal
noise of its source resistance.

Offset and Q over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: coquad_offset.png

   Differential low-pass output offset at code 32 in 40 mismatch samples at tt, with the mean, the
   mean plus and minus three standard deviations and the limits. Extracted core, run
   build/final_run_coquad (.ci/run on a clean clone, 2026-12-25).

In this run the mean is -0.8 mV and the sigma 3.1 mV, so the mean minus and plus three sigma is
-10.0 to +8.5 mV against the 15 mV limit. The drawn layout assigns the draws to the devices, and
the measured shares (LP offset shares) give about the same sigma for any draw.

.. figure:: coquad_q_mismatch.png

   Q after trim in the same 40 samples, with the limits of 0.64 and 0.78. Extracted core, run
   build/final_run_coquad (.ci/run on a clean clone, 2026-12-25).

Error budget
------------

The trim takes out every error that scales R1 R2 C1 C2 together. f0 after trim then carries half
the code step (1.1 to 1.6 % over the corners, from the model sweep), half an LSB of the meter
(0.125 %) and the shift with the input common mode held 10 mV off VCM (up to 1.57 % at ss_cold on
transistors). The worst measured case is 2.87 % (ss_cold, +10 mV, .ci/run on a clean clone,
2026-12-25) against the 3 % window. Q is not trimmed. Its systematic terms (follower and copy lag,
node capacitance, coupling) add up to about +14 % at tt and are taken back by the length ratio of
R2 to R1. Of the 1.3 % sigma of Q over 40 samples, the triode pairs account for 0.47 % and the MIM ratio for under 0.01 %. The split, term by term and corner by corner,
is in the error budget (Error budget of f0 and Q after trim).

Layout
------

coquad_int1, the first integrator, is drawn. It measures 239 x 393 um (93,951 um2). The input pairs
with their tails, the fold and X sinks, the copy mirrors, the loads and the sources are
common-centroid arrays with dummy devices at their ends. The two halves of the triode pair R1 are
mirrored about their midpoint, so that XP and XN see the same junctions. C1 is eight unit cells,
four for each side in a common-centroid pattern, on one bottom plate at VSS.

The run named under Performance simulated coquad_int1 from the netlist that Magic extracts from this
layout (capacitance only), and its LVS compare against the schematic matched. The other blocks are
simulated from their schematics with estimated wire loads, and their layout is not drawn.

.. figure:: coquad_int1_layout.png

   Layout of coquad_int1, rendered by make layout-plot from the GDS that make layout draws with
   Magic. Layout view, not a simulation.
