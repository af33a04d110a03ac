v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up and replica references} 0 -160 0 0 0.6 0.6 {}
T {Written by cells/draw.tcl from bias.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vgn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vgp}
C {opin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbp}
C {opin.sym} -300 200 0 0 {name=p6 lab=vfn}
C {opin.sym} -300 240 0 0 {name=p7 lab=vfp}
C {opin.sym} -300 280 0 0 {name=p8 lab=vcn}
C {opin.sym} -300 320 0 0 {name=p9 lab=vbnd}
C {opin.sym} -300 360 0 0 {name=p10 lab=vbpd}
C {opin.sym} -300 400 0 0 {name=p11 lab=vcm_ref}
C {ipin.sym} -300 440 0 0 {name=p12 lab=vcm}
C {opin.sym} -300 480 0 0 {name=p13 lab=vpw}
C {opin.sym} -300 520 0 0 {name=p14 lab=vnw}
C {iopin.sym} -300 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vddb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {regular-VT header} -60 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pd inverter} 280 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pd inverter} 620 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MA W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {bias unit, 0.5 uA} 960 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {four units, sets the multiplier} 1300 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RS W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l21 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1700 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sets 0.5 uA with the 1:4 pair} 1640 60 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MC W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 20 260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {PMOS bias unit} -60 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 260 0 0 {name=MD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 260 0 0 {name=l29 sig_type=std_logic lab=mb}
C {lab_pin.sym} 360 230 0 1 {name=l30 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 360 260 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {PMOS bias unit} 280 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=MP W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 1 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 260 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 230 0 1 {name=l34 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 700 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {vbp diode, one unit} 620 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=MQ W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 260 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l39 sig_type=std_logic lab=vss}
T {feeds the vbp diode} 960 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MFD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l40 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1340 260 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 230 0 1 {name=l42 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1380 260 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {PMOS bias unit on vbp, keeps kicks on the degenerated lines out of the multiplier} 1300 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=MAD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l44 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1680 260 0 0 {name=l45 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 1720 290 0 1 {name=l46 sig_type=std_logic lab=sad}
C {lab_pin.sym} 1720 260 0 1 {name=l47 sig_type=std_logic lab=vss}
T {vbnd diode, matches M19} 1640 320 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RAD W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l48 sig_type=std_logic lab=sad}
C {lab_pin.sym} 0 550 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches the M19 degeneration} -60 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=MQD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l51 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 320 520 0 0 {name=l52 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 360 550 0 1 {name=l53 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 360 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {feeds the vbpd diode, matches M19} 280 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 680 520 0 0 {name=RQD W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 490 0 0 {name=l55 sig_type=std_logic lab=sqd}
C {lab_pin.sym} 680 550 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l57 sig_type=std_logic lab=vss}
T {matches the M19 degeneration} 620 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 520 0 0 {name=MPD W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l58 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1000 520 0 0 {name=l59 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1040 490 0 1 {name=l60 sig_type=std_logic lab=spd}
C {lab_pin.sym} 1040 520 0 1 {name=l61 sig_type=std_logic lab=vddb}
T {vbpd diode, matches M18} 960 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1360 520 0 0 {name=RPD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 490 0 0 {name=l62 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1360 550 0 0 {name=l63 sig_type=std_logic lab=spd}
C {lab_pin.sym} 1340 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches the M18 degeneration} 1300 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MU1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l65 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 1680 520 0 0 {name=l66 sig_type=std_logic lab=su}
C {lab_pin.sym} 1720 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pulls vfp down with the start-up kick; the gates on vfp hold too much charge for its 0.25 uA} 1640 580 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MU2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} -20 780 0 0 {name=l70 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 810 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pulls vbpd down with the start-up kick, for the same reason} -60 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MO8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l73 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} 320 780 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 810 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {power-down clamp} 280 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=MO9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 810 0 1 {name=l77 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 660 780 0 0 {name=l78 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 750 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {power-down clamp} 620 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l81 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1000 780 0 0 {name=l82 sig_type=std_logic lab=su}
C {lab_pin.sym} 1040 810 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {start-up kick} 960 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 780 0 0 {name=CS model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 750 0 0 {name=l85 sig_type=std_logic lab=su}
C {lab_pin.sym} 1360 810 0 0 {name=l86 sig_type=std_logic lab=pdb}
T {kicks the multiplier on the rising pdb edge} 1300 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MS3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l87 sig_type=std_logic lab=su}
C {lab_pin.sym} 1680 780 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {releases the kick once biased} 1640 840 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MS5 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l91 sig_type=std_logic lab=sm}
C {lab_pin.sym} -20 1040 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1010 0 1 {name=l93 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 20 1040 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {holds the kick on while vbn is low, so the zero-current state has no DC solution either} -60 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=MS6 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l95 sig_type=std_logic lab=su}
C {lab_pin.sym} 320 1040 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 1010 0 1 {name=l97 sig_type=std_logic lab=sm}
C {lab_pin.sym} 360 1040 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {second of the stack, a weak pull-up that MS3 overrides once biased} 280 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l99 sig_type=std_logic lab=su}
C {lab_pin.sym} 660 1040 0 0 {name=l100 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 1070 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
T {no kick in power-down} 620 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1040 0 0 {name=MF1 W=15 L=4 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l103 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1000 1040 0 0 {name=l104 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1040 1010 0 1 {name=l105 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1040 1040 0 1 {name=l106 sig_type=std_logic lab=vddb}
T {replica of M14 at a quarter} 960 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1040 0 0 {name=MF2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 1 {name=l107 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 1340 1040 0 0 {name=l108 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 1380 1010 0 1 {name=l109 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1380 1040 0 1 {name=l110 sig_type=std_logic lab=vddb}
T {replica of M16} 1300 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=MF3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 1 {name=l111 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 1680 1040 0 0 {name=l112 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 1070 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1040 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.25 uA} 1640 1100 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MF4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l115 sig_type=std_logic lab=vfn}
C {lab_pin.sym} -20 1300 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1270 0 1 {name=l117 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 20 1300 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {0.25 uA} -60 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1300 0 0 {name=MF5 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 1270 0 1 {name=l119 sig_type=std_logic lab=vfn}
C {lab_pin.sym} 320 1300 0 0 {name=l120 sig_type=std_logic lab=vfn}
C {lab_pin.sym} 360 1330 0 1 {name=l121 sig_type=std_logic lab=fb}
C {lab_pin.sym} 360 1300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {replica of M17} 280 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1300 0 0 {name=MF6 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l123 sig_type=std_logic lab=fb}
C {lab_pin.sym} 660 1300 0 0 {name=l124 sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 1330 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1300 0 1 {name=l126 sig_type=std_logic lab=vss}
T {replica of M15 at a quarter} 620 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1300 0 0 {name=MK1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 1 {name=l127 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1000 1300 0 0 {name=l128 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 1270 0 1 {name=l129 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1040 1300 0 1 {name=l130 sig_type=std_logic lab=vddb}
T {sits about 0.15 V below the M14 gate level} 960 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1300 0 0 {name=MK2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 1 {name=l131 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1340 1300 0 0 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1270 0 1 {name=l133 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1380 1300 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {0.25 uA} 1300 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=MK3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l135 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1680 1300 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1720 1330 0 1 {name=l137 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1720 1300 0 1 {name=l138 sig_type=std_logic lab=vss}
T {replica of the pair cascodes} 1640 1360 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MK4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l139 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1560 0 0 {name=l140 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1590 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
T {returns both branches, 0.5 uA} -60 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1560 0 0 {name=MR1 W=0.42 L=14 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 1530 0 1 {name=l143 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 320 1560 0 0 {name=l144 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 360 1590 0 1 {name=l145 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 360 1560 0 1 {name=l146 sig_type=std_logic lab=vpw}
T {resistor replica, balance point of the pair} 280 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1560 0 0 {name=MR2 W=1.9 L=14 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1590 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1560 0 0 {name=l148 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 700 1530 0 1 {name=l149 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 700 1560 0 1 {name=l150 sig_type=std_logic lab=vnw}
T {resistor replica, balance point of the pair} 620 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1560 0 0 {name=CR model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l151 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1020 1590 0 0 {name=l152 sig_type=std_logic lab=vss}
T {2 pF holds vcm_ref against the signal that the tuning gates and wells couple into the replica} 960 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1560 0 0 {name=MW1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1590 0 1 {name=l153 sig_type=std_logic lab=pwd}
C {lab_pin.sym} 1340 1560 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1530 0 1 {name=l155 sig_type=std_logic lab=vddb}
C {lab_pin.sym} 1380 1560 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {0.25 uA, as MK2} 1300 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1560 0 0 {name=MW2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 1 {name=l157 sig_type=std_logic lab=pwd}
C {lab_pin.sym} 1680 1560 0 0 {name=l158 sig_type=std_logic lab=pwd}
C {lab_pin.sym} 1720 1590 0 1 {name=l159 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1560 0 1 {name=l160 sig_type=std_logic lab=vcm}
T {own isolated p-well at vcm, wide for a VGS just under threshold} 1640 1620 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=RWP W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l161 sig_type=std_logic lab=pwd}
C {lab_pin.sym} 0 1850 0 0 {name=l162 sig_type=std_logic lab=vpw}
C {lab_pin.sym} -20 1820 0 0 {name=l163 sig_type=std_logic lab=vss}
T {500 kOhm filters the well-bias diode's noise} -60 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1820 0 0 {name=MW3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 1850 0 1 {name=l164 sig_type=std_logic lab=nwd}
C {lab_pin.sym} 320 1820 0 0 {name=l165 sig_type=std_logic lab=nwd}
C {lab_pin.sym} 360 1790 0 1 {name=l166 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 1820 0 1 {name=l167 sig_type=std_logic lab=vcm}
T {own n-well at vcm, wide for a VSG just under threshold} 280 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 680 1820 0 0 {name=RWN W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 1790 0 0 {name=l168 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 680 1850 0 0 {name=l169 sig_type=std_logic lab=nwd}
C {lab_pin.sym} 660 1820 0 0 {name=l170 sig_type=std_logic lab=vss}
T {500 kOhm, as RWP} 620 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1820 0 0 {name=MW4 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l171 sig_type=std_logic lab=nwd}
C {lab_pin.sym} 1000 1820 0 0 {name=l172 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 1850 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1820 0 1 {name=l174 sig_type=std_logic lab=vss}
T {0.25 uA, as MF3} 960 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=MO1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 1 {name=l175 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1340 1820 0 0 {name=l176 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1380 1850 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1820 0 1 {name=l178 sig_type=std_logic lab=vss}
T {power-down clamp} 1300 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1820 0 0 {name=MO2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1790 0 1 {name=l179 sig_type=std_logic lab=vfn}
C {lab_pin.sym} 1680 1820 0 0 {name=l180 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 1850 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1820 0 1 {name=l182 sig_type=std_logic lab=vss}
T {power-down clamp} 1640 1880 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MO3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l183 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 2080 0 0 {name=l184 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2110 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l186 sig_type=std_logic lab=vss}
T {power-down clamp} -60 2140 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 340 2080 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2110 0 1 {name=l187 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 2080 0 0 {name=l188 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 360 2050 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 2080 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {power-down clamp} 280 2140 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 680 2080 0 0 {name=MO5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2110 0 1 {name=l191 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 660 2080 0 0 {name=l192 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 2050 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2080 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {power-down clamp} 620 2140 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2080 0 0 {name=MO6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2110 0 1 {name=l195 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1000 2080 0 0 {name=l196 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1040 2050 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 2080 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {power-down clamp} 960 2140 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2080 0 0 {name=MO7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2110 0 1 {name=l199 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1340 2080 0 0 {name=l200 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1380 2050 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 2080 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {power-down clamp} 1300 2140 0 0 0.25 0.25 {layer=4}
