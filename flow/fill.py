# Density fill of the clock-ready counter's block (flow bench, flow/run.sh), KLayout batch mode:
#   klayout -b -r flow/fill.py -rd in_gds=FINAL.gds -rd out_gds=FILLED.gds
# Adds fill on the kit's filler datatype (22) of Activ, GatPoly, Metal1-5 and TopMetal1-2 inside the
# block's outline, then prints each layer's density (drawn + fill over the outline) as
# `density_<layer>_pct = N`. Sizes and clearances follow the SG13G2 layout rules, sections 5.6
# (Activ:filler), 5.9 (GatPoly:filler), 5.18 (Metal(n):filler), 5.23 and 5.26 (TopMetal1/2:filler);
# the clearance to drawn Metal2-5 is 1.0 um, above the rule's 0.42 um, to keep the fill's coupling
# to signal wires small. Every clearance is taken against the drawn layers only, as the kit's own
# filler does (GatPoly:filler may cross Activ:filler). A missing input or an empty block fails.
import sys
import pya


def fail(msg):
    print(f"fill: {msg}", file=sys.stderr)
    sys.exit(1)


try:
    in_gds, out_gds  # noqa: F821 (set by -rd)
except NameError:
    fail("needs -rd in_gds=... -rd out_gds=...")

ly = pya.Layout()
ly.read(in_gds)  # noqa: F821
if len(ly.top_cells()) != 1:
    fail(f"{in_gds} has {len(ly.top_cells())} top cells, not one")  # noqa: F821
top = ly.top_cell()
outline = top.bbox()
if outline.empty() or outline.area() == 0:
    fail("the block is empty")
um = round(1 / ly.dbu)


def region(layer, datatype=0):
    li = ly.find_layer(layer, datatype)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()


def grown(r, d):
    return r.sized(round(d * um))


def ring(r, d):
    # both sides of an outline (a well edge), d um each way
    return r.sized(round(d * um)) - r.sized(-round(d * um))


def fill(free, layer, passes):
    """Fill `free` with squares or bars, large first, each pass in what the last one left
    (at the fill-to-fill space), on the filler datatype 22. Returns the fill region."""
    cell = top
    got = pya.Region()
    for w, h, space in passes:
        pat = ly.create_cell(f"FILL_{layer}_{w}x{h}")
        pat.shapes(ly.layer(layer, 22)).insert(pya.Box(0, 0, round(w * um), round(h * um)))
        room = free - grown(got, space)
        fc = pya.Box(0, 0, round(w * um), round(h * um))
        step_x = pya.Vector(round((w + space) * um), 0)
        step_y = pya.Vector(0, round((h + space) * um))
        cell.fill_region(room, pat.cell_index(), fc, step_x, step_y, outline.p1, None, pya.Vector(), None, pya.Box())
        got = region(layer, 22)
    return got


inner = pya.Region(outline.enlarged(-round(0.5 * um), -round(0.5 * um)))  # half a space from abutting blocks
activ, gatpoly, cont = region(1), region(5), region(6)
nwell, trans = region(31), region(26)
psd, nsd_block, salblock = region(14), region(7, 21), region(28)
pwell_block = region(46, 21)

# Activ:filler (5.6): width 1-5 um, space 0.42 um (1.0 here); 0.42 um to Activ (AFil.c1), 1.1 um to
# GatPoly and Cont (AFil.c), 1.0 um to NWell edges (AFil.d) and TRANS (AFil.e), 1.5 um to PWell:block.
free = inner - grown(activ, 0.42) - grown(gatpoly, 1.1) - grown(cont, 1.1) - ring(nwell, 1.0) \
    - grown(trans, 1.0) - ring(pwell_block, 1.5)
fill(free, 1, [(4.0, 4.0, 1.0), (1.5, 1.5, 1.0)])

# GatPoly:filler (5.9): width 0.7-5 um, space 0.8 um (1.1 here); 1.1 um to Activ, GatPoly, Cont, pSD,
# nSD:block, SalBlock (GFil.d), NWell edges (GFil.e) and TRANS (GFil.f).
free = inner - grown(activ + gatpoly + cont + psd + nsd_block + salblock, 1.1) - ring(nwell, 1.1) \
    - grown(trans, 1.1)
fill(free, 5, [(5.0, 1.4, 1.1), (1.4, 1.4, 1.1)])

# Metal(n):filler (5.18): width 2-5 um (MFil.a1, a2), space 0.6 um (MFil.b), 0.42 um to Metal(n)
# (MFil.c), 1.0 um to TRANS (MFil.d); Metal:slit and NoMetFiller are kept clear. Metal2-5 keep 1.0 um
# from the wires; Metal1 only the rule's 0.42 um: the cells' own Metal1 leaves too little room
# (29.2 % with 1.0 um and a 1.0 um fill space, against the 35 % minimum).
for layer, clear, space in ((8, 0.42, 0.6), (10, 1.0, 1.0), (30, 1.0, 1.0), (50, 1.0, 1.0), (67, 1.0, 1.0)):
    free = inner - grown(region(layer), clear) - grown(trans, 1.0) - region(layer, 24) - region(160)
    fill(free, layer, [(4.0, 4.0, space), (2.0, 2.0, space)])

# TopMetal1/2:filler (5.23, 5.26): width 5-10 um, space 3 um, 3 um to TopMetal(n), 4.9 um to TRANS.
for layer in (126, 134):
    free = inner - grown(region(layer), 3.0) - grown(trans, 4.9) - region(layer, 24) - region(160)
    fill(free, layer, [(8.0, 8.0, 3.0), (5.0, 5.0, 3.0)])

# a pattern that found no room is dropped (it would be a second top cell)
for c in list(ly.each_cell()):
    if c.cell_index() != top.cell_index() and c.name.startswith("FILL_") and c.parent_cells() == 0:
        ly.delete_cell(c.cell_index())
if len(ly.top_cells()) != 1:
    fail("the filled layout has more than one top cell")

area = outline.area()
for name, layer in (("activ", 1), ("gatpoly", 5), ("metal1", 8), ("metal2", 10), ("metal3", 30),
                    ("metal4", 50), ("metal5", 67), ("topmetal1", 126), ("topmetal2", 134)):
    d = (region(layer) + region(layer, 22)).merged().area() / area
    print(f"density_{name}_pct = {100 * d:.1f}")
ly.write(out_gds)  # noqa: F821
