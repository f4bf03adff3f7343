#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tracks.py  column cell's Metal2 tracks against the array's
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/tracks.py ARRAY EDGE CELL EDGE ORIGIN PITCH COLUMNS
#
# ARRAY and CELL are layouts with one top cell, and each EDGE is top or
# bottom. ORIGIN is the x of column 0's left edge in ARRAY and PITCH the
# column pitch, in um. The cell is placed in each of COLUMNS columns from its
# own x = 0, odd columns mirrored, and its Metal2 shapes that reach its edge
# must lie exactly on those of ARRAY that reach ARRAY's edge.

import sys

import klayout.db as db

from rules import RuleError, load, region


# ------------------------------------------------------------------ measure
def edge_tracks(layout, top, edge):
    """Merged Metal2 spans, in nm, of the shapes that reach the edge."""
    metal = region(layout, top, "Metal2")
    if metal.is_empty():
        raise RuleError(f"cell {top.name} has no Metal2")
    box = metal.bbox()
    scale = layout.dbu * 1000
    if edge == "top":
        band = db.Box(box.left, box.top - 1, box.right, box.top)
    else:
        band = db.Box(box.left, box.bottom, box.right, box.bottom + 1)
    cut = metal & db.Region(band)
    cut.merge()
    return merge([(round(polygon.bbox().left * scale), round(polygon.bbox().right * scale))
                  for polygon in cut.each()])


def merge(spans):
    result = []
    for left, right in sorted(spans):
        if result and left <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], right))
        else:
            result.append((left, right))
    return result


def placed(spans, origin, pitch, columns):
    """The cell's spans in every column, odd columns mirrored about their centre."""
    shapes = []
    for column in range(columns):
        left = origin + column * pitch
        for x0, x1 in spans:
            if column % 2:
                shapes.append((left + pitch - x1, left + pitch - x0))
            else:
                shapes.append((left + x0, left + x1))
    return merge(shapes)


# ------------------------------------------------------------------ report
def main(argv):
    if len(argv) != 8 or argv[2] not in ("top", "bottom") or argv[4] not in ("top", "bottom"):
        print("usage: tracks.py ARRAY top|bottom CELL top|bottom ORIGIN PITCH COLUMNS",
              file=sys.stderr)
        return 2
    try:
        origin = round(float(argv[5]) * 1000)
        pitch = round(float(argv[6]) * 1000)
        columns = int(argv[7])
    except ValueError:
        print("tracks: error: ORIGIN and PITCH must be numbers and COLUMNS a whole number",
              file=sys.stderr)
        return 2
    if pitch <= 0 or columns <= 0:
        print("tracks: error: PITCH and COLUMNS must be above zero", file=sys.stderr)
        return 2

    try:
        array_layout, array_top = load(argv[1], None)
        cell_layout, cell_top = load(argv[3], None)
        array_spans = edge_tracks(array_layout, array_top, argv[2])
        cell_spans = edge_tracks(cell_layout, cell_top, argv[4])
    except RuleError as error:
        print(f"tracks: error: {error}", file=sys.stderr)
        return 2

    # The array's spans that touch the column strip, shields on its two
    # outer edges included
    expected = placed(cell_spans, origin, pitch, columns)
    strip = (origin, origin + columns * pitch)
    found = [span for span in array_spans if span[1] >= strip[0] and span[0] <= strip[1]]

    missing = [span for span in expected if span not in found]
    extra = [span for span in found if span not in expected]
    for left, right in missing:
        print(f"missing  {left / 1000:.3f} {right / 1000:.3f}  cell track not in {array_top.name}")
    for left, right in extra:
        print(f"extra    {left / 1000:.3f} {right / 1000:.3f}  {array_top.name} track not in the cell")
    print(f"tracks: {cell_top.name} {argv[4]} against {array_top.name} {argv[2]}, "
          f"{columns} columns, {len(expected)} tracks, {len(missing) + len(extra)} mismatches")
    return 1 if missing or extra else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
