# GDS reading shared by the layout checks of int1_pair and int1_caparray

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LABEL_PURPOSES = ("pin", "text", "label")


class InputError(Exception):
    pass


def one_line(error):
    return " ".join(str(error).split())[:160]


# Options that take a value: --cell, --kit, --layers and any the check adds
def parse_arguments(arguments, usage, extra=()):
    options = ("--cell", "--kit", "--layers") + tuple(extra)
    settings = {"cell": None, "kit": "ihp-sg13g2", "layers": None, "gds": None}
    settings.update({option[2:]: None for option in extra})
    while arguments:
        word, arguments = arguments[0], arguments[1:]
        if word in ("-h", "--help"):
            sys.stdout.write(usage)
            sys.exit(0)
        if word in options:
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


# Each check reads one cell, so a GDS named for another cell is refused
# before the kit or the file is opened
def own_cell(settings, cell_name, program):
    if settings["cell"] != cell_name:
        raise InputError("cell = %s: %s checks %s only" % (settings["cell"], program, cell_name))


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


def read_layer_table(path, drawn, metals):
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
    if not cell.is_top():
        raise InputError("cell = %s: placed inside %s in %s, not a top cell" % (
            cell_name, layout.cell(next(cell.each_parent_cell())).name, path))
    return layout, cell


def layer_index(layout, table, name):
    return layout.layer(db.LayerInfo(*table[name]))


def layer_region(layout, cell, table, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, table, name)))


# Labels of the top cell only, since the kit's devices carry their own (G0, D0)
def top_labels(layout, cell, table, metals):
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


# Nets of shapes and labels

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


# Name of the labelled net under a polygon, "" for an unlabelled net
def probe(netlister, layer, polygon, dbu, nets):
    point = interior_point(polygon)
    net = netlister.probe_net(layer, db.DPoint(point.x * dbu, point.y * dbu))
    if net is None:
        return ""
    return nets.get(net.cluster_id, "")


# One PASS or FAIL line a check; exit 0 when every check passes
def report(results):
    for passed, text in results:
        print("%s %s" % ("PASS" if passed else "FAIL", text))
    return 0 if all(passed for passed, _ in results) else 1

