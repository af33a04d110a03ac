v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 80 100 80 {}
L 4 -100 -40 -100 80 {}
L 4 100 -40 100 80 {}
T {@symname} 0 105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -70 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=y dir=in}
L 4 -120 0 -100 0 {}
T {y} -95 -8 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=x dir=inout}
L 4 -120 40 -100 40 {}
T {x} -95 32 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=z dir=out}
L 4 100 0 120 0 {}
T {z} 95 -8 0 1 0.2 0.2 {}
B 5 -72.5 97.5 -67.5 102.5 {name=pd dir=in}
L 4 -70 80 -70 100 {}
T {pd} -66 76 3 0 0.2 0.2 {}
B 5 -52.5 97.5 -47.5 102.5 {name=vbn dir=in}
L 4 -50 80 -50 100 {}
T {vbn} -46 76 3 0 0.2 0.2 {}
B 5 -32.5 97.5 -27.5 102.5 {name=vbp dir=in}
L 4 -30 80 -30 100 {}
T {vbp} -26 76 3 0 0.2 0.2 {}
B 5 -12.5 97.5 -7.5 102.5 {name=vfn dir=in}
L 4 -10 80 -10 100 {}
T {vfn} -6 76 3 0 0.2 0.2 {}
B 5 7.5 97.5 12.5 102.5 {name=vfp dir=in}
L 4 10 80 10 100 {}
T {vfp} 14 76 3 0 0.2 0.2 {}
B 5 27.5 97.5 32.5 102.5 {name=vcn dir=in}
L 4 30 80 30 100 {}
T {vcn} 34 76 3 0 0.2 0.2 {}
B 5 47.5 97.5 52.5 102.5 {name=vbnd dir=in}
L 4 50 80 50 100 {}
T {vbnd} 54 76 3 0 0.2 0.2 {}
B 5 67.5 97.5 72.5 102.5 {name=vbpd dir=in}
L 4 70 80 70 100 {}
T {vbpd} 74 76 3 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 52 0 1 0.2 0.2 {}
