Filter out of tune and noisy at ss_cold
=======================================

At ss, 1.62 V and -40 C the first-cut filter does not reach its cutoff. The cutoff and response benches of `signoff run signoff/leoc.toml` on the schematic give 62.8 kHz at ss_cold at code 31, the top of the range, against 95 to 105 kHz. Codes 0 to 17 give a passband gain 3.6 to 57 dB below unity, and the operating point of several codes is found only by ngspice's transient fallback or lands in a state with no passband. THD at the top code is -33.7 dBc and the input-referred noise is 225 uVrms, of which 198 uVrms comes from the bias block.

Cause
-----

The string DAC spans a fixed share of vdd, so at 1.62 V its top tap gives each resistor device only about 0.1 V of overdrive above its cold, slow threshold. The MOS-C resistors then carry about two thirds of the conductance that 100 kHz needs, and at lower codes they are weaker than the conveyors' Z output conductance and the Z replica's offset current, which sets large DC offsets on v1 and v2. The weak pair is also less linear. The bias noise comes from the battery feed and tail mirrors, whose gate lines (vbp, vbn) carry the beta multiplier's own noise into every conveyor, and it grows as the bias current falls at ss_cold.

Fix
---

The resistor wells are forward-biased from diodes at the reference, and the tuning strings run from each rail to a replica diode of the resistor devices whose source sits at that reference, so the top code reaches the rail and the codes cover mainly the spread of K and C (see the note on the resistor window). The battery feed and return are degenerated rather than filtered. With the pair's PMOS at W = 9 um, its NMOS at 1.4 um and both at L = 14 um, the filter tunes at ss_cold with at least 3 spare codes on each side and a step under 6%, and the noise at ss_cold is under the budget of 84 uVrms. The design review table gives the figures of the last run.

The benches were changed so that they report this honestly. The small-signal decks now set the source's DC level from an operating point of vcm and then run without the 1 GOhm and 1 F network used before, which had held the input at the transient fallback's starting value. A deck whose operating point needs the transient fallback fails, and the code search leaves out a code that needs it or that shows no passband.
