v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} 0 65 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -70 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
L 4 -100 0 -80 0 {}
T {a} -75 -8 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
L 4 80 0 100 0 {}
T {b} 75 -8 0 1 0.2 0.2 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vgn dir=in}
L 4 -40 40 -40 60 {}
T {vgn} -36 36 3 0 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vgp dir=in}
L 4 -40 -60 -40 -40 {}
T {vgp} -36 -36 0 0 0.2 0.2 {}
B 5 37.5 57.5 42.5 62.5 {name=vpw dir=inout}
L 4 40 40 40 60 {}
T {vpw} 44 36 3 0 0.2 0.2 {}
B 5 37.5 -62.5 42.5 -57.5 {name=vnw dir=inout}
L 4 40 -60 40 -40 {}
T {vnw} 44 -36 0 0 0.2 0.2 {}
