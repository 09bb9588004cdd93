"""Trim of suwake_refosc and the figures of the architecture's "Trim and figures".

Order of choice (design review D4, D5):
  1. provisional TR at 27 C, 1.2 V, SL 3: the code nearest 20 MHz;
  2. SL at that TR: the code whose chord f(85 C)/f(27 C) - 1 is nearest the curvature target
     c = 2726 * B_HAT;
  3. final TR nearest 20 MHz at 27 C, 1.2 V and that SL: from the full 32-code table at a corner (it
     gives r1_step_pct), from the provisional code and its neighbours for a mismatch sample.
Each search evaluates a code, then the code that the secant through the codes evaluated so far
predicts, until two adjacent codes bracket the target or one lies within half of the smallest step
of it (nearest_code); f is close to linear in both codes, so two or three runs replace a bisection.

Every run starts from its own operating point: EN high at DC, its own temperature, supply and codes,
with one ring node held at 0 V by .ic and released at t = 0 (D10: a settled state of its corner and
temperature; the bias needs no resettle, the ring's start moves f by under 0.05 % after T_SETTLE). It
is measured over N_PERIODS counted periods and only when their two halves agree within 0.05 %. An
operating point that does not converge, a core found resting (D9: V_REF, V_R or V_BN out of band) or
an unsettled window starts the run over from EN low, once; any failure after that is an error, never
a figure.
"""
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from refosc import measure, spice

F_TARGET = 20e6
TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]
# The supply row: f is monotonic in VDD over 1.14..1.26 V, so its ends and 1.20 V give the swing.
VDDS = [1.14, 1.20, 1.26]
# From the operating point the ring starts at once; the regulator and the opamp take up its load in
# about 0.3 us. Four periods counted from 0.2 us give f within 0.013 % of the settled f (periods after
# 1 us) at slow (-20 C, 1.14 V, SL 7, TR 31; 85 C, 1.2 V, SL 0, TR 0), fast (85 C, 1.26 V) and typ,
# and their two halves agree within 0.025 % (design notes, "Benches and measurement").
T_SETTLE, N_PERIODS = 0.2e-6, 4
# The 32-code R1 table compares neighbouring codes, which settle alike: from 0.15 us their four periods
# are within 0.008 % of the settled f at 27 C, 1.2 V (typ), so the steps are within 0.003 %.
T_SETTLE_TABLE = 0.15e-6
SETTLE_TOL_PCT = 0.05
# A run that starts over from EN low settles for T_EN first (start-up, then V_R and V_BP).
T_EN = 2.0e-6
# Trapezoidal integration at a 0.5 ns max step: the chord f(85)/f(27) within 0.005 % of a 0.1 ns,
# reltol 1e-4 run, where a 1 ns step is 0.027 % off (design notes, "Benches and measurement").
# reltol 1e-3 (ngspice's default): f 0.002 to 0.012 % under reltol 5e-4 on twelve runs at typ, slow
# and fast, 8 % less CPU; no run stopped at either since the level shifter's edge-rate capacitors.
# A run that stops with "timestep too small" is run again at reltol 1e-4, then with gear at 0.25 ns.
METHOD = ".options method=trap reltol=1e-3"
FALLBACKS = [(".options method=trap reltol=1e-4", None), (".options method=gear", "0.25n")]
# Curvature b^ of the trimmed f(T) at typ (ppm/K^2), a product constant. Source: fit_b_ppmK2 =
# +0.0860 (SL 4, TR 15) printed by `python3 -m refosc.trim --quick --corner typ --b-hat 0` (the chord
# aimed at 0) on the netlists of the merge "iref's M6 headroom (MQ3 4u/4u, M6 1.455u, R2 x1.025)"
# (commit 29ed3af); the quick trim there with B_HAT +0.43 chose the same codes (SL 4, TR 15) and
# gave +0.091 (design notes, "Curvature target of the slope choice"). Earlier values: -2.48 (first
# build), +0.79 (V_GS iref, V_REF star), +0.20 (longer V_CT divider), +0.43 (VCP self-cascoded).
B_HAT = 0.09
C_TARGET = 2726 * B_HAT * 1e-6        # target for f(85)/f(27) - 1
# Search constants: the nominal change of the searched quantity per code (the first secant), and
# the smallest step that a code can make at any corner or sample (an evaluated code within half
# of it of the target is the nearest one). TR: ln f per code (R1 tables of the two-piece network:
# mean 0.906 % at typ, smallest 0.829 % at slow); SL: chord per code (SL tables of the 35 uV/K step:
# 63 to 73 ppm/K over 58 K at typ TR 16 before the V_GS iref; with it, 69 to 79 at slow TR 0, 48 to 54
# at slow TR 31, 75 to 89 at fast TR 0, 51 to 59 at fast TR 31: `--quick --tables 0,31` on the change
# "ptat_gen: Q3's divider 1.25x longer"). SL_STEP_MIN is under the smallest, 48.2 at slow TR 31 (SL 6-7).
TR_SLOPE, TR_STEP_MIN = 0.0091, 0.0075
SL_SLOPE, SL_STEP_MIN = 0.0040, 0.0027
TR_MID, SL_MID = 16, 3
# Each pin is driven through R_PIN, the output impedance of the digital driver that sets it.
R_PIN = "1k"

