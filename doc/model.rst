Verilog-A model
===============

`model/leoc.va` is a continuous-time model of the filter for ngspice. It has no events, so it needs none of the analog operators that OpenVAF compiles but gets wrong (cross, timer, transition, idtmod and absdelay). `make all` compiles it with OpenVAF into `build/model/leoc.osdi`, which you load in a deck with `pre_osdi` inside the `.control` block. The instance name must start with N.

::

   .model leoc_model leoc vcm0=0.92 c1=30.9p ...
   nleoc in out vcm pd vdd vss leoc_model

Every parameter comes from block runs of the transistor circuit at one corner and one code. The model bench fits them at the best code of its own corner and prints them, so you can copy a set from its log.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - in
     - signal input, draws no current
   * - out
     - output, an ideal source that already contains CC5, the 20 kOhm pin resistor and the 2 pF load
   * - vcm
     - common-mode output, CC4 behind its output impedance
   * - pd
     - power-down, high above half of vdd
   * - vdd, vss
     - supply, which carries only the power-down current

Equations
---------

The model holds the macro's signal nodes x1, fb, v1, x2 and v2, and its equations follow the architecture. Each follower is a source behind its X output impedance, x = vcm0 + alpha (y - vcm0) - zx i, where alpha is a gain with a first-order section and zx a resistance in series with an inductance. Gb joins x1 and fb, and Gc joins x2 and vcm. Each Z output copies its X stage's current into its integrator node through a Z/X gain with its own first-order section. That current is the pair's current plus the current into X's own node admittance (a conductance beside a series RC), because the Z replica copies the whole X stage. The node admittance is left off the X node itself, because the follower's gain and impedance were taken with it in place.

C1 and C2 are the whole node capacitances of v1 and v2, and each integrator node has its Z output's resistance rZ. Ga returns v1's current into vcm. vcm is CC4's source vcm_ref behind CC4's output impedance, and vcm_ref carries a high-pass share of in, v1 and v2, which the signal on the resistors' channels couples into it through their shared gate and well lines. The first cut of the model, without this coupling and without the X node's share of the Z current, missed the cutoff by 6.5% at tt (see the note on the model fitted to conveyor gains alone).

The input-referred noise is a voltage source in series with in, with a white density vn and a flicker corner fk. While pd is high the Z outputs stop, out sits at vcm0 and the supply draws ipd.

Parameters
----------

The table gives each group with its figures at tt, code 16, from `signoff sim signoff/leoc.toml model --corner tt` on the circuit before the wider tuning range. The figures in this guide were not rerun on the present circuit, whose G pairs are 7% wider and whose Ga is 2% smaller; the datasheet's model table gives the present model bench at each corner.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
     - tt
   * - vcm0
     - DC level of vcm and of every signal node (V)
     - 0.920
   * - c1, c2
     - node capacitances of v1 and v2 (F)
     - 30.87 p, 30.24 p
   * - ga, gb, gc
     - resistor pairs at the operating point (S)
     - 34.05 u, 20.86 u, 20.90 u
   * - rz1, rz2
     - Z output resistances of CC1 and CC2 (Ohm)
     - 116 M, 123 M
   * - a1, a2, a3 with a1p to a3p
     - X/Y gains of CC1 to CC3 and their pole time constants (s)
     - 1.0005 to 1.0006, 52 n to 55 n
   * - b1, b2 with b1z, b2z
     - Z/X gains of CC1 and CC2 and their zero time constants (s)
     - 0.984 and 0.983, 0.8 n and 16 n
   * - gx1, cx1, tx1 and gx2, cx2, tx2
     - X node conductance (S), capacitance (F) and its series time constant (s)
     - 100 n, 2.68 p, 95 n and 56 n, 2.39 p, 122 n
   * - rx1, lx1 to rx3, lx3
     - X output impedances of CC1 to CC3 (Ohm, H)
     - 61 to 81, 1.33 m to 1.78 m
   * - rcm, lcm
     - CC4's output impedance (Ohm, H)
     - 61, 0.71 m
   * - kin, kv1, kv2 with kint, kv1t, kv2t
     - high-frequency coupling of in, v1 and v2 to vcm_ref and its time constant (s)
     - 0.040, 0.114, 0.050 with 1.9 u to 2.0 u
   * - a5, a5p
     - gain from v2 to out and its pole time constant (s)
     - 1.0004, 129 n
   * - vn, fk
     - input-referred white density (V/sqrt(Hz)) and flicker corner (Hz)
     - 227 n, 773
   * - ipd
     - supply current while pd is high (A)
     - 64.7 n

