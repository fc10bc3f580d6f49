#!/usr/bin/env python3
# Synthetic input pairs for the layout check tests, drawn with klayout.db

import sys

import klayout.db as db

# IHP SG13G2 GDS numbers, as listed in the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

CLEAN_ROWS = ("DABBAD", "DBAABD")
WIDTH = 1.0
LENGTH = 0.13
PITCH = 1.2
ACTIV_LENGTH = 0.73
ROW_PITCH = WIDTH + 3.5
TRACK_OFFSET = {"A": WIDTH + 0.8, "B": WIDTH + 1.6, "D": WIDTH + 2.4}
STRAP_X = {"A": -3.0, "B": -2.2, "D": -1.4}
LETTER = {"INP": "A", "INN": "B", "BODY": "D"}
GAP = 0.001


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def text(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def ring(cell, layer, x0, y0, x1, y1, width, gap=False):
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    if gap:
        middle = round((y0 + y1) / 2, 3)
        box(cell, layer, x1 - width, y0, x1, middle)
        box(cell, layer, x1 - width, middle + GAP, x1, y1)
    else:
        box(cell, layer, x1 - width, y0, x1, y1)


def unit_cell(layout, length, subcell_labels):
    name = "pmos_unit_%d" % round(length * 1000)
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    middle = ACTIV_LENGTH / 2
    box(cell, ACTIV, 0, 0, ACTIV_LENGTH, WIDTH)
    box(cell, GATPOLY, middle - length / 2, -0.18, middle + length / 2, WIDTH + 0.18)
    box(cell, PSD, -0.3, -0.3, ACTIV_LENGTH + 0.3, WIDTH + 0.3)
    if subcell_labels:
        box(cell, METAL2, 0, -0.6, ACTIV_LENGTH, -0.4)
    for name in subcell_labels:
        text(cell, METAL2_TEXT, name, middle, -0.5)
    return cell


def draw(path, rows=CLEAN_ROWS, shift=None, lengths=None, ntap_gap=False, ptap_gap=False,
         inner_ring=None, ptap_island=False, stray_gate=False, labels=None, ntap=True, ptap=True,
         cell_name="int1_pair"):
    """Write one pair as GDS.

    rows: one string a row, bottom first; A is INP, B is INN, D a dummy, '.' an empty slot.
    shift: letter to (dx, dy) in nm, moves those units with their gate heads.
    lengths: (row, slot) to gate length in um.
    inner_ring: None, "closed" or "open", a second ntap ring inside the first.
    ptap_island: a small closed ptap ring beside the pair.
    labels: name to "track", "subcell", "offmetal", "missing" or "on INP".
    """
    shift = shift or {}
    lengths = lengths or {}
    labels = dict({"INP": "track", "INN": "track", "BODY": "track"}, **(labels or {}))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    subcell_labels = [name for name, place in labels.items() if place == "subcell"]
    slots = max(len(row) for row in rows)
    right = (slots - 1) * PITCH + ACTIV_LENGTH

    # units and their gate heads
    for row_number, row in enumerate(rows):
        base = row_number * ROW_PITCH
        for slot, letter in enumerate(row):
            if letter == ".":
                continue
            dx, dy = shift.get(letter, (0, 0))
            x = slot * PITCH + dx / 1000.0
            y = base + dy / 1000.0
            length = lengths.get((row_number, slot), LENGTH)
            unit = unit_cell(layout, length, subcell_labels)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            gate_x = x + ACTIV_LENGTH / 2
            track_y = base + TRACK_OFFSET[letter]
            box(top, GATPOLY, gate_x - LENGTH / 2, y + WIDTH, gate_x + LENGTH / 2, track_y)
            square(top, GATPOLY, gate_x, track_y, 0.36)
            square(top, CONT, gate_x, track_y, 0.16)
            square(top, METAL1, gate_x, track_y, 0.3)
            square(top, VIA1, gate_x, track_y, 0.19)

    # tracks and straps
    top_y = (len(rows) - 1) * ROW_PITCH + TRACK_OFFSET["D"]
    for letter, strap_x in STRAP_X.items():
        box(top, METAL3, strap_x - 0.15, TRACK_OFFSET["A"] - 0.15, strap_x + 0.15, top_y + 0.15)
        for row_number in range(len(rows)):
            track_y = row_number * ROW_PITCH + TRACK_OFFSET[letter]
            box(top, METAL2, strap_x - 0.15, track_y - 0.15, right, track_y + 0.15)
            square(top, VIA2, strap_x, track_y, 0.19)

    # port labels
    for name, place in labels.items():
        letter = LETTER[name]
        x = STRAP_X[letter]
        y = TRACK_OFFSET[letter]
        if place == "on INP":
            x, y = STRAP_X["A"], TRACK_OFFSET["A"]
        elif place == "offmetal":
            y = TRACK_OFFSET[letter] - 0.4
        elif place != "track":
            continue
        if place != "offmetal":
            square(top, METAL2_PIN, x, y, 0.3)
        text(top, METAL2_TEXT, name, x, y)

    # rings
    left = min(STRAP_X.values()) - 0.15
    bottom = -0.3
    content = (left, bottom, right, top_y + 0.15)
    if inner_ring:
        x0, y0, x1, y1 = content[0] - 0.5, content[1] - 0.5, content[2] + 0.5, content[3] + 0.5
        ring(top, ACTIV, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3, 0.3, gap=inner_ring == "open")
    x0, y0, x1, y1 = content[0] - 1.6, content[1] - 1.6, content[2] + 1.6, content[3] + 1.6
    if ntap:
        ring(top, ACTIV, x0, y0, x1, y1, 0.6, gap=ntap_gap)
        ring(top, METAL1, x0, y0, x1, y1, 0.6)
        for index in range(int((x1 - x0) / 0.5) - 1):
            square(top, CONT, x0 + 0.5 + index * 0.5, y0 + 0.3, 0.16)
    box(top, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    x0, y0, x1, y1 = x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0
    if ptap:
        ring(top, ACTIV, x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6, 0.6, gap=ptap_gap)
        ring(top, PSD, x0 - 0.7, y0 - 0.7, x1 + 0.7, y1 + 0.7, 0.8)
        ring(top, METAL1, x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6, 0.6)

    if ptap_island:
        ring(top, ACTIV, x1 + 2.0, y0, x1 + 4.0, y0 + 2.0, 0.5)
        box(top, PSD, x1 + 1.9, y0 - 0.1, x1 + 4.1, y0 + 2.1)

    # a unit outside both rings, in its own well
    if stray_gate:
        unit = unit_cell(layout, LENGTH, subcell_labels)
        x = x1 + 3.0
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
        box(top, NWELL, x - 0.5, -0.5, x + ACTIV_LENGTH + 0.5, WIDTH + 0.5)

    layout.write(path)


def cut_ring(source, path, ring="ntap", cell_name="int1_pair"):
    """Copy a GDS with a one-unit cut through the right side of its ntap or ptap ring."""
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    indexes = {layer: layout.layer(*layer) for layer in (ACTIV, NWELL, PSD)}
    regions = {layer: db.Region(cell.shapes(index)) for layer, index in indexes.items()}
    if ring == "ntap":
        taps = (regions[ACTIV] & regions[NWELL]) - regions[PSD]
    else:
        taps = (regions[ACTIV] & regions[PSD]) - regions[NWELL]
    closed = [polygon for polygon in taps.each_merged() if polygon.holes() > 0]
    widest = max(closed, key=lambda polygon: polygon.bbox().area())
    inner = db.Polygon(list(widest.each_point_hole(0))).bbox()
    outer = widest.bbox()
    middle = outer.center().y
    cut = db.Box(inner.right - 1, middle, outer.right + 1, middle + 1)
    cell.shapes(indexes[ACTIV]).clear()
    cell.shapes(indexes[ACTIV]).insert(regions[ACTIV] - db.Region(cut))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pair_layouts.py OUT.gds")
    draw(sys.argv[1])
