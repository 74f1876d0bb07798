#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# facing.py  -  nets that face across a column boundary
# ---------------------------------------------------------------------------
"""Usage: python3 layout/facing.py COLUMN_GDS [--within UM]

Prints, for two abutted copies of the column (unmirrored and mirrored both
ways), the nearest approach of each pair of nets across the boundary per
layer. A gap that holds a third shape of the same layer is left out.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers of ihp-sg13g2
# ---------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
LABELS  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Assemblies: (name, left copy mirrored, right copy mirrored). A mirrored
# array alternates the two mirrored boundaries.
ASSEMBLIES = [("unmirrored", False, False),
              ("mirrored, right edges", False, True),
              ("mirrored, left edges", True, False)]

# Inner nets with no label, named as the column's extraction names them:
# (cell, extracted name, layer, x, y in the cell, um). {row} is the bit
# cell's row, counted upwards from the periphery.
PROBES = [("bitcell",      "xcell{row}_q",  METAL1, 0.855, 2.445),
          ("bitcell",      "xcell{row}_qb", METAL1, 2.655, 2.445),
          ("write_driver", "xwrite_foot",   METAL2, 1.10,  3.50),
          ("write_driver", "xwrite_db",     METAL2, 1.525, 4.00),
          ("sense_latch",  "xsense_sn",     METAL2, 1.57,  2.50),
          ("sense_latch",  "xsense_x",      METAL2, 1.57,  5.50),
          ("sense_latch",  "xsense_y",      METAL2, 2.90,  5.60),
          ("sense_latch",  "xsense_rclkb",  METAL2, 0.66,  6.00)]

ROW = re.compile(r"xcell(\d+)_")

# labels of the bit cell that are inner nets of the column
INNER_LABELS = {"WBL", "WBLB", "RBL"}

# column ports that the array joins in every column, so that a bridge between
# two copies of one of them shorts nothing
COMMON_PORTS = {"PRE_N", "WCLK", "PU_N", "RCLK", "VDD", "VDDA", "VSS"}
COMMON_PORTS |= {f"{line}{row}" for line in ("WWL", "RWL") for row in range(16)}


class FacingError(Exception):
    """A layout that cannot be read or named."""


# ---------------------------------------------------------------------------
# Assembly and connectivity
# ---------------------------------------------------------------------------

def load(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise FacingError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FacingError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FacingError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def placement(mirrored, left, pitch):
    """Transformation of one copy of the column into its slot of the pair."""
    origin = pitch if left else 2 * pitch
    if mirrored:
        return db.Trans(db.Trans.M90, origin, 0)
    return db.Trans(origin - pitch, 0)


def assemble(source, column, left_mirrored, right_mirrored):
    """A flat layout of two abutted copies, and the two transformations."""
    pitch = column.bbox().width()
    layout = db.Layout()
    layout.dbu = source.dbu
    pair = layout.create_cell("pair")
    copy = layout.create_cell(column.name)
    copy.copy_tree(column)
    transforms = [placement(left_mirrored, True, pitch), placement(right_mirrored, False, pitch)]
    for transform in transforms:
        pair.insert(db.CellInstArray(copy.cell_index(), transform))
    pair.flatten(-1, True)
    return layout, pair, transforms, pitch


def connect(layout, pair):
    """Nets of the flat pair; diffusion is cut at every gate."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, pair, []))
    shapes = {name: extractor.make_layer(layout.layer(*layer), name) for name, layer in
              [("activ", ACTIV), ("gatpoly", GATPOLY), ("cont", CONT), ("metal1", METAL1),
               ("via1", VIA1), ("metal2", METAL2), ("via2", VIA2), ("metal3", METAL3)]}
    diffusion = shapes["activ"] - shapes["gatpoly"]
    extractor.register(diffusion, "diffusion")
    conductors = {"Activ": diffusion, "GatPoly": shapes["gatpoly"], "Metal1": shapes["metal1"],
                  "Metal2": shapes["metal2"], "Metal3": shapes["metal3"]}

    for layer in (diffusion, shapes["gatpoly"], shapes["cont"], shapes["metal1"], shapes["via1"],
                  shapes["metal2"], shapes["via2"], shapes["metal3"]):
        extractor.connect(layer)
    for lower, upper in [(diffusion, "cont"), (shapes["gatpoly"], "cont"), (shapes["metal1"], "cont"),
                         (shapes["metal1"], "via1"), (shapes["metal2"], "via1"),
                         (shapes["metal2"], "via2"), (shapes["metal3"], "via2")]:
        extractor.connect(lower, shapes[upper])
    for name, layer in LABELS.items():
        extractor.connect(conductors[name], extractor.make_text_layer(layout.layer(*layer), name))

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name("pair")
    return extractor, conductors, circuit


# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

def probe_points(column):
    """(name, layer, point in column coordinates, um) of every probed inner net."""
    rows = sorted((instance.trans.disp.y, instance) for instance in column.each_inst()
                  if instance.cell.name == "bitcell")
    row_of = {y: number for number, (y, _) in enumerate(rows)}
    points = []
    for instance in column.each_inst():
        for cell, name, layer, x, y in PROBES:
            if instance.cell.name != cell:
                continue
            local = db.DPoint(x, y)
            placed = instance.dcplx_trans * local
            points.append((name.format(row=row_of.get(instance.trans.disp.y)), layer, placed))
    return points


