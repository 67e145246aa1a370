# DELIBERATE TEST BUG: this script plants a short in a COPY of a GDS. It adds
# one metal rectangle that bridges two shapes of two different nets on the
# same metal layer, drawn so that it breaks no DRC rule (it spans the gap
# between two facing edges, is wider than the layer's minimum width, keeps
# the layer's minimum space to every other shape and covers no via). Kit LVS
# must then report a mismatch while kit DRC stays as it was.
"""Bridge two different nets with one metal rectangle (on a copy).

    python tests/faults/lvs_short.py SRC.gds DST.gds CELL

Nets are found with klayout.db.LayoutToNetlist on the flattened cell, with
the conductors Activ (outside GatPoly), GatPoly, Cont, Metal1-4 and Via1-3
and the metal labels; two shapes of different nets that face each other on
one of Metal1-4 across a gap no wider than 3 um, with the facing stretch at
least the bridge width plus twice the layer's minimum space, get the bridge.
Named (labelled) net pairs are tried first. Values: "SG13G2 Layout Rules,
Rev. 0.4", sections 5.16 (Metal1: M1.a 0.16, M1.b 0.18) and 5.17 (Metal(n):
Mn.a 0.20, Mn.b 0.21).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _layout as L  # noqa: E402

MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200}
MIN_SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210}
BRIDGE_W = 300       # not wider than 0.3 um (the wide-line rules M1.e / Mn.e)
MAX_GAP = 3000
GRID_NM = 5          # drawing grid, section 3.1


def nets_by_layer(layout: kdb.Layout, top: kdb.Cell) -> tuple[dict[str, list[tuple[str, kdb.Region]]], kdb.LayoutToNetlist]:
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    def poly(ld, name):
        return l2n.make_polygon_layer(layout.layer(*ld), name)
    activ = poly(L.LAYERS["Activ"], "activ")
    gate = poly(L.LAYERS["GatPoly"], "poly")
    sd = activ - gate
    l2n.register(sd, "sd")
    cont = poly(L.LAYERS["Cont"], "cont")
    metals = {m: poly(L.METAL[m], m) for m in ("Metal1", "Metal2", "Metal3", "Metal4")}
    vias = [poly(L.LAYERS[v], v) for v in ("Via1", "Via2", "Via3")]
    for r in (sd, gate, cont, *metals.values(), *vias):
        l2n.connect(r)
    l2n.connect(sd, cont)
    l2n.connect(gate, cont)
    l2n.connect(cont, metals["Metal1"])
    stack = list(metals.values())
    for lower, via, upper in zip(stack, vias, stack[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for m, reg in metals.items():
        tli = layout.find_layer(*L.TEXT_OF[m])
        if tli is not None:
            txt = l2n.make_text_layer(tli, m + "_lbl")
            l2n.connect(reg, txt)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    out: dict[str, list[tuple[str, kdb.Region]]] = {m: [] for m in metals}
    for net in circuit.each_net():
        for m, reg in metals.items():
            shapes = l2n.shapes_of_net(net, reg, True)
            if not shapes.is_empty():
                out[m].append((net.expanded_name(), shapes.merged()))
    return out, l2n


def bridge_between(a: kdb.Region, b: kdb.Region, width: int, space: int) -> kdb.Box | None:
    """A rectangle spanning the gap between a facing edge pair of a and b."""
    pairs = a.separation_check(b, MAX_GAP, False, kdb.Metrics.Projection)
    for ep in sorted(pairs.each(), key=lambda e: (e.distance(), e.first.p1.x, e.first.p1.y)):
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:           # vertical facing edges
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            if hi - lo < width + 2 * space:
                continue
            mid = (lo + hi) // 2 // GRID_NM * GRID_NM
            x1, x2 = sorted((e1.p1.x, e2.p1.x))
            return kdb.Box(x1, mid - width // 2, x2, mid + width // 2)
        if e1.dy() == 0 and e2.dy() == 0:           # horizontal facing edges
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            if hi - lo < width + 2 * space:
                continue
            mid = (lo + hi) // 2 // GRID_NM * GRID_NM
            y1, y2 = sorted((e1.p1.y, e2.p1.y))
            return kdb.Box(mid - width // 2, y1, mid + width // 2, y2)
    return None


def find_short(layout: kdb.Layout, top: kdb.Cell) -> tuple[str, str, str, kdb.Box]:
    by_layer, _ = nets_by_layer(layout, top)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        nets = by_layer[metal]
        everything = kdb.Region()
        for _, r in nets:
            everything += r
        everything.merge()
        vias = kdb.Region()
        for ld in L.VIAS_OF[metal]:
            vias += L.flat(layout, top, ld)
        named = sorted(nets, key=lambda nr: (nr[0].startswith("$"), nr[0]))
        for i, (na, ra) in enumerate(named):
            for nb, rb in named[i + 1:]:
                box = bridge_between(ra, rb, BRIDGE_W, MIN_SPACE[metal])
                if box is None or box.width() < 1 or box.height() < 1:
                    continue
                br = kdb.Region(box)
                others = everything - ra - rb
                keep_out = kdb.Region(box.enlarged(kdb.Vector(MIN_SPACE[metal], MIN_SPACE[metal])))
                if not others.interacting(keep_out).is_empty():
                    continue
                if not vias.interacting(br).is_empty():
                    continue
                if min(box.width(), box.height()) < MIN_WIDTH[metal]:
                    continue
                return metal, na, nb, box
    raise ValueError("no DRC-clean bridge between two nets found")


def apply(src: Path, dst: Path, cell: str) -> tuple[str, str, str, kdb.Box]:
    layout, top = L.load(src, cell)
    metal, na, nb, box = find_short(layout, top)
    top.shapes(L.layer(layout, L.METAL[metal])).insert(box)
    L.save(layout, dst)
    return metal, na, nb, box


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]))
