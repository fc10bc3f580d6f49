#!/usr/bin/env python3
# Layout check of the int1 input pair

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

CENTROID_LIMIT_NM = 10.0
INPUT_NETS = ("INP", "INN")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Cont", "Via1", "Via2", "Via3", "Via4")
LABEL_PURPOSES = ("pin", "text", "label")

USAGE = """usage: layout_check.py [--cell NAME] [--kit NAME] [--layers FILE] GDS

  --cell NAME    top cell (default: the GDS file name without .gds)
  --kit NAME     process kit under PDK_ROOT (default ihp-sg13g2)
  --layers FILE  KLayout layer properties (default: the kit's .lyp)
"""


class InputError(Exception):
    pass


def one_line(error):
    return " ".join(str(error).split())[:160]


def parse_arguments(arguments):
    settings = {"cell": None, "kit": "ihp-sg13g2", "layers": None, "gds": None}
    while arguments:
        word, arguments = arguments[0], arguments[1:]
        if word in ("-h", "--help"):
            sys.stdout.write(USAGE)
            sys.exit(0)
        if word in ("--cell", "--kit", "--layers"):
            if not arguments:
                raise InputError("option = %s: needs a value" % word)
            settings[word[2:]], arguments = arguments[0], arguments[1:]
        elif word.startswith("-"):
            raise InputError("option = %s: unknown (try --help)" % word)
        elif settings["gds"] is None:
            settings["gds"] = word
        else:
            raise InputError("argument = %s: only one GDS is checked at a time" % word)
    if settings["gds"] is None:
        raise InputError("gds = (none): give the GDS to check")
    if settings["cell"] is None:
        settings["cell"] = os.path.splitext(os.path.basename(settings["gds"]))[0]
    return settings


# Layer numbers from the kit

def kit_layer_file(kit):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise InputError("PDK_ROOT = (unset): set it to the folder that holds the process kits")
    if not kit or not all(c.isalnum() or c in "_.-" for c in kit):
        raise InputError("kit = %s: not a kit name" % kit)
    kit_path = os.path.join(pdk_root, kit)
    if not os.path.isdir(kit_path):
        raise InputError("kit = %s: not installed under PDK_ROOT (%s)" % (kit, pdk_root))
    tech = os.path.join(kit_path, "libs.tech", "klayout", "tech")
    found = sorted(name for name in os.listdir(tech) if name.endswith(".lyp")) if os.path.isdir(tech) else []
    if len(found) != 1:
        raise InputError("kit = %s: needs one .lyp in libs.tech/klayout/tech, has %d" % (kit, len(found)))
    return os.path.join(tech, found[0])


def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InputError("layers = %s: not readable as KLayout layer properties (%s)" % (path, one_line(error)))
    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        if name:
            sources.setdefault(name, (entry.findtext("source") or "").strip())

    def number(name):
        if name not in sources:
            raise InputError("layer = %s: not in %s" % (name, path))
        parts = sources[name].split("/")
        if len(parts) != 2 or not all(part.isdigit() for part in parts):
            raise InputError("layer = %s: source '%s' in %s is not layer/datatype" % (name, sources[name], path))
        return int(parts[0]), int(parts[1])

    table = {}
    for name in ("Activ", "GatPoly", "pSD", "NWell") + METALS + VIAS:
        table[name] = number(name + ".drawing")
    for metal in METALS:
        for purpose in LABEL_PURPOSES:
            table[metal + "." + purpose] = number(metal + "." + purpose)
    return table


# GDS and top cell

def read_layout(path, cell_name):
    if not os.path.exists(path):
        raise InputError("gds = %s: not found" % path)
    if not os.path.isfile(path):
        raise InputError("gds = %s: not a file" % path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise InputError("gds = %s: not readable (%s)" % (path, one_line(error)))

    # KLayout also reads OASIS, DXF and CIF, so the GDS HEADER record
    # (type 0x00, data type 0x02) is tested before the reader sees the file.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise InputError("gds = %s: not a GDS stream (no HEADER record)" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError("gds = %s: not a readable GDS (%s)" % (path, one_line(error)))
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError("cell = %s: not in %s" % (cell_name, path))
    return layout, cell


def layer_index(layout, table, name):
    return layout.layer(db.LayerInfo(*table[name]))


def layer_region(layout, cell, table, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, table, name)))


# Labels of the top cell only, since the kit's devices carry their own (G0, D0)
def top_labels(layout, cell, table):
    labels = []
    for metal in METALS:
        for purpose in LABEL_PURPOSES:
            for shape in cell.shapes(layer_index(layout, table, metal + "." + purpose)).each():
                if shape.is_text():
                    text = shape.dtext
                    labels.append((text.string.strip(), metal, db.DPoint(text.x, text.y)))
    return labels


