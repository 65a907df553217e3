#!/usr/bin/env python3
"""Model of hopnap's VREF against temperature and supply, with its mismatch spread and noise.

We fit Oguey's formula to I0 of ref_current alone, and an EKV law to each device of the
threshold pair, simulated in place in a copy of the output branch. VREF = VGS(MS) - VGS(MF)
then follows at 0, 27 and 70 C and at 1.3 and 1.8 V, and is compared with the whole macro
at the same points. Every bench device is copied from the extracted netlists of ref_current
and ref_output, so the model follows the drawn blocks, and the macro itself is never fitted.
The mismatch spread follows the kit's own threshold form, weighted by VREF's sensitivity
to each device, which .sens finds in copies of the drawn blocks. The same sensitivities
predict VREF at the die-to-die threshold skews of the two nfet flavours, and the output
noise is a .noise estimate of the macro.

The macro runs at the mid trim code, 64, so MF and MS count their fixed units and the trim
segments that are switched on there. VREF against the code follows from the strength of
each segment, simulated in copies at the run's corner, and its steps are compared with
ref_output itself, driven at a few codes through the macro's decoder.
"""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_pr__"
VOLTS_PER_KELVIN = 8.617333262e-5
KELVIN = 273.15
T_NOMINAL = 27.0

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.3, 1.8)
CURRENT_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0)
NOISE_BANDS = (("0p1_10hz", 0.1, 10.0), ("10hz_100khz", 10.0, 1e5))

# die-to-die skews (dsvt, dlvt) in mV, three sigma of the flavours' difference
SKEWS = (("up", 13.0, -13.0), ("down", -13.0, 13.0))
TRIM_SKEWS = (("zero", 0.0, 0.0),) + SKEWS
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
SKEW_PARAMETERS = {flavour: f"sw_vth0_{KIT}{flavour}_mc" for flavour in FLAVOURS[:2]}
LOOP_NODES = ("ng", "nb", "np", "vpc")

# trim code and the lines of ref_trim
TRIM_BITS = 7
MID_CODE = 64
TOP_CODE = 2 ** TRIM_BITS - 1
TRIM_CODES = (1, 16, 48, 64, 65, 80, 112, 127)
BINARY_LINES = ("B0", "B1", "B2", "B3")
THERMOMETER_LINES = ("T1", "T2", "T3", "T4", "T5", "T6", "T7")
TRIM_LINES = BINARY_LINES + THERMOMETER_LINES

# fit limits
FORMULA_TOLERANCE_PCT = 2.0
DEVICE_TOLERANCE = 2e-3
LIVE_TOLERANCE = 0.02

Device = namedtuple("Device", "name drain gate source body model params")
Segment = namedtuple("Segment", "line switch units")


class ModelError(Exception):
    """A simulation, a fit or a netlist that the model cannot use."""


def thermal_voltage(temp):
    return VOLTS_PER_KELVIN * (temp + KELVIN)


# extracted netlists

def read_subckt(text, cell):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices, inside = [], False
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif tokens[0].lower() == ".ends":
            if inside:
                return devices
        elif inside and tokens[0][0] in "Xx" and len(tokens) >= 6 and tokens[5].startswith(KIT):
            params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
            devices.append(Device(tokens[0], *tokens[1:5], tokens[5][len(KIT):], params))
    raise ModelError(f"no complete subcircuit {cell} in the netlist")


def size(device):
    try:
        return float(device.params["w"]), float(device.params["l"])
    except (KeyError, ValueError):
        raise ModelError(f"{device.name} has no readable w and l") from None


def aspect(units):
    """W/L of parallel units."""
    return sum(w / l for w, l in map(size, units))


def series_aspect(units):
    """W/L of a stack of series units."""
    return 1 / sum(l / w for w, l in map(size, units))


def ends(device):
    return {device.drain, device.source}


def dummy(device):
    return device.drain == device.gate == device.source


def pick(devices, what, test):
    units = [d for d in devices if test(d)]
    if not units:
        raise ModelError(f"no {what} in the extracted netlist")
    return units


def chain(devices, gate, start, stop="VSS"):
    """Series units on one gate, from net start down to net stop."""
    units, net = [], start
    while net != stop:
        step = [d for d in devices if d.gate == gate and net in ends(d) and d not in units]
        if len(step) != 1:
            raise ModelError(f"no single stack on {gate} from {start} to {stop}")
        units.append(step[0])
        net = (ends(step[0]) - {net}).pop()
    return units


def current_groups(devices):
    nfet = [d for d in devices if d.model == "nfet_01v8"]
    pfet = [d for d in devices if d.model == "pfet_01v8"]
    m2 = pick(nfet, "M2", lambda d: d.gate == "NG" and not ends(d) & {"NG", "VSS"})
    stacks = []
    for net in {n for d in m2 for n in ends(d)}:
        try:
            stacks.append(chain(nfet, "NB", net))
        except ModelError:
            pass
    if len(stacks) != 1:
        raise ModelError("M2 does not meet exactly one stack on NB")

    def leg(load):
        cascode = pick(pfet, f"cascode into {load}", lambda d: d.gate == "VPC" and load in ends(d))
        top = ends(cascode[0]) - {load}
        return pick(pfet, f"mirror units into {load}",
                    lambda d: d.gate == "NP" and ends(d) == top | {"VDDA"})

    return {
        "M1": pick(nfet, "M1", lambda d: d.gate == "NG" and ends(d) == {"NG", "VSS"}),
        "M2": m2,
        "MR": stacks[0],
        "MB": chain(nfet, "NB", "NB"),
        "PD": pick(pfet, "PD", lambda d: d.gate == "NP" and ends(d) == {"NP", "VDDA"}),
        "PB": leg("NG"),
        "PC": leg("NB"),
    }


def trim_lines(code):
    """The lines of ref_trim that are high at a code, complements included.

    TRIM[3:0] drive B0 to B3 as they are, and TRIM[6:4] the thermometer, where Tk is high
    while TRIM[6:4] >= k.
    """
    if not 0 <= code <= TOP_CODE:
        raise ModelError(f"no trim code {code}")
    high = {line for bit, line in enumerate(BINARY_LINES) if code >> bit & 1}
    high |= {line for cell, line in enumerate(THERMOMETER_LINES, 1) if code >> len(BINARY_LINES) >= cell}
    return high | {f"{line}N" for line in TRIM_LINES if line not in high}


