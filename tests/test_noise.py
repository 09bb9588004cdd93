"""Tests of the noise bench's arithmetic and refusals (benches/noise.py)."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from refosc import spice

_spec = importlib.util.spec_from_file_location("noise", Path(__file__).resolve().parent.parent / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)


def test_band_of_white_noise():
    f0 = 20e6
    f = np.logspace(2, 8, 121)
    s = np.full_like(f, 1e-18)
    # unweighted: S (f0/2 - F_LO)
    assert noise.band(f, s, f0, weight=False) == pytest.approx(1e-18 * (f0 / 2 - noise.F_LO), rel=1e-3)
    # weighted by sinc^2(f/f0): the integral of sinc^2(x) from 0 to 1/2 is 0.38680
    assert noise.band(f, s, f0) == pytest.approx(1e-18 * f0 * 0.38680, rel=2e-3)


def test_resting_core_and_missing_nodes_are_errors():
    good = "v(xdut.vr) = 9.5e-01\nv(xdut.vbp) = 3.5e-01\nv(xdut.ibn) = 4.0e-01\n"
    assert noise.op_values(good)["vr"] == pytest.approx(0.95)
    with pytest.raises(spice.SimError, match="resting core"):
        noise.op_values(good.replace("9.5e-01", "1.0e-01"))
    with pytest.raises(spice.SimError, match="not V_R, V_BP and V_BN"):
        noise.op_values("v(xdut.vr) = 9.5e-01\n")


def test_spectrum_must_cover_the_band(tmp_path):
    (tmp_path / "noise_y.txt").write_text(" frequency onoise_spectrum\n 1e4 1e-7\n 1e5 1e-7\n 1e7 1e-7\n")
    with pytest.raises(spice.SimError, match="does not cover"):
        noise.spectrum(tmp_path, "y")
    assert math.isfinite(noise.F_LO)
