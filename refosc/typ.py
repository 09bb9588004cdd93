"""`make typ` / `make corners`: the whole circuit at a corner, trimmed, then started through the
clock-ready counter. Prints the trimmed frequency, the supply current, the time from EN to
clock-ready and the CPU seconds per simulated microsecond."""
import argparse
import re
import sys

from refosc import measure, spice, trim

ROOT = spice.ROOT


def startup_deck(sl, tr, temp, vdd, corner_name):
    """benches/startup.sp at the given codes, with its cells and models, runnable by refosc.spice."""
    text = (ROOT / "benches" / "startup.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    s, t = trim.codes(sl, tr)
    for i, b in enumerate(s):
        body = re.sub(rf"(?m)^VSL{i} .*$", f"VSL{i} sl{i}_d 0 {b * vdd:g}", body)
    for i, b in enumerate(t):
        body = re.sub(rf"(?m)^VTR{i} .*$", f"VTR{i} tr{i}_d 0 {b * vdd:g}", body)
    body = re.sub(r"(?m)^\.param vdd=.*$", "", body).replace(".end\n", "")
    return spice.compose(title, body, temp, vdd, corner_name)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--temp", type=float, default=None, help="temperature of the start-up run (default: corner's)")
    ap.add_argument("--full", action="store_true", help="full 32-code R1 sweep and supply sweeps")
    ap.add_argument("--tables", default="", help="TR codes (comma-separated) at which to print the SL tables")
    a = ap.parse_args(argv)
    c = spice.corner(a.corner)
    out = ROOT / "build" / "runs" / f"{a.corner}"
    vvp = ROOT / "build" / "clk_ready.vvp"
    if not vvp.exists():
        raise spice.SimError(f"{vvp} is missing: run 'make rtl'")
    figures = {}

    def emit(line):
        print(line, flush=True)
        k, _, v = line.partition(" = ")
        figures[k] = v
    tables = [int(x) for x in a.tables.split(",") if x.strip()]
    res = trim.trim(a.corner, c, None, out / "trim", full=a.full, tables=tables, emit=emit)
    temp = c["temp"] if a.temp is None else a.temp
    deck = startup_deck(res["sl"], res["tr"], temp, c["vdd"], a.corner)
    folder = out / "startup"
    _, cpu = spice.run(deck, folder)
    sys.path.insert(0, str(ROOT / "benches"))
    import startup_post
    t_ready = startup_post.main(folder, res["sl"], res["tr"])
    print(f"startup_cpu_s_per_us = {cpu / 6.2:.3f}")
    print(f"summary: {a.corner}: f {res['f'] / 1e6:.4f} MHz after trim (SL {res['sl']}, TR {res['tr']}), "
          f"supply current {res['idd'] * 1e6:.1f} uA, EN to clock-ready {t_ready:.3f} us, "
          f"CPU {figures.get('cpu_s_per_us')} s per simulated us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
