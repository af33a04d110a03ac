Follower margin read high by voltage injection
==============================================

Both stability benches opened each conveyor's loop at the gates on X and drove them from an ideal probe source, so the input pair's gate capacitance (M2 is 20 by 4 um) no longer loaded X. A voltage injection alone is exact only where the opened side's impedance is far above the driving side's, and near the 3 MHz crossover that capacitance breaks it. On the circuit with the wider tuning range, core_stability (extracted core, ff_hot) read 53.8 degrees at code 0 by voltage injection and 43.2 degrees by double injection. In place, at ff_hot and code 0, the double injection gave 45.2 degrees for CC1, 48.6 for CC2 and 50.8 for CC3, against the 50 degree row.

Cause
-----

The margin falls as the code falls, because Gb and Gc load X less, and as the transistors get faster. The X stage's Miller capacitors (CA and CB) and its zero resistors (RA and RB) had been sized against the margins that the benches read, so they left too little at ff_hot and code 0 once the pair's own capacitance on X was counted.

Fix
---

Both benches now add a current injection at the same break (a 0 A source into the opened gates' node, with its AC drive in a second sweep) and combine the two sweeps by Middlebrook's double injection, (Tv Ti - 1) / (Tv + Ti + 2), which keeps the opened node's load. A test runs the method on a two-pole loop with a known gain. The stability bench runs every loop at codes 0 and 31 as well as at the best code. core_stability runs codes 0, 16 and 31, because its deck has no code search and the margin falls steadily with the code.

Each of the three attempts below met the margin but cost another row or a listed miss, so the X stage kept its compensation (CA and CB 20 by 20 um, RA and RB 140 um in the conveyor and 100 um in the feedback conveyor), and both stability rows stood on the pending list. The section on code 0 after the wider tuning range gives the repair that closed them.

Attempts
--------

Each attempt was judged by core_stability on the schematic core at ff_hot and code 0 (49.5 degrees there before) and by the response bench's gain at 400 kHz at ff_hot, where the ideal Butterworth gives -24.1 dB and the function row allows 1.5 dB.

1. CA and CB at 26 um in the conveyor and 22 um in the feedback conveyor. core_stability read 54.4 degrees on the extracted core and the worst loop in place 56.9, but the function bench gave 1.50 dB at tt and 2.77 dB at ff_hot: the slower conveyors lower Q to 0.64 and lift the gain at 400 kHz. A scan of the capacitors gave 61.0 degrees at 25 um and 65.0 at 28 um. Changing RA and RB alone moved the crossover more: at 100 um 56.6 degrees with the crossover down from 3.6 to 2.7 MHz, and at 200 um 22.1 degrees.
2. The same capacitors with Ga 8% smaller. Q returned to 0.70, but the gain at 400 kHz at ff_hot stayed 1.3 to 1.7 dB over the ideal, and 24 um capacitors left 1.43 dB at 98.9 kHz.
3. CA and CB at 22 um with RA and RB at 120 um, 21 um in the feedback conveyor, and Ga at 1.1 times sqrt(2) the G pair. core_stability read 69.7, 83.5 and 56.2 degrees at tt, ss_cold and ff_hot, the worst loop in place 65.7, 79.1 and 59.2, and the function bench 0.09, 1.38 and 1.27 dB. The clean-clone run of that circuit, however, gave vcm's excursion during the wake-up as 104.5 mV at tt and 127.0 at ff_hot, against 78.8 and 93.3 before. With the core as schematic at tt the wake-up bench gave 72.7 mV without the attempt's changes and 84.1 mV with them (76.5 with the new Ga alone, 75.8 with the new compensation alone), which worsens a listed miss by more than a tenth, so the attempt was left out.

Each of these attempts slowed the conveyors, which lowers Q and moves the gain at 400 kHz, and a slower conveyor also settles later at the wake-up.

Code 0 after the wider tuning range
-----------------------------------

Once the tuning range was widened, CC2's follower loop in place read 48.5 degrees at ff_hot and code 0 (stability bench, `signoff sim signoff/leoc.toml stability --corner ff_hot`, CC1 extracted), under the row, where CC1 read 45.2 and CC3 51.2, and core_stability 43.1 on the drawn core.

Cause: code 0 now gives a lower conductance than before the range was widened, so Gb and Gc load each conveyor's X less. With the lighter load the X stage has more gain and the loop crosses higher: CC2 crossed at 3.33 MHz at code 0 and at 1.99 MHz at code 31. The Miller zero, set by RA and RB at 140 um, then gave too little lead at that crossover.

Fix: RA and RB in the conveyor at 110 um, in the schematic and the drawn core (which was redrawn and passes DRC and LVS). The shorter resistors move the zero up, so it gives its lead nearer the crossover. The compensation capacitors, the feedback conveyor (CC3, RA already 100 um) and the other cells are unchanged.

Attempts, each run at ff_hot on the stability and response benches with the drawn core extracted, CC1 unchanged unless said:

1. CA and CB at 22 um, RA and RB at 140 um: CC2 53.4 degrees at code 0, but the gain at 400 kHz went 1.55 dB over the ideal response, past the function row's 1.5 dB.
2. CA and CB at 22 um, RA and RB at 120 um: CC2 60.9 degrees, but 1.52 dB at 400 kHz.
3. RA and RB at 120 um alone: CC2 54.0 degrees with its crossover barely moved (3.28 MHz), and 1.32 dB at 400 kHz. With the core redrawn the same way, CC1 read 52.0 degrees in place but core_stability 49.2 at ff_hot, and the function bench gave 0.24, 1.00 and 1.29 dB at tt, ss_cold and ff_hot.

RA and RB at 110 um lifted core_stability to 50.7 degrees and at 100 um to 51.1, but the highest gain from 2 to 20 MHz at ff_hot rose from -42.8 dB to -41.6 at 110 um and -41.1 at 100 um (row -40 dB), so 110 um was kept.

With 110 um (`signoff sim` of each bench at tt, ss_cold and ff_hot, CC1 extracted): the worst follower loop in place reads 64.3, 76.5 and 53.6 degrees (CC1 at code 0 at each corner; CC2 64.9, 78.9 and 54.2 at code 0), core_stability reads 64.0, 76.5 and 50.7 degrees, the function bench 0.21, 1.01 and 1.27 dB, and vcm's excursion during the wake-up 93.5 mV at tt and 111.4 at ff_hot, against 93.7 and 112.6 in the clean-clone run of the circuit before.
