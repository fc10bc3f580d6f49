# Layout check of the capacitor array int1_caparray, run through layout_check.py

import math
import re
import statistics

import klayout.db as db

import layout_check
from layout_check import InputError, area_and_centroid, read_layout

CENTROID_LIMIT_NM = 10.0
GROUPS = ("Cs", "DAC", "Ci")
GROUP_NETS = {"Cs": "BS", "DAC": "BD<n>", "Ci": "BI"}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DAC_NET = re.compile(r"BD[0-9]+$")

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
    mim = layout_check.layer_region(layout, cell, table, "MIM")
    units = []
    for polygon in mim.each_merged():
        area, x, y = area_and_centroid(polygon)
        point = layout_check.interior_point(polygon)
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


def check_ring(units, dbu):
    pitch_x = pitch(units, "x")
    pitch_y = pitch(units, "y")
    left = min(unit["x"] for unit in units)
    bottom = min(unit["y"] for unit in units)
    right = max(unit["x"] for unit in units)
    top = max(unit["y"] for unit in units)

    def place(unit):
        column = round((unit["x"] - left) / pitch_x) + 1 if pitch_x else 1
        row = round((unit["y"] - bottom) / pitch_y) + 1 if pitch_y else 1
        return column, row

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
    columns = round((right - left) / pitch_x) + 1 if pitch_x else 1
    rows = round((top - bottom) / pitch_y) + 1 if pitch_y else 1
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


def run(settings):
    layer_file = settings["layers"] or layout_check.kit_layer_file(settings["kit"])
    table = layout_check.read_layer_table(layer_file, ("MIM",) + STACK, METALS)
    layout, cell = read_layout(settings["gds"], settings["cell"])
    labels = layout_check.top_labels(layout, cell, table, METALS)
    layout.flatten(cell.cell_index(), -1, True)

    netlister, layers = layout_check.stack_netlister(layout, cell, table, STACK)
    netlister.extract_netlist()
    nets = layout_check.label_nets(netlister, layers, labels)
    units = find_units(layout, cell, table, netlister, layers, nets)
    if not units:
        raise InputError("mim = 0: no MIM in cell %s" % settings["cell"])
    for group in GROUPS:
        if not any(unit["group"] == group for unit in units):
            raise InputError("group = %s: no MIM unit has its bottom plate on %s" % (group, GROUP_NETS[group]))

    results = [check_centroid(units, layout.dbu), check_ring(units, layout.dbu)]
    for passed, text in results:
        print("%s %s" % ("PASS" if passed else "FAIL", text))
    return 0 if all(passed for passed, _ in results) else 1
