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
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
T {@symname} 0 250 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
L 4 -100 0 -80 0 {}
T {a} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b dir=inout}
L 4 -100 40 -80 40 {}
T {b} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vgn dir=in}
L 4 -100 80 -80 80 {}
T {vgn} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vgp dir=in}
L 4 -100 120 -80 120 {}
T {vgp} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vpw dir=inout}
L 4 -100 160 -80 160 {}
T {vpw} -75 152 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vnw dir=inout}
L 4 -100 200 -80 200 {}
T {vnw} -75 192 0 0 0.2 0.2 {}
