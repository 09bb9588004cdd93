"""ring bench: ring_core alone on ideal sources (design review D1 and D12).

I_N is an ideal 5 uA into the NMOS diode; V_BP comes from an ideal 5 uA through one replica of the
regulator's follower PMOS (w=2u l=1u) hung from an ideal V_R, so both halves are starved by a
temperature-independent current. Prints, for the corner: f at -20..85 C, the intrinsic slope
(ppm/K, linear fit of ln f), the curvature b (ppm/K^2, quadratic fit), d ln f/dV_SG,P and
d ln f/dV_R (%/mV, +-1 mV and +-10 mV at the corner's temperature), and f at V_R 0.90/0.95/1.00 V.
With --f27, one run only: f at 27 C and V_R 0.95 V (the drawn core's row, signoff/ring_core.toml).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice  # noqa: E402

TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]
# From its operating point (one ring node held at 0 V by .ic, released at t = 0) the ring on ideal
# sources is periodic within a few periods; eight periods are counted from T_SETTLE.
T_SETTLE, N_PERIODS = 0.1e-6, 8


def body(vr, dvbp):
    return f"""
VR vr 0 {vr:g}
XREP vbpr vbpr vr vr sg13_lv_pmos w=2u l=1u ng=1 m=1
IREP vbpr 0 5u
EBP vbp 0 vbpr 0 1
VOFF vbp0 vbp {dvbp:g}
IN 0 ibn 5u
XR vr 0 vbp0 ibn ring ring_core
.ic v(ring)=0
.options method=gear
.save v(ring)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {T_SETTLE + (N_PERIODS + 1) / 15e6:.4g} 0 0.25n
wrdata out.txt v(ring)
.endc"""


def one(args):
    name, c, seed, out, key, temp, vr, dvbp = args
    deck = spice.compose("ring bench", body(vr, dvbp), temp, c["vdd"], name, seed, top=False, cells=["ring_core"])
    folder = out / key
    _, cpu = spice.run(deck, folder)
    d = spice.read_wrdata(folder / "out.txt")
    f, _, _ = measure.counted(d["time"], d["v(ring)"], T_SETTLE, N_PERIODS)
    return key, f, cpu


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    f27 = "--f27" in argv
    if f27:
        argv.remove("--f27")
    name, c, seed, out = spice.bench_corner(argv, "ring_core alone on ideal sources")
    if f27:
        _, f, _ = one((name, c, seed, out, "t27", 27, 0.95, 0.0))
        print(f"f_27c_mhz = {f / 1e6:.4f}")
        print("runs = 1")
        print(f"cpu_s = {spice.cpu_total():.1f}")
        return 0
    t0 = c["temp"]
    runs = [(name, c, seed, out, f"t{t}", t, 0.95, 0.0) for t in TEMPS]
    runs += [(name, c, seed, out, k, t0, vr, dv) for k, vr, dv in
             [("sgp_m", 0.95, 1e-3), ("sgp_p", 0.95, -1e-3), ("vr090", 0.90, 0),
              ("vr100", 1.00, 0), ("vr094", 0.94, 0), ("vr096", 0.96, 0)]]
    res = {k: (f, cpu) for k, f, cpu in spice.parallel(one, runs)}
    res["vr095"] = res[f"t{t0:g}"]             # V_R 0.95 V at the corner's temperature: that run
    f = np.array([res[f"t{t}"][0] for t in TEMPS])
    tt = np.array(TEMPS, float) - 27
    a1 = np.polyfit(tt, np.log(f), 1)[0] * 1e6
    b2 = np.polyfit(tt, f / f[TEMPS.index(27)] - 1, 2)[0] * 1e6
    for t, fi in zip(TEMPS, f):
        print(f"f_{'m' if t < 0 else ''}{abs(t)}c_mhz = {fi / 1e6:.4f}")
    print(f"intrinsic_ppmK = {a1:.1f}")
    print(f"curvature_b_ppmK2 = {b2:.3f}")
    dsg = (np.log(res["sgp_p"][0]) - np.log(res["sgp_m"][0])) / 2.0 * 100
    dvr = (np.log(res["vr096"][0]) - np.log(res["vr094"][0])) / 20.0 * 100
    print(f"dlnf_dvsgp_pct_per_mv = {dsg:.4f}")
    print(f"dlnf_dvr_pct_per_mv = {dvr:.4f}")
    for k in ("vr090", "vr095", "vr100"):
        print(f"f_{k}_mhz = {res[k][0] / 1e6:.4f}")
    print(f"runs = {len(runs)}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "ring")
