# dvcc_filter passives layout

import sys

from draw import TRACK_PITCH, TRACK_WIDTH, Band, Drawing, spines, um

# unit capacitor array, top row first, columns from the left; the 7 x 7 core sits in a ring of dummies
# C1 side: o (8), t10 (1), t11 (2), t12 (4); C2 side: z (16), t20 (2), t21 (4), t22 (8); D: inner dummy
CORE = [
    "t21 t22 o   t12 D   z   z",
    "t21 t22 o   t12 D   z   z",
    "t22 t22 o   t11 t20 z   z",
    "z   z   o   t10 o   z   z",
    "z   z   t20 t11 o   t22 t22",
    "z   z   D   t12 o   t22 t21",
    "z   z   D   t12 o   t22 t21",
]
C1_SIDE = {"o", "t10", "t11", "t12"}

# side of each core column's top-plate tab, so that two columns share a routing channel
SIDES = ["right", "left", "left", "right", "right", "right", "left"]

# wire order across a channel: z apart from the long wire of t22, and t11, which differs from t10 and
# t12 at the worst codes, apart from t12
CHANNEL_ORDER = {1: ["z", "t21", "t22"], 4: ["t11", "t10", "t12"], 6: ["t21", "z", "t22"]}

# o is bridged over the centre unit (t10), so its two halves leave the array by one channel wire
BRIDGES = [("o", 4, 3, 5)]

# switch of each bank bit: plate, node, bottom, enable, units
BITS = [
    ("t10", "o", "nb", "tune_on0", 1), ("t11", "o", "nb", "tune_on1", 2), ("t12", "o", "nb", "tune_on2", 4),
    ("t20", "z", "nc", "tune_on0", 2), ("t21", "z", "nc", "tune_on1", 4), ("t22", "z", "nc", "tune_on2", 8),
]

# pass bands from the left along the row, and the drive bands left and right of them
PASS_ORDER = ["t22", "t10", "t11", "t12", "t20", "t21"]
LAST_C1 = "t12"
PASS_START = 31.0
LEFT_DRIVES = ["t22", "t10", "t11"]
RIGHT_DRIVES = ["t12", "t20", "t21"]

# unit cap_cmim side, plate gaps between columns (routing channel) and rows (bottom-plate wires)
SIDE = 10.84
RIM = 0.6
VMIM_IN = 1.01
CHANNEL = 3.6
ROW_GAP = 2.6
PITCH_X = SIDE + 2 * RIM + CHANNEL
PITCH_Y = SIDE + 2 * RIM + ROW_GAP

# extra width of the channel that carries the three long wires of the C1 bank side by side
WIDER = {4: 2.0}

# bottom-plate wires in each row gap, centre above the lower plate's edge
GAP_WIRE = {"nb": 0.9, "nc": 1.5, "vss": 2.1}

# resistors: width, length in um
R_WIDTH, R_LENGTH = 1.0, 36.5
RESISTORS = [("D", "vss", "vss"), ("XR1", "x", "o"), ("XR2", "x", "na"), ("D", "vss", "vss")]

# bus tracks from the array up, with the track pitches before each
BUS = [("vss", 0), ("nb", 1), ("nc", 1), ("t22", 5), ("t21", 3), ("t20", 3), ("z", 4), ("t12", 4), ("t11", 3),
       ("t10", 3), ("o", 4)]

PORTS = ["vdd", "vss", "x", "na", "tune_on2", "tune_on1", "tune_on0"]
POWER = {"vdd", "vss"}


