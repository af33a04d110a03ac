* Leoc follower loop gain, one conveyor opened
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @PROBE@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/drive.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_probe
vpd pd 0 0
vclamp clamp 0 0
vin source drive dc 0

.control
set num_threads=1
ac dec 20 0.1 100meg
let loop = -v(@XNODE@) / v(xdut.probe_sense)
wrdata loop.txt real(loop) imag(loop)
.endc
.end
