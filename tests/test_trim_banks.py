"""Tests of tools/trim_banks.py, which types the trim banks into spice/ref_output.spice."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "trim_banks.py"
NETLIST = ROOT / "spice" / "ref_output.spice"

sys.path.insert(0, str(TOOL.parent))
import trim_banks  # noqa: E402


def check(path):
    result = subprocess.run([sys.executable, str(TOOL), "--check", str(path)],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout


def test_committed_netlist_matches():
    assert check(NETLIST)[0] == 0


def test_every_code_step_is_one_unit():
    sizes = dict(trim_banks.groups())
    assert [sizes[f"B{bit}"] for bit in range(4)] == [1, 2, 4, 8]
    assert [sizes[f"T{cell}"] for cell in range(1, 8)] == [16] * 7
    assert sum(sizes.values()) == 127


def test_banks_hold_one_device_a_unit():
    lines = trim_banks.banks()
    follower = [line for line in lines if line.startswith("XF")]
    sink = [line for line in lines if line.startswith("XS") and not line.startswith(("XSF", "XSS"))]
    assert len(follower) == len(sink) == 127
    assert all(" m=" not in line for line in lines)
    assert all("nfet_01v8_lvt" in line for line in follower)
    assert all("nfet_01v8 " in line for line in sink)


def test_drifted_netlist_fails(tmp_path):
    copy = tmp_path / "ref_output.spice"
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XFT7_16 "))
    copy.write_text(text.replace(line + "\n", ""))
    code, out = check(copy)
    assert code == 1
    assert "differ" in out


def test_missing_markers_fail(tmp_path):
    copy = tmp_path / "ref_output.spice"
    copy.write_text(NETLIST.read_text().replace(trim_banks.END, "* end"))
    with pytest.raises(SystemExit, match="marker lines"):
        trim_banks.rewrite(copy.read_text())
