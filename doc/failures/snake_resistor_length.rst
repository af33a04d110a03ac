Miller resistors short in LVS
=============================

The first drawn core split each Miller resistor (res_high_po, W 0.35 um, L 100 um) into four snake segments of 25 um drawn by the kit's Magic procedure. `signoff extract signoff/input_conveyor.toml input_conveyor` refused the match, because Magic extracted both RA and RB as L 96.23 um against 100 um in the schematic, outside the 1% that LVS allows.

Cause
-----

Magic counts each bend of the snake as a short length of the body, so three bends cost 3.77 um of extracted length.

Fix
---

The layout script lengthens the segments by 1.137 um for each bend (the `bend` rule), so the four segments are drawn 25.85 um long. Magic now extracts L 100 um for both resistors and LVS matches.
