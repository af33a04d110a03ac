Design review
=============

The plan for Leoc was reviewed before design work by reading and hand calculation against the specification and the kit's model cards. The findings R1 to R8 below are the faults it showed, each with the fix now in the circuit and the run that covers it. A second reading of the plan added cases S1 and S2, and the first whole-circuit runs added case S3. The figures in this first table are those of the first cut, from the schematic in `signoff run signoff/leoc.toml`, or from `make crossings` where a crossing is named. The second round, further down, gives the present figures.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 16 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test
     - What the test shows now
   * - R1
     - Regular-VT class AB stages do not fit at ss, 1.62 V, -40 C, so the standby current collapses.
     - Blocks stability and distortion
     - Mirror, X stage, Z replica and level shift are LVT, with regular-VT headers opened by pd.
     - Conveyor bench at every corner (rows x_standby and z_standby, 0.5 to 2 times tt), stability at ss_cold, powerdown_current at ff_hot.
     - X push standby 1.76 uA at tt, 1.40 at ss_cold and 2.23 at ff_hot, Z push 1.53, 1.11 and 2.02 uA. Power-down current 0.20 uA at ff_hot. Stability at ss_cold is not shown: the opened CC3 loop has no operating point there (see S3).
   * - R2
     - The noise budget left out the Z-path current noise of the conveyors.
     - Blocks noise
     - C1 = C2 = 30 pF and G = 18.8 uS. The X and Z PMOS devices have W·L of 80 um2 and the NMOS devices 20 um2, below the plan's 100 um2.
     - Noise bench at every corner, printing each block's share.
     - 111.0 uVrms at tt and 112.6 at ff_hot, where CC2 gives 64.5 and 73.3 uVrms. The bias lines were not in the budget and now give 67.2 uVrms at tt and 198 at ss_cold, where the row misses with 224.6 uVrms. Not fixed at ss_cold.
   * - R3
     - The resistor pair's PMOS half is nearly off at ss_cold, so Gb is NMOS-dominated and HD2 rises.
     - Blocks distortion
     - vcm_ref from a threshold replica at the pair's balance point, PMOS sized for Kp/Kn of about 1.2.
     - Response bench prints the PMOS share of G; distortion at ss_cold and at the crossing ss_cold_lowrc.
     - PMOS share 46.3% at tt, 46.5% at ss_cold and 46.0% at ff_hot. THD -42.5 dBc at tt and -41.3 at ff_hot, but -33.7 dBc at ss_cold, where the pair is weak at the top code rather than unbalanced. Not fixed at ss_cold.
   * - R4
     - Evenly spaced string taps step fc by 10 to 14% and leave codes unused.
     - Blocks cutoff
     - Taps only over the span in use, spaced for an equal relative step in G.
     - Cutoff bench prints the neighbours of the best code at every corner (row tuning_step, 6% or less).
     - Step 6.9% at tt and 7.4% at ff_hot. At ss_cold the top code gives only 62.8 kHz and its neighbour has no passband. The fix does not hold (see S3).
   * - R5
     - A two-device Z replica gives 2 to 5 MOhm, which costs 0.57 dB of DC gain at ff_hot.
     - Blocks dc_gain
     - Cascoded Z replica and G raised to 18.8 uS.
     - Conveyor bench rZ at every corner (row z_resistance); dc_gain at ff_hot.
     - rZ 87 MOhm at tt, 41 at ss_cold and 142 at ff_hot. DC gain +0.11 dB at tt, -0.06 at ss_cold and +0.19 at ff_hot.
   * - R6
     - Four conveyor transfers inside the filter loop add 11.5 degrees of lag at 100 kHz and raise Q.
     - Eats the peaking margin
     - Summed excess phase of 6 degrees or less at 105 kHz.
     - Conveyor bench prints the Y-to-X and X-to-Z lags at 105 kHz (row loop_excess_phase); peaking at ss_cold and ff_hot.
     - Y to X lags 3.3 degrees at tt and X to Z leads by 2.0, so the loop sums to 2.6 degrees (-1.1 at ss_cold, 3.2 at ff_hot). The X-to-Z lead is the Miller capacitors' current, which the Z replica does not copy. Peaking 0 dB at every corner.
   * - R7
     - The down-shifted second pair is off at the operating point, so the Y/X range is not rail to rail.
     - Range and current
     - LVT followers at 0.25 uA with VC set for the smallest shift, second tail 0.5 uA, vcm raised.
     - Conveyor bench sweeps Y from 0 to vdd in follower connection, printing both tails and the range where X follows within 10 mV.
     - Range 0.34 to 1.62 V at tt, 0.39 to 1.39 V at ss_cold and 0.23 to 1.78 V at ff_hot. At vdd the direct tail carries 1.27 uA and the shifted tail 0.55 uA at tt. Both tails are off at vss, so the range is not rail to rail at the bottom. At the top the X stage's push current into Gc limits the range, 10.9 uA at ss_cold and 23.4 uA at tt at the last point that follows (row y_range_top, 0.25 V or less below vdd).
   * - R8
     - The sequencer's counter clock runs in power-down and doubles its current at ff_hot.
     - Eats the powerdown margin
     - Counter clock gated while the synchronised pd is high and once ready is high, own supply pin vdd_logic.
     - Supply bench at every corner with clk running, printing the sequencer's share.
     - Power-down current 0.20 uA at ff_hot, of which the sequencer draws 0.097 uA.
   * - S1
     - The input reaches the out pin through Gb, so the stopband collapses above 1 MHz.
     - Blocks the function row
     - A separate output follower CC5 drives the pin, and CC3 drives only Gb. CC5 has its own compensation for the 2 pF load.
     - Response bench at every corner (rows stopband_4mhz and stopband_10mhz, -40 dB or less).
     - -51.1 dB at 4 MHz and -61.5 dB at 10 MHz at tt, -56.8 and -64.2 dB at ss_cold, -59.6 and -77.4 dB at ff_hot.
   * - S2
     - With Y and X near vdd the direct pair goes into triode and joins the mirror nodes through its common source, so the shifted pair's current circulates and X stops following.
     - Range
     - NMOS cascodes M23 and M24, gates on the fixed bias vcn, sit between the direct pair's drains and the mirror nodes, as in the first conveyor that worked.
     - Conveyor bench Y sweep from 0 to vdd at every corner (row y_range_top).
     - With Y at vdd the shifted tail still carries 0.43 uA at ss_cold and 0.55 uA at tt, so the shifted pair is not shorted out. X follows within 10 mV up to 1.39 V at ss_cold, where it sources 10.9 uA into Gc, and the top of the range is 0.18 V below vdd at tt, 0.23 V at ss_cold and 0.20 V at ff_hot. The case does not hold for this circuit.
   * - S3
     - At ss, 1.62 V and -40 C the string cannot give the resistors enough gate drive, and several codes have no operating point or no passband.
     - Blocks cutoff, noise, distortion, stability and the function row at ss_cold
     - None yet. A wider resistor pair with taps referred to a threshold replica is planned.
     - Cutoff, response, noise, distortion, stability and function benches at ss_cold.
     - fc 62.8 kHz at code 31, function error 5.56 dB, THD -33.7 dBc, noise 224.6 uVrms; stability not measured. Listed as pending.

