Input common mode 50 mV off VCM moves f0
========================================

Failure
-------
The trim_cm50 bench trims the filter and then moves the input common mode 50 mV below and above
VCM at the kept code. At tt, f0 became 1.101 and 1.143 MHz and the LP gain at 100 kHz fell by
1.33 and 1.30 dB (signoff sim of the trim bench at tt before the 50 mV runs had a bench of their own, 2026-12-24). At ff_cold f0 reached 1.180 MHz with
Q 0.625, and at ss_cold the +50 mV response carries a real pole near 4.7 MHz that the biquad fit
refuses. The rows hold f0 within 3 %, Q from 0.64 to 0.78 and the LP gain within 0.5 dB.

Cause
-----
The X common-mode loop holds X1 at VCM, so the (YA, XS) pairs of the first conveyor see the input
common mode against VCM as a DC imbalance between their gates. Each device is three 40/2.5 um
pfet_01v8_lvt units at 5 uA, deep in weak inversion, where a 50 mV imbalance compresses the pair's
gm by more than 10 % against the balanced (YC, YB) pairs, and the coefficients of the conveyor's
sum move with it. At ss_cold, +50 mV also pushes the pmos tails towards triode.

Fix
---
The ±10 mV window of the operating conditions stands, and the datasheet states it. More overdrive
leaves the pmos tails no room at ss, -40 C, 1.71 V, and pairing YAP with YAN would put the whole
input on each pair and lose the cancellation that gives the THD. The linear range must come from
source degeneration.

One attempt was run on the schematic (scratch sweep of the input common mode at code 38, and the
trim, stability, powerup, thd, supply, cmrr and offset benches by signoff sim, 2026-12-24). Each
pair device reaches its tail through its own res_high_po leg (w=2.85 l=62, 7.2 kOhm), the tails go
from 10 to 15 uA and the fold sinks from 10 to 14 units a side to win back most of the gm, and the
compensation capacitor from 0.85 to 0.66 pF to keep the X loop's speed. f0 then moved by +0.69 and
+1.57 % at -50 and +50 mV at tt, +0.44 and +1.89 % at ss_cold and +1.13 and +2.46 % at ff_cold, with
Q within 1.1 % and the LP gain within 0.2 dB, which meets the 50 mV rows. It was not taken, for
four reasons. The 40-sample offset became -14.55 to +14.55 mV around a 4.80 mV sigma against the
15 mV limit, because the fold sinks, loads and X common-mode sinks are referred to the input through
the lower gm. The X margin at ff, 85 C, 1.89 V and the HP gain at 10 MHz at ss_hot, 1.89 V could no
longer both be held (0.61 pF: 54.5 degrees, 0.72 pF: -3.62 dB). The legs' noise exceeds the pairs'
own (60 against 47 uV at LP), for a dynamic range of 62.2 dB. The supply rose to 0.642 mA.

The degeneration therefore waits for the offset work (larger fold sinks, loads and X common-mode
sinks) and for a compensation with more bandwidth at the same margin. The +50 mV side is the worse
one because the X CMFB leaves X1 6.2 mV below VCM at ss_cold. The rows stay on the pending list.

Second attempt
--------------

The legs were put back onto the present conveyor, with the X compensation of 0.56 pF behind
14.8 kOhm and the Z chains at l=20, in the same form: each pair device reaches its own tail through
one res_high_po leg (w=2.85 um), so the tail adds no mismatch term. Every figure below is from single
runs on the schematic (signoff sim with --schematic and --samples 0, 2026-12-24): trim_cm50 at each
corner, stability at ff_cold and powerup at ss_hot, both at 85 C and 1.89 V, and the offset and CMRR
over the 40 fixed-seed samples at tt. The leg resistances are scaled by length from the first
attempt's 7.2 kOhm at l=62 um, the zero resistors from 14.8 kOhm at l=31 um, and the capacitors by
area from 0.56 pF at 16.6 um.

