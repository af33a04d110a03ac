* Leoc bench sources: supply, code pins, source and loads
vdd vdd 0 {vdd}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
cload out 0 2p
cvcm vcm 0 1p
rin source in 1k
