Output glitch after pd falls
============================

The wake-up bench measures out's largest excursion beyond its level at pd falling and its final level, between pd falling and ready rising (wakeup.glitch_mv). Out falls 576 mV below vcm at tt (to 0.33 V), 265 mV at ss_cold and 1001 mV at ff_hot, for about 1 us just after pd falls, and has settled long before ready. The ready and wake-up settling rows are met, and no row of the specification bounds the glitch, so it is given in the datasheet as a known limit.

Cause
-----

A probe run of the wake-up deck at tt, with vcm, vcm_ref and vbn written out, shows that vcm itself falls from 0.92 V to 0.10 V within 0.25 us of pd falling, while vcm_ref stays between 0.84 and 1.0 V. vbn overshoots to 0.70 V (0.63 V settled) as the beta multiplier starts, so CC4's pull side is biased before its push side and its loop, and it pulls vcm down until the loop takes over about 0.6 us later. The integrators are clamped to vcm at that time, so v1, v2 and out follow it.

Attempt
-------

The output switch pair (MOUTN, MOUTP) was moved from pd to the sequencer's clamp signal, so that out stays tied to vcm until count 14. Out then followed vcm down to 0.12 V at tt, and the glitch grew to 849 mV at tt and 951 mV at ff_hot (wake-up bench at each corner, first clock phase), so the change was dropped. The fix belongs in CC4's start-up or in the order in which the bias lines come up, and is open.
