v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -800 -580 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -800 -560 0 0 {name=p_PD lab=PD}
C {ipin.sym} -800 -540 0 0 {name=p_RFIN lab=RFIN}
C {opin.sym} -800 -520 0 0 {name=p_VDET lab=VDET}
C {opin.sym} -800 -500 0 0 {name=p_VREP lab=VREP}
C {ipin.sym} -800 -480 0 0 {name=p_IB lab=IB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=Mb w=0.5u l=0.25u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, one detector finger: 100 nA sets 2 uA} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mpd w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {power-down: gates to VSS} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cvg w=52u l=52u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=VSS}
T {4 pF: holds VG against the 2 MHz test carrier too} 480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cc w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=RFIN}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=GD}
T {0.1 pF DC block, 6x the gate} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=Rgb w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=GD}
T {50 kOhm gate bias: noise budget} 1000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 0 0 0 {name=Mdet w=7u l=0.25u ng=14 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=D}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=GD}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=VSS}
T {2 uA subthreshold square-law detector} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=Mrep w=7u l=0.25u ng=14 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=DR}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=VSS}
T {replica of Mdet, no RF} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=RL w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l23 lab=VDDS}
C {lab_pin.sym} 260 230 0 0 {name=l24 lab=D}
T {200 kOhm load: 0.4 V drop, PTAT with IREF} 220 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RLr w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=VDDS}
C {lab_pin.sym} 520 230 0 0 {name=l26 lab=DR}
T {replica load} 480 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CD w=20u l=20u model=cap_cmim spiceprefix=X m=16}
C {lab_pin.sym} 780 170 0 0 {name=l27 lab=D}
C {lab_pin.sym} 780 230 0 0 {name=l28 lab=VDD}
T {16 units, 10 pF to VDD: first pole 80 kHz} 740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CDr w=20u l=20u model=cap_cmim spiceprefix=X m=16}
C {lab_pin.sym} 1040 170 0 0 {name=l29 lab=DR}
C {lab_pin.sym} 1040 230 0 0 {name=l30 lab=VDD}
T {replica pole} 1000 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=R2 w=0.5e-6 l=136e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l31 lab=D}
C {lab_pin.sym} 1300 230 0 0 {name=l32 lab=VDET}
T {400 kOhm: second pole with the amplifier input} 1260 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R2r w=0.5e-6 l=136e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=DR}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=VREP}
T {replica second pole} -40 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CV w=20u l=20u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 260 370 0 0 {name=l35 lab=VDET}
C {lab_pin.sym} 260 430 0 0 {name=l36 lab=VDD}
T {two units of the pole array, 1.2 pF; the amplifier input adds about 2 pF} 220 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CVr w=20u l=20u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=VREP}
C {lab_pin.sym} 520 430 0 0 {name=l38 lab=VDD}
T {replica} 480 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=Mcl w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l39 lab=VDDS}
C {lab_pin.sym} 760 400 0 0 {name=l40 lab=CLAMP}
C {lab_pin.sym} 800 430 0 1 {name=l41 lab=D}
C {lab_pin.sym} 800 400 0 1 {name=l42 lab=VSS}
T {limiter follower, driven by the clamp amplifier} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=Mclr w=20u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l43 lab=VDDS}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1060 430 0 1 {name=l45 lab=DR}
C {lab_pin.sym} 1060 400 0 1 {name=l46 lab=VSS}
T {limiter dummy: same junction on DR, gate off} 1000 445 0 0 0.15 0.15 {}
T {PSEUDO-DIFFERENTIAL ENVELOPE DETECTOR} -800 -700 0 0 0.3 0.3 {}
T {VDET - VREP carries only the rectified envelope} -800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=Msw w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 800 630 0 1 {name=l57 lab=VDDS}
C {lab_pin.sym} 800 600 0 1 {name=l58 lab=VDD}
T {load switch, opened by PD; both sides share its drop} 740 645 0 0 0.15 0.15 {}
T {CLAMP AMPLIFIER: pulls CLAMP up once D is about 3 nUT below DR} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mct w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l59 lab=CS}
C {lab_pin.sym} -20 800 0 0 {name=l60 lab=IB}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l62 lab=VSS}
T {tail, a copy of the bias diode} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=Mca w=10u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l63 lab=CLAMP}
C {lab_pin.sym} 240 800 0 0 {name=l64 lab=D}
C {lab_pin.sym} 280 830 0 1 {name=l65 lab=CS}
C {lab_pin.sym} 280 800 0 1 {name=l66 lab=VSS}
T {20 units: trip at ln(20) nUT} 220 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mcb w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l67 lab=CM}
C {lab_pin.sym} 500 800 0 0 {name=l68 lab=DR}
C {lab_pin.sym} 540 830 0 1 {name=l69 lab=CS}
C {lab_pin.sym} 540 800 0 1 {name=l70 lab=VSS}
T {one unit} 480 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=Mcm w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l71 lab=VDDS}
C {lab_pin.sym} 760 800 0 0 {name=l72 lab=CM}
C {lab_pin.sym} 800 830 0 1 {name=l73 lab=CM}
C {lab_pin.sym} 800 800 0 1 {name=l74 lab=VDD}
T {mirror diode} 740 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=Mco w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l75 lab=VDDS}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=CM}
C {lab_pin.sym} 1060 830 0 1 {name=l77 lab=CLAMP}
C {lab_pin.sym} 1060 800 0 1 {name=l78 lab=VDD}
T {pull-up, 1:1} 1000 845 0 0 0.15 0.15 {}
