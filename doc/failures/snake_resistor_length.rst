Miller resistors short in LVS
=============================

The first drawn core split each Miller resistor (res_high_po, W 0.35 um, L 100 um) into four snake segments of 25 um drawn by the kit's Magic procedure. `signoff extract signoff/input_conveyor.toml input_conveyor` refused the match, because Magic extracted both RA and RB as L 96.23 um against 100 um in the schematic, outside the 1% that LVS allows.

Cause
-----

Magic counts each bend of the snake as a short length of the body, so three bends cost 3.77 um of extracted length.

Fix
---

The layout script lengthens the segments by 1.137 um for each bend (the `bend` rule), so the four segments are drawn 25.85 um long. Magic now extracts L 100 um for both resistors and LVS matches.

Eight segments
--------------

The redesigned conveyor's snakes (RA and RB at L 220 um, R18 at L 200 um and R19 at L 240 um) are drawn as eight segments each. With the bend rule at 1.137 um, LVS refused the core with every resistor 5.41 um long, because an eight-segment snake is read only 2.55 um short of its drawn length. A separate Magic extraction of snakes alone gave shortfalls of 3.77, 3.51 and 3.25 um for four, six and eight segments, so the loss is not a fixed amount for each bend. The bend rule is now 0.364 um, fitted to eight segments, and LVS matches every resistor. Simulated from the extraction, R18 reads 199.3 um, which is 0.35% short.
