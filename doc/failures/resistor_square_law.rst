Second harmonic of the resistor pairs
=====================================

With the PMOS of each resistor pair at W = 4.8 um and both halves at L = 10 um, the filter's THD at 10 kHz and 200 mVpp was -37.7 dBc at ss_cold, almost all second harmonic (HD2 -37.8 dBc), against the -40 dBc limit (`signoff sim signoff/leoc.toml distortion --corner ss_cold`, extracted core). One Gb pair alone, with one end at vcm and the other swinging 0.1 V, gave -29 dBc.

Cause
-----

Each half of the pair adds a square-law term in its channel voltage, of opposite sign for the NMOS and the PMOS, and they cancel only where the two K factors match. The PMOS carried 40% of G, but at about 1.5 times the NMOS overdrive, so Kp was about 0.43 of Kn and the NMOS term was left.

Fix
---

The PMOS is widened and both halves lengthened to hold G: W 9 um, L 14 um, with Ga, the DAC's replica diodes and the vcm_ref replica scaled alike. The sweep on the schematic with the core extracted gave, at ss_cold and tt: W 4.8 um, -37.7 and not run; W 9 um, -48.3 and -49.4 dBc; W 10 um, -44.5 and -45.7 dBc; W 12.5 um, -39.1 and -40.4 dBc, where the PMOS term dominates.
