# dvcc_filter core layout

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from cni.dlo import PCellWrapper  # noqa: E402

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
    "MS1": ("st", "vss", "vdd", "vdd"), "MS2": ("st", "nbias", "vss", "vss"),
    "MS3": ("pbias", "st", "vss", "vss"),
    "MO1": ("ib_vcm", "nbias", "vss", "vss"), "MO2": ("ib_buf", "nbias", "vss", "vss"),
    "XRS": ("sr", "vss"), "XRCB": ("vbn", "vcr"),
}
PORTS = ["vdd", "vss", "y1", "y2", "x", "xs", "z", "vref", "ib_vcm", "ib_buf"]

# vertical Metal3 spines, x in um, a net each
SPINES = {
    "vss": [0.8], "vdd": [2.6], "sr": [5.0], "y1": [6.4], "nr": [7.6], "ib_vcm": [8.8], "y2": [10.0], "sa": [11.2],
    "nbias": [12.4], "vcr": [14.4], "pbias": [16.2], "st": [17.4], "ib_buf": [19.8], "sb": [21.0], "vref": [22.2],
    "xs": [23.4], "nl": [24.6], "x": [38.0], "vbn": [40.0], "z": [42.0],
}
POWER = {"vdd", "vss"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.label": (30, 25), "Metal1.pin": (8, 2),
}

# kit MOS PCell: gate 0.34 um and strip centres 0.15 um in from the diffusion edge, fingers l + 0.38 um apart
GATE_IN = 0.34
STRIP_IN = 0.15
FINGER_SPACE = 0.38

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
BREAK = 0.6
WELL_GAP = 2.6
VIA = 0.19
PAD = 0.29

# Stop on a PCell that fails: the kit prints the traceback and goes on with a broken or empty device.
failed = []
print_traceback = PCellWrapper._printTraceBack


def record_failure(wrapper):
    failed.append(wrapper.name())
    print_traceback(wrapper)


PCellWrapper._printTraceBack = record_failure

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}
tracks = []


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge)))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(lower, cut, upper, x, y):
    square(lower, x, y, PAD)
    square(cut, x, y, VIA)
    square(upper, x, y, PAD)


def place(device, x, y, rotation=0, **params):
    """Instantiate a kit PCell, one variant for each set of parameters."""
    key = (device, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(device, "SG13_dev", params)
        if failed or variants[key] is None or variants[key].bbox().empty():
            sys.exit(f"core.py: the PCell {device} {params} was not made")
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(rotation, False, x, y)))
    return variants[key]


def um(value):
    return f"{round(value, 3):g}u"


def finger_size(device):
    width, length, fingers = SIZES[device]
    return round(width / fingers, 2), length


