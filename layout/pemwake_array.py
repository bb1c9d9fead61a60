#!/usr/bin/env python3
"""Draw the pemwake_array layout (sky130) and write it as GDS."""

import argparse
import os

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# label and pin purposes of each routing layer
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

SOURCE_W, SOURCE_L = 3.0, 2.6
CASCODE_W, CASCODE_L = 4.0, 0.25

PITCH_X, PITCH_Y = 5.2, 4.4
COLUMNS = ROWS = 18

THERMOMETER = [f"t{index}" for index in range(15)]
BINARY = ["b3", "b2", "b1", "b0"]
SEGMENTS = THERMOMETER + BINARY

# unit cell, y from the bottom: drain contacts, cascode gate, middle contacts, source gate,
# source contacts; the cascode diffusion starts at CASCODE_X, the source one 1 um further right
CASCODE_X = 0.6
SOURCE_X = CASCODE_X + CASCODE_W - SOURCE_W
DRAIN_Y = 0.30
CONTACT = 0.17
CONTACT_PITCH = 0.36
END = 0.285
CASCODE_Y = DRAIN_Y + END
MIDDLE_Y = CASCODE_Y + CASCODE_L
SOURCE_Y = MIDDLE_Y + 0.33
TOP_Y = SOURCE_Y + SOURCE_L + END
# the 4 um diffusion reaches 0.25 um past the cascode gate and stops 0.075 um short of the source gate
STEP_Y = SOURCE_Y - 0.08

DRAIN_CONTACT_Y = DRAIN_Y + 0.06
MIDDLE_CONTACT_Y = CASCODE_Y + CASCODE_L + 0.055
SOURCE_CONTACT_Y = TOP_Y - 0.06 - CONTACT

# row lines on met1, and the met2 shield over both gate lines
VBC_LINE = (1.30, 1.60)
VBP_LINE = (1.835, 2.135)
VDD_LINE = (SOURCE_CONTACT_Y - 0.06, SOURCE_CONTACT_Y + CONTACT + 0.06)
SHIELD = (1.20, VDD_LINE[1])

# gate contacts left of the diffusion
VBC_CONTACT = (CASCODE_X - 0.405, CASCODE_Y + CASCODE_L / 2 - CONTACT / 2)
VBP_CONTACT = (SOURCE_X - 0.405, 1.90)

# segment line offsets in a cell: two lines a column, five in the two centre columns
THERMOMETER_TRACKS = (1.5, 4.1)
CENTRE_TRACKS = {"t0": 1.0, "b3": 1.7, "b2": 2.4, "b1": 3.1, "b0": 3.8}
LINE_WIDTH = 0.34
CHANNEL_PITCH = 0.7
CHANNEL_TOP = -0.8

# cells measured by the headroom testbench, labelled so that the extraction keeps their names
PROBED = [("t0", 0), ("t14", 15), ("b0", 0)]


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x, y, x + size, y + size)


