"""Tests of the stab bench's netlist copies (no simulation): the probe goes into a renamed copy of
fvf_reg between node X and the pass gate, and a netlist without that net is refused."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stab  # noqa: E402

FVF = (ROOT / "netlist" / "fvf_reg.spice").read_text()


def _devices(lines):
    return {ln.split()[0].upper(): ln.split() for ln in lines if ln[:1].upper() in "XVI"}


def test_fvf_probe_splits_the_pass_gate():
    out = stab.fvf_probe(FVF)
    assert out[0].split()[:2] == [".subckt", "fvf_reg_stab"]
    assert out[0].split()[2:] == ["VDD", "VSS", "EN", "IB", "VREF", "VR"]
    assert out[-1] == ".ends fvf_reg_stab"
    dev = _devices(out)
    # the pass device (PMOS from VDD to VR) alone moves to X_PRB; the probe runs from X to X_PRB
    assert dev["XMP"][1:5] == ["VR", "X_PRB", "VDD", "VDD"]
    assert dev["VPRB"][1:3] == ["X", "X_PRB"] and "ac" in dev["VPRB"]
    assert dev["IPRB"][1:3] == ["0", "X"]
    # every other device that was on X stays there (driving side: MNC, MPT, MCC, MPXE)
    for name in ("XMNC", "XMPT", "XMPXE"):
        assert dev[name][1] == "X"
    assert dev["XMCC"][4] == "X"
    assert sum("X_PRB" in ln.split() for ln in out) == 2


def test_fvf_probe_leaves_the_product_cell_alone():
    text = FVF + "\n"
    stab.fvf_probe(text)
    assert text == FVF + "\n"
    assert "PRB" not in FVF.upper()


def test_fvf_probe_refuses_a_netlist_without_the_pass_gate():
    # the pass device removed: no PMOS from VDD to VR, so no pass-gate net to split
    text = "\n".join(ln for ln in FVF.splitlines() if not ln.startswith("XMP "))
    with pytest.raises(stab.NetlistError, match="pass-gate net is not found"):
        stab.fvf_probe(text)


def test_fvf_probe_refuses_a_netlist_without_the_cell():
    with pytest.raises(stab.NetlistError, match="fvf_reg"):
        stab.fvf_probe((ROOT / "netlist" / "opamp.spice").read_text())


def test_split_refuses_a_net_not_in_the_cell():
    lines = stab.subckt_lines(FVF, "fvf_reg")
    with pytest.raises(stab.NetlistError, match="net XG not found"):
        stab.split_gates(lines, ["XMP"], "XG", "copy")


def test_continuation_lines_are_joined():
    text = FVF.replace("XMP VR X VDD VDD sg13_lv_pmos w=160u", "XMP VR X VDD VDD sg13_lv_pmos\n+ w=160u")
    assert _devices(stab.fvf_probe(text))["XMP"][1:5] == ["VR", "X_PRB", "VDD", "VDD"]


def test_tian_gives_the_return_ratio_of_a_known_loop():
    # a single loop: VCCS gm from node b into node c (inverting), c -R2- d, probe from d (+) to b.
    # Both injections solved by nodal analysis; the return ratio is gm * Z(c -> b).
    f = np.logspace(3, 9, 25)
    s = 2j * np.pi * f
    gm, r1, c1, r2, r3, c2, rb, cb = 1e-3, 100e3, 1e-12, 50e3, 200e3, 0.5e-12, 1e6, 0.2e-12
    ya, yd, yb = 1 / r1 + s * c1, 1 / r3 + s * c2, 1 / rb + s * cb
    g2 = 1 / r2
    runs = []
    for vt, it in ((1, 0), (0, 1)):
        v1s, i1s = [], []
        for k in range(len(f)):
            # unknowns: v_c, v_d, v_b, i (through the probe, d -> b); v_d - v_b = vt
            a = np.array([[ya[k] + g2, -g2, gm, 0], [-g2, g2 + yd[k], 0, 1], [0, 0, -yb[k], 1], [0, 1, -1, 0]],
                         complex)
            x = np.linalg.solve(a, np.array([0, it, 0, vt], complex))
            v1s.append(x[1])
            i1s.append(x[3])
        runs.append((np.array(v1s), np.array(i1s)))
    (v1, i1), (v2, i2) = runs
    zdb = 1 / (yd + yb)
    want = gm / (ya + 1 / (r2 + zdb)) * zdb / (r2 + zdb)
    assert np.allclose(stab.tian(v1, i1, v2, i2), want, rtol=1e-9)


def test_margins_of_a_three_pole_loop():
    def loop(f):
        s = 2j * np.pi * f
        return 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)) * (1 + s / (2 * np.pi * 1e9)))
    fine = np.logspace(6, 10, 400001)
    t = loop(fine)
    k = np.argmin(abs(abs(t) - 1))
    want_ugf, want_pm = fine[k], 180 + np.degrees(np.angle(t[k]))
    ph = np.degrees(np.unwrap(np.angle(t)))
    want_gm = -20 * np.log10(abs(t[np.argmin(abs(ph + 180))]))
    f = np.logspace(1, 10, 181)          # the bench's grid: 20 points a decade
    pm, ugf, gm, crossed = stab.margins(f, loop(f), "test")
    assert crossed
    assert abs(pm - want_pm) < 0.2 and abs(ugf / want_ugf - 1) < 0.01 and abs(gm - want_gm) < 0.2


def test_margins_refuse_a_loop_that_never_crosses_unity():
    f = np.logspace(1, 10, 181)
    with pytest.raises(stab.measure.MeasureError, match="never crosses 1"):
        stab.margins(f, 0.5 / (1 + 2j * np.pi * f / 1e6), "test")


def test_margins_refuse_positive_feedback():
    f = np.logspace(1, 10, 181)
    with pytest.raises(stab.measure.MeasureError, match="not positive"):
        stab.margins(f, -100 / (1 + 2j * np.pi * f / 1e6), "test")