def weight(line):
    """Units of the segment on a line or on its complement: 2 ** k on Bk, 16 on every Tk."""
    base = line[:2]
    return 2 ** (BINARY_LINES.index(base) if base in BINARY_LINES else len(BINARY_LINES))


class Bank:
    """The fixed units of one side of the threshold pair and the trim segments beside them.

    Each segment is a group of units on a node of its own, switched to the fixed units'
    net by one nfet whose gate is a line of ref_trim.
    """

    def __init__(self, name, fixed, segments, lines):
        found = sorted(segment.line for segment in segments)
        if found != sorted(lines):
            raise ModelError(f"{name} bank: segments on {', '.join(found) or 'no line'}, "
                             f"not one on each of {', '.join(lines)}")
        for segment in segments:
            if len(segment.units) != weight(segment.line):
                raise ModelError(f"{name} bank: {len(segment.units)} units on {segment.line}, "
                                 f"not {weight(segment.line)}")
        self.name, self.fixed = name, fixed
        self.segments = sorted(segments, key=lambda segment: lines.index(segment.line))

    def on(self, code):
        high = trim_lines(code)
        return [segment for segment in self.segments if segment.line in high]

    def units(self, code):
        return self.fixed + [unit for segment in self.on(code) for unit in segment.units]

    def switches(self, code):
        return [segment.switch for segment in self.on(code)]


def segments(devices, model, gate, outer, lines):
    """Trim segments: units of one model on gate, from VREF to a node that one switch on a
    line joins to net outer."""
    nodes = {}
    for d in devices:
        if d.model == model and d.gate == gate and "VREF" in ends(d) and len(ends(d)) == 2:
            node = (ends(d) - {"VREF"}).pop()
            if node != outer:
                nodes.setdefault(node, []).append(d)
    found = []
    for node, units in nodes.items():
        switch = [d for d in devices if d.model == "nfet_01v8" and ends(d) == {node, outer}]
        if len(switch) != 1 or switch[0].gate not in lines:
            raise ModelError(f"trim units on {node} have no single switch to {outer} on a trim line")
        found.append(Segment(switch[0].gate, switch[0], units))
    return found


def output_groups(devices, code=MID_CODE):
    """The output branch's groups with the trim at a code, and the two trim banks.

    MF and MS count their fixed units and the units of the segments that are switched on,
    since a segment behind an open switch carries no current.
    """
    mfk = pick(devices, "MFK", lambda d: d.model == "nfet_01v8_lvt" and d.gate == "NB")
    cascoded = {n for d in mfk for n in ends(d)} - {"VDDA"}
    if len(cascoded) != 1:
        raise ModelError("MFK's units do not share one net under VDDA")
    nf = cascoded.pop()
    mf = pick(devices, "MF", lambda d: d.model == "nfet_01v8_lvt" and ends(d) == {nf, "VREF"}
              and d.gate not in ends(d))
    gates = {d.gate for d in mf}
    if len(gates) != 1:
        raise ModelError("MF's units do not share one gate")
    vg = gates.pop()
    nfet = [d for d in devices if d.model == "nfet_01v8" and d.gate == vg]
    pfet = [d for d in devices if d.model == "pfet_01v8"]
    complements = [f"{line}N" for line in TRIM_LINES]
    banks = {
        "MF": Bank("follower", mf, segments(devices, "nfet_01v8_lvt", vg, nf, TRIM_LINES), TRIM_LINES),
        "MS": Bank("sink", pick(nfet, "MS", lambda d: ends(d) == {"VREF", "VSS"}),
                   segments(devices, "nfet_01v8", vg, "VSS", complements), complements),
    }
    groups = {
        "MF": banks["MF"].units(code),
        "MFK": mfk,
        "MS": banks["MS"].units(code),
        "MD": pick(nfet, "MD", lambda d: ends(d) == {vg, "VSS"}),
        "SW": banks["MF"].switches(code) + banks["MS"].switches(code),
        "PO": pick(pfet, "PO", lambda d: d.gate == "NP"),
        "POC": pick(pfet, "POC", lambda d: d.gate == "VPC"),
    }
    return groups, banks


# decks

class Shifts:
    """0 V sources in front of the gates of copied devices. Their .sens results are the
    deck's output against each device's gate, the negative of its threshold sensitivity."""

    def __init__(self, tag):
        self.tag, self.devices = tag, []

    def gate(self, device, net):
        index = len(self.devices)
        self.devices.append(device)
        return f"g{self.tag}{index}", f"v{self.tag}{index} g{self.tag}{index} {net} 0"

    def echoes(self, label=None):
        return [f'echo "{label or self.tag}: {index} $&v{self.tag}{index}"'
                for index in range(len(self.devices))]


def body_net(units, nets):
    """The copy's net for the one body that the units share in the extracted netlist."""
    bodies = {d.body for d in units}
    if len(bodies) != 1 or not bodies <= nets.keys():
        raise ModelError(f"{', '.join(d.name for d in units)}: body on {', '.join(sorted(bodies))}, "
                         f"not one of {', '.join(nets)}")
    return nets[bodies.pop()]


def copies(units, prefix, drain, gate, source, body, shifts=None):
    lines = []
    for i, d in enumerate(units):
        pin = gate
        if shifts is not None:
            pin, line = shifts.gate(d, gate)
            lines.append(line)
        lines.append(f"x{prefix}{i} {drain} {pin} {source} {body} {KIT}{d.model} "
                     + " ".join(f"{k}={v}" for k, v in d.params.items()))
    return "\n".join(lines)


def stack(units, prefix, top, gate, bottom, body):
    nets = [top] + [f"{prefix}{i}" for i in range(1, len(units))] + [bottom]
    return "\n".join(copies([d], f"{prefix}{i}_", nets[i], gate, nets[i + 1], body)
                     for i, d in enumerate(units))


def block_copy(devices, prefix, rails, shifts):
    """Every device of a block but its dummies, with the block's inner nets prefixed."""
    def net(name):
        return rails.get(name, f"{prefix}{name.lower()}")

    return "\n".join(copies([d], f"{prefix}{i}_", net(d.drain), net(d.gate), net(d.source),
                            net(d.body), shifts)
                     for i, d in enumerate(devices) if not dummy(d))


