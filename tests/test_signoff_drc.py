"""Kit DRC wrapper: report parsing, run-folder checks, planted spacing faults, the step."""
from __future__ import annotations

import contextlib
import io
import json
import shutil
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from aster.paths import FlowError
from aster.signoff import HEAVY_SLOTS, ToolRun, drc
from aster.signoff.drc import (ANTENNA_SENTINELS, EXTRA_SENTINELS, MAIN_SENTINELS, count_lyrdb, parse_drc_run,
                               run_drc)
from aster.signoff.lvs import run_lvs

from conftest_signoff import (CASES, FIXTURES, TINY_CELL, UNIT_PORTS,  # noqa: F401
                              built_slice4, design_copy, draw_tiny, drc_clean_subset, kit_by_rule,
                              load_fault, small_leaf, step_on_subset)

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
    fault = load_fault("drc_metal1_spacing")
    cases = {"base": (gds, {})}
    for gap, expect in ((M1_B_NM - 5, {"M1.b": 1}), (M1_B_NM, {})):
        dst = tmp_path / f"tiny_m1_{gap}.gds"
        fault.apply(gds, dst, TINY_CELL, gap)
        cases[gap] = (dst, expect)
    # the three runs side by side (they take heavy-job slots, HEAVY_SLOTS at once)
    with ThreadPoolExecutor(max_workers=HEAVY_SLOTS) as pool:
        futures = {k: pool.submit(run_drc, g, TINY_CELL, tmp_path / f"run_{k}")
                   for k, (g, _) in cases.items()}
        reps = {k: f.result() for k, f in futures.items()}
    assert reps["base"].rules_checked == 893
    for k, (_, expect) in cases.items():
        assert {r: n for r, n in reps[k].by_rule.items() if n} == expect, k


# ---------------------------------------------- the generator's layout
#
# The step runs here on a copy holding two cells only: scpa_unit (the switch
# and its MIM capacitor) and the smallest standard cell (no MIM device), so
# that each planted fault costs one DRC run of a small cell; `make check`
# runs the step over every cell of the design.

@pytest.fixture(scope="session")
def clean_step(built_slice4, tmp_path_factory):
    """(folder, report, leaf cell, exit code, output) of drc.step on untouched
    copies of the two cells (shared with the LVS tests' DRC baseline)."""
    return drc_clean_subset(tmp_path_factory, built_slice4)


@pytest.fixture(scope="session")
def fault_step(built_slice4, tmp_path_factory):
    """drc.step on copies of the two cells with a Metal1 rectangle planted in
    each: 5 nm under M1.b in scpa_unit, at exactly M1.b in the standard cell.
    (folder, report, leaf cell, printed output); one DRC run a cell."""
    leaf = small_leaf(built_slice4)
    fault = load_fault("drc_metal1_spacing")

    def run(folder: Path):
        fault.apply(folder / "scpa_unit.gds", folder / "scpa_unit.gds", "scpa_unit", M1_B_NM - 5)
        fault.apply(folder / f"{leaf}.gds", folder / f"{leaf}.gds", leaf, M1_B_NM)
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = drc.step("slice4")
        rep = json.loads((folder / "drc" / "report.json").read_text())
        return rc, rep, buf.getvalue()

    folder, (rc, rep, out) = step_on_subset(tmp_path_factory, built_slice4, ("scpa_unit", leaf),
                                            run, "drc_fault")
    return folder, rc, rep, leaf, out


def test_generator_unit_cell_is_drc_clean(clean_step):
    rep = clean_step[1]
    unit = rep["cells"]["scpa_unit"]
    assert unit["errors"] == 0 and unit["kit_rules_checked"] == 893, unit["by_rule"]


def test_metal1_spacing_fault_fails_drc_only(built_slice4, clean_step, fault_step, tmp_path):
    """5 nm under M1.b adds exactly one M1.b to the unit cell; at M1.b (in the
    standard cell) nothing changes; the unit with the fault still passes LVS."""
    base_rep = clean_step[1]
    folder, _, rep, leaf, _ = fault_step
    base = {r: n for r, n in kit_by_rule(base_rep, "scpa_unit").items() if n}
    got = {r: n for r, n in kit_by_rule(rep, "scpa_unit").items() if n}
    assert got == {**base, "M1.b": base.get("M1.b", 0) + 1}
    assert rep["cells"]["scpa_unit"]["by_rule"] == got       # the Vmim check adds nothing
    leaf_base = {r: n for r, n in kit_by_rule(base_rep, leaf).items() if n}
    assert {r: n for r, n in kit_by_rule(rep, leaf).items() if n} == leaf_base == {}
    # only its own step: the spacing copy still passes LVS
    lvs = run_lvs(folder / "scpa_unit.gds", built_slice4 / "scpa_unit.cdl", "scpa_unit",
                  tmp_path / "lvs", ports=UNIT_PORTS, spice=built_slice4 / "scpa_unit.spice")
    assert lvs.passed, lvs.problems