Every section takes a lag as a pole and a lead as a zero, so a parameter left at zero removes that section. vpdw, the width of the pd threshold, is the one parameter that no run sets.

Block runs
----------

The model bench (`benches/model.tcl`) finds the best code with the code search and then makes three transistor runs at that code.

The filter run (`benches/decks/model_filter.sp`) gives the transistors' AC response, their input-referred noise from 1 kHz to 100 kHz and the operating levels of in, v1 and v2. It is the reference that the model is compared with. The noise level and corner are fitted to this spectrum so that the total over the band is kept and the two halves of the band in ln f are matched.

The block run (`benches/decks/model_blocks.sp`) takes the analog core with its loop cut at both Z outputs. CC1's Z output moves from v1 to a port of its own, and so does CC2's, and sources hold v1, v2 and both Z outputs at the filter's own levels, so every block keeps its loads and its operating point. Seven AC runs each drive one source or push one current.

.. list-table::
   :header-rows: 1

   * - Run
     - Drives
     - Gives
   * - in
     - the input
     - with the v2 run, CC1's and CC3's X/Y gain and X impedance, CC1's Z current split into Gb's share and the X node's, and in's coupling to vcm
   * - v2
     - v2
     - CC5's gain, C2 without CC2's Z output, and v2's coupling to vcm
   * - v1
     - v1
     - with the x2 run, CC2's X/Y gain and X impedance and its Z current split, C1 without CC1's Z output, and v1's coupling to vcm
   * - x2
     - a current into x2
     - see the v1 run
   * - cm
     - a current into vcm
     - CC4's output impedance
   * - z1, z2
     - each Z output
     - its output resistance (rZ) and capacitance

G of each pair is the sum of its two devices' gds at the operating point. Each section takes its gain at 1 kHz and its phase at 100 kHz, where the impedances and couplings are fitted too. rZ and each X node's conductance are taken at 1 kHz. The power-down run (`benches/decks/model_powerdown.sp`) holds pd and the clamp high for 20 us and averages the analog core's vdd current over its last 10 us. The sequencer is not in it.

Agreement
---------

The model bench prints model.cutoff_error_pct, the model's cutoff against the transistors' at the same corner and code, which the specification holds within 3%. It also prints the error with the X/Y lags, the Z/X leads (the Z/X sections and the X node capacitances) or both turned off, and the model's figures beside the transistors'. Q and f0 come from a least-squares second-order fit of each response's magnitude up to 1.5 times its cutoff. The figures below come from `signoff sim signoff/leoc.toml model` at each corner, with the input conveyor drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Best code
     - 16
     - 23
     - 9
   * - Cutoff, model and transistors (kHz)
     - 100.87, 101.15
     - 98.77, 99.19
     - 99.79, 99.48
   * - Cutoff error (cutoff_error_pct)
     - -0.27%
     - -0.42%
     - +0.31%
   * - Error without the X/Y lags
     - -5.68%
     - -7.59%
     - -4.00%
   * - Error without the Z/X leads
     - +5.66%
     - +6.13%
     - +6.03%
   * - Error without both
     - +0.39%
     - -0.87%
     - +1.81%
   * - Q, model and transistors
     - 0.667, 0.677
     - 0.654, 0.662
     - 0.666, 0.670
   * - DC gain, model and transistors (dB)
     - 0.0383, 0.0383
     - 0.0352, 0.0351
     - 0.0493, 0.0488
   * - Peaking, model and transistors (dB)
     - 0, 0
     - 0, 0
     - 0, 0
   * - Input noise, 1 kHz to 100 kHz, model and transistors (uVrms)
     - 72.62, 72.61
     - 55.49, 55.48
     - 91.25, 91.24
   * - Analog core's power-down current, model and transistors (uA)
     - 0.065, 0.065
     - 0.011, 0.011
     - 0.279, 0.279
   * - Bench time (s)
     - 42
     - 44
     - 41

