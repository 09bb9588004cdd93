"""noise bench: period jitter from .noise of the ring's bias, an ESTIMATE (the specification's
jitter row; ngspice has no periodic noise analysis).

1. The whole circuit at DC at mid codes (SL 3, TR 16), the corner's supply and temperature, with the
   ring held (RING at 0 V, the headroom bench's copy of the top level; its V_R and margins agree
   with a running ring within about 0.1 and 1 mV there): V_R, V_BP and V_BN (= IBN).
2. The ring's gain: ring_core alone on ideal voltage sources at those three values, f counted over
   eight periods, and each source moved by +-1 mV (V_R with V_BP, so V_SG,P is held):
     S_sg = d ln f / d V_SG,P,  S_r = d ln f / d V_R (V_SG,P held),  S_n = d ln f / d V_BN   (1/V).
3. The whole circuit again, with y = S_sg (V_R - V_BP) + S_r V_R + S_n V_BN built by a behavioural
   source, which draws no current: .noise of y is the spectrum S_y(f) of the fractional frequency
   noise that the bias puts on the ring, with the three nodes' correlation kept. Also .noise of
   V_R - V_BP, V_R and V_BN alone, for their shares.
4. Period jitter, rms: a period averages y over itself, so
     sigma_T = T0 sqrt( integral from F_LO to f0/2 of S_y(f) sinc^2(pi f T0) df ),
   T0 = 1/f0 from step 2. Band: F_LO = 1 kHz (slower noise is wander over a millisecond, which the
   drift and supply rows hold) to f0/2 (the highest frequency that one period can sample).
   Not included: the noise of the ring's own switching devices and of lvl_shift (no periodic noise
   analysis); the held ring draws one stage's current, not the running ring's mean.
5. The kit's rppd makes noise: a lone rppd (w 1u, l 20u) fed 1 uA, .noise of its voltage at 10 kHz
   against 4kTR (rppd_noise_ratio; the project's row holds it near 1). Without it the resistors of
   ptat_gen, iref and the start-up cell would add nothing to the estimate.

Prints jitter_ps (the stretch row), its band and f0, the rms of each node's noise in the band (uV),
the shares of jitter with only one node's noise (jitter_sg_ps, jitter_r_ps, jitter_n_ps), the
sensitivities, rppd_noise_ratio and cpu_s. Any failed run, a resting core (V_R out of 0.85..1.05 V)
or a spectrum that does not cover the band is an error.
"""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice, trim  # noqa: E402

_spec = importlib.util.spec_from_file_location("headroom", Path(__file__).resolve().parent / "headroom.py")
headroom = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(headroom)

SL, TR = trim.SL_MID, trim.TR_MID
F_LO = 1e3                     # lower edge of the band, Hz
DV = 1e-3                      # the ring's source steps, V
T_SETTLE, N_PERIODS = 0.1e-6, 8
NOISE_START, NOISE_STOP, NOISE_PPD = 100.0, 100e6, 20     # .noise sweep: Hz, points a decade
K_B = 1.380649e-23
OUTS = {"y": "v(y)", "sg": "v(xdut.vr,xdut.vbp)", "r": "v(xdut.vr)", "n": "v(xdut.ibn)"}


def whole_deck(name, c, seed, sens=None):
    """The whole circuit, ring held, at mid codes: op, and with sens = (S_sg, S_r, S_n) the .noise
    of y and of each node."""
    vdd = c["vdd"]
    lines = [headroom.top_text(), f"VDD vdd 0 dc {vdd:g} ac 1", trim.pin_lines(SL, TR, vdd),
             "XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up refosc_hr",
             "CL clk_raw 0 20f", trim.METHOD]
    ctl = ["op", "print v(xdut.vr) v(xdut.vbp) v(xdut.ibn)"]
    if sens:
        s_sg, s_r, s_n = sens
        lines.append(f"BY y 0 V = {s_sg:.6g} * (v(xdut.vr) - v(xdut.vbp)) + {s_r:.6g} * v(xdut.vr)"
                     f" + {s_n:.6g} * v(xdut.ibn)")
        ctl = ["set wr_singlescale", "set wr_vecnames"]
        for key, out in OUTS.items():
            ctl += [f"noise {out} vdd dec {NOISE_PPD} {NOISE_START:g} {NOISE_STOP:g}",
                    "setplot noise1", f"wrdata noise_{key}.txt onoise_spectrum", "destroy all"]
    body = "\n".join([*lines, ".control", *ctl, ".endc"])
    return spice.compose("refosc noise bench", body, c["temp"], vdd, name, seed, top=False, cells=spice.LEAVES)


def op_values(text):
    vals = {}
    for ln in text.splitlines():
        for key in ("vr", "vbp", "ibn"):
            tag = f"v(xdut.{key})"
            if ln.strip().lower().startswith(tag):
                vals[key] = float(ln.split("=")[1])
    if set(vals) != {"vr", "vbp", "ibn"}:
        raise spice.SimError(f"the operating point printed {sorted(vals)}, not V_R, V_BP and V_BN")
    if not 0.85 <= vals["vr"] <= 1.05:
        raise spice.SimError(f"V_R = {vals['vr']:.4f} V at the operating point: a resting core")
    return vals


