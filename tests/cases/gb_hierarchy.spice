* Hierarchical core netlist for the Gb device finder test, written for the test
.subckt input_conveyor in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
X1 in x1 v1 pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss conveyor
XGB x1 fb vgn vgp vpw vnw mos_resistor
.ends
