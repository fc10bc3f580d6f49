#!/usr/bin/env python3
# Layout check of the capacitor array int1_caparray: centroids, dummy ring and the plan

import math
import os
import re
import statistics
import sys

import klayout.db as db

from layout_gds import (InputError, area_and_centroid, interior_point, kit_layer_file, label_nets, layer_region,
                        one_line, own_cell, parse_arguments, read_layer_table, read_layout, report,
                        stack_netlister, top_labels)

CELL = "int1_caparray"
CENTROID_LIMIT_NM = 10.0
PITCH_LIMIT_NM = 1.0
GROUPS = ("Cs", "DAC", "Ci")
GROUP_NETS = {"Cs": "BS", "DAC": "BD<n>", "Ci": "BI"}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DAC_NET = re.compile(r"BD[0-9]+$")

USAGE = """usage: caparray_check.py [--plan FILE] [--cell NAME] [--kit NAME] [--layers FILE] GDS

  --plan FILE    plan of the array (from sakit plan), checked against the GDS
  --cell NAME    top cell, which must be int1_caparray (default: the GDS file name without .gds)
  --kit NAME     process kit under PDK_ROOT (default ihp-sg13g2)
  --layers FILE  KLayout layer properties (default: the kit's .lyp)
"""

NEIGHBOURS = (
    (-1, -1, "lower left"), (0, -1, "below"), (1, -1, "lower right"),
    (-1, 0, "left"), (1, 0, "right"),
    (-1, 1, "upper left"), (0, 1, "above"), (1, 1, "upper right"),
)


def group_of(net):
    if net == "BS":
        return "Cs"
    if net == "BI":
        return "Ci"
    if net is not None and DAC_NET.match(net):
        return "DAC"
    return None


# MIM units