Without legs, trim_cm50 puts f0 at 1.092 and 1.127 MHz at tt for -50 and +50 mV (trimmed 0.998 MHz),
1.110 and 1.172 MHz at ff_cold (trimmed 1.004 MHz), and the +50 mV fit is refused at ss_cold and
ss_hot. The trimmed f0 itself lies up to 1.65 % above 1 MHz, because a code step near 1 MHz is 2.3
to 3.1 %, so the 3 % row leaves about 1.4 % for the shift. A leg multiplies the linear range by
1 + gm R, and with f0 moving as its square the 16.8 % at ff_cold asks for 1 + gm R of 3.5. With 15 uA
tails a device has gm = 129 uS at ff_cold (three units of 43.0 uS), which gives about 19 kOhm a leg.
The shift falls faster than that rule: 9.3 kOhm (l=80 um, gm R of 1.05 with the 113 uS of a device
at tt) brought +50 mV from +13.0 to +1.4 % at tt and from +16.8 to +1.6 % at ff_cold, a factor of
9.5 to 10 where (1 + gm R) squared is 4.2, and to +2.0 % at ss_cold. The -50 mV side stays at a
quarter to a third of the +50 mV shift. The legs of 4.6 and 7.2 kOhm left +3.8 and +2.5 % at
ss_cold, which misses the row whenever the trim lands 0.5 % high.

The legs lower the pairs' transconductance, so the X loop slows at ss_hot and ss_cold, where the
fit then finds a real pole near 4 MHz and refuses the trimmed response, and the HP gain at 10 MHz
falls. A smaller capacitor restores the ss_cold fit and the HP gain but lowers Q at ff_cold, which is 0.641 without legs and
depends mainly on the capacitor: 0.638, 0.640, 0.644 and 0.648 at 13.8, 14.5, 15.5 and 16.6 um with
9.3 kOhm legs. A larger zero resistor raises the HP gain little and costs margin. At the same Q at
ff_cold, every mix that was tried has 0.9 to 1 dB less HP gain at ss_hot than the conveyor without
legs, which points to the legs adding the resistor's corner to the loop transconductance (low
resistance at ff_cold, high at ss_hot).

.. list-table:: Legs and compensation, with 15 uA tails and fourteen fold units unless noted
   :header-rows: 1

   * - Legs
     - Compensation
     - f0 at +50 mV, ss_cold / ff_cold (MHz)
     - Q at ff_cold, trimmed / +50 mV
     - X margin, ff_cold, 85 C, 1.89 V (deg)
     - HP gain at 10 MHz, ss_hot, 85 C, 1.89 V (dB)
   * - none, 10 uA tails, ten fold units
     - 0.56 pF, 14.8 kOhm
     - no fit / 1.172
     - 0.641 / 0.584
     - 67.7
     - -2.41
   * - 7.2 kOhm
     - 0.56 pF, 14.8 kOhm
     - 1.034 / 1.018
     - 0.644 / 0.641
     - not run
     - not run
   * - 9.3 kOhm
     - 0.56 pF, 14.8 kOhm
     - no fit / 1.027
     - 0.648 / 0.647
     - not run
     - not run
   * - 9.3 kOhm
     - 0.49 pF, 16.7 to 43 kOhm
     - no fit / 1.019 to 1.022
     - 0.643 to 0.644 / 0.642
     - 73.3, 68.5, 56.7
     - -3.96, -3.38, -3.10
   * - 9.3 kOhm
     - 0.43 pF, 23.9 kOhm
     - 1.024 / 1.012
     - 0.640 / 0.639
     - 71.1
     - -3.37
   * - 9.3 kOhm
     - 0.39 pF, 21.5 kOhm
     - 1.018 / 1.007
     - 0.638 / 0.637
     - 66.1
     - -2.99
   * - 9.3 kOhm
     - 0.39 pF, 28.6 kOhm
     - 1.017 / 1.008
     - 0.638 / 0.636
     - 66.4
     - -2.98
   * - 11.6 kOhm
     - 0.43 pF, 19.1 kOhm
     - no fit / 1.021
     - 0.644 / 0.643
     - 73.2
     - -4.06
   * - 11.6 kOhm
     - 0.34 pF, 24.3 kOhm
     - 1.023 / 1.009
     - 0.638 / 0.638
     - 66.0
     - -3.08
   * - 7.2 kOhm
     - 0.49 pF, 19.1 kOhm
     - 1.022 / 1.011
     - 0.640 / 0.637
     - 70.9
     - -3.29
   * - 7.2 kOhm
     - 0.43 pF, 23.9 kOhm
     - 1.013 / 1.033
     - 0.639 / 0.635
     - 65.4
     - -2.80
   * - 7.2 kOhm, 20 uA tails, eighteen fold units
     - 0.46 pF, 21.5 kOhm
     - 1.028 / 1.008
     - 0.636 / 0.636
     - 63.8
     - -2.68
   * - 7.2 kOhm, 20 uA tails, eighteen fold units
     - 0.49 pF, 23.9 kOhm
     - 1.032 / 1.012
     - 0.638 / 0.637
     - 65.8
     - -2.88