def label_name(text):
    """One name from the labels that a net carries, cased as the extraction cases it.

    A port of a cell that the column labels again carries both names (RWL and
    RWL0, VDD and VDDA), and the column's own is the longer.
    """
    if not text:
        return None
    labels = sorted(set(text.split(",")), key=len)
    label = labels[-1]
    if any(not label.startswith(other) for other in labels):
        raise FacingError(f"one net carries the labels {text}")
    return label.lower() if label in INNER_LABELS else label


def names(extractor, conductors, circuit, points, transforms, dbu):
    """Cluster id of each net of the pair to (net, name, bounding box)."""
    named = {}
    layer_names = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3"}
    for transform in transforms:
        for name, layer, point in points:
            at = transform * db.Point(round(point.x / dbu), round(point.y / dbu))
            net = extractor.probe_net(conductors[layer_names[layer]], at)
            if net is None:
                raise FacingError(f"no {layer_names[layer]} of {name} at {point}")
            named[net.cluster_id] = name

    result = {}
    for net in circuit.each_net():
        label = named.get(net.cluster_id) or label_name(net.name) or net.expanded_name()
        box = db.Box()
        for region in conductors.values():
            box += extractor.shapes_of_net(net, region, True).bbox()
        result[net.cluster_id] = (net, label, box)
    return result


# ---------------------------------------------------------------------------
# Facing pairs
# ---------------------------------------------------------------------------

def facing(extractor, conductors, nets, pitch, within):
    """Rows of rows_of(), spacing and run in dbu.

    A pair counts where the gap between the two nets crosses the boundary and
    no third shape of the layer lies in it.
    """
    left = {key: value for key, value in nets.items() if value[2].right <= pitch}
    right = {key: value for key, value in nets.items() if value[2].left >= pitch}
    found = []
    for layer_name, layer in conductors.items():
        everything = db.Region()
        shapes = {}
        for key, (net, _, _) in nets.items():
            shapes[key] = extractor.shapes_of_net(net, layer, True)
            everything += shapes[key]
        everything.merge()
        for left_key, (_, left_name, _) in left.items():
            if shapes[left_key].is_empty():
                continue
            for right_key, (_, right_name, _) in right.items():
                if shapes[right_key].is_empty():
                    continue
                others = everything - shapes[left_key] - shapes[right_key]
                pairs = shapes[left_key].separation_check(shapes[right_key], within, False,
                                                          db.Metrics.Projection)
                gaps = []
                for pair in pairs.each():
                    box = pair.bbox()
                    if not (box.left <= pitch <= box.right):
                        continue
                    if not (others & db.Region(pair.polygon(0))).is_empty():
                        continue
                    gaps.append(pair)
                if not gaps:
                    continue
                spacing = min(pair.distance() for pair in gaps)
                run = sum(min(pair.first.length(), pair.second.length())
                          for pair in gaps if pair.distance() == spacing)
                if left_name == right_name and left_name in COMMON_PORTS:
                    continue
                found.append((layer_name, left_name, right_name, spacing, run))
    return rows_of(found)


def rows_of(found):
    """Pairs with bit cells of one row merged: (layer, left, right, rows, spacing, run)."""
    merged = {}
    for layer, left_name, right_name, spacing, run in found:
        left_row, right_row = ROW.search(left_name), ROW.search(right_name)
        cells = 1
        if left_row and right_row and left_row.group(1) == right_row.group(1):
            left_name, right_name = ROW.sub("xcellR_", left_name), ROW.sub("xcellR_", right_name)
        key = (layer, left_name, right_name, spacing)
        count, total = merged.get(key, (0, 0))
        merged[key] = (count + cells, total + run)
    rows = [(layer, left_name, right_name, count, spacing, total)
            for (layer, left_name, right_name, spacing), (count, total) in merged.items()]
    return sorted(rows, key=lambda row: (row[4], row[0], row[1], row[2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nets that face across a column boundary.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--within", type=float, default=1.6, help="widest gap reported, um")
    options = parser.parse_args(argv)
    try:
        source, column = load(options.gds)
        points = probe_points(column)
        for title, left_mirrored, right_mirrored in ASSEMBLIES:
            layout, pair, transforms, pitch = assemble(source, column, left_mirrored,
                                                       right_mirrored)
            extractor, conductors, circuit = connect(layout, pair)
            nets = names(extractor, conductors, circuit, points, transforms, layout.dbu)
            rows = facing(extractor, conductors, nets, pitch, round(options.within / layout.dbu))
            print(f"# {title}")
            print(f"{'layer':<8} {'left net':<14} {'right net':<14} {'places':>6} "
                  f"{'space um':>9} {'run um':>8}")
            for layer, left_name, right_name, count, spacing, run in rows:
                print(f"{layer:<8} {left_name:<14} {right_name:<14} {count:>6} "
                      f"{spacing * layout.dbu:>9.3f} {run * layout.dbu:>8.3f}")
            print()
    except FacingError as error:
        print(f"facing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
