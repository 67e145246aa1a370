"""Extraction: SPICE reader, device-count rule, planted faults, kpex run and the step."""
from __future__ import annotations

import contextlib
import io
import json
import re
from collections import Counter
from pathlib import Path

import pytest

from aster.paths import REPO, FlowError
from aster.signoff import ToolRun, pex
from aster.signoff.pex import check_extracted, compare_devices, load_test, run_pex
from aster.spice import (DeviceTally, flat_device_nets, flat_tally, parasitic_only_nodes,
                                 parse_netlist, read_netlist, spice_number)

from conftest_signoff import (CASES, FIXTURES, TINY_CELL, TINY_PORTS, built_slice4,  # noqa: F401
                              design_copy, load_fault, step_on_subset, subset_copy, write_tiny_design)


# ------------------------------------------------------------ SPICE reader

@pytest.mark.parametrize("tok,val", [("4u", 4e-6), ("1.3e-07", 1.3e-7), ("0.5f", 0.5e-15),
                                     ("2MEG", 2e6), ("3m", 3e-3), ("18.205u", 18.205e-6),
                                     ("1.25fF", 1.25e-15), ("7", 7.0)])
def test_spice_number(tok, val):
    assert spice_number(tok) == pytest.approx(val, rel=1e-12)


@pytest.mark.parametrize("bad", ["u4", "abc", "", "1..2"])
def test_spice_number_rejects(bad):
    with pytest.raises(FlowError):
        spice_number(bad)


def test_flat_tally_of_two_level_netlist():
    subs = read_netlist(CASES / "spice_hier.sp")
    assert subs["unit"].ports == ["A", "B", "VDD", "VSS"]
    tally, para = flat_tally(subs, "top")
    assert para == {}
    n, p, c = tally["sg13_lv_nmos"], tally["sg13_lv_pmos"], tally["cap_cmim"]
    assert (n.instances, n.fingers, n.w_total_nm) == (2, 16, 64000)
    assert n.finger_wl == Counter({(4000.0, 130): 16})
    assert (p.instances, p.fingers, p.w_total_nm) == (2, 32, 160000)
    assert p.finger_wl == Counter({(5000.0, 130): 32})
    assert (c.instances, c.fingers) == (2, 2)
    nets = flat_device_nets(subs, "top")
    assert nets == {"IN0", "IN1", "VDD", "VSS", "X0/OUT", "X1/OUT"}


@pytest.mark.parametrize("text,match", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
    ("X1 a b m\n", "outside"),
    (".subckt a x\nQ1 c b e npn\n.ends\n", "not known"),
    (".subckt a x\nX1 a b m\n", "without .ends"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "repeated"),
    ("+ w=1\n", "continuation"),
    (".subckt a x\nM1 d g s m\n.ends\n", "4 nodes"),
])
def test_parse_errors(text, match):
    with pytest.raises(FlowError, match=match):
        parse_netlist(text)


def test_floating_node_of_hierarchical_kpex_output():
    """klayout-pex on the hierarchical slice: the unit's internal net is a lone top-level node."""
    subs = read_netlist(FIXTURES / "kpex_hier_slice4_floating.spice")
    lone = parasitic_only_nodes(subs)
    assert lone == {"scpa_slice4": ["\\$3"]}


# ------------------------------------------------------- device comparison

def _t(fingers: list[tuple[int, int]], instances: int | None = None) -> DeviceTally:
    t = DeviceTally()
    t.instances = len(fingers) if instances is None else instances
    t.fingers = len(fingers)
    t.w_total_nm = sum(w for w, _ in fingers)
    t.finger_wl = Counter((float(w), l) for w, l in fingers)
    return t


def test_compare_equal():
    e = {"m": _t([(4000, 130)] * 8)}
    s = {"m": _t([(4000, 130)] * 8, instances=1)}
    problems, table = compare_devices(e, s)
    assert problems == []
    assert table["m"] == {"extracted": 8, "schematic_fingers": 8, "schematic_instances": 1,
                          "extracted_w_total_nm": "32000", "schematic_w_total_nm": "32000"}


@pytest.mark.parametrize("n_ext,n_sch", [(7, 8), (8, 7)])
def test_compare_counts_differ_both_orders(n_ext, n_sch):
    problems, _ = compare_devices({"m": _t([(4000, 130)] * n_ext)}, {"m": _t([(4000, 130)] * n_sch, 1)})
    assert any("extracted devices" in p for p in problems)