def contact_row(cell, x0, x1, y):
    count = int((x1 - x0 - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    start = (x0 + x1) / 2 - (CONTACT + (count - 1) * CONTACT_PITCH) / 2
    for index in range(count):
        square(cell, LICON, start + index * CONTACT_PITCH, y, CONTACT)
    return start, start + CONTACT + (count - 1) * CONTACT_PITCH


def label(cell, layer, text, x, y, pin=None):
    if pin:
        box(cell, PIN[layer], *pin)
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


def unit_cell(library):
    cell = library.new_cell("pemwake_unit")
    right = CASCODE_X + CASCODE_W

    # Magic reads each cell on its own, so the well is drawn here as well as in the top cell
    box(cell, NWELL, 0, 0, PITCH_X, PITCH_Y)

    # diffusion, stepped from the cascode width to the source width
    cell.add(gdstk.Polygon([(CASCODE_X, DRAIN_Y), (right, DRAIN_Y), (right, TOP_Y),
                            (SOURCE_X, TOP_Y), (SOURCE_X, STEP_Y), (CASCODE_X, STEP_Y)],
                           layer=DIFF[0], datatype=DIFF[1]))
    cell.add(gdstk.Polygon([(CASCODE_X - 0.125, DRAIN_Y - 0.125), (right + 0.125, DRAIN_Y - 0.125),
                            (right + 0.125, TOP_Y + 0.125), (SOURCE_X - 0.155, TOP_Y + 0.125),
                            (SOURCE_X - 0.155, STEP_Y + 0.125), (CASCODE_X - 0.125, STEP_Y + 0.125)],
                           layer=PSDM[0], datatype=PSDM[1]))

    # gates with their contact heads
    box(cell, POLY, CASCODE_X - 0.13, CASCODE_Y, right + 0.13, CASCODE_Y + CASCODE_L)
    box(cell, POLY, SOURCE_X - 0.13, SOURCE_Y, right + 0.13, SOURCE_Y + SOURCE_L)
    for (x, y), edge in ((VBC_CONTACT, CASCODE_X), (VBP_CONTACT, SOURCE_X)):
        square(cell, LICON, x, y, CONTACT)
        box(cell, POLY, x - 0.08, y - 0.05, edge - 0.13, y + CONTACT + 0.05)
        box(cell, NPC, x - 0.1, y - 0.1, x + CONTACT + 0.1, y + CONTACT + 0.1)
        box(cell, LI, x, y - 0.08, x + CONTACT, y + CONTACT + 0.08)
    box(cell, LI, VBC_CONTACT[0], VBC_CONTACT[1], VBC_CONTACT[0] + CONTACT, VBC_LINE[1])

    # middle and source contacts; the drain is contacted only under its segment line, because
    # a full-width li strip doubles the wiring capacitance of each cell
    first, last = contact_row(cell, right - 0.62, right - 0.04, MIDDLE_CONTACT_Y)
    box(cell, LI, first - 0.08, MIDDLE_CONTACT_Y, last + 0.08, MIDDLE_CONTACT_Y + CONTACT)
    first, last = contact_row(cell, SOURCE_X + 0.04, right - 0.04, SOURCE_CONTACT_Y)

    # well tap beside the source, on the same li strip
    tap_x = SOURCE_X - 0.31 - 0.41
    box(cell, TAP, tap_x, TOP_Y - 0.4, tap_x + 0.41, TOP_Y)
    box(cell, NSDM, tap_x - 0.125, TOP_Y - 0.525, SOURCE_X - 0.155, TOP_Y + 0.125)
    square(cell, LICON, tap_x + 0.12, SOURCE_CONTACT_Y, CONTACT)
    box(cell, LI, tap_x + 0.04, SOURCE_CONTACT_Y, last + 0.08, SOURCE_CONTACT_Y + CONTACT)

    # source to the vdd line
    for index in range(4):
        x = SOURCE_X + 0.3 + index * 0.8
        square(cell, MCON, x, SOURCE_CONTACT_Y, CONTACT)
    return cell


def active_tie(library):
    """Gate contacts up to the vbp and vbc lines."""
    cell = library.new_cell("pemwake_unit_gates")
    x, y = VBC_CONTACT
    square(cell, MCON, x, (VBC_LINE[0] + VBC_LINE[1] - CONTACT) / 2, CONTACT)
    x, y = VBP_CONTACT
    square(cell, MCON, x, y, CONTACT)
    return cell


def dummy_tie(library):
    """Gates, middle and drain of a dummy tied to the source, in li only."""
    cell = library.new_cell("pemwake_unit_dummy")
    left = VBC_CONTACT[0]
    source_top = SOURCE_CONTACT_Y + CONTACT
    box(cell, LI, left, VBC_CONTACT[1], left + CONTACT, source_top)
    box(cell, LI, left, SOURCE_CONTACT_Y, SOURCE_X - 0.6, source_top)
    box(cell, LI, left, VBP_CONTACT[1], VBP_CONTACT[0] + CONTACT, VBP_CONTACT[1] + CONTACT)
    right = CASCODE_X + CASCODE_W - 0.245
    square(cell, LICON, right, DRAIN_CONTACT_Y, CONTACT)
    box(cell, LI, right, DRAIN_CONTACT_Y - 0.08, right + CONTACT, source_top)
    return cell


def drain_stack(library, offset):
    """Drain contact up to a segment line on met4 at x = offset."""
    cell = library.new_cell(f"pemwake_unit_drain_{int(round(offset * 100))}")
    centre = DRAIN_CONTACT_Y + CONTACT / 2
    left, right = CASCODE_X + 0.04, CASCODE_X + CASCODE_W - 0.04
    first, last = contact_row(cell, max(offset - 0.6, left), min(offset + 0.6, right), DRAIN_CONTACT_Y)
    box(cell, LI, first - 0.08, DRAIN_CONTACT_Y, last + 0.08, DRAIN_CONTACT_Y + CONTACT)
    box(cell, MCON, offset - 0.085, DRAIN_CONTACT_Y, offset + 0.085, DRAIN_CONTACT_Y + CONTACT)
    box(cell, MET1, offset - 0.145, centre - 0.165, offset + 0.145, centre + 0.165)
    box(cell, VIA1, offset - 0.075, centre - 0.075, offset + 0.075, centre + 0.075)
    box(cell, MET2, offset - 0.185, centre - 0.165, offset + 0.185, centre + 0.165)
    box(cell, VIA2, offset - 0.1, centre - 0.1, offset + 0.1, centre + 0.1)
    box(cell, MET3, offset - 0.25, centre - 0.245, offset + 0.25, centre + 0.245)
    box(cell, VIA3, offset - 0.1, centre - 0.1, offset + 0.1, centre + 0.1)
    return cell


def placement():
    """Segment of every cell as (segment, unit), or None for a dummy, keyed by (column, row)."""
    slots = {}
    for column in range(16):
        for row in range(16):
            u = column - 8 if column >= 8 else 7 - column
            v = row - 8 if row >= 8 else 7 - row
            if u == 0 and v == 0:
                segment = {(8, 8): "b1", (7, 7): "b1", (7, 8): "b0"}.get((column, row))
            elif u == 0 and v < 3:
                segment = "b3"
            elif u == 0 and v == 3:
                segment = "b2"
            elif u == 0:
                segment = "t0"
            else:
                segment = THERMOMETER[1 + 2 * (u - 1) + (v >= 4)]
            slots[(column + 1, row + 1)] = segment
    cells = {}
    counts = {segment: 0 for segment in SEGMENTS}
    for row in reversed(range(ROWS)):
        for column in range(COLUMNS):
            segment = slots.get((column, row))
            if segment is None:
                cells[(column, row)] = None
            else:
                cells[(column, row)] = (segment, counts[segment])
                counts[segment] += 1
    return cells


def track(segment, column):
    """x offset of a segment's line inside its column."""
    if segment in CENTRE_TRACKS:
        return CENTRE_TRACKS[segment]
    index = THERMOMETER.index(segment)
    return THERMOMETER_TRACKS[(index - 1) % 2]


def draw(library):
    top = library.new_cell("pemwake_array")
    unit = unit_cell(library)
    gates = active_tie(library)
    dummy = dummy_tie(library)
    stacks = {}
    cells = placement()
    width = COLUMNS * PITCH_X
    height = ROWS * PITCH_Y

    # unit cells and their ties
    lines = {}
    for (column, row), entry in cells.items():
        origin = (column * PITCH_X, row * PITCH_Y)
        top.add(gdstk.Reference(unit, origin))
        if entry is None:
            top.add(gdstk.Reference(dummy, origin))
            continue
        segment, number = entry
        offset = track(segment, column)
        if offset not in stacks:
            stacks[offset] = drain_stack(library, offset)
        top.add(gdstk.Reference(gates, origin))
        top.add(gdstk.Reference(stacks[offset], origin))
        x = origin[0] + offset
        y = origin[1] + DRAIN_CONTACT_Y + CONTACT / 2 + 0.245
        lines.setdefault(segment, {})
        lines[segment][x] = max(lines[segment].get(x, y), y)
        if (segment, number) in PROBED:
            y = origin[1] + MIDDLE_CONTACT_Y + CONTACT / 2
            label(top, LI, f"m_{segment}_{number}", origin[0] + CASCODE_X + CASCODE_W - 0.3, y)

    # supply and gate lines along the rows, spines on the left, vdd strap on the right
    spine_vdd = (-3.4, -2.9)
    spine_vbp = (-2.34, -2.0)
    spine_vbc = (-1.64, -1.3)
    strap_vdd = (width + 0.4, width + 0.9)
    for row in range(ROWS):
        y = row * PITCH_Y
        box(top, MET1, spine_vdd[0], y + VDD_LINE[0], strap_vdd[1], y + VDD_LINE[1])
        for spine in (spine_vdd, strap_vdd):
            box(top, VIA1, spine[0] + 0.175, y + VDD_LINE[0] + 0.07,
                spine[0] + 0.325, y + VDD_LINE[0] + 0.22)
        if row in (0, ROWS - 1):
            continue
        box(top, MET1, spine_vbc[0], y + VBC_LINE[0], width - 0.4, y + VBC_LINE[1])
        box(top, MET1, spine_vbp[0], y + VBP_LINE[0], width - 0.4, y + VBP_LINE[1])
        box(top, MET2, -1.0, y + SHIELD[0], strap_vdd[1], y + SHIELD[1])
        for spine, line in ((spine_vbc, VBC_LINE), (spine_vbp, VBP_LINE)):
            middle = (spine[0] + spine[1]) / 2
            box(top, VIA1, middle - 0.075, y + line[0] + 0.075, middle + 0.075, y + line[0] + 0.225)

    # segment lines down to the channel below the array
    # the widest joins sit in the middle of the channel, where the narrower ones above and below
    # shield them
    order = ["b1", "b3"] + THERMOMETER[1::2] + THERMOMETER[::-2] + ["b2"]
    bottom = CHANNEL_TOP - (len(order) - 1) * CHANNEL_PITCH - 0.9
    for segment in SEGMENTS:
        columns = sorted(lines[segment])
        if segment in order:
            centre = CHANNEL_TOP - order.index(segment) * CHANNEL_PITCH
            box(top, MET3, columns[0] - 0.19, centre - 0.17, columns[-1] + 0.19, centre + 0.17)
        for index, x in enumerate(columns):
            y_top = lines[segment][x]
            y_end = bottom if index == 0 else centre - 0.17
            box(top, MET4, x - LINE_WIDTH / 2, y_end, x + LINE_WIDTH / 2, y_top)
            if segment in order:
                box(top, VIA3, x - 0.1, centre - 0.1, x + 0.1, centre + 0.1)
        x = columns[0]
        label(top, MET4, segment, x, bottom + 0.2,
              (x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, bottom + 0.4))

    # spines and straps
    box(top, MET2, spine_vdd[0], bottom, spine_vdd[1], height)
    box(top, MET2, spine_vbp[0], bottom, spine_vbp[1], height - PITCH_Y)
    box(top, MET2, spine_vbc[0], bottom, spine_vbc[1], height - PITCH_Y)
    box(top, MET2, strap_vdd[0], 0, strap_vdd[1], height)
    for name, spine in (("vdd", spine_vdd), ("vbp", spine_vbp), ("vbc", spine_vbc)):
        middle = (spine[0] + spine[1]) / 2
        label(top, MET2, name, middle, bottom + 0.2, (spine[0], bottom, spine[1], bottom + 0.4))

    box(top, NWELL, spine_vdd[0] - 0.6, bottom, strap_vdd[1] + 0.6, height + 0.3)
    return top


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(root, "build", "pemwake_array.gds"))
    arguments = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    library.write_gds(arguments.out)


if __name__ == "__main__":
    main()
