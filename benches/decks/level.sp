* Leoc signal common mode at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @GUESS@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc @START@

.option klu
.control
set num_threads=1

* Bias the source at the settled vcm
op
let level = v(vcm)
alter vin dc = $&level
op
print v(vcm)
.endc
.end
