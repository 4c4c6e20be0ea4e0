Trim search: phase estimate of f0 read 13 % low
===============================================

Failure
-------
The first trim bench searched on the frequency where the low-pass phase crosses -90 degrees. At
typical it chose a code whose fitted f0 was 1.13 MHz while the search saw 1.00 MHz.

Cause
-----
The -90 degree crossing is f0 only for an exact second-order response. The output buffers add about
3.8 degrees and each X follower about 2.3 degrees at 1 MHz, which pulled the crossing well below the
pole frequency that the fit of the magnitudes gives.

Fix
---
The search steps on the band-pass magnitude peak, which buffer lag hardly moves. The deck keeps the
responses of the code below the target and the code above it, and the measurement fits both and
keeps the nearer. At typical the two estimates now agree within 1 %.