# In-band limits of the operating point, window means (D9). A core resting at zero gives VREF ~ 0
# (no PTAT current), VBN ~ 0 (no I_N) or VR far from 0.95 V.
BANDS = {"v(xdut.vref)": (0.22, 0.48), "v(xdut.vr)": (0.80, 1.10), "v(xdut.ibn)": (0.25, 0.75)}


@dataclass
class Result:
    f: float
    idd: float
    settle_err_pct: float
    cpu: float
    bands: dict
    sim_us: float


class OpFailed(spice.SimError):
    """The operating point did not converge (ngspice fell back to a transient start)."""


def codes(sl, tr):
    if not (0 <= sl <= 7 and 0 <= tr <= 31):
        raise ValueError(f"codes out of range: SL {sl}, TR {tr}")
    return [(sl >> i) & 1 for i in range(3)], [(tr >> i) & 1 for i in range(5)]


def pin_lines(sl, tr, vdd, en=None):
    """Sources of EN and the code pins, each through R_PIN. en: EN's waveform (default: high at DC)."""
    s, t = codes(sl, tr)
    lines = [f"VEN en_d 0 {en or f'{vdd:g}'}", f"REN en_d en {R_PIN}"]
    for name, bits in (("sl", s), ("tr", t)):
        for i, b in enumerate(bits):
            lines += [f"V{name.upper()}{i} {name}{i}_d 0 {b * vdd:g}", f"R{name.upper()}{i} {name}{i}_d {name}{i} {R_PIN}"]
    return "\n".join(lines)


def deck_body(sl, tr, vdd, stop, from_en=False, top="refosc", saves=(), t_from=None):
    """One run: from its operating point (one ring node held at 0 V, released at t = 0) or, with
    from_en, from EN low with EN rising at 5 ns. top: the subcircuit of the whole circuit (a bench
    may give its own copy with probes); saves: vectors to save besides the trim's."""
    en = f"PWL(0 0 5n 0 6n {vdd:g})" if from_en else None
    if t_from is None:
        t_from = T_EN if from_en else T_SETTLE
    ic = "" if from_en else ".ic v(xdut.ring)=0"
    save = " ".join(dict.fromkeys(["v(xdut.ring)", "i(vdd)", *BANDS, *saves]))
    return f"""
VDD vdd 0 {vdd:g}
{pin_lines(sl, tr, vdd, en)}
XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up {top}
CL clk_raw 0 20f
{ic}
{METHOD}
.save {save}
.control
set filetype=binary
tran 0.1n {stop:.4g} {t_from - 20e-9:.4g} 0.5n
write out.raw
.endc"""


def nearest_code(g, lo, hi, k0, slope, step_min, limit=12):
    """The code in lo..hi whose g is nearest zero, for g rising nearly linearly with the code.

    Evaluates g at k0, then at the code that the secant through the evaluated codes nearest the
    zero predicts (the first time: slope per code), until two adjacent codes bracket the zero, or
    an evaluated code lies within step_min/2 of it (no other code can then be nearer), or the zero
    lies beyond an end of the range."""
    vals = {}

    def ev(k):
        if k not in vals:
            vals[k] = g(k)
        return vals[k]

    k = min(max(k0, lo), hi)
    ev(k)
    for _ in range(limit):
        close = [c for c in vals if abs(vals[c]) < step_min / 2]
        if close:
            return min(close, key=lambda c: abs(vals[c]))
        below = [c for c in vals if vals[c] < 0]
        above = [c for c in vals if vals[c] >= 0]
        b = max(below) if below else None
        a = min(above) if above else None
        if a is not None and b is not None and a - b == 1:
            return min((a, b), key=lambda c: abs(vals[c]))
        if a == lo:
            return lo
        if b == hi:
            return hi
        # secant through the nearest evaluated codes on each side (or the two nearest the zero)
        pts = sorted(vals, key=lambda c: abs(vals[c]))[:2]
        if a is not None and b is not None:
            pts = [b, a]
        if len(pts) == 2 and pts[0] != pts[1] and vals[pts[0]] != vals[pts[1]]:
            s = (vals[pts[1]] - vals[pts[0]]) / (pts[1] - pts[0])
            if s <= 0:
                s = slope
        else:
            s = slope
        ref = pts[0]
        k = int(round(ref - vals[ref] / s))
        k = min(max(k, lo if b is None else b + 1), hi if a is None else a - 1)
        if k in vals:
            # the prediction repeats a code: step one code from it towards the zero
            k = k + 1 if vals[k] < 0 else k - 1
            k = min(max(k, lo), hi)
            if k in vals:
                return min(vals, key=lambda c: abs(vals[c]))
        ev(k)
    raise spice.SimError(f"code search did not close in {limit} evaluations: {vals}")


