#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  -  latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and rules of ihp-sg13g2
# ---------------------------------------------------------------------------

ACTIV        = (1, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
INDUCTOR     = (27, 0)
METAL1       = (8, 0)
METAL2       = (10, 0)
METAL3       = (30, 0)
METAL4       = (50, 0)
METAL5       = (67, 0)
TOPMETAL2    = (134, 0)

TIE_DISTANCE = 20.0         # LU.b, um

# (rule, layer, wider than, run above, space), lengths in um
WIDE_RULES = [("M1.e",   METAL1,    0.30,  1.0, 0.22),
              ("M1.f",   METAL1,   10.0,  10.0, 0.60)]
for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5)):
    WIDE_RULES += [(f"M{number}.e", layer,  0.39,  1.0, 0.24),
                   (f"M{number}.f", layer, 10.0,  10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.00))

CIRCLE_POINTS = 256
RESOLUTION    = 0.001       # um


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Layout input
# ---------------------------------------------------------------------------

def load(path, top_name=None):
    if not Path(path).is_file():
        fail(f"no GDS at {path}")
    if Path(path).stat().st_size == 0:
        fail(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            fail(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    # each layer is flattened once, however many rules read it
    regions = {}

    def region(layer):
        if layer not in regions:
            index = layout.find_layer(*layer)
            regions[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        return regions[layer]

    return layout.dbu, region


# ---------------------------------------------------------------------------
# LU.b tie distance
# ---------------------------------------------------------------------------

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def tie_distance(region, dbu):
    activ = region(ACTIV)
    psd = region(PSD)
    outside_well = activ - region(NWELL) - region(PWELL_BLOCK)
    nplus = outside_well - psd - region(NSD_BLOCK)
    ties = outside_well & psd

    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        print("rules.py: N+ outside NWell but no substrate tie at all", file=sys.stderr)
        return 1e6

    # Grow the ties by a circle and bisect on its radius until every N+ point
    # is covered. The circle has 256 points to keep its error near 2 nm at 20 um.
    def covered(distance):
        return (nplus - ties.minkowski_sum(circle(distance / dbu))).is_empty()

    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    print(f"rules.py: LU.b worst N+ point {high:.3f} um from a tie "
          f"(limit {TIE_DISTANCE} um)", file=sys.stderr)
    return high


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def spacing_errors(region, dbu):
    # Check every metal against its own wide lines as the kit deck does, but
    # without shielding, because the wide line's own edges would otherwise hide
    # a gap between two wide lines. The projection metric makes the two
    # mirrored pairs of that gap, and a gap caught by both the .e and the .f
    # rule, the same pair, which the set then counts once.
    pairs = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layer)
        lines = metal - region(INDUCTOR) if layer == TOPMETAL2 else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        found = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                       None, round(run / dbu) + 1, None, False)
        keys = {frozenset((edge_key(pair.first), edge_key(pair.second))) for pair in found}
        pairs.setdefault(layer, set()).update(keys)
        print(f"rules.py: {rule:7s} {len(keys)} edge pairs", file=sys.stderr)
    return sum(len(keys) for keys in pairs.values())


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: rules.py GDS [TOP_CELL]")
    dbu, region = load(argv[1], argv[2] if len(argv) == 3 else None)

    layers = {ACTIV, PSD, NWELL, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2}
    if all(region(layer).is_empty() for layer in layers):
        fail(f"{argv[1]} has no shapes on the checked layers")

    distance = tie_distance(region, dbu)
    errors = spacing_errors(region, dbu)
    print(f"tie_distance_um = {distance:.3f}")
    print(f"spacing_errors = {errors}")


if __name__ == "__main__":
    main(sys.argv)
