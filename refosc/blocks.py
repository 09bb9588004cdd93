"""Block simulations of the model bench: each block alone on ideal sources at one corner.

Each function runs one ngspice deck in its own folder and returns numpy arrays. The blocks and what
they give the model (the architecture, section "Principle"):
  iref      I_N and I_F over temperature for all 32 TR codes (IN, IF, IOA held at their loads' diode
            voltages, as in benches/blocks/iref_dc.sp)
  ptat_gen  V_REF and V_BPU over temperature for all 8 SL codes (as in ptat_gen_dc.sp)
  fvf_reg   V_R - V_REF = V_SG,F of the follower PMOS over temperature at five bias currents I_F
            and three supplies, with the ring's mean current as its load (as in fvf_dc.sp)
  ring      ring_core with lvl_shift on its output, on ideal V_R, I_N and V_BP: f, the current drawn
            from V_R and the shifter's current from VDD (as in benches/ring.py)
  opamp     its own supply current as the unity buffer, biased as by iref's IOA
The opamp buffer is taken as ideal for V_BP (its offset is 0.16 uV: opamp_dc at typ and slow, design
notes).
"""
import numpy as np

from refosc import measure, spice

# Temperatures of the DC sweeps: from 27 C outwards in small steps (each point starts from its
# neighbour's solution; a jump straight to -20 C can land on a zero-current state: iref_dc.sp).
T_COLD = (27, -20, -4.7)     # 27 .. -20 C, 11 points
T_HOT = (27, 85, 5.8)        # 27 .. 85 C, 11 points
IREF_NODESET = (".nodeset v(X1.Y)=0.23 v(X1.Z)=0.28 v(SI)=0.62 v(X1.SC)=0.6 v(X1.VCP)=0.42 v(X1.YB)=0.19 "
                "v(X1.VB)=0.6 v(X1.R1T)=0.07 v(X1.M2D)=0.3 v(X1.P1D)=0.92 v(X1.P3D)=0.92 v(X1.P4D)=0.92 "
                "v(X1.N1)=0.96 v(X1.F1)=0.96 v(X1.O1)=0.96 v(X1.PCS)=1.2 v(X1.ENB)=0")
PTAT_NODESET = (".nodeset v(sp)=0.55 v(x1.nq1)=0.75 v(x1.ne)=0.046 v(x1.pt)=0.30 v(x1.t0)=0.32 v(x1.ct)=0.37 "
                "v(x1.nq3)=0.75 v(x1.nq4)=0.70 v(vref)=0.30 v(vbpu)=0.30")
# Load voltages of iref's outputs: the ring's NMOS mirror diode (V_BN, ~0.45 V in the whole circuit),
# fvf_reg's and the opamp's NMOS bias diodes. The outputs are cascoded (iref_dc: dout_in_pct).
V_LOAD = 0.45


def _sweeps(vecs, tag):
    """Control lines: the two temperature walks, each written to a wrdata file."""
    out = []
    for k, (a, b, s) in enumerate((T_COLD, T_HOT)):
        out += [f"dc temp {a} {b} {s}", f"wrdata {tag}_{k}.txt {' '.join(vecs)}"]
    return out


def _join(folder, tag):
    """The two walks of one sweep as one table sorted by temperature (27 C once)."""
    a = spice.read_wrdata(folder / f"{tag}_0.txt")
    b = spice.read_wrdata(folder / f"{tag}_1.txt")
    keys = list(a)
    out = {k: np.concatenate([a[k][::-1], b[k][1:]]) for k in keys[1:]}
    out["temp"] = np.concatenate([a[keys[0]][::-1], b[keys[0]][1:]])
    return out


