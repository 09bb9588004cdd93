"""Writes the small layouts of tests/test_kit_rules.py into this folder (run with $PYTHON_EXE; the
GDS files are made at test time and not committed). Lengths in um; each figure that the test
expects is worked out beside its shapes."""
import sys
from pathlib import Path

import klayout.db as db

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
L = {"activ": (1, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
     "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def new(name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))


def nplus(ly, c, x1, y1, x2, y2):
    box(ly, c, "activ", x1, y1, x2, y2)
    box(ly, c, "nsd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def ptap(ly, c, x1, y1, x2, y2, cont=True, metal=True):
    """p+ Activ; with a 0.16 um Cont in its middle and Metal1 over it, a substrate tie."""
    box(ly, c, "activ", x1, y1, x2, y2)
    box(ly, c, "psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    if cont:
        box(ly, c, "cont", xm - 0.08, ym - 0.08, xm + 0.08, ym + 0.08)
    if metal:
        box(ly, c, "m1", xm - 0.2, ym - 0.2, xm + 0.2, ym + 0.2)


def lub_pass():
    ly, c = new()
    nplus(ly, c, 0, 0, 30, 2)              # farthest points at x = 15: 16 um from both ties
    ptap(ly, c, -2, 0, -1, 2)
    ptap(ly, c, 31, 0, 32, 2)
    ptap(ly, c, 14.5, 3, 15.5, 4, cont=False, metal=False)   # no Cont: no tie
    ptap(ly, c, 14.5, -2, 15.5, -1, metal=False)             # no Metal1: no tie (as ties,
    # either would bring the figure down to about 8 um)
    nplus(ly, c, 60, 0, 90, 2)              # in an N-well: not N+ outside a well
    box(ly, c, "nwell", 58, -2, 92, 4)
    ly.write(str(OUT / "lub_pass.gds"))


def lub_ring():
    ly, c = new()
    nplus(ly, c, 0, 0, 30, 10)              # in a tie ring 2 um away: its centre is 5 + 2 um off
    ring = db.Region(db.Box(-3000, -3000, 33000, 13000))   # dbu: 1 um wide
    ring -= db.Region(db.Box(-2000, -2000, 32000, 12000))
    c.shapes(ly.layer(*L["activ"])).insert(ring)
    c.shapes(ly.layer(*L["psd"])).insert(ring.sized(200))
    box(ly, c, "cont", 14.92, -2.58, 15.08, -2.42)
    box(ly, c, "m1", 14.8, -2.7, 15.2, -2.3)
    ly.write(str(OUT / "lub_ring.gds"))


def lub_fail():
    ly, c = new()
    nplus(ly, c, 0, 0, 20, 2)               # corner (20, 2) to tie corner (-1, -9): hypot(21, 11)
    nplus(ly, c, 0, -12, 5, -10)            # within reach: (5, -12) to (-1, -10): hypot(6, 2)
    ptap(ly, c, -2, -10, -1, -9)
    ly.write(str(OUT / "lub_fail.gds"))


def lub_no_tie():
    ly, c = new()
    nplus(ly, c, 0, 0, 5, 2)
    box(ly, c, "m1", 0, 0, 5, 2)
    ly.write(str(OUT / "lub_no_tie.gds"))


# Wide-line rules: metal, space, wider than, run over, the neighbour's width, a space that is still
# above the layer's plain minimum (M1.b 0.18, Mn.b 0.21, TM2.b 2.0) but under the wide-line rule.
WIDE = {"m1_e": ("m1", 0.22, 0.30, 1.0, 0.2, 0.20), "m1_f": ("m1", 0.60, 10.0, 10.0, 0.2, 0.50),
        "tm2_br": ("tm2", 5.0, 5.0, 50.0, 2.0, 4.0)}
for n in "2345":
    WIDE[f"m{n}_e"] = (f"m{n}", 0.24, 0.39, 1.0, 0.2, 0.22)
    WIDE[f"m{n}_f"] = (f"m{n}", 0.60, 10.0, 10.0, 0.2, 0.50)


def pair(ly, c, x0, y0, metal, width, run, space, narrow):
    """A line `width` wide and `run` long, and a narrow line beside it at `space`."""
    box(ly, c, metal, x0, y0, x0 + width, y0 + run)
    box(ly, c, metal, x0 + width + space, y0, x0 + width + space + narrow, y0 + run)


def wide(name, breaks):
    """One column per rule, 100 um apart. The layout that meets the
    rules has the rule's space beside a wide line, and two smaller spaces where the rule does not
    apply: beside a line exactly as wide as the limit, and over a run exactly as long as it.
    The layout that breaks them has one smaller space beside a wide line on each rule."""
    ly, c = new()
    for k, (rule, (metal, space, width, run, narrow, small)) in enumerate(WIDE.items()):
        x = 100.0 * k
        w, r = width + 0.1 * max(1.0, width), run + 0.1 * run
        if breaks:
            pair(ly, c, x, 0, metal, w, r, small, narrow)
        else:
            pair(ly, c, x, 0, metal, w, r, space, narrow)
            pair(ly, c, x, 100, metal, width, r, small, narrow)
            pair(ly, c, x, 200, metal, w, run, small, narrow)
    ly.write(str(OUT / name))


def unreadable():
    (OUT / "not_gds.gds").write_text("this is a text file, not a GDS stream\n")
    good = (OUT / "lub_fail.gds").read_bytes()
    (OUT / "truncated.gds").write_bytes(good[:60])
    ly, c = new("EMPTY")
    ly.write(str(OUT / "empty.gds"))
    ly, a = new("A")
    b = ly.create_cell("B")
    box(ly, a, "m1", 0, 0, 1, 1)
    box(ly, b, "m1", 0, 0, 1, 1)
    ly.write(str(OUT / "two_tops.gds"))


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    lub_pass()
    lub_ring()
    lub_fail()
    lub_no_tie()
    wide("wide_pass.gds", breaks=False)
    wide("wide_fail.gds", breaks=True)
    unreadable()
