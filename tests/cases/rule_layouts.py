"""Layouts for the rule script tests"""

from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
IND = (27, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, cells):
    """Write cells of boxes (layer, left, bottom, right, top in um) to folder/name.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, boxes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, left, bottom, right, top in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(left=0.0, bottom=0.0, right=2.0, top=2.0):
    """Boxes of a ptap tie."""
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


def pair(layer, width, space, length=2.0, neighbor=0.2, offset=0.0):
    """A line of the width and a neighbor line to its right, shifted up by offset."""
    return [(layer, 0.0, 0.0, width, length),
            (layer, width + space, offset, width + space + neighbor, length + offset)]


# LU.b

def lu_far_edge_19_5(folder):
    return write(folder, "lu_far_edge_19_5", {"case": tie() + [(ACTIV, 21.0, 0.75, 21.5, 1.25)]})


def lu_near_edge_20_0(folder):
    return write(folder, "lu_near_edge_20_0", {"case": tie() + [(ACTIV, 22.0, 0.75, 22.5, 1.25)]})


def lu_diagonal_19_5(folder):
    corner = 2.0 + 13.788
    return write(folder, "lu_diagonal_19_5", {"case": tie() + [(ACTIV, corner - 0.2, corner - 0.2, corner, corner)]})


def lu_diagonal_20_5(folder):
    corner = 2.0 + 14.496
    return write(folder, "lu_diagonal_20_5", {"case": tie() + [(ACTIV, corner - 0.2, corner - 0.2, corner, corner)]})


def lu_inside_nwell(folder):
    boxes = tie() + [(NWELL, 40.0, 0.0, 50.0, 10.0), (ACTIV, 44.0, 4.0, 46.0, 6.0)]
    return write(folder, "lu_inside_nwell", {"case": boxes})


def lu_no_tie(folder):
    return write(folder, "lu_no_tie", {"case": [(ACTIV, 0.0, 0.0, 2.0, 2.0)]})


def lu_partly_far(folder):
    return write(folder, "lu_partly_far", {"case": tie() + [(ACTIV, 10.0, 0.0, 30.0, 2.0)]})


def lu_pplus_in_nwell(folder):
    boxes = [(NWELL, 0.0, 0.0, 6.0, 6.0)] + tie(2.0, 2.0, 4.0, 4.0) + [(ACTIV, 10.0, 2.0, 11.0, 3.0)]
    return write(folder, "lu_pplus_in_nwell", {"case": boxes})


def lu_no_activ(folder):
    return write(folder, "lu_no_activ", {"case": [(METAL1, 0.0, 0.0, 2.0, 2.0)]})


# wide metal

def metal1_wide_0_22(folder):
    return write(folder, "metal1_wide_0_22", {"case": pair(METAL1, 0.31, 0.22)})


def metal1_wide_0_21(folder):
    return write(folder, "metal1_wide_0_21", {"case": pair(METAL1, 0.31, 0.21)})


def metal1_narrow_0_21(folder):
    return write(folder, "metal1_narrow_0_21", {"case": pair(METAL1, 0.29, 0.21)})


def metal1_width_0_30(folder):
    return write(folder, "metal1_width_0_30", {"case": pair(METAL1, 0.30, 0.21)})


def metal1_run_1_0(folder):
    return write(folder, "metal1_run_1_0", {"case": pair(METAL1, 0.31, 0.21, offset=1.0)})


def metal1_run_0_9(folder):
    return write(folder, "metal1_run_0_9", {"case": pair(METAL1, 0.31, 0.21, offset=1.1)})


def metal1_run_1_1(folder):
    return write(folder, "metal1_run_1_1", {"case": pair(METAL1, 0.31, 0.21, offset=0.9)})


def metal3_wide_0_24(folder):
    return write(folder, "metal3_wide_0_24", {"case": pair(METAL3, 0.40, 0.24)})


def metal3_wide_0_23(folder):
    return write(folder, "metal3_wide_0_23", {"case": pair(METAL3, 0.40, 0.23)})


def metal3_narrow_0_23(folder):
    return write(folder, "metal3_narrow_0_23", {"case": pair(METAL3, 0.39, 0.23)})


def metal2_huge_0_60(folder):
    return write(folder, "metal2_huge_0_60", {"case": pair(METAL2, 10.1, 0.60, length=12.0, neighbor=0.5)})


def metal2_huge_0_59(folder):
    return write(folder, "metal2_huge_0_59", {"case": pair(METAL2, 10.1, 0.59, length=12.0, neighbor=0.5)})


def topmetal2_wide_5_0(folder):
    return write(folder, "topmetal2_wide_5_0", {"case": pair(TOPMETAL2, 5.1, 5.0, length=51.0, neighbor=2.0)})


def topmetal2_wide_4_9(folder):
    return write(folder, "topmetal2_wide_4_9", {"case": pair(TOPMETAL2, 5.1, 4.9, length=51.0, neighbor=2.0)})


def topmetal2_inductor_4_9(folder):
    boxes = pair(TOPMETAL2, 5.1, 4.9, length=51.0, neighbor=2.0) + [(IND, -1.0, -1.0, 6.0, 52.0)]
    return write(folder, "topmetal2_inductor_4_9", {"case": boxes})


def no_metal(folder):
    return write(folder, "no_metal", {"case": tie()})


# files and cells

def two_tops(folder):
    near = tie() + [(ACTIV, 4.0, 0.0, 5.0, 2.0)] + pair(METAL1, 0.31, 0.22)
    alone = [(ACTIV, 0.0, 0.0, 2.0, 2.0)] + pair(METAL1, 0.31, 0.21)
    return write(folder, "two_tops", {"near": near, "alone": alone})


def garbled(folder):
    path = write(folder, "garbled", {"case": tie() + pair(METAL1, 0.31, 0.22)})
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] + b"\xff\x00garbled" * 8)
    return path
