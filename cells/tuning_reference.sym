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
L 4 -80 320 80 320 {}
L 4 -80 -20 -80 320 {}
L 4 80 -20 80 320 {}
T {@symname} 0 330 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vref dir=inout}
L 4 -100 40 -80 40 {}
T {vref} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vtp dir=out}
L 4 -100 80 -80 80 {}
T {vtp} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vtn dir=out}
L 4 -100 120 -80 120 {}
T {vtn} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vth dir=out}
L 4 -100 160 -80 160 {}
T {vth} -75 152 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vtr dir=out}
L 4 -100 200 -80 200 {}
T {vtr} -75 192 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vdd dir=inout}
L 4 -100 240 -80 240 {}
T {vdd} -75 232 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vss dir=inout}
L 4 -100 280 -80 280 {}
T {vss} -75 272 0 0 0.2 0.2 {}
