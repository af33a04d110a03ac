v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -30 -8 30 -8 {}
L 4 -30 8 30 8 {}
T {@symname} 0 50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -70 0 0 0.3 0.3 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout}
L 4 0 -60 0 -8 {}
T {top} 6 -56 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=bottom dir=inout}
L 4 0 8 0 60 {}
T {bottom} 6 40 0 0 0.2 0.2 {}
