v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -340 0 1 {name=p1 lab=VR}
C {iopin.sym} -500 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -300 0 0 {name=p3 lab=VBP}
C {iopin.sym} -500 100 0 0 {name=p4 lab=IBN}
C {opin.sym} 1460 -40 0 0 {name=p5 lab=RING}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPS1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS1 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 0 {name=CN1 l=2u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=CP1 l=2u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MPS2 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNS2 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 0 0 {name=CN2 l=2u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=CP2 l=2u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MPS3 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MPI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNS3 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 20 0 0 {name=CN3 l=2u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=CP3 l=2u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MPS4 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MNI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNS4 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 20 0 0 {name=CN4 l=2u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -100 0 0 {name=CP4 l=2u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MPS5 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MPI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MNI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNS5 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 20 0 0 {name=CN5 l=2u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -100 0 0 {name=CP5 l=2u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 160 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=CBN l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -240 0 0 {name=CBP l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -500 -340 -180 -340 {lab=VR}
N -180 -340 -160 -340 {lab=VR}
N -160 -340 20 -340 {lab=VR}
N 20 -340 40 -340 {lab=VR}
N 40 -340 140 -340 {lab=VR}
N 140 -340 160 -340 {lab=VR}
N 160 -340 320 -340 {lab=VR}
N 320 -340 340 -340 {lab=VR}
N 340 -340 440 -340 {lab=VR}
N 440 -340 460 -340 {lab=VR}
N 460 -340 620 -340 {lab=VR}
N 620 -340 640 -340 {lab=VR}
N 640 -340 740 -340 {lab=VR}
N 740 -340 760 -340 {lab=VR}
N 760 -340 920 -340 {lab=VR}
N 920 -340 940 -340 {lab=VR}
N 940 -340 1040 -340 {lab=VR}
N 1040 -340 1060 -340 {lab=VR}
N 1060 -340 1220 -340 {lab=VR}
N 1220 -340 1240 -340 {lab=VR}
N 1240 -340 1340 -340 {lab=VR}
N 1340 -340 1360 -340 {lab=VR}
N 1360 -340 1480 -340 {lab=VR}
N -500 260 -300 260 {lab=VSS}
N -300 260 -280 260 {lab=VSS}
N -280 260 -180 260 {lab=VSS}
N -180 260 -160 260 {lab=VSS}
N -160 260 20 260 {lab=VSS}
N 20 260 40 260 {lab=VSS}
N 40 260 140 260 {lab=VSS}
N 140 260 160 260 {lab=VSS}
N 160 260 320 260 {lab=VSS}
N 320 260 340 260 {lab=VSS}
N 340 260 440 260 {lab=VSS}
N 440 260 460 260 {lab=VSS}
N 460 260 620 260 {lab=VSS}
N 620 260 640 260 {lab=VSS}
N 640 260 740 260 {lab=VSS}
N 740 260 760 260 {lab=VSS}
N 760 260 920 260 {lab=VSS}
N 920 260 940 260 {lab=VSS}
N 940 260 1040 260 {lab=VSS}
N 1040 260 1060 260 {lab=VSS}
N 1060 260 1220 260 {lab=VSS}
N 1220 260 1240 260 {lab=VSS}
N 1240 260 1340 260 {lab=VSS}
N 1340 260 1360 260 {lab=VSS}
N 1360 260 1480 260 {lab=VSS}
N -500 -300 -220 -300 {lab=VBP}
N -220 -300 -20 -300 {lab=VBP}
N -20 -300 280 -300 {lab=VBP}
N 280 -300 580 -300 {lab=VBP}
N 580 -300 880 -300 {lab=VBP}
N 880 -300 1180 -300 {lab=VBP}
N -500 100 -340 100 {lab=IBN}
N -340 100 -300 100 {lab=IBN}
N -300 100 -300 130 {lab=IBN}
N -300 100 -340 100 {lab=IBN}
N -340 100 -340 160 {lab=IBN}
N -340 160 -340 220 {lab=IBN}
N -340 220 -220 220 {lab=IBN}
N -220 220 -20 220 {lab=IBN}
N -20 220 280 220 {lab=IBN}
N 280 220 580 220 {lab=IBN}
N 580 220 880 220 {lab=IBN}
N 880 220 1180 220 {lab=IBN}
N -300 190 -300 260 {lab=VSS}
N -300 160 -280 160 {lab=VSS}
N -280 160 -280 260 {lab=VSS}
N -220 160 -220 220 {lab=IBN}
N -180 130 -160 130 {lab=VSS}
N -160 130 -160 160 {lab=VSS}
N -160 160 -160 260 {lab=VSS}
N -180 190 -180 260 {lab=VSS}
N -180 160 -160 160 {lab=VSS}
N -220 -240 -220 -300 {lab=VBP}
N -180 -270 -180 -340 {lab=VR}
N -180 -210 -160 -210 {lab=VR}
N -160 -210 -160 -240 {lab=VR}
N -160 -240 -160 -340 {lab=VR}
N -180 -240 -160 -240 {lab=VR}
N 20 -270 20 -340 {lab=VR}
N 20 -240 40 -240 {lab=VR}
N 40 -240 40 -340 {lab=VR}
N -20 -240 -20 -300 {lab=VBP}
N 20 -210 20 -150 {lab=p1}
N 20 -120 40 -120 {lab=VR}
N 40 -120 40 -240 {lab=VR}
N -20 -120 -20 -40 {lab=RING}
N -20 -40 -20 40 {lab=RING}
N 20 -90 20 -40 {lab=n1}
N 20 -40 20 10 {lab=n1}
N 20 70 20 130 {lab=s1}
N 20 40 40 40 {lab=VSS}
N 40 40 40 160 {lab=VSS}
N 20 190 20 260 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 40 260 {lab=VSS}
N -20 160 -20 220 {lab=IBN}
N 140 -130 140 -340 {lab=VR}
N 140 -70 160 -70 {lab=VR}
N 160 -70 160 -100 {lab=VR}
N 160 -100 160 -340 {lab=VR}
N 140 -100 160 -100 {lab=VR}
N 140 50 140 260 {lab=VSS}
N 140 -10 160 -10 {lab=VSS}
N 160 -10 160 20 {lab=VSS}
N 160 20 160 260 {lab=VSS}
N 140 20 160 20 {lab=VSS}
N 100 -100 100 -40 {lab=n1}
N 100 -40 100 20 {lab=n1}
N 20 -40 100 -40 {lab=n1}
N 100 -40 280 -40 {lab=n1}
N 320 -270 320 -340 {lab=VR}
N 320 -240 340 -240 {lab=VR}
N 340 -240 340 -340 {lab=VR}
N 280 -240 280 -300 {lab=VBP}
N 320 -210 320 -150 {lab=p2}
N 320 -120 340 -120 {lab=VR}
N 340 -120 340 -240 {lab=VR}
N 280 -120 280 -40 {lab=n1}
N 280 -40 280 40 {lab=n1}
N 320 -90 320 -40 {lab=n2}
N 320 -40 320 10 {lab=n2}
N 320 70 320 130 {lab=s2}
N 320 40 340 40 {lab=VSS}
N 340 40 340 160 {lab=VSS}
N 320 190 320 260 {lab=VSS}
N 320 160 340 160 {lab=VSS}
N 340 160 340 260 {lab=VSS}
N 280 160 280 220 {lab=IBN}
N 440 -130 440 -340 {lab=VR}
N 440 -70 460 -70 {lab=VR}
N 460 -70 460 -100 {lab=VR}
N 460 -100 460 -340 {lab=VR}
N 440 -100 460 -100 {lab=VR}
N 440 50 440 260 {lab=VSS}
N 440 -10 460 -10 {lab=VSS}
N 460 -10 460 20 {lab=VSS}
N 460 20 460 260 {lab=VSS}
N 440 20 460 20 {lab=VSS}
N 400 -100 400 -40 {lab=n2}
N 400 -40 400 20 {lab=n2}
N 320 -40 400 -40 {lab=n2}
N 400 -40 580 -40 {lab=n2}
N 620 -270 620 -340 {lab=VR}
N 620 -240 640 -240 {lab=VR}
N 640 -240 640 -340 {lab=VR}
N 580 -240 580 -300 {lab=VBP}
N 620 -210 620 -150 {lab=p3}
N 620 -120 640 -120 {lab=VR}
N 640 -120 640 -240 {lab=VR}
N 580 -120 580 -40 {lab=n2}
N 580 -40 580 40 {lab=n2}
N 620 -90 620 -40 {lab=n3}
N 620 -40 620 10 {lab=n3}
N 620 70 620 130 {lab=s3}
N 620 40 640 40 {lab=VSS}
N 640 40 640 160 {lab=VSS}
N 620 190 620 260 {lab=VSS}
N 620 160 640 160 {lab=VSS}
N 640 160 640 260 {lab=VSS}
N 580 160 580 220 {lab=IBN}
N 740 -130 740 -340 {lab=VR}
N 740 -70 760 -70 {lab=VR}
N 760 -70 760 -100 {lab=VR}
N 760 -100 760 -340 {lab=VR}
N 740 -100 760 -100 {lab=VR}
N 740 50 740 260 {lab=VSS}
N 740 -10 760 -10 {lab=VSS}
N 760 -10 760 20 {lab=VSS}
N 760 20 760 260 {lab=VSS}
N 740 20 760 20 {lab=VSS}
N 700 -100 700 -40 {lab=n3}
N 700 -40 700 20 {lab=n3}
N 620 -40 700 -40 {lab=n3}
N 700 -40 880 -40 {lab=n3}
N 920 -270 920 -340 {lab=VR}
N 920 -240 940 -240 {lab=VR}
N 940 -240 940 -340 {lab=VR}
N 880 -240 880 -300 {lab=VBP}
N 920 -210 920 -150 {lab=p4}
N 920 -120 940 -120 {lab=VR}
N 940 -120 940 -240 {lab=VR}
N 880 -120 880 -40 {lab=n3}
N 880 -40 880 40 {lab=n3}
N 920 -90 920 -40 {lab=n4}
N 920 -40 920 10 {lab=n4}
N 920 70 920 130 {lab=s4}
N 920 40 940 40 {lab=VSS}
N 940 40 940 160 {lab=VSS}
N 920 190 920 260 {lab=VSS}
N 920 160 940 160 {lab=VSS}
N 940 160 940 260 {lab=VSS}
N 880 160 880 220 {lab=IBN}
N 1040 -130 1040 -340 {lab=VR}
N 1040 -70 1060 -70 {lab=VR}
N 1060 -70 1060 -100 {lab=VR}
N 1060 -100 1060 -340 {lab=VR}
N 1040 -100 1060 -100 {lab=VR}
N 1040 50 1040 260 {lab=VSS}
N 1040 -10 1060 -10 {lab=VSS}
N 1060 -10 1060 20 {lab=VSS}
N 1060 20 1060 260 {lab=VSS}
N 1040 20 1060 20 {lab=VSS}
N 1000 -100 1000 -40 {lab=n4}
N 1000 -40 1000 20 {lab=n4}
N 920 -40 1000 -40 {lab=n4}
N 1000 -40 1180 -40 {lab=n4}
N 1220 -270 1220 -340 {lab=VR}
N 1220 -240 1240 -240 {lab=VR}
N 1240 -240 1240 -340 {lab=VR}
N 1180 -240 1180 -300 {lab=VBP}
N 1220 -210 1220 -150 {lab=p5}
N 1220 -120 1240 -120 {lab=VR}
N 1240 -120 1240 -240 {lab=VR}
N 1180 -120 1180 -40 {lab=n4}
N 1180 -40 1180 40 {lab=n4}
N 1220 -90 1220 -40 {lab=RING}
N 1220 -40 1220 10 {lab=RING}
N 1220 70 1220 130 {lab=s5}
N 1220 40 1240 40 {lab=VSS}
N 1240 40 1240 160 {lab=VSS}
N 1220 190 1220 260 {lab=VSS}
N 1220 160 1240 160 {lab=VSS}
N 1240 160 1240 260 {lab=VSS}
N 1180 160 1180 220 {lab=IBN}
N 1340 -130 1340 -340 {lab=VR}
N 1340 -70 1360 -70 {lab=VR}
N 1360 -70 1360 -100 {lab=VR}
N 1360 -100 1360 -340 {lab=VR}
N 1340 -100 1360 -100 {lab=VR}
N 1340 50 1340 260 {lab=VSS}
N 1340 -10 1360 -10 {lab=VSS}
N 1360 -10 1360 20 {lab=VSS}
N 1360 20 1360 260 {lab=VSS}
N 1340 20 1360 20 {lab=VSS}
N 1300 -100 1300 -40 {lab=RING}
N 1300 -40 1300 20 {lab=RING}
N 1220 -40 1300 -40 {lab=RING}
N 1300 -40 1400 -40 {lab=RING}
N 1400 -40 1460 -40 {lab=RING}
N 1400 -40 1400 100 {lab=RING}
N 1400 100 -60 100 {lab=RING}
N -60 100 -60 -40 {lab=RING}
N -60 -40 -20 -40 {lab=RING}
T {ring_core: five current-starved stages on the 0.95 V rail VR, with the NMOS bias mirror and the decoupling of VBP and VBN.} -500 -570 0 0 0.4 0.4 {}
T {Rising edges: PMOS starving (gate VBP = VR - V_SG,F: two replicas of the regulator's follower PMOS w=2u l=1u, 2 x 5 uA).} -500 -540 0 0 0.3 0.3 {}
T {Falling edges: NMOS starving (two units of the diode MND, 2 x I_N = 10 uA).} -500 -510 0 0 0.3 0.3 {}
T {Starving devices: each stage's pair of units is one kit device with m=2 (the kit scales its mismatch by 1/sqrt(m w l), as for two units); drawn as separate units in common centroid.} -500 -480 0 0 0.3 0.3 {}
T {No wire loads here: the drawn core's wiring comes from its extraction, which signoff and the project's runs simulate (ring_core layout).} -500 -450 0 0 0.3 0.3 {}
T {Typ, ideal 5 uA bias, 27 C (ring bench): 19.23 MHz extracted; the schematic alone runs faster (it has no wiring).} -500 -420 0 0 0.3 0.3 {}
T {bias and decoupling} -500 300 0 0 0.25 0.25 {}
T {MND: diode of the NMOS mirror: I_N = 5 uA in, V_GS ~0.45
V (VBN = IBN)} -500 320 0 0 0.2 0.2 {}
T {CBN: VBN decap ~0.2 pF to VSS: holds the mirror gate
against the stages' Cgd kicks} -500 358 0 0 0.2 0.2 {}
T {CBP: VBP decap ~0.8 pF to VR: V_SG,P steady against Cgd
kicks; part of the opamp's load} -500 396 0 0 0.2 0.2 {}
T {stages 1..5 (n1..n4, RING), alike} -20 300 0 0 0.25 0.25 {}
T {MPS1..5: 2 units of 2u/1u (m=2): replicas of the follower PMOS; L = 1 um for output resistance} -20 320 0 0 0.2 0.2 {}
T {MPI1..5: 0.3u/0.13u switch, narrow on purpose (D12): weak subthreshold overlap of the two halves at each trip;
4u/0.13u gave b = -3.7 ppm/K^2, this gives -0.4} -20 342 0 0 0.2 0.2 {}
T {MNI1..5: 0.15u/0.13u switch (minimum W): 2u gave b = -3.7, 0.25u -0.9; still carries 2 x I_N well before the rail} -20 380 0 0 0.2 0.2 {}
T {MNS1..5: 2 units of 2u/2u (m=2) = 2 x diode MND: 1:1 per unit, L = 2 um for mirror accuracy} -20 402 0 0 0.2 0.2 {}
T {CN1..5, CP1..5: C_L: NMOS gate 1.80u x 2u + PMOS gate 1.80u x 2u. 1.88u set the trim centre (whole circuit near 20 MHz
at SL 3, TR 16 at typ; ring bench 19.18 MHz with the 2.5 fF estimates); the drawn ring nodes carry ~5 fF more wire
(1.6 % of f per fF), so 1.80u puts the extracted core back at 19.2 MHz (ring bench, typ, 27 C; 1.81u 19.13, 1.82u
19.03 on the extraction of 733a0ab with its C_L widths edited); split N/P moves b by < 0.3. The C_L width must equal
the cn/cp width of the drawn core (ring_core layout), else LVS fails.} -20 424 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_wire.sym} 190 -40 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_wire.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_wire.sym} 320 -180 0 0 {name=l4 sig_type=std_logic lab=p2}
C {lab_wire.sym} 490 -40 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_wire.sym} 320 90 0 0 {name=l6 sig_type=std_logic lab=s2}
C {lab_wire.sym} 620 -180 0 0 {name=l7 sig_type=std_logic lab=p3}
C {lab_wire.sym} 790 -40 0 0 {name=l8 sig_type=std_logic lab=n3}
C {lab_wire.sym} 620 90 0 0 {name=l9 sig_type=std_logic lab=s3}
C {lab_wire.sym} 920 -180 0 0 {name=l10 sig_type=std_logic lab=p4}
C {lab_wire.sym} 1090 -40 0 0 {name=l11 sig_type=std_logic lab=n4}
C {lab_wire.sym} 920 90 0 0 {name=l12 sig_type=std_logic lab=s4}
C {lab_wire.sym} 1220 -180 0 0 {name=l13 sig_type=std_logic lab=p5}
C {lab_wire.sym} 1220 90 0 0 {name=l14 sig_type=std_logic lab=s5}
