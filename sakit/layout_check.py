#!/usr/bin/env python3
# Layout check of the int1 input pair (guard rings, common centroid, dummies);
# int1_caparray goes to caparray_check

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

CENTROID_LIMIT_NM = 10.0
INPUT_NETS = ("INP", "INN")
RING_NETS = {"ntap": "BODY", "ptap": "VSS"}
LABELLED_NETS = INPUT_NETS + tuple(RING_NETS.values())
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Cont", "Via1", "Via2", "Via3", "Via4")
LABEL_PURPOSES = ("pin", "text", "label")
PAIR_LAYERS = ("Activ", "GatPoly", "pSD", "NWell") + METALS + VIAS
PAIR_STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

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


def read_layer_table(path, drawn=PAIR_LAYERS, metals=METALS):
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
    for name in drawn:
        table[name] = number(name + ".drawing")
    for metal in metals:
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
def top_labels(layout, cell, table, metals=METALS):
    labels = []
    for metal in metals:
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


# Nets of gates, diffusions and labels

# A netlister with each layer of the stack joined to the next; the caller
# adds any other connections and extracts
def stack_netlister(layout, cell, table, stack, others=()):
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    netlister.threads = 1
    layers = {name: netlister.make_polygon_layer(layer_index(layout, table, name), name)
              for name in tuple(stack) + tuple(others)}
    for name in stack:
        netlister.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        netlister.connect(layers[lower], layers[upper])
    return netlister, layers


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


# Cluster to label name, for the labels wanted (default all), each of which must be found
def label_nets(netlister, layers, labels, wanted=None):
    named = {}
    found = set()
    for name, metal, point in labels:
        if wanted is not None and name not in wanted:
            continue
        net = netlister.probe_net(layers[metal], point)
        if net is None:
            raise InputError("label = %s: on no %s shape at (%.3f, %.3f) um" % (name, metal, point.x, point.y))
        found.add(name)
        named.setdefault(net.cluster_id, set()).add(name)
    for name in wanted or ():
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


# Name of the labelled net under a polygon, "" for an unlabelled net
def probe(netlister, layer, polygon, dbu, nets):
    point = interior_point(polygon)
    net = netlister.probe_net(layer, db.DPoint(point.x * dbu, point.y * dbu))
    if net is None:
        return ""
    return nets.get(net.cluster_id, "")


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
    if settings["cell"] == "int1_caparray":
        import caparray_check
        return caparray_check.run(settings)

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
    nets = label_nets(netlister, layers, labels, LABELLED_NETS)
    gate_region, gates = find_gates(layout, cell, table, netlister, layers, nets)
    if not gates:
        raise InputError("gates = 0: no GatPoly over Activ in NWell in cell %s" % settings["cell"])

    contacts = layer_region(layout, cell, table, "Cont")
    metal1 = layer_region(layout, cell, table, "Metal1")
    results = [check_rings(ntap, ptap, gate_region, contacts, metal1, netlister, layers, nets, layout.dbu),
               check_centroid(gates, layout.dbu), check_rows(gates)]
    for passed, text in results:
        print("%s %s" % ("PASS" if passed else "FAIL", text))
    return 0 if all(passed for passed, _ in results) else 1


def main(arguments):
    try:
        return run(parse_arguments(arguments))
    except InputError as error:
        print("layout_check: %s" % error, file=sys.stderr)
        return 2


# Run through the module's own name, so that the capacitor array check
# raises the same InputError that main catches
if __name__ == "__main__":
    import layout_check
    sys.exit(layout_check.main(sys.argv[1:]))
