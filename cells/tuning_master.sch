v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning master, CC_M and CC_F about GM into CM} -900 -700 0 0 0.6 0.6 {}
T {CC_M conveys vtp onto xm and CC_F holds the far end of GM at vtn, so GM sits
symmetric about vref with both ends driven, as the filter's resistors do about vcm.
CC_M's Z copies GM's current into CM, which ramps m by alpha beta GM (vtp - vtn) / CM.} -900 -640 0 0 0.25 0.25 {}
C {ipin.sym} -900 700 0 0 {name=p1 lab=en}
C {ipin.sym} -900 820 0 0 {name=p2 lab=rst}
C {ipin.sym} -900 -200 0 0 {name=p3 lab=vtp}
C {ipin.sym} -900 -120 0 0 {name=p4 lab=vtn}
C {ipin.sym} -900 260 0 0 {name=p5 lab=vgn_m}
C {ipin.sym} -900 -420 0 0 {name=p6 lab=vgp_m}
C {iopin.sym} -900 340 0 1 {name=p7 lab=vpw}
C {iopin.sym} -900 -480 0 1 {name=p8 lab=vnw}
C {ipin.sym} -900 960 0 0 {name=p9 lab=vbn}
N -900 960 -840 960 {lab=vbn}
C {lab_pin.sym} -840 960 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {ipin.sym} -900 1000 0 0 {name=p10 lab=vbp}
N -900 1000 -840 1000 {lab=vbp}
C {lab_pin.sym} -840 1000 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {ipin.sym} -900 1040 0 0 {name=p11 lab=vfn}
N -900 1040 -840 1040 {lab=vfn}
C {lab_pin.sym} -840 1040 0 1 {name=l3 sig_type=std_logic lab=vfn}
C {ipin.sym} -900 1080 0 0 {name=p12 lab=vfp}
N -900 1080 -840 1080 {lab=vfp}
C {lab_pin.sym} -840 1080 0 1 {name=l4 sig_type=std_logic lab=vfp}
C {ipin.sym} -900 1120 0 0 {name=p13 lab=vcn}
N -900 1120 -840 1120 {lab=vcn}
C {lab_pin.sym} -840 1120 0 1 {name=l5 sig_type=std_logic lab=vcn}
C {ipin.sym} -900 1160 0 0 {name=p14 lab=vbnd}
N -900 1160 -840 1160 {lab=vbnd}
C {lab_pin.sym} -840 1160 0 1 {name=l6 sig_type=std_logic lab=vbnd}
C {ipin.sym} -900 1200 0 0 {name=p15 lab=vbpd}
N -900 1200 -840 1200 {lab=vbpd}
C {lab_pin.sym} -840 1200 0 1 {name=l7 sig_type=std_logic lab=vbpd}
C {iopin.sym} 1000 0 0 0 {name=p16 lab=m}
C {iopin.sym} -900 -560 0 1 {name=p17 lab=vdd}
N -900 -560 -840 -560 {lab=vdd}
C {lab_pin.sym} -840 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} -900 1260 0 1 {name=p18 lab=vss}
N -900 1260 -840 1260 {lab=vss}
C {lab_pin.sym} -840 1260 0 1 {name=l9 sig_type=std_logic lab=vss}
C {master_conveyor.sym} 0 0 0 0 {name=XCCM}
N -120 0 -160 0 {lab=vtp}
N -160 0 -160 -200 {lab=vtp}
N -160 -200 -900 -200 {lab=vtp}
N 0 -60 0 -100 {lab=vdd}
C {lab_pin.sym} 0 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 120 60 160 60 {lab=vss}
C {lab_pin.sym} 160 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N -70 100 -70 140 {lab=en_b}
C {lab_pin.sym} -70 140 3 0 {name=l12 sig_type=std_logic lab=en_b}
N -50 100 -50 170 {lab=vbn}
C {lab_pin.sym} -50 170 3 0 {name=l13 sig_type=std_logic lab=vbn}
N -30 100 -30 140 {lab=vbp}
C {lab_pin.sym} -30 140 3 0 {name=l14 sig_type=std_logic lab=vbp}
N -10 100 -10 170 {lab=vfn}
C {lab_pin.sym} -10 170 3 0 {name=l15 sig_type=std_logic lab=vfn}
N 10 100 10 140 {lab=vfp}
C {lab_pin.sym} 10 140 3 0 {name=l16 sig_type=std_logic lab=vfp}
N 30 100 30 170 {lab=vcn}
C {lab_pin.sym} 30 170 3 0 {name=l17 sig_type=std_logic lab=vcn}
N 50 100 50 140 {lab=vbnd}
C {lab_pin.sym} 50 140 3 0 {name=l18 sig_type=std_logic lab=vbnd}
N 70 100 70 170 {lab=vbpd}
C {lab_pin.sym} 70 170 3 0 {name=l19 sig_type=std_logic lab=vbpd}
T {XCCM: input pairs and mirror at 16 times the
filter's area, so its offset on vtp - vtn
stays near 0.35 mV sigma} -60 -160 0 0 0.2 0.2 {layer=4}
C {mos_resistor.sym} -300 40 0 0 {name=XGM}
N -200 40 -120 40 {lab=xm}
N -340 -20 -340 -420 {lab=vgp_m}
N -340 -420 -900 -420 {lab=vgp_m}
N -340 100 -340 260 {lab=vgn_m}
N -340 260 -900 260 {lab=vgn_m}
N -260 -20 -260 -480 {lab=vnw}
N -260 -480 -900 -480 {lab=vnw}
N -260 100 -260 340 {lab=vpw}
N -260 340 -900 340 {lab=vpw}
T {XGM: the filter's resistor cell,
placed beside Gc} -280 -60 0 0 0.2 0.2 {layer=4}
C {master_follower.sym} -700 0 0 1 {name=XCCF}
N -600 40 -400 40 {lab=xf}
N -600 0 -560 0 {lab=vtn}
N -560 0 -560 -120 {lab=vtn}
N -560 -120 -900 -120 {lab=vtn}
N -600 80 -580 80 {lab=en_b}
C {lab_pin.sym} -580 80 0 1 {name=l20 sig_type=std_logic lab=en_b}
N -600 120 -580 120 {lab=vbn}
C {lab_pin.sym} -580 120 0 1 {name=l21 sig_type=std_logic lab=vbn}
N -600 160 -580 160 {lab=vbp}
C {lab_pin.sym} -580 160 0 1 {name=l22 sig_type=std_logic lab=vbp}
N -600 200 -580 200 {lab=vfn}
C {lab_pin.sym} -580 200 0 1 {name=l23 sig_type=std_logic lab=vfn}
N -600 240 -580 240 {lab=vfp}
C {lab_pin.sym} -580 240 0 1 {name=l24 sig_type=std_logic lab=vfp}
N -600 280 -580 280 {lab=vcn}
C {lab_pin.sym} -580 280 0 1 {name=l25 sig_type=std_logic lab=vcn}
N -600 320 -580 320 {lab=vbnd}
C {lab_pin.sym} -580 320 0 1 {name=l26 sig_type=std_logic lab=vbnd}
N -600 360 -580 360 {lab=vbpd}
C {lab_pin.sym} -580 360 0 1 {name=l27 sig_type=std_logic lab=vbpd}
N -600 400 -580 400 {lab=vdd}
C {lab_pin.sym} -580 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
N -600 440 -580 440 {lab=vss}
C {lab_pin.sym} -580 440 0 1 {name=l29 sig_type=std_logic lab=vss}
T {XCCF: the follower at 16 times
the filter's input area} -880 -40 0 0 0.2 0.2 {layer=4}
N 120 0 320 0 {lab=m}
N 320 0 500 0 {lab=m}
N 500 0 1000 0 {lab=m}
N 500 0 500 140 {lab=m}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 500 140 580 140 {lab=m}
N 500 260 580 260 {lab=vss}
N 500 140 500 170 {lab=m}
N 500 230 500 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 200 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 580 140 660 140 {lab=m}
N 580 260 660 260 {lab=vss}
N 580 140 580 170 {lab=m}
N 580 230 580 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 200 0 0 {name=CM3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 660 140 740 140 {lab=m}
N 660 260 740 260 {lab=vss}
N 660 140 660 170 {lab=m}
N 660 230 660 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 200 0 0 {name=CM4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 740 140 820 140 {lab=m}
N 740 260 820 260 {lab=vss}
N 740 140 740 170 {lab=m}
N 740 230 740 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 200 0 0 {name=CM5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 820 140 900 140 {lab=m}
N 820 260 900 260 {lab=vss}
N 820 140 820 170 {lab=m}
N 820 230 820 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CM6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 900 140 980 140 {lab=m}
N 900 260 980 260 {lab=vss}
N 900 140 900 170 {lab=m}
N 900 230 900 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=CM7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 980 140 1060 140 {lab=m}
N 980 260 1060 260 {lab=vss}
N 980 140 980 170 {lab=m}
N 980 230 980 260 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 200 0 0 {name=CM8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1060 140 1060 170 {lab=m}
N 1060 230 1060 260 {lab=vss}
N 1060 260 1100 260 {lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {CM: eight of the 30 x 30 um units of C1 and C2,
so C1 = C2 = 2 CM by construction} 500 300 0 0 0.2 0.2 {layer=4}
N 0 620 220 620 {lab=rn}
N 220 620 420 620 {lab=rn}
N 220 590 220 620 {lab=rn}
N 420 590 420 620 {lab=rn}
N 320 0 320 500 {lab=m}
N 220 500 320 500 {lab=m}
N 320 500 420 500 {lab=m}
N 220 500 220 530 {lab=m}
N 420 500 420 530 {lab=m}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 560 0 0 {name=MRN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 560 0 0 {name=MRP W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 560 260 560 {lab=vss}
C {lab_pin.sym} 260 560 0 1 {name=l31 sig_type=std_logic lab=vss}
N 420 560 460 560 {lab=vdd}
C {lab_pin.sym} 460 560 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 180 560 140 560 {lab=rst}
C {lab_pin.sym} 140 560 0 0 {name=l33 sig_type=std_logic lab=rst}
N 380 560 340 560 {lab=rst_b}
C {lab_pin.sym} 340 560 0 0 {name=l34 sig_type=std_logic lab=rst_b}
T {MRN, MRP: LVT, so the gate still opens with rn
at mid-supply at ss_cold; short for little charge,
which the comparator's double sampling removes.
CM resets to rn in 0.3 us.} 480 500 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -620 640 0 0 {name=MENP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 760 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -600 610 -600 590 {lab=vdd}
C {lab_pin.sym} -600 590 0 1 {name=l35 sig_type=std_logic lab=vdd}
N -600 790 -600 810 {lab=vss}
C {lab_pin.sym} -600 810 0 1 {name=l36 sig_type=std_logic lab=vss}
N -600 640 -540 640 {lab=vdd}
C {lab_pin.sym} -540 640 0 1 {name=l37 sig_type=std_logic lab=vdd}
N -600 760 -540 760 {lab=vss}
C {lab_pin.sym} -540 760 0 1 {name=l38 sig_type=std_logic lab=vss}
N -640 640 -640 700 {lab=en}
N -640 700 -640 760 {lab=en}
N -600 670 -600 700 {lab=en_b}
N -600 700 -600 730 {lab=en_b}
N -900 700 -640 700 {lab=en}
N -600 700 -480 700 {lab=en_b}
C {lab_pin.sym} -480 700 0 1 {name=l39 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} -620 920 0 0 {name=MRSP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 1040 0 0 {name=MRSN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -600 890 -600 870 {lab=vdd}
C {lab_pin.sym} -600 870 0 1 {name=l40 sig_type=std_logic lab=vdd}
N -600 1070 -600 1090 {lab=vss}
C {lab_pin.sym} -600 1090 0 1 {name=l41 sig_type=std_logic lab=vss}
N -600 920 -540 920 {lab=vdd}
C {lab_pin.sym} -540 920 0 1 {name=l42 sig_type=std_logic lab=vdd}
N -600 1040 -540 1040 {lab=vss}
C {lab_pin.sym} -540 1040 0 1 {name=l43 sig_type=std_logic lab=vss}
N -640 920 -640 980 {lab=rst}
N -640 980 -640 1040 {lab=rst}
N -600 950 -600 980 {lab=rst_b}
N -600 980 -600 1010 {lab=rst_b}
N -700 980 -640 980 {lab=rst}
N -600 980 -480 980 {lab=rst_b}
C {lab_pin.sym} -480 980 0 1 {name=l44 sig_type=std_logic lab=rst_b}
N -900 820 -700 820 {lab=rst}
N -700 820 -700 980 {lab=rst}
T {inverters: minimum, long L for low leakage} -500 760 0 0 0.2 0.2 {layer=4}
C {lab_wire.sym} -160 40 0 0 {name=l90 sig_type=std_logic lab=xm}
C {lab_wire.sym} -500 40 0 0 {name=l91 sig_type=std_logic lab=xf}
C {feedback_conveyor.sym} -100 580 0 1 {name=XCCR}
N 0 580 40 580 {lab=vtn}
C {lab_pin.sym} 40 580 0 1 {name=l80 sig_type=std_logic lab=vtn}
C {lab_wire.sym} 120 620 0 0 {name=l81 sig_type=std_logic lab=rn}
N 0 660 20 660 {lab=en_b}
C {lab_pin.sym} 20 660 0 1 {name=l82 sig_type=std_logic lab=en_b}
N 0 700 20 700 {lab=vbn}
C {lab_pin.sym} 20 700 0 1 {name=l83 sig_type=std_logic lab=vbn}
N 0 740 20 740 {lab=vbp}
C {lab_pin.sym} 20 740 0 1 {name=l84 sig_type=std_logic lab=vbp}
N 0 780 20 780 {lab=vfn}
C {lab_pin.sym} 20 780 0 1 {name=l85 sig_type=std_logic lab=vfn}
N 0 820 20 820 {lab=vfp}
C {lab_pin.sym} 20 820 0 1 {name=l86 sig_type=std_logic lab=vfp}
N 0 860 20 860 {lab=vcn}
C {lab_pin.sym} 20 860 0 1 {name=l87 sig_type=std_logic lab=vcn}
N 0 900 20 900 {lab=vbnd}
C {lab_pin.sym} 20 900 0 1 {name=l88 sig_type=std_logic lab=vbnd}
N 0 940 20 940 {lab=vbpd}
C {lab_pin.sym} 20 940 0 1 {name=l89 sig_type=std_logic lab=vbpd}
N 0 980 20 980 {lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 0 1020 20 1020 {lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l91 sig_type=std_logic lab=vss}
T {XCCR: a follower of vtn at the filter's size that\nresets CM, so CM's charge stays off the master's X\nnodes, whose slow loops would still ring at the ramp} 60 900 0 0 0.2 0.2 {layer=4}
