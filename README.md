# Leoc

Leoc is a hard-macro baseband channel filter for a low-power IoT receiver on SKY130. It is a second-order Butterworth low-pass filter with a 100 kHz cutoff, built from positive second-generation current conveyors (CCII+), MOS-C resistors and two 30 pF MIM capacitors. Each conveyor's input stage uses two parallel LVT NMOS pairs, one of them driven through NMOS source followers biased by VC, with a single cascode mirror and a class AB X stage whose Z output is a cascoded replica. A 5-bit string DAC tunes the resistors, a beta multiplier biases the macro, and a small sequencer brings it out of power-down with a mid-supply clamp.

This is a first cut. It meets its main function at the typical corner on the schematic. It does not yet tune to 100 kHz at the slow, cold corner, and the model, the sequencer's own bench and flow, and three of the four planted faults are still to come (see `signoff/pending`).

## Block diagram

```
 in ─Y┌─────┐X── Gb ──┬── fb               code[4:0] ─> tuning_dac ─> vgn, vgp
      │ CC1 │         │                    pd ───────> bias, dac, conveyors, clamp
      └──Z──┘        X┌┴────┐              clk, pd ──> sequencer ─> clamp, ready
         │ v1         │ CC3 │ feedback follower
         ├─ C1 ─ vss  └──Y──┘
         ├─ Ga ─ vcm     │
       Y┌┴────┐X─ Gc ─ vcm
        │ CC2 │          │
        └──Z──┘──── v2 ──┴── C2 ─ vss
                    │
                   Y┌─────┐X──── out       output follower CC5, 2 pF load
                    │ CC5 │
                    └─────┘
 vcm_ref ─Y┌─────┐X──── vcm                 common-mode return CC4
           │ CC4 │
           └─────┘
```

CC1 conveys the input onto its X node, so Gb carries Gb·(in − fb) into v1, where C1 and Ga integrate it. CC2 conveys v1 across Gc and integrates Gc·v1 on C2. CC3 returns v2 to Gb, and CC5 buffers v2 to the out pin, so the input's feed-through on Gb never reaches the pin. CC4 holds vcm, to which Ga and Gc return. With C1 = C2 = C and Gb = Gc = G, the filter gives H(0) = 1, ω0 = G/C and Q = G/Ga, so Ga = √2·G sets the Butterworth Q.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_logic | supply | sequencer supply, joined to vdd at integration |
| in | analog in | signal about the vcm level |
| out | analog out | CC5's X node, for a load of 2 pF |
| vcm | analog out | DC reference for the driving stage, 1 pF load |
| code[4:0] | digital in | tuning code, static in operation, code 31 gives the most conductance |
| pd | digital in | power-down, active high |
| clk | digital in | 1 MHz clock for the wake-up count |
| ready | digital out | high from the 28th rising clk edge after pd falls |

Drive the input from a source referred to ground whose DC level is taken from vcm. The vcm pin carries -22.8 dB of the signal at 400 kHz (response bench of `signoff run signoff/leoc.toml`, schematic, tt), so a driver that follows it at signal frequencies adds that ripple to the input.

## Results

Every figure below comes from the schematic, simulated by one `signoff run signoff/leoc.toml` of this revision at each corner with the best code that each bench finds for itself. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Entries in bold miss their limit. At ss_cold the stability bench stops because the opened CC3 loop has no operating point, and the tuning step is not measured because the code below the best one has no passband.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Cutoff at the best code (kHz) | 95 to 105 | 97.6 (code 15) | **62.8** (code 31) | 97.8 (code 4) |
| DC gain (dB) | ±0.5 | +0.11 | -0.06 | +0.19 |
| Peaking (dB) | 0.5 or less | 0 | 0 | 0 |
| Active current (uA) | 45 or less at tt | 33.4 | 24.4 | 43.0 |
| Power-down current (uA) | 1 or less | 0.076 | 0.038 | 0.204 |
| Ready time (us) | 30 or less | 27.75 | 27.75 | 27.75 |
| Wake-up settling error (%) | 1 or less | 0.06 | 0.98 | 0.06 |
| Input noise, 1 to 100 kHz (uVrms) | 120 or less | 111.0 | **224.6** | 112.6 |
| THD at 10 kHz, 200 mVpp (dBc) | -40 or less | -42.5 | **-33.7** | -41.3 |
| THD, 5 mismatch samples (dBc) | -40 or less | -43.1 to -40.6 | not run | not run |
| Function error at 10 and 400 kHz (dB) | 1.5 or less | 0.41 | **5.56** | 0.75 |
| Follower phase margin (degrees) | 50 or more | 67.6 | **not measured** | 55.4 |
| Start-up settling (us) | 10 or less | 1.55 | 2.57 | 3.55 |
| Model cutoff error (%) | ±3 | **no model yet** | | |
| Sequencer bench, flow and slack | 0 failures, no violations, slack 0 or more | **not built yet** | | |
| Offset sigma, 30 samples (mV), stretch | 3 or less | 3.40 | not run | not run |
| THD at tt (dBc), stretch | -46 or less | -42.5 | | |
| X stage standby (uA) | 0.88 to 3.52 | 1.76 | 1.40 | 2.23 |
| Z replica standby (uA) | 0.77 to 3.06 | 1.53 | 1.11 | 2.02 |
| Z output resistance (MOhm) | 3 or more | 87 | 41 | 142 |
| Top of the Y range below vdd (V) | 0.25 or less | 0.18 | 0.23 | 0.20 |
| Loop excess phase at 105 kHz (degrees) | 6 or less | 2.6 | -1.1 | 3.2 |
| Tuning step beside the best code (%) | 6 or less | **6.9** | **not measured** | **7.4** |
| Gain at 4 MHz (dB) | -40 or less | -51.1 | -56.8 | -59.6 |
| Gain at 10 MHz (dB) | -40 or less | -61.5 | -64.2 | -77.4 |

