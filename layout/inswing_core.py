"""Layout of inswing_core: last driver stage, 1 mm switch and MIM shunt."""

import argparse

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}

LENGTH = 0.5          # gate length of every device
STRIP = 0.5           # source and drain strip between gates
PITCH = LENGTH + STRIP
ENDCAP = 0.25         # poly past the diffusion at the far end
TAP_GAP = 0.38        # diffusion to tap
TAP = 0.6
IMPLANT = 0.125
HVNTM = 0.185
NWELL = 0.33


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def cuts(cell, layer, x0, y0, x1, y1, pitch=None):
    """Fill the box with as many cuts as fit, centred."""
    size, space = CUTS[layer]
    pitch = pitch or size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def pin(cell, layer, name, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *PINS[layer]))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=PINS[layer][0], texttype=PINS[layer][1]))


def fingers(cell, x0, y0, width, count, polarity, bar_edge, source_span):
    """Gates on one diffusion. Even strips are sources, strapped on met2 over
    source_span, and odd strips are drains, left as met2 islands for a met3 plane.
    """
    y1 = y0 + width
    x1 = x0 + count * PITCH + STRIP
    rect(cell, "diff", x0, y0, x1, y1)
    if polarity == "n":
        rect(cell, "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        rect(cell, "hvntm", x0 - HVNTM, y0 - HVNTM, x1 + HVNTM, y1 + HVNTM)
    else:
        rect(cell, "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

    # gates, each run on into the gate bar
    far = y1 + ENDCAP if bar_edge < y0 else y0 - ENDCAP
    for finger in range(count):
        left = x0 + STRIP + finger * PITCH
        rect(cell, "poly", left, min(far, bar_edge), left + LENGTH, max(far, bar_edge))

    # source and drain strips
    for strip in range(count + 1):
        centre = x0 + strip * PITCH + STRIP / 2
        cuts(cell, "licon", centre - 0.085, y0 + 0.12, centre + 0.085, y1 - 0.12)
        rect(cell, "li", centre - 0.165, y0 + 0.04, centre + 0.165, y1 - 0.04)
        cuts(cell, "mcon", centre - 0.085, y0 + 0.12, centre + 0.085, y1 - 0.12)
        rect(cell, "met1", centre - 0.22, y0 + 0.05, centre + 0.22, y1 - 0.05)
        cuts(cell, "via1", centre - 0.075, y0 + 0.45, centre + 0.075, y1 - 0.45)
        if strip % 2 == 0:
            rect(cell, "met2", centre - 0.22, min(source_span), centre + 0.22, max(source_span))
        else:
            rect(cell, "met2", centre - 0.22, y0 + 0.3, centre + 0.22, y1 - 0.3)
            cuts(cell, "via2", centre - 0.1, y0 + 0.45, centre + 0.1, y1 - 0.45)
    return x1, y1


def gate_bar(cell, x0, y0, x1, y1):
    """Poly bar contacted along its length up to a met1 bus of the same size."""
    rect(cell, "poly", x0, y0, x1, y1)
    cuts(cell, "licon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
    rect(cell, "npc", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    rect(cell, "li", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    cuts(cell, "mcon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
    rect(cell, "met1", x0, y0, x1, y1)


def tap(cell, polarity, x0, y0, x1, y1, via=True):
    rect(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if polarity == "p" else "nsdm"
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "met1", x0, y0, x1, y1)
    if via:
        cuts(cell, "via1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def build():
    cell = gdstk.Cell("inswing_core")

    # switch: 100 fingers of 10 um in two rows of 50 about a shared gate bar
    switch_fingers, switch_width = 50, 10.0
    channel = 1.5
    row_right = switch_fingers * PITCH + STRIP
    middle = row_right / 2
    bus_left, bus_right = -4.0, 54.5
    top_tap = switch_width + channel + TAP_GAP
    bottom_tap = -top_tap

    fingers(cell, 0, channel, switch_width, switch_fingers, "n", 1.0,
            (channel, top_tap - 0.18))
    fingers(cell, 0, -channel - switch_width, switch_width, switch_fingers, "n", -1.0,
            (-channel, bottom_tap + 0.18))
    gate_bar(cell, STRIP, -1.0, switch_fingers * PITCH, 1.0)

    # substrate ring around both rows, wide on the side of the last stage
    middle_tap = top_tap + 2.42
    tap(cell, "p", -TAP_GAP - TAP, top_tap, row_right + TAP_GAP + TAP, middle_tap)
    tap(cell, "p", -TAP_GAP - TAP, bottom_tap - TAP, row_right + TAP_GAP + TAP, bottom_tap)
    tap(cell, "p", -TAP_GAP - TAP, bottom_tap, -TAP_GAP, top_tap)
    tap(cell, "p", row_right + TAP_GAP, bottom_tap, row_right + TAP_GAP + TAP, top_tap)

    # vss on met2: ring, and the channel bus split for the gate feed
    vss_top = middle_tap + 0.18
    vss_bottom = bottom_tap - 3.12
    rect(cell, "met2", bus_left, top_tap - 0.18, bus_right, vss_top)
    rect(cell, "met2", bus_left, vss_bottom, bus_right, bottom_tap + 0.18)
    # The side buses stay 0.3 um off the end strips, because met2 wider than
    # 3 um needs 0.28 um to any met2 that it does not touch.
    rect(cell, "met2", bus_right - 3.7, vss_bottom, bus_right, vss_top)
    rect(cell, "met2", bus_left, -channel, middle - 1.5, channel)
    rect(cell, "met2", middle + 1.5, -channel, bus_right, channel)
    pin(cell, "met2", "vss", bus_left, vss_bottom, -0.3, vss_top)

    # drain planes on met3, joined on the right
    # Each plane is 9.4 um of met3, good for 140 mA rms at the kit's 14.9 mA/um,
    # which is about twice its row's share of the 150 mA switch peak.
    drain_bar = (row_right + 0.5, row_right + 5.5)
    plane = switch_width - 0.6
    rect(cell, "met3", 0.03, channel + 0.3, drain_bar[1], channel + 0.3 + plane)
    rect(cell, "met3", 0.03, -channel - 0.3 - plane, drain_bar[1], -channel - 0.3)
    rect(cell, "met3", drain_bar[0], -channel - 0.3 - plane, drain_bar[1], channel + 0.3 + plane)
    cuts(cell, "via3", drain_bar[0] + 0.1, -channel - plane, drain_bar[1] - 0.1, channel + plane)

    # gate feed from the centre of the bar: met1 up to a met4 trunk
    trunk = (middle - 1.0, middle + 1.0)
    rect(cell, "met2", trunk[0], -1.2, trunk[1], 1.2)
    rect(cell, "met3", trunk[0], -1.2, trunk[1], 1.2)
    cuts(cell, "via1", trunk[0] + 0.15, -0.85, trunk[1] - 0.15, 0.85)
    cuts(cell, "via2", trunk[0] + 0.1, -1.1, trunk[1] - 0.1, 1.1)
    cuts(cell, "via3", trunk[0] + 0.1, -1.1, trunk[1] - 0.1, 1.1)

    # last stage nfet: 16 fingers of 11.5 um, centred on the trunk
    stage_n = middle_tap + TAP_GAP
    stage_left = 17.0
    in_bar = stage_n + 11.5 + 0.5
    _, stage_n_top = fingers(cell, stage_left, stage_n, 11.5, 16, "n", in_bar,
                             (vss_top - 0.2, stage_n + 11.5))
    nfet_right = stage_left + 16 * PITCH + STRIP
    tap(cell, "p", stage_left - TAP_GAP - TAP, middle_tap, stage_left - TAP_GAP,
        stage_n_top, via=False)
    tap(cell, "p", nfet_right + TAP_GAP, middle_tap, nfet_right + TAP_GAP + TAP,
        stage_n_top, via=False)

    # input bar shared by both devices of the last stage
    stage_p = in_bar + 1.0 + 0.5
    gate_bar(cell, STRIP, in_bar, row_right - STRIP, in_bar + 1.0)
    pin(cell, "met1", "in", bus_left, in_bar, STRIP, in_bar + 1.0)

    # last stage pfet: 50 fingers of 11 um in an n-well tapped to vdrv
    vdrv_bottom = stage_p + 11.0 + 0.2
    _, stage_p_top = fingers(cell, 0, stage_p, 11.0, 50, "p", in_bar + 1.0,
                             (stage_p, vdrv_bottom))
    ntap_top = stage_p_top + TAP_GAP + TAP
    tap(cell, "n", -TAP_GAP - TAP, stage_p_top + TAP_GAP, row_right + TAP_GAP + TAP, ntap_top)
    tap(cell, "n", -TAP_GAP - TAP, stage_p, -TAP_GAP, stage_p_top + TAP_GAP, via=False)
    tap(cell, "n", row_right + TAP_GAP, stage_p, row_right + TAP_GAP + TAP, stage_p_top + TAP_GAP,
        via=False)
    rect(cell, "nwell", -TAP_GAP - TAP - NWELL, in_bar + 0.52, row_right + TAP_GAP + TAP + NWELL,
         ntap_top + NWELL)
    pin(cell, "met2", "vdrv", -TAP_GAP - TAP - NWELL, vdrv_bottom,
        row_right + TAP_GAP + TAP + NWELL, vdrv_bottom + 3.12)

    # last stage output on met3, down the trunk to the switch gate
    rect(cell, "met3", 0.03, stage_p + 0.3, row_right - 0.03, stage_p_top - 0.3)
    rect(cell, "met3", stage_left + 0.03, stage_n + 0.3, nfet_right - 0.03, stage_p + 0.3)
    cuts(cell, "via3", trunk[0] + 0.1, stage_n + 0.4, trunk[1] - 0.1, stage_p_top - 0.4)
    pin(cell, "met4", "gate", trunk[0], -1.2, trunk[1], stage_p_top - 0.3)

    # shunt below the switch: vss bottom plate on met3, drain top plate on met4
    side = 50.4
    cap_left = middle - side / 2
    cap_top = vss_bottom - 0.2
    plate_top = bottom_tap - 0.62
    rect(cell, "met3", cap_left - 0.14, cap_top - side - 0.14, cap_left + side + 0.14, plate_top)
    cuts(cell, "via2", cap_left + 0.05, vss_bottom + 0.2, cap_left + side - 0.05, plate_top - 0.2)
    rect(cell, "capm", cap_left, cap_top - side, cap_left + side, cap_top)
    cuts(cell, "via3", cap_left + 0.3, cap_top - side + 0.3, cap_left + side - 0.3, cap_top - 0.3,
         pitch=1.0)
    drain = gdstk.Polygon([
        (cap_left + 0.15, cap_top - side + 0.15), (drain_bar[1], cap_top - side + 0.15),
        (drain_bar[1], channel + 0.3 + plane), (drain_bar[0], channel + 0.3 + plane),
        (drain_bar[0], cap_top - 0.15), (cap_left + 0.15, cap_top - 0.15),
    ], *LAYERS["met4"])
    cell.add(drain)
    pin(cell, "met4", "drain", drain_bar[0], -channel, drain_bar[1], channel)

    # thick-oxide marker over everything
    box = cell.bounding_box()
    rect(cell, "hvi", box[0][0] - 1.0, box[0][1] - 1.0, box[1][0] + 1.0, box[1][1] + 1.0)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