def switch_devices(plate, node, bottom, enable, units):
    """Sizes and nets of one bank_switch, as in its schematic."""
    sizes = {
        "MN1": (4.0 * units, 0.13, 2 * units), "MP1": (0.5 * units, 0.13, units),
        "MN4": (0.5, 0.13, 1), "MN2": (1, 0.13, 1), "MP2": (2, 0.13, 1), "MN3": (2, 0.13, 1), "MP3": (4, 0.13, 1),
        "MN5": (0.5, 0.13, 1), "MN6": (0.5, 0.13, 1), "MP5": (1, 0.13, 1), "MP6": (1, 0.13, 1),
    }
    on, off, short, stack = (f"{name}_{plate}" for name in ("on", "off", "short", "stack"))
    nets = {
        "MN1": (node, on, plate, "vss"), "MP1": (node, off, plate, "vdd"),
        "MN4": (plate, short, bottom, "vss"),
        "MN2": (off, enable, "vss", "vss"), "MP2": (off, enable, "vdd", "vdd"),
        "MN3": (on, off, "vss", "vss"), "MP3": (on, off, "vdd", "vdd"),
        "MN5": (short, enable, "vss", "vss"), "MN6": (short, on, "vss", "vss"),
        "MP5": (short, enable, stack, "vdd"), "MP6": (stack, on, "vdd", "vdd"),
    }
    return ({f"{plate}.{name}": size for name, size in sizes.items()},
            {f"{plate}.{name}": net for name, net in nets.items()})


def switch_band(drawing, plate, part, row_y, x):
    """The pass or drive band of one bank switch at x, with the tracks it adds."""
    devices = {"pass": ("MN1", "MN4", "MP1"), "drive": ("MN2", "MN3", "MN5", "MN6", "MP2", "MP3", "MP5", "MP6")}[part]
    first = len(drawing.tracks)

    # Space the pass band's strip tracks twice as far apart, because their sidewalls load o and z.
    pitch = 2 * TRACK_PITCH if part == "pass" else TRACK_PITCH
    band = Band(drawing, f"switch {plate} {part}", row_y, "vss", pitch)
    nmos = [f"{plate}.{name}" for name in devices if name.startswith("MN")]
    pmos = [f"{plate}.{name}" for name in devices if name.startswith("MP")]
    band.add("nmos", [finger for name in nmos for finger in drawing.fingers(name)], {"vss"}, "vss", x=x)

    # give the pass band's well tap a dummy strip on vdd to land on
    tail = ["D"] if part == "pass" else []
    fingers = [finger for name in pmos for finger in drawing.fingers(name)] + tail
    band.add("pmos", fingers, {"vdd"}, "vdd", "vdd")
    band.build()
    return band, drawing.tracks[first:]


def unit(drawing, x, y):
    """One unit cap_cmim: the MIM on its Metal5 bottom plate, 0.6 um larger all round."""
    drawing.box("MIM", x, y, x + SIDE, y + SIDE)
    drawing.box("Metal5", x - RIM, y - RIM, x + SIDE + RIM, y + SIDE + RIM)


def top_plate(drawing, x, y, inward):
    """Two Vmim from a point near the MIM edge inwards, under a TopMetal1 pad."""
    step_x, step_y = {"left": (-1.26, 0), "right": (1.26, 0), "up": (0, 1.26)}[inward]
    for point_x, point_y in ((x, y), (x + step_x, y + step_y)):
        drawing.square("Vmim", point_x, point_y, 0.42)
    reach_x, reach_y = (0.63, 0.82) if step_y == 0 else (0.82, 0.63)
    drawing.box("TopMetal1", min(x, x + step_x) - reach_x, min(y, y + step_y) - reach_y,
                max(x, x + step_x) + reach_x, max(y, y + step_y) + reach_y)


