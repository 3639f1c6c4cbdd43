v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -250 0 120 0 {}
N -250 500 560 500 {}
N -250 740 -20 740 {}
N -250 1100 20 1100 {}
N -20 740 20 740 {}
N -20 800 -20 860 {}
N -20 800 20 800 {}
N 0 100 80 100 {}
N 20 740 20 800 {}
N 20 740 180 740 {}
N 20 800 20 830 {}
N 20 860 40 860 {}
N 20 890 20 1100 {}
N 20 1100 40 1100 {}
N 40 860 40 1100 {}
N 40 1100 180 1100 {}
N 120 0 120 70 {}
N 120 0 140 0 {}
N 120 100 140 100 {}
N 120 130 120 160 {}
N 120 160 240 160 {}
N 140 0 140 100 {}
N 140 0 2700 0 {}
N 180 740 180 830 {}
N 180 740 340 740 {}
N 180 860 200 860 {}
N 180 890 180 1100 {}
N 180 1100 200 1100 {}
N 200 860 200 1100 {}
N 200 1100 340 1100 {}
N 340 740 340 1040 {}
N 340 740 400 740 {}
N 340 1100 900 1100 {}
N 400 620 400 670 {}
N 400 620 560 620 {}
N 400 730 400 740 {}
N 560 500 560 530 {}
N 560 590 560 620 {}
N 560 620 640 620 {}
N 640 620 860 620 {}
N 660 160 760 160 {}
N 760 160 760 200 {}
N 760 160 900 160 {}
N 760 230 780 230 {}
N 760 260 760 360 {}
N 760 360 760 410 {}
N 640 410 760 410 {}
N 640 230 720 230 {}
N 640 230 640 260 {}
N 640 320 640 350 {}
N 760 360 900 360 {}
N 780 230 780 280 {}
N 900 160 900 200 {}
N 900 260 900 360 {}
N 900 360 900 410 {}
N 900 410 900 460 {}
N 900 460 900 590 {}
N 900 460 1200 460 {}
N 900 620 920 620 {}
N 900 650 900 1100 {}
N 900 1100 920 1100 {}
N 920 620 920 1100 {}
N 920 1100 1900 1100 {}
N 1200 460 1200 490 {}
N 1200 460 1260 460 {}
N 1260 460 1260 670 {}
N 1260 730 1260 780 {}
N 1260 780 1460 780 {}
N 1460 780 1460 810 {}
N 1460 780 1560 780 {}
N 1660 160 1760 160 {}
N 1760 160 1760 200 {}
N 1760 160 1900 160 {}
N 1760 230 1780 230 {}
N 1760 260 1760 360 {}
N 1760 360 1900 360 {}
N 1780 230 1780 280 {}
N 1900 160 1900 200 {}
N 1900 260 1900 360 {}
N 1900 360 1900 410 {}
N 1900 410 1900 460 {}
N 1900 460 1900 590 {}
N 1900 460 2200 460 {}
N 1900 620 1920 620 {}
N 1900 650 1900 1100 {}
N 1900 1100 1920 1100 {}
N 1920 620 1920 1100 {}
N 1920 1100 2700 1100 {}
N 2200 460 2200 490 {}
N 2200 460 2260 460 {}
N 2260 460 2260 670 {}
N 2260 730 2260 780 {}
N 2260 780 2460 780 {}
N 2460 780 2460 810 {}
N 2460 780 2560 780 {}
N 2620 650 2720 650 {}
N 2700 0 2700 400 {}
N 2700 0 2900 0 {}
N 2700 400 2720 400 {}
N 2700 800 2700 1100 {}
N 2700 800 2720 800 {}
N 2700 1100 2800 1100 {}
N 2720 300 2720 370 {}
N 2720 300 2800 300 {}
N 2720 430 2720 650 {}
N 2720 650 2720 770 {}
N 2720 830 2720 860 {}
N 2720 860 2760 860 {}
N 2760 400 2800 400 {}
N 2760 860 2800 860 {}
N 2800 240 2800 300 {}
N 2800 300 2880 300 {}
N 2800 400 2800 470 {}
N 2800 400 2840 400 {}
N 2800 470 2880 470 {}
N 2800 860 2800 930 {}
N 2800 860 2880 860 {}
N 2800 960 2820 960 {}
N 2800 990 2800 1100 {}
N 2800 1100 2820 1100 {}
N 2820 960 2820 1100 {}
N 2820 1100 2900 1100 {}
N 2880 300 2880 370 {}
N 2880 400 2900 400 {}
N 2880 430 2880 470 {}
N 2880 470 2880 650 {}
N 2880 650 2880 770 {}
N 2880 800 2900 800 {}
N 2880 830 2880 860 {}
N 2900 0 2900 400 {}
N 2900 0 3100 0 {}
N 2900 800 2900 1100 {}
N 2900 1100 3100 1100 {}
C {iopin.sym} -250 0 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -250 1100 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} 0 100 0 0 {name=p_PD lab=PD}
C {ipin.sym} -250 500 0 0 {name=p_RFIN lab=RFIN}
C {opin.sym} 1560 780 0 0 {name=p_VDET lab=VDET}
C {opin.sym} 2560 780 0 0 {name=p_VREP lab=VREP}
C {ipin.sym} -250 740 0 0 {name=p_IB lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=Msw w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 160 0 1 {name=l1 lab=VDDS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 860 0 0 {name=Mb w=0.5u l=0.25u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 860 0 0 {name=Mpd w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 860 0 0 {name=l2 lab=PD}
C {sg13g2_pr/cap_cmim.sym} 340 1070 0 0 {name=Cvg w=52u l=52u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rhigh.sym} 400 700 2 0 {name=Rgb w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 640 620 0 0 {name=l3 lab=GD}
C {sg13g2_pr/cap_cmim.sym} 560 560 0 0 {name=Cc w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 660 160 0 0 {name=l4 lab=VDDS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 230 0 0 {name=Mcl w=8u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l5 lab=CLAMP}
C {sg13g2_pr/cap_cmim.sym} 640 290 0 0 {name=Cz w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rhigh.sym} 640 380 0 0 {name=Rz w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=13 m=1}
C {lab_wire.sym} 640 340 0 0 {name=l24 lab=CZ}
C {lab_pin.sym} 780 280 3 0 {name=l6 lab=VDD}
C {sg13g2_pr/rhigh.sym} 900 230 0 0 {name=RL w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 880 620 0 0 {name=Mdet w=7u l=0.25u ng=14 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_wire.sym} 900 410 0 0 {name=l7 lab=D}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CD w=20u l=20u model=cap_cmim spiceprefix=X m=16}
C {lab_pin.sym} 1200 550 3 0 {name=l8 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1260 700 0 0 {name=R2 w=0.5e-6 l=136e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1460 840 0 0 {name=CV w=20u l=20u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 1460 870 3 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1660 160 0 0 {name=l10 lab=VDDS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 230 0 0 {name=Mclr w=8u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l11 lab=VDDS}
C {lab_pin.sym} 1780 280 3 0 {name=l12 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1900 230 0 0 {name=RLr w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1880 620 0 0 {name=Mrep w=7u l=0.25u ng=14 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_wire.sym} 1900 410 0 0 {name=l13 lab=DR}
C {sg13g2_pr/cap_cmim.sym} 2200 520 0 0 {name=CDr w=20u l=20u model=cap_cmim spiceprefix=X m=16}
C {lab_pin.sym} 2200 550 3 0 {name=l14 lab=VDD}
C {sg13g2_pr/rhigh.sym} 2260 700 0 0 {name=R2r w=0.5e-6 l=136e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2460 840 0 0 {name=CVr w=20u l=20u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 2460 870 3 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1860 620 0 0 {name=l16 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 400 0 1 {name=Mco w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 400 0 0 {name=Mcm w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2800 240 1 0 {name=l17 lab=VDDS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 800 0 1 {name=Mcb w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 800 0 1 {name=l18 lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 800 0 0 {name=Mca w=6u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 800 0 0 {name=l19 lab=D}
C {lab_wire.sym} 2880 650 0 0 {name=l20 lab=CM}
C {lab_pin.sym} 2620 650 0 0 {name=l21 lab=CLAMP}
C {lab_wire.sym} 2760 860 0 0 {name=l22 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 960 0 0 {name=Mct w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 960 0 0 {name=l23 lab=IB}
T {load switch, opened by PD;} 180 40 0 0 0.2 0.2 {}
T {both sides share its drop} 180 60 0 0 0.2 0.2 {}
T {bias diode, one detector finger:} -140 1000 0 0 0.2 0.2 {}
T {100 nA sets 2 uA} -140 1020 0 0 0.2 0.2 {}
T {power-down:} 200 770 0 0 0.2 0.2 {}
T {gates to VSS} 200 790 0 0 0.2 0.2 {}
T {4 pF: holds VG against} 370 900 0 0 0.2 0.2 {}
T {the 2 MHz test carrier too} 370 920 0 0 0.2 0.2 {}
T {50 kOhm gate bias: noise budget} -40 560 0 0 0.2 0.2 {}
T {0.1 pF DC block, 6x the gate} 600 450 0 0 0.2 0.2 {}
T {PMOS clamp, pulled down by the clamp amplifier:} 780 40 0 0 0.2 0.2 {}
T {8u/0.2u carries 28 uA at 0.65 V VSG (ss, -20 C),} 780 60 0 0 0.2 0.2 {}
T {so no headroom above VDDS is needed} 780 80 0 0 0.2 0.2 {}
T {54 fF + 0.8 MOhm lead: over 30 deg of} 300 240 0 0 0.2 0.2 {}
T {loop margin at 1-40 uA; the R on the} 300 260 0 0 0.2 0.2 {}
T {D side keeps its own capacitance off CLAMP} 300 280 0 0 0.2 0.2 {}
T {clamp dummy: same} 1560 320 0 0 0.2 0.2 {}
T {junction on DR, gate off} 1560 340 0 0 0.2 0.2 {}
T {200 kOhm load: 0.4 V drop, PTAT with IREF} 1000 140 0 0 0.2 0.2 {}
T {replica load} 2000 140 0 0 0.2 0.2 {}
T {16 units, 10 pF to VDD:} 1040 400 0 0 0.2 0.2 {}
T {first pole 80 kHz} 1040 420 0 0 0.2 0.2 {}
T {replica pole} 2040 410 0 0 0.2 0.2 {}
T {400 kOhm: second pole} 1300 600 0 0 0.2 0.2 {}
T {with the amplifier input} 1300 620 0 0 0.2 0.2 {}
T {replica second pole} 2300 610 0 0 0.2 0.2 {}
T {two units of the pole array, 1.2 pF;} 1200 960 0 0 0.2 0.2 {}
T {the amplifier input adds about 2 pF} 1200 980 0 0 0.2 0.2 {}
T {replica} 2400 960 0 0 0.2 0.2 {}
T {2 uA subthreshold} 700 1000 0 0 0.2 0.2 {}
T {square-law detector} 700 1020 0 0 0.2 0.2 {}
T {replica of Mdet, no RF} 1700 1000 0 0 0.2 0.2 {}
T {pull-up, 1:1;} 2560 500 0 0 0.2 0.2 {}
T {CLAMP high at rest} 2560 520 0 0 0.2 0.2 {}
T {mirror diode} 2920 460 0 0 0.2 0.2 {}
T {one unit} 2600 1040 0 0 0.2 0.2 {}
T {12 units: trip at ln(12) nUT,} 2930 860 0 0 0.2 0.2 {}
T {about 65-100 mV over corners} 2930 880 0 0 0.2 0.2 {}
T {tail, a copy of the bias diode} 2840 1000 0 0 0.2 0.2 {}
T {PSEUDO-DIFFERENTIAL ENVELOPE DETECTOR} -200 -160 0 0 0.4 0.4 {}
T {VDET - VREP carries only the rectified envelope} -200 -110 0 0 0.2 0.2 {}
T {BIAS AND GATE} -200 400 0 0 0.3 0.3 {}
T {DETECTOR} 700 -60 0 0 0.3 0.3 {}
T {REPLICA} 1700 -60 0 0 0.3 0.3 {}
T {CLAMP AMPLIFIER} 2600 -60 0 0 0.3 0.3 {}
T {pulls CLAMP down once D is about 2.5 nUT below DR} 2600 -30 0 0 0.2 0.2 {}