def centroid(first, second, count=None):
    """Fingers of two equal devices in a common-centroid order (ABBA, in pairs of fingers when there are four or more)."""
    count = count or SIZES[first][2]
    unit = 2 if count % 4 == 0 else 1
    order = []
    for step in range(count // unit):
        pair = [first] * unit + [second] * unit
        order += pair if step % 2 == 0 else pair[::-1]
    return order


def fingers(device):
    return [device] * SIZES[device][2]


def strips(tokens, quiet, rail):
    """Nets of the diffusion strips of a row of fingers. D is a dummy, | a forced break."""
    real = [index for index, token in enumerate(tokens) if token not in ("D", "|")]
    placed = {}
    right = None
    for order, index in enumerate(real):
        drain, gate, source = NETS[tokens[index]][:3]
        between = tokens[real[order - 1] + 1:index] if order else ["|"]
        same_width = order and finger_size(tokens[real[order - 1]])[0] == finger_size(tokens[index])[0]
        shared = same_width and not between and right in (drain, source)
        if shared:
            left = right
        else:
            following = NETS[tokens[real[order + 1]]] if order + 1 < len(real) else None
            common = {drain, source} & ({following[0], following[2]} if following else set())
            if len(common) == 1:
                left = ({drain, source} - common).pop()
            else:
                left = drain if drain in quiet and source not in quiet else source
        right = source if left == drain else drain
        placed[index] = {"device": tokens[index], "left": left, "right": right, "gate": gate, "gap": not shared}

    # give each dummy a quiet neighbour strip, or its own diffusion on the rail
    row, last, broken = [], None, False
    for index, token in enumerate(tokens):
        if token == "|":
            broken = True
            continue
        if token != "D":
            row.append(placed[index])
            last, broken = placed[index], False
            continue
        before = None if broken else last
        following = next((i for i in real if i > index), None)
        after = placed[following] if following is not None and "|" not in tokens[index:following] else None
        dummy = {"device": (before or after)["device"], "dummy": True}
        if before is not None and before["right"] in quiet:
            net, dummy["gap"] = before["right"], False
            if after is not None and after["left"] == net and finger_size(after["device"]) == finger_size(before["device"]):
                after["gap"] = False
        elif after is not None and after["left"] in quiet:
            net, dummy["gap"], dummy["device"] = after["left"], True, after["device"]
            after["gap"] = False
        else:
            net, dummy["gap"] = rail, True
            if after is not None:
                after["gap"] = True
        dummy.update(left=net, right=net, gate=net)
        row.append(dummy)
        last, broken = dummy, False
    return row


class Band:
    """Device groups between their gate tracks (below) and strip tracks (above), on Metal2."""

    def __init__(self, name, bottom, substrate_tap=None):
        self.name = name
        self.bottom = bottom
        self.substrate_tap = substrate_tap
        self.groups = []

    def add(self, kind, tokens, quiet, rail, well=None, x=None):
        """Add a row of fingers at x, or a well gap after the previous row."""
        self.groups.append({"x": x, "kind": kind, "row": strips(tokens, quiet, rail), "well": well})

    def build(self):
        # collect the nets of the tracks, well nets topmost and the substrate net lowest
        up, down, wells = [], [], []
        for group in self.groups:
            for finger in group["row"]:
                for net in (finger["left"], finger["right"]):
                    if net not in up:
                        up.append(net)
                if finger["gate"] not in down:
                    down.append(finger["gate"])
            if group["well"] and group["well"] not in wells:
                wells.append(group["well"])
        if self.substrate_tap:
            down = [self.substrate_tap] + [net for net in down if net != self.substrate_tap]
        up = [net for net in up if net not in wells] + wells

        # stack taps, tracks and devices
        y = self.bottom
        if self.substrate_tap:
            tap_y, y = y, y + 0.78 + 0.45
        down_y = {net: y + TRACK_WIDTH / 2 + step * TRACK_PITCH for step, net in enumerate(down)}
        active = max(down_y.values()) + 0.7
        height = max(finger_size(finger["device"])[0] for group in self.groups for finger in group["row"])
        up_y = {net: active + height + 0.6 + step * TRACK_PITCH for step, net in enumerate(up)}
        self.top = max(up_y.values()) + TRACK_WIDTH / 2
        tap_bottom = self.top + 0.5
        if wells:
            self.top = tap_bottom + 1.0 + 0.24

        # place fingers, strips up and gates down
        pins = []
        for order, group in enumerate(self.groups):
            if group["x"] is None:
                group["x"] = self.groups[order - 1]["right"] + WELL_GAP
            x, previous, group["strips"] = group["x"], None, []
            for finger in group["row"]:
                width, length = finger_size(finger["device"])
                if previous is not None:
                    x += previous + (2 * GATE_IN + BREAK if finger["gap"] else FINGER_SPACE)
                place(group["kind"], x, active, w=um(width), l=um(length), ng="1")
                ends = [(x + length + 2 * GATE_IN - STRIP_IN, finger["right"])]
                if previous is None or finger["gap"]:
                    ends.insert(0, (x + STRIP_IN, finger["left"]))
                for strip_x, net in ends:
                    box("Metal1", strip_x - 0.08, active + width - 0.2, strip_x + 0.08, up_y[net])
                    pins.append((strip_x, up_y[net], net))
                    group["strips"].append((strip_x, net))
                gate_x = x + GATE_IN + length / 2
                pad = max(length, 0.3)
                box("GatPoly", gate_x - pad / 2, active - 0.37, gate_x + pad / 2, active)
                square("Cont", gate_x, active - 0.22, 0.16)
                box("Metal1", gate_x - 0.08, down_y[finger["gate"]], gate_x + 0.08, active - 0.09)
                pins.append((gate_x, down_y[finger["gate"]], finger["gate"]))
                finger["x"] = gate_x
                previous = length
            group["left"], group["right"] = group["x"], x + previous + 2 * GATE_IN

            # draw the well, implant and well tap
            if group["kind"] == "pmos":
                left, right = group["left"], group["right"]
                box("NWell", left - 0.31, active - 0.31, right + 0.31, tap_bottom + 1.24)
                box("pSD", left - 0.18, active - 0.3, right + 0.18, active + height + 0.3)
                place("ntap1", left, tap_bottom, w=um(right - left), l="1u")

                # run the tap down onto well-net strips, whose vias are there already
                sources = [strip_x for strip_x, net in group["strips"] if net == group["well"]]
                for strip_x in sorted({sources[0], sources[len(sources) // 2], sources[-1]}):
                    box("Metal1", strip_x - 0.08, up_y[group["well"]], strip_x + 0.08, tap_bottom + 0.2)
        self.left = min(group["left"] for group in self.groups)
        self.right = max(group["right"] for group in self.groups)

        # tie the substrate along the band
        if self.substrate_tap:
            place("ptap1", self.left, tap_y, w=um(self.right - self.left), l="0.78u")
            track_y = down_y[self.substrate_tap]
            x = self.left + 1.0
            while x < self.right - 0.9:
                if all(abs(x - pin_x) > 0.6 for pin_x, pin_y, _ in pins if pin_y == track_y):
                    box("Metal1", x - 0.08, tap_y + 0.5, x + 0.08, track_y)
                    pins.append((x, track_y, self.substrate_tap))
                    x += 4.0
                else:
                    x += 0.3

        # drop the pins onto their tracks
        for x, y, net in pins:
            via("Metal1", "Via1", "Metal2", x, y)
        for net, y in list(up_y.items()) + list(down_y.items()):
            xs = [x for x, pin_y, pin_net in pins if pin_net == net and pin_y == y]
            tracks.append({"net": net, "y": y, "left": min(xs), "right": max(xs), "reach": "all"})
        count = sum(len(group["row"]) for group in self.groups)
        print(f"core.py: {self.name} band, {count} fingers, {len(up)} + {len(down)} tracks, "
              f"x {self.left:.2f} to {self.right:.2f}, y {self.bottom:.2f} to {self.top:.2f}", flush=True)
        return self


def pads(cell, x, y, rotation):
    """Centres of a PCell's Metal1 pins, placed."""
    trans = db.DTrans(rotation, False, x, y)
    found = [trans * shape.dbbox().center() for shape in cell.shapes(layer["Metal1.pin"]).each()]
    return sorted(found, key=lambda point: (point.y, point.x))


def resistor(name, x, y, nets=None):
    """A resistor lying along x from (x, y), its stripes stacked downwards, a Metal2 stub on each pad. Returns its right end."""
    width, length, bends = RESISTORS[name]

    # split the length over the stripes: the PCell's l is one stripe's, and the centre line must keep the schematic's
    stripe = (length - bends * (2 * width + 0.18)) / (bends + 1)
    cell = place("rppd", x, y, 3, w=um(width), l=um(stripe), b=str(bends), ps="0.18u")
    ends = pads(cell, x, y, 3)
    for point, net in zip(ends, nets or NETS[name]):
        via("Metal1", "Via1", "Metal2", point.x, point.y)

        # keep the stub off the far pad of a straight stripe
        far = [other.x for other in ends if other != point and abs(other.y - point.y) < 0.5]
        allowed = (-1e9, 1e9)
        if far:
            allowed = (-1e9, far[0] - 1.0) if far[0] > point.x else (far[0] + 1.0, 1e9)
        tracks.append({"net": net, "y": point.y, "left": point.x, "right": point.x, "reach": allowed})
    return x + cell.dbbox().height()


def spines(top_edge):
    """Metal3 spines down from the top edge or between their tracks, with Metal2 tracks reaching them."""
    reach = {}
    for track in tracks:
        net, y = track["net"], track["y"]
        columns = SPINES.get(net, [])
        if track["reach"] != "all":
            low, high = track["reach"]
            columns = [min((column for column in columns if low <= column <= high),
                           key=lambda column: abs(column - track["left"]))]
        left, right = min([track["left"], *columns]), max([track["right"], *columns])
        box("Metal2", left - 0.3, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2)
        for column in columns:
            via("Metal2", "Via2", "Metal3", column, y)
            reach.setdefault((net, column), []).append(y)
    columns = sorted(column for placed in SPINES.values() for column in placed)
    if any(second - first < 1.0 for first, second in zip(columns, columns[1:])):
        sys.exit(f"core.py: spines closer than 1 um in {columns}")
    counts = {}
    for track in tracks:
        counts[track["net"]] = counts.get(track["net"], 0) + 1
    missing = [net for net, count in counts.items() if (count > 1 or net in PORTS) and net not in SPINES]
    if missing:
        sys.exit(f"core.py: no spine for {', '.join(missing)}")
    for (net, column), ys in reach.items():
        half = 0.5 if net in POWER else TRACK_WIDTH / 2
        upper = top_edge if net in PORTS else max(ys) + 0.15
        box("Metal3", column - half, min(ys) - 0.15, column + half, upper)
        if net in PORTS and column == SPINES[net][0]:
            box("Metal3.pin", column - half, upper - 1.0, column + half, upper)
            top.shapes(layer["Metal3.label"]).insert(db.DText(net, db.DTrans(column, upper - 0.5)))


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
    print(f"core.py: resistors, x {x0:.2f} to {resistor_end:.2f}, y 0 to {y:.2f}", flush=True)

    # place the bias NMOS
    bias = Band("bias", y + 1.0, "vss")
    bias.add("nmos", ["D", *fingers("MO1"), *fingers("M1"), *fingers("MS2"), *fingers("MO2"), "D",
                      *fingers("M2"), "D"], {"vss", "sr"}, "vss", x=x0)
    bias.build()

    # place the mirror and the X and Z stages
    stages = Band("stages", bias.top + 1.0, "vss")
    stages.add("nmos", ["D", "MM1", "MM2", "D", "|", "MCD", "MS3", "|", "D", *centroid("MNX", "MNZ"), "D",
                        "|", "D", *centroid("MNCX", "MNCZ"), "D"], {"vss"}, "vss", x=x0)
    stages.build()

    # place the input pairs in their own wells and the start-up pull-up
    pairs = Band("pairs", stages.top + 1.5)
    pairs.add("pmos", ["D", *centroid("MA1", "MA2"), "D"], {"sa"}, "sa", "sa", x=x0)
    pairs.add("pmos", ["D", *centroid("MB1", "MB2"), "D"], {"sb"}, "sb", "sb")
    pairs.add("pmos", ["MS1"], {"vdd"}, "vdd", "vdd")
    pairs.build()

    # Draw the X and Z sources as a common-centroid quad in two rows, under the tails and the reference.
    # In one row with them they would double the width of the core.
    half = SIZES["MPX"][2] // 2
    outputs = []
    for first, second in (("MPX", "MPZ"), ("MPZ", "MPX")):
        band = Band(f"sources {first[-1]}{second[-1]}", (outputs[-1] if outputs else pairs).top + 1.0)
        band.add("pmos", ["D", *centroid(first, second, half), "D"], {"vdd"}, "vdd", "vdd", x=x0)
        outputs.append(band.build())

    # place the tails with the reference and the other PMOS sources
    tails = Band("tails", outputs[-1].top + 1.0)
    tails.add("pmos", ["D", *fingers("MTA"), "D", *fingers("MTB"), "D", "|", "D", "M4", "M3", "D", "MCB", "D"],
              {"vdd"}, "vdd", "vdd", x=x0)
    tails.build()

    # add supply spines on the right edge
    right = max(band.right for band in (bias, stages, pairs, *outputs, tails))
    SPINES["vdd"].append(right - 0.8)
    SPINES["vss"].append(right + 1.0)

    # run the spines and write the cell
    spines(tails.top)
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"core.py: wrote {output}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