def side_copies(fixed, segments, prefix, nets, bodies, shifts=None, switch_at_top=True):
    """One side of the threshold pair between nets (top, gate, bottom): the fixed units and
    the trim segments given, each segment's switch closed from VDDA."""
    top, gate, bottom = nets
    lines = [copies(fixed, prefix, top, gate, bottom, body_net(fixed, bodies), shifts)] if fixed else []
    for segment in segments:
        node = f"{prefix}{segment.line.lower()}"
        switch_body, unit_body = body_net([segment.switch], bodies), body_net(segment.units, bodies)
        if switch_at_top:
            lines.append(copies([segment.switch], f"{node}s", top, "vdda", node, switch_body, shifts))
            lines.append(copies(segment.units, f"{node}u", node, gate, bottom, unit_body, shifts))
        else:
            lines.append(copies(segment.units, f"{node}u", top, gate, node, unit_body, shifts))
            lines.append(copies([segment.switch], f"{node}s", node, "vdda", bottom, switch_body, shifts))
    return "\n".join(lines)


def output_branch(groups, banks, code, bodies, shifts=None):
    """ref_output's branch at a trim code, from MD on VG to MFK on NB, with NB from a copy
    of MB's stack. Bench currents imd and imb feed MD and the stack."""
    return f"""imd vdda vg 0
{copies(groups["MD"], "md", "vg", "vg", "0", body_net(groups["MD"], bodies), shifts)}
{side_copies(banks["MS"].fixed, banks["MS"].on(code), "ms", ("ms", "vg", "0"), bodies, shifts,
             switch_at_top=False)}
vms vref ms 0
{side_copies(banks["MF"].fixed, banks["MF"].on(code), "mf", ("nf", "vg", "vref"), bodies, shifts)}
{copies(groups["MFK"], "mfk", "vdda", "nb", "nf", body_net(groups["MFK"], bodies), shifts)}
imb vdda nb 0
{stack(groups["MB"], "mb", "nb", "nb", "0", "0")}"""


def skew_runs(case, dsvt, dlvt):
    """Control lines that move the die to a skew case, none for case 0 at zero skew.

    reset reloads the circuit with the new kit parameters, and with them its own sources
    and temperature, so whatever follows sets those again.
    """
    if not case:
        return []
    return [f"alterparam {SKEW_PARAMETERS['nfet_01v8']}={1e-3 * dsvt:g}",
            f"alterparam {SKEW_PARAMETERS['nfet_01v8_lvt']}={1e-3 * dlvt:g}", "reset"]


def skew_parameters():
    return "\n".join(f".param {name}=0" for name in SKEW_PARAMETERS.values())


def trim_sources(code, high):
    """TRIM[6:0] at a code, each bit through the 1 kOhm of the chip's register output."""
    lines = []
    for bit in range(TRIM_BITS):
        lines += [f"vtrim{bit} ntrim{bit} 0 {high if code >> bit & 1 else 0}",
                  f"rtrim{bit} ntrim{bit} trim{bit} 1k"]
    return "\n".join(lines)


def trim_alters(code, high):
    return [f"alter vtrim{bit} {high if code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]


def schematics(text, cells):
    """.include lines for the schematics of the cells that the netlist lacks."""
    return "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in cells
                     if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I))


def ports(text, cell):
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise ModelError(f"no subcircuit {cell} in the netlist")


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc"


def current_deck(preamble, groups, points):
    """ref_current alone, its I0 read through a copy of ref_output's cascoded input leg into MD."""
    runs = []
    for supply, temp in points:
        runs += [f"alter vdda {supply}", f"option temp={temp}", "tran 100n 300u uic",
                 "meas tran i0 avg i(vsense) from=250u to=300u"]
        runs += [f"meas tran {node}_end avg v({node}) from=250u to=300u" for node in LOOP_NODES]
        nodes = " ".join(f"$&{node}_end" for node in LOOP_NODES)
        runs += [f'echo "current: {supply} {temp} $&i0"', f'echo "bias: {supply} {temp} {nodes}"']
    return f"""{preamble}
vdda vdda 0 {points[0][0]}
vsleep sleep 0 0
vholdn hold_n vdda 0
xcurrent vdda 0 sleep hold_n np vpc ng nb ref_current

* start pulse, since the block has no start-up of its own
ikg 0 ng pwl(0 0 1u 200n 10u 200n 11u 0)
ikb 0 nb pwl(0 0 1u 200n 10u 200n 11u 0)

{copies(groups["PO"], "po", "leg", "np", "vdda", "vdda")}
{copies(groups["POC"], "poc", "sense", "vpc", "leg", "vdda")}
vsense sense md 0
{copies(groups["MD"], "md", "md", "md", "0", "0")}
{control(runs)}"""


def loop_deck(preamble, devices, groups, point, bias, gains, shifts):
    """ref_current copied device by device with the input leg of the current deck.

    A threshold in the loop reaches VREF through I0 into MD and through NB on MFK's gate, so
    .sens runs on the sum of the two, each weighted by its gain into VREF. The operating point
    starts from the node voltages of the current deck at the same point, because the loop also
    has a dead state.
    """
    supply, temp = point
    per_ampere, per_volt = gains
    rails = {"VDDA": "vdda", "VSS": "0", "SLEEP": "0", "HOLD_N": "vdda"}
    nodeset = " ".join(f"v(c{node})={volts:.6g}" for node, volts in zip(LOOP_NODES, bias))
    circuit = f"""{preamble}
vdda vdda 0 {supply}
{block_copy(devices, "c", rails, shifts)}

{copies(groups["PO"], "po", "leg", "cnp", "vdda", "vdda", shifts)}
{copies(groups["POC"], "poc", "sense", "cvpc", "leg", "vdda", shifts)}
vsense sense md 0
{copies(groups["MD"], "md", "md", "md", "0", "0")}
bvref vref 0 v={per_ampere:.6e}*i(vsense)+{per_volt:.6e}*v(cnb)

.nodeset {nodeset}
.option itl1=500 itl2=500
"""
    runs = [f"option temp={temp}", "op", 'echo "loop_current: $&i(vsense)"', "sens v(vref)"]
    return circuit + control(runs + shifts.echoes())


