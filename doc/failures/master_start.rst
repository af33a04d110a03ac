Tuning master stuck at the rail when enabled late
=================================================

With the master enabled at edge 9, once the bias had settled, both ends of GM went to 1.78 V within 60 ns of the enable and stayed there, vcm fell to 8 mV and vref to 0.54 V over the next 2 us, and every trial decided on nonsense (a probe deck of the tuning bench at tt, blocks as schematics, en rising at 9 us).

Cause
-----

When its header opens, each master conveyor's X push device M14 sees node a still near vss, so it drives X to vdd faster than the follower loop closes. With X near vdd the input pair's tail sits above the reach of its cascodes, the pair carries no current and the loop stays open. GM's PMOS drains at 1.78 V then forward-bias its n-well, which the filter's resistors share, and the current into vnw dragged the well bias, vcm and vref down. Pulling node a up while disabled only moved the latch to the other rail (X at 0 V).

Fix
---

The master is enabled with pd's fall, so its conveyors start with the bias lines as the filter's own conveyors do, and they settle by 5 us. The tuning bench raises en with pd, and the loop's logic must do the same. A master that may be enabled late would need its X nodes held inside the input range until its loops close.
