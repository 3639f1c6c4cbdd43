v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=PD}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=SETTLE}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=VDET}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=VREP}
C {opin.sym} -600 -280 0 0 {name=p7 lab=VAMP}
C {opin.sym} -600 -260 0 0 {name=p8 lab=VREF}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=IB}
T {CONTROL} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=PDB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {power-down inverter, 1u PMOS leaks 20x less at 85 C} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 539 -400 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 559 -430 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 519 -400 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 559 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 559 -400 0 1 {name=l8 lab=VSS}
T {shortest NMOS leaks least} 499 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 859 -400 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 879 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 839 -400 0 0 {name=l10 lab=SETTLE}
C {lab_pin.sym} 879 -370 0 1 {name=l11 lab=SETTLEB}
C {lab_pin.sym} 879 -400 0 1 {name=l12 lab=VDD}
T {settle inverter} 819 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1179 -400 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1199 -430 0 1 {name=l13 lab=SETTLEB}
C {lab_pin.sym} 1159 -400 0 0 {name=l14 lab=SETTLE}
C {lab_pin.sym} 1199 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1199 -400 0 1 {name=l16 lab=VSS}
T {BIAS} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=IB}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 -110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l20 lab=VSS}
T {IB sink, 100 nA} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 1 {name=l21 lab=IB}
C {lab_pin.sym} 300 -140 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 340 -110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -140 0 1 {name=l24 lab=VSS}
T {parks IB low} 280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -140 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 1 {name=l25 lab=PBN}
C {lab_pin.sym} 620 -140 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 660 -110 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 660 -140 0 1 {name=l28 lab=VSS}
T {100 nA to the PMOS diode} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -140 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 940 -140 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} 980 -110 0 1 {name=l31 lab=PBN}
C {lab_pin.sym} 980 -140 0 1 {name=l32 lab=VSS}
T {opens in power-down, M7 leaks 10 nA at 85 C} 920 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1427 -140 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1447 -170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1407 -140 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1447 -110 0 1 {name=l35 lab=PB}
C {lab_pin.sym} 1447 -140 0 1 {name=l36 lab=VDD}
T {PMOS bias diode} 1387 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1747 -140 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1767 -170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1727 -140 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 1767 -110 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 1767 -140 0 1 {name=l40 lab=VDD}
T {parks PMOS gates high} 1707 -90 0 0 0.2 0.2 {}
T {REFERENCE} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 20 150 0 1 {name=l43 lab=RT}
C {lab_pin.sym} 20 120 0 1 {name=l44 lab=VDD}
T {divider header} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 120 0 0 {name=R1 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 320 90 0 1 {name=l45 lab=RT}
C {lab_pin.sym} 320 150 0 1 {name=l46 lab=RD1}
T {VREF = 3/8 VDD; 1.5M recharges INP in SETTLE} 280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 796 120 0 0 {name=R2 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 796 90 0 1 {name=l47 lab=RD1}
C {lab_pin.sym} 796 150 0 1 {name=l48 lab=RD2}
C {sg13g2_pr/rhigh.sym} 1116 120 0 0 {name=R3 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1116 90 0 1 {name=l49 lab=RD2}
C {lab_pin.sym} 1116 150 0 1 {name=l50 lab=RD3}
C {sg13g2_pr/rhigh.sym} 1436 120 0 0 {name=R4 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1436 90 0 1 {name=l51 lab=RD3}
C {lab_pin.sym} 1436 150 0 1 {name=l52 lab=RD4}
C {sg13g2_pr/rhigh.sym} 1756 120 0 0 {name=R5 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1756 90 0 1 {name=l53 lab=RD4}
C {lab_pin.sym} 1756 150 0 1 {name=l54 lab=VREF}
C {sg13g2_pr/rhigh.sym} 2076 120 0 0 {name=R6 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2076 90 0 1 {name=l55 lab=VREF}
C {lab_pin.sym} 2076 150 0 1 {name=l56 lab=RD5}
C {sg13g2_pr/rhigh.sym} 2396 120 0 0 {name=R7 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2396 90 0 1 {name=l57 lab=RD5}
C {lab_pin.sym} 2396 150 0 1 {name=l58 lab=RD6}
C {sg13g2_pr/rhigh.sym} 2716 120 0 0 {name=R8 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2716 90 0 1 {name=l59 lab=RD6}
C {lab_pin.sym} 2716 150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3036 120 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3036 90 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 3036 150 0 1 {name=l62 lab=VSS}
T {VREF decoupling, 1 pF} 2996 170 0 0 0.2 0.2 {}
T {INPUT NETWORK} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 1 {name=l63 lab=INN}
C {lab_pin.sym} 0 410 0 1 {name=l64 lab=VDET}
T {Cin 5 units, bottom plates on the driven side} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 485 380 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 485 350 0 1 {name=l65 lab=INN}
C {lab_pin.sym} 485 410 0 1 {name=l66 lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 805 380 0 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 805 350 0 1 {name=l67 lab=INN}
C {lab_pin.sym} 805 410 0 1 {name=l68 lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 1125 380 0 0 {name=C5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1125 350 0 1 {name=l69 lab=INN}
C {lab_pin.sym} 1125 410 0 1 {name=l70 lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 1445 380 0 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1445 350 0 1 {name=l71 lab=INN}
C {lab_pin.sym} 1445 410 0 1 {name=l72 lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 1765 380 0 0 {name=C7 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1765 350 0 1 {name=l73 lab=INN}
C {lab_pin.sym} 1765 410 0 1 {name=l74 lab=VAMP}
T {Cf, gain 5} 1725 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2085 380 0 0 {name=C8 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2085 350 0 1 {name=l75 lab=INP}
C {lab_pin.sym} 2085 410 0 1 {name=l76 lab=VREP}
T {replica side matches} 2045 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2405 380 0 0 {name=C9 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2405 350 0 1 {name=l77 lab=INP}
C {lab_pin.sym} 2405 410 0 1 {name=l78 lab=VREP}
C {sg13g2_pr/cap_cmim.sym} 2725 380 0 0 {name=C10 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2725 350 0 1 {name=l79 lab=INP}
C {lab_pin.sym} 2725 410 0 1 {name=l80 lab=VREP}
C {sg13g2_pr/cap_cmim.sym} 3045 380 0 0 {name=C11 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3045 350 0 1 {name=l81 lab=INP}
C {lab_pin.sym} 3045 410 0 1 {name=l82 lab=VREP}
C {sg13g2_pr/cap_cmim.sym} 3365 380 0 0 {name=C12 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3365 350 0 1 {name=l83 lab=INP}
C {lab_pin.sym} 3365 410 0 1 {name=l84 lab=VREP}
C {sg13g2_pr/cap_cmim.sym} 3685 380 0 0 {name=C13 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3685 350 0 1 {name=l85 lab=INP}
C {lab_pin.sym} 3685 410 0 1 {name=l86 lab=VREF}
T {DC FEEDBACK} 0 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M11 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l91 lab=INN}
C {lab_pin.sym} -20 640 0 0 {name=l92 lab=GP}
C {lab_pin.sym} 20 670 0 1 {name=l93 lab=MIDN}
C {lab_pin.sym} 20 640 0 1 {name=l94 lab=VREF}
T {PMOS half, IF/76 when VAMP is low (replica: 38 fingers, half length)} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 692 640 0 0 {name=M12 l=100u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 712 610 0 1 {name=l95 lab=VAMP}
C {lab_pin.sym} 672 640 0 0 {name=l96 lab=GN}
C {lab_pin.sym} 712 670 0 1 {name=l97 lab=MIDN}
C {lab_pin.sym} 712 640 0 1 {name=l98 lab=VSS}
T {NMOS half, IF/76 when VAMP is high; 100u so its replica saturates at 85 C} 652 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1429 640 0 0 {name=M13 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1449 610 0 1 {name=l99 lab=INP}
C {lab_pin.sym} 1409 640 0 0 {name=l100 lab=GP}
C {lab_pin.sym} 1449 670 0 1 {name=l101 lab=MIDP}
C {lab_pin.sym} 1449 640 0 1 {name=l102 lab=VREF}
T {same element on the replica side} 1389 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1797 640 0 0 {name=M14 l=100u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1817 610 0 1 {name=l103 lab=VREF}
C {lab_pin.sym} 1777 640 0 0 {name=l104 lab=GN}
C {lab_pin.sym} 1817 670 0 1 {name=l105 lab=MIDP}
C {lab_pin.sym} 1817 640 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2117 640 0 0 {name=M15 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2137 610 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2097 640 0 0 {name=l108 lab=PB}
C {lab_pin.sym} 2137 670 0 1 {name=l109 lab=GN}
C {lab_pin.sym} 2137 640 0 1 {name=l110 lab=VDD}
T {IF, 8-10 nA} 2077 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2437 640 0 0 {name=M16 l=50u w=11.4u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2457 610 0 1 {name=l111 lab=GN}
C {lab_pin.sym} 2417 640 0 0 {name=l112 lab=GN}
C {lab_pin.sym} 2457 670 0 1 {name=l113 lab=VREF}
C {lab_pin.sym} 2457 640 0 1 {name=l114 lab=VSS}
T {gate replicas at VREF} 2397 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2757 640 0 0 {name=M17 l=10u w=38u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2777 610 0 1 {name=l115 lab=VREF}
C {lab_pin.sym} 2737 640 0 0 {name=l116 lab=GP}
C {lab_pin.sym} 2777 670 0 1 {name=l117 lab=GP}
C {lab_pin.sym} 2777 640 0 1 {name=l118 lab=VREF}
T {their currents cancel in VREF} 2717 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3098 640 0 0 {name=M18 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3118 610 0 1 {name=l119 lab=GP}
C {lab_pin.sym} 3078 640 0 0 {name=l120 lab=IB}
C {lab_pin.sym} 3118 670 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3118 640 0 1 {name=l122 lab=VSS}
T {IF, 8-10 nA} 3058 690 0 0 0.2 0.2 {}
T {FAST SETTLE} 0 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l123 lab=INN}
C {lab_pin.sym} -20 900 0 0 {name=l124 lab=SETTLEB}
C {lab_pin.sym} 20 930 0 1 {name=l125 lab=XN}
C {lab_pin.sym} 20 900 0 1 {name=l126 lab=XN}
T {only PMOS diffusion on INN, well on the far side} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 512 900 0 0 {name=R9 w=0.5e-6 l=49.66e-6 model=rhigh body=VSS spiceprefix=X b=67 m=1}
C {lab_pin.sym} 512 870 0 1 {name=l127 lab=XN}
C {lab_pin.sym} 512 930 0 1 {name=l128 lab=VAMP}
T {11M across Cf in SETTLE, 4.5 us; the loop keeps its listening beta} 472 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1186 900 0 0 {name=M20 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1206 870 0 1 {name=l129 lab=INP}
C {lab_pin.sym} 1166 900 0 0 {name=l130 lab=SETTLEB}
C {lab_pin.sym} 1206 930 0 1 {name=l131 lab=VREF}
C {lab_pin.sym} 1206 900 0 1 {name=l132 lab=VREF}
T {holds INP at VREF, matches M19 so injection cancels; well at VREF conducts from below ground} 1146 950 0 0 0.2 0.2 {}
T {OTA} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=M21 l=4u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1160 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 20 1190 0 1 {name=l135 lab=TAIL}
C {lab_pin.sym} 20 1160 0 1 {name=l136 lab=VDD}
T {tail 450 nA: recovery from overload within 5 us at slow_cold} -40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1160 0 0 {name=M22 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 1 {name=l137 lab=TAIL}
C {lab_pin.sym} 300 1160 0 0 {name=l138 lab=INN}
C {lab_pin.sym} 340 1190 0 1 {name=l139 lab=D1}
C {lab_pin.sym} 340 1160 0 1 {name=l140 lab=TAIL}
T {input pair, large area for offset} 280 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 697 1160 0 0 {name=M23 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 717 1130 0 1 {name=l141 lab=TAIL}
C {lab_pin.sym} 677 1160 0 0 {name=l142 lab=INP}
C {lab_pin.sym} 717 1190 0 1 {name=l143 lab=O1}
C {lab_pin.sym} 717 1160 0 1 {name=l144 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1017 1160 0 0 {name=M24 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1037 1130 0 1 {name=l145 lab=D1}
C {lab_pin.sym} 997 1160 0 0 {name=l146 lab=D1}
C {lab_pin.sym} 1037 1190 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1037 1160 0 1 {name=l148 lab=VSS}
T {load mirror, long for offset} 977 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1349 1160 0 0 {name=M25 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1369 1130 0 1 {name=l149 lab=O1}
C {lab_pin.sym} 1329 1160 0 0 {name=l150 lab=D1}
C {lab_pin.sym} 1369 1190 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1369 1160 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1669 1160 0 0 {name=C16 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1669 1130 0 1 {name=l153 lab=O1}
C {lab_pin.sym} 1669 1190 0 1 {name=l154 lab=VAMP}
T {Miller 1 pF, loop crossover 120-160 kHz} 1629 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=M26 l=8u w=10.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l155 lab=VAMP}
C {lab_pin.sym} 2080 1160 0 0 {name=l156 lab=O1}
C {lab_pin.sym} 2120 1190 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2120 1160 0 1 {name=l158 lab=VSS}
T {second stage 600 nA, ratio 2.67 to M25} 2060 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2522 1160 0 0 {name=M27 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2542 1130 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2502 1160 0 0 {name=l160 lab=PB}
C {lab_pin.sym} 2542 1190 0 1 {name=l161 lab=VAMP}
C {lab_pin.sym} 2542 1160 0 1 {name=l162 lab=VDD}
T {output source 600 nA} 2482 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2842 1160 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2862 1130 0 1 {name=l163 lab=O1}
C {lab_pin.sym} 2822 1160 0 0 {name=l164 lab=PD}
C {lab_pin.sym} 2862 1190 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2862 1160 0 1 {name=l166 lab=VSS}
T {parks the second stage off} 2802 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3162 1160 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3182 1130 0 1 {name=l167 lab=VAMP}
C {lab_pin.sym} 3142 1160 0 0 {name=l168 lab=PD}
C {lab_pin.sym} 3182 1190 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3182 1160 0 1 {name=l170 lab=VSS}
T {parks VAMP low} 3122 1210 0 0 0.2 0.2 {}
