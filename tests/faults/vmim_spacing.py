# DELIBERATE TEST BUG: this script plants a Vmim spacing fault in a COPY of a
# GDS. It moves the left-most Vmim of the bottom row to the right until its
# gap to the next Vmim of that row is gap_nm. At 5 nm under TV1.b (0.42 um)
# the project's Vmim check must report TV1.b.Vmim; at exactly 0.42 um it must
# report nothing. Moving right only widens its left-side enclosures.
"""Set the gap between the first two Vmim of the bottom row to gap_nm (on a copy).

    python tests/faults/vmim_spacing.py SRC.gds DST.gds CELL GAP_NM

Edited in the cell that holds the Vmim shapes. Rule: "SG13G2 Layout Rules,
Rev. 0.4", section 5.21, TV1.b (applied to Vmim, section 6.11).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _layout as L  # noqa: E402


def apply(src: Path, dst: Path, cell: str, gap_nm: int) -> tuple[kdb.Box, kdb.Box]:
    layout, top = L.load(src, cell)
    li = layout.find_layer(*L.LAYERS["Vmim"])
    holders = {it.cell_index() for it in top.begin_shapes_rec(li).each()}
    if len(holders) != 1:
        raise ValueError(f"Vmim shapes in {len(holders)} cells, expected one")
    holder = layout.cell(holders.pop())
    shapes = [s for s in holder.shapes(li).each() if s.is_box()]
    bottom = min(s.box.bottom for s in shapes)
    row = sorted((s for s in shapes if s.box.bottom == bottom), key=lambda s: s.box.left)
    if len(row) < 2:
        raise ValueError("bottom Vmim row has fewer than two shapes")
    first, second = row[0], row[1]
    dx = second.box.left - gap_nm - first.box.right
    if dx < 0:
        raise ValueError(f"the gap is already {second.box.left - first.box.right} nm < {gap_nm}")
    first.box = first.box.moved(dx, 0)
    L.save(layout, dst)
    return first.box, second.box


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], int(sys.argv[4])))
