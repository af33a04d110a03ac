* Leoc top level

* Analog core with the integrator reset as a pin
.subckt leoc_core in out vcm code0 code1 code2 code3 code4 pd clamp vdd vss
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vref vpw vnw vdd vss bias
* The master trees idle on code 0 until the tuning loop drives them
xdac code0 code1 code2 code3 code4 pd vref vpw vnw vgn vgp vdd vss vss vss vss vss vss vgn_m vgp_m tuning_dac

* First integrator: CC1 with Gb, C1 and Ga
xcc1 in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss input_conveyor
xc1 v1 vss integrator_capacitor
xga v1 vcm vgn vgp vpw vnw mos_resistor_q

* Second integrator: CC2 across Gc into C2
xcc2 v1 x2 v2 pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss conveyor
xgc x2 vcm vgn vgp vpw vnw mos_resistor
xc2 v2 vss integrator_capacitor

* Feedback follower CC3 drives Gb only
* It has no Z branch, whose replica devices on nodes a and b gave its loop a
* resonance near 4.5 MHz that reached the pin through CC3's input devices.
xcc3 v2 fb pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss feedback_conveyor

* Output follower CC5 keeps the input's feed-through on Gb off the pin;
* it has no Z branch and its own compensation for the 2 pF pin load
xcc5 v2 out_drive pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss output_conveyor

* Pin series resistor, 20 kOhm
* It takes the 2 pF pin load off CC5's loop above 4 MHz and rolls off the
* follower loops' peaking near 5 MHz; at 400 kHz it costs 0.01 dB.
xrout out_drive out vss sky130_fd_pr__res_high_po w=0.35 l=19

* Common-mode return CC4, a follower with a stronger X stage and no Z branch
xcc4 vcm_ref vcm pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss vcm_buffer

* Reference follower CC6 takes the tuning DAC's threshold diodes and the
* well-bias diodes off vcm, whose conductance would otherwise double CC4's
* load and let the signal ride on vcm
xcc6 vcm_ref vref pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss output_conveyor

xclamp clamp pd v1 v2 out vcm vdd vss clamp

* Estimated loads of the routes between blocks, 0.1 fF/um of routing
* The drawn core's own wiring comes from its extraction, so none stands for it.
cw_v1 v1 vss 20f
cw_v2 v2 vss 20f
cw_fb fb vss 15f
cw_x2 x2 vss 5f
cw_vcm vcm vss 30f
cw_vref vref vss 30f
cw_out out vss 10f
cw_out_drive out_drive vss 5f
cw_in in vss 10f
cw_vgn vgn vss 40f
cw_vgp vgp vss 40f
cw_vpw vpw vss 40f
cw_vnw vnw vss 40f
.ends leoc_core

* Macro with the wake-up sequencer
.subckt leoc in out vcm code0 code1 code2 code3 code4 pd clk ready vdd vdd_logic vss
xcore in out vcm code0 code1 code2 code3 code4 pd clamp vdd vss leoc_core
xseq clk pd clamp ready vdd_logic vss sequencer
cw_clamp clamp vss 10f
.ends leoc
