#!/usr/bin/env python3
"""LU.b substrate tie distance"""

import math
import sys

import klayout.db as db

from layout_file import cannot_run, open_from_command_line, region

# kit layers (layer, datatype) from layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 128


def fail(message):
    """Report why the check cannot run and exit 2."""
    cannot_run("LU.b", message)


def disk(radius):
    """Polygon close to a circle, with vertices on the axes and diagonals."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def main():
    layout, cell = open_from_command_line("LU.b", "LU.b: every N+ Activ outside NWell lies within 20 um of a ptap tie")
    activ, nsd_block, psd, nwell, pwell_block = (
        region(layout, cell, layer) for layer in (ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK))
    if activ.is_empty():
        fail(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) in {cell.name}")

    # derive N+ Activ and ptap
    # Gates are not cut out of Activ, as in the kit deck, so a channel must be near a tie too.
    not_substrate = nwell + pwell_block
    n_active = activ - psd - nsd_block - not_substrate
    ties = (activ & psd) - not_substrate
    print(f"checking {cell.name}: {n_active.count()} N+ Activ areas, {ties.count()} ptap ties", flush=True)

    # grow ties and keep N+ beyond reach
    # The kit deck flags only N+ shapes that touch no grown tie. Here every part must be covered,
    # and ties are grown by a 128-gon disk (Minkowski sum), a Euclidean distance that errs at
    # most 6 nm short between vertices, where plain sizing would give square corners.
    radius = round(TIE_DISTANCE / layout.dbu)
    reach = ties.minkowski_sum(disk(radius)) if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()

    # report
    boxes = sorted((polygon.bbox() for polygon in far.each()), key=lambda box: (box.left, box.bottom))
    count = len(boxes)
    print(f"LU.b: {count} violation{'' if count == 1 else 's'} in {cell.name}")
    for box in boxes:
        area = box.to_dtype(layout.dbu)
        print(f"  Activ LU.b N+ beyond {TIE_DISTANCE:g} um of a ptap: "
              f"({area.left:.3f}, {area.bottom:.3f}) ({area.right:.3f}, {area.top:.3f}) um")
    sys.exit(1 if count else 0)


if __name__ == "__main__":
    main()
