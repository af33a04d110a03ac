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
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
T {@symname} 0 370 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=m dir=in}
L 4 -100 0 -80 0 {}
T {m} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vth dir=in}
L 4 -100 40 -80 40 {}
T {vth} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vtr dir=in}
L 4 -100 80 -80 80 {}
T {vtr} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=en dir=in}
L 4 -100 120 -80 120 {}
T {en} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=az dir=in}
L 4 -100 160 -80 160 {}
T {az} -75 152 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=strobe dir=in}
L 4 -100 200 -80 200 {}
T {strobe} -75 192 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=dec dir=out}
L 4 -100 240 -80 240 {}
T {dec} -75 232 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vdd dir=inout}
L 4 -100 280 -80 280 {}
T {vdd} -75 272 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vss dir=inout}
L 4 -100 320 -80 320 {}
T {vss} -75 312 0 0 0.2 0.2 {}
