* Leoc tuning loop through its five trials
.include @HEADER@
.include @NETLIST@
.include @CONTROLS@
vdd vdd 0 {vdd}

* Bias, vcm and vref as in the macro
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vcm vpw vnw vdd 0 bias
xcc4 vcm_ref vcm pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 vcm_buffer
xcc6 vcm_ref vref pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 output_conveyor
cvcm vcm 0 1p

* DAC with the filter's trees at the reset code and the master's on the trial code
xdac vdd vdd vdd vdd vdd pd vref vpw vnw vgn vgp vdd 0 trial0 trial1 trial2 trial3 trial4 vgn_m vgp_m tuning_dac
xgb gb vcm vgn vgp vpw vnw mos_resistor
xgc gc vcm vgn vgp vpw vnw mos_resistor
vgb gb vcm 0
vgc gc vcm 0

* Trial code from the successive approximation below, with 2 ns edges
vt0 trial0_step 0 dc 0
vt1 trial1_step 0 dc 0
vt2 trial2_step 0 dc 0
vt3 trial3_step 0 dc 0
vt4 trial4_step 0 dc {vdd}
rt0 trial0_step trial0 1k
rt1 trial1_step trial1 1k
rt2 trial2_step trial2 1k
rt3 trial3_step trial3 1k
rt4 trial4_step trial4 1k
ct0 trial0 0 1p
ct1 trial1 0 1p
ct2 trial2 0 1p
ct3 trial3 0 1p
ct4 trial4 0 1p

* Loop blocks
xref en vref vtp vtn vth vtr vdd 0 tuning_reference
xmaster en rst vtp vtn vgn_m vgp_m vpw vnw vbn vbp vfn vfp vcn vbnd vbpd m vdd 0 tuning_master
xcomp m vth vtr en az strobe dec vdd 0 tuning_comparator
cdec dec 0 10f

.control
set num_threads=1
@STEPS@
.endc
.end
