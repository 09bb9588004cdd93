"""Tests of tools/netlist_compare.py (old and new leaf netlists must match device for device)."""
import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "netlist_compare.py"

OLD = """* a header comment
.subckt cell VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR OUT MID VSS rppd w=0.5u l=10u m=1 b=0
.ends
"""


def run(tmp_path, old, new):
    (tmp_path / "old.spice").write_text(old)
    (tmp_path / "new.spice").write_text(new)
    return subprocess.run([sys.executable, str(TOOL), str(tmp_path / "old.spice"),
                           str(tmp_path / "new.spice")], capture_output=True, text=True)


def test_same_devices_in_another_order_and_layout(tmp_path):
    new = """.SUBCKT cell VDD VSS IN OUT
XR OUT MID VSS rppd b=0 m=1
+ l=10u w=0.5u
XMN OUT IN VSS VSS sg13_lv_nmos m=1 ng=1 l=0.13u w=0.5u
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
"""
    out = run(tmp_path, OLD, new)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "0 differences" in out.stdout


def test_each_difference_is_printed(tmp_path):
    new = (OLD.replace("XMN OUT IN VSS", "XMN OUT IN MID")       # a pin on another net
              .replace("w=1u", "w=2u")                            # a parameter
              .replace("rppd", "rsil")                            # a model
              .replace("VDD VSS IN OUT", "VSS VDD IN OUT")        # port order
              .replace(".ends", "XMX OUT IN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends"))  # a device
    out = run(tmp_path, OLD, new)
    assert out.returncode == 1
    lines = out.stdout.splitlines()
    assert "cell: ports vdd vss in out -> vss vdd in out" in lines
    assert "cell: xmn nets out in vss vss -> out in mid vss" in lines
    assert any(l.startswith("cell: xmp parameters") and "w=2u" in l for l in lines)
    assert "cell: xr model rppd -> rsil" in lines
    assert "cell: xmx only in new" in lines
    assert "5 differences" in out.stdout


def test_missing_device_and_cell(tmp_path):
    new = OLD.replace("XMN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n", "")
    new += ".subckt other A B\nR1 A B 1k\n.ends\n"
    out = run(tmp_path, OLD, new)
    assert out.returncode == 1
    assert "cell: xmn only in old" in out.stdout
    assert "other: only in new" in out.stdout


def test_unreadable_netlist_fails(tmp_path):
    out = run(tmp_path, OLD, OLD.replace(".ends\n", ""))
    assert out.returncode == 2
    assert "no .ends" in out.stderr
    out = run(tmp_path, OLD, OLD.replace("XMP OUT IN VDD VDD sg13_lv_pmos w=1u",
                                         "XMP OUT IN VDD w=1u VDD sg13_lv_pmos"))
    assert out.returncode == 2
