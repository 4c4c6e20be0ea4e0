X1 follower: the high-pass buffer took 30 degrees of margin
===========================================================

Failure
-------
Measured in place at ss_hot, the X1 loops had 31 degrees of phase margin while the X2 loops, which
carry no buffer, had 61 degrees.

Cause
-----
The output buffer input pair was 160/1 um for offset. Its input capacitance is only a few fF at
1 MHz, where the follower bootstraps it, but near the 25 MHz crossover of the X1 loop the pair no
longer follows and loads X1 heavily. A 10 or 25 kohm resistor in series with the buffer input raised
X1 to 38 and 49 degrees but took the buffer loop below 55 degrees and peaked the high-pass output.

Fix
---
The buffer input pair is 80/1 um, and the conveyor's dominant-pole capacitor is 0.2 pF instead of
0.1 pF. At ss_hot the X1 loops now have 63 degrees, the buffers 65 degrees, and Q at typical was
brought back to 0.71 by making R2 9 % larger than R1. The smaller pair raises the buffer's share of
the offset, which is on the pending list with the offset row.
