"""Supply benches of the whole circuit with the clock-ready counter (design review D8, D15): one
command, one case a bench, at mid codes (SL 3, TR 16), with EN and the code pins tied to VDD or
VSS through 1 kOhm (they follow the supply, as pins tied on a board do).

  ramp      VDD rises from 0 at 0.12 V/us (0 to 1.2 V in 10 us) to the corner's supply, EN tied
            high. Prints rdy_at_vdd_v, t_ready_ramp_us (RDY after VDD reaches 1.14 V; the row holds
            it within 0 to 3 us, because an RDY before 1.14 V on this ramp would mean UP at under
            0.95 V) and ramp_err_pct (largest period error of the gated clock after RDY against the
            final period), with i_ref_ua, v_ref_v and f_final_mhz at the end.
  brownout  EN rises at 10 ns; once ready, VDD dips to 0.8 V (0.1 us edges) for 1 us. RDY and the
            gated clock must drop in the dip (bo_dropped = 1), and RDY come again within 3 us of VDD
            being back (t_bo_ready_us), with the period error after it (bo_err_pct) against the
            period before the dip.
  plateaus  the quasi-static ramp: EN rises at 10 ns at 0.80 V; VDD then steps through plateaus
            0.80 to 1.10 V by 50 mV, 1.14 V, and 1.20 V last (50 ns steps, 0.6 us each, 1 us the
            first and last). At each plateau RDY stays low, or the ring's f over the plateau's
            last 0.25 us is within 1 % of its f at 1.2 V. A plateau here is shorter than the count
            (32 cycles, 1.7 us), but on a ramp slow enough to be static RDY follows UP at the same
            supply, so the check applies wherever UP or RDY is high. Prints err_pct and up/rdy of
            each plateau, qs_failures (plateaus with UP or RDY high and f off by more than 1 % or not
            running), qs_err_max_pct (largest error there) and qs_up_vdd_v (lowest plateau with UP
            high).

A run that fails, a waveform that ends early, an RDY that never rises where it must: an error, and
the command exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice, trim  # noqa: E402

SL, TR = 3, 16
RAMP_V_PER_US = 0.12
V_OK = 1.14                     # the specification's lowest supply
DIP_V, DIP_T, DIP_EDGE = 0.80, 1.0e-6, 0.1e-6
T_READY_MAX = 3.0e-6            # the t_ready limit, given to each case's run as its time to recover
T_REF = 0.6e-6                  # after that, periods measured for the error against the final period
PLATEAUS = [0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.14]
T_PLATEAU, T_FIRST, T_LAST, T_STEP, T_MEAS = 0.6e-6, 1.0e-6, 1.0e-6, 50e-9, 0.25e-6

# Max step of the runs: 1 ns. The ring's period is then within about 0.03 % (trim bench notes), far
# inside these rows' 1 % and microsecond limits: against 0.5 ns, the ready times moved 1 to 11 ns
# (ramp at slow 2.4184 / 2.4173 us, brown-out at slow 2.8089 / 2.8071 us) and the largest plateau
# error 0.013 % (fast), and the ramp, whose first 7 us of low supply were all time points forced by
# the max step, took 90 s of CPU at slow instead of 148 s (signoff sim on bbdb136, the step changed,
# one job; CI's CPU budget).
MAX_STEP = "1n"

# The clock-ready counter (rtl/clk_ready.sv, built by 'make rtl'), as in benches/startup.sp: one
# threshold in the bridges, because a band between two gives X states that count as edges.
COUNTER = """AADC [clk_raw en up] [d_clk d_en d_up] adc_th
.model adc_th adc_bridge(in_low=0.6 in_high=0.6)
ACNT [d_clk d_en d_up] [d_clko d_rdy] cnt
.model cnt d_cosim simulation="ivlng" sim_args=["{vvp}"]
ADAC [d_clko d_rdy] [clk rdy] dac_l
.model dac_l dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
RCLK clk 0 1meg
RRDY rdy 0 1meg"""


def tied_pins(en_pwl=None):
    """EN and the code pins tied to VDD (or VSS) through 1 kOhm. en_pwl: a 0..1 PWL that gates EN
    (EN = VDD times it); default: EN tied high."""
    s, t = trim.codes(SL, TR)
    lines = []
    if en_pwl:
        lines += [f"VENX enx 0 PWL({en_pwl})", "BEN en_d 0 V=v(vdd)*v(enx)"]
    else:
        lines += ["EEN en_d 0 vdd 0 1"]
    lines.append(f"REN en_d en {trim.R_PIN}")
    for name, bits in (("sl", s), ("tr", t)):
        for i, b in enumerate(bits):
            lines += [f"E{name.upper()}{i} {name}{i}_d 0 vdd 0 {b}", f"R{name.upper()}{i} {name}{i}_d {name}{i} {trim.R_PIN}"]
    return "\n".join(lines)


def deck(vdd_pwl, stop, en_pwl=None):
    vvp = spice.ROOT / "build" / "clk_ready.vvp"
    if not vvp.exists():
        raise spice.SimError(f"{vvp} is missing: run 'make rtl'")
    saves = "v(vdd) v(en) v(up) v(rdy) v(clk) v(xdut.ring) i(vdd) " + " ".join(trim.BANDS)
    return f"""
