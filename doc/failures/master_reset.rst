Master ramp spoilt by its own reset
===================================

With CM reset to CC_F's X node, the second and later trials ramped 13 to 24% faster than the master's DC current predicts, so the loop decided on a code near 16 at every trial (tuning bench at tt with an ideal stand-in comparator outside the project, codes 8 to 14).

Cause
-----

Each reset dumps CM's ramp, about 1.5 pC, into CC_F's X node. The master conveyors are compensated slowly for their large input devices, so X rang by up to 100 mV for more than 0.5 us, and at the next ramp's start xm - xf was still 95 mV against 72 mV. GM then carried too much current early in the ramp.

Fix
---

CM resets to rn, the X node of a separate follower of vtn at the filter's size (XCCR), so CM's charge stays off the master's own X nodes. At the next ramp's start xm is within 1.4 mV of its settled level, and the ramps agree with the DC run within 1.6%. The reset switches are LVT devices: regular ones at mid-supply left m 0.19 to 0.23 V above rn at ss_cold, where the gate barely opens.
