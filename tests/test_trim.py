"""Tests of the trim's code search and pin sources (no simulation)."""
import math

import pytest

from refosc.trim import codes, nearest_code, pin_lines


def _search(g, lo, hi, k0, slope, step_min):
    seen = []

    def rec(c):
        seen.append(c)
        assert lo <= c <= hi, "evaluated a code outside the range"
        return g(c)
    return nearest_code(rec, lo, hi, k0, slope, step_min), seen


@pytest.mark.parametrize("target, lo, hi, want", [(12.4, 0, 31, 12), (12.6, 0, 31, 13), (40, 0, 31, 31),
                                                   (-5, 0, 31, 0), (3.6, 0, 7, 4), (20.9, 18, 22, 21)])
def test_linear_search_finds_the_nearest_code(target, lo, hi, want):
    k, seen = _search(lambda c: (c - target) * 0.01, lo, hi, 16 if hi > 7 else 3, 0.01, 0.008)
    assert k == want
    assert len(set(seen)) == len(seen) <= 4


def test_wrong_first_slope_still_brackets():
    # the true step is 3x the guessed one, and the law bends (ln of a ratio of resistances)
    g = lambda c: math.log((1 + 0.045 * c) / (1 + 0.045 * 9.3))
    k, seen = _search(g, 0, 31, 16, 0.01, 0.005)
    assert k == 9
    assert len(seen) <= 5


def test_a_code_within_half_the_smallest_step_needs_no_neighbour():
    k, seen = _search(lambda c: (c - 16.1) * 0.01, 0, 31, 16, 0.01, 0.008)
    assert k == 16 and seen == [16]


def test_non_monotonic_steps_keep_the_adjacent_bracket():
    table = [0.0, 0.01, 0.02, 0.018, 0.03, 0.04]          # a carry that steps back
    k, _ = _search(lambda c: table[c] - 0.025, 0, 5, 0, 0.01, 0.001)
    assert k in (3, 4) and abs(table[k] - 0.025) <= 0.007


def test_codes_are_bits_lsb_first():
    assert codes(3, 16) == ([1, 1, 0], [0, 0, 0, 0, 1])
    with pytest.raises(ValueError):
        codes(8, 0)
    with pytest.raises(ValueError):
        codes(0, 32)


def test_every_pin_has_a_source_impedance():
    text = pin_lines(5, 19, 1.2)
    for pin in ["en", "sl0", "sl1", "sl2", "tr0", "tr1", "tr2", "tr3", "tr4"]:
        assert f" {pin}_d {pin} " in text
    assert "VSL0 sl0_d 0 1.2" in text and "VSL1 sl1_d 0 0" in text and "VTR4 tr4_d 0 1.2" in text


def test_a_cached_point_serves_only_requests_it_is_as_good_as(tmp_path):
    from refosc.trim import Result, Trimmer
    calls = []

    class Fake(Trimmer):
        def _attempt(self, sl, tr, temp, vdd, from_en, folder, periods_factor=1.0, periods=6, settle=2e-7):
            calls.append((periods, settle))
            return Result(20e6, 80e-6, 0.0, 1.0, {}, 0.5)
    tm = Fake("typ", {}, None, tmp_path, log=open("/dev/null", "w"))
    tm.sim(3, 16, 27, 1.2, periods=4, settle=1.5e-7)
    tm.sim(3, 16, 27, 1.2, periods=4, settle=1.5e-7)     # served from the cache
    tm.sim(3, 16, 27, 1.2, periods=4, settle=2e-7)       # a longer settle: run again
    tm.sim(3, 16, 27, 1.2, periods=6, settle=2e-7)       # more periods: run again
    tm.sim(3, 16, 27, 1.2, periods=4, settle=1.5e-7)     # the last run serves it
    assert calls == [(4, 1.5e-7), (4, 2e-7), (6, 2e-7)]
