vcm_ref lifted by the input pairs at wake-up
============================================

With the bias lines brought up in order and vcm_ref held at mid-supply in power-down (see the note on the output glitch after pd falls), vcm still rose 233 mV above its span at tt, 295 mV at ff_hot and 207 mV at ss_cold in a probe of the wake-up deck, and vcm_ref itself rose to 1.11, 1.33 and 1.03 V before it relaxed to its operating level over about 2 us. CC4 follows vcm_ref, so vcm went with it.

Cause
-----

In power-down the tails of CC4 and CC6 sit near vss while vcm_ref stays near 0.9 V, so their direct input devices M1 (W 40, L 2 um each) hold a full channel under the vcm_ref gate. When vbn comes up the tails rise by about half a volt and the channels give their charge back to vcm_ref, which is held only by CR (2 pF) and by the weak replica pair MR1 and MR2. With MR1's gate delayed in the probe, neither MR1 nor MR2 carried more than 0.1 nA until 2.3 us, while vcm_ref rose from 0.90 to 1.01 V, so the rise is charge and not the replica. Once lifted, vcm_ref returns only as fast as MR1 and MR2 allow.

Attempt
-------

Two cures worked on the wake-up alone. CR as four 30 x 30 um units (7.3 pF) brought the tt excursion to 98 mV in the probe. Two copies of M1 on vcm_ref, with their drains at vdd in power-down and their channels pulled to vss by a tail device on vbn as the real tails rise, take about the charge that the real pairs give back, and brought it to 50 mV, and to 29 mV with the larger CR. The wake-up bench then gave 27.9, 30.8 and 32.1 mV at tt, ss_cold and ff_hot.

Both cures hold vcm_ref harder at signal frequencies as well, and the function bench at tt then missed its row with 1.99 dB (code 16), where it gave 0.40 dB before (code 15). The same function deck with the 400 kHz tone read on more nodes gave these tones at 400 kHz (mV):

.. list-table::
   :header-rows: 1

   * - Circuit
     - Code
     - vcm_ref
     - vcm
     - out
   * - before the wake-up changes
     - 15
     - 3.10
     - 3.69
     - 3.27
   * - larger CR and the copies
     - 16
     - 0.99
     - 1.68
     - 3.92
   * - the copies alone
     - 16
     - 2.21
     - 2.82
     - 3.64

The last line is a function error of 1.34 dB. The filter's stopband at 400 kHz leans on the part of the signal that vcm_ref and vcm carry, so both cures were dropped and the charge on vcm_ref is open. A cure must act only while the tails come up, and leave vcm_ref's impedance at signal frequencies as it is.
