Comparator threshold short at ss_cold
=====================================

In the tuning bench at ss_cold the comparator took ramps 4 to 7 mV under the threshold as too fast, so the loop settled 3 to 5 codes low (84.5 to 94.1 kHz), while its own bench with a driven m decided within 0.3 mV.

Cause
-----

The threshold node b steps from vtr to vth through transmission gates of regular devices at W 1, L 0.5 um. At 1.62 V and -40 C their gates barely open with b near mid-supply, and b was still 6.7 mV short of vth when the strobe came (probe of the tuning deck, ss_cold, trial 3).

Fix
---

The four switches are LVT devices at W 2 um, L 0.15 um (NMOS) and 0.35 um (PMOS). The tuning bench's decisions at ss_cold then follow the ramps to within 0.7 mV.
