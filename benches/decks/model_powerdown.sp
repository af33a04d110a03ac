* Leoc analog core supply current in power-down
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 {vdd}
vclamp clamp 0 {vdd}
vin source 0 dc @IN@

.control
set num_threads=1
tran 0.1u 20u
let ianalog = -i(vdd)
meas tran powerdown avg ianalog from=10u to=20u
.endc
.end
