"""Tests of the supply benches' own code (benches/supply.py): bad input is an error, never a figure."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import supply  # noqa: E402
from refosc.measure import MeasureError  # noqa: E402


def square(f=20e6, t_end=2e-6, n=20001):
    t = np.linspace(0, t_end, n)
    return t, np.where(np.sin(2 * np.pi * f * t + 0.3) > 0, 1.2, 0.0)


def test_usage_without_a_case(capsys):
    assert supply.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_unknown_corner_is_an_error(capsys):
    assert supply.main(["ramp", "--corner", "nokit", "--dir", "build/test_supply"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_period_error_of_a_steady_clock():
    t, v = square()
    err, t_ref = supply.period_error(t, v, 1.0e-6, 0.2e-6, 0.8e-6)
    assert t_ref == pytest.approx(50e-9, rel=1e-3)
    assert err < 0.2


def test_period_error_refuses_a_truncated_clock():
    t, v = square(t_end=1.1e-6)
    with pytest.raises(MeasureError):
        supply.period_error(t, v, 1.0e-6, 0.2e-6, 0.8e-6)


def test_tied_pins_follow_the_supply():
    text = supply.tied_pins()
    assert "EEN en_d 0 vdd 0 1" in text
    assert "ETR4 tr4_d 0 vdd 0 1" in text and "ETR0 tr0_d 0 vdd 0 0" in text
