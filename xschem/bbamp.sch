v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 0 -80 0 {}
N -300 900 -80 900 {}
N -300 1200 1580 1200 {}
N -300 2300 1440 2300 {}
N -200 450 -120 450 {}
N -150 1440 100 1440 {}
N -120 100 -120 450 {}
N -120 450 -120 800 {}
N -80 0 -80 70 {}
N -80 0 -60 0 {}
N -80 100 -60 100 {}
N -80 130 -80 450 {}
N -80 450 -80 770 {}
N -80 450 0 450 {}
N -80 800 -60 800 {}
N -80 830 -80 900 {}
N -80 900 -60 900 {}
N -60 0 -60 100 {}
N -60 0 270 0 {}
N -60 800 -60 900 {}
N -60 900 270 900 {}
N 100 1440 100 1470 {}
N 100 1440 340 1440 {}
N 100 1530 100 1560 {}
N 100 1560 100 1590 {}
N 100 1560 300 1560 {}
N 100 1650 100 1800 {}
N 100 1800 300 1800 {}
N 150 450 230 450 {}
N 230 100 230 450 {}
N 230 450 230 800 {}
N 230 1785 280 1785 {}
N 270 0 270 70 {}
N 270 0 290 0 {}
N 270 100 290 100 {}
N 270 130 270 450 {}
N 270 450 270 770 {}
N 270 450 350 450 {}
N 270 800 290 800 {}
N 270 830 270 900 {}
N 270 900 290 900 {}
N 280 1740 280 1785 {}
N 280 1740 300 1740 {}
N 290 0 290 100 {}
N 290 0 980 0 {}
N 290 800 290 900 {}
N 290 900 620 900 {}
N 300 1560 300 1590 {}
N 300 1560 340 1560 {}
N 300 1620 320 1620 {}
N 300 1650 300 1690 {}
N 300 1690 300 1710 {}
N 300 1770 300 1800 {}
N 300 1800 560 1800 {}
N 320 1620 320 1670 {}
N 320 1670 380 1670 {}
N 340 1440 340 1470 {}
N 340 1440 580 1440 {}
N 340 1530 340 1560 {}
N 340 1560 560 1560 {}
N 500 500 620 500 {}
N 560 1560 560 1590 {}
N 560 1560 580 1560 {}
N 560 1620 580 1620 {}
N 560 1650 560 1670 {}
N 560 1670 560 1680 {}
N 560 1670 580 1670 {}
N 560 1680 560 1695 {}
N 560 1695 560 1710 {}
N 560 1770 560 1800 {}
N 560 1800 700 1800 {}
N 580 700 580 800 {}
N 580 700 620 700 {}
N 580 1440 580 1470 {}
N 580 1440 820 1440 {}
N 580 1530 580 1560 {}
N 580 1560 820 1560 {}
N 580 1620 580 1670 {}
N 620 500 620 700 {}
N 620 500 760 500 {}
N 620 700 620 770 {}
N 620 800 640 800 {}
N 620 830 620 900 {}
N 620 900 640 900 {}
N 640 800 640 900 {}
N 640 900 760 900 {}
N 760 500 760 770 {}
N 760 500 860 500 {}
N 760 800 780 800 {}
N 760 830 760 900 {}
N 760 900 780 900 {}
N 780 800 780 900 {}
N 780 900 980 900 {}
N 820 1440 820 1470 {}
N 820 1440 1060 1440 {}
N 820 1530 820 1560 {}
N 820 1560 1060 1560 {}
N 860 500 860 800 {}
N 860 800 940 800 {}
N 940 100 940 170 {}
N 940 170 980 170 {}
N 980 0 980 70 {}
N 980 0 1000 0 {}
N 980 100 1000 100 {}
N 980 130 980 170 {}
N 980 170 980 300 {}
N 980 300 980 400 {}
N 980 300 1120 300 {}
N 980 400 980 620 {}
N 980 400 1100 400 {}
N 980 650 1000 650 {}
N 980 680 980 725 {}
N 980 725 980 770 {}
N 980 800 1000 800 {}
N 980 830 980 900 {}
N 980 900 1000 900 {}
N 1000 0 1000 100 {}
N 1000 0 1120 0 {}
N 1000 650 1000 800 {}
N 1000 800 1000 900 {}
N 1000 900 1620 900 {}
N 1060 1440 1060 1470 {}
N 1060 1530 1060 1560 {}
N 1060 1560 1300 1560 {}
N 1100 400 1200 400 {}
N 1120 0 1120 70 {}
N 1120 0 1140 0 {}
N 1120 100 1140 100 {}
N 1120 130 1120 300 {}
N 1140 0 1140 100 {}
N 1140 0 1620 0 {}
N 1300 1560 1420 1560 {}
N 1440 1960 1440 2300 {}
N 1440 1960 1460 1960 {}
N 1440 2300 1460 2300 {}
N 1460 1500 1460 1530 {}
N 1460 1500 1480 1500 {}
N 1460 1560 1480 1560 {}
N 1460 1590 1460 1760 {}
N 1460 1760 1460 1880 {}
N 1460 1880 1460 1930 {}
N 1460 1880 1580 1880 {}
N 1460 1990 1460 2300 {}
N 1460 2300 1700 2300 {}
N 1480 200 1540 200 {}
N 1480 390 1620 390 {}
N 1480 600 1540 600 {}
N 1480 1500 1480 1560 {}
N 1480 1500 1580 1500 {}
N 1500 1960 1580 1960 {}
N 1540 200 1620 200 {}
N 1540 600 1620 600 {}
N 1580 220 1580 300 {}
N 1580 220 1620 220 {}
N 1580 480 1580 560 {}
N 1580 560 1620 560 {}
N 1580 1200 1580 1370 {}
N 1580 1200 1600 1200 {}
N 1580 1400 1600 1400 {}
N 1580 1430 1580 1500 {}
N 1580 1500 1620 1500 {}
N 1580 1880 1580 1960 {}
N 1580 1960 1660 1960 {}
N 1600 1200 1600 1400 {}
N 1600 1200 1920 1200 {}
N 1620 0 1620 70 {}
N 1620 0 1640 0 {}
N 1620 100 1640 100 {}
N 1620 130 1620 200 {}
N 1620 200 1620 220 {}
N 1620 220 1620 270 {}
N 1620 300 1700 300 {}
N 1620 330 1620 390 {}
N 1620 390 1620 400 {}
N 1620 400 1620 450 {}
N 1620 400 1640 400 {}
N 1620 480 1640 480 {}
N 1620 510 1620 560 {}
N 1620 560 1620 600 {}
N 1620 600 1620 650 {}
N 1620 680 1640 680 {}
N 1620 710 1620 900 {}
N 1620 900 1640 900 {}
N 1620 1500 1680 1500 {}
N 1640 0 1640 100 {}
N 1640 0 2120 0 {}
N 1640 400 1640 480 {}
N 1640 680 1640 900 {}
N 1640 900 1700 900 {}
N 1680 1500 1680 1560 {}
N 1680 1500 1700 1500 {}
N 1680 1560 1700 1560 {}
N 1700 300 1700 900 {}
N 1700 900 2120 900 {}
N 1700 1500 1700 1530 {}
N 1700 1590 1700 1640 {}
N 1700 1640 1700 1760 {}
N 1700 1640 1800 1640 {}
N 1700 1760 1700 1840 {}
N 1700 1840 1700 1930 {}
N 1700 1840 1840 1840 {}
N 1700 1960 1720 1960 {}
N 1700 1990 1700 2300 {}
N 1700 2300 1720 2300 {}
N 1720 1960 1720 2300 {}
N 1720 2300 1780 2300 {}
N 1780 2000 1780 2030 {}
N 1780 2000 1840 2000 {}
N 1780 2060 1800 2060 {}
N 1780 2090 1780 2300 {}
N 1780 2300 1800 2300 {}
N 1800 1700 1800 1720 {}
N 1800 1720 1920 1720 {}
N 1800 2060 1800 2300 {}
N 1800 2300 1920 2300 {}
N 1840 1840 1840 1960 {}
N 1840 1960 1840 2000 {}
N 1840 1960 1880 1960 {}
N 1920 1200 1920 1370 {}
N 1920 1200 1940 1200 {}
N 1920 1400 1940 1400 {}
N 1920 1430 1920 1720 {}
N 1920 1720 1920 1800 {}
N 1920 1800 1920 1930 {}
N 1920 1800 2080 1800 {}
N 1920 1960 1940 1960 {}
N 1920 1990 1920 2300 {}
N 1920 2300 1940 2300 {}
N 1940 1200 1940 1400 {}
N 1940 1200 3900 1200 {}
N 1940 1960 1940 2300 {}
N 1940 2300 2080 2300 {}
N 2080 1800 2080 2030 {}
N 2080 1800 2200 1800 {}
N 2080 2060 2100 2060 {}
N 2080 2090 2080 2300 {}
N 2080 2300 2100 2300 {}
N 2100 2060 2100 2300 {}
N 2100 2300 3900 2300 {}
N 2120 0 2120 70 {}
N 2120 0 2140 0 {}
N 2120 100 2140 100 {}
N 2120 130 2120 145 {}
N 2120 145 2120 160 {}
N 2120 220 2120 235 {}
N 2120 235 2120 250 {}
N 2120 310 2120 325 {}
N 2120 325 2120 340 {}
N 2120 400 2120 415 {}
N 2120 415 2120 430 {}
N 2120 490 2120 505 {}
N 2120 505 2120 520 {}
N 2120 580 2120 595 {}
N 2120 595 2120 610 {}
N 2120 595 2900 595 {}
N 2120 670 2120 685 {}
N 2120 685 2120 700 {}
N 2120 760 2120 775 {}
N 2120 775 2120 790 {}
N 2120 850 2120 900 {}
N 2120 900 2900 900 {}
N 2140 0 2140 100 {}
N 2140 0 3900 0 {}
N 2450 1440 2700 1440 {}
N 2700 1440 2700 1470 {}
N 2700 1440 2940 1440 {}
N 2700 1530 2700 1560 {}
N 2700 1560 2700 1590 {}
N 2700 1560 2900 1560 {}
N 2700 1650 2700 1800 {}
N 2700 1800 2900 1800 {}
N 2830 1785 2880 1785 {}
N 2880 1740 2880 1785 {}
N 2880 1740 2900 1740 {}
N 2900 595 2900 840 {}
N 2900 595 3000 595 {}
N 2900 900 3900 900 {}
N 2900 1560 2900 1590 {}
N 2900 1560 2940 1560 {}
N 2900 1620 2920 1620 {}
N 2900 1650 2900 1690 {}
N 2900 1690 2900 1710 {}
N 2900 1770 2900 1800 {}
N 2900 1800 3160 1800 {}
N 2920 1620 2920 1670 {}
N 2920 1670 2980 1670 {}
N 2940 1440 2940 1470 {}
N 2940 1440 3180 1440 {}
N 2940 1530 2940 1560 {}
N 2940 1560 3160 1560 {}
N 3160 1560 3160 1590 {}
N 3160 1560 3180 1560 {}
N 3160 1620 3180 1620 {}
N 3160 1650 3160 1800 {}
N 3160 1800 3180 1800 {}
N 3180 1440 3180 1470 {}
N 3180 1440 3420 1440 {}
N 3180 1530 3180 1560 {}
N 3180 1560 3420 1560 {}
N 3180 1620 3180 1800 {}
N 3180 1800 3300 1800 {}
N 3420 1440 3420 1470 {}
N 3420 1440 3660 1440 {}
N 3420 1530 3420 1560 {}
N 3420 1560 3660 1560 {}
N 3660 1440 3660 1470 {}
N 3660 1530 3660 1560 {}
N 3660 1560 3700 1560 {}
N 3700 1560 3760 1560 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 450 0 0 {name=p3 lab=PD}
C {ipin.sym} 150 450 0 0 {name=p4 lab=SETTLE}
C {ipin.sym} -150 1440 0 0 {name=p5 lab=VDET}
C {ipin.sym} 2450 1440 0 0 {name=p6 lab=VREP}
C {opin.sym} 2200 1800 0 0 {name=p7 lab=VAMP}
C {opin.sym} 3000 595 0 0 {name=p8 lab=VREF}
C {ipin.sym} 500 500 0 0 {name=p9 lab=IB}
C {lab_pin.sym} -300 1200 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -300 2300 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l3 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 100 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 450 0 1 {name=l4 lab=SETTLEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 800 0 0 {name=l5 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 650 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 650 0 0 {name=l6 lab=PDB}
C {lab_wire.sym} 980 725 0 0 {name=l7 lab=PBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l8 lab=PDB}
C {lab_pin.sym} 1200 400 0 1 {name=l9 lab=PB}
C {lab_wire.sym} 1100 400 0 0 {name=l10 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M15 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l11 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M16 l=42.5u w=11.4u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l12 lab=GN}
C {lab_wire.sym} 1540 200 0 0 {name=l13 lab=GN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M17 l=8.5u w=38u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l14 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=M18 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 680 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 1480 600 0 0 {name=l16 lab=GP}
C {lab_wire.sym} 1540 600 0 0 {name=l17 lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l18 lab=PD}
C {sg13g2_pr/rhigh.sym} 2120 190 0 0 {name=R1 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 145 0 0 {name=l19 lab=RT}
C {sg13g2_pr/rhigh.sym} 2120 280 0 0 {name=R2 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 235 0 0 {name=l20 lab=RD1}
C {sg13g2_pr/rhigh.sym} 2120 370 0 0 {name=R3 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 325 0 0 {name=l21 lab=RD2}
C {sg13g2_pr/rhigh.sym} 2120 460 0 0 {name=R4 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 415 0 0 {name=l22 lab=RD3}
C {sg13g2_pr/rhigh.sym} 2120 550 0 0 {name=R5 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 505 0 0 {name=l23 lab=RD4}
C {sg13g2_pr/rhigh.sym} 2120 640 0 0 {name=R6 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 595 0 0 {name=l24 lab=VREF}
C {sg13g2_pr/rhigh.sym} 2120 730 0 0 {name=R7 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 685 0 0 {name=l25 lab=RD5}
C {sg13g2_pr/rhigh.sym} 2120 820 0 0 {name=R8 w=0.5e-6 l=29e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_wire.sym} 2120 775 0 0 {name=l26 lab=RD6}
C {sg13g2_pr/cap_cmim.sym} 2900 870 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1500 2 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1500 2 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 1500 2 0 {name=C4 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 1500 2 0 {name=C5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 1500 2 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1620 0 0 {name=C7 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1620 0 0 {name=M11 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1620 0 0 {name=l27 lab=GP}
C {lab_pin.sym} 380 1670 0 1 {name=l28 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1740 2 0 {name=M12 l=100u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1740 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 230 1785 0 0 {name=l30 lab=VSS}
C {lab_wire.sym} 300 1690 0 1 {name=l31 lab=MIDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1620 0 0 {name=M19 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1620 0 0 {name=l32 lab=SETTLEB}
C {sg13g2_pr/rhigh.sym} 560 1740 0 0 {name=R9 w=0.5e-6 l=49.66e-6 model=rhigh body=VSS spiceprefix=X b=67 m=1}
C {lab_wire.sym} 560 1695 0 0 {name=l33 lab=XN}
C {lab_pin.sym} 700 1800 0 1 {name=l34 lab=VAMP}
C {lab_wire.sym} 1300 1560 0 0 {name=l35 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=M21 l=4u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 0 {name=l36 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=M22 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1560 0 1 {name=M23 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 1560 0 1 {name=l37 lab=INP}
C {lab_wire.sym} 1620 1500 0 0 {name=l38 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1960 0 1 {name=M24 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1960 0 0 {name=M25 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1460 1760 0 0 {name=l39 lab=D1}
C {lab_wire.sym} 1700 1760 0 0 {name=l40 lab=O1}
C {sg13g2_pr/cap_cmim.sym} 1800 1670 0 0 {name=C16 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=M27 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1400 0 0 {name=l41 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1960 0 0 {name=M26 l=8u w=10.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2060 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2060 0 0 {name=l42 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 2060 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 2060 0 0 {name=l43 lab=PD}
C {sg13g2_pr/cap_cmim.sym} 2700 1500 2 0 {name=C8 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2940 1500 2 0 {name=C9 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3180 1500 2 0 {name=C10 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3420 1500 2 0 {name=C11 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3660 1500 2 0 {name=C12 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 1620 0 0 {name=C13 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1620 0 0 {name=M13 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1620 0 0 {name=l44 lab=GP}
C {lab_pin.sym} 2980 1670 0 1 {name=l45 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 1740 2 0 {name=M14 l=100u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1740 0 1 {name=l46 lab=GN}
C {lab_pin.sym} 2830 1785 0 0 {name=l47 lab=VSS}
C {lab_wire.sym} 2900 1690 0 1 {name=l48 lab=MIDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1620 0 0 {name=M20 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1620 0 0 {name=l49 lab=SETTLEB}
C {lab_pin.sym} 3300 1800 0 1 {name=l50 lab=VREF}
C {lab_pin.sym} 3760 1560 0 1 {name=l51 lab=INP}
C {lab_wire.sym} 3700 1560 0 0 {name=l52 lab=INP}
T {CONTROL} -160 -110 0 0 0.3 0.3 {}
T {power-down inverter, 1u PMOS leaks 20x less at 85 C;} -160 -70 0 0 0.2 0.2 {}
T {shortest NMOS leaks least} -160 -50 0 0 0.2 0.2 {}
T {settle inverter} 190 860 0 0 0.2 0.2 {}
T {BIAS} 460 -110 0 0 0.3 0.3 {}
T {IB sink, 100 nA} 480 880 0 0 0.2 0.2 {}
T {parks IB low} 700 560 0 0 0.2 0.2 {}
T {100 nA to the PMOS diode} 1040 840 0 0 0.2 0.2 {}
T {opens in power-down,} 1040 600 0 0 0.2 0.2 {}
T {M7 leaks 10 nA at 85 C} 1040 620 0 0 0.2 0.2 {}
T {PMOS bias diode} 900 -60 0 0 0.2 0.2 {}
T {parks PMOS gates high} 1060 -30 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR GATES} 1460 -110 0 0 0.3 0.3 {}
T {IF, 8-10 nA} 1740 60 0 0 0.2 0.2 {}
T {gate replicas at VREF:} 1740 280 0 0 0.2 0.2 {}
T {their currents cancel in VREF} 1740 300 0 0 0.2 0.2 {}
T {IF, 8-10 nA} 1740 760 0 0 0.2 0.2 {}
T {REFERENCE} 2040 -110 0 0 0.3 0.3 {}
T {divider header} 2180 10 0 0 0.2 0.2 {}
T {VREF = 3/8 VDD; 1.5M recharges INP in SETTLE} 2240 110 0 0 0.2 0.2 {}
T {VREF decoupling, 1 pF} 2940 660 0 0 0.2 0.2 {}
T {INPUT AND FEEDBACK} -100 1340 0 0 0.3 0.3 {}
T {Cin 5 units, bottom plates on the driven side} 200 1380 0 0 0.2 0.2 {}
T {Cf, gain 5} -40 1680 0 0 0.2 0.2 {}
T {M11: PMOS half, IF/89 when VAMP is low (replica: 38 fingers of 8.5u); f_hp <= 2 kHz at fast_hot} 0 1880 0 0 0.2 0.2 {}
T {M12: NMOS half, IF/89 when VAMP is high (replica 42.5u); 100u so its replica saturates at 85 C} 0 1900 0 0 0.2 0.2 {}
T {M19: only PMOS diffusion on INN, well on the far side} 0 1940 0 0 0.2 0.2 {}
T {R9: 11M across Cf in SETTLE, 4.5 us; the loop keeps its listening beta} 0 1960 0 0 0.2 0.2 {}
T {OTA} 1400 1300 0 0 0.3 0.3 {}
T {tail 450 nA: recovery from overload} 1620 1330 0 0 0.2 0.2 {}
T {within 5 us at slow_cold} 1620 1350 0 0 0.2 0.2 {}
T {input pair,} 1480 1620 0 0 0.2 0.2 {}
T {large area} 1480 1640 0 0 0.2 0.2 {}
T {for offset} 1480 1660 0 0 0.2 0.2 {}
T {load mirror,} 1380 2060 0 0 0.2 0.2 {}
T {long for offset} 1380 2080 0 0 0.2 0.2 {}
T {Miller 1 pF, loop crossover} 1960 1620 0 0 0.2 0.2 {}
T {120-160 kHz} 1960 1640 0 0 0.2 0.2 {}
T {second stage 600 nA,} 1980 1900 0 0 0.2 0.2 {}
T {ratio 2.67 to M25} 1980 1920 0 0 0.2 0.2 {}
T {output source 600 nA} 1960 1330 0 0 0.2 0.2 {}
T {parks the second} 1730 2160 0 0 0.2 0.2 {}
T {stage off} 1730 2180 0 0 0.2 0.2 {}
T {parks VAMP low} 2000 2160 0 0 0.2 0.2 {}
T {REPLICA INPUT} 2500 1340 0 0 0.3 0.3 {}
T {the replica side matches the input side} 2800 1380 0 0 0.2 0.2 {}
T {to VREF} 2660 1680 0 0 0.2 0.2 {}
T {M13, M14: the same pseudo-resistor on the replica side} 2700 1880 0 0 0.2 0.2 {}
T {M20: holds INP at VREF, matches M19 so injection cancels;} 2700 1900 0 0 0.2 0.2 {}
T {well at VREF conducts from below ground} 2700 1920 0 0 0.2 0.2 {}
