"""The project's Vmim check: the kit deck does not check Vmim (GDS 129/0).

"SG13G2 Layout Rules, Rev. 0.4", section 6.11 (MIM): within the MIM
capacitor layer Vmim can be used instead of TopVia1. So the rules written
for TopVia1 apply to Vmim: section 5.21 (TV1.a width, TV1.b space, TV1.c
Metal5 enclosure, TV1.d TopMetal1 enclosure) and section 6.11 (MIM.d MIM
enclosure of TopVia1, MIM.h TopVia1 must be over MIM). Section 3.1 (grid
rules) puts every feature on the 5 nm drawing grid and allows Vmim edges at
90 and 180 degrees only (a Vmim that is a 0.42 um square, as TV1.a asks,
meets that). The kit's deck codes
these on TopVia1 (125/0) only; a Vmim too close to the MIM edge gives no
error there.

run_vmim(gds, cell, run_dir, cap_cmim=n) checks the flattened cell with
klayout.db Regions (Euclidian metrics, as the kit deck uses), writes the
markers to a KLayout report database (.lyrdb) with one category per rule,
reads it back and counts its <item> elements like the kit deck's report. A
category missing from the written report is an error.

n is the number of cap_cmim devices the cell's manifest lists ("devices":
{"cap_cmim": n}, counted through the cell's sub-cells). With n > 0 a cell
whose layout has no MIM or no Vmim shape is a FlowError (a missing layer is
never read as a clean check). With n = 0 the check is reported as "no MIM
device in this cell: 0 Vmim expected", and every MIM or Vmim shape of the
cell is an item of the category NO_MIM, so such a cell fails.
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from ..paths import FlowError
from .drc import DrcReport, count_lyrdb
from . import fresh_run_dir

# Layers: "SG13G2 Layout Rules, Rev. 0.4", section 2 (layer table).
LAYERS = {
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}


@dataclass(frozen=True)
class Rule:
    name: str        # the kit's rule name in the layout rules
    section: str     # section of "SG13G2 Layout Rules, Rev. 0.4"
    text: str        # the rule's description there
    um: float        # its value there, in micrometres

    @property
    def nm(self) -> int:
        return round(self.um * 1000)


# Values from "SG13G2 Layout Rules, Rev. 0.4"; tests/test_signoff_vmim.py
# compares each row with the text of that document.
TV1_A = Rule("TV1.a", "5.21", "Min. and max. TopVia1 width", 0.42)
TV1_B = Rule("TV1.b", "5.21", "Min. TopVia1 space", 0.42)
TV1_C = Rule("TV1.c", "5.21", "Min. Metal5 enclosure of TopVia1", 0.10)
TV1_D = Rule("TV1.d", "5.21", "Min. TopMetal1 enclosure of TopVia1", 0.42)
MIM_D = Rule("MIM.d", "6.11", "Min. MIM enclosure of TopVia1", 0.36)
MIM_H = Rule("MIM.h", "6.11", "TopVia1 must be over MIM", 0.0)
GRID = Rule("grid", "3.1", "All features are on a drawing grid of 5 nm (0.005 µm)", 0.005)

RULES = (TV1_A, TV1_B, TV1_C, TV1_D, MIM_D, MIM_H, GRID)


def category(rule: Rule) -> str:
    """Report category: the kit's rule name with the layer it is applied to."""
    return f"{rule.name}.Vmim"


# Items: MIM or Vmim shapes of a cell whose manifest lists no cap_cmim.
NO_MIM = "MIM_Vmim_without_cap_cmim"
NO_MIM_TEXT = "MIM or Vmim shape in a cell whose manifest lists no cap_cmim device"
NO_MIM_NOTE = "no MIM device in this cell: 0 Vmim expected"

CATEGORIES = tuple(category(r) for r in RULES) + (NO_MIM,)


