Top of the Y range short at sf
==============================

With M14 and M21 at W 65 um, L 2.5 um, `make crossings` met every row except y_range_top at sf (slow NMOS, fast PMOS, 1.8 V, 27 C), where X followed Y within 10 mV only up to 1.54 V, 0.26 V below vdd against 0.25 V. ss_cold gave 0.21 V and tt 0.14 V.

Cause
-----

Near the top of the range X must push Gc's current into vcm, 16 uA at sf and code 16, with little source-drain voltage left on M14. A copy of the conveyor deck's Y sweep at sf gained 20 mV of range for M14 at W 75 um, 10 mV for a 50% larger shifted tail and 10 mV for a larger direct tail, so the loop gain at the top was short in the X stage first.

Fix
---

M14 and M21 are W 75 um, L 2.5 um, and M15 and M22 are W 16 um, L 5.1 um, so the product of the two W/L ratios and with it the standby stay as before. The conveyor bench at sf gives 0.24 V, and the Z tracking error moved from 3.9% to 4.1% at ss_cold.
