# DELIBERATE TEST BUG: this script plants an open in a COPY of a GDS. It
# deletes one via array (the cuts of one via layer that land on one polygon
# of the metal below) from the cell, chosen so that the cut splits one net of
# the cell in two. Deleting cuts adds no shape, so no width, space,
# enclosure or area rule can newly fail: kit DRC must report the same counts
# as on the original while kit LVS must report a mismatch.
"""Open one net of CELL by deleting one via array (on a copy).

    python tests/faults/lvs_open.py SRC.gds DST.gds CELL

Only shapes drawn in CELL itself are candidates (not those of its
sub-cells). Via layers are tried from the top down (Via4, Via3, Via2, Via1);
the cuts of one via layer are grouped by the polygon of the metal below that
they land on, groups in order of that polygon's lower left corner. A group
is taken when deleting it raises the number of nets that
klayout.db.LayoutToNetlist finds in the flattened cell (conductors: Activ
outside GatPoly, GatPoly, Cont, Metal1-5, Via1-4, and MIM through Vmim to
TopMetal1), i.e. when no other path joins the two sides.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _layout as L  # noqa: E402

VIA_BELOW = {"Via4": "Metal4", "Via3": "Metal3", "Via2": "Metal2", "Via1": "Metal1"}
_GDS = {**L.LAYERS, **L.METAL}


def net_count(layout: kdb.Layout, top: kdb.Cell) -> int:
    """Nets of the flattened cell over its conductors (no devices)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    reg = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                 "Via3", "Metal4", "Via4", "Metal5", "MIM", "Vmim", "TopMetal1"):
        li = layout.find_layer(*_GDS[name])
        reg[name] = (l2n.make_polygon_layer(li, name) if li is not None
                     else l2n.make_polygon_layer(layout.layer(*_GDS[name]), name))
    sd = reg["Activ"] - reg["GatPoly"]
    l2n.register(sd, "sd")
    chain = [sd, reg["Cont"], reg["Metal1"], reg["Via1"], reg["Metal2"], reg["Via2"], reg["Metal3"],
             reg["Via3"], reg["Metal4"], reg["Via4"], reg["Metal5"]]
    for r in chain + [reg["GatPoly"], reg["MIM"], reg["Vmim"], reg["TopMetal1"]]:
        l2n.connect(r)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(reg["GatPoly"], reg["Cont"])
    l2n.connect(reg["MIM"], reg["Vmim"])
    l2n.connect(reg["Vmim"], reg["TopMetal1"])
    l2n.extract_netlist()
    return len(list(l2n.netlist().circuit_by_name(top.name).each_net()))


def via_groups(layout: kdb.Layout, top: kdb.Cell, via: str) -> list[list[kdb.Shape]]:
    vli = layout.find_layer(*L.LAYERS[via])
    mli = layout.find_layer(*L.METAL[VIA_BELOW[via]])
    if vli is None or mli is None:
        return []
    below = kdb.Region(top.begin_shapes_rec(mli)).merged()
    cuts = [s for s in top.shapes(vli).each() if not s.is_text()]
    groups = []
    for poly in sorted(below.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        on = [s for s in cuts if kdb.Region(s.polygon).interacting(kdb.Region(poly)).count()]
        if on:
            groups.append(on)
    return groups


def apply(src: Path, dst: Path, cell: str) -> tuple[str, int, kdb.Box]:
    """Returns (via layer, cuts deleted, their bounding box)."""
    layout, top = L.load(src, cell)
    before = net_count(layout, top)
    for via in VIA_BELOW:
        for group in via_groups(layout, top, via):
            boxes = [s.bbox() for s in group]
            li = group[0].layer
            for s in group:
                top.shapes(li).erase(s)
            if net_count(layout, top) > before:
                bbox = kdb.Box()
                for b in boxes:
                    bbox += b
                L.save(layout, dst)
                return via, len(boxes), bbox
            for b in boxes:                 # not an open: put the cuts back
                top.shapes(li).insert(b)
    raise ValueError(f"{cell}: no via array whose deletion opens a net")


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]))
