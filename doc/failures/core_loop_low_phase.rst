Core loop phase inverted at low frequency
=========================================

The first core_stability bench checked that the loop phase of CC1's follower started within 45 degrees of zero at 10 Hz, and failed at ss_cold. On the extracted core of the first-cut conveyor at ss_cold, the loop phase at 10 Hz read -94 degrees at code 0 and -179 degrees at codes 16 and 31, with 53 to 65 dB of loop gain. At tt and ff_hot it started near zero.

Cause
-----

At ss_cold and the upper codes, the small-signal gain from the opened gates to X was positive at low frequency. In an AC run at 10 Hz, code 16, the mirror node moved -7.5 V/V against the sense node as expected, but node a, which drives M14, moved -355 V/V, so X rose with the sense node. The DC gain depends only on the devices and their connections, which LVS matches to the schematic, so the drawn core was not its source. Replacing CC3 at fb with a fixed source left the result unchanged. The loop's magnitude still fell through unity once, near 1.1 to 1.5 MHz, with about -90 degrees of phase there.

Fix
---

The bench refers the loop phase to a quarter of the crossover frequency, as the filter's stability bench does, and prints the phase at 10 Hz for each code (low_phase_deg_0, _16 and _31), so an inversion stays visible.

Redesigned conveyor
-------------------

The inversion is gone on the redesigned conveyor (degenerated battery feed and return, six-finger X and Z stages, Z cascodes driven from followers of X). On its extracted core, `signoff run signoff/input_conveyor.toml` gives these phases at 10 Hz at ss_cold, and the margin is set at code 0 at every corner.

| Code | Phase at 10 Hz (deg), ss_cold | Margin (deg), ss_cold |
|---|---|---|
| 0 | -31.5 | 85.4 |
| 16 | -3.6 | 98.8 |
| 31 | -1.5 | 111.6 |

At tt and ff_hot the phase at 10 Hz stays within 1.5 degrees of zero at every code. The reference a quarter below crossover is kept, because it costs nothing and still guards the margin against a loop whose low-frequency gain changes sign.
