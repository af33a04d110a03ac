v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating capacitor, 16 MIM units} -120 -260 0 0 0.5 0.5 {}
T {30 x 30 um units, the largest that the kit's generator draws, so C1, C2
and the master's CM share one unit and match by construction} -120 -210 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=top}
C {iopin.sym} -120 340 0 1 {name=p2 lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 -30 0 -60 {lab=top}
N 0 30 0 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 120 -30 120 -60 {lab=top}
N 120 30 120 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 240 -30 240 -60 {lab=top}
N 240 30 240 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 360 -30 360 -60 {lab=top}
N 360 30 360 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 480 -30 480 -60 {lab=top}
N 480 30 480 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 -30 600 -60 {lab=top}
N 600 30 600 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 720 -30 720 -60 {lab=top}
N 720 30 720 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 840 -30 840 -60 {lab=top}
N 840 30 840 60 {lab=bottom}
N 0 -60 120 -60 {lab=top}
N 0 60 120 60 {lab=bottom}
N 120 -60 240 -60 {lab=top}
N 120 60 240 60 {lab=bottom}
N 240 -60 360 -60 {lab=top}
N 240 60 360 60 {lab=bottom}
N 360 -60 480 -60 {lab=top}
N 360 60 480 60 {lab=bottom}
N 480 -60 600 -60 {lab=top}
N 480 60 600 60 {lab=bottom}
N 600 -60 720 -60 {lab=top}
N 600 60 720 60 {lab=bottom}
N 720 -60 840 -60 {lab=top}
N 720 60 840 60 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 190 0 160 {lab=top}
N 0 250 0 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 220 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 120 190 120 160 {lab=top}
N 120 250 120 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 220 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 240 190 240 160 {lab=top}
N 240 250 240 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 220 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 360 190 360 160 {lab=top}
N 360 250 360 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 220 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 480 190 480 160 {lab=top}
N 480 250 480 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 220 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 190 600 160 {lab=top}
N 600 250 600 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 720 190 720 160 {lab=top}
N 720 250 720 280 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 840 190 840 160 {lab=top}
N 840 250 840 280 {lab=bottom}
N 0 160 120 160 {lab=top}
N 0 280 120 280 {lab=bottom}
N 120 160 240 160 {lab=top}
N 120 280 240 280 {lab=bottom}
N 240 160 360 160 {lab=top}
N 240 280 360 280 {lab=bottom}
N 360 160 480 160 {lab=top}
N 360 280 480 280 {lab=bottom}
N 480 160 600 160 {lab=top}
N 480 280 600 280 {lab=bottom}
N 600 160 720 160 {lab=top}
N 600 280 720 280 {lab=bottom}
N 720 160 840 160 {lab=top}
N 720 280 840 280 {lab=bottom}
N -60 -60 0 -60 {lab=top}
N -120 -60 -60 -60 {lab=top}
N -60 -60 -60 160 {lab=top}
N -60 160 0 160 {lab=top}
N 900 60 900 280 {lab=bottom}
N 840 60 900 60 {lab=bottom}
N 840 280 900 280 {lab=bottom}
N 900 280 900 340 {lab=bottom}
N -120 340 900 340 {lab=bottom}
T {Top plates (capm) on the signal node, bottom plates (met3) on vss, so
the bottom plate's parasitic stays off the integrating node} 0 380 0 0 0.2 0.2 {layer=4}
