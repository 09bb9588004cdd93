"""Generates the datasheet's plots (doc/plot_*.png) from what a signoff run of signoff/refosc.toml
leaves in its folder and from `make sweep-long`'s CSV. Run: `python3 tools/datasheet_plots.py
[SIGNOFF_FOLDER] [SWEEP_CSV]` (defaults build/signoff/refosc and doc/sweep_long.csv).

  plot_f_vs_t.png     f after trim against temperature, each corner (the trim bench's figures)
  plot_codes.png      the R1 table (f at 27 C against TR, each corner, trim bench) and the slope
                      table (f(T)/f(27 C) - 1 for each SL at the final TR, typ, from sweep-long)
  plot_startup.png    the start-up bench at typ: EN, UP, V_REF, V_R, RDY and CLK against time
  plot_f_vs_vdd.png   f after trim at 1.14 / 1.20 / 1.26 V, each corner, at -20 and 85 C

A figure or file that is missing, or a line that does not parse, is an error: no plot is drawn
from part of its data.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["typ", "slow", "fast", "sf", "fs"]
TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]
FIG_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


def figures(log):
    """name -> value of every `name = number` line of a bench's log."""
    if not log.exists():
        raise SystemExit(f"datasheet_plots: {log} is missing (a signoff run of signoff/refosc.toml first)")
    out = {}
    for ln in log.read_text(errors="replace").splitlines():
        m = FIG_RE.match(ln.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(fig, key, where):
    if key not in fig:
        raise SystemExit(f"datasheet_plots: {where} has no figure {key}")
    return fig[key]


def trim_figs(folder, corner):
    log = folder / "spec" / "trim" / corner / "command.log"
    return log, figures(log)


def plot_f_vs_t(folder):
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    for c in CORNERS:
        log, f = trim_figs(folder, c)
        f27 = need(f, "f_mhz", log)
        y = [f27 * (1 + need(f, f"drift_{'m' if t < 0 else ''}{abs(t)}c_pct", log) / 100) for t in TEMPS]
        ax.plot(TEMPS, y, marker="o", ms=3, label=f"{c} (SL {need(f, 'sl_code', log):.0f}, TR {need(f, 'tr_code', log):.0f})")
    ax.axhspan(19.8, 20.2, color="0.92", zorder=0, label="20 MHz +-1 %")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f after trim (MHz)")
    ax.set_title("f against temperature after trim, 1.2 V", fontsize=9)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "plot_f_vs_t.png", dpi=110)
    plt.close(fig)


def plot_codes(folder, sweep):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.4, 3.4))
    for c in CORNERS:
        log, f = trim_figs(folder, c)
        a1.plot(range(32), [need(f, f"r1_tr{k}_mhz", log) for k in range(32)], marker=".", ms=3, label=c)
    a1.axhline(20, color="0.5", lw=0.8)
    a1.set_xlabel("TR code")
    a1.set_ylabel("f at 27 C, 1.2 V (MHz)")
    a1.set_title("R1 table at the chosen SL", fontsize=9)
    a1.legend(fontsize=6)
    a1.grid(alpha=0.3)
    if not sweep.exists():
        raise SystemExit(f"datasheet_plots: {sweep} is missing (make sweep-long)")
    rows = list(csv.DictReader(open(sweep, newline="")))
    slope = [r for r in rows if r["corner"] == "typ" and r["table"] == "slope" and r["status"] == "ok"]
    if not slope:
        raise SystemExit(f"datasheet_plots: {sweep} has no slope table at typ")
    tr = slope[0]["tr"]
    for s in range(8):
        pts = sorted((float(r["temp_c"]), float(r["drift_pct"])) for r in slope if int(r["sl"]) == s)
        if len(pts) != len(TEMPS):
            raise SystemExit(f"datasheet_plots: {sweep}: SL {s} at typ has {len(pts)} temperatures, not {len(TEMPS)}")
        a2.plot(*zip(*pts), marker=".", ms=3, label=f"SL {s}")
    a2.set_xlabel("temperature (C)")
    a2.set_ylabel("f(T)/f(27 C) - 1 (%)")
    a2.set_title(f"slope codes at typ, TR {tr} (sweep-long)", fontsize=9)
    a2.legend(fontsize=6, ncol=2)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "plot_codes.png", dpi=110)
    plt.close(fig)


def plot_startup(folder):
    path = folder / "spec" / "startup" / "typ" / "startup.txt"
    if not path.exists():
        raise SystemExit(f"datasheet_plots: {path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        d = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise SystemExit(f"datasheet_plots: {path}: unparsed line ({e})") from None
    if d.ndim != 2 or d.shape[1] != len(names):
        raise SystemExit(f"datasheet_plots: {path}: columns do not match {names}")
    col = {n: d[:, i] for i, n in enumerate(names)}
    for n in ("time", "v(en)", "v(up)", "v(rdy)", "v(clk)", "v(xdut.vref)", "v(xdut.vr)"):
        if n not in col:
            raise SystemExit(f"datasheet_plots: {path} has no column {n}")
    t = col["time"] * 1e6
    fig, axs = plt.subplots(3, 1, figsize=(6.4, 4.6), sharex=True)
    axs[0].plot(t, col["v(en)"], label="EN")
    axs[0].plot(t, col["v(up)"], label="UP")
    axs[0].plot(t, col["v(rdy)"], label="RDY")
    axs[1].plot(t, col["v(xdut.vr)"], label="V_R")
    axs[1].plot(t, col["v(xdut.vref)"], label="V_REF")
    axs[2].plot(t, col["v(clk)"], lw=0.5, label="CLK")
    for a in axs:
        a.set_ylabel("V")
        a.legend(fontsize=6, loc="right")
        a.grid(alpha=0.3)
    axs[2].set_xlabel("time (us)")
    axs[0].set_title("start-up at typ (1.2 V, 27 C, trimmed codes): start-up bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(DOC / "plot_startup.png", dpi=110)
    plt.close(fig)


def plot_f_vs_vdd(folder):
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    v = [1.14, 1.20, 1.26]
    for c in CORNERS:
        log, f = trim_figs(folder, c)
        for tag, ls in (("m20c", "-"), ("85c", "--")):
            y = [need(f, f"vdd_{tag}_{int(round(x * 100))}_mhz", log) for x in v]
            ax.plot(v, y, ls, marker="o", ms=3, label=f"{c} {'-20' if tag == 'm20c' else '85'} C")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("f after trim (MHz)")
    ax.set_title("f against supply after trim", fontsize=9)
    ax.legend(fontsize=5, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "plot_f_vs_vdd.png", dpi=110)
    plt.close(fig)


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "refosc"
    sweep = Path(argv[1]) if len(argv) > 1 else DOC / "sweep_long.csv"
    plot_f_vs_t(folder)
    plot_codes(folder, sweep)
    plot_startup(folder)
    plot_f_vs_vdd(folder)
    print("datasheet_plots: doc/plot_f_vs_t.png, plot_codes.png, plot_startup.png, plot_f_vs_vdd.png written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
