Response too low at 400 kHz at ss_cold
======================================

With the corners closed, the function bench gave 5.16 dB of gain error at ss_cold against 1.5 dB (`signoff sim signoff/leoc.toml function --corner ss_cold`, input conveyor extracted, code 22): the gain at 400 kHz was -29.3 dB against -24.1 dB for the ideal response, while fc was 98.5 kHz with no peaking. The AC response at the same code showed the same shape, falling by 47 dB at 1 MHz against 40 dB, so the loss came from extra poles and not from the transient.

Cause
-----

A probe deck at that code (AC from the source, node ratios, schematic copy of the run's netlist) gave these X/Y lags at 100 kHz: CC1 10.3 deg, CC2 8.5 deg, CC3 9.3 deg and the output follower CC5 9.0 deg, with CC5 alone 1.8 dB low at 400 kHz. vcm carried -18 dB of the input at 100 kHz. Three things made the followers slow when cold:

- Node a carried about 4 pF of gate, from M14 and the Z replica M21 at W 60 um, L 4 um each, and that capacitance set the dominant pole together with the Miller capacitors.
- The shifted pair is off at vcm when cold. Its gates sit one LVT VGS below Y, so at ss_cold M3 carried 7 nA against 225 nA at tt, and the pairs' gm fell by 27%.
- CC5's 28 um Miller capacitors were sized for margin into the 2 pF pin, and CC4's output impedance let Ga's and Gc's currents move vcm.

Attempts
--------

1. M14 and M21 at W 35 um, L 2.3 um with 16 um Miller capacitors halved the lags of CC2 and CC3, but the stability bench gave 13.9 deg for CC1 and 19.4 deg for CC3 at ff_hot (schematic). The 1.26 MOhm nulling resistor RA and node a's smaller capacitance left a pole pair near 5 MHz.
2. RA at L 140 um (0.8 MOhm) brought every follower loop back to 64 deg at ff_hot, but the loop gain still fell from unity at 3 MHz to a gain margin of about 6 dB near 5 MHz. With CC5 made faster as well, the filter's response rose to a hump of -33 dB near 5 MHz and gave -32 dB at 4 MHz at ff_hot, against the -40 dB row. A capacitor on fb, a snubber on fb and 10 pF on the tuning gate lines did not remove it.

Fix
---

The conveyor's Miller capacitors are 20 um square with RA at L 140 um, and its direct tail carries 1.75 uA (3.5 bias units), which makes up for the shifted pair at vcm when cold. M14 and M21 are W 75 um, L 2.5 um, for Gc's current at the top of the Y range (the note on the Y range at sf), with M15 and M22 at W 16 um, L 5.1 um, so the standby stays at the battery's set point. CC5 has its pairs and mirror at L 2 um, its X push at W 35 um, L 2.3 um and 22 um Miller capacitors, and it drives the pin through a 20 kOhm res_high_po, which keeps the 2 pF load off its loop above 4 MHz and rolls off the hump. CC4's Miller capacitors are 16 um square, which halves vcm's share of the error at 400 kHz.

Two side effects were met on the way. With M14 and M21 at L 2.3 um and the first cascodes (M25 40/4, M26 20/4), the conveyor bench gave a Z tracking error of 5.2% at ss_cold, over the 5% row, because the replica's drain sat 0.34 V above X and the short devices' output conductance turned that into current. The wider cascodes M25 (160/2) and M26 (80/2) and a narrower follower MZA (10/1) brought zp to about 0.25 V above X and the error to 4.1%. With M14 widened and M15 left at W 20 um, L 4 um, the X standby rose to 1.96 uA at tt and the supply bench gave 44.6 uA against 45 uA, which M15's narrowing brought to 42.8 uA and CC3's own cell, below, to 41.6 uA.

With these sizes the first full sign-off run met the function row at every corner, but gave -40.9 dB at 4 MHz at ff_hot, with a peak of -34.1 dB at 4.5 MHz. An ideal follower in place of CC3 brought the peak down to -42.6 dB in a probe deck, and no other block came close. CC3 drives fb, where Gb's current from CC1 meets it, and its idle Z branch put M21 and M22 on nodes a and b. CC3 is now a cell of its own (feedback_conveyor) without the Z branch. With the conveyor's RA at L 140 um its lighter nodes a and b left it 45.2 degrees of margin at ff_hot, under the 50 degree row, and RA at L 100 um gives 74 degrees. The response bench gave -48.9 dB at 4 MHz at ff_hot with RA at L 140 um, and the clean-clone sign-off run gives -45.6 dB with RA at L 100 um. The cell saves 1.9 uA at tt. The design review table gives the figures of the last run.
