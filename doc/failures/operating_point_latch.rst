Filter operating point latched at the slow, cold corner
=======================================================

After the conveyor's devices were enlarged and the resistor wells were forward-biased, every code search at ss_cold found no operating point. Newton's method failed at every code, with gmin and source stepping, and ngspice's transient fallback settled on a state with no passband. The fallback notes had also been credited to the wrong codes, because ngspice writes them on stderr while the deck's echo lines go to stdout, so the two streams reached the log out of order.

Cause
-----

Two states besides the working one have no DC objection. The beta multiplier could sit at zero current, since its start-up kick acts only on the rising edge of the inverted pd, and a DC solution never sees that edge. Printed node voltages of one fallback showed vbn at 25 mV. With the bias fixed, the filter itself latches: the transient fallback starts every node at 0 V, v1 rises above the conveyors' Y range (1.43 V at ss_cold against a top of 1.39 V) and v2 falls below it (0.36 V against a floor of 0.39 V), so CC2 and CC3 stop following and the loop stays open. A transient from power-down with the clamp, as the sequencer runs it, settles normally (v1 within 1 mV of vcm at ss_cold, code 26).

Fix
---

The bias has a static start-up path as well as its kick: MS5 and MS6, two long PMOS devices gated by vbn, pull the kick node up whenever vbn is low, and MS3 overrides them once the multiplier runs. Every filter deck starts Newton's method from the settled state of a wake-up transient (pd released at 2 us, the clamp at 10 us, state read at 60 us), written as .nodeset lines by `filter::settle_guess`, with the input held at that state's vcm. A code that still falls back is settled on its own and run again. ngspice runs under `stdbuf -oL -eL`, so its notes stay in order with the deck's own lines. The response and conveyor decks use KLU, with which their operating points converge at every corner.

The latched state was then taken to be real for the circuit, so that an overload taking v1 above or v2 below the Y range could hold the filter there until the next power-down, and it was listed as a known limit.

Overload
--------

The overload bench wakes the macro at its best code, drives in through the 1 kOhm source to vdd for 20 us and then to vss for 20 us with 100 ns edges, and returns it to the settled level with a 50 mV tone at 10 kHz. A second macro in the same deck gets the tone alone, and out must come back within 2 mV of that macro's out. The figures below come from `signoff sim signoff/leoc.toml overload --schematic` at each corner, on the circuit before the followers were made faster. On the present circuit, with the input conveyor extracted, the clean-clone sign-off run gives 10.2, 11.6 and 9.2 us at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Recovery (us)
     - v1 (V)
     - v2 (V)
     - fb (V)
   * - tt
     - 18
     - 12.0
     - 0.27 to 1.26
     - 0.01 to 1.72
     - 0.17 to 1.72
   * - ss_cold
     - 22
     - 14.9
     - 0.53 to 1.18
     - 0.01 to 1.17
     - 0.30 to 1.21
   * - ff_hot
     - 14
     - 10.9
     - 0.18 to 1.37
     - 0.01 to 1.94
     - 0.08 to 1.94

v2 reaches within 15 mV of vss at every corner and passes the top of the Y range at tt and ff_hot, so CC3 and CC5 leave their range, and fb stops at CC3's floor. v1 peaks a few us after in returns to the level and stays under the top of the Y range that the conveyor bench gives (1.60, 1.36 and 1.81 V). The filter recovers at every corner, so the known limit does not hold for the present circuit.

Other cases were run at ss_cold on the schematic. The overload deck with in at vss first and then at vdd recovered in 9.5 us, and with in at vss and then at 1.37 V, near the top of the Y range, in 11.3 us. In decks outside the project, the core alone, forced through 1 kOhm into the state above (v1 at 1.44 V with v2 at 0.30 V, and v1 at 1.57 V with v2 at 13 mV) or into its mirror image (v1 at 0.31 V, v2 at 1.49 V) and then released, settled at vcm within 20 us. Started from 0 V without the clamp, with pd low from the start or released at 2 us, it settled at vcm as well.

A Y sweep of one conveyor past its range explains this. It was run in a deck outside the project on the conveyor bench's block setup, schematic, with Gc on X at the best code and Z held at 0.1 V, at vcm or about 0.2 V under vdd. Below the floor X falls to the rail and X and Z both pull harder, so the sense holds. Above the top X stops rising, and the Z push falls as Y rises further, because zp, which the push cascode holds about 0.2 V above X, comes within 0.07 V of vdd and M21 leaves saturation. The Z current never changes sign, so CC2 still drives v2 toward v1 and the loop closes again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Z push at its peak
     - Z push and X push with Y at vdd
   * - tt
     - 7.8 to 9.7 uA at Y = 1.42 V
     - 4.4 to 5.2 uA against 21.5 uA
   * - ss_cold
     - 5.2 to 5.6 uA at Y = 1.18 V
     - 1.3 to 1.6 uA against 13.0 uA
   * - ff_hot
     - 9.1 to 13.3 uA at Y = 1.64 V
     - 8.1 to 10.7 uA against 26.0 uA
