"""rest bench: forced rest states of the self-biased cores (design review D9).

The references and the start-up cell alone (refosc/refs.py: ptat_gen, iref, fvf_reg and startup
wired as in the whole circuit, stand-ins for the ring, the opamp and the level shifter), mid codes
(SL 3, TR 16), EN high, the corner's supply and temperature. Each case holds one self-biased core at
zero current by .ic (the operating point is solved with those nodes held) and releases it at t = 0:
  ptat   the PTAT core of ptat_gen: its mirror gate SP at VDD, Q1's base NQ1 and the emitters NE at 0
  iref   iref's Widlar loop and CTAT loop: the mirror gate SI and SC at VDD, Y, Z and YB at 0
  fvf    fvf_reg's bias pair: PB at VDD, VCN at 0
  all    the three at once
The final values are those of a run with nothing held that starts from EN low (EN rises at 5 ns),
the mean over its last 0.5 us of 3 us (they must lie in the trim's D9 bands). A case starts when V_REF,
I_N (iref's IN into the ring's mirror diode, refosc/refs.py) and V_R all come within 1 % of their
live values, and the held nodes within 10 mV of theirs, and stay there; its start time is the last
time one of them is off. A case fails if it has not started by T_LIMIT = 2.5 us or is still off in
the last 0.5 us of the T_STOP = 3 us run. The limit: an EN start of iref settles within 1 % in 1.7
to 1.9 us (iref_start at typ, slow and fast) and the whole circuit is ready 2.1 to 2.5 us after EN
(startup bench) against the 3 us row; a rest state that takes 0.6 us longer than an EN start has
lost a start path (iref without its own start path takes 3.8 us at typ).
Prints t_start_CASE_us, failures and t_start_max_us (the worst case that started).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import refs, spice, trim  # noqa: E402

CASES = {
    "ptat": {"xdut.sp": "vdd", "xdut.xpt.nq1": "0", "xdut.xpt.ne": "0"},
    "iref": {"xdut.si": "vdd", "xdut.xir.sc": "vdd", "xdut.xir.y": "0", "xdut.xir.z": "0", "xdut.xir.yb": "0"},
    "fvf": {"xdut.xrg.pb": "vdd", "xdut.xrg.vcn": "0"},
}
CASES["all"] = {k: v for c in ("ptat", "iref", "fvf") for k, v in CASES[c].items()}
T_STOP, T_LIMIT, T_END = 3e-6, 2.5e-6, 0.5e-6
TOL = 0.01
VEC = {"vref": "v(xdut.vref)", "in": refs.I_N, "vr": "v(xdut.vr)", "ibn": "v(xdut.ibn)"}
HELD_TOL = 0.01                  # V: a held node is back when within 10 mV of its live value
# rshunt (1 pA/V from every node to ground): without it the operating point with all three cores
# held fell back to a transient one at slow, -20 C. A run that stops with "timestep too small", or
# whose operating point still falls back, is run again with gear, then at reltol 1e-4.
METHODS = [".options method=trap reltol=1e-3 rshunt=1e12", ".options method=gear reltol=1e-3 rshunt=1e12",
           ".options method=gear reltol=1e-4 rshunt=1e12"]


def deck_body(vdd, held, stop, method, en=None):
    ic = ""
    if held:
        ic = ".ic " + " ".join(f"v({n})={vdd:g}" if v == "vdd" else f"v({n})=0" for n, v in held.items())
    saves = [*VEC.values(), *(f"v({n})" for n in CASES["all"])]
    return refs.deck_body(f"{vdd:g}", f"{ic}\n{method}", saves, f"tran 5n {stop:g} 0 20n", en=en)


def run(case, held, stop, c, name, seed, out, en=None):
    folder = out / f"rest_{case}"
    for k, method in enumerate(METHODS):
        f = folder if k == 0 else folder.with_name(f"{folder.name}_f{k}")
        deck = spice.compose(f"rest bench {case}", deck_body(c["vdd"], held, stop, method, en), c["temp"], c["vdd"],
                             name, seed, top=False, cells=spice.LEAVES)
        try:
            spice.run(deck, f)
            break
        except spice.SimError as e:
            if not ("Timestep too small" in str(e) or "Transient op" in str(e)) or k == len(METHODS) - 1:
                raise
            print(f"rest: {case}: {'timestep too small' if 'Timestep' in str(e) else 'operating point failed'} "
                  f"with '{method}', run again", file=sys.stderr)
    raw = spice.read_raw(f / "out.raw")
    (f / "out.raw").unlink()
    # a device's saved current (@n...[ids]) comes back as i(@n...[ids])
    for vec in VEC.values():
        if vec not in raw and f"i({vec})" in raw:
            raw[vec] = raw[f"i({vec})"]
    if raw["time"][-1] < stop * 0.9999:
        raise spice.SimError(f"{case}: the waveform ends at {raw['time'][-1] * 1e6:.2f} us: truncated")
    return raw


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "rest bench: forced rest states of the self-biased cores")
    live = run("live", {}, T_STOP, c, name, seed, out, en=f"PWL(0 0 5n 0 6n {c['vdd']:g})")
    late_live = live["time"] > T_STOP - T_END
    ref = {k: float(np.mean(live[vec][late_live])) for k, vec in VEC.items()}
    ref_held = {n: float(np.mean(live[f"v({n})"][late_live])) for n in CASES["all"]}
    for node, (lo, hi) in trim.BANDS.items():
        key = {"v(xdut.vref)": "vref", "v(xdut.vr)": "vr", "v(xdut.ibn)": "ibn"}[node]
        if not lo <= ref[key] <= hi:
            raise spice.SimError(f"live run: {node} = {ref[key]:.4f} V outside {lo}..{hi} V: the circuit "
                                 "did not start from EN low")
    print(f"live_vref_v = {ref['vref']:.4f}")
    print(f"live_in_ua = {ref['in'] * 1e6:.4f}")
    print(f"live_vr_v = {ref['vr']:.4f}")
    failures, worst = 0, 0.0
    for case, held in CASES.items():
        raw = run(case, held, T_STOP, c, name, seed, out)
        t = raw["time"]
        off = np.zeros(len(t), bool)
        for k in ("vref", "in", "vr"):
            off |= np.abs(raw[VEC[k]] / ref[k] - 1) > TOL
        for n in held:
            off |= np.abs(raw[f"v({n})"] - ref_held[n]) > HELD_TOL
        if not off[0]:
            raise spice.SimError(f"{case}: every watched quantity is at its live value at t = 0: the "
                                 "held core was not at rest")
        t_start = float(t[np.nonzero(off)[0][-1] + 1]) if not off[-1] else float("inf")
        late = bool(np.any(off[t > T_STOP - T_END]))
        if late or t_start > T_LIMIT:
            failures += 1
            print(f"rest: {case}: not within {TOL * 100:g} % of the live values by {T_LIMIT * 1e6:g} us "
                  f"(V_REF {raw[VEC['vref']][-1]:.4f} V, I_N {raw[VEC['in']][-1] * 1e6:.3f} uA, V_R "
                  f"{raw[VEC['vr']][-1]:.4f} V at {T_STOP * 1e6:g} us)", file=sys.stderr)
            print(f"t_start_{case}_us = {min(t_start, T_STOP) * 1e6:.3f}")
            continue
        worst = max(worst, t_start)
        print(f"t_start_{case}_us = {t_start * 1e6:.3f}")
    print(f"failures = {failures}")
    print(f"t_start_max_us = {worst * 1e6:.3f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "rest")
