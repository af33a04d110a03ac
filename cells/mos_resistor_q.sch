v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS-C resistor Ga, pair scaled by sqrt(2)} -240 -420 0 0 0.5 0.5 {}
T {Forward-biased wells, as in the G pair.} -240 -370 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -240 -90 0 1 {name=p1 lab=a}
C {iopin.sym} 240 -90 0 0 {name=p2 lab=b}
C {ipin.sym} -240 40 0 0 {name=p3 lab=vgn}
C {ipin.sym} -240 -240 0 0 {name=p4 lab=vgp}
C {iopin.sym} -240 -280 0 1 {name=p5 lab=vpw}
C {iopin.sym} -240 -310 0 1 {name=p6 lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 1 0 {name=MP W=15.39 L=14 nf=1 mult=1 ad=4.463 as=4.463 pd=31.36 ps=31.36 nrd=0.01884 nrs=0.01884 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 3 0 {name=MN W=2.33 L=14 nf=1 mult=1 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 nrd=0.1245 nrs=0.1245 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -100 -180 -30 -180 {lab=a}
N -100 -90 -100 -180 {lab=a}
N -100 -20 -100 -90 {lab=a}
N -100 -20 -30 -20 {lab=a}
N -240 -90 -100 -90 {lab=a}
N 30 -180 100 -180 {lab=b}
N 100 -180 100 -90 {lab=b}
N 100 -90 100 -20 {lab=b}
N 30 -20 100 -20 {lab=b}
N 100 -90 240 -90 {lab=b}
N -240 -240 0 -240 {lab=vgp}
N 0 -240 0 -220 {lab=vgp}
N -240 40 0 40 {lab=vgn}
N 0 40 0 20 {lab=vgn}
N 0 -180 0 -140 {lab=vnw}
C {lab_pin.sym} 0 -140 0 1 {name=l1 lab=vnw}
N 0 -20 0 -60 {lab=vpw}
C {lab_pin.sym} 0 -60 0 1 {name=l2 lab=vpw}
N -240 -280 -200 -280 {lab=vpw}
C {lab_pin.sym} -200 -280 0 1 {name=l3 lab=vpw}
N -240 -310 -200 -310 {lab=vnw}
C {lab_pin.sym} -200 -310 0 1 {name=l4 lab=vnw}
T {MP: 1.13 sqrt(2) times the G pair at the same L,
where the extra 13% holds Q near 0.7 against
the conveyors' lag} 130 -270 0 0 0.2 0.2 {layer=4}
T {MN: 1.13 sqrt(2) times the G pair's NMOS, less
the narrow-width weakening of its 1.5 um} 130 30 0 0 0.2 0.2 {layer=4}
