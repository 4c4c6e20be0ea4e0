Z copy: no headroom for a regular pmos sense diode
===================================================

Failure
-------
The first conveyor sensed each follower's drain current with a pfet_01v8_lvt diode of 8 um2 and
copied it to Z with an equal device. The plan moved this chain to pfet_01v8 of several times the
area. At 5 uA a pfet_01v8 diode needs 1.41 V of source-gate voltage at typical (w=4 l=4) and
1.32 V at ss, -40 C even at w/l=4 (device sweep at 5 uA, mismatch off). The follower drain must
stay about 0.6 V above VSS (X at 0.5 V plus its saturation voltage in weak inversion), so at
1.71 V the diode may take at most 1.1 V. An lvt diode fits, but it matches three times worse, and
the gate area it would need for the offset budget puts a pole near 1 MHz on the copy.

Cause
-----
A copy that carries the follower's whole current must be fast and must match, and its mismatch
times the standing current lands across R as a DC voltage (R times the Z current error). Both
limits scale with the same gate area, and only the device's threshold coefficient is free.

Fix
---
The copy is folded onto nfet_01v8. A pmos source feeds the follower drain node with the class-A
sink current plus 5 uA, an nmos diode takes the difference, and an equal nmos copy pulls the same
from Z while a pmos source restores the standing 5 uA there. The follower's signal current reaches
Z with the same sign as before. The nmos coefficient is 3.4 mV um against 10.9 for the lvt pmos (both from
the continuous models that are simulated), and the diode sits near 0.7 V, where the follower keeps 0.2 V.
Four copy units of 2/8 um a device gave the best trade: their lag raises Q by about 5 %, which the
R2/R1 ratio takes back.
