Conveyor standby found only through the transient fallback
==========================================================

After the X stage and Z cascodes were resized, the conveyor bench failed at ss_cold with "a standby operating point needed the transient fallback" (`signoff sim signoff/leoc.toml conveyor --corner ss_cold --schematic`), and core_stability in `signoff run signoff/input_conveyor.toml` failed at ss_cold for the same reason at code 16.

Cause
-----

From scratch, Newton's method with gmin and source stepping converges on the conveyor deck only at some codes. A copy of the standby deck run at codes 16 to 30 fell back at two to four of six codes for the new sizes, and at none for the old ones, but each single change (the direct tail, the X stage, the Z cascodes) already made some codes fall back. Tighter or looser tolerances, `gminsteps`, `srcsteps` and a 1 TOhm `rshunt` each left some codes falling back. The states that the fallback found were the working ones.

Fix
---

The conveyor bench starts Newton's method from CC2 and the bias as they settled in the filter's wake-up transient at the same code (`nodeset_conveyor.spice`, written from the filter's own settled guess), and still fails on any fallback before the Y sweep. The core_stability deck, which holds no latch, accepts the fallback and then checks the state: X within 10 mV of in and v1 within 50 mV of vcm at every code, or the bench fails.
