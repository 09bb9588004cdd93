"""`make sweep-long`: the records too long for CI, written to doc/sweep_long.csv.

At each of the specification's five corners (on the extracted ring core unless REFOSC_CORE says
otherwise, as signoff simulates it):
  1. the trim as the trim bench makes it (refosc/trim.py: SL from the 27/85 C chord, D5; TR from
     the full 32-code R1 table at 27 C, 1.2 V);
  2. the full slope table at the final TR: every SL 0..7 at the eight temperatures -20..85 C, 1.2 V,
     and its drift over -20..85 C (largest |f(T)/f(27 C) - 1|);
  3. the best drift that any slope code gives at that TR, against the drift of the code that the
     27/85 C chord chose (D5's question: what the two-point choice gives away).
Every row of the CSV names the run (the commit and the date). A run that fails is recorded as a row
with status "failed: ..." and the sweep goes on; the command then exits non-zero, so a failure is
never silent. Corners run JOBS at a time (REFOSC_JOBS or --jobs; one ngspice thread each).
"""
import argparse
import csv
import datetime
import io
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from refosc import measure, spice, trim

OUT_CSV = spice.ROOT / "doc" / "sweep_long.csv"
FIELDS = ["run", "corner", "table", "sl", "tr", "temp_c", "f_mhz", "drift_pct", "status"]


def run_name():
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise SystemExit(f"sweep-long: cannot name the run from git: {e}")
    core = os.environ.get("REFOSC_CORE", "schematic")
    return (f"make sweep-long, commit {rev}{' with local changes' if dirty else ''}, ring core {core}, "
            f"{datetime.date.today().isoformat()}")


def one_corner(name, run, out):
    """Rows of one corner; never raises for a failed simulation (it becomes a row)."""
    rows = []
    row = lambda **k: rows.append({"run": run, "corner": name, **{f: "" for f in FIELDS[2:]}, **k})
    c = spice.corner(name)
    log = io.StringIO()
    figs = {}

    def emit(line):
        k, _, v = line.partition(" = ")
        figs[k] = float(v)
    try:
        codes = trim.trim(name, c, None, out / name / "trim", full=True, emit=emit)
    except (spice.SimError, measure.MeasureError, ValueError) as e:
        row(table="trim", status=f"failed: {str(e)[:300]}")
        return rows
    sl, tr = codes["sl"], codes["tr"]
    for k in range(32):
        row(table="r1", sl=sl, tr=k, temp_c=27, f_mhz=f"{figs[f'r1_tr{k}_mhz']:.4f}", status="ok")
    tm = trim.Trimmer(name, c, None, out / name / "slope", log=log)
    drift = {}
    for s in range(8):
        try:
            rs = tm.many([(s, tr, t, 1.2) for t in trim.TEMPS])
        except (spice.SimError, measure.MeasureError) as e:
            row(table="slope", sl=s, tr=tr, status=f"failed: {str(e)[:300]}")
            continue
        f27 = rs[trim.TEMPS.index(27)].f
        rel = np.array([r.f / f27 - 1 for r in rs])
        drift[s] = float(np.max(np.abs(rel)) * 100)
        for t, r in zip(trim.TEMPS, rs):
            row(table="slope", sl=s, tr=tr, temp_c=t, f_mhz=f"{r.f / 1e6:.4f}",
                drift_pct=f"{(r.f / f27 - 1) * 100:.4f}", status="ok")
        row(table="slope_drift", sl=s, tr=tr, drift_pct=f"{drift[s]:.4f}", status="ok")
    row(table="chosen", sl=sl, tr=tr, temp_c=27, f_mhz=f"{codes['f'] / 1e6:.4f}",
        drift_pct=f"{figs['drift_pct']:.4f}", status="ok")
    if len(drift) == 8:
        best = min(drift, key=drift.get)
        row(table="best", sl=best, tr=tr, drift_pct=f"{drift[best]:.4f}", status="ok")
    else:
        row(table="best", tr=tr, status=f"failed: {8 - len(drift)} slope codes did not run")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description="make sweep-long: trim, R1 and slope tables, best drift")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("REFOSC_JOBS", "5")))
    ap.add_argument("--corners", default=",".join(spice.corners()))
    ap.add_argument("--csv", default=str(OUT_CSV))
    a = ap.parse_args(argv)
    names = a.corners.split(",")
    for n in names:
        if n not in spice.corners():
            raise SystemExit(f"sweep-long: unknown corner '{n}': the corners are {', '.join(spice.corners())}")
    run = run_name()
    out = spice.ROOT / "build" / "sweep_long"
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        parts = list(pool.map(lambda n: one_corner(n, run, out), names))
    rows = [r for p in parts for r in p]
    with open(a.csv, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        w.writerows(rows)
    failed = [r for r in rows if r["status"] != "ok"]
    for r in rows:
        if r["table"] in ("chosen", "best"):
            print(f"{r['corner']}: {r['table']} SL {r['sl']} TR {r['tr']} drift {r['drift_pct']} % {r['status']}")
    print(f"sweep-long: {len(rows)} rows in {a.csv}, {len(failed)} failed; CPU {spice.cpu_total():.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
