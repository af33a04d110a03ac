Opened follower loops without an operating point
================================================

At ss_cold the stability bench stopped because the deck with CC3's loop opened found no operating point and fell back to a transient one. After the redesign of the conveyor, the same happened for CC1, CC2, CC4 and CC5 at one code or another, and also for the closed filter itself once a node shunt was added.

Cause
-----

The opened copy is the same circuit at DC, since the probe source is 0 V, but its devices come in another order, and the operating point of the whole filter at 1.62 V and -40 C is fragile enough that the order decides whether Newton's method converges from scratch. No single solver setting (KLU, a lower gmin, a 1 TOhm node shunt, the sparse solver) converged for every copy at every code.

Fix
---

The decks had a second fault: each one first solved the filter with the source at vdd/2 and only then moved it to the settled vcm, so a starting guess taken at vcm did not belong to the first operating point. The bench now solves the closed filter by stepping the code down from the top, as the code search does, takes the vcm level from it, and starts every later deck with the source already at that level and every node voltage of the closed filter as a `.nodeset`. A single operating point of the closed filter from that guess confirms it. Each deck tries the solver settings in turn and keeps the first that converges without the transient fallback. A fallback is kept only if every node lands within 1 mV of the closed filter's, and otherwise the bench fails.

Note that ngspice writes its fallback notes out of order with the lines that a deck echoes, so a stepped run cannot tell which of its operating points fell back.