class Array:
    """The unit array with its tabs, islands, channel wires and bottom-plate wires."""

    def __init__(self, drawing, x0, y0):
        self.drawing = drawing
        self.x0, self.y0 = x0, y0
        self.rows = len(CORE) + 2
        self.columns = len(CORE[0].split()) + 2
        self.grid = {}
        for row, line in enumerate(CORE):
            for column, net in enumerate(line.split()):
                self.grid[(column + 1, self.rows - 2 - row)] = net
        for column in range(self.columns):
            for row in range(self.rows):
                self.grid.setdefault((column, row), "D")
        self.wires = {}
        self.gap_wires = {}

    def corner(self, column, row):
        extra = sum(width for channel, width in WIDER.items() if channel < column)
        return self.x0 + column * PITCH_X + extra, self.y0 + row * PITCH_Y

    def bottom_net(self, net):
        if net == "D":
            return "vss"
        return "nb" if net in C1_SIDE else "nc"

    def draw_units(self):
        drawing, box = self.drawing, self.drawing.box
        for (column, row), net in sorted(self.grid.items()):
            x, y = self.corner(column, row)
            unit(drawing, x, y)
            bottom = self.bottom_net(net)

            # drop the bottom plate into the gap below, onto its wire
            wire_y = y - RIM - ROW_GAP + GAP_WIRE[bottom]
            centre = x + SIDE / 2
            box("Metal5", centre - 1.5, wire_y - 0.3, centre + 1.5, y - RIM)
            for offset in (-1.0, 0.0, 1.0):
                drawing.via("Metal4", "Via4", "Metal5", centre + offset, wire_y)
            gap = self.gap_wires.setdefault(row, {})
            gap.setdefault(bottom, []).append(centre)

            # Short a dummy's top plate onto its own bottom-plate tab, clear of the MIM edge by 0.69 um.
            if net == "D":
                top_plate(drawing, centre, y + VMIM_IN, "up")
                drawing.square("TopVia1", centre, y - 0.9, 0.42)
                box("TopMetal1", centre - 0.82, y - 1.53, centre + 0.82, y + VMIM_IN)
        self.join_plates()

    def pad(self, column, row):
        """Centre of a unit's top-plate pad, on the side of its column's tab."""
        x, y = self.corner(column, row)
        if SIDES[column - 1] == "right":
            return x + SIDE - VMIM_IN - 0.63, y + SIDE / 2 + 2.5
        return x + VMIM_IN + 0.63, y + SIDE / 2 - 2.5

    def join_plates(self):
        """Strap the top plates of a net on TopMetal1 and take each joined group out once, from its top unit."""
        drawing, box = self.drawing, self.drawing.box
        group = {}
        for column in range(1, self.columns - 1):
            for row in range(1, self.rows - 1):
                net = self.grid[(column, row)]
                if net == "D":
                    continue
                x, y = self.corner(column, row)
                if SIDES[column - 1] == "right":
                    top_plate(drawing, x + SIDE - VMIM_IN, y + SIDE / 2 + 2.5, "left")
                else:
                    top_plate(drawing, x + VMIM_IN, y + SIDE / 2 - 2.5, "right")
                group[(column, row)] = (column, row)

                # Strap a unit to the one below on the same net. The strap lies over the two plates
                # and crosses only the row gap, so it adds far less than a channel wire.
                if self.grid[(column, row - 1)] == net:
                    pad_x, low = self.pad(column, row - 1)
                    _, high = self.pad(column, row)
                    box("TopMetal1", pad_x - 0.82, low - 0.82, pad_x + 0.82, high + 0.82)
                    group[(column, row)] = group[(column, row - 1)]

        # bridge the two halves of a node across the array centre
        for net, row, first, second in BRIDGES:
            if self.grid.get((first, row)) != net or self.grid.get((second, row)) != net:
                continue
            (start_x, start_y), (end_x, end_y) = self.pad(first, row), self.pad(second, row)
            box("TopMetal1", start_x - 0.82, start_y - 0.82, end_x + 0.82, start_y + 0.82)
            box("TopMetal1", end_x - 0.82, min(start_y, end_y) - 0.82, end_x + 0.82, max(start_y, end_y) + 0.82)
            old, new = group[(second, row)], group[(first, row)]
            group = {place: new if root == old else root for place, root in group.items()}

        # one exit for each group, at its highest unit
        exits = {}
        for place, root in group.items():
            if root not in exits or place[1] > exits[root][1]:
                exits[root] = place
        for column, row in sorted(exits.values()):
            self.island(column, row, self.grid[(column, row)])

    def island(self, column, row, net):
        """Take the top plate out of the unit's side onto a Metal5 island in the channel."""
        drawing, box = self.drawing, self.drawing.box
        x, y = self.corner(column, row)
        side = SIDES[column - 1]
        if side == "right":
            via_x, island_y = x + SIDE + RIM + 1.1, y + SIDE / 2 + 2.5
            box("TopMetal1", x + SIDE - VMIM_IN, island_y - 0.82, via_x + 0.63, island_y + 0.82)
            channel = column
        else:
            via_x, island_y = x - RIM - 1.1, y + SIDE / 2 - 2.5
            box("TopMetal1", via_x - 0.63, island_y - 0.82, x + VMIM_IN, island_y + 0.82)
            channel = column - 1
        drawing.square("Metal5", via_x, island_y, 1.0)
        drawing.square("TopVia1", via_x, island_y, 0.42)
        drawing.via("Metal4", "Via4", "Metal5", via_x, island_y)
        self.wires.setdefault(channel, {}).setdefault(net, []).append((via_x, island_y))

    def draw_channels(self, bus_y):
        """Metal3 wires up each channel from the lowest island of a net to its bus track."""
        drawing, box = self.drawing, self.drawing.box
        reach = {}
        for channel, nets in sorted(self.wires.items()):
            left = self.corner(channel, 0)[0] + SIDE + RIM
            order = sorted(nets, key=lambda net: min(y for _, y in nets[net]))
            if channel in CHANNEL_ORDER:
                order = [net for net in CHANNEL_ORDER[channel] if net in nets]
            places = self.places(order, left, nets, channel)
            for net in order:
                wire_x = places[net]
                low = min(y for _, y in nets[net])
                box("Metal3", wire_x - TRACK_WIDTH / 2, low - 0.2, wire_x + TRACK_WIDTH / 2, bus_y[net] + 0.15)
                drawing.via("Metal2", "Via2", "Metal3", wire_x, bus_y[net])
                reach.setdefault(net, []).append(wire_x)

                # run the island's Metal4 pad over to its wire
                for via_x, island_y in nets[net]:
                    box("Metal4", min(via_x, wire_x) - 0.2, island_y - 0.2, max(via_x, wire_x) + 0.2, island_y + 0.2)
                    drawing.via("Metal3", "Via3", "Metal4", wire_x, island_y)
        return reach

    def places(self, order, left, nets, channel):
        """Wire positions spread over the channel, since any two bank plates differ at some code."""
        pitch = (CHANNEL + WIDER.get(channel, 0.0) - 1.0) / max(len(order) - 1, 1)
        return {net: left + 0.5 + step * pitch for step, net in enumerate(order)}

    def draw_gaps(self, spine_x):
        """Metal4 bottom-plate wires along each row gap, joined by Metal3 spines left of the array."""
        drawing, box = self.drawing, self.drawing.box
        low = {}
        for row, nets in sorted(self.gap_wires.items()):
            y = self.corner(0, row)[1] - RIM - ROW_GAP
            for net, xs in nets.items():
                wire_y = y + GAP_WIRE[net]
                box("Metal4", spine_x[net] - 0.15, wire_y - 0.15, max(xs) + 1.7, wire_y + 0.15)
                drawing.via("Metal3", "Via3", "Metal4", spine_x[net], wire_y)
                low[net] = min(low.get(net, wire_y), wire_y)
        return low

    def top(self):
        return self.corner(0, self.rows - 1)[1] + SIDE + RIM


