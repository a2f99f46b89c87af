#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py  Latch-up and wide-metal spacing margins of a GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NWELL       = (31, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0

# layer, wide above (um), space (um) over a run above 1 um, then the
# 10 um rule of width and run, for the Metal1 to Metal5 lines
METALS = [
    ("metal1",    (8, 0),   0.30, 0.22, 1.0),
    ("metal2",    (10, 0),  0.39, 0.24, 1.0),
    ("metal3",    (30, 0),  0.39, 0.24, 1.0),
    ("metal4",    (50, 0),  0.39, 0.24, 1.0),
    ("metal5",    (67, 0),  0.39, 0.24, 1.0),
    ("topmetal2", (134, 0), 5.00, 5.00, 50.0),
]
VERY_WIDE_UM = 10.0
VERY_WIDE_SPACE_UM = 0.60

# neighbours farther than this are not looked for
SEARCH_UM = {"topmetal2": 20.0}
SEARCH_DEFAULT_UM = 5.0


class MarginError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"{path}: {error}")
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MarginError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise MarginError(f"{path}: no cell {cell_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b: farthest N+ outside an n-well from a substrate tie
# ----------------------------------------------------------------------------

def farthest_from_tie(nplus, ties, dbu, resolution_um=0.01):
    """Smallest distance that grows the ties over every N+ point, in um.

    The ties are grown with octagon corners, so a corner gains up to 8% of
    the distance over a round growth.
    """
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise MarginError("N+ outside an n-well but no substrate tie")
    low, high = 0.0, 1.0
    while not (nplus - ties.sized(int(round(high / dbu)), 2)).is_empty():
        low, high = high, 2 * high
        if high > 1e4:
            raise MarginError("substrate ties never reach the N+ areas")
    while high - low > resolution_um:
        middle = 0.5 * (low + high)
        if (nplus - ties.sized(int(round(middle / dbu)), 2)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top):
    active = region(layout, top, ACTIV)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    substrate_active = active - outside
    ties = substrate_active & region(layout, top, PSD)
    nplus = substrate_active - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)
    return farthest_from_tie(nplus, ties, layout.dbu)


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

def wide_run(edge, other, wide_edges):
    """Longest wide part of edge, projected onto the facing edge, in dbu."""
    dx = other.p2.x - other.p1.x
    dy = other.p2.y - other.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    if length == 0:
        return 0.0
    best = 0.0
    for part in (db.Edges([edge]) & wide_edges).each():
        ends = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
                for point in (part.p1, part.p2)]
        best = max(best, min(max(ends), length) - max(min(ends), 0.0))
    return best


def narrowest_beside(metal, wide_above_um, run_um, search_um, dbu):
    """Narrowest space of a line wider than wide_above_um to its layer over
    a parallel run above run_um: None without such a line, inf without a
    neighbour within search_um."""
    half = int(round(wide_above_um / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    wide_edges = wide.edges()
    limit = run_um / dbu
    pairs = metal.space_check(int(round(search_um / dbu)), False, db.Metrics.Projection,
                              None, int(round(limit)) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each()
                 if pair.distance() > 0
                 and (wide_run(pair.first, pair.second, wide_edges) > limit
                      or wide_run(pair.second, pair.first, wide_edges) > limit)]
    return min(distances) if distances else float("inf")


def metal_margins(layout, top):
    figures = []
    for name, layer, wide_um, space_um, run_um in METALS:
        metal = region(layout, top, layer)
        search = SEARCH_UM.get(name, SEARCH_DEFAULT_UM)
        rules = [("wide", wide_um, run_um, space_um)]
        if name != "topmetal2":
            rules.append(("very_wide", VERY_WIDE_UM, VERY_WIDE_UM, VERY_WIDE_SPACE_UM))
        for label, wide_above, run, required in rules:
            space = narrowest_beside(metal, wide_above, run, search, layout.dbu)
            figures.append((f"{name}_{label}", space, required, search))
    return figures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: margins.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        lu_b = latchup(layout, top)
        metals = metal_margins(layout, top)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_um = {lu_b:.2f}")
    print(f"lu_b_margin_um = {LU_B_UM - lu_b:.2f}")
    for name, space, required, search in metals:
        if space is None:
            print(f"{name}: no such line")
        elif space == float("inf"):
            print(f"{name}: no neighbour within {search:g} um")
        else:
            print(f"{name}_space_um = {space:.3f}")
            print(f"{name}_margin_um = {space - required:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
