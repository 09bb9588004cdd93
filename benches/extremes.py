"""extremes bench: the whole circuit at the trim codes' extremes, at the corner's supply.

SL 0 and 7 with TR 0 and 31, at -20 C and 85 C: eight runs, each as a trim run (from its own
operating point, or from EN low when that fails; refosc/trim.py). Every one must run and oscillate:
cores up (V_REF, V_R, V_BN in band), f inside 10 to 40 MHz, its counted periods settled. Prints f
of each run and `failures`, the number of runs that did not; a failed run is reported with its
reason, never given a frequency.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice, trim  # noqa: E402

POINTS = [(sl, tr, t) for t in (-20, 85) for sl in (0, 7) for tr in (0, 31)]


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "the whole circuit at the trim codes' extremes")
    tm = trim.Trimmer(name, c, seed, out)
    failures = 0
    for sl, tr, temp in POINTS:
        tag = f"sl{sl}_tr{tr}_{'m' if temp < 0 else ''}{abs(temp)}c"
        try:
            r = tm.sim(sl, tr, temp, c["vdd"])
        except (spice.SimError, measure.MeasureError) as e:
            failures += 1
            print(f"extremes: {tag} at {c['vdd']:g} V failed: {e}", file=sys.stderr)
            continue
        print(f"f_{tag}_mhz = {r.f / 1e6:.4f}")
    print(f"failures = {failures}")
    print(f"runs = {len(tm.results)}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
