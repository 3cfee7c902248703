v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VTS}
C {iopin.sym} -400 160 0 0 {name=p5 lab=X_F}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VM}
C {iopin.sym} -400 240 0 0 {name=p7 lab=X_S}
C {iopin.sym} -400 280 0 0 {name=p8 lab=O_S}
C {opin.sym} -400 320 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 360 0 0 {name=p10 lab=IREP}
C {ipin.sym} -400 400 0 0 {name=p11 lab=IAMP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ISU}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ISR}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ISV}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P1 W=128 L=8 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X_S}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VM}
T {I1 source, 1024 um2 so the I1:I2 split stays under 0.25 % of cutoff (1 sigma), common-centroid with P2} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=P2 W=128 L=8 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=O_S}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VM}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VM}
T {I2 source, matched to P1} 760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS W=8 L=8 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=X_F}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {sink, eight 1 um fingers of MD} 1460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MD W=1 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=VMR}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {amplifier output diode, sets the sink gate} 2160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=PV W=32 L=8 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VMR}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VMR}
T {copy of VM for MD, pair density at 0.5 nA} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MTD W=4 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l21 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 680 260 0 0 {name=l22 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 720 290 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 260 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {tail mirror input, 64 um2 for flicker noise} 760 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MT W=4 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 260 0 0 {name=l26 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 1420 290 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {amplifier tail, 1 nA} 1460 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MA1 W=2 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 260 0 0 {name=l30 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 2120 290 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2120 260 0 0 {name=l32 sig_type=std_logic lab=VSSA}
T {reference input, W/L 0.5 drops TAIL low enough for MA2 to saturate at ss_cold} 2160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MA2 W=2 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 sig_type=std_logic lab=AO}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 20 550 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=VSSA}
T {VT input, no degeneration, so the VT loop settles in about 1 ms and its offset grows half as fast with the code} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=PFD W=240 L=0.5 nf=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l111 sig_type=std_logic lab=FD}
C {lab_pin.sym} 680 520 0 0 {name=l112 sig_type=std_logic lab=X_F}
C {lab_pin.sym} 720 490 0 0 {name=l113 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 720 520 0 0 {name=l114 sig_type=std_logic lab=IREP}
T {copy of the shunt M4 from the replica top, about half its width: pulls FD up while VT - X_F is within about 100 mV of its bias, so FD falls when the supply ramp leaves X_F near VT} 760 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MFR1 W=0.42 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l115 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1380 520 0 0 {name=l116 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 1420 550 0 0 {name=l117 sig_type=std_logic lab=FR}
C {lab_pin.sym} 1420 520 0 0 {name=l118 sig_type=std_logic lab=VSSA}
T {50 pA from FD, two in series, a twentieth of the tail} 1460 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MFR2 W=0.42 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l119 sig_type=std_logic lab=FR}
C {lab_pin.sym} -20 1820 0 0 {name=l120 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 20 1850 0 0 {name=l121 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1820 0 0 {name=l122 sig_type=std_logic lab=VSSA}
T {reference stack} 60 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=NFI W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l123 sig_type=std_logic lab=FDB}
C {lab_pin.sym} 680 1820 0 0 {name=l124 sig_type=std_logic lab=FD}
C {lab_pin.sym} 720 1850 0 0 {name=l125 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 1820 0 0 {name=l126 sig_type=std_logic lab=VSSA}
T {inverter} 760 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=PFI W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 0 {name=l127 sig_type=std_logic lab=FDB}
C {lab_pin.sym} 1380 1820 0 0 {name=l128 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1420 1790 0 0 {name=l129 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1420 1820 0 0 {name=l130 sig_type=std_logic lab=VT}
T {inverter from VT, whose level FD reaches, so it draws no current from IREP or VDDA} 1460 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MFS W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l131 sig_type=std_logic lab=X_F}
C {lab_pin.sym} 2080 1820 0 0 {name=l132 sig_type=std_logic lab=FDB}
C {lab_pin.sym} 2120 1850 0 0 {name=l133 sig_type=std_logic lab=FK}
C {lab_pin.sym} 2120 1820 0 0 {name=l134 sig_type=std_logic lab=VSSA}
T {pulls X_F down while FDB is high} 2160 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MFK W=12 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l135 sig_type=std_logic lab=FK}
C {lab_pin.sym} -20 2080 0 0 {name=l136 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 20 2110 0 0 {name=l137 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2080 0 0 {name=l138 sig_type=std_logic lab=VSSA}
T {about 50 nA, 48 times the W/L of the tail's mirror input, so X_F falls at about 0.7 V/ms onto its 70 pF against the sink's 80 mV/ms} 60 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=PA1 W=40 L=2 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l45 sig_type=std_logic lab=AO}
C {lab_pin.sym} 2080 520 0 0 {name=l46 sig_type=std_logic lab=AO}
C {lab_pin.sym} 2120 490 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 520 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {output mirror input, W/L 20 keeps AO high for MA2} 2160 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=PA2 W=40 L=2 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l49 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=AO}
C {lab_pin.sym} 20 750 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 780 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {output mirror, 0.5 nA into MD} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=PR1 W=80 L=0.5 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l53 sig_type=std_logic lab=YR}
C {lab_pin.sym} 680 780 0 0 {name=l54 sig_type=std_logic lab=YR}
C {lab_pin.sym} 720 750 0 0 {name=l55 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 720 780 0 0 {name=l56 sig_type=std_logic lab=IREP}
T {replica of the FVF shunt at a quarter of its current, same 20 um fingers on a sixth of its width, so VT sits 0.4 nUT above the shunt density match for M4 at ff_hot and the sink at ss_cold} 760 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=PR2 W=0.42 L=16 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=l57 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 780 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 750 0 0 {name=l59 sig_type=std_logic lab=YR}
C {lab_pin.sym} 1420 780 0 0 {name=l60 sig_type=std_logic lab=YR}
T {far denser than the pair, sets the sink VDS at 3 to 4 UT} 1460 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=CT W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l61 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2100 810 0 0 {name=l62 sig_type=std_logic lab=VSSA}
T {40 pF. The sink's current noise charges VT, and VT reaches VOUT through the FVF, so this capacitor sets most of the amplifier's share of the input noise} 2160 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MC1 W=0.5 L=20 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 1040 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1070 0 0 {name=l65 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 1040 0 0 {name=l66 sig_type=std_logic lab=VSSA}
T {copy of the follower M1 at its density, same size at 2.1 nA} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MC2 W=36 L=1 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l67 sig_type=std_logic lab=VH}
C {lab_pin.sym} 680 1040 0 0 {name=l68 sig_type=std_logic lab=VH}
C {lab_pin.sym} 720 1070 0 0 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 1040 0 0 {name=l70 sig_type=std_logic lab=VSSA}
T {about half the shunt VGS, W 36 lifts O_S for M2's window at ff_hot} 760 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MSN1 W=1 L=19 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l71 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 1380 1040 0 0 {name=l72 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 1420 1070 0 0 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1040 0 0 {name=l74 sig_type=std_logic lab=VSSA}
T {senses M2 at a quarter of its density, 1.1 nA at code 13 when settled against 0.35 nA from ISR} 1460 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MSN2 W=1 L=19 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l75 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 2080 1040 0 0 {name=l76 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 2120 1070 0 0 {name=l77 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 2120 1040 0 0 {name=l78 sig_type=std_logic lab=VSSA}
T {sense stack, W 1 L 19 as M2 because W 0.42 L 20 has no valid ss model} 2160 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MSN3 W=1 L=19 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l79 sig_type=std_logic lab=SU3}
C {lab_pin.sym} -20 1300 0 0 {name=l80 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 20 1330 0 0 {name=l81 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 20 1300 0 0 {name=l82 sig_type=std_logic lab=VSSA}
T {sense stack} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MSN4 W=1 L=19 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l83 sig_type=std_logic lab=ISR}
C {lab_pin.sym} 680 1300 0 0 {name=l84 sig_type=std_logic lab=X_S}
C {lab_pin.sym} 720 1330 0 0 {name=l85 sig_type=std_logic lab=SU3}
C {lab_pin.sym} 720 1300 0 0 {name=l86 sig_type=std_logic lab=VSSA}
T {sense stack} 760 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=NSU W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l87 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 1380 1300 0 0 {name=l88 sig_type=std_logic lab=ISR}
C {lab_pin.sym} 1420 1330 0 0 {name=l89 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1300 0 0 {name=l90 sig_type=std_logic lab=VSSA}
T {inverter} 1460 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=PSUI W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l91 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 2080 1300 0 0 {name=l92 sig_type=std_logic lab=ISR}
C {lab_pin.sym} 2120 1270 0 0 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1300 0 0 {name=l94 sig_type=std_logic lab=VDDA}
T {inverter} 2160 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=PSW W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l95 sig_type=std_logic lab=X_S}
C {lab_pin.sym} -20 1560 0 0 {name=l96 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 20 1530 0 0 {name=l97 sig_type=std_logic lab=ISU}
C {lab_pin.sym} 20 1560 0 0 {name=l98 sig_type=std_logic lab=VDDA}
T {injects ISU into X_S while M2 carries less than its share, M1 then lifts O_S} 60 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=PA3 W=40 L=2 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l99 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 680 1560 0 0 {name=l100 sig_type=std_logic lab=AO}
C {lab_pin.sym} 720 1530 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 1560 0 0 {name=l102 sig_type=std_logic lab=VDDA}
T {copy of the amplifier output current} 760 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MVR W=0.84 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l103 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1380 1560 0 0 {name=l104 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 1420 1590 0 0 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1560 0 0 {name=l106 sig_type=std_logic lab=VSSA}
T {0.2 nA, so VCP falls while VT is below its reference} 1460 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=PSV W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l107 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2080 1560 0 0 {name=l108 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2120 1530 0 0 {name=l109 sig_type=std_logic lab=ISV}
C {lab_pin.sym} 2120 1560 0 0 {name=l110 sig_type=std_logic lab=VDDA}
T {injects ISV into VT while VT is low} 2160 1600 0 0 0.25 0.25 {}