def find_units(layout, cell, table, netlister, layers, nets):
    mim = layer_region(layout, cell, table, "MIM")
    units = []
    for polygon in mim.each_merged():
        area, x, y = area_and_centroid(polygon)
        point = interior_point(polygon)
        net = netlister.probe_net(layers["Metal5"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        name = nets.get(net.cluster_id) if net is not None else None
        units.append({"area": area, "x": x, "y": y, "box": polygon.bbox(), "net": name, "group": group_of(name)})
    return units


# Centroids

def check_centroid(units, dbu):
    # The box around every MIM, dummies included, is the frame the planner
    # centres each group on. Unlike the mean of the active units, it stays
    # put when a group is misplaced, so each group is measured on its own.
    frame = db.Box()
    for unit in units:
        frame += unit["box"]
    centre = frame.center()

    distances = []
    counts = []
    for group in GROUPS:
        members = [unit for unit in units if unit["group"] == group]
        area = sum(unit["area"] for unit in members)
        dx = (sum(unit["area"] * unit["x"] for unit in members) / area - centre.x) * dbu * 1000.0
        dy = (sum(unit["area"] * unit["y"] for unit in members) / area - centre.y) * dbu * 1000.0

        # Rounded to 1e-6 nm, so that float noise can't push a group that
        # sits exactly on the limit past it.
        distances.append(round(math.hypot(dx, dy), 6))
        counts.append(len(members))

    text = "centroid: %s from the array centre, limit %g nm (%d, %d and %d units)" % (
        ", ".join("%s %.1f nm" % pair for pair in zip(GROUPS, distances)),
        CENTROID_LIMIT_NM, *counts)
    return all(distance <= CENTROID_LIMIT_NM for distance in distances), text


# Dummy ring

def pitch(units, along):
    across = "y" if along == "x" else "x"
    half = "height" if along == "x" else "width"
    steps = []
    for unit in units:
        reach = getattr(unit["box"], half)() / 2.0
        ahead = [other[along] - unit[along] for other in units
                 if other[along] > unit[along] + reach and abs(other[across] - unit[across]) < reach]
        if ahead:
            steps.append(min(ahead))
    return statistics.median(steps) if steps else None


# Pitches and size of the grid the units sit on, and each unit's column and
# row counted from 1 at the lower left
class Grid:
    def __init__(self, units):
        self.pitch_x = pitch(units, "x")
        self.pitch_y = pitch(units, "y")
        self.left = min(unit["x"] for unit in units)
        self.bottom = min(unit["y"] for unit in units)
        right = max(unit["x"] for unit in units)
        top = max(unit["y"] for unit in units)
        self.columns = round((right - self.left) / self.pitch_x) + 1 if self.pitch_x else 1
        self.rows = round((top - self.bottom) / self.pitch_y) + 1 if self.pitch_y else 1

    def place(self, unit):
        column = round((unit["x"] - self.left) / self.pitch_x) + 1 if self.pitch_x else 1
        row = round((unit["y"] - self.bottom) / self.pitch_y) + 1 if self.pitch_y else 1
        return column, row


def check_ring(units, dbu):
    grid = Grid(units)
    pitch_x, pitch_y, place = grid.pitch_x, grid.pitch_y, grid.place

    # Any unit within a quarter pitch of the grid position counts
    def occupied(unit, dx, dy):
        if (dx and not pitch_x) or (dy and not pitch_y):
            return False
        x = unit["x"] + dx * (pitch_x or 0)
        y = unit["y"] + dy * (pitch_y or 0)
        return any(abs(other["x"] - x) <= (pitch_x or 0) / 4 and abs(other["y"] - y) <= (pitch_y or 0) / 4
                   for other in units if other is not unit)

    active = sorted((unit for unit in units if unit["group"]), key=lambda unit: (place(unit)[1], unit["x"]))
    exposed = []
    for unit in active:
        missing = [name for dx, dy, name in NEIGHBOURS if not occupied(unit, dx, dy)]
        if missing:
            exposed.append((unit, missing[0]))

    # Dummies are tied to VSS, so none of them floats beside an active unit
    dummies = [unit for unit in units if not unit["group"]]
    untied = sorted((unit for unit in dummies if unit["net"] != "VSS"), key=lambda unit: (place(unit)[1], unit["x"]))
    columns, rows = grid.columns, grid.rows
    if untied:
        unit = untied[0]
        column, row = place(unit)
        text = "dummy ring: dummy at column %d, row %d (%.3f, %.3f um) is %s, not VSS, %d of %d dummies untied" % (
            column, row, unit["x"] * dbu, unit["y"] * dbu,
            "on %s" % unit["net"] if unit["net"] else "on no labelled net", len(untied), len(dummies))
        return False, text
    if exposed:
        unit, side = exposed[0]
        column, row = place(unit)
        text = "dummy ring: %s unit at column %d, row %d (%.3f, %.3f um) has no unit %s, %d of %d active units exposed" % (
            unit["group"], column, row, unit["x"] * dbu, unit["y"] * dbu,
            side if side in ("below", "above") else "to its " + side, len(exposed), len(active))
        return False, text
    return True, "dummy ring: closed around %d active units, %d dummies on VSS, %d x %d grid at %.3f x %.3f um" % (
        len(active), len(dummies), columns, rows, pitch_x * dbu, pitch_y * dbu)


# Plan file of the array

RECORDS = ("cell", "size", "rule", "value", "offset", "track", "unit")
FIELD_COUNTS = {"cell": 2, "size": 3, "rule": 3, "value": 3, "offset": 4, "unit": 5}
SIZE_KEYS = {"unit_w": "real", "unit_l": "real", "cs": "integer", "dac": "integer", "ci": "integer"}
VALUE_KEYS = {"columns": "integer", "rows": "integer", "core_columns": "integer", "core_rows": "integer",
              "fillers": "integer", "swaps": "integer", "dac_inner": "integer",
              "pitch_x": "real", "pitch_y": "real", "plate_w": "real", "plate_l": "real"}
OFFSET_GROUPS = ("cs", "dac", "ci")
UNIT_NETS = {"Cs": re.compile(r"BS"), "Ci": re.compile(r"BI"), "DAC": re.compile(r"BD(0|[1-9][0-9]*)"),
             "filler": re.compile(r"VSS"), "ring": re.compile(r"VSS")}
TRACK_NET = re.compile(r"BS|BI|BD(0|[1-9][0-9]*)")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Written without leading zeros, so that 08 or 0x10 is refused rather than
# read in another base
NUMBERS = {"integer": re.compile(r"(0|[1-9][0-9]*)"),
           "real": re.compile(r"-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?")}


class PlanReader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, value, reason, line=None):
        where = "%s line %d" % (self.path, line) if line else self.path
        raise InputError("%s = %s: %s (%s)" % (key, value, reason, where))

    def number(self, key, text, kind, line):
        if not NUMBERS[kind].fullmatch(text):
            self.fail(key, text, "not a decimal %s" % ("integer" if kind == "integer" else "number"), line)
        return int(text) if kind == "integer" else float(text)

    # Every line as (line number, record, fields), records in the order of RECORDS
    def lines(self):
        if not os.path.exists(self.path):
            raise InputError("plan = %s: not found" % self.path)
        if not os.path.isfile(self.path):
            raise InputError("plan = %s: not a file" % self.path)
        try:
            with open(self.path, encoding="utf-8") as stream:
                text = stream.read()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError("plan = %s: not readable (%s)" % (self.path, one_line(error)))
        found = []
        rank = 0
        for number, line in enumerate(text.splitlines(), 1):
            if line.startswith("#"):
                continue
            fields = line.split("\t")
            record = fields[0]
            if record not in RECORDS:
                self.fail("record", record or "(empty)", "unknown", number)
            if RECORDS.index(record) < rank:
                self.fail("record", record, "after %s, out of order" % RECORDS[rank], number)
            rank = RECORDS.index(record)
            needed = FIELD_COUNTS.get(record)
            if needed is not None and len(fields) != needed:
                self.fail(record, " ".join(fields[1:]) or "(none)",
                          "%d fields, needs %d" % (len(fields), needed), number)
            if record == "track" and len(fields) < 2:
                self.fail(record, "(none)", "no column", number)
            found.append((number, record, fields[1:]))
        for record in RECORDS:
            if not any(entry[1] == record for entry in found):
                self.fail(record, "(missing)", "no %s line" % record)
        return found

    # Named numbers of one record, each key once and every wanted key present
    def keyed(self, entries, record, keys):
        values = {}
        for number, fields in entries:
            key, text = fields[0], fields[1]
            if keys is not None and key not in keys:
                self.fail(record, key, "unknown key", number)
            if keys is None and not NAME.fullmatch(key):
                self.fail(record, key, "not a name", number)
            if key in values:
                self.fail("%s %s" % (record, key), text, "given twice", number)
            values[key] = self.number("%s %s" % (record, key), text, keys[key] if keys else "real", number)
        for key in keys or ():
            if key not in values:
                self.fail("%s %s" % (record, key), "(missing)", "no line")
        return values

    def read(self):
        entries = {record: [] for record in RECORDS}
        for number, record, fields in self.lines():
            entries[record].append((number, fields))

        cells = entries["cell"]
        if len(cells) > 1:
            self.fail("cell", cells[1][1][0], "given twice", cells[1][0])
        if cells[0][1][0] != CELL:
            self.fail("cell", cells[0][1][0], "not %s" % CELL, cells[0][0])
        self.keyed(entries["size"], "size", SIZE_KEYS)
        self.keyed(entries["rule"], "rule", None)
        values = self.keyed(entries["value"], "value", VALUE_KEYS)
        for key in ("columns", "rows"):
            if values[key] < 3:
                self.fail("value %s" % key, values[key], "needs 3 or more, the ring included")
        for key in ("pitch_x", "pitch_y"):
            if values[key] <= 0:
                self.fail("value %s" % key, "%g" % values[key], "not positive")

        offsets = {}
        for number, fields in entries["offset"]:
            group = fields[0]
            if group not in OFFSET_GROUPS:
                self.fail("offset", group, "unknown group", number)
            if group in offsets:
                self.fail("offset %s" % group, " ".join(fields[1:]), "given twice", number)
            offsets[group] = [self.number("offset %s %s" % (group, axis), text, "real", number)
                              for axis, text in zip(("dx", "dy"), fields[1:])]
        for group in OFFSET_GROUPS:
            if group not in offsets:
                self.fail("offset %s" % group, "(missing)", "no line")

        columns, rows = values["columns"], values["rows"]
        tracks = {}
        for number, fields in entries["track"]:
            column = self.number("track column", fields[0], "integer", number)
            if not 1 <= column <= columns - 2:
                self.fail("track column", column, "outside the core columns 1 to %d" % (columns - 2), number)
            if column in tracks:
                self.fail("track column", column, "given twice", number)
            for net in fields[1:]:
                if not TRACK_NET.fullmatch(net):
                    self.fail("track net", net or "(empty)", "not a bottom-plate net", number)
            tracks[column] = fields[1:]
        for column in range(1, columns - 1):
            if column not in tracks:
                self.fail("track %d" % column, "(missing)", "no line for core column %d" % column)

        units = {}
        for number, fields in entries["unit"]:
            row = self.number("unit row", fields[0], "integer", number)
            column = self.number("unit column", fields[1], "integer", number)
            group, net = fields[2], fields[3]
            if row >= rows or column >= columns:
                self.fail("unit", "%d %d" % (row, column), "outside the %d x %d grid" % (columns, rows), number)
            if (row, column) in units:
                self.fail("unit", "%d %d" % (row, column), "given twice", number)
            if group not in UNIT_NETS:
                self.fail("unit group", group, "not Cs, DAC, Ci, filler or ring", number)
            if not UNIT_NETS[group].fullmatch(net):
                self.fail("unit net", net or "(empty)", "not a net of group %s" % group, number)
            on_ring = row in (0, rows - 1) or column in (0, columns - 1)
            if on_ring != (group == "ring"):
                self.fail("unit group", group, "at row %d, column %d, %s the ring" % (
                    row, column, "on" if on_ring else "inside"), number)
            units[(row, column)] = net
        absent = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in units]
        if absent:
            self.fail("unit %d %d" % absent[0], "(missing)", "%d of %d cells have no unit line" % (
                len(absent), rows * columns))
        return {"columns": columns, "rows": rows, "pitch_x": values["pitch_x"], "pitch_y": values["pitch_y"],
                "units": units}


