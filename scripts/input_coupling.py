#!/usr/bin/env python3
"""Tabulate the extracted coupling of inp and inn to every other net."""
import sys
from collections import defaultdict

INPUTS = ("inp", "inn")
MIRROR = {"d1p": "d1n", "d1n": "d1p", "outp": "outn", "outn": "outp",
          "s3p": "s3n", "s3n": "s3p", "zp": "zn", "zn": "zp"}


def couplings(path):
    """Sum an extracted netlist's capacitors from each input to each net, in fF."""
    print(f"input_coupling: reading {path}", file=sys.stderr)
    table = defaultdict(float)
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if len(fields) != 4 or fields[0][0] not in "Cc":
                continue
            a, b = fields[1], fields[2]
            value = float(fields[3]) * 1e15
            if a in INPUTS:
                table[a, b] += value
            if b in INPUTS:
                table[b, a] += value
    return table


def difference(table, net):
    """Compare inp to a net with inn to its mirror, the net that the differential symmetry maps it to."""
    return round(table["inp", net] - table["inn", MIRROR.get(net, net)], 3) + 0.0


def row(cells):
    """Format one row of a list-table."""
    return "\n".join(f"   {'*' if i == 0 else ' '} - {cell}".rstrip() for i, cell in enumerate(cells))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: input_coupling.py BEFORE.spice AFTER.spice")
    tables = couplings(sys.argv[1]), couplings(sys.argv[2])
    nets = sorted({net for table in tables for _, net in table} - set(INPUTS))

    # Print each net, then the other input and the totals
    print(".. list-table::\n   :header-rows: 1\n")
    print(row(["Net", "inp before", "inn before", "Difference before", "inp after", "inn after", "Difference after"]))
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
    main()
