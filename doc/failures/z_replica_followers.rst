Z cascode follower carried no current
=====================================

In the first schematic of the Z cascode bias, the follower of X that sets the push cascode gate (MZA) carried 30 nA instead of 0.125 uA at tt. zp sat 0.69 V above X, M21 had 0.17 V across it, and the Z push standby was 1.51 uA against the X stage's 1.63 uA (a copy of the conveyor deck with the printed node voltages, schematic, tt).

Cause
-----

The diode feed MZF was drawn at W 1 um, L 4 um for a quarter of a 4 um by 4 um bias unit. At that width the pfet_01v8 gives about half of the unit's current, so the feed alone supplied what the sink MZS drew and the follower was left off. Both followers also sit on a body at vss, so their VGS is about 0.1 V larger than a bare diode's.

Fix
---

MZF is W 1 um, L 8 um (0.13 uA), MZA is W 40 um, L 1 um, and the push cascode M25 is W 40 um, L 4 um. The conveyor bench now prints zp and zn against X: 0.26 and 0.23 V at tt, 0.35 and 0.31 V at ss_cold, 0.18 and 0.17 V at ff_hot, with the Z standby within 4.3% of the X stage's at every corner.
