* Leoc tuning code search
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @GUESS@
.param code=0
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc @START@ ac 1

.option klu
.control
set num_threads=1
@STEPS@
.endc
.end