@pytest.mark.parametrize("ext,sch", [([(3000, 130), (5000, 130)], [(4000, 130), (4000, 130)]),
                                     ([(4000, 130), (4000, 130)], [(3000, 130), (5000, 130)])])
def test_compare_finger_sizes_differ_with_equal_count_and_total(ext, sch):
    problems, _ = compare_devices({"m": _t(ext)}, {"m": _t(sch)})
    assert len(problems) == 1 and "finger (W, L)" in problems[0]


def test_compare_one_model_bad_others_good():
    good = _t([(4000, 130)] * 4)
    problems, _ = compare_devices({"a": good, "b": good, "c": _t([(4000, 130)] * 3)},
                                  {"a": good, "b": good, "c": _t([(4000, 130)] * 4)})
    assert len(problems) == 3 and all(p.startswith("c:") for p in problems)


@pytest.mark.parametrize("side", ["extracted", "schematic"])
def test_compare_model_on_one_side_only(side):
    t = {"m": _t([(4000, 130)])}
    e, s = (t, {}) if side == "extracted" else ({}, t)
    problems, _ = compare_devices(e, s)
    assert problems == [f"m: only in the {'extracted netlist' if side == 'extracted' else 'schematic'}"]


# ------------------------------------------------------ check_extracted

PORTS = ["IN0", "IN1", "VDD", "VSS"]
SMALL = {"cdl": CASES / "spice_schematic_small.cdl", "ngspice": CASES / "spice_schematic_small.sp"}


def test_check_extracted_small_case():
    chk = check_extracted(CASES / "spice_extracted_ok.sp", "top", SMALL, PORTS, {"sg13_lv_nmos": 2})
    assert chk.problems == []
    assert chk.parasitics == {"C": 3}
    assert chk.nets == {"extracted": 5, "cdl": 5, "ngspice": 5}  # VDD touches no device here
    assert chk.pre_layout["set_in_netlist"] is False
    assert chk.pre_layout["model_default"] == {"sg13_lv_nmos": "1"}


def test_check_extracted_flags(tmp_path):
    src = (CASES / "spice_extracted_ok.sp").read_text()
    f = tmp_path / "x.sp"
    # a port missing from the top line
    f.write_text(src.replace(".SUBCKT top VSS IN0 IN1 VDD", ".SUBCKT top VSS IN0 IN1"))
    chk = check_extracted(f, "top", SMALL, PORTS)
    assert any("ports" in p for p in chk.problems)
    # a floating node carrying a capacitor
    f.write_text(src.replace("Cext_3 IN0 IN1 0.01f", "Cext_3 IN0 lost 0.01f"))
    chk = check_extracted(f, "top", SMALL, PORTS)
    assert chk.problems == ["extracted .subckt top: nodes that only parasitics touch (floating): ['lost']"]
    # pre_layout reported when set
    f.write_text(src.replace("w=4e-06 l=1.3e-07 as=1e-12", "w=4e-06 l=1.3e-07 pre_layout=0 as=1e-12"))
    chk = check_extracted(f, "top", SMALL, PORTS)
    assert chk.pre_layout["set_in_netlist"] is True and chk.pre_layout["values"] == {"sg13_lv_nmos": ["0"]}
    # the manifest disagreeing with the schematic netlist
    chk = check_extracted(CASES / "spice_extracted_ok.sp", "top", SMALL, PORTS, {"sg13_lv_nmos": 3})
    assert any("manifest lists 3" in p for p in chk.problems)


