v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IB}
C {ipin.sym} 1000 -20 0 0 {name=p5 lab=VREF}
C {iopin.sym} 1480 -160 0 0 {name=p6 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN0 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=MNS l=4u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 1 {name=MNBC l=8u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MPD l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -320 0 0 {name=MPT l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 0 {name=MPV l=3u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 1 {name=MPW l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=MNW l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -320 0 0 {name=MPS l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 2 0 {name=MNSK l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MNV l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=MNC l=4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -20 0 0 {name=MF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -320 0 0 {name=MP l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 0 {name=MCC l=10u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MCR l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -60 0 0 {name=MPI l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 120 0 0 {name=MNI l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -320 0 0 {name=MPXE l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=MPPE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 240 0 0 {name=MNRE l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MNIE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 0 {name=MNCE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 240 0 0 {name=MNDE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 240 0 0 {name=MNPE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -320 0 0 {name=MPCE l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -400 220 -400 {lab=VDD}
N 220 -400 240 -400 {lab=VDD}
N 240 -400 360 -400 {lab=VDD}
N 360 -400 380 -400 {lab=VDD}
N 380 -400 540 -400 {lab=VDD}
N 540 -400 560 -400 {lab=VDD}
N 560 -400 700 -400 {lab=VDD}
N 700 -400 720 -400 {lab=VDD}
N 720 -400 900 -400 {lab=VDD}
N 900 -400 920 -400 {lab=VDD}
N 920 -400 1100 -400 {lab=VDD}
N 1100 -400 1120 -400 {lab=VDD}
N 1120 -400 1660 -400 {lab=VDD}
N 1660 -400 1680 -400 {lab=VDD}
N 1680 -400 1860 -400 {lab=VDD}
N 1860 -400 1880 -400 {lab=VDD}
N 1880 -400 2020 -400 {lab=VDD}
N 2020 -400 2040 -400 {lab=VDD}
N 2040 -400 2180 -400 {lab=VDD}
N 2180 -400 2200 -400 {lab=VDD}
N 2200 -400 2560 -400 {lab=VDD}
N -200 340 20 340 {lab=VSS}
N 20 340 40 340 {lab=VSS}
N 40 340 220 340 {lab=VSS}
N 220 340 240 340 {lab=VSS}
N 240 340 380 340 {lab=VSS}
N 380 340 400 340 {lab=VSS}
N 400 340 700 340 {lab=VSS}
N 700 340 720 340 {lab=VSS}
N 720 340 900 340 {lab=VSS}
N 900 340 920 340 {lab=VSS}
N 920 340 1300 340 {lab=VSS}
N 1300 340 1420 340 {lab=VSS}
N 1420 340 1440 340 {lab=VSS}
N 1440 340 1660 340 {lab=VSS}
N 1660 340 1680 340 {lab=VSS}
N 1680 340 1860 340 {lab=VSS}
N 1860 340 1880 340 {lab=VSS}
N 1880 340 2020 340 {lab=VSS}
N 2020 340 2040 340 {lab=VSS}
N 2040 340 2180 340 {lab=VSS}
N 2180 340 2200 340 {lab=VSS}
N 2200 340 2340 340 {lab=VSS}
N 2340 340 2360 340 {lab=VSS}
N 2360 340 2500 340 {lab=VSS}
N 2500 340 2520 340 {lab=VSS}
N 2520 340 2560 340 {lab=VSS}
N -200 120 20 120 {lab=IB}
N 20 120 20 180 {lab=IB}
N 20 180 20 210 {lab=IB}
N 20 270 20 340 {lab=VSS}
N 20 240 40 240 {lab=VSS}
N 40 240 40 340 {lab=VSS}
N 20 180 -20 180 {lab=IB}
N -20 180 -20 240 {lab=IB}
N -20 240 -20 300 {lab=IB}
N -20 300 180 300 {lab=IB}
N 180 300 340 300 {lab=IB}
N 340 300 860 300 {lab=IB}
N 220 -350 220 -400 {lab=VDD}
N 220 -320 240 -320 {lab=VDD}
N 240 -320 240 -400 {lab=VDD}
N 180 -320 180 -260 {lab=PB}
N 180 -260 220 -260 {lab=PB}
N 220 -260 580 -260 {lab=PB}
N 580 -260 660 -260 {lab=PB}
N 660 -260 860 -260 {lab=PB}
N 220 -290 220 -260 {lab=PB}
N 220 -260 220 -130 {lab=PB}
N 220 -70 220 210 {lab=NP}
N 220 -100 200 -100 {lab=VSS}
N 200 -100 200 120 {lab=VSS}
N 200 120 240 120 {lab=VSS}
N 240 120 240 240 {lab=VSS}
N 220 270 220 340 {lab=VSS}
N 220 240 240 240 {lab=VSS}
N 240 240 240 340 {lab=VSS}
N 180 240 180 300 {lab=IB}
N 380 -350 380 -400 {lab=VDD}
N 380 -320 360 -320 {lab=VDD}
N 360 -320 360 -400 {lab=VDD}
N 380 270 380 340 {lab=VSS}
N 380 240 400 240 {lab=VSS}
N 400 240 400 340 {lab=VSS}
N 380 -290 380 -230 {lab=PC}
N 380 -230 380 210 {lab=PC}
N 340 240 340 300 {lab=IB}
N 540 -350 540 -400 {lab=VDD}
N 540 -320 560 -320 {lab=VDD}
N 560 -320 560 -400 {lab=VDD}
N 420 -320 440 -320 {lab=PC}
N 440 -320 500 -320 {lab=PC}
N 440 -320 440 -230 {lab=PC}
N 440 -230 380 -230 {lab=PC}
N 540 -290 540 -180 {lab=SK}
N 580 -150 580 -260 {lab=PB}
N 540 -150 520 -150 {lab=VSS}
N 520 -150 520 120 {lab=VSS}
N 520 120 400 120 {lab=VSS}
N 400 120 400 240 {lab=VSS}
N 700 -350 700 -400 {lab=VDD}
N 700 -320 720 -320 {lab=VDD}
N 720 -320 720 -400 {lab=VDD}
N 700 270 700 340 {lab=VSS}
N 700 240 720 240 {lab=VSS}
N 720 240 720 340 {lab=VSS}
N 660 -320 660 -260 {lab=PB}
N 700 -290 700 -100 {lab=VCN}
N 700 -100 700 180 {lab=VCN}
N 700 180 700 210 {lab=VCN}
N 700 180 660 180 {lab=VCN}
N 660 180 660 240 {lab=VCN}
N 260 -100 540 -100 {lab=VCN}
N 540 -100 700 -100 {lab=VCN}
N 700 -100 860 -100 {lab=VCN}
N 540 -120 540 -100 {lab=VCN}
N 900 -350 900 -400 {lab=VDD}
N 900 -320 920 -320 {lab=VDD}
N 920 -320 920 -400 {lab=VDD}
N 860 -320 860 -260 {lab=PB}
N 900 -290 900 -200 {lab=X}
N 900 -200 900 -130 {lab=X}
N 900 -70 900 60 {lab=D}
N 900 60 900 210 {lab=D}
N 860 240 860 300 {lab=IB}
N 900 -100 920 -100 {lab=VSS}
N 920 -100 920 240 {lab=VSS}
N 900 270 900 340 {lab=VSS}
N 900 240 920 240 {lab=VSS}
N 920 240 920 340 {lab=VSS}
N 1100 -350 1100 -400 {lab=VDD}
N 1100 -320 1120 -320 {lab=VDD}
N 1120 -320 1120 -400 {lab=VDD}
N 900 -200 1040 -200 {lab=X}
N 1040 -200 1040 -320 {lab=X}
N 1040 -320 1060 -320 {lab=X}
N 1100 -290 1100 -160 {lab=VR}
N 1100 -160 1100 -50 {lab=VR}
N 1100 -20 1120 -20 {lab=VR}
N 1120 -20 1120 -50 {lab=VR}
N 1120 -50 1100 -50 {lab=VR}
N 1100 10 1100 60 {lab=D}
N 1100 60 900 60 {lab=D}
N 1000 -20 1060 -20 {lab=VREF}
N 1100 -160 1200 -160 {lab=VR}
N 1200 -160 1380 -160 {lab=VR}
N 1380 -160 1480 -160 {lab=VR}
N 1220 -60 1200 -60 {lab=VR}
N 1200 -60 1200 -160 {lab=VR}
N 1260 -90 1300 -90 {lab=VSS}
N 1300 -90 1300 -30 {lab=VSS}
N 1300 -30 1300 340 {lab=VSS}
N 1260 -30 1300 -30 {lab=VSS}
N 1380 240 1380 -160 {lab=VR}
N 1420 210 1440 210 {lab=VSS}
N 1440 210 1440 240 {lab=VSS}
N 1440 240 1440 340 {lab=VSS}
N 1420 270 1420 340 {lab=VSS}
N 1420 240 1440 240 {lab=VSS}
N 1660 -90 1660 -400 {lab=VDD}
N 1660 -60 1680 -60 {lab=VDD}
N 1680 -60 1680 -400 {lab=VDD}
N 1660 150 1660 340 {lab=VSS}
N 1660 120 1680 120 {lab=VSS}
N 1680 120 1680 340 {lab=VSS}
N 1620 -60 1620 30 {lab=EN}
N 1620 30 1620 120 {lab=EN}
N 1580 30 1620 30 {lab=EN}
N 1660 -30 1660 30 {lab=ENB}
N 1660 30 1660 90 {lab=ENB}
N 1660 30 1720 30 {lab=ENB}
N 1860 -350 1860 -400 {lab=VDD}
N 1860 -320 1880 -320 {lab=VDD}
N 1880 -320 1880 -400 {lab=VDD}
N 1820 -320 1820 -260 {lab=EN}
N 1860 -290 1860 -200 {lab=X}
N 2020 -350 2020 -400 {lab=VDD}
N 2020 -320 2040 -320 {lab=VDD}
N 2040 -320 2040 -400 {lab=VDD}
N 1980 -320 1980 -260 {lab=EN}
N 2020 -290 2020 -200 {lab=PB}
N 2180 -350 2180 -400 {lab=VDD}
N 2180 -320 2200 -320 {lab=VDD}
N 2200 -320 2200 -400 {lab=VDD}
N 2140 -320 2140 -260 {lab=EN}
N 2180 -290 2180 -200 {lab=PC}
N 1800 -260 1820 -260 {lab=EN}
N 1820 -260 1980 -260 {lab=EN}
N 1980 -260 2140 -260 {lab=EN}
N 1860 270 1860 340 {lab=VSS}
N 1860 240 1880 240 {lab=VSS}
N 1880 240 1880 340 {lab=VSS}
N 1820 240 1820 300 {lab=ENB}
N 1860 210 1860 150 {lab=VR}
N 2020 270 2020 340 {lab=VSS}
N 2020 240 2040 240 {lab=VSS}
N 2040 240 2040 340 {lab=VSS}
N 1980 240 1980 300 {lab=ENB}
N 2020 210 2020 150 {lab=IB}
N 2180 270 2180 340 {lab=VSS}
N 2180 240 2200 240 {lab=VSS}
N 2200 240 2200 340 {lab=VSS}
N 2140 240 2140 300 {lab=ENB}
N 2180 210 2180 150 {lab=VCN}
N 2340 270 2340 340 {lab=VSS}
N 2340 240 2360 240 {lab=VSS}
N 2360 240 2360 340 {lab=VSS}
N 2300 240 2300 300 {lab=ENB}
N 2340 210 2340 150 {lab=D}
N 2500 270 2500 340 {lab=VSS}
N 2500 240 2520 240 {lab=VSS}
N 2520 240 2520 340 {lab=VSS}
N 2460 240 2460 300 {lab=ENB}
N 2500 210 2500 150 {lab=NP}
N 1800 300 1820 300 {lab=ENB}
N 1820 300 1980 300 {lab=ENB}
N 1980 300 2140 300 {lab=ENB}
N 2140 300 2300 300 {lab=ENB}
N 2300 300 2460 300 {lab=ENB}
C {lab_pin.sym} 1260 -60 0 1 {name=l1 lab=X}
C {lab_pin.sym} 1580 30 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 1720 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 1860 -200 0 1 {name=l4 lab=X}
C {lab_pin.sym} 2020 -200 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 2180 -200 0 1 {name=l6 lab=PC}
C {lab_pin.sym} 1800 -260 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1860 150 0 1 {name=l8 lab=VR}
C {lab_pin.sym} 2020 150 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 2180 150 0 1 {name=l10 lab=VCN}
C {lab_pin.sym} 2340 150 0 1 {name=l11 lab=D}
C {lab_pin.sym} 2500 150 0 1 {name=l12 lab=NP}
C {lab_pin.sym} 1800 300 0 0 {name=l13 lab=ENB}
T {fvf_reg: folded flipped-voltage follower for the ring rail. V_R = V_REF + V_SG,F(I_F), ~0.95 V at typ, 27 C, trimmed codes.} -200 -650 0 0 0.3 0.3 {}
T {Why folded: X = VDD - V_SG,pass spans 0.6..1.0 V over corners and load; a PMOS cascode under MF needs X < ~0.65 V,} -200 -620 0 0 0.3 0.3 {}
T {so MF's drain D is held at VCN - V_GS(MNC) ~ 0.19..0.27 V by the common-gate MNC and X rides on top (any X from ~0.35 V to VDD - 0.15 V).} -200 -590 0 0 0.3 0.3 {}
T {Currents (typ): IB 5 uA in; sink 7.5 uA at D = I_F 5 uA (MF) + 2.5 uA (MNC from MPT); PMOS bias 2.5 uA; VCN ~2.5 uA; PC 1.25 uA. VDD: ~13 uA.} -200 -560 0 0 0.3 0.3 {}
T {Loop: VR up -> more MF current into D -> less MNC current -> X up -> pass off -> VR down. Miller cap MCC (X to VR, no bias node of its own) splits the poles.} -200 -530 0 0 0.3 0.3 {}
T {Line (VDD 1.14 -> 1.26 V): X and PB follow VDD; VCN, D and NP must not. No stacked cascode fits under VCN at 1.14 V (design notes), so the NMOS units and MPV are long instead.} -200 -500 0 0 0.3 0.3 {}
T {Measured (fvf_dc, IB 5 uA, VREF 0.3625 V, 20 uA): slow, -20 C, 1.14 V: VR 0.992 V, X 0.70 V, D 0.195 V, VCN 0.64 V, NP 0.216 V, worst margin 50 mV (pass); typ: VR 0.943 V, X 0.84 V, D 0.216 V, VCN 0.61 V. Line 0.18 mV (typ, slow), 0.33 mV (fast)} -200 -470 0 0 0.3 0.3 {}
T {bias: IB mirrors, PMOS bias PB} -200 380 0 0 0.25 0.25 {}
T {MN0: IB diode, 2 units of W/L 4u/4u (m=2): 2.5 uA each (IB = 5 uA in from
iref). L 4u (was 2u): halves the units' output conductance, which turned
D's and NP's line into sink and bias current} -200 400 0 0 0.2 0.2 {}
T {MNB: 2.5 uA into the PMOS bias diode} -200 454 0 0 0.2 0.2 {}
T {MNBC: cascode of MNB: PB moves with VDD, MNB's current must not (line).
5u/8u: NP = VCN - V_GS sits where MNB and MNBC both keep 50 mV at every
corner, -20 and 85 C, TR 0..31 at 1.14 V (headroom bench; 4u/8u left MNB
51 mV at fast, -20 C, TR 0)} -200 476 0 0 0.2 0.2 {}
T {MPD: PMOS bias diode, 2.5 uA, W/L 10u/2u (was 2u/2u): its lower V_SG
lifts PB, which MNBC stands under: MNBC was 71 mV in triode at slow, 85
C, 1.14 V, TR 31 (VCN 0.77 V, PB 0.48 V), now 74 mV saturated (headroom
bench); PB stays under VCN + V_TN (start switch MNSK off)} -200 546 0 0 0.2 0.2 {}
T {start path (PC, SK) and VCN} 400 380 0 0 0.25 0.25 {}
T {MPW: weak diode 0.5u/8u at 1.25 uA: PC ~VDD - 0.95 V, gate of the start
path MPS} 400 400 0 0 0.2 0.2 {}
T {MNW: 1.25 uA (half unit) into MPW} 400 438 0 0 0.2 0.2 {}
T {MPS: start path: copy of MPW, ~1.25 uA into the VCN diode. VCN and PB
bias each other through MNBC and MPV; without it the whole-circuit start-
up from EN low rested at VCN = 0, PB off, VR = VDD} 400 460 0 0 0.2 0.2 {}
T {MNSK: start path switch: on while PB is near VDD (bias down), off once PB
= VDD - V_SG,MPD sits under VCN + V_TN. MPS's VDD-dependent 1.25 uA left
in VCN cost 1.4 mV of line and put MNBC 31 mV into triode. 0.15u/10u (was
0.3u/0.5u): with the wider MPD, PB sits higher and a 0.3u/0.5u switch
leaked into VCN (line 1.32 mV at fast, fvf_dc); a weaker one leaks less
but starts the bias later (V_R at half its value after a bias step, slow:
0.3u/0.5u 463 ns, 0.15u/6u 500 ns, 0.15u/10u 527 ns, 0.15u/20u 601 ns;
line at fast 1.32 / 0.50 / 0.40 / 0.31 mV)} 400 514 0 0 0.2 0.2 {}
T {MPV: ~2.5 uA into the VCN diode, W/L 15u/3u, the ratio of MPD (was 6u/6u
with MPD 2u/2u): long L for output resistance instead of a cascode (the
cascode MPVC never fitted above VCN: 150-300 mV in triode)} 400 648 0 0 0.2 0.2 {}
T {MNV: W/L 0.5u/6u diode, ~2.5 uA: VCN 0.62-0.68 V over corners (12u gave
0.76-0.87 V and left no room for MNBC at fast); D = VCN - V_GS,MNC ~0.2
V, NP = VCN - V_GS,MNBC ~0.21 V} 400 702 0 0 0.2 0.2 {}
T {output: X, D, follower MF, pass MP, Miller cap} 1000 380 0 0 0.25 0.25 {}
T {MPT: top source at X, 2.5 uA, twin of MPD; V_SD = V_SG,pass, only 0.23-0.25 V at
fast, 85 C: 2u/2u (V_DSS 0.28 V there) sat 21 mV in triode, 10u/2u keeps 74 mV
(headroom bench)} 1000 400 0 0 0.2 0.2 {}
T {MNC: common gate 2.5u/4u, 2.5 uA: long L so D does not follow X (0.5u gave 0.57
mV of line); 2.5u (was 2u) lifts D for the sink MNS: 41 -> 67 mV at fast and fs,
-20 C, TR 0, 1.14 V (headroom bench); 4u/8u cut the line 20 % more but its gate
at D cost 8 deg of margin at no load; narrow: 16u leaked 0.2 uA off at fast} 1000 454 0 0 0.2 0.2 {}
T {MNS: sink at D, 3 units (m=3): 7.5 uA = I_F (MF) + 2.5 uA (MNC); V_DS = D ~0.195
V at slow, V_DSS 0.13 V: 62 mV margin at slow, -20 C, 1.14 V. No cascode: the old
one (gate VCN) sat 100 mV in triode at every corner, its V_GS over MNC's can
never exceed its own V_DSS} 1000 524 0 0 0.2 0.2 {}
T {MF: follower W/L 2u/1u exactly (ring starving PMOS = 2 units), I_F 5 uA, V_SG
~0.6 V, body VR} 1000 594 0 0 0.2 0.2 {}
T {MP: pass 160u/0.5u ng=32: weak inversion, V_DSS at its floor (~93 mV at slow, -20
C); V_SD = VDD - VR is only 144 mV at slow, 1.14 V, -20 C and trimmed codes (VR
0.996 V, 11 uA) once VR is centred: margin 49.5 mV at 120u, 50.9 mV at 160u
(whole circuit); the phase margin does not change; ~40 nA off at fast} 1000 632 0 0 0.2 0.2 {}
T {MCC: Miller cap X-VR, 400 um2 PMOS gate (gate VR, n-well on X) in depletion: V_GB
= VR - X = -0.05..0.6 V gives 2.4-4 fF/um2, ~1.0-1.6 pF; PM >= 53 deg at 0 uA
(600 um2: 63 deg but Miller slew 5 uA/C 30 % slower). It replaced an NMOS pair in
series whose middle node, held by a 0.3 Mohm triode, made a ~2 us pole-zero
doublet (VR crept 20 mV after start-up) and kicked X down at enable. S/D at VSS:
no channel ever forms, so with EN low (well X at VDD, gate VR at 0) the oxide
sees ~0 V and does not leak} 1000 702 0 0 0.2 0.2 {}
T {MCR: VR decoupling ~1.2 pF (with the ring's 1 pF to VBP: ~2.2 pF on VR)} 1000 820 0 0 0.2 0.2 {}
T {enable} 1660 380 0 0 0.25 0.25 {}
T {Enable: EN low -> X and PB at VDD, VR, IB, VCN, D, NP at VSS; nothing floats, no bias
current} 1660 400 0 0 0.2 0.2 {}
T {MPI, MNI: ENB inverter} 1660 438 0 0 0.2 0.2 {}
T {MPXE: pass gate to VDD when off} 1660 460 0 0 0.2 0.2 {}
T {MPPE: PMOS bias off} 1660 482 0 0 0.2 0.2 {}
T {MPCE: PC to VDD when off} 1660 504 0 0 0.2 0.2 {}
T {MNRE: VR to VSS when off} 1660 526 0 0 0.2 0.2 {}
T {MNIE: NMOS bias off} 1660 548 0 0 0.2 0.2 {}
T {MNCE: cascode bias off} 1660 570 0 0 0.2 0.2 {}
T {MNDE: D held low when off} 1660 592 0 0 0.2 0.2 {}
T {MNPE: NP held low when off} 1660 614 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -260 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_wire.sym} 220 70 0 0 {name=l15 sig_type=std_logic lab=NP}
C {lab_wire.sym} 410 -230 0 0 {name=l16 sig_type=std_logic lab=PC}
C {lab_wire.sym} 540 -240 0 0 {name=l17 sig_type=std_logic lab=SK}
C {lab_wire.sym} 400 -100 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 970 -200 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_wire.sym} 1000 60 0 0 {name=l20 sig_type=std_logic lab=D}
