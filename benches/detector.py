"""detector bench: the start-up cell's supply detector and a 1 ms supply ramp (design review D8, D15).

The references and the start-up cell alone (refosc/refs.py: ptat_gen, iref, fvf_reg and startup
wired as in the whole circuit, stand-ins for the ring, the opamp and the level shifter), mid codes
(SL 3, TR 16), EN tied to VDD. At -20, 27 and 85 C, one run each:
  1. VDD rises 0 -> 1.2 V in 1 ms (the 1 ms supply ramp) and stays at 1.2 V for 20 us (plateau);
  2. a slow sweep at 0.25 mV/us, 1.2 -> 0.95 V and back to 1.14 V, for the trip points (the
     comparator and the references lag such a sweep by under 1 mV; on the 1 ms ramp the rising trip
     reads about 3 mV high), then 1.14 -> 1.2 V in 60 us.

Per temperature (suffix _m20c, _27c, _85c):
  vdd_up_rise_v   VDD where UP crosses VDD/2 on the slow sweep up
  vdd_up_fall_v   VDD where UP crosses VDD/2 on the slow sweep down;  hyst_mv  their difference
  ramp_vdd_up_v   VDD where UP is first above VDD/2 on the 1 ms ramp, from 0.5 V (below it the logic
                  has no defined levels): an UP glitch at a low supply shows here as an early rise
  vdd_reg_v       on the slow sweep up, the lowest supply from which V_R and I_N both stay within
                  0.2 % of their values on the plateau (mean over its last 15 us)
  reg_margin_mv   the lower of vdd_up_rise_v and ramp_vdd_up_v, less vdd_reg_v: UP rises only once
                  the rail and the bias are in regulation
  ramp_vref_v, ramp_in_ua, ramp_vr_v   V_REF, I_N and V_R at the end of the 1 ms ramp (plateau mean);
                  each in its band (V_REF 0.22-0.48 V, V_R 0.80-1.10 V as the trim's D9 bands, I_N
                  4-7 uA), else counted in ramp_out_of_band
  isu_ua          the start-up cell's own supply current on the plateau (done)
and over the three temperatures vdd_up_rise_max_v, vdd_up_rise_min_v, vdd_up_fall_min_v,
hysteresis_min_mv, vdd_reg_max_v, reg_margin_min_mv, ramp_out_of_band, isu_max_ua, and
ramp_vdd_up_v (the 1 ms ramp's rise at the corner's own temperature).

EN rising below the trip (design review D15): VDD held at EN_VDD (1.00 and 1.05 V, between the
guard's release and the rising trip at every corner) at -20, 27 and 85 C, EN rising at 5 ns, 5 us
run: UP must not rise at all (the cores are up within 0.3 us there, so only the detector holds UP).
  en_up_VDD_TAG_us  time after EN at which UP first crosses VDD/2, or -1 if it never does
  en_false_up       the number of such runs (of 6) in which UP crossed VDD/2

Integration: trap, reltol 1e-3, 2 us max step (0.5 mV a step on the sweep, 2.4 mV on the 1 ms
ramp; the crossings are interpolated); a run that stops with "timestep too small" is run again with
gear, then trap at reltol 1e-4 (gear stopped so at a detector edge at typ, -20 C, where trap gave
the same trip points within 0.5 mV). The EN runs: 20 ns max step. Nine runs a corner.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import refs, spice  # noqa: E402

TEMPS = [-20.0, 27.0, 85.0]
V_TOP = 1.2
T_UP, T_HOLD = 1e-3, 20e-6                 # the 1 ms ramp, then the plateau
V_SWEEP, V_END = 0.95, 1.14                # the slow sweep: down to V_SWEEP, back up to V_END
RATE = 0.25e3                              # V/s: 0.25 mV/us
T_AVG = 15e-6                              # plateau mean over its last 15 us
# corner times of the supply's PWL
T1 = T_UP + T_HOLD                         # end of the plateau, start of the sweep down
T2 = T1 + (V_TOP - V_SWEEP) / RATE         # bottom of the sweep
T3 = T2 + (V_END - V_SWEEP) / RATE         # top of the sweep up
T4 = T3 + 60e-6                            # back at 1.2 V
V_FLOOR = 0.5
REG_TOL = 0.002
BANDS = {"vref": (0.22, 0.48), "vr": (0.80, 1.10), "in": (4e-6, 7e-6)}
METHODS = [".options method=trap reltol=1e-3", ".options method=gear reltol=1e-3",
           ".options method=trap reltol=1e-4"]
EN_VDD = [1.00, 1.05]                      # V: held supplies of the EN runs
T_EN, T_EN_STOP = 5e-9, 5e-6               # EN's edge, and the EN runs' length after it
VEC = {"vdd": "v(vdd)", "up": "v(up)", "in": refs.I_N, "vr": "v(xdut.vr)",
       "vref": "v(xdut.vref)", "isu": refs.I_SU}


def deck_body(method):
    supply = f"PWL(0 0 {T_UP:g} {V_TOP:g} {T1:g} {V_TOP:g} {T2:g} {V_SWEEP:g} {T3:g} {V_END:g} {T4:g} {V_TOP:g})"
    return refs.deck_body(supply, method, VEC.values(), f"tran 2u {T4:g} 0 2u")


def en_body(vdd, method):
    return refs.deck_body(f"{vdd:g}", method, ["v(up)"], f"tran 5n {T_EN + T_EN_STOP:g} 0 20n",
                          en=f"PWL(0 0 {T_EN:g} 0 {T_EN + 1e-9:g} {vdd:g})")


def en_one(temp, vdd, name, seed, out):
    """Time after EN at which UP first crosses VDD/2 with VDD held at vdd, or None."""
    tag = f"{'m' if temp < 0 else ''}{abs(int(temp))}c"
    base = out / f"detector_en_{vdd * 100:.0f}_{tag}"
    for k, method in enumerate(METHODS):
        folder = base if k == 0 else base.with_name(f"{base.name}_f{k}")
        deck = spice.compose(f"detector bench EN at {vdd:g} V {tag}", en_body(vdd, method), temp, vdd, name,
                             seed, top=False, cells=spice.LEAVES)
        try:
            spice.run(deck, folder)
            break
        except spice.SimError as e:
            if "Timestep too small" not in str(e) or k == len(METHODS) - 1:
                raise
            print(f"detector: EN {vdd:g} V {tag}: timestep too small with '{method}', run again", file=sys.stderr)
    raw = spice.read_raw(folder / "out.raw")
    (folder / "out.raw").unlink()
    t, up = raw["time"], raw["v(up)"]
    if t[-1] < (T_EN + T_EN_STOP) * 0.9999:
        raise spice.SimError(f"EN {vdd:g} V {tag}: the waveform ends at {t[-1] * 1e6:.2f} us: truncated")
    if up[0] > vdd / 2:
        raise spice.SimError(f"EN {vdd:g} V {tag}: UP is high with EN low")
    k = np.nonzero(up > vdd / 2)[0]
    return float(t[k[0]] - T_EN) if len(k) else None


def crossing(t, x, y, mask, rising):
    """First time in mask where x - y is past zero (rising: x above y), interpolated between samples,
    as (fractional index, sample before, sample after); the first sample if x is past y already
    there (an UP already high at 0.5 V is an early rise); None if never."""
    idx = np.nonzero(mask)[0]
    if not len(idx):
        return None
    d0 = x[idx[0]] - y[idx[0]]
    if (rising and d0 >= 0) or (not rising and d0 <= 0):
        return float(idx[0]), idx[0], idx[0]
    for a, b in zip(idx[:-1], idx[1:]):
        da, db = x[a] - y[a], x[b] - y[b]
        if (rising and da < 0 <= db) or (not rising and da > 0 >= db):
            return a + da / (da - db), a, b
    return None


def at(v, where):
    """v interpolated at a fractional sample index."""
    frac, a, b = where
    return v[a] + (frac - a) * (v[b] - v[a]) if b != a else v[a]


def one(temp, name, seed, out):
    tag = f"{'m' if temp < 0 else ''}{abs(int(temp))}c"
    folder = out / f"detector_{tag}"
    err = None
    for k, method in enumerate(METHODS):
        deck = spice.compose(f"detector bench {tag}", deck_body(method), temp, V_TOP, name, seed,
                             top=False, cells=spice.LEAVES)
        try:
            spice.run(deck, folder if k == 0 else folder.with_name(f"{folder.name}_f{k}"))
            folder = folder if k == 0 else folder.with_name(f"{folder.name}_f{k}")
            err = None
            break
        except spice.SimError as e:
            err = e
            if "Timestep too small" not in str(e):
                raise
            print(f"detector: {tag}: timestep too small with '{method}', run again", file=sys.stderr)
    if err:
        raise err
    raw = spice.read_raw(folder / "out.raw")
    (folder / "out.raw").unlink()
    d = {k: raw[v if v in raw else f"i({v})"] for k, v in VEC.items()}
    t, vdd, up = raw["time"], d["vdd"], d["up"]
    if t[-1] < T4 * 0.9999:
        raise spice.SimError(f"{tag}: the waveform ends at {t[-1] * 1e6:.1f} us: truncated")
    plateau = (t > T1 - T_AVG) & (t < T1)
    if plateau.sum() < 5:
        raise spice.SimError(f"{tag}: only {plateau.sum()} samples on the 1.2 V plateau")
    ref = {k: float(np.mean(d[k][plateau])) for k in ("in", "vr", "vref", "isu")}
    ramp, down, sweep_up = t <= T_UP, (t >= T1) & (t <= T2), (t >= T2) & (t <= T3)
    half = vdd / 2
    if up[plateau].min() < 0.9 * V_TOP:
        raise spice.SimError(f"{tag}: UP is not high on the {V_TOP} V plateau")
    r = crossing(t, up, half, ramp & (vdd >= V_FLOOR), True)
    if r is None:
        raise spice.SimError(f"{tag}: UP did not rise on the 1 ms ramp to {V_TOP} V")
    ramp_up = at(vdd, r)
    f = crossing(t, up, half, down, False)
    if f is None:
        raise spice.SimError(f"{tag}: UP did not fall on the sweep down to {V_SWEEP} V: its falling trip is lower")
    fall = at(vdd, f)
    r = crossing(t, up, half, sweep_up & (t > t[f[2]]), True)
    if r is None:
        raise spice.SimError(f"{tag}: UP did not rise again on the sweep up to {V_END} V")
    rise = at(vdd, r)
    bad = sweep_up & ((np.abs(d["in"] / ref["in"] - 1) > REG_TOL) | (np.abs(d["vr"] / ref["vr"] - 1) > REG_TOL))
    k = np.nonzero(bad)[0]
    if not len(k):
        raise spice.SimError(f"{tag}: V_R and I_N are within {REG_TOL * 100:g} % already at {V_SWEEP} V, "
                             "the sweep's bottom: start it lower")
    if not sweep_up[k[-1] + 1]:
        raise spice.SimError(f"{tag}: V_R or I_N is still more than {REG_TOL * 100:g} % off at {V_END} V")
    vreg = float(vdd[k[-1] + 1])
    out_of_band = [n for n, (lo, hi_) in BANDS.items() if not lo <= ref[n] <= hi_]
    for n in out_of_band:
        print(f"detector: {tag}: {n} = {ref[n]:.4g} at the end of the 1 ms ramp is outside "
              f"{BANDS[n][0]:g}..{BANDS[n][1]:g}", file=sys.stderr)
    return tag, {"vdd_up_rise": rise, "vdd_up_fall": fall, "hyst": rise - fall, "vdd_reg": vreg,
                 "ramp_up": ramp_up, "reg_margin": min(rise, ramp_up) - vreg, "ramp_vref": ref["vref"],
                 "ramp_in": ref["in"], "ramp_vr": ref["vr"], "isu": ref["isu"], "bad": len(out_of_band)}


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "detector bench: supply detector trip points, 1 ms ramp")
    res = {}
    for temp in TEMPS:
        tag, r = one(temp, name, seed, out)
        res[temp] = r
        print(f"vdd_up_rise_{tag}_v = {r['vdd_up_rise']:.4f}")
        print(f"vdd_up_fall_{tag}_v = {r['vdd_up_fall']:.4f}")
        print(f"hyst_{tag}_mv = {r['hyst'] * 1e3:.1f}")
        print(f"vdd_reg_{tag}_v = {r['vdd_reg']:.4f}")
        print(f"reg_margin_{tag}_mv = {r['reg_margin'] * 1e3:.1f}")
        print(f"ramp_vdd_up_{tag}_v = {r['ramp_up']:.4f}")
        print(f"ramp_vref_{tag}_v = {r['ramp_vref']:.4f}")
        print(f"ramp_in_{tag}_ua = {r['ramp_in'] * 1e6:.3f}")
        print(f"ramp_vr_{tag}_v = {r['ramp_vr']:.4f}")
        print(f"isu_{tag}_ua = {r['isu'] * 1e6:.3f}")
    rs = list(res.values())
    print(f"vdd_up_rise_max_v = {max(r['vdd_up_rise'] for r in rs):.4f}")
    print(f"vdd_up_rise_min_v = {min(r['vdd_up_rise'] for r in rs):.4f}")
    print(f"vdd_up_fall_min_v = {min(r['vdd_up_fall'] for r in rs):.4f}")
    print(f"hysteresis_min_mv = {min(r['hyst'] for r in rs) * 1e3:.1f}")
    print(f"vdd_reg_max_v = {max(r['vdd_reg'] for r in rs):.4f}")
    print(f"reg_margin_min_mv = {min(r['reg_margin'] for r in rs) * 1e3:.1f}")
    print(f"ramp_out_of_band = {sum(r['bad'] for r in rs)}")
    print(f"isu_max_ua = {max(r['isu'] for r in rs) * 1e6:.3f}")
    false_up = 0
    for vdd in EN_VDD:
        for temp in TEMPS:
            tag = f"{'m' if temp < 0 else ''}{abs(int(temp))}c"
            t_up = en_one(temp, vdd, name, seed, out)
            false_up += t_up is not None
            print(f"en_up_{vdd * 100:.0f}_{tag}_us = {t_up * 1e6 if t_up is not None else -1:.3f}")
    print(f"en_false_up = {false_up}")
    own = min(TEMPS, key=lambda x: abs(x - c["temp"]))
    if abs(own - c["temp"]) < 0.5:
        print(f"ramp_vdd_up_v = {res[own]['ramp_up']:.4f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "detector")
