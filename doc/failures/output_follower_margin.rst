Output follower short of phase margin
=====================================

With the core conveyor cell used for CC5, the output follower's loop crossed unity at 2.30 MHz with 49.5 degrees of margin at tt, against the specification's 50 degrees. The other four loops had 67 to 94 degrees. These figures come from `signoff sim signoff/leoc.toml stability --corner tt` on the schematic.

Cause
-----

CC5 alone drives the out pin, so its X stage sees the 2 pF bench load and the clamp switch. At 1.8 uA of standby the X stage's transconductance puts the output pole near 2 MHz, close to the loop's crossover. A longer Miller resistor (res_high_po L 160 um instead of 100 um) raised the margins of CC1 to CC4 but lowered CC5's to 47.6 degrees, because it also raised the crossover to 3.0 MHz.

Fix
---

CC5 is its own cell, the output conveyor, with 24 um by 24 um Miller capacitors (2.25 times the core conveyor's) and no Z branch, which the output follower does not use. Its loop now crosses at 1.45 MHz with 93 degrees of margin at tt in `signoff run signoff/leoc.toml`, and the active current falls by the Z branch's 1.8 uA. Tripling the X stage current with the longer resistor was also tried in a copy of the stability deck with CC5 alone changed (about 66 degrees at 3.2 MHz, read from the loop gain on its 20-point-a-decade grid, for 3.6 uA more), but the larger capacitors cost no current.
