"""line bench: the supply row split into its causes (design review D7).

The whole circuit at mid codes (SL 3, TR 16), each run from its own operating point as in the trim
(refosc/trim.py: EN high at DC, one ring node held at 0 V and released, T_SETTLE, then N_PERIODS
counted periods). At -20 C and 85 C it runs VDD 1.14 and 1.26 V, and at 27 C 1.20 V. Every
quantity is a mean over the counted whole periods. Prints, for each temperature (suffix _m20c,
_85c), the change from 1.14 to 1.26 V of
  dvr_mv     V_R, the ring rail (fvf_reg's line)
  dvbp_mv    V_BP, the PMOS starving gates (ptat_gen's V_BPU through the opamp)
  dvsgp_mv   V_R - V_BP, the starving PMOS's V_SG (the budget line of D7: at most 0.5 mV)
  din_pct    I_N, the current from iref's IN into ring_core's IBN, in % of its mean at the two ends
  df_pct     f, in % of its mean at the two ends (f is monotonic in VDD: the trim's vdd_push there)
and vr_v (V_R, the mean of the two ends: within 0.1 mV of its 1.20 V value, as V_R moves about
2 mV over the range); without a suffix the worse of the two temperatures (largest magnitude,
signed) and, for V_R, vr_v_27c, its spread vr_spread_mv over the three temperatures and its
deviation from 0.95 V at 27 C; df_max_pct and dvsgp_max_mv, the larger magnitude over the two
temperatures (the project's rows line_push and line_vsgp).

I_N is read through a 0 V source between iref's IN and ring_core's IBN in the bench's own copy of
the top level (netlist/refosc.spice with that one source added, renamed refosc_line); the product
netlists are not touched. Five runs a corner.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from refosc import measure, spice, trim  # noqa: E402

SL, TR = trim.SL_MID, trim.TR_MID
VDDS = [1.14, 1.26]
TEMPS = [-20.0, 85.0]
V_RAIL = 0.95                      # the specification's rail
# window means, besides the trim's band nodes
NODES = {"vr": "v(xdut.vr)", "vbp": "v(xdut.vbp)", "vref": "v(xdut.vref)", "ibn": "v(xdut.ibn)"}
I_N = "i(v.xdut.vin)"


def top_text():
    """netlist/refosc.spice as subcircuit refosc_line, with VIN (0 V) from iref's IN to IBN."""
    text = (spice.ROOT / "netlist" / "refosc.spice").read_text()
    text = re.sub(r"(?m)^\.subckt refosc ", ".subckt refosc_line ", text)
    text = re.sub(r"(?m)^\.ends refosc\b", ".ends refosc_line", text)
    lines = text.splitlines()
    hit = [k for k, ln in enumerate(lines) if re.match(r"(?i)^XIR\s.*\siref\s*$", ln)]
    if len(hit) != 1:
        raise spice.SimError("netlist/refosc.spice: no single XIR ... iref line to insert the I_N probe")
    tok = lines[hit[0]].split()
    # iref's ports: VDD VSS EN TR0..TR4 SI IN IF IOA; IN is the 11th node (index 10 after the name)
    if tok[10].upper() != "IBN":
        raise spice.SimError(f"netlist/refosc.spice: iref's IN is on {tok[10]}, not IBN")
    tok[10] = "IBN_IR"
    lines[hit[0]] = " ".join(tok)
    lines.insert(hit[0] + 1, "VIN IBN_IR IBN 0")
    if not any(ln.startswith(".subckt refosc_line ") for ln in lines):
        raise spice.SimError("netlist/refosc.spice: no .subckt refosc line")
    return "\n".join(lines)


class LineRunner(trim.Trimmer):
    """The trim's runner (its retries and from-EN-low fallback) on the bench's own top level, with
    the window means of NODES and I_N."""
    MEANS = {**NODES, "in": I_N}

    def deck(self, sl, tr, temp, vdd, stop, from_en, t_from):
        if (sl, tr) != (SL, TR):
            raise ValueError("the line bench runs at mid codes only")
        body = top_text() + trim.deck_body(sl, tr, vdd, stop, from_en, top="refosc_line",
                                           saves=self.MEANS.values(), t_from=t_from)
        return spice.compose("refosc line run", body, temp, vdd, self.name, self.seed,
                             top=False, cells=spice.LEAVES)


def worst(a, b):
    return a if abs(a) >= abs(b) else b


def main(argv=None):
    name, c, seed, out = spice.bench_corner(argv, "line bench: 1.14 -> 1.26 V at mid codes, -20 and 85 C")
    run = LineRunner(name, c, seed, out)
    fig = {}
    for temp in TEMPS:
        tag = "_m20c" if temp < 0 else f"_{int(temp)}c"
        lo, hi = (run.sim(SL, TR, temp, v) for v in VDDS)
        g = lambda res, k: res.bands[k]
        mean = lambda k: 0.5 * (g(lo, k) + g(hi, k))
        f_mean = 0.5 * (lo.f + hi.f)
        fig[f"dvr_mv{tag}"] = (g(hi, "vr") - g(lo, "vr")) * 1e3
        fig[f"dvbp_mv{tag}"] = (g(hi, "vbp") - g(lo, "vbp")) * 1e3
        fig[f"dvsgp_mv{tag}"] = fig[f"dvr_mv{tag}"] - fig[f"dvbp_mv{tag}"]
        fig[f"dvref_mv{tag}"] = (g(hi, "vref") - g(lo, "vref")) * 1e3
        fig[f"din_pct{tag}"] = (g(hi, "in") - g(lo, "in")) / mean("in") * 100
        fig[f"df_pct{tag}"] = (hi.f - lo.f) / f_mean * 100
        fig[f"vr_v{tag}"] = mean("vr")
        fig[f"vsgp_v{tag}"] = mean("vr") - mean("vbp")
        fig[f"in_ua{tag}"] = mean("in") * 1e6
        fig[f"f_mhz{tag}"] = f_mean / 1e6
    r27 = run.sim(SL, TR, 27.0, 1.20)
    fig["vr_v_27c"] = r27.bands["vr"]
    fig["vsgp_v_27c"] = r27.bands["vr"] - r27.bands["vbp"]
    fig["f_mhz_27c"] = r27.f / 1e6
    for k in ("dvr_mv", "dvbp_mv", "dvsgp_mv", "din_pct", "df_pct"):
        fig[k] = worst(fig[f"{k}_m20c"], fig[f"{k}_85c"])
    vrs = [fig["vr_v_m20c"], fig["vr_v_27c"], fig["vr_v_85c"]]
    fig["vr_v"] = fig["vr_v_27c"]
    fig["vr_spread_mv"] = (max(vrs) - min(vrs)) * 1e3
    fig["vr_err_27c_mv"] = (fig["vr_v_27c"] - V_RAIL) * 1e3
    # magnitudes for the project's rows (a signed figure under a lone max could pass by sign)
    fig["df_max_pct"] = max(abs(fig["df_pct_m20c"]), abs(fig["df_pct_85c"]))
    fig["dvsgp_max_mv"] = max(abs(fig["dvsgp_mv_m20c"]), abs(fig["dvsgp_mv_85c"]))
    for k, v in fig.items():
        digits = 5 if k.startswith(("vr_v", "vsgp_v")) else 4 if "_mhz" in k else 3
        print(f"{k} = {v:.{digits}f}")
    print(f"runs = {len(run.results)}")
    print(f"cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    spice.bench_exit(main, "line")
