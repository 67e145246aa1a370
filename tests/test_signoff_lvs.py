"""Kit LVS wrapper: .lvsdb reading, port-order checks, tolerance, planted faults, the step."""
from __future__ import annotations

import contextlib
import io
import json
import shutil
from functools import partial
from pathlib import Path

import klayout.db as kdb
import pytest

from aster.paths import FlowError
from aster.signoff import check_port_order, lvs
from aster.signoff.drc import run_drc
from aster.signoff.lvs import (KIT_DEVICES, deck_verdict, find_lvsdb, judge_lvsdb, kit_lvs_netlist,
                               log_entries, run_lvs)
from aster.signoff import ToolRun

from conftest_signoff import (CASES, FIXTURES, TINY_CDL, TINY_CELL, TINY_PORTS, TINY_SPICE,  # noqa: F401
                              UNIT_PORTS, built_slice4, design_copy, draw_tiny, drc_clean_subset,
                              kit_by_rule, load_fault, side_by_side, step_on_subset,
                              subset_copy)

TINYN_PORTS = ["D", "G", "S", "B"]
TINYN_CDL = CASES / "tinyn.cdl"


def _fixture(name: str, tmp_path: Path) -> Path:
    dst = tmp_path / name.replace(".lvsdb.txt", ".lvsdb")
    shutil.copy(FIXTURES / name, dst)
    return dst


# ---------------------------------------------------------- .lvsdb reading

def test_match_fixture_has_no_problems(tmp_path):
    problems, warnings, circuits, counts = judge_lvsdb(
        _fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS, TINYN_CDL)
    assert problems == [] and warnings == []
    assert circuits == {"TINYN": "Match"}
    assert counts["devices"] == 1 and counts["pins"] == 4 and counts["nets"] == 4


def test_w_mismatch_fixture_fails(tmp_path):
    problems, *_ = judge_lvsdb(_fixture("tinyn_w_mismatch.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS,
                               CASES / "tinyn_w_mismatch.cdl")
    assert "circuit TINYN: NoMatch" in problems
    assert problems[0] == "TINYN: device MN1 (sg13_lv_nmos): W 1 um in the layout, 1.000002 um in the CDL"
    assert not any(p.startswith("unmatched device") for p in problems)


def test_port_mismatch_entry_is_read_from_the_text(tmp_path):
    """The API pairs the renamed pin as a Match; the text entry and the name check catch it."""
    path = _fixture("tinyn_port_mismatch.lvsdb.txt", tmp_path)
    problems, *_ = judge_lvsdb(path, "TINYN", None, CASES / "tinyn_port_mismatch.cdl")
    assert problems == ["top pin 'B' (layout) matched to 'BB' (schematic)",
                        "lvsdb: Port mismatch 'B' vs. 'BB'"]


def test_manifest_ports_must_all_be_top_pins(tmp_path):
    problems, *_ = judge_lvsdb(_fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN",
                               TINYN_PORTS + ["X"], TINYN_CDL)
    assert any("are not the manifest ports" in p for p in problems)


class _LvsWithoutEachError(kdb.LayoutVsSchematic):
    """A LayoutVsSchematic as a KLayout without each_error (before 0.28.13) has it."""
    def __getattribute__(self, name):
        if name == "each_error":
            raise AttributeError(name)
        return super().__getattribute__(name)


class _LvsWithExtractionError(kdb.LayoutVsSchematic):
    """A LayoutVsSchematic whose layout extraction logged one error."""
    def read(self, path):
        super().read(path)
        e = kdb.LogEntryData()
        e.severity = kdb.LogEntryData.Error
        e.cell_name = "TINYN"
        e.message = "device terminal not connected"
        self.add_log_entry(e)


def test_klayout_without_each_error_is_error(tmp_path, monkeypatch):
    """The extraction-error check is required, never dropped on an older KLayout."""
    monkeypatch.setattr(lvs.kdb, "LayoutVsSchematic", _LvsWithoutEachError)
    with pytest.raises(FlowError, match="each_error"):
        judge_lvsdb(_fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS, TINYN_CDL)


def test_extraction_error_entry_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lvs.kdb, "LayoutVsSchematic", _LvsWithExtractionError)
    problems, *_ = judge_lvsdb(_fixture("tinyn_match.lvsdb.txt", tmp_path), "TINYN", TINYN_PORTS,
                               TINYN_CDL)
    assert problems == ["layout extraction: error: In cell TINYN: device terminal not connected"]


