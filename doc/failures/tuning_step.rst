Tuning step over 6% at tt
=========================

The tuning taps were spaced for an equal ratio of (share + 0.3), with a fine ratio of 1.038 above code 20 and a coarse ratio of 1.0525 below it that ran down to a code-0 share of 0.01. The cutoff bench (`signoff sim signoff/leoc.toml cutoff`, input conveyor extracted) found code 18 at tt with a step of 6.21%, over the 6% row. ss_cold tuned at code 22 with 4.45% and ff_hot at code 14 with 5.69%. A sweep of all 32 codes at the crossing ff_hot_highrc (op and AC at each code from the settled state, a command bench outside the project) put its best code at 18 with a step of 6.53%.

Cause
-----

Only ss_cold tuned in the fine region. tt, ff_hot and both RC crossings tuned between codes 14 and 18, where the coarse ratio of 5.25% stepped fc by 5.6 to 6.5%, because fc rises faster than (share + 0.3). The coarse ratio was set by the code-0 share of 0.01, and no corner used the codes below 8.

Fix
---

Every tap is now spaced for one ratio of 1.035 in (share + 0.2), which puts code 0 at a share of 0.21. The offset of 0.2 gave the flattest step in fc when the sweep's cutoffs at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_highrc were interpolated over the share. The total string resistance stays at 400 kOhm, so the string current and the top tap are unchanged. The cutoff bench now gives a step of 3.7% or less at those five corners, with at least 8 spare codes on each side.
