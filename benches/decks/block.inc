* One conveyor with its bias, the DAC and Gc on X
vdd vdd 0 {vdd}
vpd pd 0 0
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vcm vpw vnw vdd 0 bias
xdac code0 code1 code2 code3 code4 pd vcm vpw vnw vgn vgp vdd 0 0 0 0 0 0 vgn_m vgp_m tuning_dac
xdut y x z pd vbn vbp vfn vfp vcn vbnd vbpd vdd 0 conveyor
vsense x xg 0
xgc xg vcm vgn vgp vpw vnw mos_resistor
vcm vcm 0 {vdd/2+0.05}
