#!/usr/bin/env python3
"""Type out the trim banks of ref_output into spice/ref_output.spice.

The banks are regular: one device a code step in each bank, TRIM[3:0] as groups of
1, 2, 4 and 8 devices and TRIM[6:4] as seven thermometer cells of 16. The script
rewrites the part of the netlist between its two marker lines, and --check reports
a netlist that no longer matches it.
"""

import argparse
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "ref_output.spice"
BEGIN = "* trim banks, typed out by tools/trim_banks.py"
END = "* end of trim banks"

LVT = "sky130_fd_pr__nfet_01v8_lvt"
SVT = "sky130_fd_pr__nfet_01v8"
DIFFUSION = 0.29

# one code step of the follower bank and of the sink bank
FOLLOWER_UNIT = (LVT, 1.2, 7)
SINK_UNIT = (SVT, 0.45, 15)
SWITCH = (SVT, 0.42, 1)

BINARY_BITS = 4
CELLS = 7
CELL_SIZE = 16


def groups():
    """(line, devices) of every switched group: binary bits, then thermometer cells."""
    binary = [(f"B{bit}", 2 ** bit) for bit in range(BINARY_BITS)]
    thermometer = [(f"T{cell}", CELL_SIZE) for cell in range(1, CELLS + 1)]
    return binary + thermometer


def device(name, drain, gate, source, body, unit):
    model, width, length = unit
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} {model} W={width:g} L={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nf=1")


def banks():
    lines = [BEGIN,
             "* follower bank: lvt units beside MF, a drain switch each group, on while its line is high",
             "* sink bank: svt units beside MS, a source switch each group, on while the complement is high"]
    for line, count in groups():
        lines.append(f"* {line}, {count} unit{'' if count == 1 else 's'} in each bank")
        node = f"F{line}"
        lines.append(device(f"XSF{line}", "NF", line, node, "VREF", SWITCH))
        lines += [device(f"XF{line}_{index}", node, "VG", "VREF", "VREF", FOLLOWER_UNIT)
                  for index in range(1, count + 1)]
        node = f"S{line}"
        lines.append(device(f"XSS{line}", node, f"{line}N", "VSS", "VSS", SWITCH))
        lines += [device(f"XS{line}_{index}", "VREF", "VG", node, "VSS", SINK_UNIT)
                  for index in range(1, count + 1)]
    lines.append(END)
    return lines


def rewrite(text):
    lines = text.split("\n")
    try:
        start, stop = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise SystemExit(f"{NETLIST}: the marker lines of the trim banks are missing")
    return "\n".join(lines[:start] + banks() + lines[stop + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="report, don't rewrite")
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    text = args.netlist.read_text()
    new = rewrite(text)
    if args.check:
        if new != text:
            print(f"{args.netlist}: trim banks differ from tools/trim_banks.py")
            return 1
        print(f"{args.netlist}: trim banks match")
        return 0
    args.netlist.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
