"""`make crossings`: each block's shortest bench, once, at the crossings (the start-up issue, part 4):
process, passives, temperature and supply combined where the specification's five corners do not
combine them (refosc.spice.CROSSINGS), outside CI. Slow and cold at 1.14 V is the slow corner
itself, which CI runs.

Runs in parallel, one folder and one ngspice thread a job; each job's output is in
build/crossings/CROSSING_BENCH.log. Prints every figure of every job beside the project row that
holds it at the corners (signoff/refosc.toml), marked "outside" where it lies outside the row's
bounds; a job that fails is listed as failed, never left out. Exits non-zero on a failed job.
"""
import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from refosc import spice
from refosc.corners import job

ROOT = spice.ROOT
OUT = ROOT / "build" / "crossings"
# (bench, command) -- the shortest bench of each block; {c} is the crossing, {d} the job's folder.
BENCHES = [
    ("ring", "benches/ring.py --corner {c} --dir {d}"),
    ("extremes", "benches/extremes.py --corner {c} --dir {d}"),
    ("stab", "benches/stab.py --corner {c} --dir {d}"),
    ("headroom", "benches/headroom.py --corner {c} --dir {d}"),
    ("detector", "benches/detector.py --corner {c} --dir {d}"),
    ("rest", "benches/rest.py --corner {c} --dir {d}"),
    ("ptat_gen_dc", "-m refosc.spice benches/blocks/ptat_gen_dc.sp --corner {c} --dir {d}"),
    ("opamp_dc", "-m refosc.spice benches/blocks/opamp_dc.sp --corner {c} --dir {d}"),
    ("iref_dc", "-m refosc.spice benches/blocks/iref_dc.sp --corner {c} --dir {d}"),
    ("fvf_dc", "-m refosc.spice benches/blocks/fvf_dc.sp --corner {c} --dir {d}"),
    ("lvl_tb", "-m refosc.spice benches/blocks/lvl_tb.sp --corner {c} --dir {d}"),
]


def rows():
    """{bench.figure: (row name, min, max)} of the project's rows (not the locked file's)."""
    with open(ROOT / "signoff" / "refosc.toml", "rb") as f:
        table = tomllib.load(f)
    return {r["figure"]: (r["name"], r.get("min"), r.get("max"))
            for r in table.get("spec", []) if not r.get("samples")}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--crossing", default=None, help="one crossing (default: all)")
    ap.add_argument("--bench", default=None, help="one bench (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    names = list(spice.CROSSINGS)
    benches = dict(BENCHES)
    if a.crossing is not None and a.crossing not in names:
        print(f"crossings: unknown crossing '{a.crossing}': the crossings are {', '.join(names)}", file=sys.stderr)
        return 2
    if a.bench is not None and a.bench not in benches:
        print(f"crossings: unknown bench '{a.bench}': the benches are {', '.join(benches)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    jobs, where = [], []
    for c in ([a.crossing] if a.crossing else names):
        for b, cmd in benches.items():
            if a.bench and b != a.bench:
                continue
            jobs.append((f"{c}_{b}", [sys.executable, *cmd.format(c=c, d=OUT / f"{c}_{b}").split()]))
            where.append((c, b))
    with ThreadPoolExecutor(max(1, a.jobs)) as pool:
        results = list(pool.map(lambda j: job(j, OUT), jobs))
    held = rows()
    outside = 0
    for (name, code, figs), (c, b) in zip(results, where):
        if code != 0:
            print(f"{c:12s} {b:12s} FAILED (exit {code}); see {OUT / (name + '.log')}")
            continue
        for k, v in figs.items():
            row = held.get(f"{b}.{k}")
            mark = ""
            if row:
                rname, lo, hi = row
                bad = (lo is not None and v < lo) or (hi is not None and v > hi)
                outside += bad
                mark = f"   row {rname} [{'' if lo is None else lo}, {'' if hi is None else hi}]" + ("  outside" if bad else "")
            print(f"{c:12s} {b:12s} {k} = {v:g}{mark}")
    failed = [n for n, code, _ in results if code != 0]
    print(f"crossings: {len(results)} jobs, {len(failed)} failed, {outside} figures outside their project rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
