Resistor window and tuning range across the corners
===================================================

The resistor wells are forward-biased from vcm and the tuning strings are referred to replica diodes at vcm. Three versions of the string and the pair missed before the present one. Each figure below comes from `signoff sim signoff/leoc.toml cutoff` on the schematic at the corner named.

Four-copy diodes
----------------

With four copies of each resistor device as the replica diode and the pair at L = 6 um, the filter tuned to 100.5 kHz at code 9 at tt, but at ss_cold one code stepped fc by 6.9% (code 23), above the 6% row. The diodes ran below threshold at ss_cold and above it at tt, so the same tap stepped G by a different share at each corner. The diode is now two copies, which keeps it about 0.1 V above threshold at every corner.

NMOS diode for the n-well
-------------------------

Setting the n-well from an NMOS diode, to hold its forward bias near 0.46 V at ss_cold, left the top code at ss_cold at 98.1 kHz (L = 8 um), under the 110 kHz that a 10% margin of G needs. The n-well is set from an LVT PMOS diode again, which gives it 0.59 V at ss_cold and 0.21 V at ff_hot. Its junction current at ss_cold stays under 1 nA.

One ratio for every tap
-----------------------

With every tap spaced for one ratio and the pair at L = 8 um, ss_cold tuned at code 30 with a 6.4% step and one spare code above it. The pair is now at L = 7 um, and the codes above 20, where ss_cold tunes, step 3.8% in (share + offset) against 5.3% below.

False operating point at ss_cold
--------------------------------

At ss_cold the code search's operating point lands, below about code 22, in a state where v2 sits near 0.3 V and the filter has no passband. A transient from the clamp state at code 18 (clamp released at 20 us) settles instead with v1 9 mV and v2 -26 mV from vcm after 100 us, so the state is an artefact of the DC solution and not of the circuit. The spare codes that the cutoff bench runs at ss_cold (code 23) lie above it. The search should start its operating point from the clamp state.
