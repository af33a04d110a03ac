Comparator decisions lost to the time step
==========================================

In the tuning bench the comparator decided against the ramp in trials where the ramp was 5 to 25 mV away from the threshold, and which trial went wrong changed when only the bench's time step changed (tuning bench at ss_cold and ff_hot).

Cause
-----

The comparator's latch regenerates in about 8 ns, and with a 10 ns largest step ngspice stepped over the regeneration and settled the latch on either side. A pulse train as a source of breakpoints did not help, because ngspice set breakpoints only for its first few pulses.

Fix
---

The bench adds a piecewise-linear source that toggles every 100 ps for 100 ns after each strobe. Its corners are breakpoints, so the step stays at 100 ps while the latch resolves.
