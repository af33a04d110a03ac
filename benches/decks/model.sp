* Leoc Verilog-A model response, noise and power-down current
.param vdd=@VDD@
.param code=@CODE@
.temp @TEMP@
.include @ROOT@/benches/decks/common.inc

.model leoc_model leoc
@PARAMETERS@
nleoc in out vcm pd vdd 0 leoc_model
vpd pd 0 0
vin source 0 dc @IN@ ac 1

.control
pre_osdi @OSDI@
set num_threads=1
op
echo "model out $&v(out)"
echo "model vcm $&v(vcm)"

* Sweep the response
ac dec 40 10 10meg
let gain = vdb(out)
wrdata @NAME@_response.txt gain
destroy all

* Take the input-referred noise
noise v(out) vin dec 50 1k 100k 1
setplot noise1
wrdata @NAME@_noise.txt inoise_spectrum
setplot noise2
print inoise_total
destroy all

* Raise pd
alter vpd dc = @VDD@
op
let supply = -i(vdd)
echo "model powerdown $&supply"
@EXTRA@
.endc
.end