The vcm pin is a DC reference for the driving stage. Its ripple at 400 kHz was -22.8 dB at tt in the first cut and is -23.7 dB now (response bench, extracted core), so a driver that follows vcm at signal frequencies would add that ripple to the input. The benches drive the input from a ground-referred source whose DC level is taken from vcm.

Second round
------------

The plan revised after the first cut was reviewed again, by hand calculation and single-device runs, and gave findings T1 to T5. The work on them added cases S4 to S8. Unless a row says otherwise, each figure below comes from one `signoff run signoff/leoc.toml` of the circuit as it stood when the row was closed, with the input conveyor drawn and extracted (capacitance only) and every other block as schematic, at tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 16 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test
     - What the test shows now
   * - T1
     - At ss, 1.62 V and -40 C the resistor window is empty at the top tap, and one supply-referred string cannot span the corners.
     - Blocks cutoff
     - The wells are forward-biased from LVT diodes at the reference node vref, and each tuning string runs from a rail to a replica diode of the resistor device whose source sits at vref, so the top code reaches the rail. The vcm_ref replica takes the same well bias. The pair is a 1.4/14 um NMOS beside a 9/14 um PMOS.
     - Cutoff bench at every corner (rows cutoff and tuning_step), printing the spare codes, each device's overdrive, the top code's margin and the wells' junction current.
     - Best codes 16, 23 and 9 at 101.1, 99.2 and 99.5 kHz, with at least 8 spare codes on each side. Steps 3.4%, 3.8% and 2.9% after the taps were respaced for one ratio (the note on the tuning step). Lowest overdrive 0.38, 0.31 and 0.43 V. The top code gives 134 kHz at ss_cold, 34% over 100 kHz. Well bias 0.46 V (p-well) and 0.59 V (n-well) at ss_cold, 0.32 and 0.21 V at ff_hot, where the p-well draws 21.0 nA. At the five crossings (`make crossings`) every code search lands within 1.6% of 100 kHz with a step of 3.8% or less.
   * - T2
     - Holding the Z replica's drains at the X voltage leaves its cascodes no headroom, and fixed cascode gates leave a standby error that offsets v1.
     - Blocks cutoff and THD at ss_cold
     - Followers of X drive the Z cascode gates. M14 and M21 are W 75 um, L 2.5 um, M15 and M22 W 16 um, L 5.1 um, and the wide cascodes M25 (160/2) and M26 (80/2) keep the replica's drains about 0.25 V from X at ss_cold.
     - Conveyor bench (rows z_tracking, 5% or less, and z_resistance); response bench (row integrator_offset, 10 mV or less).
     - Z tracks X within 1.9%, 4.1% and 1.0%. rZ 58.8, 226.7 and 11.0 MOhm. The DC offsets of v1 and v2 from vcm are 0.70, 1.49 and 2.09 mV at most. The conveyor bench starts from the filter's settled state (the note on the standby operating point).
   * - T3
     - A bypassed RC filter on the bias lines slews too slowly for the start-up row.
     - Blocks startup and wake-up settling
     - No filter. M18 and M19 are LVT devices over res_high_po degeneration (gm18/gm_pair 0.17), and the pairs, mirrors, X and Z devices have W·L of 80 um2 or more.
     - Noise bench with each block's share; startup and wakeup benches print vbp, vbn and the degenerated lines' settling.
     - Input noise 72.6, 55.5 and 91.2 uVrms against 120 (the 84 uVrms target is missed at ff_hot, where CC2 gives 64.6 uVrms and CC1 39.7). Bias start-up within 2.5, 6.9 and 1.8 us, the slowest line at ss_cold being vbnd. In the wake-up bench every bias line settles within 2.6 us of pd falling at ss_cold.
   * - T4
     - Without the conveyors' phase, the model misses the cutoff by 3 to 4%.
     - Blocks model_agreement
     - A first-order section for each X/Y and Z/X transfer, with its gain at 1 kHz and its phase at 100 kHz, from block runs of the core with its loop cut at both Z outputs. The model also needed each X output impedance, the X node current that each Z output copies, CC4's output impedance and the coupling of in, v1 and v2 into vcm_ref (the note on the model fitted to conveyor gains alone).
     - Model bench at every corner (row model_agreement, within 3%), printing the error with the lags, the leads and both turned off.
     - Cutoff error -0.27%, -0.42% and +0.31% (model bench of the clean-clone run given in the README, extracted core). Without the X/Y lags the model misses by -5.7%, -7.6% and -4.0%, without the Z/X leads by +5.7%, +6.1% and +6.0%, and without both by +0.4%, -0.9% and +1.8%. The lags and leads cancel, so the model must hold each of them, not only their sum. At tt, `make model-codes` gives -0.25% to -0.85% at every code.
   * - T5
     - The whole-circuit transients take most of sign-off, and nine benches search all 32 codes.
     - CI time
     - The code search runs three codes, predicts the crossing and steps outward until fc is bracketed (7 or 8 codes). The clock's edges are finely stepped only while a flop can change state and in the supply bench's averaging windows. The tones start after ready.
     - Timed sign-off and CI runs.
     - At tt, run alone, the function bench took 3.8 min (about 16 before), wake-up 5.5 min (14) and supply 3.6 min (8). Two clean-clone runs of `.ci/run` of the circuits of that time took 1395 s and 1413 s on 8 cores, the overload bench (about 11 minutes a corner, two whole macros) setting the total. The README gives each bench's time.
   * - S4
     - The filter's operating point at ss_cold: Newton's method fails, and the transient fallback starts from 0 V, where v1 and v2 leave the Y range and the filter latches.
     - Blocks every small-signal bench at ss_cold
     - The bias gets a static start-up path, every filter deck starts from the settled state of a wake-up transient, and the response and conveyor decks use KLU.
     - Every small-signal bench at ss_cold, and the overload bench at every corner (row overload_recovery, 50 us or less).
     - Every bench solves at every corner, and wake-up settles within 0.11%, 0.05% and 0.12%. With in driven to vdd and then to vss for 20 us each, out returns within 2 mV of an undisturbed macro in 10.2, 11.6 and 9.2 us (extracted core), and the core forced into the latched state at ss_cold returns to vcm, so the filter does not latch. The note on the latched operating point gives the runs.
   * - S5
     - The DAC and well-bias diodes on vcm nearly double CC4's load, so vcm carries the signal and the response falls off above the passband.
     - Blocks function, peaking and CC4's stability
     - A reference follower CC6 drives the diodes from vref, CC4 is a vcm buffer cell with a threefold X stage and 16 um Miller capacitors, and 2 pF holds vcm_ref.
     - Function, response and stability benches.
     - CC4 has 64.8 degrees of margin or more. Peaking 0 dB at every corner, and the function row 0.37, 0.91 and 0.94 dB after the followers were made faster (S7). vcm carries -23.0, -22.0 and -23.1 dB of the input at 400 kHz.
   * - S6
     - An NMOS-heavy resistor pair leaves its square-law term, so THD is -37.7 dBc at ss_cold.
     - Blocks distortion
     - The PMOS is widened to W = 9 um, which cancels the term best in a sweep of 4.8 to 12.5 um.
     - Distortion bench, with 5 mismatch samples at tt.
     - THD -48.7, -48.1 and -45.4 dBc, and -48.7 to -47.7 dBc over the 5 mismatch samples. The stretch row of -46 dBc at tt is met.
   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Best code, measured fc (fc_khz)
     - 16, 101.15 kHz
     - 23, 99.19 kHz
     - 9, 99.48 kHz
   * - Model fc (formula_fc_khz)
     - 101.11 kHz
     - 99.14 kHz
     - 99.46 kHz
   * - Model error (formula_fc_error_pct)
     - -0.04%
     - -0.05%
     - -0.02%
   * - Model f0 and Q (formula_f0_khz, formula_q)
     - 108.5 kHz, 0.746
     - 108.3 kHz, 0.736
     - 107.1 kHz, 0.734
   * - Real-gain formula error (real_formula_fc_error_pct)
     - -4.37%
     - -8.58%
     - -0.04%
   * - X/Y lag of CC1, CC2, CC3 at the model's fc
     - 2.0, 1.9, 1.9 degrees
     - 2.7, 2.5, 2.5 degrees
     - 1.6, 1.5, 1.5 degrees
   * - Z/X lag of CC1, CC2 (a lead is negative)
     - -3.0, -5.2 degrees
     - -3.3, -4.9 degrees
     - -2.9, -5.6 degrees
   * - X output impedance of CC1, CC2, CC3
     - 1.08, 1.12, 0.85 kOhm
     - 1.56, 1.68, 1.30 kOhm
     - 0.80, 0.81, 0.61 kOhm
   * - vcm over v1 (formula_vcm_share_db)
     - -16.7 dB
     - -18.8 dB
     - -16.2 dB
   * - S7
     - The followers are slow when cold: at ss_cold the gain at 400 kHz is 5.2 dB under the ideal response with fc at 98.5 kHz, because node a carries 4 pF of X and Z gates, the shifted pair is off at vcm, and CC5 and CC4 lag.
     - Blocks function at ss_cold
     - Lighter X stage, 20 um Miller capacitors with RA at L 140 um, a 1.75 uA direct tail, a faster CC5 behind a 20 kOhm pin resistor, faster CC4, and CC3 as a cell without the Z branch (the note on the slow response when cold).
     - Function, response and stability benches at every corner; `make crossings`.
     - Function row 0.37, 0.91 and 0.94 dB. Gain at 4 MHz -48.1, -56.4 and -45.6 dB. Worst follower margin 72.4, 80.3 and 64.6 degrees, and 64.6 degrees or more at the five crossings. Active current 41.6 uA at tt.
   * - S8
     - From scratch, Newton's method finds the conveyor's standby and the drawn core's operating point only through the transient fallback at some codes at ss_cold.
     - Blocks the conveyor and core_stability benches
     - The conveyor bench starts from CC2 and the bias as they settled in the filter. core_stability accepts the fallback and checks that X follows in and v1 sits at vcm.
     - Conveyor bench at every corner and crossing; `signoff run signoff/input_conveyor.toml`.
     - Both benches give a value at every corner and crossing. core_stability 71.6, 85.8 and 57.0 degrees on the extracted core, by voltage injection before the wider tuning range (W3 gives the present figures).

