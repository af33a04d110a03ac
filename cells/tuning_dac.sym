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
L 4 -80 800 80 800 {}
L 4 -80 -20 -80 800 {}
L 4 80 -20 80 800 {}
T {@symname} 0 810 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
L 4 -100 0 -80 0 {}
T {code0} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code1 dir=in}
L 4 -100 40 -80 40 {}
T {code1} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code2 dir=in}
L 4 -100 80 -80 80 {}
T {code2} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code3 dir=in}
L 4 -100 120 -80 120 {}
T {code3} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=code4 dir=in}
L 4 -100 160 -80 160 {}
T {code4} -75 152 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pd dir=in}
L 4 -100 200 -80 200 {}
T {pd} -75 192 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vcm dir=in}
L 4 -100 240 -80 240 {}
T {vcm} -75 232 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vpw dir=in}
L 4 -100 280 -80 280 {}
T {vpw} -75 272 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vnw dir=in}
L 4 -100 320 -80 320 {}
T {vnw} -75 312 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vgn dir=out}
L 4 -100 360 -80 360 {}
T {vgn} -75 352 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=vgp dir=out}
L 4 -100 400 -80 400 {}
T {vgp} -75 392 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=vdd dir=inout}
L 4 -100 440 -80 440 {}
T {vdd} -75 432 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=vss dir=inout}
L 4 -100 480 -80 480 {}
T {vss} -75 472 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=trial0 dir=in}
L 4 -100 520 -80 520 {}
T {trial0} -75 512 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=trial1 dir=in}
L 4 -100 560 -80 560 {}
T {trial1} -75 552 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=trial2 dir=in}
L 4 -100 600 -80 600 {}
T {trial2} -75 592 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=trial3 dir=in}
L 4 -100 640 -80 640 {}
T {trial3} -75 632 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=trial4 dir=in}
L 4 -100 680 -80 680 {}
T {trial4} -75 672 0 0 0.2 0.2 {}
B 5 -102.5 717.5 -97.5 722.5 {name=vgn_m dir=out}
L 4 -100 720 -80 720 {}
T {vgn_m} -75 712 0 0 0.2 0.2 {}
B 5 -102.5 757.5 -97.5 762.5 {name=vgp_m dir=out}
L 4 -100 760 -80 760 {}
T {vgp_m} -75 752 0 0 0.2 0.2 {}
