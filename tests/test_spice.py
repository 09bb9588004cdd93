"""Tests of refosc.spice: corners, headers and the refusal of a run that went wrong."""
import os

import pytest

from refosc import spice


def test_corners_are_the_specifications():
    c = spice.corners()
    assert set(c) == {"typ", "slow", "fast", "sf", "fs"}
    assert c["slow"] == {"process": "ss", "vdd": 1.14, "temp": -20.0, "res": "wcs", "cap": "wcs", "hbt": "wcs"}


def test_unknown_corner_is_an_error():
    with pytest.raises(spice.SimError, match="unknown corner 'hot'"):
        spice.corner("hot")


def test_models_of_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.models_text("fast")
    assert "cornerMOSlv.lib mos_ff" in text and "res_bcs" in text and "hbt_bcs" in text
    mm = spice.models_text("fast", seed=3)
    assert all(f"{k}_mismatch" in mm for k in ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"))


def test_signoff_header_drops_only_temperature_and_supply(tmp_path, monkeypatch):
    h = tmp_path / "header.spice"
    h.write_text(".lib x.lib mos_tt\n.option seed=4\n.temp 85\n.param vdd=1.26\n.param vddx=2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    text = spice.models_text()
    assert ".temp" not in text and "vdd=1.26" not in text
    assert ".option seed=4" in text and "vddx=2" in text


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut refosc",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Note: Transient op started",
    "meas tran ion avg i(vdd) from=1u to=2u failed!",
    "vsl0: no such command",
])
def test_log_lines_that_void_a_run(line):
    assert spice.bad_lines("ok\n" + line + "\nmore\n")


def test_clean_log_passes():
    assert not spice.bad_lines("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                               "No. of Data Rows : 24014\n")


def test_a_broken_deck_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprnt v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path / "run")


def test_make_corners_refuses_an_unknown_corner(capsys):
    from refosc import corners
    assert corners.main(["--corner", "nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_crossings_are_corners_by_name_but_not_of_the_specification():
    assert spice.corner("ff_wcs")["res"] == "wcs" and spice.corner("ff_wcs")["process"] == "ff"
    assert "ff_wcs" not in spice.corners()


def test_make_crossings_refuses_an_unknown_crossing(capsys):
    from refosc import crossings
    assert crossings.main(["--crossing", "nokit"]) == 2
    assert "unknown crossing 'nokit'" in capsys.readouterr().err


def test_core_choice(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("REFOSC_CORE", raising=False)
    assert spice.leaf_path("ring_core") == spice.ROOT / "netlist" / "ring_core.spice"
    fake = tmp_path / "ring_core.spice"
    monkeypatch.setitem(spice.DRAWN, "ring_core", fake)
    monkeypatch.setenv("REFOSC_CORE", "extracted")
    with pytest.raises(spice.SimError, match="make extract"):
        spice.leaf_path("ring_core")
    fake.write_text(".subckt ring_core VR VSS VBP IBN RING\n.ends\n")
    assert spice.leaf_path("ring_core") == fake
    assert f".include {fake}" in spice.cells_text()
    assert spice.leaf_path("iref") == spice.ROOT / "netlist" / "iref.spice"   # not drawn: schematic
    monkeypatch.setenv("REFOSC_CORE", "layout")
    with pytest.raises(spice.SimError, match="'schematic' or 'extracted'"):
        spice.leaf_path("ring_core")
