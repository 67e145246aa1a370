# DELIBERATE TEST BUG: this script plants a Metal1 spacing fault in a COPY of
# a GDS. It adds one floating Metal1 rectangle at a chosen distance from an
# existing Metal1 shape of the cell, in open space. With the distance 5 nm
# under M1.b the kit DRC must report M1.b; at exactly M1.b it must not.
"""Plant a Metal1 rectangle gap_nm away from an existing Metal1 shape (on a copy).

    python tests/faults/drc_metal1_spacing.py SRC.gds DST.gds CELL GAP_NM

The rectangle is M1.a wide (0.16 um) and 0.6 um long, so its area is above
M1.d (0.09 um2) and its parallel run stays under the 1.0 um of M1.e. It is
placed beside a straight Metal1 edge at least as long as it, outside the
shape, where nothing else on Metal1 lies within 0.5 um and no Cont, Via1 or
Metal1 label lies under it, on the 5 nm grid; the minimum distance to the neighbour is checked
to be exactly gap_nm. Rules: "SG13G2 Layout Rules, Rev. 0.4", section 5.16.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _layout as L  # noqa: E402

M1_A_NM = 160     # 5.16 M1.a min. Metal1 width
RECT_LEN_NM = 600  # parallel run < 1.0 um (5.16 M1.e)
CLEAR_NM = 500    # keep-out to any other Metal1 shape
GRID_NM = 5


def find_spot(m1: kdb.Region, blockers: kdb.Region, bbox: kdb.Box, gap_nm: int) -> tuple[kdb.Box, kdb.Polygon]:
    merged = m1.merged()
    polys = list(merged.each())
    for poly in sorted(polys, key=lambda p: (p.bbox().left, p.bbox().bottom)):
        preg = kdb.Region(poly)
        for edge in poly.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                continue
            length = edge.length()
            if length < RECT_LEN_NM:
                continue
            # centre on the 5 nm drawing grid ("SG13G2 Layout Rules, Rev. 0.4", 3.1)
            mx = (edge.p1.x + edge.p2.x) // 2 // GRID_NM * GRID_NM
            my = (edge.p1.y + edge.p2.y) // 2 // GRID_NM * GRID_NM
            for side in (1, -1):  # both sides; the inner one overlaps the shape
                if edge.dx() == 0:      # vertical edge
                    x0 = edge.p1.x + (gap_nm if side > 0 else -gap_nm - M1_A_NM)
                    box = kdb.Box(x0, my - RECT_LEN_NM // 2, x0 + M1_A_NM, my + RECT_LEN_NM // 2)
                else:                   # horizontal edge
                    y0 = edge.p1.y + (gap_nm if side > 0 else -gap_nm - M1_A_NM)
                    box = kdb.Box(mx - RECT_LEN_NM // 2, y0, mx + RECT_LEN_NM // 2, y0 + M1_A_NM)
                if _fits(box, merged, preg, blockers, bbox, gap_nm):
                    return box, poly
    raise ValueError("no open space beside a Metal1 edge found")


def _fits(box: kdb.Box, merged: kdb.Region, preg: kdb.Region, blockers: kdb.Region,
          bbox: kdb.Box, gap_nm: int) -> bool:
    if not bbox.contains(box.p1) or not bbox.contains(box.p2):
        return False
    r = kdb.Region(box)
    if not (r & merged).is_empty():
        return False
    near = merged.interacting(kdb.Region(box.enlarged(kdb.Vector(CLEAR_NM, CLEAR_NM))))
    if near.count() != 1 or not (near ^ preg).is_empty():
        return False
    if not blockers.interacting(kdb.Region(box.enlarged(kdb.Vector(10, 10)))).is_empty():
        return False
    # the distance to the neighbour is exactly gap_nm
    if r.separation_check(preg, gap_nm + 1, False, kdb.Metrics.Euclidian).is_empty():
        return False
    if not r.separation_check(preg, gap_nm, False, kdb.Metrics.Euclidian).is_empty():
        return False
    return True


def apply(src: Path, dst: Path, cell: str, gap_nm: int) -> kdb.Box:
    layout, top = L.load(src, cell)
    m1 = L.flat(layout, top, L.METAL["Metal1"])
    blockers = (L.flat(layout, top, L.LAYERS["Cont"]) + L.flat(layout, top, L.LAYERS["Via1"]))
    # Metal1 labels: a text under the rectangle would rename a net
    tli = layout.find_layer(*L.TEXT_OF["Metal1"])
    if tli is not None:
        for it in top.begin_shapes_rec(tli).each():
            if it.shape().is_text():
                p = it.trans() * it.shape().text.trans.disp
                blockers.insert(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    box, _ = find_spot(m1, blockers, top.bbox(), gap_nm)
    top.shapes(L.layer(layout, L.METAL["Metal1"])).insert(box)
    L.save(layout, dst)
    return box


if __name__ == "__main__":
    b = apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], int(sys.argv[4]))
    print(f"added Metal1 {b}")
