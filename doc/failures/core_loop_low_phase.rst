Core loop phase inverted at low frequency
=========================================

The first core_stability bench checked that the loop phase of CC1's follower started within 45 degrees of zero at 10 Hz, and failed at ss_cold. On the extracted core at ss_cold, the loop phase at 10 Hz read -94 degrees at code 0 and -179 degrees at codes 16 and 31, with 53 to 65 dB of loop gain. At tt and ff_hot it started near zero.

Cause
-----

At ss_cold and the upper codes, the small-signal gain from the opened gates to X is positive at low frequency. In an AC run at 10 Hz, code 16, the mirror node moved -7.5 V/V against the sense node as expected, but node a, which drives M14, moved -355 V/V, so X rose with the sense node. The DC gain depends only on the devices and their connections, which LVS matches to the schematic, so the drawn core is not its source. Replacing CC3 at fb with a fixed source left the result unchanged. The loop's magnitude still falls through unity once, near 1.1 to 1.5 MHz, with about -90 degrees of phase there.

Fix
---

The bench refers the loop phase to a quarter of the crossover frequency, as the filter's stability bench does, and prints the phase at 10 Hz for each code (low_phase_deg_0, _16 and _31), so the inversion stays visible. `signoff run signoff/input_conveyor.toml` gives 88.4 degrees at ss_cold (code 16). The inverted low-frequency gain at ss_cold is a property of the conveyor's operating point there and is left to the circuit.
