"""Tests of refosc.measure: the figures it gives and the waveforms it must refuse."""
import numpy as np
import pytest

from refosc import measure
from refosc.measure import MeasureError


def sine(f=20e6, t_end=2e-6, n=40001, amp=0.475, off=0.475, phase=0.3):
    t = np.linspace(0, t_end, n)
    return t, off + amp * np.sin(2 * np.pi * f * t + phase)


def test_known_sine_frequency():
    t, v = sine(f=21.37e6)
    assert measure.frequency(t, v) == pytest.approx(21.37e6, rel=1e-6)


def test_known_sine_in_a_window_and_half_windows():
    t, v = sine(f=19.9e6)
    f, err = measure.half_windows(t, v, 0.2e-6, 1.8e-6)
    assert f == pytest.approx(19.9e6, rel=1e-6)
    assert err < 1e-4


def test_edge_order():
    t, v = sine(phase=0.3)
    times, senses = measure.edges(t, v)
    assert np.all(np.diff(times) > 0)
    assert np.all(senses[1:] != senses[:-1])
    # sin(wt + 0.3) first falls through zero at wt = pi - 0.3, then rises at 2 pi - 0.3
    w = 2 * np.pi * 20e6
    assert senses[0] == -1 and times[0] == pytest.approx((np.pi - 0.3) / w, rel=1e-5)
    assert senses[1] == 1 and times[1] == pytest.approx((2 * np.pi - 0.3) / w, rel=1e-5)


def test_glitch_is_refused():
    t, v = sine()
    k = np.searchsorted(t, 1.0e-6)
    v = v.copy()
    v[k:k + 20] = 0.0 if v[k] > 0.475 else 0.95      # a 1 ns pulse across the threshold
    with pytest.raises(MeasureError, match="glitch"):
        measure.frequency(t, v)


def test_truncated_waveform_is_refused():
    t, v = sine(t_end=2e-6)
    with pytest.raises(MeasureError, match="truncated"):
        measure.frequency(t, v, t_start=0.5e-6, t_stop=3e-6)   # window past the data
    with pytest.raises(MeasureError, match="truncated"):
        measure.frequency(t[:1500], v[:1500])                   # cut after 1.5 periods


def test_flat_waveform_is_refused():
    t = np.linspace(0, 2e-6, 4001)
    with pytest.raises(MeasureError, match="flat"):
        measure.frequency(t, np.full_like(t, 0.47))
    with pytest.raises(MeasureError, match="flat"):
        measure.frequency(t, 0.47 + 0.01 * np.sin(2 * np.pi * 20e6 * t))   # 20 mV: no clock


def test_dying_waveform_is_refused():
    t, v = sine()
    decay = np.exp(-t / 0.6e-6)
    with pytest.raises(MeasureError, match="dying"):
        measure.frequency(t, 0.475 + (v - 0.475) * decay)


def test_stopped_waveform_is_refused():
    t, v = sine()
    v = np.where(t > 1.5e-6, v[np.searchsorted(t, 1.5e-6)], v)
    with pytest.raises(MeasureError, match="dying|stopped"):
        measure.frequency(t, v)


def test_out_of_band_frequency_is_refused():
    for f in (5e6, 45e6):
        t, v = sine(f=f, t_end=4e-6, n=200001)
        with pytest.raises(MeasureError, match="outside"):
            measure.frequency(t, v)


def test_unsettled_run_fails_the_half_window_check():
    t = np.linspace(0, 2e-6, 80001)
    f = 20e6 * (1 + 0.01 * t / 2e-6)          # drifts 1 % over the run
    v = 0.475 + 0.475 * np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))
    with pytest.raises(MeasureError, match="not settled"):
        measure.half_windows(t, v, 0.2e-6, 2e-6)


def test_settle_time_of_a_chirp():
    t = np.linspace(0, 6e-6, 240001)
    f = 20e6 * (1 - 0.2 * np.exp(-t / 0.5e-6))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))
    ts, tf = measure.settle_time(t, v, 0.0, tol_pct=1.0)
    # |f/f_final - 1| < 1 % once 0.2 exp(-t/0.5u) < 0.01: t > 0.5u ln 20 = 1.50 us
    assert 1.3e-6 < ts < 1.7e-6
    assert 1 / tf == pytest.approx(20e6, rel=1e-3)


def test_nan_and_non_monotonic_time_are_refused():
    t, v = sine()
    v2 = v.copy(); v2[100] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency(t, v2)
    t2 = t.copy(); t2[100] = t2[99]
    with pytest.raises(MeasureError):
        measure.frequency(t2, v)


def test_counted_periods_of_a_known_sine():
    t, v = sine(f=18.5e6, t_end=1.0e-6)
    f, err, rise = measure.counted(t, v, 0.2e-6, 8)
    assert f == pytest.approx(18.5e6, rel=1e-6)
    assert err < 1e-4 and rise.size == 9 and rise[0] >= 0.2e-6


def test_counted_refuses_too_few_periods():
    t, v = sine(f=20e6, t_end=0.5e-6)
    with pytest.raises(MeasureError, match="truncated"):
        measure.counted(t, v, 0.2e-6, 8)


def test_counted_refuses_a_drifting_frequency():
    t = np.linspace(0, 1e-6, 40001)
    v = 0.475 + 0.475 * np.sin(2 * np.pi * 20e6 * t * (1 + 0.02 * t / 1e-6))   # f rises 4 % over 1 us
    with pytest.raises(MeasureError, match="not settled"):
        measure.counted(t, v, 0.2e-6, 8)
