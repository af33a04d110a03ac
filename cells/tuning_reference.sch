v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning reference, two tapped strings about vref} -200 -680 0 0 0.6 0.6 {}
T {inverter: minimum, L 0.5 for low leakage} -180 -520 0 0 0.25 0.25 {layer=4}
T {MTOP and MBOT cut both strings at their far
ends, so vref carries no string current when
en is low. L 0.5 for leakage, under 1 nA at
ff_hot; their few kOhm scale both taps of a
string alike and leave k unchanged.} 460 -570 0 0 0.25 0.25 {layer=4}
T {RFP, RFN: (1 - k a) of each string, 852 kOhm, so each
string draws near 1 uA at tt. Only a rests on them,
never k, so W 0.35 keeps them short: with a 685 Ohm head
and 931.2 Ohm/um, L = (R - 685) / 931.2 - 0.247 = 914.48 um.} 460 -400 0 0 0.25 0.25 {layer=4}
T {RKP, RKN: (k - 1) a, 11.5 kOhm.  RAP, RAN: a, 36 kOhm.
W 1.41 for matching, so the head is only 221 Ohm
(0.6% and 2% of each). With 230.7 Ohm/um and
L = (R - 221) / 230.7 - 0.247, for a = 0.04, k = 1.32
and 900 kOhm a string: RA 154.84 um, RK 48.73 um.
k sits at the middle of the corners' spread of the
filter's cutoff against the master's ramp, half a code
step above 100 kHz (tuning bench at tt, ss_cold, ff_hot).
One 0.5% step of k is 234 Ohm, about 1 um of RK,
and RF gives up the same so the string stays at 900 kOhm.} 460 -140 0 0 0.25 0.25 {layer=4}
T {vtp - vtn = a vdd, vth - vtr = k a vdd} 460 120 0 0 0.3 0.3 {}
N 120 -450 120 -420 {}
N 120 -420 120 -390 {}
N 80 -480 80 -420 {}
N 80 -420 80 -360 {}
N -200 -420 0 -420 {}
N 0 -420 80 -420 {}
N 120 -420 360 -420 {}
N 0 -420 0 210 {}
N 0 210 360 210 {}
N 400 -390 400 -360 {}
N 400 -300 400 -285 {}
N 400 -285 400 -270 {}
N 400 -285 800 -285 {}
N 400 -210 400 -195 {}
N 400 -195 400 -180 {}
N 400 -195 800 -195 {}
N 400 -120 400 -105 {}
N 400 -105 400 -90 {}
N 400 -105 -200 -105 {}
N 400 -30 400 -15 {}
N 400 -15 400 0 {}
N 400 -15 800 -15 {}
N 400 60 400 75 {}
N 400 75 400 90 {}
N 400 75 800 75 {}
N 400 150 400 180 {}
N -200 -560 120 -560 {}
N 120 -560 400 -560 {}
N 120 -560 120 -510 {}
N 400 -560 400 -450 {}
N -200 300 120 300 {}
N 120 300 400 300 {}
N 120 300 120 -300 {}
N 120 -300 120 -330 {}
N 400 300 400 240 {}
N 120 -480 140 -480 {}
N 120 -360 140 -360 {}
N 400 -420 420 -420 {}
N 380 -330 360 -330 {}
N 380 -240 360 -240 {}
N 380 -150 360 -150 {}
N 380 -60 360 -60 {}
N 380 30 360 30 {}
N 380 120 360 120 {}
N 400 210 420 210 {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=en}
C {iopin.sym} -200 -105 0 0 {name=p2 lab=vref}
C {opin.sym} 800 -195 0 0 {name=p3 lab=vtp}
C {opin.sym} 800 -15 0 0 {name=p4 lab=vtn}
C {opin.sym} 800 -285 0 0 {name=p5 lab=vth}
C {opin.sym} 800 75 0 0 {name=p6 lab=vtr}
C {iopin.sym} -200 -560 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=MENP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 0 {name=MTOP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -330 0 0 {name=RFP W=0.35 L=914.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -240 0 0 {name=RKP W=1.41 L=48.73 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=RAP W=1.41 L=154.84 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -60 0 0 {name=RAN W=1.41 L=154.84 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 30 0 0 {name=RKN W=1.41 L=48.73 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=RFN W=0.35 L=914.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 380 210 0 0 {name=MBOT W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 240 -420 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 400 -375 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_wire.sym} 400 165 0 0 {name=l3 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 140 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -360 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -420 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l13 sig_type=std_logic lab=vss}
