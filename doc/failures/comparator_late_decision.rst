Comparator decision late at ss_cold
===================================

With RDEL at L 200, a probe deck outside the project (the comparator bench's trials at ss_cold) raised ck 41.9 ns after each strobe edge, and dec crossed mid-supply 45 to 53 ns after it, beyond the 50 ns within which the decision must be valid.

Cause
-----

RDEL and CDEL set ck's delay, and the latch, the register and the output gates, all at L 0.5 for leakage, need another 4 to 11 ns at ss_cold, the longer times for the smallest inputs.

Fix
---

RDEL was shortened to L 130 and, with the third gain stage, set to L 160, which still leaves the stages time to settle at tt and ff_hot. The bench counts a trial whose dec 50 ns after the strobe edge differs from its dec before the sampling edge as late, and it reads none at tt, ss_cold and ff_hot.
