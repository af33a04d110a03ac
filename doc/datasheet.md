# Leoc datasheet

Leoc is a second-order Butterworth low-pass filter for the baseband of a low-power IoT receiver, delivered as a hard macro on SKY130. Its cutoff is 100 kHz, set by a 5-bit tuning code, and it draws 41.6 uA at 1.8 V and 27 C. A power-down pin cuts it to well under 1 uA, and after pd is released a small sequencer brings the filter up and raises ready within 30 us.

The filter is built from positive second-generation current conveyors (CCII+), MOS-C resistors and two MIM capacitors, each 16 units of 30 x 30 um (29 pF at tt). Each conveyor's input stage uses two parallel LVT NMOS pairs, one driven through NMOS source followers, so its Y/X range reaches close to both rails with a single cascode mirror. Its X stage is a class AB push-pull, and its Z output is a matched replica of it. The resistors are complementary LVT pairs whose gates are driven from a 5-bit string DAC referred to threshold replicas of the same devices.

Every figure in this datasheet names its run. "Transistors, CC1 extracted" means the whole macro in ngspice with the input conveyor drawn in Magic and extracted (capacitance only) and every other block from its schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

## Block diagram

```
 in ─Y┌─────┐X── Gb ──┬── fb               code[4:0] ─> tuning_dac ─> vgn, vgp
      │ CC1 │         │                    pd ───────> bias, dac, conveyors, clamp
      └──Z──┘        X┌┴────┐              clk, pd ──> sequencer ─> clamp, ready
         │ v1         │ CC3 │
         ├─ C1 ─ vss  └──Y──┘
         ├─ Ga ─ vcm     │
       Y┌┴────┐X─ Gc ─ vcm
        │ CC2 │          │
        └──Z──┘──── v2 ──┴── C2 ─ vss
                    │
                   Y┌─────┐X── 20k ── out
                    │ CC5 │
                    └─────┘
 vcm_ref ─Y┌─────┐X──── vcm       vcm_ref ─Y┌─────┐X──── vref
           │ CC4 │                          │ CC6 │
           └─────┘                          └─────┘
```

CC1 conveys the input onto its X node, so Gb carries Gb(in - fb) into v1, where C1 and Ga integrate it. CC2 conveys v1 across Gc and integrates Gc v1 on C2. CC3 returns v2 to Gb, and CC5 buffers v2 to the out pin through a 20 kOhm resistor. With C1 = C2 = C and Gb = Gc = G, the filter gives a DC gain of 1, w0 = G/C and Q = G/Ga, so Ga = sqrt(2) G sets the Butterworth Q. Ga is drawn 15% above that, which holds Q near 0.7 against the conveyors' lag. CC4 holds vcm, to which Ga and Gc return, and CC6 holds vref for the DAC's threshold replicas and the well-bias diodes.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_logic | supply | sequencer supply, joined to vdd at integration |
| in | analog in | signal about the vcm level |
| out | analog out | CC5 through 20 kOhm, for a load of 2 pF and no DC load |
| vcm | analog out | DC reference for the driving stage, 1 pF load |
| code[4:0] | digital in | tuning code, static in operation, code 31 gives the highest cutoff |
| pd | digital in | power-down, active high |
| clk | digital in | 1 MHz clock for the wake-up count |
| ready | digital out | high from the 28th rising clk edge after pd falls |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 1 MHz, needed only during wake-up |
| Input source | 1 kOhm, DC level taken from vcm |
| Load on out | 2 pF |
| Load on vcm | 1 pF |
| Signal level | 200 mVpp at out for the THD row |

The benches drive in through 1 kOhm and clk through 100 Ohm, and load out with 2 pF and vcm with 1 pF. Drive the input from a source whose DC level follows vcm. The vcm pin carries part of the signal at high frequency (see Signal range below), so a driver that follows vcm at signal frequencies adds that share to the input.

## Using the macro

Hold pd high while the supply comes up. In power-down the bias, the DAC strings and every conveyor are off, out and both integrators are tied to vcm, and a keeper holds vcm near mid-supply. To start the filter, run clk and release pd. The sequencer counts rising clk edges from the release: it releases the integrators at edge 14 and raises ready at edge 28. Use out only once ready is high. Raising pd again at any time returns the macro to power-down at once, and clamp and ready follow pd without waiting for the clock.

