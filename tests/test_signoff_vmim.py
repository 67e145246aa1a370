"""The project's Vmim check: rule values, each rule on both sides of its limit, faults."""
from __future__ import annotations

import re

import klayout.db as kdb
import klayout.rdb as krdb
import pytest

from aster.paths import FlowError, shared_references
from aster.signoff.drc import count_lyrdb
from aster.signoff.lvs import run_lvs
from aster.signoff.vmim import (CATEGORIES, GRID, LAYERS, MIM_D, MIM_H, NO_MIM, RULES, TV1_A, TV1_B,
                                TV1_C, TV1_D, category, check_regions, run_vmim)

from conftest_signoff import TINY_CELL, UNIT_PORTS, built_slice4, draw_tiny, load_fault  # noqa: F401

BIG = (-50000, -50000, 50000, 50000)


def _layout_rules_text() -> str:
    """The text of "SG13G2 Layout Rules, Rev. 0.4", found by its title in INDEX.md."""
    ref = shared_references()
    for line in (ref / "INDEX.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0].startswith("SG13G2 Layout Rules, Rev. 0.4"):
            return (ref / cells[1]).read_text()
    raise AssertionError("layout rules not listed in INDEX.md")


def test_rule_values_match_the_layout_rules():
    text = _layout_rules_text()
    for rule in (TV1_A, TV1_B, TV1_C, TV1_D, MIM_D):
        m = re.search(rf"^\s*{re.escape(rule.name)}\s+{re.escape(rule.text)}\s+([0-9.]+)\s*$",
                      text, re.M)
        assert m, rule.name
        assert float(m.group(1)) == rule.um, rule.name
    assert re.search(r"^\s*MIM\.h\s+TopVia1 must be over MIM\s*$", text, re.M)
    assert "All features are on a drawing grid of 5 nm (0.005 µm)" in text
    assert "Vmim can be used instead of TopVia1" in text
    for rule, sec in ((TV1_A, "5.21 TopVia1"), (MIM_D, "6.11 MIM")):
        assert re.search(rf"^{re.escape(sec)}\s*$", text, re.M), sec
        assert rule.section == sec.split()[0]


def _reg(*boxes) -> kdb.Region:
    r = kdb.Region()
    for b in boxes:
        r.insert(kdb.Box(*b))
    return r.merged()


def _counts(vmim, mim=None, m5=None, tm1=None, tv1=None) -> dict[str, int]:
    big = _reg(BIG)
    marks = check_regions(vmim, mim if mim is not None else big, m5 if m5 is not None else big,
                          tm1 if tm1 is not None else big, tv1 if tv1 is not None else kdb.Region())
    out = {}
    for k, v in marks.items():
        out[k] = sum(x.count() for x in v) if isinstance(v, tuple) else v.count()
    return {k: n for k, n in out.items() if n}


V = (0, 0, 420, 420)  # one Vmim at the origin


@pytest.mark.parametrize("enc,expect", [(355, 2), (360, 0)])
def test_mim_enclosure(enc, expect):
    # MIM reaches enc below and left of the Vmim, far beyond it elsewhere
    got = _counts(_reg(V), mim=_reg((-enc, -enc, 5000, 5000)))
    assert got == ({category(MIM_D): expect} if expect else {})


@pytest.mark.parametrize("enc,expect", [(415, 1), (420, 0)])
def test_topmetal1_enclosure(enc, expect):
    got = _counts(_reg(V), tm1=_reg((-enc, -5000, 5000, 5000)))
    assert got == ({category(TV1_D): expect} if expect else {})


@pytest.mark.parametrize("enc,expect", [(95, 1), (100, 0)])
def test_metal5_enclosure(enc, expect):
    got = _counts(_reg(V), m5=_reg((-5000, -5000, 420 + enc, 5000)))
    assert got == ({category(TV1_C): expect} if expect else {})


@pytest.mark.parametrize("gap,expect", [(415, 1), (420, 0)])
def test_vmim_space(gap, expect):
    got = _counts(_reg(V, (420 + gap, 0, 840 + gap, 420)))
    assert got == ({category(TV1_B): expect} if expect else {})


@pytest.mark.parametrize("gap,expect", [(415, 1), (420, 0)])
def test_vmim_to_topvia1_space(gap, expect):
    got = _counts(_reg(V), tv1=_reg((0, 420 + gap, 420, 840 + gap)))
    assert got == ({category(TV1_B): expect} if expect else {})


@pytest.mark.parametrize("w,h,expect", [(415, 420, 1), (425, 420, 1), (420, 415, 1),
                                        (420, 425, 1), (420, 420, 0)])
def test_vmim_width_min_and_max(w, h, expect):
    got = _counts(_reg((0, 0, w, h)))
    assert got == ({category(TV1_A): expect} if expect else {})


def test_vmim_not_square_polygon():
    ell = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(0, 420), kdb.Point(420, 420),
                                  kdb.Point(420, 200), kdb.Point(200, 200), kdb.Point(200, 0)]))
    assert _counts(ell).get(category(TV1_A)) == 1


