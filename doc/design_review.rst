Design review
=============

The plan for Leoc was reviewed before design work by reading and hand calculation against the specification and the kit's model cards. The findings R1 to R8 below are the faults it showed, each with the fix now in the circuit and the run that covers it. A second reading of the plan added cases S1 and S2, and the first whole-circuit runs added case S3. Every figure comes from the schematic in `signoff run signoff/leoc.toml`, or from `make crossings` where a crossing is named.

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

The vcm pin is a DC reference for the driving stage. Its own ripple is -22.8 dB at 400 kHz at tt, because CC4 holds it with several kilohms at that frequency, so a driver that follows vcm at signal frequencies would add that ripple to the input. The benches drive the input from a ground-referred source whose DC level is taken from vcm.

Crossings
---------

`make crossings` runs the conveyor, cutoff, response, stability and distortion benches on the schematic at the crossings of the specification's ranges, outside CI and without the mismatch samples. The results of its last run are below. Every row that is met at the three sign-off corners is also met at the crossings, except where the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Best code, fc
     - Step
     - THD
     - PMOS share
     - Phase margin
     - Loop excess
   * - ss, 1.62 V, -40 C, low R and C (ss_cold_lowrc)
     - no code has a passband
     - not measured
     - not measured
     - not measured
     - not measured
     - no operating point
   * - ff, 1.62 V, 85 C (ff_hot_lowvdd)
     - 14, 102.5 kHz
     - 5.4%
     - -43.2 dBc
     - 46.5%
     - 68.7 degrees
     - 2.8 degrees
   * - sf, 1.8 V, 27 C
     - 20, 98.9 kHz
     - 6.5%
     - -46.0 dBc
     - 49.8%
     - 70.6 degrees
     - 2.3 degrees
   * - fs, 1.8 V, 27 C
     - 10, 98.1 kHz
     - 8.2%
     - -38.6 dBc
     - 42.3%
     - 66.9 degrees
     - 2.9 degrees
   * - ff, 1.98 V, 85 C, high R and C (ff_hot_highrc)
     - 7, 97.8 kHz
     - 8.3%
     - -43.7 dBc
     - 46.6%
     - 72.4 degrees
     - 7.2 degrees

Three crossings miss. At ss_cold_lowrc the filter has no working code, as at ss_cold (S3). At fs the THD is -38.6 dBc, because the slow PMOS half of each resistor pair carries only 42% of G and the NMOS half's even-order term is no longer cancelled. At ff_hot_highrc the four conveyor transfers sum to 7.2 degrees of lag at 105 kHz, although the filter still shows no peaking there. These stay open with the crossings entry of the pending list.
