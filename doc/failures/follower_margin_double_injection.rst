Follower margin read high by voltage injection
==============================================

Both stability benches opened each conveyor's loop at the gates on X and drove them from an ideal probe source, so the input pair's gate capacitance (M2 is 20 by 4 um) no longer loaded X. A voltage injection alone is exact only where the opened side's impedance is far above the driving side's, and near the 3 MHz crossover that capacitance breaks it. On the circuit with the wider tuning range, core_stability (extracted core, ff_hot) read 53.8 degrees at code 0 by voltage injection and 43.2 degrees by double injection. In place, at ff_hot and code 0, the double injection gave 45.2 degrees for CC1, 48.6 for CC2 and 50.8 for CC3, against the 50 degree row.

Cause
-----

The margin falls as the code falls, because Gb and Gc load X less, and as the transistors get faster. The X stage's Miller capacitors (CA and CB) and its zero resistors (RA and RB) had been sized against the margins that the benches read, so they left too little at ff_hot and code 0 once the pair's own capacitance on X was counted.

Fix
---

Both benches now add a current injection at the same break (a 0 A source into the opened gates' node, with its AC drive in a second sweep) and combine the two sweeps by Middlebrook's double injection, (Tv Ti - 1) / (Tv + Ti + 2), which keeps the opened node's load. A test runs the method on a two-pole loop with a known gain. The stability bench runs every loop at codes 0 and 31 as well as at the best code. core_stability runs codes 0, 16 and 31, because its deck has no code search and the margin falls steadily with the code.

The conveyor's CA and CB are now 26 by 26 um (from 20) and the feedback conveyor's 22 by 22 um (from 20), with RA and RB unchanged. A scan of the schematic core at ff_hot and code 0 (49.5 degrees there before) gave 61.0 degrees with 25 um capacitors and 65.0 with 28 um. Changing the resistors instead moved the crossover more: RA and RB at 100 um gave 56.6 degrees with the crossover down from 3.6 to 2.7 MHz, and at 200 um 22.1 degrees. The larger capacitors lower the crossover at the best code by about 10% and keep it at code 0.

After the fix, core_stability reads 67.8, 85.1 and 54.4 degrees at tt, ss_cold and ff_hot, each at code 0, and the worst loop in place reads 66.1, 77.9 and 56.9 degrees (stability bench, double injection, codes 0, best and 31).
