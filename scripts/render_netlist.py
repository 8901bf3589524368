#!/usr/bin/env python3
"""Render the charge amplifier's schematic netlists from sizes.json."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "designs/chargeamp/sizes.json"
OUT = ROOT / "designs/chargeamp"

MOS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
CODE = ["code[3]", "code[2]", "code[1]", "code[0]"]

# Each cell: ports, and its devices by kind
# transistors: instance, sizes key, drain, gate, source, body
# stacks (series devices of one size): instance prefix, sizes key, top drain, gate, bottom source, body
# resistors (series strings): instance prefix, sizes key, first node, last node, inner node prefix or None
# capacitors (MIM): instance, sizes key, top plate, bottom plate
OTA = {
    "ports": "vdd vss inp inn outp outn vcm ibias pb",
    "transistors": [
        ("xmb1", "mb1", "ibias", "ibias", "sb1", "vss"),
        ("xmb2", "mb2", "pb", "ibias", "sb2", "vss"),
        ("xmb3", "mb3", "pb", "pb", "vdd", "vdd"),
        ("xmt", "mt", "tail", "pb", "vdd", "vdd"),
        ("xm1a", "m1", "d1p", "inp", "tail", "tail"),
        ("xm1b", "m1", "d1n", "inn", "tail", "tail"),
        ("xm7a", "m7", "d1p", "vcm", "tail", "vdd"),
        ("xm7b", "m7", "d1n", "vcm", "tail", "vdd"),
        ("xm3a", "m3", "d1p", "ibias", "s3p", "vss"),
        ("xm3b", "m3", "d1n", "ibias", "s3n", "vss"),
        ("xm4a", "m4", "d1p", "cmc", "vss", "vss"),
        ("xm4b", "m4", "d1n", "cmc", "vss", "vss"),
        ("xm8a", "m8", "d1p", "cmi", "vss", "vss"),
        ("xm8b", "m8", "d1n", "cmi", "vss", "vss"),
        ("xm5a", "m5", "outp", "d1p", "vss", "vss"),
        ("xm5b", "m5", "outn", "d1n", "vss", "vss"),
        ("xm6a", "m6", "outp", "pb", "vdd", "vdd"),
        ("xm6b", "m6", "outn", "pb", "vdd", "vdd"),
        ("xmsa", "msen", "outp", "sg", "cms", "cms"),
        ("xmsb", "msen", "outn", "sg", "cms", "cms"),
        ("xmsg", "msg", "sg", "sg", "vcm", "vcm"),
        ("xmsk", "msk", "sg", "ibias", "vss", "vss"),
        ("xmc5", "mc5", "ctail", "pb", "vdd", "vdd"),
        ("xmc1", "mc1", "cmc", "cms", "ctail", "ctail"),
        ("xmc2", "mc1", "cmr", "vcm", "ctail", "ctail"),
        ("xmc3", "mc3", "cmc", "cmc", "vss", "vss"),
        ("xmc4", "mc3", "cmr", "cmr", "vss", "vss"),
        ("xmp1", "mp", "cx", "cx", "vdd", "vdd"),
        ("xmp2", "mp", "cmi", "cx", "vdd", "vdd"),
    ],
    "stacks": [
        ("xmc6", "mc6", "cmi", "cmr", "vss", "vss"),
        ("xmc7", "mc6", "cx", "cmc", "vss", "vss"),
    ],
    "resistors": [
        ("xrb1", "rb", "sb1", "vss", None),
        ("xrb2", "rb", "sb2", "vss", None),
        ("xrsp", "rs", "s3p", "vss", None),
        ("xrsn", "rs", "s3n", "vss", None),
        ("xrzp", "rz", "d1p", "zp", None),
        ("xrzn", "rz", "d1n", "zn", None),
    ],
    "capacitors": [
        ("xccp", "cc", "zp", "outp"),
        ("xccn", "cc", "zn", "outn"),
        ("xcsp", "cs", "cms", "outp"),
        ("xcsn", "cs", "cms", "outn"),
        ("xci", "ci", "cmi", "vss"),
        ("xciu", "ci", "cmi", "vdd"),
    ],
}

# Each half's pseudo-resistor runs from an output to the opposite input, its n-well on the output
FB = {
    "ports": "inp inn outp outn vg vss",
    "stacks": [
        ("xprp", "pr", "outn", "vg", "inp", "outn"),
        ("xprn", "pr", "outp", "vg", "inn", "outp"),
    ],
    "capacitors": [
        ("xcfp", "cf", "inp", "outn"),
        ("xcfn", "cf", "inn", "outp"),
    ],
}


def tune_cell(sizes):
    """Build the tune cell's device lists: replica, ladder, switch tree, decoder, bias and filter."""
    if sizes["rl"]["units"] != 15:
        raise ValueError("the ladder needs 15 segments, one for each step of the 16-to-1 switch tree")
    # Tree level k joins node pairs of the level below under bit k; a 1 selects the odd member
    transistors = [("xrep", "rep", "tap0", "tap0", "vcm", "vcm")]
    below = [f"tap{i}" for i in range(16)]
    for bit in range(4):
        above = [f"s{bit}_{j}" for j in range(len(below) // 2)] if bit < 3 else ["sink"]
        for i, node in enumerate(below):
            gate = f"code[{bit}]" if i % 2 else f"codeb{bit}"
            transistors.append((f"xsw{bit}_{i}", "sw", node, gate, above[i // 2], "vss"))
        below = above
    for bit in range(4):
        transistors.append((f"xinvp{bit}", "invp", f"codeb{bit}", f"code[{bit}]", "vdd", "vdd"))
        transistors.append((f"xinvn{bit}", "invn", f"codeb{bit}", f"code[{bit}]", "vss", "vss"))
    transistors += [
        ("xmnd", "mn", "nb", "nb", "vss", "vss"),
        ("xmns", "mn", "sink", "nb", "vss", "vss"),
    ]
    return {
        "ports": "vdd vss vcm pb " + " ".join(CODE) + " vg",
        "transistors": transistors,
        "stacks": [("xmcp", "mcp", "nb", "pb", "vdd", "vdd")],
        "resistors": [
            ("xrl", "rl", "tap0", "tap15", "tap"),
            ("xrf", "rf", "tap15", "vg", None),
        ],
        "capacitors": [("xcflt", "cflt", "vg", "vcm")],
    }


TOP = {
    "ports": "vdd vss inp inn outp outn vcm ibias " + " ".join(CODE),
    "instances": [
        ("xota", "vdd vss inp inn outp outn vcm ibias pb", "chargeamp_ota"),
        ("xfb", "inp inn outp outn vg vss", "chargeamp_fb"),
        ("xtune", "vdd vss vcm pb " + " ".join(CODE) + " vg", "chargeamp_tune"),
    ],
}


def fmt(value):
    return f"{value:g}"


def mos(name, dev, d, g, s, b):
    line = f"{name} {d} {g} {s} {b} {MOS[dev['kind']]} w={fmt(dev['w'])} l={fmt(dev['l'])}"
    if dev["m"] != 1:
        line += f" m={dev['m']}"
    return line


def render_cell(name, cell, sizes):
    lines = [
        f"* {name} schematic",
        "* Generated by scripts/render_netlist.py from designs/chargeamp/sizes.json; edit those, not this file.",
        f".subckt {name} {cell['ports']}",
    ]
    for inst, key, d, g, s, b in cell.get("transistors", []):
        lines.append(mos(inst, sizes[key], d, g, s, b))
    for prefix, key, top, gate, bottom, body in cell.get("stacks", []):
        dev = sizes[key]
        count = dev["series"]
        nodes = [top] + [f"{prefix[1:]}_{i}" for i in range(1, count)] + [bottom]
        for i in range(count):
            lines.append(mos(f"{prefix}_{i + 1}", dev, nodes[i], gate, nodes[i + 1], body))
    for prefix, key, first, last, inner in cell.get("resistors", []):
        dev = sizes[key]
        units = dev["units"]
        inner = inner or f"{prefix[1:]}_"
        nodes = [first] + [f"{inner}{i}" for i in range(1, units)] + [last]
        for i in range(units):
            inst = prefix if units == 1 else f"{prefix}_{i + 1}"
            lines.append(f"{inst} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__{dev['kind']} l={fmt(dev['l'])}")
    for inst, key, top, bottom in cell.get("capacitors", []):
        dev = sizes[key]
        lines.append(f"{inst} {top} {bottom} sky130_fd_pr__{dev['kind']} w={fmt(dev['w'])} l={fmt(dev['l'])}")
    for inst, nets, sub in cell.get("instances", []):
        lines.append(f"{inst} {nets} {sub}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def render(sizes):
    """Return the text of every cell's netlist, keyed by file name."""
    cells = [
        ("chargeamp_ota", OTA, sizes["chargeamp_ota"]),
        ("chargeamp_fb", FB, sizes["chargeamp_fb"]),
        ("chargeamp_tune", tune_cell(sizes["chargeamp_tune"]), sizes["chargeamp_tune"]),
        ("chargeamp", TOP, {}),
    ]
    return {f"{name}.spice": render_cell(name, cell, cell_sizes) for name, cell, cell_sizes in cells}


def main(argv):
    sizes_path = Path(argv[1]) if len(argv) > 1 else SIZES
    out_dir = Path(argv[2]) if len(argv) > 2 else OUT
    try:
        texts = render(json.loads(sizes_path.read_text()))
    except (OSError, KeyError, TypeError, ValueError) as err:
        sys.exit(f"render_netlist: cannot render from {sizes_path}: {err!r}")
    # Write only once every cell has rendered, so a bad file leaves nothing half-written
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out_dir / name).write_text(text)
        print(f"render_netlist: wrote {out_dir / name}")


if __name__ == "__main__":
    main(sys.argv)
