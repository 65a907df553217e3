#!/usr/bin/env python3
"""Schematic rule check for the hand-written hopnap netlists."""

import re
import sys
from collections import Counter
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"

# kit devices and their pin counts
KIT_MOS = {
    "nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt",
    "nfet_g5v0d10v5", "nfet_g5v0d16v0",
    "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt",
    "pfet_g5v0d10v5", "pfet_g5v0d16v0",
}
KIT_CAPS = {"cap_mim_m3_1", "cap_mim_m3_2"}
MOS_PINS = 4
CAP_PINS = 2

# rule limits, geometry in um
SUPPLIES = {"VDD", "VSS"}
MULTIPLIERS = ("m", "mult")
DIFFUSION_LENGTH = 0.29
MAX_L = 20.0
MIN_LVT_W = 0.42
TOLERANCE = 0.01
WIRE_BASE = 2e-15
WIRE_PER_TERMINAL = 0.5e-15

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
PLAIN_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
NUMBER = re.compile(f"({PLAIN_NUMBER})(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(Exception):
    def __init__(self, message, line=0):
        super().__init__(message)
        self.line = line


@dataclass
class Finding:
    path: str
    line: int
    rule: str
    message: str

    def __str__(self):
        where = f"{self.path}:{self.line}" if self.line else self.path
        return f"{where}: {self.rule}: {self.message}"


@dataclass
class Element:
    path: str
    line: int
    name: str
    nodes: list
    model: str = ""
    value: float | None = None
    params: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)

    @property
    def letter(self):
        return self.name[0].upper()

    @property
    def is_wire_load(self):
        return self.name.upper().startswith("CW")


@dataclass
class Subckt:
    path: str
    line: int
    name: str
    ports: list
    elements: list = field(default_factory=list)


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def close(value, target):
    return abs(value - target) <= TOLERANCE * abs(target)


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def fmt(value):
    return f"{value:.4g}"


def femto(farads):
    return f"{farads * 1e15:.4g} fF"


# parsing

def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as err:
        raise NetlistError(f"cannot read file ({err})") from err

    # A '+' line continues the last card, even across comment lines as in ngspice.
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no card to continue", number)
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def parse_params(name, tokens):
    params, texts = {}, {}
    for token in tokens:
        key, sep, text = token.partition("=")
        if not sep or not key or not text:
            raise NetlistError(f"{name}: cannot read '{token}' as param=value")
        key = key.lower()
        if key in params:
            raise NetlistError(f"{name}: {key} is given twice")
        try:
            params[key] = parse_value(text)
        except ValueError:
            raise NetlistError(f"{name}: {key}={text} is not a number") from None
        texts[key] = text
    return params, texts


def parse_element(path, number, text):
    # SPICE allows spaces around '=', so they are removed before the split.
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name = tokens[0]
    element = Element(path, number, name, [])

    if element.letter == "X":
        first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        positional = tokens[:first_param]
        if len(positional) < 2:
            raise NetlistError(f"{name}: instance has no subckt name")
        element.nodes = [n.upper() for n in positional[1:-1]]
        element.model = positional[-1].lower()
        element.params, element.texts = parse_params(name, tokens[first_param:])
        return element

    if element.letter == "C" and element.is_wire_load:
        if len(tokens) < 4 or any("=" in t for t in tokens[:4]):
            raise NetlistError(f"{name}: wire load needs two nodes and a value")
        try:
            element.value = parse_value(tokens[3])
        except ValueError:
            raise NetlistError(f"{name}: value {tokens[3]} is not a number") from None
        element.nodes = [n.upper() for n in tokens[1:3]]
        element.params, element.texts = parse_params(name, tokens[4:])
        return element

    # Every other element breaks rule 1, so its syntax is not read further.
    element.nodes = [n.upper() for n in tokens[1:]]
    return element


