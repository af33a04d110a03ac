Comparator decisions changed with the time step
===============================================

With the transient's largest step at 0.25 ns, the comparator bench decided ramps 0.5 mV from the threshold at random, and a test of the latch alone with a fixed input of 1.5 mV gave the wrong sign in two of four cycles. With the largest step at 0.05 ns the same test decided every cycle correctly, but the bench then took about five times as long.

Cause
-----

The latch resolves within about 1 ns of ck, and ck is made inside the cell, so ngspice has no breakpoint there. The step control did not shorten the step enough for the small difference between fn and fp to survive.

Fix
---

The bench adds a chain of pulse sources that drive only a resistor and set a breakpoint every 50 ps from 12 to 52 ns after each strobe edge, where the latch resolves at every corner. The rest of the run keeps the 0.25 ns step.
