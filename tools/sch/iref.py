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
T("iref: self-biased reference, I = a*I_PTAT + V_BE/R2 (first-order compensated, about -150 ppm/K at TR 16).")
T("PTAT: NMOS Widlar pair M1 (1x) / M2 (8x), R1 at M2 source, unit PMOS mirror P1/P2 (w=2u l=2u, 2.5 uA): I_PTAT = n V_T ln 8 / R1.")
T("CTAT: npn Q3 (collector Z fed by P3) with loop Z -> M5 -> P5 (SC) -> P4 -> YB puts V_BE(Q3) on R2. Z is current-mode: diode M5D takes I(P3) - Ic(Q3), M5 copies it.")
T("Sum: P4 supplies V_BE/R2 + I(M6), M6 = PTAT copy of M1 sinking from YB; outputs mirror P4 (gate SC), cascoded at VCP.")
T("Headroom: every branch is one V_GS or V_BE plus one V_DS,sat (D6). Trim: R1 and R2 = Rmin + (31-code) dR, matched binary segments.")
T("EN low: SI, SC to VDD; Y, YB, Z, VCP to VSS; cascode-bias branch opened by PCS. Kick/sense node: SI (startup).")
# inverted enable
s.dev("nmos", "MI1", {"D": "ENB", "G": "EN", "S": "VSS", "B": "VSS"}, "inverter, own ENB", w="0.5u", l="0.13u")
s.dev("pmos", "MI2", {"D": "ENB", "G": "EN", "S": "VDD", "B": "VDD"}, "inverter", w="0.5u", l="0.13u")
# PTAT core
s.dev("pmos", "P1", {"S": "VDD", "G": "SI", "D": "P1D", "B": "VDD"}, "unit 2u/2u, 2.5 uA, matched to P2", w="2u", l="2u")
s.dev("pmos", "PC1", {"S": "P1D", "G": "VCP", "D": "Y", "B": "VDD"}, "cascode: P1 V_DS fixed vs VDD", w="2u", l="0.5u")
s.dev("pmos", "P2", {"S": "VDD", "G": "SI", "D": "SI", "B": "VDD"}, "unit diode 2u/2u, V_SG ~0.57 V; SI = sense/kick", w="2u", l="2u")
s.dev("nmos", "M1", {"D": "Y", "G": "Y", "S": "VSS", "B": "VSS"}, "Widlar 1x, 8u/2u: moderate inversion at 2.5 uA, Y ~0.27 V; L=2u keeps DIBL low (VDD push)", w="8u", l="2u")
s.dev("nmos", "MC2", {"D": "SI", "G": "R2T", "S": "M2D", "B": "VSS"}, "NMOS cascode: holds M2's V_DS ~0.2 V against VDD (DIBL gave 1.2 %/120 mV); gate at the R2 tap (0.82 V_BE); 6u/1u, not 16u/0.5u: its off leak from SI (at VDD) was 147 nA at fast", w="6u", l="1u", ng=2)
s.dev("nmos", "M2", {"D": "M2D", "G": "Y", "S": "R1T", "B": "VSS"}, "Widlar 8x (K=8), 8 fingers of 8u/2u; its V_DS follows VDD, so L=2u", w="64u", l="2u", ng=8)
# CTAT loop
s.dev("pmos", "P3", {"S": "VDD", "G": "SI", "D": "P3D", "B": "VDD"}, "half unit 1u/2u, I(P3) ~1.27 uA = Ic(Q3) ~0.4 uA + I(M5D) ~0.87 uA", w="1u", l="2u")
s.dev("pmos", "PC3", {"S": "P3D", "G": "VCP", "D": "Z", "B": "VDD"}, "cascode: high gain at Z", w="2u", l="0.5u")
s.dev("npn", "Q3", {"C": "Z", "B": "YB", "E": "VSS", "S": "VSS"}, "regulated diode: V_BE ~0.66 V, -1.25 mV/K", )
s.dev("nmos", "M6", {"D": "YB", "G": "Y", "S": "VSS", "B": "VSS"}, "PTAT share into the sum, ratio to M1 sets the TC (~0.5 uA)", w="1.55u", l="2u")
s.dev("nmos", "M5", {"D": "SC", "G": "Z", "S": "VSS", "B": "VSS"}, "loop inverter, 1/2 of M5D, ~0.43 uA", w="0.5u", l="2u")
s.dev("nmos", "CYB", {"D": "VSS", "G": "YB", "S": "VSS", "B": "VSS"}, "MOS cap ~1.2 pF on YB (0.66 V, inverted): dominant pole of the CTAT loop (0.75 pF: PM 40 deg at fast; 1.7 pF: a 0.2 us kick no longer starts it at slow TR 31)", w="10u", l="10u")
s.dev("pmos", "P5", {"S": "VDD", "G": "SC", "D": "SC", "B": "VDD"}, "diode of the sum mirror, W/L 1/4 of P4: ~0.36 uA", w="0.5u", l="2u")
s.dev("pmos", "P4", {"S": "VDD", "G": "SC", "D": "P4D", "B": "VDD"}, "sum source, 1u/1u = half an output unit, ~1.4 uA; L=1u keeps the SC gate cap small (SC pole ~5 MHz)", w="1u", l="1u")
s.dev("pmos", "PC4", {"S": "P4D", "G": "VCP", "D": "YB", "B": "VDD"}, "cascode: same V_DS as the outputs", w="4u", l="0.5u")
s.dev("nmos", "M5D", {"D": "Z", "G": "Z", "S": "VSS", "B": "VSS"}, "Z diode, 2 units of M5 (m=2): takes I(P3) - Ic(Q3) ~0.87 uA; Ic/I(M5D) ~0.45 keeps the loop gain low (~22 dB; Ic/I(M5D) 2.7 gave 36 dB, PM 17 deg)", w="0.5u", l="2u", m=2)
# cascode bias
s.dev("nmos", "MCB", {"D": "VCP", "G": "Y", "S": "VSS", "B": "VSS"}, "cascode-bias sink, ~0.5 uA (PTAT copy)", w="1.6u", l="2u")
s.dev("pmos", "PCB", {"S": "PCS", "G": "VCP", "D": "VCP", "B": "VDD"}, "long diode: VCP = VDD - V_SG ~0.45 V at slow; P4|PC4 share VDD - V_BE", w="0.5u", l="24u")
s.dev("pmos", "PCS", {"S": "VDD", "G": "ENB", "D": "PCS", "B": "VDD"}, "enable switch of the cascode-bias branch", w="1u", l="0.13u")
# start path (level-sensitive, inside the cell). J says "YB is at its working V_BE": QK, a copy of Q3 on YB, feeds the
# mirror PKD/PKM (0.15:1) against MJ (a PTAT copy, ~0.008 uA), so J rises once Ic(QK) > ~0.1 Ic(Q3), i.e. YB within ~V_T ln 10
# of its working value at every corner (a MOS threshold on YB does not track V_BE: it released at 0.47 V of 0.70 V at
# slow). K = (SI low) AND (J low): while K is high it pulls VCP and SC low, so all cascodes conduct and P4 charges YB
# hard. When up, the path draws Ic(QK) + I(MJ) + I(MSK) ~0.7 uA; no one-shot, so a later loss of YB restarts it.
s.dev("npn", "QK", {"C": "QKD", "B": "YB", "E": "VSS", "S": "VSS"}, "YB sense: copy of Q3, Ic ~0.5 uA when up; its V_CE = VDD - V_SG(PKD), never saturated (a saturated QK put ~3 nA of base current on YB: +40 ppm/K)")
s.dev("pmos", "PKD", {"S": "VDD", "G": "QKD", "D": "QKD", "B": "VDD"}, "diode of Ic(QK)", w="0.5u", l="2u")
s.dev("pmos", "PKM", {"S": "VDD", "G": "QKD", "D": "J", "B": "VDD"}, "copy of Ic(QK) into J, 0.15 of PKD (0.15u/4u)", w="0.15u", l="4u")
s.dev("nmos", "MJ", {"D": "J", "G": "Y", "S": "VSS", "B": "VSS"}, "J reference sink, PTAT copy of M1 (0.15u/12u): ~0.008 uA, so J rises at Ic(QK) ~0.06 uA; at l=4u (3x less margin) mismatch samples at -20 C held J near its threshold and the path fired every 0.8 us", w="0.15u", l="12u")
s.dev("nmos", "MJE", {"D": "J", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: J to VSS", w="0.15u", l="0.13u")
s.dev("pmos", "MSK", {"S": "VDD", "G": "SI", "D": "K", "B": "VDD"}, "start sense, 0.15u/4u: ~0.1 uA pull-up of K while SI is low (kick, or core up)", w="0.15u", l="4u")
s.dev("nmos", "MKR", {"D": "K", "G": "J", "S": "VSS", "B": "VSS"}, "release: K to VSS while J is high", w="0.3u", l="0.5u")
s.dev("nmos", "MKE", {"D": "K", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: K to VSS", w="0.15u", l="0.13u")
s.dev("nmos", "MKC", {"D": "VCP", "G": "K", "S": "VSS", "B": "VSS"}, "start: VCP low, cascodes on (PCB alone leaves VCP at VDD - 0.25 V while Y = 0)", w="0.3u", l="1u")
s.dev("nmos", "MKS", {"D": "SC", "G": "K", "S": "VSS", "B": "VSS"}, "start: SC low, P4 charges YB (CYB) at tens of uA; 0.15u/1u keeps its leakage (off SC when up, and when EN is low) small", w="0.15u", l="1u")
# outputs
for o, d, casc, n in [("IN", "N1", "8u", 2), ("IF", "F1", "8u", 2), ("IOA", "O1", "4u", 1)]:
    s.dev("pmos", f"P{o}", {"S": "VDD", "G": "SC", "D": d, "B": "VDD"}, f"{n} output unit(s) 2u/1u (m={n}; a unit = 2 P4), 2.5 uA each; small gate area keeps the SC pole high", w="2u", l="1u", m=n)
    s.dev("pmos", f"PC{o}", {"S": d, "G": "VCP", "D": o, "B": "VDD"}, f"output cascode; {o} at ~0.45 V", w=casc, l="1u")
# enable switches
s.dev("pmos", "SW1", {"S": "VDD", "G": "EN", "D": "SI", "B": "VDD"}, "EN low: SI to VDD", w="0.5u", l="0.13u")
s.dev("pmos", "SW2", {"S": "VDD", "G": "EN", "D": "SC", "B": "VDD"}, "EN low: SC to VDD", w="0.5u", l="0.13u")
for i, n in enumerate(["Y", "Z", "VCP", "YB"]):
    s.dev("nmos", f"SW{3 + i}", {"D": n, "G": "ENB", "S": "VSS", "B": "VSS"}, f"EN low: {n} to VSS", w="0.5u", l="0.13u")

# trim chains: R = Rmin + (31 - code) dR; segment k = 2^k unit resistors in series, shorted by an NMOS when TRk = 1.
# span (Rmin + 31 dR)/Rmin = 1.35 -> dR = Rmin/88.6; the largest step (code 30 -> 31) is dR/Rmin = 1.13 %.
def chain(tag, top, rmin_l, w, unit_l, sw_w, sw_ng):
    if tag == "2":
        s.dev("res", "R2MA", {"P": top, "M": "R2T"}, "R2 fixed part, top 18 %: tap R2T ~0.82 V_BE biases MC2", w=w, l="214u")
        s.dev("res", "R2MB", {"P": "R2T", "M": "R2S4"}, "R2 fixed part, rest of Rmin", w=w, l="802u")
    else:
        s.dev("res", f"R{tag}M", {"P": top, "M": f"R{tag}S4"}, f"R{tag} fixed part Rmin, w={w} l={rmin_l}", w=w, l=rmin_l)
    nodes = [f"R{tag}S4", f"R{tag}S3", f"R{tag}S2", f"R{tag}S1", f"R{tag}S0", "VSS"]
    for seg, bit in enumerate([4, 3, 2, 1, 0]):
        a, b = nodes[seg], nodes[seg + 1]
        n = 2 ** bit
        for u in range(n):
            p = a if u == 0 else f"R{tag}B{bit}_{u}"
            m = b if u == n - 1 else f"R{tag}B{bit}_{u + 1}"
            s.dev("res", f"R{tag}B{bit}_{u}", {"P": p, "M": m}, "dR unit" if u == 0 else "", w=w, l=unit_l)
        s.dev("nmos", f"S{tag}{bit}", {"D": a, "G": f"TR{bit}", "S": b, "B": "VSS"},
              f"shorts 2^{bit} dR when TR{bit}=1; R_on << 0.05 % of R{tag}", w=sw_w, l="0.13u", ng=sw_ng)

chain("1", "R1T", "97.7u", "1u", "0.88u", "40u", 8)
chain("2", "YB", "1016u", "0.5u", "11.3u", "2u", 1)
s.write(str(Path(__file__).resolve().parents[2] / "xschem" / "iref.sch"))
