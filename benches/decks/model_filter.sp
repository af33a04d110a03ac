* Leoc transistor response and input noise for the model bench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/leoc.spice
.include @GUESS@
.param code=@CODE@
.include @ROOT@/benches/decks/common.inc

xdut in out vcm code0 code1 code2 code3 code4 pd clamp vdd 0 leoc_core
vpd pd 0 0
vclamp clamp 0 0
vin source 0 dc @START@ ac 1

* The default solver, because KLU breaks .noise
.control
set num_threads=1

* Bias the source at the settled vcm
op
let level = v(vcm)
alter vin dc = $&level
op
echo "level in $&v(in)"
echo "level v1 $&v(xdut.v1)"
echo "level v2 $&v(xdut.v2)"
echo "level vcm $&v(vcm)"
echo "level out $&v(out)"

* Sweep the response
ac dec 40 10 10meg
let gain = vdb(out)
wrdata filter_response.txt gain
destroy all

* Take the input-referred noise
noise v(out) vin dec 50 1k 100k 1
setplot noise1
wrdata filter_noise.txt inoise_spectrum
setplot noise2
print inoise_total
.endc
.end
