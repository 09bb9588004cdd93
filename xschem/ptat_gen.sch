v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 3000 -30 0 0 {name=p6 lab=EN}
C {ipin.sym} 3320 -30 0 0 {name=p7 lab=SL0}
C {ipin.sym} 3620 -30 0 0 {name=p8 lab=SL1}
C {ipin.sym} 3920 -30 0 0 {name=p9 lab=SL2}
C {iopin.sym} -300 -340 0 1 {name=p3 lab=SP}
C {opin.sym} 2700 40 0 0 {name=p4 lab=VREF}
C {opin.sym} 2300 450 0 0 {name=p5 lab=VBPU}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=M2 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 300 0 0 {name=Q80 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 280 300 0 0 {name=Q81 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q82 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 300 0 0 {name=Q83 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 300 0 0 {name=Q84 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 760 300 0 0 {name=Q85 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=Q86 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=Q87 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1160 450 0 0 {name=R1 w=1u l=83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MENP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 300 0 0 {name=MENQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -150 0 0 {name=MINP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 90 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPT w=2u l=2u m=3 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 450 0 0 {name=RPT w=0.5u l=90.56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=MCT w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2500 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2440 -100 1 0 {name=RA w=0.5u l=235.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2370 0 0 0 {name=RB w=0.5u l=254.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -100 3 0 {name=RQ0 w=0.5u l=122.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 -100 3 0 {name=RS0 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 -100 3 0 {name=RS1 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -100 3 0 {name=RS2 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -100 3 0 {name=RS3A w=0.5u l=5.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 -100 3 0 {name=RS3B w=0.5u l=5.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -100 3 0 {name=RS4 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 -100 3 0 {name=RS5 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -100 3 0 {name=RS6 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 -100 3 0 {name=RL0 w=0.5u l=71.99u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MR4 w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2640 100 3 0 {name=RRA w=0.5u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2760 100 1 0 {name=RRB w=0.5u l=804.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 180 0 0 {name=RRG w=0.5u l=830.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 40 0 0 {name=MX10a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 40 0 0 {name=MX10b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 40 0 0 {name=MX11a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 40 0 0 {name=MX11b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 40 0 0 {name=MX12a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 40 0 0 {name=MX12b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 40 0 0 {name=MX13a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 40 0 0 {name=MX13b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 220 0 0 {name=MX20a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 220 0 0 {name=MX20b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 220 0 0 {name=MX21a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 220 0 0 {name=MX21b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 380 0 0 {name=MX3a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 380 0 0 {name=MX3b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 500 0 0 {name=MXPD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -150 0 0 {name=MISP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 90 0 0 {name=MISN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -150 0 0 {name=MISP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 90 0 0 {name=MISN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -150 0 0 {name=MISP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 90 0 0 {name=MISN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -330 0 0 {name=MNG2BP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -180 0 0 {name=MNG2BP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 170 0 0 {name=MNG2BN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 170 0 0 {name=MNG2BN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -330 0 0 {name=MNG2P1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -180 0 0 {name=MNG2P2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 170 0 0 {name=MNG2N1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 170 0 0 {name=MNG2N2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -500 20 -500 {lab=VDD}
N 20 -500 40 -500 {lab=VDD}
N 40 -500 180 -500 {lab=VDD}
N 180 -500 200 -500 {lab=VDD}
N 200 -500 320 -500 {lab=VDD}
N 320 -500 340 -500 {lab=VDD}
N 340 -500 1320 -500 {lab=VDD}
N 1320 -500 1340 -500 {lab=VDD}
N 1340 -500 2520 -500 {lab=VDD}
N 2520 -500 2540 -500 {lab=VDD}
N 2540 -500 2820 -500 {lab=VDD}
N 2820 -500 2840 -500 {lab=VDD}
N 2840 -500 3120 -500 {lab=VDD}
N 3120 -500 3140 -500 {lab=VDD}
N 3140 -500 3420 -500 {lab=VDD}
N 3420 -500 3440 -500 {lab=VDD}
N 3440 -500 3720 -500 {lab=VDD}
N 3720 -500 3740 -500 {lab=VDD}
N 3740 -500 4020 -500 {lab=VDD}
N 4020 -500 4040 -500 {lab=VDD}
N 4040 -500 4380 -500 {lab=VDD}
N 4380 -500 4400 -500 {lab=VDD}
N 4400 -500 4680 -500 {lab=VDD}
N 4680 -500 4700 -500 {lab=VDD}
N 4700 -500 4960 -500 {lab=VDD}
N -300 560 -100 560 {lab=VSS}
N -100 560 -80 560 {lab=VSS}
N -80 560 20 560 {lab=VSS}
N 20 560 40 560 {lab=VSS}
N 40 560 200 560 {lab=VSS}
N 200 560 320 560 {lab=VSS}
N 320 560 440 560 {lab=VSS}
N 440 560 560 560 {lab=VSS}
N 560 560 680 560 {lab=VSS}
N 680 560 800 560 {lab=VSS}
N 800 560 920 560 {lab=VSS}
N 920 560 1040 560 {lab=VSS}
N 1040 560 1160 560 {lab=VSS}
N 1160 560 1320 560 {lab=VSS}
N 1320 560 1470 560 {lab=VSS}
N 1470 560 1550 560 {lab=VSS}
N 1550 560 1570 560 {lab=VSS}
N 1570 560 1580 560 {lab=VSS}
N 1580 560 1670 560 {lab=VSS}
N 1670 560 1750 560 {lab=VSS}
N 1750 560 1770 560 {lab=VSS}
N 1770 560 1850 560 {lab=VSS}
N 1850 560 1870 560 {lab=VSS}
N 1870 560 1970 560 {lab=VSS}
N 1970 560 2050 560 {lab=VSS}
N 2050 560 2070 560 {lab=VSS}
N 2070 560 2080 560 {lab=VSS}
N 2080 560 2170 560 {lab=VSS}
N 2170 560 2250 560 {lab=VSS}
N 2250 560 2270 560 {lab=VSS}
N 2270 560 2370 560 {lab=VSS}
N 2370 560 2520 560 {lab=VSS}
N 2520 560 2540 560 {lab=VSS}
N 2540 560 2700 560 {lab=VSS}
N 2700 560 2820 560 {lab=VSS}
N 2820 560 2840 560 {lab=VSS}
N 2840 560 3120 560 {lab=VSS}
N 3120 560 3140 560 {lab=VSS}
N 3140 560 3420 560 {lab=VSS}
N 3420 560 3440 560 {lab=VSS}
N 3440 560 3720 560 {lab=VSS}
N 3720 560 3740 560 {lab=VSS}
N 3740 560 4020 560 {lab=VSS}
N 4020 560 4040 560 {lab=VSS}
N 4040 560 4380 560 {lab=VSS}
N 4380 560 4400 560 {lab=VSS}
N 4400 560 4500 560 {lab=VSS}
N 4500 560 4520 560 {lab=VSS}
N 4520 560 4680 560 {lab=VSS}
N 4680 560 4700 560 {lab=VSS}
N 4700 560 4800 560 {lab=VSS}
N 4800 560 4820 560 {lab=VSS}
N 4820 560 4960 560 {lab=VSS}
N 20 -430 20 -500 {lab=VDD}
N 20 -400 40 -400 {lab=VDD}
N 40 -400 40 -500 {lab=VDD}
N 180 -430 180 -500 {lab=VDD}
N 180 -400 200 -400 {lab=VDD}
N 200 -400 200 -500 {lab=VDD}
N 320 -430 320 -500 {lab=VDD}
N 320 -400 340 -400 {lab=VDD}
N 340 -400 340 -500 {lab=VDD}
N 1320 -430 1320 -500 {lab=VDD}
N 1320 -400 1340 -400 {lab=VDD}
N 1340 -400 1340 -500 {lab=VDD}
N 2520 -430 2520 -500 {lab=VDD}
N 2520 -400 2540 -400 {lab=VDD}
N 2540 -400 2540 -500 {lab=VDD}
N 2820 -430 2820 -500 {lab=VDD}
N 2820 -400 2840 -400 {lab=VDD}
N 2840 -400 2840 -500 {lab=VDD}
N -300 -340 -20 -340 {lab=SP}
N -20 -340 140 -340 {lab=SP}
N 140 -340 180 -340 {lab=SP}
N 180 -340 320 -340 {lab=SP}
N 320 -340 1280 -340 {lab=SP}
N 1280 -340 2480 -340 {lab=SP}
N 2480 -340 2780 -340 {lab=SP}
N -20 -400 -20 -340 {lab=SP}
N 140 -400 140 -340 {lab=SP}
N 1280 -400 1280 -340 {lab=SP}
N 2480 -400 2480 -340 {lab=SP}
N 2780 -400 2780 -340 {lab=SP}
N 320 -370 320 -340 {lab=SP}
N 20 -370 20 200 {lab=NQ1}
N 20 200 20 240 {lab=NQ1}
N 20 240 20 270 {lab=NQ1}
N 20 240 -20 240 {lab=NQ1}
N -20 240 -20 300 {lab=NQ1}
N -20 300 -20 360 {lab=NQ1}
N 20 330 20 560 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 40 300 40 560 {lab=VSS}
N -100 270 -100 200 {lab=NQ1}
N -100 200 20 200 {lab=NQ1}
N -100 330 -100 560 {lab=VSS}
N -100 300 -80 300 {lab=VSS}
N -80 300 -80 560 {lab=VSS}
N 180 -370 180 -340 {lab=SP}
N 180 -340 180 220 {lab=SP}
N 180 220 300 220 {lab=SP}
N 300 220 420 220 {lab=SP}
N 420 220 540 220 {lab=SP}
N 540 220 660 220 {lab=SP}
N 660 220 780 220 {lab=SP}
N 780 220 900 220 {lab=SP}
N 900 220 1020 220 {lab=SP}
N -20 360 140 360 {lab=NQ1}
N 140 360 260 360 {lab=NQ1}
N 260 360 380 360 {lab=NQ1}
N 380 360 500 360 {lab=NQ1}
N 500 360 620 360 {lab=NQ1}
N 620 360 740 360 {lab=NQ1}
N 740 360 860 360 {lab=NQ1}
N 860 360 980 360 {lab=NQ1}
N 180 420 300 420 {lab=NE}
N 300 420 420 420 {lab=NE}
N 420 420 540 420 {lab=NE}
N 540 420 660 420 {lab=NE}
N 660 420 780 420 {lab=NE}
N 780 420 900 420 {lab=NE}
N 900 420 1020 420 {lab=NE}
N 1020 420 1160 420 {lab=NE}
N 180 220 180 270 {lab=SP}
N 140 300 140 360 {lab=NQ1}
N 180 330 180 420 {lab=NE}
N 180 300 200 300 {lab=VSS}
N 200 300 200 560 {lab=VSS}
N 300 220 300 270 {lab=SP}
N 260 300 260 360 {lab=NQ1}
N 300 330 300 420 {lab=NE}
N 300 300 320 300 {lab=VSS}
N 320 300 320 560 {lab=VSS}
N 420 220 420 270 {lab=SP}
N 380 300 380 360 {lab=NQ1}
N 420 330 420 420 {lab=NE}
N 420 300 440 300 {lab=VSS}
N 440 300 440 560 {lab=VSS}
N 540 220 540 270 {lab=SP}
N 500 300 500 360 {lab=NQ1}
N 540 330 540 420 {lab=NE}
N 540 300 560 300 {lab=VSS}
N 560 300 560 560 {lab=VSS}
N 660 220 660 270 {lab=SP}
N 620 300 620 360 {lab=NQ1}
N 660 330 660 420 {lab=NE}
N 660 300 680 300 {lab=VSS}
N 680 300 680 560 {lab=VSS}
N 780 220 780 270 {lab=SP}
N 740 300 740 360 {lab=NQ1}
N 780 330 780 420 {lab=NE}
N 780 300 800 300 {lab=VSS}
N 800 300 800 560 {lab=VSS}
N 900 220 900 270 {lab=SP}
N 860 300 860 360 {lab=NQ1}
N 900 330 900 420 {lab=NE}
N 900 300 920 300 {lab=VSS}
N 920 300 920 560 {lab=VSS}
N 1020 220 1020 270 {lab=SP}
N 980 300 980 360 {lab=NQ1}
N 1020 330 1020 420 {lab=NE}
N 1020 300 1040 300 {lab=VSS}
N 1040 300 1040 560 {lab=VSS}
N 1160 480 1160 560 {lab=VSS}
N 1320 -370 1320 -100 {lab=PT}
N 1320 -100 1320 420 {lab=PT}
N 1320 480 1320 560 {lab=VSS}
N 1320 -100 1370 -100 {lab=PT}
N 1430 -100 1450 -100 {lab=T0}
N 1450 -100 1470 -100 {lab=T0}
N 1450 -100 1470 -100 {lab=T0}
N 1530 -100 1550 -100 {lab=T1}
N 1550 -100 1570 -100 {lab=T1}
N 1550 -100 1570 -100 {lab=T1}
N 1630 -100 1650 -100 {lab=T2}
N 1650 -100 1670 -100 {lab=T2}
N 1650 -100 1670 -100 {lab=T2}
N 1730 -100 1750 -100 {lab=T3}
N 1750 -100 1770 -100 {lab=T3}
N 1750 -100 1770 -100 {lab=T3}
N 1830 -100 1850 -100 {lab=VC}
N 1850 -100 1870 -100 {lab=VC}
N 1850 -100 1870 -100 {lab=VC}
N 1930 -100 1950 -100 {lab=T4}
N 1950 -100 1970 -100 {lab=T4}
N 1950 -100 1970 -100 {lab=T4}
N 2030 -100 2050 -100 {lab=T5}
N 2050 -100 2070 -100 {lab=T5}
N 2050 -100 2070 -100 {lab=T5}
N 2130 -100 2150 -100 {lab=T6}
N 2150 -100 2170 -100 {lab=T6}
N 2150 -100 2170 -100 {lab=T6}
N 2230 -100 2250 -100 {lab=T7}
N 2250 -100 2270 -100 {lab=T7}
N 2250 -100 2270 -100 {lab=T7}
N 2330 -100 2370 -100 {lab=CT}
N 2370 -100 2410 -100 {lab=CT}
N 2520 -370 2520 -100 {lab=NQ3}
N 2520 -100 2520 240 {lab=NQ3}
N 2520 240 2520 270 {lab=NQ3}
N 2520 240 2480 240 {lab=NQ3}
N 2480 240 2480 300 {lab=NQ3}
N 2520 330 2520 560 {lab=VSS}
N 2520 300 2540 300 {lab=VSS}
N 2540 300 2540 560 {lab=VSS}
N 2470 -100 2520 -100 {lab=NQ3}
N 2370 -100 2370 -30 {lab=CT}
N 2370 30 2370 560 {lab=VSS}
N 2820 -370 2820 100 {lab=NQ4}
N 2820 100 2820 240 {lab=NQ4}
N 2820 240 2820 270 {lab=NQ4}
N 2820 240 2780 240 {lab=NQ4}
N 2780 240 2780 300 {lab=NQ4}
N 2820 330 2820 560 {lab=VSS}
N 2820 300 2840 300 {lab=VSS}
N 2840 300 2840 560 {lab=VSS}
N 2790 100 2820 100 {lab=NQ4}
N 2670 100 2700 100 {lab=VREF}
N 2700 100 2730 100 {lab=VREF}
N 2700 100 2700 150 {lab=VREF}
N 2700 210 2700 560 {lab=VSS}
N 2700 100 2700 40 {lab=VREF}
N 1450 -100 1450 10 {lab=T0}
N 1450 40 1470 40 {lab=VSS}
N 1470 40 1470 560 {lab=VSS}
N 1550 -100 1550 10 {lab=T1}
N 1550 40 1570 40 {lab=VSS}
N 1570 40 1570 560 {lab=VSS}
N 1450 70 1450 130 {lab=X10}
N 1450 130 1530 130 {lab=X10}
N 1530 130 1550 130 {lab=X10}
N 1550 130 1550 70 {lab=X10}
N 1650 -100 1650 10 {lab=T2}
N 1650 40 1670 40 {lab=VSS}
N 1670 40 1670 560 {lab=VSS}
N 1750 -100 1750 10 {lab=T3}
N 1750 40 1770 40 {lab=VSS}
N 1770 40 1770 560 {lab=VSS}
N 1650 70 1650 130 {lab=X11}
N 1650 130 1730 130 {lab=X11}
N 1730 130 1750 130 {lab=X11}
N 1750 130 1750 70 {lab=X11}
N 1950 -100 1950 10 {lab=T4}
N 1950 40 1970 40 {lab=VSS}
N 1970 40 1970 560 {lab=VSS}
N 2050 -100 2050 10 {lab=T5}
N 2050 40 2070 40 {lab=VSS}
N 2070 40 2070 560 {lab=VSS}
N 1950 70 1950 130 {lab=X12}
N 1950 130 2030 130 {lab=X12}
N 2030 130 2050 130 {lab=X12}
N 2050 130 2050 70 {lab=X12}
N 2150 -100 2150 10 {lab=T6}
N 2150 40 2170 40 {lab=VSS}
N 2170 40 2170 560 {lab=VSS}
N 2250 -100 2250 10 {lab=T7}
N 2250 40 2270 40 {lab=VSS}
N 2270 40 2270 560 {lab=VSS}
N 2150 70 2150 130 {lab=X13}
N 2150 130 2230 130 {lab=X13}
N 2230 130 2250 130 {lab=X13}
N 2250 130 2250 70 {lab=X13}
N 1530 130 1530 190 {lab=X10}
N 1730 130 1730 190 {lab=X11}
N 1530 220 1550 220 {lab=VSS}
N 1550 220 1550 560 {lab=VSS}
N 1730 220 1750 220 {lab=VSS}
N 1750 220 1750 560 {lab=VSS}
N 1530 250 1530 300 {lab=X20}
N 1530 300 1560 300 {lab=X20}
N 1560 300 1730 300 {lab=X20}
N 1730 300 1730 250 {lab=X20}
N 2030 130 2030 190 {lab=X12}
N 2230 130 2230 190 {lab=X13}
N 2030 220 2050 220 {lab=VSS}
N 2050 220 2050 560 {lab=VSS}
N 2230 220 2250 220 {lab=VSS}
N 2250 220 2250 560 {lab=VSS}
N 2030 250 2030 300 {lab=X21}
N 2030 300 2060 300 {lab=X21}
N 2060 300 2230 300 {lab=X21}
N 2230 300 2230 250 {lab=X21}
N 1560 300 1560 350 {lab=X20}
N 1560 380 1580 380 {lab=VSS}
N 1580 380 1580 560 {lab=VSS}
N 2060 300 2060 350 {lab=X21}
N 2060 380 2080 380 {lab=VSS}
N 2080 380 2080 560 {lab=VSS}
N 1560 410 1560 450 {lab=VBPU}
N 1560 450 1850 450 {lab=VBPU}
N 1850 450 2060 450 {lab=VBPU}
N 2060 450 2060 410 {lab=VBPU}
N 2060 450 2300 450 {lab=VBPU}
N 1850 470 1850 450 {lab=VBPU}
N 1850 530 1850 560 {lab=VSS}
N 1850 500 1870 500 {lab=VSS}
N 1870 500 1870 560 {lab=VSS}
N 3120 -180 3120 -500 {lab=VDD}
N 3120 -150 3140 -150 {lab=VDD}
N 3140 -150 3140 -500 {lab=VDD}
N 3120 120 3120 560 {lab=VSS}
N 3120 90 3140 90 {lab=VSS}
N 3140 90 3140 560 {lab=VSS}
N 3080 -150 3080 -30 {lab=EN}
N 3080 -30 3080 90 {lab=EN}
N 3120 -120 3120 -30 {lab=ENB}
N 3120 -30 3120 60 {lab=ENB}
N 3000 -30 3080 -30 {lab=EN}
N 3120 -30 3180 -30 {lab=ENB}
N 3420 -180 3420 -500 {lab=VDD}
N 3420 -150 3440 -150 {lab=VDD}
N 3440 -150 3440 -500 {lab=VDD}
N 3420 120 3420 560 {lab=VSS}
N 3420 90 3440 90 {lab=VSS}
N 3440 90 3440 560 {lab=VSS}
N 3380 -150 3380 -30 {lab=SL0}
N 3380 -30 3380 90 {lab=SL0}
N 3420 -120 3420 -30 {lab=SL0B}
N 3420 -30 3420 60 {lab=SL0B}
N 3320 -30 3380 -30 {lab=SL0}
N 3420 -30 3480 -30 {lab=SL0B}
N 3720 -180 3720 -500 {lab=VDD}
N 3720 -150 3740 -150 {lab=VDD}
N 3740 -150 3740 -500 {lab=VDD}
N 3720 120 3720 560 {lab=VSS}
N 3720 90 3740 90 {lab=VSS}
N 3740 90 3740 560 {lab=VSS}
N 3680 -150 3680 -30 {lab=SL1}
N 3680 -30 3680 90 {lab=SL1}
N 3720 -120 3720 -30 {lab=SL1B}
N 3720 -30 3720 60 {lab=SL1B}
N 3620 -30 3680 -30 {lab=SL1}
N 3720 -30 3780 -30 {lab=SL1B}
N 4020 -180 4020 -500 {lab=VDD}
N 4020 -150 4040 -150 {lab=VDD}
N 4040 -150 4040 -500 {lab=VDD}
N 4020 120 4020 560 {lab=VSS}
N 4020 90 4040 90 {lab=VSS}
N 4040 90 4040 560 {lab=VSS}
N 3980 -150 3980 -30 {lab=SL2}
N 3980 -30 3980 90 {lab=SL2}
N 4020 -120 4020 -30 {lab=SL2B}
N 4020 -30 4020 60 {lab=SL2B}
N 3920 -30 3980 -30 {lab=SL2}
N 4020 -30 4080 -30 {lab=SL2B}
N 4380 -360 4380 -500 {lab=VDD}
N 4380 -330 4400 -330 {lab=VDD}
N 4400 -330 4400 -500 {lab=VDD}
N 4380 -300 4380 -210 {lab=NG2B}
N 4380 -180 4400 -180 {lab=VDD}
N 4400 -180 4400 -330 {lab=VDD}
N 4380 -150 4380 -30 {lab=G2B}
N 4380 -30 4380 110 {lab=G2B}
N 4380 110 4380 140 {lab=G2B}
N 4380 -30 4560 -30 {lab=G2B}
N 4380 110 4500 110 {lab=G2B}
N 4500 110 4500 140 {lab=G2B}
N 4380 200 4380 560 {lab=VSS}
N 4380 170 4400 170 {lab=VSS}
N 4400 170 4400 560 {lab=VSS}
N 4500 200 4500 560 {lab=VSS}
N 4500 170 4520 170 {lab=VSS}
N 4520 170 4520 560 {lab=VSS}
N 4680 -360 4680 -500 {lab=VDD}
N 4680 -330 4700 -330 {lab=VDD}
N 4700 -330 4700 -500 {lab=VDD}
N 4680 -300 4680 -210 {lab=NG2}
N 4680 -180 4700 -180 {lab=VDD}
N 4700 -180 4700 -330 {lab=VDD}
N 4680 -150 4680 -30 {lab=G2}
N 4680 -30 4680 110 {lab=G2}
N 4680 110 4680 140 {lab=G2}
N 4680 -30 4860 -30 {lab=G2}
N 4680 110 4800 110 {lab=G2}
N 4800 110 4800 140 {lab=G2}
N 4680 200 4680 560 {lab=VSS}
N 4680 170 4700 170 {lab=VSS}
N 4700 170 4700 560 {lab=VSS}
N 4800 200 4800 560 {lab=VSS}
N 4800 170 4820 170 {lab=VSS}
N 4820 170 4820 560 {lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -140 300 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 2610 100 0 0 {name=l3 lab=PT}
C {lab_pin.sym} 1410 40 0 0 {name=l4 lab=SL0B}
C {lab_pin.sym} 1510 40 0 0 {name=l5 lab=SL0}
C {lab_pin.sym} 1610 40 0 0 {name=l6 lab=SL0B}
C {lab_pin.sym} 1710 40 0 0 {name=l7 lab=SL0}
C {lab_pin.sym} 1910 40 0 0 {name=l8 lab=SL0B}
C {lab_pin.sym} 2010 40 0 0 {name=l9 lab=SL0}
C {lab_pin.sym} 2110 40 0 0 {name=l10 lab=SL0B}
C {lab_pin.sym} 2210 40 0 0 {name=l11 lab=SL0}
C {lab_pin.sym} 1490 220 0 0 {name=l12 lab=SL1B}
C {lab_pin.sym} 1690 220 0 0 {name=l13 lab=SL1}
C {lab_pin.sym} 1990 220 0 0 {name=l14 lab=SL1B}
C {lab_pin.sym} 2190 220 0 0 {name=l15 lab=SL1}
C {lab_pin.sym} 1520 380 0 0 {name=l16 lab=G2B}
C {lab_pin.sym} 2020 380 0 0 {name=l17 lab=G2}
C {lab_pin.sym} 1810 500 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 3180 -30 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 3480 -30 0 1 {name=l20 lab=SL0B}
C {lab_pin.sym} 3780 -30 0 1 {name=l21 lab=SL1B}
C {lab_pin.sym} 4080 -30 0 1 {name=l22 lab=SL2B}
C {lab_pin.sym} 4340 -330 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 4340 -180 0 0 {name=l24 lab=SL2}
C {lab_pin.sym} 4560 -30 0 1 {name=l25 lab=G2B}
C {lab_pin.sym} 4340 170 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 4460 170 0 0 {name=l27 lab=SL2}
C {lab_pin.sym} 4640 -330 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 4640 -180 0 0 {name=l29 lab=SL2B}
C {lab_pin.sym} 4860 -30 0 1 {name=l30 lab=G2}
C {lab_pin.sym} 4640 170 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 4760 170 0 0 {name=l32 lab=SL2B}
T {ptat_gen: self-biased PTAT core, npn13G2 1:8, collectors straight under the PMOS mirror (one V_BE + one V_DS,sat).} -300 -840 0 0 0.3 0.3 {}
T {Needs the start-up block: it senses SP and sinks current from SP while the core is down. 23 uA at typ.} -300 -810 0 0 0.3 0.3 {}
T {V_PT = I_PTAT x RPT (PTAT), V_CT = 0.527 V_BE3 (CTAT); equal at 27 C, so the loop PT-T0..T7-CT carries no current at 27 C:} -300 -780 0 0 0.3 0.3 {}
T {every code gives the same VBPU at 27 C (pivot), and VREF = V_PT there too. VBPU - VC = k(SL) (V_PT - V_CT); k(SL) = (3.5 - SL) x RS / loop.} -300 -750 0 0 0.3 0.3 {}
T {SL 0 = tap T0 (V_PT side): VBPU higher at hot; SL 7 = T7: VBPU lower at hot. Step 35 uV/K per code; VBPU - VREF = +158 (SL 0) to -88 (SL 7) uV/K.} -300 -720 0 0 0.3 0.3 {}
T {VREF ~0.363 V at 27 C (its level centres V_R at 0.95 V), +0.20 mV/K, -0.08 uV/K^2: a star of PT, NQ4 (Q4 near a PTAT current) and VSS.} -300 -690 0 0 0.3 0.3 {}
T {Its slope and the tilt of VBPU about it are the two curvature levers of this cell (design notes, ptat_gen): the tilt carries the bow of the} -300 -660 0 0 0.3 0.3 {}
T {string (Q3 at a super-PTAT current) into V_SG,P = V_R - V_BP, which bows the other way to the references; VREF itself stays nearly straight.} -300 -630 0 0 0.3 0.3 {}
T {Tap Thevenin resistance ~50 to 70 k (loop 0.25 M): the opamp input gate kicks VBPU while the opamp slews. VREF Thevenin ~85 k.} -300 -600 0 0 0.3 0.3 {}
T {EN low: SP to VDD (all mirrors off), NQ1 and VBPU to VSS; the loop, the divider and the VREF star discharge through RPT, RB and RRG.} -300 -570 0 0 0.3 0.3 {}
T {PTAT core} -300 600 0 0 0.25 0.25 {}
T {M1: unit 2u/2u: Q1 branch, 2.5 uA, VSD = VDD - VBE ~0.5 V} -300 620 0 0 0.2 0.2 {}
T {M2: unit 2u/2u: diode, Q8 branch, VSG ~0.58 V; SP sense/kick node} -300 642 0 0 0.2 0.2 {}
T {Q1: Nx=1: unit, diode, VBE ~0.69 V at 27 C} -300 664 0 0 0.2 0.2 {}
T {Q80..Q87: one of 8 separate units, ratio 1:8} -300 686 0 0 0.2 0.2 {}
T {R1: w=1u l=83u, ~22 k: I_PTAT = dVBE/R1 = 55 mV/22 k = 2.55 uA at 27 C; NE ~55 mV} -300 708 0 0 0.2 0.2 {}
T {MENP: EN low: SP to VDD, all mirrors off} -300 730 0 0 0.2 0.2 {}
T {MENQ: EN low: Q1 base to VSS} -300 752 0 0 0.2 0.2 {}
T {V_PT, tap string and tap mux} 1200 600 0 0 0.25 0.25 {}
T {MPT: 3 units (m=3): V_PT branch, 3 x 2.55 uA} 1200 620 0 0 0.2 0.2 {}
T {RPT: w=0.5u l=90.56u, ~46 k: V_PT = 7.66 uA x 46 k = 0.363 V at 27 C, +1.25 mV/K unloaded; source resistance of the PTAT end of the loop.
RPT sets the level of the loop and of VREF (VREF = V_PT at 27 C; V_R = V_REF + V_SG,F): 90.56u puts V_R at 0.950 V at typ, 27 C, mid codes
(the trimmed code at typ); RA/RB and RRG follow it so that V_CT and VREF equal V_PT at 27 C} 1200 642 0 0 0.2 0.2 {}
T {Tap string PT - RQ0 - T0 .. T7 - RL0 - CT; its centre VC (between T3 and T4) is the tilt's own zero point. Loop = RPT + RQ + 7 RS + RL +
R_CT (R_CT ~66 k: RA + r_d(Q3) in parallel with RB), ~0.25 M. The taps inherit the concave V_CT (Q3's current is super-PTAT, 1.2 to 3.8
uA): V_CT bows -0.40 uV/K^2 and VC -0.23 against the -0.08 of VREF, so every code's V_BPU - V_REF carries -0.10 (SL 0) to -0.21 (SL 7)
uV/K^2: the ring's V_SG,P gets that much convex bow, which centres the trimmed curvature of the corners on zero (about 2 ppm/K^2 of b per
uV/K^2; design notes). Q3's share of MCT (the divider's length) sets it.} 1200 696 0 0 0.2 0.2 {}
T {RQ0: w=0.5u l=122.5u, ~61 k: upper rest of the loop, PT to T0; with RL it puts code 3.5 at +35 uV/K of tilt, the middle of the corners'
needs at their own trimmed TR (fast SL ~1.9 at TR 5, slow SL ~5.6 at TR 27: chords of the quick trims)} 1200 782 0 0 0.2 0.2 {}
T {RS0..RS6: w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their
own TR leave about 1.4 codes spare at each end} 1200 820 0 0 0.2 0.2 {}
T {RS3A, RS3B: half steps (l=5.06u): VC is the tap of code 3.5} 1200 858 0 0 0.2 0.2 {}
T {RL0: w=0.5u l=71.99u, ~37 k: lower rest of the loop, T7 to CT (with R_CT ~66 k); with RQ it keeps the step at 35 uV/K and code 3.5 at +35
uV/K} 1200 880 0 0 0.2 0.2 {}
T {MX1ia/b: mux level 1 (SL0): NMOS pass, taps at ~0.35 V, gate at VDD; VBPU drives a MOS gate, so R_on is free; MX2ia/b: level 2 (SL1)} 1200 918 0 0 0.2 0.2 {}
T {MX3a/b: mux level 3 (SL2), gated by EN: off when EN low} 1200 940 0 0 0.2 0.2 {}
T {MXPD: EN low: VBPU to VSS} 1200 962 0 0 0.2 0.2 {}
T {V_CT (Q3, RA, RB) and the V_REF star} 2350 600 0 0 0.25 0.25 {}
T {MCT: 2 units (m=2): Q3 branch 5.1 uA, of which the divider takes ~2.7 uA (R_CT ~66 k); NQ3
~0.69 V} 2350 620 0 0 0.2 0.2 {}
T {Q3: Nx=1: diode at ~2.35 uA (1.17 at -20 C, 3.83 at 85 C), V_BE3 ~0.69 V at 27 C; its share
of MCT sets the bow of V_CT and so of the tilt} 2350 658 0 0 0.2 0.2 {}
T {RA: w=0.5u l=235.67u, ~120 k: divider top; RA + RB = 490.6 um (was 392.5) leaves Q3 more of
MCT: the tilt bows -0.14 uV/K^2 at SL 3 (was -0.45), which centres the corners' trimmed b
(design notes); R_CT ~66 k} 2350 696 0 0 0.2 0.2 {}
T {RB: w=0.5u l=254.96u, ~134 k: V_CT = 0.527 V_BE3, within 0.2 mV of V_PT at 27 C, so that VC
= VREF there (the pivot: every code within 25 uV of VREF at 27 C, typ)} 2350 750 0 0 0.2 0.2 {}
T {V_REF: a star of PT, NQ4 and VSS, apart from the tap string, so that it does not share the
string's bow} 2350 788 0 0 0.2 0.2 {}
T {MR4: 2 units (m=2): Q4 branch 5.1 uA PTAT, of which ~0.8 uA goes to RRB: Q4 stays near a
PTAT current, so V_BE4 bows only -0.45 uV/K^2 (Q3, at a super-PTAT current, about -0.8)} 2350 826 0 0 0.2 0.2 {}
T {Q4: Nx=1: diode at ~4.3 uA, V_BE4 ~0.69 V at 27 C, -1.17 mV/K} 2350 864 0 0 0.2 0.2 {}
T {RRA: w=0.5u l=300u, ~150 k: PTAT arm of the V_REF star (weight ~0.58); no current at 27 C,
where VREF = V_PT} 2350 886 0 0 0.2 0.2 {}
T {RRB: w=0.5u l=804.6u, ~400 k: CTAT arm (weight ~0.22); RRB/RRG set the level, RRA/RRB the
slope: VREF +0.20 mV/K} 2350 924 0 0 0.2 0.2 {}
T {RRG: w=0.5u l=830.5u, ~430 k: arm to VSS; star Thevenin ~85 k into the regulator's follower
gate} 2350 962 0 0 0.2 0.2 {}
T {enable and select logic} 3060 600 0 0 0.25 0.25 {}
T {MINP, MINN: inverter EN -> ENB} 3060 620 0 0 0.2 0.2 {}
T {MISPb, MISNb: SL inverters} 3060 642 0 0 0.2 0.2 {}
T {MNG2B*, MNG2*: NOR(ENB, SL2) = G2B and NOR(ENB, SL2B) = G2: the mux's third level is off while EN is low} 3060 664 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 360 0 0 {name=l33 sig_type=std_logic lab=NQ1}
C {lab_wire.sym} 1090 420 0 0 {name=l34 sig_type=std_logic lab=NE}
C {lab_wire.sym} 1340 -100 0 0 {name=l35 sig_type=std_logic lab=PT}
C {lab_wire.sym} 1460 -100 0 0 {name=l36 sig_type=std_logic lab=T0}
C {lab_wire.sym} 1560 -100 0 0 {name=l37 sig_type=std_logic lab=T1}
C {lab_wire.sym} 1660 -100 0 0 {name=l38 sig_type=std_logic lab=T2}
C {lab_wire.sym} 1760 -100 0 0 {name=l39 sig_type=std_logic lab=T3}
C {lab_wire.sym} 1860 -100 0 0 {name=l40 sig_type=std_logic lab=VC}
C {lab_wire.sym} 1960 -100 0 0 {name=l41 sig_type=std_logic lab=T4}
C {lab_wire.sym} 2060 -100 0 0 {name=l42 sig_type=std_logic lab=T5}
C {lab_wire.sym} 2160 -100 0 0 {name=l43 sig_type=std_logic lab=T6}
C {lab_wire.sym} 2260 -100 0 0 {name=l44 sig_type=std_logic lab=T7}
C {lab_wire.sym} 2390 -100 0 0 {name=l45 sig_type=std_logic lab=CT}
C {lab_wire.sym} 2500 -100 0 0 {name=l46 sig_type=std_logic lab=NQ3}
C {lab_wire.sym} 2800 240 0 0 {name=l47 sig_type=std_logic lab=NQ4}
C {lab_wire.sym} 1490 130 0 0 {name=l48 sig_type=std_logic lab=X10}
C {lab_wire.sym} 1690 130 0 0 {name=l49 sig_type=std_logic lab=X11}
C {lab_wire.sym} 1990 130 0 0 {name=l50 sig_type=std_logic lab=X12}
C {lab_wire.sym} 2190 130 0 0 {name=l51 sig_type=std_logic lab=X13}
C {lab_wire.sym} 1640 300 0 0 {name=l52 sig_type=std_logic lab=X20}
C {lab_wire.sym} 2140 300 0 0 {name=l53 sig_type=std_logic lab=X21}
C {lab_wire.sym} 4380 -260 0 0 {name=l54 sig_type=std_logic lab=NG2B}
C {lab_wire.sym} 4680 -260 0 0 {name=l55 sig_type=std_logic lab=NG2}
