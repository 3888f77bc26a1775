"""Two kit rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide metal."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# layer numbers of the kit's layer table (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 64

# name, layer, width above which a line is wide, parallel run above which the rule applies, least space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
]
for _number, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES.append((f"M{_number}.e", (_layer, 0), 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{_number}.f", (_layer, 0), 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(top_name):
        raise RuleError(f"{path}: no cell named {top_name}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top_name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def micron(layout, value):
    return int(round(value / layout.dbu))


def disc(radius):
    # Inscribed polygon, so the reach it grants is short of the true radius by under 0.12 %.
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, top):
    """N+ active outside any well farther than 20 um from every P+ substrate tie, as separate areas."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        reach = db.Region()
    else:
        reach = ties.minkowski_sum(disc(micron(layout, TIE_DISTANCE))).merged()

    # Slivers of one grid step along a boundary are rounding, not distance.
    far = (nplus - reach).merged()
    far = far.sized(-1).sized(1)
    return [polygon.bbox() for polygon in far.each()]


def wide_spacing(layout, top, layer, width, run, space):
    """Gaps under `space` between a line wider than `width` and any other metal, over a run above `run`."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = micron(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, micron(layout, space), False, db.Region.Projection, None,
                                   micron(layout, run) + 1, None)
    markers = pairs.polygons().merged()
    return [polygon.bbox() for polygon in markers.each()]


def gate_count(layout, top):
    return (region(layout, top, GATPOLY) & region(layout, top, ACTIV)).merged().count()


def netlist_mos(path, top_name):
    """MOS devices of the subcircuit top_name in a SPICE netlist."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(top_name)}\s.*?^\.ends\b", text)
    if not body:
        raise RuleError(f"{path}: no subcircuit {top_name}")
    return len(re.findall(r"(?im)^[xm]\S*\s.*\bsg13_(?:lv|hv)_(?:n|p)mos\b", body.group(0)))


def measure(path, top_name):
    layout, top = load(path, top_name)
    figures = {}
    places = {}
    places["LU.b"] = lu_b(layout, top)
    figures["lub_violations"] = len(places["LU.b"])
    total = 0
    for name, layer, width, run, space in WIDE_RULES:
        found = wide_spacing(layout, top, layer, width, run, space)
        places[name] = found
        figures[name.lower().replace(".", "_") + "_violations"] = len(found)
        total += len(found)
    figures["metal_wide_violations"] = total
    return figures, places, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, whose MOS count must equal the layout's gates")
    args = parser.parse_args(argv)
    try:
        figures, places, dbu = measure(args.gds, args.top)
        if args.netlist:
            layout, top = load(args.gds, args.top)
            gates, devices = gate_count(layout, top), netlist_mos(args.netlist, args.top)
            if gates != devices:
                raise RuleError(f"{args.gds} has {gates} gates and {args.netlist} {devices} MOS devices: not the same circuit")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, found in places.items():
        for box in found[:5]:
            print(f"* {name} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
