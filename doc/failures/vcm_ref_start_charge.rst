vcm_ref lifted by the input pairs at wake-up
============================================

With the bias lines brought up in order and vcm_ref held at mid-supply in power-down (see the note on the output glitch after pd falls), vcm still rose 233 mV above its span at tt, 295 mV at ff_hot and 207 mV at ss_cold in a probe of the wake-up deck, and vcm_ref itself rose to 1.11, 1.33 and 1.03 V before it relaxed to its operating level over about 2 us. CC4 follows vcm_ref, so vcm went with it.

Cause
-----

In power-down the tails of CC4 and CC6 sit near vss while vcm_ref stays near 0.9 V, so their direct input devices M1 (W 40, L 2 um each) hold a full channel under the vcm_ref gate. When vbn comes up the tails rise by about half a volt and the channels give their charge back to vcm_ref, which is held only by CR and by the weak replica pair MR1 and MR2. With MR1's gate delayed in the probe, neither MR1 nor MR2 carried more than 0.1 nA until 2.3 us, while vcm_ref rose from 0.90 to 1.01 V, so the rise is charge and not the replica. Once lifted, vcm_ref returns only as fast as MR1 and MR2 allow.

Fix
---

CR is four 30 x 30 um MIM units (7.3 pF at tt) instead of one 32 x 32 um unit, which the kit's generator does not draw. Alone this brought the tt excursion to 98 mV. Two copies of M1 (MAP0 and MAP1) now sit on vcm_ref in the bias. Their drains are at vdd and their channels float a threshold below vcm_ref in power-down, and a tail device on vbn (MAPT) pulls the channels to vss as the real tails rise, so they take from vcm_ref about the charge that the real pairs give back. No current flows through them once the channels are down. Alone the copies brought the tt excursion to 50 mV, and with the larger CR to 29 mV. The wake-up bench figures are given in the note on the output glitch.
