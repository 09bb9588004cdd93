"""stab bench: small-signal stability of the IP's three feedback loops (design review D8; the
architecture's opamp and fvf_reg rows and the iref CTAT loop).

The loops, each measured as a return ratio T by Tian's double injection (a 0 V source in series and
a 0 A current source into its driving side, each given AC 1 in turn; exact for a single loop
wherever it is broken, with no DC change; T > 0 at DC for negative feedback):
  opamp    the unity buffer V_BPU -> V_BP: broken between its OUT (driving side) and INN
  fvf_reg  the regulator loop V_R -> MF -> D -> MNC -> X -> MP -> V_R: broken between node X (driving
           side: MNC, MPT, the Miller capacitor MCC) and the pass device's gate
  iref     the CTAT loop Z -> M5 -> SC -> P4 -> YB -> MQ3 -> Z: broken between Z (driving side: the
           diode M5D/M5DT, MQ3, PC3) and the gates of M5 and its self-cascode top M5T (as the block deck
           iref_stab did before this bench)
Every loop runs in the whole circuit at the corner's process and supply, SL 3, TR 0 and 31, at
-20, 27 and 85 C, each from its own operating point: the blocks are biased by the real ptat_gen,
iref and startup (cores checked up: V_REF, V_R and V_BN in the trim's bands, D9). The bench's own
copy of the top level (netlist/refosc.spice, renamed refosc_stab) differs from the product in:
  - fvf_reg_stab, iref_stab: copies of fvf_reg and iref read from $SIGNOFF_NETLIST (standalone:
    netlist/CELL.spice), renamed, with the loop's net split and the probe put between;
  - the opamp's INN on its own net, the probe between OUT (V_BP) and INN;
  - ring_core_held: a copy of ring_core with the first stage's input transistors on VSS instead of
    the ring node, so the ring rests in one of its states (stage outputs alternately at V_R and
    VSS). Every starving PMOS then sits at V_SD = 0 with its channel on at both ends, its largest
    gate capacitance (a starving PMOS that conducts is saturated, with less), so V_BP carries the
    ring's starving gates, its V_BP decoupling (XCBP to V_R) and wire loads at their worst for the
    opamp; V_R carries the ring's stage capacitors and wire load. A running ring has no operating
    point to linearise about: AC needs a static state;
  - ILOAD, an ideal DC sink from V_R: the ring's current (no AC conductance: the least damping),
    0 (no load) or I_RING_MAX.
The lvl_shift, ptat_gen, startup and the top's wire loads are the product's.

Prints, each the worst over the three temperatures and both TR codes (the opamp and iref loops at
full load, the running state; the regulator at 0 and at I_RING_MAX):
  opamp_pm_deg, opamp_ugf_mhz, opamp_gm_db
  fvf_pm_noload_deg, fvf_ugf_noload_mhz, fvf_gm_noload_db
  fvf_pm_load_deg, fvf_ugf_load_mhz, fvf_gm_load_db
  iref_pm_deg, iref_ugf_mhz, iref_gm_db
pm: 180 + phase(T) at |T| = 1 (the smallest over every crossing of 1, if there are several), ugf that
crossing's frequency; gm: -20 log10 |T| at the first frequency above the last crossing of 1 where
the phase of T reaches -180 deg, or, where it does not below F_STOP (the regulator: a feed-forward
path through its Miller capacitor holds the phase just above -180 deg at high frequency), where the
phase comes nearest to -180 deg above that crossing. pm and ugf printed for a loop are from its run
with the smallest phase margin; gm is the smallest over its runs. A run that fails, an analysis that
did not run, a core not up, or a margin that cannot be measured (|T| never crossing 1 in the band,
T not positive at F_START: positive feedback or a probe on the wrong net) exits non-zero with a
message.

`python3 benches/stab.py --ring-current [--corner X]` measures the basis of I_RING_MAX instead: the
mean current out of fvf_reg's V_R in the whole circuit (trim runs, refosc/trim.py) at SL 0 and 7,
TR 0 and 31, -20 and 85 C, at the corner's supply; it prints ivr_max_ua.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice, trim  # noqa: E402

TEMPS = [-20.0, 27.0, 85.0]
TRS = [0, 31]
SL = trim.SL_MID
# Full load of the regulator: three times the largest mean current that the IP draws from V_R
# (ring_core and lvl_shift), the architecture's fvf_reg range (phase margin >= 45 deg from 0 to 3x the
# mean ring current) for the current's swing within a period. The mean, from
# `python3 benches/stab.py --ring-current --corner X` (whole circuit, SL 0/7, TR 0/31, -20/85 C, the
# corner's supply), is largest at SL 7, TR 31, 85 C at every corner: typ 9.12, slow 7.95, fast
# 10.69, sf 9.03, fs 9.11 uA. The regulator's margin rises with load (fast, TR 0, -20 C: 56, 65, 76,
# 91, 101, 101 deg at 0, 2, 5, 10, 20, 30 uA), so the no-load end binds.
I_RING_MAX = 33e-6
# AC band: the opamp's dominant pole lies near 0.4 kHz and the iref loop's near 50 kHz (CYB at YB),
# the unity-gain frequencies between 0.7 and 50 MHz; the phase crossings lie below 20 MHz.
F_START, F_STOP, PTS_DEC = 10.0, 10e9, 20
# The operating point's bands (D9): the trim's
BANDS = {"vref": ("v(xdut.vref)", trim.BANDS["v(xdut.vref)"]), "vr": ("v(xdut.vr)", trim.BANDS["v(xdut.vr)"]),
         "ibn": ("v(xdut.ibn)", trim.BANDS["v(xdut.ibn)"])}
# iref: the devices whose gates carry the CTAT loop from Z into SC (M5 and its self-cascode top)
IREF_BREAK = ("XM5", "XM5T")


class NetlistError(spice.SimError):
    """A netlist that the bench cannot turn into its probed copy."""


# ---- netlist copies ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def subckt_lines(text, cell):
    """The lines of '.subckt CELL ... .ends' in text (continuations joined); NetlistError if absent."""
    lines = logical_lines(text)
    start = [k for k, ln in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(cell)}(\s|$)", ln)]
    if len(start) != 1:
        raise NetlistError(f"no single '.subckt {cell}' in the netlist ({len(start)} found)")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"(?i)^\s*\.ends\b", lines[k]):
            return lines[start[0]:k + 1]
        if re.match(r"(?i)^\s*\.subckt\b", lines[k]):
            break
    raise NetlistError(f"'.subckt {cell}' has no .ends")


def instance(line):
    """(name, nodes, model) of an X or M instance line, or None. The model is the last token that is
    not a parameter (key=value)."""
    tok = line.split()
    if not tok or tok[0][0].upper() not in "XM":
        return None
    plain = [k for k, t in enumerate(tok) if "=" not in t]
    if len(plain) < 3:
        return None
    return tok[0], tok[1:plain[-1]], tok[plain[-1]]


def is_mos(inst, kind=""):
    return inst is not None and len(inst[1]) == 4 and re.search(rf"(?i)sg13_\w*{kind}mos", inst[2]) is not None


def _nets(lines):
    nets = set()
    for ln in lines[1:-1]:
        tok = ln.split()
        if tok and tok[0][0].upper() in "XMRCVIDLQEGFH":
            inst = instance(ln)
            nets.update(inst[1] if inst else tok[1:3])
    return {n.upper() for n in nets}


def _set_node(line, index, net):
    tok = line.split()
    tok[1 + index] = net
    return " ".join(tok)


def split_gates(lines, devices, net, new_cell, probe="PRB"):
    """Copy of a subcircuit (lines from subckt_lines) renamed new_cell, with the gates of `devices`
    (instance names) moved from `net` to a new net NET_PRB, and the probe between them: V<probe>
    from NET (the driving side, +) to NET_PRB and I<probe> injecting into NET, both 0 at DC and AC."""
    head = lines[0].split()
    cell = head[1]
    if net.upper() not in _nets(lines) | {p.upper() for p in head[2:]}:
        raise NetlistError(f"{cell}: net {net} not found")
    new_net = f"{net}_{probe}"
    if new_net.upper() in _nets(lines):
        raise NetlistError(f"{cell}: net {new_net} already exists")
    out = [" ".join([head[0], new_cell, *head[2:]])]
    moved = set()
    for ln in lines[1:-1]:
        inst = instance(ln)
        if inst and inst[0].upper() in {d.upper() for d in devices}:
            if not is_mos(inst) or inst[1][1].upper() != net.upper():
                raise NetlistError(f"{cell}: {inst[0]} is not a MOS with its gate on {net}")
            ln = _set_node(ln, 1, new_net)
            moved.add(inst[0].upper())
        out.append(ln)
    missing = {d.upper() for d in devices} - moved
    if missing:
        raise NetlistError(f"{cell}: no device {', '.join(sorted(missing))} to split from net {net}")
    out += [f"V{probe} {net} {new_net} dc 0 ac 0", f"I{probe} 0 {net} dc 0 ac 0", f".ends {new_cell}"]
    return out


def fvf_probe(text, cell="fvf_reg", new_cell="fvf_reg_stab"):
    """fvf_reg's copy with the loop probe at the pass gate. The pass device is the one PMOS from
    VDD (port 1) to V_R (port 6); its gate net (node X) is split: the pass gate alone goes to
    X_PRB, the probe source runs from X to X_PRB."""
    lines = subckt_lines(text, cell)
    ports = lines[0].split()[2:]
    if len(ports) != 6:
        raise NetlistError(f"{cell}: {len(ports)} ports, not VDD VSS EN IB VREF VR")
    vdd, vr = ports[0].upper(), ports[5].upper()
    passes = [inst for inst in map(instance, lines[1:-1])
              if is_mos(inst, "p") and {inst[1][0].upper(), inst[1][2].upper()} == {vdd, vr}]
    if len(passes) != 1:
        raise NetlistError(f"{cell}: the pass-gate net is not found: {len(passes)} PMOS from {ports[0]} "
                           f"to {ports[5]}, one expected")
    name, nodes, _ = passes[0]
    return split_gates(lines, [name], nodes[1], new_cell)


def iref_probe(text, cell="iref", new_cell="iref_stab"):
    """iref's copy with the CTAT loop's probe at the gates of M5 and M5T (both on Z)."""
    lines = subckt_lines(text, cell)
    gates = {}
    for inst in map(instance, lines[1:-1]):
        if inst and inst[0].upper() in IREF_BREAK and is_mos(inst):
            gates[inst[0].upper()] = inst[1][1]
    if set(gates) != set(IREF_BREAK) or len({g.upper() for g in gates.values()}) != 1:
        raise NetlistError(f"{cell}: the CTAT loop's break is not found: {', '.join(IREF_BREAK)} with one "
                           f"common gate net expected, found {gates or 'none'}")
    return split_gates(lines, IREF_BREAK, next(iter(gates.values())), new_cell)


def ring_held(text, cell="ring_core", new_cell="ring_core_held"):
    """ring_core's copy with the ring opened: the transistors gated by the ring node (port 5), its
    first stage's input, get their gates on VSS (port 2). MOS capacitors (drain = source) on the
    ring node stay."""
    lines = subckt_lines(text, cell)
    ports = lines[0].split()[2:]
    if len(ports) != 5:
        raise NetlistError(f"{cell}: {len(ports)} ports, not VR VSS VBP IBN RING")
    vss, ring = ports[1], ports[4]
    out = [" ".join([lines[0].split()[0], new_cell, *ports])]
    held = 0
    for ln in lines[1:-1]:
        inst = instance(ln)
        if is_mos(inst) and inst[1][1].upper() == ring.upper() and inst[1][0].upper() != inst[1][2].upper():
            ln = _set_node(ln, 1, vss)
            held += 1
        out.append(ln)
    if held == 0:
        raise NetlistError(f"{cell}: no transistor gated by the ring node {ring}")
    return out + [f".ends {new_cell}"]


def top_copy(top_text):
    """netlist/refosc.spice's refosc as refosc_stab: fvf_reg, iref and ring_core replaced by the
    copies above; the opamp's INN split from OUT with the probe between; ILOAD from V_R to VSS."""
    lines = subckt_lines(top_text, "refosc")
    out = [" ".join([lines[0].split()[0], "refosc_stab", *lines[0].split()[2:]])]
    seen = {}
    extra = []
    swap = {"fvf_reg": "fvf_reg_stab", "iref": "iref_stab", "ring_core": "ring_core_held"}
    for ln in lines[1:-1]:
        inst = instance(ln)
        if inst and inst[2] in (*swap, "opamp"):
            name, nodes, model = inst
            seen[model] = seen.get(model, 0) + 1
            if model == "opamp":
                # ports VDD VSS EN IB INP INN OUT
                if nodes[5].upper() != nodes[6].upper():
                    raise NetlistError("refosc: the opamp is not a unity buffer (INN is not on OUT)")
                nodes = [*nodes[:5], f"{nodes[6]}_PRB", nodes[6]]
                extra += [f"VPRBO {nodes[6]} {nodes[5]} dc 0 ac 0", f"IPRBO 0 {nodes[6]} dc 0 ac 0"]
            else:
                if model == "fvf_reg":
                    extra.append(f"ILOAD {nodes[5]} {nodes[1]} dc 0")
                model = swap[model]
            ln = " ".join([name, *nodes, model, *ln.split()[len(inst[1]) + 2:]])
        out.append(ln)
    for cell in (*swap, "opamp"):
        if seen.get(cell) != 1:
            raise NetlistError(f"refosc: {seen.get(cell, 0)} instances of {cell}, one expected")
    return out + extra + [".ends refosc_stab"]