def ring_deck(name, c, seed, vr, vbp, vbn):
    body = f"""
VR vr 0 {vr:.6g}
VBP vbp 0 {vbp:.6g}
VBN ibn 0 {vbn:.6g}
XR vr 0 vbp ibn ring ring_core
.ic v(ring)=0
.options method=gear
.save v(ring)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {T_SETTLE + (N_PERIODS + 1) / 15e6:.4g} 0 0.25n
wrdata out.txt v(ring)
.endc"""
    return spice.compose("noise bench: ring alone", body, c["temp"], c["vdd"], name, seed, top=False,
                         cells=["ring_core"])


def ring_f(args):
    name, c, seed, out, key, vr, vbp, vbn = args
    folder = out / f"ring_{key}"
    spice.run(ring_deck(name, c, seed, vr, vbp, vbn), folder)
    d = spice.read_wrdata(folder / "out.txt")
    f, _, _ = measure.counted(d["time"], d["v(ring)"], T_SETTLE, N_PERIODS)
    return key, f


def rppd_ratio(name, c, seed, out):
    """.noise of a lone rppd fed 1 uA at 10 kHz against 4kTR, R from its operating point."""
    body = """
IR 0 a dc 1u ac 1
XR a 0 0 rppd w=1u l=20u m=1 b=0
.control
op
print v(a)
set wr_singlescale
set wr_vecnames
noise v(a) ir lin 2 10k 20k
setplot noise1
wrdata rppd.txt onoise_spectrum
.endc"""
    folder = out / "rppd"
    text, _ = spice.run(spice.compose("noise bench: rppd", body, c["temp"], c["vdd"], name, seed,
                                      top=False, cells=[]), folder)
    va = [float(ln.split("=")[1]) for ln in text.splitlines() if ln.strip().lower().startswith("v(a)")]
    if len(va) != 1 or va[0] <= 0:
        raise spice.SimError("the rppd run printed no operating voltage")
    r = va[0] / 1e-6
    d = spice.read_wrdata(folder / "rppd.txt")
    s = float(d["onoise_spectrum"][0]) ** 2
    return s / (4 * K_B * (c["temp"] + 273.15) * r), r


def spectrum(folder, key):
    d = spice.read_wrdata(folder / f"noise_{key}.txt")
    f, v = d["frequency"], d["onoise_spectrum"]
    if f[0] > F_LO * 1.0001 or f[-1] < 10e6 or np.any(~np.isfinite(v)):
        raise spice.SimError(f"noise_{key}.txt: the spectrum does not cover {F_LO:g} Hz to 10 MHz")
    return f, v ** 2


def band(f, s, f0, weight=True):
    """integral of s (per Hz) from F_LO to f0/2, with the period's sinc^2 weight, on a fine log grid."""
    g = np.logspace(math.log10(F_LO), math.log10(f0 / 2), 2000)
    si = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300))))
    if weight:
        si = si * np.sinc(g / f0) ** 2          # numpy's sinc(x) = sin(pi x)/(pi x)
    return float(np.trapezoid(si, g))


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "period jitter from .noise of the bias (estimate)")
    text, _ = spice.run(whole_deck(name, c, seed), out / "op")
    v = op_values(text)
    vr, vbp, vbn = v["vr"], v["vbp"], v["ibn"]
    runs = [("nom", vr, vbp, vbn), ("sg_p", vr, vbp - DV, vbn), ("sg_m", vr, vbp + DV, vbn),
            ("r_p", vr + DV, vbp + DV, vbn), ("r_m", vr - DV, vbp - DV, vbn),
            ("n_p", vr, vbp, vbn + DV), ("n_m", vr, vbp, vbn - DV)]
    f = dict(spice.parallel(ring_f, [(name, c, seed, out, *r) for r in runs]))
    d = lambda k: (math.log(f[f"{k}_p"]) - math.log(f[f"{k}_m"])) / (2 * DV)
    s_sg, s_r, s_n = d("sg"), d("r"), d("n")
    f0 = f["nom"]
    folder = out / "noise"
    spice.run(whole_deck(name, c, seed, (s_sg, s_r, s_n)), folder)
    t0 = 1 / f0
    fy, sy = spectrum(folder, "y")
    jit = t0 * math.sqrt(band(fy, sy, f0)) * 1e12
    share = {}
    for key, s in (("sg", s_sg), ("r", s_r), ("n", s_n)):
        fk, sk = spectrum(folder, key)
        share[key] = (t0 * abs(s) * math.sqrt(band(fk, sk, f0)) * 1e12, math.sqrt(band(fk, sk, f0, False)) * 1e6)
    ratio, r = rppd_ratio(name, c, seed, out)
    print("# ESTIMATE: period jitter from .noise of the bias (V_R, V_BP, V_BN) through the ring's gain,")
    print(f"# band {F_LO:g} Hz to f0/2, ring held at DC at SL {SL} TR {TR}; the ring's own device noise is not in it")
    print(f"jitter_ps = {jit:.3f}")
    for key in ("sg", "r", "n"):
        print(f"jitter_{key}_ps = {share[key][0]:.3f}")
    print(f"vn_sg_uv = {share['sg'][1]:.3f}")
    print(f"vn_r_uv = {share['r'][1]:.3f}")
    print(f"vn_n_uv = {share['n'][1]:.3f}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"band_lo_khz = {F_LO / 1e3:g}")
    print(f"band_hi_mhz = {f0 / 2e6:.4f}")
    print(f"s_sg_per_v = {s_sg:.3f}")
    print(f"s_r_per_v = {s_r:.3f}")
    print(f"s_n_per_v = {s_n:.3f}")
    print(f"rppd_noise_ratio = {ratio:.4f}")
    print(f"rppd_test_kohm = {r / 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "noise")
