* Leoc distortion at 10 kHz and 200 mVpp out
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @GUESS@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc @LEVEL@ sin(@LEVEL@ @AMPLITUDE@ 10k)

.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 0.1u 300u 0 0.1u
let vo = v(out)
fourier 10k vo
.endc
.end
