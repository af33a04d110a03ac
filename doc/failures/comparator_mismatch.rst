Comparator threshold spread with mismatch
=========================================

Ten fixed-seed mismatch samples of the comparator bench at tt put the decision threshold at -0.35, +0.25, +1.50, 0.00, +0.85, +1.50, -1.50, beyond +2, +1.49 and -1.50 mV from vth - vtr, against a goal of 0.3 mV for its sigma. The samples are the decks that `signoff sim signoff/leoc.toml comparator --corner tt --samples 10` writes, with seeds 1 to 10. A threshold of +/-1.5 mV means that it lies between the trials at 1 and 2 mV, and sample 8 decided every trial up to +2 mV low.

Cause
-----

The front end and both gain stages are not the cause. Two mismatch seeds of a probe deck outside the project, with the comparator's inner nodes saved, put the zero of z1 - z2 just before ck at +0.13 and +0.45 mV of ramp excess, with about 12.5 mV at z for each mV of excess. The latch then decided as if z carried another 17 to 30 mV (first seed) or -10 mV or more (second seed). The double-tail latch's own offset, from ML1 and ML2 and the small regenerative devices ML6 to ML11, is not stored by the output offset storage of the stages, and the gain ahead of it, about 12 from m to z, refers that offset to the input at 1 to 2.5 mV.

What remains
------------

The latch offset must either be stored or divided by about ten times more gain. A third autozeroed stage like the first two would add a gain near 6 for about 1 uA, which the 4 uA budget at tt allows (2.9 uA now), and about 8 ns of settling before ck, which the 50 ns limit at ss_cold does not leave much room for. This is open.
