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
ac dec 40 10 10meg
let gain = vdb(out)
wrdata response.txt gain
let ripple = vdb(vcm)
wrdata ripple.txt ripple
.endc
.end
