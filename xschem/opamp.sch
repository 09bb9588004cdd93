v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 90 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 120 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 150 0 0 {name=p6 lab=INN}
C {opin.sym} -400 180 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {MNB 2u/2u: IB diode, 2.5 uA in} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNB2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l5 lab=VPB}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 720 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l8 lab=VSS}
T {MNB2 = MNB: 2.5 uA out of the PMOS bias diode} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPB w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l10 lab=VPB}
C {lab_pin.sym} 1220 130 0 0 {name=l11 lab=VPB}
C {lab_pin.sym} 1220 100 0 0 {name=l12 lab=VDD}
T {MPB 2 x 2u/2u (m=2): PMOS bias diode, 2 units of 1.25 uA, VPB ~0.68 V} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MT0 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l14 lab=VPB}
C {lab_pin.sym} 1720 130 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 1720 100 0 0 {name=l16 lab=VDD}
T {MT 2u/2u: tail, 1.25 uA (half the 2-unit bias diode); NS ~0.77 V} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MI1 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l17 lab=NS}
C {lab_pin.sym} 2180 100 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 2220 130 0 0 {name=l19 lab=NY}
C {lab_pin.sym} 2220 100 0 0 {name=l20 lab=NS}
T {MI1 16u/4u: pair, INN side (diode side); weak inversion keeps V_SG low for CM 0.42 V at 1.14 V; 64 um2 for offset} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MI2 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l21 lab=NS}
C {lab_pin.sym} 2680 100 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 2720 130 0 0 {name=l23 lab=NX}
C {lab_pin.sym} 2720 100 0 0 {name=l24 lab=NS}
T {MI2 16u/4u: pair, INP side; body = NS (own well)} 2740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=ML1 w=2u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l25 lab=NY}
C {lab_pin.sym} 180 350 0 0 {name=l26 lab=NY}
C {lab_pin.sym} 220 380 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=VSS}
T {ML1 2u/12u: mirror diode, long L so its gm_n/gm_p and mismatch are small; its gate area sets the mirror pole; NY ~0.34 V} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=ML2 w=2u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 0 {name=l29 lab=NX}
C {lab_pin.sym} 680 350 0 0 {name=l30 lab=NY}
C {lab_pin.sym} 720 380 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l32 lab=VSS}
T {ML2 2u/12u: mirror load; NX first-stage output ~0.34 V} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M6 w=6.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 1180 350 0 0 {name=l34 lab=NX}
C {lab_pin.sym} 1220 380 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 350 0 0 {name=l36 lab=VSS}
T {M6 6.5u/2u: second stage, 10 uA; W set for V_GS6 = V_NY (zero systematic offset); gm2 sets p2 = gm2/C_L} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=M7 w=2u l=2u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1680 350 0 0 {name=l38 lab=VPB}
C {lab_pin.sym} 1720 380 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1720 350 0 0 {name=l40 lab=VDD}
T {M7 8 units of 2u/2u (m=8): second-stage load, 8 x 1.25 uA = 10 uA} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 350 0 0 {name=RZ w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 320 0 0 {name=l41 lab=NX}
C {lab_pin.sym} 2200 380 0 0 {name=l42 lab=NZ}
T {RZ w=0.5u l=70u, 35.7 k (32 to 39 k over the res corners): nulling resistor, puts the Miller zero in the LHP near 6 MHz, above the UGF, so its lead offsets the output pole of the real V_BP load. 40u (20 k) left PM 57.1 to 61.1 deg on that load at typ, slow and fast (stab bench, under the 60 deg row); 60u gave 63.9, 80u 69.4 deg but GM 16.4 dB (fast)} 2240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 350 0 0 {name=MC w=10u l=10u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 320 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 2680 350 0 0 {name=l44 lab=NZ}
C {lab_pin.sym} 2720 380 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 2720 350 0 0 {name=l46 lab=OUT}
T {MC 10u/10u x4 (m=4): Miller cap ~1 pF, PMOS gate on NZ, well on OUT; V_GB ~0 (depletion, ~2.5 fF/um2): UGF 1.5 to 3.1 MHz, PM 66.8 to 70.6 deg, GM >= 17.3 dB on the real V_BP load over corners, -20..85 C, TR 0/31 (stab bench)} 2740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MINP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 220 600 0 0 {name=l50 lab=VDD}
T {inverter EN -> ENB} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 680 600 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 720 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=VSS}
T {EN low: IB diode gate to VSS} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MSP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1720 630 0 0 {name=l61 lab=VPB}
C {lab_pin.sym} 1720 600 0 0 {name=l62 lab=VDD}
T {EN low: PMOS bias to VDD, all PMOS sources off} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MSX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l63 lab=NX}
C {lab_pin.sym} 2180 600 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 2220 630 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l66 lab=VSS}
T {EN low: X to VSS, M6 off} 2240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MSO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 2680 600 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 2720 630 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2720 600 0 0 {name=l70 lab=VSS}
T {EN low: OUT to VSS} 2740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MSS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l71 lab=NS}
C {lab_pin.sym} 180 850 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 220 880 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 220 850 0 0 {name=l74 lab=VSS}
T {EN low: tail node to VSS} 240 890 0 0 0.2 0.2 {}
T {GENERATED by tools/sch/opamp.py: edit that file, not this one.} 200 1100 0 0 0.3 0.3 {}
T {opamp: two-stage Miller, PMOS input, unity buffer VBPU -> VBP (OUT tied to INN outside). 18.2 uA at typ incl. IB.} 200 1140 0 0 0.3 0.3 {}
T {IB: 2.5 uA flows into IB (NMOS diode MNB); MNB2 pulls it out of the 2-unit PMOS bias diode, VPB ~0.68 V.} 200 1180 0 0 0.3 0.3 {}
T {Input CM 0.29 .. 0.42 V; OUT ~0.36 V. Load: the ring core V_BP (starving PMOS gates, decoupling XCBP to VR, wires).} 200 1220 0 0 0.3 0.3 {}
T {Offset: sigma 0.76 mV from the kit mismatch models (40 seeds); systematic 0.0 mV at typ. DC gain 67 dB.} 200 1260 0 0 0.3 0.3 {}
T {EN low: VPB to VDD, IB, NX, NS and OUT to VSS; nothing floats.} 200 1300 0 0 0.3 0.3 {}