The best case is 9.3 kOhm legs with 0.39 pF behind 28.6 kOhm (w=0.69 um, l=60 um). It meets the
f0 and LP gain rows at 50 mV at tt, ss_cold and ff_cold (f0 0.999 and 1.008 MHz at tt, 1.002 and
1.017 MHz at ss_cold, 0.996 and 1.008 MHz at ff_cold, LP gain -0.20 to -0.32 dB) and Q at tt and
ss_cold (0.643 to 0.653), but Q at ff_cold reads 0.639 and 0.636 at -50 and +50 mV and 0.638 at the
trimmed code, and at ss_hot the fit refuses even the trimmed response. It keeps the other rows:
66.4 degrees X margin, -2.98 dB HP gain, offset mean -0.06 mV with a 4.60 mV sigma (-13.9 to
+13.8 mV), 53.1 dB worst CMRR, -83.1 dB THD, 62.3 dB dynamic range (271 against 232 uV of LP noise
without legs), 0.6405 mA supply, and 0.41 V of tail source-drain voltage at ss_cold against 0.19 V of
saturation voltage (0.38 V at +50 mV). It would add about 16,000 um2 of drawn area over both
conveyors (sixteen legs, thirty-two tail units and sixteen fold units), an estimate from the device
areas with the spacing of the present banks.

Fold sinks of 5/20 um instead of 3/12 um at the same w/l carry 7 % more current, which left X1
60 to 92 mV below VCM at tt, ss_cold and ff_cold. With the nmos reference units at 5/20 um as well,
X1 stays within 1.0, 6.3 and 1.7 mV of VCM at those corners and the offset sigma of the best case
falls from 4.60 to 4.46 mV, but the larger fold node cuts the X margin to 59.2 degrees, Q at
ff_cold falls to 0.634, and f0 at +50 mV at ss_cold reads 1.034 MHz.

Q at ff_cold can be won back outside the conveyor. With R2 at l=4.0 um instead of 4.2 um, the best
case read Q 0.658 at ff_cold (0.656 at +50 mV) and 0.668 at tt, but the trim then landed 1.3 to
1.5 % high and f0 at +50 mV reached 1.035 MHz at ss_cold. With 0.34 pF behind 31 kOhm (l=65 um) as
well, every 50 mV row was met at tt, ss_cold and ff_cold (f0 at most 1.028 MHz, Q at least 0.653,
LP gain -0.19 to -0.31 dB) with -2.55 dB of HP gain, but the X margin fell to 60.2 degrees, which
leaves nothing for the 3 degrees that extraction has cost this compensation. In both cases, as in
the best case, the ss_hot fit refused the trimmed response with a real pole near 4.2 MHz, while a
scratch sweep of the best case at ss_hot kept X1 within 3.8 mV of VCM and moved f0 by only +0.8 %
at +50 mV at code 38.

The cells were not changed. The degeneration needs an X loop whose speed varies less between
ff_cold and ss_hot, or more Q at ff_cold from elsewhere, before the legs can be taken. The rows stay
on the pending list.

Third attempt
-------------

The third attempt started from the conveyor with the X sinks at 4.5/20 um, which keeps the 5 uA of
standing copy current and the Z copy lag of the 3/12 reference, and with R2 at l=3.8 um. The legs
went back in the same form (one res_high_po leg of w=2.85 um a pair device), and the legs, tails,
fold sinks and X compensation were sized again. Every figure below comes from a single run on the
schematic (signoff sim with --schematic, --samples 0 except for the offset and CMRR over the 40
fixed-seed samples at tt, 2026-12-24). The stability runs are at ff_cold and the powerup runs at
ss_hot, both at 85 C and 1.89 V. Resistances are scaled by length from 7.2 kOhm at l=62 um (legs)
and 14.8 kOhm at l=31 um (zero resistors), and capacitances by area from 0.56 pF at 16.6 um.

