False failures in the first sequencer testbench
===============================================

The first run of `sequencer_tb` in Icarus 13 reported an unknown output at every clock edge after the first pd, 21014 failures in all, while each message printed clamp and ready as plain 0 or 1. Under Debian's Icarus 12 the corrected bench then reported "count moved after ready" at every clock edge after ready, 2700 failures, where Icarus 13 reported none.

Cause
-----

Both were faults of the testbench, not of the RTL. In Icarus 12 and 13, `$isunknown` of a concatenation such as `{clamp, ready}` returns 1 whatever its bits are. In Icarus 12, `$bits` of a hierarchical reference (`$bits(dut.count)`) in a declaration gives 0, so the register that held the count after ready was too narrow to hold it, and every comparison failed.

Fix
---

The testbench tests for an unknown output with the reduction XOR (`^{clamp, ready} === 1'bx`), which is x when any bit is x or z, and holds the count in a 32-bit register. Both versions of Icarus then report 0 failures on the RTL, and the same counts on each deliberately broken copy that was tried (388 with ready compared one edge early).
