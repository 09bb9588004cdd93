"""The datasheet's plots of the model (make model), from build/model/codes.csv and trimmed.csv:

  model_f_trimmed.png  f(T)/f(27 C) - 1 at each corner's trimmed pair (chosen on the model)
  model_r1_table.png   f at 27 C, 1.2 V against the TR code at each corner (its trimmed SL)
  model_sl_table.png   the slope of ln f (ppm/K) against the SL code at each corner (its trimmed TR)

Each plot names its run (make model, the commit that build/model/run.txt records). With --doc, a plot of at most MAX_DOC_BYTES is
copied to doc/ as well.
"""
import argparse
import csv
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SRC = ROOT / "build" / "model"
MAX_DOC_BYTES = 60_000


def commit():
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {rev}" + (" with changes" if dirty else "")


def read(name):
    path = SRC / name
    if not path.exists():
        raise SystemExit(f"model_plots: {path} is missing: run 'make model'")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"model_plots: {path} holds no rows")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--doc", action="store_true", help="copy the small plots to doc/")
    a = ap.parse_args(argv)
    codes, trimmed = read("codes.csv"), read("trimmed.csv")
    run = SRC / "run.txt"
    if not run.exists():
        raise SystemExit(f"model_plots: {run} is missing: run 'make model'")
    tag = f"make model, {run.read_text().strip()}"
    curves, chosen = defaultdict(list), {}
    for r in trimmed:
        curves[r["corner"]].append((float(r["temp_c"]), float(r["f_mhz"])))
        chosen[r["corner"]] = (int(r["sl"]), int(r["tr"]))
    table = {(r["corner"], int(r["sl"]), int(r["tr"])): r for r in codes}
    out = []

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name, pts in curves.items():
        f27 = dict(pts)[27.0]
        sl, tr = chosen[name]
        ax.plot([t for t, _ in pts], [(f / f27 - 1) * 100 for _, f in pts], label=f"{name} (SL {sl}, TR {tr})")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f / f(27 C) - 1 (%)")
    ax.set_title(f"Model: f after trim, 1.2 V ({tag})", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    out.append(("model_f_trimmed.png", fig))

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name, (sl, _) in chosen.items():
        ax.plot(range(32), [float(table[(name, sl, tr)]["f27_mhz"]) for tr in range(32)], marker=".",
                label=f"{name} (SL {sl})")
    ax.axhline(20.0, color="k", lw=0.6)
    ax.set_xlabel("TR code")
    ax.set_ylabel("f at 27 C, 1.2 V (MHz)")
    ax.set_title(f"Model: R1 code table ({tag})", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    out.append(("model_r1_table.png", fig))

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name, (_, tr) in chosen.items():
        ax.plot(range(8), [float(table[(name, sl, tr)]["slope_ppmK"]) for sl in range(8)], marker="o",
                label=f"{name} (TR {tr})")
    ax.axhline(0.0, color="k", lw=0.6)
    ax.set_xlabel("SL code")
    ax.set_ylabel("slope of ln f, -20..85 C (ppm/K)")
    ax.set_title(f"Model: slope code table ({tag})", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    out.append(("model_sl_table.png", fig))

    for name, fig in out:
        fig.tight_layout()
        path = SRC / name
        fig.savefig(path)
        plt.close(fig)
        size = path.stat().st_size
        note = ""
        if a.doc:
            if size <= MAX_DOC_BYTES:
                shutil.copy(path, ROOT / "doc" / name)
                note = " (copied to doc/)"
            else:
                note = f" (over {MAX_DOC_BYTES} bytes: not copied to doc/)"
        print(f"wrote {path}, {size} bytes{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
