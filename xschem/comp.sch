v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -1100 -300 -860 -300 {}
N -1100 100 -980 100 {}
N -1100 400 -800 400 {}
N -980 -180 -900 -180 {}
N -980 100 -980 140 {}
N -980 100 -720 100 {}
N -980 200 -980 215 {}
N -980 215 -860 215 {}
N -900 -230 -900 -180 {}
N -900 -180 -900 -130 {}
N -860 -300 -860 -260 {}
N -860 -300 -840 -300 {}
N -860 -230 -840 -230 {}
N -860 -200 -860 -180 {}
N -860 -180 -860 -160 {}
N -860 -180 -780 -180 {}
N -860 -130 -840 -130 {}
N -860 -100 -860 -80 {}
N -860 -80 -840 -80 {}
N -860 215 -860 220 {}
N -860 215 -790 215 {}
N -860 280 -860 320 {}
N -860 320 -800 320 {}
N -840 -300 -840 -230 {}
N -840 -300 -500 -300 {}
N -840 -130 -840 -80 {}
N -800 320 -800 340 {}
N -800 320 -600 320 {}
N -800 400 -600 400 {}
N -790 215 -720 215 {}
N -720 100 -720 140 {}
N -720 100 80 100 {}
N -720 200 -720 215 {}
N -620 -180 -540 -180 {}
N -600 320 -600 340 {}
N -600 320 -400 320 {}
N -600 400 -400 400 {}
N -540 -230 -540 -180 {}
N -540 -180 -540 -130 {}
N -500 -300 -500 -260 {}
N -500 -300 -480 -300 {}
N -500 -230 -480 -230 {}
N -500 -200 -500 -180 {}
N -500 -180 -500 -160 {}
N -500 -180 -420 -180 {}
N -500 -130 -480 -130 {}
N -500 -100 -500 -80 {}
N -500 -80 -480 -80 {}
N -480 -300 -480 -230 {}
N -480 -300 280 -300 {}
N -480 -130 -480 -80 {}
N -400 320 -400 340 {}
N -400 320 -200 320 {}
N -400 400 -200 400 {}
N -200 320 -200 340 {}
N -200 320 -20 320 {}
N -200 400 -20 400 {}
N -20 320 -20 340 {}
N -20 320 80 320 {}
N -20 400 460 400 {}
N 80 100 80 140 {}
N 80 100 740 100 {}
N 80 200 80 320 {}
N 80 320 140 320 {}
N 140 320 200 320 {}
N 280 -300 280 -230 {}
N 280 -300 300 -300 {}
N 280 -200 300 -200 {}
N 280 -170 280 -140 {}
N 280 -140 440 -140 {}
N 300 -300 300 -200 {}
N 300 -300 440 -300 {}
N 400 260 460 260 {}
N 440 -300 440 -230 {}
N 440 -300 460 -300 {}
N 440 -200 460 -200 {}
N 440 -170 440 -140 {}
N 440 -140 560 -140 {}
N 460 -300 460 -200 {}
N 460 -300 600 -300 {}
N 460 260 460 300 {}
N 460 260 700 260 {}
N 460 330 480 330 {}
N 460 360 460 400 {}
N 460 400 480 400 {}
N 480 330 480 400 {}
N 480 400 680 400 {}
N 560 -200 560 -140 {}
N 560 -140 600 -140 {}
N 600 -300 600 -230 {}
N 600 -300 620 -300 {}
N 600 -200 620 -200 {}
N 600 -170 600 -140 {}
N 600 -140 700 -140 {}
N 620 -300 620 -200 {}
N 620 -300 760 -300 {}
N 680 -20 680 0 {}
N 680 -20 780 -20 {}
N 680 330 680 400 {}
N 680 330 700 330 {}
N 680 400 700 400 {}
N 700 -140 780 -140 {}
N 700 260 700 300 {}
N 700 260 780 260 {}
N 700 360 700 400 {}
N 700 400 880 400 {}
N 740 330 780 330 {}
N 760 -300 760 -200 {}
N 760 -300 780 -300 {}
N 760 -200 780 -200 {}
N 780 -300 780 -230 {}
N 780 -300 980 -300 {}
N 780 -170 780 -140 {}
N 780 -140 780 -110 {}
N 780 -110 780 -20 {}
N 780 -110 870 -110 {}
N 780 -20 780 70 {}
N 780 130 780 160 {}
N 780 160 830 160 {}
N 780 260 780 330 {}
N 780 330 840 330 {}
N 820 -200 850 -200 {}
N 830 160 880 160 {}
N 850 -200 850 -120 {}
N 850 -120 980 -120 {}
N 870 -200 870 -110 {}
N 870 -200 940 -200 {}
N 880 160 880 180 {}
N 880 160 980 160 {}
N 880 240 880 280 {}
N 880 280 880 300 {}
N 880 330 900 330 {}
N 880 360 880 400 {}
N 880 400 900 400 {}
N 900 330 900 400 {}
N 900 400 1520 400 {}
N 980 -300 980 -230 {}
N 980 -300 1000 -300 {}
N 980 -200 1000 -200 {}
N 980 -170 980 -140 {}
N 980 -140 980 -120 {}
N 980 -140 1100 -140 {}
N 980 -120 980 -20 {}
N 980 -20 980 70 {}
N 980 -20 1080 -20 {}
N 980 130 980 160 {}
N 1000 -300 1000 -200 {}
N 1000 -300 1140 -300 {}
N 1080 -20 1080 0 {}
N 1100 -140 1160 -140 {}
N 1140 -300 1140 -200 {}
N 1140 -300 1160 -300 {}
N 1140 -200 1160 -200 {}
N 1160 -300 1160 -230 {}
N 1160 -300 1320 -300 {}
N 1160 -170 1160 -140 {}
N 1160 -140 1200 -140 {}
N 1200 -200 1200 -140 {}
N 1200 -140 1340 -140 {}
N 1320 -300 1320 -200 {}
N 1320 -300 1340 -300 {}
N 1320 -200 1340 -200 {}
N 1340 -300 1340 -230 {}
N 1340 -300 1540 -300 {}
N 1340 -170 1340 -140 {}
N 1340 -140 1480 -140 {}
N 1480 -200 1480 -140 {}
N 1480 -200 1500 -200 {}
N 1520 330 1520 400 {}
N 1520 330 1540 330 {}
N 1520 400 1540 400 {}
N 1540 -300 1540 -230 {}
N 1540 -300 1560 -300 {}
N 1540 -200 1560 -200 {}
N 1540 -170 1540 150 {}
N 1540 150 1540 280 {}
N 1540 280 1540 300 {}
N 1540 280 1620 280 {}
N 1540 360 1540 400 {}
N 1540 400 1720 400 {}
N 1560 -300 1560 -200 {}
N 1560 -300 1720 -300 {}
N 1580 330 1620 330 {}
N 1620 280 1620 330 {}
N 1620 330 1680 330 {}
N 1720 -300 1720 -230 {}
N 1720 -300 1740 -300 {}
N 1720 -200 1740 -200 {}
N 1720 -170 1720 65 {}
N 1720 65 1720 260 {}
N 1720 65 1900 65 {}
N 1720 260 1720 300 {}
N 1720 260 1920 260 {}
N 1720 330 1740 330 {}
N 1720 360 1720 400 {}
N 1720 400 1740 400 {}
N 1740 -300 1740 -200 {}
N 1740 -300 2160 -300 {}
N 1740 330 1740 400 {}
N 1740 400 1920 400 {}
N 1900 65 2120 65 {}
N 1920 260 1920 300 {}
N 1920 260 2020 260 {}
N 1920 330 1940 330 {}
N 1920 360 1920 400 {}
N 1920 400 1940 400 {}
N 1940 330 1940 400 {}
N 1940 400 2020 400 {}
N 2020 260 2020 340 {}
N 2020 400 2160 400 {}
N 2120 -200 2120 65 {}
N 2120 65 2120 330 {}
N 2160 -300 2160 -230 {}
N 2160 -300 2180 -300 {}
N 2160 -200 2180 -200 {}
N 2160 -170 2160 65 {}
N 2160 65 2160 300 {}
N 2160 65 2250 65 {}
N 2160 330 2180 330 {}
N 2160 360 2160 400 {}
N 2160 400 2180 400 {}
N 2180 -300 2180 -200 {}
N 2180 -300 2360 -300 {}
N 2180 330 2180 400 {}
N 2180 400 2360 400 {}
N 2250 65 2320 65 {}
N 2320 -200 2320 65 {}
N 2320 65 2320 330 {}
N 2360 -300 2360 -230 {}
N 2360 -300 2380 -300 {}
N 2360 -200 2380 -200 {}
N 2360 -170 2360 65 {}
N 2360 65 2360 300 {}
N 2360 65 2450 65 {}
N 2360 330 2380 330 {}
N 2360 360 2360 400 {}
N 2360 400 2380 400 {}
N 2380 -300 2380 -200 {}
N 2380 -300 2560 -300 {}
N 2380 330 2380 400 {}
N 2380 400 2560 400 {}
N 2450 65 2520 65 {}
N 2520 -200 2520 65 {}
N 2520 65 2520 330 {}
N 2560 -300 2560 -230 {}
N 2560 -300 2580 -300 {}
N 2560 -200 2580 -200 {}
N 2560 -170 2560 65 {}
N 2560 65 2560 300 {}
N 2560 65 2650 65 {}
N 2560 330 2580 330 {}
N 2560 360 2560 400 {}
N 2560 400 2580 400 {}
N 2580 -300 2580 -200 {}
N 2580 -300 2760 -300 {}
N 2580 330 2580 400 {}
N 2580 400 2760 400 {}
N 2650 65 2720 65 {}
N 2720 -200 2720 65 {}
N 2720 65 2720 330 {}
N 2760 -300 2760 -230 {}
N 2760 -300 2780 -300 {}
N 2760 -200 2780 -200 {}
N 2760 -170 2760 65 {}
N 2760 65 2760 300 {}
N 2760 65 2900 65 {}
N 2760 330 2780 330 {}
N 2760 360 2760 400 {}
N 2760 400 2780 400 {}
N 2780 -300 2780 -200 {}
N 2780 330 2780 400 {}
C {iopin.sym} -1100 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -980 -180 0 0 {name=p3 lab=PD}
C {ipin.sym} -620 -180 0 0 {name=p4 lab=SETTLE}
C {ipin.sym} -1100 100 0 0 {name=p5 lab=VAMP}
C {opin.sym} 2900 65 0 0 {name=p6 lab=COMP}
C {ipin.sym} 400 260 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -230 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -130 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 -80 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} -780 -180 0 1 {name=l2 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -230 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -130 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -80 3 0 {name=l3 lab=VSS}
C {lab_pin.sym} -420 -180 0 1 {name=l4 lab=SETTLEB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 170 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 170 0 0 {name=l5 lab=SETTLE}
C {lab_pin.sym} -980 170 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 170 0 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 170 0 1 {name=l7 lab=SETTLEB}
C {lab_pin.sym} -720 170 0 0 {name=l8 lab=VDD}
C {lab_wire.sym} -790 215 0 0 {name=l9 lab=PRE}
C {sg13g2_pr/rhigh.sym} -860 250 0 0 {name=R2 w=0.5e-6 l=113e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {sg13g2_pr/rhigh.sym} 80 170 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=76 m=1}
C {lab_pin.sym} 200 320 0 1 {name=l10 lab=REF}
C {lab_wire.sym} 140 320 0 0 {name=l11 lab=REF}
C {sg13g2_pr/cap_cmim.sym} -800 370 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 370 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 370 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 370 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -20 370 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=M10 l=5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 1 {name=M11 l=5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l13 lab=REF}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=VSS}
C {lab_wire.sym} 830 160 0 0 {name=l15 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 210 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=l16 lab=PDB}
C {lab_pin.sym} 880 210 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 330 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 880 280 0 0 {name=l18 lab=CT}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 330 0 1 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 330 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l20 lab=SETTLEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l21 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=M12 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 1 {name=M13 l=4u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M14 l=4u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -200 0 1 {name=M15 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -200 0 1 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 1 {name=l22 lab=PDB}
C {lab_wire.sym} 700 -140 0 0 {name=l23 lab=A}
C {lab_wire.sym} 1100 -140 0 0 {name=l24 lab=B}
C {sg13g2_pr/cap_cpara.sym} 680 30 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 60 3 0 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 30 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 60 3 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 0 {name=M20 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M19 l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l27 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 330 0 1 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 330 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1540 150 0 0 {name=l28 lab=OM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 330 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 330 0 0 {name=l29 lab=PD}
C {sg13g2_pr/cap_cpara.sym} 2020 370 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 1900 65 0 0 {name=l30 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -200 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 330 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2250 65 0 0 {name=l31 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -200 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 330 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2450 65 0 0 {name=l32 lab=OUTC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -200 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 330 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2650 65 0 0 {name=l33 lab=OUTD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -200 0 0 {name=M26 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 330 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down inverter, 1u PMOS leaks 20x less at 85 C;} -1000 0 0 0 0.2 0.2 {}
T {shortest NMOS leaks least} -1000 20 0 0 0.2 0.2 {}
T {settle inverter} -640 0 0 0 0.2 0.2 {}
T {precharge during SETTLE} -1090 240 0 0 0.2 0.2 {}
T {1.1M: tau 9 us, and 8 pF hidden from the amplifier} -640 250 0 0 0.2 0.2 {}
T {25M with 8 pF, tau 200 us} 140 140 0 0 0.2 0.2 {}
T {2 pF units} -840 420 0 0 0.2 0.2 {}
T {wire} -40 420 0 0 0.2 0.2 {}
T {subthreshold, 30 um2 for offset} 1060 140 0 0 0.2 0.2 {}
T {opens in power-down,} 960 215 0 0 0.2 0.2 {}
T {M9 leaks 6 nA at 85 C} 960 235 0 0 0.2 0.2 {}
T {IB sink, 100 nA} 620 420 0 0 0.2 0.2 {}
T {parks IB low} 420 420 0 0 0.2 0.2 {}
T {tail 100 nA} 840 420 0 0 0.2 0.2 {}
T {wire} 620 20 0 0 0.2 0.2 {}
T {wire} 1140 20 0 0 0.2 0.2 {}
T {holds the latch low} 200 -340 0 0 0.2 0.2 {}
T {park} 400 -320 0 0 0.2 0.2 {}
T {diode} 560 -320 0 0 0.2 0.2 {}
T {cross, 1.6x the diode: 20 mV static hysteresis} 640 -350 0 0 0.2 0.2 {}
T {diode} 1160 -320 0 0 0.2 0.2 {}
T {park} 1340 -320 0 0 0.2 0.2 {}
T {pulls up when VAMP wins} 1660 -340 0 0 0.2 0.2 {}
T {pulls down when REF wins} 1640 430 0 0 0.2 0.2 {}
T {parks COMP low} 1880 450 0 0 0.2 0.2 {}
T {wire} 2040 420 0 0 0.2 0.2 {}
T {buffer} 2120 -340 0 0 0.2 0.2 {}
T {output chain, each stage about twice the last: OUT slews at the mirror current} 2140 430 0 0 0.2 0.2 {}
T {CONTROL} -1000 -380 0 0 0.4 0.4 {}
T {DYNAMIC REFERENCE} -1100 45 0 0 0.4 0.4 {}
T {INPUT PAIR} 420 40 0 0 0.4 0.4 {}
T {HYSTERESIS LOAD} 200 -420 0 0 0.4 0.4 {}
T {OUTPUT} 1500 -420 0 0 0.4 0.4 {}
