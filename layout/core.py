# dvcc_filter core layout

import sys

from draw import Band, Drawing, spines, um

# transistors: total width and length in um, fingers
SIZES = {
    "MTA": (44, 2, 4), "MTB": (44, 2, 4),
    "MA1": (12, 0.5, 2), "MA2": (12, 0.5, 2), "MB1": (12, 0.5, 2), "MB2": (12, 0.5, 2),
    "MM1": (9, 1.5, 1), "MM2": (9, 1.5, 1),
    "MCB": (4, 2, 1), "MCD": (6, 0.3, 1),
    "MNX": (16, 3, 2), "MNZ": (16, 3, 2),
    "MNCX": (24, 0.3, 4), "MNCZ": (24, 0.3, 4),
    "MPX": (40, 6, 4), "MPZ": (40, 6, 4),
    "M1": (10, 1, 2), "M2": (40, 1, 8), "M3": (4, 2, 1), "M4": (4, 2, 1),
    "MS1": (0.5, 20, 1), "MS2": (10, 1, 2), "MS3": (1, 1, 1),
    "MO1": (20, 1, 4), "MO2": (20, 1, 4),
    "MND": (1, 0.5, 1), "MSD": (1, 0.5, 1), "MPU": (1, 0.5, 1), "MIN": (1, 0.13, 1), "MIP": (2, 0.13, 1),
}

# resistors: width, length in um and bends
RESISTORS = {"XRS": (1, 36, 0), "XRCB": (1, 135, 3)}

# terminals: drain, gate, source, body
NETS = {
    "MTA": ("sa", "pbias", "vdd", "vdd"), "MTB": ("sb", "pbias", "vdd", "vdd"),
    "MA1": ("nl", "y1", "sa", "sa"), "MA2": ("nr", "y2", "sa", "sa"),
    "MB1": ("nl", "vref", "sb", "sb"), "MB2": ("nr", "xs", "sb", "sb"),
    "MM1": ("nl", "nr", "vss", "vss"), "MM2": ("nr", "nr", "vss", "vss"),
    "MCB": ("vbn", "pbias", "vdd", "vdd"), "MCD": ("vcr", "vcr", "vss", "vss"),
    "MNX": ("nx", "nl", "vss", "vss"), "MNZ": ("nz", "nl", "vss", "vss"),
    "MNCX": ("x", "vbn", "nx", "vss"), "MNCZ": ("z", "vbn", "nz", "vss"),
    "MPX": ("x", "pbias", "vdd", "vdd"), "MPZ": ("z", "pbias", "vdd", "vdd"),
    "M1": ("nbias", "nbias", "vss", "vss"), "M2": ("pbias", "nbias", "sr", "vss"),
    "M3": ("pbias", "pbias", "vdd", "vdd"), "M4": ("nbias", "pbias", "vdd", "vdd"),
    "MS1": ("st", "pd", "vdd", "vdd"), "MS2": ("st", "nbias", "vss", "vss"),
    "MS3": ("pbias", "st", "vss", "vss"),
    "MO1": ("ib_vcm", "nbias", "vss", "vss"), "MO2": ("ib_buf", "nbias", "vss", "vss"),
    "MND": ("nbias", "pd", "vss", "vss"), "MSD": ("st", "pd", "vss", "vss"), "MPU": ("pbias", "pdb", "vdd", "vdd"),
    "MIN": ("pdb", "pd", "vss", "vss"), "MIP": ("pdb", "pd", "vdd", "vdd"),
    "XRS": ("sr", "vss"), "XRCB": ("vbn", "vcr"),
}
PORTS = ["vdd", "vss", "y1", "y2", "x", "xs", "z", "vref", "ib_vcm", "ib_buf", "pd"]

# vertical Metal3 spines, x in um, a net each
SPINES = {
    "vss": [0.8], "vdd": [2.6], "sr": [5.0], "y1": [6.4], "nr": [7.6], "ib_vcm": [8.8], "y2": [10.0], "sa": [11.2],
    "nbias": [12.4], "pd": [13.4], "vcr": [14.4], "pbias": [16.2], "st": [17.4], "pdb": [18.6], "ib_buf": [19.8], "sb": [21.0], "vref": [22.2],
    "xs": [23.4], "nl": [24.6], "x": [38.0], "vbn": [40.0], "z": [42.0],
}
POWER = {"vdd", "vss"}

drawing = Drawing("core", SIZES, NETS)


