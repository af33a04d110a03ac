v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input conveyor CC1 with its resistor Gb} 0 -160 0 0 0.6 0.6 {}
T {Written by cells/draw.tcl from input_conveyor.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {iopin.sym} -300 40 0 0 {name=p2 lab=fb}
C {opin.sym} -300 80 0 0 {name=p3 lab=v1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vgn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vgp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vpw}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vnw}
C {ipin.sym} -300 280 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vbn}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vfn}
C {ipin.sym} -300 440 0 0 {name=p12 lab=vfp}
C {ipin.sym} -300 480 0 0 {name=p13 lab=vcn}
C {ipin.sym} -300 520 0 0 {name=p14 lab=vcp}
C {iopin.sym} -300 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p16 lab=vss}
C {conveyor.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -100 40 0 0 {name=l2 sig_type=std_logic lab=x1}
C {lab_pin.sym} -100 80 0 0 {name=l3 sig_type=std_logic lab=v1}
C {lab_pin.sym} -100 120 0 0 {name=l4 sig_type=std_logic lab=pd}
C {lab_pin.sym} -100 160 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 200 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 240 0 0 {name=l7 sig_type=std_logic lab=vfn}
C {lab_pin.sym} -100 280 0 0 {name=l8 sig_type=std_logic lab=vfp}
C {lab_pin.sym} -100 320 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -100 360 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -100 400 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 440 0 0 {name=l12 sig_type=std_logic lab=vss}
T {CC1, conveys in onto x1} -60 60 0 0 0.25 0.25 {layer=4}
C {mos_resistor.sym} 340 0 0 0 {name=XGB}
C {lab_pin.sym} 240 0 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 40 0 0 {name=l14 sig_type=std_logic lab=fb}
C {lab_pin.sym} 240 80 0 0 {name=l15 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 240 120 0 0 {name=l16 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 240 160 0 0 {name=l17 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=vnw}
T {Gb, carries Gb (in - out) into CC1} 280 60 0 0 0.25 0.25 {layer=4}
