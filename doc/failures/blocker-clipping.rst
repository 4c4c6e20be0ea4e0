Blockers above f0: the Z copy cuts off
======================================

Each X output is an NMOS follower with a class-A sink. Its drain node is fed 5 uA more than the sink
takes, and the sense diode there carries the difference, which its NMOS copy takes from Z.

Failure
-------
A 100 mVpp differential tone at 100 kHz with an 800 mVpp differential tone at 3 MHz beside it, tt,
code 38, schematic netlist, 20 us with the tones measured from 10 to 20 us, gave a THD of -27.6 dB for
the 3 MHz tone at HP and moved the LP gain of the 100 kHz tone by -5.28 dB against the tone alone.
A 300 mVpp blocker already gave -22.7 dB. The blocker bench of the sign-off, with the extracted
coquad_int1, gave -23.2 dB and -4.61 dB at tt with the plain 0.85 pF compensation, and -17.9 dB and
-3.92 dB once the compensation became 0.56 pF with its series resistor (.ci/run on a clean clone,
2026-12-24). The cause of that change was not traced. On the present cells, with the Z chains at
l=20 um and R2 at l=4.0 um, the same bench gives -20.4 dB and -3.53 dB at tt and -15.2 dB and
-5.61 dB at ss_cold (.ci/run on a clean clone, 2026-12-25).

Cause
-----
Once X delivers more than 5 uA into R1 the sense diode goes off and the copy stops following. Above
f0 the high-pass node follows the input with a gain of about 1.2, and R1 is about 36 kohm at code 38 (from f0 and the capacitors),
so a blocker of about 0.3 Vpp reaches the limit and 800 mVpp needs 13 uA.

Attempts
--------
Three class-AB schemes were run on the schematic of the conveyor with a scratch blocker bench
(signoff sim, 2026-12-24). The first added rectified currents with a dead band of a quarter of the
standing current and gave -22 dB of THD at HP with the LP gain moved by +1.7 dB, because the
additions switched on late. The second fed rectified currents to the X sinks, the follower drains
and Z through short lvt mirrors (the third row of the table). The third, the class-AB sense below,
is the best of them.

The two sense currents of a conveyor differ by twice the R1 current whatever is added to both of them.
Small copies of the two are compared on two rectifier diodes, and their sum, about half of the
magnitude of the R1 current, sets a PMOS mirror whose units add about 1.1 times that magnitude to
both follower drain nodes and to both Z nodes. The addition to a drain node passes the sense diode and
its copy, and the addition to Z cancels it, so each sense diode stays on (about 2 uA at the peak of an
800 mVpp blocker) while Z still receives the R1 current alone. Every addition is a unit on one gate,
and the Z units sit under the same lvt cascode as the follower drain, so the two additions of a side
see the same gate and drain voltages. The push copies of the rectifier are 1.15 times their diodes, so
both rectifier outputs carry a small current at rest.

The class-A sink is 20 uA, and each follower drain node is fed 25 uA. With 15 uA the follower on the
sinking side fell to about 1 uA at the blocker peak.

The figures below come from the same bench, with the LP shift and the common-mode shifts (mean over
the window) taken against the tone-alone run of the same netlist. The phase margin is the X loop of
the stability bench at ff_cold, 85 C and 1.89 V on the schematic, where the present conveyor has
57.7 degrees (56.4 degrees with the extracted core).

.. list-table:: Blocker figures, tt, code 38, 800 mVpp at 3 MHz unless stated
   :header-rows: 1

   * - Netlist
     - HP THD (dB)
     - LP shift (dB)
     - Z1 CM (mV)
     - X1 CM (mV)
     - Supply at rest (mA)
     - f0, Q at code 38
     - X margin (deg)
   * - present conveyor
     - -27.6
     - -5.28
     - -8.1
     - -45.2
     - 0.602
     - 1.0245 MHz, 0.661
     - 57.7
   * - present conveyor, 400 mVpp
     - -18.1
     - -0.22
     - -0.6
     - -3.6
     -
     -
     -
   * - rectified additions to sinks, drains and Z, lvt mirrors, no cascode on Z
     - -40.8
     - +1.68
     - +33.5
     - -14.8
     - 0.694
     - 1.0333 MHz, 0.649
     - 56.8
   * - class-AB sense, 15 uA sink
     - -34.4
     - +1.88
     - +4.5
     - +1.9
     - 0.617
     - 1.0246 MHz, 0.661
     - 55.6
   * - class-AB sense, 20 uA sink
     - -36.9
     - +1.77
     - +3.9
     - -2.0
     - 0.637
     - 1.0253 MHz, 0.660
     - 56.4
   * - class-AB sense, 20 uA sink, 400 mVpp
     - -43.9
     - +0.34
     - +1.7
     - -0.4
     -
     -
     -

