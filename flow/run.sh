#!/usr/bin/env bash
# flow bench (command, no corners): places and routes the clock-ready counter rtl/clk_ready.sv with
# OpenROAD-flow-scripts on the kit's stock ihp-sg13g2 platform (flow/config.mk, flow/clk_ready.sdc),
# fills the final GDS for density (flow/fill.py), runs the platform's KLayout DRC deck on it with every
# rule on, then times the routed netlist itself with
# OpenSTA, each corner loaded alone (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C), with the extracted
# parasitics and a 5 % derate (early 0.95, late 1.05). Prints `name = number`:
#   drc_violations (detailed router's count + KLayout markers + fill clearance markers),
#   setup/hold_slack_{slow,fast}_ns, cells, area_um2, density_<layer>_pct, cpu_s.
# The flow runs afresh in $SIGNOFF_DIR (or build/flow) every time: nothing is reused. A missing tool,
# a failed step, a missing report or an unparsed line exits non-zero, never a zero or a pass.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="${SIGNOFF_DIR:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$out/orfs"
fail() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME=$flow_home"
platform="$flow_home/platforms/ihp-sg13g2"
drc_deck="$platform/drc/sg13g2_minimal.lydrc"
lib_slow="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
lib_fast="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
for f in "$drc_deck" "$lib_slow" "$lib_fast"; do [ -f "$f" ] || fail "missing $f"; done

rm -rf "$work"
mkdir -p "$work"

# 1. RTL to routed GDS (synthesis, floorplan, placement, clock tree, routing, fill, merge).
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; fail "the flow failed (log: $out/flow.log)"; }
res="$work/results/ihp-sg13g2/clk_ready/base"
logs="$work/logs/ihp-sg13g2/clk_ready/base"
for f in "$res/6_final.odb" "$res/6_final.gds" "$res/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$f" ] || fail "the flow left no $f"
done

# 2. DRC. The detailed router's own count, from its last report line ...
route_log="$logs/5_2_route.log"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
drc_route=$(grep -E 'DRT-0199\] +Number of violations = [0-9]+\.$' "$route_log" | tail -n 1 \
  | grep -oE '[0-9]+\.$' | tr -d .)
[ -n "$drc_route" ] || fail "no violation count in $route_log"
# ... then the block's density fill (flow/fill.py: Activ, GatPoly, Metal1-5 and TopMetal1-2 on the
# filler datatype; it prints the density each layer reaches) ...
filled="$out/6_final_filled.gds"
klayout -b -r "$root/flow/fill.py" -rd in_gds="$res/6_final.gds" -rd out_gds="$filled" \
  > "$out/fill.log" 2>&1 || { tail -n 20 "$out/fill.log" >&2; fail "the density fill failed"; }
[ -s "$filled" ] || fail "the density fill wrote no GDS"
dens=$(grep -E '^density_[a-z0-9]+_pct = [0-9]+\.[0-9]$' "$out/fill.log" || true)
[ "$(printf '%s\n' "$dens" | grep -c .)" -eq 9 ] || fail "no density for each of the nine layers in $out/fill.log"
echo "$dens"
# ... its clearance: no fill shape may touch, overlap or come closer than the filler rules allow to a
# drawn shape (same metal 0.42 um, TopMetal 3 um; Activ:filler 0.42 um to Activ and 1.1 um to
# GatPoly and Cont; GatPoly:filler 1.1 um to Activ, GatPoly and Cont) ...
cat > "$out/fill_check.py" <<'PYEOF'
import pya
ly = pya.Layout()
ly.read(in_gds)
top = ly.top_cell()
def reg(l, d=0):
    i = ly.find_layer(l, d)
    return pya.Region() if i is None else pya.Region(top.begin_shapes_rec(i)).merged()
checks = [(1, [(1, 0.42), (5, 1.1), (6, 1.1)]), (5, [(1, 1.1), (5, 1.1), (6, 1.1)])]
checks += [(m, [(m, 0.42)]) for m in (8, 10, 30, 50, 67)] + [(m, [(m, 3.0)]) for m in (126, 134)]
n = 0
for fl, rules in checks:
    f = reg(fl, 22)
    for dl, d in rules:
        r = reg(dl)
        n += f.interacting(r).count() + f.separation_check(r, round(d / ly.dbu)).count()
