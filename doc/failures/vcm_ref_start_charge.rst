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

Start-up window
---------------

Before this work the wake-up bench gave 78.8 mV at tt (code 15, both clock phases), less than the 223.6 mV recorded earlier with another code. A probe of the wake-up deck at tt (code 15, pd falling at 2 us, run to 10 or 14 us, final level taken as 0.920 V) gives the same 78.9 mV and shows three causes, one after the other:

- The input pairs lift vcm_ref to 1.11 V within 0.6 us of pd falling, as above.
- vfp comes down from vdd only through its 0.25 uA feed (MF3), about 0.1 V/us against the gates of every M9 and M16, so it is still at 1.12 V 3 us after pd falls, where its level is about 0.8 V. With vfp that high the mirror holds a at vddc for about 1.5 us after pd falls, so M14 is off and CC4 and CC6 can only pull down. In the probe with vcm_ref held, vcm fell to 0.76 V and vref to 0.61 V at 1.8 us after pd fell while vcm_ref stayed within 40 mV of 0.9 V.
- vref's dip moves the DAC, so vgp falls to 0.06 V and MR2 drags vcm_ref down to 0.81 V afterwards. vcm_ref then returns with the DAC over about 2 us. A hold on vcm_ref that ends while this loop is away from its level lets vcm_ref jump to where the replica places it.

The circuit now adds a start-up window to the bias. pd is delayed by RWD (1.7 MOhm) and CWD (20 x 20 um) and squared by two minimum inverters, so startup is high in power-down and for about 1.3 us after pd falls at tt. During the window MFS adds 1 uA (four times MF3, gate on vbn) to the vfp feed, and two 84 kOhm halves of res_high_po (RHT, RHB) hold vcm_ref at vdd/2 through switches that are off in power-down (pd, pdb) and after the window (pdwb, startup). Nothing draws current outside the window. Each step was tried in the probe at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - vcm excursion at tt (mV)
     - Kept
   * - circuit as merged (probe)
     - 78.9
     - reference
   * - vcm_ref hold only, window about 2.9 us (30 x 30 um)
     - 146.9
     - no, CC4 and CC6 lose their push side and the release kicks vcm_ref
   * - vcm_ref hold only, window about 1.3 us (20 x 20 um)
     - 140.2
     - no, same
   * - vfp feed only, window about 2.9 us
     - 213.5
     - no, CC4 now follows vcm_ref and the charge bump reaches vcm in full
   * - vfp feed and vcm_ref hold, window about 2.9 us
     - 137.0
     - no, vcm_ref jumps by 0.13 V when the hold lets go
   * - vfp feed and vcm_ref hold, window about 1.3 us
     - 55.3
     - yes
   * - as above, vfp feed on a second window of about 2.9 us
     - 56.2
     - no, no gain for a second delay

With the window, what is left at tt is CC4 overshooting vcm_ref by about 45 mV about 0.5 us after pd falls, while vfp is still on its way down, and a step of about 50 mV on vcm_ref when the hold lets go.

The wake-up bench (`signoff sim signoff/leoc.toml wakeup` at each corner, schematic cells, worst of both clock phases) gives with the window:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wakeup.vcm_excursion_mv (row at most 30)
     - 59.6
     - 41.7
     - 235.8
   * - wakeup.out_clamp_mv
     - 8.6
     - 16.0
     - 5.7
   * - wakeup.glitch_mv
     - 13.8
     - 41.8
     - 210.8
   * - wakeup.settling_error_pct
     - 0.119
     - 0.053
     - 0.113
   * - vbpd settling from pd falling (us)
     - 1.63
     - 1.88
     - 1.63

At tt the glitch on out falls from 72.9 to 13.8 mV and vbpd settles within 1% of its level 1.63 us after pd falls, against 3.17 us before, because the faster vfp lets every class AB stage take its share of the feed. The function bench gives 0.46 dB at tt (code 15) and 1.22 dB at ff_hot (code 8) against a row of 1.5 dB, where the circuit without the window gave 0.44 and 1.17 dB. The supply bench at tt gives 41.6 uA active and 0.144 uA in power-down, and the startup bench at ss_cold 6.36 us.

The row stays open. At ff_hot vcm rises from 1.07 V to 1.28 V about 1.6 us after pd falls, once the window has ended, and returns to its final 1.00 V by 7 us, so there the hold lets go while the DAC and the replica are still far from their levels. A release that hands vcm_ref over to the replica gradually, or a window that ends when vgp has settled rather than after a fixed delay, are the next steps.

Window dropped
--------------

The whole sign-off run of the circuit without the window, with the filter's capacitors as arrays and the DAC's master trees in place, gave vcm excursions of 78.8, 57.7 and 93.3 mV at tt, ss_cold and ff_hot (`signoff run signoff/leoc.toml`, wake-up bench). The window lowers tt and ss_cold but raises ff_hot from 93.3 to 235.8 mV, the worst corner, so it was taken out of the bias cell again. The circuit is the one of the first attempt, and the row stays open with 93.3 mV at ff_hot after three recorded attempts: the bias order (the first attempt), the larger CR with cancelling copies (27.9, 30.8 and 32.1 mV, dropped for the function row) and the window (59.6, 41.7 and 235.8 mV, dropped for ff_hot).
