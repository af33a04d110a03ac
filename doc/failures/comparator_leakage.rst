Comparator leakage at ff_hot
============================

Two leakage faults were met at ff_hot on the comparator bench. With the clock inverters, the latch and the register drawn at L 0.15, the comparator drew 123 nA with en low against 10 nA allowed. With the reset switches of x1, x2, y and z drawn as LVT devices, the decision threshold at ff_hot was 1.5 mV above vth - vtr (`signoff sim signoff/leoc.toml comparator --corner ff_hot`), while tt gave 0.34 mV.

Cause
-----

A PMOS of W 2 at L 0.15 leaks about 100 nA at ff_hot. The LVT reset switches leak a few nA while x1, x2, y and z float for the whole period, and their leakage depends on each switch's drain voltage, which differs between the ramping input and the stepped one.

Fix
---

Every logic and latch device is at L 0.5, which brings the off current at ff_hot under 1 nA. The reset switches of x1, x2, y and z are regular devices at L 0.5. Only the hold switches and the b switches stay LVT, because the hold switches see almost no voltage across them while they are open, and b is always driven.
