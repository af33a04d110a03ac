* Leoc resistor window at the best code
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

.option klu
.control
set num_threads=1

* Settle the best code
op
let level = v(vcm)
alter vin dc = $&level
op

* Print each device's overdrive from its own threshold
let gb_a = v(xdut.xcc1.x1)
let gb_b = v(xdut.fb)
let ga_a = v(xdut.v1)
let ga_b = v(vcm)
let gc_a = v(xdut.x2)
let gc_b = v(vcm)
let vgn = v(xdut.vgn)
let vgp = v(xdut.vgp)
let gb_n = vgn - min(gb_a, gb_b) - @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[vth]
let ga_n = vgn - min(ga_a, ga_b) - @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
let gc_n = vgn - min(gc_a, gc_b) - @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
let gb_p = max(gb_a, gb_b) - vgp - abs(@m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[vth])
let ga_p = max(ga_a, ga_b) - vgp - abs(@m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[vth])
let gc_p = max(gc_a, gc_b) - vgp - abs(@m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "window overdrive_gb_n $&gb_n"
echo "window overdrive_gb_p $&gb_p"
echo "window overdrive_ga_n $&ga_n"
echo "window overdrive_ga_p $&ga_p"
echo "window overdrive_gc_n $&gc_n"
echo "window overdrive_gc_p $&gc_p"

* Print each pair's PMOS share
let gb_share = @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gds] / (@m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gds])
let ga_share = @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] / (@m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gds])
let gc_share = @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] / (@m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds])
echo "window pmos_share_gb $&gb_share"
echo "window pmos_share_ga $&ga_share"
echo "window pmos_share_gc $&gc_share"

* Print the well bias and its junction current
let pwell = v(xdut.vpw) - v(vcm)
let nwell = v(vcm) - v(xdut.vnw)
echo "window pwell_bias $&pwell"
echo "window nwell_bias $&nwell"
let jp = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jp = jp + @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jp = jp + @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jp = jp + @m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jp = jp + @m.xdut.xdac.xmdn0.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xdac.xmdn0.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jp = jp + @m.xdut.xdac.xmdn1.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xdac.xmdn1.msky130_fd_pr__nfet_01v8_lvt[ibs]
let jn = @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jn = jn + @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jn = jn + @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jn = jn + @m.xdut.xbias.xmr2.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xbias.xmr2.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jn = jn + @m.xdut.xdac.xmdp0.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xdac.xmdp0.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jn = jn + @m.xdut.xdac.xmdp1.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xdac.xmdp1.msky130_fd_pr__pfet_01v8_lvt[ibs]
let jgb = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[ibs]
echo "window pwell_junction $&jp"
echo "window nwell_junction $&jn"
echo "window gb_nmos_junction $&jgb"

* Print the string currents
let string_n = 2 * @m.xdut.xdac.xmdn0.msky130_fd_pr__nfet_01v8_lvt[id]
let string_p = 2 * @m.xdut.xdac.xmdp0.msky130_fd_pr__pfet_01v8_lvt[id]
echo "window string_n $&string_n"
echo "window string_p $&string_p"
.endc
.end