def check_plan(units, plan, dbu):
    grid = Grid(units)
    if (grid.columns, grid.rows) != (plan["columns"], plan["rows"]):
        return False, "plan: GDS grid %d x %d, plan %d x %d (columns x rows, ring included)" % (
            grid.columns, grid.rows, plan["columns"], plan["rows"])

    misses = []
    pitches = [pitch * dbu for pitch in (grid.pitch_x, grid.pitch_y)]
    planned = [plan["pitch_x"], plan["pitch_y"]]

    # Rounded to 1e-6 nm, so that float noise can't push a pitch that sits
    # exactly on the limit past it.
    offsets = [round(abs(found - wanted) * 1000.0, 6) for found, wanted in zip(pitches, planned)]
    if any(offset > PITCH_LIMIT_NM for offset in offsets):
        misses.append("pitch %.3f x %.3f um, plan %.3f x %.3f um (off by %.1f and %.1f nm, limit %g nm)" % (
            *pitches, *planned, *offsets, PITCH_LIMIT_NM))

    # Places in the plan's numbering, row 0 the bottom of the ring
    found = {}
    for unit in units:
        column, row = grid.place(unit)
        found.setdefault((row - 1, column - 1), []).append(unit)
    differ = []
    for place in sorted(plan["units"]):
        here = found.get(place, [])
        if len(here) == 1 and here[0]["net"] == plan["units"][place]:
            continue
        if len(here) == 1:
            differ.append((place, "on %s" % (here[0]["net"] or "no labelled net")))
        else:
            differ.append((place, "%d overlapping units" % len(here) if here else "empty"))
    if differ:
        (row, column), state = differ[0]
        misses.append("row %d, column %d is %s in the GDS, %s in the plan, %d of %d units differ" % (
            row, column, state, plan["units"][(row, column)], len(differ), len(plan["units"])))

    if misses:
        return False, "plan: %s" % "; ".join(misses)
    return True, "plan: %d x %d grid at %.3f x %.3f um, %d units on their planned nets" % (
        grid.columns, grid.rows, pitches[0], pitches[1], len(plan["units"]))


