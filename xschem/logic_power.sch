v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1100 -300 -880 -300 {}
N -1100 200 -880 200 {}
N -1000 -75 -960 -75 {}
N -960 -75 -960 -20 {}
N -960 -75 -920 -75 {}
N -920 -200 -920 -75 {}
N -920 -75 -920 120 {}
N -880 -300 -880 -230 {}
N -880 -300 -860 -300 {}
N -880 -200 -860 -200 {}
N -880 -170 -880 -75 {}
N -880 -75 -880 90 {}
N -880 -75 -800 -75 {}
N -880 120 -860 120 {}
N -880 150 -880 200 {}
N -880 200 -860 200 {}
N -860 -300 -860 -200 {}
N -860 -300 -700 -300 {}
N -860 120 -860 200 {}
N -860 200 -700 200 {}
N -800 -75 -800 -20 {}
N -800 -75 -740 -75 {}
N -740 -200 -740 -75 {}
N -740 -75 -740 120 {}
N -700 -300 -700 -230 {}
N -700 -300 -680 -300 {}
N -700 -200 -680 -200 {}
N -700 -170 -700 -75 {}
N -700 -75 -700 90 {}
N -700 -75 -620 -75 {}
N -700 120 -680 120 {}
N -700 150 -700 200 {}
N -700 200 -680 200 {}
N -680 -300 -680 -200 {}
N -680 -300 -500 -300 {}
N -680 120 -680 200 {}
N -680 200 -500 200 {}
N -620 -75 -540 -75 {}
N -540 -200 -540 -75 {}
N -540 -75 -540 120 {}
N -500 -300 -500 -230 {}
N -500 -300 -480 -300 {}
N -500 -200 -480 -200 {}
N -500 -170 -500 -75 {}
N -500 -75 -500 90 {}
N -500 -75 -400 -75 {}
N -500 120 -480 120 {}
N -500 150 -500 200 {}
N -500 200 -480 200 {}
N -480 -300 -480 -200 {}
N -480 -300 -80 -300 {}
N -480 120 -480 200 {}
N -480 200 -400 200 {}
N -400 -75 -400 140 {}
N -400 -75 -300 -75 {}
N -400 200 120 200 {}
N -200 20 -120 20 {}
N -120 -200 -120 20 {}
N -120 20 80 20 {}
N -80 -300 -80 -230 {}
N -80 -300 -60 -300 {}
N -80 -200 -60 -200 {}
N -80 -170 -80 -130 {}
N -80 -130 120 -130 {}
N -60 -300 -60 -200 {}
N -60 -300 120 -300 {}
N 120 -300 120 -230 {}
N 120 -300 140 -300 {}
N 120 -200 140 -200 {}
N 120 -170 120 -130 {}
N 120 -130 120 -60 {}
N 120 -60 120 -10 {}
N 120 -60 280 -60 {}
N 120 20 140 20 {}
N 120 50 120 90 {}
N 120 120 140 120 {}
N 120 150 120 200 {}
N 120 200 140 200 {}
N 140 -300 140 -200 {}
N 140 -300 320 -300 {}
N 140 20 140 120 {}
N 140 120 140 200 {}
N 140 200 320 200 {}
N 280 -200 280 -60 {}
N 280 -60 280 120 {}
N 320 -300 320 -230 {}
N 320 -300 340 -300 {}
N 320 -200 340 -200 {}
N 320 -170 320 -60 {}
N 320 -60 320 90 {}
N 320 -60 400 -60 {}
N 320 120 340 120 {}
N 320 150 320 200 {}
N 320 200 340 200 {}
N 340 -300 340 -200 {}
N 340 -300 640 -300 {}
N 340 120 340 200 {}
N 340 200 640 200 {}
N 520 20 600 20 {}
N 600 -90 600 20 {}
N 600 20 600 120 {}
N 640 -300 640 -230 {}
N 640 -300 660 -300 {}
N 640 -200 660 -200 {}
N 640 -170 640 -120 {}
N 640 -90 660 -90 {}
N 640 -60 640 60 {}
N 640 60 640 90 {}
N 640 60 840 60 {}
N 640 120 660 120 {}
N 640 150 640 200 {}
N 640 200 660 200 {}
N 660 -300 660 -200 {}
N 660 -300 1040 -300 {}
N 660 -200 660 -90 {}
N 660 120 660 200 {}
N 660 200 840 200 {}
N 840 60 840 90 {}
N 840 60 1000 60 {}
N 840 120 860 120 {}
N 840 150 840 200 {}
N 840 200 860 200 {}
N 860 120 860 200 {}
N 860 200 1040 200 {}
N 1000 -200 1000 60 {}
N 1000 60 1000 120 {}
N 1040 -300 1040 -230 {}
N 1040 -300 1060 -300 {}
N 1040 -200 1060 -200 {}
N 1040 -170 1040 60 {}
N 1040 60 1040 90 {}
N 1040 60 1120 60 {}
N 1040 120 1060 120 {}
N 1040 150 1040 200 {}
N 1040 200 1060 200 {}
N 1060 -300 1060 -200 {}
N 1060 -300 1340 -300 {}
N 1060 120 1060 200 {}
N 1060 200 1340 200 {}
N 1220 20 1300 20 {}
N 1300 -90 1300 20 {}
N 1300 20 1300 120 {}
N 1340 -300 1340 -230 {}
N 1340 -300 1360 -300 {}
N 1340 -200 1360 -200 {}
N 1340 -170 1340 -120 {}
N 1340 -90 1360 -90 {}
N 1340 -60 1340 60 {}
N 1340 60 1340 90 {}
N 1340 60 1540 60 {}
N 1340 120 1360 120 {}
N 1340 150 1340 200 {}
N 1340 200 1360 200 {}
N 1360 -300 1360 -200 {}
N 1360 -300 1740 -300 {}
N 1360 -200 1360 -90 {}
N 1360 120 1360 200 {}
N 1360 200 1540 200 {}
N 1540 60 1540 90 {}
N 1540 60 1700 60 {}
N 1540 120 1560 120 {}
N 1540 150 1540 200 {}
N 1540 200 1560 200 {}
N 1560 120 1560 200 {}
N 1560 200 1740 200 {}
N 1700 -200 1700 60 {}
N 1700 60 1700 120 {}
N 1740 -300 1740 -230 {}
N 1740 -300 1760 -300 {}
N 1740 -200 1760 -200 {}
N 1740 -170 1740 60 {}
N 1740 60 1740 90 {}
N 1740 60 1820 60 {}
N 1740 120 1760 120 {}
N 1740 150 1740 200 {}
N 1740 200 1760 200 {}
N 1760 -300 1760 -200 {}
N 1760 -300 1780 -300 {}
N 1760 120 1760 200 {}
N 1760 200 1780 200 {}
C {iopin.sym} -1100 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1000 -75 0 0 {name=p3 lab=PD}
C {opin.sym} -300 -75 0 0 {name=p10 lab=VDD_LOGIC}
C {ipin.sym} -200 20 0 0 {name=p4 lab=LOGIC_WAKE}
C {opin.sym} 400 -60 0 0 {name=p5 lab=WAKE}
C {ipin.sym} 520 20 0 0 {name=p6 lab=LOGIC_SETTLE}
C {opin.sym} 1120 60 0 0 {name=p7 lab=SETTLE}
C {ipin.sym} 1220 20 0 0 {name=p8 lab=LOGIC_DLY_RST}
C {opin.sym} 1820 60 0 0 {name=p9 lab=DLY_RST}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -200 0 0 {name=M1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 120 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 170 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -200 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 120 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -200 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -800 -75 0 0 {name=l1 lab=PD_N}
C {lab_wire.sym} -620 -75 0 0 {name=l2 lab=PD_B}
C {lab_pin.sym} -960 -20 3 0 {name=l3 lab=PD}
C {lab_pin.sym} -800 -20 3 0 {name=l4 lab=PD_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l5 lab=PD_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l6 lab=PD_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -200 0 0 {name=l7 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -90 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 120 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l8 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -200 0 0 {name=l9 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -90 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 120 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 120 0 0 {name=l10 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header, opened by PD through two inverters} -560 -360 0 0 0.2 0.2 {}
T {0.5u: 12x less leakage than 0.13u} -560 -340 0 0 0.2 0.2 {}
T {rail clamp: the unpowered} -560 230 0 0 0.2 0.2 {}
T {logic rests at VSS, not floating} -560 250 0 0 0.2 0.2 {}
T {header driver: the host's PD pin} -760 270 0 0 0.2 0.2 {}
T {carries no header gate} -760 290 0 0 0.2 0.2 {}
T {2 pF rail reservoir:} -360 100 0 0 0.2 0.2 {}
T {clock edges draw faster} -360 120 0 0 0.2 0.2 {}
T {than the header} -360 140 0 0 0.2 0.2 {}
T {power-down inverter} -960 230 0 0 0.2 0.2 {}
T {NAND} -120 230 0 0 0.2 0.2 {}
T {driver, 0.5u PMOS for leakage} 280 230 0 0 0.2 0.2 {}
T {NOR} 600 230 0 0 0.2 0.2 {}
T {NOR} 1300 230 0 0 0.2 0.2 {}
T {POWER SWITCH} -1000 -460 0 0 0.4 0.4 {}
T {ISOLATION} -120 -460 0 0 0.4 0.4 {}
T {WAKE is the logic's AND not PD, low in power-down; SETTLE and DLY_RST its OR with PD, high there,
as in reset, so the amplifier and the ramps stay parked. All on VDD: with PD high no stack conducts,
so an input floating from the unpowered logic draws nothing.} -120 -420 0 0 0.2 0.2 {}
