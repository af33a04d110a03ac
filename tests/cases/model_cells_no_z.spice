* Leaf cell headers for the cut core test, with the conveyor's Z port renamed
.subckt input_conveyor in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
.ends
.subckt conveyor y x zout pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss
.ends