The mismatch rows run five (distortion) and thirty (offset) fixed-seed samples at tt. The offset row and the -46 dBc distortion row are stretch rows and gate nothing. The rows below the specification's come from the Design review, which is kept in `doc/`.

## Using the project

You need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Yosys with read_slang, tclsh and GNU make. Sign-off uses the `signoff` command, which the project needs but does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` counts as signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the whole filter, with the sequencer, at the typical corner:

```
make tt
```

Pass the measurement tests:

```
make test
```

`make all` netlists the cells from their schematics, synthesises the sequencer and draws the core into `build/`. `make signoff` runs every bench at every corner (1788 s and 1849 s on 8 cores in the last two clean-clone CI runs), and `.ci/run` does the same from a clean clone after checking the tools. `make crossings` runs the short benches at the crossings of the supply, temperature and process ranges, outside CI.

## Drawn core

The core, input_conveyor (CC1 with Gb), is drawn flat by `layout/input_conveyor.tcl`, which places the kit's own Magic device procedures and draws every wire itself. `make layout` writes `build/layout/input_conveyor.gds`, and `make picture` redraws `doc/input_conveyor.png` from it. Each device's W, L and finger count sit in the table at the top of the script, and the rows below it give the placement, so you can re-size a device or add one there. Gb's pair (MN and MP) sits apart at the foot of the table. Note that the planted fault `tests/faults/pwell_to_vss.patch` edits MN's line, so it must be refreshed whenever MN or MP is re-sized.

Every finger leaves its terminals on a metal2 strap to the routing channel above its row (the lower row of the M1 to M4 array uses the channel below), where each net has one metal3 track. Nets that reach more than one channel, and every port, get a vertical metal4 spine near the middle of their straps, clear of the MIM capacitors, and the port labels sit at the top of those spines. M1 to M4 form one common-centroid array with dummies and a substrate ring, M7 and M8 are interdigitated in one n-well ring with M9 beside them, Gb's NMOS sits in an isolated p-well over deep n-well on vpw, and its PMOS in an n-well of its own on vnw.

`signoff run signoff/input_conveyor.toml` checks DRC, LVS and extraction and runs `core_stability`, the phase margin of CC1's follower loop on the extracted core, loaded by CC3's X at fb and by C1, Ga and CC2's Y at v1. `signoff extract signoff/input_conveyor.toml input_conveyor` runs the match alone in seconds. In `signoff/leoc.toml` the core is simulated from its extraction in every bench.

The figures below come from one `signoff run signoff/input_conveyor.toml` of this revision, on the extracted core. The margin is the worst of codes 0, 16 and 31, which was code 0 at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_stability.phase_margin_deg | 70.9 | 85.4 | 76.4 |
| Unity gain at code 0 (MHz) | 2.26 | 2.19 | 1.88 |

| Figure | Value |
|---|---|
| input_conveyor.area_um2 | 27298 (151.4 x 180.4 um) |
| input_conveyor.wiring_fF | 1250 |

![Drawn core](doc/input_conveyor.png)

## Tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, each drawn from its `.cell` description by `cells/draw.tcl` |
| `netlist/` | the hand-written top level, `leoc.spice` |
| `layout/` | the Magic script that draws the core, and its picture script |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `flow/` | the sequencer's synthesis and SPICE conversion, and the crossing corners |
| `benches/` | ngspice deck templates and the Tcl benches that fill, run and measure them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement procedures, with their inputs in `tests/cases/` |
| `doc/` | the design review table and one note for each design failure |

The schematics under `cells/` are written by `cells/draw.tcl` from the `.cell` files beside them (`make schematics`), so edit the description and redraw rather than editing the `.sch` file.
