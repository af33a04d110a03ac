Filter out of tune and noisy at ss_cold
=======================================

At ss, 1.62 V and -40 C the first-cut filter does not reach its cutoff. The cutoff and response benches of `signoff run signoff/leoc.toml` on the schematic give 62.8 kHz at ss_cold at code 31, the top of the range, against 95 to 105 kHz. Codes 0 to 17 give a passband gain 3.6 to 57 dB below unity, and the operating point of several codes is found only by ngspice's transient fallback or lands in a state with no passband. THD at the top code is -33.7 dBc and the input-referred noise is 225 uVrms, of which 198 uVrms comes from the bias block.

Cause
-----

The string DAC spans a fixed share of vdd, so at 1.62 V its top tap gives each resistor device only about 0.1 V of overdrive above its cold, slow threshold. The MOS-C resistors then carry about two thirds of the conductance that 100 kHz needs, and at lower codes they are weaker than the conveyors' Z output conductance and the Z replica's offset current, which sets large DC offsets on v1 and v2. The weak pair is also less linear. The bias noise comes from the battery feed and tail mirrors, whose gate lines (vbp, vbn) carry the beta multiplier's own noise into every conveyor, and it grows as the bias current falls at ss_cold.

Fix
---

Not fixed in the first cut. The rows that miss at ss_cold (cutoff, noise, distortion, stability, the function row and wake-up settling) stay on the pending list with their figures. The fix planned is a wider resistor pair whose gate drive is referred to a threshold replica at vcm instead of to vdd, with the string carrying a current from the beta multiplier. The overdrive then follows the bias resistor, so G follows 1/R of the poly rather than the thresholds and the supply, and a narrow code range with steps well under 6% covers every corner. The noise needs filtered, lower-gm bias lines.

The benches were changed so that they report this honestly. The small-signal decks now set the source's DC level from an operating point of vcm and then run without the 1 GOhm and 1 F network used before, which had held the input at the transient fallback's starting value. A deck whose operating point needs the transient fallback fails, and the code search leaves out a code that needs it or that shows no passband.
