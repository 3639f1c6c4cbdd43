v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {* operating-point hint: the start-up loop misleads Newton from zero
.nodeset v(vgp)=0.55 v(vgn)=0.2 v(d)=0.9}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=PD}
C {opin.sym} -600 -340 0 0 {name=p4 lab=IB_DET}
C {opin.sym} -600 -320 0 0 {name=p5 lab=IB_AMP}
C {opin.sym} -600 -300 0 0 {name=p6 lab=IB_CMP}
C {opin.sym} -600 -280 0 0 {name=p7 lab=IB_DLS}
C {opin.sym} -600 -260 0 0 {name=p8 lab=IB_DLL}
C {opin.sym} -600 -240 0 0 {name=p9 lab=BIAS_OK}
T {CORE} -60 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode, unit 2u/1u, weak inversion} 110 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=M1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=vgn}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
T {second diode unit} 110 120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=vgp}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VDD}
T {unit 0.5u/10u, strong inversion} 110 250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=M4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 390 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=vgp}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=VDD}
T {diode; VSG near 0.55 V} 110 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R1A w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l17 lab=vr}
C {lab_pin.sym} 0 550 0 0 {name=l18 lab=vrm}
T {R = 2 units, about 700k} 110 510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 650 0 0 {name=R1B w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 620 0 0 {name=l19 lab=vrm}
C {lab_pin.sym} 0 680 0 0 {name=l20 lab=vrs}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l21 lab=vrs}
C {lab_pin.sym} -20 780 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 20 810 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l24 lab=VSS}
T {opens R in PD: M2 leaks at VGS = 0} 110 770 0 0 0 0.2 0.2 {}
T {M2, K = 8} 840 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2_1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vgp}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=vgn}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=vr}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
T {16 units} 1010 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 130 0 0 {name=M2_2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l29 lab=vgp}
C {lab_pin.sym} 880 130 0 0 {name=l30 lab=vgn}
C {lab_pin.sym} 920 160 0 1 {name=l31 lab=vr}
C {lab_pin.sym} 920 130 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M2_3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=vgp}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=vgn}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=vr}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 390 0 0 {name=M2_4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 360 0 1 {name=l37 lab=vgp}
C {lab_pin.sym} 880 390 0 0 {name=l38 lab=vgn}
C {lab_pin.sym} 920 420 0 1 {name=l39 lab=vr}
C {lab_pin.sym} 920 390 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M2_5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l41 lab=vgp}
C {lab_pin.sym} 880 520 0 0 {name=l42 lab=vgn}
C {lab_pin.sym} 920 550 0 1 {name=l43 lab=vr}
C {lab_pin.sym} 920 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=M2_6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l45 lab=vgp}
C {lab_pin.sym} 880 650 0 0 {name=l46 lab=vgn}
C {lab_pin.sym} 920 680 0 1 {name=l47 lab=vr}
C {lab_pin.sym} 920 650 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M2_7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l49 lab=vgp}
C {lab_pin.sym} 880 780 0 0 {name=l50 lab=vgn}
C {lab_pin.sym} 920 810 0 1 {name=l51 lab=vr}
C {lab_pin.sym} 920 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2_8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=vgp}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=vgn}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=vr}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 130 0 0 {name=M2_9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l57 lab=vgp}
C {lab_pin.sym} 1780 130 0 0 {name=l58 lab=vgn}
C {lab_pin.sym} 1820 160 0 1 {name=l59 lab=vr}
C {lab_pin.sym} 1820 130 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M2_10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l61 lab=vgp}
C {lab_pin.sym} 1780 260 0 0 {name=l62 lab=vgn}
C {lab_pin.sym} 1820 290 0 1 {name=l63 lab=vr}
C {lab_pin.sym} 1820 260 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 390 0 0 {name=M2_11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 360 0 1 {name=l65 lab=vgp}
C {lab_pin.sym} 1780 390 0 0 {name=l66 lab=vgn}
C {lab_pin.sym} 1820 420 0 1 {name=l67 lab=vr}
C {lab_pin.sym} 1820 390 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M2_12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l69 lab=vgp}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=vgn}
C {lab_pin.sym} 1820 550 0 1 {name=l71 lab=vr}
C {lab_pin.sym} 1820 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=M2_13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l73 lab=vgp}
C {lab_pin.sym} 1780 650 0 0 {name=l74 lab=vgn}
C {lab_pin.sym} 1820 680 0 1 {name=l75 lab=vr}
C {lab_pin.sym} 1820 650 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=M2_14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l77 lab=vgp}
C {lab_pin.sym} 1780 780 0 0 {name=l78 lab=vgn}
C {lab_pin.sym} 1820 810 0 1 {name=l79 lab=vr}
C {lab_pin.sym} 1820 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M2_15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l81 lab=vgp}
C {lab_pin.sym} 2680 0 0 0 {name=l82 lab=vgn}
C {lab_pin.sym} 2720 30 0 1 {name=l83 lab=vr}
C {lab_pin.sym} 2720 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 130 0 0 {name=M2_16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 100 0 1 {name=l85 lab=vgp}
C {lab_pin.sym} 2680 130 0 0 {name=l86 lab=vgn}
C {lab_pin.sym} 2720 160 0 1 {name=l87 lab=vr}
C {lab_pin.sym} 2720 130 0 1 {name=l88 lab=VSS}
T {OUTPUTS} 3540 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MO_DET l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l90 lab=vgp}
C {lab_pin.sym} 3620 30 0 1 {name=l91 lab=IB_DET}
C {lab_pin.sym} 3620 0 0 1 {name=l92 lab=VDD}
T {one unit, 100 nA; L=10u holds it within 1.5%} 3710 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 130 0 0 {name=MO_AMP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 100 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 3580 130 0 0 {name=l94 lab=vgp}
C {lab_pin.sym} 3620 160 0 1 {name=l95 lab=IB_AMP}
C {lab_pin.sym} 3620 130 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 260 0 0 {name=MO_CMP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3580 260 0 0 {name=l98 lab=vgp}
C {lab_pin.sym} 3620 290 0 1 {name=l99 lab=IB_CMP}
C {lab_pin.sym} 3620 260 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 390 0 0 {name=MO_DLS l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 360 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3580 390 0 0 {name=l102 lab=vgp}
C {lab_pin.sym} 3620 420 0 1 {name=l103 lab=IB_DLS}
C {lab_pin.sym} 3620 390 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 520 0 0 {name=MO_DLL l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 490 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3580 520 0 0 {name=l106 lab=vgp}
C {lab_pin.sym} 3620 550 0 1 {name=l107 lab=IB_DLL}
C {lab_pin.sym} 3620 520 0 1 {name=l108 lab=VDD}
T {DETECTOR} 4440 -90 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPD l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l110 lab=vgp}
C {lab_pin.sym} 4520 30 0 1 {name=l111 lab=dc0}
C {lab_pin.sym} 4520 0 0 1 {name=l112 lab=VDD}
T {copy, 0.3 unit} 4610 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 130 0 0 {name=MPC1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 100 0 1 {name=l113 lab=dc0}
C {lab_pin.sym} 4480 130 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 4520 160 0 1 {name=l115 lab=dc1}
C {lab_pin.sym} 4520 130 0 1 {name=l116 lab=VDD}
T {throttles the copy below about 0.8 V} 4610 120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 260 0 0 {name=MPC2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 230 0 1 {name=l117 lab=dc1}
C {lab_pin.sym} 4480 260 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 4520 290 0 1 {name=l119 lab=dc2}
C {lab_pin.sym} 4520 260 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 390 0 0 {name=MPC3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 360 0 1 {name=l121 lab=dc2}
C {lab_pin.sym} 4480 390 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 4520 420 0 1 {name=l123 lab=dc3}
C {lab_pin.sym} 4520 390 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 520 0 0 {name=MPC4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 490 0 1 {name=l125 lab=dc3}
C {lab_pin.sym} 4480 520 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 4520 550 0 1 {name=l127 lab=dc4}
C {lab_pin.sym} 4520 520 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 650 0 0 {name=MPC5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 620 0 1 {name=l129 lab=dc4}
C {lab_pin.sym} 4480 650 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 4520 680 0 1 {name=l131 lab=d}
C {lab_pin.sym} 4520 650 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 780 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 750 0 1 {name=l133 lab=d}
C {lab_pin.sym} 4480 780 0 0 {name=l134 lab=vgn}
C {lab_pin.sym} 4520 810 0 1 {name=l135 lab=vd}
C {lab_pin.sym} 4520 780 0 1 {name=l136 lab=VSS}
T {replica of M2, half the diode width} 4610 770 0 0 0 0.2 0.2 {}
T {DETECTOR R} -60 1120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1210 0 0 {name=RD1 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1180 0 0 {name=l137 lab=vd}
C {lab_pin.sym} 0 1240 0 0 {name=l138 lab=vd1}
T {RD = 3R: the copy wins above about 0.3 IREF} 110 1200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1340 0 0 {name=RD2 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1310 0 0 {name=l139 lab=vd1}
C {lab_pin.sym} 0 1370 0 0 {name=l140 lab=vd2}
C {sg13g2_pr/rhigh.sym} 0 1470 0 0 {name=RD3 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1440 0 0 {name=l141 lab=vd2}
C {lab_pin.sym} 0 1500 0 0 {name=l142 lab=vd3}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=RD4 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l143 lab=vd3}
C {lab_pin.sym} 0 1630 0 0 {name=l144 lab=vd4}
C {sg13g2_pr/rhigh.sym} 0 1730 0 0 {name=RD5 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1700 0 0 {name=l145 lab=vd4}
C {lab_pin.sym} 0 1760 0 0 {name=l146 lab=vd5}
C {sg13g2_pr/rhigh.sym} 0 1860 0 0 {name=RD6 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1830 0 0 {name=l147 lab=vd5}
C {lab_pin.sym} 0 1890 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1990 0 0 {name=CD model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1960 0 0 {name=l149 lab=d}
C {lab_pin.sym} 0 2020 0 0 {name=l150 lab=VSS}
T {holds d low on fast ramps} 110 1980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1210 0 0 {name=MNDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1180 0 1 {name=l151 lab=d}
C {lab_pin.sym} 880 1210 0 0 {name=l152 lab=PD}
C {lab_pin.sym} 920 1240 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 920 1210 0 1 {name=l154 lab=VSS}
T {START-UP} 1740 1120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1210 0 0 {name=MSP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1180 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1780 1210 0 0 {name=l156 lab=PD}
C {lab_pin.sym} 1820 1240 0 1 {name=l157 lab=s100}
C {lab_pin.sym} 1820 1210 0 1 {name=l158 lab=VDD}
T {no gate leakage in the chain in PD} 1910 1200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1340 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l159 lab=s100}
C {lab_pin.sym} 1780 1340 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1820 1370 0 1 {name=l161 lab=s101}
C {lab_pin.sym} 1820 1340 0 1 {name=l162 lab=VDD}
T {150u in series: about 30 nA into vgn} 1910 1330 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1470 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1440 0 1 {name=l163 lab=s101}
C {lab_pin.sym} 1780 1470 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l165 lab=s102}
C {lab_pin.sym} 1820 1470 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l167 lab=s102}
C {lab_pin.sym} 1780 1600 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 1820 1630 0 1 {name=l169 lab=s103}
C {lab_pin.sym} 1820 1600 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1730 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1700 0 1 {name=l171 lab=s103}
C {lab_pin.sym} 1780 1730 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1820 1760 0 1 {name=l173 lab=s104}
C {lab_pin.sym} 1820 1730 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1860 0 0 {name=MS5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l175 lab=s104}
C {lab_pin.sym} 1780 1860 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 1820 1890 0 1 {name=l177 lab=s105}
C {lab_pin.sym} 1820 1860 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1990 0 0 {name=MS6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1960 0 1 {name=l179 lab=s105}
C {lab_pin.sym} 1780 1990 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 1820 2020 0 1 {name=l181 lab=s106}
C {lab_pin.sym} 1820 1990 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1210 0 0 {name=MS7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1180 0 1 {name=l183 lab=s106}
C {lab_pin.sym} 2680 1210 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 2720 1240 0 1 {name=l185 lab=s107}
C {lab_pin.sym} 2720 1210 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1340 0 0 {name=MS8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1310 0 1 {name=l187 lab=s107}
C {lab_pin.sym} 2680 1340 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 2720 1370 0 1 {name=l189 lab=s108}
C {lab_pin.sym} 2720 1340 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1470 0 0 {name=MS9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1440 0 1 {name=l191 lab=s108}
C {lab_pin.sym} 2680 1470 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 2720 1500 0 1 {name=l193 lab=s109}
C {lab_pin.sym} 2720 1470 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MS10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l195 lab=s109}
C {lab_pin.sym} 2680 1600 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 2720 1630 0 1 {name=l197 lab=s110}
C {lab_pin.sym} 2720 1600 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1730 0 0 {name=MS11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1700 0 1 {name=l199 lab=s110}
C {lab_pin.sym} 2680 1730 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 2720 1760 0 1 {name=l201 lab=s111}
C {lab_pin.sym} 2720 1730 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1860 0 0 {name=MS12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1830 0 1 {name=l203 lab=s111}
C {lab_pin.sym} 2680 1860 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 2720 1890 0 1 {name=l205 lab=s112}
C {lab_pin.sym} 2720 1860 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1990 0 0 {name=MS13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1960 0 1 {name=l207 lab=s112}
C {lab_pin.sym} 2680 1990 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 2720 2020 0 1 {name=l209 lab=s113}
C {lab_pin.sym} 2720 1990 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1210 0 0 {name=MS14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1180 0 1 {name=l211 lab=s113}
C {lab_pin.sym} 3580 1210 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 3620 1240 0 1 {name=l213 lab=s114}
C {lab_pin.sym} 3620 1210 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1340 0 0 {name=MS15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1310 0 1 {name=l215 lab=s114}
C {lab_pin.sym} 3580 1340 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 3620 1370 0 1 {name=l217 lab=s1}
C {lab_pin.sym} 3620 1340 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1470 0 0 {name=MSW l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1440 0 1 {name=l219 lab=s1}
C {lab_pin.sym} 3580 1470 0 0 {name=l220 lab=sun}
C {lab_pin.sym} 3620 1500 0 1 {name=l221 lab=vgn}
C {lab_pin.sym} 3620 1470 0 1 {name=l222 lab=VDD}
T {switch at vgn: no channel charge kick} 3710 1460 0 0 0 0.2 0.2 {}
T {PARK} 4440 1120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1210 0 0 {name=MPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1180 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 4480 1210 0 0 {name=l224 lab=pdb}
C {lab_pin.sym} 4520 1240 0 1 {name=l225 lab=vgp}
C {lab_pin.sym} 4520 1210 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1340 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1310 0 1 {name=l227 lab=vgn}
C {lab_pin.sym} 4480 1340 0 0 {name=l228 lab=PD}
C {lab_pin.sym} 4520 1370 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 4520 1340 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1470 0 0 {name=MIP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1440 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 4480 1470 0 0 {name=l232 lab=PD}
C {lab_pin.sym} 4520 1500 0 1 {name=l233 lab=pdb}
C {lab_pin.sym} 4520 1470 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1600 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1570 0 1 {name=l235 lab=pdb}
C {lab_pin.sym} 4480 1600 0 0 {name=l236 lab=PD}
C {lab_pin.sym} 4520 1630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 4520 1600 0 1 {name=l238 lab=VSS}
T {OK INVERTER} -60 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MT1P l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} -20 2420 0 0 {name=l240 lab=d}
C {lab_pin.sym} 20 2450 0 1 {name=l241 lab=nok}
C {lab_pin.sym} 20 2420 0 1 {name=l242 lab=VDD}
T {long: d may sit 0.3 V below VDD} 110 2410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2550 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l243 lab=nok}
C {lab_pin.sym} -20 2550 0 0 {name=l244 lab=d}
C {lab_pin.sym} 20 2580 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 20 2550 0 1 {name=l246 lab=VSS}
T {the start-up loop gives the hysteresis} 110 2540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2680 0 0 {name=CNOK model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2650 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 0 2710 0 0 {name=l248 lab=nok}
T {nok follows VDD up: BIAS_OK low on ramps} 110 2670 0 0 0 0.2 0.2 {}
T {GATES} 840 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2420 0 0 {name=MA1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2390 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 880 2420 0 0 {name=l250 lab=nok}
C {lab_pin.sym} 920 2450 0 1 {name=l251 lab=sun}
C {lab_pin.sym} 920 2420 0 1 {name=l252 lab=VDD}
T {sun = nok nand pdb} 1010 2410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2550 0 0 {name=MA2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2520 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 880 2550 0 0 {name=l254 lab=pdb}
C {lab_pin.sym} 920 2580 0 1 {name=l255 lab=sun}
C {lab_pin.sym} 920 2550 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2680 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2650 0 1 {name=l257 lab=sun}
C {lab_pin.sym} 880 2680 0 0 {name=l258 lab=nok}
C {lab_pin.sym} 920 2710 0 1 {name=l259 lab=a1}
C {lab_pin.sym} 920 2680 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2810 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2780 0 1 {name=l261 lab=a1}
C {lab_pin.sym} 880 2810 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 920 2840 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 920 2810 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2940 0 0 {name=MB1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2910 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 880 2940 0 0 {name=l266 lab=nok}
C {lab_pin.sym} 920 2970 0 1 {name=l267 lab=b1}
C {lab_pin.sym} 920 2940 0 1 {name=l268 lab=VDD}
T {BIAS_OK = nok nor PD} 1010 2930 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3070 0 0 {name=MB2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3040 0 1 {name=l269 lab=b1}
C {lab_pin.sym} 880 3070 0 0 {name=l270 lab=PD}
C {lab_pin.sym} 920 3100 0 1 {name=l271 lab=BIAS_OK}
C {lab_pin.sym} 920 3070 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l273 lab=BIAS_OK}
C {lab_pin.sym} 880 3200 0 0 {name=l274 lab=nok}
C {lab_pin.sym} 920 3230 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 920 3200 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2420 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 1 {name=l277 lab=BIAS_OK}
C {lab_pin.sym} 1780 2420 0 0 {name=l278 lab=PD}
C {lab_pin.sym} 1820 2450 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1820 2420 0 1 {name=l280 lab=VSS}
T {WIRES} 2640 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2420 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2390 0 0 {name=l281 lab=vgp}
C {lab_pin.sym} 2700 2450 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 2550 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2520 0 0 {name=l283 lab=vgn}
C {lab_pin.sym} 2700 2580 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 2680 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2650 0 0 {name=l285 lab=IB_DET}
C {lab_pin.sym} 2700 2710 0 0 {name=l286 lab=VSS}
T {long lines to the blocks} 2810 2670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2810 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2780 0 0 {name=l287 lab=IB_AMP}
C {lab_pin.sym} 2700 2840 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 2940 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 2910 0 0 {name=l289 lab=IB_CMP}
C {lab_pin.sym} 2700 2970 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 3070 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 3040 0 0 {name=l291 lab=IB_DLS}
C {lab_pin.sym} 2700 3100 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 3200 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 3170 0 0 {name=l293 lab=IB_DLL}
C {lab_pin.sym} 2700 3230 0 0 {name=l294 lab=VSS}
T {NODES} 3540 2330 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3600 2420 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 2390 0 0 {name=l295 lab=sun}
C {lab_pin.sym} 3600 2450 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 2550 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 2520 0 0 {name=l297 lab=s1}
C {lab_pin.sym} 3600 2580 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 2680 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 2650 0 0 {name=l299 lab=BIAS_OK}
C {lab_pin.sym} 3600 2710 0 0 {name=l300 lab=VSS}
