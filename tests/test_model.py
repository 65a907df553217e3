"""Tests of the fits, the parsers, the trim banks and steps, the kit's mismatch form and the
worst-difference pick of model/hopnap_model.py."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FIXTURES = ROOT / "tests" / "fixtures" / "model"
sys.path.insert(0, str(ROOT / "model"))
import hopnap_model as model  # noqa: E402

NETLIST = (CASES / "cells.spice").read_text()
TEMPS = np.repeat(model.TEMPERATURES, len(model.CURRENT_STEPS))
CURRENTS = np.tile([15e-9 * step for step in model.CURRENT_STEPS], len(model.TEMPERATURES))
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


def vt(temp):
    return K_OVER_Q * (temp + 273.15)


def ekv(truth, currents, temps):
    """VGS of an EKV device with Vth and n linear in temperature and Ispec as T ** alpha."""
    vth, vth_drift, n, n_drift, ispec, alpha = truth
    vth = vth + vth_drift * (temps - 27)
    n = n + n_drift * (temps - 27)
    ispec = ispec * ((temps + 273.15) / 300.15) ** alpha
    return vth + 2 * n * vt(temps) * np.log(np.exp(np.sqrt(currents / ispec)) - 1)


def canned(name, body, workdir):
    return (CASES / f"{name}.log").read_text()


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n"
                      f".include {FIXTURES / 'models_fet.spice'}\n.temp 27\n")
    monkeypatch.setattr(model, "simulate", canned)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.55", "SIGNOFF_TEMP": "27"}


# synthetic devices

@pytest.mark.parametrize("truth", [
    (0.46, -0.5e-3, 1.33, -0.8e-3, 450e-9, 0.7),
    (0.62, -0.9e-3, 1.55, 0.5e-3, 650e-9, 0.3),
])
def test_device_gives_back_its_threshold_and_slope(truth):
    vgs = ekv(truth, CURRENTS, TEMPS)
    flavour, residual = model.fit_flavour("synthetic", TEMPS, CURRENTS, vgs)
    assert flavour.vth == pytest.approx(truth[0], abs=2e-3)
    assert flavour.vth_drift == pytest.approx(truth[1], abs=0.1e-3)
    assert flavour.n == pytest.approx(truth[2], rel=0.02)
    assert flavour.n_drift == pytest.approx(truth[3], abs=0.2e-3)
    assert math.exp(flavour.log_ispec) == pytest.approx(truth[4], rel=0.1)
    assert np.max(np.abs(residual)) < 1e-6
    assert flavour.vgs(20e-9, 50.0) == pytest.approx(ekv(truth, 20e-9, 50.0), abs=1e-6)


def test_slope_is_n_vt_in_weak_inversion():
    flavour = model.Flavour((0.5, 0.0, 1.4, 0.0, math.log(1e-6), 0.0))
    assert flavour.slope(1e-12, 27.0) == pytest.approx(1.4 * vt(27.0), rel=1e-3)


def test_device_fit_that_does_not_hold_fails():
    vgs = ekv((0.46, -0.5e-3, 1.33, 0.0, 450e-9, 0.7), CURRENTS, TEMPS)
    vgs[3] += 0.02
    with pytest.raises(model.ModelError):
        model.fit_flavour("kinked", TEMPS, CURRENTS, vgs)


def test_loop_current_gives_back_its_constants():
    loop = model.LoopCurrent(model.current_groups(model.read_subckt(NETLIST, "ref_current")))
    assert loop.k == pytest.approx(8.0)
    assert loop.m == pytest.approx(1.0)
    assert loop.geometry == pytest.approx(2 * (0.5 / 60) ** 2 / (0.6 / 120))
    n_mu_cox = 90e-6
    points = []
    for supply in model.SUPPLIES:
        for temp in model.TEMPERATURES:
            current = (n_mu_cox * 2 * (0.5 / 60) ** 2 / (0.6 / 120) * (vt(temp) * math.log(8)) ** 2
                       * ((temp + model.KELVIN) / 300.15) ** -1.2 * (1 + 0.012 * (supply - 1.3)))
            points.append((supply, temp, current))
    loop.fit(points)
    assert loop.n_mu_cox == pytest.approx(n_mu_cox, rel=1e-3)
    assert loop.params[1] == pytest.approx(-1.2, abs=0.01)
    assert loop.params[2] == pytest.approx(0.012, rel=0.05)
    assert loop.current(1.55, 27.0) == pytest.approx(points[1][2] * (1 + 0.012 * 0.25), rel=1e-3)


# groups from the extracted netlist

def output(text=NETLIST, code=model.MID_CODE):
    return model.output_groups(model.read_subckt(text, "ref_output"), code)


def test_groups_follow_the_netlist():
    loop = model.current_groups(model.read_subckt(NETLIST, "ref_current"))
    pair, banks = output()
    counts = {name: len(units) for name, units in {**loop, **pair}.items()}
    assert counts == {"M1": 1, "M2": 8, "MR": 3, "MB": 6, "PD": 2, "PB": 2, "PC": 2,
                      "MF": 68, "MFK": 1, "MS": 67, "MD": 4, "SW": 11, "PO": 2, "POC": 1}
    assert model.aspect(pair["MF"]) == pytest.approx(4 * 8 / 4 + 64 * 1.2 / 7)
    assert model.aspect(pair["MS"]) == pytest.approx(4 * 2.5 / 4 + 63 * 0.45 / 15)
    assert [len(segment.units) for segment in banks["MF"].segments] == [1, 2, 4, 8] + [16] * 7
    assert [segment.line for segment in banks["MS"].segments] == [
        "B0N", "B1N", "B2N", "B3N", "T1N", "T2N", "T3N", "T4N", "T5N", "T6N", "T7N"]


def test_groups_ignore_dummies_and_device_order():
    head, rest = NETLIST.split(".subckt ref_output", 1)
    ports, body = rest.split("\n", 1)
    body, tail = body.split(".ends ref_output", 1)
    lines = body.replace("\n+", " ").strip().splitlines()
    extra = ["X990 VREF VREF VREF VREF sky130_fd_pr__nfet_01v8_lvt w=8 l=4",
             "X991 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4",
             "X992 VREF VSS VREF VREF sky130_fd_pr__nfet_01v8_lvt w=8 l=4"]
    body = "\n".join(extra + lines[::-1])
    pair, _ = output(f"{head}.subckt ref_output{ports}\n{body}\n.ends ref_output{tail}")
    assert {name: len(units) for name, units in pair.items()} == {
        "MF": 68, "MFK": 1, "MS": 67, "MD": 4, "SW": 11, "PO": 2, "POC": 1}


def test_half_mf_moves_the_group():
    fixed = re.compile(r"^(X\d+) (?:nf vg VREF|VREF vg nf) VREF (.* w=8 l=4)$", re.M)
    assert len(fixed.findall(NETLIST)) == 4
    text = fixed.sub(r"\1 VREF VREF VREF VREF \2", NETLIST, count=2)
    assert len(output(text)[0]["MF"]) == 66


@pytest.mark.parametrize("code", [0, 1, 63, 64, 65, 127])
def test_only_closed_segments_count(code):
    pair, _ = output(code=code)
    assert len(pair["MF"]) == 4 + code
    assert len(pair["MS"]) == 4 + 127 - code
    assert len(pair["SW"]) == 11
    assert {switch.gate for switch in pair["SW"]} <= model.trim_lines(code)


def test_trim_lines_decode_every_code():
    assert model.trim_lines(64) == {"T1", "T2", "T3", "T4", "B0N", "B1N", "B2N", "B3N",
                                    "T5N", "T6N", "T7N"}
    assert model.trim_lines(0) == {f"{line}N" for line in model.TRIM_LINES}
    assert model.trim_lines(127) == set(model.TRIM_LINES)
    _, banks = output()
    for code in range(128):
        assert len(banks["MF"].units(code)) == 4 + code
        assert len(banks["MS"].units(code)) == 4 + 127 - code
    for code in (-1, 128):
        with pytest.raises(model.ModelError):
            model.trim_lines(code)


def test_trim_sources_set_the_code():
    lines = model.trim_sources(64, 1.55).splitlines()
    assert "vtrim6 ntrim6 0 1.55" in lines and "vtrim5 ntrim5 0 0" in lines
    assert model.trim_alters(65, "1.3") == ["alter vtrim0 1.3"] + [
        f"alter vtrim{bit} 0" for bit in range(1, 6)] + ["alter vtrim6 1.3"]


def garble(pattern, replacement):
    text, count = re.subn(pattern, replacement, NETLIST, count=1, flags=re.M)
    assert count == 1
    return text


@pytest.mark.parametrize("pattern, replacement", [
    # a follower switch on the complement of its line
    (r"^(X\d+ \S+) T3 (\S+ VREF sky130_fd_pr__nfet_01v8 )", r"\1 T3N \2"),
    # a sink switch on a net that is no trim line
    (r"^(X\d+ \S+) T5N (\S+ VSS sky130_fd_pr__nfet_01v8 )", r"\1 SLEEP \2"),
    # a follower unit fewer in one segment
    (r"^X\d+ \S+ vg \S+ VREF sky130_fd_pr__nfet_01v8_lvt .*w=1\.2 l=7\n", ""),
    # two switches on one segment
    (r"^X\d+( \S+ T2N \S+ VSS .*)$", r"X998\1\nX999\1"),
])
def test_garbled_trim_bank_fails(pattern, replacement):
    with pytest.raises(model.ModelError):
        output(garble(pattern, replacement))


def test_missing_cell_or_group_fails():
    with pytest.raises(model.ModelError):
        model.read_subckt(NETLIST.replace(".ends ref_output", ""), "ref_output")
    with pytest.raises(model.ModelError):
        output(NETLIST.replace("nfet_01v8_lvt", "nfet_01v8"))


# trim steps

# shares of the fixed part: 2% a follower unit, 2.5% a sink unit
FOLLOWER = {line: 0.02 * model.weight(line) for line in model.TRIM_LINES}
SINK = {f"{line}N": 0.025 * model.weight(line) for line in model.TRIM_LINES}
N_VT = 0.03

# strengths by hand: SF(64) = 1 + 4 * 0.32, SS(64) = 1 + 15 * 0.025 + 3 * 0.4
KNOWN = {
    # code: VREF(code) - VREF(64) in mV
    63: -1e3 * N_VT * (math.log(2.28 / 2.26) - math.log(2.575 / 2.6)),
    65: 1e3 * N_VT * (math.log(2.30 / 2.28) - math.log(2.55 / 2.575)),
    0: 1e3 * N_VT * (math.log(1 / 2.28) - math.log(4.175 / 2.575)),
    127: 1e3 * N_VT * (math.log(3.54 / 2.28) - math.log(1 / 2.575)),
}


def known_steps_hold(shift):
    return all(1e3 * shift(FOLLOWER, SINK, N_VT, code) == pytest.approx(mv, rel=1e-9)
               for code, mv in KNOWN.items())


def test_trim_steps_of_a_known_pair():
    assert KNOWN[63] == pytest.approx(-0.55418, abs=1e-5)
    assert KNOWN[65] == pytest.approx(0.55470, abs=1e-5)
    assert (KNOWN[127] - KNOWN[0]) / 127 == pytest.approx(0.63620, abs=1e-5)
    assert model.trim_shift(FOLLOWER, SINK, N_VT, 64) == 0
    assert known_steps_hold(model.trim_shift)


@pytest.mark.parametrize("slip", [
    # banks swapped
    lambda follower, sink, n_vt, code: model.trim_shift(sink, follower, n_vt, code),
    # 2 n Vt, as in the EKV form
    lambda follower, sink, n_vt, code: model.trim_shift(follower, sink, 2 * n_vt, code),
    # the sink term added
    lambda follower, sink, n_vt, code: (model.trim_shift(follower, {}, n_vt, code)
                                        - model.trim_shift({}, sink, n_vt, code)),
])
def test_known_steps_catch_a_slip(slip):
    assert not known_steps_hold(slip)


def test_trim_steps_shrink_in_the_follower_and_grow_in_the_sink():
    only_follower = [model.trim_shift(FOLLOWER, {}, N_VT, code) for code in range(128)]
    only_sink = [model.trim_shift({}, SINK, N_VT, code) for code in range(128)]
    assert np.all(np.diff(np.diff(only_follower)) <= 1e-15)
    assert np.all(np.diff(np.diff(only_sink)) >= -1e-15)
    assert np.all(np.diff(only_follower) > 0) and np.all(np.diff(only_sink) > 0)


# the kit's mismatch form

@pytest.fixture
def forms(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n"
                      f".include {FIXTURES / 'models_fet.spice'}\n")
    return model.threshold_forms(header)


@pytest.mark.parametrize("flavour, w, l, sigma, gain", [
    # nfet_01v8 scales its draw by the size factors of its die shift
    ("nfet_01v8", 1.4, 10, 3.356e-3 / 14 ** 0.5 * 1.14159, 1.14159),
    ("nfet_01v8", 0.42, 1, 3.356e-3 / 0.42 ** 0.5 * 1.85141, 1.85141),
    # nfet_01v8_lvt and pfet_01v8 add the area term unscaled
    ("nfet_01v8_lvt", 1.4, 10, 5.456e-3 / 14 ** 0.5, 1.06596),
    ("pfet_01v8", 10, 1, 5.856e-3 / 10 ** 0.5, 1.15390),
])
def test_kit_form_of_each_flavour(forms, flavour, w, l, sigma, gain):
    assert forms[flavour].sigma(w, l) == pytest.approx(sigma, rel=1e-4)
    assert forms[flavour].shift_gain(w, l) == pytest.approx(gain, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("+ delvto = {swx_vth*(0.008", "+ delvt = {swx_vth*(0.008"),
    ("(0.008*8/l+0.992)", "(0.008*8/l^0.992)"),
    ("(0.008*8/l+0.992)", "(0.008*8/lx+0.992)"),
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor", "0*mismatch_factor"),
    (".subckt  sky130_fd_pr__nfet_01v8  d g s b", ".subckt  sky130_fd_pr__nfet_01v8x  d g s b"),
])
def test_garbled_or_missing_kit_form_fails(tmp_path, old, new):
    text = (FIXTURES / "models_fet.spice").read_text()
    assert old in text
    (tmp_path / "models_fet.spice").write_text(text.replace(old, new))
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n"
                      f".include {tmp_path / 'models_fet.spice'}\n")
    with pytest.raises(model.ModelError):
        model.threshold_forms(header).get("nfet_01v8").sigma(1.4, 10)


def test_header_without_the_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n")
    with pytest.raises(model.ModelError):
        model.threshold_forms(header)


def unit(name, flavour, w, l, **params):
    return model.Device(name, "d", "g", "s", "b", flavour, {"w": str(w), "l": str(l), **params})


def test_spread_and_skew_of_a_pair(forms):
    slow, fast = unit("X1", "nfet_01v8", 1.4, 10), unit("X2", "nfet_01v8_lvt", 1.4, 10)
    weights = [(slow, -0.5), (fast, 1.0)]
    sigma = ((0.5 * 3.356e-3 / 14 ** 0.5 * 1.14159) ** 2 + (5.456e-3 / 14 ** 0.5) ** 2) ** 0.5
    assert model.spread(weights, forms) == pytest.approx(sigma, rel=1e-4)
    assert model.skew_shift(weights, forms, 0.013, 0.0) == pytest.approx(0.5 * 1.14159 * 0.013, rel=1e-4)
    assert model.skew_shift(weights, forms, 0.0, 0.013) == pytest.approx(-1.06596 * 0.013, rel=1e-4)


def test_units_with_a_shared_draw_fail(forms):
    with pytest.raises(model.ModelError):
        model.spread([(unit("X1", "nfet_01v8", 1.4, 10, m="2"), 1.0)], forms)
    with pytest.raises(model.ModelError):
        model.spread([(unit("X1", "nfet_01v8_nokit", 1.4, 10), 1.0)], forms)


def test_block_copy_leaves_out_dummies():
    devices = model.read_subckt(NETLIST, "ref_current")
    shifts = model.Shifts("loop")
    text = model.block_copy(devices, "c", {"VDDA": "vdda", "VSS": "0"}, shifts)
    assert len(shifts.devices) == len([d for d in devices if not model.dummy(d)]) == len(devices) - 1
    assert " VSS " not in text and " cvss " not in text
    assert "vloop0 gloop0 cng 0" in text


def test_copy_body_follows_the_netlist():
    nets = {"VSS": "0", "VREF": "vref"}
    on = {body: unit("X1", "nfet_01v8_lvt", 4, 1)._replace(body=body) for body in ("VSS", "VREF", "NF")}
    assert model.body_net([on["VSS"]], nets) == "0"
    assert model.body_net([on["VREF"]], nets) == "vref"
    with pytest.raises(model.ModelError):
        model.body_net([on["NF"]], nets)
    with pytest.raises(model.ModelError):
        model.body_net([on["VSS"], on["VREF"]], nets)


# worst difference

@pytest.mark.parametrize("predicted, simulated, index", [
    ([0.1310, 0.1325, 0.1300], [0.1312, 0.1320, 0.1301], 1),
    ([0.1300, 0.1325, 0.1310], [0.1301, 0.1320, 0.1312], 1),
    ([0.1320, 0.1312], [0.1325, 0.1310], 0),
    ([0.1312, 0.1320], [0.1310, 0.1325], 1),
])
def test_worst_difference_in_both_orders(predicted, simulated, index):
    worst, at = model.worst_difference(predicted, simulated)
    assert at == index
    assert worst == pytest.approx(0.0005)


def test_worst_difference_of_unequal_lists_fails():
    with pytest.raises(model.ModelError):
        model.worst_difference([0.131, 0.132], [0.131])


# simulation output

def test_canned_run_gives_the_figures(environment):
    lines = []
    figures = model.run(environment, out=lines.append)
    assert figures["vref_error_mv"] == pytest.approx(0.1071, abs=0.002)
    assert figures["i0_simulated_na"] == pytest.approx(15.952, rel=1e-4)
    assert figures["i0_formula_na"] == pytest.approx(15.95, rel=0.005)
    assert figures["vref_model_mv"] == pytest.approx(142.83, abs=0.05)
    assert figures["sensitivity_mf"] == pytest.approx(-0.9837, abs=1e-3)
    assert figures["sensitivity_ms"] == pytest.approx(0.8035, abs=1e-3)
    assert figures["mismatch_sigma_mv"] == pytest.approx(1.506, abs=0.005)
    assert figures["mismatch_sigma_over_mean_pct"] == pytest.approx(1.054, abs=0.005)
    assert figures["vref_skew_up_macro_mv"] == pytest.approx(172.319)
    assert figures["vref_skew_down_model_mv"] == pytest.approx(113.16, abs=0.05)
    assert figures["vref_skew_error_mv"] == pytest.approx(0.174, abs=0.005)
    assert figures["trim_step_mv"] == pytest.approx(0.6191, abs=5e-4)
    assert figures["trim_step_block_mv"] == pytest.approx((183.355966 - 103.589594) / 127, abs=1e-9)
    assert figures["trim_range_low_pct"] == pytest.approx(-27.02, abs=0.05)
    assert figures["trim_range_high_pct"] == pytest.approx(28.03, abs=0.05)
    assert figures["trim_step_error_skew_zero_pct"] == pytest.approx(2.395, abs=0.01)
    assert figures["trim_step_error_pct"] == pytest.approx(4.554, abs=0.01)
    assert figures["dotnoise_estimate_0p1_10hz_uv_rms"] == pytest.approx(8.86785)
    assert len(lines) == 8 + 3 * len(model.TRIM_CODES)


def test_mismatch_follows_each_sensitivity(environment, monkeypatch):
    def doubled(name, body, workdir):
        text = canned(name, body, workdir)
        return text.replace("output: 78 0.118669", "output: 78 0.237338") if name == "devices" else text

    base = model.run(environment, out=lambda line: None)
    monkeypatch.setattr(model, "simulate", doubled)
    figures = model.run(environment, out=lambda line: None)
    unit = 0.118669 * 5.456 / 32 ** 0.5
    assert figures["mismatch_sigma_mv"] ** 2 - base["mismatch_sigma_mv"] ** 2 == pytest.approx(
        3 * unit ** 2, rel=1e-3)


@pytest.mark.parametrize("name, old, new", [
    ("macro", "macro: 1.8 70.0 0.142909\n", ""),
    ("macro", "0.142909", "0.1429.09"),
    ("macro", "noise: 1 5.11659E-05", "noise: 1"),
    ("macro", "skew: 1 0.113115\n", ""),
    ("macro", "skew: 1", "skew: 0"),
    ("current", "current: 1.55 27.0 1.5952E-08\n", ""),
    ("current", "1.5952E-08", "nan"),
    ("current", "current: 1.55 27.0", "current: 1.3 27.0"),
    ("current", "bias: 1.55 27.0 0.466571 ", "bias: 1.55 27.0 "),
    ("macro", "macro: 1.8 70.0", "macro: 1.8 27.0"),
    ("devices", "device: 70.0", "Error: no such vector vms\ndevice: 70.0"),
    ("devices", "output: 8 -0.00705054\n", ""),
    ("devices", "output_current: 438795", "output_current: 438.795.0"),
    ("loop", "loop: 5 ", "loop: 50 "),
    ("loop", "loop_current: 1.5952E-08", "loop_current: 1.2E-13"),
    ("strengths", "strength: 1 3 5.47886E-10\n", ""),
    ("strengths", "strength: 2 0 ", "strength: 1 0 "),
    ("strengths", "strength: 0 0 8.28098E-09", "strength: 0 0 -8.28098E-09"),
    ("strengths", "strength: 1 3 ", "strength: 1 3.5 "),
    ("trim", "trim: 0 64 142 537106\n", ""),
    ("trim", "trim: 2 127 ", "trim: 2 126 "),
    ("trim", "trim: 0 65 143 100564", "trim: 0 65 143.100564"),
    ("trim", "trim: 1 16 144 559640", "trim: 1 16 144 5596A0"),
])
def test_missing_or_garbled_output_fails(environment, monkeypatch, name, old, new):
    def broken(deck, body, workdir):
        text = canned(deck, body, workdir)
        return text.replace(old, new) if deck == name else text

    assert old in (CASES / f"{name}.log").read_text()
    monkeypatch.setattr(model, "simulate", broken)
    with pytest.raises(model.ModelError):
        model.run(environment, out=lambda line: None)


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.simulate("macro", "v1 a 0 1", tmp_path)


def test_command_exits_non_zero_without_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.55")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main() == 1