def resistor(name, x, y, nets=None):
    """A resistor lying along x from (x, y), its stripes stacked downwards, a Metal2 stub on each pad. Returns its right end."""
    width, length, bends = RESISTORS[name]

    # split the length over the stripes: the PCell's l is one stripe's, and the centre line must keep the schematic's
    stripe = (length - bends * (2 * width + 0.18)) / (bends + 1)
    cell = drawing.place("rppd", x, y, 3, w=um(width), l=um(stripe), b=str(bends), ps="0.18u")
    ends = drawing.pads(cell, x, y, 3)
    for point, net in zip(ends, nets or NETS[name]):
        drawing.via("Metal1", "Via1", "Metal2", point.x, point.y)

        # keep the stub off the far pad of a straight stripe
        far = [other.x for other in ends if other != point and abs(other.y - point.y) < 0.5]
        allowed = (-1e9, 1e9)
        if far:
            allowed = (-1e9, far[0] - 1.0) if far[0] > point.x else (far[0] + 1.0, 1e9)
        drawing.tracks.append({"net": net, "y": point.y, "left": point.x, "right": point.x, "reach": allowed})
    return x + cell.dbbox().height()


def main():
    x0 = 4.0

    # lay the resistors along x, the bias resistor between two dummies
    y = 0.3
    resistor_end = x0
    for name, nets in (("XRCB", None), ("XRS", ["vss", "vss"]), ("XRS", None), ("XRS", ["vss", "vss"])):
        width, length, bends = RESISTORS[name]
        y += (bends + 1) * width + bends * 0.18
        resistor_end = max(resistor_end, resistor(name, x0, y, nets))
        y += 1.0
    drawing.say(f"resistors, x {x0:.2f} to {resistor_end:.2f}, y 0 to {y:.2f}")

    # place the bias NMOS
    bias = Band(drawing, "bias", y + 1.0, "vss")
    bias.add("nmos", ["D", *drawing.fingers("MO1"), *drawing.fingers("M1"), *drawing.fingers("MS2"), *drawing.fingers("MO2"), "D",
                      *drawing.fingers("M2"), "D"], {"vss", "sr"}, "vss", x=x0)
    bias.build()

    # place the mirror and the X and Z stages
    stages = Band(drawing, "stages", bias.top + 1.0, "vss")
    stages.add("nmos", ["D", "MM1", "MM2", "D", "|", "MCD", "MS3", "|", "MSD", "MND", "MIN", "|", "D", *drawing.centroid("MNX", "MNZ"), "D",
                        "|", "D", *drawing.centroid("MNCX", "MNCZ"), "D"], {"vss"}, "vss", x=x0)
    stages.build()

    # place the input pairs in their own wells, the start-up pull-up and the power-down PMOS
    pairs = Band(drawing, "pairs", stages.top + 1.5)
    pairs.add("pmos", ["D", *drawing.centroid("MA1", "MA2"), "D"], {"sa"}, "sa", "sa", x=x0)
    pairs.add("pmos", ["D", *drawing.centroid("MB1", "MB2"), "D"], {"sb"}, "sb", "sb")
    pairs.add("pmos", ["MS1", "|", "MPU", "MIP"], {"vdd"}, "vdd", "vdd")
    pairs.build()

    # Draw the X and Z sources as a common-centroid quad in two rows, under the tails and the reference.
    # In one row with them they would double the width of the core.
    half = SIZES["MPX"][2] // 2
    outputs = []
    for first, second in (("MPX", "MPZ"), ("MPZ", "MPX")):
        band = Band(drawing, f"sources {first[-1]}{second[-1]}", (outputs[-1] if outputs else pairs).top + 1.0)
        band.add("pmos", ["D", *drawing.centroid(first, second, half), "D"], {"vdd"}, "vdd", "vdd", x=x0)
        outputs.append(band.build())

    # place the tails with the reference and the other PMOS sources
    tails = Band(drawing, "tails", outputs[-1].top + 1.0)
    tails.add("pmos", ["D", *drawing.fingers("MTA"), "D", *drawing.fingers("MTB"), "D", "|", "D", "M4", "M3", "D", "MCB", "D"],
              {"vdd"}, "vdd", "vdd", x=x0)
    tails.build()

    # add supply spines on the right edge
    right = max(band.right for band in (bias, stages, pairs, *outputs, tails))
    SPINES["vdd"].append(right - 0.8)
    SPINES["vss"].append(right + 1.0)

    # run the spines and write the cell
    spines(drawing, SPINES, PORTS, POWER, tails.top)
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")


if __name__ == "__main__":
    main()
