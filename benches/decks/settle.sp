* Leoc settled state after wake-up
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core

* Release pd at 2 us and the clamp at 10 us, as the sequencer does
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vclamp clamp 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vin source 0 dc @LEVEL@

.control
set num_threads=1
tran 0.05u 60u 59u 0.05u uic
set filetype=ascii
write settle.raw
.endc
.end
