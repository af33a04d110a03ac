* Leoc CC1 follower loop gain, drawn core opened at the gates on X
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* Loading stages, bias and DAC from their schematics
.include @ROOT@/build/cells/conveyor.spice
.include @ROOT@/build/cells/integrator_capacitor.spice
.include @ROOT@/build/cells/feedback_conveyor.spice
.include @ROOT@/build/cells/mos_resistor.spice
.include @ROOT@/build/cells/mos_resistor_q.spice
.include @ROOT@/build/cells/bias.spice
.include @ROOT@/build/cells/tuning_dac.spice

* Supply, bias and tuning code
vdd vdd 0 {vdd}
vpd pd 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vcm vpw vnw vdd 0 bias
xdac code0 code1 code2 code3 code4 pd vcm vpw vnw vgn vgp vdd 0 0 0 0 0 0 vgn_m vgp_m tuning_dac
vcm vcm 0 {vdd/2+0.05}
vin in 0 {vdd/2+0.05}

* Core with its wells on the well bias
xdut in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 input_conveyor_probe

* Next stage: CC3's X at fb; C1, Ga and CC2's Y at v1
* CC3's Y and CC2's Z sit on vcm, so the filter's own loop stays open.
xcc3 vcm fb pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 feedback_conveyor
xc1 v1 0 integrator_capacitor
xga v1 vcm vgn vgp vpw vnw mos_resistor_q
xcc2 v1 x2 vcm pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 conveyor
xgc x2 vcm vgn vgp vpw vnw mos_resistor

.control
set num_threads=1
@STEPS@
.endc
.end
