#!/usr/bin/env python3
"""Write the pins and outlines of placed cells as Tcl, for the top cell's script."""
import sys

import klayout.db as db

# Magic's internal unit is 5 nm
SCALE = 200


def cell_pins(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    pins = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                pins.append((shape.text_string, round(text.x * layout.dbu * SCALE), round(text.y * layout.dbu * SCALE)))
            shapes.next()
    box = top.dbbox()
    outline = [round(value * SCALE) for value in (box.left, box.bottom, box.right, box.top)]
    return top.name, sorted(pins, key=lambda pin: pin[1]), outline


def main(paths):
    if not paths:
        sys.exit("pins.py: give the GDS files of the cells")
    for path in paths:
        name, pins, outline = cell_pins(path)
        if not pins:
            sys.exit(f"pins.py: {path} has no labelled pins")
        listed = " ".join(f"{{{{{pin}}} {x} {y}}}" for pin, x, y in pins)
        print(f"dict set pins {name} {{{listed}}}")
        print(f"dict set outline {name} {{{' '.join(map(str, outline))}}}")


if __name__ == "__main__":
    main(sys.argv[1:])