Variants that were tried and dropped:

- A half-wave rectifier that is off at rest (each side's addition from its own mirror) took about
  40 ns to turn on and let the sense diode go off at every half-cycle: -26.1 dB.
- Without the cascode under the Z units, Z1 moved +10.6 mV under the blocker instead of +5.2 mV.
- A mirror gain of 1.8 instead of 1.1 gave -36.2 dB but moved Z1 by +10.9 mV.
- Rectified additions to the X sinks, with replica sinks on Z, kept the followers on but cost sense
  margin and moved X1 by -7 to -23 mV, with -18.6 to -36.4 dB.
- An RC filter on the mirror gate left the Z1 shift where it was (+10.3 against +10.9 mV) and cost
  4 dB of THD, so the shift is static mismatch of the additions, not ripple.
- Quarter copies of 2/8 um on the sense diode node moved f0 by +1.6 % and Q by +1.0 %. Copies of
  1/4 um, with the same ratio and a quarter of the gate, move them by less than 0.1 %.
- Without the lvt cascode on the follower drain the X margin is 57.3 degrees, but the follower runs
  out of drain room at the X peak: -18.4 dB.

Limits
------
The LP shift under the blocker does not come from the X stage. The (YC, YB) pair of coquad_int1 sees
the band-pass swing, about 0.5 Vpp of Z1 at 3 MHz, its gm compresses while that of (YA, XS) does not,
and the DC gain of LP follows their ratio. The shift stays between +1.3 and +2.1 dB for every X stage tried
that kept Z1 within 35 mV of its rest, and falls to +0.26 dB when the same X stage is simulated with
source-degenerated input pairs. The THD did not change with those pairs (-33.4 dB), so it is the X
stage's own. At the blocker peak Z1 carries -33.8 dB of distortion, against -36.9 dB at HP, which
points at the sense diode and copy at about 2 uA, whose pole falls close to the blocker.

The additions carry mismatch into Z. At rest each addition unit carries 0.32 uA at 16 uS
(4.1 mV sigma for a 2/1 um pfet_01v8), so the two unit pairs of a side differ by 43 nA sigma. With
the sensitivities of the Z sources in the offset shares (0.021 mV/nA in coquad_int1 and 0.032 mV/nA
in coquad_int2), that adds about 1.3 and 2.0 mV sigma to the LP offset, 2.3 mV in all, beside the
4.4 mV of the present shares. The rectifier and mirror diodes are common to both additions of a
side and cancel to first order. Twenty mismatch samples of the offset bench on the schematic, with the
same seed, gave 5.15 mV sigma against 5.05 mV for the present cells, so the simulated growth is
smaller than the estimate, within the scatter of 20 samples. Both miss the offset row on the
schematic (-16.4 and -16.3 mV at 3 sigma). Under an 800 mVpp blocker the units carry about 4.7 uA each, and the
same mismatch becomes a DC shift of LP of about 14 mV sigma (hand estimate at about 12 /V of gm/Id),
which no unit size compatible with a 6 MHz rectifier can bring under 1 mV.

Fix
---
None of the three is taken: the best reaches -36.9 dB against the -40 dB row, leaves the LP shift
at +1.77 dB, and turns the blocker into an LP DC shift through the mismatch of its additions. The
rows blocker_lp_shift and blocker_hp_thd stay on the pending list with the present conveyor's
figures. The design review of the plan (findings 26 to 30) points to the next scheme: X driven by
common-source devices under a floating class-AB control, with gate-driven replicas for Z, so that no
sense diode has a pole near the blocker and the standing current that the offset allows (2 uA or
less) is set by the control. The LP shift also needs the degenerated input pairs of the note on the
input common mode.
