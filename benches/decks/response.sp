* Leoc small-signal response at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @GUESS@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc @START@ ac 1
iprobe1 0 xdut.v1 dc 0 ac 0
iprobe2 0 xdut.v2 dc 0 ac 0
iprobe3 0 xdut.fb dc 0 ac 0
iprobe4 0 xdut.x2 dc 0 ac 0

.option klu
.control
set num_threads=1

* Bias the source at the settled vcm
op
let level = v(vcm)
alter vin dc = $&level
op
print @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]

* Print each pair's conductance, the offsets and the capacitors
let gb = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gds]
let ga = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gc = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let v1_offset = v(xdut.v1) - v(vcm)
let v2_offset = v(xdut.v2) - v(vcm)
echo "pair gb $&gb"
echo "pair ga $&ga"
echo "pair gc $&gc"
echo "pair v1_offset $&v1_offset"
echo "pair v2_offset $&v2_offset"
* Each array holds 16 equal units
let mim1 = 16 * @c.xdut.xc1.xc1.c1[capacitance]
let mim2 = 16 * @c.xdut.xc2.xc1.c1[capacitance]
echo "pair mim1 $&mim1"
echo "pair mim2 $&mim2"

* Print the small-signal parameters of each resistor device
let value = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "device gb_n_gm $&value"
let value = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "device gb_n_gds $&value"
let value = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "device gb_n_gmbs $&value"
let value = @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "device gb_p_gm $&value"
let value = @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "device gb_p_gds $&value"
let value = @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "device gb_p_gmbs $&value"
let value = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "device ga_n_gm $&value"
let value = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "device ga_n_gds $&value"
let value = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "device ga_n_gmbs $&value"
let value = @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "device ga_p_gm $&value"
let value = @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "device ga_p_gds $&value"
let value = @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "device ga_p_gmbs $&value"
let value = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "device gc_n_gm $&value"
let value = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "device gc_n_gds $&value"
let value = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gmbs]
echo "device gc_n_gmbs $&value"
let value = @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "device gc_p_gm $&value"
let value = @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "device gc_p_gds $&value"
let value = @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "device gc_p_gmbs $&value"
echo "dc in $&v(in)"
echo "dc x1 $&v(xdut.xcc1.x1)"
echo "dc fb $&v(xdut.fb)"
echo "dc v1 $&v(xdut.v1)"
echo "dc x2 $&v(xdut.x2)"
echo "dc vcm $&v(vcm)"
echo "dc v2 $&v(xdut.v2)"
set gbv = $&gb
set gav = $&ga
set gcv = $&gc

* Take C1 and C2 as node capacitances from a current into each node
* Two frequencies well above the cutoff separate the node's own capacitance from
* the loop's term, which falls as 1/f.
alter vin ac = 0
alter iprobe1 ac = 1
ac lin 3 1meg 2meg
let w = 2 * pi * real(frequency)
let susceptance = imag(1 / v(xdut.v1))
let c1 = (susceptance[0] * w[0] - susceptance[2] * w[2]) / (w[0] * w[0] - w[2] * w[2])
echo "pair c1 $&c1"
set c1v = $&c1
destroy all
alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac lin 3 1meg 2meg
let w = 2 * pi * real(frequency)
let susceptance = imag(1 / v(xdut.v2))
let c2 = (susceptance[0] * w[0] - susceptance[2] * w[2]) / (w[0] * w[0] - w[2] * w[2])
echo "pair c2 $&c2"
set c2v = $&c2
destroy all
alter iprobe2 ac = 0
alter vin ac = 1