Set the code for the part's corner from the tuning table below. The best code moves with supply and temperature as well as with process, so choose it at the operating supply and temperature, and choose it again whenever either moves. A code chosen at 27 C and 1.8 V and then held does not keep the cutoff within 5% over the supply and temperature ranges. The code is static. The macro already holds the analog half of a master-slave tuning loop (a master integrator, reference strings and a comparator, described under Tuning loop), but the logic that runs its trials and the pins that expose it are later work, so today the code must come from a trim or a table kept by the system. The loop's blocks are powered down by their enable and draw no current.

## Electrical characteristics

The table below is written by `doc/figures.py` from the report of the clean-clone `.ci/run` (`signoff run signoff/leoc.toml`) of revision 38e17f2, whose circuits are this revision's, and the sections below it give that run's figures unless they say otherwise. Each row's name is that of the specification's locked limits or of the design review's rows, and its margin is the distance to the nearer limit at the worst corner, in the row's unit. Rows without a corner (the model's agreement excepted) were judged once: the sequencer bench runs its RTL in Icarus, and the flow times its own slow and fast corners. The best codes in this table were 16 at tt, 22 at ss_cold and 11 at ff_hot.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Margin | Netlist |
|---|---|---|---|---|---|---|---|
| cutoff | 95 to 105 | kHz | 99.74 | 99.77 | 100.9 | 4.08 | transistors, CC1 extracted |
| dc_gain | -0.5 to 0.5 | dB | 0.03927 | 0.03487 | 0.05002 | 0.45 | transistors, CC1 extracted |
| peaking | 0.5 or less | dB | 0 | 0 | 0 | 0.5 | transistors, CC1 extracted |
| active_current | 45 or less | uA | 41.58 |  |  | 3.42 | transistors, CC1 extracted |
| powerdown_current | 1 or less | uA | 0.1441 | 0.04106 | 0.488 | 0.512 | transistors, CC1 extracted |
| ready_time | 30 or less | us | 27.75 | 27.75 | 27.75 | 2.25 | transistors, CC1 extracted |
| wakeup_settling | 1 or less | % | 0.1787 | 0.1115 | 0.1495 | 0.821 | transistors, CC1 extracted |
| noise | 120 or less | uVrms | 74.59 | 56.15 | 92.19 | 27.8 | transistors, CC1 extracted |
| distortion | -40 or less | dBc | -49.67 | -49.19 | -45.73 | 5.73 | transistors, CC1 extracted |
| distortion_mismatch | -40 or less | dBc | -50.69 to -48.84 |  |  | 8.84 | transistors, CC1 extracted |
| function_typical | 1.5 or less | dB | 0.2141 |  |  | 1.29 | transistors, CC1 extracted |
| function | 1.5 or less | dB | 0.2141 | 1.015 | 1.266 | 0.234 | transistors, CC1 extracted |
| stability | 50 or more | deg | 64.26 | 76.5 | 53.57 | 3.57 | transistors, CC1 extracted |
| startup | 10 or less | us | 7.68 | 6.646 | 5.025 | 2.32 | transistors, CC1 extracted |
| model_agreement | -3 to 3 | % | -0.3475 | -0.4737 | 0.2904 | 2.53 | model against transistors |
| sequencer_bench | 0 or less |  | 0 |  |  | 0 | RTL in Icarus |
| sequencer_routing | 0 or less |  | 0 |  |  | 0 | routed sequencer |
| sequencer_setup | 0 or more | ns | 9.69 |  |  | 9.69 | routed sequencer |
| sequencer_hold | 0 or more | ns | 0.219 |  |  | 0.219 | routed sequencer |
| offset_sigma | 3 or less | mV | 1.657 |  |  | 1.34 | conveyor schematic |
| distortion_typical | -46 or less | dBc | -49.67 |  |  | 3.67 | transistors, CC1 extracted |
| x_standby | 0.88 to 3.52 | uA | 1.686 | 1.139 | 2.389 | 0.259 | transistors, CC1 extracted |
| z_standby | 0.77 to 3.06 | uA | 1.659 | 1.092 | 2.377 | 0.322 | transistors, CC1 extracted |
| z_tracking | 5 or less | % | 1.857 | 4.072 | 1.028 | 0.928 | transistors, CC1 extracted |
| integrator_offset | 10 or less | mV | 0.6368 | 1.476 | 1.98 | 8.02 | transistors, CC1 extracted |
| z_resistance | 3 or more | MOhm | 58.78 | 226.7 | 10.97 | 7.97 | transistors, CC1 extracted |
| y_range_top | 0.25 or less | V | 0.14 | 0.21 | 0.12 | 0.04 | transistors, CC1 extracted |
| loop_excess_phase | 6 or less | deg | -1.29 | 1.52 | -3.027 | 4.48 | transistors, CC1 extracted |
| tuning_step | 6 or less | % | 4.172 | 4.831 | 3.706 | 1.17 | transistors, CC1 extracted |
| stopband_4mhz | -40 or less | dB | -53.72 | -59.24 | -52.71 | 12.7 | transistors, CC1 extracted |
| stopband_10mhz | -40 or less | dB | -66.23 | -66.97 | -64.91 | 24.9 | transistors, CC1 extracted |
| stopband_peak | -40 or less | dB | -47.06 | -51.23 | -41.6 | 1.6 | transistors, CC1 extracted |
| overload_recovery | 50 or less | us | 7.24 | 13.09 | 7.753 | 36.9 | transistors, CC1 extracted |
| wakeup_vcm | 30 or less | mV | 93.47 | 46.76 | 111.4 | -81.4 | transistors, CC1 extracted |
| wakeup_out_clamp | 30 or less | mV | 8.557 | 15.87 | 5.535 | 14.1 | transistors, CC1 extracted |
| tuning_code_error | -1 to 1 | codes | 0 | 0 | 0 | 1 | transistors, CC1 extracted |
| tuning_cutoff | 95 to 105 | kHz | 99.74 | 99.77 | 100.9 | 4.07 | transistors, CC1 extracted |
| tuning_cutoff_mismatch | 95 to 105 | kHz | 95.91 to 104.9 |  |  | 0.122 | transistors, CC1 extracted |

The drawn core has one row of its own, core_stability (CC1's follower loop on the extracted core, loaded by its next stage, 50 degrees or more), judged by `signoff run signoff/input_conveyor.toml` in the same run with DRC and LVS: 64.0 degrees at tt, 76.5 at ss_cold and 50.7 at ff_hot, the worst of codes 0, 16 and 31 (each time code 0), by double injection.

The rows from x_standby down come from the design review and bound the conveyors' internal figures. The offset and -46 dBc distortion rows are stretch rows of the specification. The mismatch rows run at tt only, five samples for distortion and thirty for offset, with fixed seeds.

## Typical curves

![Response at the three corners](response.png)

The response at each corner's best code (response bench of the run above). Above 2 MHz the conveyors' own poles and the coupling through the resistors' gate and well lines leave a bump. Its highest gain from 2 to 20 MHz is -47.1, -51.2 and -41.6 dB at tt, ss_cold and ff_hot, the highest at the 2 MHz end at ff_hot.

![Input-referred noise](noise.png)

The input-referred noise density from 1 to 100 kHz at each corner's best code (noise bench of the run above, from .noise). The model's spectrum over a wider band is given in the model guide.

![Distortion against amplitude](thd.png)

THD at 10 kHz against the output amplitude at tt, code 16 (`make records` of this revision, amplitude record). HD2 dominates: at 200 mVpp it is -49.7 dBc against -70.9 dBc for HD3 (distortion bench of the run above, tt).

![Wake-up](wakeup.png)

The wake-up at tt with the input held 100 mV above vcm, pd released at 2 us and the clock's rising edges at 2.75 us and every 1 us after (wake-up bench of the run above, second clock phase).

## Wake-up timing

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ready after pd falls (us) | 27.75 | 27.75 | 27.75 |
| Out's error at ready, 100 mV step (%) | 0.179 | 0.111 | 0.149 |
| out's distance from vcm while clamped (mV) | 8.6 | 15.9 | 5.5 |
| vcm outside its span, pd falling to ready (mV) | 93.5 | 46.8 | 111.4 |
| Out's glitch before ready (mV) | 54.4 | 3.0 | 138.3 |
| Bias within 5% after pd falls or a supply ramp (us) | 7.68 | 6.65 | 5.02 |

The wake-up rows come from the wake-up bench of the clean-clone run of revision 38e17f2, the worst of two clock phases, and the start-up row from its start-up bench. The glitch is out's largest excursion beyond its levels at pd falling and at the end of the run, between pd falling and ready rising. In power-down the keeper holds vcm at vdd/2 and the clamp ties v1, v2 and out to it, and out stays tied to vcm until clamp falls at edge 14. When pd falls, the conveyors' input pairs give charge back to vcm_ref as their tails start, so vcm rises by up to 112 mV beyond its span at tt, ss_cold and ff_hot for about 2 us (see Known limits). It is several times larger at ff, 1.98 V and -40 C. Ignore out until ready is high.

## Tuning

Each code moves the cutoff by 3.3 to 4.8%, so the best code lands within 2.1% of 100 kHz at every corner (cutoff bench at the three corners and the fifteen crossings, `signoff sim flow/crossings.toml cutoff`). The table gives the cutoff of every code at each corner (`make records` of this revision, tuning record, transistors, CC1 extracted). Bold marks each corner's best code.

| Code | fc at tt (kHz) | fc at ss_cold (kHz) | fc at ff_hot (kHz) |
|---|---|---|---|
| 0 | 57.6 | 44.9 | 71.0 |
| 1 | 59.3 | 46.1 | 73.0 |
| 2 | 61.0 | 47.5 | 75.2 |
| 3 | 62.8 | 48.8 | 77.4 |
| 4 | 64.8 | 50.3 | 79.9 |
| 5 | 66.9 | 51.8 | 82.4 |
| 6 | 69.0 | 53.4 | 85.1 |
| 7 | 71.4 | 55.1 | 87.9 |
| 8 | 73.8 | 57.0 | 90.8 |
| 9 | 76.4 | 58.9 | 94.1 |
| 10 | 79.2 | 61.0 | 97.3 |
| 11 | 82.1 | 63.2 | **100.9** |
| 12 | 85.2 | 65.5 | 104.7 |
| 13 | 88.5 | 68.0 | 108.6 |
| 14 | 92.0 | 70.7 | 112.9 |
| 15 | 95.7 | 73.5 | 117.4 |
| 16 | **99.7** | 76.6 | 122.1 |
| 17 | 103.9 | 79.8 | 127.2 |
| 18 | 108.4 | 83.3 | 132.6 |
| 19 | 113.2 | 87.0 | 138.3 |
| 20 | 118.4 | 90.9 | 144.4 |
| 21 | 123.8 | 95.2 | 150.9 |
| 22 | 129.6 | **99.8** | 157.9 |
| 23 | 135.8 | 104.6 | 165.3 |
| 24 | 142.5 | 109.8 | 173.1 |
| 25 | 149.7 | 115.3 | 181.5 |
| 26 | 157.1 | 121.3 | 190.4 |
| 27 | 165.0 | 127.6 | 199.7 |
| 28 | 173.2 | 134.2 | 209.3 |
| 29 | 181.8 | 141.1 | 219.1 |
| 30 | 190.5 | 148.1 | 228.8 |
| 31 | 199.1 | 155.1 | 238.5 |

## Tuning loop

The loop measures a master integrator against one clock period and sets the code by successive approximation. Its analog half is built and proven as blocks by the tuning bench, which drives its controls from the bench's 1 MHz clock with 2 ns edges and plays the successive approximation itself.

| Control | Use in each trial |
|---|---|
| en | powers the master, its reset follower, the reference strings and the comparator; must rise with pd's fall |
| trial[4:0] | code for the master's resistor GM, through its own switch trees on the DAC's strings |
| rst | high: CM reset to rn; low from the rising edge that starts the ramp to the falling edge after the decision |
| az | high with rst: the comparator stores its offsets; its fall takes m's first sample |
| strobe | rising one period after az fell: m's second sample and the decision |
| dec | high when m rose more than vth - vtr, so the trial bit is cleared; valid on the falling edge after the strobe |

Five trials of two periods each, most significant bit first, run from edge 13 to edge 22 after pd falls. The loop's code and the cutoff at that code (tuning bench, transistors, CC1 extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Filter's best code | 16 | 22 | 11 |
| Loop's code | 16 | 22 | 11 |
| Cutoff at the loop's code (kHz) | 99.7 | 99.8 | 100.9 |

With ten fixed-seed mismatch samples at tt the loop's cutoff spread from 95.9 to 104.9 kHz (tuning bench of the clean-clone run of revision 38e17f2), every sample within the goal of 95 to 105 kHz, one of them close to its edge. The comparator's threshold spread is the main cause (see Known limits). The loop has not been run at the crossings of the ranges on this circuit. On the circuit before the wider tuning range it missed at three of them (90.3 kHz at ss, 1.62 V, -40 C with low R and C, 108.2 kHz at ff, 1.62 V, 85 C, and 110.6 kHz at ff, 1.98 V, 85 C with high R and C), where the filter's own cutoff moves against its G/C, which the master cannot see. The loop's threshold ratio k is 1.32.

## Signal range

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Y/X range, bottom (V) | 0.31 | 0.38 | 0.15 |
| Y/X range, top (V) | 1.66 | 1.41 | 1.86 |
| Top of the range below vdd (V) | 0.14 | 0.21 | 0.12 |
| vcm's share of in at 400 kHz (dB) | -24.1 | -22.7 | -23.9 |
| Gain at 400 kHz (dB) | -23.8 | -25.2 | -22.8 |
| Gain at 1 MHz (dB) | -38.4 | -42.7 | -35.0 |

The figures come from the conveyor and response benches of the run above. The Y/X range is where the conveyor's X follows its Y within 10 mV (conveyor bench, CC2's cell with the filter's bias). vcm's share of the signal at 400 kHz is the gain from in to vcm (response bench).

## Area

The drawn core, CC1 with Gb, measures 229.2 x 180.4 um (41,343 um2) in `layout/input_conveyor.tcl`, checked by DRC and LVS in `signoff run signoff/input_conveyor.toml`. The rest of the macro is not drawn yet. `tclsh flow/area.tcl` sums the drawn area of every device from the netlists: 46,789 um2, of which the two MIM capacitors take 29,768 um2 and CC1 with Gb 2,981 um2. The drawn core spends 13.9 times its device area on matching, wells and wiring. At that ratio for the other blocks, with the capacitors counted at their own area, the macro would take about 0.27 mm2. This is an estimate, not a layout.

The sequencer is routed by the stock OpenROAD flow in 813 um2 of cells on a 60 x 60 um die.

![Drawn core](input_conveyor.png)

## Model

`model/leoc.va` is a Verilog-A model of the filter for ngspice, compiled by OpenVAF. Its parameters come from block runs of the transistor core at one corner and code, and the model bench prints them with the model's cutoff against the transistors'. The table comes from the model bench of the run above, at each corner's best code. The model's noise and power-down current are fitted from the same transistor runs they are compared with, so only the cutoff and Q test it. The model guide (`doc/model.rst`) gives its pins, equations, parameters and records.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Best code | 16 | 22 | 11 |
| Cutoff, model (kHz) | 99.39 | 99.30 | 101.22 |
| Cutoff, transistors (kHz) | 99.74 | 99.77 | 100.92 |
| model.cutoff_error_pct (limit -3 to 3) | -0.35 | -0.47 | 0.29 |
| Error with the phase sections off (%) | 0.67 | -0.57 | 1.99 |
| Q, model | 0.681 | 0.675 | 0.678 |
| Q, transistors | 0.692 | 0.689 | 0.685 |
| DC gain, model (dB) | 0.039 | 0.035 | 0.051 |
| Input noise 1 to 100 kHz, model (uVrms) | 74.6 | 56.2 | 92.2 |
| Power-down current of the core, model (uA) | 0.107 | 0.014 | 0.391 |

## Known limits

- The tuning code is static and must be set from outside. The tuning loop's analog half is built, and its logic and pins are later work.
- The comparator's threshold spreads by about 0.5 mV sigma over mismatch, so the ten mismatch samples of the loop spread from 95.9 to 104.9 kHz, one of them close to the edge of the band.
- From 2 to 20 MHz the response stays at or under -41.6 dB at tt, ss_cold and ff_hot, the highest point being the 2 MHz end at ff_hot, where the resistors' gate and well lines couple the input into v2.
- vcm leaves the span between its power-down and final levels by up to 112 mV at tt, ss_cold and ff_hot for about 2 us after pd falls, against a design row of 30 mV (see Wake-up timing). It is several times larger at ff, 1.98 V and -40 C. The note on vcm_ref lifted by the input pairs gives the cause and three attempts.
- The follower loops have their least phase margin at ff_hot and code 0, where the light load of the resistors on X lifts their crossover. By double injection, which keeps the input pair's gate capacitance on X, CC1 on the drawn core has 50.7 degrees there (core_stability above), and in place CC1, CC2 and CC3 have 53.6, 54.2 and 53.7 degrees. The margin rises with the code.
- The noise figures come from .noise at the operating point. ngspice has no periodic noise analysis, so the clock and switch noise of a running sequencer are not included. The clock is idle after ready.
- Only CC1 with Gb is drawn. Every other block is simulated from its schematic with junction areas and estimated wire loads.
- The sequencer's routed layout is not simulated. The analog benches use its synthesised netlist, and the flow's LVS is not run.
- The planted fault that moves the conveyor's Z pull cascode onto vfn is not caught by the Z tracking row (3.6 to 4.0% against 5%). It stays listed as a miss.
