#!/usr/bin/env python3
# Synthetic capacitor arrays for the caparray check tests, drawn with klayout.db

import sys

import klayout.db as db

from pair_layouts import box, square, text

# IHP SG13G2 GDS numbers, as listed in the kit's sg13g2.lyp
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# Bottom row first. S is Cs, I is Ci, Dn is DAC unit n, R and F are dummies
# on VSS, X a floating dummy and '.' an empty place.
CLEAN_ROWS = (
    "R R  R  R  R  R R",
    "R S  I  D0 I  S R",
    "R I  D1 S  D2 I R",
    "R S  I  D3 I  S R",
    "R R  R  R  R  R R",
)
MIM_SIZE = 5.0
PLATE_MARGIN = 0.6
PITCH_X = 8.0
LINE_PITCH = 0.8
LINE_WIDTH = 0.4
TAB_WIDTH = 0.6
VIA = 0.2


def net_of(code):
    if code in ("R", "F"):
        return "VSS"
    if code == "S":
        return "BS"
    if code == "I":
        return "BI"
    if code.startswith("D"):
        return "B" + code
    return None


def draw(path, rows=CLEAN_ROWS, shift=None, sizes=None, labels=None, mim=True, cell_name="int1_caparray"):
    """Write one array as GDS.

    rows: one string a row, bottom first, codes split by spaces.
    shift: (column, row) to (dx, dy) in nm, moves that unit with its tab and via.
    sizes: (column, row) to the MIM side in um.
    labels: net to "column", "missing", "offmetal" or "on NET".
    mim: False leaves out the MIM layer.
    """
    shift = shift or {}
    sizes = sizes or {}
    grid = [row.split() for row in rows]
    nets = sorted({net_of(code) for row in grid for code in row} - {None})
    labels = dict({net: "column" for net in nets}, **(labels or {}))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    plate = MIM_SIZE + 2 * PLATE_MARGIN
    row_nets = [sorted({net_of(code) for code in row} - {None}) for row in grid]
    channel = LINE_PITCH * (max(len(names) for names in row_nets) + 1)
    pitch_y = plate + channel
    right = (max(len(row) for row in grid) - 1) * PITCH_X + PITCH_X / 2
    column_x = {net: -PITCH_X - LINE_PITCH * number for number, net in enumerate(nets)}

    # units, tabs and lines
    line_ys = {net: [] for net in nets}
    for row_number, row in enumerate(grid):
        plate_bottom = row_number * pitch_y - plate / 2
        line_y = {net: plate_bottom - LINE_PITCH * (number + 1) for number, net in enumerate(row_nets[row_number])}
        for net, y in line_y.items():
            box(top, METAL4, column_x[net] - LINE_WIDTH / 2, y - LINE_WIDTH / 2, right, y + LINE_WIDTH / 2)
            square(top, VIA3, column_x[net], y, VIA)
            line_ys[net].append(y)
        for column, code in enumerate(row):
            if code == ".":
                continue
            dx, dy = shift.get((column, row_number), (0, 0))
            x = column * PITCH_X + dx / 1000.0
            y = row_number * pitch_y + dy / 1000.0
            size = sizes.get((column, row_number), MIM_SIZE)
            if mim:
                square(top, MIM, x, y, size)
            square(top, VMIM, x, y, size - 1.0)
            square(top, TOPMETAL1, x, y, size - 0.6)
            square(top, METAL5, x, y, size + 2 * PLATE_MARGIN)
            net = net_of(code)
            if net is None:
                continue
            box(top, METAL5, x - TAB_WIDTH / 2, line_y[net] - TAB_WIDTH / 2, x + TAB_WIDTH / 2, y - size / 2)
            square(top, VIA4, x, line_y[net], VIA)

    # net columns and their labels
    for net in nets:
        x = column_x[net]
        bottom = min(line_ys[net]) - 1.5
        box(top, METAL3, x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, max(line_ys[net]) + LINE_WIDTH / 2)
    for net, place in labels.items():
        if place == "missing":
            continue
        where = place[3:] if place.startswith("on ") else net
        x = column_x[where]
        y = min(line_ys[where]) - 1.0
        if place == "offmetal":
            x += LINE_PITCH / 2
        else:
            square(top, METAL3_PIN, x, y, LINE_WIDTH)
        text(top, METAL3_TEXT, net, x, y)

    layout.write(path)
    return {"pitch_x": PITCH_X, "pitch_y": pitch_y}


def group_of(code, on_ring):
    if on_ring:
        return "ring"
    if code in ("R", "F"):
        return "filler"
    return {"S": "Cs", "I": "Ci"}.get(code, "DAC")


def net_rank(net):
    return {"BS": (0, 0), "BI": (1, 0)}.get(net) or (2, int(net[2:]))


def plan_text(pitch_x, pitch_y, rows=CLEAN_ROWS, reverse=False):
    """The plan file of an array, in the format sakit plan writes.

    rows: as for draw, every place filled with R, F, S, I or Dn.
    reverse: unit lines top row first, for a reader that must not depend on their order.
    """
    grid = [row.split() for row in rows]
    columns = len(grid[0])
    codes = [code for row in grid[1:-1] for code in row[1:-1]]
    lines = ["# Plan of a synthetic array for the caparray check tests", "cell\tint1_caparray"]
    sizes = (("unit_w", "%g" % MIM_SIZE), ("unit_l", "%g" % MIM_SIZE), ("cs", codes.count("S")),
             ("dac", sum(code.startswith("D") for code in codes)), ("ci", codes.count("I")))
    lines += ["size\t%s\t%s" % size for size in sizes]
    lines.append("rule\tplate_margin\t%g" % PLATE_MARGIN)
    plate = "%.6g" % (MIM_SIZE + 2 * PLATE_MARGIN)
    values = (("columns", columns), ("rows", len(grid)), ("core_columns", columns - 2),
              ("core_rows", len(grid) - 2), ("fillers", codes.count("F") + codes.count("R")), ("swaps", 0),
              ("dac_inner", 1), ("pitch_x", "%.6g" % pitch_x), ("pitch_y", "%.6g" % pitch_y),
              ("plate_w", plate), ("plate_l", plate))
    lines += ["value\t%s\t%s" % value for value in values]
    lines += ["offset\t%s\t0.000000\t0.000000" % group for group in ("cs", "dac", "ci")]
    for column in range(1, columns - 1):
        nets = {net_of(row[column]) for row in grid[1:-1]} - {"VSS"}
        lines.append("\t".join(["track", str(column)] + sorted(nets, key=net_rank)))
    units = []
    for number, row in enumerate(grid):
        for column, code in enumerate(row):
            on_ring = number in (0, len(grid) - 1) or column in (0, columns - 1)
            units.append("unit\t%d\t%d\t%s\t%s" % (number, column, group_of(code, on_ring), net_of(code)))
    lines += units[::-1] if reverse else units
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: caparray_layouts.py OUT.gds")
    draw(sys.argv[1])