def iref(name, c, seed, out, vdd=1.2):
    """I_N and I_F (A) and iref's supply current, shape (32 codes, temperatures)."""
    lines = [".options method=gear reltol=1e-4 rshunt=1e12", "VDD VDD 0 {vdd}", "VEN EN 0 {vdd}"]
    lines += [f"VT{i} TR{i} 0 0" for i in range(5)]
    lines += ["X1 VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA iref",
              f"VLN IN 0 {V_LOAD}", f"VLF IF 0 {V_LOAD}", f"VLO IOA 0 {V_LOAD}", IREF_NODESET,
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(32):
        lines += [f"alter VT{i} dc = {vdd * ((code >> i) & 1):g}" for i in range(5)]
        lines += _sweeps(["i(vln)", "i(vlf)", "i(vlo)", "i(vdd)"], f"c{code}")
    lines += [".endc"]
    deck = spice.compose("model bench: iref over T and TR", "\n".join(lines), 27, vdd, name, seed,
                         top=False, cells=["iref"])
    folder = out / "iref"
    spice.run(deck, folder)
    tabs = [_join(folder, f"c{code}") for code in range(32)]
    temp = tabs[0]["temp"]
    i_n = np.array([t["i(vln)"] for t in tabs])
    i_f = np.array([t["i(vlf)"] for t in tabs])
    i_oa = np.array([t["i(vlo)"] for t in tabs])
    idd = -np.array([t["i(vdd)"] for t in tabs])
    if np.any(i_n < 1e-6) or np.any(i_f < 1e-6):
        raise spice.SimError("iref block: a current under 1 uA (the core did not come up)")
    return {"temp": temp, "i_n": i_n, "i_f": i_f, "i_oa": i_oa, "idd": idd}


def opamp(name, c, seed, out, i_oa, vin=0.36, vdd=1.2):
    """The opamp's own supply current (A) over temperature as the unity buffer, biased by an ideal
    i_oa into IB (iref's IOA), for the supply current of the model only."""
    lines = ["VDD vdd 0 {vdd}", "VEN en 0 {vdd}", f"IB vdd ib {i_oa:.5g}", f"VINP inp 0 {vin:g}",
             "X1 vdd 0 en ib inp out out opamp", ".options method=gear reltol=1e-4", ".control",
             "set wr_singlescale", "set wr_vecnames"] + _sweeps(["v(out)", "i(vdd)"], "oa") + [".endc"]
    deck = spice.compose("model bench: opamp supply current over T", "\n".join(lines), 27, vdd, name, seed,
                         top=False, cells=["opamp"])
    folder = out / "opamp"
    spice.run(deck, folder)
    t = _join(folder, "oa")
    if np.any(np.abs(t["v(out)"] - vin) > 0.01):
        raise spice.SimError("opamp block: the buffer's output is more than 10 mV from its input")
    # the bias source is inside VDD's current: take it out
    return {"temp": t["temp"], "idd": -t["i(vdd)"] - i_oa}


def ptat_gen(name, c, seed, out, vdd=1.2):
    """V_REF (temperatures) and V_BPU (8 codes, temperatures) and the block's supply current."""
    lines = ["VDD vdd 0 {vdd}", "VEN en 0 {vdd}", "VSL0 sl0 0 0", "VSL1 sl1 0 0", "VSL2 sl2 0 0",
             "X1 vdd 0 en sl0 sl1 sl2 sp vref vbpu ptat_gen", PTAT_NODESET,
             ".options method=gear reltol=1e-4 itl1=1000", ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        lines += [f"alter VSL{i} dc = {vdd * ((code >> i) & 1):g}" for i in range(3)]
        lines += _sweeps(["v(vref)", "v(vbpu)", "i(vdd)"], f"s{code}")
    lines += [".endc"]
    deck = spice.compose("model bench: ptat_gen over T and SL", "\n".join(lines), 27, vdd, name, seed,
                         top=False, cells=["ptat_gen"])
    folder = out / "ptat_gen"
    spice.run(deck, folder)
    tabs = [_join(folder, f"s{code}") for code in range(8)]
    vref = np.array([t["v(vref)"] for t in tabs])
    if np.any(vref < 0.22) or np.any(vref > 0.48):
        raise spice.SimError("ptat_gen block: V_REF outside 0.22..0.48 V (the core did not come up)")
    return {"temp": tabs[0]["temp"], "vref": vref.mean(axis=0), "vbpu": np.array([t["v(vbpu)"] for t in tabs]),
            "idd": -np.array([t["i(vdd)"] for t in tabs])}


# fvf_reg's bias currents, in units of the mid-code I_F at 27 C: they span TR 0..31 and -20..85 C.
FVF_SCALE = [0.70, 0.85, 1.0, 1.18, 1.40]
FVF_VDDS = [1.14, 1.2, 1.26]


def fvf_reg(name, c, seed, out, i_f0, vref, i_load):
    """V_SG,F = V_R - V_REF (shape: supplies, currents, temperatures) at I_F = scale * i_f0, with
    an ideal V_REF (its 27 C level) and the ring's mean current i_load as a DC sink on V_R."""
    lines = [".options method=gear reltol=1e-4", "VDDB vdd 0 1.2", "VIB vibs 0 1.2", "VEN en 0 1.2",
             f"VREF vref 0 {vref:.5f}", f"IIB vibs ib {i_f0:.5g}", "X1 vdd 0 en ib vref vr fvf_reg",
             f"IL vr 0 {i_load:.5g}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for v in FVF_VDDS:
        for k, s in enumerate(FVF_SCALE):
            lines += [f"alter VDDB dc = {v:g}", f"alter VIB dc = {v:g}", f"alter VEN dc = {v:g}",
                      f"alter IIB dc = {s * i_f0:.5g}"]
            lines += _sweeps(["v(vr)", "i(vddb)"], f"v{int(round(v * 100))}_{k}")
    lines += [".endc"]
    deck = spice.compose("model bench: fvf_reg over T, I_F and VDD", "\n".join(lines), 27, 1.2, name, seed,
                         top=False, cells=["fvf_reg"])
    folder = out / "fvf_reg"
    spice.run(deck, folder)
    vsg, idd = [], []
    for v in FVF_VDDS:
        tabs = [_join(folder, f"v{int(round(v * 100))}_{k}") for k in range(len(FVF_SCALE))]
        vsg.append([t["v(vr)"] - vref for t in tabs])
        idd.append([-t["i(vddb)"] for t in tabs])
    vsg = np.array(vsg)
    if np.any(vsg < 0.3) or np.any(vsg > 0.9):
        raise spice.SimError("fvf_reg block: V_R - V_REF outside 0.3..0.9 V (not in regulation)")
    return {"temp": tabs[0]["temp"], "vsg": vsg, "i_f": np.array(FVF_SCALE) * i_f0, "vdd": np.array(FVF_VDDS),
            "idd": np.array(idd)}


# Ring runs: from the operating point with one ring node held at 0 V and released at t = 0 (as the
# trim); on ideal sources nothing else settles. Integration as the trim's runs (refosc/trim.py).
RING_SETTLE, RING_PERIODS = 0.06e-6, 4
RING_METHOD = ".options method=trap reltol=1e-3"


def ring_deck(vr, vsgp, i_n, vdd=1.2):
    return f"""
VR vr 0 {vr:.6f}
VBP vbp 0 {vr - vsgp:.6f}
IN 0 ibn {i_n:.6g}
VDD vdd 0 {vdd:g}
VEN en 0 {vdd:g}
XR vr 0 vbp ibn ring ring_core
XLS vdd vr 0 en ring clk_raw lvl_shift
CL clk_raw 0 20f
.ic v(ring)=0
{RING_METHOD}
.save v(ring) i(vr) i(vdd)
.control
set filetype=binary
tran 0.1n {RING_SETTLE + (RING_PERIODS + 1.5) / 14e6:.4g} {RING_SETTLE - 20e-9:.4g} 0.5n
write out.raw
.endc"""


def ring(name, c, seed, out, key, temp, vr, vsgp, i_n, vdd=1.2):
    """One ring run: (f, current from V_R, lvl_shift's current from VDD)."""
    deck = spice.compose("model bench: ring_core on ideal sources", ring_deck(vr, vsgp, i_n, vdd), temp, vdd,
                         name, seed, top=False, cells=["ring_core", "lvl_shift"])
    folder = out / "ring" / key
    spice.run(deck, folder)
    d = spice.read_raw(folder / "out.raw")
    (folder / "out.raw").unlink()
    t = d["time"]
    f, _, rise = measure.counted(t, d["v(ring)"], RING_SETTLE, RING_PERIODS)
    i_vr = -measure.mean_over_periods(t, d["i(vr)"], rise)
    i_dd = -measure.mean_over_periods(t, d["i(vdd)"], rise)
    return f, i_vr, i_dd
