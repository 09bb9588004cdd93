"""Writes xschem/startup.sch (generated: edit this file, run it, then `make netlist`)."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch_b import Sch

# Sizes shared by both cores (P = ptat_gen via SP, I = iref via SI).
SENSE = dict(w="0.5u", l="2u")     # 1/4 of the w=2u l=2u unit: ~0.6 uA when the core is up
LOAD = dict(w="0.15u", l="120u")   # gate EN: ~0.2 uA, so DS rises at ~25 % of the core current
KICK = dict(w="0.15u", l="4u")     # gate KN at VDD: a few uA out of the gate node while kicking
# VDD detector: threshold V_SG(MD1) + V_GS(MX) ~1.0 V at typ (both ~0.1 uA, long devices for overdrive)
MD1W, MD1L, MXW, MXL, MY2L = "0.15u", "8u", "0.15u", "2u", "12u"
COPY = dict(w="0.15u", l="4u")     # 1/27 of a unit on SI: ~0.09 uA for the VDD detector
# iref's SI diode is two units (P2, m=2: its lower V_SG gives the M2/MC2 branch headroom at 1.14 V), so
# every copy on SI is doubled (m=2) and carries the current it carried from the one-unit diode.
SI_M = 2

s = Sch()
for k, n in [("io", "VDD"), ("io", "VSS"), ("in", "EN"), ("io", "SP"), ("io", "SI"), ("out", "UP")]:
    s.port(k, n)
T = s.text
T("startup: level-sensitive, one sense per core. Sense PMOS (1/4 unit) on the core's mirror gate against a weak NMOS load (gate EN, ~0.2 uA):")
T("DSx rises when the core carries more than ~25 % of its current. While DSx is low, KNx is high and the kick NMOS sinks a few uA from SP/SI.")
T("VDD detector (current mode): A = VDD - V_SG(MD1 at I0); MX (gate A) sinks against MY1+MY2 (2 I0): B falls when VDD > V_SG + V_GS (~1.05 V).")
T("Once VOK is high MY2 is switched out (hysteresis ~ n V_T ln 2 on V_GS). I0 = SI copy (~0.09 uA), so the detector needs iref up; UP needs it too.")
T("UP = buffer(F); F charges through a weak PMOS (~0.4 us) only while NAND4(EN, UPP, UPI, VOK) is low and is emptied at once when it goes high:")
T("the kick fakes the sense (it pulls the gate node down) and the detector says OK while unbiased, so UP waits ~0.4 us of clean AND. No one-shot.")
T("EN low: DSx, VN, F to VSS; kicks opened; SP/SI pulled to VDD by the cores; UP low. Done: ~0.15 uA per sense + ~0.27 uA detector.")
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
# VDD detector, biased by I0 copies of I_REF
s.dev("pmos", "MV0", {"S": "VDD", "G": "SI", "D": "VN", "B": "VDD"}, "I0: I_REF copy ~0.09 uA (m=2 on the two-unit SI diode)", **COPY, m=SI_M)
s.dev("nmos", "MV1", {"D": "VN", "G": "VN", "S": "VSS", "B": "VSS"}, "diode: NMOS bias of the detector", w="0.3u", l="4u")
s.dev("nmos", "MVR", {"D": "VN", "G": "ENB", "S": "VSS", "B": "VSS"}, "EN low: VN to VSS", w="0.15u", l="0.13u")
s.dev("pmos", "MD1", {"S": "VDD", "G": "A", "D": "A", "B": "VDD"}, "diode: A = VDD - V_SG at I0", w=MD1W, l=MD1L)
s.dev("nmos", "MS", {"D": "A", "G": "VN", "S": "VSS", "B": "VSS"}, "sink I0 (mirror of MV1)", w="0.3u", l="4u")
s.dev("nmos", "MX", {"D": "B", "G": "A", "S": "VSS", "B": "VSS"}, "comparator: sinks 2 I0 at V_GS when VDD ~1.05 V", w=MXW, l=MXL)
s.dev("pmos", "MY1", {"S": "VDD", "G": "SI", "D": "B", "B": "VDD"}, "pull-up I0 (m=2, as MV0)", **COPY, m=SI_M)
s.dev("pmos", "MY2", {"S": "VDD", "G": "SI", "D": "YH", "B": "VDD"}, "pull-up ~I0/3, hysteresis (m=2, as MV0)", w="0.15u", l=MY2L, m=SI_M)
s.dev("pmos", "MYS", {"S": "YH", "G": "VOK", "D": "B", "B": "VDD"}, "out once VOK is high", w="0.15u", l="0.13u")
s.dev("pmos", "MVA", {"S": "VDD", "G": "B", "D": "VOK", "B": "VDD"}, "inverter: VOK high = VDD ok", w="0.15u", l="1u")
s.dev("nmos", "MVB", {"D": "VOK", "G": "B", "S": "VSS", "B": "VSS"}, "", w="0.15u", l="1u")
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