The bench also leaves each effect out in turn, sets it to its ideal value, and prints how far the model's cutoff moves because of it (formula_shift_EFFECT_pct, positive where the effect raises fc).

.. list-table::
   :header-rows: 1

   * - Effect
     - tt
     - ss_cold
     - ff_hot
   * - X/Y lags of CC1 to CC3 (x_lag)
     - +6.1%
     - +8.5%
     - +4.8%
   * - Z/X phases of CC1 and CC2 (z_phase)
     - -10.4%
     - -10.7%
     - -11.1%
   * - Both together (phase)
     - -5.6%
     - -4.1%
     - -7.3%
   * - X/Y and Z/X magnitudes (magnitude)
     - +3.6%
     - -1.1%
     - +5.8%
   * - vcm's share (vcm)
     - +7.8%
     - +7.6%
     - +7.3%
   * - X output impedances of CC1 to CC3 (x_impedance)
     - +4.5%
     - +8.0%
     - +2.0%
   * - CC5's gain (output)
     - -0.2%
     - -0.6%
     - -0.1%

The conveyors' phases are the largest single terms, but the X/Y lags raise fc while the Z/X current gains lead by 3 to 6 degrees at 100 kHz and lower it, so together they move fc by -4.1 to -7.3%. Of the effects that do not cancel, vcm's share and the X output impedances (0.4 to 2.9% for each conveyor) matter most, and both raise fc by 2 to 8%. These two and the phases are what the real-gain formula left out.

