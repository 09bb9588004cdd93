"""Area of the IP: the drawn ring core's from its extraction, and an ESTIMATE for the cells not drawn.

The estimate is made from device areas, not from a layout:
  1. each device unit (m counts units) gets the bounding box that the kit's generator gives it, by
     the sizes of the kit's own cells in sg13g2_pr.gds (nmos 0.87 x 0.51 um at w 0.15u l 0.13u, pmos
     1.49 x 0.92 um with its NWell, rppd 0.9 x 1.72 um at w 0.5u l 0.5u, npn13G2 6.7 x 7.11 um):
       nmos   (ng L + (ng + 1) 0.37 um) x (W/ng + 0.36 um)
       pmos   (ng L + (ng + 1) 0.37 um + 0.62 um) x (W/ng + 0.77 um)
       rppd   folded into n = ceil(l / 20 um) equal segments side by side at 0.3 um:
              (n (w + 0.4 um) + (n - 1) 0.3 um) x (l/n + 1.22 um)
       npn13G2 (Nx = 1)  6.7 x 7.11 um;
  2. each box grows by a halo h on every side, its share of wiring, spaces, dummies, ties and guards;
     h is the one value that makes the drawn core's own devices add up to its drawn area;
  3. a cell not drawn is estimated as the sum of its devices' grown boxes.
Top-level wiring between the cells is not counted.

Usage: python3 tools/area_estimate.py REPORT.json, the report of a signoff run that extracted the
core (signoff/ring_core.toml), whose figure ring_core.area_um2 is the drawn area. A device of
another model, a size that does not parse or a missing figure is an error.
"""
import math
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ptat_gen", "opamp", "iref", "startup", "fvf_reg", "ring_core", "lvl_shift"]
DRAWN = "ring_core"
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def um(text, name):
    """A length in um from a SPICE value (1.8u, 0.13u, 2e-6)."""
    hit = re.fullmatch(r"([-+0-9.eE]+)(meg|[unmp]?)", text.strip(), re.I)
    if not hit:
        raise SystemExit(f"area_estimate: {name}: size {text!r} does not parse")
    v = float(hit.group(1))
    unit = hit.group(2).lower()
    return v * SCALE[unit] if unit else v * 1e6


def boxes(line, where):
    """The (x, y) boxes in um of one device line of a leaf netlist, one for each unit."""
    tok = line.split()
    par = dict(t.split("=", 1) for t in tok if "=" in t)
    model = next((t for t in tok[1:] if t in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2")), None)
    if model is None:
        raise SystemExit(f"area_estimate: {where}: a device of no known model: {line}")
    m = int(par.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        w, l, ng = um(par["w"], where), um(par["l"], where), int(par.get("ng", "1"))
        box = (ng * l + (ng + 1) * 0.37, w / ng + 0.36)
        if model == "sg13_lv_pmos":
            box = (box[0] + 0.62, w / ng + 0.77)
    elif model == "rppd":
        w, l = um(par["w"], where), um(par["l"], where)
        n = max(1, math.ceil(l / 20.0))
        box = (n * (w + 0.4) + (n - 1) * 0.3, l / n + 1.22)
    else:
        if par.get("Nx", "1") != "1":
            raise SystemExit(f"area_estimate: {where}: npn13G2 with Nx={par['Nx']}: only Nx=1 is tabled")
        box = (6.7, 7.11)
    return [box] * m


def cell_boxes(cell):
    path = ROOT / "netlist" / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"area_estimate: {path} is missing: run 'make netlist'")
    out = []
    for ln in path.read_text().splitlines():
        if ln[:1] in "Xx":
            out += boxes(ln, f"netlist/{cell}.spice")
        elif ln[:1] not in ("*", ".", "") and not ln.startswith("+"):
            raise SystemExit(f"area_estimate: netlist/{cell}.spice: a line that is no subcircuit device: {ln}")
    return out


def grown(bx, h):
    return sum((x + 2 * h) * (y + 2 * h) for x, y in bx)


def halo(bx, area):
    """The h at which the grown boxes add up to area (bisection; grown() rises with h)."""
    lo, hi = 0.0, 50.0
    if grown(bx, lo) > area or grown(bx, hi) < area:
        raise SystemExit(f"area_estimate: no halo in 0..50 um gives the drawn area {area:.1f} um^2")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if grown(bx, mid) < area else (lo, mid)
    return 0.5 * (lo + hi)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: area_estimate.py build/signoff/ring_core/report.json")
    report = Path(argv[0])
    if not report.exists():
        raise SystemExit(f"area_estimate: {report} is missing: run signoff run signoff/ring_core.toml")
    figures = json.loads(report.read_text()).get("figures", {})
    key = f"{DRAWN}.area_um2"
    if key not in figures:
        raise SystemExit(f"area_estimate: {report} has no figure {key}")
    drawn = float(figures[key])
    bx = {c: cell_boxes(c) for c in CELLS}
    h = halo(bx[DRAWN], drawn)
    print(f"{DRAWN}.area_um2 = {drawn:.1f}   (drawn, from the extraction)")
    print(f"{DRAWN}.devices_um2 = {grown(bx[DRAWN], 0):.1f}   (its devices' boxes)")
    print(f"halo_um = {h:.2f}   (the halo that gives the drawn core its drawn area)")
    rest = 0.0
    for c in CELLS:
        if c == DRAWN:
            continue
        est = grown(bx[c], h)
        rest += est
        print(f"{c}.area_est_um2 = {est:.0f}   (ESTIMATE: {len(bx[c])} device units, boxes of {grown(bx[c], 0):.0f} um^2, grown by the halo)")
    print(f"rest.area_est_um2 = {rest:.0f}   (ESTIMATE, the six cells not drawn)")
    print(f"ip.area_est_um2 = {drawn + rest:.0f}   (drawn core + ESTIMATE of the rest; wiring between the cells not counted)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
