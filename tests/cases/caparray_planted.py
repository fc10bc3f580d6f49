#!/usr/bin/env python3
# Deliberate test bugs: each function writes a broken copy of a drawn
# int1_caparray GDS, which the caparray check must fail.

import sys

import klayout.db as db

from caparray_layouts import MIM, METAL3, METAL3_TEXT, METAL4, METAL5, VIA3, VIA4


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def units(layout, cell):
    return [polygon.bbox() for polygon in region(layout, cell, MIM).each_merged()]


def drop_ring_dummy(source, path, cell_name="int1_caparray"):
    """Delete the unit in the middle of the bottom row, a ring dummy next to the core."""
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    boxes = units(layout, cell)
    frame = db.Box()
    for unit in boxes:
        frame += unit
    bottom = min(unit.center().y for unit in boxes)
    row = [unit for unit in boxes if abs(unit.center().y - bottom) < unit.height() / 2]
    target = min(row, key=lambda unit: abs(unit.center().x - frame.center().x))
    found = [instance for instance in cell.each_inst() if instance.bbox().contains(target.center())]
    if len(found) != 1:
        raise RuntimeError("drop_ring_dummy: %d instances at %s" % (len(found), target.center()))
    found[0].delete()
    layout.write(path)
    return target.center().to_dtype(layout.dbu)


def track_vias(layout, cell, net):
    """Via4 shapes on the Metal4 tracks of a bus net labelled on Metal3."""
    metal3 = region(layout, cell, METAL3)
    labels = [shape.text for shape in cell.shapes(layout.layer(*METAL3_TEXT)).each()
              if shape.is_text() and shape.text.string == net]
    if len(labels) != 1:
        raise RuntimeError("track_vias: %d labels %s" % (len(labels), net))
    point = labels[0].trans.disp
    bus = metal3.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    tracks = region(layout, cell, METAL4).interacting(region(layout, cell, VIA3).interacting(bus))
    return tracks, region(layout, cell, VIA4).interacting(tracks)


def swap_cs_and_ci(source, path, cell_name="int1_caparray"):
    """Rewire a Cs unit to BI and a Ci unit of the same column to BS.

    Each unit's Via4 moves sideways in its own channel onto the other bus's
    track, its Metal5 tab is widened to reach it, and that track is
    lengthened where it stops short of the channel. Returns the MIM centres
    of the Cs unit and the Ci unit in um.
    """
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    metal4 = region(layout, cell, METAL4)
    metal5 = region(layout, cell, METAL5)
    boxes = units(layout, cell)
    tracks_s, vias_s = track_vias(layout, cell, "BS")
    tracks_i, vias_i = track_vias(layout, cell, "BI")
    first = boxes[0].center()
    half_pitch = min(abs(unit.center().x - first.x) for unit in boxes if abs(unit.center().x - first.x) > 10) / 2

    # The unit of a via is the one whose Metal5 island holds it. Magic cuts
    # each via into several squares, and all of them move together.
    def owned(vias):
        found = {}
        for via in vias.each():
            island = metal5.interacting(db.Region(via))
            owners = [unit for unit in boxes if island.interacting(db.Region(unit)).count() > 0]
            if len(owners) == 1:
                entry = found.setdefault((owners[0].center().x, owners[0].center().y), [owners[0], island, db.Box()])
                entry[2] += via.bbox()
        return list(found.values())

    # The other net's track in the column, stretched to cover the moved cuts
    def target(tracks, unit, cuts):
        for track in tracks.each():
            reach = track.bbox()
            if abs(reach.center().x - unit.center().x) >= half_pitch:
                continue
            shift = reach.center().x - cuts.center().x
            landing = cuts.moved(shift, 0).enlarged(50, 50)
            stretch = db.Box(reach.left, min(reach.bottom, landing.bottom), reach.right, max(reach.top, landing.top))
            if (metal4 - db.Region(track)).interacting(db.Region(stretch)).count() > 0:
                return None
            bridge = (cuts + landing).enlarged(50, 50)
            return shift, stretch, bridge
        return None

    for unit_s, island_s, cuts_s in owned(vias_s):
        for unit_i, island_i, cuts_i in owned(vias_i):
            if abs(unit_s.center().x - unit_i.center().x) > 10:
                continue
            moves = ((cuts_s, target(tracks_i, unit_s, cuts_s)), (cuts_i, target(tracks_s, unit_i, cuts_i)))
            if any(move is None for _, move in moves):
                continue
            others = metal5 - island_s - island_i
            if any(others.interacting(db.Region(bridge)).count() > 0 for _, (_, _, bridge) in moves):
                continue

            via4 = cell.shapes(layout.layer(*VIA4))
            for cuts, (shift, stretch, bridge) in moves:
                for shape in list(via4.each_overlapping(cuts)):
                    via4.transform(shape, db.Trans(db.Vector(shift, 0)))
                cell.shapes(layout.layer(*METAL4)).insert(stretch)
                cell.shapes(layout.layer(*METAL5)).insert(bridge)
            layout.write(path)
            return unit_s.center().to_dtype(layout.dbu), unit_i.center().to_dtype(layout.dbu)
    raise RuntimeError("swap_cs_and_ci: no Cs and Ci unit in one column that can be rewired")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("drop", "swap"):
        sys.exit("usage: caparray_planted.py drop|swap IN.gds OUT.gds")
    if sys.argv[1] == "drop":
        print(drop_ring_dummy(sys.argv[2], sys.argv[3]))
    else:
        print(swap_cs_and_ci(sys.argv[2], sys.argv[3]))
