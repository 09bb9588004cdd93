v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -30 0 0 {name=p3 lab=EN}
C {iopin.sym} 220 -300 0 1 {name=p4 lab=SP}
C {iopin.sym} 920 -300 0 1 {name=p5 lab=SI}
C {ipin.sym} 2440 -150 0 1 {name=p6 lab=VREF}
C {opin.sym} 4800 -30 0 0 {name=p7 lab=UP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MSP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=MLP l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 90 0 0 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MAP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 90 0 0 {name=MBP l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -150 0 0 {name=MCP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 90 0 0 {name=MDP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MKP1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 270 0 0 {name=MKP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MSI l=2u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 90 0 0 {name=MLI l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 90 0 0 {name=MRI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=MAI l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 90 0 0 {name=MBI l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=MCI l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 90 0 0 {name=MDI l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MKI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 270 0 0 {name=MKI2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RDT w=0.5u l=1623.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RDB w=0.5u l=645.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RDH w=0.5u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MDH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=MDE l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MDU l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -300 0 0 {name=MCT l=8u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -150 0 0 {name=MC1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -150 0 1 {name=MC2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 90 0 1 {name=MC3 l=8u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 90 0 0 {name=MC4 l=8u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MCS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -300 0 0 {name=MGQ l=24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2580 90 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2720 90 0 0 {name=QG2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -150 0 0 {name=MGD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -30 0 0 {name=MC5 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 90 0 0 {name=MC7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -300 0 0 {name=MGX l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 210 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 90 0 0 {name=MNL l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -300 0 1 {name=MPL l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -300 0 0 {name=MC6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -300 0 0 {name=MCE l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -150 0 0 {name=MVA l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 90 0 0 {name=MVB l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -150 0 0 {name=MVC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 90 0 0 {name=MVD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 -300 0 0 {name=MNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -60 0 0 {name=MNN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -300 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 60 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -300 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 180 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4210 -300 0 0 {name=MNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 300 0 0 {name=MNN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -150 0 0 {name=MF1 l=72u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 90 0 0 {name=MF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 210 0 0 {name=MCF l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -150 0 0 {name=MO1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 90 0 0 {name=MO2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 -150 0 0 {name=MO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 90 0 0 {name=MO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -420 20 -420 {lab=VDD}
N 20 -420 40 -420 {lab=VDD}
N 40 -420 320 -420 {lab=VDD}
N 320 -420 340 -420 {lab=VDD}
N 340 -420 580 -420 {lab=VDD}
N 580 -420 600 -420 {lab=VDD}
N 600 -420 880 -420 {lab=VDD}
N 880 -420 900 -420 {lab=VDD}
N 900 -420 1020 -420 {lab=VDD}
N 1020 -420 1040 -420 {lab=VDD}
N 1040 -420 1280 -420 {lab=VDD}
N 1280 -420 1300 -420 {lab=VDD}
N 1300 -420 1580 -420 {lab=VDD}
N 1580 -420 1600 -420 {lab=VDD}
N 1600 -420 1800 -420 {lab=VDD}
N 1800 -420 1980 -420 {lab=VDD}
N 1980 -420 2000 -420 {lab=VDD}
N 2000 -420 2280 -420 {lab=VDD}
N 2280 -420 2300 -420 {lab=VDD}
N 2300 -420 2420 -420 {lab=VDD}
N 2420 -420 2440 -420 {lab=VDD}
N 2440 -420 2600 -420 {lab=VDD}
N 2600 -420 2620 -420 {lab=VDD}
N 2620 -420 2740 -420 {lab=VDD}
N 2740 -420 2760 -420 {lab=VDD}
N 2760 -420 2880 -420 {lab=VDD}
N 2880 -420 2900 -420 {lab=VDD}
N 2900 -420 3060 -420 {lab=VDD}
N 3060 -420 3080 -420 {lab=VDD}
N 3080 -420 3200 -420 {lab=VDD}
N 3200 -420 3220 -420 {lab=VDD}
N 3220 -420 3340 -420 {lab=VDD}
N 3340 -420 3360 -420 {lab=VDD}
N 3360 -420 3460 -420 {lab=VDD}
N 3460 -420 3480 -420 {lab=VDD}
N 3480 -420 3600 -420 {lab=VDD}
N 3600 -420 3620 -420 {lab=VDD}
N 3620 -420 3840 -420 {lab=VDD}
N 3840 -420 3860 -420 {lab=VDD}
N 3860 -420 3970 -420 {lab=VDD}
N 3970 -420 3990 -420 {lab=VDD}
N 3990 -420 4100 -420 {lab=VDD}
N 4100 -420 4120 -420 {lab=VDD}
N 4120 -420 4230 -420 {lab=VDD}
N 4230 -420 4250 -420 {lab=VDD}
N 4250 -420 4360 -420 {lab=VDD}
N 4360 -420 4380 -420 {lab=VDD}
N 4380 -420 4600 -420 {lab=VDD}
N 4600 -420 4620 -420 {lab=VDD}
N 4620 -420 4740 -420 {lab=VDD}
N 4740 -420 4760 -420 {lab=VDD}
N 4760 -420 4800 -420 {lab=VDD}
N -200 420 20 420 {lab=VSS}
N 20 420 40 420 {lab=VSS}
N 40 420 320 420 {lab=VSS}
N 320 420 340 420 {lab=VSS}
N 340 420 440 420 {lab=VSS}
N 440 420 460 420 {lab=VSS}
N 460 420 580 420 {lab=VSS}
N 580 420 600 420 {lab=VSS}
N 600 420 720 420 {lab=VSS}
N 720 420 740 420 {lab=VSS}
N 740 420 880 420 {lab=VSS}
N 880 420 900 420 {lab=VSS}
N 900 420 1020 420 {lab=VSS}
N 1020 420 1040 420 {lab=VSS}
N 1040 420 1140 420 {lab=VSS}
N 1140 420 1160 420 {lab=VSS}
N 1160 420 1280 420 {lab=VSS}
N 1280 420 1300 420 {lab=VSS}
N 1300 420 1420 420 {lab=VSS}
N 1420 420 1440 420 {lab=VSS}
N 1440 420 1580 420 {lab=VSS}
N 1580 420 1600 420 {lab=VSS}
N 1600 420 1800 420 {lab=VSS}
N 1800 420 1820 420 {lab=VSS}
N 1820 420 2000 420 {lab=VSS}
N 2000 420 2160 420 {lab=VSS}
N 2160 420 2180 420 {lab=VSS}
N 2180 420 2340 420 {lab=VSS}
N 2340 420 2360 420 {lab=VSS}
N 2360 420 2600 420 {lab=VSS}
N 2600 420 2620 420 {lab=VSS}
N 2620 420 2740 420 {lab=VSS}
N 2740 420 2760 420 {lab=VSS}
N 2760 420 2900 420 {lab=VSS}
N 2900 420 2920 420 {lab=VSS}
N 2920 420 3060 420 {lab=VSS}
N 3060 420 3080 420 {lab=VSS}
N 3080 420 3460 420 {lab=VSS}
N 3460 420 3480 420 {lab=VSS}
N 3480 420 3600 420 {lab=VSS}
N 3600 420 3620 420 {lab=VSS}
N 3620 420 3840 420 {lab=VSS}
N 3840 420 3860 420 {lab=VSS}
N 3860 420 4360 420 {lab=VSS}
N 4360 420 4380 420 {lab=VSS}
N 4380 420 4480 420 {lab=VSS}
N 4480 420 4500 420 {lab=VSS}
N 4500 420 4600 420 {lab=VSS}
N 4600 420 4620 420 {lab=VSS}
N 4620 420 4740 420 {lab=VSS}
N 4740 420 4760 420 {lab=VSS}
N 4760 420 4800 420 {lab=VSS}
N 20 -180 20 -420 {lab=VDD}
N 20 -150 40 -150 {lab=VDD}
N 40 -150 40 -420 {lab=VDD}
N 20 120 20 420 {lab=VSS}
N 20 90 40 90 {lab=VSS}
N 40 90 40 420 {lab=VSS}
N -20 -150 -20 -30 {lab=EN}
N -20 -30 -20 90 {lab=EN}
N 20 -120 20 -30 {lab=ENB}
N 20 -30 20 60 {lab=ENB}
N -200 -30 -20 -30 {lab=EN}
N 20 -30 80 -30 {lab=ENB}
N 320 -330 320 -420 {lab=VDD}
N 320 -300 340 -300 {lab=VDD}
N 340 -300 340 -420 {lab=VDD}
N 220 -300 280 -300 {lab=SP}
N 320 -270 320 -30 {lab=DSP}
N 320 -30 320 60 {lab=DSP}
N 440 60 440 -30 {lab=DSP}
N 320 -30 440 -30 {lab=DSP}
N 440 -30 540 -30 {lab=DSP}
N 320 120 320 420 {lab=VSS}
N 320 90 340 90 {lab=VSS}
N 340 90 340 420 {lab=VSS}
N 440 120 440 420 {lab=VSS}
N 440 90 460 90 {lab=VSS}
N 460 90 460 420 {lab=VSS}
N 580 -180 580 -420 {lab=VDD}
N 580 -150 600 -150 {lab=VDD}
N 600 -150 600 -420 {lab=VDD}
N 580 120 580 420 {lab=VSS}
N 580 90 600 90 {lab=VSS}
N 600 90 600 420 {lab=VSS}
N 540 -150 540 -30 {lab=DSP}
N 540 -30 540 90 {lab=DSP}
N 580 -120 580 -30 {lab=KNP}
N 580 -30 580 60 {lab=KNP}
N 580 -30 640 -30 {lab=KNP}
N 640 -30 840 -30 {lab=KNP}
N 640 -30 640 150 {lab=KNP}
N 640 150 680 150 {lab=KNP}
N 720 120 720 80 {lab=SP}
N 720 180 720 240 {lab=KSP}
N 720 150 740 150 {lab=VSS}
N 740 150 740 270 {lab=VSS}
N 720 300 720 420 {lab=VSS}
N 720 270 740 270 {lab=VSS}
N 740 270 740 420 {lab=VSS}
N 880 -180 880 -420 {lab=VDD}
N 880 -150 900 -150 {lab=VDD}
N 900 -150 900 -420 {lab=VDD}
N 880 120 880 420 {lab=VSS}
N 880 90 900 90 {lab=VSS}
N 900 90 900 420 {lab=VSS}
N 840 -150 840 -30 {lab=KNP}
N 840 -30 840 90 {lab=KNP}
N 880 -120 880 -30 {lab=UPP}
N 880 -30 880 60 {lab=UPP}
N 880 -30 940 -30 {lab=UPP}
N 1020 -330 1020 -420 {lab=VDD}
N 1020 -300 1040 -300 {lab=VDD}
N 1040 -300 1040 -420 {lab=VDD}
N 920 -300 980 -300 {lab=SI}
N 1020 -270 1020 -30 {lab=DSI}
N 1020 -30 1020 60 {lab=DSI}
N 1140 60 1140 -30 {lab=DSI}
N 1020 -30 1140 -30 {lab=DSI}
N 1140 -30 1240 -30 {lab=DSI}
N 1020 120 1020 420 {lab=VSS}
N 1020 90 1040 90 {lab=VSS}
N 1040 90 1040 420 {lab=VSS}
N 1140 120 1140 420 {lab=VSS}
N 1140 90 1160 90 {lab=VSS}
N 1160 90 1160 420 {lab=VSS}
N 1280 -180 1280 -420 {lab=VDD}
N 1280 -150 1300 -150 {lab=VDD}
N 1300 -150 1300 -420 {lab=VDD}
N 1280 120 1280 420 {lab=VSS}
N 1280 90 1300 90 {lab=VSS}
N 1300 90 1300 420 {lab=VSS}
N 1240 -150 1240 -30 {lab=DSI}
N 1240 -30 1240 90 {lab=DSI}
N 1280 -120 1280 -30 {lab=KNI}
N 1280 -30 1280 60 {lab=KNI}
N 1280 -30 1340 -30 {lab=KNI}
N 1340 -30 1540 -30 {lab=KNI}
N 1340 -30 1340 150 {lab=KNI}
N 1340 150 1380 150 {lab=KNI}
N 1420 120 1420 80 {lab=SI}
N 1420 180 1420 240 {lab=KSI}
N 1420 150 1440 150 {lab=VSS}
N 1440 150 1440 270 {lab=VSS}
N 1420 300 1420 420 {lab=VSS}
N 1420 270 1440 270 {lab=VSS}
N 1440 270 1440 420 {lab=VSS}
N 1580 -180 1580 -420 {lab=VDD}
N 1580 -150 1600 -150 {lab=VDD}
N 1600 -150 1600 -420 {lab=VDD}
N 1580 120 1580 420 {lab=VSS}
N 1580 90 1600 90 {lab=VSS}
N 1600 90 1600 420 {lab=VSS}
N 1540 -150 1540 -30 {lab=KNI}
N 1540 -30 1540 90 {lab=KNI}
N 1580 -120 1580 -30 {lab=UPI}
N 1580 -30 1580 60 {lab=UPI}
N 1580 -30 1640 -30 {lab=UPI}
N 1800 -330 1800 -420 {lab=VDD}
N 1800 -270 1800 -220 {lab=DIV}
N 1800 -220 1800 -180 {lab=DIV}
N 1800 -120 1800 -100 {lab=DH}
N 1800 -100 1800 -30 {lab=DH}
N 1800 30 1800 60 {lab=DE}
N 1800 60 1800 120 {lab=DE}
N 1800 180 1800 420 {lab=VSS}
N 1800 150 1820 150 {lab=VSS}
N 1820 150 1820 420 {lab=VSS}
N 1800 -100 1980 -100 {lab=DH}
N 1980 -100 1980 -30 {lab=DH}
N 1800 60 1980 60 {lab=DE}
N 1980 60 1980 30 {lab=DE}
N 1980 0 2000 0 {lab=VSS}
N 2000 0 2000 420 {lab=VSS}
N 1980 -330 1980 -420 {lab=VDD}
N 1980 -300 2000 -300 {lab=VDD}
N 2000 -300 2000 -420 {lab=VDD}
N 1800 -220 1980 -220 {lab=DIV}
N 1980 -220 1980 -270 {lab=DIV}
N 1980 -220 2100 -220 {lab=DIV}
N 2100 -220 2100 -150 {lab=DIV}
N 2280 -330 2280 -420 {lab=VDD}
N 2280 -300 2300 -300 {lab=VDD}
N 2300 -300 2300 -420 {lab=VDD}
N 2420 -330 2420 -420 {lab=VDD}
N 2420 -300 2440 -300 {lab=VDD}
N 2440 -300 2440 -420 {lab=VDD}
N 2100 -150 2140 -150 {lab=DIV}
N 2180 -180 2180 -230 {lab=CS}
N 2180 -230 2280 -230 {lab=CS}
N 2280 -230 2340 -230 {lab=CS}
N 2340 -230 2340 -180 {lab=CS}
N 2280 -270 2280 -230 {lab=CS}
N 2420 -270 2420 -230 {lab=CS}
N 2420 -230 2340 -230 {lab=CS}
N 2180 -150 2260 -150 {lab=VDD}
N 2260 -150 2270 -150 {lab=VDD}
N 2270 -150 2340 -150 {lab=VDD}
N 2440 -150 2380 -150 {lab=VREF}
N 2180 120 2180 420 {lab=VSS}
N 2180 90 2160 90 {lab=VSS}
N 2160 90 2160 420 {lab=VSS}
N 2340 120 2340 420 {lab=VSS}
N 2340 90 2360 90 {lab=VSS}
N 2360 90 2360 420 {lab=VSS}
N 2180 -120 2180 30 {lab=CA}
N 2180 30 2180 60 {lab=CA}
N 2340 -120 2340 60 {lab=CO}
N 2220 90 2260 90 {lab=CA}
N 2260 90 2300 90 {lab=CA}
N 2260 90 2260 30 {lab=CA}
N 2260 30 2180 30 {lab=CA}
N 2600 -330 2600 -420 {lab=VDD}
N 2600 -300 2620 -300 {lab=VDD}
N 2620 -300 2620 -420 {lab=VDD}
N 2600 -270 2600 0 {lab=GB}
N 2600 0 2600 30 {lab=GB}
N 2600 30 2600 60 {lab=GB}
N 2560 90 2560 30 {lab=GB}
N 2560 30 2600 30 {lab=GB}
N 2600 120 2600 420 {lab=VSS}
N 2600 90 2620 90 {lab=VSS}
N 2620 90 2620 420 {lab=VSS}
N 2740 120 2740 420 {lab=VSS}
N 2740 90 2760 90 {lab=VSS}
N 2760 90 2760 420 {lab=VSS}
N 2740 -180 2740 -420 {lab=VDD}
N 2740 -150 2760 -150 {lab=VDD}
N 2760 -150 2760 -420 {lab=VDD}
N 2600 0 2680 0 {lab=GB}
N 2680 0 2680 90 {lab=GB}
N 2680 90 2700 90 {lab=GB}
N 2680 0 2680 -150 {lab=GB}
N 2680 -150 2700 -150 {lab=GB}
N 2740 -120 2740 -30 {lab=GL}
N 2740 -30 2740 60 {lab=GL}
N 2740 -30 2780 -30 {lab=GL}
N 2900 -330 2900 -420 {lab=VDD}
N 2900 -300 2880 -300 {lab=VDD}
N 2880 -300 2880 -420 {lab=VDD}
N 2900 120 2900 420 {lab=VSS}
N 2900 90 2920 90 {lab=VSS}
N 2920 90 2920 420 {lab=VSS}
N 2900 -270 2900 -240 {lab=PL}
N 2900 -240 2900 60 {lab=PL}
N 3060 -330 3060 -420 {lab=VDD}
N 3060 -300 3080 -300 {lab=VDD}
N 3080 -300 3080 -420 {lab=VDD}
N 2940 -300 2960 -300 {lab=PL}
N 2960 -300 3020 -300 {lab=PL}
N 2960 -300 2960 -240 {lab=PL}
N 2960 -240 2900 -240 {lab=PL}
N 3200 -330 3200 -420 {lab=VDD}
N 3200 -300 3220 -300 {lab=VDD}
N 3220 -300 3220 -420 {lab=VDD}
N 3340 -330 3340 -420 {lab=VDD}
N 3340 -300 3360 -300 {lab=VDD}
N 3360 -300 3360 -420 {lab=VDD}
N 3060 -270 3060 -230 {lab=CX}
N 3060 -230 3060 -60 {lab=CX}
N 3060 -230 3200 -230 {lab=CX}
N 3200 -230 3340 -230 {lab=CX}
N 3340 -230 3420 -230 {lab=CX}
N 3420 -230 3420 -150 {lab=CX}
N 3200 -270 3200 -230 {lab=CX}
N 3340 -270 3340 -230 {lab=CX}
N 3060 0 3060 60 {lab=CY}
N 3060 120 3060 180 {lab=CZ}
N 3060 -30 3080 -30 {lab=VSS}
N 3080 -30 3080 90 {lab=VSS}
N 3060 90 3080 90 {lab=VSS}
N 3080 90 3080 210 {lab=VSS}
N 3060 240 3060 420 {lab=VSS}
N 3060 210 3080 210 {lab=VSS}
N 3080 210 3080 420 {lab=VSS}
N 3460 -180 3460 -420 {lab=VDD}
N 3460 -150 3480 -150 {lab=VDD}
N 3480 -150 3480 -420 {lab=VDD}
N 3460 120 3460 420 {lab=VSS}
N 3460 90 3480 90 {lab=VSS}
N 3480 90 3480 420 {lab=VSS}
N 3420 -150 3420 -30 {lab=CX}
N 3420 -30 3420 90 {lab=CX}
N 3460 -120 3460 -30 {lab=VOK}
N 3460 -30 3460 60 {lab=VOK}
N 3600 -180 3600 -420 {lab=VDD}
N 3600 -150 3620 -150 {lab=VDD}
N 3620 -150 3620 -420 {lab=VDD}
N 3600 120 3600 420 {lab=VSS}
N 3600 90 3620 90 {lab=VSS}
N 3620 90 3620 420 {lab=VSS}
N 3560 -150 3560 -30 {lab=VOK}
N 3560 -30 3560 90 {lab=VOK}
N 3600 -120 3600 -30 {lab=VOKN}
N 3600 -30 3600 60 {lab=VOKN}
N 3460 -30 3560 -30 {lab=VOK}
N 3600 -30 3660 -30 {lab=VOKN}
N 3840 -330 3840 -420 {lab=VDD}
N 3840 -300 3860 -300 {lab=VDD}
N 3860 -300 3860 -420 {lab=VDD}
N 3840 -270 3840 -230 {lab=UPN}
N 3840 -60 3860 -60 {lab=VSS}
N 3860 -60 3860 60 {lab=VSS}
N 3970 -330 3970 -420 {lab=VDD}
N 3970 -300 3990 -300 {lab=VDD}
N 3990 -300 3990 -420 {lab=VDD}
N 3970 -270 3970 -230 {lab=UPN}
N 3840 60 3860 60 {lab=VSS}
N 3860 60 3860 180 {lab=VSS}
N 3840 -30 3840 30 {lab=NA1}
N 4100 -330 4100 -420 {lab=VDD}
N 4100 -300 4120 -300 {lab=VDD}
N 4120 -300 4120 -420 {lab=VDD}
N 4100 -270 4100 -230 {lab=UPN}
N 3840 180 3860 180 {lab=VSS}
N 3860 180 3860 300 {lab=VSS}
N 3840 90 3840 150 {lab=NA2}
N 4230 -330 4230 -420 {lab=VDD}
N 4230 -300 4250 -300 {lab=VDD}
N 4250 -300 4250 -420 {lab=VDD}
N 4230 -270 4230 -230 {lab=UPN}
N 3840 330 3840 420 {lab=VSS}
N 3840 300 3860 300 {lab=VSS}
N 3860 300 3860 420 {lab=VSS}
N 3840 210 3840 270 {lab=NA3}
N 3840 -270 3840 -230 {lab=UPN}
N 3840 -230 3840 -90 {lab=UPN}
N 3840 -230 3970 -230 {lab=UPN}
N 3970 -230 4100 -230 {lab=UPN}
N 4100 -230 4230 -230 {lab=UPN}
N 4230 -230 4320 -230 {lab=UPN}
N 4320 -230 4320 -150 {lab=UPN}
N 4360 -180 4360 -420 {lab=VDD}
N 4360 -150 4380 -150 {lab=VDD}
N 4380 -150 4380 -420 {lab=VDD}
N 4360 120 4360 420 {lab=VSS}
N 4360 90 4380 90 {lab=VSS}
N 4380 90 4380 420 {lab=VSS}
N 4320 -150 4320 -30 {lab=UPN}
N 4320 -30 4320 90 {lab=UPN}
N 4360 -120 4360 -30 {lab=F}
N 4360 -30 4360 60 {lab=F}
N 4360 -30 4420 -30 {lab=F}
N 4420 -30 4560 -30 {lab=F}
N 4420 -30 4420 210 {lab=F}
N 4420 210 4440 210 {lab=F}
N 4480 240 4480 420 {lab=VSS}
N 4480 180 4500 180 {lab=VSS}
N 4500 180 4500 210 {lab=VSS}
N 4500 210 4500 420 {lab=VSS}
N 4480 210 4500 210 {lab=VSS}
N 4600 -180 4600 -420 {lab=VDD}
N 4600 -150 4620 -150 {lab=VDD}
N 4620 -150 4620 -420 {lab=VDD}
N 4600 120 4600 420 {lab=VSS}
N 4600 90 4620 90 {lab=VSS}
N 4620 90 4620 420 {lab=VSS}
N 4560 -150 4560 -30 {lab=F}
N 4560 -30 4560 90 {lab=F}
N 4600 -120 4600 -30 {lab=FN}
N 4600 -30 4600 60 {lab=FN}
N 4740 -180 4740 -420 {lab=VDD}
N 4740 -150 4760 -150 {lab=VDD}
N 4760 -150 4760 -420 {lab=VDD}
N 4740 120 4740 420 {lab=VSS}
N 4740 90 4760 90 {lab=VSS}
N 4760 90 4760 420 {lab=VSS}
N 4700 -150 4700 -30 {lab=FN}
N 4700 -30 4700 90 {lab=FN}
N 4740 -120 4740 -30 {lab=UP}
N 4740 -30 4740 60 {lab=UP}
N 4600 -30 4700 -30 {lab=FN}
N 4740 -30 4800 -30 {lab=UP}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 280 90 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 400 90 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 720 80 0 1 {name=l4 lab=SP}
C {lab_pin.sym} 680 270 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 940 -30 0 1 {name=l6 lab=UPP}
C {lab_pin.sym} 980 90 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1100 90 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 1420 80 0 1 {name=l9 lab=SI}
C {lab_pin.sym} 1380 270 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1640 -30 0 1 {name=l11 lab=UPI}
C {lab_pin.sym} 1760 150 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 1940 0 0 0 {name=l13 lab=VOKN}
C {lab_pin.sym} 1940 -300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 2240 -300 0 0 {name=l15 lab=SI}
C {lab_pin.sym} 2380 -300 0 0 {name=l16 lab=EN}
C {lab_wire.sym} 2270 -150 0 0 {name=lbody sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -300 0 0 {name=l17 lab=SI}
C {lab_pin.sym} 2780 -30 0 1 {name=l18 lab=GL}
C {lab_pin.sym} 2860 90 0 0 {name=l19 lab=CA}
C {lab_pin.sym} 3160 -300 0 0 {name=l20 lab=GL}
C {lab_pin.sym} 3300 -300 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 3020 -30 0 0 {name=l22 lab=CO}
C {lab_pin.sym} 3020 90 0 0 {name=l23 lab=GL}
C {lab_pin.sym} 3020 210 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 3660 -30 0 1 {name=l25 lab=VOKN}
C {lab_pin.sym} 3800 -300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 3800 -60 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 3930 -300 0 0 {name=l28 lab=UPP}
C {lab_pin.sym} 3800 60 0 0 {name=l29 lab=UPP}
C {lab_pin.sym} 4060 -300 0 0 {name=l30 lab=UPI}
C {lab_pin.sym} 3800 180 0 0 {name=l31 lab=UPI}
C {lab_pin.sym} 4190 -300 0 0 {name=l32 lab=VOK}
C {lab_pin.sym} 3800 300 0 0 {name=l33 lab=VOK}
T {startup: level-sensitive, one sense per core. Sense PMOS (1/4 unit) on the core's mirror gate against a weak NMOS load (gate EN, ~0.2 uA):} -200 -790 0 0 0.3 0.3 {}
T {DSx rises when the core carries more than ~25 % of its current. While DSx is low, KNx is high and the kick NMOS sinks a few uA from SP/SI.} -200 -760 0 0 0.3 0.3 {}
T {VDD detector: DIV = VDD x RDB/(RDT+RDB) (RDH shorted while VDD is not ok) against V_REF (~0.358 V, ptat_gen) in a PMOS pair biased by an SI copy;} -200 -730 0 0 0.3 0.3 {}
T {a 4:1 NMOS mirror gives a PTAT offset n V_T ln 4 (~44 mV), which flattens the trip: rises near 1.088 / 1.096 / 1.103 V at -20 / 27 / 85 C, falls ~28 mV lower.} -200 -700 0 0 0.3 0.3 {}
T {Second stage MC5 (one mirror unit) against MC6 (1/8 of I1 through MNL/MPL): CX falls exactly where CO = CA, the pair's balance, whatever the first stage's gain.} -200 -670 0 0 0.3 0.3 {}
T {Guard (QG, QG2, MGD): below V_BE + V_SG (~0.8 V) ptat_gen's V_REF is collapsed and the pair would say ok; GL then holds CX high through MC7.} -200 -640 0 0 0.3 0.3 {}
T {Divider open when EN is low (MDE): no current; at EN high DIV starts at VDD (the ok side), so UP waits only for the cores and the filter.} -200 -610 0 0 0.3 0.3 {}
T {UP = buffer(F); F charges through a weak PMOS (~0.4 us) only while NAND4(EN, UPP, UPI, VOK) is low and is emptied at once when it goes high:} -200 -580 0 0 0.3 0.3 {}
T {the kick fakes the sense (it pulls the gate node down), so UP waits ~0.4 us of clean AND. No one-shot.} -200 -550 0 0 0.3 0.3 {}
T {EN low: DSx, F to VSS; CS, CO, CX to VDD; divider and kicks opened; SP/SI pulled to VDD by the cores; UP low.} -200 -520 0 0 0.3 0.3 {}
T {Done: ~0.2 uA per sense, 1 uA divider, 0.24 uA tail, 0.04 uA guard, 0.03 uA second stage (detector bench: isu figures).} -200 -490 0 0 0.3 0.3 {}
T {enable} -200 460 0 0 0.25 0.25 {}
T {MI1: own inverted enable; weak pull-down: ENB falls ~20
ns after EN so MR holds DS through the EN edge} -200 480 0 0 0.2 0.2 {}
T {iref's SI diode is two units (P2, m=2: its lower V_SG
gives the M2/MC2 branch headroom at 1.14 V), so every
copy on SI is doubled (m=2) and carries the current it
carried from the one-unit diode.} -200 518 0 0 0.2 0.2 {}
T {sense channels (ptat_gen on SP, iref on SI): sense, load, inverters, kick} 260 460 0 0 0.25 0.25 {}
T {MSP, MSI: sense, 1/4 unit (w=0.5u l=2u, 1/4 of the w=2u l=2u unit): ~0.6 uA when the core is up (MSI: m=2 on iref's two-unit SI diode)} 260 480 0 0 0.2 0.2 {}
T {MLP, MLI: weak load ~0.2 uA (w=0.15u l=120u, gate EN), so DS rises at ~25 % of the core current: threshold ~25 % of the core current; gate EN (gate at VDD leaks ~40 nA
through the oxide when off); MR holds DS low while its gate couples the EN edge} 260 502 0 0 0.2 0.2 {}
T {MRP, MRI: EN low: DS to VSS} 260 540 0 0 0.2 0.2 {}
T {MAP/MBP, MAI/MBI: inverter DS -> KN (high = core low), long: slow DS edges draw little; MCx/MDx: inverter KN -> UPx} 260 562 0 0 0.2 0.2 {}
T {MKP1, MKI1: kick (w=0.15u l=4u, gate KN at VDD): a few uA out of the gate node while the core is low} 260 584 0 0 0.2 0.2 {}
T {MKP2, MKI2: kick enable; l=1u: its V_DS is VDD when off, so short would leak at ff} 260 606 0 0 0.2 0.2 {}
T {VDD detector: divider and comparator} 1700 460 0 0 0.25 0.25 {}
T {RDT, RDB, RDH: VDD detector (design review D15): a divider of VDD (rppd, w = 0.5u, the kit's narrowest: the least area for its R)
against ptat_gen's zero-TC V_REF. Lengths in um; 2292 um is about 1.2 MOhm, 1 uA at 1.2 V when enabled (the largest part of the
cell's current; the architecture's 1 uA line for the cell is exceeded, design notes, startup): a 4.8 MOhm divider's distributed RC
(~2 us) let DIV lag a 1 us brown-out, so RDY never dropped (supply bench brownout). The rising trip is V_TH / (RDB / (RDT + RDB))
with RDH shorted, V_TH = V_REF - n V_T ln 4 (the pair's deliberate offset, MC3:MC4 = 4:1): about 1.088 / 1.096 / 1.103 V at -20 /
27 / 85 C (typ). RDB sets the level (a 1 % longer RDB lowers every trip by about 0.7 %); RDH sets the hysteresis (23 um: 2.4 % of
the ratio, about 28 mV). Tuned on the detector bench so that at every corner the rise lies between the supply where V_R and I_N
come within 0.2 % of their 1.2 V values and 1.11 V (worst: fast, -20 C, 12 mV above the first; slow, 85 C, 1.1089 V; design notes,
startup).} 1700 480 0 0 0.2 0.2 {}
T {RDT: divider top, l=1623.3u} 1700 630 0 0 0.2 0.2 {}
T {RDB: divider bottom, l=645.6u: sets the trip level} 1700 652 0 0 0.2 0.2 {}
T {RDH: hysteresis, l=23u: 2.4 % of the ratio, ~28 mV} 1700 674 0 0 0.2 0.2 {}
T {MDH: shorts RDH while VDD is not ok; 1.2u: R_on ~1 k, 0.2 % of the 1.2 MOhm ratio, inside the tuned trip} 1700 696 0 0 0.2 0.2 {}
T {MDE: opens the divider when EN is low (no power-down current); l=0.5u: VDD across it when off; 1.2u: R_on a small part of the 1.2
MOhm divider} 1700 718 0 0 0.2 0.2 {}
T {MDU: EN low: DIV to VDD at once (the open divider gets there only in ~2 us; meanwhile MC1 drew 0.34 uA from CS, pd bench at fast);
l=4u: off, it leaks ~pA into DIV} 1700 756 0 0 0.2 0.2 {}
T {MCT: tail: four SI copies of 1/53 of a unit, ~240 nA (m=8 on the two-unit SI diode): at 60 nA the comparator took ~1 us to decide,
so RDY did not drop in a 1 us brown-out and came 3.3 us late on a 10 us ramp at slow (supply benches)} 1700 794 0 0 0.2 0.2 {}
T {MC1, MC2: pair, DIV side and V_REF side: W/L = 16 at 120 nA a side keeps it in weak inversion at every corner, the density of the
first design's W/L = 4 at 30 nA (at W/L = 4 with the 4x tail the offset grew and the trips fell 12 to 20 mV, fast the most); 16u/1u
is 16 um^2 a gate as before, so V_REF's load stays as it was. Body on VDD: with the body on CS the n-well's capacitance took 2 us
to recharge after the divider's EN edge.} 1700 832 0 0 0.2 0.2 {}
T {MC3: diode, 8 units: 4:1 against MC4 gives the PTAT offset n V_T ln 4 (at 3:1 the trip rose 0.27 mV/K, more than the regulation
supply's 0.05 to 0.1 mV/K since iref's M6 change); 0.15u/8u units keep V_GS >= 0.1 V at ff 85 C, above the leakage of off devices
on CO} 1700 902 0 0 0.2 0.2 {}
T {MC4: 2 units} 1700 956 0 0 0.2 0.2 {}
T {MCS: EN low: CS, and through MC2 (V_REF then at 0) CO, to VDD; at EN high the comparator starts on the ok side at once, as DIV
does, instead of waiting for the tail to charge CS} 1700 978 0 0 0.2 0.2 {}
T {guard, second stage, VOK} 2760 460 0 0 0.25 0.25 {}
T {MGQ: guard bias: SI copy ~20 nA (m=2 on the two-unit SI diode)} 2760 480 0 0 0.2 0.2 {}
T {QG: guard diode: GB = V_BE at 20 nA} 2760 502 0 0 0.2 0.2 {}
T {QG2: sinks 20 nA from GL} 2760 524 0 0 0.2 0.2 {}
T {MGD: GL high once VDD > V_BE + V_SG: guard: GL high once VDD > V_BE(20 nA) + V_SG(MGD at 20 nA): 0.62 V (fast, 85 C)
to 1.00 V (slow, -20 C) on a 1 ms ramp, above the supply under which the comparator compares a collapsed V_REF (0.55
to 0.74 V) and 75 mV or more under its trip. 1u/0.5u: at 2u the margin at fast, 85 C was 28 mV.} 2760 546 0 0 0.2 0.2 {}
T {MC5: second stage: one MC3 unit at the load MC6 = I1/8 switches where CO = CA} 2760 600 0 0 0.2 0.2 {}
T {MC7: guard in series: CX cannot fall while GL is low} 2760 622 0 0 0.2 0.2 {}
T {MGX: guard: holds CX high (not ok) while GL is low; without it CX floated from power-up and UP was high from 0.35 to
0.55 V on a ramp (fast, 85 C)} 2760 644 0 0 0.2 0.2 {}
T {MC8: EN low: no path from MCE through MC5 (CO is then at VDD)} 2760 682 0 0 0.2 0.2 {}
T {MNL: one MC3 unit: 1/8 of I1 (~30 nA)} 2760 704 0 0 0.2 0.2 {}
T {MPL: diode; the load is biased here, not from SI: on SI, MC6's triode channel coupled CX's 1 V swing into iref (I_N
-0.03 % at each trip)} 2760 726 0 0 0.2 0.2 {}
T {MC6: load I1/8} 2760 764 0 0 0.2 0.2 {}
T {MCE: EN low: CX to VDD (not ok); l=4u leaks little onto CX} 2760 786 0 0 0.2 0.2 {}
T {MVA, MVB: VOK high = VDD ok; long: slow CX edges draw little; MVC, MVD: VOKN} 2760 808 0 0 0.2 0.2 {}
T {NAND4, filter F, output} 3800 460 0 0 0.25 0.25 {}
T {MNP0..3, MNN0..3: NAND4(EN, UPP, UPI, VOK) -> UPN} 3800 480 0 0 0.2 0.2 {}
T {MF1: weak (~50 nA): F reaches the inverter trip ~0.4 us after the AND} 3800 502 0 0 0.2 0.2 {}
T {MF2: F emptied at once} 3800 524 0 0 0.2 0.2 {}
T {MCF: gate capacitor of F} 3800 546 0 0 0.2 0.2 {}
T {MO1, MO2: F -> FN} 3800 568 0 0 0.2 0.2 {}
T {MO3, MO4: output: UP at VDD levels} 3800 590 0 0 0.2 0.2 {}
C {lab_wire.sym} 2220 -150 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 380 -30 0 0 {name=l35 sig_type=std_logic lab=DSP}
C {lab_wire.sym} 740 -30 0 0 {name=l36 sig_type=std_logic lab=KNP}
C {lab_wire.sym} 720 210 0 0 {name=l37 sig_type=std_logic lab=KSP}
C {lab_wire.sym} 1080 -30 0 0 {name=l38 sig_type=std_logic lab=DSI}
C {lab_wire.sym} 1440 -30 0 0 {name=l39 sig_type=std_logic lab=KNI}
C {lab_wire.sym} 1420 210 0 0 {name=l40 sig_type=std_logic lab=KSI}
C {lab_wire.sym} 1890 -220 0 0 {name=l41 sig_type=std_logic lab=DIV}
C {lab_wire.sym} 1890 -100 0 0 {name=l42 sig_type=std_logic lab=DH}
C {lab_wire.sym} 1890 60 0 0 {name=l43 sig_type=std_logic lab=DE}
C {lab_wire.sym} 2230 -230 0 0 {name=l44 sig_type=std_logic lab=CS}
C {lab_wire.sym} 2220 30 0 0 {name=l45 sig_type=std_logic lab=CA}
C {lab_wire.sym} 2340 -30 0 0 {name=l46 sig_type=std_logic lab=CO}
C {lab_wire.sym} 2640 0 0 0 {name=l47 sig_type=std_logic lab=GB}
C {lab_wire.sym} 2930 -240 0 0 {name=l48 sig_type=std_logic lab=PL}
C {lab_wire.sym} 3270 -230 0 0 {name=l49 sig_type=std_logic lab=CX}
C {lab_wire.sym} 3060 30 0 0 {name=l50 sig_type=std_logic lab=CY}
C {lab_wire.sym} 3060 150 0 0 {name=l51 sig_type=std_logic lab=CZ}
C {lab_wire.sym} 3510 -30 0 0 {name=l52 sig_type=std_logic lab=VOK}
C {lab_wire.sym} 4160 -230 0 0 {name=l53 sig_type=std_logic lab=UPN}
C {lab_wire.sym} 3840 0 0 0 {name=l54 sig_type=std_logic lab=NA1}
C {lab_wire.sym} 3840 120 0 0 {name=l55 sig_type=std_logic lab=NA2}
C {lab_wire.sym} 3840 240 0 0 {name=l56 sig_type=std_logic lab=NA3}
C {lab_wire.sym} 4490 -30 0 0 {name=l57 sig_type=std_logic lab=F}
C {lab_wire.sym} 4650 -30 0 0 {name=l58 sig_type=std_logic lab=FN}
