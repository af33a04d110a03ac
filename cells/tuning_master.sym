v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 700 80 700 {}
L 4 -80 -20 -80 700 {}
L 4 80 -20 80 700 {}
T {@symname} 0 710 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
L 4 -100 40 -80 40 {}
T {rst} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vtp dir=in}
L 4 -100 80 -80 80 {}
T {vtp} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vtn dir=in}
L 4 -100 120 -80 120 {}
T {vtn} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vgn_m dir=in}
L 4 -100 160 -80 160 {}
T {vgn_m} -75 152 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vgp_m dir=in}
L 4 -100 200 -80 200 {}
T {vgp_m} -75 192 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vpw dir=inout}
L 4 -100 240 -80 240 {}
T {vpw} -75 232 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vnw dir=inout}
L 4 -100 280 -80 280 {}
T {vnw} -75 272 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vbn dir=in}
L 4 -100 320 -80 320 {}
T {vbn} -75 312 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vbp dir=in}
L 4 -100 360 -80 360 {}
T {vbp} -75 352 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=vfn dir=in}
L 4 -100 400 -80 400 {}
T {vfn} -75 392 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=vfp dir=in}
L 4 -100 440 -80 440 {}
T {vfp} -75 432 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=vcn dir=in}
L 4 -100 480 -80 480 {}
T {vcn} -75 472 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=vbnd dir=in}
L 4 -100 520 -80 520 {}
T {vbnd} -75 512 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=vbpd dir=in}
L 4 -100 560 -80 560 {}
T {vbpd} -75 552 0 0 0.2 0.2 {}
B 5 97.5 597.5 102.5 602.5 {name=m dir=inout}
L 4 80 600 100 600 {}
T {m} 75 592 0 1 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=vdd dir=inout}
L 4 -100 640 -80 640 {}
T {vdd} -75 632 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=vss dir=inout}
L 4 -100 680 -80 680 {}
T {vss} -75 672 0 0 0.2 0.2 {}
