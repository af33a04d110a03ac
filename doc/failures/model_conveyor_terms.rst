Model fitted to conveyor gains alone
====================================

The first cut of the Verilog-A model took each conveyor's X/Y and Z/X gain and X output impedance from the blocks in place, and put vcm behind the impedance that the run driving v1 showed. Its cutoff fell 6.5% under the transistors' at tt, 94.6 against 101.1 kHz, with Q at 0.60 against 0.68 (the model bench at tt, extracted core). The same terms in the second-order formula of the response bench gave 95.0 kHz (a script outside the project, tt), so the model's equations were not at fault.

Cause
-----

Two currents were missing. The runs that drive in and v2 move vcm by 3 to 4% with v1 and x2 held, so vcm is not only the drop of Ga's and Gc's currents across CC4. The signal on the resistors' channels couples into their gate and well lines, which the vcm_ref replica shares (as the note on the signal on vcm found), and CC4 follows vcm_ref. A current pushed into vcm shows 0.45 kOhm, where the run that drives v1 had suggested 2.1 kOhm. CC1's Z current also differed by 5% from its Z/X gain times Gb's current, because the Z replica copies the whole X stage current, and part of it charges X's own node capacitance (about 2.7 pF at tt), which follows x1 and not x1 - fb.

Taking each section's gain at 100 kHz rather than at 1 kHz put the model's DC gain at 0.091 dB against the transistors' 0.038 dB, and taking the X node's conductance at 1 kHz alone cost 0.7% of cutoff, because its real part doubles by 100 kHz.

Fix
---

A seventh block run pushes a current into vcm for CC4's impedance, and what is left of vcm in the runs that drive in, v1 and v2 is each input's coupling to vcm_ref, fitted as a first-order high pass. Each Z current is split into the pair's share and the X node's, whose admittance is a conductance taken at 1 kHz beside a series RC fitted at 100 kHz. Every section takes its gain at 1 kHz and its phase at 100 kHz. The cutoff error is now -0.27% at tt, -0.42% at ss_cold and +0.31% at ff_hot, and the DC gain agrees within 0.001 dB.