def test_missing_or_empty_netlist_is_error(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        check_extracted(tmp_path / "none.spice", "top", SMALL, PORTS)
    empty = tmp_path / "empty.spice"
    empty.write_text("\n \n")
    with pytest.raises(FlowError, match="empty"):
        check_extracted(empty, "top", SMALL, PORTS)
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a\n.ends\n")
    with pytest.raises(FlowError, match="no .subckt top"):
        check_extracted(other, "top", SMALL, PORTS)


# -------------------------------------------------------- tool wrapping

def test_kpex_not_found_is_error(tmp_path, monkeypatch):
    monkeypatch.setenv("ASTER_KPEX", str(tmp_path / "no-kpex"))
    monkeypatch.setattr(pex, "REPO", tmp_path)
    with pytest.raises(FlowError, match="not found"):
        pex.kpex_exe()


@pytest.mark.parametrize("rc,log,match", [
    (1, "Wrote expanded netlist to: x\n", "exited 1"),
    (0, "all fine, honestly\n", "completion"),
    (0, "Wrote expanded netlist to: x\n", "netlist missing"),
])
def test_kpex_run_failures_are_errors(tmp_path, monkeypatch, rc, log, match):
    d = write_tiny_design(tmp_path / "tiny")

    def fake(cmd, run_dir, log_name, **kw):
        p = Path(run_dir) / log_name
        p.write_text(log)
        return ToolRun(tuple(cmd), rc, 0.1, p)

    monkeypatch.setattr(pex, "run_tool", fake)
    with pytest.raises(FlowError, match=match):
        run_pex(d / "TINY.gds", d / "TINY.cdl", TINY_CELL, tmp_path / "run")


def test_tiny_extraction(tmp_path):
    d = write_tiny_design(tmp_path / "tiny")
    run = run_pex(d / "TINY.gds", d / "TINY.cdl", TINY_CELL, tmp_path / "run")
    chk = check_extracted(run.netlist, TINY_CELL, {"cdl": d / "TINY.cdl", "ngspice": d / "TINY.spice"},
                          TINY_PORTS, {"sg13_lv_nmos": 1, "cap_cmim": 1})
    assert chk.problems == []
    for kind in ("cdl", "ngspice"):
        assert chk.devices[kind]["cap_cmim"]["extracted"] == 1   # kept as a device (--blackbox true)
    ports = json.loads((d / "TINY.json").read_text())["ports"]
    lt = load_test(run.netlist, TINY_CELL, ports, tmp_path / "load")
    assert lt["passed"], lt


def test_load_test_fails_on_unknown_model(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".SUBCKT top A B\nX1 A B A A no_such_model w=1e-06 l=1.3e-07\n.ENDS top\n")
    lt = load_test(bad, "top", [{"name": "A", "use": "power"}, {"name": "B", "use": "ground"}],
                   tmp_path / "load")
    assert lt["passed"] is False


# ------------------------------------------------ the generator's layout
#
# The step runs here on copies holding two cells: scpa_unit and the gated
# cell scpa_cell that places it with its six driver standard cells (the
# slice's extraction alone takes minutes; `make check` extracts every cell of
# the design). The step names the design's top cell from params/slice4.toml
# ([design] name, the slice), which a copy without the slice does not hold:
# these tests hand the step the copy's top through a stand-in for
# aster.signoff.top_cell; top_cell itself is tested in test_signoff_common.py
# (also on the built design), and test_step_without_the_named_top_is_error
# shows that the step refuses such a copy without the stand-in.

PEX_CELLS = ("scpa_unit", "scpa_cell")
PEX_TOP = "scpa_cell"


class _TopStandIn:
    """Stands in for aster.signoff.top_cell in pex: answers PEX_TOP, notes the calls."""
    def __init__(self):
        self.calls: list[tuple[str, list[str]]] = []

    def __call__(self, design: str, manifests: dict) -> str:
        self.calls.append((design, sorted(manifests)))
        assert PEX_TOP in manifests
        return PEX_TOP


def _pex_step(folder: Path):
    stand_in = _TopStandIn()
    buf = io.StringIO()
    with pytest.MonkeyPatch.context() as mp, contextlib.redirect_stdout(buf):
        mp.setattr(pex, "top_cell", stand_in)
        rc = pex.step("slice4")
    rep = json.loads((folder / "pex" / "report.json").read_text())
    return rc, rep, buf.getvalue(), stand_in.calls


@pytest.fixture(scope="session")
def clean_step(built_slice4, tmp_path_factory):
    """pex.step on untouched copies of PEX_CELLS: (folder, rc, report, output, top_cell calls).
    Its extraction of scpa_cell is also the one the extraction-check tests read."""
    folder, res = step_on_subset(tmp_path_factory, built_slice4, PEX_CELLS, _pex_step, "pex_clean")
    return (folder, *res)


@pytest.fixture(scope="session")
def cell_netlist(clean_step) -> Path:
    """The extracted netlist of the gated cell scpa_cell (from the clean step run)."""
    return Path(clean_step[2]["cells"][PEX_TOP]["netlist"])


def _man(built: Path, cell: str = PEX_TOP) -> dict:
    return json.loads((built / f"{cell}.json").read_text())


def _ports(built: Path, cell: str = PEX_TOP) -> list[str]:
    return [p["name"] for p in _man(built, cell)["ports"]]


def _schematics(built: Path, cell: str = PEX_TOP) -> dict[str, Path]:
    return {"cdl": built / f"{cell}.cdl", "ngspice": built / f"{cell}.spice"}


def _expected_fingers(built: Path) -> dict[str, int]:
    """MOS fingers under scpa_cell from the manifests of the cells it places:
    each of its sub-cells is placed once (checked on its CDL) and holds
    fingers[model] gate fingers of each model (the manifest's flattened
    finger count)."""
    subs = read_netlist(built / f"{PEX_TOP}.cdl")
    placed = Counter(e.model for e in subs[PEX_TOP].elements)
    sub_cells = _man(built)["subcells"]
    assert placed == Counter(sub_cells), placed
    total: Counter = Counter()
    for sub in sub_cells:
        m = _man(built, sub)
        for model, k in m["fingers"].items():
            total[model] += k
    return dict(total)


def test_gated_cell_extraction_matches_schematic(built_slice4, cell_netlist):
    man = _man(built_slice4)
    chk = check_extracted(cell_netlist, PEX_TOP, _schematics(built_slice4),
                          _ports(built_slice4), man["devices"])
    assert chk.problems == []
    fingers = _expected_fingers(built_slice4)
    assert fingers["sg13_lv_nmos"] > 8 and fingers["sg13_lv_pmos"] > 16  # more than the unit's
    for kind in ("cdl", "ngspice"):
        for model, k in fingers.items():
            assert chk.devices[kind][model]["extracted"] == k
        assert chk.devices[kind]["cap_cmim"]["extracted"] == 1
    assert sorted(chk.ports) == sorted(_ports(built_slice4))
    # nets touching devices: the ports, the unit's bottom plate, the two nets
    # between the three stages of each driver path, and one inside each NAND2
    assert chk.nets == dict.fromkeys(("extracted", "cdl", "ngspice"), len(_ports(built_slice4)) + 7)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"])
def test_device_count_fault_fails(built_slice4, cell_netlist, tmp_path, model):
    bad = tmp_path / "bad.spice"
    load_fault("pex_drop_device").apply(cell_netlist, bad, model)
    chk = check_extracted(bad, PEX_TOP, _schematics(built_slice4), _ports(built_slice4))
    for label in ("CDL", "ngspice netlist"):
        assert any(p.startswith(f"{label}: {model}:") for p in chk.problems), chk.problems


def test_extra_device_fails(built_slice4, cell_netlist, tmp_path):
    text = cell_netlist.read_text()
    extra = "X$999 VDD VSS VSS VSS sg13_lv_nmos w=4e-06 l=1.3e-07\n"
    bad = tmp_path / "extra.spice"
    bad.write_text(text.replace(f".ENDS {PEX_TOP}", extra + f".ENDS {PEX_TOP}"))
    assert bad.read_text() != text
    chk = check_extracted(bad, PEX_TOP, _schematics(built_slice4), _ports(built_slice4))
    n = _expected_fingers(built_slice4)["sg13_lv_nmos"]
    assert any(f"sg13_lv_nmos: {n + 1} extracted devices" in p for p in chk.problems), chk.problems


def _check_step_report(design_copy: Path, rep: dict, out: str, calls: list) -> None:
    """What every extraction report holds: each cell, its netlist, its time, the products."""
    cells = tuple(sorted(p.stem for p in design_copy.glob("*.json")))
    assert set(cells) == set(PEX_CELLS)
    assert calls == [("slice4", sorted(PEX_CELLS))]     # the step asked top_cell, once
    assert rep["step"] == "pex" and rep["cell"] == PEX_TOP
    assert set(rep["cells"]) == set(cells)
    assert rep["netlist"] == rep["cells"][PEX_TOP]["netlist"]
    products = set(rep["products"])
    for cell in cells:
        c = rep["cells"][cell]
        net = Path(c["netlist"])
        assert net.is_absolute() and net.is_file() and net.stat().st_size > 0
        assert net.name == f"{cell}_k25d_pex_netlist.spice"
        assert str(net.relative_to(design_copy)) in products
        for ext in ("gds", "cdl", "spice"):
            assert f"{cell}.{ext}" in products
        assert set(c["devices"]) == {"cdl", "ngspice"}
        assert c["seconds"] > 0
        assert re.search(rf"^pex: {cell}: .*extraction \[\d+\.\d s\]", out, re.M), out
    assert len(products) == 4 * len(cells)


def test_step_writes_report(clean_step):
    folder, rc, rep, out, calls = clean_step
    assert rc == 0 and rep["passed"] is True, rep["problems"]
    _check_step_report(folder, rep, out, calls)
    assert sorted(rep["cells"][PEX_TOP]["ports"]) == sorted(_ports(folder))
    for c in rep["cells"].values():
        assert c["passed"] and c["problems"] == [] and c["load_test"]["passed"]
        assert c["pre_layout"]["set_in_netlist"] is False
    unit = rep["cells"]["scpa_unit"]["devices"]["cdl"]
    assert {m: r["extracted"] for m, r in unit.items()} == {"cap_cmim": 1, "sg13_lv_nmos": 8,
                                                            "sg13_lv_pmos": 16}
    assert "pex: PASSED" in out


def test_step_extracts_and_checks_every_cell(subset_copy):
    """A finger fault in the unit cell's own ngspice netlist (not the gated
    cell's, which holds its own copy of the unit's .subckt): only the unit
    cell's extraction check can see it, and it fails the step."""
    folder = subset_copy(*PEX_CELLS)
    sp = folder / "scpa_unit.spice"
    load_fault("lvs_fingers").apply(sp, sp, "XMN", 4)
    rc, rep, out, calls = _pex_step(folder)
    assert rc == 1 and rep["passed"] is False
    _check_step_report(folder, rep, out, calls)
    assert rep["cells"][PEX_TOP]["passed"] is True
    unit = rep["cells"]["scpa_unit"]
    assert unit["passed"] is False
    assert unit["problems"] and all(p.startswith("ngspice netlist: sg13_lv_nmos:") for p in unit["problems"])
    assert "pex: FAILED" in out


def test_step_without_the_named_top_is_error(subset_copy):
    """Without the stand-in, the step refuses a copy that lacks the top cell
    params/slice4.toml names (before any tool runs)."""
    subset_copy(*PEX_CELLS)
    with pytest.raises(FlowError, match="cannot tell the top cell: params name 'scpa_slice4'"):
        pex.step("slice4")


def test_step_missing_gds_is_error(design_copy):
    (design_copy / "scpa_slice4.gds").unlink()
    with pytest.raises(FlowError, match="missing"):
        pex.step("slice4")


# --------------------------------------- both schematics, exact sizes, fingers

@pytest.mark.parametrize("kind,device,label", [("cdl", "MN", "CDL"), ("spice", "XMN", "ngspice netlist")])
def test_finger_count_fault_fails_extraction(built_slice4, cell_netlist, tmp_path, kind, device, label):
    """ng=8 -> ng=4 at the same total W of the unit's nMOS in one schematic
    netlist of the gated cell: fails against that one."""
    good = _schematics(built_slice4)
    bad = tmp_path / f"{PEX_TOP}.{kind}"
    load_fault("lvs_fingers").apply(built_slice4 / f"{PEX_TOP}.{kind}", bad, device, 4, "scpa_unit")
    schematics = dict(good, **{"cdl" if kind == "cdl" else "ngspice": bad})
    chk = check_extracted(cell_netlist, PEX_TOP, schematics, _ports(built_slice4))
    assert chk.problems and all(p.startswith(f"{label}: sg13_lv_nmos:") for p in chk.problems), chk.problems
    n = _expected_fingers(built_slice4)["sg13_lv_nmos"]
    assert any(f"{n} extracted devices, schematic has {n - 4} fingers" in p for p in chk.problems)


@pytest.mark.parametrize("w,fails", [("4.0004e-06", True), ("3.9999999e-06", True),
                                     ("4e-06", False), ("4.000e-6", False), ("4000n", False)])
def test_size_differing_by_less_than_a_nanometre_fails(tmp_path, w, fails):
    """Sizes are compared exactly (decimal text), not rounded to whole nanometres."""
    f = tmp_path / "x.sp"
    f.write_text((CASES / "spice_extracted_ok.sp").read_text().replace(
        "X$1 \\$5 IN0 VSS VSS sg13_lv_nmos w=4e-06", f"X$1 \\$5 IN0 VSS VSS sg13_lv_nmos w={w}"))
    assert f"w={w}" in f.read_text()
    chk = check_extracted(f, "top", SMALL, PORTS)
    if fails:
        for label in ("CDL", "ngspice netlist"):
            assert any(p.startswith(f"{label}: sg13_lv_nmos: total W") for p in chk.problems), chk.problems
            assert any(p.startswith(f"{label}: sg13_lv_nmos: finger (W, L)") for p in chk.problems)
    else:
        assert chk.problems == []


def test_schematics_both_required():
    with pytest.raises(FlowError, match="CDL and the ngspice"):
        check_extracted(CASES / "spice_extracted_ok.sp", "top", {"ngspice": SMALL["ngspice"]}, PORTS)


def test_ng_must_be_a_whole_number(tmp_path):
    f = tmp_path / "s.sp"
    f.write_text((CASES / "spice_schematic_small.sp").read_text().replace("ng=1", "ng=1.5"))
    with pytest.raises(FlowError, match="ng="):
        check_extracted(CASES / "spice_extracted_ok.sp", "top", dict(SMALL, ngspice=f), PORTS)


def test_multiplier_counts_fingers_and_width():
    """m= multiplies a device (ngspice and the kit LVS reader both take it so)."""
    subs = parse_netlist(".subckt t a b c d\nXM a b c d sg13_lv_nmos w=8u l=0.13u ng=2 m=3\n.ends t\n")
    t = flat_tally(subs, "t")[0]["sg13_lv_nmos"]
    assert (t.instances, t.fingers, t.w_total_nm) == (3, 6, 24000)
    assert t.finger_wl == Counter({(4000, 130): 6})
    with pytest.raises(FlowError, match="m="):
        flat_tally(parse_netlist(".subckt t a b c d\nXM a b c d sg13_lv_nmos w=8u l=0.13u m=0.5\n.ends t\n"), "t")


# ------------------------------------------------ extraction by composition
#
# A small case written under tests/cases/signoff (compose_*): a top "chain"
# placing two inverters, the inverter's own extracted netlist (its ports in
# another order), the top's wiring as klayout-pex writes it. No tool runs
# here except one ngspice load test; the real wiring of the slice is
# extracted once below (about 8 s), the 64-cell array never.

CHAIN_PORTS = ["IN", "OUT", "VDD", "VSS"]
CHAIN_SCH = {"cdl": CASES / "compose_top.cdl", "ngspice": CASES / "compose_top.spice"}


def _compose(tmp_path, wiring: Path | None = None, cells: dict | None = None):
    cells = {"inv": CASES / "compose_inv_extracted.spice"} if cells is None else cells
    return pex.compose("chain", CHAIN_PORTS, CHAIN_SCH["ngspice"], cells,
                       wiring or CASES / "compose_wiring.spice", tmp_path / "chain_composed.spice")


def _wiring_with(tmp_path, old: str, new: str) -> Path:
    f = tmp_path / "wiring.spice"
    text = (CASES / "compose_wiring.spice").read_text()
    assert old in text
    f.write_text(text.replace(old, new))
    return f


def test_composition_maps_instances_by_name_and_takes_the_wiring(tmp_path):
    comp = _compose(tmp_path)
    subs = read_netlist(comp.netlist)
    assert set(subs) == {"chain", "inv"}
    assert subs["chain"].ports == CHAIN_PORTS            # the manifest's order
    assert subs["inv"].ports == ["VSS", "Y", "A", "VDD"]  # klayout-pex's order, kept
    x = {e.name: (e.nodes, e.model) for e in subs["chain"].elements if e.model}
    # schematic X0 IN MID VDD VSS inv (A Y VDD VSS) -> extracted order VSS Y A VDD
    assert x == {"X0": (["VSS", "MID", "IN", "VDD"], "inv"), "X1": (["VSS", "OUT", "MID", "VDD"], "inv")}
    caps = sorted((tuple(e.nodes), e.params["value"]) for e in subs["chain"].elements if e.model is None)
    # sub! -> VSS (the nMOS bulks' net), VSS$1 -> VSS, VSS-sub! shorted and left out
    assert caps == [(("IN", "MID"), "0.01f"), (("MID", "VSS"), "0.3f"), (("OUT", "VSS"), "0.2f"),
                    (("VDD", "VSS"), "0.05f")]
    assert (comp.instances, comp.wiring_elements, comp.shorted, comp.substrate_net) == (2, 4, 1, "VSS")
    assert comp.wiring_nets["VSS$1"] == "VSS" and comp.wiring_nets["sub!"] == "VSS"
    # judged like any extracted cell
    chk = check_extracted(comp.netlist, "chain", CHAIN_SCH, CHAIN_PORTS,
                          {"sg13_lv_nmos": 2, "sg13_lv_pmos": 2, "cap_cmim": 0})
    assert chk.problems == []
    assert chk.devices["cdl"]["sg13_lv_nmos"]["extracted"] == 4
    assert chk.parasitics == {"C": 2 * 2 + 4}
    assert chk.nets == dict.fromkeys(("extracted", "cdl", "ngspice"), 5)
    ports = [{"name": p, "use": {"VDD": "power", "VSS": "ground"}.get(p, "signal")} for p in CHAIN_PORTS]
    assert load_test(comp.netlist, "chain", ports, tmp_path / "load")["passed"]


def test_composition_unlabelled_wiring_net_fails(tmp_path):
    with pytest.raises(FlowError, match=r"without a label .*\$7"):
        _compose(tmp_path, _wiring_with(tmp_path, "Cext_1 IN MID", "Cext_1 IN \\$7"))


def test_composition_wiring_net_not_in_the_top_fails(tmp_path):
    with pytest.raises(FlowError, match=r"\['STRAY'\] are not nets of the top netlist"):
        _compose(tmp_path, _wiring_with(tmp_path, "Cext_1 IN MID", "Cext_1 IN STRAY"))


def test_composition_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="instance X0 of cell inv: no extracted netlist of inv"):
        _compose(tmp_path, cells={})


