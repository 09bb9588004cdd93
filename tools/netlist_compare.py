#!/usr/bin/env python3
"""Compares two SPICE netlists subcircuit by subcircuit: the port list (in order) and each
instance as (name, model, sorted parameters, pin nets). Line order, comments, case and
continuation lines do not count. Prints every difference; exit 0 if none, 1 on any difference,
2 if a netlist cannot be read.

    python3 tools/netlist_compare.py OLD.spice NEW.spice
"""
import sys

# Instances whose last positional token is a model or subcircuit name; the others (R, C, L, V,
# I, ...) have two nets and a value.
MODELLED = set("xmqdjz")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Joins '+' continuation lines; drops comments and blank lines."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def instance(line):
    toks = line.split()
    name = toks[0].lower()
    pos = [t for t in toks[1:] if "=" not in t]
    params = sorted(t.lower() for t in toks[1:] if "=" in t)
    if any("=" in t for t in toks[1:len(pos) + 1]):
        raise NetlistError(f"positional token after a parameter: {line!r}")
    if name[0] in MODELLED:
        if len(pos) < 2:
            raise NetlistError(f"instance without nets and model: {line!r}")
        nets, model = pos[:-1], pos[-1].lower()
    else:
        if len(pos) < 3:
            raise NetlistError(f"element without two nets and a value: {line!r}")
        nets, model = pos[:2], ""
        params = sorted(params + ["value=" + " ".join(pos[2:]).lower()])
    return name, (model, tuple(params), tuple(n.lower() for n in nets))


def parse(text):
    """Returns {subckt name: {'ports': [...], 'inst': {name: (model, params, nets)},
    'other': set of other dot lines}}; top-level lines go under the name ''."""
    cells = {"": {"ports": [], "inst": {}, "other": set()}}
    cur = ""
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            if len(toks) < 2 or cur:
                raise NetlistError(f"bad or nested .subckt: {line!r}")
            cur = toks[1].lower()
            if cur in cells:
                raise NetlistError(f"subcircuit {cur} defined twice")
            cells[cur] = {"ports": [t.lower() for t in toks[2:] if "=" not in t], "inst": {},
                          "other": {" ".join(t.lower() for t in toks[2:] if "=" in t)} - {""}}
        elif low.startswith(".ends"):
            if not cur:
                raise NetlistError(".ends outside a subcircuit")
            cur = ""
        elif low.startswith(".end"):
            break
        elif low.startswith("."):
            cells[cur]["other"].add(" ".join(low.split()))
        else:
            name, body = instance(line)
            if name in cells[cur]["inst"]:
                raise NetlistError(f"instance {name} twice in {cur or 'the top level'}")
            cells[cur]["inst"][name] = body
    if cur:
        raise NetlistError(f"subcircuit {cur} has no .ends")
    return cells


def compare(a, b):
    """Returns the list of differences between two parsed netlists (empty if equal)."""
    diffs = []
    for cell in sorted(set(a) | set(b)):
        where = cell or "top level"
        if cell not in a or cell not in b:
            diffs.append(f"{where}: only in {'new' if cell in b else 'old'}")
            continue
        ca, cb = a[cell], b[cell]
        if ca["ports"] != cb["ports"]:
            diffs.append(f"{where}: ports {' '.join(ca['ports'])} -> {' '.join(cb['ports'])}")
        for d in sorted(ca["other"] ^ cb["other"]):
            diffs.append(f"{where}: line only in {'old' if d in ca['other'] else 'new'}: {d}")
        for name in sorted(set(ca["inst"]) | set(cb["inst"])):
            if name not in cb["inst"]:
                diffs.append(f"{where}: {name} only in old")
                continue
            if name not in ca["inst"]:
                diffs.append(f"{where}: {name} only in new")
                continue
            (ma, pa, na), (mb, pb, nb) = ca["inst"][name], cb["inst"][name]
            if ma != mb:
                diffs.append(f"{where}: {name} model {ma} -> {mb}")
            if pa != pb:
                diffs.append(f"{where}: {name} parameters {' '.join(pa)} -> {' '.join(pb)}")
            if na != nb:
                diffs.append(f"{where}: {name} nets {' '.join(na)} -> {' '.join(nb)}")
    return diffs


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        old, new = (parse(open(p).read()) for p in argv[1:])
    except (OSError, NetlistError) as e:
        print(f"netlist_compare: {e}", file=sys.stderr)
        return 2
    diffs = compare(old, new)
    for d in diffs:
        print(d)
    n = sum(len(c["inst"]) for c in new.values())
    print(f"netlist_compare: {len(diffs)} differences ({n} instances in {argv[2]})")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
