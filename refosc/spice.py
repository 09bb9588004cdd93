"""One ngspice run: one process, one folder, one thread.

The corner header is the one signoff gives a command bench ($SIGNOFF_HEADER) when it is set, and
otherwise is written here from the corners of signoff/refosc.limits.toml, in the same form. A run
whose log shows an error, a failed measure or an operating point that fell back to a transient one
raises SimError; it never yields a figure.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "refosc.limits.toml"
LEAVES = ["ptat_gen", "opamp", "iref", "startup", "fvf_reg", "ring_core", "lvl_shift"]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"  # expanded below

# Log lines that void a run. "Transient op" is ngspice falling back from a failed operating point
# to a transient start (toolnotes: it leaves latches and rings in a wrong state).
ERROR_RE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|\berror:|Timestep too small|no such command|"
                      r"simulation\(s\) aborted|interrupted due to error|Transient op|"
                      r"^\s*\.?meas\w*\s.*failed|\bfailed!|Unable to open|unknown (model|subckt)|"
                      r"^Too (few|many) parameters for subcircuit|could not find|Unable to find definition|"
                      r"too many iterations|cannot open")


class SimError(RuntimeError):
    """A simulation that did not give a trustworthy result."""


_CPU = [0.0]      # CPU seconds of every ngspice run of this process, failed ones too


def cpu_total():
    """CPU seconds (user + system) of all ngspice runs made by this process so far."""
    return _CPU[0]


def corners():
    """Corners of the specification, by name, as dicts (process, vdd, temp, res, cap, hbt)."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    out = {}
    for c in table["corner"]:
        out[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
                          "res": c.get("res", "typ"), "cap": c.get("cap", "typ"), "hbt": c.get("hbt", "typ")}
    return out


