v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p4 lab=EN}
C {ipin.sym} -200 120 0 0 {name=p3 lab=IB}
C {ipin.sym} 620 -60 0 1 {name=p6 lab=INP}
C {ipin.sym} 240 -60 0 0 {name=p5 lab=INN}
C {opin.sym} 1080 0 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 1 {name=MNB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 220 0 0 {name=MNB2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 1 {name=MPB w=2u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 0 {name=MT0 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MI1 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -60 0 1 {name=MI2 w=16u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 150 0 1 {name=ML1 w=2u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=ML2 w=2u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=M6 w=6.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=M7 w=2u l=2u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 20 3 0 {name=RZ w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -40 0 0 {name=MC w=10u l=10u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MINP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 220 0 0 {name=MSB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -220 0 0 {name=MSP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 230 0 0 {name=MSX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MSO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=MSS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -300 160 -300 {lab=VDD}
N 160 -300 180 -300 {lab=VDD}
N 180 -300 340 -300 {lab=VDD}
N 340 -300 360 -300 {lab=VDD}
N 360 -300 460 -300 {lab=VDD}
N 460 -300 480 -300 {lab=VDD}
N 480 -300 840 -300 {lab=VDD}
N 840 -300 860 -300 {lab=VDD}
N 860 -300 1220 -300 {lab=VDD}
N 1220 -300 1240 -300 {lab=VDD}
N 1240 -300 1460 -300 {lab=VDD}
N -200 300 -100 300 {lab=VSS}
N -100 300 -80 300 {lab=VSS}
N -80 300 -40 300 {lab=VSS}
N -40 300 -20 300 {lab=VSS}
N -20 300 180 300 {lab=VSS}
N 180 300 200 300 {lab=VSS}
N 200 300 320 300 {lab=VSS}
N 320 300 340 300 {lab=VSS}
N 340 300 520 300 {lab=VSS}
N 520 300 540 300 {lab=VSS}
N 540 300 720 300 {lab=VSS}
N 720 300 740 300 {lab=VSS}
N 740 300 840 300 {lab=VSS}
N 840 300 860 300 {lab=VSS}
N 860 300 980 300 {lab=VSS}
N 980 300 1000 300 {lab=VSS}
N 1000 300 1220 300 {lab=VSS}
N 1220 300 1240 300 {lab=VSS}
N 1240 300 1380 300 {lab=VSS}
N 1380 300 1400 300 {lab=VSS}
N 1400 300 1460 300 {lab=VSS}
N -200 120 -100 120 {lab=IB}
N -100 120 -20 120 {lab=IB}
N -20 120 -20 170 {lab=IB}
N -20 170 -20 190 {lab=IB}
N -20 250 -20 300 {lab=VSS}
N -20 220 -40 220 {lab=VSS}
N -40 220 -40 300 {lab=VSS}
N 180 250 180 300 {lab=VSS}
N 180 220 200 220 {lab=VSS}
N 200 220 200 300 {lab=VSS}
N 20 220 80 220 {lab=IB}
N 80 220 140 220 {lab=IB}
N 80 220 80 170 {lab=IB}
N 80 170 -20 170 {lab=IB}
N -100 190 -100 120 {lab=IB}
N -100 250 -100 300 {lab=VSS}
N -100 220 -80 220 {lab=VSS}
N -80 220 -80 300 {lab=VSS}
N 180 -250 180 -300 {lab=VDD}
N 180 -220 160 -220 {lab=VDD}
N 160 -220 160 -300 {lab=VDD}
N 180 -190 180 -160 {lab=VPB}
N 180 -160 180 190 {lab=VPB}
N 220 -220 240 -220 {lab=VPB}
N 240 -220 240 -160 {lab=VPB}
N 240 -160 180 -160 {lab=VPB}
N 240 -160 340 -160 {lab=VPB}
N 340 -160 400 -160 {lab=VPB}
N 400 -160 780 -160 {lab=VPB}
N 340 -250 340 -300 {lab=VDD}
N 340 -220 360 -220 {lab=VDD}
N 360 -220 360 -300 {lab=VDD}
N 340 -190 340 -160 {lab=VPB}
N 460 -250 460 -300 {lab=VDD}
N 460 -220 480 -220 {lab=VDD}
N 480 -220 480 -300 {lab=VDD}
N 420 -220 400 -220 {lab=VPB}
N 400 -220 400 -160 {lab=VPB}
N 460 -190 460 -110 {lab=NS}
N 340 -90 340 -110 {lab=NS}
N 340 -110 460 -110 {lab=NS}
N 460 -110 520 -110 {lab=NS}
N 520 -110 520 -90 {lab=NS}
N 340 -60 360 -60 {lab=NS}
N 360 -60 360 -90 {lab=NS}
N 360 -90 340 -90 {lab=NS}
N 520 -60 500 -60 {lab=NS}
N 500 -60 500 -90 {lab=NS}
N 500 -90 520 -90 {lab=NS}
N 240 -60 300 -60 {lab=INN}
N 620 -60 560 -60 {lab=INP}
N 340 180 340 300 {lab=VSS}
N 340 150 320 150 {lab=VSS}
N 320 150 320 300 {lab=VSS}
N 520 180 520 300 {lab=VSS}
N 520 150 540 150 {lab=VSS}
N 540 150 540 300 {lab=VSS}
N 340 -30 340 90 {lab=NY}
N 340 90 340 120 {lab=NY}
N 520 -30 520 20 {lab=NX}
N 520 20 520 60 {lab=NX}
N 520 60 520 120 {lab=NX}
N 380 150 430 150 {lab=NY}
N 430 150 480 150 {lab=NY}
N 430 150 430 90 {lab=NY}
N 430 90 340 90 {lab=NY}
N 840 180 840 300 {lab=VSS}
N 840 150 860 150 {lab=VSS}
N 860 150 860 300 {lab=VSS}
N 840 -250 840 -300 {lab=VDD}
N 840 -220 860 -220 {lab=VDD}
N 860 -220 860 -300 {lab=VDD}
N 800 -220 780 -220 {lab=VPB}
N 780 -220 780 -160 {lab=VPB}
N 520 60 720 60 {lab=NX}
N 720 60 780 60 {lab=NX}
N 780 60 780 150 {lab=NX}
N 780 150 800 150 {lab=NX}
N 840 -190 840 -70 {lab=OUT}
N 840 -70 840 -10 {lab=OUT}
N 840 -10 840 0 {lab=OUT}
N 840 0 840 120 {lab=OUT}
N 840 0 980 0 {lab=OUT}
N 980 0 1080 0 {lab=OUT}
N 520 20 610 20 {lab=NX}
N 670 20 700 20 {lab=NZ}
N 700 20 700 -40 {lab=NZ}
N 700 -40 720 -40 {lab=NZ}
N 760 -70 780 -70 {lab=OUT}
N 780 -70 840 -70 {lab=OUT}
N 760 -10 840 -10 {lab=OUT}
N 760 -40 780 -40 {lab=OUT}
N 780 -40 780 -70 {lab=OUT}
N 720 200 720 60 {lab=NX}
N 720 260 720 300 {lab=VSS}
N 720 230 740 230 {lab=VSS}
N 740 230 740 300 {lab=VSS}
N 980 190 980 0 {lab=OUT}
N 980 250 980 300 {lab=VSS}
N 980 220 1000 220 {lab=VSS}
N 1000 220 1000 300 {lab=VSS}
N 1220 -90 1220 -300 {lab=VDD}
N 1220 -60 1240 -60 {lab=VDD}
N 1240 -60 1240 -300 {lab=VDD}
N 1220 150 1220 300 {lab=VSS}
N 1220 120 1240 120 {lab=VSS}
N 1240 120 1240 300 {lab=VSS}
N 1180 -60 1180 30 {lab=EN}
N 1180 30 1180 120 {lab=EN}
N 1140 30 1180 30 {lab=EN}
N 1220 -30 1220 30 {lab=ENB}
N 1220 30 1220 90 {lab=ENB}
N 1220 30 1280 30 {lab=ENB}
N 1380 170 1380 130 {lab=NS}
N 1380 230 1380 300 {lab=VSS}
N 1380 200 1400 200 {lab=VSS}
N 1400 200 1400 300 {lab=VSS}
C {lab_pin.sym} -140 220 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 300 -220 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 680 230 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 940 220 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 1140 30 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 1280 30 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 1380 130 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 1340 200 0 0 {name=l8 lab=ENB}
T {opamp: two-stage Miller, PMOS input, unity buffer VBPU -> VBP (OUT tied to INN outside). 18.2 uA at typ incl. IB.} -200 -470 0 0 0.3 0.3 {}
T {Input CM 0.29 .. 0.42 V; OUT ~0.36 V. Load: the ring core V_BP (starving PMOS gates, decoupling XCBP to VR, wires).} -200 -435 0 0 0.3 0.3 {}
T {Offset: sigma 0.76 mV from the kit mismatch models (40 seeds); systematic 0.0 mV at typ. DC gain 67 dB.} -200 -400 0 0 0.3 0.3 {}
T {EN low: VPB to VDD, IB, NX, NS and OUT to VSS; nothing floats.} -200 -365 0 0 0.3 0.3 {}
T {bias} -200 340 0 0 0.25 0.25 {}
T {IB: 2.5 uA flows into IB (NMOS diode MNB); MNB2 pulls it
out of the 2-unit PMOS bias diode, VPB ~0.68 V.} -200 360 0 0 0.2 0.2 {}
T {MNB 2u/2u: IB diode, 2.5 uA in} -200 398 0 0 0.2 0.2 {}
T {MNB2 = MNB: 2.5 uA out of the PMOS bias diode} -200 420 0 0 0.2 0.2 {}
T {MPB 2 x 2u/2u (m=2): PMOS bias diode, 2 units of 1.25 uA,
VPB ~0.68 V} -200 442 0 0 0.2 0.2 {}
T {MSB: EN low: IB diode gate to VSS} -200 480 0 0 0.2 0.2 {}
T {MSP: EN low: PMOS bias to VDD, all PMOS sources off} -200 502 0 0 0.2 0.2 {}
T {input stage} 280 340 0 0 0.25 0.25 {}
T {MT0 2u/2u: tail, 1.25 uA (half the 2-unit bias
diode); NS ~0.77 V} 280 360 0 0 0.2 0.2 {}
T {MI1 16u/4u: pair, INN side (diode side); weak
inversion keeps V_SG low for CM 0.42 V at 1.14 V;
64 um2 for offset} 280 398 0 0 0.2 0.2 {}
T {MI2 16u/4u: pair, INP side; body = NS (own well)} 280 452 0 0 0.2 0.2 {}
T {ML1 2u/12u: mirror diode, long L so its gm_n/gm_p
and mismatch are small; its gate area sets the
mirror pole; NY ~0.34 V} 280 474 0 0 0.2 0.2 {}
T {ML2 2u/12u: mirror load; NX first-stage output
~0.34 V} 280 528 0 0 0.2 0.2 {}
T {second stage, Miller compensation} 700 340 0 0 0.25 0.25 {}
T {M6 6.5u/2u: second stage, 10 uA; W set for V_GS6 = V_NY
(zero systematic offset); gm2 sets p2 = gm2/C_L} 700 360 0 0 0.2 0.2 {}
T {M7 8 units of 2u/2u (m=8): second-stage load, 8 x 1.25
uA = 10 uA} 700 398 0 0 0.2 0.2 {}
T {RZ w=0.5u l=70u: 35.7 k (32 to 39 k over the res
corners): nulling resistor, puts the Miller zero in the
LHP near 6 MHz, above the UGF, so its lead offsets the
output pole of the real V_BP load. 40u (20 k) left PM
57.1 to 61.1 deg on that load at typ, slow and fast
(stab bench, under the 60 deg row); 60u gave 63.9, 80u
69.4 deg but GM 16.4 dB (fast)} 700 436 0 0 0.2 0.2 {}
T {MC 10u/10u x4 (m=4): Miller cap ~1 pF, PMOS gate on NZ,
well on OUT; V_GB ~0 (depletion, ~2.5 fF/um2): UGF 1.5
to 3.1 MHz, PM 66.8 to 70.6 deg, GM >= 17.3 dB on the
real V_BP load over corners, -20..85 C, TR 0/31 (stab
bench)} 700 554 0 0 0.2 0.2 {}
T {MSX: EN low: X to VSS, M6 off} 700 640 0 0 0.2 0.2 {}
T {MSO: EN low: OUT to VSS} 700 662 0 0 0.2 0.2 {}
T {enable} 1160 340 0 0 0.25 0.25 {}
T {MINP, MINN: inverter EN -> ENB} 1160 360 0 0 0.2 0.2 {}
T {MSS: EN low: tail node to VSS} 1160 382 0 0 0.2 0.2 {}
C {lab_wire.sym} 590 -160 0 0 {name=l9 sig_type=std_logic lab=VPB}
C {lab_wire.sym} 400 -110 0 0 {name=l10 sig_type=std_logic lab=NS}
C {lab_wire.sym} 380 90 0 0 {name=l11 sig_type=std_logic lab=NY}
C {lab_wire.sym} 620 60 0 0 {name=l12 sig_type=std_logic lab=NX}
C {lab_wire.sym} 680 20 0 0 {name=l13 sig_type=std_logic lab=NZ}
