v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator reset and power-down clamp} 0 -160 0 0 0.6 0.6 {}
T {Written by cells/draw.tcl from clamp.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clamp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 80 0 0 {name=p3 lab=v1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=v2}
C {iopin.sym} -300 160 0 0 {name=p5 lab=out}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCLAMPN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum, long L for low leakage} -60 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MCLAMPP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, long L for low leakage} 280 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MPDN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum, long L for low leakage} 620 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPDP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l13 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum, long L for low leakage} 960 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=MV1N W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {on-resistance for 30 pF in a few us, L=0.5 for leakage} 1300 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MV1P W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l21 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {long L cuts the off leakage near vdd at ff_hot} 1640 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MV2N W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=v2}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {on-resistance for 30 pF in a few us, L=0.5 for leakage} -60 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=MV2P W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l29 sig_type=std_logic lab=v2}
C {lab_pin.sym} 320 260 0 0 {name=l30 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 360 230 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {long L cuts the off leakage near vdd at ff_hot} 280 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MOUTN W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 260 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 290 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as the reset switch} 620 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 260 0 0 {name=MOUTP W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 290 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 260 0 0 {name=l38 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1040 230 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {same as the reset switch} 960 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MKEEPSP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l41 sig_type=std_logic lab=keeper_top}
C {lab_pin.sym} 1340 260 0 0 {name=l42 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1380 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum switch, carries under 0.1 uA} 1300 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=MKEEPP0 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l45 sig_type=std_logic lab=keeper_p1}
C {lab_pin.sym} 1680 260 0 0 {name=l46 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 230 0 1 {name=l47 sig_type=std_logic lab=keeper_top}
C {lab_pin.sym} 1720 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 1640 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MKEEPP1 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=keeper_p2}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=keeper_p1}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} -60 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=MKEEPP2 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 550 0 1 {name=l53 sig_type=std_logic lab=keeper_p3}
C {lab_pin.sym} 320 520 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 490 0 1 {name=l55 sig_type=std_logic lab=keeper_p2}
C {lab_pin.sym} 360 520 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 280 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MKEEPP3 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 550 0 1 {name=l57 sig_type=std_logic lab=keeper_p4}
C {lab_pin.sym} 660 520 0 0 {name=l58 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 490 0 1 {name=l59 sig_type=std_logic lab=keeper_p3}
C {lab_pin.sym} 700 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 620 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=MKEEPP4 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l61 sig_type=std_logic lab=keeper_p5}
C {lab_pin.sym} 1000 520 0 0 {name=l62 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 490 0 1 {name=l63 sig_type=std_logic lab=keeper_p4}
C {lab_pin.sym} 1040 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 960 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=MKEEPP5 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 550 0 1 {name=l65 sig_type=std_logic lab=keeper_p6}
C {lab_pin.sym} 1340 520 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 490 0 1 {name=l67 sig_type=std_logic lab=keeper_p5}
C {lab_pin.sym} 1380 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 1300 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=MKEEPP6 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l69 sig_type=std_logic lab=keeper_p7}
C {lab_pin.sym} 1680 520 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 490 0 1 {name=l71 sig_type=std_logic lab=keeper_p6}
C {lab_pin.sym} 1720 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} 1640 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MKEEPP7 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 750 0 1 {name=l75 sig_type=std_logic lab=keeper_p7}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {centres vcm at tt, total L sets the ff current} -60 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MKEEPN0 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 780 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 810 0 1 {name=l79 sig_type=std_logic lab=keeper_n1}
C {lab_pin.sym} 360 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 280 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=MKEEPN1 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l81 sig_type=std_logic lab=keeper_n1}
C {lab_pin.sym} 660 780 0 0 {name=l82 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 810 0 1 {name=l83 sig_type=std_logic lab=keeper_n2}
C {lab_pin.sym} 700 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 620 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=MKEEPN2 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l85 sig_type=std_logic lab=keeper_n2}
C {lab_pin.sym} 1000 780 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 810 0 1 {name=l87 sig_type=std_logic lab=keeper_n3}
C {lab_pin.sym} 1040 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 960 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MKEEPN3 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l89 sig_type=std_logic lab=keeper_n3}
C {lab_pin.sym} 1340 780 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 810 0 1 {name=l91 sig_type=std_logic lab=keeper_n4}
C {lab_pin.sym} 1380 780 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 1300 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MKEEPN4 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l93 sig_type=std_logic lab=keeper_n4}
C {lab_pin.sym} 1680 780 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 810 0 1 {name=l95 sig_type=std_logic lab=keeper_n5}
C {lab_pin.sym} 1720 780 0 1 {name=l96 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 1640 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MKEEPN5 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=keeper_n5}
C {lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1070 0 1 {name=l99 sig_type=std_logic lab=keeper_n6}
C {lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} -60 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MKEEPN6 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l101 sig_type=std_logic lab=keeper_n6}
C {lab_pin.sym} 320 1040 0 0 {name=l102 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 1070 0 1 {name=l103 sig_type=std_logic lab=keeper_n7}
C {lab_pin.sym} 360 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 280 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=MKEEPN7 W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l105 sig_type=std_logic lab=keeper_n7}
C {lab_pin.sym} 660 1040 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 1070 0 1 {name=l107 sig_type=std_logic lab=keeper_bottom}
C {lab_pin.sym} 700 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {W=0.42 at L=20 has no valid ss model bin} 620 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=MKEEPSN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=l109 sig_type=std_logic lab=keeper_bottom}
C {lab_pin.sym} 1000 1040 0 0 {name=l110 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 1070 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum switch, carries under 0.1 uA} 960 1100 0 0 0.25 0.25 {layer=4}
