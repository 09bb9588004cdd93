"""Tests of tools/pex_report.py (`make pex`'s table): it prints only a whole table."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "pex_report.py"


def values(path, corners, f=20.0, drop=None):
    rows = ["row,where,value,unit,netlist"]
    for c in corners:
        for row, v in (("f_trim", f), ("tr_spare", 15), ("sl_spare", 3)):
            if (row, c) != drop:
                rows.append(f"{row},{c},{v},x,schematic")
        rows.append(f"tr_spare_mismatch,{c}/seed1,14,,schematic")
    rows.append("drift_typ,typ,0.1,%,schematic")
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True)


def test_whole_table(tmp_path):
    cs = ["typ", "slow", "fast", "sf", "fs"]
    out = run(values(tmp_path / "e.csv", cs, 19.9), values(tmp_path / "s.csv", cs, 20.1))
    assert out.returncode == 0, out.stderr
    assert "f_trim slow: extracted 19.9000 MHz, schematic 20.1000 MHz (TR 15 / 15, SL 3 / 3)" in out.stdout
    assert "drift_typ typ: extracted 0.1000 %" in out.stdout


def test_missing_corner_or_file_fails(tmp_path):
    cs = ["typ", "slow", "fast", "sf", "fs"]
    out = run(values(tmp_path / "e.csv", cs, drop=("f_trim", "fs")), values(tmp_path / "s.csv", cs))
    assert out.returncode != 0 and "no f_trim at fs" in out.stderr
    out = run(str(tmp_path / "none.csv"), values(tmp_path / "s.csv", cs))
    assert out.returncode != 0 and "is missing" in out.stderr
