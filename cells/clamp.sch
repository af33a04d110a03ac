v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator reset and power-down clamp} -100 -140 0 0 0.6 0.6 {}
T {minimum, L 0.5 for low leakage} 320 60 0 0 0.25 0.25 {layer=4}
T {minimum, L 0.5 for low leakage} 320 830 0 0 0.25 0.25 {layer=4}
T {Reset the integrators to vcm} 600 50 0 0 0.3 0.3 {}
T {LVT switches, because regular ones barely
conduct at mid-supply at ss, 1.62 V, -40 C} 600 90 0 0 0.25 0.25 {}
T {long L cuts the off leakage
near vdd at ff_hot} 790 225 0 0 0.25 0.25 {layer=4}
T {on-resistance settles 30 pF
in a few us, L 0.5 for leakage} 790 385 0 0 0.25 0.25 {layer=4}
T {long L cuts the off leakage
near vdd at ff_hot} 790 545 0 0 0.25 0.25 {layer=4}
T {on-resistance settles 30 pF
in a few us, L 0.5 for leakage} 790 705 0 0 0.25 0.25 {layer=4}
T {Tie the output to vcm while clamped} 600 960 0 0 0.3 0.3 {}
T {three times the reset switch,
so out keeps within 30 mV of
vcm while CC5 starts} 790 1070 0 0 0.25 0.25 {layer=4}
T {three times the reset switch} 790 1230 0 0 0.25 0.25 {layer=4}
T {Hold vcm near mid-supply
in power-down} 1080 240 0 0 0.3 0.3 {}
T {minimum switch, under 0.1 uA} 1560 50 0 0 0.25 0.25 {layer=4}
T {MKEEPP0 to MKEEPP7: total
L 160 sets 20 to 100 nA
across corners} 1080 330 0 0 0.25 0.25 {layer=4}
T {Each half is one long LVT PMOS
split into 20 um units to stay
inside the model bins. The upper
one has its gate on vcm, the
lower one on its own drain, and
each has its source at its body,
so the halves are alike and meet
at vdd/2 at every corner, within
50 mV of the operating level.} 1080 500 0 0 0.25 0.25 {}
T {MKEEPL0 to MKEEPL7: as
MKEEPP0 to MKEEPP7, in an
n-well at vcm} 1080 1000 0 0 0.25 0.25 {layer=4}
T {minimum switch, under 0.1 uA} 1560 1430 0 0 0.25 0.25 {layer=4}
N 100 0 1520 0 {lab=vdd}
N -100 160 180 160 {lab=clamp}
N 180 100 180 220 {lab=clamp}
N 220 0 220 70 {lab=vdd}
N 220 100 300 100 {lab=vdd}
N 300 0 300 100 {lab=vdd}
N 220 130 220 190 {lab=clamp_b}
N 220 250 220 300 {lab=vss}
N 220 300 340 300 {lab=vss}
N 220 220 300 220 {lab=vss}
N 300 220 300 300 {lab=vss}
N 220 160 440 160 {lab=clamp_b}
N 440 160 440 560 {lab=clamp_b}
N 440 240 580 240 {lab=clamp_b}
N 440 560 580 560 {lab=clamp_b}
N 120 160 120 720 {lab=clamp}
N 120 400 580 400 {lab=clamp}
N 120 720 580 720 {lab=clamp}
N -100 920 180 920 {lab=pd}
N 180 860 180 980 {lab=pd}
N 220 790 220 830 {lab=vdd}
N 220 790 340 790 {lab=vdd}
N 220 860 300 860 {lab=vdd}
N 300 790 300 860 {lab=vdd}
N 220 890 220 950 {lab=pd_b}
N 220 1010 220 1050 {lab=vss}
N 220 1050 340 1050 {lab=vss}
N 220 980 300 980 {lab=vss}
N 300 980 300 1050 {lab=vss}
N 220 920 420 920 {lab=pd_b}
N 540 1080 580 1080 {lab=clamp_b}
N 540 1240 580 1240 {lab=clamp}
N 1040 190 1040 1380 {lab=vcm}
N 1040 1380 1120 1380 {lab=vcm}
N 620 190 620 210 {lab=vcm}
N 620 190 1040 190 {lab=vcm}
N 620 270 620 370 {lab=v1}
N 540 320 620 320 {lab=v1}
N 620 430 620 450 {lab=vcm}
N 620 450 1040 450 {lab=vcm}
N 620 240 700 240 {lab=vdd}
N 620 400 700 400 {lab=vss}
N 620 510 620 530 {lab=vcm}
N 620 510 1040 510 {lab=vcm}
N 620 590 620 690 {lab=v2}
N 540 640 620 640 {lab=v2}
N 620 750 620 770 {lab=vcm}
N 620 770 1040 770 {lab=vcm}
N 620 560 700 560 {lab=vdd}
N 620 720 700 720 {lab=vss}
N 620 1030 620 1050 {lab=vcm}
N 620 1030 1040 1030 {lab=vcm}
N 620 1110 620 1210 {lab=out}
N 540 1160 620 1160 {lab=out}
N 620 1270 620 1290 {lab=vcm}
N 620 1290 1040 1290 {lab=vcm}
N 620 1080 700 1080 {lab=vdd}
N 620 1240 700 1240 {lab=vss}
N 1420 0 1420 30 {lab=vdd}
N 1300 60 1380 60 {lab=pd_b}
N 1420 90 1420 110 {lab=#net1}
N 1420 170 1420 190 {lab=#net2}
N 1420 250 1420 270 {lab=#net3}
N 1420 330 1420 350 {lab=#net4}
N 1420 410 1420 430 {lab=#net5}
N 1420 490 1420 510 {lab=#net6}
N 1420 570 1420 590 {lab=#net7}
N 1420 650 1420 670 {lab=#net8}
N 1420 730 1420 770 {lab=vcm}
N 1040 770 1340 770 {lab=vcm}
N 1340 770 1420 770 {lab=vcm}
N 1420 830 1420 850 {lab=#net9}
N 1420 910 1420 930 {lab=#net10}
N 1420 990 1420 1010 {lab=#net11}
N 1420 1070 1420 1090 {lab=#net12}
N 1420 1150 1420 1170 {lab=#net13}
N 1420 1230 1420 1250 {lab=#net14}
N 1420 1310 1420 1330 {lab=#net15}
N 1420 1390 1420 1410 {lab=#net16}
N 1420 1470 1420 1500 {lab=vss}
N 1300 1440 1380 1440 {lab=pd}
N 1240 1500 1520 1500 {lab=vss}
N 1340 140 1340 770 {lab=vcm}
N 1340 140 1380 140 {lab=vcm}
N 1340 220 1380 220 {lab=vcm}
N 1340 300 1380 300 {lab=vcm}
N 1340 380 1380 380 {lab=vcm}
N 1340 460 1380 460 {lab=vcm}
N 1340 540 1380 540 {lab=vcm}
N 1340 620 1380 620 {lab=vcm}
N 1340 700 1380 700 {lab=vcm}
N 1360 800 1380 800 {lab=keeper_bottom}
N 1360 880 1380 880 {lab=keeper_bottom}
N 1360 960 1380 960 {lab=keeper_bottom}
N 1360 1040 1380 1040 {lab=keeper_bottom}
N 1360 1120 1380 1120 {lab=keeper_bottom}
N 1360 1200 1380 1200 {lab=keeper_bottom}
N 1360 1280 1380 1280 {lab=keeper_bottom}
N 1360 1360 1380 1360 {lab=keeper_bottom}
N 1520 0 1520 700 {lab=vdd}
N 1420 60 1520 60 {lab=vdd}
N 1420 140 1520 140 {lab=vdd}
N 1420 220 1520 220 {lab=vdd}
N 1420 300 1520 300 {lab=vdd}
N 1420 380 1520 380 {lab=vdd}
N 1420 460 1520 460 {lab=vdd}
N 1420 540 1520 540 {lab=vdd}
N 1420 620 1520 620 {lab=vdd}
N 1420 700 1520 700 {lab=vdd}
N 1520 1440 1520 1500 {lab=vss}
N 1420 800 1480 800 {lab=vcm}
N 1420 880 1480 880 {lab=vcm}
N 1420 960 1480 960 {lab=vcm}
N 1420 1040 1480 1040 {lab=vcm}
N 1420 1120 1480 1120 {lab=vcm}
N 1420 1200 1480 1200 {lab=vcm}
N 1420 1280 1480 1280 {lab=vcm}
N 1420 1360 1480 1360 {lab=vcm}
N 1420 1440 1520 1440 {lab=vss}
C {ipin.sym} -100 160 0 0 {name=p1 lab=clamp}
C {ipin.sym} -100 920 0 0 {name=p2 lab=pd}
C {iopin.sym} 540 320 0 1 {name=p3 lab=v1}
C {iopin.sym} 540 640 0 1 {name=p4 lab=v2}
C {iopin.sym} 540 1160 0 1 {name=p5 lab=out}
C {iopin.sym} 1120 1380 0 0 {name=p6 lab=vcm}
C {iopin.sym} 100 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 1240 1500 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MCLAMPP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MCLAMPN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 300 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 160 0 0 {name=l12 sig_type=std_logic lab=clamp_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MPDP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MPDN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 790 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1050 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 920 0 0 {name=l13 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 240 0 0 {name=MV1P W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MV1N W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 560 0 0 {name=MV2P W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 720 0 0 {name=MV2N W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 560 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 720 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1080 0 0 {name=MOUTP W=24 L=1 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1240 0 0 {name=MOUTN W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1080 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1240 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=l10 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1300 1440 0 0 {name=l11 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 60 0 0 {name=MKEEPSP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 140 0 0 {name=MKEEPP0 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 220 0 0 {name=MKEEPP1 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MKEEPP2 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 380 0 0 {name=MKEEPP3 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 460 0 0 {name=MKEEPP4 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 540 0 0 {name=MKEEPP5 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 620 0 0 {name=MKEEPP6 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MKEEPP7 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MKEEPL0 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 880 0 0 {name=MKEEPL1 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 960 0 0 {name=MKEEPL2 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1040 0 0 {name=MKEEPL3 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=MKEEPL4 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MKEEPL5 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1280 0 0 {name=MKEEPL6 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1360 0 0 {name=MKEEPL7 W=1.5 L=20 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MKEEPSN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1420 100 0 0 {name=l14 sig_type=std_logic lab=keeper_top}
C {lab_wire.sym} 1420 180 0 0 {name=l15 sig_type=std_logic lab=keeper_p1}
C {lab_wire.sym} 1420 260 0 0 {name=l16 sig_type=std_logic lab=keeper_p2}
C {lab_wire.sym} 1420 340 0 0 {name=l17 sig_type=std_logic lab=keeper_p3}
C {lab_wire.sym} 1420 420 0 0 {name=l18 sig_type=std_logic lab=keeper_p4}
C {lab_wire.sym} 1420 500 0 0 {name=l19 sig_type=std_logic lab=keeper_p5}
C {lab_wire.sym} 1420 580 0 0 {name=l20 sig_type=std_logic lab=keeper_p6}
C {lab_wire.sym} 1420 660 0 0 {name=l21 sig_type=std_logic lab=keeper_p7}
C {lab_wire.sym} 1420 840 0 0 {name=l22 sig_type=std_logic lab=keeper_l1}
C {lab_wire.sym} 1420 920 0 0 {name=l23 sig_type=std_logic lab=keeper_l2}
C {lab_wire.sym} 1420 1000 0 0 {name=l24 sig_type=std_logic lab=keeper_l3}
C {lab_wire.sym} 1420 1080 0 0 {name=l25 sig_type=std_logic lab=keeper_l4}
C {lab_wire.sym} 1420 1160 0 0 {name=l26 sig_type=std_logic lab=keeper_l5}
C {lab_wire.sym} 1420 1240 0 0 {name=l27 sig_type=std_logic lab=keeper_l6}
C {lab_wire.sym} 1420 1320 0 0 {name=l28 sig_type=std_logic lab=keeper_l7}
C {lab_wire.sym} 1420 1400 0 0 {name=l29 sig_type=std_logic lab=keeper_bottom}
N 1360 800 1360 1400 {lab=keeper_bottom}
N 1360 1400 1420 1400 {lab=keeper_bottom}
N 1420 770 1480 770 {lab=vcm}
N 1480 770 1480 1360 {lab=vcm}
C {lab_pin.sym} 540 1080 0 0 {name=l30 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 540 1240 0 0 {name=l31 sig_type=std_logic lab=clamp}