def run(settings):
    own_cell(settings, CELL, "caparray_check")
    plan = PlanReader(settings["plan"]).read() if settings["plan"] is not None else None
    layer_file = settings["layers"] or kit_layer_file(settings["kit"])
    table = read_layer_table(layer_file, ("MIM",) + STACK, METALS)
    layout, cell = read_layout(settings["gds"], settings["cell"])
    labels = top_labels(layout, cell, table, METALS)
    layout.flatten(cell.cell_index(), -1, True)

    netlister, layers = stack_netlister(layout, cell, table, STACK)
    netlister.extract_netlist()
    nets = label_nets(netlister, layers, labels)
    units = find_units(layout, cell, table, netlister, layers, nets)
    if not units:
        raise InputError("mim = 0: no MIM in cell %s" % settings["cell"])
    for group in GROUPS:
        if not any(unit["group"] == group for unit in units):
            raise InputError("group = %s: no MIM unit has its bottom plate on %s" % (group, GROUP_NETS[group]))

    results = [check_centroid(units, layout.dbu), check_ring(units, layout.dbu)]
    if plan is not None:
        results.append(check_plan(units, plan, layout.dbu))
    return report(results)


def main(arguments):
    try:
        return run(parse_arguments(arguments, USAGE, ("--plan",)))
    except InputError as error:
        print("caparray_check: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
