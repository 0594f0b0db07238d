#!/usr/bin/env python3
"""Wide metal spacing"""

import sys

import klayout.db as db

from layout_file import cannot_run, open_from_command_line, region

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
    cannot_run("wide metal", message)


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
    layout, cell = open_from_command_line("wide metal", "Wide metal spacing on Metal1 to Metal5 and TopMetal2")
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