def device_deck(preamble, groups, banks, supply, centres, corner_point, shifts):
    """A copy of the output branch at the mid code, fed a bench current into MD.

    MD's copy sets VG, and MS and MF sit as in ref_output, under MFK with NB from a copy of
    MB's stack, so that each works at its own drain voltage. .sens at the run's corner gives
    VREF's sensitivity to each copied threshold and to I0.
    """
    runs = []
    for temp, centre in centres.items():
        runs.append(f"option temp={temp}")
        for step in CURRENT_STEPS:
            current = centre * step
            runs += [f"alter {source} {current:.6e}" for source in ("imd", "imb")]
            runs += ["op", f'echo "device: {temp} {current:.6e} $&i(vms) $&v(vg) $&v(vref)"']
    temp, current = corner_point
    runs += [f"option temp={temp}", f"alter imd {current:.6e}", f"alter imb {current:.6e}", "op",
             "sens v(vref)", 'echo "output_current: $&imd"']
    bodies = {"VSS": "0", "VREF": "vref"}
    circuit = f"""{preamble}
vdda vdda 0 {supply}
{output_branch(groups, banks, MID_CODE, bodies, shifts)}
"""
    return circuit + control(runs + shifts.echoes())


def strength_probes(banks):
    """(side, line) of each probe of the strength deck, the fixed part first, line None."""
    return [(side, line) for side in ("MF", "MS")
            for line in [None] + [segment.line for segment in banks[side].segments]]


def strength_deck(preamble, groups, banks, supply, corner_point):
    """The current of every part of both sides at the mid code's operating point, at zero
    skew and at the skews.

    Each part is a copy outside the branch, on VCVS copies of VG, NF and VREF, so the probes
    load nothing and see the branch's own bias. The fixed part and every segment, open or
    closed in the branch, have a probe of their own, with the segment's switch closed.
    """
    temp, current = corner_point
    bodies = {"VSS": "0", "VREF": "pvref"}
    probes, runs = [], []
    for index, (side, line) in enumerate(strength_probes(banks)):
        bank = banks[side]
        fixed = bank.fixed if line is None else []
        segment = [s for s in bank.segments if s.line == line]
        if side == "MF":
            probes += [f"vp{index} pnf p{index} 0",
                       side_copies(fixed, segment, f"p{index}_", (f"p{index}", "pvg", "pvref"), bodies)]
        else:
            probes += [f"vp{index} pvref p{index} 0",
                       side_copies(fixed, segment, f"p{index}_", (f"p{index}", "pvg", "0"), bodies,
                                   switch_at_top=False)]
    for case, (_, dsvt, dlvt) in enumerate(TRIM_SKEWS):
        runs += skew_runs(case, dsvt, dlvt)
        runs += [f"option temp={temp}", f"alter imd {current:.6e}", f"alter imb {current:.6e}", "op"]
        runs += [f'echo "strength: {case} {index} $&i(vp{index})"'
                 for index in range(len(strength_probes(banks)))]
    circuit = f"""{preamble}
{skew_parameters()}
vdda vdda 0 {supply}
{output_branch(groups, banks, MID_CODE, {"VSS": "0", "VREF": "vref"})}

* probes
epg pvg 0 vg 0 1
epf pnf 0 nf 0 1
epr pvref 0 vref 0 1
""" + "\n".join(probes) + "\n"
    return circuit + control(runs)


# echo prints six digits, about 1 uV of VREF and so 0.2% of a step, so VREF goes out as
# whole millivolts and the nanovolts above them
FINE_VREF = ("let vref_mv = floor(1e3 * v(vref))", "let vref_nv = 1e6 * (1e3 * v(vref) - vref_mv)")


def trim_deck(preamble, text, groups, supply, temp, i0, bias, codes):
    """ref_output itself at a list of codes, through the macro's own decoder, at zero skew
    and at the skews.

    As in the block bench, copies of ref_current's NP diode and MB's stack carry I0, here the
    run's own, and VPC is held where the current deck found it.
    """
    high = f"{supply:g}"
    runs = []
    for case, (_, dsvt, dlvt) in enumerate(TRIM_SKEWS):
        runs += skew_runs(case, dsvt, dlvt) + [f"option temp={temp}"]
        for code in codes:
            runs += trim_alters(code, high) + ["op", *FINE_VREF]
            runs.append(f'echo "trim: {case} {code} $&vref_mv $&vref_nv"')
    rails = {"VDDA": "vdda", "VSS": "0", "SLEEP": "0", "VREF_HOLD": "0"}
    decoder = schematics(text, ["ref_trim"])
    trim_text = (ROOT / "spice" / "ref_trim.spice").read_text() if decoder else text
    nodes = {cell: " ".join(rails.get(port, port.lower()) for port in ports(source, cell))
             for cell, source in (("ref_trim", trim_text), ("ref_output", text))}
    vpc = bias[LOOP_NODES.index("vpc")]
    circuit = f"""{preamble}
{decoder}
{skew_parameters()}
vdda vdda 0 {supply}
{trim_sources(MID_CODE, high)}
xtrim {nodes["ref_trim"]} ref_trim
x1 {nodes["ref_output"]} ref_output

* bias at the run's I0
{copies(groups["PD"], "pd", "np", "np", "vdda", "vdda")}
inp np 0 {i0:.6e}
vcascode vpc 0 {vpc:.6g}
{stack(groups["MB"], "mb", "nb", "nb", "0", "0")}
inb vdda nb {i0:.6e}
"""
    return circuit + control(runs)


def macro_deck(preamble, text, points, corner):
    """The whole macro at the mid code at the model's points, .noise at the run's corner,
    then the skews there."""
    runs = []
    for supply, temp in points:
        runs += [f"alter vsup {supply}", f"alter ven {supply}", *trim_alters(MID_CODE, supply),
                 f"option temp={temp}", "op", f'echo "macro: {supply} {temp} $&v(vref)"']
    supply, temp = corner
    at_corner = [f"alter vsup {supply}", f"alter ven {supply}", *trim_alters(MID_CODE, supply),
                 f"option temp={temp}"]
    runs += at_corner
    for index, (_, low, high) in enumerate(NOISE_BANDS):
        runs += [f"noise v(vref) vsup dec 20 {low} {high}", f'echo "noise: {index} $&onoise_total"']
    for case, (_, dsvt, dlvt) in enumerate(SKEWS, 1):
        runs += skew_runs(case, dsvt, dlvt) + at_corner
        runs += ["op", f'echo "skew: {case - 1} $&v(vref)"']
    top = (ROOT / "spice" / "hopnap.spice").read_text()
    pins = " ".join("0" if port == "VSS" else port.lower() for port in ports(top, "hopnap"))
    return f"""{preamble}
{schematics(text, ["ref_power", "ref_startup", "ref_trim", "hopnap"])}
{skew_parameters()}

vsup vsup 0 dc {points[0][0]} ac 1
rsup vsup vdd 10
ven en_src 0 {points[0][0]}
ren en_src en 1k
{trim_sources(MID_CODE, points[0][0])}
x1 {pins} hopnap
xcl vref 0 {KIT}cap_mim_m3_1 w=50 l=50

* live operating point
* The loop also has a dead state, so the sense node starts low, as in the tc bench.
.nodeset v(x1.xstartup.sn)=0 v(x1.xstartup.sd)={points[0][0]} v(x1.vref_hold)=0
.option itl1=500 itl2=500

* KLU gives wrong .noise results, so the sparse solver is set
.option sparse
{control(runs)}"""


