v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {* operating-point hint: the start-up loop misleads Newton from zero
.nodeset v(vgp)=0.55 v(vgn)=0.2 v(d)=0.9}
E {}
N -300 0 -80 0 {}
N -300 800 -80 800 {}
N -300 1100 120 1100 {}
N -300 2300 100 2300 {}
N -200 400 -120 400 {}
N -120 100 -120 400 {}
N -120 400 -120 700 {}
N -80 0 -80 70 {}
N -80 0 -60 0 {}
N -80 100 -60 100 {}
N -80 130 -80 400 {}
N -80 400 -80 670 {}
N -80 400 0 400 {}
N -80 700 -60 700 {}
N -80 730 -80 800 {}
N -80 800 -60 800 {}
N -60 0 -60 100 {}
N -60 0 440 0 {}
N -60 700 -60 800 {}
N -60 800 180 800 {}
N 60 1300 60 1400 {}
N 60 1300 80 1300 {}
N 60 1400 60 1500 {}
N 60 1400 80 1400 {}
N 60 1500 60 1600 {}
N 60 1500 80 1500 {}
N 60 1600 60 1700 {}
N 60 1600 80 1600 {}
N 60 1700 80 1700 {}
N 100 1820 100 2300 {}
N 100 1820 120 1820 {}
N 100 2300 620 2300 {}
N 120 1100 120 1170 {}
N 120 1100 140 1100 {}
N 120 1200 140 1200 {}
N 120 1230 120 1250 {}
N 120 1250 120 1270 {}
N 120 1300 140 1300 {}
N 120 1330 120 1350 {}
N 120 1350 120 1370 {}
N 120 1400 140 1400 {}
N 120 1430 120 1450 {}
N 120 1450 120 1470 {}
N 120 1500 140 1500 {}
N 120 1530 120 1550 {}
N 120 1550 120 1570 {}
N 120 1600 140 1600 {}
N 120 1630 120 1650 {}
N 120 1650 120 1670 {}
N 120 1700 140 1700 {}
N 120 1730 120 1760 {}
N 120 1760 120 1790 {}
N 120 1760 220 1760 {}
N 120 1850 120 1950 {}
N 120 1950 560 1950 {}
N 140 1100 140 1200 {}
N 140 1100 1520 1100 {}
N 140 1200 140 1300 {}
N 140 1300 140 1400 {}
N 140 1400 140 1500 {}
N 140 1500 140 1600 {}
N 140 1600 140 1700 {}
N 180 610 180 670 {}
N 180 610 280 610 {}
N 180 700 200 700 {}
N 180 730 180 800 {}
N 180 800 200 800 {}
N 200 700 200 800 {}
N 200 800 320 800 {}
N 220 1760 320 1760 {}
N 280 610 280 700 {}
N 280 610 320 610 {}
N 320 610 320 670 {}
N 320 610 420 610 {}
N 320 700 340 700 {}
N 320 730 320 800 {}
N 320 800 340 800 {}
N 320 1760 320 1790 {}
N 320 1760 500 1760 {}
N 340 700 340 800 {}
N 340 800 460 800 {}
N 420 610 420 700 {}
N 420 610 460 610 {}
N 440 0 440 100 {}
N 440 0 460 0 {}
N 440 100 460 100 {}
N 460 0 460 70 {}
N 460 0 2820 0 {}
N 460 130 460 280 {}
N 460 280 460 500 {}
N 460 280 860 280 {}
N 460 500 460 610 {}
N 460 610 460 670 {}
N 460 610 600 610 {}
N 460 700 480 700 {}
N 460 730 460 800 {}
N 460 800 480 800 {}
N 480 700 480 800 {}
N 480 800 600 800 {}
N 500 100 2740 100 {}
N 500 1760 500 1790 {}
N 500 1820 520 1820 {}
N 500 1850 520 1850 {}
N 520 1820 520 1850 {}
N 560 1260 560 1600 {}
N 560 1260 620 1260 {}
N 560 1600 560 1950 {}
N 600 610 600 740 {}
N 600 800 920 800 {}
N 620 1260 620 1290 {}
N 620 1350 620 1365 {}
N 620 1365 620 1380 {}
N 620 1440 620 1455 {}
N 620 1455 620 1470 {}
N 620 1530 620 1545 {}
N 620 1545 620 1560 {}
N 620 1620 620 1635 {}
N 620 1635 620 1650 {}
N 620 1710 620 1725 {}
N 620 1725 620 1740 {}
N 620 1800 620 2300 {}
N 620 2300 1460 2300 {}
N 860 280 860 400 {}
N 860 280 980 280 {}
N 900 340 900 370 {}
N 900 340 1020 340 {}
N 900 400 920 400 {}
N 900 430 900 460 {}
N 900 460 1020 460 {}
N 920 400 920 800 {}
N 920 800 1040 800 {}
N 980 280 980 400 {}
N 980 280 1100 280 {}
N 1020 340 1020 370 {}
N 1020 340 1140 340 {}
N 1020 400 1040 400 {}
N 1020 430 1020 460 {}
N 1020 460 1140 460 {}
N 1040 400 1040 800 {}
N 1040 800 1160 800 {}
N 1100 280 1100 400 {}
N 1100 280 1220 280 {}
N 1140 340 1140 370 {}
N 1140 340 1260 340 {}
N 1140 400 1160 400 {}
N 1140 430 1140 460 {}
N 1140 460 1260 460 {}
N 1160 400 1160 800 {}
N 1160 800 1280 800 {}
N 1220 280 1220 400 {}
N 1220 280 1340 280 {}
N 1260 340 1260 370 {}
N 1260 340 1380 340 {}
N 1260 400 1280 400 {}
N 1260 430 1260 460 {}
N 1260 460 1380 460 {}
N 1280 400 1280 800 {}
N 1280 800 1400 800 {}
N 1340 280 1340 400 {}
N 1340 280 1460 280 {}
N 1380 340 1380 370 {}
N 1380 340 1500 340 {}
N 1380 400 1400 400 {}
N 1380 430 1380 460 {}
N 1380 460 1500 460 {}
N 1400 400 1400 800 {}
N 1400 800 1520 800 {}
N 1460 280 1460 400 {}
N 1460 280 1580 280 {}
N 1460 1300 1460 1400 {}
N 1460 1300 1480 1300 {}
N 1460 1400 1460 1500 {}
N 1460 1400 1480 1400 {}
N 1460 1500 1460 1600 {}
N 1460 1500 1480 1500 {}
N 1460 1600 1460 2300 {}
N 1460 1600 1480 1600 {}
N 1460 2300 1820 2300 {}
N 1500 340 1500 370 {}
N 1500 340 1620 340 {}
N 1500 400 1520 400 {}
N 1500 430 1500 460 {}
N 1500 460 1620 460 {}
N 1520 400 1520 800 {}
N 1520 800 1640 800 {}
N 1520 1100 1520 1170 {}
N 1520 1100 1540 1100 {}
N 1520 1200 1540 1200 {}
N 1520 1230 1520 1250 {}
N 1520 1250 1520 1270 {}
N 1520 1300 1540 1300 {}
N 1520 1330 1520 1350 {}
N 1520 1350 1520 1370 {}
N 1520 1400 1540 1400 {}
N 1520 1430 1520 1450 {}
N 1520 1450 1520 1470 {}
N 1520 1500 1540 1500 {}
N 1520 1530 1520 1550 {}
N 1520 1550 1520 1570 {}
N 1520 1600 1540 1600 {}
N 1520 1630 1640 1630 {}
N 1540 1100 1540 1200 {}
N 1540 1100 1740 1100 {}
N 1540 1200 1540 1300 {}
N 1540 1300 1540 1400 {}
N 1540 1400 1540 1500 {}
N 1540 1500 1540 1600 {}
N 1580 280 1580 400 {}
N 1580 280 1700 280 {}
N 1620 340 1620 370 {}
N 1620 340 1740 340 {}
N 1620 400 1640 400 {}
N 1620 430 1620 460 {}
N 1620 460 1740 460 {}
N 1640 400 1640 800 {}
N 1640 800 1760 800 {}
N 1640 1630 1760 1630 {}
N 1700 280 1700 400 {}
N 1700 280 1820 280 {}
N 1740 340 1740 370 {}
N 1740 340 1860 340 {}
N 1740 400 1760 400 {}
N 1740 430 1740 460 {}
N 1740 460 1860 460 {}
N 1740 1100 1740 1200 {}
N 1740 1100 1980 1100 {}
N 1740 1200 1740 1300 {}
N 1740 1200 1760 1200 {}
N 1740 1300 1740 1400 {}
N 1740 1300 1760 1300 {}
N 1740 1400 1740 1500 {}
N 1740 1400 1760 1400 {}
N 1740 1500 1740 1600 {}
N 1740 1500 1760 1500 {}
N 1740 1600 1760 1600 {}
N 1760 400 1760 800 {}
N 1760 800 1880 800 {}
N 1760 1170 1860 1170 {}
N 1760 1230 1760 1250 {}
N 1760 1250 1760 1270 {}
N 1760 1330 1760 1350 {}
N 1760 1350 1760 1370 {}
N 1760 1430 1760 1450 {}
N 1760 1450 1760 1470 {}
N 1760 1530 1760 1550 {}
N 1760 1550 1760 1570 {}
N 1800 1200 1820 1200 {}
N 1800 1300 1820 1300 {}
N 1800 1400 1820 1400 {}
N 1800 1500 1820 1500 {}
N 1800 1600 1820 1600 {}
N 1820 280 1820 400 {}
N 1820 280 1940 280 {}
N 1820 1200 1820 1300 {}
N 1820 1300 1820 1400 {}
N 1820 1400 1820 1500 {}
N 1820 1500 1820 1600 {}
N 1820 1600 1820 2300 {}
N 1820 2300 1900 2300 {}
N 1860 340 1860 370 {}
N 1860 340 1980 340 {}
N 1860 400 1880 400 {}
N 1860 430 1860 460 {}
N 1860 460 1980 460 {}
N 1860 1170 1960 1170 {}
N 1880 400 1880 800 {}
N 1880 800 2000 800 {}
N 1900 1200 1900 1300 {}
N 1900 1200 1920 1200 {}
N 1900 1300 1900 1400 {}
N 1900 1300 1920 1300 {}
N 1900 1400 1900 1500 {}
N 1900 1400 1920 1400 {}
N 1900 1500 1900 1600 {}
N 1900 1500 1920 1500 {}
N 1900 1600 1900 2300 {}
N 1900 1600 1920 1600 {}
N 1900 2300 2260 2300 {}
N 1940 280 1940 400 {}
N 1940 280 2060 280 {}
N 1960 1200 1980 1200 {}
N 1960 1230 1960 1250 {}
N 1960 1250 1960 1270 {}
N 1960 1300 1980 1300 {}
N 1960 1330 1960 1350 {}
N 1960 1350 1960 1370 {}
N 1960 1400 1980 1400 {}
N 1960 1430 1960 1450 {}
N 1960 1450 1960 1470 {}
N 1960 1500 1980 1500 {}
N 1960 1530 1960 1550 {}
N 1960 1550 1960 1570 {}
N 1960 1600 1980 1600 {}
N 1960 1630 2080 1630 {}
N 1980 340 1980 370 {}
N 1980 340 2100 340 {}
N 1980 400 2000 400 {}
N 1980 430 1980 460 {}
N 1980 460 2100 460 {}
N 1980 1100 1980 1200 {}
N 1980 1100 2180 1100 {}
N 1980 1200 1980 1300 {}
N 1980 1300 1980 1400 {}
N 1980 1400 1980 1500 {}
N 1980 1500 1980 1600 {}
N 2000 400 2000 800 {}
N 2000 800 2120 800 {}
N 2060 280 2060 400 {}
N 2060 280 2180 280 {}
N 2080 1630 2200 1630 {}
N 2100 340 2100 370 {}
N 2100 340 2220 340 {}
N 2100 400 2120 400 {}
N 2100 430 2100 460 {}
N 2100 460 2220 460 {}
N 2120 400 2120 800 {}
N 2120 800 2240 800 {}
N 2180 280 2180 400 {}
N 2180 280 2300 280 {}
N 2180 1100 2180 1500 {}
N 2180 1100 2620 1100 {}
N 2180 1500 2180 1600 {}
N 2180 1500 2200 1500 {}
N 2180 1600 2200 1600 {}
N 2200 1420 2200 1470 {}
N 2200 1420 2340 1420 {}
N 2200 1530 2200 1550 {}
N 2200 1550 2200 1570 {}
N 2200 1550 2380 1550 {}
N 2220 340 2220 370 {}
N 2220 340 2340 340 {}
N 2220 400 2240 400 {}
N 2220 430 2220 460 {}
N 2220 460 2340 460 {}
N 2240 400 2240 800 {}
N 2240 800 2360 800 {}
N 2240 1600 2260 1600 {}
N 2260 1200 2260 1600 {}
N 2260 1600 2260 2300 {}
N 2260 2300 2380 2300 {}
N 2300 280 2300 400 {}
N 2300 280 2420 280 {}
N 2340 340 2340 370 {}
N 2340 340 2460 340 {}
N 2340 400 2360 400 {}
N 2340 430 2340 460 {}
N 2340 460 2460 460 {}
N 2360 400 2360 800 {}
N 2360 800 2480 800 {}
N 2380 1550 2380 2240 {}
N 2380 2300 2620 2300 {}
N 2420 280 2420 400 {}
N 2420 280 2540 280 {}
N 2460 340 2460 370 {}
N 2460 340 2580 340 {}
N 2460 400 2480 400 {}
N 2460 430 2460 460 {}
N 2460 460 2580 460 {}
N 2480 400 2480 800 {}
N 2480 800 2600 800 {}
N 2500 1600 2580 1600 {}
N 2540 280 2540 400 {}
N 2540 280 2660 280 {}
N 2580 340 2580 370 {}
N 2580 340 2700 340 {}
N 2580 400 2600 400 {}
N 2580 430 2580 460 {}
N 2580 460 2700 460 {}
N 2580 1200 2580 1600 {}
N 2580 1600 2580 2000 {}
N 2600 400 2600 800 {}
N 2600 800 2720 800 {}
N 2620 1100 2620 1170 {}
N 2620 1100 2640 1100 {}
N 2620 1200 2640 1200 {}
N 2620 1230 2620 1500 {}
N 2620 1500 2620 1970 {}
N 2620 1500 2740 1500 {}
N 2620 2000 2640 2000 {}
N 2620 2030 2620 2300 {}
N 2620 2300 2640 2300 {}
N 2640 1100 2640 1200 {}
N 2640 1100 2740 1100 {}
N 2640 2000 2640 2300 {}
N 2640 2300 3220 2300 {}
N 2660 280 2660 400 {}
N 2700 340 2700 370 {}
N 2700 340 2820 340 {}
N 2700 400 2720 400 {}
N 2700 430 2700 460 {}
N 2700 460 2760 460 {}
N 2720 400 2720 800 {}
N 2720 800 2820 800 {}
N 2740 100 2740 170 {}
N 2740 100 2780 100 {}
N 2740 170 2820 170 {}
N 2740 1100 2740 1270 {}
N 2740 1100 3220 1100 {}
N 2740 1330 2740 1500 {}
N 2740 1500 2860 1500 {}
N 2760 460 2820 460 {}
N 2820 0 2820 70 {}
N 2820 0 2840 0 {}
N 2820 100 2840 100 {}
N 2820 130 2820 170 {}
N 2820 170 2820 190 {}
N 2820 190 2820 260 {}
N 2820 190 2980 190 {}
N 2820 260 2820 340 {}
N 2820 460 2820 490 {}
N 2820 550 2820 565 {}
N 2820 565 2820 580 {}
N 2820 640 2820 670 {}
N 2820 670 2820 690 {}
N 2820 720 2840 720 {}
N 2820 750 2820 800 {}
N 2820 800 2840 800 {}
N 2840 0 2840 100 {}
N 2840 0 2980 0 {}
N 2840 720 2840 800 {}
N 2840 800 3320 800 {}
N 2860 1500 2980 1500 {}
N 2980 0 2980 70 {}
N 2980 0 3000 0 {}
N 2980 100 3000 100 {}
N 2980 130 2980 190 {}
N 2980 190 3080 190 {}
N 2980 1500 3180 1500 {}
N 3000 0 3000 100 {}
N 3000 0 3320 0 {}
N 3080 190 3080 220 {}
N 3080 190 3280 190 {}
N 3180 1200 3180 1500 {}
N 3180 1500 3180 1920 {}
N 3220 1100 3220 1170 {}
N 3220 1100 3240 1100 {}
N 3220 1200 3240 1200 {}
N 3220 1230 3220 1300 {}
N 3220 1300 3220 1700 {}
N 3220 1300 3380 1300 {}
N 3220 1700 3220 1890 {}
N 3220 1700 3300 1700 {}
N 3220 1920 3240 1920 {}
N 3220 1950 3220 1990 {}
N 3220 1990 3220 2010 {}
N 3220 2040 3240 2040 {}
N 3220 2070 3220 2300 {}
N 3220 2300 3240 2300 {}
N 3240 1100 3240 1200 {}
N 3240 1100 3380 1100 {}
N 3240 1920 3240 2040 {}
N 3240 2040 3240 2300 {}
N 3240 2300 3320 2300 {}
N 3280 100 3280 190 {}
N 3280 190 3500 190 {}
N 3300 1700 3320 1700 {}
N 3320 0 3320 70 {}
N 3320 0 3340 0 {}
N 3320 100 3340 100 {}
N 3320 130 3320 400 {}
N 3320 400 3320 740 {}
N 3320 400 3400 400 {}
N 3320 800 3540 800 {}
N 3320 1700 3320 2240 {}
N 3320 1700 3440 1700 {}
N 3320 2300 3720 2300 {}
N 3340 0 3340 100 {}
N 3340 0 3540 0 {}
N 3380 1100 3380 1170 {}
N 3380 1100 3400 1100 {}
N 3380 1200 3400 1200 {}
N 3380 1230 3380 1300 {}
N 3400 1100 3400 1200 {}
N 3400 1100 3720 1100 {}
N 3500 100 3500 190 {}
N 3500 190 3720 190 {}
N 3540 0 3540 70 {}
N 3540 0 3560 0 {}
N 3540 100 3560 100 {}
N 3540 130 3540 400 {}
N 3540 400 3540 740 {}
N 3540 400 3620 400 {}
N 3540 800 3760 800 {}
N 3560 0 3560 100 {}
N 3560 0 3760 0 {}
N 3600 1600 3680 1600 {}
N 3680 1300 3680 1600 {}
N 3680 1600 3680 2000 {}
N 3720 100 3720 190 {}
N 3720 190 3940 190 {}
N 3720 1100 3720 1170 {}
N 3720 1100 3740 1100 {}
N 3720 1200 3740 1200 {}
N 3720 1230 3720 1250 {}
N 3720 1250 3720 1270 {}
N 3720 1300 3740 1300 {}
N 3720 1330 3720 1700 {}
N 3720 1700 3720 1970 {}
N 3720 1700 3920 1700 {}
N 3720 2000 3740 2000 {}
N 3720 2030 3720 2300 {}
N 3720 2300 3740 2300 {}
N 3740 1100 3740 1200 {}
N 3740 1100 4500 1100 {}
N 3740 1200 3740 1300 {}
N 3740 2000 3740 2300 {}
N 3740 2300 3920 2300 {}
N 3760 0 3760 70 {}
N 3760 0 3780 0 {}
N 3760 100 3780 100 {}
N 3760 130 3760 400 {}
N 3760 400 3760 740 {}
N 3760 400 3840 400 {}
N 3760 800 3980 800 {}
N 3780 0 3780 100 {}
N 3780 0 3980 0 {}
N 3920 1700 3920 1970 {}
N 3920 1700 4040 1700 {}
N 3920 2000 3940 2000 {}
N 3920 2030 3920 2300 {}
N 3920 2300 3940 2300 {}
N 3940 100 3940 190 {}
N 3940 190 4160 190 {}
N 3940 2000 3940 2300 {}
N 3940 2300 4040 2300 {}
N 3980 0 3980 70 {}
N 3980 0 4000 0 {}
N 3980 100 4000 100 {}
N 3980 130 3980 400 {}
N 3980 400 3980 740 {}
N 3980 400 4060 400 {}
N 3980 800 4200 800 {}
N 4000 0 4000 100 {}
N 4000 0 4200 0 {}
N 4040 1700 4040 2240 {}
N 4040 1700 4160 1700 {}
N 4040 2300 4500 2300 {}
N 4160 100 4160 190 {}
N 4200 0 4200 70 {}
N 4200 0 4220 0 {}
N 4200 100 4220 100 {}
N 4200 130 4200 400 {}
N 4200 400 4200 740 {}
N 4200 400 4280 400 {}
N 4200 800 4500 800 {}
N 4220 0 4220 100 {}
N 4220 0 4500 0 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 400 0 0 {name=p3 lab=PD}
C {opin.sym} 3400 400 0 0 {name=p4 lab=IB_DET}
C {opin.sym} 3620 400 0 0 {name=p5 lab=IB_AMP}
C {opin.sym} 3840 400 0 0 {name=p6 lab=IB_CMP}
C {opin.sym} 4060 400 0 0 {name=p7 lab=IB_DLS}
C {opin.sym} 4280 400 0 0 {name=p8 lab=IB_DLL}
C {opin.sym} 4160 1700 0 0 {name=p9 lab=BIAS_OK}
C {lab_pin.sym} -300 1100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -300 2300 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MIP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 400 0 1 {name=l3 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 1 {name=M3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=M4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2820 260 0 0 {name=l4 lab=vgp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 100 0 0 {name=MPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 100 0 0 {name=l5 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 700 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 700 0 0 {name=l6 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 700 0 0 {name=M1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 460 500 0 0 {name=l7 lab=vgn}
C {sg13g2_pr/cap_cpara.sym} 600 770 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=M2_1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M2_2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=M2_3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M2_4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=M2_5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=M2_6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M2_7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M2_8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 400 0 0 {name=M2_9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=M2_10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=M2_11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M2_12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 400 0 0 {name=M2_13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 400 0 0 {name=M2_14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=M2_15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M2_16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2760 460 0 0 {name=l8 lab=vr}
C {sg13g2_pr/rhigh.sym} 2820 520 0 0 {name=R1A w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2820 610 0 0 {name=R1B w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 565 0 0 {name=l9 lab=vrm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 720 0 0 {name=l10 lab=pdb}
C {lab_wire.sym} 2820 670 0 0 {name=l11 lab=vrs}
C {sg13g2_pr/cap_cpara.sym} 3080 250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3080 280 3 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=MO_DET l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3320 770 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 100 0 0 {name=MO_AMP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3540 770 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 100 0 0 {name=MO_CMP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3760 770 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 100 0 0 {name=MO_DLS l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3980 770 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 100 0 0 {name=MO_DLL l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4200 770 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MPD l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1200 0 0 {name=l13 lab=vgp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MPC1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 1250 0 0 {name=l14 lab=dc0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPC2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 1350 0 0 {name=l15 lab=dc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 0 0 {name=MPC3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 1450 0 0 {name=l16 lab=dc2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MPC4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 1550 0 0 {name=l17 lab=dc3}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=MPC5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 1650 0 0 {name=l18 lab=dc4}
C {lab_pin.sym} 60 1700 3 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1820 0 1 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1820 0 1 {name=l20 lab=vgn}
C {lab_wire.sym} 220 1760 0 0 {name=l21 lab=d}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=CD model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1850 3 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1820 0 0 {name=MNDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1820 0 0 {name=l23 lab=PD}
C {lab_pin.sym} 500 1850 3 0 {name=l24 lab=VSS}
C {lab_wire.sym} 560 1600 0 0 {name=l25 lab=vd}
C {sg13g2_pr/rhigh.sym} 620 1320 0 0 {name=RD1 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 620 1410 0 0 {name=RD2 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 1365 0 0 {name=l26 lab=vd1}
C {sg13g2_pr/rhigh.sym} 620 1500 0 0 {name=RD3 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 1455 0 0 {name=l27 lab=vd2}
C {sg13g2_pr/rhigh.sym} 620 1590 0 0 {name=RD4 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 1545 0 0 {name=l28 lab=vd3}
C {sg13g2_pr/rhigh.sym} 620 1680 0 0 {name=RD5 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 1635 0 0 {name=l29 lab=vd4}
C {sg13g2_pr/rhigh.sym} 620 1770 0 0 {name=RD6 w=0.5e-6 l=110u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 1725 0 0 {name=l30 lab=vd5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MSP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l31 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1520 1250 0 0 {name=l32 lab=s100}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1520 1350 0 0 {name=l33 lab=s101}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1520 1450 0 0 {name=l34 lab=s102}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1520 1550 0 0 {name=l35 lab=s103}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1600 2 0 {name=MS5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1640 1630 0 0 {name=l36 lab=s104}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1500 2 0 {name=MS6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1760 1550 0 0 {name=l37 lab=s105}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1400 2 0 {name=MS7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1760 1450 0 0 {name=l38 lab=s106}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1300 2 0 {name=MS8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1760 1350 0 0 {name=l39 lab=s107}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1200 2 0 {name=MS9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1760 1250 0 0 {name=l40 lab=s108}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1200 0 0 {name=MS10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1860 1170 0 0 {name=l41 lab=s109}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1300 0 0 {name=MS11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1960 1250 0 0 {name=l42 lab=s110}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1400 0 0 {name=MS12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1960 1350 0 0 {name=l43 lab=s111}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1500 0 0 {name=MS13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1960 1450 0 0 {name=l44 lab=s112}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1600 0 0 {name=MS14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1960 1550 0 0 {name=l45 lab=s113}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1600 2 0 {name=MS15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2080 1630 0 0 {name=l46 lab=s114}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1500 2 0 {name=MSW l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1500 0 1 {name=l47 lab=sun}
C {lab_wire.sym} 2200 1550 0 0 {name=l48 lab=s1}
C {lab_pin.sym} 2340 1420 0 1 {name=l49 lab=vgn}
C {sg13g2_pr/cap_cpara.sym} 2380 2270 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=MT1P l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1600 0 0 {name=l50 lab=d}
C {sg13g2_pr/cap_cmim.sym} 2740 1300 0 0 {name=CNOK model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2860 1500 0 0 {name=l51 lab=nok}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=MA1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1200 0 0 {name=MA2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1200 0 0 {name=l52 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1920 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2040 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 2040 0 0 {name=l53 lab=pdb}
C {lab_wire.sym} 3220 1990 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 3440 1700 0 1 {name=l55 lab=sun}
C {lab_wire.sym} 3300 1700 0 0 {name=l56 lab=sun}
C {sg13g2_pr/cap_cpara.sym} 3320 2270 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1200 0 0 {name=MB1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 1200 0 0 {name=l57 lab=nok}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1300 0 0 {name=MB2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3720 1250 0 0 {name=l58 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2000 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 2000 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 2000 0 0 {name=l59 lab=nok}
C {lab_pin.sym} 3600 1600 0 0 {name=l60 lab=PD}
C {sg13g2_pr/cap_cpara.sym} 4040 2270 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
T {PD INVERTER} -160 -90 0 0 0.3 0.3 {}
T {pdb for the park switches} -160 860 0 0 0.2 0.2 {}
T {unit 0.5u/10u, strong inversion} 300 -70 0 0 0.2 0.2 {}
T {diode; VSG near 0.55 V} 2700 -40 0 0 0.2 0.2 {}
T {park} 2960 30 0 0 0.2 0.2 {}
T {park} 120 770 0 0 0.2 0.2 {}
T {wire} 540 690 0 0 0.2 0.2 {}
T {diode, unit 2u/1u, weak inversion: two units} 200 860 0 0 0.2 0.2 {}
T {M2, K = 8: 16 units} 880 200 0 0 0.2 0.2 {}
T {R = 2 units, about 700k} 2960 460 0 0 0.2 0.2 {}
T {opens R in PD: M2 leaks at VGS = 0} 2920 760 0 0 0.2 0.2 {}
T {wire} 3120 290 0 0 0.2 0.2 {}
T {OUTPUTS} 3240 -90 0 0 0.3 0.3 {}
T {one unit each, 100 nA; L=10u holds it within 1.5%} 3240 -50 0 0 0.2 0.2 {}
T {long lines to the blocks} 3360 860 0 0 0.2 0.2 {}
T {CORE} 100 -120 0 0 0.3 0.3 {}
T {DETECTOR} 40 1010 0 0 0.3 0.3 {}
T {copy, 0.3 unit} 240 1180 0 0 0.2 0.2 {}
T {throttles the copy} 240 1480 0 0 0.2 0.2 {}
T {below about 0.8 V} 240 1500 0 0 0.2 0.2 {}
T {MND: replica of M2, half the diode width} 240 1980 0 0 0.2 0.2 {}
T {holds d low} 260 1700 0 0 0.2 0.2 {}
T {on fast ramps} 260 1720 0 0 0.2 0.2 {}
T {park} 540 1700 0 0 0.2 0.2 {}
T {RD = 3R: the copy wins above about 0.3 IREF} 740 1210 0 0 0.2 0.2 {}
T {START-UP} 1400 1010 0 0 0.3 0.3 {}
T {150u in series: about 30 nA into vgn} 1400 1040 0 0 0.2 0.2 {}
T {MSP: no gate leakage in the chain in PD} 1400 1060 0 0 0.2 0.2 {}
T {switch at vgn:} 2260 1360 0 0 0.2 0.2 {}
T {no channel charge kick} 2260 1380 0 0 0.2 0.2 {}
T {OK INVERTER} 2540 1010 0 0 0.3 0.3 {}
T {long: d may sit 0.3 V below VDD} 2660 1110 0 0 0.2 0.2 {}
T {the start-up loop gives the hysteresis} 2660 2060 0 0 0.2 0.2 {}
T {nok follows VDD up:} 2780 1280 0 0 0.2 0.2 {}
T {BIAS_OK low on ramps} 2780 1300 0 0 0.2 0.2 {}
T {GATES} 3140 1010 0 0 0.3 0.3 {}
T {sun = nok nand pdb} 3160 1060 0 0 0.2 0.2 {}
T {BIAS_OK = nok nor PD} 3660 1060 0 0 0.2 0.2 {}
T {node} 3340 2180 0 0 0.2 0.2 {}
T {node} 4060 2180 0 0 0.2 0.2 {}
T {node} 2400 2180 0 0 0.2 0.2 {}