def resistors(drawing, x, y):
    """R1, R2 and their end dummies lying along x, stacked upwards, with a Metal2 stub on each end."""
    for name, left_net, right_net in RESISTORS:
        y += R_WIDTH
        cell = drawing.place("rppd", x, y, 3, w=um(R_WIDTH), l=um(R_LENGTH), b="0", ps="0.18u")
        ends = drawing.pads(cell, x, y, 3)
        left, right = sorted(ends, key=lambda point: point.x)
        for point, net, allowed in ((left, left_net, (-1e9, right.x - 1.0)), (right, right_net, (left.x + 1.0, 1e9))):
            drawing.via("Metal1", "Via1", "Metal2", point.x, point.y)
            drawing.tracks.append({"net": net, "y": point.y, "left": point.x, "right": point.x, "reach": allowed})
        y += 1.0
    end = x + cell.dbbox().height()
    drawing.say(f"resistors, x {x:.2f} to {end:.2f}, up to y {y:.2f}")
    return end, y


def spread(left, right, count, avoid, clearance=1.0, supplies=()):
    """count column positions from left to right, just over 1 um apart, clear of avoid and 1.5 um from supplies."""
    columns, x = [], left
    while len(columns) < count:
        if x > right:
            sys.exit(f"passives: no room for {count} spines between {left:.2f} and {right:.2f}")
        if (all(abs(x - other) >= clearance for other in avoid) and all(abs(x - other) >= 1.01 for other in columns)
                and all(abs(x - other) >= 1.5 for other in supplies)):
            columns.append(round(x, 3))
            x += 1.01
        else:
            x += 0.05
    return columns


