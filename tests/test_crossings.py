"""Tests of the output parser and report of tools/crossings.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

TC = (ROOT / "tests" / "cases" / "crossings" / "tc_ff_1v3_70c.txt").read_text()
CORNER = {"name": "ff_1v3_70c", "process": "ff", "vdd": 1.3, "temp": 70}


def test_figures_rows_and_view():
    figures, rows, view = crossings.parse_run("tc", "ff_1v3_70c", TC)
    assert figures["tc_ppm"] == pytest.approx(15.457)
    assert figures["vref_v"] == pytest.approx(0.13513)
    assert rows == [("temperature_coefficient", True, rows[0][2])]
    assert view.startswith("Schematic of ref_power")


def test_missed_row():
    _, rows, _ = crossings.parse_run("tc", "ff_1v3_70c", TC.replace(", met on", ", missed on"))
    assert rows[0][:2] == ("temperature_coefficient", False)


@pytest.mark.parametrize("old, new", [
    ("tc_ppm=15.457", "tc_ppm=15.4.57"),
    ("tc ff_1v3_70c", "tc ss_1v8_0c"),
    ("Not a sign-off.", "Sign-off."),
    ("tc ff_1v3_70c", "wake ff_1v3_70c"),
])
def test_garbled_or_missing_output_fails(old, new):
    with pytest.raises(crossings.RunError):
        crossings.parse_run("tc", "ff_1v3_70c", TC.replace(old, new))


def test_second_run_of_the_same_bench_fails():
    first = next(line for line in TC.splitlines() if line.startswith("tc ff_1v3_70c"))
    with pytest.raises(crossings.RunError, match="more than one run"):
        crossings.parse_run("tc", "ff_1v3_70c", TC.replace(first, first + "\n" + first.replace("tc ff_1v3_70c", "tc ff_1v3_70c dsvt=13.0")))


def test_report_lists_misses_and_failures():
    missed = crossings.parse_run("tc", "ff_1v3_70c", TC.replace(", met on", ", missed on"))
    text = crossings.report([CORNER], {("tc", "ff_1v3_70c"): missed},
                            ["wake at ff_1v3_70c: exit 1"], missed[2], "today")
    assert "| ff_1v3_70c (ff, 1.3 V, 70 C) | 0.1351 | 0.1351 | 0.135 | 0.135 | 15.46 |" in text
    assert "| ff_1v3_70c (ff, 1.3 V, 70 C) | run failed |" in text.split("## wake")[1]
    assert "- temperature_coefficient at ff_1v3_70c:" in text
    assert "- wake at ff_1v3_70c: exit 1" in text
    assert "| ff_1v3_70c (ff, 1.3 V, 70 C) | run failed |" not in text.split("## tc")[1].split("## psrr")[0]