def test_composition_refuses_bad_inputs(tmp_path):
    # an extracted cell whose ports are not its cell's
    bad = tmp_path / "inv.spice"
    bad.write_text((CASES / "compose_inv_extracted.spice").read_text().replace(
        ".SUBCKT inv VSS Y A VDD", ".SUBCKT inv VSS Y A"))
    with pytest.raises(FlowError, match=r"extracted \.subckt inv .* has ports"):
        _compose(tmp_path, cells={"inv": bad})
    # a device in the wiring
    with pytest.raises(FlowError, match="is a device"):
        _compose(tmp_path, _wiring_with(tmp_path, "Cext_1 IN MID 0.01f",
                                        "X$9 IN MID VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07"))
    # a top with a device of its own
    top = tmp_path / "top.spice"
    top.write_text(CHAIN_SCH["ngspice"].read_text().replace(
        "X1 MID OUT VDD VSS inv", "X1 MID OUT VDD VSS inv\nXMX OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u"))
    with pytest.raises(FlowError, match="composition places cells only"):
        pex.compose("chain", CHAIN_PORTS, top, {"inv": CASES / "compose_inv_extracted.spice"},
                    CASES / "compose_wiring.spice", tmp_path / "out.spice")


def test_extraction_mode_of_a_manifest():
    assert pex.extraction_mode({"cell": "t"}) == "flat"
    assert pex.extraction_mode({"cell": "t", "extraction": "composed"}) == "composed"
    with pytest.raises(FlowError, match="'hier' is not one of"):
        pex.extraction_mode({"cell": "t", "extraction": "hier"})


