* Leoc wake-up with a 100 mV input step
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/macro.inc
.include @CLOCK@

* Hold the input 100 mV above the common mode and release pd at 2 us
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vin source 0 dc {@LEVEL@+0.1}

.control
set num_threads=1
tran 0.05u 90u 0 0.05u
let vo = v(out)
let sgp = v(vdd) - v(xdut.xcore.vbp)
let sgpd = v(vdd) - v(xdut.xcore.vbpd)
wrdata wakeup.txt vo v(ready) v(pd) v(xdut.xcore.vbn) sgp v(xdut.xcore.vbnd) sgpd v(vcm) v(xdut.clamp)
.endc
.end
