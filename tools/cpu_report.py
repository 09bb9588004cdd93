"""CPU seconds per bench of a signoff run, from the logs it leaves: ngspice's analysis time (one
thread) for decks, and the cpu_s that the command benches print (the CPU of all their ngspice runs,
failed ones too; older logs: runs x cpu_s_per_run). The reruns of each planted fault
(FOLDER/faults/NAME/run/spec) count too, under FOLDER/fault NAME/BENCH: they are CI's CPU as well."""
import re
import sys
from collections import defaultdict
from pathlib import Path


def main(*outs):
    """CPU per bench of each signoff run folder given, then the sum over all of them."""
    cpu, runs = defaultdict(float), defaultdict(int)
    for out in outs:
        spec = Path(out) / "spec"
        if not spec.is_dir():
            print(f"cpu_report: {spec} not found", file=sys.stderr)
            return 1
        tag = Path(out).name
        trees = [(tag, spec)]
        faults = Path(out) / "faults"
        if faults.is_dir():
            trees += [(f"{tag}/fault {f.name}", f / "run" / "spec") for f in sorted(faults.iterdir())
                      if (f / "run" / "spec").is_dir()]
        benches = [(t, b) for t, sp in trees for b in sorted(p for p in sp.iterdir() if p.is_dir())]
        for t, bench in benches:
            key = f"{t}/{bench.name}"
            for point in bench.iterdir():
                for log in point.glob("*.log"):
                    text = log.read_text(errors="replace")
                    for x in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text):
                        cpu[key] += float(x)
                    total = re.findall(r"(?m)^cpu_s = ([0-9.eE+-]+)", text)
                    n = re.findall(r"(?m)^runs = (\d+)", text)
                    per = re.findall(r"(?m)^cpu_s_per_run = ([0-9.eE+-]+)", text)
                    if total:
                        cpu[key] += float(total[-1])
                    elif n and per:
                        cpu[key] += int(n[-1]) * float(per[-1])
                runs[key] += 1
    if not runs:
        print(f"cpu_report: no bench runs under {', '.join(map(str, outs))}", file=sys.stderr)
        return 1
    for name in sorted(runs):
        print(f"ci: bench {name}: {runs[name]} corner/sample runs, {cpu[name]:.0f} s CPU")
    # the figure that CI's budget holds (at most 7,200 s over all benches: two cores in an hour)
    print(f"ci: CPU seconds summed over all benches = {sum(cpu.values()):.0f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: cpu_report.py SIGNOFF_RUN_FOLDER [...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
