"""Kit DRC wrapper: report parsing, run-folder checks, planted spacing faults, the step."""
from __future__ import annotations

import json
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from aster.paths import FlowError
from aster.signoff import ToolRun, drc
from aster.signoff.drc import (ANTENNA_SENTINELS, EXTRA_SENTINELS, MAIN_SENTINELS, count_lyrdb, parse_drc_run,
                               run_drc)
from aster.signoff.lvs import run_lvs

from conftest_signoff import (CASES, FIXTURES, SLICE_CELLS, TINY_CELL, UNIT_PORTS,  # noqa: F401
                              built_slice4, design_copy, draw_tiny, load_fault)

M1_B_NM = 180  # "SG13G2 Layout Rules, Rev. 0.4", 5.16 M1.b min. Metal1 space


# ------------------------------------------------------------ report parser

def _copy(case: str, tmp_path: Path, name: str | None = None) -> Path:
    dst = tmp_path / (name or case.replace(".lyrdb.xml", ".lyrdb"))
    shutil.copy(CASES / case, dst)
    return dst


def test_count_two_rules_and_nested_category(tmp_path):
    c = count_lyrdb(_copy("rdb_two_rules.lyrdb.xml", tmp_path))
    assert c.by_rule == {"M1.b": 2, "MIM.h": 1, "grp.sub": 1}
    assert c.errors == 4
    assert {"M1.a", "M1.b", "grp", "grp.sub"} <= c.categories


def test_count_real_merged_report():
    c = count_lyrdb(FIXTURES / "tiny_m1b_full.lyrdb.xml")
    assert c.by_rule == {"M1.b": 1}
    assert len(c.categories) == 893
    assert MAIN_SENTINELS <= c.categories and EXTRA_SENTINELS <= c.categories


@pytest.mark.parametrize("case", ["rdb_garbled.lyrdb.xml", "rdb_undeclared.lyrdb.xml",
                                  "rdb_wrong_root.lyrdb.xml", "rdb_no_items.lyrdb.xml"])
def test_bad_reports_are_errors(case, tmp_path):
    with pytest.raises(FlowError):
        count_lyrdb(_copy(case, tmp_path))


def test_missing_and_empty_reports_are_errors(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        count_lyrdb(tmp_path / "nothing.lyrdb")
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    with pytest.raises(FlowError, match="empty"):
        count_lyrdb(empty)


# ------------------------------------------------------- run-folder checks

def _run_folder(tmp_path: Path, *, verdict: str = "fail", report: str = "fixture",
                main_log: bool = True, extra_log: bool = True, antenna_log: bool = True) -> Path:
    """A run folder laid out as run_drc.py leaves it, for layout tiny.gds / cell TINY."""
    d = tmp_path / "run"
    d.mkdir()
    shutil.copy(CASES / f"drc_driver_{verdict}.log.txt", d / "run_drc.out")
    if main_log:
        shutil.copy(CASES / "drc_main.log.txt", d / "tiny_TINY_main.log")
    if extra_log:
        shutil.copy(CASES / "drc_maximal.log.txt", d / "tiny_TINY_sg13g2_maximal.log")
    if antenna_log:
        shutil.copy(CASES / "drc_antenna.log.txt", d / "tiny_TINY_antenna.log")
    full = d / "tiny_TINY_full.lyrdb"
    if report == "fixture":
        shutil.copy(FIXTURES / "tiny_m1b_full.lyrdb.xml", full)
    elif report == "clean":
        tree = ET.parse(FIXTURES / "tiny_m1b_full.lyrdb.xml")
        items = tree.getroot().find("items")
        for it in list(items):
            items.remove(it)
        tree.write(full, encoding="utf-8", xml_declaration=True)
    elif report == "garbled":
        full.write_bytes((FIXTURES / "tiny_m1b_full.lyrdb.xml").read_bytes()[:50000])
    elif report in ("main_only", "no_antenna"):
        # the report of a run whose extra-rules (or antenna) table is missing
        drop = EXTRA_SENTINELS if report == "main_only" else ANTENNA_SENTINELS
        tree = ET.parse(FIXTURES / "tiny_m1b_full.lyrdb.xml")
        cats = tree.getroot().find("categories")
        for c in list(cats):
            if c.findtext("name") in drop:
                cats.remove(c)
        tree.write(full, encoding="utf-8", xml_declaration=True)
    elif report == "none":
        pass
    return d


def _parse(d: Path):
    return parse_drc_run(d, "tiny", TINY_CELL, d / "run_drc.out")


def test_run_folder_with_violation_counts_it(tmp_path):
    merged, _ = _parse(_run_folder(tmp_path))
    assert merged.by_rule == {"M1.b": 1}


def test_run_folder_clean_passes(tmp_path):
    merged, _ = _parse(_run_folder(tmp_path, verdict="pass", report="clean"))
    assert merged.errors == 0


@pytest.mark.parametrize("kw,match", [
    (dict(report="none"), "no .lyrdb"),
    (dict(report="garbled"), "does not parse"),
    (dict(report="main_only"), "extra rules"),
    (dict(main_log=False), "table log missing"),
    (dict(extra_log=False), "table log missing"),
    (dict(report="no_antenna"), "antenna"),
    (dict(antenna_log=False), "table log missing"),
    # the driver says passed while the report holds an item
    (dict(verdict="pass"), "names violated rules|says passed"),
    # the driver names M1.b while the report is clean
    (dict(report="clean"), "names violated rules"),
])
def test_run_folder_faults_are_errors(tmp_path, kw, match):
    with pytest.raises(FlowError, match=match):
        _parse(_run_folder(tmp_path, **kw))


def test_driver_log_without_completion_line_is_error(tmp_path):
    d = _run_folder(tmp_path)
    log = d / "run_drc.out"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if "Total DRC Run time" not in l))
    with pytest.raises(FlowError, match="completion"):
        _parse(d)


