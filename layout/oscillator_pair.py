"""Draws the oscillator pair (two mirrored oscillators around one common-centroid MIM array)."""

from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "oscillator_pair.gds"

# sky130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005

# device spacings (um)
CONTACT = 0.17
CONTACT_TO_GATE = 0.27
CONTACT_TO_EDGE = 0.08
END_REGION = CONTACT_TO_EDGE + CONTACT + CONTACT_TO_GATE
INNER_REGION = 2 * CONTACT_TO_GATE + CONTACT
DEVICE_GAP = 0.6
PAD_OFFSET = 0.3
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STRAP_PITCH = 0.8
STRAP_WIDTH = 0.4

# MIM array
UNIT = 8.57
COLUMN_GAP = 1.4
ROW_GAP = 2.7
SHIELD = 0.4
BUS_WIDTH = 1.0
SHEET_MARGIN = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def contact_column(cell, x, y0, y1):
    """Licon, li, mcon and met1 down one source or drain; returns the met1 bottom."""
    count = max(1, int((y1 - y0 - CONTACT) / 0.34) + 1)
    span = (count - 1) * 0.34
    start = (y0 + y1) / 2 - span / 2
    for index in range(count):
        square(cell, LICON, x, start + index * 0.34, CONTACT)
    box(cell, LI, x - 0.085, start - 0.185, x + 0.085, start + span + 0.185)
    count = max(1, int(span / 0.37) + 1)
    pitch = span / (count - 1) if count > 1 else 0
    for index in range(count):
        square(cell, MCON, x, start + index * pitch, CONTACT)
    return start - 0.145


def mosfet(cell, x0, y0, width, length, nets):
    """One device row segment: nets alternate diffusion, gate, diffusion, ...

    Returns the terminals as (net, x, bottom of the met1 stub) and the right edge.
    """
    terminals = []
    x = x0
    for index, net in enumerate(nets):
        if index % 2 == 0:
            end = index in (0, len(nets) - 1)
            region = END_REGION if end else INNER_REGION
            centre = x + (CONTACT_TO_EDGE + CONTACT / 2 if index == 0 else
                          region - CONTACT_TO_EDGE - CONTACT / 2 if end else region / 2)
            if net is not None:
                bottom = contact_column(cell, centre, y0 + CONTACT_TO_EDGE, y0 + width - CONTACT_TO_EDGE)
                terminals.append((net, centre, bottom))
            elif not end:
                # an uncontacted series node needs only poly spacing
                region = 0.4
            x += region
        else:
            centre = x + length / 2
            half = max(length / 2, 0.135)
            pad = y0 + width + PAD_OFFSET
            box(cell, POLY, x, y0 - 0.15, x + length, y0 + width + 0.15)
            box(cell, POLY, centre - half, y0 + width + 0.15, centre + half, pad + CONTACT + 0.08)
            square(cell, LICON, centre, pad + CONTACT / 2, CONTACT)
            square(cell, NPC, centre, pad + CONTACT / 2, CONTACT + 0.2)
            box(cell, LI, centre - 0.085, pad - 0.1, centre + 0.085, pad + CONTACT + 0.1)
            square(cell, MCON, centre, pad + CONTACT / 2, CONTACT)
            terminals.append((net, centre, pad - 0.06))
            x += length
    box(cell, DIFF, x0, y0, x, y0 + width)
    return terminals, x


def tap_strip(cell, x0, x1, y0, pmos, rail=True):
    """Substrate or well tap along a row, on a met1 rail or on li alone."""
    box(cell, TAP, x0, y0, x1, y0 + 0.41)
    box(cell, NSDM if pmos else PSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + 0.54)
    centre = y0 + 0.205
    count = int((x1 - x0 - 0.6) / 1.0) + 1
    for index in range(count):
        square(cell, LICON, x0 + 0.2 + 0.085 + index * 1.0, centre, CONTACT)
        if rail:
            square(cell, MCON, x0 + 0.2 + 0.085 + index * 1.0, centre, CONTACT)
    box(cell, LI, x0 + (0.12 if rail else -0.1), centre - 0.085, x0 + 0.2 + 0.17 + (count - 1) * 1.0 + 0.08,
        centre + 0.085)
    if rail:
        box(cell, MET1, x0 + 0.17, centre - 0.145, x0 + 0.2 + 0.17 + (count - 1) * 1.0 + 0.03, centre + 0.145)
    return centre


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)


