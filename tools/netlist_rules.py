#!/usr/bin/env python3
"""Rule check for the hand-written hopnap netlists.

A cell that instances other cells is a top, whose nets carry the route loads
between blocks. A block named with --drawn is wired by extraction and carries no
wire load, and every other block carries the estimated loads of its own nets.
"""

import argparse
import re
import sys
from collections import namedtuple

KIT = "sky130_fd_pr__"
KIT_MOS = {"nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5",
           "nfet_g5v0d16v0", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt", "pfet_g5v0d10v5",
           "pfet_g5v0d16v0"}
KIT_CAP = {"cap_mim_m3_1", "cap_mim_m3_2"}
SUPPLIES = {"VDD", "VSS"}

# geometry in um, loads in F
DIFFUSION = 0.29
MIN_LVT_W = 0.42
TOLERANCE = 0.01
WIRE_BASE = 2e-15
WIRE_PER_TERMINAL = 0.5e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)

Cell = namedtuple("Cell", "path line name ports cards")
Card = namedtuple("Card", "line name nodes model value params")


class NetlistError(Exception):
    """An input that cannot be checked, with its path, line and message."""


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read '{text}' as a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def parse_card(line, text):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    split = next((i for i in range(1, len(tokens)) if "=" in tokens[i]), len(tokens))
    name, *nodes = tokens[:split]
    nodes = [node.upper() for node in nodes]
    params = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        params[key.lower()] = parse_value(value)

    if name[0] in "Xx" and len(nodes) >= 2:
        return Card(line, name, nodes[:-1], nodes[-1].lower(), 0.0, params)
    if name[:2].upper() == "CW" and len(nodes) == 3:
        return Card(line, name, nodes[:2], "", parse_value(nodes[2]), params)
    raise ValueError(f"cannot read {name}, only X instances and CW wire loads are expected")


def parse_file(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [(number, raw.strip()) for number, raw in enumerate(handle, 1)]
    except OSError as error:
        raise NetlistError(path, 0, f"cannot read file ({error.strerror})") from None

    # A + line continues the last card, even across comment lines as in ngspice.
    cards = []
    for number, text in lines:
        if text.startswith("+") and cards:
            cards[-1][1] += " " + text[1:]
        elif text and not text.startswith("*"):
            cards.append([number, text])

    cells, cell = [], None
    for number, text in cards:
        keyword, *rest = text.split()
        if keyword.lower() == ".subckt" and cell is None and rest:
            cell = Cell(path, number, rest[0].lower(), [port.upper() for port in rest[1:]], [])
        elif keyword.lower() == ".ends" and cell is not None:
            cells.append(cell)
            cell = None
        elif cell is not None and not keyword.startswith("."):
            try:
                cell.cards.append(parse_card(number, text))
            except ValueError as error:
                raise NetlistError(path, number, str(error)) from None
        else:
            raise NetlistError(path, number, f"unexpected {keyword}")
    if cell is not None:
        raise NetlistError(path, cell.line, f".subckt {cell.name} has no .ends")
    return cells


def check_mos(card):
    width = card.params.get("w")
    if width is None:
        return [(card.line, f"{card.name} has no W")]
    findings = []
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    for key, expected in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
        value = card.params.get(key)
        if value is None or abs(value - expected) > TOLERANCE * expected:
            given = "missing" if value is None else f"{value:g}"
            findings.append((card.line, f"{card.name} {key} is {given}, expected {expected:.4g}"))
    if card.model == KIT + "nfet_01v8_lvt" and width < MIN_LVT_W - 1e-9:
        findings.append((card.line, f"{card.name} W={width:g} is under {MIN_LVT_W} um"))
    return findings


def expected_load(cell, top, drawn, net, count):
    if cell.name in drawn:
        return 0, f"{cell.name} is drawn and wired by extraction"
    if net in SUPPLIES or count == 0:
        return 0, "a supply or a net without terminals"
    base = WIRE_BASE if top or net not in cell.ports else 0
    basis = f"{'2 fF + ' if base else ''}0.5 fF x {plural(count, 'pin' if top else 'terminal')}"
    return base + WIRE_PER_TERMINAL * count, basis


def check_cell(cell, cells, drawn):
    findings, uses, loads = [], {}, {}
    for card in cell.cards:
        for key in sorted({"m", "mult"} & card.params.keys()):
            findings.append((card.line, f"{card.name} sets {key}, place separate instances"))

        if not card.model:
            if card.nodes[1] != "VSS":
                findings.append((card.line, f"{card.name} ends on {card.nodes[1]}, not VSS"))
            loads.setdefault(card.nodes[0], []).append(card)
            continue
        if card.model in cells:
            pins = len(cells[card.model].ports)
        elif card.model.startswith(KIT) and card.model[len(KIT):] in KIT_MOS:
            pins = 4
            findings += check_mos(card)
        elif card.model.startswith(KIT) and card.model[len(KIT):] in KIT_CAP:
            pins = 2
        else:
            raise NetlistError(cell.path, card.line,
                               f"{card.name} instances unknown subckt {card.model}")
        if len(card.nodes) != pins:
            raise NetlistError(cell.path, card.line, f"{card.name} has {len(card.nodes)} "
                               f"pins, {card.model} takes {pins}")
        for net in card.nodes:
            uses.setdefault(net, []).append(card)

    top = any(card.model in cells for card in cell.cards)
    for net in {**uses, **loads}:
        count = len(uses.get(net, []))
        expected, basis = expected_load(cell, top, drawn, net, count)
        total = sum(card.value for card in loads.get(net, []))
        if (expected == 0 and net in loads) or abs(total - expected) > TOLERANCE * expected:
            where = (loads.get(net) or uses[net])[0]
            findings.append((where.line, f"{net} carries {total * 1e15:g} fF of wire load, "
                             f"expected {expected * 1e15:g} fF ({basis})"))
    return sorted(findings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", default="", metavar="CELL,...",
                        help="blocks drawn as layout, which carry no wire load")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    drawn = {name.lower() for name in args.drawn.split(",") if name}

    cells, findings = {}, []
    try:
        for path in args.files:
            cells.update((cell.name, cell) for cell in parse_file(path))
        for cell in cells.values():
            findings += [(cell.path, *finding) for finding in check_cell(cell, cells, drawn)]
    except NetlistError as error:
        print("{}:{}: {}".format(*error.args))
        print("netlist rules: check incomplete")
        return 2
    if drawn - cells.keys():
        parser.error(f"--drawn names unknown subckt {', '.join(sorted(drawn - cells.keys()))}")

    for path, line, message in findings:
        print(f"{path}:{line}: {message}")
    print("netlist rules: " + (plural(len(findings), "finding") if findings else "clean"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