def test_table_log_without_completion_line_is_error(tmp_path):
    d = _run_folder(tmp_path)
    (d / "tiny_TINY_sg13g2_maximal.log").write_text("# started, never finished\n")
    with pytest.raises(FlowError, match="completion"):
        _parse(d)


def test_merge_skip_message_is_error(tmp_path):
    d = _run_folder(tmp_path)
    with (d / "run_drc.out").open("a") as fh:
        fh.write("17-Dec-2026 07:27:39 | ERROR   | Error parsing 'x.lyrdb': no element found. Skipping.\n")
    with pytest.raises(FlowError, match="parse error"):
        _parse(d)


def test_missing_report_on_the_product_path(tmp_path, monkeypatch):
    """A run whose driver log is complete but that left no report is an error, not a pass."""
    gds = draw_tiny(tmp_path / "tiny.gds")

    def fake_run_tool(cmd, run_dir, log_name, **kw):
        log = Path(run_dir) / log_name
        shutil.copy(CASES / "drc_driver_pass.log.txt", log)
        shutil.copy(CASES / "drc_main.log.txt", Path(run_dir) / "tiny_TINY_main.log")
        shutil.copy(CASES / "drc_maximal.log.txt", Path(run_dir) / "tiny_TINY_sg13g2_maximal.log")
        shutil.copy(CASES / "drc_antenna.log.txt", Path(run_dir) / "tiny_TINY_antenna.log")
        return ToolRun(tuple(cmd), 0, 0.1, log)

    monkeypatch.setattr(drc, "run_tool", fake_run_tool)
    with pytest.raises(FlowError, match="no .lyrdb"):
        run_drc(gds, TINY_CELL, tmp_path / "run")


def test_missing_gds_is_error(tmp_path):
    with pytest.raises(FlowError):
        run_drc(tmp_path / "absent.gds", TINY_CELL, tmp_path / "run")


# -------------------------------------------- kit deck on a drawn layout

def test_tiny_layout_and_metal1_spacing_pair(tmp_path):
    """Drawn layout clean; a Metal1 rectangle 5 nm under M1.b fails, at M1.b passes."""
    gds = draw_tiny(tmp_path / "tiny.gds")
    base = run_drc(gds, TINY_CELL, tmp_path / "base")
    assert base.errors == 0, base.by_rule
    assert base.rules_checked == 893
    fault = load_fault("drc_metal1_spacing")
    for gap, expect in ((M1_B_NM - 5, {"M1.b": 1}), (M1_B_NM, {})):
        dst = tmp_path / f"tiny_m1_{gap}.gds"
        fault.apply(gds, dst, TINY_CELL, gap)
        rep = run_drc(dst, TINY_CELL, tmp_path / f"run_{gap}")
        assert {r: n for r, n in rep.by_rule.items() if n} == expect, gap


