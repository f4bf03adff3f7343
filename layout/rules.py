#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  LU.b and wide-metal spacing on an SG13G2 layout
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/rules.py LAYOUT [TOPCELL]

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------ layers
# GDS layer and datatype numbers from the kit's DRC layer definitions
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc), which agree with
# its layer table (libs.tech/klayout/tech/sg13g2.lyp).
LAYERS = {
    "Activ":        (1, 0),
    "Cont":         (6, 0),
    "nSD.block":    (7, 21),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "pSD":          (14, 0),
    "Metal3":       (30, 0),
    "NWell":        (31, 0),
    "PWell.block":  (46, 21),
    "Metal4":       (50, 0),
    "DigiSub":      (60, 0),
    "Metal5":       (67, 0),
    "TopMetal2":    (134, 0),
}

# ------------------------------------------------------------------ rules
# Values from the kit's rule table (drc/rule_decks/sg13g2_tech_default.json):
# LU_b, M1_e, M1_f, Mn_e, Mn_f and TM2_bR with their _w and _cr entries.
TIE_REACH = 20.0

# rule, layer, space, line wider than, parallel run longer than (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39,  1.0),
        (f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0),
    ]
WIDE_RULES += [
    ("TM2.bR", "TopMetal2", 5.00, 5.00, 50.0),
]

# Tie reach polygon is circumscribed on a circle of the reach, with edges
# tangent along the axes, so distances along x and y are exact and diagonal
# ones are at most 6 nm generous.
REACH_SIDES = 128


class RuleError(Exception):
    pass


# ------------------------------------------------------------------ input
def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {str(error).strip()}")

    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell named {top_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops)
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------ LU.b
def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")

    # Well and N+ as the kit's deck derives them (pwell, nactiv, ptap)
    extent = db.Region(top.bbox())
    digisub = region(layout, top, "DigiSub")
    digisub_rim = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = extent - region(layout, top, "PWell.block") - nwell - digisub_rim
    nplus = (activ - (psd + region(layout, top, "nSD.block"))) & pwell
    pplus_ties = (activ & psd) & pwell

    # A tie counts only where a contact under Metal1 lands on it
    contacted = region(layout, top, "Cont") & region(layout, top, "Metal1")
    ties = pplus_ties.interacting(contacted)

    reach = TIE_REACH / dbu / math.cos(math.pi / REACH_SIDES)
    points = [db.Point(round(reach * math.cos((k + 0.5) * 2 * math.pi / REACH_SIDES)),
                       round(reach * math.sin((k + 0.5) * 2 * math.pi / REACH_SIDES)))
              for k in range(REACH_SIDES)]
    covered = ties.minkowski_sum(db.Polygon(points)) if not ties.is_empty() else db.Region()

    boxes = sorted((part.bbox() for part in (nplus - covered).each()),
                   key=lambda box: (box.left, box.bottom))
    return [("LU.b", "Activ", box, None) for box in boxes]


# ------------------------------------------------------------------ wide metal
def wide_metal(layout, top):
    dbu = layout.dbu
    violations = []
    for rule, layer, space, width, run in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue

        # Opening by half the width keeps only parts wider than the width
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # A run exactly at the limit passes, so the projection must exceed it.
        # Shielding is turned off because each wide part lies on its own
        # metal line, and the coincident edges would hide the gap between two
        # wide lines. The kit's deck keeps the shielded default and misses it.
        pairs = metal.separation_check(wide, round(space / dbu),
                                       min_projection=round(run / dbu) + 1,
                                       shielded=False)
        if pairs.is_empty():
            continue

        # Both lines of a wide pair report the same gap, so merge by area
        areas = pairs.polygons()
        areas.merge()
        for box in sorted((area.bbox() for area in areas.each()),
                          key=lambda box: (box.left, box.bottom)):
            gap = min(pair.distance() for pair in pairs.each() if pair.bbox().touches(box))
            violations.append((rule, layer, box, gap * dbu))
    return violations


# ------------------------------------------------------------------ report
def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT [TOPCELL]", file=sys.stderr)
        return 2
    path = argv[1]
    top_name = argv[2] if len(argv) == 3 else None

    try:
        layout, top = load(path, top_name)
        latchup_violations = latchup(layout, top)
        metal_violations = wide_metal(layout, top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    for rule, layer, box, gap in latchup_violations + metal_violations:
        where = (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                 f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        measured = f"  space {gap:.3f}" if gap is not None else ""
        print(f"{rule:<7} {layer:<10} {where}{measured}")

    print(f"rules: LU.b {len(latchup_violations)}, "
          f"wide-metal {len(metal_violations)} violations")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