def test_substrate_net_is_the_nmos_bulks_net():
    subs = read_netlist(CHAIN_SCH["ngspice"])
    assert pex.substrate_net(subs, "chain") == "VSS"
    two = parse_netlist(".subckt t A B C\nXM1 A B C C sg13_lv_nmos w=1u l=0.13u\n"
                        "XM2 A B C B sg13_lv_nmos w=1u l=0.13u\n.ends t\n")
    with pytest.raises(FlowError, match="cannot tell the substrate net"):
        pex.substrate_net(two, "t")


def test_slice_wiring_extracts_with_every_net_labelled(built_slice4, tmp_path):
    """The generator's wiring view of the slice (composed parameters) through
    klayout-pex: every wiring net is a labelled net of the slice's netlist
    (or the substrate), and no device is extracted from it."""
    from conftest import generate
    params = tmp_path / "slice4c.toml"
    params.write_text((REPO / "params" / "slice4.toml").read_text()
                      + '\n[extraction]\nmode = "composed"\n')
    out = generate(params, tmp_path / "gen")
    top = "scpa_slice4"
    assert json.loads((out / f"{top}.json").read_text())["extraction"] == "composed"
    wiring = out / f"{top}{pex.WIRING_SUFFIX}"
    ports = [p["name"] for p in json.loads((out / f"{top}.json").read_text())["ports"]]
    stub = tmp_path / "stub.cdl"
    stub.write_text(pex.wiring_stub(top, ports))
    run = run_pex(wiring, stub, top, tmp_path / "run")
    w = read_netlist(run.netlist)
    sch = read_netlist(out / f"{top}.spice")
    top_nets = set(sch[top].ports) | {n for e in sch[top].elements for n in e.nodes}
    mapping = pex.wiring_nets(w[top], top_nets, "VSS", "slice wiring", out / f"{top}.spice")
    assert "sub!" in mapping and {"TOP_P", "TOP_N", "EN0", "PHP_P"} <= set(mapping.values())
    assert set(mapping.values()) <= top_nets
    assert flat_tally(w, top)[0] == {}


