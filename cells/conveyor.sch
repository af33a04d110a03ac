v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII+ conveyor, dual NMOS input pair and class AB X stage} -1100 -880 0 0 0.6 0.6 {}
T {regular VT header, cuts LVT
leakage in power-down} -850 -705 0 0 0.2 0.2 {layer=4}
T {level shift, wide for
the smallest shift} -850 -300 0 0 0.2 0.2 {layer=4}
T {level shift, wide for
the smallest shift} -590 -300 0 0 0.2 0.2 {layer=4}
T {half a bias unit, 0.25 uA} -850 -100 0 0 0.2 0.2 {layer=4}
T {half a bias unit, 0.25 uA} -590 -100 0 0 0.2 0.2 {layer=4}
T {shifted pair, matched
to the direct pair} -390 -85 0 0 0.2 0.2 {layer=4}
T {shifted pair, matched
to the direct pair} 390 -85 0 1 0.2 0.2 {layer=4}
T {direct pair, W.L 80 um2
for offset and flicker} -280 -160 0 0 0.2 0.2 {layer=4}
T {3.5 bias units, 1.75 uA, because the
shifted pair is off at vcm when cold} 80 -125 0 0 0.2 0.2 {layer=4}
T {one bias unit, 0.5 uA} 210 60 0 0 0.2 0.2 {layer=4}
T {cascodes keep the direct pair
off the mirror nodes near vdd} 250 -340 0 0 0.2 0.2 {layer=4}
T {mirror, W.L 80 um2 for
offset and flicker} 250 -575 0 0 0.2 0.2 {layer=4}
T {mirror cascode, holds
M7 drain at the M8 level} -215 -460 0 1 0.2 0.2 {layer=4}
T {degeneration, 0.1 V at 0.5 uA,
cuts the feed's noise into node a} 700 -545 0 0 0.2 0.2 {layer=4}
T {battery feed, 0.5 uA, LVT so it
stays saturated above R18 at ff_hot} 700 -445 0 0 0.2 0.2 {layer=4}
T {floating battery, its
replica in the bias
sets the standby} 695 -190 0 0 0.2 0.2 {layer=4}
T {battery return, 0.5 uA, LVT so it
stays saturated above R19 at ff_hot} 720 25 0 0 0.2 0.2 {layer=4}
T {degeneration, 0.12 V at
0.5 uA, cuts the return's
noise into node b} 800 80 0 0 0.2 0.2 {layer=4}
T {holds the pull-down gates
off in power-down} 970 25 0 0 0.2 0.2 {layer=4}
T {Miller, push path} 1160 -355 0 0 0.2 0.2 {layer=4}
T {Miller zero in the left half-plane;
110 um holds 50 degrees at code 0,
ff_hot (140 left 48); 100 lifts the
2 MHz gain, longer rings at 5 MHz} 1160 -325 0 0 0.2 0.2 {layer=4}
T {as RA} 1160 -215 0 0 0.2 0.2 {layer=4}
T {Miller, pull path} 1185 -145 0 0 0.2 0.2 {layer=4}
T {X push, W/L 30 pushes Gc's current at the top
of the Y range, L 2.5 um keeps node a fast} 1090 -450 0 0 0.2 0.2 {layer=4}
T {X pull, W/L cut as far as M14's was raised, so
the standby stays at the battery's set point} 1100 -60 0 0 0.2 0.2 {layer=4}
T {follower of x, about 0.1 uA,
sets the push cascode gate
one VGS below x} 1550 -500 0 0 0.2 0.2 {layer=4}
T {diode feed, 0.13 uA, L 8 um because
a 1 um wide pfet_01v8 carries
twice its share of a unit} 1990 -575 0 0 0.2 0.2 {layer=4}
T {narrow diode lifts the
pull cascode gate, so zn
sits about 0.3 V below x} 1990 -440 0 0 0.2 0.2 {layer=4}
T {half a bias unit, 0.25 uA} 1990 -300 0 0 0.2 0.2 {layer=4}
T {Z replica of M14} 2410 -530 0 0 0.2 0.2 {layer=4}
T {Z cascode, wide for a small VSG,
so zp sits about 0.25 V above x
and M21 sees nearly M14's VDS} 2410 -435 0 0 0.2 0.2 {layer=4}
T {Z cascode, wide for a small
VGS, so zn sits near M15's VDS} 2410 -285 0 0 0.2 0.2 {layer=4}
T {Z replica of M15} 2410 -160 0 0 0.2 0.2 {layer=4}
N -1100 -740 -940 -740 {lab=vdd}
N -940 -740 -940 -710 {lab=vdd}
N -1100 -680 -980 -680 {lab=pd}
N -940 -650 -940 -600 {lab=vddc}
N -940 -600 2300 -600 {lab=vddc}
N -1100 160 2300 160 {lab=vss}
N -940 -680 -910 -680 {lab=vdd}
N -1100 -230 -900 -230 {lab=y}
N -860 -260 -860 -600 {lab=vddc}
N -860 -200 -860 -160 {lab=ys}
N -860 -100 -860 160 {lab=vss}
N -1100 -130 -900 -130 {lab=vbn}
N -860 -230 -830 -230 {lab=vss}
N -860 -130 -830 -130 {lab=vss}
N -600 -260 -600 -600 {lab=vddc}
N -600 -200 -600 -160 {lab=xs}
N -600 -200 -440 -200 {lab=xs}
N -600 -100 -600 160 {lab=vss}
N -600 -230 -570 -230 {lab=vss}
N -600 -130 -570 -130 {lab=vss}
N -400 -230 -400 -370 {lab=mirror}
N -400 -370 -130 -370 {lab=mirror}
N -400 -170 -400 -40 {lab=tail2}
N -400 -40 400 -40 {lab=tail2}
N 400 -40 400 -170 {lab=tail2}
N -400 -200 -370 -200 {lab=vss}
N 400 -230 400 -370 {lab=a}
N 400 -200 370 -200 {lab=vss}
N -130 -200 -100 -200 {lab=vss}
N 130 -200 100 -200 {lab=vss}
N -130 -230 -130 -270 {lab=d2}
N 130 -230 130 -270 {lab=d1}
N -130 -170 130 -170 {lab=tail1}
N 0 -140 0 -170 {lab=tail1}
N 0 -80 0 160 {lab=vss}
N 0 -110 30 -110 {lab=vss}
N 200 0 200 -40 {lab=tail2}
N 200 60 200 160 {lab=vss}
N 200 30 230 30 {lab=vss}
N -90 -300 90 -300 {lab=vcn}
N -130 -300 -160 -300 {lab=vss}
N 130 -300 160 -300 {lab=vss}
N -130 -410 -130 -330 {lab=mirror}
N 130 -510 130 -330 {lab=a}
N 130 -370 1340 -370 {lab=a}
N -130 -570 -130 -600 {lab=vddc}
N 130 -570 130 -600 {lab=vddc}
N -90 -540 90 -540 {lab=mirror}
N 0 -540 0 -390 {lab=mirror}
N 0 -390 -130 -390 {lab=mirror}
N -130 -510 -130 -470 {lab=m7}
N -130 -540 -160 -540 {lab=vddc}
N -130 -440 -100 -440 {lab=vddc}
N 130 -540 160 -540 {lab=vddc}
N 600 -550 600 -600 {lab=vddc}
N 600 -490 600 -450 {lab=s18}
N 600 -390 600 -370 {lab=a}
N 580 -520 550 -520 {lab=vss}
N 600 -420 630 -420 {lab=vddc}
N 680 -260 680 -370 {lab=a}
N 680 -200 680 -90 {lab=b}
N 860 -260 860 -370 {lab=a}
N 860 -200 860 -90 {lab=b}
N 680 -90 1340 -90 {lab=b}
N 680 -230 710 -230 {lab=vddc}
N 860 -230 830 -230 {lab=vss}
N 680 -40 680 -90 {lab=b}
N 680 20 680 60 {lab=s19}
N 680 120 680 160 {lab=vss}
N 680 -10 710 -10 {lab=vss}
N 660 90 630 90 {lab=vss}
N 960 -40 960 -90 {lab=b}
N 960 20 960 160 {lab=vss}
N 960 -10 990 -10 {lab=vss}
N 1060 -370 1060 -360 {lab=a}
N 1060 -300 1060 -290 {lab=xa}
N 1060 -230 1380 -230 {lab=x}
N 1060 -170 1060 -160 {lab=xb}
N 1060 -100 1060 -90 {lab=b}
N 1080 -260 1110 -260 {lab=vss}
N 1040 -200 1010 -200 {lab=vss}
N 1380 -400 1380 -600 {lab=vddc}
N 1380 -340 1380 -120 {lab=x}
N 1380 -60 1380 160 {lab=vss}
N 1380 -370 1410 -370 {lab=vddc}
N 1380 -90 1410 -90 {lab=vss}
N 1380 -290 1700 -290 {lab=x}
N 1500 -290 1500 -420 {lab=x}
N 1540 -450 1540 -600 {lab=vddc}
N 1540 -390 1880 -390 {lab=zs}
N 1540 -420 1570 -420 {lab=vss}
N 1880 -560 1880 -600 {lab=vddc}
N 1880 -500 1880 -450 {lab=zg}
N 1840 -420 1840 -480 {lab=zg}
N 1840 -480 1880 -480 {lab=zg}
N 1880 -460 2180 -460 {lab=zg}
N 2180 -460 2180 -270 {lab=zg}
N 2180 -270 2260 -270 {lab=zg}
N 1880 -300 1880 -390 {lab=zs}
N 1880 -345 2210 -345 {lab=zs}
N 2210 -345 2210 -420 {lab=zs}
N 2210 -420 2260 -420 {lab=zs}
N 1880 -240 1880 160 {lab=vss}
N 1880 -530 1910 -530 {lab=vddc}
N 1880 -420 1910 -420 {lab=vss}
N 1880 -270 1910 -270 {lab=vss}
N 2300 -550 2300 -600 {lab=vddc}
N 2300 -490 2300 -450 {lab=zp}
N 2300 -390 2300 -300 {lab=z}
N 2300 -345 2560 -345 {lab=z}
N 2300 -240 2300 -180 {lab=zn}
N 2300 -120 2300 160 {lab=vss}
N 2300 -520 2330 -520 {lab=vddc}
N 2300 -420 2330 -420 {lab=vddc}
N 2300 -270 2330 -270 {lab=vss}
N 2300 -150 2330 -150 {lab=vss}
C {ipin.sym} -1100 -230 0 0 {name=p1 lab=y}
C {iopin.sym} 1700 -290 0 0 {name=p2 lab=x}
C {opin.sym} 2560 -345 0 0 {name=p3 lab=z}
C {ipin.sym} -1100 -680 0 0 {name=p4 lab=pd}
C {ipin.sym} -1100 -130 0 0 {name=p5 lab=vbn}
C {ipin.sym} -1100 -540 0 0 {name=p6 lab=vbp}
C {ipin.sym} -1100 -500 0 0 {name=p7 lab=vfn}
C {ipin.sym} -1100 -460 0 0 {name=p8 lab=vfp}
C {ipin.sym} -1100 -420 0 0 {name=p9 lab=vcn}
C {ipin.sym} -1100 -380 0 0 {name=p10 lab=vbnd}
C {ipin.sym} -1100 -340 0 0 {name=p11 lab=vbpd}
C {iopin.sym} -1100 -740 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1100 160 0 1 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -960 -680 0 0 {name=MH W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -200 0 1 {name=M1 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 -200 0 0 {name=M2 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -110 0 0 {name=M5 W=7 L=4 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 110 -300 0 0 {name=M23 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -110 -300 0 1 {name=M24 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -230 0 0 {name=M10 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 -130 0 0 {name=M11 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 -230 0 0 {name=M12 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 -130 0 0 {name=M13 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 1 {name=M3 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -200 0 0 {name=M4 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 30 0 0 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -110 -540 0 1 {name=M7 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -440 0 0 {name=M9 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 110 -540 0 0 {name=M8 W=20 L=4 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -420 0 0 {name=M18 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -520 0 0 {name=R18 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -230 0 0 {name=M16 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -230 0 1 {name=M17 W=2.5 L=2 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -10 0 0 {name=M19 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 90 0 0 {name=R19 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 -10 0 0 {name=MB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -370 0 0 {name=M14 W=75 L=2.5 nf=1 mult=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -90 0 0 {name=M15 W=16 L=5.1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -330 2 0 {name=CA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1060 -260 2 0 {name=RA W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -130 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1060 -200 0 0 {name=RB W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -420 0 0 {name=MZA W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -270 0 0 {name=MZS W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -530 0 0 {name=MZF W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -420 0 0 {name=MZD W=0.42 L=12 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -520 0 0 {name=M21 W=75 L=2.5 nf=1 mult=1 ad=21.75 as=21.75 pd=150.6 ps=150.6 nrd=0.003867 nrs=0.003867 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -420 0 0 {name=M25 W=160 L=2 nf=1 mult=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -270 0 0 {name=M26 W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -150 0 0 {name=M22 W=16 L=5.1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -300 -600 0 0 {name=l1 lab=vddc}
C {lab_pin.sym} -910 -680 0 1 {name=l2 lab=vdd}
C {lab_wire.sym} -860 -180 0 0 {name=l3 lab=ys}
C {lab_pin.sym} -830 -230 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -830 -130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -640 -230 0 0 {name=l6 lab=x}
C {lab_wire.sym} -470 -200 0 0 {name=l7 lab=xs}
C {lab_pin.sym} -640 -130 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} -570 -230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -570 -130 0 1 {name=l10 lab=vss}
C {lab_wire.sym} -250 -40 0 0 {name=l11 lab=tail2}
C {lab_pin.sym} -370 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l13 lab=ys}
C {lab_pin.sym} 370 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -170 -200 0 0 {name=l15 lab=x}
C {lab_pin.sym} 170 -200 0 1 {name=l16 lab=y}
C {lab_pin.sym} -100 -200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 100 -200 0 0 {name=l18 lab=vss}
C {lab_wire.sym} -130 -250 0 0 {name=l19 lab=d2}
C {lab_wire.sym} 130 -250 0 1 {name=l20 lab=d1}
C {lab_wire.sym} 0 -155 0 1 {name=l21 lab=tail1}
C {lab_pin.sym} -40 -110 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 30 -110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 230 30 0 1 {name=l25 lab=vss}
C {lab_wire.sym} -15 -300 0 1 {name=l26 lab=vcn}
C {lab_pin.sym} -160 -300 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 160 -300 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 300 -370 0 0 {name=l29 lab=a}
C {lab_wire.sym} -40 -390 0 0 {name=l30 lab=mirror}
C {lab_wire.sym} -130 -490 0 1 {name=l31 lab=m7}
C {lab_pin.sym} -170 -440 0 0 {name=l32 lab=vfp}
C {lab_pin.sym} -160 -540 0 0 {name=l33 lab=vddc}
C {lab_pin.sym} -100 -440 0 1 {name=l34 lab=vddc}
C {lab_pin.sym} 160 -540 0 1 {name=l35 lab=vddc}
C {lab_wire.sym} 600 -470 0 1 {name=l36 lab=s18}
C {lab_pin.sym} 550 -520 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 560 -420 0 0 {name=l38 lab=vbpd}
C {lab_pin.sym} 630 -420 0 1 {name=l39 lab=vddc}
C {lab_wire.sym} 780 -90 0 0 {name=l40 lab=b}
C {lab_pin.sym} 640 -230 0 0 {name=l41 lab=vfp}
C {lab_pin.sym} 710 -230 0 1 {name=l42 lab=vddc}
C {lab_pin.sym} 900 -230 0 1 {name=l43 lab=vfn}
C {lab_pin.sym} 830 -230 0 0 {name=l44 lab=vss}
C {lab_wire.sym} 680 40 0 1 {name=l45 lab=s19}
C {lab_pin.sym} 640 -10 0 0 {name=l46 lab=vbnd}
C {lab_pin.sym} 710 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 630 90 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 920 -10 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 990 -10 0 1 {name=l50 lab=vss}
C {lab_wire.sym} 1060 -295 0 1 {name=l51 lab=xa}
C {lab_wire.sym} 1060 -165 0 0 {name=l52 lab=xb}
C {lab_pin.sym} 1110 -260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1010 -200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1410 -370 0 1 {name=l55 lab=vddc}
C {lab_pin.sym} 1410 -90 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 1760 -390 0 0 {name=l57 lab=zs}
C {lab_pin.sym} 1570 -420 0 1 {name=l58 lab=vss}
C {lab_wire.sym} 1940 -460 0 0 {name=l59 lab=zg}
C {lab_pin.sym} 1840 -530 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1840 -270 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1910 -530 0 1 {name=l62 lab=vddc}
C {lab_pin.sym} 1910 -420 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1910 -270 0 1 {name=l64 lab=vss}
C {lab_wire.sym} 2300 -470 0 0 {name=l65 lab=zp}
C {lab_wire.sym} 2300 -210 0 0 {name=l66 lab=zn}
C {lab_pin.sym} 2260 -520 0 0 {name=l67 lab=a}
C {lab_pin.sym} 2260 -150 0 0 {name=l68 lab=b}
C {lab_pin.sym} 2330 -520 0 1 {name=l69 lab=vddc}
C {lab_pin.sym} 2330 -420 0 1 {name=l70 lab=vddc}
C {lab_pin.sym} 2330 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2330 -150 0 1 {name=l72 lab=vss}
