Cutoff from real conveyor gains
===============================

The response bench first formed the cutoff from the block figures with real gains: omega0 from sqrt(alpha1 beta1 alpha2 beta2 alpha3) sqrt(Gb Gc / C1 C2), Q from Ga and C1, and each conveyor's X/Y and Z/X gain taken as a magnitude at 10 kHz. Its -3 dB frequency fell 7.6% under the measured cutoff at tt, 12.6% under at ss_cold and 2.8% under at ff_hot (`signoff sim signoff/leoc.toml response`, input conveyor extracted), against the 5% that the design review asks for.

Cause
-----

At 100 kHz every term that the formula takes as real is complex, and three effects that it leaves out each move fc by 5 to 10%. vcm carries about -16 dB of v1, because Ga and Gc return their currents into CC4's output impedance, which weakens both Ga and CC2's drive of Gc. The X outputs of CC1, CC2 and CC3 are inductive, about 2 to 3 kOhm at 100 kHz, so Gb and Gc see a lagging load. The X/Y gains lag by 3 to 5 degrees and the Z/X current gains lead by 5 to 8 degrees, and these two nearly cancel.

Fix
---

The bench now predicts the cutoff from a second-order model whose terms are complex and are taken at the predicted cutoff itself. Two further AC runs, with a current into fb and then into x2, split each follower's X/Y gain from its X output impedance, and vcm's impedance comes from the currents that Ga and Gc return. The model's cutoff is within 0.07% of the measured one at tt, ss_cold and ff_hot. The real-gain formula is still printed beside it as real_formula_fc_error_pct.
