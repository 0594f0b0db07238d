# dvcc_filter input switch layout

import sys

from draw import Band, Drawing, spines, um

# transistors: total width and length in um, fingers
SIZES = {
    "MN1": (40, 0.2, 2), "MN2": (40, 0.2, 2), "MP1": (10, 0.2, 1), "MP2": (10, 0.2, 1),
    "MN3": (2, 0.13, 1), "MN4": (2, 0.13, 1), "MP3": (2, 0.13, 1), "MP4": (2, 0.13, 1),
    "MN5": (2, 0.13, 1), "MP5": (4, 0.13, 1), "MN6": (1, 0.13, 1), "MP6": (2, 0.13, 1),
    "MN7": (2, 0.13, 1), "MN8": (2, 0.13, 1), "MP7": (2, 0.13, 1), "MP8": (2, 0.13, 1),
    "MN9": (2, 0.13, 1), "MP9": (4, 0.13, 1), "MN10": (1, 0.13, 1), "MP10": (2, 0.13, 1),
}

# terminals: drain, gate, source, body
NETS = {
    "MN1": ("node", "sig_on", "sig", "vss"), "MP1": ("node", "sig_off", "sig", "vdd"),
    "MN2": ("node", "ref_on", "ref", "vss"), "MP2": ("node", "ref_off", "ref", "vdd"),
    "MN3": ("sig_open", "en_sig", "stack_sig", "vss"), "MN4": ("stack_sig", "ref_off", "vss", "vss"),
    "MP3": ("sig_open", "en_sig", "vdd", "vdd"), "MP4": ("sig_open", "ref_off", "vdd", "vdd"),
    "MN5": ("sig_on", "sig_open", "vss", "vss"), "MP5": ("sig_on", "sig_open", "vdd", "vdd"),
    "MN6": ("sig_off", "sig_on", "vss", "vss"), "MP6": ("sig_off", "sig_on", "vdd", "vdd"),
    "MN7": ("ref_open", "en_ref", "stack_ref", "vss"), "MN8": ("stack_ref", "sig_off", "vss", "vss"),
    "MP7": ("ref_open", "en_ref", "vdd", "vdd"), "MP8": ("ref_open", "sig_off", "vdd", "vdd"),
    "MN9": ("ref_on", "ref_open", "vss", "vss"), "MP9": ("ref_on", "ref_open", "vdd", "vdd"),
    "MN10": ("ref_off", "ref_on", "vss", "vss"), "MP10": ("ref_off", "ref_on", "vdd", "vdd"),
}
PORTS = ["vdd", "vss", "sig", "ref", "node", "en_sig", "en_ref"]

# vertical Metal3 spines, x in um, a net each, mirrored about the middle of the PMOS
SPINES = {
    "vss": [2.3], "sig": [3.5], "sig_on": [4.6], "sig_open": [5.7], "en_sig": [6.8], "sig_off": [8.0],
    "node": [10.93], "ref_off": [13.86], "en_ref": [15.06], "ref_open": [16.16], "ref_on": [17.26], "ref": [18.36],
    "vdd": [19.56],
}
POWER = {"vdd", "vss"}

drawing = Drawing("in_switch", SIZES, NETS)


def main():
    # place the interlock and drivers, the input side left, the reference side right and the PMOS between
    logic = Band(drawing, "logic", 0.0, "vss")
    logic.add("nmos", ["MN6", "MN5", "MN4", "MN3"], {"vss"}, "vss", x=2.0)
    logic.add("pmos", ["MP5", "MP6", "MP4", "MP3", "MP7", "MP8", "MP10", "MP9"], {"vdd"}, "vdd", "vdd")
    logic.add("nmos", ["MN7", "MN8", "MN9", "MN10"], {"vss"}, "vss")
    logic.build()

    # Place the pass devices over their drivers, the PMOS pair between the NMOS. The enable and
    # supply spines run down between the groups, so none crosses a node strip. The PMOS pair
    # has no vdd strip, so end dummies on vdd carry its well tie.
    passing = Band(drawing, "pass", logic.top + 1.0, "vss")
    passing.add("nmos", drawing.fingers("MN1"), set(), "vss", x=3.1)
    passing.add("pmos", ["D", "MP1", "MP2", "D"], {"vdd"}, "vdd", "vdd", x=8.72)
    passing.add("nmos", drawing.fingers("MN2"), set(), "vss", x=17.3)
    passing.build()

    # Tie the PMOS well beside the pair as well, because the band's own tap lies more than
    # 20 um above the bottom of its 10 um fingers. Each tap is bridged to the dummy's vdd strip.
    # The well is widened by 1.3 um round the taps, so that their nBuLay lies inside the one
    # that the DRC deck derives from the well, and their union leaves no notch (NBL.b).
    pair = passing.groups[1]
    height = SIZES["MP1"][0]
    bottom, bridge_y = passing.active + 1.0, passing.active + height / 2
    taps = ((pair["left"] - 1.5, pair["strips"][0][0]), (pair["right"] + 0.5, pair["strips"][-1][0]))
    for tap_x, strip_x in taps:
        drawing.place("ntap1", tap_x, bottom, w="1u", l=um(height - 1.0))
        drawing.box("Metal1", tap_x + 0.5, bridge_y - 0.15, strip_x, bridge_y + 0.15)
    drawing.box("NWell", taps[0][0] - 1.3, passing.active - 0.31, taps[1][0] + 2.3, passing.top)

    # Tie the substrate above the pass band as well, because the tops of its 20 um fingers
    # lie more than 20 um from the band's own tap.
    left = min(band.left for band in (logic, passing))
    right = max(band.right for band in (logic, passing))
    tap_y = passing.top + 0.6
    drawing.place("ptap1", left, tap_y, w=um(right - left), l="0.78u")

    # Join it to the vss spine. The stack's own Metal2 pad is below the 0.144 um2 of M2.d,
    # so it is lengthened.
    vss_x = SPINES["vss"][0]
    drawing.stack("Metal1", "Metal3", vss_x, tap_y + 0.39)
    drawing.box("Metal2", vss_x - 0.145, tap_y + 0.09, vss_x + 0.145, tap_y + 0.69)

    # run the spines and write the cell
    spines(drawing, SPINES, PORTS, POWER, tap_y + 0.78)
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/in_switch.gds")


if __name__ == "__main__":
    main()
