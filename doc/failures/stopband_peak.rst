Stopband hump near 5 MHz at ff_hot
==================================

The response at ff_hot rose to a hump of -38.6 dB at 4.90 MHz, above the -40 dB of the stopband rows and between their two points, so the 4 MHz (-46.2 dB) and 10 MHz (-58.1 dB) rows both passed. The stopband peak row now reads the highest gain from 2 to 20 MHz on a sweep of 200 points a decade and caught it (`signoff sim signoff/leoc.toml response --corner ff_hot`, code 8).

What rang
---------

CC1's follower loop rings. In the stability bench's own deck at ff_hot, swept at 50 points a decade, the loop gains of the six followers reach -180 degrees at these frequencies:

| Loop | -180 degrees at (MHz) | Loop gain there (dB) |
|---|---|---|
| CC1 | 5.15 | -6.8 |
| CC2 | 5.39 | -8.5 |
| CC3 | 6.49 | -9.0 |
| CC4 | 6.80 | -11.6 |
| CC5 | 7.82 | -16.3 |
| CC6 | 8.58 | -11.0 |

Every loop keeps its 64 degrees or more of phase margin at its unity gain near 2 to 3 MHz. CC1 has the least gain margin, and its X node follows the input with 2.5 dB of peaking at 4 MHz. CC2 is the same conveyor with a little more margin. Both are the core conveyor, whose pole pair near 5 MHz is described in the note on the slow response when cold.

How it reached the pin
----------------------

CC1 is the only conveyor that carries the whole input, and its ringing nodes a and mirror couple into the shared bias line vfp through the gates of M16 and M9. In a probe deck outside the project at ff_hot (the run's own netlist, AC from the source), vfp carried -15.3 dB of the input at 5 MHz. In the output conveyor CC5, M16 passes vfp to node a as a source follower, and at 5 MHz CC5's loop has no gain left to reject it, so vfp reached CC5's X node at -20 dB. These probe runs show the split:

| Probe deck, ff_hot | Peak from 2 to 20 MHz at out |
|---|---|
| As built | -38.7 dB at 4.79 MHz |
| vfp held by a DC source at CC5 alone | -43.6 dB at 2.1 MHz |
| vfp held by a DC source at CC1 alone | -40.1 dB at 4.37 MHz |
| Every other bias line held at CC5 | -38.1 to -39.0 dB near 4.8 MHz |

The rest of the hump comes through v2. Gb's gate and well capacitance couples the input into the tuning and well-bias lines (vgn, vgp, vpw and vnw), which Ga and Gc share, and these lines move x2 and vcm near 5 MHz. Holding them at Ga and Gc by DC sources took x1's peaking away as well, because the lines then follow x1 and Gb's capacitance no longer loads CC1. Adding 2 pF or 10 pF to each line did the opposite. x1 then peaked by 2.9 and 3.3 dB, and the hump at out rose to -36.9 and -36.6 dB.

Fix
---

The output conveyor takes the gates of M9 and M16 from vfp through a low-pass filter, RF (res_high_po, W 0.35 um, L 190 um) with CF (MIM, 16 um square) to vdd. With the two gates it passes vfp 2 dB down at 1 MHz and 12 dB down at 5 MHz (probe deck, ff_hot). No current flows in RF, so the operating point is unchanged. CF returns to vdd and not to vddc, because vddc rises with the header when pd falls and kicked the filtered node. With CF on vddc the start-up bench at ss_cold settled in 7.20 us against 6.71 us before the filter, and with CF on vdd it settles in 6.80 us (`signoff sim signoff/leoc.toml startup --corner ss_cold`). CC6 uses the same cell. CC1 and CC2 are left as they are, because the core conveyor and the drawn input conveyor are not changed for this fault. A conveyor with more gain margin near 5 MHz would remove the source.

With the filter the hump is gone at ff_hot (-57.6 dB at 4.47 MHz, -51.1 dB at 5.63 MHz), and the highest point from 2 to 20 MHz is the lower band edge, -43.2 dB at 2.0 MHz, where the response is still falling. That is 2.0 dB higher than before, because the vfp path had partly cancelled the v2 path at 2 MHz. The level there is set by the line coupling above and not by a ringing loop. It meets the -40 dB row but not the design target of -45 dB. A 40 kOhm pin resistor, with the 2 pF load, puts a pole near 2 MHz and brings the peak to -45.9 dB at ff_hot, for 0.12 to 0.17 dB less gain at 400 kHz. The pin resistor was kept at 20 kOhm, because its value is the output impedance that the datasheet gives the next stage, and the row is met without it.

The figures below come from `signoff sim signoff/leoc.toml BENCH --corner CORNER`, before the fix with the new row and after the filter with a 40 kOhm pin resistor, which was then put back to 20 kOhm. Each peak is given with its frequency. The response bench of the final circuit, with 20 kOhm, is given in the design review.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| response.gain_peak_hf_db, before (dB) | -45.9 at 4.58 MHz | -53.4 at 2.0 MHz | -38.6 at 4.90 MHz |
| response.gain_peak_hf_db, after (dB) | -51.6 at 2.0 MHz | -55.1 at 2.0 MHz | -45.9 at 2.0 MHz |
| response.gain_4000k_db, before and after (dB) | -48.1, -54.4 | -56.2, -59.6 | -46.2, -53.0 |
| response.gain_10000k_db, before and after (dB) | -63.3, -67.4 | -65.8, -68.2 | -58.1, -66.3 |
| response.gain_400k_db, before and after (dB) | -23.64, -23.77 | -24.70, -24.86 | -22.99, -23.08 |
| response.fc_khz, before and after | 100.45, 100.35 | 101.46, 101.33 | 99.52, 99.44 |
| stability.phase_margin_deg, after (worst of six) | 72.2 (CC4) | 80.2 (CC4) | 64.0 (CC1) |
| CC5 and CC6 margin, after (deg) | 90.9, 102.3 | 98.1, 105.9 | 84.5, 97.0 |
| CC1 loop gain at -180 degrees (dB) | -8.2 at 4.92 MHz | -11.6 at 4.92 MHz | -6.8 at 5.15 MHz |
| function.response_error_db, after | | 0.70 | 1.02 |

The CC1 row comes from the stability bench's deck swept at 50 points a decade. The follower margins before the fix were the same within 0.3 degrees for CC1 to CC4 at ff_hot, with CC5 at 75.7 degrees.