With the copy current restored, the trimmed response at ss_hot fits again. The 50 mV rows are then
bound from two sides. A slower X loop (a larger capacitor, or more tail current with a capacitor
large enough for the margin) brings back a real pole near 4.1 to 4.2 MHz in the 50 mV responses at
ss_hot, which the fit refuses, and costs HP gain at 10 MHz. A faster one loses X margin at ff_cold.
At 0.39 pF the margin peaks near 24 kOhm of zero resistance while the HP gain hardly moves.

.. list-table:: Legs and compensation, with 15 uA tails and fourteen fold units unless noted
   :header-rows: 1

   * - Legs
     - Compensation
     - 50 mV rows
     - X margin, ff_cold, 85 C, 1.89 V (deg)
     - HP gain at 10 MHz, ss_hot, 85 C, 1.89 V (dB)
   * - 9.3 kOhm
     - 0.43 pF, 23.9 kOhm
     - met at tt, ss_cold, ff_cold, ss_hot fit refused at +50 mV (4.11 MHz)
     - 68.2
     - -3.27
   * - 9.3 kOhm
     - 0.40 pF, 26.3 kOhm
     - met at tt, ss_cold, ff_cold, ss_hot fit refused at +50 mV (4.20 MHz)
     - 65.4
     - -3.06
   * - 9.3 kOhm
     - 0.39 pF, 18.1 kOhm
     - met at ss_hot, other corners not run
     - 61.9
     - -2.81
   * - 9.3 kOhm
     - 0.39 pF, 21.5 kOhm
     - met at every corner
     - 63.2
     - -2.88
   * - 9.3 kOhm
     - 0.39 pF, 23.9 kOhm
     - met at every corner
     - 63.6
     - -2.91
   * - 9.3 kOhm
     - 0.39 pF, 26.3 kOhm
     - met at ss_hot, other corners not run
     - 63.4
     - -2.91
   * - 9.3 kOhm
     - 0.39 pF, 28.6 kOhm
     - met at every corner
     - 62.6
     - -2.90
   * - 10.4 kOhm
     - 0.34 pF, 23.9 kOhm
     - met at ss_hot, other corners not run
     - 61.0
     - -2.74
   * - 9.3 kOhm, 16.25 uA tails, fifteen fold units
     - 0.41 pF, 23.9 kOhm
     - met at ss_hot, other corners not run
     - 65.2
     - -3.02
   * - 9.3 kOhm, 17.5 uA tails, sixteen fold units
     - 0.43 pF, 26.3 kOhm
     - ss_hot fit refused at +50 mV (4.12 MHz)
     - 65.4
     - not run

The best case is 9.3 kOhm legs (l=80 um), 15 uA tails (twelve units), fourteen fold units a side
and 0.39 pF (13.8 um) behind 23.9 kOhm (w=0.69 um, l=50 um). The tail and fold units keep the w and
l of their own references, so they carry their nominal share like the units they replace. It meets
every 50 mV row and both trim rows at the four corners and keeps the X margin, HP gain, offset,
CMRR, THD, supply and tail headroom, but it misses the dynamic range by 0.34 dB.

.. list-table:: Best case
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ss_hot
   * - f0 after trim (MHz), Q
     - 0.994, 0.676
     - 0.991, 0.682
     - 0.992, 0.665
     - 1.006, 0.697
   * - f0 at -50 / +50 mV (MHz)
     - 0.998 / 1.007
     - 0.993 / 1.006
     - 0.997 / 1.008
     - 1.010 / 1.019
   * - Q at -50 / +50 mV
     - 0.676 / 0.676
     - 0.683 / 0.680
     - 0.666 / 0.664
     - 0.696 / 0.696
   * - LP gain at 100 kHz, -50 / +50 mV (dB)
     - -0.31 / -0.32
     - -0.26 / -0.32
     - -0.33 / -0.37
     - -0.29 / -0.31
   * - f0 at -10 / +10 mV (MHz)
     - 0.995 / 0.997
     - 0.991 / 0.994
     - 0.993 / 0.995
     - 1.008 / 1.010

The other rows read as follows. The X margin is 63.6 degrees at ff_cold, 85 C, 1.89 V, with no
operating point that fell back to a transient one, and the HP gain at 10 MHz is -2.91 dB at ss_hot,
85 C, 1.89 V. The offset is -11.8 to +11.6 mV around a 3.91 mV sigma, the worst CMRR 53.1 dB, the
THD at LP -74.7 dB and the supply 0.658 mA at tt. At ss_cold and code 38 the tails keep 0.41 V of
source-drain voltage (0.38 V at +50 mV) against 0.19 V of saturation voltage. The dynamic range is
59.66 dB, with 262 uV of LP noise and a largest clean input of 0.713 Vpp. The legs, tails and fold
sinks add about 16,000 um2 of drawn area over both conveyors (sixteen legs, thirty-two tail units
and sixteen fold units, less the smaller capacitors), an estimate from the device areas with the
spacing of the present banks.