# Each row is drawn bottom-up as tap, devices and a channel of met2 tracks above them.
# Every terminal rises on met1 to its own net's track, and nets shared between rows are
# strapped on met3 at the right-hand side, which faces the capacitor array.
ROWS = [
    {
        "pmos": False,
        "devices": [
            (20, 20, ["vss", "vbn", "vss"]),
            (0.55, 16, ["trip", "vbn", None, "vbn", "vss"]),
        ],
    },
    {
        "pmos": True,
        "devices": [
            (16, 2, ["vdda", "ctrl", "tripdrain", "ctrl", "vdda", "ctrl", "tripdrain", "ctrl", "vdda",
                     "ctrl", "tripdrain", "ctrl", "vdda", "ctrl", "tripdrain", "ctrl", "vdda"]),
            (1, 0.5, ["trip", "vss", "tripdrain"]),
            (0.42, 0.5, ["trip", "fire", "vdda"]),
            (1, 1, ["fire", "trip", "vdda"]),
            (0.42, 0.15, ["armed", "fire", "vdda"]),
            (1.68, 0.15, ["resetb", "armed", "vdda"]),
            (0.84, 0.15, ["pulse", "resetb", "vdda"]),
            (8, 0.15, ["ctrl", "resetb", "vdda"]),
            (0.42, 4, ["slow", "resetb", "vdda"]),
            (0.42, 4, ["slowb", "slow", "vdda"]),
            (0.42, 0.15, ["clear", "slowb", "vdda"]),
        ],
    },
    {
        "pmos": False,
        "devices": [
            (0.55, 16, ["trip", "vbn", None, "vbn", "vss"]),
            (0.42, 0.15, ["trip", "clear", "vss"]),
            (1, 1, ["fire", "trip", "vss"]),
            (0.42, 0.15, ["armed", "fire", "vss"]),
            (1.68, 0.15, ["resetb", "armed", "vss"]),
            (0.42, 0.15, ["pulse", "resetb", "vss"]),
            (0.42, 4, ["slow", "resetb", "vss"]),
            (0.42, 4, ["slowb", "slow", "vss"]),
            (0.42, 0.15, ["clear", "slowb", "vss"]),
        ],
    },
]

STRAPPED = ["pulse", "trip", "fire", "armed", "resetb", "slow", "slowb", "clear", "vbn", "vss", "ctrl", "vdda"]
PORTS = ["ctrl", "pulse", "vbn", "vdda", "vss"]