# ngspice

def simulate(name, body, workdir):
    deck = Path(workdir) / f"{name}.spice"
    deck.write_text(f"* hopnap model: {name}\n{body}\n.end\n")
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=workdir, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"ngspice did not run {name}: {error}") from None
    (Path(workdir) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"ngspice failed on {name} (exit {run.returncode})")
    return run.stdout + run.stderr


def read_points(text, tag, count, fields):
    """The rows that a deck echoes as 'tag: value ...', exactly count of them."""
    error = re.search(r"^\s*error\b.*$", text, re.I | re.M)
    if error:
        raise ModelError(f"{tag}: ngspice reported '{error[0].strip()}'")
    rows = []
    for line in text.splitlines():
        if not line.startswith(tag + ":"):
            continue
        try:
            row = tuple(float(value) for value in line.split()[1:])
        except ValueError:
            raise ModelError(f"{tag}: cannot read '{line}'") from None
        if len(row) != fields or not all(map(math.isfinite, row)):
            raise ModelError(f"{tag}: cannot read '{line}'")
        rows.append(row)
    if len(rows) != count:
        raise ModelError(f"{tag}: {len(rows)} of {count} points in the simulation output")
    return rows


# fits

def least_squares(function, guess, target, iterations=100):
    """Gauss-Newton fit of function(params) to target, with a numerical Jacobian.

    It has converged once a step no longer lowers the rms residual. The parameters may
    still creep along the nearly flat valley of Vth against Ispec, which moves no voltage.
    """
    params = np.array(guess, dtype=float)
    last = math.inf
    for _ in range(iterations):
        residual = target - function(params)
        rms = math.sqrt(np.mean(residual ** 2))
        if not math.isfinite(rms):
            break
        if last - rms <= 1e-6 * rms + 1e-12:
            return params, residual
        last = rms
        jacobian = np.empty((len(target), len(params)))
        for k in range(len(params)):
            delta = np.zeros(len(params))
            delta[k] = 1e-7 * max(1.0, abs(params[k]))
            jacobian[:, k] = (function(params + delta) - function(params - delta)) / (2 * delta[k])
        params = params + np.linalg.lstsq(jacobian, residual, rcond=None)[0]
    raise ModelError("the fit did not converge")


class Flavour:
    """EKV device, VGS = Vth + 2 n Vt ln(exp(sqrt(I / Ispec)) - 1).

    Vth and n are linear in temperature and Ispec goes as (T / 300.15 K) ** alpha.
    """

    def __init__(self, params):
        self.vth, self.vth_drift, self.n, self.n_drift, self.log_ispec, self.alpha = params

    def parts(self, temp):
        ratio = (temp + KELVIN) / (T_NOMINAL + KELVIN)
        return (self.vth + self.vth_drift * (temp - T_NOMINAL),
                self.n + self.n_drift * (temp - T_NOMINAL),
                np.exp(self.log_ispec) * ratio ** self.alpha)

    def vgs(self, current, temp):
        vth, n, ispec = self.parts(temp)
        return vth + 2 * n * thermal_voltage(temp) * np.log(np.expm1(np.sqrt(current / ispec)))

    def slope(self, current, temp):
        """dVGS / d(ln I), in V."""
        step = 1e-3
        return float(self.vgs(current * math.exp(step), temp)
                     - self.vgs(current * math.exp(-step), temp)) / (2 * step)


def fit_flavour(name, temps, currents, vgs):
    temps, currents, vgs = (np.asarray(a, dtype=float) for a in (temps, currents, vgs))
    guess = [np.median(vgs) + 0.1, -1e-3, 1.4, 0.0, math.log(20 * np.median(currents)), 1.0]
    params, residual = least_squares(lambda p: Flavour(p).vgs(currents, temps), guess, vgs)
    flavour = Flavour(params)
    worst = float(np.max(np.abs(residual)))
    if not 0.8 < flavour.n < 3 or worst > DEVICE_TOLERANCE:
        raise ModelError(f"the fit of {name} fails (n {flavour.n:.3g}, worst {1e3 * worst:.3g} mV)")
    return flavour, residual


class LoopCurrent:
    """Oguey's loop, I0 = 2 n m (beta_R^2 / beta_B) (Vt ln K)^2, with beta = mu Cox W / L.

    K, m and the W/L of MR and MB are read from the extracted ref_current, and Vt is kT/q.
    n mu Cox at 27 C, its temperature exponent and the supply coefficient of I0 are fitted.
    """

    def __init__(self, groups):
        mirror = aspect(groups["PD"])
        self.k = aspect(groups["M2"]) / aspect(groups["M1"]) * aspect(groups["PB"]) / mirror
        self.m = aspect(groups["PC"]) / mirror
        self.beta_b = series_aspect(groups["MB"])
        self.geometry = 2 * self.m * series_aspect(groups["MR"]) ** 2 / self.beta_b
        self.params = None

    def terms(self, supply, temp):
        ratio = (temp + KELVIN) / (T_NOMINAL + KELVIN)
        known = math.log(self.geometry * (thermal_voltage(temp) * math.log(self.k)) ** 2)
        return [1.0, math.log(ratio), supply - SUPPLIES[0]], known

    def fit(self, points):
        """Fits (supply, temp, I0) rows, and gives each row's error in %."""
        rows, known = zip(*(self.terms(s, t) for s, t, _ in points))
        target = np.log([i for _, _, i in points]) - np.array(known)
        self.params = np.linalg.lstsq(np.array(rows), target, rcond=None)[0]
        errors = [100 * (self.current(s, t) / i - 1) for s, t, i in points]
        if max(map(abs, errors)) > FORMULA_TOLERANCE_PCT:
            raise ModelError(f"I0 misses its formula by {max(map(abs, errors)):.3g}%")
        return errors

    def current(self, supply, temp):
        row, known = self.terms(supply, temp)
        return math.exp(known + float(np.dot(row, self.params)))

    @property
    def n_mu_cox(self):
        return math.exp(self.params[0])