The dynamic range is lost to the X sinks, not to the legs. The present cell without legs reads 57.6
dB (221 uV, 0.473 Vpp), and with its X sinks back at 5/20 um it reads 64.1 dB with the full 1 Vpp.
The THD at LP of the best case is -27.2 and -34.9 dB at 1 and 0.8 Vpp, and -26.9 and -34.6 dB with
11.6 kOhm legs or with 17.5 uA tails, while X sinks of 4.75/20 um give 61.55 dB (0.887 Vpp) and 5/20
um 62.6 dB (1 Vpp). With 4.75/20 um the legs keep the ss_hot fit (f0 1.027 MHz at +50 mV, the trim
landing 1.2 % high) and 64.8 degrees of X margin, and with 5/20 um the fit is refused again at -50
mV (4.14 MHz).

The scratch sweep at tt finds Z1 40 mV below VCM with the X sinks at 4.5/20 um and 5 mV above it
with 5/20 um, both with the legs. This points to the Z common-mode loop running out of range,
because its sinks are left only the 10 uA of the Z sources less the full 5 uA of the copy.

The best case with X sinks of 4.75/20 um meets every row that was run. The 50 mV rows hold at the
four corners (f0 at most 1.014 MHz at tt, ss_cold and ff_cold and 1.027 MHz at ss_hot, Q 0.669 to
0.705, LP gain -0.25 to -0.36 dB), and so do the trim rows (f0 0.996 to 1.012 MHz, Q 0.670 to
0.707). The X margin is 64.8 degrees, the HP gain -2.94 dB, the dynamic range 61.55 dB, the offset
-11.7 to +11.5 mV, the worst CMRR 53.1 dB, the THD -78.8 dB and the supply 0.658 mA, and the tails
keep 0.38 V at ss_cold and +50 mV. Z1 still sits 17 mV below VCM at tt. The price is in the copy,
whose lag from the model bench rises from the 16.8 ns of the present cell to 18.3 ns at tt and from
19.3 to 20.9 ns at ss_hot.

The cells were not changed. The X sinks were sized for the copy current, so their size, together
with the Z sources or Z common-mode sinks that set the range of the Z common-mode loop, must be
settled before the legs are taken. The rows stay on the pending list.

The long units were then sized for the current of their reference units (X sinks 4.63/20 um, Z
common-mode sinks 5/12 um, see the note on the Z copy current), which gives the Z CMFB its range
back. The best case of the third attempt on those cells, on the schematic (signoff sim with
--schematic, 2026-12-24), meets every 50 mV row at the four corners: f0 0.994 to 1.022 MHz, Q 0.667
to 0.701 and LP gain -0.24 to -0.36 dB. The X margin is 64.1 degrees at ff_cold, 85 C and 1.89 V,
the HP gain at 10 MHz -2.92 dB at ss_hot, 85 C and 1.89 V, and the dynamic range 62.6 dB at tt
(262 uV). It is not taken yet, because coquad_int1 must first be drawn with the legs, the added tail
and fold units and the new compensation (about 16,000 um2 more), and the drawn core's wire may take
the 0.08 dB of HP gain that the schematic leaves. The rows stay on the pending list until then.

The best case was then drawn in coquad_int1 (legs beside their pair wells, twelve tail units and
fourteen fold units, the new compensation; 108,793 um2 against 93,951 um2, DRC and LVS clean by
signoff run of the drawn cell's configuration, 2026-12-24). On the extracted core the X margin is
63.0 degrees at ff_cold, 85 C and 1.89 V, but the HP gain at 10 MHz at ss_hot, 85 C and 1.89 V is
-2.988 dB against -3 dB, and the crossing with high passives at 85 C, which read 0.5 dB below
ss_hot on the cells without legs, would miss it. The legs slow the X loop at slow and hot corners
more than at fast and cold ones, so the capacitor that keeps the margin at fast corners costs the
HP bandwidth at slow ones. Three attempts are recorded, and the 50 mV rows stay on the pending list
with the figures of the sign-off run.
