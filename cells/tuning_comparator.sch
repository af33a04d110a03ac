v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning comparator, two autozeroed stages and a double-tail latch} -500 -1100 0 0 0.6 0.6 {}
T {C1 to C4: 12.2 x 12.2 um, 0.3 pF each. C1 takes m and
C2 the step of b from vtr to vth, each beside a like cap
to vss, so x1 and x2 carry equal loads and equal gains.
m sees about 0.2 pF.} -480 -260 0 0 0.25 0.25 {layer=4}
T {SX1, SX2: W 1, hold x1 and x2 at vbn while
az is high. Opening at t0 they take the first
sample of m, at a level that m does not move.} 300 250 0 0 0.25 0.25 {layer=4}
T {SH1, SH2: minimum, open on the strobe edge
and leave the second sample on CH1, CH2
(14 x 14 um); both inject alike at one level.} 560 -120 0 0 0.25 0.25 {layer=4}
T {SBL, SBH: W 1. b rests on vtr while az is high
and steps to vth once azd falls, a few ns after
x2 is released. No current flows through C2 at
either edge, so the taps sit at their DC values.} -80 900 0 0 0.25 0.25 {layer=4}
T {MA, MB: LVT, W 2 L 0.5 in weak inversion.
MD: diode loads W 0.84, MX: cross-coupled
W 0.6, a gain near 6 in about 8 ns.
MT: L 4, 1 uA from MBD.} 900 420 0 0 0.25 0.25 {layer=4}
T {CC1, CC2: 7 x 7 um. They store each stage
output offset while az is high, with y and z
held at vbn, so no stage offset reaches the latch.} 1440 620 0 0 0.25 0.25 {layer=4}
T {Double-tail latch on ck, 20 to 30 ns after the strobe
edge, when both stages have settled on the held input.
ML0 at L 2 slows the first tail so that fn and fp part
before the second stage regenerates, which keeps the
kick on z1 and z2 common. L 0.5 elsewhere holds the
off current at ff_hot under 1 nA.} 2700 440 0 0 0.25 0.25 {layer=4}
T {ISA, ISB give outa and outb equal loads. The NAND
register holds dec until the next decision, and
dec is low while en is low.} 3900 760 0 0 0.25 0.25 {layer=4}
T {RDEL (L 130) and CDEL (8 x 8 um) delay ck.
IAZD at L 1 delays the b step behind x2.} 900 -900 0 0 0.25 0.25 {layer=4}
T {RBIAS: L 1235, about 1 uA at tt into MBD
(W 2 L 4), which also holds x1, x2, y and z
while az is high. MBEN and MBOFF cut the
bias when en is low.} 300 1000 0 0 0.25 0.25 {layer=4}
N -500 130 0 130 {}
N -500 130 -520 130 {}
N 0 70 0 40 {}
N 0 40 160 40 {}
N 160 40 380 40 {}
N 380 40 640 40 {}
N 160 40 160 70 {}
N 320 100 380 100 {}
N 380 100 440 100 {}
N 320 160 380 160 {}
N 380 160 440 160 {}
N 380 40 380 100 {}
N 380 160 380 180 {}
N 580 100 640 100 {}
N 640 100 700 100 {}
N 580 160 640 160 {}
N 640 160 700 160 {}
N 640 40 640 100 {}
N 640 160 640 200 {}
N 640 200 880 200 {}
N 0 570 0 540 {}
N 0 540 160 540 {}
N 160 540 380 540 {}
N 380 540 640 540 {}
N 160 540 160 570 {}
N 320 600 380 600 {}
N 380 600 440 600 {}
N 320 660 380 660 {}
N 380 660 440 660 {}
N 380 540 380 600 {}
N 380 660 380 680 {}
N 580 600 640 600 {}
N 640 600 700 600 {}
N 580 660 640 660 {}
N 640 660 700 660 {}
N 640 540 640 600 {}
N 640 660 640 700 {}
N 640 700 1360 700 {}
N 1360 700 1360 200 {}
N 1360 200 1320 200 {}
N -60 760 0 760 {}
N 0 760 60 760 {}
N -60 820 0 820 {}
N 0 820 60 820 {}
N 260 760 320 760 {}
N 320 760 380 760 {}
N 260 820 320 820 {}
N 320 820 380 820 {}
N 0 630 0 760 {}
N 60 760 260 760 {}
N 0 820 0 840 {}
N 320 820 320 840 {}
N 920 10 1060 10 {}
N 1060 10 1100 10 {}
N 1100 10 1140 10 {}
N 1140 10 1280 10 {}
N 1100 10 1100 -10 {}
N 920 70 920 120 {}
N 920 120 920 170 {}
N 1060 70 1060 120 {}
N 1060 120 920 120 {}
N 880 40 880 120 {}
N 880 120 920 120 {}
N 1280 70 1280 120 {}
N 1280 120 1280 170 {}
N 1140 70 1140 120 {}
N 1140 120 1280 120 {}
N 1320 40 1320 120 {}
N 1320 120 1280 120 {}
N 920 230 920 270 {}
N 920 270 1100 270 {}
N 1100 270 1280 270 {}
N 1280 270 1280 230 {}
N 1100 270 1100 310 {}
N 1320 120 1440 120 {}
N 1540 20 1600 20 {}
N 1600 20 1660 20 {}
N 1540 80 1600 80 {}
N 1600 80 1660 80 {}
N 1440 60 1440 20 {}
N 1440 20 1540 20 {}
N 1660 20 1750 20 {}
N 1750 20 1750 200 {}
N 1750 200 1780 200 {}
N 1600 80 1600 100 {}
N 1540 440 1600 440 {}
N 1600 440 1660 440 {}
N 1540 500 1600 500 {}
N 1600 500 1660 500 {}
N 1440 470 1440 440 {}
N 1440 440 1540 440 {}
N 1660 440 2260 440 {}
N 2260 440 2260 200 {}
N 2260 200 2220 200 {}
N 1600 500 1600 520 {}
N 1820 10 1960 10 {}
N 1960 10 2000 10 {}
N 2000 10 2040 10 {}
N 2040 10 2180 10 {}
N 2000 10 2000 -10 {}
N 1820 70 1820 120 {}
N 1820 120 1820 170 {}
N 1960 70 1960 120 {}
N 1960 120 1820 120 {}
N 1780 40 1780 120 {}
N 1780 120 1820 120 {}
N 2180 70 2180 120 {}
N 2180 120 2180 170 {}
N 2040 70 2040 120 {}
N 2040 120 2180 120 {}
N 2220 40 2220 120 {}
N 2220 120 2180 120 {}
N 1820 230 1820 270 {}
N 1820 270 2000 270 {}
N 2000 270 2180 270 {}
N 2180 270 2180 230 {}
N 2000 270 2000 310 {}
N 2220 120 2340 120 {}
N 2440 20 2500 20 {}
N 2500 20 2560 20 {}
N 2440 80 2500 80 {}
N 2500 80 2560 80 {}
N 2340 60 2340 20 {}
N 2340 20 2440 20 {}
N 2560 20 2650 20 {}
N 2650 20 2650 200 {}
N 2650 200 2680 200 {}
N 2500 80 2500 100 {}
N 2440 440 2500 440 {}
N 2500 440 2560 440 {}
N 2440 500 2500 500 {}
N 2500 500 2560 500 {}
N 2340 470 2340 440 {}
N 2340 440 2440 440 {}
N 2560 440 3160 440 {}
N 3160 440 3160 200 {}
N 3160 200 3120 200 {}
N 2500 500 2500 520 {}
N 2720 10 2900 10 {}
N 2900 10 3080 10 {}
N 2900 10 2900 -10 {}
N 2720 70 2720 120 {}
N 2720 120 2720 170 {}
N 3080 70 3080 120 {}
N 3080 120 3080 170 {}
N 2720 120 2750 120 {}
N 3080 120 3050 120 {}
N 2720 230 2720 270 {}
N 2720 270 2900 270 {}
N 2900 270 3080 270 {}
N 3080 270 3080 230 {}
N 2900 270 2900 310 {}
N 3320 -10 3320 -50 {}
N 3320 -50 3500 -50 {}
N 3500 -50 3680 -50 {}
N 3680 -50 3680 -10 {}
N 3500 -50 3500 -90 {}
N 3320 50 3320 100 {}
N 3320 100 3320 150 {}
N 3320 100 3440 100 {}
N 3440 100 3440 150 {}
N 3680 50 3680 100 {}
N 3680 100 3680 150 {}
N 3680 100 3560 100 {}
N 3560 100 3560 150 {}
N 3320 210 3320 240 {}
N 3320 240 3440 240 {}
N 3440 240 3440 210 {}
N 3680 210 3680 240 {}
N 3680 240 3560 240 {}
N 3560 240 3560 210 {}
N 3320 240 3320 260 {}
N 3680 240 3680 260 {}
N 3920 530 3920 560 {}
N 3920 560 3920 590 {}
N 3880 500 3880 560 {}
N 3880 560 3880 620 {}
N 3880 560 3860 560 {}
N 3920 560 3940 560 {}
N 4080 530 4080 560 {}
N 4080 560 4080 590 {}
N 4040 500 4040 560 {}
N 4040 560 4040 620 {}
N 4040 560 4020 560 {}
N 4080 560 4100 560 {}
N 4320 500 4320 520 {}
N 4320 520 4400 520 {}
N 4400 520 4400 500 {}
N 4320 520 4320 550 {}
N 4320 610 4320 640 {}
N 4280 470 4280 525 {}
N 4280 525 4280 580 {}
N 4280 525 4260 525 {}
N 4320 440 4360 440 {}
N 4360 440 4400 440 {}
N 4360 440 4360 420 {}
N 4400 520 4460 520 {}
N 4580 500 4580 520 {}
N 4580 520 4660 520 {}
N 4660 520 4660 500 {}
N 4580 520 4580 550 {}
N 4580 610 4580 640 {}
N 4540 470 4540 525 {}
N 4540 525 4540 580 {}
N 4540 525 4520 525 {}
N 4580 440 4620 440 {}
N 4620 440 4660 440 {}
N 4620 440 4620 420 {}
N 4660 520 4720 520 {}
N 4320 900 4320 920 {}
N 4320 920 4400 920 {}
N 4400 920 4400 900 {}
N 4320 920 4320 950 {}
N 4320 1010 4320 1040 {}
N 4280 870 4280 925 {}
N 4280 925 4280 980 {}
N 4280 925 4260 925 {}
N 4320 840 4360 840 {}
N 4360 840 4400 840 {}
N 4360 840 4360 820 {}
N 4400 920 4460 920 {}
N 4640 930 4640 960 {}
N 4640 960 4640 990 {}
N 4600 900 4600 960 {}
N 4600 960 4600 1020 {}
N 4600 960 4580 960 {}
N 4640 960 4660 960 {}
N 20 -730 20 -700 {}
N 20 -700 20 -670 {}
N -20 -760 -20 -700 {}
N -20 -700 -20 -640 {}
N -20 -700 -40 -700 {}
N 20 -700 40 -700 {}
N 320 -730 320 -700 {}
N 320 -700 320 -670 {}
N 280 -760 280 -700 {}
N 280 -700 280 -640 {}
N 280 -700 260 -700 {}
N 480 -730 480 -700 {}
N 480 -700 480 -670 {}
N 440 -760 440 -700 {}
N 440 -700 440 -640 {}
N 640 -730 640 -700 {}
N 640 -700 640 -670 {}
N 600 -760 600 -700 {}
N 600 -700 600 -640 {}
N 640 -700 660 -700 {}
N 320 -700 440 -700 {}
N 480 -700 600 -700 {}
N 920 -730 920 -700 {}
N 920 -700 920 -670 {}
N 880 -760 880 -700 {}
N 880 -700 880 -640 {}
N 880 -700 860 -700 {}
N 920 -700 940 -700 {}
N 1200 -670 1300 -670 {}
N 1300 -670 1400 -670 {}
N 1400 -670 1400 -700 {}
N 1400 -700 1440 -700 {}
N 1480 -730 1480 -700 {}
N 1480 -700 1480 -670 {}
N 1440 -760 1440 -700 {}
N 1440 -700 1440 -640 {}
N 1480 -700 1560 -700 {}
N 1560 -700 1560 -735 {}
N 1560 -735 1580 -735 {}
N 1620 -760 1620 -740 {}
N 1620 -740 1700 -740 {}
N 1700 -740 1700 -760 {}
N 1620 -740 1620 -710 {}
N 1620 -650 1620 -620 {}
N 1580 -790 1580 -735 {}
N 1580 -735 1580 -680 {}
N 1580 -735 1560 -735 {}
N 1620 -820 1660 -820 {}
N 1660 -820 1700 -820 {}
N 1660 -820 1660 -840 {}
N 1700 -740 1760 -740 {}
N 1920 -730 1920 -700 {}
N 1920 -700 1920 -670 {}
N 1880 -760 1880 -700 {}
N 1880 -700 1880 -640 {}
N 1880 -700 1860 -700 {}
N 1920 -700 1940 -700 {}
N 2080 -730 2080 -700 {}
N 2080 -700 2080 -670 {}
N 2040 -760 2040 -700 {}
N 2040 -700 2040 -640 {}
N 2040 -700 2020 -700 {}
N 2080 -700 2100 -700 {}
N 20 1030 20 1060 {}
N 20 1120 20 1150 {}
N 20 1150 20 1180 {}
N -20 1210 -20 1150 {}
N -20 1150 20 1150 {}
N 20 1150 200 1150 {}
N 200 1150 200 1180 {}
N 200 1150 260 1150 {}
N 160 130 160 150 {}
N 280 130 260 130 {}
N 320 130 340 130 {}
N 480 130 500 130 {}
N 440 130 420 130 {}
N 540 130 520 130 {}
N 580 130 600 130 {}
N 740 130 760 130 {}
N 700 130 680 130 {}
N 640 260 640 280 {}
N 160 630 160 650 {}
N 280 630 260 630 {}
N 320 630 340 630 {}
N 480 630 500 630 {}
N 440 630 420 630 {}
N 540 630 520 630 {}
N 580 630 600 630 {}
N 740 630 760 630 {}
N 700 630 680 630 {}
N 640 760 640 780 {}
N -100 790 -120 790 {}
N -60 790 -40 790 {}
N 100 790 120 790 {}
N 60 790 40 790 {}
N 220 790 200 790 {}
N 260 790 280 790 {}
N 420 790 440 790 {}
N 380 790 360 790 {}
N 920 40 940 40 {}
N 1020 40 1000 40 {}
N 1060 40 1080 40 {}
N 1180 40 1200 40 {}
N 1140 40 1120 40 {}
N 1280 40 1260 40 {}
N 920 200 940 200 {}
N 1280 200 1260 200 {}
N 1060 340 1040 340 {}
N 1100 370 1100 390 {}
N 1100 340 1120 340 {}
N 1500 50 1480 50 {}
N 1540 50 1560 50 {}
N 1700 50 1720 50 {}
N 1660 50 1640 50 {}
N 1440 530 1440 550 {}
N 1500 470 1480 470 {}
N 1540 470 1560 470 {}
N 1700 470 1720 470 {}
N 1660 470 1640 470 {}
N 1820 40 1840 40 {}
N 1920 40 1900 40 {}
N 1960 40 1980 40 {}
N 2080 40 2100 40 {}
N 2040 40 2020 40 {}
N 2180 40 2160 40 {}
N 1820 200 1840 200 {}
N 2180 200 2160 200 {}
N 1960 340 1940 340 {}
N 2000 370 2000 390 {}
N 2000 340 2020 340 {}
N 2400 50 2380 50 {}
N 2440 50 2460 50 {}
N 2600 50 2620 50 {}
N 2560 50 2540 50 {}
N 2340 530 2340 550 {}
N 2400 470 2380 470 {}
N 2440 470 2460 470 {}
N 2600 470 2620 470 {}
N 2560 470 2540 470 {}
N 2680 40 2660 40 {}
N 2720 40 2740 40 {}
N 2720 200 2740 200 {}
N 3120 40 3140 40 {}
N 3080 40 3060 40 {}
N 3080 200 3060 200 {}
N 2860 340 2840 340 {}
N 2900 370 2900 390 {}
N 2900 340 2920 340 {}
N 3500 -150 3500 -170 {}
N 3460 -120 3440 -120 {}
N 3500 -120 3520 -120 {}
N 3280 20 3260 20 {}
N 3320 20 3340 20 {}
N 3720 20 3740 20 {}
N 3680 20 3660 20 {}
N 3280 180 3260 180 {}
N 3320 180 3340 180 {}
N 3400 180 3380 180 {}
N 3440 180 3460 180 {}
N 3600 180 3620 180 {}
N 3560 180 3540 180 {}
N 3720 180 3740 180 {}
N 3680 180 3660 180 {}
N 3920 470 3920 450 {}
N 3920 500 3940 500 {}
N 3920 650 3920 670 {}
N 3920 620 3940 620 {}
N 4080 470 4080 450 {}
N 4080 500 4100 500 {}
N 4080 650 4080 670 {}
N 4080 620 4100 620 {}
N 4320 470 4340 470 {}
N 4440 470 4460 470 {}
N 4400 470 4380 470 {}
N 4320 580 4340 580 {}
N 4280 670 4260 670 {}
N 4320 700 4320 720 {}
N 4320 670 4340 670 {}
N 4580 470 4600 470 {}
N 4700 470 4720 470 {}
N 4660 470 4640 470 {}
N 4580 580 4600 580 {}
N 4540 670 4520 670 {}
N 4580 700 4580 720 {}
N 4580 670 4600 670 {}
N 4320 870 4340 870 {}
N 4440 870 4460 870 {}
N 4400 870 4380 870 {}
N 4320 980 4340 980 {}
N 4280 1070 4260 1070 {}
N 4320 1100 4320 1120 {}
N 4320 1070 4340 1070 {}
N 4640 870 4640 850 {}
N 4640 900 4660 900 {}
N 4640 1050 4640 1070 {}
N 4640 1020 4660 1020 {}
N 20 -790 20 -810 {}
N 20 -760 40 -760 {}
N 20 -610 20 -590 {}
N 20 -640 40 -640 {}
N 320 -790 320 -810 {}
N 320 -760 340 -760 {}
N 320 -610 320 -590 {}
N 320 -640 340 -640 {}
N 480 -790 480 -810 {}
N 480 -760 500 -760 {}
N 480 -610 480 -590 {}
N 480 -640 500 -640 {}
N 640 -790 640 -810 {}
N 640 -760 660 -760 {}
N 640 -610 640 -590 {}
N 640 -640 660 -640 {}
N 920 -790 920 -810 {}
N 920 -760 940 -760 {}
N 920 -610 920 -590 {}
N 920 -640 940 -640 {}
N 1200 -730 1200 -750 {}
N 1180 -700 1160 -700 {}
N 1300 -610 1300 -590 {}
N 1480 -790 1480 -810 {}
N 1480 -760 1500 -760 {}
N 1480 -610 1480 -590 {}
N 1480 -640 1500 -640 {}
N 1620 -790 1640 -790 {}
N 1740 -790 1760 -790 {}
N 1700 -790 1680 -790 {}
N 1620 -680 1640 -680 {}
N 1580 -590 1560 -590 {}
N 1620 -560 1620 -540 {}
N 1620 -590 1640 -590 {}
N 1920 -790 1920 -810 {}
N 1920 -760 1940 -760 {}
N 1920 -610 1920 -590 {}
N 1920 -640 1940 -640 {}
N 2080 -790 2080 -810 {}
N 2080 -760 2100 -760 {}
N 2080 -610 2080 -590 {}
N 2080 -640 2100 -640 {}
N 20 970 20 950 {}
N -20 1000 -40 1000 {}
N 20 1000 40 1000 {}
N 0 1090 -20 1090 {}
N 20 1240 20 1260 {}
N 20 1210 40 1210 {}
N 160 1210 140 1210 {}
N 200 1240 200 1260 {}
N 200 1210 220 1210 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=m}
C {ipin.sym} -500 -840 0 0 {name=p2 lab=vth}
C {ipin.sym} -500 -780 0 0 {name=p3 lab=vtr}
C {ipin.sym} -500 -720 0 0 {name=p4 lab=en}
C {ipin.sym} -500 -660 0 0 {name=p5 lab=az}
C {ipin.sym} -500 -600 0 0 {name=p6 lab=strobe}
C {opin.sym} 4900 -900 0 0 {name=p7 lab=dec}
C {iopin.sym} -500 -500 0 1 {name=p8 lab=vdd}
C {iopin.sym} -500 -440 0 1 {name=p9 lab=vss}
C {lab_pin.sym} -520 130 0 0 {name=l1 sig_type=std_logic lab=m}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=C3 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=MSX1N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 130 0 1 {name=MSX1P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 180 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 130 0 0 {name=MSH1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 130 0 1 {name=MSH1P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 230 0 0 {name=CH1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_wire.sym} 260 40 0 0 {name=l3 sig_type=std_logic lab=x1}
C {lab_wire.sym} 760 200 0 0 {name=l4 sig_type=std_logic lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=C4 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 630 0 0 {name=MSX2N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 630 0 1 {name=MSX2P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 680 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 630 0 0 {name=MSH2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 630 0 1 {name=MSH2P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 730 0 0 {name=CH2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_wire.sym} 260 540 0 0 {name=l6 sig_type=std_logic lab=x2}
C {lab_wire.sym} 1000 700 0 0 {name=l7 sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} -80 790 0 0 {name=MSBLN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 790 0 1 {name=MSBLP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 790 0 0 {name=MSBHN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 790 0 1 {name=MSBHP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 110 760 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 840 0 0 {name=l9 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 320 840 0 0 {name=l10 sig_type=std_logic lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 40 0 0 {name=MDA1 W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 40 0 0 {name=MXA1 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 40 0 1 {name=MXB1 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 40 0 1 {name=MDB1 W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MA1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 1 {name=MB1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 340 0 0 {name=MT1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -10 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 990 120 0 0 {name=l12 sig_type=std_logic lab=o1a}
C {lab_wire.sym} 1210 120 0 0 {name=l13 sig_type=std_logic lab=o1b}
C {lab_wire.sym} 1010 270 0 0 {name=l14 sig_type=std_logic lab=t1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 90 0 0 {name=CC1A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 50 0 0 {name=MSY1AN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 50 0 1 {name=MSY1AP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 100 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1700 20 0 0 {name=l16 sig_type=std_logic lab=y1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 500 0 0 {name=CC1B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 470 0 0 {name=MSY1BN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 470 0 1 {name=MSY1BP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 520 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1900 440 0 0 {name=l18 sig_type=std_logic lab=y2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 40 0 0 {name=MDA2 W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 40 0 0 {name=MXA2 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 40 0 1 {name=MXB2 W=0.6 L=0.35 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 40 0 1 {name=MDB2 W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MA2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 1 {name=MB2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 340 0 0 {name=MT2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -10 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1890 120 0 0 {name=l20 sig_type=std_logic lab=o2a}
C {lab_wire.sym} 2110 120 0 0 {name=l21 sig_type=std_logic lab=o2b}
C {lab_wire.sym} 1910 270 0 0 {name=l22 sig_type=std_logic lab=t2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 90 0 0 {name=CC2A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 50 0 0 {name=MSY2AN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 50 0 1 {name=MSY2AP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 100 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2600 20 0 0 {name=l24 sig_type=std_logic lab=z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 500 0 0 {name=CC2B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 470 0 0 {name=MSY2BN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 470 0 1 {name=MSY2BP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 520 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2800 440 0 0 {name=l26 sig_type=std_logic lab=z2}
C {sky130_fd_pr/pfet_01v8.sym} 2700 40 0 0 {name=ML3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=ML1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 40 0 1 {name=ML4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 200 0 1 {name=ML2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 340 0 0 {name=ML0 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -10 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2750 120 0 1 {name=l28 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3050 120 0 0 {name=l29 sig_type=std_logic lab=fp}
C {lab_wire.sym} 2810 270 0 0 {name=l30 sig_type=std_logic lab=sx}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -120 0 0 {name=ML5 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 20 0 0 {name=ML6 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3700 20 0 1 {name=ML7 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 180 0 0 {name=ML8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 180 0 0 {name=ML10 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 180 0 1 {name=ML11 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 180 0 1 {name=ML9 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3410 -50 0 0 {name=l31 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3320 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 260 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3380 100 0 0 {name=l34 sig_type=std_logic lab=outa}
C {lab_wire.sym} 3620 100 0 0 {name=l35 sig_type=std_logic lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 3900 500 0 0 {name=MISAP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 620 0 0 {name=MISAN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 560 0 0 {name=l36 sig_type=std_logic lab=outa}
C {lab_pin.sym} 3940 560 0 1 {name=l37 sig_type=std_logic lab=set_b}
C {sky130_fd_pr/pfet_01v8.sym} 4060 500 0 0 {name=MISBP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 620 0 0 {name=MISBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 560 0 0 {name=l38 sig_type=std_logic lab=outb}
C {lab_pin.sym} 4100 560 0 1 {name=l39 sig_type=std_logic lab=clear_b}
C {sky130_fd_pr/pfet_01v8.sym} 4300 470 0 0 {name=MNQPA W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4420 470 0 1 {name=MNQPB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 580 0 0 {name=MNQNA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 670 0 0 {name=MNQNB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 4320 625 0 0 {name=l40 sig_type=std_logic lab=stack_q}
C {lab_pin.sym} 4260 525 0 0 {name=l41 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 4360 420 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 520 0 1 {name=l43 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 4560 470 0 0 {name=MNQBPA W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4680 470 0 1 {name=MNQBPB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 580 0 0 {name=MNQBNA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 670 0 0 {name=MNQBNB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 4580 625 0 0 {name=l44 sig_type=std_logic lab=stack_qb}
C {lab_pin.sym} 4520 525 0 0 {name=l45 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 4620 420 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 520 0 1 {name=l47 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 4300 870 0 0 {name=MNDECPA W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4420 870 0 1 {name=MNDECPB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 980 0 0 {name=MNDECNA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1070 0 0 {name=MNDECNB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 4320 1025 0 0 {name=l48 sig_type=std_logic lab=stack_dec_b}
C {lab_pin.sym} 4260 925 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 4360 820 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 920 0 1 {name=l51 sig_type=std_logic lab=dec_b}
C {sky130_fd_pr/pfet_01v8.sym} 4620 900 0 0 {name=MIDECP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1020 0 0 {name=MIDECN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 960 0 0 {name=l52 sig_type=std_logic lab=dec_b}
C {lab_pin.sym} 4660 960 0 1 {name=l53 sig_type=std_logic lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MIENP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MIENN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -700 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 -700 0 1 {name=l55 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=MIAZP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=MIAZN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -700 0 0 {name=l56 sig_type=std_logic lab=az}
C {sky130_fd_pr/pfet_01v8.sym} 460 -760 0 0 {name=MIAZDP W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -640 0 0 {name=MIAZDN W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -760 0 0 {name=MIAZDBP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -640 0 0 {name=MIAZDBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -700 0 1 {name=l57 sig_type=std_logic lab=azd_b}
C {lab_wire.sym} 380 -700 0 0 {name=l58 sig_type=std_logic lab=az_b}
C {lab_wire.sym} 540 -700 0 0 {name=l59 sig_type=std_logic lab=azd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -760 0 0 {name=MISTP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -640 0 0 {name=MISTN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -700 0 0 {name=l60 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 940 -700 0 1 {name=l61 sig_type=std_logic lab=strobe_b}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=RDEL W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -640 0 0 {name=CDEL model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_wire.sym} 1350 -670 0 0 {name=l62 sig_type=std_logic lab=rc}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -760 0 0 {name=MIDELP W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -640 0 0 {name=MIDELN W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1520 -700 0 0 {name=l63 sig_type=std_logic lab=rc_b}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -790 0 0 {name=MNCKPA W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -790 0 1 {name=MNCKPB W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -680 0 0 {name=MNCKNA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -590 0 0 {name=MNCKNB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1620 -635 0 0 {name=l64 sig_type=std_logic lab=stack_ck_n}
C {lab_pin.sym} 1560 -735 0 0 {name=l65 sig_type=std_logic lab=rc_b}
C {lab_pin.sym} 1660 -840 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -740 0 1 {name=l67 sig_type=std_logic lab=ck_n}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=MICKP W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -640 0 0 {name=MICKN W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -700 0 0 {name=l68 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1940 -700 0 1 {name=l69 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -760 0 0 {name=MICKBP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -640 0 0 {name=MICKBN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -700 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 -700 0 1 {name=l71 sig_type=std_logic lab=ck_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MBEN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 1090 0 0 {name=RBIAS W=0.35 L=1235 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1210 0 0 {name=MBD W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1210 0 0 {name=MBOFF W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 20 1045 0 0 {name=l72 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 260 1150 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 160 150 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 130 0 0 {name=l75 sig_type=std_logic lab=az}
C {lab_pin.sym} 340 130 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 130 0 1 {name=l77 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 420 130 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 130 0 0 {name=l79 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 600 130 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 130 0 1 {name=l81 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 680 130 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 280 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 650 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 630 0 0 {name=l85 sig_type=std_logic lab=az}
C {lab_pin.sym} 340 630 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 630 0 1 {name=l87 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 420 630 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l89 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 600 630 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 630 0 1 {name=l91 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 680 630 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 780 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 790 0 0 {name=l94 sig_type=std_logic lab=azd}
C {lab_pin.sym} -40 790 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l96 sig_type=std_logic lab=azd_b}
C {lab_pin.sym} 40 790 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 790 0 0 {name=l98 sig_type=std_logic lab=azd_b}
C {lab_pin.sym} 280 790 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 790 0 1 {name=l100 sig_type=std_logic lab=azd}
C {lab_pin.sym} 360 790 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 40 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 40 0 0 {name=l103 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1080 40 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 40 0 1 {name=l105 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1120 40 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 40 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 340 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 390 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 340 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 50 0 0 {name=l113 sig_type=std_logic lab=az}
C {lab_pin.sym} 1560 50 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 50 0 1 {name=l115 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 1640 50 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 550 0 0 {name=l117 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1480 470 0 0 {name=l118 sig_type=std_logic lab=az}
C {lab_pin.sym} 1560 470 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 470 0 1 {name=l120 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 1640 470 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 40 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 40 0 0 {name=l123 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1980 40 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 40 0 1 {name=l125 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2020 40 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 40 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 200 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 340 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 390 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 340 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 50 0 0 {name=l133 sig_type=std_logic lab=az}
C {lab_pin.sym} 2460 50 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 50 0 1 {name=l135 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 2540 50 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 550 0 0 {name=l137 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2380 470 0 0 {name=l138 sig_type=std_logic lab=az}
C {lab_pin.sym} 2460 470 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 470 0 1 {name=l140 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 2540 470 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 40 0 0 {name=l142 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2740 40 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 40 0 1 {name=l145 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3060 40 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 200 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 340 0 0 {name=l148 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2900 390 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 340 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 -170 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -120 0 0 {name=l152 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 3520 -120 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 20 0 0 {name=l154 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3340 20 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 20 0 1 {name=l156 sig_type=std_logic lab=outa}
C {lab_pin.sym} 3660 20 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 180 0 0 {name=l158 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3340 180 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 180 0 0 {name=l160 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3460 180 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 180 0 1 {name=l162 sig_type=std_logic lab=fp}
C {lab_pin.sym} 3540 180 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 180 0 1 {name=l164 sig_type=std_logic lab=outa}
C {lab_pin.sym} 3660 180 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 450 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 500 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 670 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 620 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 450 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 500 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 670 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 620 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 470 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 470 0 1 {name=l175 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4380 470 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 580 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 670 0 0 {name=l178 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4320 720 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 670 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 470 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 470 0 1 {name=l182 sig_type=std_logic lab=q}
C {lab_pin.sym} 4640 470 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4600 580 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 670 0 0 {name=l185 sig_type=std_logic lab=q}
C {lab_pin.sym} 4580 720 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 670 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 870 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 870 0 1 {name=l189 sig_type=std_logic lab=en}
C {lab_pin.sym} 4380 870 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 980 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 1070 0 0 {name=l192 sig_type=std_logic lab=en}
C {lab_pin.sym} 4320 1120 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 1070 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 850 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4660 900 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 1070 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 1020 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -810 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -760 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -590 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -640 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -810 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -760 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -590 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -640 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -810 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -760 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -590 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -640 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -810 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -760 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -590 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -640 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -810 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -760 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -590 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -640 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -750 0 0 {name=l219 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1160 -700 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -590 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -810 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -760 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -590 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -640 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -790 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -790 0 1 {name=l227 sig_type=std_logic lab=en}
C {lab_pin.sym} 1680 -790 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -680 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -590 0 0 {name=l230 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -540 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -590 0 1 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -810 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -760 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -590 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -640 0 1 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -810 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -760 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -590 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -640 0 1 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 950 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1000 0 0 {name=l242 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 40 1000 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1090 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1210 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1210 0 0 {name=l247 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 200 1260 0 0 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1210 0 1 {name=l249 sig_type=std_logic lab=vss}
