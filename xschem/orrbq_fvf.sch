v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VT}
C {ipin.sym} -400 40 0 0 {name=p2 lab=O_S}
C {opin.sym} -400 80 0 0 {name=p3 lab=O_F}
C {iopin.sym} -400 120 0 0 {name=p4 lab=X_F}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=6 L=15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X_F}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=O_S}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=O_F}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=O_F}
T {follower W/L 0.4 in its own well, centres O_F in the FVF window at ff_hot} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 W=500 L=0.5 nf=25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=O_F}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=X_F}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VT}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VT}
T {shunt W/L 1000 in its own well, its VSG is the FVF window and most of the stack} 760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 W=30 L=30 MF=36 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 sig_type=std_logic lab=X_F}
C {lab_pin.sym} 1400 30 0 0 {name=l10 sig_type=std_logic lab=O_F}
T {65 pF from X to output, Q near 0.8 for the HD2 balance with the SSF} 1460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 W=30 L=30 MF=37 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=O_F}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=VT}
T {67 pF to VT, so the shunt signal current closes locally} 2160 40 0 0 0.25 0.25 {}
