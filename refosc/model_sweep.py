"""make model: the Verilog-A model fitted at each corner (refosc/model.py's fit_corner, the bench's own
code) and swept in 1 C steps over -20..85 C for all 256 code pairs (SL 0..7, TR 0..31) at 1.2 V.

Writes to build/model/:
  codes.csv    one row per corner and code pair: f at 27 C, f(85)/f(27) - 1 (the trim's chord), the
               slope of a linear fit of ln f (ppm/K), the largest |f(T)/f(27) - 1|, and idd at 27 C
  trimmed.csv  f(T) and idd(T) in 1 C steps at each corner's trimmed pair, chosen on the model by the
               trim's order (refosc/trim.py: TR nearest 20 MHz at SL 3, SL by the chord target, final
               TR nearest 20 MHz at that SL, from the full 32-code table)
  fit.txt      the fitted parameters of each corner (the .model lines)
  refosc.osdi  the compiled model (OpenVAF)
  run.txt      the commit of the run (named on the plots)
and the datasheet's plots (refosc/model_plots.py). Nothing here is a sign-off figure: the model
bench's err_pct is.
"""
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from refosc import model, spice, trim

TEMPS = np.arange(-20, 86, 1.0)
OUT = spice.ROOT / "build" / "model"


def sweep_deck(p, pairs, vdd=1.2):
    """For each (sl, tr): a DC sweep of temperature, written to c{sl}_{tr}.txt."""
    lines = ["model sweep over temperature", model.model_card(p), f"VDD vdd 0 {vdd:g}", f"VEN en 0 {vdd:g}"]
    lines += [f"VSL{i} sl{i} 0 0" for i in range(3)] + [f"VTR{i} tr{i} 0 0" for i in range(5)]
    lines += ["NM vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 f_mhz idd_ua refosc_va",
              "RF f_mhz 0 1meg", "RI idd_ua 0 1meg", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=10"]
    for sl, tr in pairs:
        lines += [f"alter VSL{i} dc = {vdd * b:g}" for i, b in enumerate(model.bits(sl, 3))]
        lines += [f"alter VTR{i} dc = {vdd * b:g}" for i, b in enumerate(model.bits(tr, 5))]
        lines += [f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} 1", f"wrdata c{sl}_{tr}.txt v(f_mhz) v(idd_ua)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(p, osdi, folder):
    """{(sl, tr): (f_mhz array over TEMPS, idd_ua array)} from the compiled model."""
    pairs = [(sl, tr) for sl in range(8) for tr in range(32)]
    spice.run(sweep_deck(p, pairs), folder, init=[f"osdi {Path(osdi).resolve()}"])
    out = {}
    for sl, tr in pairs:
        d = spice.read_wrdata(Path(folder) / f"c{sl}_{tr}.txt")
        t = d[next(iter(d))]
        if t.size != TEMPS.size or np.any(np.abs(t - TEMPS) > 1e-6):
            raise model.ModelError(f"model sweep c{sl}_{tr}: temperatures {t[:3]}... are not -20..85 C in 1 C steps")
        f, i = d["v(f_mhz)"], d["v(idd_ua)"]
        if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.isfinite(i))):
            raise model.ModelError(f"model sweep c{sl}_{tr}: a value is not a frequency or a current")
        out[(sl, tr)] = (f, i)
    return out


def model_trim(table, c_target=trim.C_TARGET):
    """The trim's order of choice (refosc/trim.py) applied to the model's table: (sl, tr)."""
    k27, k85 = int(np.argmin(np.abs(TEMPS - 27))), int(np.argmin(np.abs(TEMPS - 85)))
    f27 = lambda sl, tr: table[(sl, tr)][0][k27] * 1e6
    tr_p = min(range(32), key=lambda tr: abs(np.log(f27(trim.SL_MID, tr) / trim.F_TARGET)))
    chord = [table[(sl, tr_p)][0][k85] / table[(sl, tr_p)][0][k27] - 1 - c_target for sl in range(8)]
    sl = int(np.argmin(np.abs(chord)))
    tr = min(range(32), key=lambda tr: abs(f27(sl, tr) - trim.F_TARGET))
    return sl, tr


def one_corner(name, osdi):
    c = spice.corner(name)
    out = OUT / "runs" / name
    out.mkdir(parents=True, exist_ok=True)
    p, res = model.fit_corner(name, c, None, out)
    table = sweep(p, osdi, out / "sweep")
    return name, p, res, table


def main(argv=None):
    ap = argparse.ArgumentParser(description="make model: fit at each corner and sweep all codes")
    ap.add_argument("--corner", action="append", help="a corner (default: all five)")
    ap.add_argument("--jobs", type=int, default=1, help="corners at a time (each runs one ngspice at a time)")
    a = ap.parse_args(argv)
    names = a.corner or list(spice.corners())
    OUT.mkdir(parents=True, exist_ok=True)
    # OpenVAF first: a model that does not compile fails before any simulation
    (OUT / "run.txt").unlink(missing_ok=True)
    osdi = model.compile_model(OUT)
    print(f"built {osdi}")
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        results = list(pool.map(lambda n: one_corner(n, osdi), names))
    k27 = int(np.argmin(np.abs(TEMPS - 27)))
    k85 = int(np.argmin(np.abs(TEMPS - 85)))
    with open(OUT / "codes.csv", "w", newline="") as fc, open(OUT / "trimmed.csv", "w", newline="") as ft, \
            open(OUT / "fit.txt", "w") as fp:
        wc, wt = csv.writer(fc), csv.writer(ft)
        wc.writerow(["corner", "sl", "tr", "f27_mhz", "chord_85_27_pct", "slope_ppmK", "drift_pct", "idd27_ua"])
        wt.writerow(["corner", "sl", "tr", "temp_c", "f_mhz", "idd_ua"])
        for name, p, res, table in results:
            for (sl, tr), (f, i) in sorted(table.items()):
                slope = np.polyfit(TEMPS - 27, np.log(f), 1)[0] * 1e6
                wc.writerow([name, sl, tr, f"{f[k27]:.5f}", f"{(f[k85] / f[k27] - 1) * 100:.4f}", f"{slope:.2f}",
                             f"{np.max(np.abs(f / f[k27] - 1)) * 100:.4f}", f"{i[k27]:.3f}"])
            sl, tr = model_trim(table)
            f, i = table[(sl, tr)]
            for t, fk, ik in zip(TEMPS, f, i):
                wt.writerow([name, sl, tr, f"{t:g}", f"{fk:.5f}", f"{ik:.3f}"])
            drift = np.max(np.abs(f / f[k27] - 1)) * 100
            print(f"{name}: trimmed on the model SL {sl} TR {tr}: f(27 C) {f[k27]:.4f} MHz, drift "
                  f"{drift:.3f} %, idd {i[k27]:.2f} uA; fit residuals " +
                  ", ".join(f"{k} {v:.4g}" for k, v in res.items()))
            fp.write(f"* corner {name}\n{model.model_card(p)}\n\n")
    from refosc.model_plots import commit
    (OUT / "run.txt").write_text(commit() + "\n")
    print(f"wrote {OUT / 'codes.csv'}, {OUT / 'trimmed.csv'} and {OUT / 'fit.txt'}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"make model: error: {e}", file=sys.stderr)
        sys.exit(1)
