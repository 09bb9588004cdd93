"""Tests of the model code (refosc/model.py, refosc/model_sweep.py): its equations, the parsing of the
compiled model's output, and its refusals. No simulation runs here."""
import re
import shutil

import numpy as np
import pytest

from refosc import model, model_sweep, spice

GOOD = """Circuit: model sweep
point 0
v(f_mhz) = 2.0362658812e+01
v(idd_ua) = 5.7136453968e+01
point 1
v(f_mhz) = 1.8544994534e+01
v(idd_ua) = 5.1243714541e+01
"""


def test_parse_points_reads_every_point():
    got = model.parse_points(GOOD, 2)
    assert got[0] == pytest.approx((20.362658812, 57.136453968))
    assert got[1] == pytest.approx((18.544994534, 51.243714541))


@pytest.mark.parametrize("text", [
    GOOD.replace("v(f_mhz) = 1.8544994534e+01", "v(f_mhz) = nan-ish"),        # unparsed number
    GOOD.replace("v(idd_ua) = 5.1243714541e+01", "v(idd_ua) 5.1243714541e+01"),  # unparsed line
    GOOD.replace("point 1", "point one"),                                        # unparsed point line
    GOOD.replace("v(f_mhz) = 2.0362658812e+01", "v(f_mhz) = 0.0"),              # not a frequency
    GOOD.replace("v(f_mhz) = 2.0362658812e+01", "v(f_mhz) = nan"),
])
def test_parse_points_refuses_a_bad_line(text):
    with pytest.raises(model.ModelError):
        model.parse_points(text, 2)


def test_parse_points_refuses_a_missing_point():
    with pytest.raises(model.ModelError, match="no output for 1 of 3"):
        model.parse_points(GOOD, 3)


def test_run_model_refuses_a_missing_osdi(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run_model({}, tmp_path / "refosc.osdi", [(3, 16, 27.0, 1.2)], tmp_path / "run")


def test_compile_refuses_a_missing_openvaf(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="openvaf is not on PATH"):
        model.compile_model(tmp_path)


@pytest.mark.skipif(not shutil.which("openvaf"), reason="needs openvaf to show its failure")
def test_compile_refuses_a_failed_compile(tmp_path, monkeypatch):
    bad = tmp_path / "bad.va"
    bad.write_text('`include "disciplines.vams"\nmodule m(a); inout a; electrical a;\n'
                   'analog begin V(a) <+ undefined_thing; end\nendmodule\n')
    monkeypatch.setattr(model, "VA", bad)
    with pytest.raises(model.ModelError, match="openvaf failed"):
        model.compile_model(tmp_path / "out")
    assert not (tmp_path / "out" / "refosc.osdi").exists()


def test_the_model_has_no_events():
    text = model.VA.read_text()
    code = re.sub(r"//.*", "", text)
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert not re.search(rf"\b{word}\b" if word != "@" else "@", code), word


def test_the_va_declares_every_fitted_parameter():
    declared = set(re.findall(r"\b(\w+)\s*=\s*[-0-9.]", " ".join(
        ln for ln in model.VA.read_text().splitlines() if ln.strip().startswith("parameter"))))
    names = {f"{t}_{k}" for t in model.R_TERMS for k in range(3)}
    names |= {f"{t}_{k}" for t in model.S_TERMS for k in range(4)}
    names |= {f"{t}_{k}" for t in model.RING_TERMS for k in range(3)}
    names |= {f"{t}_{k}" for t in ("is", "vt", "n") for k in range(3)} | {f"vref_{k}" for k in range(4)}
    names |= {"k_f", "g_line", "kir", "kfv", "koa", "kn", "kp", "qr", "ql_0", "ql", "ipt_0", "ipt_1", "ipt_2"}
    assert names <= declared, names - declared


def test_trim_network_weights():
    # code 31: every segment shorted, only the fixed part in; code 0: every segment in
    assert model.r_weights(31).tolist() == [1] + [0] * 9
    assert model.r_weights(0).tolist() == [1] * 10
    # TR4 high takes the D and A segments out whatever the low bits
    assert model.r_weights(16)[5:].tolist() == [0] * 5


def test_fit_iref_recovers_a_known_network():
    p = {f"{t}_{k}": 0.0 for t in model.R_TERMS for k in range(3)}
    p.update({"r_0": 0.12, "r_1": 1e-4, "rb0_0": 0.002, "rb1_0": 0.004, "rb2_0": 0.008, "rb3_0": 0.016,
              "rd_0": 0.01, "ra0_0": 0.001, "ra1_0": 0.002, "ra2_0": 0.003, "ra3_0": 0.004, "r_2": 2e-7})
    temp = np.linspace(-20, 85, 21)
    i_n = np.array([[model.i_n(p, t, tr) * 1e-6 for t in temp] for tr in range(32)])
    fit, resid = model.fit_iref({"temp": temp, "i_n": i_n, "i_f": i_n})
    assert resid < 1e-6
    assert fit["k_f"] == pytest.approx(1.0)


def test_ekv_law_inverts():
    p = {"is_0": 0.3, "is_1": 1e-3, "is_2": 0.0, "vt_0": 0.33, "vt_1": -6e-4, "vt_2": 0.0,
         "n_0": 1.18, "n_1": 0.0, "n_2": 0.0, "g_line": 0.0}
    for t in (-20.0, 27.0, 85.0):
        for i in (3.0, 5.5, 8.0):
            assert model.i_of_vsg(p, t, model.vsg_of_i(p, t, i)) == pytest.approx(i, rel=1e-9)


def test_model_trim_follows_the_trims_order():
    # f rises with TR by 1 % a code from 18 MHz; the chord rises with SL by 0.4 % a code from -1.2 %
    temps = model_sweep.TEMPS
    table = {}
    for sl in range(8):
        for tr in range(32):
            slope = (-1.2 + 0.4 * sl) / 100 / 58
            f = 18.0 * 1.01 ** tr * (1 + slope * (temps - 27))
            table[(sl, tr)] = (f, np.full_like(temps, 90.0))
    sl, tr = model_sweep.model_trim(table, c_target=0.0)
    assert sl == 3
    assert abs(18.0 * 1.01 ** tr - 20.0) == min(abs(18.0 * 1.01 ** k - 20.0) for k in range(32))


def test_model_sweep_refuses_a_truncated_table(tmp_path, monkeypatch):
    # a sweep file with fewer temperatures than -20..85 C in 1 C steps is an error, never a table
    monkeypatch.setattr(spice, "run", lambda deck, folder, init=(): ("", 0.0))

    def fake_read(path):
        return {"temp-sweep": np.arange(-20, 50, 1.0), "v(f_mhz)": np.full(70, 20.0), "v(idd_ua)": np.full(70, 90.0)}
    monkeypatch.setattr(spice, "read_wrdata", fake_read)
    with pytest.raises(model.ModelError, match="temperatures"):
        model_sweep.sweep({}, tmp_path / "x.osdi", tmp_path)
