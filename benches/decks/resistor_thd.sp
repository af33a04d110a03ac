* Leoc resistor pair THD at 10 kHz and 0.1 V of swing
.include @HEADER@
.include @NETLIST@
.param code=@CODE@

vdd vdd 0 {vdd}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* Bias, DAC and a Gb pair with its far end held at vcm
vpd pd 0 0
xbias pd vgn vgp vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vcm vpw vnw vdd 0 bias
xdac code0 code1 code2 code3 code4 pd vcm vpw vnw vgn vgp vdd 0 0 0 0 0 0 vgn_m vgp_m tuning_dac
vcm vcm 0 {vdd/2}
vdrive a vcm dc 0 sin(0 0.1 10k)
xgb a b vgn vgp vpw vnw mos_resistor
vsense b vcm 0

* A second pair with both ends swinging and 14 mV between them, 90 degrees ahead
vcommon c vcm dc 0 sin(0 0.1 10k)
vdifference d c dc 0 sin(0 0.014 10k 0 0 90)
xcommon d e vgn vgp vpw vnw mos_resistor
vsense_common e c 0
cvgn vgn 0 40f
cvgp vgp 0 40f

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1

* Hold vcm at the balance point that CC4 would set
op
let level = v(vcm_ref)
alter vcm dc = $&level
op
let level = v(vcm_ref)
alter vcm dc = $&level
echo "level $&level"

* Take the current's spectrum over the last period
tran 0.1u 300u 0 0.1u
let current = i(vsense)
let common = i(vsense_common)
fourier 10k current
fourier 10k common
.endc
.end
