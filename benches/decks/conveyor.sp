* Leoc conveyor operating point, rZ and Y range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/decks/block.inc
vy y 0 {vdd/2+0.05} ac 1
vz z 0 {vdd/2+0.05}

.control
set num_threads=1
op
print @m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm22.msky130_fd_pr__nfet_01v8_lvt[id]
dc vz @ZLOW@ @ZHIGH@ 0.01
wrdata rz.txt i(vz)
destroy all
save v(x) v(y) i(vsense) @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]
dc vy 0 @VDD@ 0.01
let offset = v(x) - v(y)
wrdata range.txt offset @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] i(vsense)
destroy all
save v(x) v(y) i(vz) i(vsense)
ac lin 3 95k 105k
let follow = v(x) / v(y)
let convey = i(vz) / i(vsense)
wrdata transfer.txt real(follow) imag(follow) real(convey) imag(convey)
.endc
.end
