# DELIBERATE TEST BUG: this script plants a Vmim enclosure fault in a COPY of
# a GDS. It moves the right edge of the MIM rectangle so that the MIM
# encloses the right-most Vmim by exactly enclosure_nm. At 5 nm under MIM.d
# (0.36 um) the project's Vmim check must report MIM.d.Vmim; at exactly 0.36
# um it must report nothing. The kit DRC deck does not check Vmim.
"""Set the MIM enclosure of the right-most Vmim to enclosure_nm (on a copy).

    python tests/faults/vmim_mim_enclosure.py SRC.gds DST.gds CELL ENCLOSURE_NM

The MIM shape is edited in the cell that holds it (every instance of that
cell changes). Rule: "SG13G2 Layout Rules, Rev. 0.4", section 6.11, MIM.d.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _layout as L  # noqa: E402


def mim_holder(layout: kdb.Layout, top: kdb.Cell) -> kdb.Cell:
    li = layout.find_layer(*L.LAYERS["MIM"])
    holders = {it.cell_index() for it in top.begin_shapes_rec(li).each()}
    if len(holders) != 1:
        raise ValueError(f"MIM shapes in {len(holders)} cells, expected one")
    return layout.cell(holders.pop())


def apply(src: Path, dst: Path, cell: str, enclosure_nm: int) -> kdb.Box:
    layout, top = L.load(src, cell)
    holder = mim_holder(layout, top)
    mli = layout.find_layer(*L.LAYERS["MIM"])
    mims = list(holder.shapes(mli).each())
    if len(mims) != 1 or not mims[0].is_box():
        raise ValueError(f"{holder.name}: expected one MIM rectangle, found {len(mims)} shapes")
    mim = mims[0].box
    vm = L.flat(layout, holder, L.LAYERS["Vmim"]) & kdb.Region(mim)
    if vm.is_empty():
        raise ValueError(f"{holder.name}: no Vmim inside the MIM")
    right = max(p.bbox().right for p in vm.each())
    new = kdb.Box(mim.left, mim.bottom, right + enclosure_nm, mim.top)
    mims[0].box = new
    L.save(layout, dst)
    return new


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], int(sys.argv[4])))