def cells_source(cell):
    """The text that holds the leaf cell: signoff's netlist when it runs us, else spice.leaf_path's."""
    env = os.environ.get("SIGNOFF_NETLIST")
    path = Path(env) if env else spice.leaf_path(cell)
    if not path.exists():
        raise spice.SimError(f"{path} is missing")
    return path.read_text()


def copies_text():
    parts = [fvf_probe(cells_source("fvf_reg")), iref_probe(cells_source("iref")),
             ring_held(cells_source("ring_core")),
             top_copy((spice.ROOT / "netlist" / "refosc.spice").read_text())]
    return "\n".join("\n".join(p) for p in parts)


# ---- return ratio --------------------------------------------------------------------------------

# probe: (voltage source, current source, driving-side node) as ngspice names them
PROBES = {"opamp": ("v.xdut.vprbo", "i.xdut.iprbo", "v(xdut.vbp)"),
          "fvf": ("v.xdut.xrg.vprb", "i.xdut.xrg.iprb", "v(xdut.xrg.x)"),
          "iref": ("v.xdut.xir.vprb", "i.xdut.xir.iprb", "v(xdut.xir.z)")}


def tian(v1, i1, v2, i2):
    """Return ratio from the two injections: run 1 (voltage source AC 1), run 2 (current source AC 1);
    v: the driving-side node (the source's + node), i: the current through the source from + to -.
    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)) (Tian et al., "Striving for small-signal
    stability", 2001), positive at DC for negative feedback."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(f, t, what):
    """(pm_deg, ugf_hz, gm_db, phase_crossed) of return ratio t over frequencies f. Raises
    MeasureError where a phase margin cannot be measured."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if not np.all(np.isfinite(t)):
        raise measure.MeasureError(f"{what}: the return ratio is not finite")
    if t[0].real <= 0 or abs(np.angle(t[0], deg=True)) > 45:
        raise measure.MeasureError(f"{what}: T = {t[0]:.3g} at {f[0]:g} Hz is not positive (not a negative "
                                   "feedback loop at DC, or the probe is on the wrong net)")
    mag = np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    lf = np.log10(f)
    cross = [k for k in range(len(f) - 1) if (mag[k] >= 0) != (mag[k + 1] >= 0)]
    if not cross:
        raise measure.MeasureError(f"{what}: |T| never crosses 1 between {f[0]:g} and {f[-1]:g} Hz "
                                   f"(|T| = {10 ** mag[0]:.3g} to {10 ** mag[-1]:.3g})")
    pms = []
    for k in cross:
        a = mag[k] / (mag[k] - mag[k + 1])
        pms.append((180.0 + ph[k] + a * (ph[k + 1] - ph[k]), 10 ** (lf[k] + a * (lf[k + 1] - lf[k]))))
    pm, ugf = min(pms)
    # gain margin: at the first frequency above the last unity crossing where the phase reaches
    # -180 deg (mod 360). Where it does not below f[-1] (a feed-forward path through the Miller
    # capacitor holds the regulator's phase just above -180 deg up to the band's end), it is taken
    # where the phase comes nearest to -180 deg above the crossing.
    last = cross[-1] + 1
    for k in range(last, len(f) - 1):
        lo, hi = sorted((ph[k], ph[k + 1]))
        level = -180.0 + 360.0 * np.floor((hi + 180.0) / 360.0)     # the -180 + 360 n level below hi
        if lo <= level <= hi and ph[k] != ph[k + 1]:
            a = (level - ph[k]) / (ph[k + 1] - ph[k])
            return pm, ugf, -20.0 * (mag[k] + a * (mag[k + 1] - mag[k])), True
    dist = np.abs((ph[last:] + 180.0 + 180.0) % 360.0 - 180.0)     # distance from -180 (mod 360)
    return pm, ugf, -20.0 * mag[last + int(np.argmin(dist))], False