def test_log_entries_short_and_long_forms():
    short = "  L(\n   M(E B('Port mismatch \\'B\\' vs. \\'BB\\''))\n   M(W B('w'))\n  )"
    long = "log(\n entry(error description('Net A is not matching'))\n entry(info description('i'))\n)"
    assert log_entries(short) == [("error", "Port mismatch 'B' vs. 'BB'"), ("warning", "w")]
    assert log_entries(long) == [("error", "Net A is not matching"), ("info", "i")]


def test_missing_empty_garbled_lvsdb_are_errors(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        judge_lvsdb(tmp_path / "none.lvsdb", "TINYN", None, TINYN_CDL)
    empty = tmp_path / "empty.lvsdb"
    empty.write_text("")
    with pytest.raises(FlowError, match="empty"):
        judge_lvsdb(empty, "TINYN", None, TINYN_CDL)
    other = tmp_path / "other.lvsdb"
    other.write_text("#%l2n-klayout\n")
    with pytest.raises(FlowError, match="not a KLayout LVS database"):
        judge_lvsdb(other, "TINYN", None, TINYN_CDL)
    cut = tmp_path / "cut.lvsdb"
    text = (FIXTURES / "tinyn_match.lvsdb.txt").read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(FlowError):
        judge_lvsdb(cut, "TINYN", None, TINYN_CDL)
    nox = tmp_path / "noxref.lvsdb"
    nox.write_text(text[: text.rindex("\nZ(")] + "\n")
    with pytest.raises(FlowError, match="cross-reference"):
        judge_lvsdb(nox, "TINYN", None, TINYN_CDL)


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


TINY_W_CASES = [
    (1 + 1.1e-6, False), (1 - 1.1e-6, False),   # just past KLayout's relative 1e-6
    (1 + 0.9e-6, True), (1 - 0.9e-6, True),     # just inside it
]


@pytest.fixture(scope="module")
def tiny_w_runs(tmp_path_factory) -> dict:
    """{factor: LVS of TINY against its CDL with MN1's W scaled by factor}, run side by side."""
    d = tmp_path_factory.mktemp("tiny_w")
    draw_tiny(d / "TINY.gds")
    (d / "TINY.spice").write_text(TINY_SPICE)
    (d / "TINY.cdl").write_text(TINY_CDL)
    jobs = {}
    for i, (factor, _) in enumerate(TINY_W_CASES):
        cdl = d / f"w{i}.cdl"
        load_fault("lvs_cdl_width").apply(d / "TINY.cdl", cdl, "MN1", factor)
        jobs[factor] = partial(_tiny_lvs, d, cdl, d / f"run{i}")
    return side_by_side(jobs)


@pytest.mark.parametrize("factor,passes", TINY_W_CASES)
def test_tiny_w_tolerance_is_relative_1e6(tiny_w_runs, factor, passes):
    rep = tiny_w_runs[factor]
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
#
# The step runs here on copies holding a few cells (the unit, the gated cell
# that places it, the slice whose ngspice netlist the slice figures come
# from); `make check` runs the step over every cell of the design.

LVS_CELLS = ("scpa_unit", "scpa_cell", "scpa_slice4")


def _run_step(folder: Path):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = lvs.step("slice4")
    return rc, json.loads((folder / "lvs" / "report.json").read_text()), buf.getvalue()


@pytest.fixture(scope="session")
def clean_step(built_slice4, tmp_path_factory):
    """lvs.step on untouched copies of LVS_CELLS: (folder, exit code, report, output)."""
    folder, (rc, rep, out) = step_on_subset(tmp_path_factory, built_slice4, LVS_CELLS,
                                            _run_step, "lvs_clean")
    return folder, rc, rep, out


def _unit_lvs(built: Path, run: Path, *, gds: Path | None = None, cdl: Path | None = None,
              spice: Path | None = None):
    return run_lvs(gds or built / "scpa_unit.gds", cdl or built / "scpa_unit.cdl", "scpa_unit", run,
                   ports=UNIT_PORTS, spice=spice or built / "scpa_unit.spice")


def _slice_ports(built: Path) -> list[str]:
    return [p["name"] for p in json.loads((built / "scpa_slice4.json").read_text())["ports"]]


def _slice_lvs(built: Path, run: Path, *, cdl: Path | None = None, spice: Path | None = None):
    return run_lvs(built / "scpa_slice4.gds", cdl or built / "scpa_slice4.cdl", "scpa_slice4", run,
                   ports=_slice_ports(built), spice=spice or built / "scpa_slice4.spice")


def test_generator_cells_match(built_slice4, clean_step):
    """The unit, the gated cell and the slice match both netlists; the slice's
    runs pair the slice and every cell its manifest places under it."""
    _, _, rep, _ = clean_step
    every = {"scpa_slice4", *json.loads((built_slice4 / "scpa_slice4.json").read_text())["subcells"]}
    assert {"scpa_unit", "scpa_cell", "scpa_dec"} < every
    for cell in LVS_CELLS:
        for kind in ("cdl", "ngspice"):
            c = rep["cells"][cell][kind]
            assert c["passed"], (cell, kind, c["problems"])
    for kind in ("cdl", "ngspice"):
        assert rep["cells"]["scpa_slice4"][kind]["circuits"] == dict.fromkeys(sorted(every), "Match")
    assert set(rep["cells"]["scpa_cell"]["cdl"]["circuits"]) == (
        {"scpa_cell"} | set(json.loads((built_slice4 / "scpa_cell.json").read_text())["subcells"]))


UNIT_W_CASES = [(1 + 2e-6, False), (1 - 2e-6, False), (1 + 0.5e-6, True), (1 - 0.5e-6, True)]


@pytest.fixture(scope="module")
def unit_w_runs(built_slice4, tmp_path_factory) -> dict:
    """{factor: LVS of scpa_unit with MN's W scaled by factor in its CDL}, run side by side."""
    d = tmp_path_factory.mktemp("unit_w")
    jobs = {}
    for i, (factor, _) in enumerate(UNIT_W_CASES):
        cdl = d / f"w{i}.cdl"
        load_fault("lvs_cdl_width").apply(built_slice4 / "scpa_unit.cdl", cdl, "MN", factor)
        jobs[factor] = partial(_unit_lvs, built_slice4, d / f"run{i}", cdl=cdl)
    return side_by_side(jobs)


@pytest.mark.parametrize("factor,passes", UNIT_W_CASES)
def test_unit_w_tolerance(unit_w_runs, factor, passes):
    rep = unit_w_runs[factor]
    assert rep.passed == passes, rep.problems[:3]


@pytest.fixture(scope="module")
def slice_netlist_faults(built_slice4, tmp_path_factory) -> dict:
    """LVS of the slice's layout against copies of its netlists, each with one
    planted fault, run side by side; the tests below each read their own:
      sub_swap   GP and GN swapped on the scpa_unit .subckt line of the CDL
      top_cdl    TOP_P and TOP_N swapped on the slice's .subckt line of the CDL
      top_spice  the same on the ngspice netlist's line
      w_cdl      the unit's nMOS W scaled by 1 + 2e-6 in the CDL
      w_ngspice  the unit's nMOS W scaled by 1 - 2e-6 in the ngspice netlist
                 (converted for the kit deck, kind ngspice)."""
    d = tmp_path_factory.mktemp("slice_faults")
    cdl, sp = built_slice4 / "scpa_slice4.cdl", built_slice4 / "scpa_slice4.spice"
    swap, width = load_fault("swap_subckt_ports"), load_fault("lvs_cdl_width")
    swap.apply(cdl, d / "sub_swap.cdl", "scpa_unit", "GP", "GN")
    swap.apply(cdl, d / "top.cdl", "scpa_slice4", "TOP_P", "TOP_N")
    swap.apply(sp, d / "top.spice", "scpa_slice4", "TOP_P", "TOP_N")
    width.apply(cdl, d / "w.cdl", "MN", 1 + 2e-6, "scpa_unit")
    width.apply(sp, d / "w.spice", "XMN", 1 - 2e-6, "scpa_unit")
    conv = d / "w.ngspice.cdl"
    conv.write_text(kit_lvs_netlist((d / "w.spice").read_text()))
    return side_by_side({
        "sub_swap": partial(_slice_lvs, built_slice4, d / "run_sub_swap", cdl=d / "sub_swap.cdl"),
        "top_cdl": partial(_slice_lvs, built_slice4, d / "run_top_cdl", cdl=d / "top.cdl"),
        "top_spice": partial(_slice_lvs, built_slice4, d / "run_top_spice", spice=d / "top.spice"),
        "w_cdl": partial(_slice_lvs, built_slice4, d / "run_w_cdl", cdl=d / "w.cdl"),
        "w_ngspice": partial(run_lvs, built_slice4 / "scpa_slice4.gds", conv, "scpa_slice4",
                             d / "run_w_ngspice", ports=_slice_ports(built_slice4), kind="ngspice"),
    })


def test_subcell_port_swap_fails(slice_netlist_faults):
    """GP and GN swapped on the scpa_unit .subckt line of the slice CDL (two levels down)."""
    rep = slice_netlist_faults["sub_swap"]
    assert not rep.passed and not rep.deck_match


@pytest.mark.parametrize("which", ["cdl", "spice"])
def test_top_port_swap_fails(slice_netlist_faults, which):
    rep = slice_netlist_faults[f"top_{which}"]
    assert not rep.passed
    assert any("manifest order" in p for p in rep.problems)


@pytest.fixture(scope="module")
def unit_layout_faults(built_slice4, tmp_path_factory) -> dict:
    """A short and an open planted in copies of the unit's layout, each copy's
    LVS and DRC run side by side: {"short"|"open": {"gds", "lvs", "drc", "fault"}}."""
    d = tmp_path_factory.mktemp("unit_layout_faults")
    src = built_slice4 / "scpa_unit.gds"
    planted = {"short": load_fault("lvs_short").apply(src, d / "short.gds", "scpa_unit"),
               "open": load_fault("lvs_open").apply(src, d / "open.gds", "scpa_unit")}
    jobs = {}
    for name in planted:
        gds = d / f"{name}.gds"
        jobs[(name, "lvs")] = partial(_unit_lvs, built_slice4, d / f"lvs_{name}", gds=gds)
        jobs[(name, "drc")] = partial(run_drc, gds, "scpa_unit", d / f"drc_{name}")
    runs = side_by_side(jobs)
    return {name: {"gds": d / f"{name}.gds", "fault": planted[name],
                   "lvs": runs[(name, "lvs")], "drc": runs[(name, "drc")]} for name in planted}


def test_short_fails_lvs_only(built_slice4, unit_layout_faults, tmp_path_factory):
    metal, a, b, box = unit_layout_faults["short"]["fault"]
    assert a != b
    rep, short = unit_layout_faults["short"]["lvs"], unit_layout_faults["short"]["drc"]
    assert not rep.passed and not rep.deck_match
    # only its own step: the short copy is as DRC clean as the original (the
    # original's counts from the DRC tests' step run on an untouched copy)
    base_rep = drc_clean_subset(tmp_path_factory, built_slice4)[1]
    assert short.by_rule == kit_by_rule(base_rep, "scpa_unit")
    assert short.errors == 0


def test_step_writes_report(clean_step):
    folder, rc, rep, out = clean_step
    cells = {p.stem for p in folder.glob("*.json")}
    assert rep["step"] == "lvs" and set(rep["cells"]) == cells == set(LVS_CELLS)
    assert rc == 0 and rep["passed"] is True, rep["cells"]
    for cell, c in rep["cells"].items():
        assert c["passed"] is True
        for kind in ("cdl", "ngspice"):
            assert c[kind]["passed"] is True and c[kind]["problems"] == []
            assert c[kind]["seconds"] > 0
        assert f"lvs: {cell}: CDL match, ngspice match" in out
    assert sorted(rep["products"]) == sorted(f"{c}.{e}" for c in cells for e in ("gds", "cdl", "spice"))


def test_step_one_cell_failing_fails_the_step(subset_copy):
    folder = subset_copy("scpa_unit", "scpa_slice4")
    cdl = folder / "scpa_unit.cdl"
    load_fault("lvs_cdl_width").apply(cdl, cdl, "MN", 1 + 2e-6)
    rc, rep, _ = _run_step(folder)
    assert rc == 1 and rep["passed"] is False
    assert rep["cells"]["scpa_unit"]["passed"] is False
    assert rep["cells"]["scpa_unit"]["cdl"]["passed"] is False
    assert rep["cells"]["scpa_unit"]["ngspice"]["passed"] is True
    assert rep["cells"]["scpa_slice4"]["passed"] is True


def test_step_spice_top_line_swap_fails(subset_copy):
    folder = subset_copy("scpa_slice4")
    sp = folder / "scpa_slice4.spice"
    load_fault("swap_subckt_ports").apply(sp, sp, "scpa_slice4", "VDD", "VSS")
    rc, rep, _ = _run_step(folder)
    assert rc == 1
    top = rep["cells"]["scpa_slice4"]
    # the ngspice netlist's top line is checked in both runs (the CDL run
    # reads it for the port order too); the CDL itself is untouched
    assert top["passed"] is False
    for kind in ("cdl", "ngspice"):
        assert any("manifest order" in p for p in top[kind]["problems"]), top[kind]["problems"]


def test_step_missing_cdl_is_error(design_copy):
    (design_copy / "scpa_unit.cdl").unlink()
    with pytest.raises(FlowError, match="missing"):
        lvs.step("slice4")


# ------------------------------------ the ngspice netlist, held against the layout

def test_kit_lvs_netlist_converts_kit_devices():
    text = (".subckt unit A B VDD VSS\n"
            "XMN BOT A VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8\n"
            "XMP BOT A VDD VDD sg13_lv_pmos w=80u\n+ l=0.13u ng=16  $ continued\n"
            "XCMIM B BOT cap_cmim w=18.205u l=18.205u\n"
            "XR1 A B VSS rppd w=0.5u l=2u\n"
            ".ends unit\n"
            ".subckt top A B VDD VSS\nX0 A B VDD VSS unit\n.ends top\n.end\n")
    got = [l for l in kit_lvs_netlist(text).splitlines() if not l.startswith("*")]
    assert got == [".subckt unit A B VDD VSS",
                   "MXMN BOT A VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8",
                   "MXMP BOT A VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16",
                   "CXCMIM B BOT cap_cmim w=18.205u l=18.205u",
                   "RXR1 A B VSS rppd w=0.5u l=2u",
                   ".ends unit",
                   ".subckt top A B VDD VSS", "X0 A B VDD VSS unit", ".ends top", ".end"]


@pytest.mark.parametrize("line,match", [
    ("XQ1 C B E npn13G2 le=1u", "npn13G2"),                     # a model it does not know
    ("XU1 A B unit_typo", "unit_typo"),                         # a sub-circuit not in the file
    ("XMN D G S sg13_lv_nmos w=1u l=0.13u", "3 nodes"),         # a kit device with a node missing
    ("XC1 A B C cap_cmim w=1u l=1u", "3 nodes"),
    ("XMN D G S B", "neither a .subckt"),
])
def test_kit_lvs_netlist_rejects_what_it_cannot_convert(line, match):
    text = f".subckt t A B C D G S E\n{line}\n.ends t\n"
    with pytest.raises(FlowError, match=match):
        kit_lvs_netlist(text)


@pytest.mark.parametrize("line", [".include models.lib", ".param w=1u", ".lib x.lib tt"])
def test_kit_lvs_netlist_rejects_control_lines(line):
    with pytest.raises(FlowError, match="control line"):
        kit_lvs_netlist(f"{line}\n.subckt t A\n.ends t\n")


def test_kit_device_table_against_the_kit_models():
    """Each known kit device has as many nodes as its .subckt in the kit's ngspice models."""
    from aster.paths import pdk_root
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    found = {}
    for lib in sorted(models.glob("*_mod.lib")):
        for name, ports in subckt_ports_lenient(lib.read_text(errors="replace")).items():
            found.setdefault(name, len(ports))
    for model, (letter, nodes) in KIT_DEVICES.items():
        assert found.get(model) == nodes, model
        assert letter in "MCR"


def subckt_ports_lenient(text: str) -> dict[str, list[str]]:
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok[:1] and tok[0].lower() == ".subckt" and len(tok) > 1:
            out.setdefault(tok[1], [t for t in tok[2:] if "=" not in t and t.lower() != "params:"])
    return out


def test_tiny_ngspice_netlist_matches(tiny, tmp_path):
    conv = tmp_path / "tiny.kit.cdl"
    conv.write_text(kit_lvs_netlist(TINY_SPICE))
    rep = run_lvs(tiny / "TINY.gds", conv, TINY_CELL, tmp_path / "run", ports=TINY_PORTS,
                  kind="ngspice")
    assert rep.passed, rep.problems
    assert rep.kind == "ngspice" and rep.counts["devices"] == 2


def test_step_ngspice_unit_gate_swap_fails(subset_copy):
    """GP and GN swapped on the scpa_unit .subckt line of the ngspice netlists the
    figures come from (the slice's, and the gated cell's of the driver bench):
    their CDLs still match, their ngspice netlists do not, and the step fails;
    the unit's own netlists are untouched and match."""
    folder = subset_copy(*LVS_CELLS)
    for parent in ("scpa_cell", "scpa_slice4"):
        sp = folder / f"{parent}.spice"
        load_fault("swap_subckt_ports").apply(sp, sp, "scpa_unit", "GP", "GN")
    rc, rep, out = _run_step(folder)
    assert rc == 1 and rep["passed"] is False
    for parent in ("scpa_cell", "scpa_slice4"):
        c = rep["cells"][parent]
        assert c["cdl"]["passed"] is True and c["ngspice"]["passed"] is False
        assert c["passed"] is False
        assert f"lvs: {parent}: CDL match, ngspice MISMATCH" in out
    assert rep["cells"]["scpa_unit"]["passed"] is True


def test_step_unconvertible_ngspice_netlist_is_error(design_copy):
    sp = design_copy / "scpa_unit.spice"
    sp.write_text(sp.read_text().replace("sg13_lv_nmos", "sg13_lv_nmos_typo"))
    with pytest.raises(FlowError, match="sg13_lv_nmos_typo"):
        lvs.step("slice4")


# ------------------------------------------------------------ gate fingers

def test_fingers_of_the_fixture(tmp_path):
    """The layout's one-finger nMOS against ng=1 (no ng=), ng=2 and a netlist without it."""
    path = _fixture("tinyn_match.lvsdb.txt", tmp_path)
    two = tmp_path / "ng2.cdl"
    two.write_text(TINYN_CDL.read_text().replace("l=0.13u", "l=0.13u ng=2"))
    problems, *_ = judge_lvsdb(path, "TINYN", TINYN_PORTS, two)
    assert problems == ["TINYN: device MN1 (sg13_lv_nmos): 1 gate finger in the layout, "
                        "ng=2 in the CDL"]
    none = tmp_path / "none.cdl"
    none.write_text(TINYN_CDL.read_text().replace("MN1 D G S B", "MN1 D G S VSS"))
    with pytest.raises(FlowError, match="no line of .subckt TINYN"):
        judge_lvsdb(path, "TINYN", TINYN_PORTS, none)
    half = tmp_path / "half.cdl"
    half.write_text(TINYN_CDL.read_text().replace("l=0.13u", "l=0.13u ng=1.5"))
    with pytest.raises(FlowError, match="ng="):
        judge_lvsdb(path, "TINYN", TINYN_PORTS, half)


FINGER_KINDS = [("cdl", "MN"), ("ngspice", "XMN")]
FINGER_NG = [4, 16]


@pytest.fixture(scope="module")
def unit_finger_runs(built_slice4, tmp_path_factory) -> dict:
    """{(kind, ng): LVS of scpa_unit against a netlist whose nMOS has ng fingers
    at the same total W}, run side by side."""
    d = tmp_path_factory.mktemp("unit_fingers")
    jobs = {}
    for kind, device in FINGER_KINDS:
        for ng in FINGER_NG:
            src = built_slice4 / f"scpa_unit.{'cdl' if kind == 'cdl' else 'spice'}"
            bad = d / f"{kind}{ng}_{src.name}"
            load_fault("lvs_fingers").apply(src, bad, device, ng)
            netlist = bad
            if kind == "ngspice":
                netlist = d / f"unit{ng}.ngspice.cdl"
                netlist.write_text(kit_lvs_netlist(bad.read_text()))
            jobs[(kind, ng)] = partial(run_lvs, built_slice4 / "scpa_unit.gds", netlist, "scpa_unit",
                                       d / f"run_{kind}{ng}", ports=UNIT_PORTS, kind=kind)
    return side_by_side(jobs)


@pytest.mark.parametrize("kind,device", FINGER_KINDS)
@pytest.mark.parametrize("ng", FINGER_NG)
def test_unit_finger_count_fault_fails(unit_finger_runs, kind, device, ng):
    """ng=8 of the nMOS changed at the same total W: the kit deck still matches
    (it keeps no finger count of the schematic); the finger check fails."""
    rep = unit_finger_runs[(kind, ng)]
    assert rep.deck_match and not rep.passed
    assert rep.problems == (f"scpa_unit: device {device} (sg13_lv_nmos): 8 gate fingers in the "
                            f"layout, ng={ng} in the {'CDL' if kind == 'cdl' else 'ngspice netlist'}",)


def test_unit_fingers_match_both_netlists(clean_step):
    """The clean step's runs of the unit: fingers of the layout against each netlist."""
    _, _, rep, _ = clean_step
    for kind in ("cdl", "ngspice"):
        c = rep["cells"]["scpa_unit"][kind]
        assert c["passed"], c["problems"]
        x = "" if kind == "cdl" else "X"
        assert c["fingers"] == {f"scpa_unit/{x}MN": [8, 8], f"scpa_unit/{x}MP": [16, 16]}


# ---------------------------------------------------------------- an open

def test_open_fails_lvs_and_keeps_drc(built_slice4, unit_layout_faults, tmp_path, tmp_path_factory):
    """One via array deleted so one net is opened: LVS fails, DRC counts stay the original's."""
    from aster.signoff.vmim import run_vmim
    via, n, box = unit_layout_faults["open"]["fault"]
    assert n > 0
    gds = unit_layout_faults["open"]["gds"]
    rep, opened = unit_layout_faults["open"]["lvs"], unit_layout_faults["open"]["drc"]
    assert not rep.passed and not rep.deck_match
    # the original's DRC counts: the DRC tests' step run on an untouched copy
    base_rep = drc_clean_subset(tmp_path_factory, built_slice4)[1]
    assert opened.by_rule == kit_by_rule(base_rep, "scpa_unit")
    assert opened.errors == 0
    assert opened.rules_checked == base_rep["cells"]["scpa_unit"]["kit_rules_checked"]
    vm_base = run_vmim(built_slice4 / "scpa_unit.gds", "scpa_unit", tmp_path / "vm_base", cap_cmim=1)
    vm_open = run_vmim(gds, "scpa_unit", tmp_path / "vm_open", cap_cmim=1)
    assert vm_open.by_rule == vm_base.by_rule and vm_open.errors == 0


# ------------------------------------------------ a sub-cell that mismatches

def test_subcell_w_fault_names_cell_device_and_parameter(slice_netlist_faults):
    """The unit cell's nMOS W scaled by 1 + 2e-6 inside the slice CDL (the unit
    sits in the gated cell, the gated cell in the slice): the problems name the
    cell, the device and W, and the top is said to be not compared (no
    complaint about empty top pin lists)."""
    rep = slice_netlist_faults["w_cdl"]
    assert not rep.passed and not rep.deck_match
    assert rep.problems[0] == ("scpa_unit: device MN (sg13_lv_nmos): W 32 um in the layout, "
                               "32.000064 um in the CDL")
    assert rep.circuits["scpa_unit"] == "NoMatch"
    assert rep.circuits["scpa_cell"] == rep.circuits["scpa_slice4"] == "Skipped"
    assert ("top cell scpa_slice4 not compared: its sub-cell scpa_unit did not match "
            "(not compared either: scpa_cell)" in rep.problems), rep.problems
    assert not any("top pins of the" in p for p in rep.problems), rep.problems
    assert not any(p.startswith("unmatched device") for p in rep.problems), rep.problems


def test_subcell_w_fault_in_the_ngspice_netlist_names_the_x_device(slice_netlist_faults):
    rep = slice_netlist_faults["w_ngspice"]
    assert rep.problems[0] == ("scpa_unit: device XMN (sg13_lv_nmos): W 32 um in the layout, "
                               "31.999936 um in the ngspice netlist")


def test_device_without_counterpart_is_named(tiny, tmp_path):
    cdl = tmp_path / "extra.cdl"
    cdl.write_text(TINY_CDL.replace(".ends TINY", "MN2 TOP G S B sg13_lv_nmos w=2u l=0.13u\n.ends TINY"))
    rep = _tiny_lvs(tiny, cdl, tmp_path / "run")
    assert not rep.passed
    assert rep.problems[:2] == (
        "TINY: device MN1 (sg13_lv_nmos): paired with layout device $1; no compared parameter "
        "differs: its connections do",
        "TINY: device MN2 (sg13_lv_nmos) of the CDL has no counterpart in the layout"), rep.problems
