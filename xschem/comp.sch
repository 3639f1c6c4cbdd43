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
C {ipin.sym} -600 -320 0 0 {name=p5 lab=VAMP}
C {opin.sym} -600 -300 0 0 {name=p6 lab=COMP}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=IB}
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
T {DYNAMIC REFERENCE} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 -140 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=76 m=1}
C {lab_pin.sym} 0 -170 0 1 {name=l17 lab=VAMP}
C {lab_pin.sym} 0 -110 0 1 {name=l18 lab=REF}
T {25M with 8 pF, tau 200 us} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -140 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=REF}
C {lab_pin.sym} 320 -110 0 1 {name=l20 lab=VSS}
T {2 pF units} 280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -140 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l21 lab=REF}
C {lab_pin.sym} 640 -110 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -140 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l23 lab=REF}
C {lab_pin.sym} 960 -110 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 -140 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l25 lab=REF}
C {lab_pin.sym} 1280 -110 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l27 lab=VAMP}
C {lab_pin.sym} 1580 -140 0 0 {name=l28 lab=SETTLE}
C {lab_pin.sym} 1620 -110 0 1 {name=l29 lab=PRE}
C {lab_pin.sym} 1620 -140 0 1 {name=l30 lab=VSS}
T {precharge during SETTLE} 1560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -140 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -170 0 1 {name=l31 lab=VAMP}
C {lab_pin.sym} 1900 -140 0 0 {name=l32 lab=SETTLEB}
C {lab_pin.sym} 1940 -110 0 1 {name=l33 lab=PRE}
C {lab_pin.sym} 1940 -140 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/rhigh.sym} 2240 -140 0 0 {name=R2 w=0.5e-6 l=113e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 2240 -170 0 1 {name=l35 lab=PRE}
C {lab_pin.sym} 2240 -110 0 1 {name=l36 lab=REF}
T {1.1M: tau 9 us, and 8 pF hidden from the amplifier} 2200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2770 -140 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2770 -170 0 1 {name=l37 lab=REF}
C {lab_pin.sym} 2770 -110 0 1 {name=l38 lab=VSS}
T {wire} 2730 -90 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l39 lab=IB}
C {lab_pin.sym} -20 120 0 0 {name=l40 lab=IB}
C {lab_pin.sym} 20 150 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l42 lab=VSS}
T {IB sink, 100 nA} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 120 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l43 lab=IB}
C {lab_pin.sym} 300 120 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 340 150 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 340 120 0 1 {name=l46 lab=VSS}
T {parks IB low} 280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l47 lab=CT}
C {lab_pin.sym} 620 120 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 660 150 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 660 120 0 1 {name=l50 lab=VSS}
T {tail 100 nA} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 90 0 1 {name=l51 lab=CS}
C {lab_pin.sym} 940 120 0 0 {name=l52 lab=PDB}
C {lab_pin.sym} 980 150 0 1 {name=l53 lab=CT}
C {lab_pin.sym} 980 120 0 1 {name=l54 lab=VSS}
T {opens in power-down, M9 leaks 6 nA at 85 C} 920 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1418 120 0 0 {name=M10 l=5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1438 90 0 1 {name=l55 lab=A}
C {lab_pin.sym} 1398 120 0 0 {name=l56 lab=VAMP}
C {lab_pin.sym} 1438 150 0 1 {name=l57 lab=CS}
C {lab_pin.sym} 1438 120 0 1 {name=l58 lab=VSS}
T {subthreshold, 30 um2 for offset} 1378 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1777 120 0 0 {name=M11 l=5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1797 90 0 1 {name=l59 lab=B}
C {lab_pin.sym} 1757 120 0 0 {name=l60 lab=REF}
C {lab_pin.sym} 1797 150 0 1 {name=l61 lab=CS}
C {lab_pin.sym} 1797 120 0 1 {name=l62 lab=VSS}
T {HYSTERESIS LOAD} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M12 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l64 lab=A}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=A}
C {lab_pin.sym} 20 380 0 1 {name=l66 lab=VDD}
T {diode} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 380 0 0 {name=M13 l=4u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 300 380 0 0 {name=l68 lab=B}
C {lab_pin.sym} 340 410 0 1 {name=l69 lab=A}
C {lab_pin.sym} 340 380 0 1 {name=l70 lab=VDD}
T {cross, 1.6x the diode: 20 mV static hysteresis} 280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 814 380 0 0 {name=M14 l=4u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 834 350 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 794 380 0 0 {name=l72 lab=A}
C {lab_pin.sym} 834 410 0 1 {name=l73 lab=B}
C {lab_pin.sym} 834 380 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1134 380 0 0 {name=M15 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1154 350 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1114 380 0 0 {name=l76 lab=B}
C {lab_pin.sym} 1154 410 0 1 {name=l77 lab=B}
C {lab_pin.sym} 1154 380 0 1 {name=l78 lab=VDD}
T {diode} 1094 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1454 380 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1474 350 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1434 380 0 0 {name=l80 lab=SETTLEB}
C {lab_pin.sym} 1474 410 0 1 {name=l81 lab=A}
C {lab_pin.sym} 1474 380 0 1 {name=l82 lab=VDD}
T {holds the latch low} 1414 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1774 380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1794 350 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1754 380 0 0 {name=l84 lab=PDB}
C {lab_pin.sym} 1794 410 0 1 {name=l85 lab=A}
C {lab_pin.sym} 1794 380 0 1 {name=l86 lab=VDD}
T {park} 1734 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2094 380 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2114 350 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2074 380 0 0 {name=l88 lab=PDB}
C {lab_pin.sym} 2114 410 0 1 {name=l89 lab=B}
C {lab_pin.sym} 2114 380 0 1 {name=l90 lab=VDD}
T {park} 2054 430 0 0 0.2 0.2 {}
T {OUTPUT} 0 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M19 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l92 lab=A}
C {lab_pin.sym} 20 670 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 20 640 0 1 {name=l94 lab=VDD}
T {pulls up when VAMP wins} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 640 0 0 {name=M20 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 300 640 0 0 {name=l96 lab=B}
C {lab_pin.sym} 340 670 0 1 {name=l97 lab=OM}
C {lab_pin.sym} 340 640 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 610 0 1 {name=l99 lab=OM}
C {lab_pin.sym} 620 640 0 0 {name=l100 lab=OM}
C {lab_pin.sym} 660 670 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 660 640 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l103 lab=OUT}
C {lab_pin.sym} 940 640 0 0 {name=l104 lab=OM}
C {lab_pin.sym} 980 670 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 980 640 0 1 {name=l106 lab=VSS}
T {pulls down when REF wins} 920 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 1260 640 0 0 {name=l108 lab=PD}
C {lab_pin.sym} 1300 670 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1300 640 0 1 {name=l110 lab=VSS}
T {parks COMP low} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1580 640 0 0 {name=l112 lab=OUT}
C {lab_pin.sym} 1620 670 0 1 {name=l113 lab=OUTB}
C {lab_pin.sym} 1620 640 0 1 {name=l114 lab=VDD}
T {buffer} 1560 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 640 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 610 0 1 {name=l115 lab=OUTB}
C {lab_pin.sym} 1900 640 0 0 {name=l116 lab=OUT}
C {lab_pin.sym} 1940 670 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1940 640 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 640 0 0 {name=M26 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2220 640 0 0 {name=l120 lab=OUTD}
C {lab_pin.sym} 2260 670 0 1 {name=l121 lab=COMP}
C {lab_pin.sym} 2260 640 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 640 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 610 0 1 {name=l123 lab=COMP}
C {lab_pin.sym} 2540 640 0 0 {name=l124 lab=OUTD}
C {lab_pin.sym} 2580 670 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2580 640 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2880 640 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 610 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 2880 670 0 1 {name=l128 lab=VSS}
T {wire} 2840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 640 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 610 0 1 {name=l129 lab=A}
C {lab_pin.sym} 3200 670 0 1 {name=l130 lab=VSS}
T {wire} 3160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3520 640 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3520 610 0 1 {name=l131 lab=B}
C {lab_pin.sym} 3520 670 0 1 {name=l132 lab=VSS}
T {wire} 3480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 1620 830 0 1 {name=l22 lab=OUTC}
C {lab_pin.sym} 1620 800 0 1 {name=l23 lab=VDD}
T {output chain, each stage about twice the last: OUT slews at the mirror current} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l30 lab=OUTC}
C {lab_pin.sym} 1900 800 0 0 {name=l31 lab=OUTB}
C {lab_pin.sym} 1940 830 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1940 800 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2220 800 0 0 {name=l41 lab=OUTC}
C {lab_pin.sym} 2260 830 0 1 {name=l42 lab=OUTD}
C {lab_pin.sym} 2260 800 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 800 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 770 0 1 {name=l50 lab=OUTD}
C {lab_pin.sym} 2540 800 0 0 {name=l51 lab=OUTC}
C {lab_pin.sym} 2580 830 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2580 800 0 1 {name=l53 lab=VSS}
