"""Tests of tools/netlist_rules.py on the tiny fixture and the project netlists."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "netlist_rules.py"
FIXTURE = ROOT / "tests" / "cases" / "netlist_rules" / "tiny.spice"
PROJECT = ["hopnap", "ref_power", "ref_current", "ref_startup", "ref_trim", "ref_output"]
DRAWN = "ref_current,ref_output"

sys.path.insert(0, str(TOOL.parent))
import netlist_rules  # noqa: E402


def run(*args):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout.splitlines()


def plant(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {path.name}"
    path.write_text(text.replace(old, new))


def line_of(path, needle):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1)
                if needle in line)


def project_copy(tmp_path):
    for name in PROJECT:
        shutil.copy(ROOT / "spice" / f"{name}.spice", tmp_path)
    return [tmp_path / f"{name}.spice" for name in PROJECT]


# clean inputs

def test_fixture_is_clean():
    assert run("--drawn", "tiny_load", FIXTURE) == (0, ["netlist rules: clean"])


def test_project_netlists_are_clean():
    paths = [ROOT / "spice" / f"{name}.spice" for name in PROJECT]
    assert run("--drawn", DRAWN, *paths) == (0, ["netlist rules: clean"])


# one planted violation each, found on the line of the needle

VIOLATIONS = {
    "m_on_device": ("pd=1.42 ps=1.42 nf=1", "pd=1.42 ps=1.42 nf=1 m=2", "XN2", "XN2 sets m"),
    "mult_on_block": ("OUT tiny_load", "OUT tiny_load mult=1", "xload", "xload sets mult"),
    "missing_ad": ("ad=0.1218 as=0.1218", "as=0.1218", "XN2", "XN2 ad is missing"),
    "ad_outside_one_percent": ("ad=0.29 as=0.29 pd=2.58", "ad=0.294 as=0.29 pd=2.58", "XP1",
                               "XP1 ad is 0.294, expected 0.29"),
    "ps_on_continuation": ("PS=2.58", "PS=2.4", "XP2", "XP2 ps is 2.4"),
    "narrow_lvt": ("W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
                   "W=0.36 L=20 ad=0.1044 as=0.1044 pd=1.3 ps=1.3", "XN1", "XN1 W=0.36"),
    "internal_load_doubled": ("CWNT NT   VSS 3f", "CWNT NT   VSS 6f", "CWNT",
                              "NT carries 6 fF of wire load, expected 3 fF"),
    "port_load_of_driver": ("CWBI BIAS VSS 2.5f", "CWBI BIAS VSS 4.5f", "CWBI ",
                            "BIAS carries 4.5 fF of wire load, expected 2.5 fF"),
    "route_load_doubled": ("CWBIAS BIAS VSS 3f", "CWBIAS BIAS VSS 6f", "CWBIAS",
                           "BIAS carries 6 fF of wire load, expected 3 fF"),
    "route_load_missing": ("CWOUT  OUT  VSS 2.5e-15\n", "", "xload", "OUT carries 0 fF"),
    "internal_load_missing": ("CWNT NT   VSS 3f\n", "", "XN1", "NT carries 0 fF"),
    "route_load_on_supply": ("VSS 2.5e-15\n", "VSS 2.5e-15\nCWVDD VDD VSS 2f\n", "CWVDD",
                             "VDD carries 2 fF"),
    "load_not_to_vss": ("CWNT NT   VSS 3f", "CWNT NT   VDD 3f", "CWNT", "CWNT ends on VDD"),
    "load_in_drawn_block": (".ends tiny_load", "CWNS NS VSS 3f\n.ends tiny_load", "CWNS",
                            "NS carries 3 fF of wire load, expected 0 fF (tiny_load is drawn"),
}


@pytest.mark.parametrize("case", VIOLATIONS)
def test_planted_violation(tmp_path, case):
    old, new, needle, message = VIOLATIONS[case]
    path = tmp_path / FIXTURE.name
    shutil.copy(FIXTURE, path)
    plant(path, old, new)

    code, lines = run("--drawn", "tiny_load", path)
    assert code == 1
    assert lines[-1] == "netlist rules: 1 finding"
    assert lines[0].startswith(f"{path}:{line_of(path, needle)}: {message}")


def test_undrawn_block_without_loads():
    code, lines = run(FIXTURE)
    assert code == 1
    found = sorted((line.split(":")[1], line.split()[1]) for line in lines[:-1])
    first, last = str(line_of(FIXTURE, "XM1")), str(line_of(FIXTURE, "XM3"))
    assert found == [(first, "BIAS"), (first, "NS"), (first, "OUT"), (last, "EN")]


@pytest.mark.parametrize("name, old, new, needle", [
    ("ref_output", ".ends ref_output", "CWVG VG VSS 6.5f\n.ends ref_output", "CWVG"),
    ("ref_power", "CWSL  SLEEP  VSS 3f", "CWSL  SLEEP  VSS 6f", "CWSL"),
    ("hopnap", "CWNP        NP        VSS 3.5f", "CWNP NP VSS 7f", "CWNP"),
    ("ref_startup", "CWVH VREF_HOLD VSS 1f", "CWVH VREF_HOLD VSS 3f", "CWVH"),
])
def test_project_violation(tmp_path, name, old, new, needle):
    paths = project_copy(tmp_path)
    path = tmp_path / f"{name}.spice"
    plant(path, old, new)
    code, lines = run("--drawn", DRAWN, *paths)
    assert code == 1
    assert lines[0].startswith(f"{path}:{line_of(path, needle)}: ")
    assert lines[1:] == ["netlist rules: 1 finding"]


def test_project_block_undrawn_without_loads(tmp_path):
    code, lines = run("--drawn", "ref_output", *project_copy(tmp_path))
    assert code == 1
    assert len(lines) > 1 and all("/ref_current.spice:" in line for line in lines[:-1])


# inputs that cannot be checked, reported on the line of the needle

GARBLED = {
    "garbled_w": ("W=0.42 L=1", "W=wide L=1", "XN2"),
    "garbled_load": ("CWNT NT   VSS 3f", "CWNT NT   VSS 3fF", "CWNT"),
    "unknown_subckt": ("OUT tiny_load", "OUT tiny_lod", "xload"),
    "unknown_kit_device": ("VDD sky130_fd_pr__pfet_01v8 W=4", "VDD sky130_fd_pr__pfet_99v9 W=4",
                           "XM3"),
    "block_pin_count": ("xload VDD VSS BIAS EN OUT", "xload VDD VSS BIAS EN", "xload"),
    "resistor": (".ends tiny_load", "R1 NS VSS 1k\n.ends tiny_load", "R1"),
    "control_line": (".ends tiny_load", ".param wn=1\n.ends tiny_load", ".param"),
    "missing_ends": (".ends tiny_load", "", ".subckt tiny_load"),
    "leading_continuation": ("* tiny: two blocks under a top", "+ VDD", "+ VDD"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(tmp_path, case):
    old, new, needle = GARBLED[case]
    path = tmp_path / FIXTURE.name
    shutil.copy(FIXTURE, path)
    plant(path, old, new)

    code, lines = run("--drawn", "tiny_load", path)
    assert code == 2
    assert lines[0].startswith(f"{path}:{line_of(path, needle)}: ")
    assert lines[1:] == ["netlist rules: check incomplete"]


def test_missing_file(tmp_path):
    absent = tmp_path / "absent.spice"
    code, lines = run("--drawn", "tiny_load", FIXTURE, absent)
    assert code == 2
    assert lines[0].startswith(f"{absent}:0: cannot read file")


def test_unknown_drawn_block():
    result = subprocess.run([sys.executable, str(TOOL), "--drawn", "tiny_lod", str(FIXTURE)],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 2 and "tiny_lod" in result.stderr


@pytest.mark.parametrize("text, value", [
    ("8.5f", 8.5e-15), ("0.0035P", 3.5e-15), ("1meg", 1e6), (".42", 0.42),
])
def test_parse_value(text, value):
    assert netlist_rules.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3fF", "{wn}", "1..2"])
def test_parse_value_rejects(text):
    with pytest.raises(ValueError):
        netlist_rules.parse_value(text)


def test_mim_capacitor_takes_two_pins(tmp_path):
    paths = project_copy(tmp_path)
    path = tmp_path / "ref_output.spice"
    plant(path, "XCV1 VREF VSS sky130_fd_pr__cap_mim_m3_1", "XCV1 VREF VSS VDDA sky130_fd_pr__cap_mim_m3_1")
    code, lines = run("--drawn", DRAWN, *paths)
    assert code == 2
    assert "XCV1 has 3 pins, sky130_fd_pr__cap_mim_m3_1 takes 2" in lines[0]