class Trimmer:
    def __init__(self, corner_name, corner, seed, out, log=sys.stderr):
        self.name, self.c, self.seed, self.out = corner_name, corner, seed, Path(out)
        self.cache = {}
        self.f_est = 0.8 * F_TARGET       # the first run's window is sized for the slowest corner
        self.c_target = C_TARGET
        self.log = log
        self.results = []

    # window means to report besides the bands: {key: saved vector}; a bench's runner adds its own
    MEANS = {}

    def deck(self, sl, tr, temp, vdd, stop, from_en, t_from):
        """The whole deck of one run (a bench's runner may compose its own top level)."""
        return spice.compose("refosc trim run", deck_body(sl, tr, vdd, stop, from_en, saves=self.MEANS.values(),
                                                          t_from=t_from),
                             temp, vdd, self.name, self.seed)

    def _attempt(self, sl, tr, temp, vdd, from_en, folder, periods_factor=1.0, periods=N_PERIODS,
                 settle=T_SETTLE):
        """One simulation, with the integration fallbacks; returns (Result) or raises."""
        t_from = T_EN if from_en else settle
        # the window holds the periods if f is at most 6 % below the last run's
        stop = t_from + (periods + 1) / self.f_est * 1.06 * periods_factor
        deck = self.deck(sl, tr, temp, vdd, stop, from_en, t_from)
        where = f"SL {sl} TR {tr} {temp:g} C {vdd:g} V"
        cpu = 0.0
        for k in range(len(FALLBACKS) + 1):
            try:
                _, c = spice.run(deck, folder)
                cpu += c
                break
            except spice.SimError as e:
                msg = str(e)
                if not from_en and ("Transient op" in msg or "operating point" in msg):
                    raise OpFailed(msg) from None
                if "Timestep too small" not in msg or k == len(FALLBACKS):
                    raise
                method, step = FALLBACKS[k]
                print(f"  run {where}: timestep too small; run again with '{method}'"
                      f"{' at a ' + step + ' step' if step else ''}", file=self.log)
                deck = deck.replace(METHOD if k == 0 else FALLBACKS[k - 1][0], method)
                if step:
                    deck = deck.replace(" 0.5n\nwrite out.raw", f" {step}\nwrite out.raw")
                folder = folder.with_name(f"{folder.name}_f{k + 1}")
        d = spice.read_raw(folder / "out.raw")
        if not os.environ.get("REFOSC_KEEP_RAW"):      # waveforms stay only when asked for
            (folder / "out.raw").unlink()
        # f from the ring node itself: CLK_RAW's 0.1 ns edges fall between 0.5 ns time points
        # (period scatter 0.2-0.5 %), the ring node's ns edges interpolate to 0.01 %
        t, ring = d["time"], d["v(xdut.ring)"]
        f, err, rise = measure.counted(t, ring, t_from, periods, SETTLE_TOL_PCT)
        idd = -measure.mean_over_periods(t, d["i(vdd)"], rise)
        bands = {}
        for node, (lo, hi) in BANDS.items():
            m = measure.mean_over_periods(t, d[node], rise)
            bands[node] = m
            if not lo <= m <= hi:
                raise measure.MeasureError(f"{node} = {m:.4f} V is outside its band {lo}..{hi} V "
                                           "(a core is not up: D9)")
        for key, vec in self.MEANS.items():
            bands[key] = measure.mean_over_periods(t, d[vec], rise)
        return Result(f, idd, err, cpu, bands, stop * 1e6)

    def sim(self, sl, tr, temp, vdd=1.2, periods=N_PERIODS, settle=T_SETTLE):
        """One point (cached: a point already run with at least as many periods and as long a settle
        serves a request)."""
        key = (sl, tr, float(temp), round(float(vdd), 4))
        if key in self.cache and self.cache[key][1] >= periods and self.cache[key][2] >= settle:
            return self.cache[key][0]
        where = f"SL {sl} TR {tr} {temp:g} C {vdd:g} V"
        base = self.out / f"sl{sl}_tr{tr}_t{temp:g}_v{vdd:g}_n{periods}_s{settle * 1e9:.0f}"
        try:
            try:
                r = self._attempt(sl, tr, temp, vdd, False, base / "op", periods=periods, settle=settle)
            except measure.MeasureError as e:
                if "truncated" not in str(e):
                    raise
                r = self._attempt(sl, tr, temp, vdd, False, base / "op_long", periods_factor=1.6, periods=periods,
                                  settle=settle)
        except (OpFailed, measure.MeasureError, spice.SimError) as e:
            # a failed operating point, a resting core, an unsettled or refused window, or a run that
            # no integration method got through: start over from EN low, once
            print(f"  run {where}: {str(e)[:300]}; start over from EN low", file=self.log)
            try:
                r = self._attempt(sl, tr, temp, vdd, True, base / "en", periods=periods)
            except (measure.MeasureError, spice.SimError) as e2:
                raise spice.SimError(f"{where}: from its operating point: {str(e)[:200]}; "
                                     f"from EN low: {e2}") from None
        self.f_est = r.f
        self.cache[key] = (r, periods, settle)
        self.results.append(r)
        print(f"  run {where}: f {r.f / 1e6:.4f} MHz, idd {r.idd * 1e6:.2f} uA, halves differ "
              f"{r.settle_err_pct:.4f} %, cpu {r.cpu:.1f} s", file=self.log, flush=True)
        return r

    def many(self, keys):
        return [self.sim(*k) for k in keys]

    # ---- the three steps -------------------------------------------------------------------
    def search_tr(self, sl, k0=TR_MID, lo=0, hi=31):
        """TR whose f at 27 C, 1.2 V is nearest F_TARGET (f rises with TR)."""
        return nearest_code(lambda tr: math.log(self.sim(sl, tr, 27, 1.2).f / F_TARGET),
                            lo, hi, k0, TR_SLOPE, TR_STEP_MIN)

    def chord(self, sl, tr):
        """f(85 C)/f(27 C) - 1 - c at this SL and TR. Both ends at the same code: the slope code pivots
        at 27 C only nominally (within 0.07 % across SL at the corners), and a mismatch sample's pivot
        can be 0.5 % off over four codes, which a 27 C point at SL 3 would fold into the chord."""
        return self.sim(sl, tr, 85, 1.2).f / self.sim(sl, tr, 27, 1.2).f - 1 - self.c_target

    def search_sl(self, tr):
        """SL whose f(85)/f(27) - 1 is nearest C_TARGET (it rises with SL)."""
        return nearest_code(lambda sl: self.chord(sl, tr), 0, 7, SL_MID, SL_SLOPE, SL_STEP_MIN)

    def r1_table(self, sl):
        return np.array([self.sim(sl, tr, 27, 1.2, settle=T_SETTLE_TABLE).f for tr in range(32)])

    def sl_table(self, tr):
        rs = self.many([(sl, tr, t, 1.2) for sl in range(8) for t in (27, 85)])
        return [(rs[2 * s].f, rs[2 * s + 1].f) for s in range(8)]


