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
STRAP = 0.6           # met1 and met2 on each source and drain strip of the switch
TRUNK = 4.4           # met4 gate trunk

# last stage, as in circuits/inswing_core.spice, with the met1 and met2 width of its source and
# drain strips and the height of the met4 spine that gathers its drains (current_density.rst)
P_FINGERS, P_WIDTH, P_SOURCE, P_DRAIN, P_SPINE = 50, 11.0, 0.6, 0.3, 2.5
N_FINGERS, N_WIDTH, N_SOURCE, N_DRAIN, N_SPINE = 16, 11.5, 0.7, 0.7, 4.5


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


def fingers(cell, x0, y0, width, count, polarity, bar_edge, source_span, spine=None,
            strap=STRAP, drain_strap=STRAP):
    """Gates on one diffusion. Even strips are sources, strapped on met2 over
    source_span. Odd strips are drains, left as met2 islands for a met3 plane, or,
    given a spine (its lower and upper edge), stacked up to met4 only where it crosses.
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
        half = (strap if strip % 2 == 0 else drain_strap) / 2
        cuts(cell, "licon", centre - 0.085, y0 + 0.12, centre + 0.085, y1 - 0.12)
        rect(cell, "li", centre - 0.165, y0 + 0.04, centre + 0.165, y1 - 0.04)
        cuts(cell, "mcon", centre - 0.085, y0 + 0.12, centre + 0.085, y1 - 0.12)
        rect(cell, "met1", centre - half, y0 + 0.05, centre + half, y1 - 0.05)
        if strip % 2 == 0:
            cuts(cell, "via1", centre - 0.075, y0 + 0.45, centre + 0.075, y1 - 0.45)
            rect(cell, "met2", centre - half, min(source_span), centre + half, max(source_span))
            # The whole strip's current leaves on met2 past the diffusion, so the strap
            # widens there as far as the drain strips allow, with met1 run on to meet it.
            # The end strips join the side buses, which are wide metal, hence the 0.28 um.
            if max(source_span) > y1:
                rect(cell, "met1", centre - half, y1 - 0.05, centre + half, y1 + 0.1)
                rect(cell, "met2", centre - 0.7, y1 - 0.02, centre + 0.7, max(source_span))
            if min(source_span) < y0:
                rect(cell, "met1", centre - half, y0 - 0.1, centre + half, y0 + 0.05)
                rect(cell, "met2", centre - 0.7, min(source_span), centre + 0.7, y0 + 0.02)
        elif spine is None:
            cuts(cell, "via1", centre - 0.075, y0 + 0.45, centre + 0.075, y1 - 0.45)
            rect(cell, "met2", centre - half, y0 + 0.3, centre + half, y1 - 0.3)
            cuts(cell, "via2", centre - 0.1, y0 + 0.45, centre + 0.1, y1 - 0.45)
        else:
            low, high = spine
            cuts(cell, "via1", centre - 0.075, low + 0.1, centre + 0.075, high - 0.1)
            rect(cell, "met2", centre - 0.22, low, centre + 0.22, high)
            cuts(cell, "via2", centre - 0.1, low + 0.1, centre + 0.1, high - 0.1)
            rect(cell, "met3", centre - 0.25, low, centre + 0.25, high)
            cuts(cell, "via3", centre - 0.1, low + 0.1, centre + 0.1, high - 0.1)
    return x1, y1


def gate_bar(cell, x0, y0, x1, y1, met2=False):
    """Poly bar contacted along its length up to a met1 bus of the same size,
    and on to met2 where the bar carries the switch's gate current."""
    rect(cell, "poly", x0, y0, x1, y1)
    cuts(cell, "licon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
    rect(cell, "npc", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    rect(cell, "li", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    cuts(cell, "mcon", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
    rect(cell, "met1", x0, y0, x1, y1)
    if met2:
        cuts(cell, "via1", x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
        rect(cell, "met2", x0, y0, x1, y1)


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


def box(x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))


def plane(cell, layer, outline, holes):
    """A metal plane with rectangular holes cut out of it."""
    layer_number, datatype = LAYERS[layer]
    for polygon in gdstk.boolean(box(*outline), [box(*hole) for hole in holes], "not",
                                 layer=layer_number, datatype=datatype):
        cell.add(polygon)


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
    gate_bar(cell, STRIP, -1.0, switch_fingers * PITCH, 1.0, met2=True)

    # substrate ring around both rows, wide on the side of the last stage
    middle_tap = top_tap + 2.42
    tap(cell, "p", -TAP_GAP - TAP, top_tap, row_right + TAP_GAP + TAP, middle_tap)
    tap(cell, "p", -TAP_GAP - TAP, bottom_tap - TAP, row_right + TAP_GAP + TAP, bottom_tap)
    tap(cell, "p", -TAP_GAP - TAP, bottom_tap, -TAP_GAP, top_tap)
    tap(cell, "p", row_right + TAP_GAP, bottom_tap, row_right + TAP_GAP + TAP, top_tap)

    # vss buses on met2 above and below the rows, joined at both sides
    vss_top = middle_tap + 0.18
    vss_bottom = bottom_tap - 3.12
    rect(cell, "met2", bus_left, top_tap - 0.18, bus_right, vss_top)
    rect(cell, "met2", bus_left, vss_bottom, bus_right, bottom_tap + 0.18)
    # The side buses stay 0.35 um off the end strips, because met2 wider than
    # 3 um needs 0.28 um to any met2 that it does not touch.
    rect(cell, "met2", row_right + 0.4, vss_bottom, bus_right, vss_top)
    rect(cell, "met2", bus_left, vss_bottom, -0.4, vss_top)

    # drain: a met3 plane over each row, bridged across the channel only near the bar on the
    # right, where the rows' current has gathered, to keep the plane off the gate bus elsewhere
    drain_bar = (row_right + 0.5, row_right + 7.5)
    drain_top = top_tap - 0.68
    bridge = row_right - 12.0
    trunk = (middle - TRUNK / 2, middle + TRUNK / 2)
    foot = (middle - 4.25, middle + 4.25)
    rect(cell, "met3", 0.03, channel + 0.3, drain_bar[1], drain_top)
    rect(cell, "met3", 0.03, -drain_top, drain_bar[1], -channel - 0.3)
    rect(cell, "met3", bridge, -channel - 0.3, drain_bar[1], channel + 0.3)
    cuts(cell, "via3", drain_bar[0] + 0.1, -drain_top + 0.2, drain_bar[1] - 0.1, drain_top - 0.2)

    # gate feed: a met3 and met4 foot on the bar's met2, and a met4 trunk up to the last stage
    rect(cell, "met3", foot[0], -1.2, foot[1], 1.2)
    rect(cell, "met4", foot[0], -1.2, foot[1], 1.2)
    cuts(cell, "via2", foot[0] + 0.1, -0.9, foot[1] - 0.1, 0.9)
    cuts(cell, "via3", foot[0] + 0.1, -1.1, foot[1] - 0.1, 1.1)

    # vss up to a met4 plane over the switch: met3 on the buses, via2 and via3 along them
    stage_n = middle_tap + TAP_GAP
    pad_bottom = drain_top + 0.5
    rect(cell, "met3", bus_left, pad_bottom, bus_right, vss_top)
    cuts(cell, "via2", bus_left + 0.1, pad_bottom + 0.1, bus_right - 0.1, vss_top - 0.1)
    plane_box = (bus_left, vss_bottom + 0.1, drain_bar[0] - 0.5, vss_top)
    keep_out = [(trunk[0] - 0.5, -1.7, trunk[1] + 0.5, vss_top + 1.0),
                (foot[0] - 0.5, -1.7, foot[1] + 0.5, 1.7)]
    plane(cell, "met4", plane_box, keep_out)
    for x0, x1 in ((bus_left, keep_out[0][0]), (keep_out[0][2], plane_box[2])):
        cuts(cell, "via3", x0 + 0.15, pad_bottom + 0.15, x1 - 0.15, vss_top - 0.15)
    pin(cell, "met4", "vss", bus_left, vss_bottom + 0.1, plane_box[2], -1.7)

    # last stage nfet, centred on the trunk
    stage_left = middle - (N_FINGERS * PITCH + STRIP) / 2
    nfet_right = stage_left + N_FINGERS * PITCH + STRIP
    in_n_bar = stage_n + N_WIDTH + 0.5
    n_spine = stage_n + N_WIDTH / 2
    _, stage_n_top = fingers(cell, stage_left, stage_n, N_WIDTH, N_FINGERS, "n", in_n_bar,
                             (vss_top - 0.2, stage_n + N_WIDTH),
                             spine=(n_spine - N_SPINE / 2, n_spine + N_SPINE / 2),
                             strap=N_SOURCE, drain_strap=N_DRAIN)
    tap(cell, "p", stage_left - TAP_GAP - TAP, middle_tap, stage_left - TAP_GAP,
        stage_n_top, via=False)
    tap(cell, "p", nfet_right + TAP_GAP, middle_tap, nfet_right + TAP_GAP + TAP,
        stage_n_top, via=False)

    # split inputs: the nfet's bar, and above it the pfet's, each with its pin on the left
    in_p_bar = in_n_bar + 1.5
    gate_bar(cell, stage_left + STRIP, in_n_bar, nfet_right - STRIP, in_n_bar + 1.0)
    pin(cell, "met1", "in_n", bus_left, in_n_bar, stage_left + STRIP, in_n_bar + 1.0)
    p_left = middle - (P_FINGERS * PITCH + STRIP) / 2
    p_right = p_left + P_FINGERS * PITCH + STRIP
    gate_bar(cell, p_left + STRIP, in_p_bar, p_right - STRIP, in_p_bar + 1.0)
    pin(cell, "met1", "in_p", bus_left, in_p_bar, p_left + STRIP, in_p_bar + 1.0)

    # last stage pfet in an n-well tapped to vdrv
    stage_p = in_p_bar + 1.0 + 0.5
    vdrv_bottom = stage_p + P_WIDTH + 0.2
    vdrv_top = vdrv_bottom + 4.0
    p_spine = stage_p + P_WIDTH / 2
    _, stage_p_top = fingers(cell, p_left, stage_p, P_WIDTH, P_FINGERS, "p", in_p_bar + 1.0,
                             (stage_p, vdrv_bottom),
                             spine=(p_spine - P_SPINE / 2, p_spine + P_SPINE / 2),
                             strap=P_SOURCE, drain_strap=P_DRAIN)
    ntap_top = stage_p_top + TAP_GAP + TAP
    tap(cell, "n", p_left - TAP_GAP - TAP, stage_p_top + TAP_GAP, p_right + TAP_GAP + TAP,
        ntap_top)
    tap(cell, "n", p_left - TAP_GAP - TAP, stage_p, p_left - TAP_GAP, stage_p_top + TAP_GAP,
        via=False)
    tap(cell, "n", p_right + TAP_GAP, stage_p, p_right + TAP_GAP + TAP, stage_p_top + TAP_GAP,
        via=False)
    rect(cell, "nwell", p_left - TAP_GAP - TAP - NWELL, in_p_bar + 0.52,
         p_right + TAP_GAP + TAP + NWELL, ntap_top + NWELL)

    # vdrv on met2 and met3 along the top
    vdrv_span = (p_left - TAP_GAP - TAP - NWELL, p_right + TAP_GAP + TAP + NWELL)
    rect(cell, "met2", vdrv_span[0], vdrv_bottom, vdrv_span[1], vdrv_top)
    cuts(cell, "via2", vdrv_span[0] + 0.1, vdrv_bottom + 0.1, vdrv_span[1] - 0.1, vdrv_top - 0.1)
    pin(cell, "met3", "vdrv", vdrv_span[0], vdrv_bottom, vdrv_span[1], vdrv_top)

    # Last stage output: each drain strip is stacked up to a met4 spine across its device only
    # where the spine crosses it, and the spines join the trunk. A met3 plane over the devices,
    # or drain strips on met2 and met3 along their length, doubled the gate's wiring to vdrv and vss.
    for left, right, spine, height in ((p_left, p_right, p_spine, P_SPINE),
                                       (stage_left, nfet_right, n_spine, N_SPINE)):
        rect(cell, "met4", left + 0.25, spine - height / 2, right - 0.25, spine + height / 2)
    pin(cell, "met4", "gate", trunk[0], -1.2, trunk[1], p_spine + P_SPINE / 2)

    # shunt below the switch: vss bottom plate on met3, drain top plate on met4
    side = 50.4
    cap_left = middle - side / 2
    cap_right = cap_left + side
    cap_top = vss_bottom - 0.2
    cap_bottom = cap_top - side
    plate_top = bottom_tap - 0.62
    rect(cell, "met3", cap_left - 0.14, cap_bottom - 0.14, cap_right + 0.14, plate_top)
    rect(cell, "met3", bus_left, vss_bottom, bus_right, plate_top)
    cuts(cell, "via2", bus_left + 0.1, vss_bottom + 0.2, bus_right - 0.1, plate_top - 0.2)
    cuts(cell, "via3", bus_left + 0.15, vss_bottom + 0.25, plane_box[2] - 0.15, plate_top - 0.2)
    rect(cell, "capm", cap_left, cap_bottom, cap_right, cap_top)
    cuts(cell, "via3", cap_left + 0.3, cap_bottom + 0.3, cap_right - 0.3, cap_top - 0.3, pitch=1.0)
    # the top plate follows the capacitor's own extent, and joins the drain bar beside it
    rect(cell, "met4", cap_left + 0.15, cap_bottom + 0.15, max(cap_right - 0.15, drain_bar[1]),
         cap_top - 0.15)
    rect(cell, "met4", drain_bar[0], cap_top - 0.15, drain_bar[1], drain_top)
    rect(cell, "met3", drain_bar[0], -drain_top, drain_bar[1], drain_top)
    pin(cell, "met4", "drain", drain_bar[0], -drain_top, drain_bar[1], drain_top)

    # thick-oxide marker over everything
    outline = cell.bounding_box()
    rect(cell, "hvi", outline[0][0] - 1.0, outline[0][1] - 1.0, outline[1][0] + 1.0,
         outline[1][1] + 1.0)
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
