"""`make pex`'s table: f_trim at each corner and drift_typ, extracted core beside schematic.

Reads the spec/values.csv of two `signoff sim ... trim` runs (the first on the extracted ring core,
the second with --schematic) and prints one line per figure and corner:

    f_trim typ: extracted 19.9756 MHz, schematic 19.9812 MHz (TR 15 / 12)

with each run's trimmed codes. A row or corner that one run lacks, or a value that does not parse,
is an error: the table is printed only whole.
"""
import csv
import sys
from pathlib import Path

CORNERS = ["typ", "slow", "fast", "sf", "fs"]
ROWS = [("f_trim", CORNERS, "MHz"), ("drift_typ", ["typ"], "%")]
CODES = [("tr_spare", "TR"), ("sl_spare", "SL")]


def read(path):
    """{(row, corner): value} from a signoff values.csv; samples (where = corner/seed) are left out."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"pex_report: {path} is missing: the signoff sim run did not finish")
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            if "/" in rec["where"]:
                continue
            try:
                out[(rec["row"], rec["where"])] = float(rec["value"])
            except ValueError:
                raise SystemExit(f"pex_report: {path}: row {rec['row']} at {rec['where']}: "
                                 f"value {rec['value']!r} is not a number") from None
    return out


def need(table, key, path):
    if key not in table:
        raise SystemExit(f"pex_report: {path} has no {key[0]} at {key[1]}")
    return table[key]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: pex_report.py EXTRACTED/values.csv SCHEMATIC/values.csv")
    ext, sch = read(argv[0]), read(argv[1])
    for row, corners, unit in ROWS:
        for c in corners:
            e, s = need(ext, (row, c), argv[0]), need(sch, (row, c), argv[1])
            codes = ", ".join(f"{name} {need(ext, (key, c), argv[0]):g} / {need(sch, (key, c), argv[1]):g}"
                              for key, name in CODES)
            print(f"{row} {c}: extracted {e:.4f} {unit}, schematic {s:.4f} {unit} ({codes})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
