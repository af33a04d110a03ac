* Leoc small-signal response at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc {vdd/2} ac 1

.control
set num_threads=1

* Bias the source at the settled vcm
op
let level = v(vcm)
alter vin dc = $&level
op
print @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]

* Print each pair's conductance, the offsets and the capacitors
let gb = @m.xdut.xcc1.xgb.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcc1.xgb.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ga = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gc = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let v1_offset = v(xdut.v1) - v(vcm)
let v2_offset = v(xdut.v2) - v(vcm)
let c1 = @c.xdut.xc1.c1[capacitance] + 20e-15
let c2 = @c.xdut.xc2.c1[capacitance] + 20e-15
echo "pair gb $&gb"
echo "pair ga $&ga"
echo "pair gc $&gc"
echo "pair v1_offset $&v1_offset"
echo "pair v2_offset $&v2_offset"
echo "pair c1 $&c1"
echo "pair c2 $&c2"
set gbv = $&gb
set gav = $&ga
set gcv = $&gc
set c1v = $&c1
set c2v = $&c2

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
destroy all

ac dec 40 10 10meg
let gain = vdb(out)
wrdata response.txt gain
let ripple = vdb(vcm)
wrdata ripple.txt ripple
.endc
.end
