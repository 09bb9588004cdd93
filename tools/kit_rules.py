"""Two of the IHP SG13G2 kit's rules, measured by the project's own script (run with $PYTHON_EXE).

    $PYTHON_EXE tools/kit_rules.py GDS [--top CELL]

Layers, definitions and values come from the kit's KLayout DRC deck: its layer definitions, its
common derivations, its default rule values and its rule tables named below (numbered as in the
kit's layout rules); the layer names are those of the kit's KLayout layer properties.

Printed figures (`name = number`, lengths in um):
- viol_lu_b: N+ areas outside an N-well with some part farther than 20 um from a substrate tie.
  lub_max_um: the largest distance from any point of such an N+ area to the nearest tie; `inf`
  when there are N+ areas and no tie, `none` when there is no N+ area outside a well.
- per wide-line rule R (m1_e, m1_f, m2_e .. m5_e, m2_f .. m5_f, tm2_br): viol_R, the edge pairs
  closer than the rule beside a wide line over a long run, and space_R_min_um, the smallest such
  space found within five times the rule's value (`none`: no neighbour that close).
A file that is missing, not GDS, without one top cell or without shapes ends with exit 2.
"""
import argparse
import math
import sys
import time

import klayout.db as db

# Layer numbers (layer, datatype): the deck's layer definitions (Activ 1/0 is activ_drw, ...).
ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
METAL = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
IND = (27, 0)

# Table 7.2 Latch-up, rule LU.b (value LU_b): "Max. space from any portion of N+Activ inside PWell
# to an pSD-PWell tie", 20 um.
LU_B = 20.0

# Wide-line spaces: rule -> (metal, space, line wider than, parallel run longer than), from tables
# 5.16 Metal1 (M1.e, M1.f), 5.17 Metaln (M2.e to M5.e, M2.f to M5.f) and 5.25 TopMetal2 (TM2.bR, a
# recommended rule, not checked within IND), values M1_e, M1_e_w, M1_e_cr and so on. (The deck's
# markers print half the width, the w/2 that it sizes by.)
WIDE = {"m1_e": ("m1", 0.22, 0.30, 1.0), "m1_f": ("m1", 0.60, 10.0, 10.0)}
for n in "2345":
    WIDE[f"m{n}_e"] = (f"m{n}", 0.24, 0.39, 1.0)
for n in "2345":
    WIDE[f"m{n}_f"] = (f"m{n}", 0.60, 10.0, 10.0)
WIDE["tm2_br"] = ("tm2", 5.0, 5.0, 50.0)
HORIZON = 5.0  # a space is reported up to this many times the rule's value


class LayoutError(Exception):
    pass


def load(path, top_name):
    """The top cell of a readable, non-empty GDS file."""
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise LayoutError(f"cannot read {path}: {e.strerror}")
    if head != b"\x00\x06\x00\x02":  # a GDS stream opens with its HEADER record
        raise LayoutError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise LayoutError(f"{path}: unreadable GDS ({str(e).splitlines()[0]})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} has no shapes")
    return layout, top


def um(layout, x):
    return int(round(x / layout.dbu))


def disc(r):
    """A 64-gon inside the circle of radius r (dbu): growing by it reaches r at its corners and
    0.12 % less between them, never farther, so a distance found with it errs only upwards."""
    n = 64
    a = [2 * math.pi * k / n for k in range(n)]  # int() rounds towards the centre
    return db.Polygon([db.Point(int(r * math.cos(x)), int(r * math.sin(x))) for x in a])


def lu_b(layout, layer):
    """LU.b on the main deck's derivations, with the tie defined as contacted and wired."""
    # Common derivations, "Pwell": pwell = CHIP.not(pwell_block).not(nwell_drw).not(digisub_gap),
    # digisub_gap being DigiSub's 1 nm border; "outside a well" is this pwell.
    digisub = layer(DIGISUB)
    well = layer(NWELL) + layer(PWELL_BLOCK) + (digisub - digisub.sized(-um(layout, 0.001)))
    # "n activ": nactiv = activ_drw.not(psd_drw.join(nsd_block)): N+ is Activ without pSD (nSD
    # itself is not needed); "activ FETs": nact_fet = nactiv.and(pwell), N+ outside a well.
    nplus = (layer(ACTIV) - layer(PSD) - layer(NSD_BLOCK)) - well
    # "p activ", "p tap": ptap = pactiv.and(pwell) with pactiv = activ_drw.and(psd_drw). The deck's
    # LU.b counts every ptap; here a tie must also hold a Cont under Metal1, as the maximal deck
    # of the kit has its N-well tie cover a Cont (ntap = ntaparea covering Cont): an unwired tap
    # ties nothing.
    ties = ((layer(ACTIV) & layer(PSD)) - well).interacting(layer(CONT) & layer(METAL["m1"]))
    # The deck flags an N+ area only when no part of it comes within 20 um (not_interacting the
    # sized ties); the rule's words, "any portion", are measured here: every point of it.
    if nplus.is_empty():
        return 0, None, nplus.count(), ties.count()
    if ties.is_empty():
        return nplus.count(), math.inf, nplus.count(), 0
    beyond = lambda d: nplus - ties.minkowski_sum(disc(d)).merged()  # N+ farther than d
    limit = um(layout, LU_B)
    far = nplus.interacting(beyond(limit))
    lo, hi = (0, limit) if far.is_empty() else (limit, 2 * limit)
    while not beyond(hi).is_empty():
        lo, hi = hi, 2 * hi
    while hi - lo > um(layout, 0.005):  # to 5 nm, over by 0.12 % at most
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if beyond(mid).is_empty() else (mid, hi)
    return far.count(), hi * layout.dbu, nplus.count(), ties.count()


def wide_space(layout, layer, name):
    """The deck's check: metal.sep(wide part, space, projection_limits(run + 1 nm, nil)), with the
    wide part metal.sized(-w/2).sized(w/2), Euclidean, shielded."""
    metal, space, width, run = WIDE[name]
    m = layer(METAL[metal])
    half = um(layout, width / 2)
    wide = (m - layer(IND) if name == "tm2_br" else m).sized(-half).sized(half)
    pairs = m.separation_check(wide, um(layout, HORIZON * space), False, db.Region.Euclidian,
                               None, um(layout, run) + 1, None)
    d = [p.distance() for p in pairs]
    return sum(x < um(layout, space) for x in d), (min(d) * layout.dbu if d else None)


def fmt(x):
    return "none" if x is None else ("inf" if x == math.inf else f"{x:.3f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the file's only top cell)")
    args = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as e:
        print(f"kit_rules: {e}", file=sys.stderr)
        return 2
    layer = lambda ld: db.Region(top.begin_shapes_rec(layout.layer(*ld)))
    print(f"cell = {top.name}")
    viol, worst, n_areas, n_ties = lu_b(layout, layer)
    print(f"lub_nplus_areas = {n_areas}\nlub_ties = {n_ties}")
    print(f"viol_lu_b = {viol}\nlub_max_um = {fmt(worst)}")
    for name in WIDE:
        viol, smallest = wide_space(layout, layer, name)
        print(f"viol_{name} = {viol}\nspace_{name}_min_um = {fmt(smallest)}")
    print(f"cpu_s = {time.process_time() - t0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