def interior_point(polygon):
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def area_and_centroid(polygon):
    total = 0.0
    moment_x = 0.0
    moment_y = 0.0
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        signed = 0.0
        sum_x = 0.0
        sum_y = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = float(first.x) * second.y - float(second.x) * first.y
            signed += cross
            sum_x += (first.x + second.x) * cross
            sum_y += (first.y + second.y) * cross
        if signed == 0.0:
            continue
        area = abs(signed) / 2.0
        total += area
        moment_x += area * sum_x / (3.0 * signed)
        moment_y += area * sum_y / (3.0 * signed)
    return total, moment_x / total, moment_y / total


def closed_rings(region):
    rings = []
    for polygon in region.each_merged():
        if polygon.holes() > 0:
            holes = db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])
            rings.append(holes)
    return rings


# Nets of gates and labels

def connect_stack(layout, cell, table):
    stack = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    indexes = {name: layer_index(layout, table, name) for name in stack}
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    netlister.threads = 1
    layers = {name: netlister.make_polygon_layer(indexes[name], name) for name in stack}
    for name in stack:
        netlister.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        netlister.connect(layers[lower], layers[upper])
    netlister.extract_netlist()
    return netlister, layers


def label_nets(netlister, layers, labels):
    named = {}
    found = set()
    for name, metal, point in labels:
        if name not in INPUT_NETS:
            continue
        net = netlister.probe_net(layers[metal], point)
        if net is None:
            raise InputError("label = %s: on no %s shape at (%.3f, %.3f) um" % (name, metal, point.x, point.y))
        found.add(name)
        named.setdefault(net.cluster_id, set()).add(name)
    for name in INPUT_NETS:
        if name not in found:
            raise InputError("label = %s: not found on metal in the top cell" % name)
    for names in named.values():
        if len(names) > 1:
            raise InputError("label = %s: on one net with %s" % (sorted(names)[1], sorted(names)[0]))
    return {cluster: names.pop() for cluster, names in named.items()}


def find_gates(layout, cell, table, netlister, layers, nets):
    gate_region = (layer_region(layout, cell, table, "GatPoly")
                   & layer_region(layout, cell, table, "Activ")
                   & layer_region(layout, cell, table, "NWell")).merged()
    gates = []
    for polygon in gate_region.each_merged():
        area, x, y = area_and_centroid(polygon)
        point = interior_point(polygon)
        net = netlister.probe_net(layers["GatPoly"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        box = polygon.bbox()
        gates.append({
            "area": area, "x": x, "y": y, "bottom": box.bottom, "top": box.top,
            "net": nets.get(net.cluster_id) if net is not None else None,
        })
    return gate_region, gates


# The three checks

def check_rings(ntap, ptap, gate_region):
    gate_count = gate_region.count()
    ntap_rings = closed_rings(ntap)
    enclosed = max((gate_region.inside(holes).count() for holes in ntap_rings), default=None)
    if enclosed is None:
        ntap_text = "ntap ring open"
    else:
        ntap_text = "ntap ring closed around %d of %d gates" % (enclosed, gate_count)
    ptap_rings = closed_rings(ptap)
    ntap_count = ntap.count()
    ptap_around = any(ntap.inside(holes).count() == ntap_count for holes in ptap_rings)
    if not ptap_rings:
        ptap_text = "ptap ring open"
    elif ptap_around:
        ptap_text = "ptap ring closed around the ntap ring"
    else:
        ptap_text = "ptap ring closed but not around the ntap ring"
    passed = enclosed == gate_count and ptap_around
    return passed, "guard ring: %s, %s" % (ntap_text, ptap_text)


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


def check_rows(gates):
    rows = group_rows(gates)
    misses = []
    for number, row in enumerate(rows, 1):
        for end, gate in (("left", row[0]), ("right", row[-1])):
            if gate["net"] in INPUT_NETS:
                misses.append("row %d %s end on %s" % (number, end, gate["net"]))
    sizes = " and ".join(str(len(row)) for row in rows)
    if misses:
        return False, "row dummies: %s (%d rows of %s gates)" % (", ".join(misses), len(rows), sizes)
    return True, "row dummies: %d rows of %s gates, a dummy at both ends of each" % (len(rows), sizes)


def run(settings):
    layer_file = settings["layers"] or kit_layer_file(settings["kit"])
    table = read_layer_table(layer_file)
    layout, cell = read_layout(settings["gds"], settings["cell"])
    labels = top_labels(layout, cell, table)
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
    nets = label_nets(netlister, layers, labels)
    gate_region, gates = find_gates(layout, cell, table, netlister, layers, nets)
    if not gates:
        raise InputError("gates = 0: no GatPoly over Activ in NWell in cell %s" % settings["cell"])

    results = [check_rings(ntap, ptap, gate_region), check_centroid(gates, layout.dbu), check_rows(gates)]
    for passed, text in results:
        print("%s %s" % ("PASS" if passed else "FAIL", text))
    return 0 if all(passed for passed, _ in results) else 1


def main(arguments):
    try:
        return run(parse_arguments(arguments))
    except InputError as error:
        print("layout_check: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
