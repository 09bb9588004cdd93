"""headroom bench: each block's worst V_DS - V_DS,sat at 1.14 V, -20 and 85 C (design review D6).

The whole circuit at DC, at the operating point from which every trim run starts (refosc/trim.py:
EN high, the codes on their pins, one ring node held at 0 V), so the references and the regulator
carry their real loads: iref's IN, IF and IOA feed the ring's, the regulator's and the opamp's NMOS
diodes, V_REF and V_BPU the follower's and the opamp's gates, and V_R the ring's bias load (the held
ring draws one stage's PMOS-starved current, about 2 I_F, into the node held low, plus the level
shifter's static current). No ring transient is run. The bench's own copy of the top level holds
RING at 0 V by a source (netlist/refosc.spice renamed refosc_hr, one source added); the product
netlists are not touched. Against a running ring (a trim run at slow, 85 C, 1.14 V, SL 3, TR 31,
means over its counted periods) V_R agreed within 0.1 mV and the pass device's margin within 1.1 mV.

At VDD 1.14 V (the specification's lowest supply) and the corner's process, it runs one DC sweep of
the nine pairs of trim codes TR 0, 16, 31 and SL 0, 3, 7 (PATH) at -20 C and at 85 C, and reads the
kit's PSP vds and vdss of every device in MUST_SAT at each pair. Prints, per block, the worst margin
over both temperatures and the nine pairs in mV (hr_ptat_gen_mv, hr_opamp_mv, hr_iref_mv, hr_fvf_mv)
with the device and the case that set it in a comment line, and the block's worst at -20 C and at
85 C (hr_BLOCK_m20c_mv, hr_BLOCK_85c_mv). A device name that the simulator does not know is an error,
never skipped; a core found resting at any point (V_REF, V_R or V_BN out of the trim's bands, D9) is
an error. HR_TABLE=1 in the environment adds a comment line per case with every margin, the inner
nodes of NODES and the currents of CURRENTS.

At 27 C and SL 3 it also prints D6's second figure, I(1.14 V)/I(1.26 V) - 1 in %, of iref's output
I_N (PCIN) and of ptat_gen's PTAT current (M1) at TR 0, 16 and 31 (sup_iref_trN_pct,
sup_ptat_trN_pct), and the largest magnitude over the three codes (sup_iref_max_pct,
sup_ptat_max_pct).
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np  # noqa: E402

from refosc import spice, trim  # noqa: E402

VDD_LO, VDD_HI = 1.14, 1.26
TEMPS = (-20.0, 85.0)

# Devices that must stay saturated, per block: (instance in the top level, device, kind, reason).
# Left out, each with its reason:
#   diodes (V_DS = V_GS, always saturated): ptat_gen M2; opamp MNB, MPB, ML1; iref M1, P2, P5, M5DT,
#     MB, PCB; fvf_reg MN0, MPD, MPW, MNV; ring_core MND;
#   self-cascode bottoms (V_DS 0.1-0.15 V, at the edge of saturation by design; their tops are
#     checked): iref M5, M5D, MCB;
#   switches and logic (triode by design): every enable switch, ptat_gen's tap multiplexer MX*, iref's
#     TR switches S1*, S2*, the inverters;
#   start paths and senses (off or a logic level once running): iref MQK, PKD, PKM, MJ, MSK, MKR, MKC,
#     MKS; fvf_reg MNW, MPS, MNSK; the startup cell;
#   capacitors: opamp MC; iref CYB; fvf_reg MCC, MCR; ring_core's load and decoupling gates;
#   ring_core's starving devices MPS1-5 and MNS1-5: they carry current only while their stage
#     switches, so a DC point says nothing of them (with the ring held they carry no current or
#     the held node's); the ring bench and the trim run them.
MUST_SAT = {
    "ptat_gen": [
        ("xpt", "m1", "p", "PTAT mirror output into Q1's diode: its V_DS sets the mirror ratio, so I_PTAT"),
        ("xpt", "mpt", "p", "copy of I_PTAT into the V_PT resistor (the string's PTAT end)"),
        ("xpt", "mct", "p", "copy of I_PTAT into Q3, the string's CTAT end"),
        ("xpt", "mr4", "p", "copy of I_PTAT into Q4, the V_REF star"),
    ],
    "opamp": [
        ("xoa", "mnb2", "n", "bias mirror output into the PMOS diode MPB"),
        ("xoa", "mt0", "p", "tail source of the input pair"),
        ("xoa", "mi1", "p", "input pair (INN side)"),
        ("xoa", "mi2", "p", "input pair (INP side)"),
        ("xoa", "ml2", "n", "load mirror output (the first stage's gain node NX)"),
        ("xoa", "m6", "n", "second stage driver"),
        ("xoa", "m7", "p", "second stage source"),
    ],
    "iref": [
        ("xir", "p1", "p", "PTAT core mirror, Y side"),
        ("xir", "pc1", "p", "P1's cascode"),
        ("xir", "m2", "n", "Widlar 8x device"),
        ("xir", "mc2", "n", "M2's cascode (holds M2's V_DS against VDD)"),
        ("xir", "p3", "p", "CTAT loop source into Z"),
        ("xir", "pc3", "p", "P3's cascode"),
        ("xir", "mq3", "n", "the V_GS device of the CTAT current"),
        ("xir", "m6", "n", "PTAT share sunk from YB"),
        ("xir", "m5t", "n", "top of M5's self-cascode (the loop inverter)"),
        ("xir", "p4", "p", "sum source"),
        ("xir", "pc4", "p", "P4's cascode"),
        ("xir", "mcbt", "n", "top of the cascode-bias sink's self-cascode"),
        ("xir", "pin", "p", "I_N output"),
        ("xir", "pcin", "p", "I_N output cascode"),
        ("xir", "pif", "p", "I_F output"),
        ("xir", "pcif", "p", "I_F output cascode"),
        ("xir", "pioa", "p", "opamp bias output"),
        ("xir", "pcioa", "p", "opamp bias output cascode"),
    ],
    "fvf": [
        ("xrg", "mns", "n", "I_F sink at the follower's drain D"),
        ("xrg", "mnb", "n", "bias mirror output under MNBC"),
        ("xrg", "mnbc", "n", "MNB's cascode"),
        ("xrg", "mnc", "n", "common gate from X to D"),
        ("xrg", "mf", "p", "the follower (its V_SG is the replica of the starving PMOS)"),
        ("xrg", "mpt", "p", "pull-up source of X"),
        ("xrg", "mpv", "p", "source of the VCN diode"),
        ("xrg", "mp", "p", "pass device"),
    ],
}
BLOCK_ROW = {"ptat_gen": "hr_ptat_gen_mv", "opamp": "hr_opamp_mv", "iref": "hr_iref_mv", "fvf": "hr_fvf_mv"}
MOS = {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}
# currents printed in that table: I_F out of iref, the regulator's pass device and follower
CURRENTS = [("xir", "pcif", "p"), ("xrg", "mp", "p"), ("xrg", "mf", "p")]
# inner nodes printed beside the margins in the table that HR_TABLE=1 asks for
NODES = ["v(xdut.xrg.x)", "v(xdut.xrg.d)", "v(xdut.xrg.pb)", "v(xdut.xrg.np)", "v(xdut.xrg.vcn)",
         "v(xdut.xir.vb)", "v(xdut.xir.m2d)", "v(xdut.xir.vcp)", "v(xdut.si)", "v(xdut.xir.sc)",
         "v(xdut.xir.yb)", "v(xdut.xir.z)", "v(xdut.xir.y)", "v(xdut.xir.r1t)"]


def vec(inst, dev, kind, par):
    return f"@n.xdut.{inst}.x{dev}.{MOS[kind]}[{par}]"


def devices():
    for block, rows in MUST_SAT.items():
        for inst, dev, kind, _ in rows:
            yield block, inst, dev, kind


# supply figure: I_N out of iref (its output cascode PCIN), I_PTAT of ptat_gen (M1)
SUPPLY = {"iref": ("xir", "pcin", "p"), "ptat": ("xpt", "m1", "p")}


def top_text():
    """netlist/refosc.spice as subcircuit refosc_hr, with RING held at 0 V by VHR."""
    text = (spice.ROOT / "netlist" / "refosc.spice").read_text()
    text, n1 = re.subn(r"(?m)^\.subckt refosc ", ".subckt refosc_hr ", text)
    text, n2 = re.subn(r"(?m)^\.ends refosc\b", "VHR RING VSS 0\n.ends refosc_hr", text)
    if n1 != 1 or n2 != 1:
        raise spice.SimError("netlist/refosc.spice: no single .subckt refosc ... .ends refosc")
    if not re.search(r"(?im)^XRC\s.*\sRING\s+ring_core\s*$", text):
        raise spice.SimError("netlist/refosc.spice: ring_core's RING port is not on net RING")
    return text


# The nine code pairs on one path, each step changing one group of pins: TR 0, 16, 31 differ only in
# TR4 and TR3..TR0 together, SL 0, 3, 7 in SL1..SL0 together and SL2. A DC sweep of the path variable
# K (0..8, quarter steps) walks the pins between neighbouring pairs, so each point starts from its
# neighbour's solution (a fresh operating point costs about 1000 Newton iterations, a step about 15).
PATH = [(0, 0), (0, 16), (0, 31), (3, 31), (3, 16), (3, 0), (7, 0), (7, 16), (7, 31)]
K_STEP = 0.25
PER = int(round(1 / K_STEP))
N_K = (len(PATH) - 1) * PER + 1
K_SUP = (3, 5)                      # SL 3 at TR 31, 16, 0: D6's supply figure
GROUPS = {"tr4": lambda sl, tr: tr >> 4 & 1, "trlo": lambda sl, tr: tr & 1,
          "sllo": lambda sl, tr: sl & 1, "sl2": lambda sl, tr: sl >> 2 & 1}
PINS = {"tr0": "trlo", "tr1": "trlo", "tr2": "trlo", "tr3": "trlo", "tr4": "tr4",
        "sl0": "sllo", "sl1": "sllo", "sl2": "sl2"}


def check_path():
    for sl, tr in PATH:
        s, t = trim.codes(sl, tr)
        got = {**{f"sl{i}": b for i, b in enumerate(s)}, **{f"tr{i}": b for i, b in enumerate(t)}}
        for pin, g in PINS.items():
            if GROUPS[g](sl, tr) != got[pin]:
                raise ValueError(f"pin {pin} of SL {sl} TR {tr} is not its group {g}'s level")


def drive_lines():
    """VDD, EN and the code pins (each through the trim's R_PIN) as functions of v(vdd) and the
    path variable v(k)."""
    lines = [f"VDD vdd 0 {VDD_LO:g}", "VK k 0 0", "BEN en_d 0 V = v(vdd)", f"REN en_d en {trim.R_PIN}"]
    for g, fn in GROUPS.items():
        pts = ", ".join(f"{k}, {fn(sl, tr)}" for k, (sl, tr) in enumerate(PATH))
        lines.append(f"B{g.upper()} {g}_d 0 V = v(vdd) * pwl(v(k), {pts})")
    for pin, g in PINS.items():
        lines.append(f"R{pin.upper()} {g}_d {pin} {trim.R_PIN}")
    return lines


def deck(name, seed):
    check_path()
    saves = ["v(xdut.vref)", "v(xdut.vr)", "v(xdut.ibn)", "v(k)", "v(vdd)", *NODES]
    for _, inst, dev, kind in devices():
        saves += [vec(inst, dev, kind, "vds"), vec(inst, dev, kind, "vdss")]
    for inst, dev, kind in [*SUPPLY.values(), *CURRENTS]:
        saves.append(vec(inst, dev, kind, "ids"))
    saves = list(dict.fromkeys(saves))
    ctl = ["set filetype=binary",
           # 27 C (the deck's temperature): SL 3 at TR 31, 16, 0, at 1.14 and 1.26 V
           f"dc vk {K_SUP[0]} {K_SUP[1]} {K_STEP} vdd {VDD_LO:g} {VDD_HI:g} {VDD_HI - VDD_LO:.4g}",
           "write sup.raw",
           # 1.14 V: the whole path at -20 C, then at 85 C
           f"dc vk 0 {len(PATH) - 1} {K_STEP} temp {TEMPS[0]:g} {TEMPS[1]:g} {TEMPS[1] - TEMPS[0]:g}",
           "write hr.raw"]
    # ngspice saves a vector of zeros for a device that does not exist; reading each parameter from
    # the last point makes a missing name an error in the log ("no such device"), which voids the run
    named = [vec(inst, dev, kind, par) for _, inst, dev, kind in devices() for par in ("vds", "vdss")]
    named += [vec(inst, dev, kind, "ids") for inst, dev, kind in [*SUPPLY.values(), *CURRENTS]]
    ctl += [f"let chk{k} = {v}" for k, v in enumerate(dict.fromkeys(named))]
    body = "\n".join([
        top_text(), *drive_lines(),
        "XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up refosc_hr",
        "CL clk_raw 0 20f",
        ".options method=gear reltol=1e-4",
        ".save " + " ".join(saves),
        ".control", *ctl, ".endc"])
    return spice.compose("refosc headroom", body, 27, VDD_LO, name, seed, top=False, cells=spice.LEAVES)


def need(d, key, where):
    if key not in d:
        raise spice.SimError(f"{where}: '{key}' is not in the simulator's output (a device or node name "
                             "not found is an error)")
    return d[key]


def margin(d, inst, dev, kind, i):
    vds = need(d, "v(" + vec(inst, dev, kind, "vds") + ")", "hr.raw")[i]
    vdss = need(d, "v(" + vec(inst, dev, kind, "vdss") + ")", "hr.raw")[i]
    return (vds - vdss) * 1e3            # PSP gives both in the device's own sense (positive for PMOS too)


def check_live(d, i, where):
    for node, (lo, hi) in trim.BANDS.items():
        v = need(d, node, where)[i]
        if not lo <= v <= hi:
            raise spice.SimError(f"{where}: {node} = {v:.4f} V is outside its band {lo}..{hi} V (a core is "
                                 "not up: D9)")


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "headroom bench: worst V_DS - V_DS,sat per block at 1.14 V")
    spice.run(deck(name, seed), out / "hr")
    d = spice.read_raw(out / "hr" / "hr.raw")
    if len(need(d, "v(k)", "hr.raw")) != 2 * N_K:
        raise spice.SimError(f"hr.raw holds {len(d['v(k)'])} points, not {2 * N_K}: the sweep stopped")
    worst = {}           # block -> (mV, device, case)
    per_t = {}           # (block, temp) -> mV
    table = []
    for it, temp in enumerate(TEMPS):
        for k, (sl, tr) in enumerate(PATH):
            i = it * N_K + k * PER
            if abs(d["v(k)"][i] - k) > 1e-6:
                raise spice.SimError(f"hr.raw point {i} is at K = {d['v(k)'][i]:g}, not {k}")
            case = f"SL {sl} TR {tr} {temp:g} C"
            check_live(d, i, case)
            row = {"case": case, "vr": d["v(xdut.vr)"][i]}
            row.update({n[7:-1]: need(d, n, "hr.raw")[i] for n in NODES})
            row.update({f"i_{dev}_ua": abs(need(d, "i(" + vec(inst, dev, kind, "ids") + ")", "hr.raw")[i]) * 1e6
                        for inst, dev, kind in CURRENTS})
            for block, inst, dev, kind in devices():
                m = margin(d, inst, dev, kind, i)
                row[dev if block != "fvf" else "f_" + dev] = m
                if block not in worst or m < worst[block][0]:
                    worst[block] = (m, dev.upper(), case)
                key = (block, temp)
                per_t[key] = min(per_t.get(key, m), m)
            table.append(row)
    if os.environ.get("HR_TABLE"):
        for row in table:
            print("# " + " ".join(f"{k}={v:.1f}" if isinstance(v, float) and k != "vr" and "." not in k else
                                  f"{k}={v:.4f}" if isinstance(v, float) else str(v) for k, v in row.items()))
    for block, row in BLOCK_ROW.items():
        m, dev, case = worst[block]
        print(f"# {row}: {dev} at {case}, {VDD_LO:g} V")
        print(f"{row} = {m:.1f}")
        for temp in TEMPS:
            tag = "m20c" if temp < 0 else f"{int(temp)}c"
            print(f"{row[:-3]}_{tag}_mv = {per_t[(block, temp)]:.1f}")
    # D6's supply figure at 27 C, SL 3, TR 31, 16, 0: I(1.14 V)/I(1.26 V) - 1
    s = spice.read_raw(out / "hr" / "sup.raw")
    n_sup = (K_SUP[1] - K_SUP[0]) * PER + 1
    if len(need(s, "v(k)", "sup.raw")) != 2 * n_sup:
        raise spice.SimError(f"sup.raw holds {len(s['v(k)'])} points, not {2 * n_sup}: the sweep stopped")
    for key, (inst, dev, kind) in SUPPLY.items():
        ids = np.abs(need(s, "i(" + vec(inst, dev, kind, "ids") + ")", "sup.raw"))
        figs = []
        for j, k in enumerate(range(K_SUP[0], K_SUP[1] + 1)):
            sl, tr = PATH[k]
            lo, hi = j * PER, n_sup + j * PER
            for i, v in ((lo, VDD_LO), (hi, VDD_HI)):
                if abs(s["v(vdd)"][i] - v) > 1e-9 or abs(s["v(k)"][i] - k) > 1e-6:
                    raise spice.SimError(f"sup.raw point {i} is not SL {sl} TR {tr} at {v:g} V")
                check_live(s, i, f"SL {sl} TR {tr} 27 C {v:g} V")
            figs.append((ids[lo] / ids[hi] - 1) * 100)
            print(f"sup_{key}_tr{tr}_pct = {figs[-1]:.3f}")
        # the row's figure: the largest magnitude over the three codes
        print(f"sup_{key}_max_pct = {max(abs(f) for f in figs):.3f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "headroom")
