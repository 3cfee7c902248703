v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IOSC}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=OSC_EN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OSC}
T {enable} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MENBN W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {L 0.5 in all logic, L 0.15 leaks tens of nA at ff_hot} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MENBP W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {enable inverter} 760 40 0 0 0.25 0.25 {}
T {bias} 1400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB W=2 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {IBIAS diode, 20 nA from the DAC. Long, so the ladder current and with it V_D match to a few percent} 1460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MBOFF W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {holds IBIAS low while disabled} 2160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MPS W=50 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {25 times MB, 0.5 uA into the PB diode} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=MPB W=4 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 260 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 230 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {PB diode, 0.5 uA} 760 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MPBOFF W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 260 0 0 {name=l26 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 1420 230 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {holds PB at VDDA while disabled} 1460 300 0 0 0.25 0.25 {}
T {ladder} 2100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MLAD W=8 L=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l29 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2080 260 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2120 230 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 260 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {ladder current, 1 uA} 2160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RLAD W=0.35 L=49 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l33 sig_type=std_logic lab=VH}
C {lab_pin.sym} 0 550 0 0 {name=l34 sig_type=std_logic lab=VL}
C {lab_pin.sym} -20 520 0 0 {name=l35 sig_type=std_logic lab=VSSA}
T {one resistor gives both V_D and the ramp span (54 mV at tt, 61 mV at ss_cold), so their ratio is exactly 1} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MFOOT W=8 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l36 sig_type=std_logic lab=VL}
C {lab_pin.sym} 680 520 0 0 {name=l37 sig_type=std_logic lab=VL}
C {lab_pin.sym} 720 550 0 0 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 520 0 0 {name=l39 sig_type=std_logic lab=VSSA}
T {foot diode, puts the tail 30 to 40 mV under VT at all three corners} 760 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 520 0 0 {name=CDH W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 490 0 0 {name=l40 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1400 550 0 0 {name=l41 sig_type=std_logic lab=VSSA}
T {holds VH against the comparator's kick-back, which otherwise drags the threshold along with the ramp} 1460 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=CDL W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l42 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2100 550 0 0 {name=l43 sig_type=std_logic lab=VSSA}
T {holds VL} 2160 560 0 0 0.25 0.25 {}
T {replica transconductor} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MGA W=3 L=15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l44 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 780 0 0 {name=l45 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 750 0 0 {name=l46 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 20 780 0 0 {name=l47 sig_type=std_logic lab=IOSC}
T {replica of the FVF follower M3 (W 6 L 15 at I_F): same I/(W/L) at I_F/2, body at the tail. The chopper leaves about 0.6 %/mV of the pair offset in f_OSC, so the pair has 45 um2 each: W 1.5 L 7.5 gave -8.3 % in one of 30 samples at ss_cold. Its larger swap charge is part of C_OSC} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=MGB W=3 L=15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l48 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 680 780 0 0 {name=l49 sig_type=std_logic lab=GB}
C {lab_pin.sym} 720 750 0 0 {name=l50 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 720 780 0 0 {name=l51 sig_type=std_logic lab=IOSC}
T {replica pair, second half} 760 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MLA W=2 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l52 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1380 780 0 0 {name=l53 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1420 810 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 780 0 0 {name=l55 sig_type=std_logic lab=VSSA}
T {mirror diode. Its offset enters the period to second order only, and its gate area also sets the mirror's lag} 1460 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MLB W=2 L=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l56 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 2080 780 0 0 {name=l57 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2120 810 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 780 0 0 {name=l59 sig_type=std_logic lab=VSSA}
T {mirror output} 2160 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=COSC W=3.12 L=3.12 MF=7 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l60 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 0 1070 0 0 {name=l61 sig_type=std_logic lab=VSSA}
T {C_OSC, seven units of about 21 fF for I_F of 4.6 nA at code 13. With the capacitance of the node that does not scale, the replica pair's drain and swap charge among it, 3.12 um units put f_c / f_OSC within 1 % of 1/256 on the extracted core at the three corners (cal bench) and the mean of 30 samples at ss_cold at -0.55 % (track bench)} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MPARK W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l62 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 680 1040 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 1070 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 1040 0 0 {name=l65 sig_type=std_logic lab=VSSA}
T {parks C_OSC while disabled} 760 1080 0 0 0.25 0.25 {}
T {swaps, Q high charges C_OSC toward VH} 1400 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MSAHN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l66 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1380 1040 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 1070 0 0 {name=l68 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1420 1040 0 0 {name=l69 sig_type=std_logic lab=VSSA}
T {GA to VH} 1460 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MSAHP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l70 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2080 1040 0 0 {name=l71 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 1010 0 0 {name=l72 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2120 1040 0 0 {name=l73 sig_type=std_logic lab=VDDA}
T {GA to VH} 2160 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MSALN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l74 sig_type=std_logic lab=GA}
C {lab_pin.sym} -20 1300 0 0 {name=l75 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1330 0 0 {name=l76 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 1300 0 0 {name=l77 sig_type=std_logic lab=VSSA}
T {GA to VL} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MSALP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l78 sig_type=std_logic lab=GA}
C {lab_pin.sym} 680 1300 0 0 {name=l79 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 1270 0 0 {name=l80 sig_type=std_logic lab=VL}
C {lab_pin.sym} 720 1300 0 0 {name=l81 sig_type=std_logic lab=VDDA}
T {GA to VL} 760 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MSBLN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l82 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1380 1300 0 0 {name=l83 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 1330 0 0 {name=l84 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1420 1300 0 0 {name=l85 sig_type=std_logic lab=VSSA}
T {GB to VL} 1460 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MSBLP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l86 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2080 1300 0 0 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 1270 0 0 {name=l88 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2120 1300 0 0 {name=l89 sig_type=std_logic lab=VDDA}
T {GB to VL} 2160 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSBHN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l90 sig_type=std_logic lab=GB}
C {lab_pin.sym} -20 1560 0 0 {name=l91 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1590 0 0 {name=l92 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 1560 0 0 {name=l93 sig_type=std_logic lab=VSSA}
T {GB to VH} 60 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=MSBHP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l94 sig_type=std_logic lab=GB}
C {lab_pin.sym} 680 1560 0 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 1530 0 0 {name=l96 sig_type=std_logic lab=VH}
C {lab_pin.sym} 720 1560 0 0 {name=l97 sig_type=std_logic lab=VDDA}
T {GB to VH} 760 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MSTHN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l98 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1380 1560 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 1590 0 0 {name=l100 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1420 1560 0 0 {name=l101 sig_type=std_logic lab=VSSA}
T {threshold to VH} 1460 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MSTHP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l102 sig_type=std_logic lab=TH}
C {lab_pin.sym} 2080 1560 0 0 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 1530 0 0 {name=l104 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2120 1560 0 0 {name=l105 sig_type=std_logic lab=VDDA}
T {threshold to VH} 2160 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MSTLN W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l106 sig_type=std_logic lab=TH}
C {lab_pin.sym} -20 1820 0 0 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1850 0 0 {name=l108 sig_type=std_logic lab=VL}
C {lab_pin.sym} 20 1820 0 0 {name=l109 sig_type=std_logic lab=VSSA}
T {threshold to VL} 60 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1820 0 0 {name=MSTLP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1850 0 0 {name=l110 sig_type=std_logic lab=TH}
C {lab_pin.sym} 680 1820 0 0 {name=l111 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 1790 0 0 {name=l112 sig_type=std_logic lab=VL}
C {lab_pin.sym} 720 1820 0 0 {name=l113 sig_type=std_logic lab=VDDA}
T {threshold to VL} 760 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1820 0 0 {name=CTH W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 1790 0 0 {name=l244 sig_type=std_logic lab=TH}
C {lab_pin.sym} 2800 1850 0 0 {name=l245 sig_type=std_logic lab=VSSA}
T {about 200 fF on the threshold. The switches' charge otherwise kicks TH past the ramp for a few ns at each swap, and the comparator then toggles twice} 2860 1860 0 0 0.25 0.25 {}
T {comparator} 1400 1700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=MC1 W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 0 {name=l114 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 1820 0 0 {name=l115 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 1420 1790 0 0 {name=l116 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1420 1820 0 0 {name=l117 sig_type=std_logic lab=CS}
T {PMOS input at minimum L, whose VSG of 0.69 V at ss_cold leaves the tail 0.27 V of headroom where L 0.5 leaves none. Offset about 6 mV (1 sigma) against a 54 mV span, and it cancels in the period} 1460 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=MC2 W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 0 {name=l118 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2080 1820 0 0 {name=l119 sig_type=std_logic lab=TH}
C {lab_pin.sym} 2120 1790 0 0 {name=l120 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2120 1820 0 0 {name=l121 sig_type=std_logic lab=CS}
T {threshold input} 2160 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MC3 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l122 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 2080 0 0 {name=l123 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 2110 0 0 {name=l124 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2080 0 0 {name=l125 sig_type=std_logic lab=VSSA}
T {first stage load, small for speed} 60 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2080 0 0 {name=MC4 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2050 0 0 {name=l126 sig_type=std_logic lab=D2}
C {lab_pin.sym} 680 2080 0 0 {name=l127 sig_type=std_logic lab=D1}
C {lab_pin.sym} 720 2110 0 0 {name=l128 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 2080 0 0 {name=l129 sig_type=std_logic lab=VSSA}
T {first stage load} 760 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=MCT W=8 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l130 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1380 2080 0 0 {name=l131 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 2050 0 0 {name=l132 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 2080 0 0 {name=l133 sig_type=std_logic lab=VDDA}
T {comparator tail, about 4 uA} 1460 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2080 0 0 {name=MC5 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l134 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2080 2080 0 0 {name=l135 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2120 2110 0 0 {name=l136 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 2080 0 0 {name=l137 sig_type=std_logic lab=VSSA}
T {second stage, sized as MC3 so it trips at the first stage's balance} 2160 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MC6 W=2 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l138 sig_type=std_logic lab=O2}
C {lab_pin.sym} -20 2340 0 0 {name=l139 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 2310 0 0 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2340 0 0 {name=l141 sig_type=std_logic lab=VDDA}
T {second stage load, 1 uA} 60 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=MD2OFF W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l142 sig_type=std_logic lab=D2}
C {lab_pin.sym} 680 2340 0 0 {name=l143 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 2370 0 0 {name=l144 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 2340 0 0 {name=l145 sig_type=std_logic lab=VSSA}
T {holds MC5 off while disabled} 760 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2340 0 0 {name=MO2OFF W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 0 {name=l146 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1380 2340 0 0 {name=l147 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 2370 0 0 {name=l148 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 2340 0 0 {name=l149 sig_type=std_logic lab=VSSA}
T {defines O2 while disabled, so no gate after it floats} 1460 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2340 0 0 {name=MT2N W=0.84 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l150 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 2340 0 0 {name=l151 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2120 2370 0 0 {name=l152 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2120 2340 0 0 {name=l153 sig_type=std_logic lab=VSSA}
T {Schmitt trigger on O2. O2 crosses a plain inverter's threshold slowly, and the swap's charge injection then made QB chatter, which added OSC edges} 2160 2380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MT2P W=1.68 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l154 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 2600 0 0 {name=l155 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 2570 0 0 {name=l156 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 2600 0 0 {name=l157 sig_type=std_logic lab=VDDA}
T {Schmitt trigger} 60 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2600 0 0 {name=MI2N W=0.84 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l158 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 2600 0 0 {name=l159 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 2630 0 0 {name=l160 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 2600 0 0 {name=l161 sig_type=std_logic lab=VSSA}
T {swap drivers} 760 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MI2P W=1.68 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l162 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 2600 0 0 {name=l163 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 2570 0 0 {name=l164 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 2600 0 0 {name=l165 sig_type=std_logic lab=VDDA}
T {swap drivers} 1460 2640 0 0 0.25 0.25 {}
T {output buffer, low while disabled} 2100 2480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2600 0 0 {name=MNDPA W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 0 {name=l166 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 2080 2600 0 0 {name=l167 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 2570 0 0 {name=l168 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 2600 0 0 {name=l169 sig_type=std_logic lab=VDDA}
T {gating NAND} 2160 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MNDPB W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l170 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} -20 2860 0 0 {name=l171 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 20 2830 0 0 {name=l172 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2860 0 0 {name=l173 sig_type=std_logic lab=VDDA}
T {gating NAND} 60 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=MNDNA W=0.84 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l174 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 680 2860 0 0 {name=l175 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 2890 0 0 {name=l176 sig_type=std_logic lab=NDX}
C {lab_pin.sym} 720 2860 0 0 {name=l177 sig_type=std_logic lab=VSSA}
T {gating NAND} 760 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2860 0 0 {name=MNDNB W=0.84 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 0 {name=l178 sig_type=std_logic lab=NDX}
C {lab_pin.sym} 1380 2860 0 0 {name=l179 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 1420 2890 0 0 {name=l180 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 2860 0 0 {name=l181 sig_type=std_logic lab=VSSA}
T {gating NAND} 1460 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2860 0 0 {name=MOUTN W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l182 sig_type=std_logic lab=OSC}
C {lab_pin.sym} 2080 2860 0 0 {name=l183 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 2120 2890 0 0 {name=l184 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 2860 0 0 {name=l185 sig_type=std_logic lab=VSSA}
T {output inverter} 2160 2900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MOUTP W=2 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l186 sig_type=std_logic lab=OSC}
C {lab_pin.sym} -20 3120 0 0 {name=l187 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 20 3090 0 0 {name=l188 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 3120 0 0 {name=l189 sig_type=std_logic lab=VDDA}
T {output inverter} 60 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3120 0 0 {name=MT1N W=0.84 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3090 0 0 {name=l224 sig_type=std_logic lab=SN}
C {lab_pin.sym} 680 3120 0 0 {name=l225 sig_type=std_logic lab=O2}
C {lab_pin.sym} 720 3150 0 0 {name=l226 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 3120 0 0 {name=l227 sig_type=std_logic lab=VSSA}
T {Schmitt trigger} 760 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3120 0 0 {name=MTFN W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l228 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 3120 0 0 {name=l229 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 3150 0 0 {name=l230 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1420 3120 0 0 {name=l231 sig_type=std_logic lab=VSSA}
T {Schmitt feedback} 1460 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3120 0 0 {name=MT1P W=1.68 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3150 0 0 {name=l232 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2080 3120 0 0 {name=l233 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2120 3090 0 0 {name=l234 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 3120 0 0 {name=l235 sig_type=std_logic lab=VDDA}
T {Schmitt trigger} 2160 3160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3120 0 0 {name=MTFP W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3150 0 0 {name=l236 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2780 3120 0 0 {name=l237 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2820 3090 0 0 {name=l238 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2820 3120 0 0 {name=l239 sig_type=std_logic lab=VDDA}
T {Schmitt feedback} 2860 3160 0 0 0.25 0.25 {}
T {wire load: 5f on each internal net} 0 3380 0 0 0.3 0.3 {}
C {capa.sym} 0 3480 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 3450 0 0 {name=l190 sig_type=std_logic lab=CAP}
C {lab_pin.sym} 0 3510 0 0 {name=l191 sig_type=std_logic lab=VSSA}
C {capa.sym} 120 3480 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 120 3450 0 0 {name=l192 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 3510 0 0 {name=l193 sig_type=std_logic lab=VSSA}
C {capa.sym} 240 3480 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 240 3450 0 0 {name=l194 sig_type=std_logic lab=PB}
C {lab_pin.sym} 240 3510 0 0 {name=l195 sig_type=std_logic lab=VSSA}
C {capa.sym} 360 3480 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 360 3450 0 0 {name=l196 sig_type=std_logic lab=VH}
C {lab_pin.sym} 360 3510 0 0 {name=l197 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 3480 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 480 3450 0 0 {name=l198 sig_type=std_logic lab=VL}
C {lab_pin.sym} 480 3510 0 0 {name=l199 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 3480 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 600 3450 0 0 {name=l200 sig_type=std_logic lab=DA}
C {lab_pin.sym} 600 3510 0 0 {name=l201 sig_type=std_logic lab=VSSA}
C {capa.sym} 720 3480 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 720 3450 0 0 {name=l202 sig_type=std_logic lab=GA}
C {lab_pin.sym} 720 3510 0 0 {name=l203 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 3480 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 840 3450 0 0 {name=l204 sig_type=std_logic lab=GB}
C {lab_pin.sym} 840 3510 0 0 {name=l205 sig_type=std_logic lab=VSSA}
C {capa.sym} 960 3480 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 960 3450 0 0 {name=l206 sig_type=std_logic lab=TH}
C {lab_pin.sym} 960 3510 0 0 {name=l207 sig_type=std_logic lab=VSSA}
C {capa.sym} 1080 3480 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1080 3450 0 0 {name=l208 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1080 3510 0 0 {name=l209 sig_type=std_logic lab=VSSA}
C {capa.sym} 1200 3480 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 1200 3450 0 0 {name=l210 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1200 3510 0 0 {name=l211 sig_type=std_logic lab=VSSA}
C {capa.sym} 1320 3480 0 0 {name=Cw12 m=1 value=5f}
C {lab_pin.sym} 1320 3450 0 0 {name=l212 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1320 3510 0 0 {name=l213 sig_type=std_logic lab=VSSA}
C {capa.sym} 1440 3480 0 0 {name=Cw13 m=1 value=5f}
C {lab_pin.sym} 1440 3450 0 0 {name=l214 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1440 3510 0 0 {name=l215 sig_type=std_logic lab=VSSA}
C {capa.sym} 1560 3480 0 0 {name=Cw14 m=1 value=5f}
C {lab_pin.sym} 1560 3450 0 0 {name=l216 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1560 3510 0 0 {name=l217 sig_type=std_logic lab=VSSA}
C {capa.sym} 1680 3480 0 0 {name=Cw15 m=1 value=5f}
C {lab_pin.sym} 1680 3450 0 0 {name=l218 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1680 3510 0 0 {name=l219 sig_type=std_logic lab=VSSA}
C {capa.sym} 1800 3480 0 0 {name=Cw16 m=1 value=5f}
C {lab_pin.sym} 1800 3450 0 0 {name=l220 sig_type=std_logic lab=NDX}
C {lab_pin.sym} 1800 3510 0 0 {name=l221 sig_type=std_logic lab=VSSA}
C {capa.sym} 1920 3480 0 0 {name=Cw17 m=1 value=5f}
C {lab_pin.sym} 1920 3450 0 0 {name=l222 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 1920 3510 0 0 {name=l223 sig_type=std_logic lab=VSSA}
C {capa.sym} 2040 3480 0 0 {name=Cw18 m=1 value=5f}
C {lab_pin.sym} 2040 3450 0 0 {name=l240 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2040 3510 0 0 {name=l241 sig_type=std_logic lab=VSSA}
C {capa.sym} 2160 3480 0 0 {name=Cw19 m=1 value=5f}
C {lab_pin.sym} 2160 3450 0 0 {name=l242 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2160 3510 0 0 {name=l243 sig_type=std_logic lab=VSSA}
