"""Kit LVS wrapper: .lvsdb reading, port-order checks, tolerance, planted faults, the step."""
from __future__ import annotations

import json
import shutil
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
                              UNIT_PORTS, built_slice4, design_copy, draw_tiny, load_fault)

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
    cells = {p.stem for p in design_copy.glob("*.json")}
    assert rep["step"] == "lvs" and set(rep["cells"]) == cells >= {"scpa_unit", "scpa_slice4"}
    assert rc == 0 and rep["passed"] is True, rep["cells"]
    for cell, c in rep["cells"].items():
        assert c["passed"] is True
        for kind in ("cdl", "ngspice"):
            assert c[kind]["passed"] is True and c[kind]["problems"] == []
            assert c[kind]["seconds"] > 0
        assert f"lvs: {cell}: CDL match, ngspice match" in out


def test_step_one_cell_failing_fails_the_step(design_copy):
    cdl = design_copy / "scpa_unit.cdl"
    load_fault("lvs_cdl_width").apply(cdl, cdl, "MN", 1 + 2e-6)
    rc = lvs.step("slice4")
    rep = json.loads((design_copy / "lvs" / "report.json").read_text())
    assert rc == 1 and rep["passed"] is False
    assert rep["cells"]["scpa_unit"]["passed"] is False
    assert rep["cells"]["scpa_unit"]["cdl"]["passed"] is False
    assert rep["cells"]["scpa_unit"]["ngspice"]["passed"] is True
    assert rep["cells"]["scpa_slice4"]["passed"] is True


def test_step_spice_top_line_swap_fails(design_copy):
    sp = design_copy / "scpa_slice4.spice"
    load_fault("swap_subckt_ports").apply(sp, sp, "scpa_slice4", "VDD", "VSS")
    assert lvs.step("slice4") == 1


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


def test_step_ngspice_unit_gate_swap_fails(design_copy, capsys):
    """GP and GN swapped on the scpa_unit .subckt line of the slice's ngspice netlist:
    the CDL still matches, the ngspice netlist does not, and the step fails."""
    sp = design_copy / "scpa_slice4.spice"
    load_fault("swap_subckt_ports").apply(sp, sp, "scpa_unit", "GP", "GN")
    rc = lvs.step("slice4")
    out = capsys.readouterr().out
    rep = json.loads((design_copy / "lvs" / "report.json").read_text())
    assert rc == 1 and rep["passed"] is False
    top = rep["cells"]["scpa_slice4"]
    assert top["cdl"]["passed"] is True and top["ngspice"]["passed"] is False
    assert top["passed"] is False
    assert rep["cells"]["scpa_unit"]["passed"] is True
    assert "lvs: scpa_slice4: CDL match, ngspice MISMATCH" in out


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


@pytest.mark.parametrize("kind,device", [("cdl", "MN"), ("ngspice", "XMN")])
@pytest.mark.parametrize("ng", [4, 16])
def test_unit_finger_count_fault_fails(built_slice4, tmp_path, kind, device, ng):
    """ng=8 of the nMOS changed at the same total W: the kit deck still matches
    (it keeps no finger count of the schematic); the finger check fails."""
    src = built_slice4 / f"scpa_unit.{'cdl' if kind == 'cdl' else 'spice'}"
    bad = tmp_path / src.name
    load_fault("lvs_fingers").apply(src, bad, device, ng)
    netlist = bad
    if kind == "ngspice":
        netlist = tmp_path / "unit.ngspice.cdl"
        netlist.write_text(kit_lvs_netlist(bad.read_text()))
    rep = run_lvs(built_slice4 / "scpa_unit.gds", netlist, "scpa_unit", tmp_path / "run",
                  ports=UNIT_PORTS, kind=kind)
    assert rep.deck_match and not rep.passed
    assert rep.problems == (f"scpa_unit: device {device} (sg13_lv_nmos): 8 gate fingers in the "
                            f"layout, ng={ng} in the {'CDL' if kind == 'cdl' else 'ngspice netlist'}",)


