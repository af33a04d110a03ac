v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS-C resistor Ga, pair scaled by sqrt(2)} 0 -160 0 0 0.6 0.6 {}
T {Written by cells/draw.tcl from mos_resistor_q.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}
C {iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {iopin.sym} -300 40 0 0 {name=p2 lab=b}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vgn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vgp}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vpw}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=2.21 L=14 nf=1 mult=1 ad=0.6409 as=0.6409 pd=5 ps=5 nrd=0.1312 nrs=0.1312 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vpw}
T {1.15 sqrt(2) times the G pair's NMOS, less the narrow-width weakening of its 1.4 um} -60 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MP W=14.64 L=14 nf=1 mult=1 ad=4.246 as=4.246 pd=29.86 ps=29.86 nrd=0.01981 nrs=0.01981 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vnw}
T {1.15 sqrt(2) times the G pair at the same L, where the extra 15% holds Q near 0.7 against the conveyors' lag} 280 60 0 0 0.25 0.25 {layer=4}
