v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up and replica references} -1800 -320 0 0 0.6 0.6 {}
T {Power-down switch and clamps} -1700 -220 0 0 0.3 0.3 {}
T {Start-up} -60 -80 0 0 0.3 0.3 {}
T {Beta multiplier} 1180 -80 0 0 0.3 0.3 {}
T {Degenerated lines} 2050 -80 0 0 0.3 0.3 {}
T {Follower references} 2580 -80 0 0 0.3 0.3 {}
T {Cascode reference} 3060 -80 0 0 0.3 0.3 {}
T {Well bias} 3540 -80 0 0 0.3 0.3 {}
T {vcm_ref replica} 4200 -80 0 0 0.3 0.3 {}
T {pd inverter,
minimum} -1570 108 0 0 0.2 0.2 {layer=4}
T {Power-down clamps, all minimum size. Each pulls
one bias line to its rail while pd is high.} -1340 220 0 0 0.25 0.25 {}
T {regular-VT header} -230 -42 0 0 0.2 0.2 {layer=4}
T {holds the kick on while
vbn is low, so the zero-
current state has no DC
solution either} -70 108 0 0 0.2 0.2 {layer=4}
T {second of the stack, a
weak pull-up that MS3
overrides once biased} -70 288 0 0 0.2 0.2 {layer=4}
T {releases the kick
once biased} -70 608 0 0 0.2 0.2 {layer=4}
T {kicks the multiplier
on the rising pdb edge} 100 455 0 0 0.2 0.2 {layer=4}
T {no kick in
power-down} 190 608 0 0 0.2 0.2 {layer=4}
T {brings vfp down with
the kick, sized to land
near its level, not at
vss, where M16 would
tip a conveyor's
class AB stage to pull} 450 608 0 0 0.2 0.2 {layer=4}
T {brings vbpd down
with the kick, weak
so that M18 never
leads M19} 710 608 0 0 0.2 0.2 {layer=4}
T {start-up kick} 970 608 0 0 0.2 0.2 {layer=4}
T {PMOS bias unit} 1130 108 0 0 0.2 0.2 {layer=4}
T {PMOS bias unit} 1470 108 0 0 0.2 0.2 {layer=4}
T {four units, sets
the multiplier} 1130 608 0 0 0.2 0.2 {layer=4}
T {bias unit, 0.5 uA} 1470 608 0 0 0.2 0.2 {layer=4}
T {sets 0.5 uA with
the 1:4 pair} 1295 752 0 0 0.2 0.2 {layer=4}
T {vbp diode, one unit} 1790 108 0 0 0.2 0.2 {layer=4}
T {feeds the vbp diode} 1790 608 0 0 0.2 0.2 {layer=4}
T {unit on vbp, keeps kicks
on the degenerated lines
out of the multiplier} 2130 108 0 0 0.2 0.2 {layer=4}
T {vbnd diode,
matches M19} 2130 608 0 0 0.2 0.2 {layer=4}
T {matches the M19
degeneration} 2115 752 0 0 0.2 0.2 {layer=4}
T {matches the M18
degeneration} 2415 110 0 0 0.2 0.2 {layer=4}
T {vbpd diode,
matches M18} 2430 288 0 0 0.2 0.2 {layer=4}
T {feeds the vbpd
diode, matches M19} 2430 608 0 0 0.2 0.2 {layer=4}
T {matches the M19
degeneration} 2415 752 0 0 0.2 0.2 {layer=4}
T {replica of M14
at a quarter} 2670 108 0 0 0.2 0.2 {layer=4}
T {replica of M16} 2670 288 0 0 0.2 0.2 {layer=4}
T {0.25 uA} 2670 608 0 0 0.2 0.2 {layer=4}
T {0.25 uA} 2910 108 0 0 0.2 0.2 {layer=4}
T {replica of M17} 2910 428 0 0 0.2 0.2 {layer=4}
T {replica of M15
at a quarter} 2910 608 0 0 0.2 0.2 {layer=4}
T {0.25 uA} 3150 108 0 0 0.2 0.2 {layer=4}
T {replica of the
pair cascodes} 3150 428 0 0 0.2 0.2 {layer=4}
T {returns both
branches, 0.5 uA} 3150 608 0 0 0.2 0.2 {layer=4}
T {sits about 0.15 V
below the M14
gate level} 3390 108 0 0 0.2 0.2 {layer=4}
T {0.25 uA, as MK2} 3630 108 0 0 0.2 0.2 {layer=4}
T {own isolated p-well
at vcm, wide for a VGS
just under threshold} 3630 284 0 0 0.2 0.2 {layer=4}
T {own n-well at vcm,
wide for a VSG just
under threshold} 3630 428 0 0 0.2 0.2 {layer=4}
T {0.25 uA, as MF3} 3630 608 0 0 0.2 0.2 {layer=4}
T {500 kOhm filters the
well-bias diode noise} 3955 205 0 0 0.2 0.2 {layer=4}
T {500 kOhm, as RWP} 3955 515 0 0 0.2 0.2 {layer=4}
T {Each well sits one LVT diode drop off vcm, and its forward bias
follows its own device threshold: 0.46 V (p-well) and 0.6 V (n-well)
at ss_cold, 0.3 and 0.2 V at ff_hot, where the junction current grows.
The two 0.25 uA feeds meet at vcm and cancel, and both stop with
vbn and vbp in power-down.} 3440 860 0 0 0.25 0.25 {}
T {resistor replica,
balance point
of the pair} 4390 108 0 0 0.2 0.2 {layer=4}
T {resistor replica,
balance point
of the pair} 4390 608 0 0 0.2 0.2 {layer=4}
T {2 pF holds vcm_ref against
the signal that the tuning
gates and wells couple
into the replica} 4575 700 0 0 0.2 0.2 {layer=4}
N -1800 -140 -180 -140 {lab=vdd}
N -260 0 4360 0 {lab=vddb}
N -1800 820 4560 820 {lab=vss}
N -1600 -140 -1600 50 {lab=vdd}
N -1600 80 -1460 80 {lab=vdd}
N -1460 -140 -1460 80 {lab=vdd}
N -1600 610 -1600 820 {lab=vss}
N -1600 580 -1460 580 {lab=vss}
N -1460 580 -1460 820 {lab=vss}
N -1640 80 -1640 580 {lab=pd}
N -1600 110 -1600 550 {lab=pdb}
N -1800 330 -1640 330 {lab=pd}
N -1600 160 -800 160 {lab=pdb}
N -1640 470 -800 470 {lab=pd}
N -1340 -140 -1340 50 {lab=vdd}
N -1340 80 -1260 80 {lab=vdd}
N -1260 -140 -1260 80 {lab=vdd}
N -1400 80 -1380 80 {lab=pdbs}
N -1400 80 -1400 120 {lab=pdbs}
N -1340 110 -1340 130 {lab=vbp}
N -1140 -140 -1140 50 {lab=vdd}
N -1140 80 -1060 80 {lab=vdd}
N -1060 -140 -1060 80 {lab=vdd}
N -1200 80 -1180 80 {lab=pdbs}
N -1200 80 -1200 120 {lab=pdbs}
N -1140 110 -1140 130 {lab=vfp}
N -940 -140 -940 50 {lab=vdd}
N -940 80 -860 80 {lab=vdd}
N -860 -140 -860 80 {lab=vdd}
N -1000 80 -980 80 {lab=pdb}
N -1000 80 -1000 160 {lab=pdb}
N -940 110 -940 130 {lab=vcp}
N -740 -140 -740 50 {lab=vdd}
N -740 80 -660 80 {lab=vdd}
N -660 -140 -660 80 {lab=vdd}
N -800 80 -780 80 {lab=pdb}
N -800 80 -800 160 {lab=pdb}
N -740 110 -740 130 {lab=mb}
N -540 -140 -540 50 {lab=vdd}
N -540 80 -460 80 {lab=vdd}
N -460 -140 -460 80 {lab=vdd}
N -600 80 -580 80 {lab=pdbs}
N -600 80 -600 120 {lab=pdbs}
N -540 110 -540 130 {lab=vbpd}
N -1340 610 -1340 820 {lab=vss}
N -1340 580 -1260 580 {lab=vss}
N -1260 580 -1260 820 {lab=vss}
N -1400 580 -1380 580 {lab=pd}
N -1400 470 -1400 580 {lab=pd}
N -1340 530 -1340 550 {lab=vbn}
N -1140 610 -1140 820 {lab=vss}
N -1140 580 -1060 580 {lab=vss}
N -1060 580 -1060 820 {lab=vss}
N -1200 580 -1180 580 {lab=pd}
N -1200 470 -1200 580 {lab=pd}
N -1140 530 -1140 550 {lab=vfn}
N -940 610 -940 820 {lab=vss}
N -940 580 -860 580 {lab=vss}
N -860 580 -860 820 {lab=vss}
N -1000 580 -980 580 {lab=pd}
N -1000 470 -1000 580 {lab=pd}
N -940 530 -940 550 {lab=vcn}
N -740 610 -740 820 {lab=vss}
N -740 580 -660 580 {lab=vss}
N -660 580 -660 820 {lab=vss}
N -800 580 -780 580 {lab=pd}
N -800 470 -800 580 {lab=pd}
N -740 530 -740 550 {lab=vbnd}
N -260 -140 -260 -100 {lab=vdd}
N -260 -40 -260 0 {lab=vddb}
N -260 -70 -180 -70 {lab=vdd}
N -180 -140 -180 -70 {lab=vdd}
N -320 -70 -300 -70 {lab=pd}
N -100 0 -100 50 {lab=vddb}
N -100 80 0 80 {lab=vdd}
N -100 260 0 260 {lab=vdd}
N -100 110 -100 230 {lab=#net1}
N -100 610 -100 820 {lab=vss}
N -100 580 40 580 {lab=vss}
N 40 580 40 820 {lab=vss}
N -160 80 -140 80 {lab=vbn}
N -160 260 -140 260 {lab=vbn}
N -160 580 -140 580 {lab=vbn}
N -160 80 -160 580 {lab=vbn}
N -100 290 -100 550 {lab=su}
N -100 340 880 340 {lab=su}
N 60 340 60 370 {lab=su}
N 60 430 60 450 {lab=pdb}
N 160 610 160 820 {lab=vss}
N 160 580 300 580 {lab=vss}
N 300 580 300 820 {lab=vss}
N 160 530 160 550 {lab=su}
N -100 530 160 530 {lab=su}
N 100 580 120 580 {lab=pd}
N 420 610 420 820 {lab=vss}
N 420 580 560 580 {lab=vss}
N 560 580 560 820 {lab=vss}
N 360 340 360 580 {lab=su}
N 360 580 380 580 {lab=su}
N 420 530 420 550 {lab=vfp}
N 680 610 680 820 {lab=vss}
N 680 580 820 580 {lab=vss}
N 820 580 820 820 {lab=vss}
N 620 340 620 580 {lab=su}
N 620 580 640 580 {lab=su}
N 680 530 680 550 {lab=vbpd}
N 940 610 940 820 {lab=vss}
N 940 580 1080 580 {lab=vss}
N 1080 580 1080 820 {lab=vss}
N 880 340 880 580 {lab=su}
N 880 580 900 580 {lab=su}
N 1280 0 1280 50 {lab=vddb}
N 1180 80 1280 80 {lab=vdd}
N 1440 0 1440 50 {lab=vddb}
N 1440 80 1540 80 {lab=vdd}
N 1320 80 1400 80 {lab=mb}
N 1360 80 1360 140 {lab=mb}
N 1280 140 1360 140 {lab=mb}
N 1140 580 1280 580 {lab=vss}
N 1140 580 1140 820 {lab=vss}
N 1280 610 1280 690 {lab=#net2}
N 1280 750 1280 820 {lab=vss}
N 1140 720 1260 720 {lab=vss}
N 1440 610 1440 820 {lab=vss}
N 1440 580 1580 580 {lab=vss}
N 1580 580 1580 820 {lab=vss}
N 1320 580 1400 580 {lab=vbn}
N 1360 530 1360 580 {lab=vbn}
N 1360 530 1440 530 {lab=vbn}
N 1280 110 1280 550 {lab=mb}
N 1440 110 1440 550 {lab=vbn}
N 940 550 1280 550 {lab=mb}
N -160 500 1440 500 {lab=vbn}
N 1440 500 3540 500 {lab=vbn}
N 1620 460 1620 500 {lab=vbn}
N 1760 0 1760 50 {lab=vddb}
N 1760 80 1860 80 {lab=vdd}
N 1720 80 1720 180 {lab=vbp}
N 1720 180 1760 180 {lab=vbp}
N 1760 180 3560 180 {lab=vbp}
N 1760 610 1760 820 {lab=vss}
N 1760 580 1900 580 {lab=vss}
N 1900 580 1900 820 {lab=vss}
N 1700 580 1720 580 {lab=vbn}
N 1700 500 1700 580 {lab=vbn}
N 1760 110 1760 550 {lab=vbp}
N 1960 180 1960 220 {lab=vbp}
N 2100 0 2100 50 {lab=vddb}
N 2100 80 2200 80 {lab=vdd}
N 2060 80 2060 180 {lab=vbp}
N 2100 580 2240 580 {lab=vss}
N 2240 580 2240 820 {lab=vss}
N 2100 610 2100 690 {lab=#net3}
N 2100 750 2100 820 {lab=vss}
N 2060 720 2080 720 {lab=vss}
N 2060 720 2060 820 {lab=vss}
N 2100 110 2100 550 {lab=vbnd}
N 2040 580 2060 580 {lab=vbnd}
N 2040 530 2040 580 {lab=vbnd}
N 2040 530 2100 530 {lab=vbnd}
N 2100 530 2340 530 {lab=vbnd}
N 2340 530 2340 580 {lab=vbnd}
N 2340 580 2360 580 {lab=vbnd}
N 2100 300 2200 300 {lab=vbnd}
N 2400 0 2400 50 {lab=vddb}
N 2340 80 2380 80 {lab=vss}
N 2400 110 2400 230 {lab=#net4}
N 2400 260 2540 260 {lab=vddb}
N 2540 0 2540 260 {lab=vddb}
N 2360 260 2360 320 {lab=vbpd}
N 2360 320 2400 320 {lab=vbpd}
N 2400 580 2540 580 {lab=vss}
N 2540 580 2540 820 {lab=vss}
N 2400 610 2400 690 {lab=#net5}
N 2400 750 2400 820 {lab=vss}
N 2360 720 2380 720 {lab=vss}
N 2360 720 2360 820 {lab=vss}
N 2400 290 2400 550 {lab=vbpd}
N 2400 400 2500 400 {lab=vbpd}
N 2640 0 2640 50 {lab=vddb}
N 2600 80 2600 140 {lab=#net6}
N 2600 140 2640 140 {lab=#net6}
N 2640 80 2780 80 {lab=vddb}
N 2780 0 2780 260 {lab=vddb}
N 2640 260 2780 260 {lab=vddb}
N 2640 110 2640 230 {lab=#net6}
N 2600 260 2600 320 {lab=vfp}
N 2600 320 2640 320 {lab=vfp}
N 2640 610 2640 820 {lab=vss}
N 2640 580 2780 580 {lab=vss}
N 2780 580 2780 820 {lab=vss}
N 2580 580 2600 580 {lab=vbn}
N 2580 500 2580 580 {lab=vbn}
N 2640 290 2640 550 {lab=vfp}
N 2640 440 2740 440 {lab=vfp}
N 2880 0 2880 50 {lab=vddb}
N 2880 80 2980 80 {lab=vdd}
N 2840 80 2840 180 {lab=vbp}
N 2820 400 2840 400 {lab=vfn}
N 2820 340 2820 400 {lab=vfn}
N 2820 340 2880 340 {lab=vfn}
N 2880 610 2880 820 {lab=vss}
N 2820 580 2840 580 {lab=#net7}
N 2820 530 2820 580 {lab=#net7}
N 2820 530 2880 530 {lab=#net7}
N 2880 400 3020 400 {lab=vss}
N 2880 580 3020 580 {lab=vss}
N 3020 400 3020 820 {lab=vss}
N 2880 110 2880 370 {lab=vfn}
N 2880 430 2880 550 {lab=#net7}
N 2880 250 2980 250 {lab=vfn}
N 3120 0 3120 50 {lab=vddb}
N 3120 80 3220 80 {lab=vdd}
N 3080 80 3080 180 {lab=vbp}
N 3060 400 3080 400 {lab=vcn}
N 3060 340 3060 400 {lab=vcn}
N 3060 340 3120 340 {lab=vcn}
N 3120 400 3220 400 {lab=vss}
N 3120 610 3120 820 {lab=vss}
N 3120 580 3260 580 {lab=vss}
N 3260 580 3260 820 {lab=vss}
N 3060 580 3080 580 {lab=vbn}
N 3060 500 3060 580 {lab=vbn}
N 3120 110 3120 370 {lab=vcn}
N 3120 430 3120 550 {lab=vcp}
N 3360 0 3360 50 {lab=vddb}
N 3320 80 3320 140 {lab=vcp}
N 3320 140 3360 140 {lab=vcp}
N 3360 80 3500 80 {lab=vddb}
N 3500 0 3500 80 {lab=vddb}
N 3360 110 3360 460 {lab=vcp}
N 3120 460 3360 460 {lab=vcp}
N 3120 250 3220 250 {lab=vcn}
N 3600 0 3600 50 {lab=vddb}
N 3600 80 3700 80 {lab=vdd}
N 3560 80 3560 180 {lab=vbp}
N 3540 260 3560 260 {lab=pwd}
N 3540 200 3540 260 {lab=pwd}
N 3540 200 3600 200 {lab=pwd}
N 3560 400 3560 460 {lab=nwd}
N 3560 460 3600 460 {lab=nwd}
N 3600 610 3600 820 {lab=vss}
N 3600 580 3740 580 {lab=vss}
N 3740 580 3740 820 {lab=vss}
N 3540 580 3560 580 {lab=vbn}
N 3540 500 3540 580 {lab=vbn}
N 3600 110 3600 230 {lab=pwd}
N 3600 290 3600 370 {lab=vcm}
N 3600 430 3600 550 {lab=nwd}
N 3600 260 3780 260 {lab=vcm}
N 3780 260 3780 400 {lab=vcm}
N 3600 400 3780 400 {lab=vcm}
N 3600 330 3780 330 {lab=vcm}
N 3440 330 3600 330 {lab=vcm}
N 3600 140 3940 140 {lab=pwd}
N 3900 170 3920 170 {lab=vss}
N 3940 200 3940 260 {lab=vpw}
N 3940 260 4040 260 {lab=vpw}
N 3600 510 3940 510 {lab=nwd}
N 3900 480 3920 480 {lab=vss}
N 3940 420 3940 450 {lab=vnw}
N 3940 420 4040 420 {lab=vnw}
N 4360 0 4360 50 {lab=vddb}
N 4360 80 4460 80 {lab=vpw}
N 4160 80 4320 80 {lab=vgn}
N 4360 610 4360 820 {lab=vss}
N 4360 580 4460 580 {lab=vnw}
N 4160 580 4320 580 {lab=vgp}
N 4360 110 4360 550 {lab=vcm_ref}
N 4360 330 4660 330 {lab=vcm_ref}
N 4560 330 4560 630 {lab=vcm_ref}
N 4560 690 4560 820 {lab=vss}
C {ipin.sym} -1800 330 0 0 {name=p1 lab=pd}
C {ipin.sym} 4160 80 0 0 {name=p2 lab=vgn}
C {ipin.sym} 4160 580 0 0 {name=p3 lab=vgp}
C {opin.sym} 1620 460 0 0 {name=p4 lab=vbn}
C {opin.sym} 1960 220 0 0 {name=p5 lab=vbp}
C {opin.sym} 2980 250 0 0 {name=p6 lab=vfn}
C {opin.sym} 2740 440 0 0 {name=p7 lab=vfp}
C {opin.sym} 3220 250 0 0 {name=p8 lab=vcn}
C {opin.sym} 2200 300 0 0 {name=p9 lab=vbnd}
C {opin.sym} 2500 400 0 0 {name=p10 lab=vbpd}
C {opin.sym} 4660 330 0 0 {name=p11 lab=vcm_ref}
C {ipin.sym} 3440 330 0 0 {name=p12 lab=vcm}
C {opin.sym} 4040 260 0 0 {name=p13 lab=vpw}
C {opin.sym} 4040 420 0 0 {name=p14 lab=vnw}
C {iopin.sym} -1800 -140 0 1 {name=p15 lab=vdd}
C {iopin.sym} -1800 820 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1620 80 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1620 580 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1360 80 0 0 {name=MO4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1160 80 0 0 {name=MO5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -960 80 0 0 {name=MO6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -760 80 0 0 {name=MO7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -560 80 0 0 {name=MO9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1360 580 0 0 {name=MO1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 580 0 0 {name=MO2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -960 580 0 0 {name=MO3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -760 580 0 0 {name=MO8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 -70 0 0 {name=MH W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 80 0 0 {name=MS5 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 260 0 0 {name=MS6 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 580 0 0 {name=MS3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 400 0 0 {name=CS model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 580 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=MU1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 580 0 0 {name=MU2 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 580 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 80 0 1 {name=MC W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 80 0 0 {name=MD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 1 {name=MB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1280 720 0 0 {name=RS W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1420 580 0 0 {name=MA W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 80 0 0 {name=MP W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 580 0 0 {name=MQ W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 80 0 0 {name=MFD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 580 0 0 {name=MAD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 720 0 0 {name=RAD W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 80 0 0 {name=RPD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 0 0 {name=MPD W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 580 0 0 {name=MQD W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2400 720 0 0 {name=RQD W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 80 0 0 {name=MF1 W=15 L=4 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 260 0 0 {name=MF2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 580 0 0 {name=MF3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2860 80 0 0 {name=MF4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 400 0 0 {name=MF5 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 580 0 0 {name=MF6 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 80 0 0 {name=MK2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 400 0 0 {name=MK3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 580 0 0 {name=MK4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 80 0 0 {name=MK1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3580 80 0 0 {name=MW1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 260 0 0 {name=MW2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 400 0 0 {name=MW3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 580 0 0 {name=MW4 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3940 170 0 0 {name=RWP W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3940 480 0 0 {name=RWN W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 80 0 0 {name=MR1 W=0.42 L=14 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 580 0 0 {name=MR2 W=1.9 L=14 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 660 0 0 {name=CR model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_wire.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=vddb}
C {lab_wire.sym} -1480 160 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1340 130 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1140 130 0 1 {name=l4 sig_type=std_logic lab=vfp}
C {lab_pin.sym} -940 130 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -740 130 0 1 {name=l6 sig_type=std_logic lab=mb}
C {lab_pin.sym} -540 130 0 1 {name=l7 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} -1340 530 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1140 530 0 1 {name=l9 sig_type=std_logic lab=vfn}
C {lab_pin.sym} -940 530 0 1 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -740 530 0 1 {name=l11 sig_type=std_logic lab=vbnd}
C {lab_pin.sym} -320 -70 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 80 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -40 340 0 0 {name=l15 sig_type=std_logic lab=su}
C {lab_pin.sym} 60 450 0 0 {name=l16 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 100 580 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 530 0 1 {name=l18 sig_type=std_logic lab=vfp}
C {lab_pin.sym} 680 530 0 1 {name=l19 sig_type=std_logic lab=vbpd}
C {lab_pin.sym} 1180 80 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 80 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1280 300 0 0 {name=l22 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1860 80 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 80 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 80 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 80 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3260 460 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3700 80 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3760 140 0 0 {name=l31 sig_type=std_logic lab=pwd}
C {lab_wire.sym} 3760 510 0 0 {name=l32 sig_type=std_logic lab=nwd}
C {lab_pin.sym} 3900 170 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 480 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4460 80 0 1 {name=l35 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 4460 580 0 1 {name=l36 sig_type=std_logic lab=vnw}
C {lab_wire.sym} -100 190 0 0 {name=l37 sig_type=std_logic lab=sm}
C {lab_wire.sym} 1280 660 0 0 {name=l38 sig_type=std_logic lab=rs}
C {lab_wire.sym} 2100 660 0 0 {name=l39 sig_type=std_logic lab=sad}
C {lab_wire.sym} 2400 210 0 0 {name=l40 sig_type=std_logic lab=spd}
C {lab_wire.sym} 2400 660 0 0 {name=l41 sig_type=std_logic lab=sqd}
C {lab_wire.sym} 2640 210 0 0 {name=l42 sig_type=std_logic lab=fa}
C {lab_wire.sym} 2880 470 0 0 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} -1400 120 0 1 {name=l44 sig_type=std_logic lab=pdbs}
C {lab_pin.sym} -1200 120 0 1 {name=l45 sig_type=std_logic lab=pdbs}
C {lab_pin.sym} -600 120 0 1 {name=l46 sig_type=std_logic lab=pdbs}
T {Late clamp release} -1700 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1500 1200 0 0 {name=RDL W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
N -1500 1170 -1500 1120 {lab=pdb}
C {lab_pin.sym} -1500 1120 0 1 {name=l47 sig_type=std_logic lab=pdb}
N -1520 1200 -1580 1200 {lab=vss}
C {lab_pin.sym} -1580 1200 0 0 {name=l48 sig_type=std_logic lab=vss}
N -1500 1230 -1500 1260 {lab=pdbs}
N -1500 1260 -1340 1260 {lab=pdbs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1340 1300 0 0 {name=CDL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N -1340 1330 -1340 1370 {lab=vss}
C {lab_pin.sym} -1340 1370 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1420 1260 0 0 {name=l50 sig_type=std_logic lab=pdbs}
T {200 kOhm with 0.5 pF holds the vbp, vfp
and vbpd clamps on for about 0.1 us after
pd falls, while every vddc and vddb rises,
so that the gate charge on these lines
does not lift them 0.7 V above vdd} -1700 1400 0 0 0.2 0.2 {layer=4}
T {Start-up kicks on vcn and vbp} -1000 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 1250 0 0 {name=MUC W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 1220 -880 1170 {lab=vddb}
C {lab_pin.sym} -880 1170 0 1 {name=l51 sig_type=std_logic lab=vddb}
N -920 1250 -980 1250 {lab=su}
C {lab_pin.sym} -980 1250 0 0 {name=l52 sig_type=std_logic lab=su}
N -880 1280 -880 1330 {lab=vcn}
C {lab_pin.sym} -880 1330 0 1 {name=l53 sig_type=std_logic lab=vcn}
N -880 1250 -820 1250 {lab=vss}
C {lab_pin.sym} -820 1250 0 1 {name=l54 sig_type=std_logic lab=vss}
T {lifts vcn with the kick,
so the cascodes of every
input stage conduct when
vbn comes up} -1000 1400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -560 1250 0 0 {name=MUP W=0.42 L=6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -540 1220 -540 1170 {lab=vbp}
C {lab_pin.sym} -540 1170 0 1 {name=l55 sig_type=std_logic lab=vbp}
N -580 1250 -640 1250 {lab=su}
C {lab_pin.sym} -640 1250 0 0 {name=l56 sig_type=std_logic lab=su}
N -540 1280 -540 1330 {lab=vss}
C {lab_pin.sym} -540 1330 0 1 {name=l57 sig_type=std_logic lab=vss}
N -540 1250 -480 1250 {lab=vss}
C {lab_pin.sym} -480 1250 0 1 {name=l58 sig_type=std_logic lab=vss}
T {brings vbp down with
the kick, so vfn, vbnd and
vcn follow at ss_cold; long
L keeps vbnd from leading
vbpd} -660 1400 0 0 0.2 0.2 {layer=4}
T {vcm_ref at mid-supply in power-down} 3300 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1150 0 0 {name=MRKS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3520 1120 3520 1080 {lab=vdd}
C {lab_pin.sym} 3520 1080 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 3480 1150 3420 1150 {lab=pdb}
C {lab_pin.sym} 3420 1150 0 0 {name=l60 sig_type=std_logic lab=pdb}
N 3520 1150 3580 1150 {lab=vdd}
N 3520 1180 3520 1200 {lab=rtop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1230 0 0 {name=MRKT0 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1230 3460 1230 {lab=vcm_ref}
N 3520 1230 3580 1230 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1310 0 0 {name=MRKT1 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1310 3460 1310 {lab=vcm_ref}
N 3520 1310 3580 1310 {lab=vdd}
N 3520 1260 3520 1280 {lab=rt1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1390 0 0 {name=MRKT2 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1390 3460 1390 {lab=vcm_ref}
N 3520 1390 3580 1390 {lab=vdd}
N 3520 1340 3520 1360 {lab=rt2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1470 0 0 {name=MRKT3 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1470 3460 1470 {lab=vcm_ref}
N 3520 1470 3580 1470 {lab=vdd}
N 3520 1420 3520 1440 {lab=rt3}
N 3460 1230 3460 1500 {lab=vcm_ref}
N 3580 1150 3580 1470 {lab=vdd}
N 3460 1500 3700 1500 {lab=vcm_ref}
C {lab_pin.sym} 3700 1500 0 1 {name=l61 sig_type=std_logic lab=vcm_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1550 0 0 {name=MRKB0 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1550 3460 1550 {lab=rbot}
N 3520 1550 3560 1550 {lab=vcm_ref}
N 3520 1500 3520 1520 {lab=vcm_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1630 0 0 {name=MRKB1 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1630 3460 1630 {lab=rbot}
N 3520 1630 3560 1630 {lab=vcm_ref}
N 3520 1580 3520 1600 {lab=rb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1710 0 0 {name=MRKB2 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1710 3460 1710 {lab=rbot}
N 3520 1710 3560 1710 {lab=vcm_ref}
N 3520 1660 3520 1680 {lab=rb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1790 0 0 {name=MRKB3 W=0.75 L=20 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 1790 3460 1790 {lab=rbot}
N 3520 1790 3560 1790 {lab=vcm_ref}
N 3520 1740 3520 1760 {lab=rb3}
N 3460 1550 3460 1820 {lab=rbot}
N 3560 1500 3560 1790 {lab=vcm_ref}
N 3520 1820 3520 1840 {lab=rbot}
N 3460 1820 3520 1820 {lab=rbot}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1870 0 0 {name=MRKN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 1870 3420 1870 {lab=pd}
C {lab_pin.sym} 3420 1870 0 0 {name=l62 sig_type=std_logic lab=pd}
N 3520 1900 3520 1940 {lab=vss}
C {lab_pin.sym} 3520 1940 0 1 {name=l63 sig_type=std_logic lab=vss}
N 3520 1870 3580 1870 {lab=vss}
N 3580 1870 3580 1940 {lab=vss}
N 3520 1900 3520 1940 {lab=vss}
C {lab_wire.sym} 3520 1190 0 0 {name=l64 sig_type=std_logic lab=rtop}
C {lab_wire.sym} 3460 1680 0 0 {name=l65 sig_type=std_logic lab=rbot}
T {minimum switches, off
in operation} 3620 1100 0 0 0.2 0.2 {layer=4}
T {MRKT0 to MRKT3 and MRKB0 to MRKB3:
one long LVT PMOS in each half, the
upper one with its gate on vcm_ref and
the lower one on its own drain. Each
sees its own source at its body, so the
two halves meet at vdd/2 at every
corner, 20 to 100 nA in power-down.} 3620 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 1500 0 0 {name=MRT W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3920 1470 3920 1420 {lab=vcm}
C {lab_pin.sym} 3920 1420 0 1 {name=l66 sig_type=std_logic lab=vcm}
N 3880 1500 3860 1500 {lab=pd}
N 3860 1500 3860 1560 {lab=pd}
C {lab_pin.sym} 3860 1560 0 1 {name=l67 sig_type=std_logic lab=pd}
N 3920 1530 3920 1580 {lab=vcm_ref}
C {lab_pin.sym} 3920 1580 0 1 {name=l68 sig_type=std_logic lab=vcm_ref}
N 3920 1500 3980 1500 {lab=vss}
C {lab_pin.sym} 3980 1500 0 1 {name=l69 sig_type=std_logic lab=vss}
T {ties the vcm pin of the
bias (vref) to vcm_ref in
power-down, so CC6 starts
from the same level} 3960 1380 0 0 0.2 0.2 {layer=4}
N 3520 1100 3580 1100 {lab=vdd}
N 3580 1100 3580 1150 {lab=vdd}
N 3520 1940 3580 1940 {lab=vss}
N -1340 1260 -1340 1270 {lab=pdbs}
C {lab_wire.sym} 3520 1270 0 0 {name=l80 sig_type=std_logic lab=rt1}
C {lab_wire.sym} 3520 1350 0 0 {name=l81 sig_type=std_logic lab=rt2}
C {lab_wire.sym} 3520 1430 0 0 {name=l82 sig_type=std_logic lab=rt3}
C {lab_wire.sym} 3520 1590 0 0 {name=l83 sig_type=std_logic lab=rb1}
C {lab_wire.sym} 3520 1670 0 0 {name=l84 sig_type=std_logic lab=rb2}
C {lab_wire.sym} 3520 1750 0 0 {name=l85 sig_type=std_logic lab=rb3}