Crossings
---------

`make crossings` runs the conveyor, cutoff, function, response, stability, distortion and tuning benches at the crossings of the specification's ranges, outside CI and without the mismatch samples. The table below comes from its run of all five benches it then had on the circuit before the wider tuning range and the double-injection stability benches (input conveyor extracted), which took 6.6 minutes and met every row at every crossing. Those benches were not rerun at these crossings on the present circuit. The next section gives the present cutoff, function and loop at every crossing of the supply and temperature ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Best code, fc
     - Step
     - Peaking
     - THD
     - PMOS share
     - Phase margin
     - Loop excess, Y range top
     - Gain at 4 MHz
   * - ss, 1.62 V, -40 C, low R and C (ss_cold_lowrc)
     - 16, 100.9 kHz
     - 2.9%
     - 0 dB
     - -50.5 dBc
     - 50.8%
     - 71.5 degrees
     - -1.7 degrees, 0.17 V
     - -51.0 dB
   * - ff, 1.62 V, 85 C (ff_hot_lowvdd)
     - 24, 98.8 kHz
     - 3.3%
     - 0 dB
     - -45.4 dBc
     - 54.5%
     - 71.6 degrees
     - -0.8 degrees, 0.11 V
     - -42.2 dB
   * - sf, 1.8 V, 27 C
     - 16, 99.4 kHz
     - 3.4%
     - 0 dB
     - -45.2 dBc
     - 56.2%
     - 72.3 degrees
     - -0.4 degrees, 0.24 V
     - -50.6 dB
   * - fs, 1.8 V, 27 C
     - 15, 99.8 kHz
     - 3.3%
     - 0 dB
     - -48.1 dBc
     - 49.9%
     - 73.6 degrees
     - -2.1 degrees, 0.10 V
     - -45.4 dB
   * - ff, 1.98 V, 85 C, high R and C (ff_hot_highrc)
     - 17, 100.6 kHz
     - 3.8%
     - 0 dB
     - -45.8 dBc
     - 55.1%
     - 77.6 degrees
     - 0.9 degrees, 0.13 V
     - -43.1 dB

