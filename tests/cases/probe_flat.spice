* Flat extracted cell: the X net's gates split into renamed fingers
.subckt wrapper in fb vdd vss
X0 a_1# x1 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X1 a_2# x1 t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X2 vdd x1 s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X3 x1 a_3# vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4
X4 x1 a_3# vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4
C0 x1 vss 2.1f
.ends wrapper