class OutputBranch:
    """VREF = VGS(MS) - VGS(MF), both at the current I = rho I0 that MS copies from MD.

    The sizes of MS at the mid code and of MD set rho, and MS's VDS = VREF, a few Vt against
    MD's VDS = VG, takes its share through weak inversion's (1 - exp(-VDS / Vt)) and
    drain-induced barrier lowering. rho is linear in temperature.
    """

    def __init__(self, slow, fast, temps, ratios):
        self.slow, self.fast = slow, fast
        self.rho_drift, self.rho = np.polyfit(np.asarray(temps) - T_NOMINAL, ratios, 1)

    def copy_ratio(self, temp):
        return self.rho + self.rho_drift * (temp - T_NOMINAL)

    def vref(self, i0, temp):
        current = i0 * self.copy_ratio(temp)
        return float(self.slow.vgs(current, temp) - self.fast.vgs(current, temp))


def strength(shares, lines):
    """A side's strength in units of its fixed part, with the segments on the high lines."""
    return 1 + sum(share for line, share in shares.items() if line in lines)


def trim_shift(follower, sink, n_vt, code):
    """VREF(code) - VREF(64), in V.

    VREF(c) = VREF(64) + n Vt ln(SF(c) / SF(64)) - n Vt ln(SS(c) / SS(64))

    SF and SS are the strengths of MF's and MS's sides in units of their fixed parts, and
    n Vt is MF's weak-inversion slope in both terms. MD alone sets VG, so the sink bank acts
    through the current that MS passes to MF, never through VGS of MS. MF's moderate
    inversion (a slope about 2% steeper at typical) and MS's drain at the low codes are
    left out, and their errors partly cancel.
    """
    high, mid = trim_lines(code), trim_lines(MID_CODE)
    follower_term = n_vt * math.log(strength(follower, high) / strength(follower, mid))
    sink_term = n_vt * math.log(strength(sink, high) / strength(sink, mid))
    return follower_term - sink_term


def worst_difference(predicted, simulated):
    """Largest absolute difference of two lists of one length, with its index."""
    if len(predicted) != len(simulated) or not predicted:
        raise ModelError("the model and the macro do not cover the same points")
    differences = [abs(p - s) for p, s in zip(predicted, simulated)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], index


# mismatch

def kit_text(header, name):
    """A file of the kit's models, as the header includes it."""
    for include in re.findall(r"^\.include\s+(\S+)", Path(header).read_text(), re.M):
        if include.endswith(name):
            return Path(include).read_text()
    raise ModelError(f"the header includes no {name}")


def matching_constants(header):
    """sigma(Vth) sqrt(W L) of each flavour, in V um, from the kit's global models."""
    constants = {}
    text = kit_text(header, "models_global.spice")
    for flavour, value in re.findall(rf"sw_mm_vth0_{KIT}(\w+)\s*=\s*([-+.\deE]+)", text):
        try:
            constants[flavour] = float(value)
        except ValueError:
            raise ModelError(f"cannot read the matching constant {value} of {flavour}") from None
    missing = set(FLAVOURS) - constants.keys()
    if missing:
        raise ModelError(f"no matching constant for {', '.join(sorted(missing))} in the kit")
    return constants


class ProcessNames(dict):
    """Names of a kit expression, where a process parameter left unset is zero."""

    def __missing__(self, name):
        if name.startswith("sw_"):
            return 0.0
        raise KeyError(name)


