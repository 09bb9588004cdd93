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
C {opin.sym} 5200 -30 0 0 {name=p7 lab=UP}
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
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RDT w=0.5u l=1730.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RDB w=0.5u l=559.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RDH w=0.5u l=20.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MDH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=MDE l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MDU l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -300 0 0 {name=MCT l=8u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -150 0 0 {name=MC1 l=1u w=128u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -150 0 1 {name=MC2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -300 0 0 {name=MDQ l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2480 90 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2580 90 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2720 -190 0 0 {name=RG1 w=0.5u l=2817.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 -40 0 0 {name=RG2 w=0.5u l=982.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 90 0 1 {name=MC3 l=8u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 90 0 0 {name=MC4 l=8u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 210 0 0 {name=MCR l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MCS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -300 0 0 {name=MGQ l=24u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2980 90 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3120 90 0 0 {name=QG2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -150 0 0 {name=MGD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -30 0 0 {name=MC5 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 90 0 0 {name=MC7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -300 0 0 {name=MGX l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 210 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 90 0 0 {name=MNL l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -300 0 1 {name=MPL l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -300 0 0 {name=MC6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -300 0 0 {name=MCE l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -150 0 0 {name=MVA l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 90 0 0 {name=MVB l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 -150 0 0 {name=MVC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 90 0 0 {name=MVD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 -300 0 0 {name=MNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 -60 0 0 {name=MNN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 -300 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 60 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -300 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 180 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4610 -300 0 0 {name=MNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 300 0 0 {name=MNN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -150 0 0 {name=MF1 l=72u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 90 0 0 {name=MF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 210 0 0 {name=MCF l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -150 0 0 {name=MO1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 90 0 0 {name=MO2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 -150 0 0 {name=MO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 90 0 0 {name=MO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
N 2440 -420 2500 -420 {lab=VDD}
N 2500 -420 2520 -420 {lab=VDD}
N 2520 -420 3000 -420 {lab=VDD}
N 3000 -420 3020 -420 {lab=VDD}
N 3020 -420 3140 -420 {lab=VDD}
N 3140 -420 3160 -420 {lab=VDD}
N 3160 -420 3280 -420 {lab=VDD}
N 3280 -420 3300 -420 {lab=VDD}
N 3300 -420 3460 -420 {lab=VDD}
N 3460 -420 3480 -420 {lab=VDD}
N 3480 -420 3600 -420 {lab=VDD}
N 3600 -420 3620 -420 {lab=VDD}
N 3620 -420 3740 -420 {lab=VDD}
N 3740 -420 3760 -420 {lab=VDD}
N 3760 -420 3860 -420 {lab=VDD}
N 3860 -420 3880 -420 {lab=VDD}
N 3880 -420 4000 -420 {lab=VDD}
N 4000 -420 4020 -420 {lab=VDD}
N 4020 -420 4240 -420 {lab=VDD}
N 4240 -420 4260 -420 {lab=VDD}
N 4260 -420 4370 -420 {lab=VDD}
N 4370 -420 4390 -420 {lab=VDD}
N 4390 -420 4500 -420 {lab=VDD}
N 4500 -420 4520 -420 {lab=VDD}
N 4520 -420 4630 -420 {lab=VDD}
N 4630 -420 4650 -420 {lab=VDD}
N 4650 -420 4760 -420 {lab=VDD}
N 4760 -420 4780 -420 {lab=VDD}
N 4780 -420 5000 -420 {lab=VDD}
N 5000 -420 5020 -420 {lab=VDD}
N 5020 -420 5140 -420 {lab=VDD}
N 5140 -420 5160 -420 {lab=VDD}
N 5160 -420 5200 -420 {lab=VDD}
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
N 2360 420 2500 420 {lab=VSS}
N 2500 420 2520 420 {lab=VSS}
N 2520 420 2600 420 {lab=VSS}
N 2600 420 2620 420 {lab=VSS}
N 2620 420 2720 420 {lab=VSS}
N 2720 420 2780 420 {lab=VSS}
N 2780 420 2800 420 {lab=VSS}
N 2800 420 3000 420 {lab=VSS}
N 3000 420 3020 420 {lab=VSS}
N 3020 420 3140 420 {lab=VSS}
N 3140 420 3160 420 {lab=VSS}
N 3160 420 3300 420 {lab=VSS}
N 3300 420 3320 420 {lab=VSS}
N 3320 420 3460 420 {lab=VSS}
N 3460 420 3480 420 {lab=VSS}
N 3480 420 3860 420 {lab=VSS}
N 3860 420 3880 420 {lab=VSS}
N 3880 420 4000 420 {lab=VSS}
N 4000 420 4020 420 {lab=VSS}
N 4020 420 4240 420 {lab=VSS}
N 4240 420 4260 420 {lab=VSS}
N 4260 420 4760 420 {lab=VSS}
N 4760 420 4780 420 {lab=VSS}
N 4780 420 4880 420 {lab=VSS}
N 4880 420 4900 420 {lab=VSS}
N 4900 420 5000 420 {lab=VSS}
N 5000 420 5020 420 {lab=VSS}
N 5020 420 5140 420 {lab=VSS}
N 5140 420 5160 420 {lab=VSS}
N 5160 420 5200 420 {lab=VSS}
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
N 3000 -330 3000 -420 {lab=VDD}
N 3000 -300 3020 -300 {lab=VDD}
N 3020 -300 3020 -420 {lab=VDD}
N 3000 -270 3000 0 {lab=GB}
N 3000 0 3000 30 {lab=GB}
N 3000 30 3000 60 {lab=GB}
N 2960 90 2960 30 {lab=GB}
N 2960 30 3000 30 {lab=GB}
N 3000 120 3000 420 {lab=VSS}
N 3000 90 3020 90 {lab=VSS}
N 3020 90 3020 420 {lab=VSS}
N 3140 120 3140 420 {lab=VSS}
N 3140 90 3160 90 {lab=VSS}
N 3160 90 3160 420 {lab=VSS}
N 3140 -180 3140 -420 {lab=VDD}
N 3140 -150 3160 -150 {lab=VDD}
N 3160 -150 3160 -420 {lab=VDD}
N 3000 0 3080 0 {lab=GB}
N 3080 0 3080 90 {lab=GB}
N 3080 90 3100 90 {lab=GB}
N 3080 0 3080 -150 {lab=GB}
N 3080 -150 3100 -150 {lab=GB}
N 3140 -120 3140 -30 {lab=GL}
N 3140 -30 3140 60 {lab=GL}
N 3140 -30 3180 -30 {lab=GL}
N 3300 -330 3300 -420 {lab=VDD}
N 3300 -300 3280 -300 {lab=VDD}
N 3280 -300 3280 -420 {lab=VDD}
N 3300 120 3300 420 {lab=VSS}
N 3300 90 3320 90 {lab=VSS}
N 3320 90 3320 420 {lab=VSS}
N 3300 -270 3300 -240 {lab=PL}
N 3300 -240 3300 60 {lab=PL}
N 3460 -330 3460 -420 {lab=VDD}
N 3460 -300 3480 -300 {lab=VDD}
N 3480 -300 3480 -420 {lab=VDD}
N 3340 -300 3360 -300 {lab=PL}
N 3360 -300 3420 -300 {lab=PL}
N 3360 -300 3360 -240 {lab=PL}
N 3360 -240 3300 -240 {lab=PL}
N 3600 -330 3600 -420 {lab=VDD}
N 3600 -300 3620 -300 {lab=VDD}
N 3620 -300 3620 -420 {lab=VDD}
N 3740 -330 3740 -420 {lab=VDD}
N 3740 -300 3760 -300 {lab=VDD}
N 3760 -300 3760 -420 {lab=VDD}
N 3460 -270 3460 -230 {lab=CX}
N 3460 -230 3460 -60 {lab=CX}
N 3460 -230 3600 -230 {lab=CX}
N 3600 -230 3740 -230 {lab=CX}
N 3740 -230 3820 -230 {lab=CX}
N 3820 -230 3820 -150 {lab=CX}
N 3600 -270 3600 -230 {lab=CX}
N 3740 -270 3740 -230 {lab=CX}
N 3460 0 3460 60 {lab=CY}
N 3460 120 3460 180 {lab=CZ}
N 3460 -30 3480 -30 {lab=VSS}
N 3480 -30 3480 90 {lab=VSS}
N 3460 90 3480 90 {lab=VSS}
N 3480 90 3480 210 {lab=VSS}
N 3460 240 3460 420 {lab=VSS}
N 3460 210 3480 210 {lab=VSS}
N 3480 210 3480 420 {lab=VSS}
N 3860 -180 3860 -420 {lab=VDD}
N 3860 -150 3880 -150 {lab=VDD}
N 3880 -150 3880 -420 {lab=VDD}
N 3860 120 3860 420 {lab=VSS}
N 3860 90 3880 90 {lab=VSS}
N 3880 90 3880 420 {lab=VSS}
N 3820 -150 3820 -30 {lab=CX}
N 3820 -30 3820 90 {lab=CX}
N 3860 -120 3860 -30 {lab=VOK}
N 3860 -30 3860 60 {lab=VOK}
N 4000 -180 4000 -420 {lab=VDD}
N 4000 -150 4020 -150 {lab=VDD}
N 4020 -150 4020 -420 {lab=VDD}
N 4000 120 4000 420 {lab=VSS}
N 4000 90 4020 90 {lab=VSS}
N 4020 90 4020 420 {lab=VSS}
N 3960 -150 3960 -30 {lab=VOK}
N 3960 -30 3960 90 {lab=VOK}
N 4000 -120 4000 -30 {lab=VOKN}
N 4000 -30 4000 60 {lab=VOKN}
N 3860 -30 3960 -30 {lab=VOK}
N 4000 -30 4060 -30 {lab=VOKN}
N 4240 -330 4240 -420 {lab=VDD}
N 4240 -300 4260 -300 {lab=VDD}
N 4260 -300 4260 -420 {lab=VDD}
N 4240 -270 4240 -230 {lab=UPN}
N 4240 -60 4260 -60 {lab=VSS}
N 4260 -60 4260 60 {lab=VSS}
N 4370 -330 4370 -420 {lab=VDD}
N 4370 -300 4390 -300 {lab=VDD}
N 4390 -300 4390 -420 {lab=VDD}
N 4370 -270 4370 -230 {lab=UPN}
N 4240 60 4260 60 {lab=VSS}
N 4260 60 4260 180 {lab=VSS}
N 4240 -30 4240 30 {lab=NA1}
N 4500 -330 4500 -420 {lab=VDD}
N 4500 -300 4520 -300 {lab=VDD}
N 4520 -300 4520 -420 {lab=VDD}
N 4500 -270 4500 -230 {lab=UPN}
N 4240 180 4260 180 {lab=VSS}
N 4260 180 4260 300 {lab=VSS}
N 4240 90 4240 150 {lab=NA2}
N 4630 -330 4630 -420 {lab=VDD}
N 4630 -300 4650 -300 {lab=VDD}
N 4650 -300 4650 -420 {lab=VDD}
N 4630 -270 4630 -230 {lab=UPN}
N 4240 330 4240 420 {lab=VSS}
N 4240 300 4260 300 {lab=VSS}
N 4260 300 4260 420 {lab=VSS}
N 4240 210 4240 270 {lab=NA3}
N 4240 -270 4240 -230 {lab=UPN}
N 4240 -230 4240 -90 {lab=UPN}
N 4240 -230 4370 -230 {lab=UPN}
N 4370 -230 4500 -230 {lab=UPN}
N 4500 -230 4630 -230 {lab=UPN}
N 4630 -230 4720 -230 {lab=UPN}
N 4720 -230 4720 -150 {lab=UPN}
N 4760 -180 4760 -420 {lab=VDD}
N 4760 -150 4780 -150 {lab=VDD}
N 4780 -150 4780 -420 {lab=VDD}
N 4760 120 4760 420 {lab=VSS}
N 4760 90 4780 90 {lab=VSS}
N 4780 90 4780 420 {lab=VSS}
N 4720 -150 4720 -30 {lab=UPN}
N 4720 -30 4720 90 {lab=UPN}
N 4760 -120 4760 -30 {lab=F}
N 4760 -30 4760 60 {lab=F}
N 4760 -30 4820 -30 {lab=F}
N 4820 -30 4960 -30 {lab=F}
N 4820 -30 4820 210 {lab=F}
N 4820 210 4840 210 {lab=F}
N 4880 240 4880 420 {lab=VSS}
N 4880 180 4900 180 {lab=VSS}
N 4900 180 4900 210 {lab=VSS}
N 4900 210 4900 420 {lab=VSS}
N 4880 210 4900 210 {lab=VSS}
N 5000 -180 5000 -420 {lab=VDD}
N 5000 -150 5020 -150 {lab=VDD}
N 5020 -150 5020 -420 {lab=VDD}
N 5000 120 5000 420 {lab=VSS}
N 5000 90 5020 90 {lab=VSS}
N 5020 90 5020 420 {lab=VSS}
N 4960 -150 4960 -30 {lab=F}
N 4960 -30 4960 90 {lab=F}
N 5000 -120 5000 -30 {lab=FN}
N 5000 -30 5000 60 {lab=FN}
N 5140 -180 5140 -420 {lab=VDD}
N 5140 -150 5160 -150 {lab=VDD}
N 5160 -150 5160 -420 {lab=VDD}
N 5140 120 5140 420 {lab=VSS}
N 5140 90 5160 90 {lab=VSS}
N 5160 90 5160 420 {lab=VSS}
N 5100 -150 5100 -30 {lab=FN}
N 5100 -30 5100 90 {lab=FN}
N 5140 -120 5140 -30 {lab=UP}
N 5140 -30 5140 60 {lab=UP}
N 5000 -30 5100 -30 {lab=FN}
N 5140 -30 5200 -30 {lab=UP}
N 2500 -330 2500 -420 {lab=VDD}
N 2500 -300 2520 -300 {lab=VDD}
N 2520 -300 2520 -420 {lab=VDD}
N 2500 -270 2500 -220 {lab=VBE}
N 2500 -220 2500 30 {lab=VBE}
N 2500 30 2500 60 {lab=VBE}
N 2460 90 2460 30 {lab=VBE}
N 2460 30 2500 30 {lab=VBE}
N 2500 30 2560 30 {lab=VBE}
N 2560 30 2600 30 {lab=VBE}
N 2560 90 2560 30 {lab=VBE}
N 2600 30 2600 60 {lab=VBE}
N 2500 120 2500 420 {lab=VSS}
N 2500 90 2520 90 {lab=VSS}
N 2520 90 2520 420 {lab=VSS}
N 2600 120 2600 420 {lab=VSS}
N 2600 90 2620 90 {lab=VSS}
N 2620 90 2620 420 {lab=VSS}
N 2500 -220 2720 -220 {lab=VBE}
N 2720 -160 2720 -115 {lab=VN}
N 2720 -115 2720 -70 {lab=VN}
N 2720 -115 2780 -115 {lab=VN}
N 2720 -10 2720 420 {lab=VSS}
N 2780 180 2780 150 {lab=CA}
N 2780 240 2780 420 {lab=VSS}
N 2780 210 2800 210 {lab=VSS}
N 2800 210 2800 420 {lab=VSS}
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
C {lab_pin.sym} 2960 -300 0 0 {name=l17 lab=SI}
C {lab_pin.sym} 3180 -30 0 1 {name=l18 lab=GL}
C {lab_pin.sym} 3260 90 0 0 {name=l19 lab=CA}
C {lab_pin.sym} 3560 -300 0 0 {name=l20 lab=GL}
C {lab_pin.sym} 3700 -300 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 3420 -30 0 0 {name=l22 lab=CO}
C {lab_pin.sym} 3420 90 0 0 {name=l23 lab=GL}
C {lab_pin.sym} 3420 210 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 4060 -30 0 1 {name=l25 lab=VOKN}
C {lab_pin.sym} 4200 -300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 4200 -60 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 4330 -300 0 0 {name=l28 lab=UPP}
C {lab_pin.sym} 4200 60 0 0 {name=l29 lab=UPP}
C {lab_pin.sym} 4460 -300 0 0 {name=l30 lab=UPI}
C {lab_pin.sym} 4200 180 0 0 {name=l31 lab=UPI}
C {lab_pin.sym} 4590 -300 0 0 {name=l32 lab=VOK}
C {lab_pin.sym} 4200 300 0 0 {name=l33 lab=VOK}
C {lab_pin.sym} 2380 -150 0 1 {name=l59 lab=VN}
C {lab_pin.sym} 2460 -300 0 0 {name=l60 lab=SP}
C {lab_pin.sym} 2780 -115 0 1 {name=l61 lab=VN}
C {lab_pin.sym} 2780 150 0 1 {name=l62 lab=CA}
C {lab_pin.sym} 2740 210 0 0 {name=l63 lab=ENB}
T {startup: level-sensitive, one sense per core. Sense PMOS (1/4 unit) on the core's mirror gate against a weak NMOS load (gate EN, ~0.2 uA):} -200 -790 0 0 0.3 0.3 {}
T {DSx rises when the core carries more than ~25 % of its current. While DSx is low, KNx is high and the kick NMOS sinks a few uA from SP/SI.} -200 -760 0 0 0.3 0.3 {}
T {VDD detector: DIV = VDD x RDB/(RDT+RDB) (RDH shorted while VDD is not ok) against V_N = 0.26 V_BE (~0.16 V, a tap on two npn diodes) in a PMOS pair;} -200 -730 0 0 0.3 0.3 {}
T {the V_N side runs at 32x the DIV side's current density, a PTAT offset n V_T ln 32 (~0.11 V) against V_N's CTAT slope: rises near 1.092 / 1.096 / 1.098 V at -20 / 27 / 85 C, falls ~28 mV lower.} -200 -700 0 0 0.3 0.3 {}
T {Second stage MC5 (one mirror unit) against MC6 (1/2 of I1 through MNL/MPL): CX falls exactly where CO = CA, the pair's balance, whatever the first stage's gain.} -200 -670 0 0 0.3 0.3 {}
T {Guard (QG, QG2, MGD): below V_BE + V_SG (~0.8 V) the cores and V_N are collapsed and the pair would say ok; GL then holds CX high through MC7.} -200 -640 0 0 0.3 0.3 {}
T {Divider open when EN is low (MDE): no current; at EN high DIV starts at VDD (the ok side), so UP waits only for the cores and the filter.} -200 -610 0 0 0.3 0.3 {}
T {UP = buffer(F); F charges through a weak PMOS (~0.4 us) only while NAND4(EN, UPP, UPI, VOK) is low and is emptied at once when it goes high:} -200 -580 0 0 0.3 0.3 {}
T {the kick fakes the sense (it pulls the gate node down), so UP waits ~0.4 us of clean AND. No one-shot.} -200 -550 0 0 0.3 0.3 {}
T {EN low: DSx, F, CA to VSS; CS, CO, CX to VDD; divider and kicks opened; SP/SI pulled to VDD by the cores (V_N's bias off); UP low.} -200 -520 0 0 0.3 0.3 {}
T {Done: ~0.2 uA per sense, 1 uA divider, 0.7 uA V_N, 0.48 uA tail, 0.04 uA guard, 0.05 uA second stage: 2.6 to 2.9 uA at typ (detector bench: isu figures).} -200 -490 0 0 0.3 0.3 {}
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
against V_N. Lengths in um; 2310 um is about 1.2 MOhm, 1 uA at 1.2 V when enabled (the largest part of the cell's current; the
architecture's 1 uA line for the cell is exceeded, design notes, startup): a 4.8 MOhm divider's distributed RC (~2 us) let DIV lag
a 1 us brown-out, so RDY never dropped (supply bench brownout). The rising trip is V_TH / (RDB / (RDT + RDB)) with RDH shorted,
V_TH = V_N + n V_T ln 32 (the pair's deliberate offset): about 1.092 / 1.096 / 1.098 V at -20 / 27 / 85 C (typ). RDB sets the
level (a 1 % longer RDB lowers every trip by about 0.76 %); RDH sets the hysteresis (20.2 um: 3.6 % of RDB, about 28 mV). Tuned on
the trip bench's DC sweep and held on the detector bench: at every corner the rise lies between the supply where V_R and I_N come
within 0.2 % of their 1.2 V values and 1.11 V (worst: fast, 85 C, 19.9 mV above the first; sf, 85 C, 1.1015 V; design notes,
startup).} 1700 480 0 0 0.2 0.2 {}
T {RDT: divider top, l=1730.9u} 1700 630 0 0 0.2 0.2 {}
T {RDB: divider bottom, l=559.1u: sets the trip level} 1700 652 0 0 0.2 0.2 {}
T {RDH: hysteresis, l=20.2u: ~28 mV} 1700 674 0 0 0.2 0.2 {}
T {MDH: shorts RDH while VDD is not ok; 1.2u: R_on ~1 k, 0.2 % of the 1.2 MOhm ratio, inside the tuned trip} 1700 696 0 0 0.2 0.2 {}
T {MDE: opens the divider when EN is low (no power-down current); l=0.5u: VDD across it when off; 1.2u: R_on a small part of the 1.2
MOhm divider} 1700 718 0 0 0.2 0.2 {}
T {MDU: EN low: DIV to VDD at once (the open divider gets there only in ~2 us; meanwhile MC1 drew 0.34 uA from CS, pd bench at fast);
l=4u: off, it leaks ~pA into DIV} 1700 756 0 0 0.2 0.2 {}
T {MCT: tail: eight SI copies of 1/53 of a unit, ~480 nA (m=16 on the two-unit SI diode). The DIV side carries a fifth of it into CA,
whose diode node must fall when VDD rises past the trip: at 240 nA, with 0.15u/16u mirror units, UP came only at 1.2 V on the 10 us
ramp and RDY missed the ramp bench at slow (at 60 nA, with the first pair, RDY did not drop in a 1 us brown-out)} 1700 794 0 0 0.2 0.2 {}
T {MC1, MC2: pair, DIV side and V_N side. MC2 16u/1u (W/L = 16: weak inversion at ~390 nA at every corner; 16 um^2, offset sigma
~0.55 mV); MC1 eight such fingers (w = 128u, ng = 8): with MC3:MC4 = 1:4 the V_N side runs at 32x the DIV side's current density,
an offset of 108 mV at 27 C that moves under 0.1 mV over the five MOS corners (DC runs of the pair). As one 128u finger the model
gave a wrong offset; as eight separate devices the drains loaded CA more and RDY came back 0.11 us later after a brown-out at slow
(brownout bench). Body on
VDD: with the body on CS the n-well's capacitance took 2 us to recharge after the divider's EN edge.} 1700 832 0 0 0.2 0.2 {}
T {MC3: diode, 2 units: 1:4 against MC4, so the V_N side carries 4x the DIV side's current (the offset's other factor of 4; at 1:8
CA carried a ninth of the tail, followed the EN start too slowly, and UP fell again for 0.8 us after EN at typ); 0.15u/8u units keep V_GS
>= 0.1 V at ff 85 C, above the leakage of off devices on CO; the mirror is the largest part of the trip's mismatch (~4.6 mV)} 1700 902 0 0 0.2 0.2 {}
T {MC4: 8 units} 1700 956 0 0 0.2 0.2 {}
T {MCS: EN low: CS, and through MC2 (V_N then at 0) CO, to VDD; at EN high the comparator starts on the ok side at once, as DIV
does, instead of waiting for the tail to charge CS} 1700 978 0 0 0.2 0.2 {}
T {V_N, the detector's reference: V_BE diodes and a tap} 1700 1026 0 0 0.25 0.25 {}
T {MDQ: V_N's bias: SP copy of 1/8 of a PTAT-core unit, ~0.7 uA at typ: up with ptat_gen within 0.2 us of EN (iref's SI takes 1.4 to 1.9 us)} 1700 1046 0 0 0.2 0.2 {}
T {QD0, QD1: V_BE diodes, two instances: the kit gives every npn13G2 10 % of area mismatch whatever its size, so two cut V_BE's share of
the trip's spread by sqrt(2) (~2 mV of ~8 mV); ptat_gen's V_REF, which the detector compared before, spreads 8 to 10 mV (3.8 V/V at the trip),
mostly from its PTAT core's single Q1 (7.7 mV with Q1's mismatch alone)} 1700 1068 0 0 0.2 0.2 {}
T {RG1, RG2: V_N = RG2 / (RG1 + RG2) x V_BE = 0.2585 V_BE; 3.8 mm, ~2 MOhm, 0.31 uA: RG2's share sets the trip's slope (V_BE -1.35 mV/K
at ~0.4 uA against the offset's +0.36 mV/K: the trip rises ~0.06 mV/K, as the regulation supply does)} 1700 1122 0 0 0.2 0.2 {}
T {MCR: EN low: CA to VSS: MC1's off leakage at ff, 85 C was mirrored 4x through MC4 and MC2 from the precharged CS (pd bench at fast:
0.729 against 0.653 uA); l=2u: its leakage when off lowers the trip at ff, 85 C by ~4 mV} 1700 1160 0 0 0.2 0.2 {}
T {guard, second stage, VOK} 3160 460 0 0 0.25 0.25 {}
T {MGQ: guard bias: SI copy ~20 nA (m=2 on the two-unit SI diode)} 3160 480 0 0 0.2 0.2 {}
T {QG: guard diode: GB = V_BE at 20 nA} 3160 502 0 0 0.2 0.2 {}
T {QG2: sinks 20 nA from GL} 3160 524 0 0 0.2 0.2 {}
T {MGD: GL high once VDD > V_BE + V_SG: guard: GL high once VDD > V_BE(20 nA) + V_SG(MGD at 20 nA): 0.62 V (fast, 85 C)
to 1.00 V (slow, -20 C) on a 1 ms ramp, above the supply under which the comparator would compare collapsed references,
and 75 mV or more under its trip. 1u/0.5u: at 2u the margin at fast, 85 C was 28 mV.} 3160 546 0 0 0.2 0.2 {}
T {MC5: second stage: one MC3 unit at the load MC6 = I1/8 switches where CO = CA} 3160 600 0 0 0.2 0.2 {}
T {MC7: guard in series: CX cannot fall while GL is low} 3160 622 0 0 0.2 0.2 {}
T {MGX: guard: holds CX high (not ok) while GL is low; without it CX floated from power-up and UP was high from 0.35 to
0.55 V on a ramp (fast, 85 C)} 3160 644 0 0 0.2 0.2 {}
T {MC8: EN low: no path from MCE through MC5 (CO is then at VDD)} 3160 682 0 0 0.2 0.2 {}
T {MNL: one MC3 unit: 1/8 of I1 (~30 nA)} 3160 704 0 0 0.2 0.2 {}
T {MPL: diode; the load is biased here, not from SI: on SI, MC6's triode channel coupled CX's 1 V swing into iref (I_N
-0.03 % at each trip)} 3160 726 0 0 0.2 0.2 {}
T {MC6: load I1/8} 3160 764 0 0 0.2 0.2 {}
T {MCE: EN low: CX to VDD (not ok); l=4u leaks little onto CX} 3160 786 0 0 0.2 0.2 {}
T {MVA, MVB: VOK high = VDD ok; long: slow CX edges draw little; MVC, MVD: VOKN} 3160 808 0 0 0.2 0.2 {}
T {NAND4, filter F, output} 4200 460 0 0 0.25 0.25 {}
T {MNP0..3, MNN0..3: NAND4(EN, UPP, UPI, VOK) -> UPN} 4200 480 0 0 0.2 0.2 {}
T {MF1: weak (~50 nA): F reaches the inverter trip ~0.4 us after the AND} 4200 502 0 0 0.2 0.2 {}
T {MF2: F emptied at once} 4200 524 0 0 0.2 0.2 {}
T {MCF: gate capacitor of F} 4200 546 0 0 0.2 0.2 {}
T {MO1, MO2: F -> FN} 4200 568 0 0 0.2 0.2 {}
T {MO3, MO4: output: UP at VDD levels} 4200 590 0 0 0.2 0.2 {}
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
C {lab_wire.sym} 3040 0 0 0 {name=l47 sig_type=std_logic lab=GB}
C {lab_wire.sym} 3330 -240 0 0 {name=l48 sig_type=std_logic lab=PL}
C {lab_wire.sym} 3670 -230 0 0 {name=l49 sig_type=std_logic lab=CX}
C {lab_wire.sym} 3460 30 0 0 {name=l50 sig_type=std_logic lab=CY}
C {lab_wire.sym} 3460 150 0 0 {name=l51 sig_type=std_logic lab=CZ}
C {lab_wire.sym} 3910 -30 0 0 {name=l52 sig_type=std_logic lab=VOK}
C {lab_wire.sym} 4560 -230 0 0 {name=l53 sig_type=std_logic lab=UPN}
C {lab_wire.sym} 4240 0 0 0 {name=l54 sig_type=std_logic lab=NA1}
C {lab_wire.sym} 4240 120 0 0 {name=l55 sig_type=std_logic lab=NA2}
C {lab_wire.sym} 4240 240 0 0 {name=l56 sig_type=std_logic lab=NA3}
C {lab_wire.sym} 4890 -30 0 0 {name=l57 sig_type=std_logic lab=F}
C {lab_wire.sym} 5050 -30 0 0 {name=l58 sig_type=std_logic lab=FN}
C {lab_wire.sym} 2620 -220 0 0 {name=l64 sig_type=std_logic lab=VBE}
