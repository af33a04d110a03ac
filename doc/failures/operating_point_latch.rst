Filter operating point latched at the slow, cold corner
=======================================================

After the conveyor's devices were enlarged and the resistor wells were forward-biased, every code search at ss_cold found no operating point. Newton's method failed at every code, with gmin and source stepping, and ngspice's transient fallback settled on a state with no passband. The fallback notes had also been credited to the wrong codes, because ngspice writes them on stderr while the deck's echo lines go to stdout, so the two streams reached the log out of order.

Cause
-----

Two states besides the working one have no DC objection. The beta multiplier could sit at zero current, since its start-up kick acts only on the rising edge of the inverted pd, and a DC solution never sees that edge. Printed node voltages of one fallback showed vbn at 25 mV. With the bias fixed, the filter itself latches: the transient fallback starts every node at 0 V, v1 rises above the conveyors' Y range (1.43 V at ss_cold against a top of 1.39 V) and v2 falls below it (0.36 V against a floor of 0.39 V), so CC2 and CC3 stop following and the loop stays open. A transient from power-down with the clamp, as the sequencer runs it, settles normally (v1 within 1 mV of vcm at ss_cold, code 26).

Fix
---

The bias has a static start-up path as well as its kick: MS5 and MS6, two long PMOS devices gated by vbn, pull the kick node up whenever vbn is low, and MS3 overrides them once the multiplier runs. Every filter deck starts Newton's method from the settled state of a wake-up transient (pd released at 2 us, the clamp at 10 us, state read at 60 us), written as .nodeset lines by `filter::settle_guess`, with the input held at that state's vcm. A code that still falls back is settled on its own and run again. ngspice runs under `stdbuf -oL -eL`, so its notes stay in order with the deck's own lines. The response and conveyor decks use KLU, with which their operating points converge at every corner.

The latched state is real for the circuit: an overload that takes v1 above or v2 below the Y range could hold the filter there until the next power-down. This is listed as a known limit.
