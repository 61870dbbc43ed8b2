#!/usr/bin/env python3
# ============================================================================
# rules.py   latch-up, spacing, centroids and deep n-well ties
# ============================================================================
"""Measure LU.b, the wide-metal spacing rules, the input-pair centroids and
the ties of the deep n-wells.

Usage: rules.py LAYOUT.gds [--cell NAME] [--plus inp --minus inn]
                [--max-offset 0.1] [--well-net vdd]

The centroids are measured only for a cell with an input pair, named by
--plus and --minus. Every deep n-well must be joined through its NWell to a
labelled net, which must be the one named by --well-net if it is given, and
a cell given --well-net must hold a deep n-well. Exit status 0 only when every rule
holds and the centroid offset is within the limit. A missing or unreadable
layout, a missing cell, no gate on either input net or an unparsed
measurement exits with status 1.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers of the kit (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
VIAS = [
    ("Metal1", (19, 0), "Metal2"),
    ("Metal2", (29, 0), "Metal3"),
    ("Metal3", (49, 0), "Metal4"),
    ("Metal4", (66, 0), "Metal5"),
    ("Metal5", (125, 0), "TopMetal1"),
    ("TopMetal1", (133, 0), "TopMetal2"),
]

# label and pin purposes that name a net
TEXT_PURPOSES = (0, 1, 2, 25)

# ----------------------------------------------------------------------------
# Rule values (um)
# ----------------------------------------------------------------------------
LU_B_DISTANCE = 20.0

# (layer, wider than, parallel run above, space)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# The disc of the latch-up reach is a polygon inscribed in the circle, so a
# point slightly inside 20 um can be reported, never one outside it.
DISC_POINTS = 256


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable layout {path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"no cell {cell_name} in {path}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} holds {len(tops)} top cells, name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} of {path} is empty")

    labels = own_labels(layout, top)

    # device generators place each device in a cell of its own
    top.flatten(-1, True)
    return layout, top, labels


def own_labels(layout, top):
    """Names of the texts that the cell itself places on a conductor."""
    labels = set()
    for name, layer in [("GatPoly", GATPOLY)] + list(METALS.items()):
        for purpose in TEXT_PURPOSES:
            index = layout.find_layer(layer[0], purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text.string)
    return labels


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b: every part of N+ outside an n-well within 20 um of a p-well tie
# ----------------------------------------------------------------------------
# A p-well isolated by nBuLay has its own potential, so its N+ counts only
# its ties, and N+ in the substrate only the substrate's. Isolated wells are
# taken together, which holds while a cell has one.
def disc(layout, radius):
    r = dbu(layout, radius)
    points = [db.Point(int(round(r * math.cos(2 * math.pi * k / DISC_POINTS))),
                       int(round(r * math.sin(2 * math.pi * k / DISC_POINTS))))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def reach(layout, ties, radius):
    if ties.is_empty():
        return db.Region()
    shape = disc(layout, radius)
    result = db.Region()
    for polygon in ties.each():
        result.insert(db.Region(polygon.minkowski_sum(shape, False)))
    result.merge()
    return result


def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    isolated = region(layout, top, NBULAY) - nwell
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    results = [tie_distance(layout, nplus - isolated, ties - isolated),
               tie_distance(layout, nplus & isolated, ties & isolated)]
    return {"lu_b_nplus_areas": sum(result[0] for result in results),
            "lu_b_violations": sum(result[1] for result in results),
            "lu_b_worst_um": max(result[2] for result in results)}


def tie_distance(layout, nplus, ties):
    """(N+ areas, those beyond LU.b, the worst distance) of one p-well."""
    if nplus.is_empty():
        return 0, 0, 0.0
    if ties.is_empty():
        return nplus.count(), nplus.count(), math.inf
    outside = nplus - reach(layout, ties, LU_B_DISTANCE)
    violations = outside.count()

    # worst distance by halving, to 0.1 um
    low, high = 0.0, 2 * LU_B_DISTANCE
    while not (nplus - reach(layout, ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 0.1:
        middle = (low + high) / 2
        if (nplus - reach(layout, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return nplus.count(), violations, high


# ----------------------------------------------------------------------------
# Spacing beside wide lines
# ----------------------------------------------------------------------------
def wide_spacing(layout, top):
    results = {}
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, METALS[name])
        half = dbu(layout, width / 2)

        # opening by half the width keeps the parts wider than the width
        wide = metal.sized(-half).sized(half) & metal
        # Unshielded, since the wide part lies on its own line and would
        # otherwise hide it. A gap between two wide lines is found from
        # both sides, so the gaps are merged before counting.
        pairs = metal.separation_check(
            wide, dbu(layout, space), False, db.Metrics.Projection, None,
            dbu(layout, run) + 1, None, False)
        key = f"{name.lower()}_space_{width:g}_{run:g}_violations"
        results[key] = pairs.polygons().merged().count()
    return results


# ----------------------------------------------------------------------------
# Input-pair centroids
# ----------------------------------------------------------------------------
def connectivity(layout, top):
    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}

    def make(name, layer):
        index = layout.find_layer(*layer)
        if index is None:
            index = layout.layer(*layer)
        layers[name] = network.make_layer(index, name)
        return layers[name]

    def text(name, layer, purpose):
        index = layout.find_layer(layer[0], purpose)
        if index is None:
            return None
        return network.make_text_layer(index, f"{name}_text_{purpose}")

    gate_poly = make("GatPoly", GATPOLY)
    contact = make("Cont", CONT)
    for name, layer in METALS.items():
        make(name, layer)
    for lower, layer, upper in VIAS:
        make(f"via_{lower}", layer)

    # n+ outside gates in an NWell is a well tie
    deep_nwell = make("nBuLay", NBULAY)
    nwell = make("NWell", NWELL)
    activ = make("Activ", ACTIV)
    psd = make("pSD", PSD)
    well_tie = (activ - psd - gate_poly) & nwell
    network.register(well_tie, "well_tie")

    network.connect(gate_poly)
    network.connect(contact)
    network.connect(gate_poly, contact)
    network.connect(contact, layers["Metal1"])
    network.connect(deep_nwell)
    network.connect(nwell)
    network.connect(well_tie)
    network.connect(deep_nwell, nwell)
    network.connect(nwell, well_tie)
    network.connect(well_tie, contact)
    for name in METALS:
        network.connect(layers[name])
    for lower, layer, upper in VIAS:
        via = layers[f"via_{lower}"]
        network.connect(via)
        network.connect(layers[lower], via)
        network.connect(via, layers[upper])

    for name, layer in [("GatPoly", GATPOLY)] + list(METALS.items()):
        for purpose in TEXT_PURPOSES:
            labels = text(name, layer, purpose)
            if labels is not None:
                network.connect(layers[name], labels)

    network.extract_netlist()
    return network, gate_poly, deep_nwell


def centroids(layout, top, plus, minus):
    network, gate_poly, _ = connectivity(layout, top)
    activ = region(layout, top, ACTIV)
    gates = region(layout, top, GATPOLY) & activ

    sums = {plus: [0.0, 0.0, 0.0, 0], minus: [0.0, 0.0, 0.0, 0]}
    for gate in gates.each():
        probe = gate.bbox().center()
        net = network.probe_net(gate_poly, probe)
        if net is None:
            continue
        names = set(net.expanded_name().split(","))
        if net.name:
            names.update(net.name.split(","))
        for target in (plus, minus):
            if target in names:
                area = gate.area()
                centre = gate.bbox().center()
                sums[target][0] += area * centre.x
                sums[target][1] += area * centre.y
                sums[target][2] += area
                sums[target][3] += 1

    result = {}
    for target, label in ((plus, "plus"), (minus, "minus")):
        x, y, area, count = sums[target]
        if count == 0:
            raise LayoutError(f"no gate on net {target}")
        result[f"{label}_gates"] = count
        result[f"{label}_x_um"] = um(layout, x / area)
        result[f"{label}_y_um"] = um(layout, y / area)
    result["centroid_offset_um"] = math.hypot(
        result["plus_x_um"] - result["minus_x_um"],
        result["plus_y_um"] - result["minus_y_um"])
    return result


# ----------------------------------------------------------------------------
# Deep n-well ties
# ----------------------------------------------------------------------------
# No device of a schematic has a terminal on nBuLay, so the layout match
# cannot see whether its NWell is tied. Only the cell's own labels count,
# since the generators label every device's D, S and G on metal1.
def deep_nwell_ties(layout, top, labels, well_net):
    """Lines for each deep n-well, its count and the number not tied."""
    wells = region(layout, top, NBULAY)
    if wells.is_empty():
        line = f"deep n-well: none in {top.name}"
        if well_net:
            line += f", but --well-net {well_net} asks for one"
        return [line], 0, 0

    network, _, deep_nwell = connectivity(layout, top)
    circuits = list(network.netlist().each_circuit())
    if len(circuits) != 1:
        raise LayoutError(f"extraction of {top.name} gave {len(circuits)} circuits")

    # every merged nBuLay shape to the labels of its net
    found = []
    for net in circuits[0].each_net():
        shapes = network.shapes_of_net(net, deep_nwell, True)
        if shapes.is_empty():
            continue
        names = sorted(set(net.name.split(",")) & labels) if net.name else []
        for polygon in shapes.merged().each():
            found.append((polygon, names))
    if wells.count() != len(found):
        raise LayoutError(f"{wells.count()} deep n-wells in {top.name}, "
                          f"{len(found)} found on nets")

    nwell = region(layout, top, NWELL)
    lines = []
    untied = 0
    found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))
    for number, (polygon, names) in enumerate(found, 1):
        box = polygon.bbox()
        place = (f"deep n-well {number} at ({um(layout, box.left):.3f}, "
                 f"{um(layout, box.bottom):.3f}) to ({um(layout, box.right):.3f}, "
                 f"{um(layout, box.top):.3f}) um")
        if nwell.interacting(db.Region(polygon)).is_empty():
            lines.append(f"{place}: no NWell over it")
            untied += 1
        elif not names:
            lines.append(f"{place}: NWell reaches no label")
            untied += 1
        elif well_net and well_net not in names:
            lines.append(f"{place}: NWell on {','.join(names)}, not {well_net}")
            untied += 1
        else:
            lines.append(f"{place}: NWell on {','.join(names)}")
    return lines, len(found), untied


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout")
    parser.add_argument("--cell")
    parser.add_argument("--plus")
    parser.add_argument("--minus")
    parser.add_argument("--max-offset", type=float, default=0.1)
    parser.add_argument("--well-net")
    args = parser.parse_args(argv)
    if (args.plus is None) != (args.minus is None):
        parser.error("--plus and --minus go together")

    try:
        layout, top, labels = read_layout(args.layout, args.cell)
        figures = {}
        figures.update(latchup(layout, top))
        figures.update(wide_spacing(layout, top))
        if args.plus is not None:
            figures.update(centroids(layout, top, args.plus, args.minus))
        well_lines, wells, untied = deep_nwell_ties(layout, top, labels, args.well_net)
        figures["deep_nwells"] = wells
        figures["deep_nwell_tie_violations"] = untied
    except LayoutError as error:
        print(f"Error: {error}")
        print("RULES FAIL")
        return 1

    print(f"cell = {top.name}")
    for key, value in figures.items():
        if isinstance(value, float):
            print(f"{key} = {value:.4f}")
        else:
            print(f"{key} = {value}")
    for line in well_lines:
        print(line)

    failures = [key for key, value in figures.items()
                if key.endswith("_violations") and value != 0]
    if figures.get("centroid_offset_um", 0.0) > args.max_offset:
        failures.append("centroid_offset_um")
    if figures["lu_b_worst_um"] > LU_B_DISTANCE:
        failures.append("lu_b_worst_um")
    if args.well_net and wells == 0:
        failures.append("deep_nwells")

    if failures:
        print("failed: " + " ".join(failures))
        print("RULES FAIL")
        return 1
    print("RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
