"""Tests of tools/netlist_rules.py on the tiny fixture and the real netlists."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "netlist_rules.py"
CASES = ROOT / "tests" / "cases" / "netlist_rules"
FIXTURE = ["tiny_top.spice", "tiny_bias.spice", "tiny_load.spice"]
TOP, BIAS, LOAD = FIXTURE
PROJECT = ["hopnap", "ref_power", "ref_current", "ref_startup", "ref_output"]

sys.path.insert(0, str(TOOL.parent))
import netlist_rules  # noqa: E402


def build(tmp_path, edits=()):
    """Copies the fixture into tmp_path, replacing each (file, old, new) once."""
    texts = {name: (CASES / name).read_text() for name in FIXTURE}
    for name, old, new in edits:
        assert texts[name].count(old) == 1, f"{old!r} must occur once in {name}"
        texts[name] = texts[name].replace(old, new)
    paths = []
    for name in FIXTURE:
        path = tmp_path / name
        path.write_text(texts[name])
        paths.append(str(path))
    return paths, texts


def line_of(text, name):
    """Returns the line number of the element called name."""
    return next(n for n, line in enumerate(text.splitlines(), 1)
                if line.split()[:1] == [name])


def located(findings):
    return [(Path(f.path).name, f.line, f.rule) for f in findings]


def run_tool(paths):
    return subprocess.run([sys.executable, str(TOOL), *map(str, paths)],
                          capture_output=True, text=True, timeout=30)


# clean inputs

def test_fixture_is_clean():
    result = run_tool([CASES / name for name in FIXTURE])
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["netlist rules: clean"]


def test_project_netlists_are_clean():
    result = run_tool([ROOT / "spice" / f"{name}.spice" for name in PROJECT])
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "netlist rules: clean"


@pytest.mark.parametrize("name, old, new, expected", [
    ("ref_current", "CWNG  NG  VSS 8.5f", "CWNG  NG  VSS 9f", ("ref_current", "CWNG")),
    ("ref_startup", "CWNP NP VSS 1f", "CWNP NP VSS 3f", ("hopnap", "xcurrent")),
])
def test_project_netlists_are_read(tmp_path, name, old, new, expected):
    for cell in PROJECT:
        shutil.copy(ROOT / "spice" / f"{cell}.spice", tmp_path)
    path = tmp_path / f"{name}.spice"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))

    findings = netlist_rules.check([str(tmp_path / f"{cell}.spice") for cell in PROJECT])
    cell, element = expected
    line = line_of((tmp_path / f"{cell}.spice").read_text(), element)
    assert located(findings) == [(f"{cell}.spice", line, "rule 5")]


@pytest.mark.parametrize("edit", [
    # top port, so either load is accepted
    ("tiny_load.spice", "CWEN EN   VSS 0.5f", "CWEN EN   VSS 2.5f"),
    ("tiny_load.spice", "CWOU OUT  VSS 3f", "CWOU OUT  VSS 1f"),
    # inside the 1% tolerance
    ("tiny_bias.spice", "ad=0.29 as=0.29 pd=2.58", "ad=0.292 as=0.29 pd=2.58"),
    ("tiny_bias.spice", "CWNT NT   VSS 3.5f", "CWNT NT   VSS 3.53f"),
    # other spellings of the same value
    ("tiny_bias.spice", "CWNT NT   VSS 3.5f", "CWNT NT   VSS 0.0035p"),
    ("tiny_bias.spice", "CWNT NT   VSS 3.5f", "CWNT nt   vss 3.5e-15"),
])
def test_accepted_variants(tmp_path, edit):
    paths, _ = build(tmp_path, [edit])
    assert netlist_rules.check(paths) == []


# one violation each

VIOLATIONS = {
    "multiplier": (
        [(BIAS, "pd=1.42 ps=1.42 nf=1", "pd=1.42 ps=1.42 nf=1 m=2")],
        [(BIAS, "XN2", "rule 2")]),
    "mult_on_block": (
        [(TOP, "OUT tiny_load", "OUT tiny_load mult=1")],
        [(TOP, "xload", "rule 2")]),
    "missing_ad": (
        [(BIAS, "ad=0.1218 as=0.1218", "as=0.1218")],
        [(BIAS, "XN2", "rule 3")]),
    "ad_double_length": (
        [(LOAD, "W=4 L=0.5 ad=1.16", "W=4 L=0.5 ad=2.32")],
        [(LOAD, "XM3", "rule 3")]),
    "ad_outside_tolerance": (
        [(BIAS, "ad=0.29 as=0.29 pd=2.58", "ad=0.294 as=0.29 pd=2.58")],
        [(BIAS, "XP1", "rule 3")]),
    "ps_on_continuation": (
        [(BIAS, "PS=2.58", "PS=2.4")],
        [(BIAS, "XP2", "rule 3")]),
    "long_l": (
        [(LOAD, "XM2 NS  BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4",
          "XM2 NS  BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=40")],
        [(LOAD, "XM2", "rule 4")]),
    "narrow_lvt": (
        [(BIAS, "W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
          "W=0.36 L=20 ad=0.1044 as=0.1044 pd=1.3 ps=1.3")],
        [(BIAS, "XN1", "rule 4")]),
    "voltage_source": (
        [(BIAS, "* wire loads", "VBAD BIAS VSS 0.9\n* wire loads")],
        [(BIAS, "VBAD", "rule 1")]),
    "resistor": (
        [(LOAD, "* wire loads", "R1 NS VSS 1k\n* wire loads")],
        [(LOAD, "R1", "rule 1")]),
    "plain_capacitor": (
        [(BIAS, "* wire loads", "C1 NT VSS 1f\n* wire loads")],
        [(BIAS, "C1", "rule 1")]),
    "wire_load_not_to_vss": (
        [(LOAD, "CWNS NS   VSS 3f", "CWNS NS   VDD 3f")],
        [(LOAD, "CWNS", "rule 1")]),
    "foreign_device": (
        [(BIAS, "* wire loads",
          "XBAD BIAS EN VSS VSS nokit__nfet_01v8 W=0.42 L=1\n* wire loads")],
        [(BIAS, "XBAD", "rule 1")]),
    "device_in_top": (
        [(TOP, ".ends tiny", "XM9 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 "
          "ad=0.29 as=0.29 pd=2.58 ps=2.58\n.ends tiny")],
        [(TOP, "XM9", "rule 1")]),
    "wire_load_in_top": (
        [(TOP, ".ends tiny", "CWTOP BIAS VSS 1f\n.ends tiny")],
        [(TOP, "CWTOP", "rule 1")]),
    "load_one_ff_per_terminal": (
        [(BIAS, "CWNT NT   VSS 3.5f", "CWNT NT   VSS 5f")],
        [(BIAS, "CWNT", "rule 5")]),
    "load_without_base": (
        [(BIAS, "CWNT NT   VSS 3.5f", "CWNT NT   VSS 1.5f")],
        [(BIAS, "CWNT", "rule 5")]),
    "load_missing_cap_pin": (
        [(BIAS, "CWNT NT   VSS 3.5f", "CWNT NT   VSS 3f")],
        [(BIAS, "CWNT", "rule 5")]),
    "missing_internal_load": (
        [(LOAD, "CWNS NS   VSS 3f\n", "")],
        [(LOAD, "XM1", "rule 5")]),
    "two_internal_loads": (
        [(LOAD, "CWNS NS   VSS 3f", "CWNS NS   VSS 3f\nCWNS2 NS VSS 3f")],
        [(LOAD, "CWNS2", "rule 5")]),
    "load_on_unused_net": (
        [(LOAD, "CWNS NS   VSS 3f", "CWNS NS   VSS 3f\nCWNX NX VSS 2f")],
        [(LOAD, "CWNX", "rule 5")]),
    "port_load_wrong": (
        [(LOAD, "CWBI BIAS VSS 1f", "CWBI BIAS VSS 2f")],
        [(LOAD, "CWBI", "rule 5")]),
    "port_load_missing": (
        [(LOAD, "CWEN EN   VSS 0.5f\n", "")],
        [(LOAD, "XM3", "rule 5")]),
    "shared_net_driven_twice": (
        [(LOAD, "CWBI BIAS VSS 1f", "CWBI BIAS VSS 3f")],
        [(TOP, "xbias", "rule 5")]),
    "shared_net_driven_nowhere": (
        [(BIAS, "CWBI BIAS VSS 4.5f", "CWBI BIAS VSS 2.5f")],
        [(TOP, "xbias", "rule 5")]),
}


@pytest.mark.parametrize("case", VIOLATIONS, ids=list(VIOLATIONS))
def test_single_violation(tmp_path, case):
    edits, expected = VIOLATIONS[case]
    paths, texts = build(tmp_path, edits)
    want = [(name, line_of(texts[name], needle), rule) for name, needle, rule in expected]
    assert located(netlist_rules.check(paths)) == want


def test_violation_output(tmp_path):
    paths, texts = build(tmp_path, [(BIAS, "pd=1.42 ps=1.42 nf=1", "pd=1.42 ps=1.42 nf=1 m=2")])
    result = run_tool(paths)
    assert result.returncode == 1
    line = line_of(texts[BIAS], "XN2")
    assert result.stdout.splitlines() == [
        f"{paths[1]}:{line}: rule 2: XN2 has m=2",
        "netlist rules: 1 violation",
    ]


def test_wire_load_message(tmp_path):
    paths, _ = build(tmp_path, [(BIAS, "CWNT NT   VSS 3.5f", "CWNT NT   VSS 5f")])
    [finding] = netlist_rules.check(paths)
    assert finding.message == ("CWNT on NT is 5 fF, expected 3.5 fF "
                               "(2 fF + 0.5 fF x 3 terminals)")


# inputs the check cannot decide

GARBLED = {
    "unterminated_subckt": [(LOAD, ".ends tiny_load", "")],
    "stray_ends": [(LOAD, "* wire loads", ".ends\n* wire loads")],
    "nested_subckt": [(LOAD, "* wire loads", ".subckt inner A\n* wire loads")],
    "truncated_instance": [(LOAD, "XM3 OUT EN   VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 "
                            "ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1", "XM3 OUT EN VDD")],
    "too_few_nodes": [(LOAD, "XM3 OUT EN   VDD VDD", "XM3 OUT EN VDD")],
    "non_numeric_w": [(BIAS, "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42",
                       "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=wide")],
    "expression_w": [(BIAS, "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42",
                      "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W={wn}")],
    "scaled_w": [(BIAS, "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42",
                  "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42u")],
    "missing_w": [(BIAS, "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 ",
                   "XN2 NT   EN VSS VSS sky130_fd_pr__nfet_01v8 ")],
    "non_numeric_load": [(LOAD, "CWNS NS   VSS 3f", "CWNS NS   VSS 3fF")],
    "unknown_block": [(TOP, "OUT tiny_load", "OUT tiny_lod")],
    "unknown_kit_device": [(LOAD, "XM3 OUT EN   VDD VDD sky130_fd_pr__pfet_01v8 ",
                            "XM3 OUT EN   VDD VDD sky130_fd_pr__pfet_99v9 ")],
    "block_port_count": [(TOP, "xload VDD VSS BIAS EN OUT", "xload VDD VSS BIAS EN")],
    "control_line": [(BIAS, "* wire loads", ".param wn=1\n* wire loads")],
    "leading_continuation": [(TOP, "* tiny: two-block top for the netlist rule tests",
                              "+ VDD")],
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_input_fails(tmp_path, case):
    paths, _ = build(tmp_path, GARBLED[case])
    findings = netlist_rules.check(paths)
    assert findings and all(f.rule == "error" for f in findings)
    assert netlist_rules.main(paths) == 1


def test_error_output(tmp_path):
    paths, texts = build(tmp_path, [(LOAD, ".ends tiny_load", "")])
    result = run_tool(paths)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"{paths[2]}:{line_of(texts[LOAD], '.subckt')}: error: .subckt tiny_load has no .ends",
        "netlist rules: incomplete, 1 error, 0 violations",
    ]


def test_missing_file(tmp_path):
    paths, _ = build(tmp_path)
    paths[2] = str(tmp_path / "absent.spice")
    result = run_tool(paths)
    assert result.returncode == 1
    assert "absent.spice: error: cannot read file" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("netlist rules: incomplete")


def test_empty_block_file(tmp_path):
    paths, _ = build(tmp_path)
    Path(paths[2]).write_text("* nothing here\n")
    assert netlist_rules.main(paths) == 1


def test_no_arguments():
    assert run_tool([]).returncode == 1


@pytest.mark.parametrize("text, value", [
    ("8.5f", 8.5e-15), ("3F", 3e-15), ("0.5f", 0.5e-15), ("2p", 2e-12),
    ("1n", 1e-9), ("4u", 4e-6), ("2.5m", 2.5e-3), ("1meg", 1e6), ("1.5e-15", 1.5e-15),
    ("20", 20.0), (".42", 0.42),
])
def test_parse_value(text, value):
    assert netlist_rules.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["wide", "3fF", "{wn}", "1..2", ""])
def test_parse_value_rejects(text):
    with pytest.raises(ValueError):
        netlist_rules.parse_value(text)
