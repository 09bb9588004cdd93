"""The references and the start-up cell alone: the top level of the detector and rest benches.

refs_text() is netlist/refosc.spice as subcircuit refosc_refs, with the start-up cell, ptat_gen,
iref and fvf_reg wired exactly as in the whole circuit, and the blocks that only load them replaced
by stand-ins, so that a run has no ring edges to follow (cheap, large time steps where nothing
switches):
  ring_core  -> its NMOS mirror diode on IBN (w=2u l=2u, as MND) with its decoupling gate (5u x 5u,
                as CBN), and on V_R the ring's mean current as a resistor, RRING = 131k (7.25 uA at
                0.950 V: fvf_reg's pass device 12.52 uA less its follower's 5.26 uA, whole circuit
                at typ, mid codes) with CRING = 1 pF (the ring's gates on V_R: its 10u x 10u V_BP
                decoupling and the five 1.88u x 2u load caps);
  opamp      -> its NMOS bias diode on IOA (w=2u l=2u, as MNB); V_BP and its wire load go with it;
  lvl_shift  -> nothing (it only loads V_R with its switching current).
I_N is read as the channel current of the stand-in diode (I_N, the node @n.xdut.xmnd...[ids]: it
excludes the decoupling gate's charging current, which rings under trapezoidal integration), and a
0 V source VSU from VDD into the start-up cell's VDD pin reads the cell's own current. Ports: VDD VSS
EN SL0 SL1 SL2 TR0..TR4 UP.
"""
import re

from refosc import spice

SUBCKT = "refosc_refs"
RRING, CRING = "131k", "1p"
STAND_INS = [
    "* stand-ins for ring_core, opamp and lvl_shift (refosc/refs.py)",
    "XMND IBN IBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1",
    "XCBN VSS IBN VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1",
    "XMNB IOA IOA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1",
    f"RRING VR VSS {RRING}",
    f"CRING VR VSS {CRING}",
]


def _one(lines, pattern, what):
    hit = [k for k, ln in enumerate(lines) if re.match(pattern, ln, re.I)]
    if len(hit) != 1:
        raise spice.SimError(f"netlist/refosc.spice: expected one {what} line, found {len(hit)}")
    return hit[0]


def refs_text():
    """netlist/refosc.spice cut down to the references and the start-up cell (module docstring)."""
    lines = (spice.ROOT / "netlist" / "refosc.spice").read_text().splitlines()
    k = _one(lines, r"^\.subckt refosc\s", ".subckt refosc")
    lines[k] = f".subckt {SUBCKT} VDD VSS EN SL0 SL1 SL2 TR0 TR1 TR2 TR3 TR4 UP"
    # the blocks that the stand-ins replace, and the wire loads of nets that leave with them
    for pat, what in [(r"^XOA\s.*\sopamp\s*$", "XOA ... opamp"), (r"^XRC\s.*\sring_core\s*$", "XRC ... ring_core"),
                      (r"^XLS\s.*\slvl_shift\s*$", "XLS ... lvl_shift"), (r"^CWBP\s", "CWBP")]:
        del lines[_one(lines, pat, what)]
    k = _one(lines, r"^XSU\s.*\sstartup\s*$", "XSU ... startup")
    tok = lines[k].split()
    if tok[1].upper() != "VDD":
        raise spice.SimError("netlist/refosc.spice: the start-up cell's first port is not on VDD")
    tok[1] = "VDD_SU"
    lines[k] = " ".join(tok)
    lines.insert(k + 1, "VSU VDD VDD_SU 0")
    k = _one(lines, r"^\.ends refosc\b", ".ends refosc")
    lines[k:k + 1] = STAND_INS + [f".ends {SUBCKT}"]
    return "\n".join(lines)


def pins(sl=3, tr=16, en=None):
    """EN and the code pins, each a copy of VDD or 0 V (they follow a ramping supply); en: EN's own
    waveform instead (a source value such as a PWL)."""
    out = [f"VEN en 0 {en}" if en else "EEN en 0 vdd 0 1"]
    for name, n, code in (("sl", 3, sl), ("tr", 5, tr)):
        for i in range(n):
            node = f"{name}{i}"
            out.append(f"E{node.upper()} {node} 0 vdd 0 1" if (code >> i) & 1 else f"V{node.upper()} {node} 0 0")
    return "\n".join(out)


INSTANCE = f"XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 up {SUBCKT}"


def deck_body(supply, options, saves, analysis, en=None):
    """The body of one run of INSTANCE (the detector, rest and trip benches): VDD's source value,
    the option lines (with any .ic), the vectors to save, the analysis line; EN's waveform as in
    pins(); the vectors go to the binary raw file out.raw."""
    return f"""
{refs_text()}
VDD vdd 0 {supply}
{pins(en=en)}
{INSTANCE}
{options}
.save {' '.join(saves)}
.control
set filetype=binary
{analysis}
write out.raw
.endc"""
# I_N (A) and the start-up cell's current (A) as saved vectors of a run of INSTANCE
I_N = "@n.xdut.xmnd.nsg13_lv_nmos[ids]"
I_SU = "i(v.xdut.vsu)"
