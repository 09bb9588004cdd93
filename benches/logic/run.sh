#!/usr/bin/env bash
# logic bench (command, no corners): compiles rtl/clk_ready.sv with its bench in Icarus and checks
# that Yosys (read_slang) synthesises it. Prints the bench's "failures = N" (checks that failed) and
# "x_failures = N" (samples of an X or Z output after the first clear); any tool failure or a missing
# figure exits non-zero, so a bench that could not run is never read as zero failures.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done
iverilog -g2012 -o "$out/tb.vvp" "$root/rtl/clk_ready.sv" "$root/benches/logic/clk_ready_tb.sv"
vvp -n "$out/tb.vvp" | tee "$out/tb.log"
for fig in failures x_failures; do
  grep -Eq "^$fig = [0-9]+\$" "$out/tb.log" || { echo "logic: the bench printed no $fig line" >&2; exit 1; }
done
yosys -p "read_slang $root/rtl/clk_ready.sv; synth -top clk_ready; check -assert; stat" > "$out/synth.log"
cells=$(grep -E "^ +[0-9]+ +cells$" "$out/synth.log" | tail -1 | grep -oE "[0-9]+" | head -1 || true)
[ -n "$cells" ] && [ "$cells" -gt 0 ] || { echo "logic: yosys reported no cells" >&2; exit 1; }
echo "logic: synthesised with yosys (read_slang), $cells cells"
