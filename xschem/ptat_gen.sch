v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 90 0 0 {name=p4 lab=SL0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=SL1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=SL2}
C {iopin.sym} -400 180 0 0 {name=p7 lab=SP}
C {opin.sym} -400 210 0 0 {name=p8 lab=VREF}
C {opin.sym} -400 240 0 0 {name=p9 lab=VBPU}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=NQ1}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
T {M1 unit 2u/2u: Q1 branch, 2.5 uA, VSD = VDD - VBE ~0.5 V} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M2 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=SP}
C {lab_pin.sym} 720 130 0 0 {name=l7 lab=SP}
C {lab_pin.sym} 720 100 0 0 {name=l8 lab=VDD}
T {M2 unit 2u/2u: diode, Q8 branch, VSG ~0.58 V; SP sense/kick node} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 70 0 0 {name=l9 lab=NQ1}
C {lab_pin.sym} 1180 100 0 0 {name=l10 lab=NQ1}
C {lab_pin.sym} 1220 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l12 lab=VSS}
T {Q1 Nx=1: unit, diode, VBE ~0.69 V at 27 C} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 100 0 0 {name=Q80 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 70 0 0 {name=l13 lab=SP}
C {lab_pin.sym} 1680 100 0 0 {name=l14 lab=NQ1}
C {lab_pin.sym} 1720 130 0 0 {name=l15 lab=NE}
C {lab_pin.sym} 1720 100 0 0 {name=l16 lab=VSS}
T {Q80: one of 8 separate units, ratio 1:8} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 100 0 0 {name=Q81 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 70 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 2180 100 0 0 {name=l18 lab=NQ1}
C {lab_pin.sym} 2220 130 0 0 {name=l19 lab=NE}
C {lab_pin.sym} 2220 100 0 0 {name=l20 lab=VSS}
T {Q81: one of 8 separate units, ratio 1:8} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 100 0 0 {name=Q82 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 70 0 0 {name=l21 lab=SP}
C {lab_pin.sym} 2680 100 0 0 {name=l22 lab=NQ1}
C {lab_pin.sym} 2720 130 0 0 {name=l23 lab=NE}
C {lab_pin.sym} 2720 100 0 0 {name=l24 lab=VSS}
T {Q82: one of 8 separate units, ratio 1:8} 2740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 350 0 0 {name=Q83 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 320 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 180 350 0 0 {name=l26 lab=NQ1}
C {lab_pin.sym} 220 380 0 0 {name=l27 lab=NE}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=VSS}
T {Q83: one of 8 separate units, ratio 1:8} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 350 0 0 {name=Q84 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 320 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 680 350 0 0 {name=l30 lab=NQ1}
C {lab_pin.sym} 720 380 0 0 {name=l31 lab=NE}
C {lab_pin.sym} 720 350 0 0 {name=l32 lab=VSS}
T {Q84: one of 8 separate units, ratio 1:8} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 350 0 0 {name=Q85 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 320 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 1180 350 0 0 {name=l34 lab=NQ1}
C {lab_pin.sym} 1220 380 0 0 {name=l35 lab=NE}
C {lab_pin.sym} 1220 350 0 0 {name=l36 lab=VSS}
T {Q85: one of 8 separate units, ratio 1:8} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 350 0 0 {name=Q86 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 320 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 1680 350 0 0 {name=l38 lab=NQ1}
C {lab_pin.sym} 1720 380 0 0 {name=l39 lab=NE}
C {lab_pin.sym} 1720 350 0 0 {name=l40 lab=VSS}
T {Q86: one of 8 separate units, ratio 1:8} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 350 0 0 {name=Q87 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 320 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 2180 350 0 0 {name=l42 lab=NQ1}
C {lab_pin.sym} 2220 380 0 0 {name=l43 lab=NE}
C {lab_pin.sym} 2220 350 0 0 {name=l44 lab=VSS}
T {Q87: one of 8 separate units, ratio 1:8} 2240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 350 0 0 {name=R1 w=1u l=83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 320 0 0 {name=l45 lab=NE}
C {lab_pin.sym} 2700 380 0 0 {name=l46 lab=VSS}
T {R1 w=1u l=83u, ~22 k: I_PTAT = dVBE/R1 = 55 mV/22 k = 2.55 uA at 27 C; NE ~55 mV} 2740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MENP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=SP}
C {lab_pin.sym} 220 600 0 0 {name=l50 lab=VDD}
T {EN low: SP to VDD, all mirrors off} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MENQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l51 lab=NQ1}
C {lab_pin.sym} 680 600 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 720 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l54 lab=VSS}
T {EN low: Q1 base to VSS} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MINP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=VDD}
T {inverter EN -> ENB} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} 1680 600 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1720 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1720 600 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MPT w=2u l=2u m=3 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2180 600 0 0 {name=l64 lab=SP}
C {lab_pin.sym} 2220 630 0 0 {name=l65 lab=PT}
C {lab_pin.sym} 2220 600 0 0 {name=l66 lab=VDD}
T {MPT 3 units (m=3): V_PT branch, 3 x 2.55 uA} 2240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=RPT w=0.5u l=90.56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l67 lab=PT}
C {lab_pin.sym} 2700 630 0 0 {name=l68 lab=VSS}
T {RPT w=0.5u l=90.56u, ~46 k: V_PT = 7.66 uA x 46 k = 0.363 V at 27 C, +1.25 mV/K unloaded; source resistance of the PTAT end of the loop. RPT sets the level of the loop and of VREF (VREF = V_PT at 27 C; V_R = V_REF + V_SG,F): 90.56u puts V_R at 0.950 V at typ, 27 C, mid codes (the trimmed code at typ); RA/RB and RRG follow it so that V_CT and VREF equal V_PT at 27 C} 2740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=MCT w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 180 850 0 0 {name=l70 lab=SP}
C {lab_pin.sym} 220 880 0 0 {name=l71 lab=NQ3}
C {lab_pin.sym} 220 850 0 0 {name=l72 lab=VDD}
T {MCT 2 units (m=2): Q3 branch 5.1 uA, of which the divider takes ~2.7 uA (R_CT ~66 k); NQ3 ~0.69 V} 240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 850 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 820 0 0 {name=l73 lab=NQ3}
C {lab_pin.sym} 680 850 0 0 {name=l74 lab=NQ3}
C {lab_pin.sym} 720 880 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 720 850 0 0 {name=l76 lab=VSS}
T {Q3 Nx=1: diode at ~2.35 uA (1.17 at -20 C, 3.83 at 85 C), V_BE3 ~0.69 V at 27 C; its share of MCT sets the bow of V_CT and so of the tilt} 740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 850 0 0 {name=RA w=0.5u l=235.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 820 0 0 {name=l77 lab=NQ3}
C {lab_pin.sym} 1200 880 0 0 {name=l78 lab=CT}
T {RA w=0.5u l=235.67u, ~120 k: divider top; RA + RB = 490.6 um (was 392.5) leaves Q3 more of MCT: the tilt bows -0.14 uV/K^2 at SL 3 (was -0.45), which centres the corners' trimmed b (design notes); R_CT ~66 k} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 850 0 0 {name=RB w=0.5u l=254.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 820 0 0 {name=l79 lab=CT}
C {lab_pin.sym} 1700 880 0 0 {name=l80 lab=VSS}
T {RB w=0.5u l=254.96u, ~134 k: V_CT = 0.527 V_BE3, within 0.2 mV of V_PT at 27 C, so that VC = VREF there (the pivot: every code within 25 uV of VREF at 27 C, typ)} 1740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 850 0 0 {name=RQ0 w=0.5u l=122.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 820 0 0 {name=l81 lab=PT}
C {lab_pin.sym} 2200 880 0 0 {name=l82 lab=T0}
T {RQ w=0.5u l=122.5u, ~61 k: upper rest of the loop, PT to T0; with RL it puts code 3.5 at +35 uV/K of tilt, the middle of the corners' needs at their own trimmed TR (fast SL ~1.9 at TR 5, slow SL ~5.6 at TR 27: chords of the quick trims)} 2240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 850 0 0 {name=RS0 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 820 0 0 {name=l83 lab=T0}
C {lab_pin.sym} 2700 880 0 0 {name=l84 lab=T1}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 2740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RS1 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l85 lab=T1}
C {lab_pin.sym} 200 1130 0 0 {name=l86 lab=T2}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1100 0 0 {name=RS2 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=l87 lab=T2}
C {lab_pin.sym} 700 1130 0 0 {name=l88 lab=T3}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RS3A w=0.5u l=5.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l89 lab=T3}
C {lab_pin.sym} 1200 1130 0 0 {name=l90 lab=VC}
T {RS3A half step: VC is the tap of code 3.5} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1100 0 0 {name=RS3B w=0.5u l=5.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l91 lab=VC}
C {lab_pin.sym} 1700 1130 0 0 {name=l92 lab=T4}
T {half step} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1100 0 0 {name=RS4 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1070 0 0 {name=l93 lab=T4}
C {lab_pin.sym} 2200 1130 0 0 {name=l94 lab=T5}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 2240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1100 0 0 {name=RS5 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1070 0 0 {name=l95 lab=T5}
C {lab_pin.sym} 2700 1130 0 0 {name=l96 lab=T6}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 2740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1350 0 0 {name=RS6 w=0.5u l=10.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1320 0 0 {name=l97 lab=T6}
C {lab_pin.sym} 200 1380 0 0 {name=l98 lab=T7}
T {RS w=0.5u l=10.12u, ~5.1 k: one code = 35 uV/K of VBPU - VREF (2.1 % of the 0.25 M loop x ~1.7 mV/K): the corners' needs at their own TR leave about 1.4 codes spare at each end} 240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1350 0 0 {name=RL0 w=0.5u l=71.99u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1320 0 0 {name=l99 lab=T7}
C {lab_pin.sym} 700 1380 0 0 {name=l100 lab=CT}
T {RL w=0.5u l=71.99u, ~37 k: lower rest of the loop, T7 to CT (with R_CT ~66 k); with RQ it keeps the step at 35 uV/K and code 3.5 at +35 uV/K} 740 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1350 0 0 {name=MR4 w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 1350 0 0 {name=l102 lab=SP}
C {lab_pin.sym} 1220 1380 0 0 {name=l103 lab=NQ4}
C {lab_pin.sym} 1220 1350 0 0 {name=l104 lab=VDD}
T {MR4 2 units (m=2): Q4 branch 5.1 uA PTAT, of which ~0.8 uA goes to RRB: Q4 stays near a PTAT current, so V_BE4 bows only -0.45 uV/K^2 (Q3, at a super-PTAT current, about -0.8)} 1240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 1350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 1320 0 0 {name=l105 lab=NQ4}
C {lab_pin.sym} 1680 1350 0 0 {name=l106 lab=NQ4}
C {lab_pin.sym} 1720 1380 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1720 1350 0 0 {name=l108 lab=VSS}
T {Q4 Nx=1: diode at ~4.3 uA, V_BE4 ~0.69 V at 27 C, -1.17 mV/K} 1740 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1350 0 0 {name=RRA w=0.5u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1320 0 0 {name=l109 lab=PT}
C {lab_pin.sym} 2200 1380 0 0 {name=l110 lab=VREF}
T {RRA w=0.5u l=300u, ~150 k: PTAT arm of the V_REF star (weight ~0.58); no current at 27 C, where VREF = V_PT} 2240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1350 0 0 {name=RRB w=0.5u l=804.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1320 0 0 {name=l111 lab=NQ4}
C {lab_pin.sym} 2700 1380 0 0 {name=l112 lab=VREF}
T {RRB w=0.5u l=804.6u, ~400 k: CTAT arm (weight ~0.22); RRB/RRG set the level, RRA/RRB the slope: VREF +0.20 mV/K} 2740 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RRG w=0.5u l=830.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l113 lab=VREF}
C {lab_pin.sym} 200 1630 0 0 {name=l114 lab=VSS}
T {RRG w=0.5u l=830.5u, ~430 k: arm to VSS; star Thevenin ~85 k into the regulator's follower gate} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MX10a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l115 lab=T0}
C {lab_pin.sym} 680 1600 0 0 {name=l116 lab=SL0B}
C {lab_pin.sym} 720 1630 0 0 {name=l117 lab=X10}
C {lab_pin.sym} 720 1600 0 0 {name=l118 lab=VSS}
T {mux level 1 (SL0): NMOS pass, taps at ~0.35 V, gate at VDD; VBPU drives a MOS gate, so R_on is free} 740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MX10b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l119 lab=T1}
C {lab_pin.sym} 1180 1600 0 0 {name=l120 lab=SL0}
C {lab_pin.sym} 1220 1630 0 0 {name=l121 lab=X10}
C {lab_pin.sym} 1220 1600 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MX11a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 0 {name=l123 lab=T2}
C {lab_pin.sym} 1680 1600 0 0 {name=l124 lab=SL0B}
C {lab_pin.sym} 1720 1630 0 0 {name=l125 lab=X11}
C {lab_pin.sym} 1720 1600 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MX11b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l127 lab=T3}
C {lab_pin.sym} 2180 1600 0 0 {name=l128 lab=SL0}
C {lab_pin.sym} 2220 1630 0 0 {name=l129 lab=X11}
C {lab_pin.sym} 2220 1600 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MX12a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l131 lab=T4}
C {lab_pin.sym} 2680 1600 0 0 {name=l132 lab=SL0B}
C {lab_pin.sym} 2720 1630 0 0 {name=l133 lab=X12}
C {lab_pin.sym} 2720 1600 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1850 0 0 {name=MX12b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1820 0 0 {name=l135 lab=T5}
C {lab_pin.sym} 180 1850 0 0 {name=l136 lab=SL0}
C {lab_pin.sym} 220 1880 0 0 {name=l137 lab=X12}
C {lab_pin.sym} 220 1850 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1850 0 0 {name=MX13a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1820 0 0 {name=l139 lab=T6}
C {lab_pin.sym} 680 1850 0 0 {name=l140 lab=SL0B}
C {lab_pin.sym} 720 1880 0 0 {name=l141 lab=X13}
C {lab_pin.sym} 720 1850 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MX13b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l143 lab=T7}
C {lab_pin.sym} 1180 1850 0 0 {name=l144 lab=SL0}
C {lab_pin.sym} 1220 1880 0 0 {name=l145 lab=X13}
C {lab_pin.sym} 1220 1850 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1850 0 0 {name=MX20a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1820 0 0 {name=l147 lab=X10}
C {lab_pin.sym} 1680 1850 0 0 {name=l148 lab=SL1B}
C {lab_pin.sym} 1720 1880 0 0 {name=l149 lab=X20}
C {lab_pin.sym} 1720 1850 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1850 0 0 {name=MX20b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 0 {name=l151 lab=X11}
C {lab_pin.sym} 2180 1850 0 0 {name=l152 lab=SL1}
C {lab_pin.sym} 2220 1880 0 0 {name=l153 lab=X20}
C {lab_pin.sym} 2220 1850 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1850 0 0 {name=MX21a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1820 0 0 {name=l155 lab=X12}
C {lab_pin.sym} 2680 1850 0 0 {name=l156 lab=SL1B}
C {lab_pin.sym} 2720 1880 0 0 {name=l157 lab=X21}
C {lab_pin.sym} 2720 1850 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MX21b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l159 lab=X13}
C {lab_pin.sym} 180 2100 0 0 {name=l160 lab=SL1}
C {lab_pin.sym} 220 2130 0 0 {name=l161 lab=X21}
C {lab_pin.sym} 220 2100 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MX3a w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l163 lab=X20}
C {lab_pin.sym} 680 2100 0 0 {name=l164 lab=G2B}
C {lab_pin.sym} 720 2130 0 0 {name=l165 lab=VBPU}
C {lab_pin.sym} 720 2100 0 0 {name=l166 lab=VSS}
T {mux level 3 (SL2), gated by EN: off when EN low} 740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MX3b w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l167 lab=X21}
C {lab_pin.sym} 1180 2100 0 0 {name=l168 lab=G2}
C {lab_pin.sym} 1220 2130 0 0 {name=l169 lab=VBPU}
C {lab_pin.sym} 1220 2100 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=MXPD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2070 0 0 {name=l171 lab=VBPU}
C {lab_pin.sym} 1680 2100 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} 1720 2130 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1720 2100 0 0 {name=l174 lab=VSS}
T {EN low: VBPU to VSS} 1740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2100 0 0 {name=MISP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 2180 2100 0 0 {name=l176 lab=SL0}
C {lab_pin.sym} 2220 2130 0 0 {name=l177 lab=SL0B}
C {lab_pin.sym} 2220 2100 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2100 0 0 {name=MISN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l179 lab=SL0B}
C {lab_pin.sym} 2680 2100 0 0 {name=l180 lab=SL0}
C {lab_pin.sym} 2720 2130 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 2720 2100 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2350 0 0 {name=MISP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2320 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 180 2350 0 0 {name=l184 lab=SL1}
C {lab_pin.sym} 220 2380 0 0 {name=l185 lab=SL1B}
C {lab_pin.sym} 220 2350 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2350 0 0 {name=MISN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2320 0 0 {name=l187 lab=SL1B}
C {lab_pin.sym} 680 2350 0 0 {name=l188 lab=SL1}
C {lab_pin.sym} 720 2380 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 720 2350 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2350 0 0 {name=MISP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2320 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1180 2350 0 0 {name=l192 lab=SL2}
C {lab_pin.sym} 1220 2380 0 0 {name=l193 lab=SL2B}
C {lab_pin.sym} 1220 2350 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2350 0 0 {name=MISN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2320 0 0 {name=l195 lab=SL2B}
C {lab_pin.sym} 1680 2350 0 0 {name=l196 lab=SL2}
C {lab_pin.sym} 1720 2380 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1720 2350 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2350 0 0 {name=MNG2BP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2320 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 2180 2350 0 0 {name=l200 lab=ENB}
C {lab_pin.sym} 2220 2380 0 0 {name=l201 lab=NG2B}
C {lab_pin.sym} 2220 2350 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2350 0 0 {name=MNG2BP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2320 0 0 {name=l203 lab=NG2B}
C {lab_pin.sym} 2680 2350 0 0 {name=l204 lab=SL2}
C {lab_pin.sym} 2720 2380 0 0 {name=l205 lab=G2B}
C {lab_pin.sym} 2720 2350 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MNG2BN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l207 lab=G2B}
C {lab_pin.sym} 180 2600 0 0 {name=l208 lab=ENB}
C {lab_pin.sym} 220 2630 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MNG2BN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l211 lab=G2B}
C {lab_pin.sym} 680 2600 0 0 {name=l212 lab=SL2}
C {lab_pin.sym} 720 2630 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 720 2600 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MNG2P1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l216 lab=ENB}
C {lab_pin.sym} 1220 2630 0 0 {name=l217 lab=NG2}
C {lab_pin.sym} 1220 2600 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2600 0 0 {name=MNG2P2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 0 {name=l219 lab=NG2}
C {lab_pin.sym} 1680 2600 0 0 {name=l220 lab=SL2B}
C {lab_pin.sym} 1720 2630 0 0 {name=l221 lab=G2}
C {lab_pin.sym} 1720 2600 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2600 0 0 {name=MNG2N1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2570 0 0 {name=l223 lab=G2}
C {lab_pin.sym} 2180 2600 0 0 {name=l224 lab=ENB}
C {lab_pin.sym} 2220 2630 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2220 2600 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2600 0 0 {name=MNG2N2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2570 0 0 {name=l227 lab=G2}
C {lab_pin.sym} 2680 2600 0 0 {name=l228 lab=SL2B}
C {lab_pin.sym} 2720 2630 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 2720 2600 0 0 {name=l230 lab=VSS}
T {GENERATED by tools/sch/ptat_gen.py: edit that file, not this one.} 200 3100 0 0 0.3 0.3 {}
T {ptat_gen: self-biased PTAT core, npn13G2 1:8, collectors straight under the PMOS mirror (one V_BE + one V_DS,sat).} 200 3140 0 0 0.3 0.3 {}
T {Needs the start-up block: it senses SP and sinks current from SP while the core is down. 23 uA at typ.} 200 3180 0 0 0.3 0.3 {}
T {V_PT = I_PTAT x RPT (PTAT), V_CT = 0.527 V_BE3 (CTAT); equal at 27 C, so the loop PT-T0..T7-CT carries no current at 27 C:} 200 3220 0 0 0.3 0.3 {}
T {every code gives the same VBPU at 27 C (pivot), and VREF = V_PT there too. VBPU - VC = k(SL) (V_PT - V_CT); k(SL) = (3.5 - SL) x RS / loop.} 200 3260 0 0 0.3 0.3 {}
T {SL 0 = tap T0 (V_PT side): VBPU higher at hot; SL 7 = T7: VBPU lower at hot. Step 35 uV/K per code; VBPU - VREF = +158 (SL 0) to -88 (SL 7) uV/K.} 200 3300 0 0 0.3 0.3 {}
T {VREF ~0.363 V at 27 C (its level centres V_R at 0.95 V), +0.20 mV/K, -0.08 uV/K^2: a star of PT, NQ4 (Q4 near a PTAT current) and VSS.} 200 3340 0 0 0.3 0.3 {}
T {Its slope and the tilt of VBPU about it are the two curvature levers of this cell (design notes, ptat_gen): the tilt carries the bow of the} 200 3380 0 0 0.3 0.3 {}
T {string (Q3 at a super-PTAT current) into V_SG,P = V_R - V_BP, which bows the other way to the references; VREF itself stays nearly straight.} 200 3420 0 0 0.3 0.3 {}
T {Tap Thevenin resistance ~50 to 70 k (loop 0.25 M): the opamp input gate kicks VBPU while the opamp slews. VREF Thevenin ~85 k.} 200 3460 0 0 0.3 0.3 {}
T {EN low: SP to VDD (all mirrors off), NQ1 and VBPU to VSS; the loop, the divider and the VREF star discharge through RPT, RB and RRG.} 200 3500 0 0 0.3 0.3 {}
