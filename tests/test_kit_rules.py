"""Tests of tools/kit_rules.py (LU.b and the wide-line spaces) on small layouts that
tests/cases/make_cases.py writes into tests/cases/ at test time. Both run under $PYTHON_EXE, the
interpreter with the klayout module; without it these tests fail, they do not skip."""
import functools
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "kit_rules.py"

# rule: (space it asks for, the smaller space drawn in the layout that breaks it)
WIDE = {"m1_e": (0.22, 0.20), "m1_f": (0.60, 0.50), "tm2_br": (5.0, 4.0)}
for n in "2345":
    WIDE[f"m{n}_e"] = (0.24, 0.22)
    WIDE[f"m{n}_f"] = (0.60, 0.50)


def kit_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not os.access(exe, os.X_OK):
        pytest.fail(f"PYTHON_EXE ({exe!r}) is not an interpreter: it must name the Python "
                    "that has the klayout module")
    return exe


@pytest.fixture(scope="module")
def cases():
    p = subprocess.run([kit_python(), str(CASES / "make_cases.py"), str(CASES)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"make_cases.py failed:\n{p.stderr}"
    return CASES


def run(gds, *args):
    return subprocess.run([kit_python(), str(SCRIPT), str(gds), *args],
                          capture_output=True, text=True)


@functools.lru_cache(maxsize=None)
def figures(gds, *args):
    p = run(gds, *args)
    assert p.returncode == 0, p.stderr
    out = dict(line.split(" = ", 1) for line in p.stdout.splitlines())
    return {k: (v if k == "cell" else float(v) if v != "none" else None) for k, v in out.items()}


def test_lub_met_with_the_farthest_point_between_two_ties(cases):
    f = figures(cases / "lub_pass.gds")
    # the N+ well away in an N-well and the unwired or uncontacted p+ taps do not count
    assert (f["lub_nplus_areas"], f["lub_ties"], f["viol_lu_b"]) == (1, 2, 0)
    assert f["lub_max_um"] == pytest.approx(16.0, abs=0.01)


def test_lub_met_inside_a_tie_ring(cases):
    f = figures(cases / "lub_ring.gds")
    assert (f["lub_nplus_areas"], f["lub_ties"], f["viol_lu_b"]) == (1, 1, 0)
    assert f["lub_max_um"] == pytest.approx(7.0, abs=0.01)


def test_lub_broken_by_a_corner_out_of_reach(cases):
    f = figures(cases / "lub_fail.gds")
    assert (f["lub_nplus_areas"], f["lub_ties"], f["viol_lu_b"]) == (2, 1, 1)
    true = math.hypot(21, 11)  # 23.71 um; the figure may only err upwards, by 0.12 % and 5 nm
    assert true <= f["lub_max_um"] <= true / math.cos(math.pi / 64) + 0.005


def test_lub_without_a_tie_is_infinite(cases):
    f = figures(cases / "lub_no_tie.gds")
    assert f["viol_lu_b"] == 1 and f["lub_max_um"] == math.inf


def test_lub_without_nplus_has_no_figure(cases):
    f = figures(cases / "wide_pass.gds")
    assert f["viol_lu_b"] == 0 and f["lub_max_um"] is None


@pytest.mark.parametrize("rule", sorted(WIDE))
def test_wide_space_met_at_the_limit(cases, rule):
    # the smaller spaces beside a line just as wide as the limit, or over a run just as long as
    # it, are in the same layout and must not count
    f = figures(cases / "wide_pass.gds")
    assert f[f"viol_{rule}"] == 0
    assert f[f"space_{rule}_min_um"] == pytest.approx(WIDE[rule][0], abs=1e-6)


@pytest.mark.parametrize("rule", sorted(WIDE))
def test_wide_space_broken(cases, rule):
    f = figures(cases / "wide_fail.gds")
    assert f[f"viol_{rule}"] == 1
    assert f[f"space_{rule}_min_um"] == pytest.approx(WIDE[rule][1], abs=1e-6)


def test_no_wide_line_has_no_space_figure(cases):
    f = figures(cases / "lub_pass.gds")
    assert all(f[f"space_{rule}_min_um"] is None and f[f"viol_{rule}"] == 0 for rule in WIDE)


@pytest.mark.parametrize("name, args, says", [
    ("missing.gds", [], "cannot read"),
    ("not_gds.gds", [], "not a GDS"),
    ("truncated.gds", [], "unreadable GDS"),
    ("empty.gds", [], "no shapes"),
    ("two_tops.gds", [], "2 top cells"),
    ("two_tops.gds", ["--top", "C"], "no cell C"),
])
def test_unreadable_layout_fails(cases, name, args, says):
    p = run(cases / name, *args)
    assert p.returncode == 2 and says in p.stderr
    assert "viol_" not in p.stdout


def test_top_cell_named(cases):
    f = figures(cases / "two_tops.gds", "--top", "B")
    assert f["cell"] == "B"
