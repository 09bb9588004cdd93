"""Writes xschem/iref.sch (generated: edit this file, run it, then `make netlist`)."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch_b import Sch

s = Sch()
for k, n in [("io", "VDD"), ("io", "VSS"), ("in", "EN"), ("in", "TR0"), ("in", "TR1"), ("in", "TR2"),
             ("in", "TR3"), ("in", "TR4"), ("io", "SI"), ("out", "IN"), ("out", "IF"), ("out", "IOA")]:
    s.port(k, n)
T = s.text
T("iref: self-biased reference, I = a*I_PTAT + V_GS(MQ3)/R2 (first-order compensated: I_N about -235 ppm/K at TR 16, iref_dc typ).")
T("PTAT: NMOS Widlar pair M1 (1x) / M2 (8x), R1 at M2 source, unit PMOS mirror P1/P2 (w=4u l=4u, 2.5 uA): I_PTAT = n V_T ln 8 / R1.")
T("CTAT: weak-inversion NMOS MQ3 (drain Z fed by P3) with loop Z -> M5 -> P5 (SC) -> P4 -> YB -> MQ3 puts V_GS(MQ3) ~0.25 V on R2. Z: diode M5D takes I(P3) - I(MQ3), M5 copies it.")
T("Why a MOS V_GS, not a V_BE: the ring is partly switch-limited, so at constant current it runs -12 % at ss and +10 % at ff (ring bench).")
T("V_GS(MQ3) moves about +-30 mV with the NMOS corner, so I_N rises 12.6 % at ss and falls 12.2 % at ff: untrimmed f, ss..ff, 1.04 (it was 1.27 with a V_BE).")
T("Loop ratio K = I(P4)/I(M5D) = 4 keeps I(MQ3) = I(P3) - I(P4)/4 close to PTAT, so V_GS(MQ3) stays nearly straight in T (K = 2: b of I_N -1.2, K = 4: +0.7 ppm/K^2).")
T("Sum: P4 supplies V_GS/R2 + I(M6), M6 = PTAT copy of M1 sinking from YB; outputs mirror P4 (gate SC), cascoded at VCP.")
T("VCP = VDD - V_SG(PCB) follows VDD 1:1 because PCB's current comes from a self-cascoded copy of the Z diode (MCB/MCBT): an uncascoded PTAT sink (V_DS = VCP)")
T("drew 7-15 % more over 1.14-1.26 V, so VCP followed VDD by 40-87 % and the PMOS mirrors changed ratio: I_N line 0.46 -> 0.16 % at ss, -20 C (iref_dc).")
T("VB (MC2's gate) is a narrower diode than before (MB 0.185u): M2D rises less when hot, MC2 is 50 mV nearer saturation at ss, 85 C, TR 31 (I_N line 0.63 -> 0.29 % there).")
T("Headroom: every branch is one V_GS plus one V_DS,sat (D6). EN low: SI, SC to VDD; Y, YB, Z, VCP, VB to VSS; cascode-bias branch opened by PCS.")
T("Trim: R1 and R2 are the same 2-piece network (their ratio, so the TC, is the same at every code). TR4 = 0: R = Rf + D4 + (15-k)(dA+dB); TR4 = 1: R = Rf + (15-k)dB,")
T("k = TR3..TR0. Chain B (binary, one switch a segment) is always in; chain A (binary, dA = 0.145 dB, one switch a segment) and D4 are bypassed by one TR4")
T("switch. The lower half's LSB is 1.15x the upper half's, so the f steps stay within 0.83-1.01 % (R1 tables, typ, slow, fast) over a 1.32 span; one binary R of that span gives")
T("0.77-1.08 % (computed on the same tables): it cannot keep every step near 1 %, which a trim to +-0.5 % needs. Lengths: typ fit of the kit's rppd incl. switch R_on.")
# inverted enable
s.dev("nmos", "MI1", {"D": "ENB", "G": "EN", "S": "VSS", "B": "VSS"}, "inverter, own ENB", w="0.5u", l="0.13u")
s.dev("pmos", "MI2", {"D": "ENB", "G": "EN", "S": "VDD", "B": "VDD"}, "inverter", w="0.5u", l="0.13u")
# PTAT core
s.dev("pmos", "P1", {"S": "VDD", "G": "SI", "D": "P1D", "B": "VDD"}, "unit 2 x 4u/4u (m=2), 2.5 uA, matched to P2: 32 um^2 (2u/2u: P1/P2 gave 0.6 % of I_N sigma). Two units (was one): P2's V_SG falls and SI rises 60-95 mV, the room that the M2/MC2 branch (V_SG(P2) + V_DS,sat(MC2) + V_DS,sat(M2) + V(R1)) lacked at 1.14 V, 85 C, TR 31 (MC2 53 mV in triode at slow, headroom bench); every SI copy (P3, PB, MSK and the startup cell's senses) doubled with it, so their currents stay", w="4u", l="4u", m=2)
s.dev("pmos", "PC1", {"S": "P1D", "G": "VCP", "D": "Y", "B": "VDD"}, "cascode: P1 V_DS fixed vs VDD; 16u so its V_SG is low: P1 (4u/4u, V_DS,sat up to 0.29 V hot) keeps its margin under VCP, which no longer falls ~2 mV/K (2u: -10 mV at tt and ff, 85 C, TR 0; 16u: 87 mV)", w="16u", l="0.5u")
s.dev("pmos", "P2", {"S": "VDD", "G": "SI", "D": "SI", "B": "VDD"}, "unit diode 2 x 4u/4u (m=2, see P1), V_SG ~0.52 V; SI = sense/kick", w="4u", l="4u", m=2)
s.dev("nmos", "M1", {"D": "Y", "G": "Y", "S": "VSS", "B": "VSS"}, "Widlar 1x, 8u/2u: moderate inversion at 2.5 uA, Y ~0.23 V; L=2u keeps DIBL low (VDD push); at l=3u the pair left its regime at ss, -20 C", w="8u", l="2u")
s.dev("nmos", "MC2", {"D": "SI", "G": "VB", "S": "M2D", "B": "VSS"}, "NMOS cascode: holds M2's V_DS against VDD (DIBL gave 1.2 %/120 mV); gate on VB (MB); 32u/1u in two fingers, wide with a wider MB (lower overdrives): M2D then rises less hot and at high TR, so M2 keeps 63 mV cold (fs, -20 C, TR 0) and MC2 72 mV hot (fs, 85 C, TR 31) at 1.14 V (headroom bench; 6u/1u with MB 0.185u: 38 / -53 mV); L 1u, not 0.5u: a short one leaked 147 nA off at fast", w="32u", l="1u", ng=2)
s.dev("nmos", "M2", {"D": "M2D", "G": "Y", "S": "R1T", "B": "VSS"}, "Widlar 8x (K=8), 8 fingers of 8u/2u; its V_DS follows VDD, so L=2u", w="64u", l="2u", ng=8)
# CTAT loop
s.dev("pmos", "P3", {"S": "VDD", "G": "SI", "D": "P3D", "B": "VDD"}, "half of P1: 2 x 2u/4u (m=2, with P1), I(P3) ~1.27 uA = I(MQ3) ~0.9 uA + I(M5D) ~0.36 uA", w="2u", l="4u", m=2)
s.dev("pmos", "PC3", {"S": "P3D", "G": "VCP", "D": "Z", "B": "VDD"}, "cascode: high gain at Z; 8u (low V_SG) for P3's margin hot, as PC1 (2u: 28 mV at tt and ff, 85 C, TR 0; 8u: 90 mV)", w="8u", l="0.5u")
s.dev("nmos", "MQ3", {"D": "Z", "G": "YB", "S": "VSS", "B": "VSS"}, "regulated V_GS, 4u/4u in weak inversion: YB = V_GS is M6's V_DS, and 8u/4u left M6 0.2 mV over its V_DS,sat at ff, 85 C, TR 0 (YB 0.146 V); 4u/4u puts YB at 0.202 V there, M6 57 mV (headroom bench), with M6 and R2 retuned for the TC. 16 um^2. At K = 2, 4u/4u gave +770 ppm/K of I_N, 16u/4u -1000; 12u and wider bent I_N(T) at ff (b -2..-19 ppm/K^2)", w="4u", l="4u")
s.dev("nmos", "M6", {"D": "YB", "G": "Y", "S": "VSS", "B": "VSS"}, "PTAT share into the sum (~0.25 uA), its ratio to M1 sets the TC of I_N (with MQ3 8u/4u: 2.4u -348, 2.5u -280, 2.55u -245 ppm/K, R2 retuned each; 2.83u held -233). With MQ3 4u/4u, whose higher V_GS/R2 is less CTAT: 1.455u with R2 x1.025 holds -234.9 ppm/K at 5.495 uA (TR 16, typ, iref_dc; 1.5u -229, 0.8u -560 at R2 x1). Its V_S is 0, its V_DS is YB = V_GS(MQ3), its V_DS,sat is set by Y (M1's density), not by its width: 57 mV of margin at ff, 85 C, TR 0 (headroom bench); l=4u: 5.8 um^2", w="1.455u", l="4u")
s.dev("nmos", "M5", {"D": "M5C", "G": "Z", "S": "VSS", "B": "VSS"}, "loop inverter, one unit like M5D, 1u/4u: K = I(P4)/I(M5D) = 1 x 4 = 4, I(MQ3) = I(P3) - I(P4)/4 ~0.9 uA. K = 2 (M5 1/2 of M5D): I(MQ3) a difference at +7500 ppm/K whose log bent I_N (b -1.2..-3.0 ppm/K^2 typ..ss), 13 dB of loop gain; K = 8: 29 dB, PM under 40 deg; units of 2u/8u put ~1 pF on Z (pole near the UGF)", w="1u", l="4u")
s.dev("nmos", "M5T", {"D": "SC", "G": "Z", "S": "M5C", "B": "VSS"}, "self-cascode top of M5 (64x its W/L: M5 saturated), twin of M5DT: M5 and M5D see the same V_DS. Without it SC (VDD - V_SG) moved M5's V_DS by 120 mV over 1.14-1.26 V, its ratio to M5D by 3 %, YB by 1.5 mV and I_N by 0.8 % (iref_dc, typ); a cascode on VB instead bent I_N(T) (VB rises 1.2 mV/K); a top of 8x W/L left M5 in triode (I_N 0.49 %)", w="8u", l="0.5u")
s.dev("nmos", "CYB", {"D": "VSS", "G": "YB", "S": "VSS", "B": "VSS"}, "MOS cap on YB (~0.2 V, weakly inverted): dominant pole of the CTAT loop (23 dB): PM 62 deg typ, 57 at ff 85 C, 70 at ss -20 C; 28u/28u: 49-64 deg, 20u/20u: 35-48 deg (istab, a loop-gain deck of this cell)", w="34u", l="34u")
s.dev("pmos", "P5", {"S": "VDD", "G": "SC", "D": "SC", "B": "VDD"}, "diode of the sum mirror, W/L 1/4 of P4: ~0.36 uA (= I(M5) = I(M5D))", w="1u", l="4u")
s.dev("pmos", "P4", {"S": "VDD", "G": "SC", "D": "P4D", "B": "VDD"}, "sum source, 2u/2u = half an output unit, ~1.4 uA; 4 um^2 (1u/1u: the outputs' ratio to it gave 2.2 % of I_N sigma)", w="2u", l="2u")
s.dev("pmos", "PC4", {"S": "P4D", "G": "VCP", "D": "YB", "B": "VDD"}, "cascode: same V_DS as the outputs", w="4u", l="0.5u")
s.dev("nmos", "M5D", {"D": "M5DC", "G": "Z", "S": "VSS", "B": "VSS"}, "Z diode, one unit: takes I(P3) - I(MQ3) = I(P4)/4 ~0.36 uA", w="1u", l="4u")
s.dev("nmos", "M5DT", {"D": "Z", "G": "Z", "S": "M5DC", "B": "VSS"}, "self-cascode top of the Z diode, twin of M5T", w="8u", l="0.5u")
# cascode bias: VCP = VDD - V_SG(PCB) at a current that does not depend on VDD, so VCP follows VDD 1:1 and every cascoded mirror
# keeps its V_DS. The sink is a half copy of the Z self-cascode (M5/M5T, M5D/M5DT): I(P4)/8 ~0.17 uA, nearly flat in T.
s.dev("nmos", "MCB", {"D": "MCBC", "G": "Z", "S": "VSS", "B": "VSS"}, "cascode-bias sink, bottom, half of M5 (0.5u/4u): I(P4)/8 ~0.17 uA (a full copy, 1u/4u and 8u/0.5u, loads Z twice as much: 5 deg less phase margin at ff, iref_stab). It was a plain PTAT copy of M1 (1.6u/2u on Y) with V_DS = VCP: +7 to +15 % over 1.14-1.26 V, VCP followed VDD by 40-87 % (I_N line up to 0.30 % of its 0.46 % at ss, -20 C) and, PTAT into PCB's strong inversion, VCP fell ~2 mV/K (0.09 V at tt 85 C, TR 31: output cascodes, MCB in triode)", w="0.5u", l="4u")
s.dev("nmos", "MCBT", {"D": "VCP", "G": "Z", "S": "MCBC", "B": "VSS"}, "self-cascode top, half of M5T (4u/0.5u, same W/L ratio to the bottom as M5T/M5). A top of half that ratio saturates ~30-50 mV lower but, with the bottom deeper in triode, tracks 4-8x worse; a cascode on VB would stack two V_DS,sat", w="4u", l="0.5u")
s.dev("pmos", "PCB", {"S": "PCS", "G": "VCP", "D": "VCP", "B": "VDD"}, "long diode: VCP = VDD - V_SG, shorter raises VCP: a 1:1 trade of PIN's margin cold (low VCP wanted) against MCBT's hot (high VCP). 19u (was 22u) with the wider output cascodes: PIN 75 mV at ss, -20 C, TR 0, MCBT 63 mV at fs, 85 C, TR 31, 1.14 V (headroom bench; 22u: 68 / 29 mV)", w="0.5u", l="19u")
s.dev("pmos", "PCS", {"S": "VDD", "G": "ENB", "D": "PCS", "B": "VDD"}, "enable switch of the cascode-bias branch", w="1u", l="0.13u")
s.dev("pmos", "PB", {"S": "VDD", "G": "SI", "D": "VB", "B": "VDD"}, "MC2 gate bias: 1/4 of P1 (4 x 0.5u/4u: twice 1/8 of P1's two units), ~0.6 uA into two MB diodes: the wide MC2 (32 um^2 of gate on VB) slowed the core's start, VB charging from ~0.3 uA (startup_tb: iref up at 0.41 / 0.43 us typ / slow, 0.34 / 0.34 with twice the current; 0.31 / 0.32 before the headroom sizes) (YB is only a V_GS now, too low for the old R2 tap). On SC (flat current) VB stays flat hot and MC2 saturated, but VB then waits for the CTAT loop: start 1.6 -> 3.0 us (iref_start, ff), and SC -> VB -> MC2 -> SI -> P3 -> Z took 14-16 deg of phase margin", w="0.5u", l="4u", m=4)
s.dev("nmos", "MB", {"D": "VB", "G": "VB", "S": "VSS", "B": "VSS"}, "diode at high density, VB ~0.55-0.7 V. Its PTAT current in strong inversion raises VB and M2D ~1.2 mV/K: width trades M2 cold against MC2 hot. 0.15u: M2 82 mV at ss, -20 C, TR 0, MC2 -101 mV (triode) at ss, 85 C, TR 31, where M2's DIBL gave I_N 0.63 % of line; 0.185u: 53 / -52 mV, 0.29 %; 0.21u: 37 / -22 mV (iref_hr, a scratch sweep of temperature). 0.35u with MC2 32u: lower overdrives, a flatter M2D (see MC2); two of them (m=2) on PB's doubled current, the same density", w="0.35u", l="12u", m=2)
s.dev("nmos", "MBE", {"D": "VB", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: VB to VSS", w="0.15u", l="0.13u")
# start path (level-sensitive, inside the cell). J says "YB is at its working V_GS": MQK, a copy of MQ3 on YB, feeds the
# mirror PKD/PKM (1:1) against MJ, a fixed sink of 0.09-0.25 uA while EN is high (a long NMOS on EN), so J rises once
# I(MQK) > ~0.2 of its working value, i.e. YB within ~n V_T ln 5 of it (MQK is twice MQ3 and tracks it). The sink is
# not a PTAT copy any more: YB is only ~0.2 V, so MQK's off current (YB = 0) is ~1/300 of its on current, and on a supply
# ramp with EN high a PTAT sink (off with the core) let that leakage float J high, K low, and iref did not start until
# VDD reached 1.26 V (iref_ramp, typ). K = (SI low) AND (J low): while K is high it pulls VCP and SC low, so all cascodes
# conduct and P4 charges YB hard. When up, the path draws I(MQK) + I(MJ) + I(MSK) ~1.1 uA; no one-shot, so a later loss of
# YB restarts it.
s.dev("nmos", "MQK", {"D": "QKD", "G": "YB", "S": "VSS", "B": "VSS"}, "YB sense: twice MQ3 (8u/4u, the size of the earlier MQ3 copy; a 4u/4u copy of the new MQ3 left the headroom bench without an operating point at slow, and a 1u/4u copy of the 8u/4u MQ3 sat below its threshold and held the start path on)", w="8u", l="4u")
s.dev("pmos", "PKD", {"S": "VDD", "G": "QKD", "D": "QKD", "B": "VDD"}, "diode of I(MQK)", w="0.5u", l="2u")
s.dev("pmos", "PKM", {"S": "VDD", "G": "QKD", "D": "J", "B": "VDD"}, "copy of I(MQK) into J, 1:1 with PKD (~1.8 uA when up, 7-20x the sink MJ)", w="0.5u", l="2u")
s.dev("nmos", "MJ", {"D": "J", "G": "EN", "S": "VSS", "B": "VSS"}, "J reference sink, gate on EN: 0.15u/140u gives 0.09-0.25 uA over ss..ff, -20..85 C, 1.14-1.26 V, 3x or more above MQK's off current at ff 85 C and 3x or more below its on current (an earlier PTAT sink at 3x less margin let mismatch samples at -20 C fire the path every 0.8 us)", w="0.15u", l="140u")
s.dev("nmos", "MJE", {"D": "J", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: J to VSS", w="0.15u", l="0.13u")
s.dev("pmos", "MSK", {"S": "VDD", "G": "SI", "D": "K", "B": "VDD"}, "start sense, 2 x 0.15u/4u (two, as P2 has two units): ~0.1 uA pull-up of K while SI is low (kick, or core up)", w="0.15u", l="4u", m=2)
s.dev("nmos", "MKR", {"D": "K", "G": "J", "S": "VSS", "B": "VSS"}, "release: K to VSS while J is high", w="0.3u", l="0.5u")
s.dev("nmos", "MKE", {"D": "K", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: K to VSS", w="0.15u", l="0.13u")
s.dev("nmos", "MKC", {"D": "VCP", "G": "K", "S": "VSS", "B": "VSS"}, "start: VCP low, cascodes on (PCB alone leaves VCP at VDD - 0.25 V while Z = 0)", w="0.3u", l="1u")
s.dev("nmos", "MKS", {"D": "SC", "G": "K", "S": "VSS", "B": "VSS"}, "start: pulls SC down so P4 charges YB (CYB) at a few uA; at 0.15u/1u (tens of uA) YB overshot by 55 mV and came back through R2 x CYB (~1 us): iref settled in 2.0 us (typ, TR 16); 10u: 1.4 us; 20u: 1.1 us (iref_start)", w="0.15u", l="20u")
# outputs
for o, d, casc, n, w, l in [("IN", "N1", "32u", 2, "4u", "2u"), ("IF", "F1", "32u", 2, "4u", "2u"), ("IOA", "O1", "16u", 1, "2u", "1u")]:
    note = (f"{n} output units of {w}/{l} (m={n}; a unit = 2 P4), 2.5 uA each; 8 um^2 a unit against P4's 4 (the f-setting outputs)"
            if o != "IOA" else "1 unit 2u/1u (W/L of 2 P4): the opamp's bias does not set f, so it stays small (SC pole)")
    s.dev("pmos", f"P{o}", {"S": "VDD", "G": "SC", "D": d, "B": "VDD"}, note, w=w, l=l, m=n)
    s.dev("pmos", f"PC{o}", {"S": d, "G": "VCP", "D": o, "B": "VDD"}, f"output cascode; {o} at ~0.45 V; in two fingers (a 32u single finger had a higher V_SG in the kit's model); wide for a low V_SG: the mirror above keeps its margin under the higher VCP that MCBT needs hot (PIN 68 -> 75 mV at ss, -20 C, TR 0 with PCB 19u; MCBT 29 -> 63 mV at fs, 85 C, TR 31; headroom bench)", w=casc, l="1u", ng=2)
# enable switches
s.dev("pmos", "SW1", {"S": "VDD", "G": "EN", "D": "SI", "B": "VDD"}, "EN low: SI to VDD", w="0.5u", l="0.13u")
s.dev("pmos", "SW2", {"S": "VDD", "G": "EN", "D": "SC", "B": "VDD"}, "EN low: SC to VDD", w="0.5u", l="0.13u")
for i, n in enumerate(["Y", "Z", "VCP", "YB"]):
    s.dev("nmos", f"SW{3 + i}", {"D": n, "G": "ENB", "S": "VSS", "B": "VSS"}, f"EN low: {n} to VSS", w="0.5u", l="0.13u")


# Trim networks (one rppd a segment). Targets, as fractions of Rf = R at code 31: D4 0.18368, dB 0.011384, dA 0.001656: the
# largest span with every f step <= 0.97 % at typ, slow and fast, on ln f(ln R) fitted to the first network's R1 tables
# (leverage d ln f / d ln R 0.846 slow, 0.863 typ, 0.883 fast at TR 16). Lengths: the kit's rppd at typ, 27 C, R = 70 ohm +
# 256.9 ohm/um at w=1u (140 + 507.8/um at 0.5u, 35 + 129.6/um at 2u, 17.5 + 64.9/um at 4u; wider where l would fall under the
# kit's 0.5 um), then corrected by a fit of the network's 32 measured resistances (switch R_on included).
# Rf: 24.51 kohm (R1), 170.8 kohm (R2); R(16) 28.69 / 199.9 kohm; R(0)/R(31) 1.3793. R2 is the first fit scaled by 1.029 (every length;
# with M6 at 2.80u it held I_N at TR 16 after the cascode-bias change), then every resistance by 1.025 (lengths corrected for
# the kit's head resistance, so the network's shape stays) with MQ3 4u/4u and M6 1.455u: I_N 5.495 uA, -234.9 ppm/K (iref_dc, typ).
# Four switches more than a plain binary chain per resistor (the four A segments).
def network(tag, top, lens, widths, sw_w, sw_ng):
    def R(n, a, b, key, note=""):
        s.dev("res", f"R{tag}{n}", {"P": a, "M": b}, note, w=widths[key], l=f"{lens[key]}u")

    def S(n, a, g, b, note=""):
        s.dev("nmos", f"S{tag}{n}", {"D": a, "G": g, "S": b, "B": "VSS"}, note, w=sw_w, l="0.13u", ng=sw_ng)
    R("F", top, f"R{tag}N1", "f", f"R{tag} fixed part Rf")
    R("D4", f"R{tag}N1", f"R{tag}N2", "d4", "D4 = 0.184 Rf: with chain A, the lower half's offset")
    S("D4", f"R{tag}N1", "TR4", f"R{tag}M", f"TR4=1 bypasses D4 and all of chain A (the OR of each A switch with TR4 in one device)")
    nodes = [f"R{tag}N2", f"R{tag}A3", f"R{tag}A2", f"R{tag}A1", f"R{tag}M"]
    for i, j in enumerate((3, 2, 1, 0)):
        R(f"A{j}", nodes[i], nodes[i + 1], f"A{j}", f"chain A, 2^{j} dA: in only while TR4=0" if j == 3 else "")
        S(f"A{j}", nodes[i], f"TR{j}", nodes[i + 1], "shorted by TRj" if j == 3 else "")
    nodes = [f"R{tag}M", f"R{tag}B3", f"R{tag}B2", f"R{tag}B1", "VSS"]
    for i, j in enumerate((3, 2, 1, 0)):
        R(f"B{j}", nodes[i], nodes[i + 1], f"B{j}", f"chain B, 2^{j} dB: always in" if j == 3 else "")
        S(f"B{j}", nodes[i], f"TR{j}", nodes[i + 1], "shorted by TRj" if j == 3 else "")


network("1", "R1T", {"f": 94.814, "d4": 17.096, "A3": 1.054, "A2": 1.101, "A1": 1.195, "A0": 0.545,
                     "B3": 8.467, "B2": 4.128, "B1": 1.958, "B0": 0.873},
        {"f": "1u", "d4": "1u", "A3": "1u", "A2": "2u", "A1": "4u", "A0": "4u", "B3": "1u", "B2": "1u", "B1": "1u", "B0": "1u"},
        "40u", 8)
network("2", "YB", {"f": 334.340, "d4": 60.701, "A3": 4.483, "A2": 2.238, "A1": 1.100, "A0": 1.284,
                    "B3": 30.651, "B2": 15.342, "B1": 7.682, "B0": 3.847},
        {"f": "0.5u", "d4": "0.5u", "A3": "0.5u", "A2": "0.5u", "A1": "0.5u", "A0": "1u",
         "B3": "0.5u", "B2": "0.5u", "B1": "0.5u", "B0": "0.5u"}, "4u", 1)
s.write(str(Path(__file__).resolve().parents[2] / "xschem" / "iref.sch"))
