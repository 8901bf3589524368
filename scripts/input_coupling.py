#!/usr/bin/env python3
"""Tabulate the extracted coupling of inp and inn to every other net."""
import re
import sys
from collections import defaultdict

INPUTS = ("inp", "inn")
MIRROR = {"d1p": "d1n", "d1n": "d1p", "outp": "outn", "outn": "outp",
          "s3p": "s3n", "s3n": "s3p", "zp": "zn", "zn": "zp"}
# Nets inside the placed OTA lose their instance prefix, so the OTA's and the block's tables line up
OTA_PREFIX = "xota_"
# The two halves' stack nets of the feedback cell face each other
STACK = re.compile(r"^(xfb_pr)([pn])(_\d+)$")
UNITS = {"f": 1.0, "p": 1e3, "": 1e15}


def farads_to_ff(text):
    """Read a capacitance as ngspice writes it, bare in farads or with an f or p suffix."""
    suffix = text[-1].lower() if text[-1].isalpha() else ""
    if suffix not in UNITS:
        raise ValueError(f"capacitance {text!r} has an unknown unit")
    return float(text[:-1] if suffix else text) * UNITS[suffix]


def couplings(path):
    """Sum an extracted netlist's capacitors from each input to each net, in fF."""
    print(f"input_coupling: reading {path}", file=sys.stderr)
    table = defaultdict(float)
    with open(path) as deck:
        for number, line in enumerate(deck, 1):
            fields = line.split()
            if not fields or fields[0][0] not in "Cc":
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            a, b = (name.removeprefix(OTA_PREFIX) for name in fields[1:3])
            value = farads_to_ff(fields[3])
            if a in INPUTS:
                table[a, b] += value
            if b in INPUTS:
                table[b, a] += value
    if not table:
        raise ValueError(f"{path}: no capacitor touches inp or inn")
    return table


def mirror(net):
    """Map a net to the one that the differential symmetry puts it against."""
    stack = STACK.match(net)
    if stack:
        return stack.group(1) + {"p": "n", "n": "p"}[stack.group(2)] + stack.group(3)
    return MIRROR.get(net, net)


def difference(table, net):
    """Compare inp to a net with inn to its mirror."""
    return round(table["inp", net] - table["inn", mirror(net)], 3) + 0.0


def row(cells):
    """Format one row of a list-table."""
    return "\n".join(f"   {'*' if i == 0 else ' '} - {cell}".rstrip() for i, cell in enumerate(cells))


def main(arguments):
    if not arguments or any("=" not in argument for argument in arguments):
        sys.exit("usage: input_coupling.py LABEL=NETLIST [LABEL=NETLIST ...]")
    columns = [argument.split("=", 1) for argument in arguments]
    try:
        tables = [couplings(path) for _, path in columns]
    except (OSError, ValueError) as err:
        sys.exit(f"input_coupling: {err}")
    nets = sorted({net for table in tables for _, net in table} - set(INPUTS))

    # Print each net, then the other input and the totals
    header = ["Net"]
    for label, _ in columns:
        header += [f"inp {label}", f"inn {label}", f"Difference {label}"]
    print(".. list-table::\n   :header-rows: 1\n")
    print(row(header))
    for net in nets:
        cells = [net]
        for table in tables:
            cells += [f"{table['inp', net]:.3f}", f"{table['inn', net]:.3f}", f"{difference(table, net):+.3f}"]
        print(row(cells))
    cells = ["the other input"]
    for table in tables:
        cells += [f"{table['inp', 'inn']:.3f}", f"{table['inn', 'inp']:.3f}", ""]
    print(row(cells))
    cells = ["total"]
    for table in tables:
        totals = [sum(value for (port, _), value in table.items() if port == name) for name in INPUTS]
        cells += [f"{totals[0]:.2f}", f"{totals[1]:.2f}", f"{totals[0] - totals[1]:+.2f}"]
    print(row(cells))


if __name__ == "__main__":
    main(sys.argv[1:])