def test_step_writes_report(clean_step):
    folder, rep, leaf, rc, out = clean_step
    assert rep["step"] == "drc"
    # every cell of the build folder (here the unit and one standard cell)
    assert set(rep["cells"]) == {p.stem for p in folder.glob("*.json")} == {"scpa_unit", leaf}
    total = sum(c["errors"] for c in rep["cells"].values())
    assert rep["passed"] == (total == 0) and rc == (0 if total == 0 else 1)
    for cell, c in rep["cells"].items():
        assert c["errors"] == sum(c["by_rule"].values())
        assert c["kit_rules_checked"] == 893 and c["vmim_rules_checked"] == 8
        assert f"drc: {cell}: {c['errors']} errors" in out
    # the standard cell holds no MIM device: its Vmim check expects no Vmim
    assert rep["cells"][leaf]["notes"][0] == "no MIM device in this cell: 0 Vmim expected"
    assert rep["passed"], {c: v["by_rule"] for c, v in rep["cells"].items()}
    assert sorted(rep["products"]) == sorted(f"{c}.gds" for c in rep["cells"])


def test_step_one_cell_failing_fails_the_step(fault_step):
    """Unit cell with a spacing fault, the other cell clean: the step fails on that cell alone."""
    _, rc, rep, leaf, out = fault_step
    assert rc == 1 and rep["passed"] is False
    assert rep["cells"]["scpa_unit"]["by_rule"].get("M1.b") == 1
    assert rep["cells"][leaf]["errors"] == 0
    assert "drc: FAILED: 1 errors in 2 cells" in out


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


# ---------------------------------------------- a crashed KLayout run

def test_klayout_crash_line_is_read(tmp_path):
    log = tmp_path / "run_drc.out"
    log.write_text("...\nERROR: Signal number: 11\n/usr/lib/klayout/libklayout_lay.so.0 +0x2c9d27\n")
    assert drc.klayout_crash(log) == "ERROR: Signal number: 11"
    log.write_text("Total DRC Run time 3.2 seconds\n")
    assert drc.klayout_crash(log) is None
    assert drc.klayout_crash(tmp_path / "absent.out") is None


def _crashing_run_tool(real, crashes: int):
    """run_tool that lets `crashes` runs 'crash' (their log replaced by a
    KLayout crash, as a run killed on a signal leaves it) before running
    the real tool."""
    calls = {"n": 0}

    def fake(cmd, run_dir, log_name, **kw):
        calls["n"] += 1
        if calls["n"] <= crashes:
            log = Path(run_dir) / log_name
            log.write_text("Memory Usage (383292K) : Read in polygons from layers.\n"
                           "ERROR: Signal number: 11\n")
            return ToolRun(tuple(cmd), 1, 0.1, log)
        return real(cmd, run_dir, log_name, **kw)
    return fake, calls


def test_a_crashed_run_is_run_once_more_and_said(tmp_path, monkeypatch):
    """One crash: the step runs the deck again in a fresh folder and says so
    in the notes; the verdict is the second, complete run's."""
    gds = draw_tiny(tmp_path / "tiny.gds")
    fake, calls = _crashing_run_tool(drc.run_tool, 1)
    monkeypatch.setattr(drc, "run_tool", fake)
    rep = run_drc(gds, TINY_CELL, tmp_path / "run")
    assert calls["n"] == 2
    assert rep.rules_checked == 893 and rep.errors == 0
    assert any("first run crashed (ERROR: Signal number: 11)" in n for n in rep.notes)
    assert (tmp_path / "run" / "crashed_run_drc.out").is_file()


def test_two_crashes_fail(tmp_path, monkeypatch):
    gds = draw_tiny(tmp_path / "tiny.gds")
    fake, calls = _crashing_run_tool(drc.run_tool, 2)
    monkeypatch.setattr(drc, "run_tool", fake)
    with pytest.raises(FlowError, match="completion line"):
        run_drc(gds, TINY_CELL, tmp_path / "run")
    assert calls["n"] == 2
