"""Kit LVS wrapper: .lvsdb reading, port-order checks, tolerance, planted faults, the step."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from aster.paths import FlowError
from aster.signoff import check_port_order, lvs
from aster.signoff.drc import run_drc
from aster.signoff.lvs import deck_verdict, find_lvsdb, judge_lvsdb, log_entries, run_lvs
from aster.signoff import ToolRun

from conftest_signoff import (FIXTURES, TINY_CDL, TINY_CELL, TINY_PORTS, TINY_SPICE,  # noqa: F401
                              UNIT_PORTS, built_slice4, design_copy, draw_tiny, load_fault)

TINYN_PORTS = ["D", "G", "S", "B"]


def _fixture(name: str, tmp_path: Path) -> Path:
    dst = tmp_path / name.replace(".lvsdb.txt", ".lvsdb")
    shutil.copy(FIXTURES / name, dst)
    return dst


# ---------------------------------------------------------- .lvsdb reading

def test_match_fixture_has_no_problems(tmp_path):
    problems, warnings, circuits, counts = judge_lvsdb(
        _fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS)
    assert problems == [] and warnings == []
    assert circuits == {"TINYN": "Match"}
    assert counts["devices"] == 1 and counts["pins"] == 4 and counts["nets"] == 4


def test_w_mismatch_fixture_fails(tmp_path):
    problems, *_ = judge_lvsdb(_fixture("tinyn_w_mismatch.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS)
    assert "circuit TINYN: NoMatch" in problems
    assert any(p.startswith("unmatched device") for p in problems)


def test_port_mismatch_entry_is_read_from_the_text(tmp_path):
    """The API pairs the renamed pin as a Match; the text entry and the name check catch it."""
    path = _fixture("tinyn_port_mismatch.lvsdb.txt", tmp_path)
    problems, *_ = judge_lvsdb(path, "TINYN", None)
    assert problems == ["top pin 'B' (layout) matched to 'BB' (schematic)",
                        "lvsdb: Port mismatch 'B' vs. 'BB'"]


def test_manifest_ports_must_all_be_top_pins(tmp_path):
    problems, *_ = judge_lvsdb(_fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN",
                               TINYN_PORTS + ["X"])
    assert any("are not the manifest ports" in p for p in problems)


def test_log_entries_short_and_long_forms():
    short = "  L(\n   M(E B('Port mismatch \\'B\\' vs. \\'BB\\''))\n   M(W B('w'))\n  )"
    long = "log(\n entry(error description('Net A is not matching'))\n entry(info description('i'))\n)"
    assert log_entries(short) == [("error", "Port mismatch 'B' vs. 'BB'"), ("warning", "w")]
    assert log_entries(long) == [("error", "Net A is not matching"), ("info", "i")]


def test_missing_empty_garbled_lvsdb_are_errors(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        judge_lvsdb(tmp_path / "none.lvsdb", "TINYN", None)
    empty = tmp_path / "empty.lvsdb"
    empty.write_text("")
    with pytest.raises(FlowError, match="empty"):
        judge_lvsdb(empty, "TINYN", None)
    other = tmp_path / "other.lvsdb"
    other.write_text("#%l2n-klayout\n")
    with pytest.raises(FlowError, match="not a KLayout LVS database"):
        judge_lvsdb(other, "TINYN", None)
    cut = tmp_path / "cut.lvsdb"
    text = (FIXTURES / "tinyn_match.lvsdb.txt").read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(FlowError):
        judge_lvsdb(cut, "TINYN", None)
    nox = tmp_path / "noxref.lvsdb"
    nox.write_text(text[: text.rindex("\nZ(")] + "\n")
    with pytest.raises(FlowError, match="cross-reference"):
        judge_lvsdb(nox, "TINYN", None)


def test_find_lvsdb_needs_exactly_one(tmp_path):
    with pytest.raises(FlowError, match="no .lvsdb"):
        find_lvsdb(tmp_path, "TINYN", "tinyn")
    (tmp_path / "a.lvsdb").write_text("x")
    (tmp_path / "b.lvsdb").write_text("x")
    with pytest.raises(FlowError, match="several"):
        find_lvsdb(tmp_path, "TINYN", "tinyn")


@pytest.mark.parametrize("text,match", [
    ("INFO : Congratulations! Netlists match.\n", "completion"),
    ("LVS Total Run time 1.0 seconds\n", "neither or both"),
    ("INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\nLVS Total Run time 1\n",
     "neither or both"),
])
def test_deck_log_without_verdict_or_completion_is_error(tmp_path, text, match):
    with pytest.raises(FlowError, match=match):
        deck_verdict(text, tmp_path / "log")


def test_deck_verdict_lines():
    assert deck_verdict("Congratulations! Netlists match.\nLVS Total Run time 1\n", Path("x")) is True
    assert deck_verdict("ERROR : Netlists don't match\nLVS Total Run time 1\n", Path("x")) is False


def test_missing_report_on_the_product_path(tmp_path, monkeypatch):
    """A run whose log is complete but that left no .lvsdb is an error, not a pass."""
    d = tmp_path / "d"
    d.mkdir()
    draw_tiny(d / "TINY.gds")
    (d / "TINY.cdl").write_text(TINY_CDL)

    def fake_run_tool(cmd, run_dir, log_name, **kw):
        log = Path(run_dir) / log_name
        log.write_text("INFO : Congratulations! Netlists match.\nLVS Total Run time 1.0 seconds\n")
        return ToolRun(tuple(cmd), 0, 0.1, log)

    monkeypatch.setattr(lvs, "run_tool", fake_run_tool)
    with pytest.raises(FlowError, match="no .lvsdb"):
        run_lvs(d / "TINY.gds", d / "TINY.cdl", TINY_CELL, tmp_path / "run")


# ------------------------------------------------------------- port order

def test_port_order_check(tmp_path):
    ok = tmp_path / "ok.cdl"
    ok.write_text(TINY_CDL)
    assert check_port_order(ok, TINY_CELL, TINY_PORTS) == []
    swapped = tmp_path / "sw.cdl"
    load_fault("swap_subckt_ports").apply(ok, swapped, TINY_CELL, "TOP", "BOT")
    assert len(check_port_order(swapped, TINY_CELL, TINY_PORTS)) == 1
    cont = tmp_path / "cont.sp"
    cont.write_text(".subckt TINY D G S\n+ B TOP BOT\n.ends\n")
    assert check_port_order(cont, TINY_CELL, TINY_PORTS) == []
    assert check_port_order(cont, "OTHER", TINY_PORTS) == [f"cont.sp: no .subckt OTHER"]


# ------------------------------------------------- kit deck on a drawn layout

@pytest.fixture
def tiny(tmp_path) -> Path:
    d = tmp_path / "tiny"
    d.mkdir()
    draw_tiny(d / "TINY.gds")
    (d / "TINY.cdl").write_text(TINY_CDL)
    (d / "TINY.spice").write_text(TINY_SPICE)
    return d


def _tiny_lvs(tiny: Path, cdl: Path, run: Path, gds: Path | None = None, spice: Path | None = None):
    return run_lvs(gds or tiny / "TINY.gds", cdl, TINY_CELL, run, ports=TINY_PORTS,
                   spice=spice or tiny / "TINY.spice")


def test_tiny_matches(tiny, tmp_path):
    rep = _tiny_lvs(tiny, tiny / "TINY.cdl", tmp_path / "run")
    assert rep.passed and rep.deck_match, rep.problems
    assert rep.counts["devices"] == 2


@pytest.mark.parametrize("factor,passes", [
    (1 + 1.1e-6, False), (1 - 1.1e-6, False),   # just past KLayout's relative 1e-6
    (1 + 0.9e-6, True), (1 - 0.9e-6, True),     # just inside it
])
def test_tiny_w_tolerance_is_relative_1e6(tiny, tmp_path, factor, passes):
    cdl = tmp_path / "w.cdl"
    load_fault("lvs_cdl_width").apply(tiny / "TINY.cdl", cdl, "MN1", factor)
    rep = _tiny_lvs(tiny, cdl, tmp_path / "run")
    assert rep.passed == passes, rep.problems[:3]
    assert rep.deck_match == passes


def test_tiny_short_fails(tiny, tmp_path):
    gds = tmp_path / "short.gds"
    metal, a, b, _ = load_fault("lvs_short").apply(tiny / "TINY.gds", gds, TINY_CELL)
    assert a != b
    rep = _tiny_lvs(tiny, tiny / "TINY.cdl", tmp_path / "run", gds=gds)
    assert not rep.passed and not rep.deck_match


def test_tiny_top_port_swap_fails_on_order_only(tiny, tmp_path):
    """KLayout matches top pins by name: the deck matches, the order check fails."""
    cdl = tmp_path / "sw.cdl"
    load_fault("swap_subckt_ports").apply(tiny / "TINY.cdl", cdl, TINY_CELL, "D", "S")
    rep = _tiny_lvs(tiny, cdl, tmp_path / "run")
    assert rep.deck_match and not rep.passed
    assert len(rep.problems) == 1 and "manifest order" in rep.problems[0]


# ------------------------------------------------ the generator's layout

def _unit_lvs(built: Path, run: Path, *, gds: Path | None = None, cdl: Path | None = None,
              spice: Path | None = None):
    return run_lvs(gds or built / "scpa_unit.gds", cdl or built / "scpa_unit.cdl", "scpa_unit", run,
                   ports=UNIT_PORTS, spice=spice or built / "scpa_unit.spice")


def _slice_ports(built: Path) -> list[str]:
    return [p["name"] for p in json.loads((built / "scpa_slice4.json").read_text())["ports"]]


def _slice_lvs(built: Path, run: Path, *, cdl: Path | None = None, spice: Path | None = None):
    return run_lvs(built / "scpa_slice4.gds", cdl or built / "scpa_slice4.cdl", "scpa_slice4", run,
                   ports=_slice_ports(built), spice=spice or built / "scpa_slice4.spice")


def test_generator_cells_match(built_slice4, tmp_path):
    u = _unit_lvs(built_slice4, tmp_path / "u")
    s = _slice_lvs(built_slice4, tmp_path / "s")
    assert u.passed, u.problems
    assert s.passed, s.problems
    assert s.circuits == {"scpa_slice4": "Match", "scpa_unit": "Match"}


@pytest.mark.parametrize("factor,passes", [(1 + 2e-6, False), (1 - 2e-6, False),
                                           (1 + 0.5e-6, True), (1 - 0.5e-6, True)])
def test_unit_w_tolerance(built_slice4, tmp_path, factor, passes):
    cdl = tmp_path / "w.cdl"
    load_fault("lvs_cdl_width").apply(built_slice4 / "scpa_unit.cdl", cdl, "MN", factor)
    rep = _unit_lvs(built_slice4, tmp_path / "run", cdl=cdl)
    assert rep.passed == passes, rep.problems[:3]


def test_subcell_port_swap_fails(built_slice4, tmp_path):
    cdl = tmp_path / "sub.cdl"
    load_fault("swap_subckt_ports").apply(built_slice4 / "scpa_slice4.cdl", cdl, "scpa_unit", "GP", "GN")
    rep = _slice_lvs(built_slice4, tmp_path / "run", cdl=cdl)
    assert not rep.passed and not rep.deck_match


@pytest.mark.parametrize("which", ["cdl", "spice"])
def test_top_port_swap_fails(built_slice4, tmp_path, which):
    src = built_slice4 / f"scpa_slice4.{which}"
    dst = tmp_path / f"top.{which}"
    load_fault("swap_subckt_ports").apply(src, dst, "scpa_slice4", "TOP_P", "TOP_N")
    rep = _slice_lvs(built_slice4, tmp_path / "run", **{which: dst})
    assert not rep.passed
    assert any("manifest order" in p for p in rep.problems)


def test_short_fails_lvs_only(built_slice4, tmp_path):
    gds = tmp_path / "short.gds"
    metal, a, b, box = load_fault("lvs_short").apply(built_slice4 / "scpa_unit.gds", gds, "scpa_unit")
    rep = _unit_lvs(built_slice4, tmp_path / "lvs", gds=gds)
    assert not rep.passed and not rep.deck_match
    # only its own step: the short copy is as DRC clean as the original
    base = run_drc(built_slice4 / "scpa_unit.gds", "scpa_unit", tmp_path / "drc_base")
    short = run_drc(gds, "scpa_unit", tmp_path / "drc_short")
    assert short.by_rule == base.by_rule
    assert short.errors == 0


def test_step_writes_report(design_copy, capsys):
    rc = lvs.step("slice4")
    rep = json.loads((design_copy / "lvs" / "report.json").read_text())
    out = capsys.readouterr().out
    assert rep["step"] == "lvs" and set(rep["cells"]) == {"scpa_unit", "scpa_slice4"}
    assert rc == 0 and rep["passed"] is True, {c: v["problems"] for c, v in rep["cells"].items()}
    assert "lvs: scpa_unit: match" in out


def test_step_one_cell_failing_fails_the_step(design_copy):
    cdl = design_copy / "scpa_unit.cdl"
    load_fault("lvs_cdl_width").apply(cdl, cdl, "MN", 1 + 2e-6)
    rc = lvs.step("slice4")
    rep = json.loads((design_copy / "lvs" / "report.json").read_text())
    assert rc == 1 and rep["passed"] is False
    assert rep["cells"]["scpa_unit"]["passed"] is False
    assert rep["cells"]["scpa_slice4"]["passed"] is True


def test_step_spice_top_line_swap_fails(design_copy):
    sp = design_copy / "scpa_slice4.spice"
    load_fault("swap_subckt_ports").apply(sp, sp, "scpa_slice4", "VDD", "VSS")
    assert lvs.step("slice4") == 1


def test_step_missing_cdl_is_error(design_copy):
    (design_copy / "scpa_unit.cdl").unlink()
    with pytest.raises(FlowError, match="missing"):
        lvs.step("slice4")