* Take the conveyor gains at 10 kHz as node ratios
ac lin 1 10k 10k
let w = 2 * pi * 1e4
let alpha1 = mag(v(xdut.xcc1.x1) / v(in))
let alpha2 = mag(v(xdut.x2) / v(xdut.v1))
let alpha3 = mag(v(xdut.fb) / v(xdut.v2))
let ix1 = $gbv * (v(xdut.xcc1.x1) - v(xdut.fb))
let iz1 = $gav * (v(xdut.v1) - v(vcm)) + j(w * $c1v) * v(xdut.v1)
let ix2 = $gcv * (v(xdut.x2) - v(vcm))
let iz2 = j(w * $c2v) * v(xdut.v2)
let beta1 = mag(iz1 / ix1)
let beta2 = mag(iz2 / ix2)
echo "pair alpha1 $&alpha1"
echo "pair alpha2 $&alpha2"
echo "pair alpha3 $&alpha3"
echo "pair beta1 $&beta1"
echo "pair beta2 $&beta2"
let re = real(v(in))
let im = imag(v(in))
echo "ac in $&re $&im"
let re = real(v(xdut.xcc1.x1))
let im = imag(v(xdut.xcc1.x1))
echo "ac x1 $&re $&im"
let re = real(v(xdut.fb))
let im = imag(v(xdut.fb))
echo "ac fb $&re $&im"
let re = real(v(xdut.v1))
let im = imag(v(xdut.v1))
echo "ac v1 $&re $&im"
let re = real(v(xdut.x2))
let im = imag(v(xdut.x2))
echo "ac x2 $&re $&im"
let re = real(v(vcm))
let im = imag(v(vcm))
echo "ac vcm $&re $&im"
let re = real(v(xdut.v2))
let im = imag(v(xdut.v2))
echo "ac v2 $&re $&im"
let re = real(v(out))
let im = imag(v(out))
echo "ac out $&re $&im"
destroy all

* Sweep the node phasors with a current into fb, then into x2
* Each of these runs and the input's own give two equations at every
* frequency, which split a follower's X/Y gain from its X output impedance.
alter vin ac = 0
alter iprobe3 ac = 1
ac dec 40 10 20meg
wrdata phasors_fb.txt real(v(in)) imag(v(in)) real(v(xdut.xcc1.x1)) imag(v(xdut.xcc1.x1)) real(v(xdut.fb)) imag(v(xdut.fb)) real(v(xdut.v1)) imag(v(xdut.v1)) real(v(xdut.x2)) imag(v(xdut.x2)) real(v(xdut.v2)) imag(v(xdut.v2)) real(v(vcm)) imag(v(vcm)) real(v(out)) imag(v(out))
destroy all
alter iprobe3 ac = 0
alter iprobe4 ac = 1
ac dec 40 10 20meg
wrdata phasors_x2.txt real(v(in)) imag(v(in)) real(v(xdut.xcc1.x1)) imag(v(xdut.xcc1.x1)) real(v(xdut.fb)) imag(v(xdut.fb)) real(v(xdut.v1)) imag(v(xdut.v1)) real(v(xdut.x2)) imag(v(xdut.x2)) real(v(xdut.v2)) imag(v(xdut.v2)) real(v(vcm)) imag(v(vcm)) real(v(out)) imag(v(out))
destroy all
alter iprobe4 ac = 0
alter vin ac = 1

* Sweep the response and the node phasors from the input
ac dec 40 10 20meg
let gain = vdb(out)
wrdata response.txt gain
wrdata phasors_input.txt real(v(in)) imag(v(in)) real(v(xdut.xcc1.x1)) imag(v(xdut.xcc1.x1)) real(v(xdut.fb)) imag(v(xdut.fb)) real(v(xdut.v1)) imag(v(xdut.v1)) real(v(xdut.x2)) imag(v(xdut.x2)) real(v(xdut.v2)) imag(v(xdut.v2)) real(v(vcm)) imag(v(vcm)) real(v(out)) imag(v(out))
let ripple = vdb(vcm)
wrdata ripple.txt ripple
destroy all

* Sweep the stopband at 200 points a decade
* A hump of Q 5 then reads within 0.02 dB of its top.
ac dec 200 1meg 20meg
let gain = vdb(out)
wrdata stopband.txt gain
.endc
.end
