#!/usr/bin/env python3
"""Wide metal spacing"""

import argparse
import os
import sys

import klayout.db as db

# kit layers (layer, datatype) from layers_def.drc
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
IND = (27, 0)

# kit rules: layer, rule, space, width and run in um
RULES = [
    ("Metal1", "M1.e", 0.22, 0.30, 1.0),
    ("Metal1", "M1.f", 0.60, 10.0, 10.0),
]
for number in range(2, 6):
    RULES.append((f"Metal{number}", f"M{number}.e", 0.24, 0.39, 1.0))
    RULES.append((f"Metal{number}", f"M{number}.f", 0.60, 10.0, 10.0))
RULES.append(("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0))


def fail(message):
    """Report why the check cannot run and exit 2."""
    print(f"wide metal: cannot run: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    """Read a layout file and return it with the cell to check."""
    if not os.path.isfile(path):
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"several top cells in {path} ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    """Flatten one layer of the cell into a region."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def wide_space(metal, source, space, width, run, dbu):
    """Boxes where metal comes closer than space to a wide part over a long run."""
    # A part is wide when it survives sizing down by half the width, so exactly the
    # limit width is narrow. The run is the projection of one facing edge onto the
    # other, and it must exceed the limit by one database unit.
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return set()
    pairs = metal.separation_check(
        wide, round(space / dbu), metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1)

    # merge pairs found from both sides when two wide lines face each other
    return {pair.bbox() for pair in pairs.each()}


def main():
    parser = argparse.ArgumentParser(description="Wide metal spacing on Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    # read layout
    print(f"reading {args.gds}", flush=True)
    layout, cell = load(args.gds, args.cell)
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        fail(f"no Metal1 to Metal5 or TopMetal2 in {cell.name}")
    inductor = region(layout, cell, IND)
    print(f"checking {cell.name}", flush=True)

    # run each rule
    # TopMetal2 under IND is not taken as wide, as in the kit deck.
    violations = []
    for name, rule, space, width, run in RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        source = metal - inductor if name == "TopMetal2" else metal
        boxes = wide_space(metal, source, space, width, run, layout.dbu)
        print(f"{name} {rule} (space {space:g} um, width > {width:g} um, run > {run:g} um): "
              f"{len(boxes)} found", flush=True)
        for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
            violations.append((name, rule, space, box.to_dtype(layout.dbu)))

    # report
    count = len(violations)
    print(f"wide metal: {count} violation{'' if count == 1 else 's'} in {cell.name}")
    for name, rule, space, area in violations:
        print(f"  {name} {rule} space < {space:g} um: "
              f"({area.left:.3f}, {area.bottom:.3f}) ({area.right:.3f}, {area.top:.3f}) um")
    sys.exit(1 if count else 0)


if __name__ == "__main__":
    main()