@pytest.mark.parametrize("mim,expect", [((200, -1000, 5000, 5000), 1), ((-1000, 500, 5000, 5000), 1),
                                        ((-1000, -1000, 5000, 5000), 0)])
def test_vmim_over_mim(mim, expect):
    got = _counts(_reg(V), mim=_reg(mim))
    assert got.get(category(MIM_H), 0) == expect


@pytest.mark.parametrize("dx,expect", [(1, 4), (5, 0)])
def test_grid(dx, expect):
    got = _counts(_reg((dx, 0, dx + 420, 420)))
    assert got.get(category(GRID), 0) == expect


def test_one_bad_vmim_among_good_ones():
    """A 3x3 array at legal pitch with one Vmim 5 nm too wide: one item, one rule."""
    boxes = [(i * 840, j * 840, i * 840 + 420, j * 840 + 420) for i in range(3) for j in range(3)]
    boxes[4] = (840, 840, 840 + 425, 840 + 420)
    got = _counts(_reg(*boxes))
    assert got == {category(TV1_A): 1, category(TV1_B): 1}  # wider: also 415 nm to its right neighbour


# ------------------------------------------------------- on drawn layouts

@pytest.mark.parametrize("enc,expect", [(355, 2), (360, 0)])
def test_tiny_mim_enclosure_pair(tmp_path, enc, expect):
    gds = draw_tiny(tmp_path / "t.gds", vmim_mim_enclosure_nm=enc)
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=1)
    assert rep.by_rule[category(MIM_D)] == expect
    assert rep.errors == expect
    assert rep.rules_checked == len(CATEGORIES)


@pytest.mark.parametrize("gap,expect", [(415, 2), (420, 0)])
def test_tiny_spacing_pair(tmp_path, gap, expect):
    gds = draw_tiny(tmp_path / "t.gds", vmim_gap_nm=gap)
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=1)
    assert rep.by_rule[category(TV1_B)] == expect and rep.errors == expect


def test_report_is_a_lyrdb_with_every_rule(tmp_path):
    gds = draw_tiny(tmp_path / "t.gds", vmim_mim_enclosure_nm=355)
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=1)
    (path,) = rep.reports
    c = count_lyrdb(path)
    assert set(CATEGORIES) <= c.categories
    assert c.by_rule == {category(MIM_D): 2}


def test_garbled_or_missing_vmim_report_is_error(tmp_path, monkeypatch):
    gds = draw_tiny(tmp_path / "t.gds")
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=1)
    (path,) = rep.reports
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(FlowError):
        count_lyrdb(path)
    # the product path: a report that is not written, or written garbled
    monkeypatch.setattr(krdb.ReportDatabase, "save", lambda self, p: None)
    with pytest.raises(FlowError, match="missing"):
        run_vmim(gds, TINY_CELL, tmp_path / "run2", cap_cmim=1)
    monkeypatch.setattr(krdb.ReportDatabase, "save",
                        lambda self, p: open(p, "w").write("<report-database><categ"))
    with pytest.raises(FlowError, match="does not parse"):
        run_vmim(gds, TINY_CELL, tmp_path / "run3", cap_cmim=1)


def test_missing_gds_or_cell_is_error(tmp_path):
    with pytest.raises(FlowError):
        run_vmim(tmp_path / "absent.gds", TINY_CELL, tmp_path / "run", cap_cmim=1)
    gds = draw_tiny(tmp_path / "t.gds")
    with pytest.raises(FlowError, match="no cell"):
        run_vmim(gds, "NOPE", tmp_path / "run", cap_cmim=1)


# ------------------------------------------------ the generator's layout

def test_generator_cells_pass_vmim(built_slice4, tmp_path):
    for cell, n in (("scpa_unit", 1), ("scpa_slice4", 8)):
        rep = run_vmim(built_slice4 / f"{cell}.gds", cell, tmp_path / cell, cap_cmim=n)
        assert rep.errors == 0, rep.by_rule
        assert "0 Vmim" not in rep.notes[0]