def _chain_design(root: Path) -> Path:
    """root/build/slice4 holding the chain case as the generator would write
    it (the GDS files are stand-ins: the tools are stood in for below)."""
    d = root / "build" / "slice4"
    d.mkdir(parents=True)
    use = {"VDD": "power", "VSS": "ground"}
    for cell, ports, subcells, devices, extra in (
            ("chain", CHAIN_PORTS, ["inv"], {"sg13_lv_nmos": 2, "sg13_lv_pmos": 2, "cap_cmim": 0},
             {"extraction": "composed"}),
            ("inv", ["A", "Y", "VDD", "VSS"], [], {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1, "cap_cmim": 0}, {})):
        (d / f"{cell}.json").write_text(json.dumps({
            "cell": cell, "subcells": subcells, "devices": devices, **extra,
            "ports": [{"name": p, "direction": "inout", "use": use.get(p, "signal")} for p in ports]}))
        (d / f"{cell}.gds").write_bytes(b"stand-in")
        (d / f"{cell}.cdl").write_text(CHAIN_SCH["cdl"].read_text())
        (d / f"{cell}.spice").write_text(CHAIN_SCH["ngspice"].read_text())
    (d / f"chain{pex.WIRING_SUFFIX}").write_bytes(b"stand-in")
    return d