The lags and the leads each move the cutoff by 4 to 8%, in opposite directions, so the error with both turned off stays under 2%. Either one alone breaks the 3% row. The noise and the power-down current agree by construction, because the model takes them from the same runs. The bench times are those of `signoff sim` with one ngspice thread, tt and ss_cold running side by side.

Records
-------

Two make targets use the model for records that CI does not make. Each runs at tt through `signoff sim` on `flow/records.toml` and keeps its log in `build/model`.

`make model-codes` fits the model at each of the 32 codes, every code from its own settled state, and prints the model's cutoff beside the transistors'. Its last run took 11.4 minutes. The model's cutoff fell 0.25 to 0.85% under the transistors' at every code, and its DC gain and Q moved smoothly with the code.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 4
     - 8
     - 12
     - 16
     - 20
     - 24
     - 28
     - 31
   * - Model cutoff (kHz)
     - 62.60
     - 69.64
     - 78.15
     - 88.46
     - 100.87
     - 115.78
     - 133.72
     - 154.40
     - 171.49
   * - Transistors' cutoff (kHz)
     - 63.13
     - 70.14
     - 78.60
     - 88.83
     - 101.15
     - 116.09
     - 134.21
     - 155.29
     - 172.28
   * - Error (%)
     - -0.85
     - -0.72
     - -0.57
     - -0.42
     - -0.27
     - -0.27
     - -0.37
     - -0.57
     - -0.46
   * - Model Q
     - 0.637
     - 0.644
     - 0.651
     - 0.659
     - 0.667
     - 0.676
     - 0.685
     - 0.695
     - 0.704
   * - Model DC gain (dB)
     - 0.052
     - 0.048
     - 0.045
     - 0.041
     - 0.038
     - 0.036
     - 0.033
     - 0.031
     - 0.030

`make model-noise` fits the model at the best code and sweeps its noise from 10 Hz to 10 MHz. The model's input-referred density is white with one flicker corner, so it keeps the transistors' total over 1 kHz to 100 kHz but not the shape of their density, which it meets within 12% at 1 kHz, 10 kHz and 100 kHz.

.. list-table::
   :header-rows: 1

   * - Density (nV/sqrt(Hz))
     - 10 Hz
     - 100 Hz
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - Model, referred to in
     - 2006
     - 670
     - 302
     - 235
     - 228
     - 227
   * - Transistors, referred to in
     - not run
     - not run
     - 342
     - 223
     - 258
     - not run
   * - Model, at out
     - 2015
     - 673
     - 303
     - 236
     - 163
     - 3.1

The model's fit gives vn = 227 nV/sqrt(Hz) and fk = 773 Hz. Its input noise is 72.62 uVrms from 1 kHz to 100 kHz (the transistors' 72.61) and 74.2 uVrms from 10 Hz to 100 kHz, and out carries 78.8 uVrms from 10 Hz to 10 MHz. Below 1 kHz the flicker term is extrapolated, because the transistors' .noise run that it is fitted to starts at 1 kHz. The last run of `make model-noise` took 41 s.

What the model leaves out
-------------------------

The model is small-signal in every block. It holds no distortion, no slewing, no clamp action on v1 and v2, no supply current while active and no sequencer. The resistors do not follow their gate or well lines, and the conveyor terms are those of the code at which the bench fitted them. Out is an ideal source fitted with the 2 pF pin load, so another load does not change it.
