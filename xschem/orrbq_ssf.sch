v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=X_S}
C {opin.sym} -400 80 0 0 {name=p3 lab=O_S}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=20 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X_S}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=O_S}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {follower, W/L 0.025 at the longest L of the model bins, gm/ID 17 % under weak inversion for HD3} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=1 L=19 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=O_S}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {shunt W/L 0.053, VGS holds the window at ff_hot, 19 um2 for flicker noise} 760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C1 W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 1400 30 0 0 {name=l10 sig_type=std_logic lab=O_S}
T {40 pF from X to output, Q near 1.0 so the NMOS and PMOS HD2 cancel} 1460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 W=30 L=30 MF=38 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 sig_type=std_logic lab=O_S}
C {lab_pin.sym} 2100 30 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {68 pF from output to rail, code 13 lands near 250 Hz at tt} 2160 40 0 0 0.25 0.25 {}
