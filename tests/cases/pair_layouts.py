#!/usr/bin/env python3
# Synthetic input pairs for the layout check tests, drawn with klayout.db

import sys

import klayout.db as db

# IHP SG13G2 GDS numbers, as listed in the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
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


# Contacts every 0.5 um along the sides of a ring, corners left clear
def ring_contacts(cell, x0, y0, x1, y1, width, sides=("left", "right", "bottom", "top")):
    middle = width / 2
    for index in range(int((x1 - x0 - 2 * width) / 0.5) + 1):
        x = x0 + width + 0.25 + index * 0.5
        if x < x1 - width:
            if "bottom" in sides:
                square(cell, CONT, x, y0 + middle, 0.16)
            if "top" in sides:
                square(cell, CONT, x, y1 - middle, 0.16)
    for index in range(int((y1 - y0 - 2 * width) / 0.5) + 1):
        y = y0 + width + 0.25 + index * 0.5
        if y < y1 - width:
            if "left" in sides:
                square(cell, CONT, x0 + middle, y, 0.16)
            if "right" in sides:
                square(cell, CONT, x1 - middle, y, 0.16)


def tap_ring(cell, x0, y0, x1, y1, width, gap=False, bare=False, metal_gap=False, bare_side=None):
    ring(cell, ACTIV, x0, y0, x1, y1, width, gap=gap)
    if bare:
        return
    ring(cell, METAL1, x0, y0, x1, y1, width, gap=metal_gap)
    sides = [side for side in ("left", "right", "bottom", "top") if side != bare_side]
    ring_contacts(cell, x0, y0, x1, y1, width, sides)