The run before it, on the circuit with M14 at W 65 um, found the top of the Y range 0.26 V below vdd at sf, over the 0.25 V row, and M14 and M21 were widened to W 75 um with M15 and M22 narrowed to hold the standby. The run before Ga was drawn 15% larger found no operating point for the opened loops or the conveyor's standby at ss_cold_lowrc, 0.30 V at the top of the Y range at sf, and a 6.02% step and 0.58 dB of peaking at ff_hot_highrc. The settled starting guess, the faster followers and the respaced taps closed those.

Supply and temperature ends
---------------------------

The crossings now take in every end of the supply and temperature ranges with tt, ss and ff transistors, each with the passives of its own sign-off corner. The cutoff bench (`signoff sim flow/crossings.toml cutoff --samples 0`, input conveyor extracted) gave the best code and cutoff below on the present circuit (the three sign-off corners from the clean-clone run of revision 38e17f2), every corner within 95 to 105 kHz. The top code gives 104.4 kHz at ss_hot_lowvdd, and code 0 about 96 kHz at ff_cold_highvdd. Before the wider tuning range, ss_hot_lowvdd reached only 93.4 kHz at the top code and ff_cold_highvdd 111.2 kHz at code 0 (the note on the cutoff out of reach at two crossings). The function bench gives 0.21, 1.01 and 1.27 dB at tt, ss_cold and ff_hot on the present circuit (clean-clone run of revision 38e17f2). At the crossings it was run only at ss_hot_lowvdd (0.47 dB at code 30), on the circuit before the conveyor's zero resistors were shortened (W3). Its run at ff_cold_highvdd timed out after 30 minutes with a clean-clone CI running beside it, so the function row there is not shown, the other crossings' function runs were stopped unfinished, and the loop was not run at the crossings on this circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code, fc
     - Step
   * - tt, 1.8 V, 27 C (tt)
     - 16, 99.7 kHz
     - 4.2%
   * - ss, 1.62 V, -40 C, high R and C (ss_cold)
     - 22, 99.8 kHz
     - 4.8%
   * - ff, 1.98 V, 85 C, low R and C (ff_hot)
     - 11, 100.9 kHz
     - 3.7%
   * - ss, 1.62 V, -40 C, low R and C (ss_cold_lowrc)
     - 15, 98.7 kHz
     - 3.5%
   * - ff, 1.62 V, 85 C (ff_hot_lowvdd)
     - 23, 100.8 kHz
     - 4.3%
   * - sf, 1.8 V, 27 C
     - 16, 98.0 kHz
     - 4.2%
   * - fs, 1.8 V, 27 C
     - 16, 101.6 kHz
     - 4.3%
   * - ff, 1.98 V, 85 C, high R and C (ff_hot_highrc)
     - 17, 97.9 kHz
     - 4.8%
   * - tt, 1.62 V, -40 C (tt_cold_lowvdd)
     - 17, 99.9 kHz
     - 4.3%
   * - tt, 1.98 V, -40 C (tt_cold_highvdd)
     - 7, 100.1 kHz
     - 3.9%
   * - tt, 1.62 V, 85 C (tt_hot_lowvdd)
     - 25, 101.8 kHz
     - 4.3%
   * - tt, 1.98 V, 85 C (tt_hot_highvdd)
     - 16, 101.2 kHz
     - 4.3%
   * - ss, 1.62 V, 85 C, high R and C (ss_hot_lowvdd)
     - 30, 100.4 kHz
     - 4.1%
   * - ss, 1.98 V, -40 C, high R and C (ss_cold_highvdd)
     - 12, 101.1 kHz
     - 4.6%
   * - ss, 1.98 V, 85 C, high R and C (ss_hot_highvdd)
     - 20, 98.3 kHz
     - 4.6%
   * - ff, 1.62 V, -40 C, low R and C (ff_cold_lowvdd)
     - 11, 100.1 kHz
     - 3.6%
   * - ff, 1.98 V, -40 C, low R and C (ff_cold_highvdd)
     - 1, 99.4 kHz
     - 3.4%
   * - ff, 1.62 V, 85 C, low R and C (ff_hot_lowvdd_lowrc)
     - 20, 101.7 kHz
     - 3.9%

