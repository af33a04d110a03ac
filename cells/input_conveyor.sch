v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input conveyor CC1 with its resistor Gb} -560 -300 0 0 0.5 0.5 {}
T {CC1 conveys in onto x1, and Gb carries Gb (in - out) from x1 into fb.} -560 -250 0 0 0.25 0.25 {layer=8}
C {ipin.sym} -560 0 0 0 {name=p1 lab=in}
C {iopin.sym} -560 200 0 1 {name=p2 lab=fb}
C {opin.sym} 360 0 0 1 {name=p3 lab=v1}
C {ipin.sym} -560 320 0 0 {name=p4 lab=vgn}
C {ipin.sym} -560 350 0 0 {name=p5 lab=vgp}
C {iopin.sym} -560 380 0 1 {name=p6 lab=vpw}
C {iopin.sym} -560 410 0 1 {name=p7 lab=vnw}
C {ipin.sym} -560 440 0 0 {name=p8 lab=pd}
C {ipin.sym} -560 470 0 0 {name=p9 lab=vbn}
C {ipin.sym} -560 500 0 0 {name=p10 lab=vbp}
C {ipin.sym} -560 530 0 0 {name=p11 lab=vfn}
C {ipin.sym} -560 560 0 0 {name=p12 lab=vfp}
C {ipin.sym} -560 590 0 0 {name=p13 lab=vcn}
C {ipin.sym} -560 620 0 0 {name=p14 lab=vbnd}
C {ipin.sym} -560 650 0 0 {name=p15 lab=vbpd}
C {iopin.sym} -560 -120 0 1 {name=p16 lab=vdd}
C {iopin.sym} -560 -160 0 1 {name=p17 lab=vss}
C {conveyor.sym} 0 0 0 0 {name=X1}
C {mos_resistor.sym} -360 200 0 1 {name=XGB}
N -560 320 -500 320 {lab=vgn}
N -560 350 -500 350 {lab=vgp}
N -560 380 -500 380 {lab=vpw}
N -560 410 -500 410 {lab=vnw}
N -560 440 -500 440 {lab=pd}
N -560 470 -500 470 {lab=vbn}
N -560 500 -500 500 {lab=vbp}
N -560 530 -500 530 {lab=vfn}
N -560 560 -500 560 {lab=vfp}
N -560 590 -500 590 {lab=vcn}
N -560 620 -500 620 {lab=vbnd}
N -560 650 -500 650 {lab=vbpd}
N -560 -120 -500 -120 {lab=vdd}
N -560 -160 -500 -160 {lab=vss}
N -560 0 -120 0 {lab=in}
N -120 40 -200 40 {lab=x1}
N -200 40 -200 200 {lab=x1}
N -200 200 -260 200 {lab=x1}
N 120 0 360 0 {lab=v1}
N 0 -60 0 -100 {lab=vdd}
N 120 60 160 60 {lab=vss}
N -70 100 -70 140 {lab=pd}
N -50 100 -50 140 {lab=vbn}
N -30 100 -30 140 {lab=vbp}
N -10 100 -10 140 {lab=vfn}
N 10 100 10 140 {lab=vfp}
N 30 100 30 140 {lab=vcn}
N 50 100 50 140 {lab=vbnd}
N 70 100 70 140 {lab=vbpd}
N -460 200 -560 200 {lab=fb}
N -320 140 -320 110 {lab=vgp}
N -400 140 -400 110 {lab=vnw}
N -320 260 -320 290 {lab=vgn}
N -400 260 -400 290 {lab=vpw}
C {lab_pin.sym} -500 320 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} -500 350 0 1 {name=l2 lab=vgp}
C {lab_pin.sym} -500 380 0 1 {name=l3 lab=vpw}
C {lab_pin.sym} -500 410 0 1 {name=l4 lab=vnw}
C {lab_pin.sym} -500 440 0 1 {name=l5 lab=pd}
C {lab_pin.sym} -500 470 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} -500 500 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} -500 530 0 1 {name=l8 lab=vfn}
C {lab_pin.sym} -500 560 0 1 {name=l9 lab=vfp}
C {lab_pin.sym} -500 590 0 1 {name=l10 lab=vcn}
C {lab_pin.sym} -500 620 0 1 {name=l11 lab=vbnd}
C {lab_pin.sym} -500 650 0 1 {name=l12 lab=vbpd}
C {lab_pin.sym} -500 -120 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -500 -160 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 0 -100 3 0 {name=l15 lab=vdd}
C {lab_pin.sym} 160 60 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -70 140 1 0 {name=l17 lab=pd}
C {lab_pin.sym} -50 140 1 0 {name=l18 lab=vbn}
C {lab_pin.sym} -30 140 1 0 {name=l19 lab=vbp}
C {lab_pin.sym} -10 140 1 0 {name=l20 lab=vfn}
C {lab_pin.sym} 10 140 1 0 {name=l21 lab=vfp}
C {lab_pin.sym} 30 140 1 0 {name=l22 lab=vcn}
C {lab_pin.sym} 50 140 1 0 {name=l23 lab=vbnd}
C {lab_pin.sym} 70 140 1 0 {name=l24 lab=vbpd}
C {lab_pin.sym} -320 110 3 0 {name=l25 lab=vgp}
C {lab_pin.sym} -400 110 3 0 {name=l26 lab=vnw}
C {lab_pin.sym} -320 290 1 0 {name=l27 lab=vgn}
C {lab_pin.sym} -400 290 1 0 {name=l28 lab=vpw}
T {CC1: the filter input conveyor, conveys in onto x1} 20 -120 0 0 0.2 0.2 {layer=4}
T {Gb: carries Gb (in - out) into CC1} -470 100 0 0 0.2 0.2 {layer=4}
C {lab_wire.sym} -160 40 0 0 {name=l31 lab=x1}
