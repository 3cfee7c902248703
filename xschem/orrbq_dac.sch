v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=OSC_EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=KICK}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CODE0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CODE1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CODE2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=CODE3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=CODE4}
C {opin.sym} -400 440 0 0 {name=p12 lab=IF_BR}
C {opin.sym} -400 480 0 0 {name=p13 lab=IF_OSC}
C {opin.sym} -400 520 0 0 {name=p14 lab=IREP}
C {opin.sym} -400 560 0 0 {name=p15 lab=IAMP}
C {opin.sym} -400 600 0 0 {name=p16 lab=IVCM}
C {opin.sym} -400 640 0 0 {name=p17 lab=IOB}
C {opin.sym} -400 680 0 0 {name=p18 lab=ISU}
C {opin.sym} -400 720 0 0 {name=p19 lab=ISR}
C {opin.sym} -400 760 0 0 {name=p20 lab=ISV}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PEN W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {parks the gate line at VDDA while EN is low} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MK W=0.42 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {kick, pulls the gate line below its level, the diode then settles it from below} 760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=PREF W=34 L=12 nf=17 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {diode, 17 units of W 2 L 12 for 2 nA, so 37 units give 4.35 nA. Every mirror device uses 2 um fingers so all share one model bin} 1460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=PFX W=48 L=12 nf=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l13 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {fixed leg, 24 units, spans 0.65 to 1.49 of code 13 because the cutoff follows I^0.8} 2160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=PB0 W=2 L=12 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=LEG0}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {code bit 0, 1 unit, about 25 um2 a unit for DNL} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=PS0 W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l21 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 680 260 0 0 {name=l22 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 720 230 0 0 {name=l23 sig_type=std_logic lab=LEG0}
C {lab_pin.sym} 720 260 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {drain switch, long for low off leakage at ff_hot} 760 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=NI0 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l25 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 1380 260 0 0 {name=l26 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1420 290 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {inverter} 1460 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=PI0 W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l29 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 2080 260 0 0 {name=l30 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 2120 230 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 260 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {inverter} 2160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=PB1 W=4 L=12 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=LEG1}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 490 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {code bit 1, 2 units, about 25 um2 a unit for DNL} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=PS1 W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l37 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 680 520 0 0 {name=l38 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 720 490 0 0 {name=l39 sig_type=std_logic lab=LEG1}
C {lab_pin.sym} 720 520 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {drain switch, long for low off leakage at ff_hot} 760 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=NI1 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l41 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 1380 520 0 0 {name=l42 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1420 550 0 0 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 520 0 0 {name=l44 sig_type=std_logic lab=VSSA}
T {inverter} 1460 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=PI1 W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l45 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 2080 520 0 0 {name=l46 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 2120 490 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 520 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {inverter} 2160 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=PB2 W=8 L=12 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l49 sig_type=std_logic lab=LEG2}
C {lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 750 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 780 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {code bit 2, 4 units, about 25 um2 a unit for DNL} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=PS2 W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l53 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 680 780 0 0 {name=l54 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 720 750 0 0 {name=l55 sig_type=std_logic lab=LEG2}
C {lab_pin.sym} 720 780 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {drain switch, long for low off leakage at ff_hot} 760 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=NI2 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l57 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 1380 780 0 0 {name=l58 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1420 810 0 0 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 780 0 0 {name=l60 sig_type=std_logic lab=VSSA}
T {inverter} 1460 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=PI2 W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l61 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 2080 780 0 0 {name=l62 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 2120 750 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 780 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {inverter} 2160 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=PB3 W=16 L=12 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l65 sig_type=std_logic lab=LEG3}
C {lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1010 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1040 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {code bit 3, 8 units, about 25 um2 a unit for DNL} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1040 0 0 {name=PS3 W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l69 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 680 1040 0 0 {name=l70 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 720 1010 0 0 {name=l71 sig_type=std_logic lab=LEG3}
C {lab_pin.sym} 720 1040 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {drain switch, long for low off leakage at ff_hot} 760 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=NI3 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l73 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 1380 1040 0 0 {name=l74 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1420 1070 0 0 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1040 0 0 {name=l76 sig_type=std_logic lab=VSSA}
T {inverter} 1460 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=PI3 W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l77 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2120 1010 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1040 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {inverter} 2160 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=PB4 W=32 L=12 nf=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l81 sig_type=std_logic lab=LEG4}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1270 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1300 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {code bit 4, 16 units, about 25 um2 a unit for DNL} 60 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=PS4 W=0.42 L=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l85 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 680 1300 0 0 {name=l86 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 720 1270 0 0 {name=l87 sig_type=std_logic lab=LEG4}
C {lab_pin.sym} 720 1300 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {drain switch, long for low off leakage at ff_hot} 760 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=NI4 W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l89 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1420 1330 0 0 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1300 0 0 {name=l92 sig_type=std_logic lab=VSSA}
T {inverter} 1460 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=PI4 W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l93 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 2120 1270 0 0 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1300 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {inverter} 2160 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=PSB W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l97 sig_type=std_logic lab=IF_BR}
C {lab_pin.sym} -20 1560 0 0 {name=l98 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 20 1530 0 0 {name=l99 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 1560 0 0 {name=l100 sig_type=std_logic lab=VDDA}
T {leg to the branch while the oscillator is off} 60 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=PSO W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l101 sig_type=std_logic lab=IF_OSC}
C {lab_pin.sym} 680 1560 0 0 {name=l102 sig_type=std_logic lab=OSC_ENB}
C {lab_pin.sym} 720 1530 0 0 {name=l103 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 720 1560 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {leg to the oscillator during calibration} 760 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=NIO W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l105 sig_type=std_logic lab=OSC_ENB}
C {lab_pin.sym} 1380 1560 0 0 {name=l106 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 1420 1590 0 0 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 1560 0 0 {name=l108 sig_type=std_logic lab=VSSA}
T {inverter} 1460 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=PIO W=0.84 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l109 sig_type=std_logic lab=OSC_ENB}
C {lab_pin.sym} 2080 1560 0 0 {name=l110 sig_type=std_logic lab=OSC_EN}
C {lab_pin.sym} 2120 1530 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1560 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {inverter} 2160 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=PRP W=18 L=12 nf=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l113 sig_type=std_logic lab=IREP}
C {lab_pin.sym} -20 1820 0 0 {name=l114 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1790 0 0 {name=l115 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1820 0 0 {name=l116 sig_type=std_logic lab=VDDA}
T {replica bias, 9 units, 1.06 nA} 60 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1820 0 0 {name=PAM W=18 L=12 nf=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1850 0 0 {name=l117 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 680 1820 0 0 {name=l118 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 1790 0 0 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 1820 0 0 {name=l120 sig_type=std_logic lab=VDDA}
T {amplifier tail, 9 units, 1.06 nA} 760 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=PVC W=36 L=12 nf=18 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 0 {name=l121 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} 1380 1820 0 0 {name=l122 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 1790 0 0 {name=l123 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 1820 0 0 {name=l124 sig_type=std_logic lab=VDDA}
T {VCM generator, 18 units, 2.1 nA, near the follower's own current, its noise reaches the input directly} 1460 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=POB W=43 L=1.5 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 0 {name=l125 sig_type=std_logic lab=OBL}
C {lab_pin.sym} 2080 1820 0 0 {name=l126 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 1790 0 0 {name=l127 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1820 0 0 {name=l128 sig_type=std_logic lab=VDDA}
T {oscillator bias, about 20 nA, accuracy not needed} 2160 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=PSOB W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l129 sig_type=std_logic lab=IOB}
C {lab_pin.sym} -20 2080 0 0 {name=l130 sig_type=std_logic lab=OSC_ENB}
C {lab_pin.sym} 20 2050 0 0 {name=l131 sig_type=std_logic lab=OBL}
C {lab_pin.sym} 20 2080 0 0 {name=l132 sig_type=std_logic lab=VDDA}
T {oscillator bias only during calibration} 60 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=PSU W=41 L=1.5 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l133 sig_type=std_logic lab=ISU}
C {lab_pin.sym} 680 2080 0 0 {name=l134 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 2050 0 0 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 2080 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {start-up injection into VM, about 12 nA} 760 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=PSR W=6 L=12 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l137 sig_type=std_logic lab=ISR}
C {lab_pin.sym} 1380 2080 0 0 {name=l138 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 2050 0 0 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 2080 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {start-up comparator reference, 3 units, 0.35 nA. X_S swings by 16 mV at full signal, and a higher reference turns the X_S injector on at the signal troughs at low codes, which raised HD3 by 6 dB} 1460 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=PSV W=6 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 0 {name=l141 sig_type=std_logic lab=ISV}
C {lab_pin.sym} 2080 2080 0 0 {name=l142 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 2050 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 2080 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {start-up injection into VT, about 20 nA} 2160 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=CGL W=30 L=30 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l145 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 2370 0 0 {name=l146 sig_type=std_logic lab=VSSA}
T {20 pF, holds the gate line low as VDDA ramps so the diode settles it from below} 60 2380 0 0 0.25 0.25 {}
T {wire load: 5f on each internal net} 0 2700 0 0 0.3 0.3 {}
C {capa.sym} 0 2800 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2770 0 0 {name=l147 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 0 2830 0 0 {name=l148 sig_type=std_logic lab=VSSA}
C {capa.sym} 120 2800 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 120 2770 0 0 {name=l149 sig_type=std_logic lab=LEG0}
C {lab_pin.sym} 120 2830 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {capa.sym} 240 2800 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 240 2770 0 0 {name=l151 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 240 2830 0 0 {name=l152 sig_type=std_logic lab=VSSA}
C {capa.sym} 360 2800 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 360 2770 0 0 {name=l153 sig_type=std_logic lab=LEG1}
C {lab_pin.sym} 360 2830 0 0 {name=l154 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 2800 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 480 2770 0 0 {name=l155 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 480 2830 0 0 {name=l156 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 2800 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 600 2770 0 0 {name=l157 sig_type=std_logic lab=LEG2}
C {lab_pin.sym} 600 2830 0 0 {name=l158 sig_type=std_logic lab=VSSA}
C {capa.sym} 720 2800 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 720 2770 0 0 {name=l159 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 720 2830 0 0 {name=l160 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 2800 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 840 2770 0 0 {name=l161 sig_type=std_logic lab=LEG3}
C {lab_pin.sym} 840 2830 0 0 {name=l162 sig_type=std_logic lab=VSSA}
C {capa.sym} 960 2800 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 960 2770 0 0 {name=l163 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 960 2830 0 0 {name=l164 sig_type=std_logic lab=VSSA}
C {capa.sym} 1080 2800 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1080 2770 0 0 {name=l165 sig_type=std_logic lab=LEG4}
C {lab_pin.sym} 1080 2830 0 0 {name=l166 sig_type=std_logic lab=VSSA}
C {capa.sym} 1200 2800 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 1200 2770 0 0 {name=l167 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 1200 2830 0 0 {name=l168 sig_type=std_logic lab=VSSA}
C {capa.sym} 1320 2800 0 0 {name=Cw12 m=1 value=5f}
C {lab_pin.sym} 1320 2770 0 0 {name=l169 sig_type=std_logic lab=OSC_ENB}
C {lab_pin.sym} 1320 2830 0 0 {name=l170 sig_type=std_logic lab=VSSA}
C {capa.sym} 1440 2800 0 0 {name=Cw13 m=1 value=5f}
C {lab_pin.sym} 1440 2770 0 0 {name=l171 sig_type=std_logic lab=OBL}
C {lab_pin.sym} 1440 2830 0 0 {name=l172 sig_type=std_logic lab=VSSA}