def via_stack(cell, x, y, vias):
    for via, metal in vias:
        square(cell, via, x, y, 0.19)
        square(cell, metal, x, y, 0.3)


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
         bare_ring=None, ring_net=None, floating=None, metal_gap=None, bare_side=None,
         cell_name="int1_pair"):
    """Write one pair as GDS.

    rows: one string a row, bottom first; A is INP, B is INN, D a dummy, '.' an empty slot.
    shift: letter to (dx, dy) in nm, moves those units with their gate heads.
    lengths: (row, slot) to gate length in um.
    inner_ring: None, "closed", "open" or "bare", a second ntap ring inside the first.
    ptap_island: a small closed ptap ring beside the pair.
    labels: name to "track", "pad", "subcell", "offmetal", "missing" or "on INP".
    bare_ring: "ntap" or "ptap", a ring of diffusion alone, without contacts or Metal1.
    ring_net: "ntap" or "ptap", that ring tied to the other ring's net.
    floating: (row, slot, terminal), one terminal of a dummy left unconnected.
    metal_gap: "ntap" or "ptap", a cut through that ring's Metal1 on its right side.
    bare_side: (ring, side), that side of the ring without contacts.
    """
    shift = shift or {}
    lengths = lengths or {}
    labels = dict({"INP": "track", "INN": "track", "BODY": "track", "VSS": "pad"}, **(labels or {}))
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
            if floating != (row_number, slot, "gate"):
                square(top, CONT, gate_x, track_y, 0.16)
            square(top, METAL1, gate_x, track_y, 0.3)
            square(top, VIA1, gate_x, track_y, 0.19)

            # a dummy's source and drain strapped up to its gate head
            if letter == "D":
                for terminal, offset in (("source", 0.15), ("drain", ACTIV_LENGTH - 0.15)):
                    if floating != (row_number, slot, terminal):
                        square(top, CONT, x + offset, y + WIDTH / 2, 0.16)
                    box(top, METAL1, x + offset - 0.1, y + WIDTH / 2 - 0.1, x + offset + 0.1, track_y + 0.15)
                box(top, METAL1, x + 0.05, track_y - 0.15, x + ACTIV_LENGTH - 0.05, track_y + 0.15)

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
        if name == "VSS":
            continue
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
    middle_y = round((content[1] + content[3]) / 2, 3)
    x0, y0, x1, y1 = content[0] - 1.6, content[1] - 1.6, content[2] + 1.6, content[3] + 1.6
    if inner_ring:
        ix0 = content[0] - 0.8
        tap_ring(top, ix0, content[1] - 0.8, content[2] + 0.8, content[3] + 0.8, 0.3,
                 gap=inner_ring == "open", bare=inner_ring == "bare")
        box(top, METAL1, x0 + 0.3, middle_y + 0.5, ix0 + 0.15, middle_y + 0.8)
    if ntap:
        tap_ring(top, x0, y0, x1, y1, 0.6, gap=ntap_gap, bare=bare_ring == "ntap", metal_gap=metal_gap == "ntap",
                 bare_side=bare_side[1] if bare_side and bare_side[0] == "ntap" else None)
    box(top, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    nx0, ny0 = x0, y0
    x0, y0, x1, y1 = x0 - 1.6, y0 - 1.6, x1 + 1.6, y1 + 1.6
    if ptap:
        tap_ring(top, x0, y0, x1, y1, 0.6, gap=ptap_gap, bare=bare_ring == "ptap", metal_gap=metal_gap == "ptap",
                 bare_side=bare_side[1] if bare_side and bare_side[0] == "ptap" else None)
        ring(top, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1, 0.8)

    # Ties. The dummy strap reaches the ntap ring, and a pad left of the
    # ptap ring carries VSS. A ring on the other's net drops its own tie
    # and is bridged to the other ring in Metal2.
    strap_x = STRAP_X["D"]
    tie_y = ny0 + 0.3
    if ring_net != "ntap":
        box(top, METAL3, strap_x - 0.15, tie_y - 0.15, strap_x + 0.15, TRACK_OFFSET["A"])
        via_stack(top, strap_x, tie_y, ((VIA1, METAL2), (VIA2, METAL3)))
    pad_x = x0 - 1.2
    box(top, METAL1, pad_x - 0.3, middle_y - 0.3, pad_x + 0.3, middle_y + 0.3)
    if labels["VSS"] == "pad":
        square(top, METAL1_PIN, pad_x, middle_y, 0.3)
        text(top, METAL1_TEXT, "VSS", pad_x, middle_y)
    if ring_net != "ptap":
        box(top, METAL1, pad_x, middle_y - 0.15, x0 + 0.3, middle_y + 0.15)
    if ring_net:
        via_stack(top, x0 + 0.3, middle_y, ((VIA1, METAL2),))
        via_stack(top, nx0 + 0.3, middle_y, ((VIA1, METAL2),))
        box(top, METAL2, x0 + 0.15, middle_y - 0.15, nx0 + 0.45, middle_y + 0.15)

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


# Deliberate test bugs. Each function below writes a copy of a real pair
# with one fault planted, for a test that expects the layout check to fail.

def flat_copy(source, cell_name):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    regions = {layer: db.Region(cell.shapes(layout.layer(*layer)))
               for layer in (ACTIV, GATPOLY, CONT, PSD, NWELL)}
    return layout, cell, regions


def drop_contacts(layout, cell, regions, where):
    index = layout.layer(*CONT)
    cell.shapes(index).clear()
    cell.shapes(index).insert(regions[CONT].not_interacting(where))


def strip_ring_contacts(source, path, ring="ntap", cell_name="int1_pair"):
    """Deliberate test bug: every contact of the ntap or ptap ring removed."""
    layout, cell, regions = flat_copy(source, cell_name)
    if ring == "ntap":
        taps = (regions[ACTIV] & regions[NWELL]) - regions[PSD]
    else:
        taps = (regions[ACTIV] & regions[PSD]) - regions[NWELL]
    drop_contacts(layout, cell, regions, taps)
    layout.write(path)


def float_dummy_terminal(source, path, terminal, cell_name="int1_pair"):
    """Deliberate test bug: the contacts of one terminal of the lower row's
    leftmost dummy gate removed (terminal is gate, source or drain)."""
    layout, cell, regions = flat_copy(source, cell_name)
    gates = (regions[GATPOLY] & regions[ACTIV] & regions[NWELL]).merged()
    lowest = min(polygon.bbox().bottom for polygon in gates.each())
    first = min((polygon for polygon in gates.each() if polygon.bbox().bottom == lowest),
                key=lambda polygon: polygon.bbox().left)
    gate = db.Region(first)
    if terminal == "gate":
        where = regions[GATPOLY].merged().interacting(gate)
    else:
        pdiff = ((regions[ACTIV] & regions[NWELL] & regions[PSD]) - regions[GATPOLY]).merged()
        pieces = sorted(pdiff.interacting(gate).each(), key=lambda polygon: polygon.bbox().center().x)
        where = db.Region(pieces[0] if terminal == "source" else pieces[-1])
    drop_contacts(layout, cell, regions, where)
    layout.write(path)


def swap_ring_labels(source, path, cell_name="int1_pair"):
    """Deliberate test bug: the BODY and VSS labels exchanged, so each ring is on the other's net."""
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    swapped = {"BODY": "VSS", "VSS": "BODY"}
    count = 0
    for info in layout.layer_infos():
        for shape in cell.shapes(layout.layer(info)).each():
            if shape.is_text() and shape.text_string in swapped:
                shape.text_string = swapped[shape.text_string]
                count += 1
    if count < 2:
        raise ValueError("%s: found %d BODY or VSS labels to exchange" % (source, count))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pair_layouts.py OUT.gds")
    draw(sys.argv[1])
