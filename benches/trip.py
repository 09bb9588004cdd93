"""trip bench: the supply detector's rising trip on a quasi-static supply ramp, cheap enough for the
mismatch samples (rows detector_rise_mismatch and detector_regulation_mismatch).

The references and the start-up cell alone (refosc/refs.py: ptat_gen, iref, fvf_reg and startup
wired as in the whole circuit, stand-ins for the ring, the opamp and the level shifter), mid codes
(SL 3, TR 16), EN and the code pins following VDD, at the run's temperature (SIGNOFF_TEMP under
signoff, which sets it from the row's `at`; else --temp, default the corner's). VDD is swept by a
DC sweep from 0 to 1.32 V in 2 mV steps, each point solved from the last: a supply ramp slow enough
to be static, on which the comparator's hysteresis keeps the state it has reached, as on a real
slow ramp with EN tied high.

Prints, in the rows' units:
  vdd_up_rise_v   the first sweep point from 0.5 V up (below it the logic has no defined levels) at
                  which UP is above VDD/2: the rising trip, at most one step (2 mV) above the true one
                  (an UP that is high already at 0.5 V reads as a rise there)
  vdd_reg_v       the lowest sweep point up to 1.2 V from which V_R and I_N both stay within 0.2 % of
                  their values at 1.2 V (the detector bench's regulation supply, here from the DC
                  sweep), at most one step above the true one
  reg_margin_mv   the last sweep point with UP low, less vdd_reg_v: UP rises only once the rail and
                  the bias are in regulation; at most two steps (4 mV) under the true margin
  vref_v          ptat_gen's V_REF at 1.2 V (the detector does not use it; printed to show the sample)
  cpu_s

A sweep whose operating point falls back to a transient one (at slow, -20 C the sweep's first
points near 0.13 V did so at reltol 1e-4) is run again with the next option set; a sweep that ends
early, an UP that has not risen by 1.32 V, or V_R and I_N never within 0.2 %: an error, and
the command exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import refs, spice  # noqa: E402

V_REG, V_TOP, STEP = 1.2, 1.32, 0.002   # V: regulation reference, sweep top (above the
                                            # specification's 1.26 V, so a late trip reads as a figure), step
V_FLOOR = 0.5
REG_TOL = 0.002
OPTIONS = [".options reltol=1e-3 rshunt=1e12", ".options reltol=1e-4 rshunt=1e12",
           ".options reltol=1e-3 rshunt=1e12 gmin=1e-10"]
VEC = {"up": "v(up)", "vr": "v(xdut.vr)", "in": refs.I_N, "vref": "v(xdut.vref)"}


def deck_body(options):
    return refs.deck_body(f"{V_REG:g}", options, VEC.values(), f"dc VDD 0 {V_TOP:g} {STEP:g}")


def figures(v, up, vr, i_n):
    """(rise, vdd_reg, margin) in V from the sweep's vectors; bad input is an error."""
    v, up, vr, i_n = (np.asarray(x, dtype=float) for x in (v, up, vr, i_n))
    n = round(V_TOP / STEP) + 1
    if not (len(v) == len(up) == len(vr) == len(i_n)):
        raise spice.SimError("the sweep's vectors differ in length")
    if len(v) < n or abs(v[-1] - V_TOP) > STEP / 2:
        raise spice.SimError(f"the sweep ends at {v[-1] if len(v) else 0:.3f} V after {len(v)} points, "
                             f"not at {V_TOP} V after {n}: truncated")
    if up[-1] < V_TOP / 2:
        raise spice.SimError(f"UP did not rise by {V_TOP} V, the sweep's top")
    i_reg = int(round(V_REG / STEP))
    if abs(v[i_reg] - V_REG) > STEP / 2:
        raise spice.SimError(f"the sweep has no point at {V_REG} V")
    k = np.nonzero((v >= V_FLOOR) & (up > v / 2))[0]
    rise_i = int(k[0])      # an UP high already at 0.5 V is an early rise, and reads so
    bad = (np.abs(vr / vr[i_reg] - 1) > REG_TOL) | (np.abs(i_n / i_n[i_reg] - 1) > REG_TOL)
    kb = np.nonzero(bad[:i_reg + 1])[0]
    if not len(kb):
        raise spice.SimError(f"V_R and I_N are within {REG_TOL * 100:g} % already at 0 V: the vectors are not the circuit's")
    reg_i = int(kb[-1]) + 1
    return float(v[rise_i]), float(v[reg_i]), float(v[rise_i - 1] - v[reg_i])


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    temp = None
    if "--temp" in argv:          # standalone only: under signoff the row's `at` sets SIGNOFF_TEMP
        i = argv.index("--temp")
        if i + 1 >= len(argv):
            raise ValueError("--temp needs a temperature in C")
        temp = float(argv[i + 1])
        del argv[i:i + 2]
    name, c, seed, out = spice.bench_corner(argv, "trip bench: supply detector's rising trip on a quasi-static ramp "
                                                  "([--temp C])")
    temp = c["temp"] if temp is None else temp
    tag = f"{'m' if temp < 0 else ''}{abs(temp):g}c"
    for k, options in enumerate(OPTIONS):
        folder = out / f"trip_{tag}" if k == 0 else out / f"trip_{tag}_f{k}"
        deck = spice.compose(f"trip bench {tag}", deck_body(options), temp, V_REG, name, seed,
                             top=False, cells=spice.LEAVES)
        try:
            spice.run(deck, folder)
            break
        except spice.SimError as e:
            if "Transient op" not in str(e) or k == len(OPTIONS) - 1:
                raise
            print(f"trip: {tag}: the sweep's operating point fell back to a transient one with "
                  f"'{options}', run again", file=sys.stderr)
    raw = spice.read_raw(folder / "out.raw")
    (folder / "out.raw").unlink()
    if "v(v-sweep)" not in raw:
        raise spice.SimError(f"{folder}: the raw file holds no sweep vector")
    d = {key: raw[vec if vec in raw else f"i({vec})"] for key, vec in VEC.items()}
    rise, vreg, margin = figures(raw["v(v-sweep)"], d["up"], d["vr"], d["in"])
    print(f"vdd_up_rise_v = {rise:.4f}")
    print(f"vdd_reg_v = {vreg:.4f}")
    print(f"reg_margin_mv = {margin * 1e3:.1f}")
    print(f"vref_v = {d['vref'][int(round(V_REG / STEP))]:.4f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "trip")