def test_step_composes_a_top_that_says_so(tmp_path, monkeypatch):
    """The step on a design whose top manifest says "composed": the other
    cells extracted flat, the top not; the wiring extracted; the composed
    netlist judged and named as the top's netlist, with its inputs among the
    products. klayout-pex is stood in for by the case's netlists."""
    d = _chain_design(tmp_path)
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path / "build"))
    flat_calls, wiring_calls = [], []

    def fake_extract(design, cell, man, out_dir):
        flat_calls.append(cell)
        net = out_dir / cell / "inv_k25d_pex_netlist.spice"
        net.parent.mkdir(parents=True)
        net.write_text((CASES / "compose_inv_extracted.spice").read_text())
        return {"passed": True, "netlist": str(net), "problems": [], "seconds": 1.0, "devices": {},
                "pre_layout": {"set_in_netlist": False, "model_default": {}}, "parasitics": {},
                "load_test": {"passed": True, "seconds": 0.1}}

    def fake_wiring(design, top, ports, out_dir):
        wiring_calls.append((top, ports))
        net = out_dir / top / "wiring" / "chain_k25d_pex_netlist.spice"
        net.parent.mkdir(parents=True)
        net.write_text((CASES / "compose_wiring.spice").read_text())
        return pex.PexRun(net, net.parent, 2.0, 0)

    monkeypatch.setattr(pex, "top_cell", lambda design, manifests: "chain")
    monkeypatch.setattr(pex, "extract_cell", fake_extract)
    monkeypatch.setattr(pex, "run_wiring", fake_wiring)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pex.step("slice4")
    out = buf.getvalue()
    rep = json.loads((d / "pex" / "report.json").read_text())
    assert rc == 0 and rep["passed"], rep["problems"]
    assert flat_calls == ["inv"] and wiring_calls == [("chain", CHAIN_PORTS)]
    assert rep["extraction"] == "composed"
    top = rep["cells"]["chain"]
    assert rep["netlist"] == top["netlist"] and top["netlist"].endswith("chain_composed_pex_netlist.spice")
    assert top["composition"]["instances"] == 2 and top["composition"]["substrate_net"] == "VSS"
    assert top["load_test"]["passed"] and top["problems"] == []
    assert {"chain.wiring.gds", "pex/chain/wiring/chain_k25d_pex_netlist.spice",
            "pex/chain/chain_composed_pex_netlist.spice", "pex/inv/inv_k25d_pex_netlist.spice"} <= set(rep["products"])
    assert re.search(r"^pex: chain: passed; .*composed of 2 instances and its wiring", out, re.M), out
    # without its wiring view the step refuses before any tool runs
    (d / f"chain{pex.WIRING_SUFFIX}").unlink()
    flat_calls.clear()
    with pytest.raises(FlowError, match="chain.wiring.gds"):
        pex.step("slice4")
    assert flat_calls == []
