"""Tests of the trip bench's own code (benches/trip.py): bad input is an error, never a figure."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip  # noqa: E402
from refosc.spice import SimError  # noqa: E402


def sweep(rise=1.096, reg=1.070, n=None):
    """A DC sweep as the bench reads it: UP high from `rise`, V_R and I_N within 0.2 % from `reg`."""
    v = np.arange(round(trip.V_TOP / trip.STEP) + 1) * trip.STEP
    up = np.where(v >= rise - 1e-9, v, 0.0)
    ramp = np.clip((v - 0.3) / (reg - 0.3), 0, 1)          # 0 at 0.3 V, 1 at reg
    vr = 0.95 * np.where(v >= reg - 1e-9, 1.0 + 0.001 * (v - 1.2), 0.9 * ramp)
    i_n = 5.5e-6 * np.where(v >= reg - 1e-9, 1.0 + 0.015 * (v - 1.2), 0.9 * ramp)
    if n is not None:
        v, up, vr, i_n = v[:n], up[:n], vr[:n], i_n[:n]
    return v, up, vr, i_n


def test_figures_of_a_clean_sweep():
    rise, vreg, margin = trip.figures(*sweep())
    assert rise == pytest.approx(1.096, abs=1e-9)
    assert vreg == pytest.approx(1.070, abs=1e-9)
    assert margin == pytest.approx(1.094 - 1.070, abs=1e-9)     # the last point with UP low


def test_a_trip_above_the_supply_range_is_a_figure():
    rise, _, _ = trip.figures(*sweep(rise=1.230))
    assert rise == pytest.approx(1.230, abs=1e-9)


def test_an_early_up_reads_as_a_low_rise():
    rise, _, margin = trip.figures(*sweep(rise=0.2))
    assert rise == pytest.approx(trip.V_FLOOR, abs=1e-9)
    assert margin < 0


def test_a_truncated_sweep_is_an_error():
    with pytest.raises(SimError, match="truncated"):
        trip.figures(*sweep(n=500))


def test_an_up_that_never_rises_is_an_error():
    with pytest.raises(SimError, match="did not rise"):
        trip.figures(*sweep(rise=2.0))


def test_vectors_of_different_lengths_are_an_error():
    v, up, vr, i_n = sweep()
    with pytest.raises(SimError, match="length"):
        trip.figures(v, up[:-1], vr, i_n)


def test_flat_vectors_are_an_error():
    v, up, vr, i_n = sweep()
    with pytest.raises(SimError, match="not the circuit's"):
        trip.figures(v, up, np.full_like(v, 0.95), np.full_like(v, 5.5e-6))


def test_unknown_corner_is_an_error(capsys):
    with pytest.raises(SystemExit) as e:
        trip.spice.bench_exit(lambda: trip.main(["--corner", "nokit", "--dir", "build/test_trip"]), "trip")
    assert e.value.code == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err
