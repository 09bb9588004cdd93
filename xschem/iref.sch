v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -150 -430 0 0 {name=p3 lab=EN}
C {ipin.sym} 3860 -660 0 0 {name=p8 lab=TR0}
C {ipin.sym} 3860 -620 0 0 {name=p9 lab=TR1}
C {ipin.sym} 3860 -580 0 0 {name=p10 lab=TR2}
C {ipin.sym} 3860 -540 0 0 {name=p11 lab=TR3}
C {ipin.sym} 3860 -500 0 0 {name=p12 lab=TR4}
C {iopin.sym} -200 -760 0 1 {name=p4 lab=SI}
C {opin.sym} 1820 -420 0 0 {name=p5 lab=IN}
C {opin.sym} 1970 -420 0 0 {name=p6 lab=IF}
C {opin.sym} 2120 -420 0 0 {name=p7 lab=IOA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=P1 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -580 0 0 {name=PC1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=P2 l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 1 {name=MC2 l=1u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -280 0 1 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=P3 l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -580 0 0 {name=PC3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MQ3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=M6 l=4u w=1.455u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -280 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M5T l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -160 0 0 {name=CYB l=34u w=34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=P5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=P4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -580 0 0 {name=PC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M5D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M5DT l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -280 0 0 {name=MCB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MCBT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 0 0 {name=PCB l=19u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=PCS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -700 0 0 {name=PB l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -160 0 0 {name=MB l=12u w=0.35u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 -160 0 0 {name=MBE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -160 0 0 {name=MQK l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -700 0 0 {name=PKD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -700 0 0 {name=PKM l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -160 0 0 {name=MJ l=140u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -160 0 0 {name=MJE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -700 0 0 {name=MSK l=4u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -160 0 0 {name=MKR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -160 0 0 {name=MKE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -400 0 0 {name=MKC l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -400 0 0 {name=MKS l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=PIN l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -580 0 0 {name=PCIN l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -700 0 0 {name=PIF l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -580 0 0 {name=PCIF l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=PIOA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -580 0 0 {name=PCIOA l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -700 0 0 {name=SW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -700 0 0 {name=SW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -160 0 0 {name=SW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -160 0 0 {name=SW4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -160 0 0 {name=SW5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -160 0 0 {name=SW6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -700 0 0 {name=R1F w=1u l=94.814u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4300 -620 0 0 {name=R1D4 w=1u l=17.096u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -630 0 1 {name=S1D4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -540 0 0 {name=R1A3 w=1u l=1.054u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -540 0 0 {name=S1A3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -460 0 0 {name=R1A2 w=2u l=1.101u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -460 0 0 {name=S1A2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -380 0 0 {name=R1A1 w=4u l=1.195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -380 0 0 {name=S1A1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -300 0 0 {name=R1A0 w=4u l=0.545u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -300 0 0 {name=S1A0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -220 0 0 {name=R1B3 w=1u l=8.467u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -220 0 0 {name=S1B3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -140 0 0 {name=R1B2 w=1u l=4.128u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -140 0 0 {name=S1B2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 -60 0 0 {name=R1B1 w=1u l=1.958u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -60 0 0 {name=S1B1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 20 0 0 {name=R1B0 w=1u l=0.873u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 20 0 0 {name=S1B0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -700 0 0 {name=R2F w=0.5u l=334.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4720 -620 0 0 {name=R2D4 w=0.5u l=60.701u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 -630 0 1 {name=S2D4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -540 0 0 {name=R2A3 w=0.5u l=4.483u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -540 0 0 {name=S2A3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -460 0 0 {name=R2A2 w=0.5u l=2.238u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -460 0 0 {name=S2A2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -380 0 0 {name=R2A1 w=0.5u l=1.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -380 0 0 {name=S2A1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -300 0 0 {name=R2A0 w=1u l=1.284u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -300 0 0 {name=S2A0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -220 0 0 {name=R2B3 w=0.5u l=30.651u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -220 0 0 {name=S2B3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -140 0 0 {name=R2B2 w=0.5u l=15.342u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -140 0 0 {name=S2B2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 -60 0 0 {name=R2B1 w=0.5u l=7.682u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -60 0 0 {name=S2B1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4720 20 0 0 {name=R2B0 w=0.5u l=3.847u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 20 0 0 {name=S2B0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -800 20 -800 {lab=VDD}
N 20 -800 40 -800 {lab=VDD}
N 40 -800 320 -800 {lab=VDD}
N 320 -800 340 -800 {lab=VDD}
N 340 -800 520 -800 {lab=VDD}
N 520 -800 540 -800 {lab=VDD}
N 540 -800 720 -800 {lab=VDD}
N 720 -800 740 -800 {lab=VDD}
N 740 -800 1120 -800 {lab=VDD}
N 1120 -800 1140 -800 {lab=VDD}
N 1140 -800 1320 -800 {lab=VDD}
N 1320 -800 1340 -800 {lab=VDD}
N 1340 -800 1520 -800 {lab=VDD}
N 1520 -800 1540 -800 {lab=VDD}
N 1540 -800 1820 -800 {lab=VDD}
N 1820 -800 1840 -800 {lab=VDD}
N 1840 -800 1970 -800 {lab=VDD}
N 1970 -800 1990 -800 {lab=VDD}
N 1990 -800 2120 -800 {lab=VDD}
N 2120 -800 2140 -800 {lab=VDD}
N 2140 -800 2270 -800 {lab=VDD}
N 2270 -800 2290 -800 {lab=VDD}
N 2290 -800 2560 -800 {lab=VDD}
N 2560 -800 2580 -800 {lab=VDD}
N 2580 -800 2700 -800 {lab=VDD}
N 2700 -800 2720 -800 {lab=VDD}
N 2720 -800 2980 -800 {lab=VDD}
N 2980 -800 3000 -800 {lab=VDD}
N 3000 -800 3580 -800 {lab=VDD}
N 3580 -800 3600 -800 {lab=VDD}
N 3600 -800 3720 -800 {lab=VDD}
N 3720 -800 3740 -800 {lab=VDD}
N 3740 -800 5000 -800 {lab=VDD}
N -200 340 20 340 {lab=VSS}
N 20 340 40 340 {lab=VSS}
N 40 340 300 340 {lab=VSS}
N 300 340 520 340 {lab=VSS}
N 520 340 540 340 {lab=VSS}
N 540 340 720 340 {lab=VSS}
N 720 340 740 340 {lab=VSS}
N 740 340 920 340 {lab=VSS}
N 920 340 940 340 {lab=VSS}
N 940 340 1120 340 {lab=VSS}
N 1120 340 1140 340 {lab=VSS}
N 1140 340 1320 340 {lab=VSS}
N 1320 340 1340 340 {lab=VSS}
N 1340 340 1520 340 {lab=VSS}
N 1520 340 1540 340 {lab=VSS}
N 1540 340 1660 340 {lab=VSS}
N 1660 340 1680 340 {lab=VSS}
N 1680 340 2270 340 {lab=VSS}
N 2270 340 2290 340 {lab=VSS}
N 2290 340 2390 340 {lab=VSS}
N 2390 340 2410 340 {lab=VSS}
N 2410 340 2560 340 {lab=VSS}
N 2560 340 2580 340 {lab=VSS}
N 2580 340 2700 340 {lab=VSS}
N 2700 340 2720 340 {lab=VSS}
N 2720 340 2840 340 {lab=VSS}
N 2840 340 2860 340 {lab=VSS}
N 2860 340 2980 340 {lab=VSS}
N 2980 340 3000 340 {lab=VSS}
N 3000 340 3120 340 {lab=VSS}
N 3120 340 3140 340 {lab=VSS}
N 3140 340 3260 340 {lab=VSS}
N 3260 340 3280 340 {lab=VSS}
N 3280 340 3400 340 {lab=VSS}
N 3400 340 3420 340 {lab=VSS}
N 3420 340 3580 340 {lab=VSS}
N 3580 340 3600 340 {lab=VSS}
N 3600 340 3720 340 {lab=VSS}
N 3720 340 3740 340 {lab=VSS}
N 3740 340 3860 340 {lab=VSS}
N 3860 340 3880 340 {lab=VSS}
N 3880 340 4000 340 {lab=VSS}
N 4000 340 4020 340 {lab=VSS}
N 4020 340 4240 340 {lab=VSS}
N 4240 340 4300 340 {lab=VSS}
N 4300 340 4360 340 {lab=VSS}
N 4360 340 4660 340 {lab=VSS}
N 4660 340 4720 340 {lab=VSS}
N 4720 340 4780 340 {lab=VSS}
N 4780 340 5000 340 {lab=VSS}
N 20 -610 20 -800 {lab=VDD}
N 20 -580 40 -580 {lab=VDD}
N 40 -580 40 -800 {lab=VDD}
N 20 -250 20 340 {lab=VSS}
N 20 -280 40 -280 {lab=VSS}
N 40 -280 40 340 {lab=VSS}
N -20 -580 -20 -430 {lab=EN}
N -20 -430 -20 -280 {lab=EN}
N 20 -550 20 -430 {lab=ENB}
N 20 -430 20 -310 {lab=ENB}
N -150 -430 -20 -430 {lab=EN}
N 20 -430 100 -430 {lab=ENB}
N 320 -730 320 -800 {lab=VDD}
N 320 -700 340 -700 {lab=VDD}
N 340 -700 340 -800 {lab=VDD}
N 280 -700 280 -760 {lab=SI}
N 520 -730 520 -800 {lab=VDD}
N 520 -700 540 -700 {lab=VDD}
N 540 -700 540 -800 {lab=VDD}
N 480 -700 480 -760 {lab=SI}
N 720 -730 720 -800 {lab=VDD}
N 720 -700 740 -700 {lab=VDD}
N 740 -700 740 -800 {lab=VDD}
N 680 -700 680 -760 {lab=SI}
N -200 -760 260 -760 {lab=SI}
N 260 -760 280 -760 {lab=SI}
N 280 -760 480 -760 {lab=SI}
N 480 -760 680 -760 {lab=SI}
N 320 -670 320 -620 {lab=SI}
N 320 -620 320 -430 {lab=SI}
N 320 -620 260 -620 {lab=SI}
N 260 -620 260 -760 {lab=SI}
N 320 -370 320 -310 {lab=M2D}
N 320 -400 300 -400 {lab=VSS}
N 300 -400 300 -280 {lab=VSS}
N 320 -280 300 -280 {lab=VSS}
N 300 -280 300 340 {lab=VSS}
N 320 -250 320 -200 {lab=R1T}
N 520 -670 520 -610 {lab=P1D}
N 520 -580 540 -580 {lab=VDD}
N 540 -580 540 -700 {lab=VDD}
N 520 -550 520 -340 {lab=Y}
N 520 -340 520 -310 {lab=Y}
N 520 -250 520 340 {lab=VSS}
N 520 -280 540 -280 {lab=VSS}
N 540 -280 540 340 {lab=VSS}
N 360 -280 440 -280 {lab=Y}
N 440 -280 480 -280 {lab=Y}
N 440 -280 440 -340 {lab=Y}
N 440 -340 520 -340 {lab=Y}
N 720 -670 720 -610 {lab=P3D}
N 720 -580 740 -580 {lab=VDD}
N 740 -580 740 -700 {lab=VDD}
N 720 -550 720 -480 {lab=Z}
N 720 -480 720 -190 {lab=Z}
N 720 -130 720 340 {lab=VSS}
N 720 -160 740 -160 {lab=VSS}
N 740 -160 740 340 {lab=VSS}
N 860 -480 860 -400 {lab=Z}
N 860 -400 880 -400 {lab=Z}
N 860 -400 860 -280 {lab=Z}
N 860 -280 880 -280 {lab=Z}
N 920 -370 920 -310 {lab=M5DC}
N 920 -400 940 -400 {lab=VSS}
N 940 -400 940 -280 {lab=VSS}
N 920 -250 920 340 {lab=VSS}
N 920 -280 940 -280 {lab=VSS}
N 940 -280 940 340 {lab=VSS}
N 1060 -480 1060 -400 {lab=Z}
N 1060 -400 1080 -400 {lab=Z}
N 1060 -400 1060 -280 {lab=Z}
N 1060 -280 1080 -280 {lab=Z}
N 1120 -370 1120 -310 {lab=M5C}
N 1120 -400 1140 -400 {lab=VSS}
N 1140 -400 1140 -280 {lab=VSS}
N 1120 -250 1120 340 {lab=VSS}
N 1120 -280 1140 -280 {lab=VSS}
N 1140 -280 1140 340 {lab=VSS}
N 1260 -480 1260 -400 {lab=Z}
N 1260 -400 1280 -400 {lab=Z}
N 1260 -400 1260 -280 {lab=Z}
N 1260 -280 1280 -280 {lab=Z}
N 1320 -370 1320 -310 {lab=MCBC}
N 1320 -400 1340 -400 {lab=VSS}
N 1340 -400 1340 -280 {lab=VSS}
N 1320 -250 1320 340 {lab=VSS}
N 1320 -280 1340 -280 {lab=VSS}
N 1340 -280 1340 340 {lab=VSS}
N 720 -480 860 -480 {lab=Z}
N 860 -480 920 -480 {lab=Z}
N 920 -480 1060 -480 {lab=Z}
N 1060 -480 1260 -480 {lab=Z}
N 920 -430 920 -480 {lab=Z}
N 1120 -730 1120 -800 {lab=VDD}
N 1120 -700 1140 -700 {lab=VDD}
N 1140 -700 1140 -800 {lab=VDD}
N 1120 -670 1120 -640 {lab=SC}
N 1120 -640 1120 -430 {lab=SC}
N 1080 -700 1080 -640 {lab=SC}
N 1080 -640 1120 -640 {lab=SC}
N 1320 -730 1320 -800 {lab=VDD}
N 1320 -700 1340 -700 {lab=VDD}
N 1340 -700 1340 -800 {lab=VDD}
N 1320 -670 1320 -610 {lab=PCS}
N 1320 -580 1340 -580 {lab=VDD}
N 1340 -580 1340 -700 {lab=VDD}
N 1320 -550 1320 -520 {lab=VCP}
N 1320 -520 1320 -430 {lab=VCP}
N 1280 -580 1280 -520 {lab=VCP}
N 1520 -730 1520 -800 {lab=VDD}
N 1520 -700 1540 -700 {lab=VDD}
N 1540 -700 1540 -800 {lab=VDD}
N 1520 -670 1520 -610 {lab=P4D}
N 1520 -580 1540 -580 {lab=VDD}
N 1540 -580 1540 -700 {lab=VDD}
N 1520 -550 1520 -220 {lab=YB}
N 1520 -220 1520 -190 {lab=YB}
N 1520 -130 1520 340 {lab=VSS}
N 1520 -160 1540 -160 {lab=VSS}
N 1540 -160 1540 340 {lab=VSS}
N 680 -160 680 -220 {lab=YB}
N 680 -220 1520 -220 {lab=YB}
N 1520 -220 1600 -220 {lab=YB}
N 1600 -220 1600 -160 {lab=YB}
N 1600 -160 1620 -160 {lab=YB}
N 1660 -130 1660 340 {lab=VSS}
N 1660 -190 1680 -190 {lab=VSS}
N 1680 -190 1680 -160 {lab=VSS}
N 1680 -160 1680 340 {lab=VSS}
N 1660 -160 1680 -160 {lab=VSS}
N 1820 -730 1820 -800 {lab=VDD}
N 1820 -700 1840 -700 {lab=VDD}
N 1840 -700 1840 -800 {lab=VDD}
N 1820 -670 1820 -610 {lab=N1}
N 1820 -580 1840 -580 {lab=VDD}
N 1840 -580 1840 -700 {lab=VDD}
N 1780 -700 1780 -640 {lab=SC}
N 1780 -580 1780 -520 {lab=VCP}
N 1820 -550 1820 -420 {lab=IN}
N 1970 -730 1970 -800 {lab=VDD}
N 1970 -700 1990 -700 {lab=VDD}
N 1990 -700 1990 -800 {lab=VDD}
N 1970 -670 1970 -610 {lab=F1}
N 1970 -580 1990 -580 {lab=VDD}
N 1990 -580 1990 -700 {lab=VDD}
N 1930 -700 1930 -640 {lab=SC}
N 1930 -580 1930 -520 {lab=VCP}
N 1970 -550 1970 -420 {lab=IF}
N 2120 -730 2120 -800 {lab=VDD}
N 2120 -700 2140 -700 {lab=VDD}
N 2140 -700 2140 -800 {lab=VDD}
N 2120 -670 2120 -610 {lab=O1}
N 2120 -580 2140 -580 {lab=VDD}
N 2140 -580 2140 -700 {lab=VDD}
N 2080 -700 2080 -640 {lab=SC}
N 2080 -580 2080 -520 {lab=VCP}
N 2120 -550 2120 -420 {lab=IOA}
N 1480 -700 1480 -640 {lab=SC}
N 1080 -640 1120 -640 {lab=SC}
N 1120 -640 1480 -640 {lab=SC}
N 1480 -640 1780 -640 {lab=SC}
N 1780 -640 1930 -640 {lab=SC}
N 1930 -640 2080 -640 {lab=SC}
N 480 -580 480 -520 {lab=VCP}
N 680 -580 680 -520 {lab=VCP}
N 1480 -580 1480 -520 {lab=VCP}
N 480 -520 680 -520 {lab=VCP}
N 680 -520 1280 -520 {lab=VCP}
N 1280 -520 1320 -520 {lab=VCP}
N 1320 -520 1480 -520 {lab=VCP}
N 1480 -520 1780 -520 {lab=VCP}
N 1780 -520 1930 -520 {lab=VCP}
N 1930 -520 2080 -520 {lab=VCP}
N 2270 -730 2270 -800 {lab=VDD}
N 2270 -700 2290 -700 {lab=VDD}
N 2290 -700 2290 -800 {lab=VDD}
N 2270 -670 2270 -260 {lab=VB}
N 2270 -260 2270 -220 {lab=VB}
N 2270 -220 2270 -190 {lab=VB}
N 2270 -130 2270 340 {lab=VSS}
N 2270 -160 2290 -160 {lab=VSS}
N 2290 -160 2290 340 {lab=VSS}
N 2230 -160 2230 -220 {lab=VB}
N 2230 -220 2270 -220 {lab=VB}
N 2390 -190 2390 -260 {lab=VB}
N 2390 -260 2270 -260 {lab=VB}
N 2390 -130 2390 340 {lab=VSS}
N 2390 -160 2410 -160 {lab=VSS}
N 2410 -160 2410 340 {lab=VSS}
N 2560 -730 2560 -800 {lab=VDD}
N 2560 -700 2580 -700 {lab=VDD}
N 2580 -700 2580 -800 {lab=VDD}
N 2700 -730 2700 -800 {lab=VDD}
N 2700 -700 2720 -700 {lab=VDD}
N 2720 -700 2720 -800 {lab=VDD}
N 2560 -670 2560 -640 {lab=QKD}
N 2560 -640 2560 -190 {lab=QKD}
N 2560 -130 2560 340 {lab=VSS}
N 2560 -160 2580 -160 {lab=VSS}
N 2580 -160 2580 340 {lab=VSS}
N 2520 -700 2520 -640 {lab=QKD}
N 2520 -640 2560 -640 {lab=QKD}
N 2560 -640 2640 -640 {lab=QKD}
N 2640 -640 2640 -700 {lab=QKD}
N 2640 -700 2660 -700 {lab=QKD}
N 2700 -670 2700 -300 {lab=J}
N 2700 -300 2700 -260 {lab=J}
N 2700 -260 2700 -190 {lab=J}
N 2700 -130 2700 340 {lab=VSS}
N 2700 -160 2720 -160 {lab=VSS}
N 2720 -160 2720 340 {lab=VSS}
N 2840 -190 2840 -260 {lab=J}
N 2840 -260 2700 -260 {lab=J}
N 2840 -130 2840 340 {lab=VSS}
N 2840 -160 2860 -160 {lab=VSS}
N 2860 -160 2860 340 {lab=VSS}
N 2980 -730 2980 -800 {lab=VDD}
N 2980 -700 3000 -700 {lab=VDD}
N 3000 -700 3000 -800 {lab=VDD}
N 2980 -670 2980 -340 {lab=K}
N 2980 -340 2980 -260 {lab=K}
N 2980 -260 2980 -190 {lab=K}
N 2980 -130 2980 340 {lab=VSS}
N 2980 -160 3000 -160 {lab=VSS}
N 3000 -160 3000 340 {lab=VSS}
N 2700 -300 2920 -300 {lab=J}
N 2920 -300 2920 -160 {lab=J}
N 2920 -160 2940 -160 {lab=J}
N 3120 -190 3120 -260 {lab=K}
N 3120 -260 2980 -260 {lab=K}
N 3120 -130 3120 340 {lab=VSS}
N 3120 -160 3140 -160 {lab=VSS}
N 3140 -160 3140 340 {lab=VSS}
N 2980 -340 3200 -340 {lab=K}
N 3200 -340 3200 -400 {lab=K}
N 3200 -400 3220 -400 {lab=K}
N 3200 -340 3340 -340 {lab=K}
N 3340 -340 3340 -400 {lab=K}
N 3340 -400 3360 -400 {lab=K}
N 3260 -430 3260 -470 {lab=VCP}
N 3400 -430 3400 -470 {lab=SC}
N 3260 -370 3260 340 {lab=VSS}
N 3260 -400 3280 -400 {lab=VSS}
N 3280 -400 3280 340 {lab=VSS}
N 3400 -370 3400 340 {lab=VSS}
N 3400 -400 3420 -400 {lab=VSS}
N 3420 -400 3420 340 {lab=VSS}
N 3580 -730 3580 -800 {lab=VDD}
N 3580 -700 3600 -700 {lab=VDD}
N 3600 -700 3600 -800 {lab=VDD}
N 3580 -670 3580 -600 {lab=SI}
N 3720 -730 3720 -800 {lab=VDD}
N 3720 -700 3740 -700 {lab=VDD}
N 3740 -700 3740 -800 {lab=VDD}
N 3720 -670 3720 -600 {lab=SC}
N 3580 -130 3580 340 {lab=VSS}
N 3580 -160 3600 -160 {lab=VSS}
N 3600 -160 3600 340 {lab=VSS}
N 3580 -190 3580 -250 {lab=Y}
N 3720 -130 3720 340 {lab=VSS}
N 3720 -160 3740 -160 {lab=VSS}
N 3740 -160 3740 340 {lab=VSS}
N 3720 -190 3720 -250 {lab=Z}
N 3860 -130 3860 340 {lab=VSS}
N 3860 -160 3880 -160 {lab=VSS}
N 3880 -160 3880 340 {lab=VSS}
N 3860 -190 3860 -250 {lab=VCP}
N 4000 -130 4000 340 {lab=VSS}
N 4000 -160 4020 -160 {lab=VSS}
N 4020 -160 4020 340 {lab=VSS}
N 4000 -190 4000 -250 {lab=YB}
N 4300 -750 4300 -730 {lab=R1T}
N 4300 -670 4300 -660 {lab=R1N1}
N 4300 -660 4300 -650 {lab=R1N1}
N 4300 -590 4300 -580 {lab=R1N2}
N 4300 -580 4300 -570 {lab=R1N2}
N 4300 -510 4300 -500 {lab=R1A3}
N 4300 -500 4300 -490 {lab=R1A3}
N 4220 -570 4300 -570 {lab=R1N2}
N 4220 -510 4300 -510 {lab=R1A3}
N 4220 -540 4240 -540 {lab=VSS}
N 4240 -540 4240 -460 {lab=VSS}
N 4300 -430 4300 -420 {lab=R1A2}
N 4300 -420 4300 -410 {lab=R1A2}
N 4220 -490 4300 -490 {lab=R1A3}
N 4220 -430 4300 -430 {lab=R1A2}
N 4220 -460 4240 -460 {lab=VSS}
N 4240 -460 4240 -380 {lab=VSS}
N 4300 -350 4300 -340 {lab=R1A1}
N 4300 -340 4300 -330 {lab=R1A1}
N 4220 -410 4300 -410 {lab=R1A2}
N 4220 -350 4300 -350 {lab=R1A1}
N 4220 -380 4240 -380 {lab=VSS}
N 4240 -380 4240 -300 {lab=VSS}
N 4300 -270 4300 -260 {lab=R1M}
N 4300 -260 4300 -250 {lab=R1M}
N 4220 -330 4300 -330 {lab=R1A1}
N 4220 -270 4300 -270 {lab=R1M}
N 4220 -300 4240 -300 {lab=VSS}
N 4240 -300 4240 -220 {lab=VSS}
N 4300 -190 4300 -180 {lab=R1B3}
N 4300 -180 4300 -170 {lab=R1B3}
N 4220 -250 4300 -250 {lab=R1M}
N 4220 -190 4300 -190 {lab=R1B3}
N 4220 -220 4240 -220 {lab=VSS}
N 4240 -220 4240 -140 {lab=VSS}
N 4300 -110 4300 -100 {lab=R1B2}
N 4300 -100 4300 -90 {lab=R1B2}
N 4220 -170 4300 -170 {lab=R1B3}
N 4220 -110 4300 -110 {lab=R1B2}
N 4220 -140 4240 -140 {lab=VSS}
N 4240 -140 4240 -60 {lab=VSS}
N 4300 -30 4300 -20 {lab=R1B1}
N 4300 -20 4300 -10 {lab=R1B1}
N 4220 -90 4300 -90 {lab=R1B2}
N 4220 -30 4300 -30 {lab=R1B1}
N 4220 -60 4240 -60 {lab=VSS}
N 4240 -60 4240 20 {lab=VSS}
N 4300 50 4300 340 {lab=VSS}
N 4220 -10 4300 -10 {lab=R1B1}
N 4220 50 4300 50 {lab=VSS}
N 4220 20 4240 20 {lab=VSS}
N 4240 20 4240 340 {lab=VSS}
N 4380 -660 4300 -660 {lab=R1N1}
N 4380 -600 4380 -260 {lab=R1M}
N 4380 -260 4300 -260 {lab=R1M}
N 4380 -630 4360 -630 {lab=VSS}
N 4360 -630 4360 340 {lab=VSS}
N 4720 -750 4720 -730 {lab=YB}
N 4720 -670 4720 -660 {lab=R2N1}
N 4720 -660 4720 -650 {lab=R2N1}
N 4720 -590 4720 -580 {lab=R2N2}
N 4720 -580 4720 -570 {lab=R2N2}
N 4720 -510 4720 -500 {lab=R2A3}
N 4720 -500 4720 -490 {lab=R2A3}
N 4640 -570 4720 -570 {lab=R2N2}
N 4640 -510 4720 -510 {lab=R2A3}
N 4640 -540 4660 -540 {lab=VSS}
N 4660 -540 4660 -460 {lab=VSS}
N 4720 -430 4720 -420 {lab=R2A2}
N 4720 -420 4720 -410 {lab=R2A2}
N 4640 -490 4720 -490 {lab=R2A3}
N 4640 -430 4720 -430 {lab=R2A2}
N 4640 -460 4660 -460 {lab=VSS}
N 4660 -460 4660 -380 {lab=VSS}
N 4720 -350 4720 -340 {lab=R2A1}
N 4720 -340 4720 -330 {lab=R2A1}
N 4640 -410 4720 -410 {lab=R2A2}
N 4640 -350 4720 -350 {lab=R2A1}
N 4640 -380 4660 -380 {lab=VSS}
N 4660 -380 4660 -300 {lab=VSS}
N 4720 -270 4720 -260 {lab=R2M}
N 4720 -260 4720 -250 {lab=R2M}
N 4640 -330 4720 -330 {lab=R2A1}
N 4640 -270 4720 -270 {lab=R2M}
N 4640 -300 4660 -300 {lab=VSS}
N 4660 -300 4660 -220 {lab=VSS}
N 4720 -190 4720 -180 {lab=R2B3}
N 4720 -180 4720 -170 {lab=R2B3}
N 4640 -250 4720 -250 {lab=R2M}
N 4640 -190 4720 -190 {lab=R2B3}
N 4640 -220 4660 -220 {lab=VSS}
N 4660 -220 4660 -140 {lab=VSS}
N 4720 -110 4720 -100 {lab=R2B2}
N 4720 -100 4720 -90 {lab=R2B2}
N 4640 -170 4720 -170 {lab=R2B3}
N 4640 -110 4720 -110 {lab=R2B2}
N 4640 -140 4660 -140 {lab=VSS}
N 4660 -140 4660 -60 {lab=VSS}
N 4720 -30 4720 -20 {lab=R2B1}
N 4720 -20 4720 -10 {lab=R2B1}
N 4640 -90 4720 -90 {lab=R2B2}
N 4640 -30 4720 -30 {lab=R2B1}
N 4640 -60 4660 -60 {lab=VSS}
N 4660 -60 4660 20 {lab=VSS}
N 4720 50 4720 340 {lab=VSS}
N 4640 -10 4720 -10 {lab=R2B1}
N 4640 50 4720 50 {lab=VSS}
N 4640 20 4660 20 {lab=VSS}
N 4660 20 4660 340 {lab=VSS}
N 4800 -660 4720 -660 {lab=R2N1}
N 4800 -600 4800 -260 {lab=R2M}
N 4800 -260 4720 -260 {lab=R2M}
N 4800 -630 4780 -630 {lab=VSS}
N 4780 -630 4780 340 {lab=VSS}
N 3860 -660 3880 -660 {lab=TR0}
N 3860 -620 3880 -620 {lab=TR1}
N 3860 -580 3880 -580 {lab=TR2}
N 3860 -540 3880 -540 {lab=TR3}
N 3860 -500 3880 -500 {lab=TR4}
C {lab_pin.sym} 100 -430 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 360 -400 0 1 {name=l2 lab=VB}
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=R1T}
C {lab_pin.sym} 1280 -700 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 1480 -160 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 2230 -700 0 0 {name=l6 lab=SI}
C {lab_pin.sym} 2350 -160 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 2520 -160 0 0 {name=l8 lab=YB}
C {lab_pin.sym} 2660 -160 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 2800 -160 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 2940 -700 0 0 {name=l11 lab=SI}
C {lab_pin.sym} 3080 -160 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 3260 -470 0 1 {name=l13 lab=VCP}
C {lab_pin.sym} 3400 -470 0 1 {name=l14 lab=SC}
C {lab_pin.sym} 3540 -700 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 3580 -600 0 1 {name=l16 lab=SI}
C {lab_pin.sym} 3680 -700 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 3720 -600 0 1 {name=l18 lab=SC}
C {lab_pin.sym} 3540 -160 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 3580 -250 0 1 {name=l20 lab=Y}
C {lab_pin.sym} 3680 -160 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 3720 -250 0 1 {name=l22 lab=Z}
C {lab_pin.sym} 3820 -160 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 3860 -250 0 1 {name=l24 lab=VCP}
C {lab_pin.sym} 3960 -160 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 4000 -250 0 1 {name=l26 lab=YB}
C {lab_pin.sym} 4300 -750 0 1 {name=l27 lab=R1T}
C {lab_pin.sym} 4180 -540 0 0 {name=l28 lab=TR3}
C {lab_pin.sym} 4180 -460 0 0 {name=l29 lab=TR2}
C {lab_pin.sym} 4180 -380 0 0 {name=l30 lab=TR1}
C {lab_pin.sym} 4180 -300 0 0 {name=l31 lab=TR0}
C {lab_pin.sym} 4180 -220 0 0 {name=l32 lab=TR3}
C {lab_pin.sym} 4180 -140 0 0 {name=l33 lab=TR2}
C {lab_pin.sym} 4180 -60 0 0 {name=l34 lab=TR1}
C {lab_pin.sym} 4180 20 0 0 {name=l35 lab=TR0}
C {lab_pin.sym} 4420 -630 0 1 {name=l36 lab=TR4}
C {lab_pin.sym} 4720 -750 0 1 {name=l37 lab=YB}
C {lab_pin.sym} 4600 -540 0 0 {name=l38 lab=TR3}
C {lab_pin.sym} 4600 -460 0 0 {name=l39 lab=TR2}
C {lab_pin.sym} 4600 -380 0 0 {name=l40 lab=TR1}
C {lab_pin.sym} 4600 -300 0 0 {name=l41 lab=TR0}
C {lab_pin.sym} 4600 -220 0 0 {name=l42 lab=TR3}
C {lab_pin.sym} 4600 -140 0 0 {name=l43 lab=TR2}
C {lab_pin.sym} 4600 -60 0 0 {name=l44 lab=TR1}
C {lab_pin.sym} 4600 20 0 0 {name=l45 lab=TR0}
C {lab_pin.sym} 4840 -630 0 1 {name=l46 lab=TR4}
C {lab_pin.sym} 3880 -660 0 1 {name=l47 lab=TR0}
C {lab_pin.sym} 3880 -620 0 1 {name=l48 lab=TR1}
C {lab_pin.sym} 3880 -580 0 1 {name=l49 lab=TR2}
C {lab_pin.sym} 3880 -540 0 1 {name=l50 lab=TR3}
C {lab_pin.sym} 3880 -500 0 1 {name=l51 lab=TR4}
T {iref: self-biased reference, I = a*I_PTAT + V_GS(MQ3)/R2 (first-order compensated: I_N about -235 ppm/K at TR 16, iref_dc typ).} -200 -1290 0 0 0.3 0.3 {}
T {PTAT: NMOS Widlar pair M1 (1x) / M2 (8x), R1 at M2 source, unit PMOS mirror P1/P2 (w=4u l=4u, 2.5 uA): I_PTAT = n V_T ln 8 / R1.} -200 -1260 0 0 0.3 0.3 {}
T {CTAT: weak-inversion NMOS MQ3 (drain Z fed by P3) with loop Z -> M5 -> P5 (SC) -> P4 -> YB -> MQ3 puts V_GS(MQ3) ~0.25 V on R2. Z: diode M5D takes I(P3) - I(MQ3), M5 copies it.} -200 -1230 0 0 0.3 0.3 {}
T {Why a MOS V_GS, not a V_BE: the ring is partly switch-limited, so at constant current it runs -12 % at ss and +10 % at ff (ring bench).} -200 -1200 0 0 0.3 0.3 {}
T {V_GS(MQ3) moves about +-30 mV with the NMOS corner, so I_N rises 12.6 % at ss and falls 12.2 % at ff: untrimmed f, ss..ff, 1.04 (it was 1.27 with a V_BE).} -200 -1170 0 0 0.3 0.3 {}
T {Loop ratio K = I(P4)/I(M5D) = 4 keeps I(MQ3) = I(P3) - I(P4)/4 close to PTAT, so V_GS(MQ3) stays nearly straight in T (K = 2: b of I_N -1.2, K = 4: +0.7 ppm/K^2).} -200 -1140 0 0 0.3 0.3 {}
T {Sum: P4 supplies V_GS/R2 + I(M6), M6 = PTAT copy of M1 sinking from YB; outputs mirror P4 (gate SC), cascoded at VCP.} -200 -1110 0 0 0.3 0.3 {}
T {VCP = VDD - V_SG(PCB) follows VDD 1:1 because PCB's current comes from a self-cascoded copy of the Z diode (MCB/MCBT): an uncascoded PTAT sink (V_DS = VCP)} -200 -1080 0 0 0.3 0.3 {}
T {drew 7-15 % more over 1.14-1.26 V, so VCP followed VDD by 40-87 % and the PMOS mirrors changed ratio: I_N line 0.46 -> 0.16 % at ss, -20 C (iref_dc).} -200 -1050 0 0 0.3 0.3 {}
T {VB (MC2's gate) is a narrower diode than before (MB 0.185u): M2D rises less when hot, MC2 is 50 mV nearer saturation at ss, 85 C, TR 31 (I_N line 0.63 -> 0.29 % there).} -200 -1020 0 0 0.3 0.3 {}
T {Headroom: every branch is one V_GS plus one V_DS,sat (D6). EN low: SI, SC to VDD; Y, YB, Z, VCP, VB to VSS; cascode-bias branch opened by PCS.} -200 -990 0 0 0.3 0.3 {}
T {Trim: R1 and R2 are the same 2-piece network (their ratio, so the TC, is the same at every code). TR4 = 0: R = Rf + D4 + (15-k)(dA+dB); TR4 = 1: R = Rf + (15-k)dB,} -200 -960 0 0 0.3 0.3 {}
T {k = TR3..TR0. Chain B (binary, one switch a segment) is always in; chain A (binary, dA = 0.145 dB, one switch a segment) and D4 are bypassed by one TR4} -200 -930 0 0 0.3 0.3 {}
T {switch. The lower half's LSB is 1.15x the upper half's, so the f steps stay within 0.83-1.01 % (R1 tables, typ, slow, fast) over a 1.32 span; one binary R of that span gives} -200 -900 0 0 0.3 0.3 {}
T {0.77-1.08 % (computed on the same tables): it cannot keep every step near 1 %, which a trim to +-0.5 % needs. Lengths: typ fit of the kit's rppd incl. switch R_on.} -200 -870 0 0 0.3 0.3 {}
T {enable, PTAT core} -200 380 0 0 0.25 0.25 {}
T {MI1: inverter, own ENB} -200 400 0 0 0.2 0.2 {}
T {MI2: inverter} -200 422 0 0 0.2 0.2 {}
T {P1: unit 2 x 4u/4u (m=2), 2.5 uA, matched to P2: 32 um^2 (2u/2u: P1/P2 gave 0.6 % of I_N sigma). Two units (was one): P2's V_SG
falls and SI rises 60-95 mV, the room that the M2/MC2 branch (V_SG(P2) + V_DS,sat(MC2) + V_DS,sat(M2) + V(R1)) lacked at 1.14 V, 85
C, TR 31 (MC2 53 mV in triode at slow, headroom bench); every SI copy (P3, PB, MSK and the startup cell's senses) doubled with it,
so their currents stay} -200 444 0 0 0.2 0.2 {}
T {P2: unit diode 2 x 4u/4u (m=2, see P1), V_SG ~0.52 V; SI = sense/kick} -200 514 0 0 0.2 0.2 {}
T {PC1: cascode: P1 V_DS fixed vs VDD; 16u so its V_SG is low: P1 (4u/4u, V_DS,sat up to 0.29 V hot) keeps its margin under VCP, which
no longer falls ~2 mV/K (2u: -10 mV at tt and ff, 85 C, TR 0; 16u: 87 mV)} -200 536 0 0 0.2 0.2 {}
T {M1: Widlar 1x, 8u/2u: moderate inversion at 2.5 uA, Y ~0.23 V; L=2u keeps DIBL low (VDD push); at l=3u the pair left its regime at
ss, -20 C} -200 574 0 0 0.2 0.2 {}
T {MC2: NMOS cascode: holds M2's V_DS against VDD (DIBL gave 1.2 %/120 mV); gate on VB (MB); 32u/1u in two fingers, wide with a wider
MB (lower overdrives): M2D then rises less hot and at high TR, so M2 keeps 63 mV cold (fs, -20 C, TR 0) and MC2 72 mV hot (fs, 85
C, TR 31) at 1.14 V (headroom bench; 6u/1u with MB 0.185u: 38 / -53 mV); L 1u, not 0.5u: a short one leaked 147 nA off at fast} -200 612 0 0 0.2 0.2 {}
T {M2: Widlar 8x (K=8), 8 fingers of 8u/2u; its V_DS follows VDD, so L=2u} -200 666 0 0 0.2 0.2 {}
T {CTAT loop and sum} 850 380 0 0 0.25 0.25 {}
T {P3: half of P1: 2 x 2u/4u (m=2, with P1), I(P3) ~1.27 uA = I(MQ3) ~0.9 uA + I(M5D) ~0.36 uA} 850 400 0 0 0.2 0.2 {}
T {PC3: cascode: high gain at Z; 8u (low V_SG) for P3's margin hot, as PC1 (2u: 28 mV at tt and ff, 85 C, TR 0; 8u: 90 mV)} 850 422 0 0 0.2 0.2 {}
T {MQ3: regulated V_GS, 4u/4u in weak inversion: YB = V_GS is M6's V_DS, and 8u/4u left M6 0.2 mV over its V_DS,sat at ff, 85 C, TR 0 (YB 0.146 V);
4u/4u puts YB at 0.202 V there, M6 57 mV (headroom bench), with M6 and R2 retuned for the TC. 16 um^2. At K = 2, 4u/4u gave +770 ppm/K of I_N,
16u/4u -1000; 12u and wider bent I_N(T) at ff (b -2..-19 ppm/K^2)} 850 444 0 0 0.2 0.2 {}
T {M5D: Z diode, one unit: takes I(P3) - I(MQ3) = I(P4)/4 ~0.36 uA} 850 498 0 0 0.2 0.2 {}
T {M5DT: self-cascode top of the Z diode, twin of M5T} 850 520 0 0 0.2 0.2 {}
T {M5: loop inverter, one unit like M5D, 1u/4u: K = I(P4)/I(M5D) = 1 x 4 = 4, I(MQ3) = I(P3) - I(P4)/4 ~0.9 uA. K = 2 (M5 1/2 of M5D): I(MQ3) a
difference at +7500 ppm/K whose log bent I_N (b -1.2..-3.0 ppm/K^2 typ..ss), 13 dB of loop gain; K = 8: 29 dB, PM under 40 deg; units of 2u/8u
put ~1 pF on Z (pole near the UGF)} 850 542 0 0 0.2 0.2 {}
T {M5T: self-cascode top of M5 (64x its W/L: M5 saturated), twin of M5DT: M5 and M5D see the same V_DS. Without it SC (VDD - V_SG) moved M5's V_DS
by 120 mV over 1.14-1.26 V, its ratio to M5D by 3 %, YB by 1.5 mV and I_N by 0.8 % (iref_dc, typ); a cascode on VB instead bent I_N(T) (VB rises
1.2 mV/K); a top of 8x W/L left M5 in triode (I_N 0.49 %)} 850 596 0 0 0.2 0.2 {}
T {P5: diode of the sum mirror, W/L 1/4 of P4: ~0.36 uA (= I(M5) = I(M5D))} 850 650 0 0 0.2 0.2 {}
T {P4: sum source, 2u/2u = half an output unit, ~1.4 uA; 4 um^2 (1u/1u: the outputs' ratio to it gave 2.2 % of I_N sigma)} 850 672 0 0 0.2 0.2 {}
T {PC4: cascode: same V_DS as the outputs} 850 694 0 0 0.2 0.2 {}
T {M6: PTAT share into the sum (~0.25 uA), its ratio to M1 sets the TC of I_N (with MQ3 8u/4u: 2.4u -348, 2.5u -280, 2.55u -245 ppm/K, R2 retuned
each; 2.83u held -233). With MQ3 4u/4u, whose higher V_GS/R2 is less CTAT: 1.455u with R2 x1.025 holds -234.9 ppm/K at 5.495 uA (TR 16, typ,
iref_dc; 1.5u -229, 0.8u -560 at R2 x1). Its V_S is 0, its V_DS is YB = V_GS(MQ3), its V_DS,sat is set by Y (M1's density), not by its width: 57
mV of margin at ff, 85 C, TR 0 (headroom bench); l=4u: 5.8 um^2} 850 716 0 0 0.2 0.2 {}
T {CYB: MOS cap on YB (~0.2 V, weakly inverted): dominant pole of the CTAT loop (23 dB): PM 62 deg typ, 57 at ff 85 C, 70 at ss -20 C; 28u/28u:
49-64 deg, 20u/20u: 35-48 deg (istab, a loop-gain deck of this cell)} 850 786 0 0 0.2 0.2 {}
T {cascode bias, VB, outputs} 2000 380 0 0 0.25 0.25 {}
T {Cascode bias: VCP = VDD - V_SG(PCB) at a current that does not depend on VDD, so VCP follows VDD 1:1 and every cascoded mirror
keeps its V_DS. The sink is a half copy of the Z self-cascode (M5/M5T, M5D/M5DT): I(P4)/8 ~0.17 uA, nearly flat in T.} 2000 400 0 0 0.2 0.2 {}
T {MCB: cascode-bias sink, bottom, half of M5 (0.5u/4u): I(P4)/8 ~0.17 uA (a full copy, 1u/4u and 8u/0.5u, loads Z twice as much: 5
deg less phase margin at ff, iref_stab). It was a plain PTAT copy of M1 (1.6u/2u on Y) with V_DS = VCP: +7 to +15 % over 1.14-1.26
V, VCP followed VDD by 40-87 % (I_N line up to 0.30 % of its 0.46 % at ss, -20 C) and, PTAT into PCB's strong inversion, VCP fell
~2 mV/K (0.09 V at tt 85 C, TR 31: output cascodes, MCB in triode)} 2000 438 0 0 0.2 0.2 {}
T {MCBT: self-cascode top, half of M5T (4u/0.5u, same W/L ratio to the bottom as M5T/M5). A top of half that ratio saturates ~30-50 mV
lower but, with the bottom deeper in triode, tracks 4-8x worse; a cascode on VB would stack two V_DS,sat} 2000 508 0 0 0.2 0.2 {}
T {PCB: long diode: VCP = VDD - V_SG, shorter raises VCP: a 1:1 trade of PIN's margin cold (low VCP wanted) against MCBT's hot (high
VCP). 19u (was 22u) with the wider output cascodes: PIN 75 mV at ss, -20 C, TR 0, MCBT 63 mV at fs, 85 C, TR 31, 1.14 V (headroom
bench; 22u: 68 / 29 mV)} 2000 546 0 0 0.2 0.2 {}
T {PCS: enable switch of the cascode-bias branch} 2000 600 0 0 0.2 0.2 {}
T {PB: MC2 gate bias: 1/4 of P1 (4 x 0.5u/4u: twice 1/8 of P1's two units), ~0.6 uA into two MB diodes: the wide MC2 (32 um^2 of gate
on VB) slowed the core's start, VB charging from ~0.3 uA (startup_tb: iref up at 0.41 / 0.43 us typ / slow, 0.34 / 0.34 with twice
the current; 0.31 / 0.32 before the headroom sizes) (YB is only a V_GS now, too low for the old R2 tap). On SC (flat current) VB
stays flat hot and MC2 saturated, but VB then waits for the CTAT loop: start 1.6 -> 3.0 us (iref_start, ff), and SC -> VB -> MC2 ->
SI -> P3 -> Z took 14-16 deg of phase margin} 2000 622 0 0 0.2 0.2 {}
T {MB: diode at high density, VB ~0.55-0.7 V. Its PTAT current in strong inversion raises VB and M2D ~1.2 mV/K: width trades M2 cold
against MC2 hot. 0.15u: M2 82 mV at ss, -20 C, TR 0, MC2 -101 mV (triode) at ss, 85 C, TR 31, where M2's DIBL gave I_N 0.63 % of
line; 0.185u: 53 / -52 mV, 0.29 %; 0.21u: 37 / -22 mV (iref_hr, a scratch sweep of temperature). 0.35u with MC2 32u: lower
overdrives, a flatter M2D (see MC2); two of them (m=2) on PB's doubled current, the same density} 2000 708 0 0 0.2 0.2 {}
T {MBE: EN low: VB to VSS} 2000 778 0 0 0.2 0.2 {}
T {PIN: 2 output units of 4u/2u (m=2; a unit = 2 P4), 2.5 uA each; 8 um^2 a unit against P4's 4 (the f-setting outputs)} 2000 800 0 0 0.2 0.2 {}
T {PCIN: output cascode; IN at ~0.45 V; in two fingers (a 32u single finger had a higher V_SG in the kit's model); wide for a low
V_SG: the mirror above keeps its margin under the higher VCP that MCBT needs hot (PIN 68 -> 75 mV at ss, -20 C, TR 0 with PCB 19u;
MCBT 29 -> 63 mV at fs, 85 C, TR 31; headroom bench)} 2000 822 0 0 0.2 0.2 {}
T {PIF: 2 output units of 4u/2u (m=2; a unit = 2 P4), 2.5 uA each; 8 um^2 a unit against P4's 4 (the f-setting outputs)} 2000 876 0 0 0.2 0.2 {}
T {PCIF: output cascode; IF at ~0.45 V; in two fingers (a 32u single finger had a higher V_SG in the kit's model); wide for a low
V_SG: the mirror above keeps its margin under the higher VCP that MCBT needs hot (PIN 68 -> 75 mV at ss, -20 C, TR 0 with PCB 19u;
MCBT 29 -> 63 mV at fs, 85 C, TR 31; headroom bench)} 2000 898 0 0 0.2 0.2 {}
T {PIOA: 1 unit 2u/1u (W/L of 2 P4): the opamp's bias does not set f, so it stays small (SC pole)} 2000 952 0 0 0.2 0.2 {}
T {PCIOA: output cascode; IOA at ~0.45 V; in two fingers (a 32u single finger had a higher V_SG in the kit's model); wide for a low
V_SG: the mirror above keeps its margin under the higher VCP that MCBT needs hot (PIN 68 -> 75 mV at ss, -20 C, TR 0 with PCB 19u;
MCBT 29 -> 63 mV at fs, 85 C, TR 31; headroom bench)} 2000 974 0 0 0.2 0.2 {}
T {start path, enable switches} 3100 380 0 0 0.25 0.25 {}
T {Start path (level-sensitive, inside the cell). J says "YB is at its working V_GS": MQK, a copy of MQ3 on YB, feeds the mirror
PKD/PKM (1:1) against MJ, a fixed sink of 0.09-0.25 uA while EN is high (a long NMOS on EN), so J rises once I(MQK) > ~0.2 of its
working value, i.e. YB within ~n V_T ln 5 of it (MQK is twice MQ3 and tracks it). The sink is not a PTAT copy any more: YB is only
~0.2 V, so MQK's off current (YB = 0) is ~1/300 of its on current, and on a supply ramp with EN high a PTAT sink (off with the
core) let that leakage float J high, K low, and iref did not start until VDD reached 1.26 V (iref_ramp, typ). K = (SI low) AND (J
low): while K is high it pulls VCP and SC low, so all cascodes conduct and P4 charges YB hard. When up, the path draws I(MQK) +
I(MJ) + I(MSK) ~1.1 uA; no one-shot, so a later loss of YB restarts it.} 3100 400 0 0 0.2 0.2 {}
T {MQK: YB sense: twice MQ3 (8u/4u, the size of the earlier MQ3 copy; a 4u/4u copy of the new MQ3 left the headroom bench without an
operating point at slow, and a 1u/4u copy of the 8u/4u MQ3 sat below its threshold and held the start path on)} 3100 518 0 0 0.2 0.2 {}
T {PKD: diode of I(MQK)} 3100 556 0 0 0.2 0.2 {}
T {PKM: copy of I(MQK) into J, 1:1 with PKD (~1.8 uA when up, 7-20x the sink MJ)} 3100 578 0 0 0.2 0.2 {}
T {MJ: J reference sink, gate on EN: 0.15u/140u gives 0.09-0.25 uA over ss..ff, -20..85 C, 1.14-1.26 V, 3x or more above MQK's off
current at ff 85 C and 3x or more below its on current (an earlier PTAT sink at 3x less margin let mismatch samples at -20 C fire
the path every 0.8 us)} 3100 600 0 0 0.2 0.2 {}
T {MJE: EN low: J to VSS} 3100 654 0 0 0.2 0.2 {}
T {MSK: start sense, 2 x 0.15u/4u (two, as P2 has two units): ~0.1 uA pull-up of K while SI is low (kick, or core up)} 3100 676 0 0 0.2 0.2 {}
T {MKR: release: K to VSS while J is high} 3100 698 0 0 0.2 0.2 {}
T {MKE: EN low: K to VSS} 3100 720 0 0 0.2 0.2 {}
T {MKC: start: VCP low, cascodes on (PCB alone leaves VCP at VDD - 0.25 V while Z = 0)} 3100 742 0 0 0.2 0.2 {}
T {MKS: start: pulls SC down so P4 charges YB (CYB) at a few uA; at 0.15u/1u (tens of uA) YB overshot by 55 mV and came back through
R2 x CYB (~1 us): iref settled in 2.0 us (typ, TR 16); 10u: 1.4 us; 20u: 1.1 us (iref_start)} 3100 764 0 0 0.2 0.2 {}
T {SW1: EN low: SI to VDD} 3100 802 0 0 0.2 0.2 {}
T {SW2: EN low: SC to VDD} 3100 824 0 0 0.2 0.2 {}
T {SW3: EN low: Y to VSS} 3100 846 0 0 0.2 0.2 {}
T {SW4: EN low: Z to VSS} 3100 868 0 0 0.2 0.2 {}
T {SW5: EN low: VCP to VSS} 3100 890 0 0 0.2 0.2 {}
T {SW6: EN low: YB to VSS} 3100 912 0 0 0.2 0.2 {}
T {trim networks R1 (M2's source) and R2 (YB)} 4200 380 0 0 0.25 0.25 {}
T {Trim networks (one rppd a segment). Targets, as fractions of Rf = R at code 31: D4 0.18368, dB 0.011384, dA 0.001656:
the largest span with every f step <= 0.97 % at typ, slow and fast, on ln f(ln R) fitted to the first network's R1
tables (leverage d ln f / d ln R 0.846 slow, 0.863 typ, 0.883 fast at TR 16). Lengths: the kit's rppd at typ, 27 C, R
= 70 ohm + 256.9 ohm/um at w=1u (140 + 507.8/um at 0.5u, 35 + 129.6/um at 2u, 17.5 + 64.9/um at 4u; wider where l
would fall under the kit's 0.5 um), then corrected by a fit of the network's 32 measured resistances (switch R_on
included). Rf: 24.51 kohm (R1), 170.8 kohm (R2); R(16) 28.69 / 199.9 kohm; R(0)/R(31) 1.3793. R2 is the first fit
scaled by 1.029 (every length; with M6 at 2.80u it held I_N at TR 16 after the cascode-bias change), then every
resistance by 1.025 (lengths corrected for the kit's head resistance, so the network's shape stays) with MQ3 4u/4u and
M6 1.455u: I_N 5.495 uA, -234.9 ppm/K (iref_dc, typ). Four switches more than a plain binary chain per resistor (the
four A segments). Switches: 40u/0.13u ng=8 in R1, 4u/0.13u in R2.} 4200 400 0 0 0.2 0.2 {}
T {R1F: R1 fixed part Rf} 4200 566 0 0 0.2 0.2 {}
T {R1D4: D4 = 0.184 Rf: with chain A, the lower half's offset} 4200 588 0 0 0.2 0.2 {}
T {S1D4: TR4=1 bypasses D4 and all of chain A (the OR of each A switch with TR4 in one device)} 4200 610 0 0 0.2 0.2 {}
T {R1A3: chain A, 2^3 dA: in only while TR4=0} 4200 632 0 0 0.2 0.2 {}
T {S1A3: shorted by TRj} 4200 654 0 0 0.2 0.2 {}
T {R1B3: chain B, 2^3 dB: always in} 4200 676 0 0 0.2 0.2 {}
T {S1B3: shorted by TRj} 4200 698 0 0 0.2 0.2 {}
T {R2F: R2 fixed part Rf} 4200 720 0 0 0.2 0.2 {}
T {R2D4: D4 = 0.184 Rf: with chain A, the lower half's offset} 4200 742 0 0 0.2 0.2 {}
T {S2D4: TR4=1 bypasses D4 and all of chain A (the OR of each A switch with TR4 in one device)} 4200 764 0 0 0.2 0.2 {}
T {R2A3: chain A, 2^3 dA: in only while TR4=0} 4200 786 0 0 0.2 0.2 {}
T {S2A3: shorted by TRj} 4200 808 0 0 0.2 0.2 {}
T {R2B3: chain B, 2^3 dB: always in} 4200 830 0 0 0.2 0.2 {}
T {S2B3: shorted by TRj} 4200 852 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 -340 0 0 {name=l52 sig_type=std_logic lab=M2D}
C {lab_wire.sym} 520 -640 0 0 {name=l53 sig_type=std_logic lab=P1D}
C {lab_wire.sym} 480 -340 0 0 {name=l54 sig_type=std_logic lab=Y}
C {lab_wire.sym} 720 -640 0 0 {name=l55 sig_type=std_logic lab=P3D}
C {lab_wire.sym} 1160 -480 0 0 {name=l56 sig_type=std_logic lab=Z}
C {lab_wire.sym} 920 -340 0 0 {name=l57 sig_type=std_logic lab=M5DC}
C {lab_wire.sym} 1120 -340 0 0 {name=l58 sig_type=std_logic lab=M5C}
C {lab_wire.sym} 1320 -340 0 0 {name=l59 sig_type=std_logic lab=MCBC}
C {lab_wire.sym} 1300 -640 0 0 {name=l60 sig_type=std_logic lab=SC}
C {lab_wire.sym} 1320 -650 0 0 {name=l61 sig_type=std_logic lab=PCS}
C {lab_wire.sym} 980 -520 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_wire.sym} 1520 -650 0 0 {name=l63 sig_type=std_logic lab=P4D}
C {lab_wire.sym} 1100 -220 0 0 {name=l64 sig_type=std_logic lab=YB}
C {lab_wire.sym} 1820 -650 0 0 {name=l65 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1970 -650 0 0 {name=l66 sig_type=std_logic lab=F1}
C {lab_wire.sym} 2120 -640 0 0 {name=l67 sig_type=std_logic lab=O1}
C {lab_wire.sym} 2330 -260 0 0 {name=l68 sig_type=std_logic lab=VB}
C {lab_wire.sym} 2600 -640 0 0 {name=l69 sig_type=std_logic lab=QKD}
C {lab_wire.sym} 2810 -300 0 0 {name=l70 sig_type=std_logic lab=J}
C {lab_wire.sym} 3090 -340 0 0 {name=l71 sig_type=std_logic lab=K}
C {lab_wire.sym} 4340 -660 0 0 {name=l72 sig_type=std_logic lab=R1N1}
C {lab_wire.sym} 4260 -570 0 0 {name=l73 sig_type=std_logic lab=R1N2}
C {lab_wire.sym} 4260 -490 0 0 {name=l74 sig_type=std_logic lab=R1A3}
C {lab_wire.sym} 4260 -410 0 0 {name=l75 sig_type=std_logic lab=R1A2}
C {lab_wire.sym} 4260 -330 0 0 {name=l76 sig_type=std_logic lab=R1A1}
C {lab_wire.sym} 4340 -260 0 0 {name=l77 sig_type=std_logic lab=R1M}
C {lab_wire.sym} 4260 -170 0 0 {name=l78 sig_type=std_logic lab=R1B3}
C {lab_wire.sym} 4260 -90 0 0 {name=l79 sig_type=std_logic lab=R1B2}
C {lab_wire.sym} 4260 -10 0 0 {name=l80 sig_type=std_logic lab=R1B1}
C {lab_wire.sym} 4760 -660 0 0 {name=l81 sig_type=std_logic lab=R2N1}
C {lab_wire.sym} 4680 -570 0 0 {name=l82 sig_type=std_logic lab=R2N2}
C {lab_wire.sym} 4680 -490 0 0 {name=l83 sig_type=std_logic lab=R2A3}
C {lab_wire.sym} 4680 -410 0 0 {name=l84 sig_type=std_logic lab=R2A2}
C {lab_wire.sym} 4680 -330 0 0 {name=l85 sig_type=std_logic lab=R2A1}
C {lab_wire.sym} 4760 -260 0 0 {name=l86 sig_type=std_logic lab=R2M}
C {lab_wire.sym} 4680 -170 0 0 {name=l87 sig_type=std_logic lab=R2B3}
C {lab_wire.sym} 4680 -90 0 0 {name=l88 sig_type=std_logic lab=R2B2}
C {lab_wire.sym} 4680 -10 0 0 {name=l89 sig_type=std_logic lab=R2B1}
