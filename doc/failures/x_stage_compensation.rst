Follower margin lost with the long X stage
==========================================

With the X and Z devices at L 4 um and the pairs and mirror at 80 um2, the stability bench gave 47.6 degrees for CC4 and 54.5 degrees for CC2 at tt (`signoff sim signoff/leoc.toml stability --corner tt`, schematic), against 67.6 degrees for the first cut.

Cause
-----

The gates of M14 and M21 put about 3 pF on node a, where the first cut had about 1.3 pF. The Miller resistor RA and that capacitance form a pole near 0.6 MHz, and with the weaker pole splitting the loop of CC4, whose X drives the vcm node, crossed with too little phase. A shorter RA (L 40 um) made it worse (43 degrees for CC4 in a copy of the stability bench at the same code), because the Miller zero then moved out of the crossover region.

Larger Miller capacitors restored the margin but raised the Y-to-X lag at 105 kHz to 7 degrees, and loop_excess_phase reached 8.5 degrees at ff_hot in the conveyor bench. At ff_hot the degenerated battery feed M18 was also in triode (0.13 V across it against 0.16 V of saturation voltage), which cut the loop gain at 10 kHz to an alpha of 0.973.

Fix
---

M18 and M19 are LVT devices sized for a low saturation voltage, with 0.1 to 0.12 V across their degeneration. The direct tail carries 1.25 uA, which raises the loop gain at 105 kHz. The core conveyor's Miller capacitors are 24 um by 24 um with RA at L 220 um, and the output conveyor keeps a 1 uA tail with 28 um by 28 um capacitors and RA at L 140 um, because its loop is outside the filter's excess-phase budget.
