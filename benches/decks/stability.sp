* Leoc follower loop gain, one conveyor opened
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @PROBE@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_probe
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc {vdd/2}

* Help the operating point from scratch
* At ss_cold the opened copies find no operating point with the default solver
* alone, so KLU and a 1 TOhm shunt on every node are used; the shunts move no
* bias current by more than a few pA.
.option klu rshunt=1e12

.control
set num_threads=1

* Bias the source at the settled vcm
op
let level = v(vcm)
alter vin dc = $&level

ac dec 20 0.1 100meg
let loop = -v(@XNODE@) / v(@SENSE@)
wrdata loop.txt real(loop) imag(loop)
.endc
.end