def trim(corner_name, corner, seed, out, full=True, tables=(), emit=print, b_hat=B_HAT):
    """Run the trim and print every figure as `name = number`. full: 32-code table and supply
    sweeps (corners); otherwise the final TR from the provisional code's neighbours (samples).
    tables: the TR codes at which to print the SL tables."""
    t0 = time.time()
    tm = Trimmer(corner_name, corner, seed, out)
    tm.c_target = 2726 * b_hat * 1e-6
    f_mid = tm.sim(SL_MID, TR_MID, 27, 1.2).f        # untrimmed, mid codes (architecture budget)
    tr_p = tm.search_tr(SL_MID)
    sl = tm.search_sl(tr_p)
    if full:
        r1 = tm.r1_table(sl)
        if np.any(np.diff(r1) <= 0):
            bad = int(np.nonzero(np.diff(r1) <= 0)[0][0])
            raise spice.SimError(f"R1 table is not monotonic at TR {bad} -> {bad + 1}")
        tr = int(np.argmin(np.abs(r1 - F_TARGET)))
        steps = (r1[1:] / r1[:-1] - 1) * 100
    else:
        # the final TR moves <= 2 codes from the provisional one (D4)
        tr = tm.search_tr(sl, tr_p, max(0, tr_p - 2), min(31, tr_p + 2))
    temps = tm.many([(sl, tr, t, 1.2) for t in TEMPS])
    f27 = temps[TEMPS.index(27)].f
    rel = np.array([r.f / f27 - 1 for r in temps])
    drift = float(np.max(np.abs(rel)) * 100)
    worst_t = TEMPS[int(np.argmax(np.abs(rel)))]
    fit_b, fit_a, _ = np.polyfit(np.array(TEMPS, float) - 27, rel, 2)
    r27 = tm.sim(sl, tr, 27, 1.2)
    emit(f"f_mhz = {r27.f / 1e6:.4f}")
    emit(f"f_mid_mhz = {f_mid / 1e6:.4f}")
    emit(f"idd_ua = {r27.idd * 1e6:.2f}")
    emit(f"sl_code = {sl}")
    emit(f"tr_code = {tr}")
    emit(f"tr_provisional = {tr_p}")
    emit(f"drift_pct = {drift:.3f}")
    emit(f"drift_worst_temp_c = {worst_t}")
    emit(f"fit_a_ppmK = {fit_a * 1e6:.2f}")
    emit(f"fit_b_ppmK2 = {fit_b * 1e6:.4f}")
    for t, x in zip(TEMPS, rel):
        emit(f"drift_{'m' if t < 0 else ''}{abs(t)}c_pct = {x * 100:.4f}")
    if full:
        emit(f"r1_step_pct = {float(np.max(np.abs(steps))):.3f}")
        emit(f"r1_step_worst_code = {int(np.argmax(np.abs(steps)))}")
        emit(f"r1_span_pct = {(r1[-1] / r1[0] - 1) * 100:.2f}")
        for k, fk in enumerate(r1):
            emit(f"r1_tr{k}_mhz = {fk / 1e6:.4f}")
        # the corner's temperature (the locked row), and -20 C and 85 C at every process (the
        # project's rows vdd_push_cold and vdd_push_hot: regulator headroom is worst hot)
        for tag, tc in (("", corner["temp"]), ("_m20c", -20.0), ("_85c", 85.0)):
            fv = np.array([r.f for r in tm.many([(sl, tr, tc, v) for v in VDDS])])
            emit(f"vdd_push{tag}_pct = {(fv.max() - fv.min()) / fv[VDDS.index(1.20)] * 100:.3f}")
            for v, fk in zip(VDDS, fv):
                emit(f"vdd{tag}_{int(round(v * 100))}_mhz = {fk / 1e6:.4f}")
    for trt in tables:
        for s, (a, b) in enumerate(tm.sl_table(trt)):
            emit(f"sl_tr{trt}_sl{s}_f27_mhz = {a / 1e6:.4f}")
            emit(f"sl_tr{trt}_sl{s}_ppmK = {(b / a - 1) / 58 * 1e6:.1f}")
    emit(f"settle_err_pct = {max(r.settle_err_pct for r in tm.results):.4f}")
    emit(f"cpu_s_per_run = {np.mean([r.cpu for r in tm.results]):.2f}")
    emit(f"cpu_s_per_us = {sum(r.cpu for r in tm.results) / sum(r.sim_us for r in tm.results):.3f}")
    emit(f"runs = {len(tm.results)}")
    print(f"trim: {len(tm.results)} runs in {time.time() - t0:.0f} s wall", file=sys.stderr)
    return {"sl": sl, "tr": tr, "f": r27.f, "idd": r27.idd}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    quick = "--quick" in argv
    if quick:
        argv.remove("--quick")      # no 32-code table and no supply sweeps (as for a mismatch sample)
    b_hat = B_HAT
    if "--b-hat" in argv:           # only to measure B_HAT itself: `--b-hat 0` aims the chord at 0
        i = argv.index("--b-hat")
        b_hat = float(argv[i + 1])
        del argv[i:i + 2]
    tables = []
    if "--tables" in argv:
        i = argv.index("--tables")
        tables = [int(x) for x in argv[i + 1].split(",")]
        del argv[i:i + 2]
    name, c, seed, out = spice.bench_corner(argv, "trim bench of suwake_refosc ([--quick] [--tables TR,TR] [--b-hat B])")
    full = not quick and seed is None
    try:
        trim(name, c, seed, out, full=full, tables=tables, b_hat=b_hat)
    except (spice.SimError, measure.MeasureError, ValueError) as e:
        print(f"trim: error: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {spice.cpu_total():.1f}", flush=True)     # every ngspice run, failed ones too
    return 0


if __name__ == "__main__":
    sys.exit(main())
