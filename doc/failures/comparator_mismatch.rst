Comparator threshold spread with mismatch
=========================================

Ten fixed-seed mismatch samples of the comparator bench at tt put the decision threshold at -0.35, +0.25, +1.50, 0.00, +0.85, +1.50, -1.50, beyond +2, +1.49 and -1.50 mV from vth - vtr, against a goal of 0.3 mV for its sigma. The samples are the decks that `signoff sim signoff/leoc.toml comparator --corner tt --samples 10` writes, with seeds 1 to 10. A threshold of +/-1.5 mV means that it lies between the trials at 1 and 2 mV, and sample 8 decided every trial up to +2 mV low.

Cause
-----

The front end and both gain stages are not the cause. Two mismatch seeds of a probe deck outside the project, with the comparator's inner nodes saved, put the zero of z1 - z2 just before ck at +0.13 and +0.45 mV of ramp excess, with about 12.5 mV at z for each mV of excess. The latch then decided as if z carried another 17 to 30 mV (first seed) or -10 mV or more (second seed). The double-tail latch's own offset, from ML1 and ML2 and the small regenerative devices ML6 to ML11, is not stored by the output offset storage of the stages, and the gain ahead of it, about 12 from m to z, refers that offset to the input at 1 to 2.5 mV.

Third stage
-----------

A third autozeroed stage like the first two was added, which raises the current at tt from 2.9 to 3.8 uA. The same ten seeds then gave +1.50, +0.45, +0.60, +1.50, +0.25, +0.35, +0.35, beyond +2, +0.85 and +0.05 mV (the sample decks of the bench at tt, run one after another), so the spread fell but stayed far above the goal, and sample 8 still read every trial up to +2 mV low. A probe of sample 8 with the inner nodes saved showed z1 - z2 at +22 mV before ck for a ramp 2 mV over the threshold, with every stage's zero within 0.3 mV of the input's, so the latch still carried the error. A latch with ML1 and ML2 at W 4, L 1 and ML8 to ML11 at W 0.84, L 1 gave nearly the same ten thresholds (+1.50, +0.35, +0.85, +1.50, +0.05, +0.60, +0.85, beyond +2, +1.49, +0.05 mV), needed ck 50 ns sooner at ss_cold to decide within 50 ns, and moved ff_hot to 0.62 mV, so it was not kept.

What remains
------------

The latch's offset is not yet understood. The devices that the enlarged latch left at their size (the precharge devices ML3 and ML4, the PMOS pair ML6 and ML7, and the inverters ISA and ISB) are the next suspects, and a latch whose offset is stored while az is high would remove the question. This is open.