def parse_file(path):
    subckts, errors = [], []

    def error(number, message):
        errors.append(Finding(path, number, "error", message))

    try:
        lines = logical_lines(path)
    except NetlistError as err:
        return [], [Finding(path, err.line, "error", str(err))]

    current = None
    for number, text in lines:
        tokens = text.split()
        card = tokens[0].lower()

        if card == ".subckt":
            if current:
                error(number, f".subckt inside .subckt {current.name}")
                continue
            if len(tokens) < 2 or "=" in text:
                error(number, ".subckt needs a name and ports, and no parameters")
                continue
            ports = [p.upper() for p in tokens[2:]]
            repeated = sorted({p for p in ports if ports.count(p) > 1})
            if repeated:
                error(number, f".subckt {tokens[1]} repeats port {', '.join(repeated)}")
            current = Subckt(path, number, tokens[1].lower(), ports)
            continue

        if card == ".ends":
            if not current:
                error(number, ".ends without .subckt")
            elif len(tokens) > 1 and tokens[1].lower() != current.name:
                error(number, f".ends {tokens[1]} closes .subckt {current.name}")
            else:
                subckts.append(current)
            current = None
            continue

        if card.startswith("."):
            error(number, f"unsupported control line {tokens[0]}")
            continue

        if not current:
            error(number, f"{tokens[0]} is outside any .subckt")
            continue

        try:
            element = parse_element(path, number, text)
        except NetlistError as err:
            error(number, str(err))
            continue
        if any(e.name.upper() == element.name.upper() for e in current.elements):
            error(number, f"{element.name} is defined twice in {current.name}")
            continue
        current.elements.append(element)

    if current:
        error(current.line, f".subckt {current.name} has no .ends")
    if not subckts and not errors:
        error(0, "no .subckt in file")
    return subckts, errors


# rules

