v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -800 -300 900 -300 {lab=VDD}
N -800 150 900 150 {lab=VSS}
N -760 -200 -700 -200 {lab=PD}
N -700 -200 -700 110 {lab=PD}
N -700 110 -500 110 {lab=PD}
N -500 -200 -500 -60 {lab=PD}
N -500 -60 -500 110 {lab=PD}
N -620 -230 -620 -300 {lab=VDD}
N -620 -200 -590 -200 {lab=VDD}
N -590 -200 -590 -300 {lab=VDD}
N -620 -170 -620 -110 {lab=VDD_LOGIC}
N -620 -110 -620 -70 {lab=VDD_LOGIC}
N -620 -10 -620 150 {lab=VSS}
N -620 -40 -590 -40 {lab=VSS}
N -590 -40 -590 150 {lab=VSS}
N -460 -230 -460 -300 {lab=VDD}
N -460 -200 -430 -200 {lab=VDD}
N -430 -200 -430 -300 {lab=VDD}
N -460 -170 -460 -130 {lab=PD_N}
N -460 -130 -460 -90 {lab=PD_N}
N -460 -130 -400 -130 {lab=PD_N}
N -400 -130 -360 -130 {lab=PD_N}
N -360 -200 -360 -130 {lab=PD_N}
N -360 -130 -360 -60 {lab=PD_N}
N -320 -230 -320 -300 {lab=VDD}
N -320 -200 -290 -200 {lab=VDD}
N -290 -200 -290 -300 {lab=VDD}
N -320 -170 -320 -130 {lab=PD_B}
N -320 -130 -320 -90 {lab=PD_B}
N -320 -130 -280 -130 {lab=PD_B}
N -320 -30 -320 150 {lab=VSS}
N -320 -60 -290 -60 {lab=VSS}
N -290 -60 -290 150 {lab=VSS}
N -460 -30 -460 150 {lab=VSS}
N -460 -60 -430 -60 {lab=VSS}
N -430 -60 -430 150 {lab=VSS}
N -180 -230 -180 -300 {lab=VDD}
N -180 -200 -150 -200 {lab=VDD}
N -150 -200 -150 -300 {lab=VDD}
N -80 -230 -80 -300 {lab=VDD}
N -80 -200 -50 -200 {lab=VDD}
N -50 -200 -50 -300 {lab=VDD}
N 20 -230 20 -300 {lab=VDD}
N 20 -200 50 -200 {lab=VDD}
N 50 -200 50 -300 {lab=VDD}
N -180 -170 -180 -130 {lab=WAKE_N}
N -80 -170 -80 -130 {lab=WAKE_N}
N -180 -130 -80 -130 {lab=WAKE_N}
N -80 -90 -80 -130 {lab=WAKE_N}
N -80 -130 -20 -130 {lab=WAKE_N}
N -20 -200 -20 -130 {lab=WAKE_N}
N -20 -130 -20 -60 {lab=WAKE_N}
N -80 -30 -80 10 {lab=WAKE_N_STACK}
N -80 70 -80 150 {lab=VSS}
N -80 -60 -50 -60 {lab=VSS}
N -50 -60 -50 40 {lab=VSS}
N -80 40 -50 40 {lab=VSS}
N -50 40 -50 150 {lab=VSS}
N 20 -30 20 150 {lab=VSS}
N 20 -60 50 -60 {lab=VSS}
N 50 -60 50 150 {lab=VSS}
N -260 -60 -220 -60 {lab=LOGIC_WAKE}
N -220 -60 -220 -200 {lab=LOGIC_WAKE}
N -220 -60 -120 -60 {lab=LOGIC_WAKE}
N 20 -170 20 -130 {lab=WAKE}
N 20 -130 20 -90 {lab=WAKE}
N 20 -130 80 -130 {lab=WAKE}
C {iopin.sym} -800 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 150 0 1 {name=p2 lab=VSS}
C {ipin.sym} -760 -200 0 0 {name=p3 lab=PD}
C {opin.sym} -620 -110 0 0 {name=p10 lab=VDD_LOGIC}
C {lab_pin.sym} -400 -130 0 1 {name=l1 lab=PD_N}
T {POWER SWITCH} -760 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -200 0 0 {name=M1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, opened by PD through two inverters} -700 -360 0 0 0.2 0.2 {}
T {0.5u: 12x less leakage than 0.13u} -700 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -40 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rail clamp: the unpowered} -800 180 0 0 0.2 0.2 {}
T {logic rests at VSS, not floating} -800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 60 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -760 30 0 0 {name=l2 lab=VDD_LOGIC}
N -760 90 -760 150 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -200 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l3 lab=PD_B}
C {lab_pin.sym} -660 -200 0 0 {name=l11 lab=PD_B}
C {lab_pin.sym} -660 -40 0 0 {name=l12 lab=PD_B}
T {header driver: the host's PD pin} -400 60 0 0 0.2 0.2 {}
T {carries no header gate} -400 80 0 0 0.2 0.2 {}
N 320 -230 320 -300 {lab=VDD}
N 320 -200 350 -200 {lab=VDD}
N 350 -200 350 -300 {lab=VDD}
N 320 -100 350 -100 {lab=VDD}
N 350 -100 350 -200 {lab=VDD}
N 420 -230 420 -300 {lab=VDD}
N 420 -200 450 -200 {lab=VDD}
N 450 -200 450 -300 {lab=VDD}
N 320 -170 320 -130 {lab=SETTLE_STACK}
N 320 -70 320 -40 {lab=SETTLE_N}
N 320 -40 320 -10 {lab=SETTLE_N}
N 220 -10 320 -10 {lab=SETTLE_N}
N 320 -40 380 -40 {lab=SETTLE_N}
N 380 -200 380 -60 {lab=SETTLE_N}
N 380 -60 380 -40 {lab=SETTLE_N}
N 220 50 220 150 {lab=VSS}
N 320 50 320 150 {lab=VSS}
N 220 20 250 20 {lab=VSS}
N 250 20 250 150 {lab=VSS}
N 320 20 350 20 {lab=VSS}
N 350 20 350 150 {lab=VSS}
N 420 -30 420 150 {lab=VSS}
N 420 -60 450 -60 {lab=VSS}
N 450 -60 450 150 {lab=VSS}
N 140 -100 180 -100 {lab=LOGIC_SETTLE}
N 180 -100 280 -100 {lab=LOGIC_SETTLE}
N 180 -100 180 20 {lab=LOGIC_SETTLE}
N 420 -170 420 -130 {lab=SETTLE}
N 420 -130 420 -90 {lab=SETTLE}
N 420 -130 480 -130 {lab=SETTLE}
N 720 -230 720 -300 {lab=VDD}
N 720 -200 750 -200 {lab=VDD}
N 750 -200 750 -300 {lab=VDD}
N 720 -100 750 -100 {lab=VDD}
N 750 -100 750 -200 {lab=VDD}
N 820 -230 820 -300 {lab=VDD}
N 820 -200 850 -200 {lab=VDD}
N 850 -200 850 -300 {lab=VDD}
N 720 -170 720 -130 {lab=DLY_RST_STACK}
N 720 -70 720 -40 {lab=DLY_RST_N}
N 720 -40 720 -10 {lab=DLY_RST_N}
N 620 -10 720 -10 {lab=DLY_RST_N}
N 720 -40 780 -40 {lab=DLY_RST_N}
N 780 -200 780 -60 {lab=DLY_RST_N}
N 780 -60 780 -40 {lab=DLY_RST_N}
N 620 50 620 150 {lab=VSS}
N 720 50 720 150 {lab=VSS}
N 620 20 650 20 {lab=VSS}
N 650 20 650 150 {lab=VSS}
N 720 20 750 20 {lab=VSS}
N 750 20 750 150 {lab=VSS}
N 820 -30 820 150 {lab=VSS}
N 820 -60 850 -60 {lab=VSS}
N 850 -60 850 150 {lab=VSS}
N 540 -100 580 -100 {lab=LOGIC_DLY_RST}
N 580 -100 680 -100 {lab=LOGIC_DLY_RST}
N 580 -100 580 20 {lab=LOGIC_DLY_RST}
N 820 -170 820 -130 {lab=DLY_RST}
N 820 -130 820 -90 {lab=DLY_RST}
N 820 -130 880 -130 {lab=DLY_RST}
T {2 pF rail reservoir:} -1000 40 0 0 0.2 0.2 {}
T {clock edges draw faster} -1000 60 0 0 0.2 0.2 {}
T {than the header} -1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -200 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down inverter} -540 118 0 0 0.2 0.2 {}
T {ISOLATION} -180 -420 0 0 0.4 0.4 {}
T {WAKE is the logic's AND not PD, low in power-down; SETTLE and DLY_RST its OR with PD, high there,
as in reset, so the amplifier and the ramps stay parked. All on VDD: with PD high no stack conducts,
so an input floating from the unpowered logic draws nothing.} -180 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -260 -60 0 0 {name=p4 lab=LOGIC_WAKE}
C {opin.sym} 80 -130 0 0 {name=p5 lab=WAKE}
C {lab_pin.sym} -120 -200 0 0 {name=l4 lab=PD_N}
C {lab_pin.sym} -120 40 0 0 {name=l5 lab=PD_N}
T {NAND} -120 100 0 0 0.2 0.2 {}
T {driver, 0.5u PMOS for leakage} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 140 -100 0 0 {name=p6 lab=LOGIC_SETTLE}
C {opin.sym} 480 -130 0 0 {name=p7 lab=SETTLE}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 280 20 0 0 {name=l7 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 540 -100 0 0 {name=p8 lab=LOGIC_DLY_RST}
C {opin.sym} 880 -130 0 0 {name=p9 lab=DLY_RST}
C {lab_pin.sym} 680 -200 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 680 20 0 0 {name=l9 lab=PD}
T {NOR} 230 80 0 0 0.2 0.2 {}
T {NOR} 630 80 0 0 0.2 0.2 {}
