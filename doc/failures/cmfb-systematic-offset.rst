Common-mode feedback: Z common mode 45 mV above VCM
===================================================

Failure
-------
In the int1 bench at typical the Z nodes settled at 0.545 V against a VCM of 0.5 V. X2 takes its
common mode from Z1, and the overdrive of R2 moves by about 4.5 % for 10 mV, so Q and f0 moved with it.

Cause
-----
The pair devices on the Z side drained straight into VSS while those on the VCM side drained into the
0.7 V output diode, and the CM sink (drain at 0.5 V) did not copy the diode (drain at 0.7 V) at the
intended ratio. Only 2 uA of the 7 uA Z sink was under common-mode control, so the loop gain was low.

Fix
---
A matching diode takes the Z-side drains, the whole 5 uA Z sink is under common-mode control with
10 uA tails in the feedback amplifier, and the diode and sinks are 8 um long. The Z common mode is now
11 to 15 mV above VCM over the four corners. The remainder came from the drain voltage of the sinks (0.5 V) against that of the diode (0.7 V).
The output diode is now a self cascode, and the sinks are the same stack, so both see the same drain
voltage. The Z common mode is 3 to 6 mV above VCM and no longer sets any overdrive, because each X
common mode has its own loop (see the note on the X common mode).
