# dvcc_filter drawing helpers

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from cni.dlo import PCellWrapper  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25), "Metal4.label": (50, 25),
    "Metal5.label": (67, 25), "TopMetal1.label": (126, 25),
}

# metals from the bottom, with the cut above each and its size, enclosure pad and pitch
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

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


def um(value):
    return f"{round(value, 3):g}u"


class Drawing:
    """One top cell of kit PCells and drawn shapes, with the devices' sizes and terminal nets."""

    def __init__(self, name, sizes=None, nets=None):
        self.name = name
        self.sizes = sizes or {}
        self.nets = nets or {}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.variants = {}
        self.tracks = []

    def say(self, text):
        print(f"{self.name}: {text}", flush=True)

    def box(self, name, left, bottom, right, top_edge):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge)))

    def square(self, name, x, y, side):
        self.box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, lower, cut, upper, x, y):
        self.square(lower, x, y, PAD)
        self.square(cut, x, y, VIA)
        self.square(upper, x, y, PAD)

    def stack(self, lower, upper, x, y):
        """Single vias from one metal up to another, on one spot."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for metal in METALS[min(start, stop):max(start, stop)]:
            self.via(metal, CUTS[metal], METALS[METALS.index(metal) + 1], x, y)

    def pin(self, net, name, left, bottom, right, top_edge):
        """A labelled port: drawn metal, its pin shape and the label at its centre."""
        self.box(name, left, bottom, right, top_edge)
        self.box(f"{name}.pin", left, bottom, right, top_edge)
        self.top.shapes(self.layer[f"{name}.label"]).insert(
            db.DText(net, db.DTrans((left + right) / 2, (bottom + top_edge) / 2)))

    def place(self, device, x, y, rotation=0, mirror=False, **params):
        """Instantiate a kit PCell, one variant for each set of parameters."""
        key = (device, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", params)
            if failed or self.variants[key] is None or self.variants[key].bbox().empty():
                sys.exit(f"{self.name}: the PCell {device} {params} was not made")
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), db.DTrans(rotation, mirror, x, y)))
        return self.variants[key]

    def pads(self, cell, x, y, rotation, mirror=False):
        """Centres of a PCell's Metal1 pins, placed."""
        trans = db.DTrans(rotation, mirror, x, y)
        found = [trans * shape.dbbox().center() for shape in cell.shapes(self.layer["Metal1.pin"]).each()]
        return sorted(found, key=lambda point: (point.y, point.x))

    def finger_size(self, device):
        width, length, fingers = self.sizes[device]
        return round(width / fingers, 2), length

    def fingers(self, device):
        return [device] * self.sizes[device][2]

    def centroid(self, first, second, count=None):
        """Fingers of two equal devices in a common-centroid order (ABBA, in pairs of fingers when there are four or more)."""
        count = count or self.sizes[first][2]
        unit = 2 if count % 4 == 0 else 1
        order = []
        for step in range(count // unit):
            pair = [first] * unit + [second] * unit
            order += pair if step % 2 == 0 else pair[::-1]
        return order

    def write(self, path):
        output = Path(path)
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        size = self.top.dbbox()
        self.say(f"wrote {output}, {size.width():.2f} x {size.height():.2f} um")


def strips(drawing, tokens, quiet, rail):
    """Nets of the diffusion strips of a row of fingers. D is a dummy, | a forced break."""
    nets, finger_size = drawing.nets, drawing.finger_size
    real = [index for index, token in enumerate(tokens) if token not in ("D", "|")]
    placed = {}
    right = None
    for order, index in enumerate(real):
        drain, gate, source = nets[tokens[index]][:3]
        between = tokens[real[order - 1] + 1:index] if order else ["|"]
        same_width = order and finger_size(tokens[real[order - 1]])[0] == finger_size(tokens[index])[0]
        shared = same_width and not between and right in (drain, source)
        if shared:
            left = right
        else:
            following = nets[tokens[real[order + 1]]] if order + 1 < len(real) else None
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
    """Rows of fingers with dummies between their gate tracks (below) and strip tracks (above), on Metal2."""

    def __init__(self, drawing, name, bottom, substrate_tap=None, pitch=TRACK_PITCH):
        self.drawing = drawing
        self.pitch = pitch
        self.name = name
        self.bottom = bottom
        self.substrate_tap = substrate_tap
        self.groups = []

    def add(self, kind, tokens, quiet, rail, well=None, x=None):
        """Add a row of fingers at x, or a well gap after the previous row."""
        self.groups.append({"x": x, "kind": kind, "row": strips(self.drawing, tokens, quiet, rail), "well": well})

    def build(self):
        drawing = self.drawing
        finger_size, box = drawing.finger_size, drawing.box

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
        up_y = {net: active + height + 0.6 + step * self.pitch for step, net in enumerate(up)}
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
                drawing.place(group["kind"], x, active, w=um(width), l=um(length), ng="1")
                ends = [(x + length + 2 * GATE_IN - STRIP_IN, finger["right"])]
                if previous is None or finger["gap"]:
                    ends.insert(0, (x + STRIP_IN, finger["left"]))
                for strip_x, net in ends:
                    box("Metal1", strip_x - 0.08, active + width - 0.2, strip_x + 0.08, up_y[net])
                    pins.append((strip_x, up_y[net], net))
                    group["strips"].append((strip_x, net))
                gate_x = x + GATE_IN + length / 2
                contact_y, metal_top = active - 0.22, active - 0.09
                if length >= 0.3:
                    box("GatPoly", gate_x - length / 2, active - 0.37, gate_x + length / 2, active)
                else:
                    # Give a gate under 0.3 um a neck above its contact pad. A pad at the diffusion
                    # edge breaks Gat.d and Cnt.f, and its Metal1 comes within 0.18 um of the strips.
                    box("GatPoly", gate_x - length / 2, active - 0.23, gate_x + length / 2, active)
                    box("GatPoly", gate_x - 0.15, active - 0.53, gate_x + 0.15, active - 0.23)
                    contact_y, metal_top = active - 0.38, active - 0.25
                drawing.square("Cont", gate_x, contact_y, 0.16)
                box("Metal1", gate_x - 0.08, down_y[finger["gate"]], gate_x + 0.08, metal_top)
                pins.append((gate_x, down_y[finger["gate"]], finger["gate"]))
                finger["x"] = gate_x
                previous = length
            group["left"], group["right"] = group["x"], x + previous + 2 * GATE_IN

            # draw the well, implant and well tap
            if group["kind"] == "pmos":
                left, right = group["left"], group["right"]
                box("NWell", left - 0.31, active - 0.31, right + 0.31, tap_bottom + 1.24)
                box("pSD", left - 0.18, active - 0.3, right + 0.18, active + height + 0.3)
                drawing.place("ntap1", left, tap_bottom, w=um(right - left), l="1u")

                # run the tap down onto well-net strips, whose vias are there already
                sources = [strip_x for strip_x, net in group["strips"] if net == group["well"]]
                for strip_x in sorted({sources[0], sources[len(sources) // 2], sources[-1]}):
                    box("Metal1", strip_x - 0.08, up_y[group["well"]], strip_x + 0.08, tap_bottom + 0.2)
        self.left = min(group["left"] for group in self.groups)
        self.right = max(group["right"] for group in self.groups)

        # tie the substrate along the band
        if self.substrate_tap:
            drawing.place("ptap1", self.left, tap_y, w=um(self.right - self.left), l="0.78u")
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
            drawing.via("Metal1", "Via1", "Metal2", x, y)
        for net, y in list(up_y.items()) + list(down_y.items()):
            xs = [x for x, pin_y, pin_net in pins if pin_net == net and pin_y == y]
            drawing.tracks.append({"net": net, "y": y, "left": min(xs), "right": max(xs), "reach": "all"})
        self.up_y, self.down_y, self.active = up_y, down_y, active
        count = sum(len(group["row"]) for group in self.groups)
        drawing.say(f"{self.name} band, {count} fingers, {len(up)} + {len(down)} tracks, "
                    f"x {self.left:.2f} to {self.right:.2f}, y {self.bottom:.2f} to {self.top:.2f}")
        return self


def spines(drawing, columns_of, ports, power, top_edge):
    """Metal3 spines down from the top edge or between their tracks, with Metal2 tracks reaching them."""
    box = drawing.box
    reach = {}
    for track in drawing.tracks:
        net, y = track["net"], track["y"]
        columns = columns_of.get(net, [])
        if track["reach"] != "all":
            low, high = track["reach"]
            columns = [min((column for column in columns if low <= column <= high),
                           key=lambda column: abs(column - track["left"]))]
        left, right = min([track["left"], *columns]), max([track["right"], *columns])
        box("Metal2", left - 0.3, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2)
        for column in columns:
            drawing.via("Metal2", "Via2", "Metal3", column, y)
            reach.setdefault((net, column), []).append(y)
    columns = sorted(column for placed in columns_of.values() for column in placed)
    if any(second - first < 1.0 for first, second in zip(columns, columns[1:])):
        sys.exit(f"{drawing.name}: spines closer than 1 um in {columns}")
    counts = {}
    for track in drawing.tracks:
        counts[track["net"]] = counts.get(track["net"], 0) + 1
    missing = [net for net, count in counts.items() if (count > 1 or net in ports) and net not in columns_of]
    if missing:
        sys.exit(f"{drawing.name}: no spine for {', '.join(missing)}")
    for (net, column), ys in reach.items():
        half = 0.5 if net in power else TRACK_WIDTH / 2
        upper = top_edge if net in ports else max(ys) + 0.15
        box("Metal3", column - half, min(ys) - 0.15, column + half, upper)
        if net in ports and column == columns_of[net][0]:
            box("Metal3.pin", column - half, upper - 1.0, column + half, upper)
            drawing.top.shapes(drawing.layer["Metal3.label"]).insert(db.DText(net, db.DTrans(column, upper - 0.5)))
