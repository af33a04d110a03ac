Master's Z current short at ss_cold
===================================

The DC run of the master (`make master-dc`) put its ramp 4.3% under the filter resistor's own conductance at ss_cold at code 23, against 0.9% under at tt and 0.7% over at ff_hot, which alone took ±3% of the loop's error budget.

Cause
-----

A probe outside the project at ss_cold, with GM's current copied by a replica resistor, split the error into GM's large-signal conductance (-0.9%) and CC_M's Z/X current gain beta (0.964). The beta error is on the push side: CC_M's X stage sources GM's 1.4 uA on top of its standby, and the Z replica M21 sits at a smaller VDS than M14, which at L 2.5 um moves its current. Moving m's level to the middle of xm's range did not change beta (0.964).

Fix
---

The master conveyors draw M14 and M21 at W 150, L 5 um (the filter's W/L at twice L), which brings beta to 0.995 at ss_cold. The larger X devices slow node a, so the Miller capacitors are two 30 x 30 um units each. The step response of the master follower then overshoots by 25% and settles within 0.2 mV in 1.5 us at tt, which the ramp does not see because X stays put through a trial.
