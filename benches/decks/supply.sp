* Leoc supply current in power-down and after wake-up
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc
.include @ROOT@/benches/decks/macro.inc
.include @CLOCK@

* Hold pd for 30 us with the clock running, then release it
vpd pd 0 pwl(0 {vdd} 30u {vdd} 30.002u 0)
vin source 0 dc @LEVEL@

.control
set num_threads=1
tran 0.05u 100u 0 0.05u
let ianalog = -i(vdd)
let ilogic = -i(vlogic)
meas tran analog_pd avg ianalog from=15u to=30u
meas tran logic_pd avg ilogic from=15u to=30u
meas tran analog_on avg ianalog from=70u to=100u
meas tran logic_on avg ilogic from=70u to=100u
meas tran ready_at when v(ready)=0.9 rise=1
.endc
.end
