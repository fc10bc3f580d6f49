#!/usr/bin/env python3
# Layout check of the int1 input pair: guard rings, common centroid and row dummies

import math
import sys

import klayout.db as db

from layout_gds import (InputError, area_and_centroid, closed_rings, kit_layer_file, label_nets, layer_region,
                        own_cell, parse_arguments, probe, read_layer_table, read_layout, report,
                        stack_netlister, top_labels)

CELL = "int1_pair"
CENTROID_LIMIT_NM = 10.0
INPUT_NETS = ("INP", "INN")
RING_NETS = {"ntap": "BODY", "ptap": "VSS"}
LABELLED_NETS = INPUT_NETS + tuple(RING_NETS.values())
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Cont", "Via1", "Via2", "Via3", "Via4")
PAIR_LAYERS = ("Activ", "GatPoly", "pSD", "NWell") + METALS + VIAS
PAIR_STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

USAGE = """usage: pair_check.py [--cell NAME] [--kit NAME] [--layers FILE] GDS

  --cell NAME    top cell, which must be int1_pair (default: the GDS file name without .gds)
  --kit NAME     process kit under PDK_ROOT (default ihp-sg13g2)
  --layers FILE  KLayout layer properties (default: the kit's .lyp)
"""


# Nets of gates and diffusions

def connect_stack(layout, cell, table):
    netlister, layers = stack_netlister(layout, cell, table, PAIR_STACK, ("Activ", "NWell", "pSD"))

    # P+ source and drain in the well, and both tap diffusions, reach Metal1 through Cont
    activ, nwell, psd = layers["Activ"], layers["NWell"], layers["pSD"]
    diffusions = {
        "pdiff": (activ & nwell & psd) - layers["GatPoly"],
        "ntap": (activ & nwell) - psd,
        "ptap": (activ & psd) - nwell,
    }
    for name, region in diffusions.items():
        netlister.register(region, name)
        netlister.connect(region)
        netlister.connect(region, layers["Cont"])
        layers[name] = region
    netlister.extract_netlist()
    return netlister, layers


def find_gates(layout, cell, table, netlister, layers, nets):
    gate_region = (layer_region(layout, cell, table, "GatPoly")
                   & layer_region(layout, cell, table, "Activ")
                   & layer_region(layout, cell, table, "NWell")).merged()
    pdiff = ((layer_region(layout, cell, table, "Activ") & layer_region(layout, cell, table, "NWell")
              & layer_region(layout, cell, table, "pSD")) - layer_region(layout, cell, table, "GatPoly")).merged()
    gates = []
    for polygon in gate_region.each_merged():
        area, x, y = area_and_centroid(polygon)
        box = polygon.bbox()
        gate = {
            "area": area, "x": x, "y": y, "bottom": box.bottom, "top": box.top,
            "net": probe(netlister, layers["GatPoly"], polygon, layout.dbu, nets),
            "source": [], "drain": [],
        }

        # The diffusion left of a gate is called its source, the one right of it its drain
        for piece in pdiff.interacting(db.Region(polygon)).each():
            side = "source" if piece.bbox().center().x < box.center().x else "drain"
            gate[side].append(probe(netlister, layers["pdiff"], piece, layout.dbu, nets))
        gates.append(gate)
    return gate_region, gates


# The three checks

def ring_state(kind, polygon, contacts, metal1, netlister, layers, nets, dbu):
    outer = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    sides = (db.Box(outer.left, outer.bottom, hole.left, outer.top),
             db.Box(hole.right, outer.bottom, outer.right, outer.top),
             db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             db.Box(outer.left, hole.top, outer.right, outer.top))
    on_ring = contacts & db.Region(polygon)
    contacted = sum(1 for side in sides if not (on_ring & db.Region(side)).is_empty())
    metal = (metal1 & db.Region(polygon)).merged()
    metal_closed = bool(closed_rings(metal))
    net = probe(netlister, layers[kind], polygon, dbu, nets)
    good = contacted == len(sides) and metal_closed and net == RING_NETS[kind]
    text = "contacts on %d of 4 sides, %s, %s" % (
        contacted, "no Metal1" if metal.is_empty() else "Metal1 closed" if metal_closed else "Metal1 open",
        "on %s" % net if net else "on no labelled net")
    if net and net != RING_NETS[kind]:
        text += " not %s" % RING_NETS[kind]
    return good, text


def closed_ring_polygons(region):
    return [polygon for polygon in region.each_merged() if polygon.holes() > 0]


