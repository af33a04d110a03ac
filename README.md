# Leoc

Leoc is a hard-macro baseband channel filter for a low-power IoT receiver on SKY130. It is a second-order Butterworth low-pass filter with a 100 kHz cutoff, built from positive second-generation current conveyors (CCII+), MOS-C resistors and two MIM capacitors of 16 units each. Each conveyor's input stage uses two parallel LVT NMOS pairs, one of them driven through NMOS source followers biased by VC, with a single cascode mirror and a class AB X stage whose Z output is a replica with its cascodes driven from followers of X. A 5-bit string DAC, referred to threshold replicas of the resistor devices, tunes the resistors, whose wells are forward-biased. A beta multiplier biases the macro, and a small sequencer brings it out of power-down with a mid-supply clamp. The input conveyor with its resistor Gb is drawn in Magic and simulated from its extraction.

The analog half of a master-slave tuning loop is built beside the filter: a master integrator (CC_M and CC_F about a copy of the filter's resistor, into 8 of the same capacitor units), reference strings and a clocked comparator with double sampling. Driven through five successive-approximation trials from the 1 MHz clock, it picks the filter's best code at tt, ss_cold and ff_hot, where the filter then lands within 1.1% of 100 kHz (tuning bench of the clean-clone run given under Using the project). The logic that will run those trials, its pins and the self-tuned wake-up are later work.

The filter meets every binding row of the specification at tt, ss_cold and ff_hot with the input conveyor drawn and extracted, among them its main function, and its cutoff reaches 95 to 105 kHz at every crossing of the supply and temperature ends with tt, ss and ff transistors. The follower loops, measured by double injection, keep 50 degrees of phase margin at codes 0, best and 31 at the three corners, the margin rising with the code and the least being CC1's at code 0 at ff_hot (53.6 degrees in place, 50.7 on the drawn core alone, in the clean-clone run of revision 38e17f2 given under Results). One design-review row is missed and stands on the pending list: vcm's excursion during the wake-up, cut from 861 mV at tt in the first cut, reads 93.5, 46.8 and 111.4 mV at tt, ss_cold and ff_hot in the same run, against 30 mV, after three recorded attempts. The sequencer passes its self-checking bench and reset test in Icarus and is placed and routed by the stock OpenROAD flow with no violation and no negative slack. A Verilog-A model, fitted to block runs at each corner, meets the transistors' cutoff within 0.5% (model bench of the same run). The planted fault that draws the master's CM with half its units moves the loop's code to code 0 at every corner, 16 codes low at tt, 22 at ss_cold and 11 at ff_hot (faults check of the clean-clone run of revision 38e17f2), and the code error row catches it at every corner. The datasheet, `doc/datasheet.md`, is the user guide, with every row, the tuning table and the main curves.

## Block diagram

```
 in ─Y┌─────┐X── Gb ──┬── fb               code[4:0] ─> tuning_dac ─> vgn, vgp
      │ CC1 │         │                    trial[4:0] ─> tuning_dac ─> vgn_m, vgp_m
      └──Z──┘        X┌┴────┐              pd ───────> bias, dac, conveyors, clamp
         │ v1         │ CC3 │              clk, pd ──> sequencer ─> clamp, ready
         ├─ C1 ─ vss  └──Y──┘
         ├─ Ga ─ vcm     │
       Y┌┴────┐X─ Gc ─ vcm
        │ CC2 │          │
        └──Z──┘──── v2 ──┴── C2 ─ vss
                    │
                   Y┌─────┐X── 20k ── out  output follower CC5, 2 pF load
                    │ CC5 │
                    └─────┘
 vcm_ref ─Y┌─────┐X──── vcm                 common-mode return CC4, vcm buffer cell
           │ CC4 │
           └─────┘
 vcm_ref ─Y┌─────┐X──── vref                reference follower CC6: DAC replica
           │ CC6 │                          diodes and well-bias diodes
           └─────┘

 Tuning loop, analog half (enabled with pd's fall by en)
 vtp ─Y┌──────┐X── GM ──X┌──────┐Y─ vtn     vref ─> tuning_reference ─> vtp, vtn, vth, vtr
       │ CC_M │          │ CC_F │           m, vth, vtr, az, strobe ─> tuning_comparator ─> dec
       └──Z───┘          └──────┘
          │ m ── CM ── vss     m ── rst ── rn, a follower of vtn
```
CC1 conveys the input onto its X node, so Gb carries Gb·(in − fb) into v1, where C1 and Ga integrate it. CC2 conveys v1 across Gc and integrates Gc·v1 on C2. CC3 returns v2 to Gb, and CC5 buffers v2 to the out pin through a 20 kOhm resistor, so the input's feed-through on Gb never reaches the pin and the 2 pF load stays off CC5's loop above 4 MHz. CC4 holds vcm, to which Ga and Gc return, and CC6 holds vref, to which the tuning DAC's threshold diodes and the well-bias diodes return, so their conductance stays off vcm. With C1 = C2 = C and Gb = Gc = G, the filter gives H(0) = 1, ω0 = G/C and Q = G/Ga, so Ga = √2·G sets the Butterworth Q. Ga is drawn 15% above that, which holds Q near 0.7 against the conveyors' lag.

## Tuning loop

The master integrator is built like the filter's integrators. CC_M conveys vtp onto one end of GM, a copy of the filter's resistor cell whose gates come from a second pair of switch trees on the DAC's strings, and CC_F holds the other end at vtn, so GM sits about vref as the filter's resistors sit about vcm. CC_M's Z output copies GM's current into CM, eight of the sixteen capacitor units of C1 or C2, so over one clock period T node m rises by α·β·GM·(vtp − vtn)·T/CM. The reference strings (`tuning_reference`) give vtp − vtn = a·vdd and vth − vtr = k·a·vdd with a = 0.037 and k = 1.32, so the comparison does not depend on vdd or vref. Since C = 2·CM and ω0 = G/C, a ramp that just meets vth − vtr means a filter with ω0 = k/(2T) before the conveyors' own effect on fc, and k sets the cutoff that the loop aims at. It was chosen so that the loop's code equals the filter's best code at tt, ss_cold and ff_hot.

The comparator (`tuning_comparator`) takes m at the start of the period (az falling) and at its end (strobe rising) and compares the difference with vth − vtr through switched capacitors, with three autozeroed gain stages and a latch, so neither m's reset level nor the stages' offsets enter. Each trial takes two clock periods: the ramp from one rising edge to the next, the decision on the falling edge after it, and CM's reset through rn, a follower of vtn, until the next rising edge. Five trials, most significant bit first, run from edge 13 to edge 22, and a decision of m rising more than vth − vtr clears the trial bit. The master, its reset follower, the strings and the comparator are powered by en, which must rise with pd's fall, because the master's conveyors do not start cleanly once the bias is up (the note on the master stuck at the rail).

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_logic | supply | sequencer supply, joined to vdd at integration |
| in | analog in | signal about the vcm level |
| out | analog out | CC5's X node through 20 kOhm, for a load of 2 pF; no DC load |
| vcm | analog out | DC reference for the driving stage, 1 pF load |
| code[4:0] | digital in | tuning code, static in operation, code 31 gives the most conductance |
| pd | digital in | power-down, active high |
| clk | digital in | 1 MHz clock for the wake-up count |
| ready | digital out | high from the 28th rising clk edge after pd falls |

Drive the input from a source referred to ground whose DC level is taken from vcm. The vcm pin carries -24.1 dB of the signal at 400 kHz (response bench of the run below, tt), so a driver that follows it at signal frequencies adds that ripple to the input.

## Results

Every figure below comes from the `signoff run signoff/leoc.toml` of the clean-clone `.ci/run` of revision 38e17f2, whose circuits are this revision's, with the input conveyor drawn and extracted (capacitance only) and every other block as schematic, at each corner with the best code that each bench finds for itself. The model row is the model bench of the same run, and the sequencer rows come from its RTL bench in Icarus and its routed layout. The mismatch rows run at tt only, with fixed seeds. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Cutoff at the best code (kHz) | 95 to 105 | 99.7 (code 16) | 99.8 (code 22) | 100.9 (code 11) |
| DC gain (dB) | ±0.5 | +0.04 | +0.03 | +0.05 |
| Peaking (dB) | 0.5 or less | 0 | 0 | 0 |
| Active current (uA) | 45 or less at tt | 41.6 | 29.3 | 54.8 |
| Power-down current (uA) | 1 or less | 0.14 | 0.04 | 0.49 |
| Ready time (us) | 30 or less | 27.75 | 27.75 | 27.75 |
| Wake-up settling error (%) | 1 or less | 0.18 | 0.11 | 0.15 |
| Input noise, 1 to 100 kHz (uVrms) | 120 or less | 74.6 | 56.2 | 92.2 |
| THD at 10 kHz, 200 mVpp (dBc) | -40 or less | -49.7 | -49.2 | -45.7 |
| THD at tt, worst of 5 mismatch samples (dBc) | -40 or less | -48.8 | not run | not run |
| THD at tt (dBc), stretch | -46 or less | -49.7 | not run | not run |
| Function error at 10 and 400 kHz (dB) | 1.5 or less | 0.21 | 1.01 | 1.27 |
| Follower phase margin, worst of six at codes 0, best and 31 (degrees) | 50 or more | 64.3 | 76.5 | 53.6 |
| Start-up settling (us) | 10 or less | 7.68 | 6.65 | 5.02 |
| Model cutoff error (%) | ±3 | -0.35 | -0.47 | +0.29 |
| Offset sigma, 30 mismatch samples at tt (mV), stretch | 3 or less | 1.66 | not run | not run |
| Sequencer bench failures | 0 | 0 | | |
| Sequencer routing violations | 0 | 0 | | |
| Sequencer setup and hold slack (ns) | 0 or more | 9.69, 0.22 | | |
| X standby (uA) | 0.88 to 3.52 | 1.69 | 1.14 | 2.39 |
| Z standby (uA) | 0.77 to 3.06 | 1.66 | 1.09 | 2.38 |
| Z tracking error (%) | 5 or less | 1.86 | 4.07 | 1.03 |
| Z output resistance (MOhm) | 3 or more | 58.8 | 226.7 | 11.0 |
| Top of the Y range below vdd (V) | 0.25 or less | 0.14 | 0.21 | 0.12 |
| Loop excess phase at 105 kHz (degrees) | 6 or less | -1.3 | 1.5 | -3.0 |
| Integrator offset from vcm (mV) | 10 or less | 0.64 | 1.48 | 1.98 |
| Tuning step beside the best code (%) | 6 or less | 4.2 | 4.8 | 3.7 |
| Gain at 4 MHz (dB) | -40 or less | -53.7 | -59.2 | -52.7 |
| Gain at 10 MHz (dB) | -40 or less | -66.2 | -67.0 | -64.9 |
| Highest gain from 2 to 20 MHz (dB) | -40 or less | -47.1 | -51.2 | -41.6 |
| Overload recovery (us) | 50 or less | 7.2 | 13.1 | 7.8 |
| out's distance from vcm while clamped (mV) | 30 or less | 8.6 | 15.9 | 5.5 |
| vcm outside its span during wake-up (mV), pending | 30 or less | 93.5 | 46.8 | 111.4 |
| Tuning loop's code against the best code | ±1 | 16 (0) | 22 (0) | 11 (0) |
| Cutoff at the loop's code (kHz) | 95 to 105 | 99.7 | 99.8 | 100.9 |
| Cutoff at the loop's code, 10 mismatch samples (kHz), stretch | 95 to 105 | 95.9 to 104.9 | not run | not run |

The response bench also forms the cutoff from the block figures with a second-order model whose conveyor, X impedance and vcm terms are complex. It agrees with the measured cutoff within 0.05% at tt, ss_cold and ff_hot (response bench of the run above), where the real-gain formula beside it misses by 2.3%, 7.6% and 1.9%. The design review gives its terms and how far each one moves fc.

## Model

`model/leoc.va` models the filter in Verilog-A for ngspice, and `make all` compiles it with OpenVAF. The model bench (`benches/model.tcl`) finds the best code, fits every parameter of the model to block runs of the transistor core at that code, and prints the model's cutoff error against the transistors' with the model's Q, DC gain, noise and power-down current beside theirs. `doc/model.rst` describes the model, its parameters and its block runs. The figures below come from the model bench of the clean-clone run above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cutoff, model and transistors (kHz) | 99.39, 99.74 | 99.30, 99.77 | 101.22, 100.92 |
| model.cutoff_error_pct (limit ±3) | -0.35 | -0.47 | +0.29 |
| Error with the conveyors' lags and leads turned off (%) | +0.67 | -0.57 | +1.99 |
| Q, model and transistors | 0.681, 0.692 | 0.675, 0.689 | 0.678, 0.685 |
| DC gain, model and transistors (dB) | 0.039, 0.039 | 0.035, 0.035 | 0.051, 0.050 |

`make model-codes` records the model's response at every code at tt, and `make model-noise` its noise spectrum. `doc/model.rst` gives their last runs.

The overload bench drives in to vdd and then to vss for 20 us each, with 100 ns edges, with the input held at its settled level before and after, and times out's return to within 2 mV of the level it held before the overload. It once compared out with an undisturbed second macro carrying a 10 kHz tone, which doubled its cost. The filter recovers by itself at every corner. The note on the latched operating point gives the probe runs that show why.

Two planted circuit faults put a Z cascode gate on a wrong bias line: the push cascode M25 on vbpd, which the Z tracking row catches, and the pull cascode M26 on vfn, which it does not catch yet and which stands on the pending list. A third, `tests/faults/ga_at_gb_width.patch`, draws Ga at Gb's width. On the circuit before the wider tuning range it raised the model's Q at tt from 0.667 to 1.034 (model bench on the patched circuit). In the faults check of the clean-clone run of revision 38e17f2 the peaking row caught it with 1.57, 1.70 and 1.35 dB at tt, ss_cold and ff_hot, the push cascode fault gave a Z tracking error of 9.1, 11.4 and 7.8%, and the pull cascode moved the Z pull error only to 3.9, 3.6 and 4.0%. The mismatch rows run five (distortion) and thirty (offset) fixed-seed samples at tt. The mismatch draws follow the devices' order in the netlists, so the redrawn schematics and then the DAC's master trees gave new samples (offset sigma 1.33, 1.27 and now 1.66 mV). The offset row and the -46 dBc distortion row are stretch rows and gate nothing. The rows below the specification's come from the design review, which is kept in `doc/`.

## Using the project

You need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog (iverilog and vvp), OpenROAD with the stock OpenROAD flow (ORFS) under `$FLOW_HOME`, tclsh and GNU make. Sign-off uses the `signoff` command, which the project needs but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` counts as signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the whole filter, with the sequencer, at the typical corner:

```
make tt
```

Pass the measurement tests:

```
make test
```

`make all` netlists the cells from their schematics, synthesises the sequencer, draws the core and compiles the model into `build/`. `make signoff` runs every bench at every corner, and `.ci/run` does the same from a clean clone after checking the tools, then judges the drawn core with `signoff run signoff/input_conveyor.toml`. `make crossings` runs the short benches at the crossings of the supply, temperature and process ranges, outside CI.

Records too long for CI are make targets, and their results are given where they are used:

| Target | What it records | Where the results are |
|---|---|---|
| `make records` | the cutoff at every code at tt, ss_cold and ff_hot, and THD against amplitude at tt, on transistors | the datasheet's tuning table and THD plot |
| `make model-codes` | the model's cutoff at every code at tt | `doc/model.rst` |
| `make master-dc` | the tuning master's ramp against the filter's cutoff at every code, at the three corners and five crossings | the design review, row U2 |
| `make model-noise` | the model's noise spectrum at tt | `doc/model.rst` |
| `make figures` | the datasheet's plots and tables, from a whole `make signoff` (or `.ci/run`) and `make records` | `doc/*.png`, and the tables in `build/figures` |
| `make compare REVISION=R` | every leaf's netlist against revision R, in Netgen | printed |

`make figures` installs matplotlib into a virtual environment in `build/venv`, which is the only Python package the project needs.

A clean-clone run of `.ci/run` on 8 cores, of revision 38e17f2, took 3796 s, which is over the 30-minute aim; nothing else ran beside it but for its last four minutes. `signoff run signoff/leoc.toml` took 2634 s in its benches and 1093 s in its five planted faults. The benches run side by side, so their times overlap and the slowest set the total. The times of single benches below come from the same run, where eight of them shared the cores at a time, and span the corners (or the mismatch samples).

| Bench | Seconds |
|---|---|
| wakeup | 1176 to 1267 |
| supply | 1078 to 1113 |
| function | 726 to 866 |
| overload | 624 to 753 |
| tuning | 347 to 393 |
| tuning, each mismatch sample | 342 to 398 |
| conveyor | 144 to 197 |
| stability | 134 to 183 |
| distortion | 109 to 145 |
| model | 92 to 138 |
| response | 82 to 134 |
| startup | 71 to 117 |
| distortion, each mismatch sample | 86 to 114 |
| cutoff | 68 to 91 |
| noise | 53 to 88 |
| sequencer_flow (once) | 118 |
| offset, each mismatch sample | 2 to 3 |
| sequencer (once) | about 1 |

The slow corner of each range is ss_cold. The wake-up and supply benches, whole-circuit transients of 90 us and more, set the total. The overload bench compares out with its own level before the overload rather than simulating a second, undisturbed macro.

## Sequencer flow

The sequencer is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd, driven by `flow/sequencer_flow.tcl`. Its settings sit in `flow/sequencer/config.mk` and its constraints in `flow/sequencer/constraint.sdc`. Run it alone with

```
tclsh flow/sequencer_flow.tcl
```

or as the command bench `sequencer_flow` with `signoff sim signoff/leoc.toml sequencer_flow`. It needs `$FLOW_HOME` (the flow's `flow` folder), `$PDK_ROOT`, make, Yosys, OpenROAD and KLayout, and it stops with a plain message when one is missing or a step fails. Every run empties `build/sequencer_flow` first and writes nothing into the tree or `$FLOW_HOME`.

The script runs the flow's synth, floorplan, place, cts, route, finish and drc targets on one thread. The KLayout DRC uses a run-time copy of the stock deck that asks for one thread instead of four. The routed design is then timed once for each corner with only that corner's Liberty loaded, the SDC above, propagated clocks and the parasitics that OpenRCX extracted from the routed layout. The flow repairs both corners in one session, with hold repaired to 0.2 ns.

| Corner | Liberty view | Use |
|---|---|---|
| slow | ss_n40C_1v60 | setup, flops slowest at -40 C in ss |
| fast | ff_n40C_1v95 | hold, flops fastest at -40 C in ff |

The kit has no view at 1.62 V or 1.98 V. The slow view at 1.60 V lies just below the supply range and the fast view at 1.95 V just inside it, which leaves the fast corner's hold slack slightly optimistic.

The clock is 1 MHz with 0.25 ns of uncertainty, the inputs have 1.2 ns edges, each output drives 50 fF with a 200 ns output delay, and every delay is derated by 5% (early 0.95, late 1.05). The pd input is asynchronous, so its paths to the set and reset pins and on through clamp and ready are bounded to 10 ns. This bound gives the worst setup slack. The clocked paths have about 496 ns.

Yosys maps the clock gate to a latch (sky130_fd_sc_hd__dlxtn_1) and an AND gate (sky130_fd_sc_hd__and2_1), not to the kit's clock-gate cell. OpenSTA times the latch's input from pd_sync and ready and checks the AND as a clock gate. The timing script finds every latch in the routed netlist and fails when there is none or when a setup or hold path into or out of one is missing.

The script prints the figures below. `drc_violations` is the sum of the router's violations, the antenna violations and the KLayout DRC items. Each slack is the worst of both corners unless a corner is named. The values come from the sequencer_flow bench of the clean-clone run given under Using the project, and `signoff sim signoff/leoc.toml sequencer_flow` gives the same.

| Figure | Value |
|---|---|
| sequencer_flow.drc_violations | 0 |
| sequencer_flow.setup_slack_ns | 9.69 (fast, on pd's bound) |
| sequencer_flow.hold_slack_ns | 0.219 (fast) |
| setup_slack_slow_ns, hold_slack_slow_ns | 9.82, 1.24 |
| setup_slack_fast_ns, hold_slack_fast_ns | 9.69, 0.219 |
| latch_setup_slack_ns, latch_hold_slack_ns | 496.48, 0.416 |

The script took 118 s on one thread in the clean-clone run given under Using the project, beside the other benches. The design has nine flip-flops, one latch and 336 cells with fill, in 813 um2 of cells without fill on a 60 x 60 um die. The flow's LVS was not run, because it fails as installed, and the routed layout is not simulated. The analog benches simulate `build/sequencer/sequencer.spice`, which `flow/synth_sequencer.tcl` synthesises at the typical corner.

Yosys's `write_spice` cannot replace `flow/verilog_to_spice.tcl` with the kit's cell pin order. It orders each instance's nodes by the ports that Yosys knows for the cell, which are the Liberty's signal pins or the kit's Verilog ports (Q, CLK, D, RESET_B, VPWR, VGND, VPB, VNB for dfrtp_1), not the SPICE order (CLK, D, RESET_B, VGND, VNB, VPB, VPWR, Q), and it leaves the supply pins on unconnected nodes. This was tried with Yosys 0.69 on `build/sequencer/sequencer.v`.

## Drawn core

The core, input_conveyor (CC1 with Gb), is drawn flat by `layout/input_conveyor.tcl`, which places the kit's own Magic device procedures and draws every wire itself. `make layout` writes `build/layout/input_conveyor.gds`, and `make picture` redraws `doc/input_conveyor.png` from it. Each device's W, L and finger count sit in the table at the top of the script, and the rows below it give the placement, so you can re-size a device or add one there. Gb's pair (MN and MP) sits apart at the foot of the table. Note that the planted fault `tests/faults/pwell_to_vss.patch` edits MN's line, so it must be refreshed whenever MN or MP is re-sized.

Every finger leaves its terminals on a metal2 strap to the routing channel above its row (the lower row of the M1 to M4 array uses the channel below), where each net has one metal3 track. Nets that reach more than one channel, and every port, get a vertical metal4 spine near the middle of their straps, clear of the MIM capacitors, and the port labels sit at the top of those spines. M1 to M4 form one common-centroid array with dummies and a substrate ring, M7 and M8 are interdigitated in one n-well ring with M9 beside them, Gb's NMOS sits in an isolated p-well over deep n-well on vpw, and its PMOS in an n-well of its own on vnw.

`signoff run signoff/input_conveyor.toml` checks DRC, LVS and extraction and runs `core_stability`, the phase margin of CC1's follower loop on the extracted core, loaded by CC3's X at fb and by C1, Ga and CC2's Y at v1. `signoff extract signoff/input_conveyor.toml input_conveyor` runs the match alone in seconds. In `signoff/leoc.toml` the core is simulated from its extraction in every bench.

The figures below come from the `signoff run signoff/input_conveyor.toml` of the clean-clone run given under Using the project, on the extracted core. The loop gain is taken by double injection (a voltage and a current injection at the opened gates on X, combined as Middlebrook showed), which keeps the input pair's gate capacitance on X. The margin is the worst of codes 0, 16 and 31, which was code 0 at every corner, where Gb's lighter load on X lifts the loop's crossover. The note on the follower margin read high by voltage injection gives how the X stage's zero resistors were sized for it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_stability.phase_margin_deg | 64.0 | 76.5 | 50.7 |
| Unity gain at code 0 (MHz) | 2.34 | 1.84 | 2.71 |

| Figure | Value |
|---|---|
| input_conveyor.area_um2 | 41343 (229.2 x 180.4 um) |
| input_conveyor.wiring_fF | 1501 |

![Drawn core](doc/input_conveyor.png)

## Sequencer verification

The sequencer's RTL is checked in Icarus by two testbenches in `benches/sequencer/`, which the command bench `sequencer` (`benches/sequencer.tcl`) compiles with `iverilog -g2012` and runs. You can run it with `signoff sim signoff/leoc.toml sequencer`, or alone with `tclsh benches/sequencer.tcl`, which works in `build/sequencer_bench`. It takes about a second. The bench prints sequencer.failures, the sum of both testbenches' failures. When iverilog or vvp is missing, a testbench does not compile, or a testbench prints no closing line, it prints no figure and exits with an error, so the row fails. `.ci/run` installs Debian's iverilog package where Icarus is missing. The testbenches give the same results under that package's Icarus 12 as under the Icarus 13 of this machine.

`sequencer_tb` counts the rising clk edges from each release of pd, an edge at the instant of the release included. Clamp must fall on edge 14 and ready must rise on edge 28. A release that lands on a rising edge or 1 ns or less before it may lose that edge to the synchroniser, so there both outputs may come one edge later, but never one without the other. From its fixed seed it runs these trials:

| Trials | Release or pulse |
|---|---|
| 100 | release every 10 ns across the 1 us period |
| 32 | release 0 to 10 ns either side of each clock edge |
| 48 | pulses from 1 ps to 100 us, landing after ready, before clamp and between clamp and ready |
| 37 | pulses from 1 ps to 999 ns, most of them across edge 1, 2, 3, 14 or 28 |
| 121 | pd raised again at every edge from 1 to 30, on the edge, 1 ps either side and half a period after |
| 400 | random pulse lengths from 1 ps to 10 us, random phases and random stops |
| 3 | the first release, and a stay until edge 200 with the release after it |

In every trial both outputs must take their power-down values (clamp 1, ready 0) 1 ps after pd rises and hold them while pd is high. The counter's gated clock must not rise in power-down or after ready, the count must stay at zero in power-down and hold after ready, and neither output may be unknown after the first pd.

`reset_tb` starts six copies of the sequencer and first checks that every register is unknown. It then raises pd at 1 ns and holds it for 100 us, with the clock stopped low, stopped high, running with either level as pd rises, running and then stopped, and stopped and then started. Every output change, clock edge and 10 ns sample must show clamp at 1 and ready at 0.

| Testbench | Checks | Failures |
|---|---|---|
| sequencer_tb | 741 trials, 372 of them reaching ready | 0 |
| reset_tb | 60596 samples in six cases | 0 |

Both lines come from the sequencer bench of the clean-clone run given under Using the project. No release in that run lost its first edge, because Icarus applied every release that fell on an edge before that edge.

The planted fault `tests/faults/ready_early.patch` compares ready one count low, so ready rises on edge 27. The bench finds 388 failures with it (faults check of the clean-clone run under Results).

## Tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and their symbols, and the script that writes the tuning DAC's schematic |
| `netlist/` | the hand-written top level, `leoc.spice` |
| `model/` | the Verilog-A model |
| `layout/` | the Magic script that draws the core, and its picture script |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `flow/` | the sequencer's synthesis and SPICE conversion, its place-and-route script with the flow settings in `flow/sequencer/`, the crossing corners, the long records and the netlist comparison |
| `benches/` | ngspice deck templates and the Tcl benches that fill, run and measure them |
| `benches/sequencer/` | the sequencer's self-checking testbench and reset test in SystemVerilog, run in Icarus |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement procedures, with their inputs in `tests/cases/` |
| `doc/` | the datasheet with its plots and the script that makes them, the model guide, the design review table and one note for each design failure |

The schematics under `cells/` are the source of the leaf cells. Open one with `xschem --rcfile cells/xschemrc cells/NAME.sch`. Every device, or group of like devices, carries its sizing note beside it. The tuning DAC's schematic is the exception, because its two strings and switch trees are regular. It is written by `cells/tuning_dac.tcl` (`make schematics`), which computes each string segment's length from the tap ratio, so change the script and rerun it rather than editing that `.sch` file.

`make compare REVISION=R` netlists every leaf at revision R and in the working tree and compares each pair in Netgen with the kit's setup, which also checks that the port order is unchanged. The schematics were redrawn from a grid of devices that a writer script produced, and `make compare REVISION=bbfeb21` (the last revision with that writer) reports that every one of the ten cells matches.
