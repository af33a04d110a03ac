Stopband lifted by the vcm ripple
=================================

With the source referred to the vcm pin and the output read against vcm, the response bench on the schematic at tt and the best code fell only to -17.3 dB at 400 kHz (an ideal 100 kHz Butterworth gives -24.1 dB) and to -21.6 dB at 1 MHz. The function row missed its 1.5 dB limit by a wide margin.

Cause
-----

Ga and Gc return their signal currents to vcm, which CC4 holds with a closed-loop output impedance of several kilohms at 400 kHz. vcm then carries about -23 dB of the input at 400 kHz. C1 and C2 are returned to vss, so this ripple is not common to the whole filter, and a source that follows vcm and an output read against vcm both add it in full. With vcm replaced by an ideal source the same circuit gave -24.9 dB at 400 kHz, and a CC4 with four times the X-stage current and twice the input tails still gave -21.1 dB at 400 kHz and a resonance at 4 MHz. Returning C1 and C2 to vcm made the stopband worse above 1 MHz (-6.9 dB at 4 MHz), because the capacitor currents then load vcm too.

Fix
---

vcm is a DC reference for the driving stage, not an AC return. The benches drive the input from a source referred to ground. Its DC level is set to vcm from an operating point before each small-signal run, and taken from the settled operating point in transients, and the output is read against ground. The response bench of `signoff run signoff/leoc.toml` on the schematic now gives -23.7 dB at 400 kHz, -40.7 dB at 1 MHz, -51.1 dB at 4 MHz and -61.5 dB at 10 MHz at tt, and prints vcm's own response, -22.8 dB at 400 kHz. A driving stage that follows vcm at signal frequencies would see the ripple again, so the README states it.
