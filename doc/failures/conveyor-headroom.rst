Conveyor: bias and input-pair headroom in the first netlist
============================================================

Failure
-------
In the first conveyor netlist at typical, the follower gain from Y to X was 0.825 (-1.7 dB) instead
of about 1. The operating point showed 0.19 V across each input pair device, and the bias pin sat at
0.25 V, where the bias mirror feeding it has no room.

Cause
-----
The mirror loads were nfet_01v8 with about 0.84 V of gate voltage at 10 uA, which left the lvt input
pairs (tail near 1.03 V) close to triode. The current sources and the bias diode were pfet_01v8 at
W/L 0.5, which needs about 1.55 V from source to gate at 5 uA.

Fix
---
Current sources and the bias diode are pfet_01v8_lvt at W/L 1. The amplifier was then rebuilt as a
folded cascode (see the note on the X follower), which puts the pair drains near 0.3 V and leaves
the input devices about 0.8 V (tail near 1.09 V at typical).
