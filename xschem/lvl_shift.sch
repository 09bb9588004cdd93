v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=VR}
C {iopin.sym} -200 300 0 1 {name=p3 lab=VSS}
C {ipin.sym} -200 220 0 0 {name=p5 lab=EN}
C {ipin.sym} -200 30 0 0 {name=p4 lab=IN}
C {opin.sym} 1540 30 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPL1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 1 {name=MPL2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MNL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 140 0 0 {name=MNL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 230 0 0 {name=MNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 130 0 0 {name=MNQE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 90 0 0 {name=MNN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MPO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MNO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=MCA2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=MCA2P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 120 0 0 {name=MCQN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -60 0 0 {name=MCQP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MCQBN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=MCQBP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 120 0 0 {name=MCNON l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -60 0 0 {name=MCNOP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -200 620 -200 {lab=VDD}
N 620 -200 640 -200 {lab=VDD}
N 640 -200 760 -200 {lab=VDD}
N 760 -200 780 -200 {lab=VDD}
N 780 -200 1120 -200 {lab=VDD}
N 1120 -200 1140 -200 {lab=VDD}
N 1140 -200 1260 -200 {lab=VDD}
N 1260 -200 1280 -200 {lab=VDD}
N 1280 -200 1420 -200 {lab=VDD}
N 1420 -200 1440 -200 {lab=VDD}
N 1440 -200 1720 -200 {lab=VDD}
N 1720 -200 1740 -200 {lab=VDD}
N 1740 -200 1960 -200 {lab=VDD}
N 1960 -200 1980 -200 {lab=VDD}
N 1980 -200 2120 -200 {lab=VDD}
N 2120 -200 2140 -200 {lab=VDD}
N 2140 -200 2280 -200 {lab=VDD}
N 2280 -200 2300 -200 {lab=VDD}
N 2300 -200 2400 -200 {lab=VDD}
N -200 -160 20 -160 {lab=VR}
N 20 -160 40 -160 {lab=VR}
N 40 -160 220 -160 {lab=VR}
N 220 -160 240 -160 {lab=VR}
N 240 -160 380 -160 {lab=VR}
N 380 -160 400 -160 {lab=VR}
N 400 -160 420 -160 {lab=VR}
N -200 300 20 300 {lab=VSS}
N 20 300 40 300 {lab=VSS}
N 40 300 220 300 {lab=VSS}
N 220 300 240 300 {lab=VSS}
N 240 300 380 300 {lab=VSS}
N 380 300 400 300 {lab=VSS}
N 400 300 640 300 {lab=VSS}
N 640 300 720 300 {lab=VSS}
N 720 300 740 300 {lab=VSS}
N 740 300 800 300 {lab=VSS}
N 800 300 920 300 {lab=VSS}
N 920 300 940 300 {lab=VSS}
N 940 300 1120 300 {lab=VSS}
N 1120 300 1140 300 {lab=VSS}
N 1140 300 1420 300 {lab=VSS}
N 1420 300 1440 300 {lab=VSS}
N 1440 300 1720 300 {lab=VSS}
N 1720 300 1740 300 {lab=VSS}
N 1740 300 1960 300 {lab=VSS}
N 1960 300 1980 300 {lab=VSS}
N 1980 300 2120 300 {lab=VSS}
N 2120 300 2140 300 {lab=VSS}
N 2140 300 2280 300 {lab=VSS}
N 2280 300 2300 300 {lab=VSS}
N 2300 300 2400 300 {lab=VSS}
N 20 -90 20 -160 {lab=VR}
N 20 -60 40 -60 {lab=VR}
N 40 -60 40 -160 {lab=VR}
N 20 150 20 300 {lab=VSS}
N 20 120 40 120 {lab=VSS}
N 40 120 40 300 {lab=VSS}
N 20 -30 20 30 {lab=A}
N 20 30 20 90 {lab=A}
N -20 -60 -20 30 {lab=IN}
N -20 30 -20 120 {lab=IN}
N 220 -90 220 -160 {lab=VR}
N 220 -60 240 -60 {lab=VR}
N 240 -60 240 -160 {lab=VR}
N 220 150 220 300 {lab=VSS}
N 220 120 240 120 {lab=VSS}
N 240 120 240 300 {lab=VSS}
N 220 -30 220 30 {lab=A2}
N 220 30 220 90 {lab=A2}
N 180 -60 180 30 {lab=A}
N 180 30 180 120 {lab=A}
N -200 30 -20 30 {lab=IN}
N 20 30 100 30 {lab=A}
N 100 30 180 30 {lab=A}
N 380 -90 380 -160 {lab=VR}
N 380 -30 400 -30 {lab=VR}
N 400 -30 400 -60 {lab=VR}
N 400 -60 400 -160 {lab=VR}
N 380 -60 400 -60 {lab=VR}
N 380 150 380 300 {lab=VSS}
N 380 90 400 90 {lab=VSS}
N 400 90 400 120 {lab=VSS}
N 400 120 400 300 {lab=VSS}
N 380 120 400 120 {lab=VSS}
N 340 -60 340 30 {lab=A2}
N 340 30 340 120 {lab=A2}
N 220 30 340 30 {lab=A2}
N 620 -90 620 -200 {lab=VDD}
N 620 -60 640 -60 {lab=VDD}
N 640 -60 640 -200 {lab=VDD}
N 780 -90 780 -200 {lab=VDD}
N 780 -60 760 -60 {lab=VDD}
N 760 -60 760 -200 {lab=VDD}
N 620 -30 620 40 {lab=QB}
N 620 40 620 110 {lab=QB}
N 780 -30 780 60 {lab=Q}
N 780 60 780 80 {lab=Q}
N 780 80 780 110 {lab=Q}
N 580 -60 560 -60 {lab=Q}
N 560 -60 560 60 {lab=Q}
N 560 60 780 60 {lab=Q}
N 820 -60 840 -60 {lab=QB}
N 840 -60 840 40 {lab=QB}
N 840 40 620 40 {lab=QB}
N 340 30 500 30 {lab=A2}
N 500 30 500 140 {lab=A2}
N 500 140 580 140 {lab=A2}
N 620 140 640 140 {lab=VSS}
N 640 140 640 300 {lab=VSS}
N 780 140 800 140 {lab=VSS}
N 800 140 800 300 {lab=VSS}
N 620 170 620 200 {lab=F}
N 620 200 720 200 {lab=F}
N 780 170 780 200 {lab=F}
N 780 200 720 200 {lab=F}
N 720 260 720 300 {lab=VSS}
N 720 230 740 230 {lab=VSS}
N 740 230 740 300 {lab=VSS}
N 780 80 920 80 {lab=Q}
N 920 80 1060 80 {lab=Q}
N 920 80 920 100 {lab=Q}
N 920 160 920 300 {lab=VSS}
N 920 130 940 130 {lab=VSS}
N 940 130 940 300 {lab=VSS}
N 1120 -90 1120 -200 {lab=VDD}
N 1120 -60 1140 -60 {lab=VDD}
N 1140 -60 1140 -200 {lab=VDD}
N 1260 -90 1260 -200 {lab=VDD}
N 1260 -60 1280 -60 {lab=VDD}
N 1280 -60 1280 -200 {lab=VDD}
N 1120 -30 1120 0 {lab=NO}
N 1120 0 1260 0 {lab=NO}
N 1260 0 1260 -30 {lab=NO}
N 1120 0 1120 60 {lab=NO}
N 1080 -60 1060 -60 {lab=Q}
N 1060 -60 1060 80 {lab=Q}
N 1060 80 1060 90 {lab=Q}
N 1060 90 1080 90 {lab=Q}
N 1120 120 1120 170 {lab=NN}
N 1120 90 1140 90 {lab=VSS}
N 1140 90 1140 200 {lab=VSS}
N 1120 230 1120 300 {lab=VSS}
N 1120 200 1140 200 {lab=VSS}
N 1140 200 1140 300 {lab=VSS}
N 1420 -90 1420 -200 {lab=VDD}
N 1420 -60 1440 -60 {lab=VDD}
N 1440 -60 1440 -200 {lab=VDD}
N 1420 150 1420 300 {lab=VSS}
N 1420 120 1440 120 {lab=VSS}
N 1440 120 1440 300 {lab=VSS}
N 1380 -60 1380 0 {lab=NO}
N 1380 0 1380 120 {lab=NO}
N 1260 0 1380 0 {lab=NO}
N 1420 -30 1420 30 {lab=OUT}
N 1420 30 1420 90 {lab=OUT}
N 1420 30 1540 30 {lab=OUT}
N 1720 -90 1720 -200 {lab=VDD}
N 1720 -60 1740 -60 {lab=VDD}
N 1740 -60 1740 -200 {lab=VDD}
N 1720 150 1720 300 {lab=VSS}
N 1720 120 1740 120 {lab=VSS}
N 1740 120 1740 300 {lab=VSS}
N 1680 -60 1680 30 {lab=EN}
N 1680 30 1680 120 {lab=EN}
N 1660 30 1680 30 {lab=EN}
N 1720 -30 1720 30 {lab=ENB}
N 1720 30 1720 90 {lab=ENB}
N 1720 30 1780 30 {lab=ENB}
N 1960 -90 1960 -200 {lab=VDD}
N 1960 -30 1980 -30 {lab=VDD}
N 1980 -30 1980 -60 {lab=VDD}
N 1980 -60 1980 -200 {lab=VDD}
N 1960 -60 1980 -60 {lab=VDD}
N 1960 150 1960 300 {lab=VSS}
N 1960 90 1980 90 {lab=VSS}
N 1980 90 1980 120 {lab=VSS}
N 1980 120 1980 300 {lab=VSS}
N 1960 120 1980 120 {lab=VSS}
N 1920 -60 1920 30 {lab=Q}
N 1920 30 1920 120 {lab=Q}
N 2120 -90 2120 -200 {lab=VDD}
N 2120 -30 2140 -30 {lab=VDD}
N 2140 -30 2140 -60 {lab=VDD}
N 2140 -60 2140 -200 {lab=VDD}
N 2120 -60 2140 -60 {lab=VDD}
N 2120 150 2120 300 {lab=VSS}
N 2120 90 2140 90 {lab=VSS}
N 2140 90 2140 120 {lab=VSS}
N 2140 120 2140 300 {lab=VSS}
N 2120 120 2140 120 {lab=VSS}
N 2080 -60 2080 30 {lab=QB}
N 2080 30 2080 120 {lab=QB}
N 2280 -90 2280 -200 {lab=VDD}
N 2280 -30 2300 -30 {lab=VDD}
N 2300 -30 2300 -60 {lab=VDD}
N 2300 -60 2300 -200 {lab=VDD}
N 2280 -60 2300 -60 {lab=VDD}
N 2280 150 2280 300 {lab=VSS}
N 2280 90 2300 90 {lab=VSS}
N 2300 90 2300 120 {lab=VSS}
N 2300 120 2300 300 {lab=VSS}
N 2280 120 2300 120 {lab=VSS}
N 2240 -60 2240 30 {lab=NO}
N 2240 30 2240 120 {lab=NO}
C {lab_pin.sym} 100 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 740 140 0 0 {name=l2 lab=A}
C {lab_pin.sym} 680 230 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 880 130 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 1220 -60 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 1080 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 1660 30 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1780 30 0 1 {name=l8 lab=ENB}
C {lab_pin.sym} 1920 30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 2080 30 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 2240 30 0 0 {name=l11 lab=NO}
T {lvl_shift: ring node (0..V_R) -> two squaring inverters on VR -> cross-coupled shifter to VDD -> NAND with EN -> output inverter} -200 -330 0 0 0.3 0.3 {}
T {OUT = IN & EN at VDD levels; EN low: foot off, Q held low, OUT low, no static current} -200 -295 0 0 0.3 0.3 {}
T {squaring inverters on VR} -40 340 0 0 0.25 0.25 {}
T {MP1, MN1: input inverter: 0.3u+0.3u x 0.13u gate, ~1.5 fF on
IN} -40 360 0 0 0.2 0.2 {}
T {MP2, MN2: second squaring inverter} -40 398 0 0 0.2 0.2 {}
T {MCA2P, MCA2N: edge-rate caps on A2 (see the right)} -40 420 0 0 0.2 0.2 {}
T {level shifter to VDD} 540 340 0 0 0.25 0.25 {}
T {MPL1, MPL2: cross-coupled load, weak (L 0.3u) so 0.95 V
NMOS gates win at slow} 540 360 0 0 0.2 0.2 {}
T {MNL1: pull-down of QB when IN high} 540 398 0 0 0.2 0.2 {}
T {MNL2: pull-down of Q when IN low} 540 420 0 0 0.2 0.2 {}
T {MNF: foot: shifter off when EN low} 540 442 0 0 0.2 0.2 {}
T {MNQE: Q held low when off (QB then high, no current)} 540 464 0 0 0.2 0.2 {}
T {NAND(Q, EN)} 1040 340 0 0 0.25 0.25 {}
T {MPN1, MPN2: NAND(Q, EN)} 1040 360 0 0 0.2 0.2 {}
T {MNN1, MNN2: NAND series NMOS} 1040 382 0 0 0.2 0.2 {}
T {output inverter} 1360 340 0 0 0.25 0.25 {}
T {MPO, MNO: output inverter: 20 fF in
< 0.3 ns} 1360 360 0 0 0.2 0.2 {}
T {enable} 1660 340 0 0 0.25 0.25 {}
T {MPE, MNE: ENB inverter} 1660 360 0 0 0.2 0.2 {}
T {edge-rate caps} 1900 340 0 0 0.25 0.25 {}
T {1u x 1u MOS gates, ~13 fF each in inversion: no node of the
shifter switches faster than the 0.5 ns trim step resolves.
Without them A2, Q, QB and NO switch in tens of ps inside one
0.5 ns step of the trim's runs; the kit's PSP (OSDI) has no
Newton limiting, iterates overshoot the rails and some reach
NaN (design notes, 'Timestep too small').} 1900 360 0 0 0.2 0.2 {}
T {MC*N: cap on the node, upper half of its swing (S/D/B on VSS)} 1900 462 0 0 0.2 0.2 {}
T {MC*P: cap on the node, lower half (S/D/B on its rail: VR for
A2, VDD for Q, QB, NO)} 1900 484 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=A2}
C {lab_wire.sym} 730 40 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_wire.sym} 670 60 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_wire.sym} 670 200 0 0 {name=l15 sig_type=std_logic lab=F}
C {lab_wire.sym} 1190 0 0 0 {name=l16 sig_type=std_logic lab=NO}
C {lab_wire.sym} 1120 140 0 0 {name=l17 sig_type=std_logic lab=NN}
