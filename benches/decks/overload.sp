* Leoc overload to each rail and recovery
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/macro.inc
.include @CLOCK@

* Reference macro with the same tone and no overload
xref inref outref vcmref code0 code1 code2 code3 code4 pd clkref readyref vdd vdd_logic 0 leoc
rinref tone inref 1k
cloadref outref 0 2p
cvcmref vcmref 0 1p
rclkref clock clkref 100

* Release pd at 2 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

* Start the tone as the overload ends
vtone tone 0 dc @LEVEL@ sin(@LEVEL@ 50m 10k @END@)

* Drive in to vdd, then to vss, with 100 ns edges
vover source tone pwl(0 0 @RISE@ 0 @HIGH_FROM@ @HIGH@ @HIGH_TO@ @HIGH@ @LOW_FROM@ @LOW@ @LOW_TO@ @LOW@ @END@ 0)

.control
set num_threads=1
save v(in) v(out) v(outref) v(vcm) v(ready) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.fb) v(xdut.xcore.x2)
tran 0.05u @STOP@ 0 0.05u
meas tran ready_at when v(ready)=0.9 rise=1
let difference = v(out) - v(outref)
wrdata overload.txt difference v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.fb) v(xdut.xcore.x2) v(outref) v(in) v(vcm)
.endc
.end
