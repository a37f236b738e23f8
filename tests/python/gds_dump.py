#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gds_dump.py    print a GDS file's shapes as read by the KLayout module
# ----------------------------------------------------------------------------
# A second reader for test_gds: the writer's output is read back with KLayout,
# never with the writer's own code. Output, one item per line, sorted:
#
#   CELL name
#   DBU 0.001
#   layer datatype x0 y0 x1 y1          (rectangle, database units)
#   layer datatype TEXT x y string      (label, database units)
#
# Anything the dump cannot describe this way (polygons that are not
# rectangles, paths, instances, rotated or scaled text, more than one top
# cell) is an error: the script exits non-zero.
import sys

import klayout.db as db


def fail(msg):
    print(f"gds_dump: {msg}", file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) != 2:
        fail("usage: gds_dump.py FILE.gds")
    layout = db.Layout()
    layout.read(argv[1])

    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"expected one top cell, found {len(tops)}")
    if layout.cells() != 1:
        fail(f"expected one cell, found {layout.cells()}")
    top = tops[0]
    if top.child_instances() != 0:
        fail("cell has instances")

    lines = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = top.shapes(li).each()
        for shape in it:
            if shape.is_box():
                b = shape.box
            elif shape.is_polygon() or shape.is_simple_polygon():
                poly = shape.polygon
                if not poly.is_box():
                    fail(f"non-rectangular polygon on {info.layer}/{info.datatype}: {poly}")
                b = poly.bbox()
            elif shape.is_text():
                t = shape.text
                tr = t.trans
                if tr.rot != 0 or tr.is_mirror():
                    fail(f"transformed text on {info.layer}/{info.datatype}: {t}")
                lines.append(f"{info.layer} {info.datatype} TEXT {tr.disp.x} {tr.disp.y} {t.string}")
                continue
            else:
                fail(f"unexpected shape on {info.layer}/{info.datatype}: {shape}")
            lines.append(f"{info.layer} {info.datatype} {b.left} {b.bottom} {b.right} {b.top}")

    print(f"CELL {top.name}")
    print(f"DBU {layout.dbu:.12g}")
    for line in sorted(lines):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
