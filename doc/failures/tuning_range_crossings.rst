Cutoff out of reach at two crossings of supply and temperature
===============================================================

The cutoff bench at the crossings of the supply and temperature ends (`signoff sim flow/crossings.toml cutoff --samples 0`, input conveyor extracted) found no code within 95 to 105 kHz at two of them. At ss, 1.62 V, 85 C with high R and C the top code gave 93.4 kHz. At ff, 1.98 V, -40 C with low R and C the bottom code gave 111.2 kHz. The other sixteen corners tuned, tt_cold_highvdd at code 3 and tt_hot_lowvdd at code 26.

Cause
-----

The strings run from the threshold replicas at vcm to the rails, so a tap's overdrive is a share of the headroom above a threshold and the resistors' conductance follows the supply. Low supply and falling mobility add up at slow, hot and low supply, and high supply with rising mobility at fast, cold and high supply. At ff, 1.98 V, -40 C the top code gave 3.26 times the bottom one, at 3.5% a code, less than the spread between the two corners. The top code already switches the gates to the rails, so only the devices' size could raise it.

Fix
---

The G pairs are 7% wider (Gb, Gc and the master's GM at NMOS 1.5 um and PMOS 9.63 um, the DAC's threshold replicas with them), which lifts the top code. The taps keep their equal ratio of (share + 0.2) at 1.044 a code instead of 1.035, which lowers code 0 to a share of 0.116. The range is now about 3.8 times, and the step beside the best code is 4.8% or less at every corner.

The wider step lets the best code land up to 2.4% from 100 kHz, and the function row reads the gain at 400 kHz, which moves by 0.17 dB for each percent of cutoff. At a cutoff of exactly 100 kHz that gain lies about 1.2 dB under the ideal at ss_cold and over it at ff_hot, so Ga is now 1.13 times sqrt(2) the G pair (2.33 and 15.39 um) instead of 1.15 times, which splits the error between the two corners.

Attempts
--------

1. Devices 10% wider with a ratio of 1.042. Every one of the eighteen corners tuned, but ff_cold_highvdd tuned at code 0 itself (100.8 kHz).
2. The same devices with a ratio of 1.044. Every corner tuned with its best code between 1 and 30, 101.9 kHz at code 30 at ss_hot_lowvdd and 99.5 kHz at code 1 at ff_cold_highvdd. The function bench then gave 1.50 dB at tt and 2.77 dB at ff_hot, with the Miller capacitors of a first attempt on the follower margin in place.
3. A smaller Ga for Q raised fc at every code, and code 0 at ff_cold_highvdd gave 105.0 kHz with 10% wider devices, so they are now 7% wider. Every corner tunes: 100.4 kHz at code 30 at ss_hot_lowvdd, whose top code gives 104.5 kHz, and 99.5 kHz at code 1 at ff_cold_highvdd. The function bench gives 0.29, 0.97 and 1.35 dB at tt, ss_cold and ff_hot.

In the second run the code search lost code 16 at tt_cold_lowvdd, whose operating point failed from the shared starting guess and again from its own. The shared guess leaves the DAC's tree nodes to the solver because they follow the code. A guess settled for one code now keeps them, and with it code 16 has its operating point (96.6 kHz). The window deck at the best code starts from that code's own guess as well, after it found no operating point at tt_cold_lowvdd from the shared one. Keeping the DAC's nodes in the shared guess instead cost the stability bench its operating points at codes 0 and 31 at ss_cold, so every settled state now writes both guesses.

The lower code 0 lightens the load on each conveyor's X, so CC1's follower margin at code 0 at ff_hot fell from 57.0 to 53.8 degrees (core_stability bench, extracted core, by the voltage injection that it then used). The note on the follower margin read high by voltage injection gives the true figures and their fix.