def hole_region(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


# The closed ring of one kind that does best, around what it guards first
# and tied second. enclosure gives a score, whether it is complete, and text.
def best_ring(kind, region, enclosure, context):
    best = None
    for polygon in closed_ring_polygons(region):
        score, complete, where = enclosure(hole_region(polygon))
        good, state = ring_state(kind, polygon, *context)
        key = (complete and good, score, good)
        if best is None or key > best[0]:
            best = (key, "%s ring closed %s, %s" % (kind, where, state))
    if best is None:
        return False, "%s ring open" % kind
    return best[0][0], best[1]


def check_rings(ntap, ptap, gate_region, contacts, metal1, netlister, layers, nets, dbu):
    context = (contacts, metal1, netlister, layers, nets, dbu)
    gate_count = gate_region.count()
    ntap_count = ntap.count()

    def around_gates(holes):
        enclosed = gate_region.inside(holes).count()
        return enclosed, enclosed == gate_count, "around %d of %d gates" % (enclosed, gate_count)

    def around_ntap(holes):
        around = ntap.inside(holes).count() == ntap_count
        return around, around, "around the ntap ring" if around else "but not around the ntap ring"

    ntap_passed, ntap_text = best_ring("ntap", ntap, around_gates, context)
    ptap_passed, ptap_text = best_ring("ptap", ptap, around_ntap, context)
    return ntap_passed and ptap_passed, "guard ring: %s; %s" % (ntap_text, ptap_text)


def check_centroid(gates, dbu):
    centroids = {}
    for name in INPUT_NETS:
        members = [gate for gate in gates if gate["net"] == name]
        if not members:
            return False, "centroid: no gate on %s" % name
        area = sum(gate["area"] for gate in members)
        centroids[name] = (sum(gate["area"] * gate["x"] for gate in members) / area,
                           sum(gate["area"] * gate["y"] for gate in members) / area,
                           len(members))
    dx = (centroids["INP"][0] - centroids["INN"][0]) * dbu * 1000.0
    dy = (centroids["INP"][1] - centroids["INN"][1]) * dbu * 1000.0

    # Rounded to 1e-6 nm, so that float noise can't push a pair that sits
    # exactly on the limit past it.
    distance = round(math.hypot(dx, dy), 6)
    text = "centroid: INP to INN %.1f nm (dx %.1f, dy %.1f), limit %g nm, %d and %d gates" % (
        distance, dx, dy, CENTROID_LIMIT_NM, centroids["INP"][2], centroids["INN"][2])
    return distance <= CENTROID_LIMIT_NM, text


def group_rows(gates):
    rows = []
    for gate in sorted(gates, key=lambda gate: (gate["bottom"], gate["x"])):
        if rows and gate["bottom"] < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate["top"])
        else:
            rows.append({"top": gate["top"], "gates": [gate]})
    return [sorted(row["gates"], key=lambda gate: gate["x"]) for row in rows]


def terminal_misses(gate):
    misses = []
    for terminal in ("gate", "source", "drain"):
        found = [gate["net"]] if terminal == "gate" else gate[terminal]
        if not found:
            misses.append("no %s" % terminal)
        for net in found:
            if net != "BODY":
                misses.append("%s %s" % (terminal, "on %s" % net if net else "on no labelled net"))
    return misses


# Every gate that is not on an input is a dummy, and each row ends in dummies
def check_rows(gates):
    rows = group_rows(gates)
    misses = []
    dummies = 0
    for number, row in enumerate(rows, 1):
        for end, gate in (("left", row[0]), ("right", row[-1])):
            if gate["net"] in INPUT_NETS:
                misses.append("row %d %s end on %s" % (number, end, gate["net"]))
        for position, gate in enumerate(row, 1):
            if gate["net"] in INPUT_NETS:
                continue
            dummies += 1
            for miss in terminal_misses(gate):
                misses.append("row %d gate %d %s" % (number, position, miss))
    sizes = " and ".join(str(len(row)) for row in rows)
    if misses:
        return False, "row dummies: %s (%d rows of %s gates)" % (", ".join(misses), len(rows), sizes)
    return True, ("row dummies: %d rows of %s gates, a dummy at both ends of each, "
                  "%d dummy gates with gate, source and drain on BODY" % (len(rows), sizes, dummies))


def run(settings):
    own_cell(settings, CELL, "pair_check")
    layer_file = settings["layers"] or kit_layer_file(settings["kit"])
    table = read_layer_table(layer_file, PAIR_LAYERS, METALS)
    layout, cell = read_layout(settings["gds"], settings["cell"])
    labels = top_labels(layout, cell, table, METALS)
    layout.flatten(cell.cell_index(), -1, True)

    activ = layer_region(layout, cell, table, "Activ")
    nwell = layer_region(layout, cell, table, "NWell")
    psd = layer_region(layout, cell, table, "pSD")
    ntap = ((activ & nwell) - psd).merged()
    ptap = ((activ & psd) - nwell).merged()
    if ntap.is_empty():
        raise InputError("ring = ntap: no Activ in NWell outside pSD in cell %s" % settings["cell"])
    if ptap.is_empty():
        raise InputError("ring = ptap: no Activ with pSD outside NWell in cell %s" % settings["cell"])

    netlister, layers = connect_stack(layout, cell, table)
    nets = label_nets(netlister, layers, labels, LABELLED_NETS)
    gate_region, gates = find_gates(layout, cell, table, netlister, layers, nets)
    if not gates:
        raise InputError("gates = 0: no GatPoly over Activ in NWell in cell %s" % settings["cell"])

    contacts = layer_region(layout, cell, table, "Cont")
    metal1 = layer_region(layout, cell, table, "Metal1")
    return report([check_rings(ntap, ptap, gate_region, contacts, metal1, netlister, layers, nets, layout.dbu),
                   check_centroid(gates, layout.dbu), check_rows(gates)])


def main(arguments):
    try:
        return run(parse_arguments(arguments, USAGE))
    except InputError as error:
        print("pair_check: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
