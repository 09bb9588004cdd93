"""Tests of the headroom bench's deck and reading (no simulation): the code path walks the nine
trim pairs one pin group at a time, the bench's top level holds RING, and a device or node missing
from the simulator's output is an error, never a margin."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import headroom  # noqa: E402
from refosc import spice, trim  # noqa: E402


def test_path_covers_the_code_extremes_one_group_a_step():
    assert sorted(headroom.PATH) == sorted((sl, tr) for sl in (0, 3, 7) for tr in (0, 16, 31))
    headroom.check_path()
    for (a, b) in zip(headroom.PATH, headroom.PATH[1:]):
        moved = [g for g, fn in headroom.GROUPS.items() if fn(*a) != fn(*b)]
        assert len(moved) == 1, (a, b, moved)


def test_pins_follow_their_groups():
    for sl, tr in headroom.PATH:
        s, t = trim.codes(sl, tr)
        bits = {**{f"sl{i}": b for i, b in enumerate(s)}, **{f"tr{i}": b for i, b in enumerate(t)}}
        for pin, g in headroom.PINS.items():
            assert headroom.GROUPS[g](sl, tr) == bits[pin]


def test_top_holds_the_ring_node():
    text = headroom.top_text()
    assert ".subckt refosc_hr " in text and ".ends refosc_hr" in text
    assert "VHR RING VSS 0" in text


def test_a_missing_device_is_an_error():
    d = {"v(k)": np.zeros(3)}
    with pytest.raises(spice.SimError):
        headroom.margin(d, "xrg", "mp", "p", 0)


def test_margin_is_vds_minus_vdss_in_mv():
    v = headroom.vec("xrg", "mp", "p", "vds")
    s = headroom.vec("xrg", "mp", "p", "vdss")
    d = {f"v({v})": np.array([0.20]), f"v({s})": np.array([0.13])}
    assert headroom.margin(d, "xrg", "mp", "p", 0) == pytest.approx(70.0)


def test_a_resting_core_is_an_error():
    d = {node: np.array([0.5 * (lo + hi)]) for node, (lo, hi) in trim.BANDS.items()}
    headroom.check_live(d, 0, "case")
    d["v(xdut.vref)"] = np.array([0.01])
    with pytest.raises(spice.SimError):
        headroom.check_live(d, 0, "case")
