Sequencer miscounted in whole-circuit runs
==========================================

In the first whole-circuit transients, ready rose at clock edge 26 or 27 instead of 28, and the edge moved with the transient options (trtol, chgtol, the integration method and the maximum step). The sequencer alone showed the same spread with a 2 ns to 50 ns maximum step.

Cause
-----

The bench clock was a pulse source, which gives ngspice breakpoints only at the corners of each 2 ns edge. The flops switch about 0.3 ns after the clock passes mid-rail, and a single time step could span both the clock edge and the new output of the flop ahead. The implicit solution at the end of that step let the next flop take the new value, which is a false hold failure. Two cases were seen: the second synchroniser flop taking pd_meta one edge early, and a counter bit missing its toggle on a multi-bit carry. A run of the sequencer alone with a 0.02 ns maximum step counted correctly under both trap and trtol=1, with about 0.3 ns between the clock edge and pd_meta falling, so the circuit has hold margin and the fault was numerical. A pulse-shaped PWL repeated with `r=0` did not help, because ngspice sets breakpoints only in its first period.

Fix
---

The benches write the clock as one long PWL source (benches/filter.tcl, `filter::clock`). The edges keep their 2 ns straight-line shape, but carry a point every 0.05 ns from 0.45 ns to 2.4 ns into each edge. Each point is a breakpoint, so the solver steps finely where the logic switches and coarsely elsewhere. With this clock the sequencer alone gives clamp at edge 14 and ready at edge 28 under the default options, trtol=1 and chgtol=1e-16, each with a 50 ns maximum step.
