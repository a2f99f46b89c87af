#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_rules.py  latch-up reach and wide-metal space on a GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules (IHP SG13G2)
# ----------------------------------------------------------------------------

ACTIV        = (1, 0)
PSD          = (14, 0)
NSD_BLOCK    = (7, 21)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (name, layers, wider than, run above, space), all in um
WIDE_RULES = [
    ("M1.wide",    ["Metal1"],                               0.30,  1.0, 0.22),
    ("Mx.wide",    ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39,  1.0, 0.24),
    ("Mn.wide10",  ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"],
                                                             10.0, 10.0, 0.60),
    ("TM2.wide",   ["TopMetal2"],                            5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def grown(area, distance, step):
    # repeated octagonal steps stay inside the true disc, so reach errs short
    remaining = distance
    while remaining > 0:
        size = min(step, remaining)
        area = area.sized(size, size, 2)
        remaining -= size
    return area


# ----------------------------------------------------------------------------
# N+ outside a well within reach of a substrate tie
# ----------------------------------------------------------------------------

def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    margin = int(round(1.0 / dbu))
    outside = db.Region(top.bbox().enlarged(db.Vector(margin, margin)))
    pwell = outside - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = grown(ties, int(round(TIE_REACH_UM / dbu)), int(round(1.0 / dbu)))
    far = (nplus - reach).merged()

    findings = []
    for polygon in far.each():
        box = polygon.bbox()
        findings.append(("LU.reach", box.center().x * dbu, box.center().y * dbu,
                         f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um of N+ "
                         f"beyond {TIE_REACH_UM:g} um from a tie"))
    return findings, nplus.count()


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

def wide_run(edge, other, wide_edges):
    # longest stretch of edge that is wide, projected onto other
    dx = other.p2.x - other.p1.x
    dy = other.p2.y - other.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    if length == 0:
        return 0
    low_other, high_other = 0.0, length
    best = 0.0
    for part in (db.Edges([edge]) & wide_edges).each():
        ends = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
                for point in (part.p1, part.p2)]
        low = max(min(ends), low_other)
        high = min(max(ends), high_other)
        best = max(best, high - low)
    return best


def wide_space(layout, top):
    dbu = layout.dbu
    findings = []
    worst = {}
    for name, layers, wider, run, space in WIDE_RULES:
        for layer in layers:
            metal = region(layout, top, METALS[layer])
            half = int(round(wider / 2.0 / dbu))
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            # every short space of the layer, kept where the wide part of one
            # side runs along the other for more than the run
            wide_edges = wide.edges()
            limit = int(round(run / dbu))
            pairs = [pair for pair in metal.space_check(
                         int(round(space / dbu)),
                         metrics=db.Metrics.Projection,
                         min_projection=limit).each()
                     if wide_run(pair.first, pair.second, wide_edges) > limit
                     or wide_run(pair.second, pair.first, wide_edges) > limit]
            for pair in pairs:
                gap = pair.distance() * dbu
                if gap <= 0:
                    continue
                centre = pair.bbox().center()
                findings.append((name, centre.x * dbu, centre.y * dbu,
                                 f"{layer} space {gap:.3f} um beside a line wider than "
                                 f"{wider:g} um, {space:g} um needed"))
                worst[name] = min(worst.get(name, gap), gap)
    return findings, worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: check_rules.py LAYOUT.gds [TOP]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if region(layout, top, METALS["Metal1"]).is_empty():
        print(f"error: cell {top.name} has no Metal1", file=sys.stderr)
        return 2

    latch_findings, nplus_count = latchup(layout, top)
    space_findings, worst = wide_space(layout, top)
    findings = latch_findings + space_findings
    for rule, x, y, text in findings:
        print(f"{rule} at ({x:.3f}, {y:.3f}): {text}")
    for rule in sorted(worst):
        print(f"worst {rule} = {worst[rule]:.3f}")
    print(f"{top.name}: {nplus_count} N+ areas, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
