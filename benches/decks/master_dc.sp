* Leoc tuning master at every trial code, m held mid-ramp
* The code steps through a transient, because Newton's method finds no
* operating point for these blocks at the slow, cold corner.
.include @HEADER@
.include @NETLIST@
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven en 0 pwl(0 0 0.5u 0 0.502u {vdd})
vrst rst 0 0
.include @CODES@

* Bias, vcm and vref as in the macro, and the DAC's master trees
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vcm vpw vnw vdd 0 bias
xcc4 vcm_ref vcm pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 vcm_buffer
xcc6 vcm_ref vref pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 output_conveyor
xdac code0 code1 code2 code3 code4 pd vref vpw vnw vgn vgp vdd 0 code0 code1 code2 code3 code4 vgn_m vgp_m tuning_dac
cvcm vcm 0 1p

* Loop reference and master
xref en vref vtp vtn vth vtr vdd 0 tuning_reference
xmaster en rst vtp vtn vgn_m vgp_m vpw vnw vbn vbp vfn vfp vcn vbnd vbpd m vdd 0 tuning_master

* Hold m half-way up a ramp that meets the threshold
bhold hold 0 v = v(vtn) + 0.5 * (v(vth) - v(vtr))
vm m hold 0

* Filter resistor 10 mV above vcm, for G at each code
xg ga vcm vgn vgp vpw vnw mos_resistor
vg ga vcm 0.01

.control
set num_threads=1
@STEPS@
.endc
.end