VDD vdd 0 PWL({vdd_pwl})
{tied_pins(en_pwl)}
XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up refosc
CL clk_raw 0 20f
{COUNTER.format(vvp=vvp)}
{trim.METHOD}
.save {saves}
.control
set filetype=binary
tran 0.1n {stop:.4g} 0 {MAX_STEP}
write out.raw
rusage time
.endc"""


def simulate(name, c, seed, out, body, stop):
    spice.run(spice.compose(f"supply bench {name}", body, c["temp"], c["vdd"], name, seed), out)
    d = spice.read_raw(out / "out.raw")
    t = d["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"run ends at {t[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us: truncated")
    return t, d


def crossing(t, v, level, after=0.0, rising=True):
    a, b = (v[:-1] < level, v[1:] >= level) if rising else (v[:-1] > level, v[1:] <= level)
    idx = np.nonzero(a & b & (t[1:] > after))[0]
    if idx.size == 0:
        return None
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period_error(t, clk, t_from, t_ref_from, t_ref_to=None):
    """Largest |T_i / T_ref - 1| in % of the gated clock's periods after t_from; T_ref is the mean of
    its periods in [t_ref_from, t_ref_to]."""
    ref, _ = measure.periods(t, clk, 0.6, t_ref_from, t_ref_to)
    if ref.size < 5:
        raise measure.MeasureError(f"only {ref.size} reference periods")
    per, _ = measure.periods(t, clk, 0.6, t_from, None)
    if per.size < 10:
        raise measure.MeasureError(f"only {per.size} gated periods after RDY")
    return float(np.max(np.abs(per / np.mean(ref) - 1)) * 100), float(np.mean(ref))


def end_state(t, d, t_from):
    """Mean of the in-band vectors over [t_from, end]; a core out of band is an error (D9)."""
    last = t >= t_from
    for col, (lo, hi) in trim.BANDS.items():
        m = float(np.mean(d[col][last]))
        if not lo <= m <= hi:
            raise measure.MeasureError(f"{col} = {m:.4f} V outside its band {lo}..{hi} V at the end: a core is not up")
        print(f"{col[7:-1]}_end_v = {m:.4f}")


def ramp(name, c, seed, out):
    vc = c["vdd"]
    t_top = vc / RAMP_V_PER_US * 1e-6
    t_ok = min(V_OK, vc) / RAMP_V_PER_US * 1e-6
    stop = t_ok + T_READY_MAX + T_REF
    t, d = simulate(name, c, seed, out, deck(f"0 0 {t_top:.6g} {vc:g}", stop), stop)
    t_rdy = crossing(t, d["v(rdy)"], 0.6)
    if t_rdy is None:
        raise measure.MeasureError(f"RDY never rose in {stop * 1e6:.2f} us (VDD at {V_OK} V from {t_ok * 1e6:.2f} us)")
    vdd_at = float(np.interp(t_rdy, t, d["v(vdd)"]))
    t_up = crossing(t, d["v(up)"], 0.5 * vc)
    if t_up is None:
        raise measure.MeasureError("RDY rose but UP never crossed VDD/2: the waveform is not the circuit's")
    err, t_ref = period_error(t, d["v(clk)"], t_rdy, stop - T_REF)
    end_state(t, d, stop - T_REF)
    print(f"up_at_vdd_v = {float(np.interp(t_up, t, d['v(vdd)'])):.4f}")
    print(f"rdy_at_vdd_v = {vdd_at:.4f}")
    print(f"t_ready_ramp_us = {(t_rdy - t_ok) * 1e6:.4f}")
    print(f"ramp_err_pct = {err:.4f}")
    print(f"f_final_mhz = {1e-6 / t_ref:.4f}")


def brownout(name, c, seed, out):
    vc = c["vdd"]
    t_dip = 2.9e-6       # RDY comes at 2.14 to 2.42 us at mid codes (startup bench), then 0.4 us of reference
    t_low = t_dip + DIP_EDGE
    t_rise = t_low + DIP_T
    t_back = t_rise + DIP_EDGE
    stop = t_back + T_READY_MAX + T_REF
    pwl = f"0 {vc:g} {t_dip:.6g} {vc:g} {t_low:.6g} {DIP_V:g} {t_rise:.6g} {DIP_V:g} {t_back:.6g} {vc:g}"
    t, d = simulate(name, c, seed, out, deck(pwl, stop, en_pwl="0 0 10n 0 11n 1"), stop)
    rdy = d["v(rdy)"]
    t_rdy1 = crossing(t, rdy, 0.6)
    if t_rdy1 is None or t_rdy1 > t_dip - 0.4e-6:
        raise measure.MeasureError(f"not ready before the dip at {t_dip * 1e6:.2f} us (RDY at {t_rdy1})")
    # the reference period: the settled gated clock just before the dip
    # dropped: RDY and the gated clock low over the second half of the dip (by time: the samples
    # are dense while the ring runs, so half of them would reach into the dip's first half)
    late_dip = (t >= t_low + 0.5 * DIP_T) & (t <= t_rise)
    dropped = bool(np.all(rdy[late_dip] < 0.6)) and bool(np.all(d["v(clk)"][late_dip] < 0.6))
    t_rdy2 = crossing(t, rdy, 0.6, after=t_low)
    if t_rdy2 is None:
        raise measure.MeasureError(f"RDY did not come again within {(stop - t_back) * 1e6:.2f} us of the supply's return")
    err, t_ref = period_error(t, d["v(clk)"], t_rdy2, t_dip - 0.4e-6, t_dip)
    end_state(t, d, stop - T_REF)
    print(f"bo_dropped = {int(dropped)}")
    print(f"t_bo_ready_us = {(t_rdy2 - t_back) * 1e6:.4f}")
    print(f"bo_err_pct = {err:.4f}")
    print(f"f_before_dip_mhz = {1e-6 / t_ref:.4f}")


def plateaus(name, c, seed, out):
    levels = PLATEAUS + [1.20]
    pts, ends, t0 = [f"0 {levels[0]:g}"], [], 0.0
    for k, v in enumerate(levels):
        if k:
            t0 += T_STEP
            pts.append(f"{t0:.6g} {v:g}")
        t0 += T_FIRST if k == 0 else (T_LAST if k == len(levels) - 1 else T_PLATEAU)
        pts.append(f"{t0:.6g} {v:g}")
        ends.append(t0)
    stop = ends[-1]
    t, d = simulate(name, c, seed, out, deck(" ".join(pts), stop, en_pwl="0 0 10n 0 11n 1"), stop)
    ring = d["v(xdut.ring)"]
    try:
        f_ref = measure.frequency(t, ring, None, stop - 2 * T_MEAS, stop)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"the ring does not run at 1.2 V: {e}") from None
    failures, err_max, up_vdd = 0, 0.0, None
    for v, t_end in zip(PLATEAUS, ends):
        w0 = t_end - T_MEAS
        plateau = (t >= t_end - T_PLATEAU + T_STEP) & (t <= t_end)
        up = bool(np.any(d["v(up)"][plateau] > 0.5 * v))
        rdy = bool(np.any(d["v(rdy)"][plateau] > 0.6))
        tag = f"{int(round(v * 1000))}mv"
        try:
            err = (measure.frequency(t, ring, None, w0, t_end) / f_ref - 1) * 100
            print(f"err_{tag}_pct = {err:.3f}")
        except measure.MeasureError as e:
            err = None
            print(f"plateau {v:.2f} V: no frequency ({e})")
        print(f"up_{tag} = {int(up)}")
        print(f"rdy_{tag} = {int(rdy)}")
        if up and up_vdd is None:
            up_vdd = v
        if up or rdy:
            if err is None or abs(err) > 1.0:
                failures += 1
                print(f"plateaus: UP or RDY high at {v:.2f} V with f {'not running' if err is None else f'{err:+.3f} % off'}",
                      file=sys.stderr)
            else:
                err_max = max(err_max, abs(err))
    print(f"f_1v2_mhz = {f_ref / 1e6:.4f}")
    print(f"qs_up_vdd_v = {up_vdd if up_vdd is not None else 1.2:.2f}")
    print(f"qs_err_max_pct = {err_max:.4f}")
    print(f"qs_failures = {failures}")


CASES = {"ramp": ramp, "brownout": brownout, "plateaus": plateaus}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in CASES:
        print(f"usage: supply.py {{{'|'.join(CASES)}}} [--corner NAME] [--seed N] [--dir D]", file=sys.stderr)
        return 2
    case = argv.pop(0)
    try:
        name, c, seed, out = spice.bench_corner(argv, f"supply bench: {case}")
        CASES[case](name, c, seed, out / case)
    except (spice.SimError, measure.MeasureError) as e:
        print(f"supply {case}: error: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