Third round
-----------

The plan was extended with a defined wake-up, the master-slave tuning loop and the drawn macro, and reviewed again by one reader with the specification, the plan and the landed circuit, working by hand calculation and runs of the landed cells. It gave findings U1 to U4. The work on the wake-up and the loop's analog half added cases V1 to V7, and runs at the ends of the supply and temperature ranges and a second look at the stability benches' method added W1 and W2, and CC2's loop at code 0 added W3. Unless a row says otherwise, the figures come from `signoff sim signoff/leoc.toml BENCH --corner CORNER` of the circuit as it stood when the row was closed, with every block as schematic and the input conveyor extracted, at tt, ss_cold and ff_hot in that order. The tuning bench runs the bias, CC4, CC6, the tuning DAC, the master, the reference strings and the comparator through the five trials with the controls taken from the bench's 1 MHz clock with 2 ns edges, and the filter's own code search on the whole core.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 16 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test
     - What the test shows now
   * - U1
     - A string tap cannot reset the master's 15 pF within a period, so each trial starts most of a ramp high.
     - Blocks the loop at every corner
     - The comparator takes m at the start and at the end of the period and compares the difference with vth - vtr through switched capacitors, storing its own offsets while az is high. CM resets to rn, the X node of a follower of vtn at the filter's size, through LVT switches, and only after the decision is taken on the falling edge. Resetting to CC_F's X, as the plan had it, disturbed the master's own loops (V4).
     - Tuning bench at every corner, printing each trial's start error (m against rn as the reset opens), ramp, threshold and decision.
     - Start errors from -0.6 to +0.9 mV at tt, 4.1 to 5.1 mV at ss_cold, where the 0.5 us reset leaves m short of rn, and 0.6 to 1.8 mV at ff_hot. The double sampling takes the start level out. Every decision follows the sign of the ramp's excess over vth - vtr, except within 0.7 mV of the threshold, where two of fifteen go the other way.
   * - U2
     - The master's ramp does not track the filter over corners, and the landed conveyors' offsets are too large for the master.
     - Blocks the cutoff at the loop's code
     - a = 0.037 (vtp - vtn 67 mV at 1.8 V), master conveyors with their current-setting devices at 4 to 16 times the filter's area (offset of xm - xf 0.52 mV sigma over 10 samples of a probe outside the project), their X push and Z replica at twice L (V5), and k = 1.34 at the middle of the corners' spread, about half a step above 100 kHz.
     - `make master-dc` (DC run of the master at every code against the filter's cutoff, three corners and five crossings); tuning bench at every corner (rows tuning_code_error within 1 code and tuning_cutoff 95 to 105 kHz) and with 10 mismatch samples at tt (row tuning_cutoff_mismatch); tuning bench at the crossings.
     - Loop's codes 15, 22 and 9 against best codes 15, 23 and 8, cutoff at the loop's code 100.2, 97.6 and 102.2 kHz. With 10 fixed-seed mismatch samples at tt the loop's cutoff spreads from 94.0 to 104.5 kHz (codes 13 to 16), one sample under 95 kHz, against the goal of 95 to 105 kHz for every sample (stretch row tuning_cutoff_mismatch, on the pending list). The DC run's fc·CM/rate at each corner's best code, against tt: +0.9% at ss_cold, -1.3% at ff_hot, and at the crossings -5.9% (ss_cold_lowrc), +3.5% (ff_hot_lowvdd), +4.1% (ff_hot_highrc), -0.3% (sf) and +0.4% (fs). Most of the crossings' spread is the filter's own fc/ω0 against G/C (0.837 at ss_cold_lowrc and 0.941 at ff_hot_highrc against 0.901 at tt), which a ramp cannot see. The tuning bench at the crossings puts the loop's cutoff at 90.3 kHz (code 11 against 15) at ss_cold_lowrc, 108.2 kHz (26 against 24) at ff_hot_lowvdd and 110.6 kHz (19 against 16) at ff_hot_highrc, which miss, and at 98.4 and 102.0 kHz at sf and fs. The crossings stand on the pending list: the lever that is left is the filter's own fc/ω0 spread (Ga's ratio and the conveyors' phase), and then the half-step sixth bit.
   * - U3
     - A code change after the clamp falls spoils the wake-up settling, and raising tune on a running filter would switch it to a stale result.
     - Blocks wakeup_settling in tuned mode at ss_cold
     - The result register resets to 31 and holds through power-down, and the code mux takes tune only while pd is high. Both belong to the loop's logic, which is not built yet.
     - The self-tuned wake-up and the logic bench, not built yet.
     - Not shown yet. The loop's logic stands on the pending list.
   * - U4
     - The kit's generator draws a MIM unit of at most 30 x 30 um, so the 30 pF capacitors cannot be drawn as single devices.
     - Blocks the capacitor arrays
     - C1 and C2 are arrays of 16 units of 30 x 30 um (cell integrator_capacitor) and CM is 8 such units in the master, in the schematics and the top level.
     - Cutoff bench at every corner.
     - Best codes moved from 16, 23 and 9 to 15, 23 and 8, at 100.2, 101.3 and 99.3 kHz (from 101.1, 99.2 and 99.5 kHz), steps 3.3%, 3.8% and 2.9%. Drawing the arrays is later work.
   * - V1
     - When pd falls, CC4 pulls vcm from its keeper level to 45 mV at tt for 2 to 3 us, the clamp drags v1 and v2 with it, and out swings by up to 1 V before ready.
     - Breaks the defined wake-up
     - The bias lines come up in an order that keeps every class AB stage balanced, vcm_ref and vref are held at mid-supply in power-down, the keeper sits at vdd/2, CC4's input is tied to its output in power-down and out stays tied to vcm until clamp falls (the notes on the output glitch and on vcm_ref lifted by the input pairs).
     - Wake-up bench at every corner (rows wakeup_vcm and wakeup_out_clamp, 30 mV or less).
     - out stays within 8.6, 15.9 and 5.5 mV of vcm while clamped, and ready and the settling rows hold (27.75 us, 0.12, 0.05 and 0.11%). vcm still leaves its span by 78.8, 57.7 and 93.3 mV against 30 mV (`signoff run signoff/leoc.toml` of this circuit), from 861 mV at tt before. Three recorded attempts are in the note on vcm_ref lifted by the input pairs, and the row stands on the pending list.
   * - V2
     - The response at ff_hot peaks at -38.6 dB near 4.9 MHz, between the two stopband rows.
     - Breaks the stopband rows' intent
     - CC1's ringing reached the pin through the shared bias line vfp and CC5's M9 and M16, which now take vfp through a low-pass filter (the note on the stopband hump).
     - Response bench swept to 20 MHz at 200 points a decade (row stopband_peak, -40 dB or less from 2 to 20 MHz); stability bench.
     - Highest gain from 2 to 20 MHz STOPBAND_TEXT. Follower margins 72.2, 80.2 and 64.0 degrees at worst.
   * - V3
     - Enabled after the bias has settled, the master's X stages drive both ends of GM to vdd before their loops close, and the forward-biased well drags vcm and vref down.
     - Blocks the loop
     - The master starts with pd's fall, as the filter's conveyors do (the note on the master stuck at the rail).
     - Tuning bench at every corner, with en raised by pd's fall.
     - The master settles within 5 us at tt, and every trial ramps from rn.
   * - V4
     - CM's reset into CC_F's X node rings the master's slow loops for more than 0.5 us, so later ramps run 13 to 24% fast.
     - Blocks the loop
     - A separate reset follower (the note on the master ramp spoilt by its own reset).
     - Tuning bench at every corner.
     - Ramps agree with the master's DC run within 1.6% at tt.
   * - V5
     - The master's Z replica copies 3.6% too little of GM's current at ss_cold, on the push side.
     - Takes half the loop's error budget
     - M14 and M21 at W 150, L 5 um with two Miller units each (the note on the master's Z current).
     - `make master-dc` and a beta probe outside the project.
     - Beta 0.995 at ss_cold, from 0.964.
   * - V6
     - The comparator's threshold step through regular switches at mid-supply was still 7 mV short of vth at the strobe at ss_cold.
     - Blocks the loop at ss_cold
     - LVT switches at W 2 um (the note on the comparator threshold short at ss_cold).
     - Tuning bench at ss_cold.
     - The loop lands on code 22, one under the best code, at 97.6 kHz, where it landed 2 to 5 codes low before.
   * - V7
     - The comparator's threshold spreads by about 0.5 mV sigma over mismatch, with one sample of ten beyond 2 mV, because of its latch's own offset.
     - Widens the loop's random error
     - Not fixed. A third gain stage halved the spread, and a larger latch did not help (the note on the comparator threshold spread).
     - Comparator bench at every corner; row tuning_cutoff_mismatch.
     - Threshold error 0.25, 0.23 and 0.47 mV on nominal devices (comparator bench). The loop's cutoff under mismatch is given in the U2 row.
   * - W1
     - No code gave 95 to 105 kHz at ss, 1.62 V, 85 C or ff, 1.98 V, -40 C.
     - Blocks cutoff
     - Resistors 7% wider, taps 1.044 a code, Ga 2% smaller.
     - Cutoff at every crossing, function at five.
     - Best codes 1 to 30.
   * - W2
     - Voltage injection at X's gates dropped the input pair's load, reading margins 10 degrees high (CC1 43.2 degrees, ff_hot, code 0).
     - Blocks stability
     - Double injection.
     - Both benches, codes 0, best and 31.
     - The misses at ff_hot, code 0, mended in W3.
   * - W3
     - CC2's loop fell to 48.5 degrees at ff_hot, code 0: the wider range lightens X's load.
     - Blocks stability
     - RA and RB at 110 um.
     - Both benches, codes 0, best, 31.
     - 53.6 degrees in place, 50.7 on the core.

The comparator and reference strings have their own bench, `comparator` (`signoff sim signoff/leoc.toml comparator`), which drives m through 1 kOhm into 14.6 pF with ramps of known height about vth - vtr and prints the decision threshold's error, the supply currents and the strings' current. It carries no row, so `signoff run` does not run it.