# ---------------------------------------------- the generator's layout

@pytest.fixture(scope="session")
def unit_base(built_slice4, tmp_path_factory):
    d = tmp_path_factory.mktemp("unit_base")
    return run_drc(built_slice4 / "scpa_unit.gds", "scpa_unit", d / "drc")


def test_generator_unit_cell_is_drc_clean(unit_base):
    assert unit_base.errors == 0, {r: n for r, n in unit_base.by_rule.items() if n}


def test_metal1_spacing_fault_fails_drc_only(built_slice4, unit_base, tmp_path):
    """5 nm under M1.b adds exactly one M1.b; at M1.b nothing changes; LVS still matches."""
    fault = load_fault("drc_metal1_spacing")
    gds = built_slice4 / "scpa_unit.gds"
    base = {r: n for r, n in unit_base.by_rule.items() if n}
    under = tmp_path / "unit_m1_under.gds"
    fault.apply(gds, under, "scpa_unit", M1_B_NM - 5)
    rep = run_drc(under, "scpa_unit", tmp_path / "drc_under")
    got = {r: n for r, n in rep.by_rule.items() if n}
    assert got == {**base, "M1.b": base.get("M1.b", 0) + 1}
    assert not rep.passed
    at = tmp_path / "unit_m1_at.gds"
    fault.apply(gds, at, "scpa_unit", M1_B_NM)
    rep_at = run_drc(at, "scpa_unit", tmp_path / "drc_at")
    assert {r: n for r, n in rep_at.by_rule.items() if n} == base
    # only its own step: the spacing copy still passes LVS
    lvs = run_lvs(under, built_slice4 / "scpa_unit.cdl", "scpa_unit", tmp_path / "lvs",
                  ports=UNIT_PORTS, spice=built_slice4 / "scpa_unit.spice")
    assert lvs.passed, lvs.problems


def test_step_writes_report(design_copy, capsys):
    rc = drc.step("slice4")
    out = capsys.readouterr().out
    rep = json.loads((design_copy / "drc" / "report.json").read_text())
    assert rep["step"] == "drc"
    # every cell of the build folder (the slice's and the library cells beside it)
    assert set(rep["cells"]) == {p.stem for p in design_copy.glob("*.json")} >= set(SLICE_CELLS)
    total = sum(c["errors"] for c in rep["cells"].values())
    assert rep["passed"] == (total == 0) and rc == (0 if total == 0 else 1)
    for cell, c in rep["cells"].items():
        assert c["errors"] == sum(c["by_rule"].values())
        assert c["kit_rules_checked"] == 893 and c["vmim_rules_checked"] == 8
        assert f"drc: {cell}: {c['errors']} errors" in out
    assert rep["passed"], {c: v["by_rule"] for c, v in rep["cells"].items()}


def test_step_one_cell_failing_fails_the_step(design_copy, capsys):
    """Unit cell with a spacing fault, slice untouched: the step fails on that cell alone."""
    fault = load_fault("drc_metal1_spacing")
    gds = design_copy / "scpa_unit.gds"
    fault.apply(gds, gds, "scpa_unit", M1_B_NM - 5)
    rc = drc.step("slice4")
    rep = json.loads((design_copy / "drc" / "report.json").read_text())
    assert rc == 1 and rep["passed"] is False
    assert rep["cells"]["scpa_unit"]["by_rule"].get("M1.b") == 1
    assert rep["cells"]["scpa_slice4"]["errors"] == 0


def test_step_missing_gds_is_error(design_copy):
    (design_copy / "scpa_unit.gds").unlink()
    with pytest.raises(FlowError, match="missing"):
        drc.step("slice4")


@pytest.mark.parametrize("devices", [None, {"cap_cmim": "1"}, {"cap_cmim": -1}, []])
def test_step_manifest_without_a_cap_cmim_count_is_error(design_copy, devices):
    """The Vmim check takes the number of MIM devices from the manifest: no guess."""
    path = design_copy / "scpa_unit.json"
    man = json.loads(path.read_text())
    if devices is None:
        del man["devices"]
    else:
        man["devices"] = devices
    path.write_text(json.dumps(man))
    with pytest.raises(FlowError, match="devices"):
        drc.step("slice4")
