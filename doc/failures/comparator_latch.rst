Comparator latch decided against its input
==========================================

The first tuning comparator fed its second gain stage into a StrongARM latch, and the latch into a NAND register. A probe deck outside the project (the comparator bench's trials at tt, nominal devices) gave decisions that followed the previous decision rather than the ramp: ramps 2 mV under vth - vtr read high and ramps 0.5 mV over read low, although the latch inputs z1 and z2 held 6 to 25 mV of the right sign when ck rose.

Cause
-----

Two faults were stacked. The register's NAND inputs loaded outa and outb unequally, because the gate whose lower NMOS was on (set by the last decision) showed its whole channel to the latch output, so the latch favoured its last state. With the register buffered by equal inverters, the kick from the StrongARM input pair still reversed the input: the side that discharged first entered triode and pulled its own gate down through the channel, and z swung from +25 mV to -7 mV before the outputs parted.

Fix
---

The latch is now a double-tail latch. Its first stage (ML0 to ML4) integrates onto fn and fp, and ML0 at L 2 slows that stage so that fn and fp part by tens of mV before the second stage (ML5 to ML11) regenerates, while ML1 and ML2 are still saturated. outa and outb drive equal inverters before the register. On the same probe deck every trial from -2 to +2 mV then decided with its sign.
