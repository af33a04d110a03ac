Comparator threshold moved by current in the reference taps
===========================================================

The first input network put both capacitors on one preamplifier input: C1 from m and C2 from a node b that sat on vth while az was high and on vtr during the ramp, with x1 reset to vtr. A probe deck outside the project (the comparator bench's trials, nominal devices) gave, at ss_cold, decisions that depended on the start level of m by about 1 mV over 0.75 to 1.1 V, and vtr at the end of each ramp 0.45 mV above its operating point.

Cause
-----

Every node that x1 was reset to, and every node b was joined to, carried current when it should have been still. The charge that m's reset step pushed through C1 went into vtr through the reset switch, and vtr, behind about 44 kOhm, was still settling at t0. During the ramp, x1 rose by about 36 mV/us, so C2 drew about 10 nA through the vtr tap and lifted it by 0.45 mV at the decision.

Fix
---

C2 now steps the other input, x2, from vtr to vth, with C3 and C4 to vss so that both inputs carry the same load. x2 stays still during the ramp, so no current flows through C2 when b must equal vth. x1 and x2 are reset to vbn, a node of the comparator's own bias, so neither tap sees m's reset step.

What remains
------------

vbn is itself moved by m's reset step and is not fully settled at t0 when m's start level changes by 0.35 V between trials, as the bench does. x2 then still follows vbn at t0, and at ss_cold the bench reads four decisions against the sign of the ramp, all between -0.13 and +0.19 mV (`signoff sim signoff/leoc.toml comparator --corner ss_cold`). In the loop, m starts each trial from the same reset level, so its step is the ramp height alone.