# Crossings (the start-up issue, part 4): process, passives, temperature and supply combined where
# the specification's five corners do not combine them. Outside CI: `make crossings`.
CROSSINGS = {
    "ss_hot": {"process": "ss", "vdd": 1.14, "temp": 85.0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.26, "temp": -20.0, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_hot_lowv": {"process": "ff", "vdd": 1.14, "temp": 85.0, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.2, "temp": 27.0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ss_bcs": {"process": "ss", "vdd": 1.2, "temp": 27.0, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def corner(name):
    """A corner of the specification, or a crossing, by name; any other name is an error."""
    table = corners()
    if name in table:
        return table[name]
    if name in CROSSINGS:
        return dict(CROSSINGS[name])
    raise SimError(f"unknown corner '{name}': the specification's corners are {', '.join(table)}; "
                   f"the crossings are {', '.join(CROSSINGS)}")


def _dio(process):
    return {"tt": "tt", "ss": "ss", "ff": "ff"}.get(process, "tt")


def model_lines(c, mismatch=False):
    """The kit's library lines for corner dict c (signoff's form), without .temp or vdd. With
    mismatch, every library's mismatch section, as signoff's header for a sample has them."""
    mm = "_mismatch" if mismatch else ""
    m = os.path.expandvars(MODELS)
    return "\n".join([
        f".lib {m}/cornerMOSlv.lib mos_{c['process']}{mm}",
        f".lib {m}/cornerMOShv.lib mos_{c['process']}{mm}",
        f".lib {m}/cornerRES.lib res_{c['res']}{mm}",
        f".lib {m}/cornerCAP.lib cap_{c['cap']}{mm}",
        f".lib {m}/cornerHBT.lib hbt_{c['hbt']}{mm}",
        f".lib {m}/cornerDIO.lib dio_{_dio(c['process'])}",
        f".include {m}/sg13g2_bondpad.lib",
    ])


def models_text(corner_name=None, seed=None):
    """Model section for a deck: signoff's header without its .temp and vdd lines when signoff runs
    us, else the named corner's libraries. Temperature and supply are each run's own."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = Path(path).read_text()
        keep = [ln for ln in text.splitlines()
                if not re.match(r"(?i)^\s*\.temp\b", ln) and not re.match(r"(?i)^\s*\.param\s+vdd\s*=", ln)]
        return "\n".join(keep)
    if corner_name is None:
        raise SimError("no corner given and SIGNOFF_HEADER not set")
    text = model_lines(corner(corner_name), mismatch=seed is not None)
    if seed is not None:
        text += f"\n.option seed={int(seed)}"
    return text


def cells_text():
    """Leaf cells (signoff's $SIGNOFF_NETLIST when set, else leaf_path's files) and the top."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        body = Path(path).read_text()
        if not body.strip():
            raise SimError(f"SIGNOFF_NETLIST {path} is empty")
        lines = [f".include {path}"]
    else:
        lines = [f".include {leaf_path(cell)}" for cell in LEAVES]
    lines.append(f".include {ROOT / 'netlist' / 'refosc.spice'}")
    return "\n".join(lines)


def _spiceinit(folder, init=()):
    src = os.environ.get("SPICE_USERINIT_DIR")
    if src and (Path(src) / ".spiceinit").exists():
        text = (Path(src) / ".spiceinit").read_text()
    else:
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit.exists():
            raise SimError(f"{kit} is missing: PDK_ROOT must hold ihp-sg13g2")
        text = kit.read_text()
    if "num_threads" not in text:
        text += "\nset num_threads=1\n"
    text += "".join(f"\n{ln}\n" for ln in init)
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, init=()):
    """Run deck (text) in folder; return (log text, cpu seconds). Raises SimError on any error.
    A run is bounded by its own tran stop time. init: lines added to the run's .spiceinit (such as
    `osdi FILE`, which must come before the deck is read)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not shutil.which("ngspice"):
        raise SimError("ngspice is not on PATH")
    _spiceinit(folder, init)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "wb") as log:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    _CPU[0] += cpu
    text = (folder / "run.log").read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    bad = bad_lines(text)
    if code != 0 or bad:
        raise SimError(f"ngspice run in {folder} failed (exit {code}): " + "; ".join(bad[:5] or ["no error line"]))
    return text, cpu


def bad_lines(text):
    """The lines of an ngspice log that void its run."""
    return [ln.strip() for ln in text.splitlines() if ERROR_RE.search(ln)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="run a plain deck at a corner of the specification")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    c = corner(a.corner)
    temp = c["temp"] if a.temp is None else a.temp
    vdd = c["vdd"] if a.vdd is None else a.vdd
    src = Path(a.deck).read_text()
    title, _, rest = src.partition("\n")
    # only the leaf cells that the deck instantiates (an X line naming the cell)
    used = [c for c in LEAVES if re.search(rf"(?im)^x\S*\s.*\s{c}(\s|$)", rest)]
    cells = [f".include {leaf_path(c)}" for c in used]
    if re.search(r"(?im)^x\S*\s.*\srefosc(\s|$)", rest):
        cells = [cells_text()]
    deck = "\n".join([title, models_text(a.corner), f".temp {temp}", f".param vdd={vdd}", *cells, rest])
    folder = Path(a.dir or ROOT / "build" / "runs" / f"{Path(a.deck).stem}_{a.corner}")
    try:
        text, cpu = run(deck, folder)
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for ln in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", ln):
            print(ln.strip())
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---- helpers for command benches -------------------------------------------------------------

def bench_corner(argv=None, description="bench"):
    """(name, corner dict, seed, out folder) from signoff's environment or the command line.

    Under signoff, SIGNOFF_CORNER/_TEMP/_VDD/_SEED/_DIR are set; standalone, --corner names a corner
    of the specification (an unknown name is an error)."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    name = a.corner or os.environ.get("SIGNOFF_CORNER") or "typ"
    if os.environ.get("SIGNOFF_HEADER") and not a.corner:
        c = {"process": os.environ.get("SIGNOFF_PROCESS", "?"),
             "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    else:
        c = dict(corner(name))
    seed = a.seed
    if seed is None and os.environ.get("SIGNOFF_SEED") not in (None, "", "0"):
        seed = int(os.environ["SIGNOFF_SEED"])
    out = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / name)
    out.mkdir(parents=True, exist_ok=True)
    return name, c, seed, out


def compose(title, body, temp, vdd, corner_name=None, seed=None, top=True, cells=None):
    """A whole deck: title, models, temperature, supply, cells, then the bench's body.

    top: the seven leaves and netlist/refosc.spice; otherwise only the named leaf cells."""
    cells = cells_text() if top else leaf_text(cells or LEAVES)
    return "\n".join([title, models_text(corner_name, seed), f".temp {temp:g}", f".param vdd={vdd:g}",
                      cells, body, ".end", ""])


def leaf_text(names):
    """Only the named leaf cells (for a bench of some blocks); signoff's netlist when it runs us."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        Path(path).read_text()
        return f".include {path}"
    return "\n".join(f".include {leaf_path(c)}" for c in names)


# The drawn cells whose extraction a project run can simulate in place of the schematic, and where
# `make extract` (signoff extract) writes it.
DRAWN = {"ring_core": ROOT / "build" / "extracted" / "ring_core.spice"}


def leaf_path(cell):
    """The netlist of a leaf cell for a run outside signoff: netlist/CELL.spice, or for a drawn cell
    its extraction when REFOSC_CORE=extracted (as signoff simulates it). Any other value of
    REFOSC_CORE, or a missing file, is an error."""
    core = os.environ.get("REFOSC_CORE", "schematic")
    if core not in ("schematic", "extracted"):
        raise SimError(f"REFOSC_CORE={core!r}: it is 'schematic' or 'extracted'")
    if core == "extracted" and cell in DRAWN:
        path = DRAWN[cell]
        if not path.exists():
            raise SimError(f"{path} is missing: run 'make extract'")
        return path
    path = ROOT / "netlist" / f"{cell}.spice"
    if not path.exists():
        raise SimError(f"netlist/{cell}.spice is missing: run 'make netlist'")
    return path


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written: the run did not reach its wrdata line")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise SimError(f"{path}: unparsed line ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: {data.shape} does not match the columns {names}")
    return {n: data[:, i] for i, n in enumerate(names)}


def parallel(function, items, jobs=None):
    """function(item) for each item on REFOSC_JOBS workers (default 1: signoff shares the cores)."""
    jobs = jobs or int(os.environ.get("REFOSC_JOBS", "1"))
    if jobs <= 1:
        return [function(i) for i in items]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(function, items))


def read_raw(path):
    """Vectors of an ngspice binary raw file (one real analysis) as {name: array}."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written: the run did not reach its write line")
    blob = path.read_bytes()
    at = blob.find(b"Binary:\n")
    if at < 0:
        raise SimError(f"{path} is not a binary raw file")
    head = blob[:at].decode(errors="replace").splitlines()
    try:
        nvar = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
        i0 = head.index("Variables:")
    except (StopIteration, ValueError):
        raise SimError(f"{path}: unreadable header") from None
    names = [head[i0 + 1 + k].split()[1] for k in range(nvar)]
    data = np.frombuffer(blob, dtype="<f8", offset=at + len(b"Binary:\n"))
    if data.size < nvar * npts:
        raise SimError(f"{path}: {data.size} values for {npts} points of {nvar} vectors: truncated")
    data = data[:nvar * npts].reshape(npts, nvar)
    return {n: data[:, k] for k, n in enumerate(names)}


def bench_exit(main, name):
    """Run a command bench's main() and exit with its status. A simulation or measurement that
    fails, or bad input, ends the bench with a message on stderr, its CPU so far, and exit 1 --
    never with figures."""
    from refosc.measure import MeasureError
    try:
        sys.exit(main())
    except (SimError, MeasureError, ValueError) as e:
        print(f"{name}: error: {e}", file=sys.stderr)
        print(f"cpu_s = {cpu_total():.1f}")
        sys.exit(1)
