"""`make corners`: the whole circuit at every corner of the specification (full trim, supply sweeps,
start-up through the counter; SL tables at TR 0 and 31 at slow and fast) and the 30 fixed-seed
mismatch samples at typ (trim and drift), or one corner. Runs in parallel, one folder and one
ngspice thread a job, and prints a summary; each job's own output is in build/corners/NAME.log.
A job that fails is reported as failed, with its log, never left out."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from refosc import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "corners"
SAMPLES = 30
TABLES = {"slow": "0,31", "fast": "0,31"}


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


def job(args, out=None):
    """Run one command; its output goes to OUT/NAME.log (or out/NAME.log). (name, exit code, figures)."""
    name, cmd = args
    log = (out or OUT) / f"{name}.log"
    with open(log, "w") as fh:
        code = subprocess.call(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    return name, code, figures(log.read_text(errors="replace"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default=None, help="one corner (default: all five and the samples)")
    ap.add_argument("--temp", type=float, default=None, help="start-up temperature of that corner")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    names = list(spice.corners())
    if a.corner is not None and a.corner not in names:
        print(f"corners: unknown corner '{a.corner}': the specification's corners are {', '.join(names)}",
              file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    py = sys.executable
    jobs = []
    for c in ([a.corner] if a.corner else names):
        cmd = [py, "-m", "refosc.typ", "--full", "--corner", c]
        if c in TABLES:
            cmd += ["--tables", TABLES[c]]
        if a.temp is not None:
            cmd += ["--temp", str(a.temp)]
        jobs.append((c, cmd))
    if a.corner is None:
        jobs += [(f"sample{k}", [py, "-m", "refosc.trim", "--quick", "--corner", "typ", "--seed", str(k),
                                 "--dir", str(OUT / f"sample{k}")]) for k in range(1, a.samples + 1)]
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        results = list(pool.map(job, jobs))
    failed = [(n, c) for n, c, _ in results if c != 0]
    print("corner  f_MHz    SL TR  drift_%  vdd_push_%  r1_step_%  t_ready_us  f_mid_MHz")
    for n, c, f in results:
        if n.startswith("sample") or c != 0:
            continue
        print(f"{n:6s}  {f.get('f_mhz', np.nan):7.4f}  {f.get('sl_code', -1):2.0f} {f.get('tr_code', -1):2.0f}  "
              f"{f.get('drift_pct', np.nan):7.3f}  {f.get('vdd_push_pct', np.nan):10.3f}  "
              f"{f.get('r1_step_pct', np.nan):9.3f}  {f.get('t_ready_us', np.nan):10.3f}  {f.get('f_mid_mhz', np.nan):9.4f}")
    samples = [f for n, c, f in results if n.startswith("sample") and c == 0]
    if samples:
        drift = np.array([f["drift_pct"] for f in samples])
        tr = np.array([f["tr_code"] for f in samples])
        sl = np.array([f["sl_code"] for f in samples])
        fmid = np.array([f["f_mid_mhz"] for f in samples])
        print(f"samples: {len(samples)} of {a.samples} trimmed; drift {drift.min():.3f} to {drift.max():.3f} %; "
              f"TR {tr.min():.0f} to {tr.max():.0f}; SL {sl.min():.0f} to {sl.max():.0f}; untrimmed f at mid codes "
              f"{fmid.mean():.4f} MHz, sigma {fmid.std(ddof=1) / fmid.mean() * 100:.2f} %")
    for n, c in failed:
        print(f"corners: {n} failed (exit {c}); see {OUT / (n + '.log')}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