class ThresholdForm:
    """delvto of one flavour, evaluated as the kit's subcircuit writes it.

    The mismatch draw AGAUSS(0, 1, 1) and the die shift sw_vth0_..._mc are its inputs. Every
    other process parameter is zero, which leaves both terms as they are, since delvto is
    linear in each. For nfet_01v8 the kit scales the draw by the size factors of the shift,
    while nfet_01v8_lvt and pfet_01v8 add it unscaled.
    """

    def __init__(self, flavour, text, constants):
        match = re.search(rf"^\.subckt\s+{KIT}{flavour}\s.*?^\.model", text, re.M | re.S | re.I)
        if not match:
            raise ModelError(f"no subcircuit of {flavour} in the kit's FET models")
        body = "\n".join(line for line in match[0].lower().splitlines()
                         if not line.lstrip().startswith("*"))
        assignments = dict(re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", body))
        if "delvto" not in assignments:
            raise ModelError(f"the kit gives {flavour} no delvto")
        used = [name for name in assignments if name.startswith("swx_")
                and re.search(rf"\b{name}\b", assignments["delvto"])]
        self.flavour = flavour
        self.steps = [(name, self.compile(name, assignments[name])) for name in used + ["delvto"]]
        self.names = {f"sw_mm_vth0_{KIT}{name}": value for name, value in constants.items()}
        self.shift_name = f"sw_vth0_{KIT}{flavour}_mc"

    def compile(self, name, expression):
        if not re.fullmatch(r"[\w\s.+\-*/(),]*", expression):
            raise ModelError(f"cannot read the kit's {name} of {self.flavour}: {expression}")
        try:
            return compile(expression, name, "eval")
        except SyntaxError:
            raise ModelError(f"cannot read the kit's {name} of {self.flavour}: {expression}") from None

    def delvto(self, w, l, draw=0.0, shift=0.0):
        names = ProcessNames(w=w, l=l, mult=1.0, mismatch_factor=1.0, mc_mm_switch=1.0,
                             sqrt=math.sqrt, **self.names)
        names["agauss"] = lambda mean, spread, sigmas: mean + spread * draw / sigmas
        names[self.shift_name] = shift
        for name, code in self.steps:
            try:
                names[name] = float(eval(code, {"__builtins__": {}}, names))
            except (NameError, TypeError, ValueError, ZeroDivisionError) as error:
                raise ModelError(f"cannot evaluate the kit's {name} of {self.flavour}: {error}") from None
        return names["delvto"]

    def sigma(self, w, l):
        """sigma of the threshold of one unit, in V."""
        value = self.delvto(w, l, draw=1.0) - self.delvto(w, l)
        if not value > 0:
            raise ModelError(f"the kit's delvto of {self.flavour} holds no mismatch draw")
        return value

    def shift_gain(self, w, l):
        """delvto of one unit for each volt of die shift."""
        return (self.delvto(w, l, shift=1e-3) - self.delvto(w, l)) / 1e-3


def threshold_forms(header):
    constants = matching_constants(header)
    text = kit_text(header, "models_fet.spice")
    return {flavour: ThresholdForm(flavour, text, constants) for flavour in FLAVOURS}


def form_of(device, forms):
    for key in ("m", "mult"):
        try:
            shared = float(device.params.get(key, 1)) != 1
        except ValueError:
            shared = True
        if shared:
            raise ModelError(f"{device.name} has {key}={device.params[key]}, so its units share "
                             "one mismatch draw")
    if device.model not in forms:
        raise ModelError(f"{device.name}: no threshold form for {device.model}")
    return forms[device.model]


def spread(weights, forms):
    """sigma of VREF, from each device's dVREF / dVgate and the kit's sigma of its threshold."""
    return math.sqrt(sum((weight * form_of(d, forms).sigma(*size(d))) ** 2 for d, weight in weights))


def skew_shift(weights, forms, dsvt, dlvt):
    """VREF's move when the die shifts every nfet_01v8 threshold by dsvt and every lvt one by
    dlvt, in V. The kit scales each unit's shift by its size factors."""
    shifts = {"nfet_01v8": dsvt, "nfet_01v8_lvt": dlvt}
    return -sum(weight * form_of(d, forms).shift_gain(*size(d)) * shifts.get(d.model, 0.0)
                for d, weight in weights)


def indexed(rows, keys, tag):
    """Rows of (index, ..., value) as a dict on their indices, which must be exactly keys."""
    table = {tuple(int(index) for index in row[:-1]): row[-1] for row in rows}
    if len(table) != len(rows) or set(table) != set(keys) or any(
            index != int(index) for row in rows for index in row[:-1]):
        raise ModelError(f"{tag}: the points are not the ones asked for")
    return table


def sensitivities(log, tag, shifts):
    """dOUT / dVgate of each shifted device, as .sens printed them."""
    rows = read_points(log, tag, len(shifts.devices), 2)
    if sorted(int(index) for index, _ in rows) != list(range(len(shifts.devices))):
        raise ModelError(f"{tag}: the sensitivities are not the ones asked for")
    return {int(index): value for index, value in rows}


# run

def run(env, out=print):
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    corner = (float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    text = Path(netlist).read_text()
    output, banks = output_groups(read_subckt(text, "ref_output"))
    groups = {**current_groups(read_subckt(text, "ref_current")), **output}
    preamble = f".include {header}\n.include {netlist}"
    grid = [(s, t) for s in SUPPLIES for t in TEMPERATURES]
    figures = {}

    # I0 against its formula
    points = grid + ([corner] if corner not in grid else [])
    log = simulate("current", current_deck(preamble, groups, points), workdir)
    rows = read_points(log, "current", len(points), 3)
    if {(s, t) for s, t, _ in rows} != set(points):
        raise ModelError("current: the points are not the ones asked for")
    if min(i for _, _, i in rows) <= 0:
        raise ModelError("current: the loop did not start")
    on_grid = [r for r in rows if (r[0], r[1]) in grid]
    i0_corner = next(i for s, t, i in rows if (s, t) == corner)
    biases = {(s, t): nodes for s, t, *nodes in read_points(log, "bias", len(points), 2 + len(LOOP_NODES))}
    if set(biases) != set(points):
        raise ModelError("current: the bias points are not the ones asked for")
    loop = LoopCurrent(groups)
    errors = loop.fit(on_grid)
    figures["i0_simulated_na"] = 1e9 * i0_corner
    figures["i0_formula_na"] = 1e9 * loop.current(*corner)
    figures["i0_formula_worst_error_pct"] = max(map(abs, errors))
    figures["i0_n_mu_cox_ua_per_v2"] = 1e6 * loop.n_mu_cox
    figures["i0_temperature_exponent"] = loop.params[1]
    figures["i0_supply_coefficient_pct_per_v"] = 100 * loop.params[2]

    # threshold pair in place
    centres = {t: float(np.mean([i for _, tt, i in on_grid if tt == t])) for t in TEMPERATURES}
    output_shifts = Shifts("output")
    deck = device_deck(preamble, groups, banks, corner[0], centres, (corner[1], i0_corner), output_shifts)
    log = simulate("devices", deck, workdir)
    rows = read_points(log, "device", len(TEMPERATURES) * len(CURRENT_STEPS), 5)
    temps, fed, copied, vg, vref_bench = (np.array(c) for c in zip(*rows))
    slow, slow_residual = fit_flavour("MS", temps, copied, vg)
    fast, fast_residual = fit_flavour("MF", temps, copied, vg - vref_bench)
    branch = OutputBranch(slow, fast, temps, copied / fed)
    figures["pair_fit_worst_residual_mv"] = 1e3 * np.max(np.abs(slow_residual - fast_residual))
    for name, flavour in (("svt", slow), ("lvt", fast)):
        figures[f"vth_{name}_mv"] = 1e3 * flavour.vth
        figures[f"vth_{name}_drift_uv_per_c"] = 1e6 * flavour.vth_drift
        figures[f"n_{name}"] = flavour.n
        figures[f"ispec_{name}_na"] = 1e9 * math.exp(flavour.log_ispec)
        figures[f"ispec_{name}_exponent"] = flavour.alpha
    figures["ms_copy_ratio"] = branch.copy_ratio(corner[1])
    figures["vref_per_ln_i0_mv"] = 1e3 * (slow.slope(i0_corner, corner[1])
                                         - fast.slope(i0_corner, corner[1]))

    # VREF's sensitivity to every threshold
    per_ln_i0 = read_points(log, "output_current", 1, 1)[0][0] * i0_corner
    output_sens = sensitivities(log, "output", output_shifts)
    per_nb = sum(output_sens[k] for k, d in enumerate(output_shifts.devices) if d in groups["MFK"])
    loop_shifts = Shifts("loop")
    deck = loop_deck(preamble, read_subckt(text, "ref_current"), groups, corner, biases[corner],
                     (per_ln_i0 / i0_corner, per_nb), loop_shifts)
    log = simulate("loop", deck, workdir)
    live = read_points(log, "loop_current", 1, 1)[0][0]
    if abs(live / i0_corner - 1) > LIVE_TOLERANCE:
        raise ModelError(f"loop: the operating point carries {1e9 * live:.4g} nA, "
                         f"not the {1e9 * i0_corner:.4g} nA of the current deck")
    loop_sens = sensitivities(log, "loop", loop_shifts)
    weights = [(d, loop_sens[k]) for k, d in enumerate(loop_shifts.devices)]
    weights += [(d, output_sens[k]) for k, d in enumerate(output_shifts.devices)]
    forms = threshold_forms(header)
    for name in ("MS", "MD", "MF"):
        figures[f"sensitivity_{name.lower()}"] = -sum(w for d, w in weights if d in groups[name])

    # model against the macro
    predicted = [branch.vref(loop.current(s, t), t) for s, t in grid]
    log = simulate("macro", macro_deck(preamble, text, grid, corner), workdir)
    rows = read_points(log, "macro", len(grid), 3)
    noise = {int(index): value for index, value in read_points(log, "noise", len(NOISE_BANDS), 2)}
    skews = {int(index): value for index, value in read_points(log, "skew", len(SKEWS), 2)}
    if [(s, t) for s, t, _ in rows] != grid or sorted(noise) != list(range(len(NOISE_BANDS))):
        raise ModelError("macro: the points are not the ones asked for")
    if sorted(skews) != list(range(len(SKEWS))):
        raise ModelError("macro: the skews are not the ones asked for")
    simulated = [v for _, _, v in rows]
    for (s, t), p, v in zip(grid, predicted, simulated):
        out(f"VREF at {s} V and {t:g} C: model {1e3 * p:.3f} mV, macro {1e3 * v:.3f} mV")
    figures["vref_error_mv"] = 1e3 * worst_difference(predicted, simulated)[0]
    vref = branch.vref(loop.current(*corner), corner[1])
    figures["vref_model_mv"] = 1e3 * vref
    sweep = [branch.vref(loop.current(corner[0], t), t) for t in np.arange(0.0, 70.1, 2.5)]
    figures["tc_model_ppm"] = 1e6 * (max(sweep) - min(sweep)) / (np.mean(sweep) * 70)

    # mismatch at the run's corner
    sigma = spread(weights, forms)
    figures["mismatch_sigma_mv"] = 1e3 * sigma
    figures["mismatch_sigma_over_mean_pct"] = 100 * sigma / vref

    # die-to-die skews at the run's corner
    skewed = [vref + skew_shift(weights, forms, 1e-3 * dsvt, 1e-3 * dlvt) for _, dsvt, dlvt in SKEWS]
    simulated = [skews[index] for index in range(len(SKEWS))]
    for (name, dsvt, dlvt), p, v in zip(SKEWS, skewed, simulated):
        out(f"VREF at dsvt {dsvt:+g} mV and dlvt {dlvt:+g} mV: model {1e3 * p:.3f} mV, "
            f"macro {1e3 * v:.3f} mV")
        figures[f"vref_skew_{name}_model_mv"] = 1e3 * p
        figures[f"vref_skew_{name}_macro_mv"] = 1e3 * v
    figures["vref_skew_error_mv"] = 1e3 * worst_difference(skewed, simulated)[0]

    # trim at the run's corner, each skew case with its own VREF(64)
    probes = strength_probes(banks)
    deck = strength_deck(preamble, groups, banks, corner[0], (corner[1], i0_corner))
    log = simulate("strengths", deck, workdir)
    cases = range(len(TRIM_SKEWS))
    currents = indexed(read_points(log, "strength", len(TRIM_SKEWS) * len(probes), 3),
                       [(case, index) for case in cases for index in range(len(probes))], "strengths")
    if min(currents.values()) <= 0:
        raise ModelError("strengths: a probe carries no current")
    shares = []
    for case in cases:
        fixed = {side: currents[case, probes.index((side, None))] for side in banks}
        shares.append({side: {line: currents[case, index] / fixed[side]
                              for index, (part, line) in enumerate(probes) if part == side and line}
                       for side in banks})

    codes = sorted({0, TOP_CODE} | {c for code in TRIM_CODES for c in (code - 1, code)})
    deck = trim_deck(preamble, text, groups, corner[0], corner[1], i0_corner, biases[corner], codes)
    log = simulate("trim", deck, workdir)
    rows = [(case, code, 1e-3 * millivolts + 1e-9 * nanovolts) for case, code, millivolts, nanovolts
            in read_points(log, "trim", len(TRIM_SKEWS) * len(codes), 4)]
    block = indexed(rows, [(case, code) for case in cases for code in codes], "trim")

    n_vt = fast.parts(corner[1])[1] * thermal_voltage(corner[1])
    worst = 0.0
    for case, (name, dsvt, dlvt), mid in zip(cases, TRIM_SKEWS, [vref] + skewed):
        def model_vref(code):
            return mid + trim_shift(shares[case]["MF"], shares[case]["MS"], n_vt, code)

        nominal = (block[case, TOP_CODE] - block[case, 0]) / TOP_CODE
        errors = []
        for code in TRIM_CODES:
            model_step = model_vref(code) - model_vref(code - 1)
            block_step = block[case, code] - block[case, code - 1]
            errors.append(100 * abs(model_step - block_step) / abs(nominal))
            out(f"trim step to code {code} at dsvt {dsvt:+g} mV and dlvt {dlvt:+g} mV: "
                f"model {1e3 * model_step:.4f} mV, block {1e3 * block_step:.4f} mV")
        label = "" if case == 0 else f"_skew_{name}"
        figures[f"trim_step{label}_mv"] = 1e3 * (model_vref(TOP_CODE) - model_vref(0)) / TOP_CODE
        figures[f"trim_step_block{label}_mv"] = 1e3 * nominal
        figures[f"trim_range_low{label}_pct"] = 100 * (model_vref(0) / mid - 1)
        figures[f"trim_range_high{label}_pct"] = 100 * (model_vref(TOP_CODE) / mid - 1)
        figures[f"trim_step_error_skew_{name}_pct"] = max(errors)
        worst = max(worst, max(errors))
    figures["trim_step_error_pct"] = worst

    for index, (name, _, _) in enumerate(NOISE_BANDS):
        figures[f"dotnoise_estimate_{name}_uv_rms"] = 1e6 * noise[index]
    return figures


def main():
    try:
        figures = run(os.environ)
    except (ModelError, KeyError, OSError, np.linalg.LinAlgError) as error:
        print(f"hopnap model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"hopnap model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
