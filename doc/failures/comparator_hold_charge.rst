Comparator threshold high at ff_hot
===================================

With the reset switches made of regular devices, `signoff sim signoff/leoc.toml comparator --corner ff_hot` still put the decision threshold 0.89 mV above vth - vtr, against 0.26 mV at tt and 0.03 mV at ss_cold. A probe deck outside the project split the error at ff_hot into about 0.2 mV already on x1 - x2 before the strobe, 0.2 mV from the hold, and the rest after it.

Cause
-----

The hold switches SH1 and SH2 are minimum LVT devices whose NMOS and PMOS channels do not cancel, so each left about 2.4 mV on its 0.1 pF hold node when it opened. The two sides differed by 0.1 mV of that, because x1 was still ramping while x2 stood still.

Fix
---

Switches of W 0.84 with half-size dummies on g1 and g2, clocked the other way, made it worse (0.61 mV at tt, 1.54 mV at ff_hot), because the dummies turned on before the switches turned off. The dummies were removed, and the hold capacitors CH1 and CH2 grew from 7 x 7 um to 14 x 14 um (0.4 pF), which divides the charge that the switches leave. The bench then gives 0.25 mV at tt, 0.03 mV at ss_cold and 0.47 mV at ff_hot.
