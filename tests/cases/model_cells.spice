* Leaf cell headers for the cut core test
.subckt input_conveyor in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
.ends
.subckt conveyor y x z pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
.ends
