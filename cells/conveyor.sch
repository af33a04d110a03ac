v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII+ conveyor, dual NMOS input pair and class AB X stage} 0 -160 0 0 0.6 0.6 {}
T {Written by cells/draw.tcl from conveyor.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}
C {ipin.sym} -300 0 0 0 {name=p1 lab=y}
C {iopin.sym} -300 40 0 0 {name=p2 lab=x}
C {opin.sym} -300 80 0 0 {name=p3 lab=z}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pd}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vfn}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vfp}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vcn}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbnd}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vbpd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vddc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {regular-VT header, cuts LVT leakage in power-down} -60 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=M1 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {direct pair, W.L 80 um2 for offset and flicker} 280 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=M2 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {direct pair, W.L 80 um2 for offset and flicker} 620 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M5 W=7 L=4 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {direct tail, 3.5 bias units, 1.75 uA, because the shifted pair is off at vcm when cold} 960 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=M23 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode keeps the direct pair off the mirror nodes near vdd} 1300 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M24 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode keeps the direct pair off the mirror nodes near vdd} 1640 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M10 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vddc}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=ys}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {level-shift follower, wide for the smallest shift} -60 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=M11 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l29 sig_type=std_logic lab=ys}
C {lab_pin.sym} 320 260 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {follower sink, half a bias unit, 0.25 uA} 280 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=M12 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l33 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 660 260 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 290 0 1 {name=l35 sig_type=std_logic lab=xs}
C {lab_pin.sym} 700 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {level-shift follower, wide for the smallest shift} 620 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=M13 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l37 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1000 260 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {follower sink, half a bias unit, 0.25 uA} 960 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 260 0 0 {name=M3 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 230 0 1 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 260 0 0 {name=l42 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1380 290 0 1 {name=l43 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1380 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {shifted pair, matched to the direct pair} 1300 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=M4 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1680 260 0 0 {name=l46 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1720 290 0 1 {name=l47 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1720 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {shifted pair, matched to the direct pair} 1640 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {shifted tail, one bias unit, 0.5 uA} -60 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=M7 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 550 0 1 {name=l53 sig_type=std_logic lab=m7}
C {lab_pin.sym} 320 520 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 360 490 0 1 {name=l55 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 360 520 0 1 {name=l56 sig_type=std_logic lab=vddc}
T {mirror, W.L 80 um2 for offset and flicker} 280 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=M9 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 550 0 1 {name=l57 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 660 520 0 0 {name=l58 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 700 490 0 1 {name=l59 sig_type=std_logic lab=m7}
C {lab_pin.sym} 700 520 0 1 {name=l60 sig_type=std_logic lab=vddc}
T {mirror cascode, holds M7 drain at the M8 level} 620 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=M8 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 520 0 0 {name=l62 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1040 490 0 1 {name=l63 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1040 520 0 1 {name=l64 sig_type=std_logic lab=vddc}
T {mirror, W.L 80 um2 for offset and flicker} 960 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 520 0 0 {name=M18 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 550 0 1 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 520 0 0 {name=l66 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1380 490 0 1 {name=l67 sig_type=std_logic lab=s18}
C {lab_pin.sym} 1380 520 0 1 {name=l68 sig_type=std_logic lab=vddc}
T {battery feed, 0.5 uA; LVT so it stays saturated under its degeneration at ff_hot} 1300 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1700 520 0 0 {name=R18 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 490 0 0 {name=l69 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1700 550 0 0 {name=l70 sig_type=std_logic lab=s18}
C {lab_pin.sym} 1680 520 0 0 {name=l71 sig_type=std_logic lab=vss}
T {degeneration, 0.1 V at 0.5 uA, cuts the feed's noise into node a} 1640 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M16 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l72 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 780 0 0 {name=l73 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 20 750 0 1 {name=l74 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=vddc}
T {floating battery, replica in the bias sets the standby} -60 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 780 0 0 {name=M17 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l76 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 780 0 0 {name=l77 sig_type=std_logic lab=vfn}
C {lab_pin.sym} 360 810 0 1 {name=l78 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 780 0 1 {name=l79 sig_type=std_logic lab=vss}
T {floating battery, replica in the bias sets the standby} 280 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 780 0 0 {name=M19 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l80 sig_type=std_logic lab=b}
C {lab_pin.sym} 660 780 0 0 {name=l81 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 700 810 0 1 {name=l82 sig_type=std_logic lab=s19}
C {lab_pin.sym} 700 780 0 1 {name=l83 sig_type=std_logic lab=vss}
T {battery return, 0.5 uA; LVT so it stays saturated under its degeneration at ff_hot} 620 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1020 780 0 0 {name=R19 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 750 0 0 {name=l84 sig_type=std_logic lab=s19}
C {lab_pin.sym} 1020 810 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 780 0 0 {name=l86 sig_type=std_logic lab=vss}
T {degeneration, 0.12 V at 0.5 uA, cuts the return's noise into node b} 960 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l87 sig_type=std_logic lab=b}
C {lab_pin.sym} 1340 780 0 0 {name=l88 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1380 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {holds the pull-down gates off in power-down} 1300 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 780 0 0 {name=M14 W=75 L=2.5 nf=1 mult=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 780 0 0 {name=l92 sig_type=std_logic lab=a}
C {lab_pin.sym} 1720 750 0 1 {name=l93 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1720 780 0 1 {name=l94 sig_type=std_logic lab=vddc}
T {X push, W/L 30 pushes Gc's current at the top of the Y range; L 2.5 um keeps node a fast} 1640 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M15 W=16 L=5.1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1040 0 0 {name=l96 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1070 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l98 sig_type=std_logic lab=vss}
T {X pull, W/L cut as far as M14's was raised, so the standby stays at the battery's set point} -60 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1040 0 0 {name=CA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l99 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 1070 0 0 {name=l100 sig_type=std_logic lab=a}
T {Miller, push path} 280 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 680 1040 0 0 {name=RA W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 1010 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 1070 0 0 {name=l102 sig_type=std_logic lab=xa}
C {lab_pin.sym} 660 1040 0 0 {name=l103 sig_type=std_logic lab=vss}
T {moves the Miller zero into the left half-plane; longer gives a pole pair near 5 MHz at ff_hot} 620 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1040 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l104 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 1070 0 0 {name=l105 sig_type=std_logic lab=b}
T {Miller, pull path} 960 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1360 1040 0 0 {name=RB W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1010 0 0 {name=l106 sig_type=std_logic lab=x}
C {lab_pin.sym} 1360 1070 0 0 {name=l107 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1340 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as RA} 1300 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1040 0 0 {name=MZA W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 1 {name=l109 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1680 1040 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 1070 0 1 {name=l111 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1720 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {follower of X, about 0.1 uA (the sink's 0.25 uA less the diode feed), sets the push cascode gate one VGS below X} 1640 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MZS W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l113 sig_type=std_logic lab=zs}
C {lab_pin.sym} -20 1300 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {follower sink, half a bias unit, 0.25 uA} -60 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=MZF W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1330 0 1 {name=l117 sig_type=std_logic lab=zg}
C {lab_pin.sym} 320 1300 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 1270 0 1 {name=l119 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 360 1300 0 1 {name=l120 sig_type=std_logic lab=vddc}
T {diode feed, 0.13 uA; L 8 um because a 1 um wide pfet_01v8 carries twice its share of a unit} 280 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1300 0 0 {name=MZD W=0.42 L=12 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l121 sig_type=std_logic lab=zg}
C {lab_pin.sym} 660 1300 0 0 {name=l122 sig_type=std_logic lab=zg}
C {lab_pin.sym} 700 1330 0 1 {name=l123 sig_type=std_logic lab=zs}
C {lab_pin.sym} 700 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {narrow diode lifts the pull cascode gate, so zn sits about 0.3 V below X} 620 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1300 0 0 {name=M21 W=75 L=2.5 nf=1 mult=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 1 {name=l125 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1000 1300 0 0 {name=l126 sig_type=std_logic lab=a}
C {lab_pin.sym} 1040 1270 0 1 {name=l127 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1040 1300 0 1 {name=l128 sig_type=std_logic lab=vddc}
T {Z replica of M14} 960 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1300 0 0 {name=M25 W=160 L=2 nf=1 mult=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 1 {name=l129 sig_type=std_logic lab=z}
C {lab_pin.sym} 1340 1300 0 0 {name=l130 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1380 1270 0 1 {name=l131 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1380 1300 0 1 {name=l132 sig_type=std_logic lab=vddc}
T {Z cascode, wide for a small VSG, so zp sits about 0.25 V above X and M21 sees nearly M14's VDS} 1300 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=M26 W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l133 sig_type=std_logic lab=z}
C {lab_pin.sym} 1680 1300 0 0 {name=l134 sig_type=std_logic lab=zg}
C {lab_pin.sym} 1720 1330 0 1 {name=l135 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1720 1300 0 1 {name=l136 sig_type=std_logic lab=vss}
T {Z cascode, wide for a small VGS, so zn sits near M15's VDS} 1640 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M22 W=16 L=5.1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 sig_type=std_logic lab=zn}
C {lab_pin.sym} -20 1560 0 0 {name=l138 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1590 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Z replica of M15} -60 1620 0 0 0.25 0.25 {layer=4}
