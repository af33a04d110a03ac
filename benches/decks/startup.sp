* Leoc bias start-up
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=16 ramp=@RAMP@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp supply 0 leoc_core
vclamp clamp 0 0
vin source 0 dc {vdd/2}

* Start from zero, either on a steady supply or on one that ramps in 10 us
* with pd following it, as the macro requires, and release pd at 20 us.
vramp supply 0 pwl(0 {vdd*(1-ramp)} 10u {vdd} 100u {vdd})
vpd pd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd} 20u {vdd} 20.002u 0)

.control
set num_threads=1
save @m.xdut.xbias.xma.msky130_fd_pr__nfet_01v8[id] v(xdut.vcm_ref) v(pd) v(supply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnd) v(xdut.vbpd)
tran 0.02u 60u 0 0.02u uic
let sgp = v(supply) - v(xdut.vbp)
let sgpd = v(supply) - v(xdut.vbpd)
wrdata startup.txt @m.xdut.xbias.xma.msky130_fd_pr__nfet_01v8[id] v(xdut.vcm_ref) v(xdut.vbn) sgp v(xdut.vbnd) sgpd
.endc
.end
