Unnamed nets in the redrawn schematics
======================================

After the leaf schematics were redrawn with wires, `signoff run signoff/input_conveyor.toml` failed its core_stability row at every corner with "no MOSFET gate on x1 in input_conveyor". The netgen comparison with the old netlists had passed.

Cause
-----

xschem names a net from its labels and pins only. CC1's X node in the input conveyor, and 85 internal nets of the bias, clamp and tuning DAC (the keeper chain, the bias branch nodes and the DAC's tree nodes), had become wires without a label, so the netlister called them netN. netgen compares topology and so matched them, but the stability benches open the loop at x1 by name and the response deck probes xdut.xcc1.x1.

Fix
---

Every such net carries a wire label with its old name again, and the tuning DAC's schematic script labels each tree node. `flow/compare_netlists.tcl` (`make compare`) now also fails when a named net of the earlier netlist comes out as netN, so a lost name is found before a bench runs.
