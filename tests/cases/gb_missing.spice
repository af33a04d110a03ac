* Flat core netlist without its PMOS, written for the Gb device finder test
.subckt input_conveyor in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
X71 x1 vgn fb vpw sky130_fd_pr__nfet_01v8_lvt w=1.4 l=14
.ends