class Checker:
    def __init__(self, top, blocks):
        self.top = top
        self.blocks = {b.name: b for b in blocks}
        self.findings = []
        # load kind of every block port: plain, driven or unknown
        self.port_loads = {}

    def violation(self, where, rule, message):
        self.findings.append(Finding(where.path, where.line, f"rule {rule}", message))

    def error(self, where, message):
        self.findings.append(Finding(where.path, where.line, "error", message))

    def run(self):
        for block in self.blocks.values():
            self.check_block(block)
        self.check_top()
        return self.findings

    def check_multipliers(self, element):
        for key in MULTIPLIERS:
            if key in element.params:
                self.violation(element, 2, f"{element.name} has {key}={element.texts[key]}")

    # block devices

    def check_block(self, block):
        terminals = Counter()
        first_use = {}
        loads = {}
        countable = True

        for element in block.elements:
            if element.letter == "X":
                pins = self.check_instance(block, element)
                if pins is None:
                    countable = False
                    continue
                for node in pins:
                    terminals[node] += 1
                    first_use.setdefault(node, element)
            elif element.letter == "C" and element.is_wire_load:
                self.check_multipliers(element)
                if element.nodes[1] != "VSS":
                    self.violation(element, 1, f"{element.name} must end on VSS, "
                                   f"not {element.nodes[1]}")
                loads.setdefault(element.nodes[0], []).append(element)
            elif element.letter == "C":
                self.violation(element, 1, f"{element.name} is a capacitor without "
                               "the CW wire-load prefix")
            else:
                self.violation(element, 1, f"{element.name}: {element.letter} elements "
                               "are not allowed, only kit devices and CW wire loads")

        # An instance whose pins are unknown leaves every net count in doubt.
        if countable:
            self.check_loads(block, terminals, first_use, loads)
        else:
            self.port_loads[block.name] = {port: "unknown" for port in block.ports}

    def check_instance(self, block, element):
        """Returns the pins counted as terminals, or None if they are unknown."""
        self.check_multipliers(element)
        model = element.model

        if model in self.blocks or model == self.top.name:
            self.violation(element, 1, f"{element.name} places cell {model} inside "
                           f"block {block.name}, only kit devices are allowed")
            return []
        if not model.startswith(KIT_PREFIX):
            if "__" in model:
                self.violation(element, 1, f"{element.name} is {model}, "
                               "not a sky130_fd_pr device")
                return []
            self.error(element, f"{element.name} instances unknown subckt {model}")
            return None

        device = model[len(KIT_PREFIX):]
        if device in KIT_MOS:
            if not self.check_node_count(element, MOS_PINS):
                return None
            self.check_mos(element, device)
            return element.nodes
        if device in KIT_CAPS:
            return element.nodes if self.check_node_count(element, CAP_PINS) else None
        self.error(element, f"{element.name} is {model}, a device this check "
                   "has no pin list for")
        return None

    def check_node_count(self, element, expected):
        if len(element.nodes) == expected:
            return True
        self.error(element, f"{element.name} has {plural(len(element.nodes), 'node')}, "
                   f"{element.model} takes {expected}")
        return False

    def geometry(self, element, key):
        if key not in element.params:
            self.error(element, f"{element.name} has no {key.upper()}")
            return None
        # Geometry is in um, so a scale suffix here would be a unit slip.
        if not re.fullmatch(PLAIN_NUMBER, element.texts[key], re.IGNORECASE):
            self.error(element, f"{element.name} {key.upper()}={element.texts[key]} "
                       "must be a plain number in um")
            return None
        return element.params[key]

    def check_mos(self, element, device):
        width = self.geometry(element, "w")
        length = self.geometry(element, "l")
        if width is None or length is None:
            return
        if element.params.get("nf", 1.0) != 1.0:
            self.error(element, f"{element.name} has nf={element.texts['nf']}, "
                       "the diffusion rule is written for nf=1")
            return

        area = (width * DIFFUSION_LENGTH, "W*0.29")
        perimeter = (2 * (width + DIFFUSION_LENGTH), "2*(W+0.29)")
        for key, (target, formula) in (("ad", area), ("as", area),
                                       ("pd", perimeter), ("ps", perimeter)):
            if key not in element.params:
                self.violation(element, 3, f"{element.name} has no {key}, "
                               f"expected {fmt(target)} ({formula})")
            elif not close(element.params[key], target):
                self.violation(element, 3, f"{element.name} {key}={element.texts[key]}, "
                               f"expected {fmt(target)} ({formula})")

        if length > MAX_L:
            self.violation(element, 4, f"{element.name} L={element.texts['l']} "
                           f"is longer than {fmt(MAX_L)}")
        if device == "nfet_01v8_lvt" and width < MIN_LVT_W:
            self.violation(element, 4, f"{element.name} W={element.texts['w']} "
                           f"is narrower than {fmt(MIN_LVT_W)} for nfet_01v8_lvt")

    # wire loads

    def check_loads(self, block, terminals, first_use, loads):
        kinds = {}
        nets = [n for n in [*first_use, *loads] if n not in SUPPLIES]

        for net in dict.fromkeys(nets):
            count = terminals[net]
            caps = loads.get(net, [])
            plain = WIRE_PER_TERMINAL * count
            driven = WIRE_BASE + plain
            counted = plural(count, "terminal")

            if len(caps) > 1:
                names = ", ".join(c.name for c in caps)
                self.violation(caps[1], 5, f"net {net} has {len(caps)} wire loads "
                               f"({names}), expected exactly one")
                kinds[net] = "unknown"
                continue

            if net not in block.ports:
                if not caps:
                    self.violation(first_use[net], 5, f"net {net} has no wire load, "
                                   f"expected {femto(driven)} (2 fF + 0.5 fF x {counted})")
                elif count == 0:
                    self.violation(caps[0], 5, f"{caps[0].name} loads net {net}, "
                                   "which has no device terminals")
                elif not close(caps[0].value, driven):
                    self.violation(caps[0], 5, f"{caps[0].name} on {net} is "
                                   f"{femto(caps[0].value)}, expected {femto(driven)} "
                                   f"(2 fF + 0.5 fF x {counted})")
                continue

            if not caps:
                if count:
                    self.violation(first_use[net], 5, f"port {net} has no wire load, "
                                   f"expected {femto(plain)} or {femto(driven)} ({counted})")
                kinds[net] = "unknown" if count else "plain"
                continue

            value = caps[0].value
            if close(value, plain) and abs(value - plain) <= abs(value - driven):
                kinds[net] = "plain"
            elif close(value, driven):
                kinds[net] = "driven"
            else:
                self.violation(caps[0], 5, f"{caps[0].name} on port {net} is "
                               f"{femto(value)}, expected {femto(plain)} or "
                               f"{femto(driven)} ({counted})")
                kinds[net] = "unknown"

        self.port_loads[block.name] = {p: kinds.get(p, "plain") for p in block.ports}

    # top cell

    def check_top(self):
        joins = {}
        for element in self.top.elements:
            if element.letter != "X":
                self.violation(element, 1, f"{element.name} is a {element.letter} element, "
                               f"the top {self.top.name} may only instance blocks")
                continue
            self.check_multipliers(element)
            block = self.blocks.get(element.model)
            if block is None:
                if "__" in element.model:
                    self.violation(element, 1, f"{element.name} is {element.model}, "
                                   f"the top {self.top.name} may only instance blocks")
                else:
                    self.error(element, f"{element.name} instances unknown subckt "
                               f"{element.model}")
                continue
            extra = [k for k in element.params if k not in MULTIPLIERS]
            if extra:
                self.error(element, f"{element.name} passes {', '.join(extra)} to "
                           f"{block.name}, which takes no parameters")
            if len(element.nodes) != len(block.ports):
                self.error(element, f"{element.name} has "
                           f"{plural(len(element.nodes), 'node')}, "
                           f"{block.name} takes {len(block.ports)}")
                continue
            for node, port in zip(element.nodes, block.ports):
                joins.setdefault(node, []).append((element, block, port))

        # The top's own ports may carry either load in every block.
        exempt = SUPPLIES | set(self.top.ports)
        for net, users in joins.items():
            if net in exempt:
                continue
            kinds = [self.port_loads[block.name][port] for _, block, port in users]
            if "unknown" in kinds:
                continue
            drivers = [f"{element.name} ({block.name})"
                       for (element, block, _), kind in zip(users, kinds) if kind == "driven"]
            if len(drivers) != 1:
                where = ", ".join(drivers) if drivers else "no block"
                self.violation(users[0][0], 5, f"net {net} carries the extra 2 fF in "
                               f"{where}, expected exactly one block")


