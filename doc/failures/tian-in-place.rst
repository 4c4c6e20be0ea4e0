Stability bench: loops measured in place cross unity twice
==========================================================

Failure
-------
Tian's probe at the X pin pairs inside the whole filter gave a loop gain near 1 at 10 kHz, a dip below
1 near 300 kHz and a second crossing near 25 MHz. The measurement took the first crossing, or refused
the loop because the gain was below 1 at the lowest frequency.

Cause
-----
At a break inside the filter the returned signal also travels through the integrator loops, which
dominate up to about f0. Only above that is the return the local follower loop.

Fix
---
The phase margin is taken at the last downward crossing of unity gain, wrapped into
(-180, 180] degrees. A unit test holds a loop with a dip below 1 and an extra turn of phase ahead of
the crossing.
