"""model bench: the Verilog-A model (model/refosc.va) fitted at one corner and held against transistors.

1. Block simulations at the corner (refosc/blocks.py): iref over T and TR, ptat_gen over T and SL,
   fvf_reg over T, I_F and VDD, and ring_core (with the level shifter it drives) on ideal sources at
   the operating points that those blocks give at TR 0/16/31, SL 0/3/7 and around them, at
   RING_TEMPS. Nothing comes from the whole circuit or from another bench's files.
2. The fit: each term of the model's equations from its block (fit_* below, in the model's units:
   uA, V, s). The Python function evaluate() is the same equations, used only inside the fit of the
   ring; every figure below comes from the compiled model in ngspice.
3. OpenVAF compiles model/refosc.va to an .osdi in the bench's folder; ngspice loads it (pre_osdi)
   and reads f_mhz and idd_ua at each point.
4. The whole circuit (transistors, refosc/trim.py's runs) at COMPARE_TEMPS and the corner's supply
   for each pair of PAIRS and the corner's own trimmed pair (the trim's search at 27 C, 1.2 V,
   started from the model's prediction of the codes). err_pct is the largest
   |f_model / f_transistor - 1| in %.
5. The code extremes (the corners issue, part 5): SL 0 and 7 with TR 0 and 31 at -20 and 85 C and the
   corner's supply are eight of those runs. Each must start and oscillate (cores in band, f in 10 to
   40 MHz, its periods settled); extreme_failures counts those that did not, each reported with its
   reason and never given a frequency. They run first; with any failure the comparison is not made
   and err_pct is not printed (its row then fails as not measured).
Prints err_pct, the error of each pair and temperature, the trimmed pair, extreme_failures and f of
each extreme run, the fit residuals of each block and cpu_s. Any other failed run, compile or
unparsed line ends the bench with an error.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from refosc import blocks, measure, spice, trim

RING_TEMPS = [-20.0, 10.0, 50.0, 85.0]
COMPARE_TEMPS = [-20.0, 27.0, 85.0]
PAIRS = [(3, 16), (0, 0), (7, 31), (0, 31), (7, 0)]
VDD_TRIM = 1.2               # the trim's supply (its search for the corner's trimmed pair)
# the code extremes, a subset of the comparison's points: (SL, TR, T)
EXTREMES = [(sl, tr, t) for t in (-20.0, 85.0) for sl in (0, 7) for tr in (0, 31)]
K_B, Q_E = 1.380649e-23, 1.602176634e-19
VA = spice.ROOT / "model" / "refosc.va"


class ModelError(spice.SimError):
    """The model could not be built or read: never a figure."""


def bits(code, n):
    return np.array([(code >> i) & 1 for i in range(n)], float)


def _poly(p, name, dt, order):
    return sum(p[f"{name}_{k}"] * dt ** k for k in range(order + 1))


# ---- the model's equations (model/refosc.va), in Python for the fit ---------------------------
R_TERMS = ["r", "rb0", "rb1", "rb2", "rb3", "rd", "ra0", "ra1", "ra2", "ra3"]
S_TERMS = ["s", "s0", "s1", "s2"]
RING_TERMS = ["a", "b", "c", "d", "kr"]


def r_weights(tr):
    """Which terms of R(TR) are in the string at code tr (1 or 0 each, in R_TERMS' order)."""
    b = bits(tr, 5)
    w = [1.0] + [1 - b[i] for i in range(4)] + [1 - b[4]] + [(1 - b[4]) * (1 - b[i]) for i in range(4)]
    return np.array(w)


def s_weights(sl):
    return np.concatenate([[1.0], bits(sl, 3)])


def i_n(p, temp, tr):
    dt = temp - 27.0
    return 1.0 / sum(w * _poly(p, t, dt, 2) for w, t in zip(r_weights(tr), R_TERMS))


def tilt(p, temp, sl):
    dt = temp - 27.0
    return sum(w * _poly(p, t, dt, 3) for w, t in zip(s_weights(sl), S_TERMS))


def ekv(p, temp):
    dt = temp - 27.0
    return _poly(p, "is", dt, 2), _poly(p, "vt", dt, 2), _poly(p, "n", dt, 2), K_B * (temp + 273.15) / Q_E


def vsg_of_i(p, temp, i, vdd=1.2):
    is_, vt, n, ut = ekv(p, temp)
    return vt + 2 * n * ut * np.log(np.expm1(np.sqrt(i / is_))) + p["g_line"] * (vdd - 1.2)


def i_of_vsg(p, temp, v):
    is_, vt, n, ut = ekv(p, temp)
    return is_ * np.log1p(np.exp((v - vt) / (2 * n * ut))) ** 2


def bias(p, temp, sl, tr, vdd=1.2):
    """(I_N, I_P, V_R, V_SG,P) of the model at a point (uA, uA, V, V)."""
    iN = i_n(p, temp, tr)
    vsgf = vsg_of_i(p, temp, p["k_f"] * iN, vdd)
    vr = _poly(p, "vref", temp - 27.0, 3) + vsgf
    vsgp = vsgf - tilt(p, temp, sl)
    return iN, i_of_vsg(p, temp, vsgp), vr, vsgp


def period(p, temp, iN, iP, vr):
    dt = temp - 27.0
    a, b, c, d, kr = (_poly(p, t, dt, 2) for t in RING_TERMS)
    return (a / iN + b / iP + c + d / np.sqrt(iN * iP)) * (1 + kr * (vr - 0.95))


# ---- fits of the terms -------------------------------------------------------------------------
def _tpoly(dt, order):
    return np.array([dt ** k for k in range(order + 1)]).T


def fit_iref(ir):
    """R(TR, T) = 1/I_N in 1/uA: each term of the string a quadratic in T (linear least squares)."""
    dt = ir["temp"] - 27.0
    rows, y = [], []
    for tr in range(32):
        w = r_weights(tr)
        for j in range(dt.size):
            rows.append(np.concatenate([wk * _tpoly(dt[j], 2) for wk in w]))
            y.append(1.0 / (ir["i_n"][tr, j] * 1e6))
    co, *_ = np.linalg.lstsq(np.array(rows), np.array(y), rcond=None)
    p = {f"{t}_{k}": float(co[3 * m + k]) for m, t in enumerate(R_TERMS) for k in range(3)}
    p["k_f"] = float(np.mean(ir["i_f"] / ir["i_n"]))
    fitted = np.array([[i_n(p, t, tr) for t in ir["temp"]] for tr in range(32)])
    resid = float(np.max(np.abs(fitted / (ir["i_n"] * 1e6) - 1)) * 100)
    return p, resid


def fit_ptat(pt):
    """V_REF(T) and the tilt V_BPU - V_REF: a constant and one weight per SL bit, each cubic in T."""
    dt = pt["temp"] - 27.0
    p = {f"vref_{k}": float(c) for k, c in enumerate(np.polyfit(dt, pt["vref"], 3)[::-1])}
    rows, y = [], []
    for sl in range(8):
        w = s_weights(sl)
        for j in range(dt.size):
            rows.append(np.concatenate([wk * _tpoly(dt[j], 3) for wk in w]))
            y.append(pt["vbpu"][sl, j] - pt["vref"][j])
    co, *_ = np.linalg.lstsq(np.array(rows), np.array(y), rcond=None)
    p |= {f"{t}_{k}": float(co[4 * m + k]) for m, t in enumerate(S_TERMS) for k in range(4)}
    vr_fit = _poly(p, "vref", dt, 3)
    res = [np.max(np.abs(vr_fit - pt["vref"]))]
    res += [np.max(np.abs(tilt(p, pt["temp"], sl) - (pt["vbpu"][sl] - pt["vref"]))) for sl in range(8)]
    return p, float(max(res) * 1e6)


def fit_fvf(fv):
    """The follower's EKV law from V_SG,F against I_F (uA) at 1.2 V, and the line from 1.14..1.26 V."""
    t = fv["temp"]
    i = fv["i_f"] * 1e6
    k12 = fv["vdd"].tolist().index(1.2)
    vsg = fv["vsg"][k12]                       # (currents, temperatures)

    def unpack(x):
        return {"is_0": x[0], "is_1": x[1] * 1e-3, "is_2": x[2] * 1e-6, "vt_0": x[3], "vt_1": x[4] * 1e-3,
                "vt_2": x[5] * 1e-6, "n_0": x[6], "n_1": x[7] * 1e-3, "n_2": x[8] * 1e-6, "g_line": 0.0}

    def resid(x):
        p = unpack(x)
        return np.concatenate([vsg_of_i(p, tk, i) - vsg[:, j] for j, tk in enumerate(t)]) * 1e3

    r = least_squares(resid, [0.3, 0, 0, 0.35, -1.0, 0, 1.2, 0, 0], x_scale="jac")
    if not r.success:
        raise ModelError(f"fvf_reg fit did not converge: {r.message}")
    p = {k: float(v) for k, v in unpack(r.x).items()}
    dv = fv["vdd"][-1] - fv["vdd"][0]
    p["g_line"] = float(np.mean(fv["vsg"][-1] - fv["vsg"][0]) / dv)
    return p, float(np.max(np.abs(r.fun)) * 1e3)       # uV


def ring_points(p, temp):
    """Operating points (key, V_R, V_SG,P, I_N in A) of the ring runs at temp: the blocks' own at
    TR 0/16/31 (SL 3: I_N and I_F move together along the trim), and the mid point moved in V_SG,P
    (+-15 mV: the tilt of SL 0 and 7 is +-9 mV at -20 and 85 C), in I_N and in V_R alone."""
    pts = []
    for sl, tr in [(3, 16), (3, 0), (3, 31)]:
        iN, _, vr, vsgp = bias(p, temp, sl, tr)
        pts.append((f"sl{sl}_tr{tr}", vr, vsgp, iN * 1e-6))
    iN, _, vr, vsgp = bias(p, temp, 3, 16)
    pts += [("in_hi", vr, vsgp, 1.18 * iN * 1e-6), ("sg_lo", vr, vsgp - 0.015, iN * 1e-6),
            ("sg_hi", vr, vsgp + 0.015, iN * 1e-6), ("vr_hi", vr + 0.025, vsgp, iN * 1e-6)]
    return pts


def fit_ring(p, runs):
    """The delay law's A, B, C, D and k_R, each quadratic in T, from all ring runs at once."""
    temps = np.array([r["temp"] for r in runs])
    i_nn = np.array([r["i_n"] * 1e6 for r in runs])
    i_pp = np.array([i_of_vsg(p, r["temp"], r["vsgp"]) for r in runs])
    vr = np.array([r["vr"] for r in runs])
    per = np.array([1.0 / r["f"] for r in runs])

    def unpack(x):
        return {f"{t}_{k}": x[3 * m + k] * (1e-8 if t != "kr" else 1.0) * 10.0 ** (-2 * k)
                for m, t in enumerate(RING_TERMS) for k in range(3)}

    def resid(x):
        return (period(unpack(x), temps, i_nn, i_pp, vr) / per - 1) * 100

    x0 = [20, 0, 0, 20, 0, 0, 2, 0, 0, -20, 0, 0, -0.6, 0, 0]
    r = least_squares(resid, x0, x_scale="jac", max_nfev=20000)
    if not r.success:
        raise ModelError(f"ring fit did not converge: {r.message}")
    q = {k: float(v) for k, v in unpack(r.x).items()}
    # supply current from V_R (uA): per uA of I_N and I_P and per MHz of f; the shifter's from VDD
    f_mhz = 1.0 / per * 1e-6
    a = np.array([i_nn, i_pp, f_mhz]).T
    co, *_ = np.linalg.lstsq(a, np.array([r["i_vr"] * 1e6 for r in runs]), rcond=None)
    q |= {"kn": float(co[0]), "kp": float(co[1]), "qr": float(co[2])}
    cl = np.polyfit(f_mhz, np.array([r["i_dd"] * 1e6 for r in runs]), 1)
    q |= {"ql": float(cl[0]), "ql_0": float(cl[1])}
    return q, float(np.max(np.abs(r.fun)))


def fit_supply(p, ir, pt, fv, oa, i_load):
    """The references' supply currents (uA): ptat_gen at code 0 over T, iref and fvf_reg's own
    per uA of I_N and I_F (fvf_reg's current less its load on V_R), the opamp's per uA of I_N
    (through iref's I_OA/I_N)."""
    dt = pt["temp"] - 27.0
    q = {f"ipt_{k}": float(c) for k, c in enumerate(np.polyfit(dt, pt["idd"][0] * 1e6, 2)[::-1])}
    q["kir"] = float(np.mean(ir["idd"] / ir["i_n"]))
    k12 = fv["vdd"].tolist().index(1.2)
    own = fv["idd"][k12] - i_load                      # (currents, temperatures), A
    q["kfv"] = float(np.mean(own / fv["i_f"][:, None]))
    i_oa0 = float(np.interp(27.0, ir["temp"], ir["i_oa"][16]))
    q["koa"] = float(np.mean(oa["idd"]) / i_oa0 * np.mean(ir["i_oa"] / ir["i_n"]))
    return q


# ---- the compiled model in ngspice ----------------------------------------------------------------
def compile_model(folder):
    """OpenVAF: model/refosc.va -> folder/refosc.osdi. A missing tool or a failed compile is an error."""
    exe = shutil.which("openvaf")
    if not exe:
        raise ModelError("openvaf is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "refosc.osdi"
    if osdi.exists():
        osdi.unlink()
    proc = subprocess.run([exe, str(VA), "-o", str(osdi)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or not osdi.exists():
        raise ModelError(f"openvaf failed on {VA} (exit {proc.returncode}): "
                         f"{(proc.stderr or proc.stdout).strip()[-400:]}")
    return osdi


def model_card(p):
    return ".model refosc_va refosc_model\n" + "\n".join(
        f"+ {k}={v:.12g}" for k, v in sorted(p.items()))


def sweep_deck(p, osdi, points):
    """A deck that prints f_mhz and idd_ua of the compiled model at each (sl, tr, temp, vdd)."""
    lines = ["model sweep", model_card(p), "VDD vdd 0 1.2", "VEN en 0 1.2"]
    lines += [f"VSL{i} sl{i} 0 0" for i in range(3)] + [f"VTR{i} tr{i} 0 0" for i in range(5)]
    lines += ["NM vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 f_mhz idd_ua refosc_va",
              "RF f_mhz 0 1meg", "RI idd_ua 0 1meg", ".control", "set numdgt=10"]
    for k, (sl, tr, temp, vdd) in enumerate(points):
        lines += [f"alter VDD dc = {vdd:g}", f"alter VEN dc = {vdd:g}"]
        lines += [f"alter VSL{i} dc = {vdd * b:g}" for i, b in enumerate(bits(sl, 3))]
        lines += [f"alter VTR{i} dc = {vdd * b:g}" for i, b in enumerate(bits(tr, 5))]
        lines += [f"option temp = {temp:g}", "op", f"echo point {k}", "print v(f_mhz) v(idd_ua)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


POINT_RE = re.compile(r"^point (\d+)$")
VALUE_RE = re.compile(r"^v\((f_mhz|idd_ua)\) = (\S+)$")


def parse_points(text, n):
    """{index: (f_mhz, idd_ua)} from a sweep log: each `point K` line followed by the two printed
    values. Every point must be there, and a line that starts like one of these but does not parse
    is an error."""
    out, lines = {}, [ln.strip() for ln in text.splitlines()]
    for k, ln in enumerate(lines):
        if not ln.startswith("point"):
            continue
        m = POINT_RE.match(ln)
        vals = [VALUE_RE.match(x) for x in lines[k + 1:k + 3]]
        if not m or len(vals) != 2 or not all(vals) or [v.group(1) for v in vals] != ["f_mhz", "idd_ua"]:
            raise ModelError(f"unparsed model output at line {ln!r}: {lines[k + 1:k + 3]}")
        try:
            f, i = float(vals[0].group(2)), float(vals[1].group(2))
        except ValueError:
            raise ModelError(f"unparsed model output at line {ln!r}: {lines[k + 1:k + 3]}") from None
        if not (math.isfinite(f) and math.isfinite(i)) or f <= 0:
            raise ModelError(f"model output is not a frequency at line {ln!r}: {lines[k + 1:k + 3]}")
        out[int(m.group(1))] = (f, i)
    missing = [k for k in range(n) if k not in out]
    if missing:
        raise ModelError(f"model sweep gave no output for {len(missing)} of {n} points (first: {missing[0]})")
    return out


def run_model(p, osdi, points, folder):
    """f (MHz) and idd (uA) of the compiled model at each point (sl, tr, temp, vdd), from ngspice."""
    osdi = Path(osdi)
    if not osdi.exists():
        raise ModelError(f"{osdi} is missing: the model was not compiled")
    text, _ = spice.run(sweep_deck(p, osdi, points), folder, init=[f"osdi {osdi}"])
    got = parse_points(text, len(points))
    return np.array([got[k][0] for k in range(len(points))]), np.array([got[k][1] for k in range(len(points))])


# ---- the bench -------------------------------------------------------------------------------------
def fit_corner(name, c, seed, out, log=sys.stderr):
    """Every block simulation and fit at one corner: (parameters, residuals)."""
    ir = blocks.iref(name, c, seed, out)
    pt = blocks.ptat_gen(name, c, seed, out)
    p, res_ir = fit_iref(ir)
    q, res_pt = fit_ptat(pt)
    p |= q
    i_f0 = float(np.interp(27.0, ir["temp"], ir["i_f"][16]))
    vref0 = float(np.interp(27.0, pt["temp"], pt["vref"]))
    # the ring's mean current from V_R as fvf_reg's load: 1.32 I_F at mid codes (refosc/refs.py's
    # 7.25 uA at typ); fvf_reg's output resistance makes a 1 uA error under 0.1 mV of V_R
    i_load = 1.32 * i_f0
    fv = blocks.fvf_reg(name, c, seed, out, i_f0, vref0, i_load)
    q, res_fv = fit_fvf(fv)
    p |= q
    pts = [(k, t, vr, vsgp, iN) for t in RING_TEMPS for (k, vr, vsgp, iN) in ring_points(p, t)]

    def one(x):
        k, t, vr, vsgp, iN = x
        f, i_vr, i_dd = blocks.ring(name, c, seed, out, f"{k}_t{t:g}", t, vr, vsgp, iN)
        return {"temp": t, "vr": vr, "vsgp": vsgp, "i_n": iN, "f": f, "i_vr": i_vr, "i_dd": i_dd}

    runs = spice.parallel(one, pts)
    q, res_ring = fit_ring(p, runs)
    p |= q
    oa = blocks.opamp(name, c, seed, out, float(np.interp(27.0, ir["temp"], ir["i_oa"][16])))
    p |= fit_supply(p, ir, pt, fv, oa, i_load)
    res = {"fit_iref_pct": res_ir, "fit_ptat_uv": res_pt, "fit_fvf_uv": res_fv, "fit_ring_pct": res_ring,
           "ring_runs": len(runs)}
    return p, res


def trimmed_pair(tm, p, osdi, out):
    """The corner's trimmed pair by the trim's own search (refosc/trim.py, steps 1 to 3 with the
    final TR from the provisional code's neighbours), each search started at the code that the
    model predicts, so that it closes in one or two transistor runs."""
    pts = [(3, tr, 27.0, VDD_TRIM) for tr in range(32)]
    f27, _ = run_model(p, osdi, pts, out / "model_guess_tr")
    tr0 = int(np.argmin(np.abs(f27 * 1e6 - trim.F_TARGET)))
    tr_p = tm.search_tr(trim.SL_MID, tr0)
    pts = [(sl, tr_p, t, VDD_TRIM) for sl in range(8) for t in (27.0, 85.0)]
    fm, _ = run_model(p, osdi, pts, out / "model_guess_sl")
    chord = fm[1::2] / fm[0::2] - 1 - tm.c_target
    sl0 = int(np.argmin(np.abs(chord)))
    sl = trim.nearest_code(lambda s: tm.chord(s, tr_p), 0, 7, sl0, trim.SL_SLOPE, trim.SL_STEP_MIN)
    tr = tm.search_tr(sl, tr_p, max(0, tr_p - 2), min(31, tr_p + 2))
    return sl, tr


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "model bench: Verilog-A model against transistors")
    p, res = fit_corner(name, c, seed, out)
    osdi = compile_model(out / "osdi")
    tm = trim.Trimmer(name, c, seed, out / "whole")
    vdd = c["vdd"]
    failures = 0
    for sl, tr, temp in EXTREMES:
        tag = f"sl{sl}_tr{tr}_{'m' if temp < 0 else ''}{abs(temp):g}c"
        try:
            r = tm.sim(sl, tr, temp, vdd)
        except (spice.SimError, measure.MeasureError) as e:
            failures += 1
            print(f"model: the extreme run {tag} at {vdd:g} V failed: {e}", file=sys.stderr)
            continue
        print(f"f_ext_{tag}_mhz = {r.f / 1e6:.4f}")
    print(f"extreme_failures = {failures}")
    if failures:
        print(f"model: {failures} extreme runs failed: the comparison is not made, err_pct not printed",
              file=sys.stderr)
        print(f"cpu_s = {spice.cpu_total():.1f}")
        return 0
    sl_t, tr_t = trimmed_pair(tm, p, osdi, out)
    pairs = PAIRS + [(sl_t, tr_t)]
    keys = [(sl, tr, t) for sl, tr in pairs for t in COMPARE_TEMPS]
    f_tr = np.array([r.f for r in tm.many([(sl, tr, t, vdd) for sl, tr, t in keys])]) / 1e6
    idd_tr = np.array([tm.sim(sl, tr, 27.0, vdd).idd for sl, tr in pairs]) * 1e6
    f_m, i_m = run_model(p, osdi, [(sl, tr, t, vdd) for sl, tr, t in keys], out / "model_compare")
    err = (f_m / f_tr - 1) * 100
    for (sl, tr, t), e, a, b in zip(keys, err, f_m, f_tr):
        tag = f"sl{sl}_tr{tr}_{'m' if t < 0 else ''}{abs(t):g}c"
        print(f"err_{tag}_pct = {e:.4f}")
        print(f"f_{tag}_mhz = {b:.4f}")
    i27 = [i_m[keys.index((sl, tr, 27.0))] for sl, tr in pairs]
    for (sl, tr), a, b in zip(pairs, i27, idd_tr):
        print(f"idd_err_sl{sl}_tr{tr}_pct = {(a / b - 1) * 100:.2f}")
    print(f"trim_sl_code = {sl_t}")
    print(f"trim_tr_code = {tr_t}")
    for k, v in res.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"whole_runs = {len(tm.results)}")
    print(f"err_pct = {float(np.max(np.abs(err))):.4f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "model")