@pytest.mark.parametrize("enc,fails", [(MIM_D.nm - 5, True), (MIM_D.nm, False)])
def test_unit_mim_enclosure_fault(built_slice4, tmp_path, enc, fails):
    dst = tmp_path / "u.gds"
    load_fault("vmim_mim_enclosure").apply(built_slice4 / "scpa_unit.gds", dst, "scpa_unit", enc)
    rep = run_vmim(dst, "scpa_unit", tmp_path / "run", cap_cmim=1)
    others = {k: n for k, n in rep.by_rule.items() if n and k != category(MIM_D)}
    assert others == {}
    assert (rep.by_rule[category(MIM_D)] > 0) == fails


@pytest.mark.parametrize("gap,fails", [(TV1_B.nm - 5, True), (TV1_B.nm, False)])
def test_unit_spacing_fault(built_slice4, tmp_path, gap, fails):
    dst = tmp_path / "u.gds"
    load_fault("vmim_spacing").apply(built_slice4 / "scpa_unit.gds", dst, "scpa_unit", gap)
    rep = run_vmim(dst, "scpa_unit", tmp_path / "run", cap_cmim=1)
    assert {k: n for k, n in rep.by_rule.items() if n} == ({category(TV1_B): 1} if fails else {})
    if fails:
        # only its own step: the Vmim spacing copy still passes LVS
        lvs = run_lvs(dst, built_slice4 / "scpa_unit.cdl", "scpa_unit", tmp_path / "lvs",
                      ports=UNIT_PORTS, spice=built_slice4 / "scpa_unit.spice")
        assert lvs.passed, lvs.problems


# ------------------------------------- MIM and Vmim against the manifest

def _drop(src, dst, *names: str):
    """A copy of src without the layers named (keys of LAYERS)."""
    ly = kdb.Layout()
    ly.read(str(src))
    for name in names:
        li = ly.find_layer(*LAYERS[name])
        assert li is not None, name
        ly.delete_layer(li)
    ly.write(str(dst))
    return dst


@pytest.mark.parametrize("layer", ["MIM", "Vmim"])
def test_mim_device_without_its_layer_is_error(tmp_path, layer):
    """The manifest lists a cap_cmim: a GDS without MIM or Vmim is no clean check."""
    gds = _drop(draw_tiny(tmp_path / "t.gds"), tmp_path / "drop.gds", layer)
    with pytest.raises(FlowError, match=rf"cap_cmim.*no {layer} "):
        run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=1)


def test_mim_layer_without_shapes_in_the_cell_is_error(tmp_path):
    """The layer exists in the file but not under the cell checked."""
    ly = kdb.Layout()
    ly.read(str(draw_tiny(tmp_path / "t.gds")))
    top = ly.cell(TINY_CELL)
    top.shapes(ly.find_layer(*LAYERS["Vmim"])).clear()
    other = ly.create_cell("OTHER")
    other.shapes(ly.find_layer(*LAYERS["Vmim"])).insert(kdb.Box(0, 0, 420, 420))
    ly.write(str(tmp_path / "novmim.gds"))
    with pytest.raises(FlowError, match="no Vmim "):
        run_vmim(tmp_path / "novmim.gds", TINY_CELL, tmp_path / "run", cap_cmim=1)


def test_cell_without_mim_device_and_shapes_passes(tmp_path):
    gds = _drop(draw_tiny(tmp_path / "t.gds"), tmp_path / "nomim.gds",
                "MIM", "Vmim", "Metal5", "TopMetal1")
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=0)
    assert rep.passed and rep.errors == 0
    assert rep.notes[0] == "no MIM device in this cell: 0 Vmim expected"
    assert rep.rules_checked == len(CATEGORIES) == len(RULES) + 1


@pytest.mark.parametrize("keep,expect", [("Vmim", 4), ("MIM", 1), (None, 5)])
def test_cell_without_mim_device_fails_on_any_mim_or_vmim_shape(tmp_path, keep, expect):
    """Manifest lists no cap_cmim: each MIM or Vmim shape is an item of NO_MIM."""
    gds = draw_tiny(tmp_path / "t.gds")
    if keep is not None:
        gds = _drop(gds, tmp_path / "one.gds", "MIM" if keep == "Vmim" else "Vmim")
    rep = run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=0)
    assert rep.by_rule[NO_MIM] == expect and not rep.passed
    assert rep.notes[0] == "no MIM device in this cell: 0 Vmim expected"
    (path,) = rep.reports
    assert count_lyrdb(path).by_rule.get(NO_MIM) == expect


@pytest.mark.parametrize("bad", [-1, 1.0, "1", None, True])
def test_cap_cmim_count_must_be_a_count(tmp_path, bad):
    gds = draw_tiny(tmp_path / "t.gds")
    with pytest.raises(FlowError, match="cap_cmim"):
        run_vmim(gds, TINY_CELL, tmp_path / "run", cap_cmim=bad)
