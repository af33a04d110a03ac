* Leoc whole-circuit response after wake-up
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/macro.inc
.include @CLOCK@

* Release pd at 2 us, tones start once ready has risen
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vlow tone 0 dc @LEVEL@ sin(@LEVEL@ 50m 10k 32u)
vhigh source tone dc 0 sin(0 50m 400k 32u)

.control
set num_threads=1
tran 0.05u 165u 0 0.05u
meas tran ready_at when v(ready)=0.9 rise=1
set nfreqs=41
let vo = v(out)
fourier 10k vo
.endc
.end
