* Flat core netlist for the Gb device finder test, written for the test
.subckt input_conveyor in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
X3 a mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4
X71 x1 vgn fb vpw sky130_fd_pr__nfet_01v8_lvt w=1.4 l=14
X72 fb vgp x1
+ vnw sky130_fd_pr__pfet_01v8_lvt w=9 l=14
X9 d2 x1 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
.ends
