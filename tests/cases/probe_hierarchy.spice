* Two-level cell: a follower inside a wrapper, X net x1 at the wrapper
.subckt follower y x vdd vss
XMA d y t vss sky130_fd_pr__nfet_01v8_lvt l=4 w=20
XMB e x t vss sky130_fd_pr__nfet_01v8_lvt l=4 w=20
XMC vdd x s vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4
XMD x a vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=4 w=60
XR x xa vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends follower

.subckt wrapper in fb vdd vss
X1 in x1 vdd vss follower
XG x1 fb vss vss sky130_fd_pr__nfet_01v8_lvt l=6 w=1.4
.ends wrapper
