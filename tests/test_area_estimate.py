"""Tests of tools/area_estimate.py: the device boxes, the halo and its refusals."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import area_estimate as A  # noqa: E402


def test_boxes_match_the_kits_cells():
    # the kit's default cells: nmos 0.87 x 0.51, pmos 1.49 x 0.92, rppd 0.9 x 1.72, npn13G2 6.7 x 7.11
    assert A.boxes("XM1 d g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1", "t") == [pytest.approx((0.87, 0.51))]
    assert A.boxes("XM1 d g s b sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2", "t") == [pytest.approx((1.49, 0.92))] * 2
    assert A.boxes("XR1 a b VSS rppd w=0.5u l=0.5u m=1 b=0", "t") == [pytest.approx((0.9, 1.72))]
    assert A.boxes("XQ1 c b e s npn13G2 Nx=1 selft=0", "t") == [(6.7, 7.11)]
    # a long resistor folds into 20 um segments: 50 um -> 3 segments of 16.67 um
    (x, y), = A.boxes("XR2 a b VSS rppd w=1u l=50u m=1 b=0", "t")
    assert x == pytest.approx(3 * 1.4 + 2 * 0.3) and y == pytest.approx(50 / 3 + 1.22)


def test_halo_gives_the_drawn_area():
    bx = [(1.0, 1.0), (2.0, 3.0)]
    h = A.halo(bx, 40.0)
    assert A.grown(bx, h) == pytest.approx(40.0)


@pytest.mark.parametrize("line,msg", [
    ("XC1 a b cap_cmim w=5u l=5u", "no known model"),
    ("XM1 d g s b sg13_lv_nmos w=abc l=0.13u", "does not parse"),
    ("XQ1 c b e s npn13G2 Nx=2", "only Nx=1"),
])
def test_refusals(line, msg):
    with pytest.raises(SystemExit, match=msg):
        A.boxes(line, "t")


def test_report_without_the_figure_fails(tmp_path):
    rep = tmp_path / "report.json"
    rep.write_text(json.dumps({"figures": {}}))
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "area_estimate.py"), str(rep)],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "no figure ring_core.area_um2" in out.stderr
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "area_estimate.py"), str(tmp_path / "none.json")],
                         capture_output=True, text=True)
    assert out.returncode != 0 and "is missing" in out.stderr