def oscillator():
    """One oscillator's transistors; returns the cell, the track heights and the strap columns."""
    cell = gdstk.Cell("oscillator")
    left = 1.0
    y = 0.0
    rows = []

    # devices and taps
    for row in ROWS:
        pmos = row["pmos"]
        diff_bottom = y + 0.41 + 0.7
        x = left
        terminals = []
        top = diff_bottom
        for width, length, nets in row["devices"]:
            found, x = mosfet(cell, x, diff_bottom, width, length, nets)
            terminals += found
            top = max(top, diff_bottom + width + PAD_OFFSET + CONTACT + 0.1)
            x += DEVICE_GAP
        right = x - DEVICE_GAP
        tallest = max(width for width, _, _ in row["devices"])
        box(cell, PSDM if pmos else NSDM, left - 0.13, diff_bottom - 0.13, right + 0.13, diff_bottom + tallest + 0.13)
        rail = tap_strip(cell, left - 1.0, right, y, pmos)
        terminals.append(("vdda" if pmos else "vss", left - 0.8, rail - 0.145))

        # A second tap above tall devices keeps every diffusion within the latch-up distance.
        # It runs on li under the stubs and meets the rail's stub at the row's left end.
        if tallest > 5:
            upper = tap_strip(cell, left - 1.0, right, top + 0.4, pmos, rail=False)
            square(cell, MCON, left - 0.8, upper, CONTACT)
            top += 0.4 + 0.54
        if pmos:
            box(cell, NWELL, left - 1.3, y - 0.3, right + 0.4, top + 0.3)
        channel = top + 0.6
        nets = []
        for net, _, _ in terminals:
            if net not in nets:
                nets.append(net)
        tracks = {net: channel + TRACK_WIDTH / 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
        rows.append((terminals, tracks))
        y = channel + len(nets) * TRACK_PITCH + 0.6

    right = max(max(x for _, x, _ in terminals) for terminals, _ in rows) + 1.0
    straps = {net: right + index * STRAP_PITCH for index, net in enumerate(STRAPPED)}

    # stubs and tracks
    heights = {}
    for terminals, tracks in rows:
        for net, x, bottom in terminals:
            height = tracks[net]
            box(cell, MET1, x - 0.115, bottom, x + 0.115, height)
            via1(cell, x, height)
        for net, height in tracks.items():
            xs = [x for name, x, _ in terminals if name == net]
            start = min(xs) - 0.25
            end = straps[net] + 0.3 if net in straps else max(xs) + 0.25
            box(cell, MET2, start, height - TRACK_WIDTH / 2, end, height + TRACK_WIDTH / 2)
            heights.setdefault(net, []).append(height)

    # straps between rows
    for net, x in straps.items():
        low, high = min(heights[net]), max(heights[net])
        box(cell, MET3, x - STRAP_WIDTH / 2, low - 0.5, x + STRAP_WIDTH / 2, high + 0.5)
        for height in heights[net]:
            via2(cell, x, height)

    return cell, heights, straps, y


def mim_unit(cell, x, y, tabs):
    """One capacitor unit: capm with its top-plate contacts and met4; tabs tie a dummy to the sheet."""
    half = UNIT / 2
    box(cell, CAPM, x - half, y - half, x + half, y + half)
    box(cell, MET4, x - half, y - half, x + half, y + half)
    for i in range(5):
        for j in range(5):
            via3(cell, x - 3.2 + 1.6 * i, y - 3.2 + 1.6 * j)
    for side in tabs:
        dx, dy = {"left": (-1, 0), "right": (1, 0), "top": (0, 1), "bottom": (0, -1)}[side]
        if dx:
            edge = x + dx * half
            box(cell, MET4, min(edge, edge + dx * 0.6), y - 0.5, max(edge, edge + dx * 0.6), y + 0.5)
            via3(cell, edge + dx * 0.3, y)
        else:
            edge = y + dy * half
            box(cell, MET4, x - 0.5, min(edge, edge + dy * 0.6), x + 0.5, max(edge, edge + dy * 0.6))
            via3(cell, x, edge + dy * 0.3)


# Core row from left to right, x = -6 ... 6. Each P unit at x has an N unit at -x, and the
# P positions sum to zero, so both centroids sit on the array centre. Index 0 and +-5 are dummies.
CORE = "NDPPNPDNPNNDP"


def capacitor_array(top, centre_y):
    """Returns the bus heights (ctrlp, ctrln) and the array's outer x."""
    pitch_x = UNIT + COLUMN_GAP
    pitch_y = UNIT + ROW_GAP
    columns = len(CORE) // 2 + 1
    for column in range(-columns, columns + 1):
        for row in (-1, 0, 1):
            x = column * pitch_x
            y = centre_y + row * pitch_y
            if row == 0 and abs(column) < columns:
                kind = CORE[column + columns - 1]
            else:
                kind = "D"
            tabs = []
            if kind == "D":
                if row == 1:
                    tabs = ["top"]
                elif row == -1:
                    tabs = ["bottom"]
                elif column < 0:
                    tabs = ["left"]
                elif column > 0:
                    tabs = ["right"]
                else:
                    tabs = ["left", "right"]
            mim_unit(top, x, y, tabs)
            # top plate stub to its bus
            bus_top = y + UNIT / 2 + ROW_GAP - 0.6
            bus_bottom = y - UNIT / 2 - ROW_GAP + 0.6
            if kind == "P":
                box(top, MET4, x - 1.0, y + UNIT / 2, x + 1.0, bus_top)
            elif kind == "N":
                box(top, MET4, x - 1.0, bus_bottom, x + 1.0, y - UNIT / 2)

            # A vdda shield lies between each bus and every core unit that is not its own, so
            # that the two timing nets do not couple along the buses.
            if row == 0:
                for sign, own in ((1, "P"), (-1, "N")):
                    if kind != own:
                        edge = y + sign * (UNIT / 2 + 0.4)
                        box(top, MET4, x - UNIT / 2 - 0.5, min(edge, edge + sign * SHIELD),
                            x + UNIT / 2 + 0.5, max(edge, edge + sign * SHIELD))
                        for offset in (-3.2, 0.0, 3.2):
                            via3(top, x + offset, edge + sign * SHIELD / 2)

    outer = columns * pitch_x + UNIT / 2
    box(top, MET3, -outer - SHEET_MARGIN, centre_y - pitch_y - UNIT / 2 - SHEET_MARGIN,
        outer + SHEET_MARGIN, centre_y + pitch_y + UNIT / 2 + SHEET_MARGIN)
    bus_p = centre_y + UNIT / 2 + ROW_GAP - 0.6 - BUS_WIDTH / 2
    bus_n = centre_y - UNIT / 2 - ROW_GAP + 0.6 + BUS_WIDTH / 2
    return bus_p, bus_n, outer + SHEET_MARGIN


def main():
    library = gdstk.Library("oscillator_pair", unit=1e-6, precision=1e-9)
    cell, heights, straps, cell_height = oscillator()
    top = gdstk.Cell("oscillator_pair")
    library.add(cell, top)

    # The cells sit with their ctrl track at the array's centre height, so that both timing
    # nets climb or drop the same distance to their buses.
    centre_y = heights["ctrl"][0]
    bus_p, bus_n, sheet_edge = capacitor_array(top, centre_y)
    cell_right = max(straps.values()) + 0.5
    offset = -(sheet_edge + 2.0 + cell_right)
    top.add(gdstk.Reference(cell, (offset, 0)))
    top.add(gdstk.Reference(cell, (-offset, 0), rotation=3.141592653589793, x_reflection=True))

    def both(x):
        return [(offset + x, 1), (-(offset + x), -1)]

    # timing nets: strap up or down to the bus, bus across the array
    for (x, side), bus, name in zip(both(straps["ctrl"]), (bus_p, bus_n), ("ctrlp", "ctrln")):
        box(top, MET3, x - STRAP_WIDTH / 2, min(centre_y, bus) - 0.5, x + STRAP_WIDTH / 2, max(centre_y, bus) + 0.5)
        via3(top, x, bus)
        far = 6 * (UNIT + COLUMN_GAP) + 1.0
        box(top, MET4, min(x - 0.5 * side, far * side), bus - BUS_WIDTH / 2,
            max(x - 0.5 * side, far * side), bus + BUS_WIDTH / 2)
        label(top, MET3_LABEL, name, x, centre_y)

    # vdda onto the bottom-plate sheet
    height = heights["vdda"][0]
    for x, side in both(straps["vdda"]):
        box(top, MET3, min(x, side * (0.5 - sheet_edge)), height - 0.3, max(x, side * (0.5 - sheet_edge)), height + 0.3)
    label(top, MET3_LABEL, "vdda", 0, centre_y)

    # vbn and vss joined across under the array, in the PMOS row where met2 is free
    band = heights["vdda"][0] - 6.0
    for index, net in enumerate(("vbn", "vss")):
        height = band - 2.0 * index
        (xp, _), (xn, _) = both(straps[net])
        assert min(heights[net]) < height < max(heights[net])
        box(top, MET2, xp - 0.3, height - 0.2, xn + 0.3, height + 0.2)
        via2(top, xp, height)
        via2(top, xn, height)
        label(top, MET2_LABEL, net, 0, height)

    # pulses
    for (x, _), name in zip(both(straps["pulse"]), ("pulsep", "pulsen")):
        height = heights["pulse"][0]
        box(top, MET3, x - STRAP_WIDTH / 2, height - 0.5, x + STRAP_WIDTH / 2, height + 0.5)
        label(top, MET3_LABEL, name, x, height)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
