* Leoc blocks in place with the loop cut at both Z outputs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @CUT@
.include @GUESS@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 v1 v2 z1 z2 leoc_cut
vpd pd 0 0
vclamp clamp 0 0

* Hold v1, v2 and both Z outputs at the filter's own levels
vin source 0 dc @IN@ ac 0
vv1 v1 0 dc @V1@ ac 0
vz1 z1 0 dc @V1@ ac 0
vv2 v2 0 dc @V2@ ac 0
vz2 z2 0 dc @V2@ ac 0
ix2 0 xdut.x2 dc 0 ac 0
icm 0 vcm dc 0 ac 0

.option klu
.control
set num_threads=1
op

* Print each pair's conductance and the levels
let gb = @m.xdut.@GBN@.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.@GBP@.msky130_fd_pr__pfet_01v8_lvt[gds]
let ga = @m.xdut.xga.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xga.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gc = @m.xdut.xgc.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xgc.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "block gb $&gb"
echo "block ga $&ga"
echo "block gc $&gc"
echo "block vcm $&v(vcm)"
echo "block v1 $&v(v1)"
echo "block v2 $&v(v2)"
echo "block out $&v(out)"
echo "block iz1 $&i(vz1)"
echo "block iz2 $&i(vz2)"

* Drive each source in turn, and push a current into x2 and into vcm
alter vin ac = 1
ac dec 10 1k 1meg
wrdata blocks_in.txt @VECTORS@
destroy all
alter vin ac = 0
alter vv1 ac = 1
ac dec 10 1k 1meg
wrdata blocks_v1.txt @VECTORS@
destroy all
alter vv1 ac = 0
alter vv2 ac = 1
ac dec 10 1k 1meg
wrdata blocks_v2.txt @VECTORS@
destroy all
alter vv2 ac = 0
alter ix2 ac = 1
ac dec 10 1k 1meg
wrdata blocks_x2.txt @VECTORS@
destroy all
alter ix2 ac = 0
alter icm ac = 1
ac dec 10 1k 1meg
wrdata blocks_cm.txt @VECTORS@
destroy all
alter icm ac = 0
alter vz1 ac = 1
ac dec 10 1k 1meg
wrdata blocks_z1.txt @VECTORS@
destroy all
alter vz1 ac = 0
alter vz2 ac = 1
ac dec 10 1k 1meg
wrdata blocks_z2.txt @VECTORS@
.endc
.end
