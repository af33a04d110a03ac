Signal on vcm after the threshold-referred tuning
=================================================

With the tuning DAC's threshold diodes and the well-bias diodes returning to vcm, the whole-circuit function bench missed at every corner: the gain at 400 kHz was -31.5 dB at tt against -24.1 dB for the ideal response, a 7.4 dB error (`signoff run signoff/leoc.toml`, extracted core). CC4's follower loop had 37.6 degrees of phase margin at ff_hot, with its unity gain at 0.40 MHz against 1.9 MHz for the other conveyors, and the response peaked by 0.76 dB at ss_cold.

Cause
-----

The diodes' conductance nearly doubled CC4's resistive load, on top of Ga and Gc, and the conveyor's X stage at 1.6 uA has too little transconductance to keep its gain into about 12 kOhm. Replacing CC4 by an ideal follower of vcm_ref restored the response at 400 kHz to -24.3 dB (a deck outside the project, tt). vcm_ref itself carried 0.13 of the signal, because the replica devices MR1 and MR2 take their gates and wells from the tuning and well-bias nodes, into which the resistors' channels couple the signal. A 30 pF capacitor on vcm made it worse: CC4's margin fell to 25.7 degrees and the ripple at 400 kHz rose to -10.2 dB.

Fix
---

A reference follower CC6 (an output conveyor cell) drives the node vref, which carries the DAC diodes and the well-bias diodes, so vcm keeps only Ga and Gc. CC4 is a cell of its own, vcm_buffer, with a threefold X stage at L = 2 um and no Z branch, which lifts its unity gain to 1.66 MHz with 75 degrees of margin at ff_hot. A 2 pF capacitor holds vcm_ref. The vcm ripple at 400 kHz is now -24.2 dB at tt, but the gain at 400 kHz is still -26.3 dB. With an ideal follower of vcm_ref in place of the present CC4 it is -25.8 dB, and with CC4's unity gain raised to 6.8 MHz -26.1 dB (decks outside the project, tt), so the vcm return now costs only about 0.5 dB. Most of the remaining error comes from elsewhere in the loop, most likely the enlarged conveyors' own poles, and the function row stays open.

Most of that error was the Q that the conveyors' lag adds, with 0.20 dB of peaking at tt and 0.47 dB at ss_cold. Ga is now drawn 15% above sqrt(2) times Gb, which brought the function bench at tt to 0.92 dB (`signoff sim signoff/leoc.toml function --corner tt`, extracted core). At ss_cold the gain at 400 kHz stays about 5 dB under the ideal response with the peaking gone, so there the conveyors' own bandwidth sets it, and the row stays open at that corner.

