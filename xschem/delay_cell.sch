v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 0 1980 0 {}
N -200 700 120 700 {}
N -200 950 1120 950 {}
N -200 1700 200 1700 {}
N 0 530 120 530 {}
N 120 530 120 570 {}
N 120 530 180 530 {}
N 120 600 140 600 {}
N 120 630 120 700 {}
N 120 700 140 700 {}
N 140 600 140 700 {}
N 140 700 220 700 {}
N 180 530 180 600 {}
N 180 530 220 530 {}
N 200 1500 200 1700 {}
N 200 1500 220 1500 {}
N 200 1700 220 1700 {}
N 220 530 220 570 {}
N 220 530 300 530 {}
N 220 600 240 600 {}
N 220 630 220 700 {}
N 220 700 240 700 {}
N 220 1140 220 1170 {}
N 220 1140 300 1140 {}
N 220 1230 220 1380 {}
N 220 1380 220 1440 {}
N 220 1440 220 1470 {}
N 220 1440 300 1440 {}
N 220 1530 220 1700 {}
N 220 1700 380 1700 {}
N 240 600 240 700 {}
N 240 700 340 700 {}
N 260 1500 300 1500 {}
N 300 530 300 600 {}
N 300 530 340 530 {}
N 300 1060 300 1140 {}
N 300 1140 380 1140 {}
N 300 1440 300 1500 {}
N 300 1500 340 1500 {}
N 340 530 340 570 {}
N 340 530 420 530 {}
N 340 600 360 600 {}
N 340 630 340 700 {}
N 340 700 360 700 {}
N 360 600 360 700 {}
N 360 700 460 700 {}
N 380 1140 380 1170 {}
N 380 1230 380 1350 {}
N 380 1350 380 1400 {}
N 380 1350 500 1350 {}
N 380 1400 380 1470 {}
N 380 1500 400 1500 {}
N 380 1530 380 1700 {}
N 380 1700 400 1700 {}
N 400 1500 400 1700 {}
N 400 1700 540 1700 {}
N 420 530 420 600 {}
N 420 530 460 530 {}
N 460 530 460 570 {}
N 460 530 540 530 {}
N 460 600 480 600 {}
N 460 630 460 700 {}
N 460 700 480 700 {}
N 480 600 480 700 {}
N 480 700 580 700 {}
N 500 1350 500 1500 {}
N 500 1350 660 1350 {}
N 540 530 540 600 {}
N 540 530 580 530 {}
N 540 1280 540 1470 {}
N 540 1280 600 1280 {}
N 540 1500 560 1500 {}
N 540 1530 540 1700 {}
N 540 1700 560 1700 {}
N 560 1500 560 1700 {}
N 560 1700 660 1700 {}
N 580 530 580 570 {}
N 580 530 660 530 {}
N 580 600 600 600 {}
N 580 630 580 700 {}
N 580 700 600 700 {}
N 600 600 600 700 {}
N 600 700 700 700 {}
N 600 1280 800 1280 {}
N 660 530 660 600 {}
N 660 530 700 530 {}
N 660 1350 660 1470 {}
N 660 1500 680 1500 {}
N 660 1530 660 1700 {}
N 660 1700 680 1700 {}
N 680 1500 680 1700 {}
N 680 1700 800 1700 {}
N 700 530 700 570 {}
N 700 530 780 530 {}
N 700 600 720 600 {}
N 700 630 700 700 {}
N 700 700 720 700 {}
N 720 600 720 700 {}
N 720 700 820 700 {}
N 780 530 780 600 {}
N 780 530 820 530 {}
N 800 1280 800 1470 {}
N 800 1280 880 1280 {}
N 800 1500 820 1500 {}
N 800 1530 800 1700 {}
N 800 1700 820 1700 {}
N 820 530 820 570 {}
N 820 530 900 530 {}
N 820 600 840 600 {}
N 820 630 820 700 {}
N 820 700 840 700 {}
N 820 1500 820 1700 {}
N 820 1700 1120 1700 {}
N 840 600 840 700 {}
N 840 700 940 700 {}
N 900 530 900 600 {}
N 900 530 940 530 {}
N 940 530 940 570 {}
N 940 530 1020 530 {}
N 940 600 960 600 {}
N 940 630 940 700 {}
N 940 700 960 700 {}
N 960 600 960 700 {}
N 960 700 1060 700 {}
N 1020 530 1020 600 {}
N 1020 530 1060 530 {}
N 1020 1440 1080 1440 {}
N 1060 530 1060 570 {}
N 1060 530 1140 530 {}
N 1060 600 1080 600 {}
N 1060 630 1060 700 {}
N 1060 700 1080 700 {}
N 1080 600 1080 700 {}
N 1080 700 1180 700 {}
N 1080 1080 1080 1440 {}
N 1080 1440 1080 1560 {}
N 1120 950 1120 1050 {}
N 1120 950 1140 950 {}
N 1120 1080 1140 1080 {}
N 1120 1110 1120 1320 {}
N 1120 1320 1120 1530 {}
N 1120 1320 1160 1320 {}
N 1120 1560 1140 1560 {}
N 1120 1590 1120 1700 {}
N 1120 1700 1140 1700 {}
N 1140 530 1140 600 {}
N 1140 530 1180 530 {}
N 1140 950 1140 1080 {}
N 1140 950 1320 950 {}
N 1140 1560 1140 1700 {}
N 1140 1700 1320 1700 {}
N 1180 530 1180 570 {}
N 1180 530 1260 530 {}
N 1180 600 1200 600 {}
N 1180 630 1180 700 {}
N 1180 700 1200 700 {}
N 1200 600 1200 700 {}
N 1200 700 1300 700 {}
N 1220 1440 1280 1440 {}
N 1260 530 1260 600 {}
N 1260 530 1300 530 {}
N 1280 1080 1280 1440 {}
N 1280 1440 1280 1560 {}
N 1300 530 1300 570 {}
N 1300 530 1380 530 {}
N 1300 600 1320 600 {}
N 1300 630 1300 700 {}
N 1300 700 1320 700 {}
N 1320 600 1320 700 {}
N 1320 700 1420 700 {}
N 1320 950 1320 1050 {}
N 1320 950 1340 950 {}
N 1320 1080 1340 1080 {}
N 1320 1110 1320 1320 {}
N 1320 1320 1320 1530 {}
N 1320 1320 1360 1320 {}
N 1320 1560 1340 1560 {}
N 1320 1590 1320 1700 {}
N 1320 1700 1340 1700 {}
N 1340 950 1340 1080 {}
N 1340 950 1520 950 {}
N 1340 1560 1340 1700 {}
N 1340 1700 1520 1700 {}
N 1380 530 1380 600 {}
N 1380 530 1420 530 {}
N 1420 530 1420 570 {}
N 1420 530 1500 530 {}
N 1420 600 1440 600 {}
N 1420 630 1420 700 {}
N 1420 700 1440 700 {}
N 1420 1440 1480 1440 {}
N 1440 600 1440 700 {}
N 1440 700 1540 700 {}
N 1480 1080 1480 1440 {}
N 1480 1440 1480 1560 {}
N 1500 530 1500 600 {}
N 1500 530 1540 530 {}
N 1520 950 1520 1050 {}
N 1520 950 1540 950 {}
N 1520 1080 1540 1080 {}
N 1520 1110 1520 1320 {}
N 1520 1320 1520 1530 {}
N 1520 1320 1560 1320 {}
N 1520 1560 1540 1560 {}
N 1520 1590 1520 1700 {}
N 1520 1700 1540 1700 {}
N 1540 530 1540 570 {}
N 1540 530 1620 530 {}
N 1540 600 1560 600 {}
N 1540 630 1540 700 {}
N 1540 700 1560 700 {}
N 1540 950 1540 1080 {}
N 1540 950 1720 950 {}
N 1540 1560 1540 1700 {}
N 1540 1700 1720 1700 {}
N 1560 600 1560 700 {}
N 1560 700 1660 700 {}
N 1620 530 1620 600 {}
N 1620 530 1660 530 {}
N 1620 1440 1680 1440 {}
N 1660 530 1660 570 {}
N 1660 530 1740 530 {}
N 1660 600 1680 600 {}
N 1660 630 1660 700 {}
N 1660 700 1680 700 {}
N 1680 600 1680 700 {}
N 1680 700 1780 700 {}
N 1680 1080 1680 1440 {}
N 1680 1440 1680 1560 {}
N 1720 950 1720 1050 {}
N 1720 950 1740 950 {}
N 1720 1080 1740 1080 {}
N 1720 1110 1720 1320 {}
N 1720 1320 1720 1530 {}
N 1720 1320 1760 1320 {}
N 1720 1560 1740 1560 {}
N 1720 1590 1720 1700 {}
N 1720 1700 1740 1700 {}
N 1740 530 1740 600 {}
N 1740 530 1780 530 {}
N 1740 950 1740 1080 {}
N 1740 950 1920 950 {}
N 1740 1560 1740 1700 {}
N 1740 1700 1920 1700 {}
N 1780 530 1780 570 {}
N 1780 530 1940 530 {}
N 1780 600 1800 600 {}
N 1780 630 1780 700 {}
N 1780 700 1800 700 {}
N 1800 600 1800 700 {}
N 1800 700 1980 700 {}
N 1820 1440 1880 1440 {}
N 1880 1080 1880 1440 {}
N 1880 1440 1880 1560 {}
N 1920 950 1920 1050 {}
N 1920 950 1940 950 {}
N 1920 1080 1940 1080 {}
N 1920 1110 1920 1320 {}
N 1920 1320 1920 1530 {}
N 1920 1320 1960 1320 {}
N 1920 1560 1940 1560 {}
N 1920 1590 1920 1700 {}
N 1920 1700 1940 1700 {}
N 1940 60 1940 140 {}
N 1940 140 1940 220 {}
N 1940 220 1940 300 {}
N 1940 300 1980 300 {}
N 1940 480 1940 530 {}
N 1940 950 1940 1080 {}
N 1940 950 4960 950 {}
N 1940 1560 1940 1700 {}
N 1940 1700 2180 1700 {}
N 1980 0 1980 30 {}
N 1980 0 2000 0 {}
N 1980 60 2000 60 {}
N 1980 90 1980 100 {}
N 1980 100 1980 110 {}
N 1980 140 2000 140 {}
N 1980 170 1980 180 {}
N 1980 180 1980 190 {}
N 1980 220 2000 220 {}
N 1980 250 1980 300 {}
N 1980 300 1980 400 {}
N 1980 300 2120 300 {}
N 1980 400 1980 450 {}
N 1980 510 1980 535 {}
N 1980 535 1980 560 {}
N 1980 590 2000 590 {}
N 1980 620 1980 700 {}
N 1980 700 2000 700 {}
N 2000 0 2000 60 {}
N 2000 0 2120 0 {}
N 2000 60 2000 140 {}
N 2000 140 2000 220 {}
N 2000 590 2000 700 {}
N 2000 700 4600 700 {}
N 2080 1060 2300 1060 {}
N 2120 0 2120 30 {}
N 2120 0 2140 0 {}
N 2120 60 2140 60 {}
N 2120 90 2120 300 {}
N 2120 300 2220 300 {}
N 2140 0 2140 60 {}
N 2140 0 2260 0 {}
N 2180 1150 2180 1165 {}
N 2180 1150 2260 1150 {}
N 2180 1225 2180 1240 {}
N 2180 1240 2180 1255 {}
N 2180 1240 2260 1240 {}
N 2180 1315 2180 1330 {}
N 2180 1330 2180 1345 {}
N 2180 1330 2260 1330 {}
N 2180 1405 2180 1420 {}
N 2180 1420 2180 1435 {}
N 2180 1420 2260 1420 {}
N 2180 1495 2180 1510 {}
N 2180 1510 2180 1525 {}
N 2180 1510 2260 1510 {}
N 2180 1585 2180 1600 {}
N 2180 1600 2180 1620 {}
N 2180 1600 2260 1600 {}
N 2180 1650 2200 1650 {}
N 2180 1680 2180 1700 {}
N 2180 1700 2200 1700 {}
N 2200 1650 2200 1700 {}
N 2200 1700 2300 1700 {}
N 2220 60 2220 140 {}
N 2220 140 2220 220 {}
N 2220 220 2220 300 {}
N 2220 300 2340 300 {}
N 2260 0 2260 30 {}
N 2260 0 2280 0 {}
N 2260 60 2280 60 {}
N 2260 90 2260 100 {}
N 2260 100 2260 110 {}
N 2260 140 2280 140 {}
N 2260 170 2260 180 {}
N 2260 180 2260 190 {}
N 2260 220 2280 220 {}
N 2260 250 2260 420 {}
N 2260 1150 2300 1150 {}
N 2260 1240 2300 1240 {}
N 2260 1330 2300 1330 {}
N 2260 1420 2300 1420 {}
N 2260 1510 2300 1510 {}
N 2260 1600 2300 1600 {}
N 2280 0 2280 60 {}
N 2280 0 2380 0 {}
N 2280 60 2280 140 {}
N 2280 140 2280 220 {}
N 2300 1000 2300 1060 {}
N 2300 1060 2300 1075 {}
N 2300 1135 2300 1150 {}
N 2300 1150 2300 1165 {}
N 2300 1225 2300 1240 {}
N 2300 1240 2300 1255 {}
N 2300 1315 2300 1330 {}
N 2300 1330 2300 1345 {}
N 2300 1405 2300 1420 {}
N 2300 1420 2300 1435 {}
N 2300 1495 2300 1510 {}
N 2300 1510 2300 1525 {}
N 2300 1585 2300 1600 {}
N 2300 1600 2300 1615 {}
N 2300 1675 2300 1700 {}
N 2300 1700 3300 1700 {}
N 2340 60 2340 300 {}
N 2340 300 2500 300 {}
N 2380 0 2380 30 {}
N 2380 0 2400 0 {}
N 2380 60 2400 60 {}
N 2380 90 2380 420 {}
N 2400 0 2400 60 {}
N 2400 0 2540 0 {}
N 2500 60 2500 140 {}
N 2500 140 2500 220 {}
N 2500 220 2500 300 {}
N 2500 300 2620 300 {}
N 2540 0 2540 30 {}
N 2540 0 2560 0 {}
N 2540 60 2560 60 {}
N 2540 90 2540 100 {}
N 2540 100 2540 110 {}
N 2540 140 2560 140 {}
N 2540 170 2540 180 {}
N 2540 180 2540 190 {}
N 2540 220 2560 220 {}
N 2540 250 2540 400 {}
N 2540 400 2660 400 {}
N 2560 0 2560 60 {}
N 2560 0 2660 0 {}
N 2560 60 2560 140 {}
N 2560 140 2560 220 {}
N 2620 60 2620 140 {}
N 2620 140 2620 220 {}
N 2620 220 2620 300 {}
N 2620 300 2740 300 {}
N 2660 0 2660 30 {}
N 2660 0 2680 0 {}
N 2660 60 2680 60 {}
N 2660 90 2660 100 {}
N 2660 100 2660 110 {}
N 2660 140 2680 140 {}
N 2660 170 2660 180 {}
N 2660 180 2660 190 {}
N 2660 220 2680 220 {}
N 2660 250 2660 400 {}
N 2660 400 2780 400 {}
N 2680 0 2680 60 {}
N 2680 0 2780 0 {}
N 2680 60 2680 140 {}
N 2680 140 2680 220 {}
N 2740 60 2740 140 {}
N 2740 140 2740 220 {}
N 2740 220 2740 300 {}
N 2740 300 2860 300 {}
N 2780 0 2780 30 {}
N 2780 0 2800 0 {}
N 2780 60 2800 60 {}
N 2780 90 2780 100 {}
N 2780 100 2780 110 {}
N 2780 140 2800 140 {}
N 2780 170 2780 180 {}
N 2780 180 2780 190 {}
N 2780 220 2800 220 {}
N 2780 250 2780 400 {}
N 2780 400 2900 400 {}
N 2800 0 2800 60 {}
N 2800 0 2900 0 {}
N 2800 60 2800 140 {}
N 2800 140 2800 220 {}
N 2860 60 2860 140 {}
N 2860 140 2860 220 {}
N 2860 220 2860 300 {}
N 2860 300 2980 300 {}
N 2900 0 2900 30 {}
N 2900 0 2920 0 {}
N 2900 60 2920 60 {}
N 2900 90 2900 100 {}
N 2900 100 2900 110 {}
N 2900 140 2920 140 {}
N 2900 170 2900 180 {}
N 2900 180 2900 190 {}
N 2900 220 2920 220 {}
N 2900 250 2900 400 {}
N 2900 400 3020 400 {}
N 2920 0 2920 60 {}
N 2920 0 3020 0 {}
N 2920 60 2920 140 {}
N 2920 140 2920 220 {}
N 2980 60 2980 140 {}
N 2980 140 2980 220 {}
N 2980 220 2980 300 {}
N 2980 300 3100 300 {}
N 3020 0 3020 30 {}
N 3020 0 3040 0 {}
N 3020 60 3040 60 {}
N 3020 90 3020 100 {}
N 3020 100 3020 110 {}
N 3020 140 3040 140 {}
N 3020 170 3020 180 {}
N 3020 180 3020 190 {}
N 3020 220 3040 220 {}
N 3020 250 3020 400 {}
N 3020 400 3140 400 {}
N 3040 0 3040 60 {}
N 3040 0 3140 0 {}
N 3040 60 3040 140 {}
N 3040 140 3040 220 {}
N 3100 60 3100 140 {}
N 3100 140 3100 220 {}
N 3100 220 3100 300 {}
N 3100 300 3220 300 {}
N 3140 0 3140 30 {}
N 3140 0 3160 0 {}
N 3140 60 3160 60 {}
N 3140 90 3140 100 {}
N 3140 100 3140 110 {}
N 3140 140 3160 140 {}
N 3140 170 3140 180 {}
N 3140 180 3140 190 {}
N 3140 220 3160 220 {}
N 3140 250 3140 400 {}
N 3140 400 3260 400 {}
N 3160 0 3160 60 {}
N 3160 0 3260 0 {}
N 3160 60 3160 140 {}
N 3160 140 3160 220 {}
N 3220 60 3220 140 {}
N 3220 140 3220 220 {}
N 3220 220 3220 300 {}
N 3220 300 3340 300 {}
N 3220 1560 3220 1600 {}
N 3220 1600 3300 1600 {}
N 3260 0 3260 30 {}
N 3260 0 3280 0 {}
N 3260 60 3280 60 {}
N 3260 90 3260 100 {}
N 3260 100 3260 110 {}
N 3260 140 3280 140 {}
N 3260 170 3260 180 {}
N 3260 180 3260 190 {}
N 3260 220 3280 220 {}
N 3260 250 3260 400 {}
N 3260 400 3380 400 {}
N 3280 0 3280 60 {}
N 3280 0 3380 0 {}
N 3280 60 3280 140 {}
N 3280 140 3280 220 {}
N 3300 1600 3300 1640 {}
N 3300 1600 3460 1600 {}
N 3300 1700 3460 1700 {}
N 3340 60 3340 140 {}
N 3340 140 3340 220 {}
N 3340 220 3340 300 {}
N 3340 300 3460 300 {}
N 3380 0 3380 30 {}
N 3380 0 3400 0 {}
N 3380 60 3400 60 {}
N 3380 90 3380 100 {}
N 3380 100 3380 110 {}
N 3380 140 3400 140 {}
N 3380 170 3380 180 {}
N 3380 180 3380 190 {}
N 3380 220 3400 220 {}
N 3380 250 3380 400 {}
N 3380 400 3500 400 {}
N 3400 0 3400 60 {}
N 3400 0 3500 0 {}
N 3400 60 3400 140 {}
N 3400 140 3400 220 {}
N 3460 60 3460 140 {}
N 3460 140 3460 220 {}
N 3460 220 3460 300 {}
N 3460 300 3580 300 {}
N 3460 1600 3460 1640 {}
N 3460 1600 3620 1600 {}
N 3460 1700 3620 1700 {}
N 3500 0 3500 30 {}
N 3500 0 3520 0 {}
N 3500 60 3520 60 {}
N 3500 90 3500 100 {}
N 3500 100 3500 110 {}
N 3500 140 3520 140 {}
N 3500 170 3500 180 {}
N 3500 180 3500 190 {}
N 3500 220 3520 220 {}
N 3500 250 3500 400 {}
N 3500 400 3620 400 {}
N 3520 0 3520 60 {}
N 3520 0 3620 0 {}
N 3520 60 3520 140 {}
N 3520 140 3520 220 {}
N 3580 60 3580 140 {}
N 3580 140 3580 220 {}
N 3580 220 3580 300 {}
N 3580 300 3780 300 {}
N 3620 0 3620 30 {}
N 3620 0 3640 0 {}
N 3620 60 3640 60 {}
N 3620 90 3620 100 {}
N 3620 100 3620 110 {}
N 3620 140 3640 140 {}
N 3620 170 3620 180 {}
N 3620 180 3620 190 {}
N 3620 220 3640 220 {}
N 3620 250 3620 400 {}
N 3620 400 3680 400 {}
N 3620 1600 3620 1640 {}
N 3620 1600 3780 1600 {}
N 3620 1700 3780 1700 {}
N 3640 0 3640 60 {}
N 3640 0 3820 0 {}
N 3640 60 3640 140 {}
N 3640 140 3640 220 {}
N 3780 60 3780 140 {}
N 3780 140 3780 220 {}
N 3780 220 3780 300 {}
N 3780 300 3900 300 {}
N 3780 1600 3780 1640 {}
N 3780 1600 3940 1600 {}
N 3780 1700 3940 1700 {}
N 3820 0 3820 30 {}
N 3820 0 3840 0 {}
N 3820 60 3840 60 {}
N 3820 90 3820 100 {}
N 3820 100 3820 110 {}
N 3820 140 3840 140 {}
N 3820 170 3820 180 {}
N 3820 180 3820 190 {}
N 3820 220 3840 220 {}
N 3820 250 3820 400 {}
N 3820 400 3940 400 {}
N 3840 0 3840 60 {}
N 3840 0 3940 0 {}
N 3840 60 3840 140 {}
N 3840 140 3840 220 {}
N 3900 60 3900 140 {}
N 3900 140 3900 220 {}
N 3900 220 3900 300 {}
N 3900 300 4020 300 {}
N 3940 0 3940 30 {}
N 3940 0 3960 0 {}
N 3940 60 3960 60 {}
N 3940 90 3940 100 {}
N 3940 100 3940 110 {}
N 3940 140 3960 140 {}
N 3940 170 3940 180 {}
N 3940 180 3940 190 {}
N 3940 220 3960 220 {}
N 3940 250 3940 400 {}
N 3940 400 4060 400 {}
N 3940 1600 3940 1640 {}
N 3940 1600 4100 1600 {}
N 3940 1700 4100 1700 {}
N 3960 0 3960 60 {}
N 3960 0 4060 0 {}
N 3960 60 3960 140 {}
N 3960 140 3960 220 {}
N 4020 60 4020 140 {}
N 4020 140 4020 220 {}
N 4020 220 4020 300 {}
N 4020 300 4140 300 {}
N 4060 0 4060 30 {}
N 4060 0 4080 0 {}
N 4060 60 4080 60 {}
N 4060 90 4060 100 {}
N 4060 100 4060 110 {}
N 4060 140 4080 140 {}
N 4060 170 4060 180 {}
N 4060 180 4060 190 {}
N 4060 220 4080 220 {}
N 4060 250 4060 400 {}
N 4060 400 4180 400 {}
N 4080 0 4080 60 {}
N 4080 0 4180 0 {}
N 4080 60 4080 140 {}
N 4080 140 4080 220 {}
N 4100 1600 4100 1640 {}
N 4100 1600 4260 1600 {}
N 4100 1700 4260 1700 {}
N 4140 60 4140 140 {}
N 4140 140 4140 220 {}
N 4140 220 4140 300 {}
N 4180 0 4180 30 {}
N 4180 0 4200 0 {}
N 4180 60 4200 60 {}
N 4180 90 4180 100 {}
N 4180 100 4180 110 {}
N 4180 140 4200 140 {}
N 4180 170 4180 180 {}
N 4180 180 4180 190 {}
N 4180 220 4200 220 {}
N 4180 250 4180 400 {}
N 4180 400 4240 400 {}
N 4200 0 4200 60 {}
N 4200 0 6300 0 {}
N 4200 60 4200 140 {}
N 4200 140 4200 220 {}
N 4260 1600 4260 1640 {}
N 4260 1600 4420 1600 {}
N 4260 1700 4420 1700 {}
N 4420 1600 4420 1640 {}
N 4420 1600 4560 1600 {}
N 4420 1700 4620 1700 {}
N 4560 1560 4560 1600 {}
N 4560 1560 4620 1560 {}
N 4600 600 4600 640 {}
N 4600 700 4720 700 {}
N 4620 1560 4620 1570 {}
N 4620 1600 4640 1600 {}
N 4620 1630 4620 1700 {}
N 4620 1700 4640 1700 {}
N 4640 1600 4640 1700 {}
N 4640 1700 4960 1700 {}
N 4720 600 4720 640 {}
N 4720 700 4840 700 {}
N 4840 600 4840 640 {}
N 4840 700 4960 700 {}
N 4840 1080 4920 1080 {}
N 4840 1380 4920 1380 {}
N 4920 1180 4920 1380 {}
N 4920 1380 4920 1560 {}
N 4960 600 4960 640 {}
N 4960 700 5080 700 {}
N 4960 950 4960 1050 {}
N 4960 950 4980 950 {}
N 4960 1080 4980 1080 {}
N 4960 1110 4960 1130 {}
N 4960 1130 4960 1150 {}
N 4960 1180 4980 1180 {}
N 4960 1210 4960 1380 {}
N 4960 1380 4960 1530 {}
N 4960 1380 5060 1380 {}
N 4960 1560 4980 1560 {}
N 4960 1590 4960 1700 {}
N 4960 1700 4980 1700 {}
N 4980 950 4980 1080 {}
N 4980 950 5320 950 {}
N 4980 1080 4980 1180 {}
N 4980 1560 4980 1700 {}
N 4980 1700 5160 1700 {}
N 5060 1380 5160 1380 {}
N 5080 600 5080 640 {}
N 5080 700 5200 700 {}
N 5160 1380 5160 1530 {}
N 5160 1380 5280 1380 {}
N 5160 1560 5180 1560 {}
N 5160 1590 5160 1700 {}
N 5160 1700 5180 1700 {}
N 5180 1560 5180 1700 {}
N 5180 1700 5320 1700 {}
N 5200 600 5200 640 {}
N 5200 700 5320 700 {}
N 5280 1080 5280 1380 {}
N 5280 1380 5280 1560 {}
N 5320 600 5320 640 {}
N 5320 700 5440 700 {}
N 5320 950 5320 1050 {}
N 5320 950 5340 950 {}
N 5320 1080 5340 1080 {}
N 5320 1110 5320 1300 {}
N 5320 1300 5320 1530 {}
N 5320 1300 5400 1300 {}
N 5320 1560 5340 1560 {}
N 5320 1590 5320 1700 {}
N 5320 1700 5340 1700 {}
N 5340 950 5340 1080 {}
N 5340 950 5600 950 {}
N 5340 1560 5340 1700 {}
N 5340 1700 5600 1700 {}
N 5440 600 5440 640 {}
N 5440 700 5560 700 {}
N 5500 1380 5560 1380 {}
N 5560 600 5560 640 {}
N 5560 700 5680 700 {}
N 5560 1180 5560 1380 {}
N 5560 1380 5560 1560 {}
N 5600 950 5600 1050 {}
N 5600 950 5620 950 {}
N 5600 1080 5620 1080 {}
N 5600 1110 5600 1130 {}
N 5600 1130 5600 1150 {}
N 5600 1180 5620 1180 {}
N 5600 1210 5600 1380 {}
N 5600 1380 5600 1530 {}
N 5600 1380 5800 1380 {}
N 5600 1560 5620 1560 {}
N 5600 1590 5600 1700 {}
N 5600 1700 5620 1700 {}
N 5620 950 5620 1080 {}
N 5620 950 6160 950 {}
N 5620 1080 5620 1180 {}
N 5620 1560 5620 1700 {}
N 5620 1700 5800 1700 {}
N 5680 600 5680 640 {}
N 5680 700 6300 700 {}
N 5800 1380 5800 1530 {}
N 5800 1380 5880 1380 {}
N 5800 1560 5820 1560 {}
N 5800 1590 5800 1700 {}
N 5800 1700 5820 1700 {}
N 5820 1560 5820 1700 {}
N 5820 1700 6160 1700 {}
N 6060 1320 6120 1320 {}
N 6120 1080 6120 1320 {}
N 6120 1320 6120 1560 {}
N 6160 950 6160 1050 {}
N 6160 950 6180 950 {}
N 6160 1080 6180 1080 {}
N 6160 1110 6160 1320 {}
N 6160 1320 6160 1530 {}
N 6160 1320 6220 1320 {}
N 6160 1560 6180 1560 {}
N 6160 1590 6160 1700 {}
N 6160 1700 6180 1700 {}
N 6180 950 6180 1080 {}
N 6180 950 6300 950 {}
N 6180 1560 6180 1700 {}
N 6180 1700 6300 1700 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} 4840 1380 0 0 {name=p3 lab=PD}
C {ipin.sym} 4840 1080 0 0 {name=p4 lab=DLY_RST}
C {ipin.sym} 1020 1440 0 0 {name=p5 lab=WTRIM0}
C {ipin.sym} 1220 1440 0 0 {name=p6 lab=WTRIM1}
C {ipin.sym} 1420 1440 0 0 {name=p7 lab=WTRIM2}
C {ipin.sym} 1620 1440 0 0 {name=p8 lab=WTRIM3}
C {ipin.sym} 1820 1440 0 0 {name=p9 lab=WTRIM4}
C {opin.sym} 5880 1380 0 0 {name=p10 lab=FIRE}
C {ipin.sym} 0 530 0 0 {name=p11 lab=IB}
C {lab_pin.sym} -200 950 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -200 1700 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l3 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN0_1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MN0_2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MN0_3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MN0_4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=MN0_5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN0_6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 600 0 0 {name=MN0_7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MN0_8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=MN0_9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MN0_10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN0_11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 600 0 0 {name=MN0_12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 600 0 0 {name=MN0_13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MN0_14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 480 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 480 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 590 0 0 {name=MN1S l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 590 0 0 {name=l5 lab=pdb}
C {lab_wire.sym} 1980 535 0 0 {name=l6 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 60 0 0 {name=MPDa l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 140 0 0 {name=MPDb l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 220 0 0 {name=MPDc l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1980 100 0 0 {name=l7 lab=mpda}
C {lab_wire.sym} 1980 180 0 0 {name=l8 lab=mpdb}
C {lab_wire.sym} 1980 400 0 0 {name=l9 lab=vgp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 60 0 0 {name=l10 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 60 0 0 {name=MPCa l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 140 0 0 {name=MPCb l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 220 0 0 {name=MPCc l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2260 100 0 0 {name=l11 lab=mpca}
C {lab_wire.sym} 2260 180 0 0 {name=l12 lab=mpcb}
C {lab_pin.sym} 2260 420 3 0 {name=l13 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 60 0 0 {name=MPS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 420 3 0 {name=l14 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=MPT1a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 140 0 0 {name=MPT1b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 220 0 0 {name=MPT1c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2540 100 0 0 {name=l15 lab=mpt1a}
C {lab_wire.sym} 2540 180 0 0 {name=l16 lab=mpt1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 60 0 0 {name=MPT2a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 140 0 0 {name=MPT2b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 220 0 0 {name=MPT2c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2660 100 0 0 {name=l17 lab=mpt2a}
C {lab_wire.sym} 2660 180 0 0 {name=l18 lab=mpt2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 60 0 0 {name=MPT3a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 140 0 0 {name=MPT3b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 220 0 0 {name=MPT3c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2780 100 0 0 {name=l19 lab=mpt3a}
C {lab_wire.sym} 2780 180 0 0 {name=l20 lab=mpt3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 60 0 0 {name=MPT4a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 140 0 0 {name=MPT4b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 220 0 0 {name=MPT4c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2900 100 0 0 {name=l21 lab=mpt4a}
C {lab_wire.sym} 2900 180 0 0 {name=l22 lab=mpt4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 60 0 0 {name=MPT5a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 140 0 0 {name=MPT5b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=MPT5c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3020 100 0 0 {name=l23 lab=mpt5a}
C {lab_wire.sym} 3020 180 0 0 {name=l24 lab=mpt5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 60 0 0 {name=MPT6a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 140 0 0 {name=MPT6b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 220 0 0 {name=MPT6c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3140 100 0 0 {name=l25 lab=mpt6a}
C {lab_wire.sym} 3140 180 0 0 {name=l26 lab=mpt6b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 60 0 0 {name=MPT7a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 140 0 0 {name=MPT7b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 220 0 0 {name=MPT7c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3260 100 0 0 {name=l27 lab=mpt7a}
C {lab_wire.sym} 3260 180 0 0 {name=l28 lab=mpt7b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 60 0 0 {name=MPT8a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 140 0 0 {name=MPT8b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 220 0 0 {name=MPT8c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3380 100 0 0 {name=l29 lab=mpt8a}
C {lab_wire.sym} 3380 180 0 0 {name=l30 lab=mpt8b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 60 0 0 {name=MPT9a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 140 0 0 {name=MPT9b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 220 0 0 {name=MPT9c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3500 100 0 0 {name=l31 lab=mpt9a}
C {lab_wire.sym} 3500 180 0 0 {name=l32 lab=mpt9b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 60 0 0 {name=MPT10a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 140 0 0 {name=MPT10b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MPT10c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3620 100 0 0 {name=l33 lab=mpt10a}
C {lab_wire.sym} 3620 180 0 0 {name=l34 lab=mpt10b}
C {lab_pin.sym} 3680 400 0 1 {name=l35 lab=th}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 60 0 0 {name=MPL1a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 140 0 0 {name=MPL1b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 220 0 0 {name=MPL1c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3820 100 0 0 {name=l36 lab=mpl1a}
C {lab_wire.sym} 3820 180 0 0 {name=l37 lab=mpl1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 60 0 0 {name=MPL2a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 140 0 0 {name=MPL2b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 220 0 0 {name=MPL2c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3940 100 0 0 {name=l38 lab=mpl2a}
C {lab_wire.sym} 3940 180 0 0 {name=l39 lab=mpl2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 60 0 0 {name=MPL3a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 140 0 0 {name=MPL3b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 220 0 0 {name=MPL3c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 4060 100 0 0 {name=l40 lab=mpl3a}
C {lab_wire.sym} 4060 180 0 0 {name=l41 lab=mpl3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 60 0 0 {name=MPL4a l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 140 0 0 {name=MPL4b l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 220 0 0 {name=MPL4c l=10u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 4180 100 0 0 {name=l42 lab=mpl4a}
C {lab_wire.sym} 4180 180 0 0 {name=l43 lab=mpl4b}
C {lab_pin.sym} 4240 400 0 1 {name=l44 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPA l=6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 220 1200 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 1 {name=MPB l=6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1200 0 1 {name=l47 lab=th}
C {lab_pin.sym} 380 1200 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 300 1060 1 0 {name=l49 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1500 0 1 {name=MNA l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1500 0 0 {name=MNB l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 220 1380 0 0 {name=l50 lab=xa}
C {lab_wire.sym} 380 1400 0 0 {name=l51 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MNC l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1500 0 0 {name=MKX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1500 0 0 {name=l52 lab=PD}
C {lab_wire.sym} 600 1280 0 0 {name=l53 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=MKX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1500 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 880 1280 0 1 {name=l55 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1080 0 0 {name=MWP0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1560 0 0 {name=MWN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1320 0 1 {name=l56 lab=wn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MWP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1560 0 0 {name=MWN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1320 0 1 {name=l57 lab=wn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=MWP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MWN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1320 0 1 {name=l58 lab=wn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1080 0 0 {name=MWP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=MWN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1320 0 1 {name=l59 lab=wn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1080 0 0 {name=MWP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1560 0 0 {name=MWN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1320 0 1 {name=l60 lab=wn4}
C {sg13g2_pr/rhigh.sym} 2300 1105 0 0 {name=R0 w=0.5e-6 l=407.33u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1195 0 0 {name=R16 w=0.5e-6 l=289.62u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1285 0 0 {name=R8 w=0.5e-6 l=144.76u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1375 0 0 {name=R4 w=0.5e-6 l=72.32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1465 0 0 {name=R2 w=0.5e-6 l=36.11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1555 0 0 {name=R1 w=0.5e-6 l=18.00u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 1645 0 0 {name=RH w=0.5e-6 l=9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1000 1 0 {name=l61 lab=th}
C {lab_wire.sym} 2260 1150 0 0 {name=l62 lab=s16}
C {lab_wire.sym} 2260 1240 0 0 {name=l63 lab=s8}
C {lab_wire.sym} 2260 1330 0 0 {name=l64 lab=s4}
C {lab_wire.sym} 2260 1420 0 0 {name=l65 lab=s2}
C {lab_wire.sym} 2260 1510 0 0 {name=l66 lab=s1}
C {lab_wire.sym} 2260 1600 0 0 {name=l67 lab=sh}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1195 0 0 {name=MSW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1195 0 0 {name=l68 lab=wn4}
C {lab_pin.sym} 2180 1195 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1285 0 0 {name=MSW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1285 0 0 {name=l70 lab=wn3}
C {lab_pin.sym} 2180 1285 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1375 0 0 {name=MSW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1375 0 0 {name=l72 lab=wn2}
C {lab_pin.sym} 2180 1375 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1465 0 0 {name=MSW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1465 0 0 {name=l74 lab=wn1}
C {lab_pin.sym} 2180 1465 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1555 0 0 {name=MSW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1555 0 0 {name=l76 lab=wn0}
C {lab_pin.sym} 2180 1555 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1650 0 0 {name=MHY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1650 0 0 {name=l78 lab=FIRE}
C {sg13g2_pr/cap_cmim.sym} 2080 1090 0 0 {name=CTH model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1120 3 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3220 1560 1 0 {name=l80 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 3300 1670 0 0 {name=C1 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3460 1670 0 0 {name=C2 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3620 1670 0 0 {name=C3 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3780 1670 0 0 {name=C4 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3940 1670 0 0 {name=C5 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4100 1670 0 0 {name=C6 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4260 1670 0 0 {name=C7 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4420 1670 0 0 {name=C8 model=cap_cmim w=\{cunit_l\} l=\{cunit_l\} m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1600 0 0 {name=MRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 1600 0 0 {name=l81 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 1080 0 0 {name=MO1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 1180 0 0 {name=MO2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 1560 0 0 {name=MO2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 1560 0 0 {name=MO1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1560 0 0 {name=l82 lab=DLY_RST}
C {lab_wire.sym} 4960 1130 0 0 {name=l83 lab=o1}
C {lab_wire.sym} 5060 1380 0 0 {name=l84 lab=rstn}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 1080 0 0 {name=MRIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 1560 0 0 {name=MRIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5400 1300 0 1 {name=l85 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 1080 0 0 {name=MF1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5560 1080 0 0 {name=l86 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 1180 0 0 {name=MF2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 1560 0 0 {name=MF1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 1560 0 0 {name=MF2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5760 1560 0 0 {name=l87 lab=rst}
C {lab_wire.sym} 5600 1130 0 0 {name=l88 lab=f1}
C {lab_pin.sym} 5500 1380 0 0 {name=l89 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 1080 0 0 {name=MIP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6140 1560 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6060 1320 0 0 {name=l90 lab=PD}
C {lab_pin.sym} 6220 1320 0 1 {name=l91 lab=pdb}
C {sg13g2_pr/cap_cpara.sym} 4600 670 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4600 600 1 0 {name=l92 lab=ramp}
C {sg13g2_pr/cap_cpara.sym} 4720 670 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4720 600 1 0 {name=l93 lab=th}
C {sg13g2_pr/cap_cpara.sym} 4840 670 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4840 600 1 0 {name=l94 lab=vgp}
C {sg13g2_pr/cap_cpara.sym} 4960 670 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4960 600 1 0 {name=l95 lab=IB}
C {sg13g2_pr/cap_cpara.sym} 5080 670 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5080 600 1 0 {name=l96 lab=x1}
C {sg13g2_pr/cap_cpara.sym} 5200 670 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5200 600 1 0 {name=l97 lab=x2}
C {sg13g2_pr/cap_cpara.sym} 5320 670 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5320 600 1 0 {name=l98 lab=xa}
C {sg13g2_pr/cap_cpara.sym} 5440 670 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5440 600 1 0 {name=l99 lab=tail}
C {sg13g2_pr/cap_cpara.sym} 5560 670 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5560 600 1 0 {name=l100 lab=rst}
C {sg13g2_pr/cap_cpara.sym} 5680 670 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5680 600 1 0 {name=l101 lab=FIRE}
T {IB diode, 14 units: MN1 at its higher VDS takes 1/10} 200 660 0 0 0.2 0.2 {}
T {BIAS INPUT} 60 460 0 0 0.3 0.3 {}
T {10 nA into the PMOS diode} 2020 420 0 0 0.2 0.2 {}
T {cuts MN1 leakage in PD} 2020 660 0 0 0.2 0.2 {}
T {PMOS DIODE} 1920 -60 0 0 0.3 0.3 {}
T {unit 0.45u/30u: 10 nA, strong inversion for matching} 1920 -30 0 0 0.2 0.2 {}
T {CHARGE} 2200 -60 0 0 0.3 0.3 {}
T {one unit charges C} 2200 470 0 0 0.2 0.2 {}
T {second stage load, small: its gate charge moves with x2} 2320 490 0 0 0.2 0.2 {}
T {THRESHOLD COPIES} 2480 -60 0 0 0.3 0.3 {}
T {ten units: t = 10 R C} 2480 -30 0 0 0.2 0.2 {}
T {TAIL} 3760 -60 0 0 0.3 0.3 {}
T {40 nA: comparator delay near 1 us} 3760 -30 0 0 0.2 0.2 {}
T {COMPARATOR} 140 1000 0 0 0.3 0.3 {}
T {PMOS pair for inputs near ground, 12 um2} 460 1180 0 0 0.2 0.2 {}
T {long load: low gm,} 40 1580 0 0 0.2 0.2 {}
T {small offset} 40 1600 0 0 0.2 0.2 {}
T {half of MNA at} 480 1560 0 0 0.2 0.2 {}
T {half its current} 480 1580 0 0 0.2 0.2 {}
T {park x1, x2 in PD} 620 1620 0 0 0.2 0.2 {}
T {TRIM SWITCHES} 1040 1000 0 0 0.3 0.3 {}
T {closed for a zero bit} 1040 1640 0 0 0.2 0.2 {}
T {22.5 units of 58k: x0.68 at code 0 with RH} 2420 1075 0 0 0.2 0.2 {}
T {16 units, bit 4} 2420 1165 0 0 0.2 0.2 {}
T {8 units, bit 3} 2420 1255 0 0 0.2 0.2 {}
T {4 units, bit 2} 2420 1345 0 0 0.2 0.2 {}
T {2 units, bit 1} 2420 1435 0 0 0.2 0.2 {}
T {1 units, bit 0} 2420 1525 0 0 0.2 0.2 {}
T {half a unit: 1.5% hysteresis} 2420 1615 0 0 0.2 0.2 {}
T {shorts RH once fired: no chatter} 1880 1720 0 0 0.2 0.2 {}
T {holds th against the kickback of MPB} 1970 990 0 0 0.2 0.2 {}
T {THRESHOLD R} 2100 900 0 0 0.3 0.3 {}
T {RAMP} 3220 1500 0 0 0.3 0.3 {}
T {eight units of side cunit_l} 3220 1530 0 0 0.2 0.2 {}
T {short L, high VT: 0.1 nA at 85 C} 4600 1660 0 0 0.2 0.2 {}
T {RESET} 4880 1000 0 0 0.3 0.3 {}
T {rst = DLY_RST or PD} 4880 1640 0 0 0.2 0.2 {}
T {OUTPUT} 5520 1000 0 0 0.3 0.3 {}
T {FIRE = not (x2 or rst)} 5520 1640 0 0 0.2 0.2 {}
T {PARK} 6080 1000 0 0 0.3 0.3 {}
T {pdb for the park switches} 6080 1640 0 0 0.2 0.2 {}
T {WIRES} 4540 520 0 0 0.3 0.3 {}