# ---- the runs --------------------------------------------------------------------------------------

def _ac_block(probe, tag):
    vsrc, isrc, node = PROBES[probe]
    lines = []
    for run, (vm, im) in enumerate(((1, 0), (0, 1)), 1):
        lines += [f"alter @{vsrc}[acmag] = {vm}", f"alter @{isrc}[acmag] = {im}",
                  f"ac dec {PTS_DEC} {F_START:g} {F_STOP:g}",
                  f"let vr = real({node})", f"let vi = imag({node})",
                  f"let ir = real(i({vsrc}))", f"let ii = imag(i({vsrc}))",
                  f"wrdata {tag}_{probe}_{run}.txt vr vi ir ii"]
    return lines + [f"alter @{isrc}[acmag] = 0"]


def points():
    """(tag, tr, load, probes) in run order at each temperature. The opamp and iref loops run at
    full load (the running IP); the regulator at no load and at full load."""
    out = []
    for tr in TRS:
        loads = [(0.0, ("fvf",)), (I_RING_MAX, ("fvf", "opamp", "iref"))]
        if tr == TRS[-1]:
            loads.reverse()
        for load, probes in loads:
            out.append((f"tr{tr}_{'load' if load else 'noload'}", tr, load, probes))
    return out


def _tag(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def circuit(vdd):
    return "\n".join([
        copies_text(),
        f"VDD vdd 0 {vdd:g}",
        trim.pin_lines(SL, TRS[0], vdd),
        "XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up refosc_stab",
        "CL clk_raw 0 20f"])


def deck_guess(name, c, seed):
    """The first operating point (TEMPS[0], TR TRS[0], no load), from scratch: its node voltages
    become the nodesets of the AC deck, whose many operating points then need a few Newton steps
    each instead of gmin stepping from zero (about 0.4 s of CPU each)."""
    body = "\n".join([circuit(c["vdd"]), ".control", "op", "write guess.raw all", ".endc"])
    return spice.compose("refosc stab bench: first operating point", body, TEMPS[0], c["vdd"], name, seed,
                         top=False, cells=spice.LEAVES)


def nodesets(raw):
    """.nodeset lines for every circuit node of an operating point (device-internal nodes and
    branch currents left out)."""
    d = spice.read_raw(raw)
    out = []
    for n, v in d.items():
        m = re.fullmatch(r"v\((.+)\)", n) if n.startswith("v(") else re.fullmatch(r"([^()#]+)", n)
        if m and "#" not in n and not n.startswith("i("):
            out.append(f".nodeset v({m.group(1)})={v[0]:.6g}")
    if len(out) < 50:
        raise spice.SimError(f"{raw}: only {len(out)} node voltages in the first operating point")
    return "\n".join(out)


def deck_ac(name, c, seed, guess):
    """All temperatures, codes, loads and injections in one run (option temp between them)."""
    vdd = c["vdd"]
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPS:
        ctl.append(f"option temp={temp:g}")
        for tag, tr, load, probes in points():
            tag = f"{_tag(temp)}_{tag}"
            _, bits = trim.codes(SL, tr)
            ctl += [f"alter @vtr{i}[dc] = {b * vdd:g}" for i, b in enumerate(bits)]
            ctl += [f"alter @i.xdut.iload[dc] = {load:g}", "op"]
            ctl += [f"let op_{k} = {vec}" for k, (vec, _) in BANDS.items()]
            ctl.append(f"echo \"op {tag} " + " ".join(f"{k} $&op_{k}" for k in BANDS) + "\"")
            for probe in probes:
                ctl += _ac_block(probe, tag)
    body = "\n".join([circuit(vdd), guess, ".control", *ctl, ".endc"])
    return spice.compose("refosc stab bench", body, TEMPS[0], vdd, name, seed, top=False, cells=spice.LEAVES)


def n_analyses():
    return len(TEMPS) * sum(1 + 2 * len(p) for _, _, _, p in points())


def read_ac(folder, tag, probe):
    runs = []
    for run in (1, 2):
        d = spice.read_wrdata(folder / f"{tag}_{probe}_{run}.txt")
        runs.append((d["frequency"], d["vr"] + 1j * d["vi"], d["ir"] + 1j * d["ii"]))
    (f, v1, i1), (f2, v2, i2) = runs
    if len(f) != len(f2) or not np.allclose(f, f2):
        raise measure.MeasureError(f"{folder}: the two injections of {probe} at {tag} have different frequencies")
    return f, tian(v1, i1, v2, i2)


def run_all(name, c, seed, out):
    """{loop: [(pm, ugf, gm, where)]} over every temperature and point."""
    spice.run(deck_guess(name, c, seed), out / "guess")
    guess = nodesets(out / "guess" / "guess.raw")
    folder = out / "ac"
    log, _ = spice.run(deck_ac(name, c, seed, guess), folder)
    # every analysis must have run: a failed one leaves the vectors of the one before
    done = len(re.findall(r"(?m)^No\. of Data Rows : \d+", log))
    if done != n_analyses() or re.search(r"(?i)operating point failed|analysis failed", log):
        raise spice.SimError(f"{folder}: {done} of {n_analyses()} analyses ran")
    ops = {}
    for ln in log.splitlines():
        m = re.match(r"^op (\S+) (.*)$", ln.strip())
        if m:
            tok = m.group(2).split()
            ops[m.group(1)] = {tok[k]: float(tok[k + 1]) for k in range(0, len(tok), 2)}
    res = {}
    for temp in TEMPS:
        for tag, tr, load, probes in points():
            where = f"{temp:g} C, TR {tr}, {load * 1e6:g} uA"
            tag = f"{_tag(temp)}_{tag}"
            if tag not in ops:
                raise spice.SimError(f"{folder}: no operating point printed for {where}")
            for k, (vec, (lo, hi)) in BANDS.items():
                if not lo <= ops[tag][k] <= hi:
                    raise measure.MeasureError(f"{where}: {vec} = {ops[tag][k]:.4f} V is outside its band "
                                               f"{lo}..{hi} V (a core is not up: D9)")
            for probe in probes:
                f, t = read_ac(folder, tag, probe)
                key = probe if probe != "fvf" else ("fvf_load" if load else "fvf_noload")
                res.setdefault(key, []).append((*margins(f, t, f"{key} at {where}"), where))
    return res


FIGURES = [("opamp", "opamp_pm_deg", "opamp_ugf_mhz", "opamp_gm_db"),
           ("fvf_noload", "fvf_pm_noload_deg", "fvf_ugf_noload_mhz", "fvf_gm_noload_db"),
           ("fvf_load", "fvf_pm_load_deg", "fvf_ugf_load_mhz", "fvf_gm_load_db"),
           ("iref", "iref_pm_deg", "iref_ugf_mhz", "iref_gm_db")]


def stab(name, c, seed, out, emit=print):
    res = run_all(name, c, seed, out)
    for key, pm_name, ugf_name, gm_name in FIGURES:
        pm, ugf, _, _, where = min(res[key])
        gm, crossed, gm_where = min((r[2], r[3], r[4]) for r in res[key])
        emit(f"{pm_name} = {pm:.2f}")
        emit(f"{ugf_name} = {ugf / 1e6:.4f}")
        emit(f"{gm_name} = {gm:.2f}")
        if os.environ.get("STAB_TABLE"):
            for r in res[key]:
                print(f"  {key:10s} {r[4]:24s} pm {r[0]:7.2f} ugf {r[1] / 1e6:8.3f} MHz gm {r[2]:6.2f}{'' if r[3] else '*'}",
                      file=sys.stderr)
        print(f"stab: {key}: smallest phase margin at {where}; smallest gain margin at {gm_where}"
              f"{'' if crossed else ' (no -180 deg crossing below F_STOP: taken where the phase is nearest -180)'}",
              file=sys.stderr)
    emit(f"i_ring_max_ua = {I_RING_MAX * 1e6:.1f}")
    emit(f"cpu_s = {spice.cpu_total():.1f}")
    return res


# ---- basis of I_RING_MAX -------------------------------------------------------------------------

def ring_current_top():
    """refosc as refosc_iring, with VRL (0 V) from fvf_reg's V_R output to the V_R net."""
    lines = subckt_lines((spice.ROOT / "netlist" / "refosc.spice").read_text(), "refosc")
    out = [" ".join([lines[0].split()[0], "refosc_iring", *lines[0].split()[2:]])]
    hit = 0
    for ln in lines[1:-1]:
        inst = instance(ln)
        if inst and inst[2] == "fvf_reg":
            name, nodes, model = inst
            out += [" ".join([name, *nodes[:5], f"{nodes[5]}_RG", model]), f"VRL {nodes[5]}_RG {nodes[5]} 0"]
            hit += 1
        else:
            out.append(ln)
    if hit != 1:
        raise NetlistError("refosc: no single fvf_reg instance")
    return "\n".join(out + [".ends refosc_iring"])


class RingCurrent(trim.Trimmer):
    MEANS = {"ivr": "i(v.xdut.vrl)"}

    def deck(self, sl, tr, temp, vdd, stop, from_en, t_from):
        body = ring_current_top() + trim.deck_body(sl, tr, vdd, stop, from_en, top="refosc_iring",
                                                   saves=self.MEANS.values(), t_from=t_from)
        return spice.compose("refosc ring current run", body, temp, vdd, self.name, self.seed,
                             top=False, cells=spice.LEAVES)


def ring_current(name, c, seed, out):
    run = RingCurrent(name, c, seed, out)
    worst = 0.0
    for temp in (-20, 85):
        for sl in (0, 7):
            for tr in (0, 31):
                r = run.sim(sl, tr, temp, c["vdd"])
                i = r.bands["ivr"] * 1e6
                print(f"ivr_sl{sl}_tr{tr}_{'m' if temp < 0 else ''}{abs(temp)}c_ua = {i:.3f}")
                print(f"f_sl{sl}_tr{tr}_{'m' if temp < 0 else ''}{abs(temp)}c_mhz = {r.f / 1e6:.4f}")
                worst = max(worst, i)
    print(f"ivr_max_ua = {worst:.3f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ring = "--ring-current" in argv
    if ring:
        argv.remove("--ring-current")
    name, c, seed, out = spice.bench_corner(argv, "stability of the IP's three loops")
    if ring:
        ring_current(name, c, seed, out / "iring")
    else:
        stab(name, c, seed, out / "stab")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "stab")
