* Leoc conveyor standby, rZ, Y range, transfers and THD
.include @HEADER@
.include @NETLIST@
.param code=@CODE@
.include @ROOT@/benches/decks/block.inc
.include @GUESS@
vy y 0 dc {vdd/2+0.05} ac 1 sin({vdd/2+0.05} 0.1 10k)
vz z 0 {vdd/2+0.05}

.option klu
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1

* Hold z at x, then 0.1 V above and below it
op
let level = v(x)
let high = level + 0.1
let low = level - 0.1
set zlevel = $&level
set zhigh = $&high
set zlow = $&low
alter vz dc = $zlevel
op
echo "standby at x"
print v(x) v(z) @m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm22.msky130_fd_pr__nfet_01v8_lvt[id] i(vz)
print v(xdut.zp) v(xdut.zn) @m.xdut.xmh.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[gm] v(xdut.vddc) v(xdut.s18) @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
alter vz dc = $zhigh
op
echo "standby above x"
print @m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm22.msky130_fd_pr__nfet_01v8_lvt[id] i(vz)
alter vz dc = $zlow
op
echo "standby below x"
print @m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm22.msky130_fd_pr__nfet_01v8_lvt[id] i(vz)
alter vz dc = $zlevel

* Sweep Y across the supply
echo "sweep of y"
save v(x) v(y) i(vsense) @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]
dc vy 0 @VDD@ 0.01
let offset = v(x) - v(y)
wrdata range.txt offset @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] i(vsense)
destroy all

* Take alpha and beta at 10 kHz and the lags at 105 kHz
save v(x) v(y) i(vz) i(vsense)
ac lin 20 10k 105k
let follow = v(x) / v(y)
let convey = i(vz) / i(vsense)
wrdata transfer.txt real(follow) imag(follow) real(convey) imag(convey)
destroy all

* Drive 200 mVpp at 10 kHz into Y
save v(x)
tran 0.05u 200u 0 0.05u
let vx = v(x)
fourier 10k vx
.endc
.end