def test_unit_fingers_match_both_netlists(built_slice4, tmp_path):
    conv = tmp_path / "unit.ngspice.cdl"
    conv.write_text(kit_lvs_netlist((built_slice4 / "scpa_unit.spice").read_text()))
    for kind, netlist in (("cdl", built_slice4 / "scpa_unit.cdl"), ("ngspice", conv)):
        rep = run_lvs(built_slice4 / "scpa_unit.gds", netlist, "scpa_unit", tmp_path / kind,
                      ports=UNIT_PORTS, kind=kind)
        assert rep.passed, rep.problems
        x = "" if kind == "cdl" else "X"
        assert rep.fingers == {f"scpa_unit/{x}MN": [8, 8], f"scpa_unit/{x}MP": [16, 16]}


# ---------------------------------------------------------------- an open

def test_open_fails_lvs_and_keeps_drc(built_slice4, tmp_path):
    """One via array deleted so one net is opened: LVS fails, DRC counts stay the original's."""
    from aster.signoff.vmim import run_vmim
    gds = tmp_path / "open.gds"
    via, n, box = load_fault("lvs_open").apply(built_slice4 / "scpa_unit.gds", gds, "scpa_unit")
    assert n > 0
    rep = _unit_lvs(built_slice4, tmp_path / "lvs", gds=gds)
    assert not rep.passed and not rep.deck_match
    base = run_drc(built_slice4 / "scpa_unit.gds", "scpa_unit", tmp_path / "drc_base")
    opened = run_drc(gds, "scpa_unit", tmp_path / "drc_open")
    assert opened.by_rule == base.by_rule
    assert opened.errors == 0 and opened.rules_checked == base.rules_checked
    vm_base = run_vmim(built_slice4 / "scpa_unit.gds", "scpa_unit", tmp_path / "vm_base", cap_cmim=1)
    vm_open = run_vmim(gds, "scpa_unit", tmp_path / "vm_open", cap_cmim=1)
    assert vm_open.by_rule == vm_base.by_rule and vm_open.errors == 0


# ------------------------------------------------ a sub-cell that mismatches

def test_subcell_w_fault_names_cell_device_and_parameter(built_slice4, tmp_path):
    """The unit cell's nMOS W scaled by 1 + 2e-6 inside the slice CDL: the problems
    name the cell, the device and W, and the top is said to be not compared
    (no complaint about empty top pin lists)."""
    cdl = tmp_path / "w.cdl"
    load_fault("lvs_cdl_width").apply(built_slice4 / "scpa_slice4.cdl", cdl, "MN", 1 + 2e-6)
    rep = _slice_lvs(built_slice4, tmp_path / "run", cdl=cdl)
    assert not rep.passed and not rep.deck_match
    assert rep.problems[0] == ("scpa_unit: device MN (sg13_lv_nmos): W 32 um in the layout, "
                               "32.000064 um in the CDL")
    assert ("top cell scpa_slice4 not compared: its sub-cell scpa_unit did not match"
            in rep.problems)
    assert not any("top pins of the" in p for p in rep.problems), rep.problems
    assert not any(p.startswith("unmatched device") for p in rep.problems), rep.problems


def test_subcell_w_fault_in_the_ngspice_netlist_names_the_x_device(built_slice4, tmp_path):
    sp = tmp_path / "w.spice"
    load_fault("lvs_cdl_width").apply(built_slice4 / "scpa_slice4.spice", sp, "XMN", 1 - 2e-6)
    conv = tmp_path / "w.ngspice.cdl"
    conv.write_text(kit_lvs_netlist(sp.read_text()))
    rep = run_lvs(built_slice4 / "scpa_slice4.gds", conv, "scpa_slice4", tmp_path / "run",
                  ports=_slice_ports(built_slice4), kind="ngspice")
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
