v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=PD}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=DLY_RST}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=WTRIM0}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=WTRIM1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=WTRIM2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=WTRIM3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=WTRIM4}
C {opin.sym} -600 -220 0 0 {name=p10 lab=FIRE}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=IB}
T {BIAS INPUT} -60 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0_1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB diode, 14 units: MN1 at its higher VDS takes 1/10} 110 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MN0_2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=IB}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN0_3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=IB}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=MN0_4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l13 lab=IB}
C {lab_pin.sym} -20 390 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN0_5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=IB}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN0_6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l21 lab=IB}
C {lab_pin.sym} -20 650 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 680 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN0_7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=IB}
C {lab_pin.sym} -20 780 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN0_8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=IB}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 130 0 0 {name=MN0_9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l33 lab=IB}
C {lab_pin.sym} 880 130 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 920 160 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 130 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN0_10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=IB}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 390 0 0 {name=MN0_11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 360 0 1 {name=l41 lab=IB}
C {lab_pin.sym} 880 390 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 920 420 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 390 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN0_12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=IB}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MN0_13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l49 lab=IB}
C {lab_pin.sym} 880 650 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 920 680 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MN0_14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l53 lab=IB}
C {lab_pin.sym} 880 780 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 920 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=vgp}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=VSS}
T {10 nA into the PMOS diode} 1910 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 130 0 0 {name=MN1S l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l61 lab=n1}
C {lab_pin.sym} 1780 130 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 1820 160 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 130 0 1 {name=l64 lab=VSS}
T {cuts MN1 leakage in PD} 1910 120 0 0 0 0.2 0.2 {}
T {PMOS DIODE} 2640 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPDa l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l66 lab=vgp}
C {lab_pin.sym} 2720 30 0 1 {name=l67 lab=mpda}
C {lab_pin.sym} 2720 0 0 1 {name=l68 lab=VDD}
T {unit 0.45u/30u: 10 nA, strong inversion for matching} 2810 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 130 0 0 {name=MPDb l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 100 0 1 {name=l69 lab=mpda}
C {lab_pin.sym} 2680 130 0 0 {name=l70 lab=vgp}
C {lab_pin.sym} 2720 160 0 1 {name=l71 lab=mpdb}
C {lab_pin.sym} 2720 130 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=MPDc l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l73 lab=mpdb}
C {lab_pin.sym} 2680 260 0 0 {name=l74 lab=vgp}
C {lab_pin.sym} 2720 290 0 1 {name=l75 lab=vgp}
C {lab_pin.sym} 2720 260 0 1 {name=l76 lab=VDD}
T {CHARGE} 3540 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPCa l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l78 lab=vgp}
C {lab_pin.sym} 3620 30 0 1 {name=l79 lab=mpca}
C {lab_pin.sym} 3620 0 0 1 {name=l80 lab=VDD}
T {one unit charges C} 3710 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 130 0 0 {name=MPCb l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 100 0 1 {name=l81 lab=mpca}
C {lab_pin.sym} 3580 130 0 0 {name=l82 lab=vgp}
C {lab_pin.sym} 3620 160 0 1 {name=l83 lab=mpcb}
C {lab_pin.sym} 3620 130 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 260 0 0 {name=MPCc l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l85 lab=mpcb}
C {lab_pin.sym} 3580 260 0 0 {name=l86 lab=vgp}
C {lab_pin.sym} 3620 290 0 1 {name=l87 lab=ramp}
C {lab_pin.sym} 3620 260 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 390 0 0 {name=MPS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 360 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3580 390 0 0 {name=l90 lab=vgp}
C {lab_pin.sym} 3620 420 0 1 {name=l91 lab=x2}
C {lab_pin.sym} 3620 390 0 1 {name=l92 lab=VDD}
T {second stage load, small: its gate charge moves with x2} 3710 380 0 0 0 0.2 0.2 {}
T {THRESHOLD COPIES} 4440 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPT1a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l94 lab=vgp}
C {lab_pin.sym} 4520 30 0 1 {name=l95 lab=mpt1a}
C {lab_pin.sym} 4520 0 0 1 {name=l96 lab=VDD}
T {ten units: t = 10 R C} 4610 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 130 0 0 {name=MPT1b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 100 0 1 {name=l97 lab=mpt1a}
C {lab_pin.sym} 4480 130 0 0 {name=l98 lab=vgp}
C {lab_pin.sym} 4520 160 0 1 {name=l99 lab=mpt1b}
C {lab_pin.sym} 4520 130 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 260 0 0 {name=MPT1c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 230 0 1 {name=l101 lab=mpt1b}
C {lab_pin.sym} 4480 260 0 0 {name=l102 lab=vgp}
C {lab_pin.sym} 4520 290 0 1 {name=l103 lab=th}
C {lab_pin.sym} 4520 260 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 390 0 0 {name=MPT2a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 360 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 4480 390 0 0 {name=l106 lab=vgp}
C {lab_pin.sym} 4520 420 0 1 {name=l107 lab=mpt2a}
C {lab_pin.sym} 4520 390 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 520 0 0 {name=MPT2b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 490 0 1 {name=l109 lab=mpt2a}
C {lab_pin.sym} 4480 520 0 0 {name=l110 lab=vgp}
C {lab_pin.sym} 4520 550 0 1 {name=l111 lab=mpt2b}
C {lab_pin.sym} 4520 520 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 650 0 0 {name=MPT2c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 620 0 1 {name=l113 lab=mpt2b}
C {lab_pin.sym} 4480 650 0 0 {name=l114 lab=vgp}
C {lab_pin.sym} 4520 680 0 1 {name=l115 lab=th}
C {lab_pin.sym} 4520 650 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1210 0 0 {name=MPT3a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -20 1210 0 0 {name=l118 lab=vgp}
C {lab_pin.sym} 20 1240 0 1 {name=l119 lab=mpt3a}
C {lab_pin.sym} 20 1210 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MPT3b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l121 lab=mpt3a}
C {lab_pin.sym} -20 1340 0 0 {name=l122 lab=vgp}
C {lab_pin.sym} 20 1370 0 1 {name=l123 lab=mpt3b}
C {lab_pin.sym} 20 1340 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1470 0 0 {name=MPT3c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1440 0 1 {name=l125 lab=mpt3b}
C {lab_pin.sym} -20 1470 0 0 {name=l126 lab=vgp}
C {lab_pin.sym} 20 1500 0 1 {name=l127 lab=th}
C {lab_pin.sym} 20 1470 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPT4a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=vgp}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=mpt4a}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1730 0 0 {name=MPT4b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1700 0 1 {name=l133 lab=mpt4a}
C {lab_pin.sym} -20 1730 0 0 {name=l134 lab=vgp}
C {lab_pin.sym} 20 1760 0 1 {name=l135 lab=mpt4b}
C {lab_pin.sym} 20 1730 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1860 0 0 {name=MPT4c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l137 lab=mpt4b}
C {lab_pin.sym} -20 1860 0 0 {name=l138 lab=vgp}
C {lab_pin.sym} 20 1890 0 1 {name=l139 lab=th}
C {lab_pin.sym} 20 1860 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1210 0 0 {name=MPT5a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1180 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 880 1210 0 0 {name=l142 lab=vgp}
C {lab_pin.sym} 920 1240 0 1 {name=l143 lab=mpt5a}
C {lab_pin.sym} 920 1210 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1340 0 0 {name=MPT5b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1310 0 1 {name=l145 lab=mpt5a}
C {lab_pin.sym} 880 1340 0 0 {name=l146 lab=vgp}
C {lab_pin.sym} 920 1370 0 1 {name=l147 lab=mpt5b}
C {lab_pin.sym} 920 1340 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1470 0 0 {name=MPT5c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1440 0 1 {name=l149 lab=mpt5b}
C {lab_pin.sym} 880 1470 0 0 {name=l150 lab=vgp}
C {lab_pin.sym} 920 1500 0 1 {name=l151 lab=th}
C {lab_pin.sym} 920 1470 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MPT6a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l154 lab=vgp}
C {lab_pin.sym} 920 1630 0 1 {name=l155 lab=mpt6a}
C {lab_pin.sym} 920 1600 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1730 0 0 {name=MPT6b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1700 0 1 {name=l157 lab=mpt6a}
C {lab_pin.sym} 880 1730 0 0 {name=l158 lab=vgp}
C {lab_pin.sym} 920 1760 0 1 {name=l159 lab=mpt6b}
C {lab_pin.sym} 920 1730 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1860 0 0 {name=MPT6c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 1 {name=l161 lab=mpt6b}
C {lab_pin.sym} 880 1860 0 0 {name=l162 lab=vgp}
C {lab_pin.sym} 920 1890 0 1 {name=l163 lab=th}
C {lab_pin.sym} 920 1860 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1210 0 0 {name=MPT7a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1180 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1780 1210 0 0 {name=l166 lab=vgp}
C {lab_pin.sym} 1820 1240 0 1 {name=l167 lab=mpt7a}
C {lab_pin.sym} 1820 1210 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1340 0 0 {name=MPT7b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l169 lab=mpt7a}
C {lab_pin.sym} 1780 1340 0 0 {name=l170 lab=vgp}
C {lab_pin.sym} 1820 1370 0 1 {name=l171 lab=mpt7b}
C {lab_pin.sym} 1820 1340 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1470 0 0 {name=MPT7c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1440 0 1 {name=l173 lab=mpt7b}
C {lab_pin.sym} 1780 1470 0 0 {name=l174 lab=vgp}
C {lab_pin.sym} 1820 1500 0 1 {name=l175 lab=th}
C {lab_pin.sym} 1820 1470 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPT8a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l178 lab=vgp}
C {lab_pin.sym} 1820 1630 0 1 {name=l179 lab=mpt8a}
C {lab_pin.sym} 1820 1600 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1730 0 0 {name=MPT8b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1700 0 1 {name=l181 lab=mpt8a}
C {lab_pin.sym} 1780 1730 0 0 {name=l182 lab=vgp}
C {lab_pin.sym} 1820 1760 0 1 {name=l183 lab=mpt8b}
C {lab_pin.sym} 1820 1730 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1860 0 0 {name=MPT8c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l185 lab=mpt8b}
C {lab_pin.sym} 1780 1860 0 0 {name=l186 lab=vgp}
C {lab_pin.sym} 1820 1890 0 1 {name=l187 lab=th}
C {lab_pin.sym} 1820 1860 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1210 0 0 {name=MPT9a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1180 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 2680 1210 0 0 {name=l190 lab=vgp}
C {lab_pin.sym} 2720 1240 0 1 {name=l191 lab=mpt9a}
C {lab_pin.sym} 2720 1210 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1340 0 0 {name=MPT9b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1310 0 1 {name=l193 lab=mpt9a}
C {lab_pin.sym} 2680 1340 0 0 {name=l194 lab=vgp}
C {lab_pin.sym} 2720 1370 0 1 {name=l195 lab=mpt9b}
C {lab_pin.sym} 2720 1340 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1470 0 0 {name=MPT9c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1440 0 1 {name=l197 lab=mpt9b}
C {lab_pin.sym} 2680 1470 0 0 {name=l198 lab=vgp}
C {lab_pin.sym} 2720 1500 0 1 {name=l199 lab=th}
C {lab_pin.sym} 2720 1470 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MPT10a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2680 1600 0 0 {name=l202 lab=vgp}
C {lab_pin.sym} 2720 1630 0 1 {name=l203 lab=mpt10a}
C {lab_pin.sym} 2720 1600 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1730 0 0 {name=MPT10b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1700 0 1 {name=l205 lab=mpt10a}
C {lab_pin.sym} 2680 1730 0 0 {name=l206 lab=vgp}
C {lab_pin.sym} 2720 1760 0 1 {name=l207 lab=mpt10b}
C {lab_pin.sym} 2720 1730 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1860 0 0 {name=MPT10c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1830 0 1 {name=l209 lab=mpt10b}
C {lab_pin.sym} 2680 1860 0 0 {name=l210 lab=vgp}
C {lab_pin.sym} 2720 1890 0 1 {name=l211 lab=th}
C {lab_pin.sym} 2720 1860 0 1 {name=l212 lab=VDD}
T {TAIL} 3540 1120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1210 0 0 {name=MPL1a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1180 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 3580 1210 0 0 {name=l214 lab=vgp}
C {lab_pin.sym} 3620 1240 0 1 {name=l215 lab=mpl1a}
C {lab_pin.sym} 3620 1210 0 1 {name=l216 lab=VDD}
T {40 nA: comparator delay near 1 us} 3710 1200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1340 0 0 {name=MPL1b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1310 0 1 {name=l217 lab=mpl1a}
C {lab_pin.sym} 3580 1340 0 0 {name=l218 lab=vgp}
C {lab_pin.sym} 3620 1370 0 1 {name=l219 lab=mpl1b}
C {lab_pin.sym} 3620 1340 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1470 0 0 {name=MPL1c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1440 0 1 {name=l221 lab=mpl1b}
C {lab_pin.sym} 3580 1470 0 0 {name=l222 lab=vgp}
C {lab_pin.sym} 3620 1500 0 1 {name=l223 lab=tail}
C {lab_pin.sym} 3620 1470 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1600 0 0 {name=MPL2a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 3580 1600 0 0 {name=l226 lab=vgp}
C {lab_pin.sym} 3620 1630 0 1 {name=l227 lab=mpl2a}
C {lab_pin.sym} 3620 1600 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1730 0 0 {name=MPL2b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1700 0 1 {name=l229 lab=mpl2a}
C {lab_pin.sym} 3580 1730 0 0 {name=l230 lab=vgp}
C {lab_pin.sym} 3620 1760 0 1 {name=l231 lab=mpl2b}
C {lab_pin.sym} 3620 1730 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1860 0 0 {name=MPL2c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1830 0 1 {name=l233 lab=mpl2b}
C {lab_pin.sym} 3580 1860 0 0 {name=l234 lab=vgp}
C {lab_pin.sym} 3620 1890 0 1 {name=l235 lab=tail}
C {lab_pin.sym} 3620 1860 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1210 0 0 {name=MPL3a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1180 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 4480 1210 0 0 {name=l238 lab=vgp}
C {lab_pin.sym} 4520 1240 0 1 {name=l239 lab=mpl3a}
C {lab_pin.sym} 4520 1210 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1340 0 0 {name=MPL3b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1310 0 1 {name=l241 lab=mpl3a}
C {lab_pin.sym} 4480 1340 0 0 {name=l242 lab=vgp}
C {lab_pin.sym} 4520 1370 0 1 {name=l243 lab=mpl3b}
C {lab_pin.sym} 4520 1340 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1470 0 0 {name=MPL3c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1440 0 1 {name=l245 lab=mpl3b}
C {lab_pin.sym} 4480 1470 0 0 {name=l246 lab=vgp}
C {lab_pin.sym} 4520 1500 0 1 {name=l247 lab=tail}
C {lab_pin.sym} 4520 1470 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1600 0 0 {name=MPL4a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1570 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 4480 1600 0 0 {name=l250 lab=vgp}
C {lab_pin.sym} 4520 1630 0 1 {name=l251 lab=mpl4a}
C {lab_pin.sym} 4520 1600 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1730 0 0 {name=MPL4b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1700 0 1 {name=l253 lab=mpl4a}
C {lab_pin.sym} 4480 1730 0 0 {name=l254 lab=vgp}
C {lab_pin.sym} 4520 1760 0 1 {name=l255 lab=mpl4b}
C {lab_pin.sym} 4520 1730 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1860 0 0 {name=MPL4c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1830 0 1 {name=l257 lab=mpl4b}
C {lab_pin.sym} 4480 1860 0 0 {name=l258 lab=vgp}
C {lab_pin.sym} 4520 1890 0 1 {name=l259 lab=tail}
C {lab_pin.sym} 4520 1860 0 1 {name=l260 lab=VDD}
T {COMPARATOR} -60 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MPA l=6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l261 lab=tail}
C {lab_pin.sym} -20 2420 0 0 {name=l262 lab=ramp}
C {lab_pin.sym} 20 2450 0 1 {name=l263 lab=xa}
C {lab_pin.sym} 20 2420 0 1 {name=l264 lab=VDD}
T {PMOS pair for inputs near ground, 12 um2} 110 2410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2550 0 0 {name=MPB l=6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l265 lab=tail}
C {lab_pin.sym} -20 2550 0 0 {name=l266 lab=th}
C {lab_pin.sym} 20 2580 0 1 {name=l267 lab=x1}
C {lab_pin.sym} 20 2550 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2680 0 0 {name=MNA l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l269 lab=xa}
C {lab_pin.sym} -20 2680 0 0 {name=l270 lab=xa}
C {lab_pin.sym} 20 2710 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 20 2680 0 1 {name=l272 lab=VSS}
T {long load: low gm, small offset} 110 2670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2810 0 0 {name=MNB l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2780 0 1 {name=l273 lab=x1}
C {lab_pin.sym} -20 2810 0 0 {name=l274 lab=xa}
C {lab_pin.sym} 20 2840 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 20 2810 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=MNC l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l277 lab=x2}
C {lab_pin.sym} -20 2940 0 0 {name=l278 lab=x1}
C {lab_pin.sym} 20 2970 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 20 2940 0 1 {name=l280 lab=VSS}
T {half of MNA at half its current} 110 2930 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3070 0 0 {name=CTH model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3040 0 0 {name=l281 lab=th}
C {lab_pin.sym} 0 3100 0 0 {name=l282 lab=VSS}
T {holds th against the kickback of MPB} 110 3060 0 0 0 0.2 0.2 {}
T {THRESHOLD R} 840 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 900 2420 0 0 {name=R0 w=0.5e-6 l=407.33u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2390 0 0 {name=l283 lab=th}
C {lab_pin.sym} 900 2450 0 0 {name=l284 lab=s16}
T {22.5 units of 58k: x0.68 at code 0 with RH} 1010 2410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2550 0 0 {name=R16 w=0.5e-6 l=289.62u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2520 0 0 {name=l285 lab=s16}
C {lab_pin.sym} 900 2580 0 0 {name=l286 lab=s8}
T {16 units, bit 4} 1010 2540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2680 0 0 {name=R8 w=0.5e-6 l=144.76u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2650 0 0 {name=l287 lab=s8}
C {lab_pin.sym} 900 2710 0 0 {name=l288 lab=s4}
T {8 units, bit 3} 1010 2670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2810 0 0 {name=R4 w=0.5e-6 l=72.32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2780 0 0 {name=l289 lab=s4}
C {lab_pin.sym} 900 2840 0 0 {name=l290 lab=s2}
T {4 units, bit 2} 1010 2800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2940 0 0 {name=R2 w=0.5e-6 l=36.11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2910 0 0 {name=l291 lab=s2}
C {lab_pin.sym} 900 2970 0 0 {name=l292 lab=s1}
T {2 units, bit 1} 1010 2930 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 3070 0 0 {name=R1 w=0.5e-6 l=18.00u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3040 0 0 {name=l293 lab=s1}
C {lab_pin.sym} 900 3100 0 0 {name=l294 lab=sh}
T {1 units, bit 0} 1010 3060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 3200 0 0 {name=RH w=0.5e-6 l=9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3170 0 0 {name=l295 lab=sh}
C {lab_pin.sym} 900 3230 0 0 {name=l296 lab=VSS}
T {half a unit: 1.5% hysteresis} 1010 3190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2420 0 0 {name=MHY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 1 {name=l297 lab=sh}
C {lab_pin.sym} 1780 2420 0 0 {name=l298 lab=FIRE}
C {lab_pin.sym} 1820 2450 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1820 2420 0 1 {name=l300 lab=VSS}
T {shorts RH once fired: no chatter} 1910 2410 0 0 0 0.2 0.2 {}
T {TRIM SWITCHES} 2640 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2420 0 0 {name=MSW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2390 0 1 {name=l301 lab=s16}
C {lab_pin.sym} 2680 2420 0 0 {name=l302 lab=wn4}
C {lab_pin.sym} 2720 2450 0 1 {name=l303 lab=s8}
C {lab_pin.sym} 2720 2420 0 1 {name=l304 lab=VSS}
T {closed for a zero bit} 2810 2410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2550 0 0 {name=MSW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2520 0 1 {name=l305 lab=s8}
C {lab_pin.sym} 2680 2550 0 0 {name=l306 lab=wn3}
C {lab_pin.sym} 2720 2580 0 1 {name=l307 lab=s4}
C {lab_pin.sym} 2720 2550 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2680 0 0 {name=MSW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2650 0 1 {name=l309 lab=s4}
C {lab_pin.sym} 2680 2680 0 0 {name=l310 lab=wn2}
C {lab_pin.sym} 2720 2710 0 1 {name=l311 lab=s2}
C {lab_pin.sym} 2720 2680 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2810 0 0 {name=MSW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2780 0 1 {name=l313 lab=s2}
C {lab_pin.sym} 2680 2810 0 0 {name=l314 lab=wn1}
C {lab_pin.sym} 2720 2840 0 1 {name=l315 lab=s1}
C {lab_pin.sym} 2720 2810 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2940 0 0 {name=MSW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2910 0 1 {name=l317 lab=s1}
C {lab_pin.sym} 2680 2940 0 0 {name=l318 lab=wn0}
C {lab_pin.sym} 2720 2970 0 1 {name=l319 lab=sh}
C {lab_pin.sym} 2720 2940 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3070 0 0 {name=MWP0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3040 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2680 3070 0 0 {name=l322 lab=WTRIM0}
C {lab_pin.sym} 2720 3100 0 1 {name=l323 lab=wn0}
C {lab_pin.sym} 2720 3070 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3200 0 0 {name=MWN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 1 {name=l325 lab=wn0}
C {lab_pin.sym} 2680 3200 0 0 {name=l326 lab=WTRIM0}
C {lab_pin.sym} 2720 3230 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2720 3200 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2420 0 0 {name=MWP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2390 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 3580 2420 0 0 {name=l330 lab=WTRIM1}
C {lab_pin.sym} 3620 2450 0 1 {name=l331 lab=wn1}
C {lab_pin.sym} 3620 2420 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2550 0 0 {name=MWN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2520 0 1 {name=l333 lab=wn1}
C {lab_pin.sym} 3580 2550 0 0 {name=l334 lab=WTRIM1}
C {lab_pin.sym} 3620 2580 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 3620 2550 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2680 0 0 {name=MWP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2650 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 3580 2680 0 0 {name=l338 lab=WTRIM2}
C {lab_pin.sym} 3620 2710 0 1 {name=l339 lab=wn2}
C {lab_pin.sym} 3620 2680 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2810 0 0 {name=MWN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2780 0 1 {name=l341 lab=wn2}
C {lab_pin.sym} 3580 2810 0 0 {name=l342 lab=WTRIM2}
C {lab_pin.sym} 3620 2840 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 3620 2810 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2940 0 0 {name=MWP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2910 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 3580 2940 0 0 {name=l346 lab=WTRIM3}
C {lab_pin.sym} 3620 2970 0 1 {name=l347 lab=wn3}
C {lab_pin.sym} 3620 2940 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3070 0 0 {name=MWN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3040 0 1 {name=l349 lab=wn3}
C {lab_pin.sym} 3580 3070 0 0 {name=l350 lab=WTRIM3}
C {lab_pin.sym} 3620 3100 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 3620 3070 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3200 0 0 {name=MWP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3170 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 3580 3200 0 0 {name=l354 lab=WTRIM4}
C {lab_pin.sym} 3620 3230 0 1 {name=l355 lab=wn4}
C {lab_pin.sym} 3620 3200 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2420 0 0 {name=MWN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2390 0 1 {name=l357 lab=wn4}
C {lab_pin.sym} 4480 2420 0 0 {name=l358 lab=WTRIM4}
C {lab_pin.sym} 4520 2450 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 4520 2420 0 1 {name=l360 lab=VSS}
T {RAMP} -60 3540 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3630 0 0 {name=C1 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 3600 0 0 {name=l361 lab=ramp}
C {lab_pin.sym} 0 3660 0 0 {name=l362 lab=VSS}
T {eight units of side cunit_l} 110 3620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3760 0 0 {name=C2 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 3730 0 0 {name=l363 lab=ramp}
C {lab_pin.sym} 0 3790 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3890 0 0 {name=C3 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 3860 0 0 {name=l365 lab=ramp}
C {lab_pin.sym} 0 3920 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4020 0 0 {name=C4 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 3990 0 0 {name=l367 lab=ramp}
C {lab_pin.sym} 0 4050 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4150 0 0 {name=C5 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 4120 0 0 {name=l369 lab=ramp}
C {lab_pin.sym} 0 4180 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4280 0 0 {name=C6 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 4250 0 0 {name=l371 lab=ramp}
C {lab_pin.sym} 0 4310 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4410 0 0 {name=C7 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 4380 0 0 {name=l373 lab=ramp}
C {lab_pin.sym} 0 4440 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3630 0 0 {name=C8 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 900 3600 0 0 {name=l375 lab=ramp}
C {lab_pin.sym} 900 3660 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3760 0 0 {name=MRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3730 0 1 {name=l377 lab=ramp}
C {lab_pin.sym} 880 3760 0 0 {name=l378 lab=rst}
C {lab_pin.sym} 920 3790 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 920 3760 0 1 {name=l380 lab=VSS}
T {short L, high VT: 0.1 nA at 85 C} 1010 3750 0 0 0 0.2 0.2 {}
T {PARK} 1740 3540 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3630 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3600 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 1780 3630 0 0 {name=l382 lab=pdb}
C {lab_pin.sym} 1820 3660 0 1 {name=l383 lab=vgp}
C {lab_pin.sym} 1820 3630 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3760 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3730 0 1 {name=l385 lab=IB}
C {lab_pin.sym} 1780 3760 0 0 {name=l386 lab=PD}
C {lab_pin.sym} 1820 3790 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 1820 3760 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3890 0 0 {name=MKX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3860 0 1 {name=l389 lab=x1}
C {lab_pin.sym} 1780 3890 0 0 {name=l390 lab=PD}
C {lab_pin.sym} 1820 3920 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 1820 3890 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4020 0 0 {name=MKX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3990 0 1 {name=l393 lab=x2}
C {lab_pin.sym} 1780 4020 0 0 {name=l394 lab=PD}
C {lab_pin.sym} 1820 4050 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 1820 4020 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4150 0 0 {name=MIP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4120 0 1 {name=l397 lab=VDD}
C {lab_pin.sym} 1780 4150 0 0 {name=l398 lab=PD}
C {lab_pin.sym} 1820 4180 0 1 {name=l399 lab=pdb}
C {lab_pin.sym} 1820 4150 0 1 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4280 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4250 0 1 {name=l401 lab=pdb}
C {lab_pin.sym} 1780 4280 0 0 {name=l402 lab=PD}
C {lab_pin.sym} 1820 4310 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 1820 4280 0 1 {name=l404 lab=VSS}
T {RESET} 2640 3540 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3630 0 0 {name=MO1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3600 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 2680 3630 0 0 {name=l406 lab=DLY_RST}
C {lab_pin.sym} 2720 3660 0 1 {name=l407 lab=o1}
C {lab_pin.sym} 2720 3630 0 1 {name=l408 lab=VDD}
T {rst = DLY_RST or PD} 2810 3620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3760 0 0 {name=MO2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3730 0 1 {name=l409 lab=o1}
C {lab_pin.sym} 2680 3760 0 0 {name=l410 lab=PD}
C {lab_pin.sym} 2720 3790 0 1 {name=l411 lab=rstn}
C {lab_pin.sym} 2720 3760 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3890 0 0 {name=MO1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3860 0 1 {name=l413 lab=rstn}
C {lab_pin.sym} 2680 3890 0 0 {name=l414 lab=DLY_RST}
C {lab_pin.sym} 2720 3920 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 2720 3890 0 1 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4020 0 0 {name=MO2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3990 0 1 {name=l417 lab=rstn}
C {lab_pin.sym} 2680 4020 0 0 {name=l418 lab=PD}
C {lab_pin.sym} 2720 4050 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 2720 4020 0 1 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4150 0 0 {name=MRIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4120 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 2680 4150 0 0 {name=l422 lab=rstn}
C {lab_pin.sym} 2720 4180 0 1 {name=l423 lab=rst}
C {lab_pin.sym} 2720 4150 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4280 0 0 {name=MRIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4250 0 1 {name=l425 lab=rst}
C {lab_pin.sym} 2680 4280 0 0 {name=l426 lab=rstn}
C {lab_pin.sym} 2720 4310 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 2720 4280 0 1 {name=l428 lab=VSS}
T {OUTPUT} 3540 3540 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3630 0 0 {name=MF1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3600 0 1 {name=l429 lab=VDD}
C {lab_pin.sym} 3580 3630 0 0 {name=l430 lab=rst}
C {lab_pin.sym} 3620 3660 0 1 {name=l431 lab=f1}
C {lab_pin.sym} 3620 3630 0 1 {name=l432 lab=VDD}
T {FIRE = not (x2 or rst)} 3710 3620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3760 0 0 {name=MF2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3730 0 1 {name=l433 lab=f1}
C {lab_pin.sym} 3580 3760 0 0 {name=l434 lab=x2}
C {lab_pin.sym} 3620 3790 0 1 {name=l435 lab=FIRE}
C {lab_pin.sym} 3620 3760 0 1 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3890 0 0 {name=MF1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3860 0 1 {name=l437 lab=FIRE}
C {lab_pin.sym} 3580 3890 0 0 {name=l438 lab=x2}
C {lab_pin.sym} 3620 3920 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 3620 3890 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 4020 0 0 {name=MF2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3990 0 1 {name=l441 lab=FIRE}
C {lab_pin.sym} 3580 4020 0 0 {name=l442 lab=rst}
C {lab_pin.sym} 3620 4050 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 3620 4020 0 1 {name=l444 lab=VSS}
T {WIRES} 4440 3540 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4500 3630 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 3600 0 0 {name=l445 lab=ramp}
C {lab_pin.sym} 4500 3660 0 0 {name=l446 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 3760 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 3730 0 0 {name=l447 lab=th}
C {lab_pin.sym} 4500 3790 0 0 {name=l448 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 3890 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4500 3860 0 0 {name=l449 lab=vgp}
C {lab_pin.sym} 4500 3920 0 0 {name=l450 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 4020 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 3990 0 0 {name=l451 lab=IB}
C {lab_pin.sym} 4500 4050 0 0 {name=l452 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 4150 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 4120 0 0 {name=l453 lab=x1}
C {lab_pin.sym} 4500 4180 0 0 {name=l454 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 4280 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 4250 0 0 {name=l455 lab=x2}
C {lab_pin.sym} 4500 4310 0 0 {name=l456 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 4410 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 4380 0 0 {name=l457 lab=xa}
C {lab_pin.sym} 4500 4440 0 0 {name=l458 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4840 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4810 0 0 {name=l459 lab=tail}
C {lab_pin.sym} 0 4870 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4970 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4940 0 0 {name=l461 lab=rst}
C {lab_pin.sym} 0 5000 0 0 {name=l462 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5100 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 5070 0 0 {name=l463 lab=FIRE}
C {lab_pin.sym} 0 5130 0 0 {name=l464 lab=VSS}
