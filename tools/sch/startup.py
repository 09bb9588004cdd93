"""Writes xschem/startup.sch (generated: edit this file, run it, then `make netlist`)."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch_b import Sch

# Sizes shared by both cores (P = ptat_gen via SP, I = iref via SI).
SENSE = dict(w="0.5u", l="2u")     # 1/4 of the w=2u l=2u unit: ~0.6 uA when the core is up
LOAD = dict(w="0.15u", l="120u")   # gate EN: ~0.2 uA, so DS rises at ~25 % of the core current
KICK = dict(w="0.15u", l="4u")     # gate KN at VDD: a few uA out of the gate node while kicking
# iref's SI diode is two units (P2, m=2: its lower V_SG gives the M2/MC2 branch headroom at 1.14 V), so
# every copy on SI is doubled (m=2) and carries the current it carried from the one-unit diode.
SI_M = 2
# VDD detector (design review D15): a divider of VDD (rppd, w = 0.5u, the kit's narrowest: the
# least area for its R) against ptat_gen's zero-TC V_REF. Lengths in um; 2292 um is about 1.2 MOhm,
# 1 uA at 1.2 V when enabled (the largest part of the cell's current; the architecture's 1 uA line for
# the cell is exceeded, design notes, startup): a 4.8 MOhm divider's distributed RC (~2 us) let DIV
# lag a 1 us brown-out, so RDY never dropped (supply bench brownout). The rising trip is
# V_TH / (RDB / (RDT + RDB)) with RDH shorted, V_TH = V_REF - n V_T ln 4 (the pair's deliberate
# offset, MC3:MC4 = 4:1): about 1.088 / 1.096 / 1.103 V at -20 / 27 / 85 C (typ). RDB sets the level
# (a 1 % longer RDB lowers every trip by about 0.7 %); RDH sets the hysteresis (23 um: 2.4 % of the
# ratio, about 28 mV). Tuned on the detector bench so that at every corner the rise lies between
# the supply where V_R and I_N come within 0.2 % of their 1.2 V values and 1.11 V (worst: fast,
# -20 C, 12 mV above the first; slow, 85 C, 1.1089 V; design notes, startup).
RDT_L, RDB_L, RDH_L = "1623.3u", "645.6u", "23u"
# pair: W/L = 16 at 120 nA a side keeps it in weak inversion at every corner, the density of the
# first design's W/L = 4 at 30 nA (at W/L = 4 with the 4x tail the offset grew and the trips fell 12
# to 20 mV, fast the most); 16u/1u is 16 um^2 a gate as before, so V_REF's load stays as it was.
# Body on VDD: with the body on CS the n-well's capacitance took 2 us to recharge after the
# divider's EN edge.
PAIR = dict(w="16u", l="1u")
# guard: GL high once VDD > V_BE(20 nA) + V_SG(MGD at 20 nA): 0.62 V (fast, 85 C) to 1.00 V (slow,
# -20 C) on a 1 ms ramp, above the supply under which the comparator compares a collapsed V_REF
# (0.55 to 0.74 V) and 75 mV or more under its trip. 1u/0.5u: at 2u the margin at fast, 85 C was 28 mV.
MGDW, MGDL = "1u", "0.5u"

s = Sch()
for k, n in [("io", "VDD"), ("io", "VSS"), ("in", "EN"), ("io", "SP"), ("io", "SI"), ("in", "VREF"), ("out", "UP")]:
    s.port(k, n)
T = s.text
T("startup: level-sensitive, one sense per core. Sense PMOS (1/4 unit) on the core's mirror gate against a weak NMOS load (gate EN, ~0.2 uA):")
T("DSx rises when the core carries more than ~25 % of its current. While DSx is low, KNx is high and the kick NMOS sinks a few uA from SP/SI.")
T("VDD detector: DIV = VDD x RDB/(RDT+RDB) (RDH shorted while VDD is not ok) against V_REF (~0.358 V, ptat_gen) in a PMOS pair biased by an SI copy;")
T("a 4:1 NMOS mirror gives a PTAT offset n V_T ln 4 (~44 mV), which flattens the trip: rises near 1.088 / 1.096 / 1.103 V at -20 / 27 / 85 C, falls ~28 mV lower.")
T("Second stage MC5 (one mirror unit) against MC6 (1/8 of I1 through MNL/MPL): CX falls exactly where CO = CA, the pair's balance, whatever the first stage's gain.")
T("Guard (QG, QG2, MGD): below V_BE + V_SG (~0.8 V) ptat_gen's V_REF is collapsed and the pair would say ok; GL then holds CX high through MC7.")
T("Divider open when EN is low (MDE): no current; at EN high DIV starts at VDD (the ok side), so UP waits only for the cores and the filter.")
T("UP = buffer(F); F charges through a weak PMOS (~0.4 us) only while NAND4(EN, UPP, UPI, VOK) is low and is emptied at once when it goes high:")
T("the kick fakes the sense (it pulls the gate node down), so UP waits ~0.4 us of clean AND. No one-shot.")
T("EN low: DSx, F to VSS; CS, CO, CX to VDD; divider and kicks opened; SP/SI pulled to VDD by the cores; UP low.")
T("Done: ~0.2 uA per sense, 1 uA divider, 0.24 uA tail, 0.04 uA guard, 0.03 uA second stage (detector bench: isu figures).")
s.dev("nmos", "MI1", {"D": "ENB", "G": "EN", "S": "VSS", "B": "VSS"}, "own inverted enable; weak pull-down: ENB falls ~20 ns after EN so MR holds DS through the EN edge", w="0.15u", l="4u")
s.dev("pmos", "MI2", {"S": "VDD", "G": "EN", "D": "ENB", "B": "VDD"}, "", w="0.3u", l="0.13u")
for c, g in [("P", "SP"), ("I", "SI")]:
    s.dev("pmos", f"MS{c}", {"S": "VDD", "G": g, "D": f"DS{c}", "B": "VDD"}, "sense, 1/4 unit: ~0.6 uA when the core is up"
          + (" (m=2 on iref's two-unit SI diode)" if c == "I" else ""), **SENSE, m=SI_M if c == "I" else 1)
    s.dev("nmos", f"ML{c}", {"D": f"DS{c}", "G": "EN", "S": "VSS", "B": "VSS"}, "weak load ~0.2 uA: threshold ~25 % of the core current; gate EN (gate at VDD leaks ~40 nA through the oxide when off); MR holds DS low while its gate couples the EN edge", **LOAD)
    s.dev("nmos", f"MR{c}", {"D": f"DS{c}", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: DS to VSS", w="0.15u", l="0.13u")
    # DSx -> inverter -> KNx (high = core low) -> inverter -> UPx
    s.dev("pmos", f"MA{c}", {"S": "VDD", "G": f"DS{c}", "D": f"KN{c}", "B": "VDD"}, "inverter, long: slow DS edges draw little", w="0.15u", l="1u")
    s.dev("nmos", f"MB{c}", {"D": f"KN{c}", "G": f"DS{c}", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="1u")
    s.dev("pmos", f"MC{c}", {"S": "VDD", "G": f"KN{c}", "D": f"UP{c}", "B": "VDD"}, "", w="0.15u", l="0.5u")
    s.dev("nmos", f"MD{c}", {"D": f"UP{c}", "G": f"KN{c}", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="0.5u")
    # kick: two NMOS in series, KNx (level-sensitive) and EN
    s.dev("nmos", f"MK{c}1", {"D": g, "G": f"KN{c}", "S": f"KS{c}", "B": "VSS"}, "kick: a few uA out of the gate node while the core is low", **KICK)
    s.dev("nmos", f"MK{c}2", {"D": f"KS{c}", "G": "EN", "S": "VSS", "B": "VSS"}, "kick enable; l=1u: its V_DS is VDD when off, so short would leak at ff", w="0.15u", l="1u")
# VDD detector: a divider of VDD against ptat_gen's V_REF, biased by an I0 copy of I_REF
s.dev("res", "RDT", {"P": "VDD", "M": "DIV"}, "divider top (see RDT_L)", w="0.5u", l=RDT_L)
s.dev("res", "RDB", {"P": "DIV", "M": "DH"}, "divider bottom: sets the trip level", w="0.5u", l=RDB_L)
s.dev("res", "RDH", {"P": "DH", "M": "DE"}, "hysteresis: 2.4 % of the ratio, ~28 mV", w="0.5u", l=RDH_L)
s.dev("nmos", "MDH", {"D": "DH", "G": "VOKN", "S": "DE", "B": "VSS"}, "shorts RDH while VDD is not ok; 1.2u: R_on ~1 k, 0.2 % of the 1.2 MOhm ratio, inside the tuned trip", w="1.2u", l="0.13u")
s.dev("nmos", "MDE", {"D": "DE", "G": "EN", "S": "VSS", "B": "VSS"}, "opens the divider when EN is low (no power-down current); l=0.5u: VDD across it when off; 1.2u: R_on a small part of the 1.2 MOhm divider", w="1.2u", l="0.5u")
s.dev("pmos", "MDU", {"S": "VDD", "G": "EN", "D": "DIV", "B": "VDD"}, "EN low: DIV to VDD at once (the open divider gets there only in ~2 us; meanwhile MC1 drew 0.34 uA from CS, pd bench at fast); l=4u: off, it leaks ~pA into DIV", w="0.15u", l="4u")
s.dev("pmos", "MCT", {"S": "VDD", "G": "SI", "D": "CS", "B": "VDD"}, "tail: four SI copies of 1/53 of a unit, ~240 nA (m=8 on the two-unit SI diode): at 60 nA the comparator took ~1 us to decide, so RDY did not drop in a 1 us brown-out and came 3.3 us late on a 10 us ramp at slow (supply benches)", w="0.15u", l="8u", m=4 * SI_M)
s.dev("pmos", "MC1", {"S": "CS", "G": "DIV", "D": "CA", "B": "VDD"}, "pair, DIV side (see PAIR)", **PAIR)
s.dev("pmos", "MC2", {"S": "CS", "G": "VREF", "D": "CO", "B": "VDD"}, "pair, V_REF side", **PAIR)
s.dev("nmos", "MC3", {"D": "CA", "G": "CA", "S": "VSS", "B": "VSS"}, "diode, 8 units: 4:1 against MC4 gives the PTAT offset n V_T ln 4 (at 3:1 the trip rose 0.27 mV/K, more than the regulation supply's 0.05 to 0.1 mV/K since iref's M6 change); 0.15u/8u units keep V_GS >= 0.1 V at ff 85 C, above the leakage of off devices on CO", w="0.15u", l="8u", m=8)
s.dev("nmos", "MC4", {"D": "CO", "G": "CA", "S": "VSS", "B": "VSS"}, "2 units", w="0.15u", l="8u", m=2)
s.dev("pmos", "MCS", {"S": "VDD", "G": "EN", "D": "CS", "B": "VDD"}, "EN low: CS, and through MC2 (V_REF then at 0) CO, to VDD; at EN high the comparator starts on the ok side at once, as DIV does, instead of waiting for the tail to charge CS", w="0.15u", l="0.5u")
s.dev("pmos", "MGQ", {"S": "VDD", "G": "SI", "D": "GB", "B": "VDD"}, "guard bias: SI copy ~20 nA (m=2 on the two-unit SI diode)", w="0.15u", l="24u", m=SI_M)
s.dev("npn", "QG", {"C": "GB", "B": "GB", "E": "VSS", "S": "VSS"}, "guard diode: GB = V_BE at 20 nA")
s.dev("npn", "QG2", {"C": "GL", "B": "GB", "E": "VSS", "S": "VSS"}, "sinks 20 nA from GL")
s.dev("pmos", "MGD", {"S": "VDD", "G": "GB", "D": "GL", "B": "VDD"}, "GL high once VDD > V_BE + V_SG (see MGDW)", w=MGDW, l=MGDL)
s.dev("nmos", "MC5", {"D": "CX", "G": "CO", "S": "CY", "B": "VSS"}, "second stage: one MC3 unit at the load MC6 = I1/8 switches where CO = CA", w="0.15u", l="8u")
s.dev("nmos", "MC7", {"D": "CY", "G": "GL", "S": "CZ", "B": "VSS"}, "guard in series: CX cannot fall while GL is low", w="1u", l="1u")
s.dev("pmos", "MGX", {"S": "VDD", "G": "GL", "D": "CX", "B": "VDD"}, "guard: holds CX high (not ok) while GL is low; without it CX floated from power-up and UP was high from 0.35 to 0.55 V on a ramp (fast, 85 C)", w="0.15u", l="2u")
s.dev("nmos", "MC8", {"D": "CZ", "G": "EN", "S": "VSS", "B": "VSS"}, "EN low: no path from MCE through MC5 (CO is then at VDD)", w="1u", l="1u")
s.dev("nmos", "MNL", {"D": "PL", "G": "CA", "S": "VSS", "B": "VSS"}, "one MC3 unit: 1/8 of I1 (~30 nA)", w="0.15u", l="8u")
s.dev("pmos", "MPL", {"S": "VDD", "G": "PL", "D": "PL", "B": "VDD"}, "diode; the load is biased here, not from SI: on SI, MC6's triode channel coupled CX's 1 V swing into iref (I_N -0.03 % at each trip)", w="0.3u", l="4u")
s.dev("pmos", "MC6", {"S": "VDD", "G": "PL", "D": "CX", "B": "VDD"}, "load I1/8", w="0.3u", l="4u")
s.dev("pmos", "MCE", {"S": "VDD", "G": "EN", "D": "CX", "B": "VDD"}, "EN low: CX to VDD (not ok); l=4u leaks little onto CX", w="0.15u", l="4u")
s.dev("pmos", "MVA", {"S": "VDD", "G": "CX", "D": "VOK", "B": "VDD"}, "VOK high = VDD ok; long: slow CX edges draw little", w="0.15u", l="1u")
s.dev("nmos", "MVB", {"D": "VOK", "G": "CX", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="1u")
s.dev("pmos", "MVC", {"S": "VDD", "G": "VOK", "D": "VOKN", "B": "VDD"}, "", w="0.15u", l="0.5u")
s.dev("nmos", "MVD", {"D": "VOKN", "G": "VOK", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="0.5u")
# NAND4(EN, UPP, UPI, VOK) -> UPN; filter F; buffer -> UP
for i, g in enumerate(["EN", "UPP", "UPI", "VOK"]):
    s.dev("pmos", f"MNP{i}", {"S": "VDD", "G": g, "D": "UPN", "B": "VDD"}, "NAND4" if i == 0 else "", w="0.15u", l="0.13u")
    s.dev("nmos", f"MNN{i}", {"D": "UPN" if i == 0 else f"NA{i}", "G": g, "S": f"NA{i + 1}" if i < 3 else "VSS", "B": "VSS"}, "", w="0.3u", l="0.13u")
s.dev("pmos", "MF1", {"S": "VDD", "G": "UPN", "D": "F", "B": "VDD"}, "weak (~50 nA): F reaches the inverter trip ~0.4 us after the AND", w="0.15u", l="72u")
s.dev("nmos", "MF2", {"D": "F", "G": "UPN", "S": "VSS", "B": "VSS"}, "F emptied at once", w="0.3u", l="0.13u")
s.dev("nmos", "MCF", {"D": "VSS", "G": "F", "S": "VSS", "B": "VSS"}, "gate capacitor of F", w="3u", l="3u")
s.dev("pmos", "MO1", {"S": "VDD", "G": "F", "D": "FN", "B": "VDD"}, "", w="0.15u", l="0.5u")
s.dev("nmos", "MO2", {"D": "FN", "G": "F", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="0.5u")
s.dev("pmos", "MO3", {"S": "VDD", "G": "FN", "D": "UP", "B": "VDD"}, "output: UP at VDD levels", w="0.6u", l="0.13u")
s.dev("nmos", "MO4", {"D": "UP", "G": "FN", "S": "VSS", "B": "VSS"}, "", w="0.3u", l="0.13u")
s.write(str(Path(__file__).resolve().parents[2] / "xschem" / "startup.sch"))