print(f"fill_markers = {n}")
PYEOF
klayout -b -r "$out/fill_check.py" -rd in_gds="$filled" > "$out/fill_check.log" 2>&1 \
  || { tail -n 20 "$out/fill_check.log" >&2; fail "the fill clearance check failed"; }
drc_fill=$(grep -E '^fill_markers = [0-9]+$' "$out/fill_check.log" | grep -oE '[0-9]+$' || true)
[ -n "$drc_fill" ] || fail "no fill clearance count in $out/fill_check.log"
# ... and the platform's KLayout deck on the filled GDS with every rule on, its density rules too.
klayout -b -rd in_gds="$filled" -rd report_file="$out/drc.lyrdb" \
  -r "$drc_deck" > "$out/drc.log" 2>&1 || { tail -n 20 "$out/drc.log" >&2; fail "KLayout DRC failed"; }
[ -s "$out/drc.lyrdb" ] || fail "KLayout DRC wrote no report"
drc_klayout=$(python3 - "$out/drc.lyrdb" <<'EOF'
import sys, xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
cats = root.find("categories")
if cats is None or len(cats) == 0:
    sys.exit("flow: the KLayout report has no rule categories")
items = root.find("items")
print(0 if items is None else len(items.findall("item")))
EOF
) || fail "the KLayout report could not be read"

# 3. Static timing, one corner loaded at a time, with the repository's SDC (its clock-gating checks
# are traced on the routed netlist) and the router's extracted parasitics.
sta_tcl="$out/sta.tcl"
cat > "$sta_tcl" <<'EOF'
read_db $env(FLOW_ODB)
read_liberty $env(FLOW_LIB)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[llength $gating_enables] < 1} { error "no clock-gating check on the clk AND" }
# every endpoint timed, but clk (a clock: its gating is the data check above)
with_output_to_variable chk { check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks }
foreach line [split $chk "\n"] {
  set line [string trim $line]
  if {$line eq "" || $line eq "clk" || [string match "Warning: There is 1 unconstrained endpoint." $line]} continue
  error "check_setup: $line"
}
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
foreach p $gating_enables { report_checks -to $p -path_delay min_max -digits 3 }
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach {kind mm} {setup max hold min} {
  set s [expr {[sta::worst_slack_cmd $mm] * 1e9}]
  if {abs($s) > 1000} { error "no $kind path timed (worst slack $s ns)" }
  puts [format "%s_slack_%s_ns = %.4f" $kind $env(FLOW_CORNER) $s]
}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n 0
set a 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller]} continue
  incr n
  set a [expr {$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
puts "cells = $n"
puts [format "area_um2 = %.1f" $a]
EOF
for corner in slow fast; do
  lib_var="lib_$corner"
  FLOW_ODB="$res/6_final.odb" FLOW_LIB="${!lib_var}" FLOW_SDC="$root/flow/clk_ready.sdc" \
  FLOW_SPEF="$res/6_final.spef" FLOW_CORNER="$corner" \
    openroad -no_init -no_splash -exit "$sta_tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log" >&2; fail "STA at $corner failed"; }
  for kind in setup hold; do
    line=$(grep -E "^${kind}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$out/sta_$corner.log" || true)
    [ -n "$line" ] || fail "no $kind slack at $corner in $out/sta_$corner.log"
    echo "$line"
  done
done
grep -E '^(cells = [0-9]+|area_um2 = [0-9.]+)$' "$out/sta_slow.log" || fail "no cell count or area"

echo "drc_route = $drc_route"
echo "drc_klayout = $drc_klayout"
echo "drc_fill = $drc_fill"
echo "drc_violations = $((drc_route + drc_klayout + drc_fill))"
# CPU of every tool this script started (flow, DRC, STA), summed.
times > "$out/times.txt"
cpu=$(tail -n 1 "$out/times.txt" | awk '{ t = 0; for (i = 1; i <= 2; i++) { split($i, p, /[ms]/); t += p[1] * 60 + p[2] } printf "%.1f", t }')
[[ "$cpu" =~ ^[0-9]+\.[0-9]$ ]] || fail "no CPU time (times: $(cat "$out/times.txt"))"
echo "cpu_s = $cpu"
