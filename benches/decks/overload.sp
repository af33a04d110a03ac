* Leoc overload to each rail and recovery
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/macro.inc
.include @CLOCK@

* Release pd at 2 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

* Hold the input at the settled level around the overload
vlevel level 0 dc @LEVEL@

* Drive in to vdd, then to vss, with 100 ns edges
vover source level pwl(0 0 @RISE@ 0 @HIGH_FROM@ @HIGH@ @HIGH_TO@ @HIGH@ @LOW_FROM@ @LOW@ @LOW_TO@ @LOW@ @END@ 0)

.control
set num_threads=1
save v(in) v(out) v(vcm) v(ready) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.fb) v(xdut.xcore.x2)
tran 0.05u @STOP@ 0 0.05u
meas tran ready_at when v(ready)=0.9 rise=1
wrdata overload.txt v(out) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.fb) v(xdut.xcore.x2) v(in) v(vcm)
.endc
.end
