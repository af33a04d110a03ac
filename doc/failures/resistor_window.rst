Resistor window and tuning range across the corners
===================================================

The resistor wells are forward-biased from vcm and the tuning strings are referred to replica diodes at vcm. Three versions of the string and the pair missed before the present one. Each figure below comes from `signoff sim signoff/leoc.toml cutoff` on the schematic at the corner named.

Four-copy diodes
----------------

With four copies of each resistor device as the replica diode and the pair at L = 6 um, the filter tuned to 100.5 kHz at code 9 at tt, but at ss_cold one code stepped fc by 6.9% (code 23), above the 6% row. A fit of fc against the tap share puts the diode's overdrive at -0.19 of the headroom at ss_cold and +0.05 at tt, so the same tap stepped G by a different share at each corner. Each diode is now two copies, with a smaller spread between the corners.

NMOS diode for the n-well
-------------------------

Setting the n-well from an NMOS diode, to hold its forward bias near 0.46 V at ss_cold, left the top code at ss_cold at 98.1 kHz (L = 8 um), under the 110 kHz that a 10% margin of G needs. The n-well is set from an LVT PMOS diode again, which gives it 0.59 V at ss_cold and 0.21 V at ff_hot. Its junction current at ss_cold stays under 1 nA.

One ratio for every tap
-----------------------

With every tap spaced for one ratio and the pair at L = 8 um, ss_cold tuned at code 30 with a 6.4% step and one spare code above it. The pair is now at L = 7 um, and the codes above 20, where ss_cold tunes, step 3.8% in (share + offset) against 5.3% below.

False operating point at ss_cold
--------------------------------

At ss_cold and at the crossing ss_cold_lowrc, Newton's operating point fails (gmin and source stepping both fail), and ngspice's transient fallback can settle on a state with no passband. The code search then leaves out every code below 21 at ss_cold, and at ss_cold_lowrc every code lacks a passband. There `signoff sim flow/crossings.toml cutoff --corner ss_cold_lowrc --samples 0` picks code 27 at 14.3 kHz and then fails on the spare codes' operating point. The fallback lands on the same state with both wells tied to vcm by 1 Ohm, so the well bias is not its cause.

A transient from the clamp state does not reach it. With the clamp released at 20 us, a deck outside the project (seven tones from 10 to 160 kHz, Fourier over 150 to 250 us) gave these cutoffs on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tones of 5 mV (kHz)
     - Tones of 1 mV (kHz)
     - Code search (kHz)
   * - tt
     - 11
     - 98.3
     - not run
     - 98.95
   * - ss_cold
     - 26
     - 92.6
     - 100.9
     - 101.5
   * - ss_cold_lowrc
     - 11, 13, 14, 15, 17
     - not run, not run, 97.5, 101.7, not run
     - 87.7, 94.8, 99.3, 103.2, 112.5
     - none

With 1 mV tones the transient agrees with the search's small-signal run at ss_cold to 0.5%, so the state that the fallback finds is the only fault there. With 5 mV tones (35 mV peak in all) the cutoff at ss_cold falls by 9%, so the filter is far from linear at that level when cold, which bears on the distortion row. The search should take its operating point from the clamp state.
