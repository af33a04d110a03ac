Opened follower loops without an operating point
================================================

At ss_cold the stability bench stopped because the deck with CC3's loop opened found no operating point and fell back to a transient one. After the redesign of the conveyor, the same happened for CC1, CC2, CC4 and CC5 at one code or another, and also for the closed filter itself once a node shunt was added.

Cause
-----

The opened copy is the same circuit at DC, since the probe source is 0 V, but its devices come in another order, and the operating point of the whole filter at 1.62 V and -40 C is fragile enough that the order decides whether Newton's method converges from scratch. No single solver setting (KLU, a lower gmin, a 1 TOhm node shunt, the sparse solver) converged for every copy at every code.

Fix
---

The bench first solves the closed filter at the chosen code and gives each opened copy every node voltage as a `.nodeset`. Each deck then tries the solver settings in turn and keeps the first that converges without the transient fallback. The starting guess was not enough on its own: at ss_cold, code 23, the copy with CC3 opened still fell back with every setting. Where that happens, the fallback's solution is compared node by node with the closed filter's and kept only if no node differs by more than 1 mV, because only then is it the filter's own DC point. Otherwise the bench fails.