def _shapes(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    """The shapes of one layer under cell, flattened (empty if the file lacks the layer)."""
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def _region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    return _shapes(layout, cell, name).merged()


def _enclosed(inner: kdb.Region, outer: kdb.Region, d_nm: int) -> kdb.EdgePairs:
    return inner.enclosed_check(outer, d_nm, False, kdb.Metrics.Euclidian)


def check_regions(vmim: kdb.Region, mim: kdb.Region, m5: kdb.Region,
                  tm1: kdb.Region, tv1: kdb.Region) -> dict[str, object]:
    """Rule category -> markers (EdgePairs or Region), all in database units (1 nm)."""
    out: dict[str, object] = {}
    # TV1.a: every Vmim a 0.42 um square (min. and max. width).
    bad = kdb.Region()
    for poly in vmim.each():
        box = poly.bbox()
        if not poly.is_box() or box.width() != TV1_A.nm or box.height() != TV1_A.nm:
            bad.insert(poly)
    out[category(TV1_A)] = bad
    # TV1.b: Vmim to Vmim, and Vmim to TopVia1 (Vmim stands in for TopVia1).
    sp = vmim.space_check(TV1_B.nm, False, kdb.Metrics.Euclidian)
    sp += vmim.separation_check(tv1, TV1_B.nm, False, kdb.Metrics.Euclidian)
    out[category(TV1_B)] = sp
    # TV1.c, TV1.d: enclosure by Metal5 and TopMetal1; a Vmim not wholly
    # inside the enclosing layer is a marker too.
    for rule, outer in ((TV1_C, m5), (TV1_D, tm1)):
        inside = vmim.inside(outer)
        marks = vmim.not_inside(outer)
        out[category(rule)] = (_enclosed(inside, outer, rule.nm), marks)
    # MIM.d: enclosure by MIM of the Vmim that lie in MIM.
    out[category(MIM_D)] = _enclosed(vmim.inside(mim), mim, MIM_D.nm)
    # MIM.h: Vmim not (wholly) over MIM.
    out[category(MIM_H)] = vmim.not_inside(mim)
    # 3.1: vertices on the 5 nm grid.
    out[category(GRID)] = vmim.grid_check(GRID.nm, GRID.nm)
    return out


def _count(markers: object) -> int:
    if isinstance(markers, tuple):
        return sum(_count(m) for m in markers)
    return markers.count()


def run_vmim(gds: Path, cell: str, run_dir: Path, *, cap_cmim: int) -> DrcReport:
    """Vmim rules on cell of gds, which holds cap_cmim MIM devices by its
    manifest; report written to run_dir/<stem>_<cell>_vmim.lyrdb."""
    if not isinstance(cap_cmim, int) or isinstance(cap_cmim, bool) or cap_cmim < 0:
        raise FlowError(f"{cell}: cap_cmim device count {cap_cmim!r} is not a count "
                        f"(the manifest's \"devices\")")
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"GDS missing or empty: {gds}")
    run_dir = fresh_run_dir(run_dir)
    t0 = time.monotonic()
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise FlowError(f"cannot read {gds}: {exc}") from exc
    if abs(layout.dbu - 0.001) > 1e-12:
        raise FlowError(f"{gds}: database unit {layout.dbu} um, expected 0.001 (1 nm)")
    if not layout.has_cell(cell):
        raise FlowError(f"{gds} has no cell {cell!r}")
    top = layout.cell(cell)
    regs = {n: _region(layout, top, n) for n in LAYERS}
    if cap_cmim > 0:
        for name in ("MIM", "Vmim"):
            if regs[name].is_empty():
                raise FlowError(f"{gds}: the manifest of {cell} lists {cap_cmim} cap_cmim "
                                f"but the cell has no {name} shape (layer {LAYERS[name][0]}/"
                                f"{LAYERS[name][1]})")
    markers = check_regions(regs["Vmim"], regs["MIM"], regs["Metal5"],
                            regs["TopMetal1"], regs["TopVia1"])
    # With no cap_cmim in the manifest, every MIM and Vmim shape is an item.
    markers[NO_MIM] = (_shapes(layout, top, "MIM") + _shapes(layout, top, "Vmim")
                       if cap_cmim == 0 else kdb.Region())

    db = krdb.ReportDatabase("Vmim check")
    db.description = ("Vmim (129/0) against the TopVia1 and MIM rules of "
                      "SG13G2 Layout Rules, Rev. 0.4 (5.21, 6.11, 3.1)")
    db.top_cell_name = cell
    rcell = db.create_cell(cell)
    trans = kdb.CplxTrans(layout.dbu)
    descriptions = {category(rule): (f"{rule.section} {rule.name}: {rule.text}"
                                     + (f" = {rule.um:g} um" if rule.um else "")
                                     + " (applied to Vmim)") for rule in RULES}
    descriptions[NO_MIM] = NO_MIM_TEXT
    for name in CATEGORIES:
        cat = db.create_category(name)
        cat.description = descriptions[name]
        parts = markers[name]
        for part in parts if isinstance(parts, tuple) else (parts,):
            if part.count():
                db.create_items(rcell.rdb_id(), cat.rdb_id(), trans, part)
    out = run_dir / f"{gds.stem}_{cell}_vmim.lyrdb"
    db.save(str(out))
    dt = time.monotonic() - t0

    counted = count_lyrdb(out)
    missing = set(CATEGORIES) - counted.categories
    if missing:
        raise FlowError(f"{out}: rule categories missing {sorted(missing)}")
    expected = {c: _count(markers[c]) for c in CATEGORIES}
    got = {c: counted.by_rule.get(c, 0) for c in CATEGORIES}
    if got != expected:
        raise FlowError(f"{out}: item counts {got} differ from the markers made {expected}")
    checked = f"{regs['Vmim'].count()} Vmim shapes (merged) checked"
    notes = (NO_MIM_NOTE, checked) if cap_cmim == 0 else (checked,)
    return DrcReport("vmim", gds, cell, run_dir, (out,), got, len(CATEGORIES), dt,
                     None, notes)


if __name__ == "__main__":
    rep = run_vmim(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), cap_cmim=int(sys.argv[4]))
    print(rep.by_rule, rep.notes)
    sys.exit(0 if rep.passed else 1)