def check(paths):
    """Returns the findings for a top file followed by its block files."""
    if len(paths) < 2:
        raise ValueError("a top file and at least one block file are needed")

    parsed = [parse_file(path) for path in paths]
    errors = [finding for _, file_errors in parsed for finding in file_errors]
    if errors:
        return errors

    top_cells = parsed[0][0]
    if len(top_cells) != 1:
        return [Finding(paths[0], 0, "error", f"top file holds "
                        f"{plural(len(top_cells), '.subckt')}, expected exactly one")]
    top = top_cells[0]

    blocks, seen = [], {top.name: top}
    for cells, _ in parsed[1:]:
        for cell in cells:
            if cell.name in seen:
                errors.append(Finding(cell.path, cell.line, "error",
                                      f".subckt {cell.name} is also defined in "
                                      f"{seen[cell.name].path}"))
            seen[cell.name] = cell
            blocks.append(cell)
    if errors:
        return errors

    findings = Checker(top, blocks).run()
    order = {path: index for index, path in enumerate(paths)}
    return sorted(findings, key=lambda f: (order[f.path], f.line))


def summary(findings):
    errors = sum(f.rule == "error" for f in findings)
    violations = plural(len(findings) - errors, "violation")
    if errors:
        return f"netlist rules: incomplete, {plural(errors, 'error')}, {violations}"
    if findings:
        return f"netlist rules: {violations}"
    return "netlist rules: clean"


def main(argv):
    if len(argv) < 2:
        print("usage: netlist_rules.py TOP.spice BLOCK.spice...", file=sys.stderr)
        return 1
    findings = check(argv)
    for finding in findings:
        print(finding)
    print(summary(findings))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