def main():
    sizes, nets = {}, {}
    for bit in BITS:
        bit_sizes, bit_nets = switch_devices(*bit)
        sizes.update(bit_sizes)
        nets.update(bit_nets)
    drawing = Drawing("passives", sizes, nets)

    # draw the unit array and its islands
    array = Array(drawing, 6.0, 1.0 + RIM + ROW_GAP)
    array.draw_units()
    count = sum(1 for net in array.grid.values() if net != "D")
    drawing.say(f"array, {array.columns} x {array.rows} units, {count} used, top at y {array.top():.2f}")

    # draw the bottom-plate wires, with their spines left of the array
    spine_x = {"vss": array.x0 - RIM - 1.0, "nc": array.x0 - RIM - 2.0, "nb": array.x0 - RIM - 3.0}
    low = array.draw_gaps(spine_x)

    # lay the bus tracks above the array, the plates and o and z spaced by the pitches before each
    bus_y, y = {}, array.top() + 1.2
    for net, pitches in BUS:
        y += pitches * TRACK_PITCH
        bus_y[net] = y
    reach = array.draw_channels(bus_y)
    for net, x in spine_x.items():
        drawing.box("Metal3", x - TRACK_WIDTH / 2, low[net] - 0.15, x + TRACK_WIDTH / 2, bus_y[net] + 0.15)
        drawing.via("Metal2", "Via2", "Metal3", x, bus_y[net])
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        drawing.tracks.append({"net": net, "y": bus_y[net], "left": min(xs), "right": max(xs), "reach": "all"})
    avoid = [x for xs in reach.values() for x in xs]

    # place the pass bands over the channels between the z wires, those of C1 nearest the o and t1x
    # channels with room after them for the spines of o and na, and the drive bands at both ends
    row_y = max(bus_y.values()) + 1.5
    columns_of = {}
    built = {plate: [] for plate in PASS_ORDER}
    x = PASS_START
    for plate in PASS_ORDER:
        band, tracks = switch_band(drawing, plate, "pass", row_y, x)
        built[plate].append((band, tracks))
        x = band.right + (4.5 if plate == LAST_C1 else 3.0)
    pass_right = band.right
    for plate in RIGHT_DRIVES:
        band, tracks = switch_band(drawing, plate, "drive", row_y, x)
        built[plate].append((band, tracks))
        x = band.right + 3.0
    width = band.right - band.left
    x = PASS_START - len(LEFT_DRIVES) * (width + 3.0)
    for plate in LEFT_DRIVES:
        band, tracks = switch_band(drawing, plate, "drive", row_y, x)
        built[plate].insert(0, (band, tracks))
        x = band.right + 3.0
    drawing.say(f"pass bands, x {PASS_START:.2f} to {pass_right:.2f}")

    # one spine a net within each band for the nets that leave it or join two tracks
    bands = {}
    for plate in PASS_ORDER:
        plate, node, bottom, enable, units = next(bit for bit in BITS if bit[0] == plate)
        counts = {}
        for band, tracks in built[plate]:
            for track in tracks:
                counts[track["net"]] = counts.get(track["net"], 0) + 1
        placed = {}
        for band, tracks in built[plate]:
            joined = list(dict.fromkeys(track["net"] for track in tracks if counts[track["net"]] > 1
                                        or track["net"] in (node, plate, bottom, enable, "vdd", "vss")))

            # Keep the spines of bus nets clear of the channel wires that end on the bus, and the 1 um
            # wide supply spines 1.5 um apart, since 1.01 um would leave them 10 nm apart.
            down = [net for net in joined if net in bus_y]
            up = [net for net in joined if net not in bus_y]
            columns = spread(band.left - 0.6, band.right + 0.6, len(down), avoid)
            for net in up:
                power = [column for other, column in zip(down, columns) if other in POWER] if net in POWER else []
                columns += spread(band.left - 0.6, band.right + 0.6, 1, columns, 1.01, power)
            for net, column in zip(down + up, columns):
                columns_of.setdefault(net, []).append(column)
                placed.setdefault(net, column)
            for track in tracks:
                if track["net"] in joined:
                    track["reach"] = (band.left - 0.7, band.right + 0.7)
        bands[plate] = ([band for band, _ in built[plate] if band.name.endswith("pass")][0], placed)
    top = max(band.top for pieces in built.values() for band, _ in pieces)

    # join each switch's drive band to its pass band, one level for each switch of a side, then run
    # the supply and enable rails over the row
    links = []
    for level in range(len(LEFT_DRIVES)):
        for name in ("on", "off", "short"):
            links.append([f"{name}_{side[level]}" for side in (LEFT_DRIVES, RIGHT_DRIVES)])
    for step, nets in enumerate(links):
        for net in nets:
            xs = columns_of[net]
            drawing.tracks.append({"net": net, "y": top + 1.0 + step * TRACK_PITCH, "left": min(xs), "right": max(xs),
                                   "reach": "all"})
    rails = ["vss", "vdd", "tune_on0", "tune_on1", "tune_on2"]
    for step, net in enumerate(rails):
        xs = columns_of[net]
        drawing.tracks.append({"net": net, "y": top + 1.0 + (len(links) + step) * TRACK_PITCH, "left": min(xs),
                               "right": max(xs), "reach": "all"})

    # lay the resistors over the rails, R1's o end above the gap after the C1 pass bands
    gap = round(bands[LAST_C1][0].right + 1.6, 3)
    columns_of["o"].append(gap)
    start = round(gap - 1.0 - (R_LENGTH + 1.22), 3)
    _, resistor_top = resistors(drawing, start, top + 1.0 + (len(links) + len(rails)) * TRACK_PITCH + 0.5)
    x_column = start - 1.01
    taken = [(column, 1.51 if net in POWER else 1.01) for net, placed in columns_of.items() for column in placed]
    while any(abs(x_column - column) < clearance for column, clearance in taken):
        x_column -= 0.05
    columns_of.setdefault("x", []).append(round(x_column, 3))
    columns_of.setdefault("na", []).append(round(gap + 1.01, 3))
    top_edge = resistor_top + 1.0

    spines(drawing, columns_of, PORTS, POWER, top_edge)

    # carry o, z, nb and nc up to pins on the top edge
    for net, plate in (("o", None), ("z", "t21"), ("nb", "t10"), ("nc", "t20")):
        column = gap if plate is None else bands[plate][1][net]
        drawing.pin(net, "Metal3", column - TRACK_WIDTH / 2, top_edge - 2.0, column + TRACK_WIDTH / 2, top_edge)
        drawing.box("Metal3", column - TRACK_WIDTH / 2, bus_y[net], column + TRACK_WIDTH / 2, top_edge)

    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/passives.gds")


if __name__ == "__main__":
    main()
