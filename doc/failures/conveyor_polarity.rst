Conveyor latched at a rail
==========================

The first conveyor schematic latched with X at a rail in its follower connection, at every corner.

Cause
-----

The direct-pair device on Y (M1) drove the diode side of the M7/M8 mirror, and the device on X (M2) drove node a, the gate of the X stage. The follower loop closed through X with positive feedback, so the operating point had no stable solution near Y.

Fix
---

M1 drives node a through its cascode M23, and M2 drives the mirror diode through M24. The shifted pair is wired the same way (M3 on node a, M4 on the mirror). The conveyor bench now checks that X follows Y within 10 mV at the common mode before it reports the range, and fails otherwise.
