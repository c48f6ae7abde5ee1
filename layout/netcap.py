"""Print the wiring capacitance of chosen nets of an extracted netlist and the cell's area.

usage: netcap.py EXTRACTED.spice REPORT.json CELL NET [NET ...]
"""

import json
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpna]?)", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match[1]) * UNITS[match[2]]


def wiring(text):
    """{net: total wiring capacitance in farads} from the C lines of a netlist."""
    total = {}
    for line in text.splitlines():
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"unread capacitor line: {line!r}")
        farads = value(fields[3])
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + farads
    return total


def area(report, cell):
    figures = json.loads(Path(report).read_text()).get("figures", {})
    key = f"{cell}.area_um2"
    if key not in figures:
        raise ValueError(f"{report} has no figure {key}")
    return figures[key]


def main(argv):
    if len(argv) < 4:
        raise ValueError(__doc__.strip().splitlines()[-1])
    netlist, report, cell, *nets = argv
    total = wiring(Path(netlist).read_text())
    if absent := [net for net in nets if net not in total]:
        raise ValueError(f"{netlist} has no wiring capacitance on {', '.join(absent)}")
    for net in nets:
        print(f"{cell} wiring capacitance on {net} = {total[net] * 1e15:.2f} fF")
    print(f"{cell} area = {area(report, cell):.0f} um2")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"netcap: {error}")
