"""The current-density check (aster.signoff.em) and its place in the gate.

The table is compared with the text of "SG13G2 Process Specification",
section 2.15; each kind of element (wide strap, narrow strap, via array)
is tried just under and just over its limit; the step runs on a made-up
top manifest and made-up bench currents (tests/cases/em/, see its README)
in a build folder of its own (pure Python, no tool runs). The gate tests
run on a copy of the built slice4 with made-up step reports
(tests/conftest_gate.py).
"""
from __future__ import annotations

import copy
import io
import json
import math
import re
from pathlib import Path

import pytest

from aster import __main__ as cli
from aster import gate
from aster.paths import REPO, FlowError, shared_references
from aster.signoff import em
from aster.signoff.em import RULES, Rule

from conftest_gate import write_reports
from conftest_signoff import built_slice4, design_copy  # noqa: F401

CASES = REPO / "tests" / "cases" / "em"
DESIGN = "slice4"
TOP = "scpa_slice4"
NOT_RUN = ("current density: not run: slice4 has no supply grid in its manifest "
           "(its rails are its ports)")


def base_manifest() -> dict:
    return json.loads((CASES / "manifest.json").read_text())


def base_results() -> dict:
    return json.loads((CASES / "results.json").read_text())


def element(man: dict, eid: str) -> dict:
    return next(e for e in man["current_paths"]["elements"] if e["id"] == eid)


# ================================================================ the table

def _process_spec_text() -> str:
    """The text of "SG13G2 Process Specification", found by its title in INDEX.md."""
    ref = shared_references()
    for line in (ref / "INDEX.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0].startswith("SG13G2 Process Specification, Rev. 1.2"):
            return (ref / cells[1]).read_text()
    raise AssertionError("process specification not listed in INDEX.md")


def _section_215_rows() -> list[tuple[str, str, str, float, str]]:
    text = _process_spec_text()
    start = re.search(r"^2\.15 Maximum Current Densities\s*$", text, re.M)
    assert start, "no section 2.15 heading"
    end = re.compile(r"^2\.16 ", re.M).search(text, start.end())
    assert end, "no section 2.16 after section 2.15"
    body = text[start.end():end.start()]
    assert "(11 years @105°C)" in body
    rows = []
    for m in re.finditer(r"^(\S+)\s+(\S+)\s+(mA\S*)\s+([0-9.]+)\s+A\.v(?:[ \t]+(\S.*?))?[ \t]*$",
                         body, re.M):
        rows.append((m[1], m[2], m[3], float(m[4]), m[5] or ""))
    return rows


def test_rules_are_the_rows_of_section_2_15():
    rows = _section_215_rows()
    assert len(rows) == 19
    ours = [(r.doc_layer or r.layer, r.name, r.unit, float(r.value), r.condition) for r in RULES]
    assert ours == rows


def _bounds(condition: str) -> tuple[int, bool, int | None]:
    """(w_lo_nm, lo closed, w_hi_nm) from a row's comment."""
    if not condition:
        return 0, False, None
    m = re.fullmatch(r"w = ([0-9.]+) (?:\.\.\.|…) ([0-9.]+) µm", condition)
    if m:
        return round(float(m[1]) * 1000), True, round(float(m[2]) * 1000)
    m = re.fullmatch(r"w > ([0-9.]+) µm", condition)
    assert m, condition
    return round(float(m[1]) * 1000), False, None


@pytest.mark.parametrize("rule", RULES, ids=lambda r: r.name)
def test_width_bounds_are_the_rows_comment(rule):
    assert (rule.w_lo_nm, rule.w_lo_closed, rule.w_hi_nm) == _bounds(rule.condition)
    assert rule.kind == ("vias" if rule.unit in ("mA/Cnt", "mA/Via") else "strap")


def test_layers_of_the_contract_are_in_the_table():
    straps = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    cuts = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    assert em._layers(RULES, "strap") == straps
    assert em._layers(RULES, "vias") == cuts


@pytest.mark.parametrize("layer, width_nm, name, limit_ma", [
    ("Metal1", 160, "IMAXM1", 0.36),
    ("Metal1", 300, "IMAXM1", 0.36),
    ("Metal1", 360, "IMAXM1", 0.36),
    ("Metal1", 361, "JMAXM1", 0.361),
    ("Metal1", 2000, "JMAXM1", 2.0),
    ("Metal2", 200, "IMAXM2", 0.6),
    ("Metal2", 300, "IMAXM2", 0.6),
    ("Metal2", 301, "JMAXM2", 0.602),
    ("Metal3", 250, "IMAXM3", 0.6),
    ("Metal4", 1000, "JMAXM4", 2.0),
    ("Metal5", 3000, "JMAXM5", 6.0),
    ("TopMetal1", 1640, "JMAXM6", 24.6),
    ("TopMetal2", 4000, "JMAXM7", 64.0),
])
def test_strap_limits(layer, width_nm, name, limit_ma):
    rule = em.strap_rule(layer, width_nm)
    assert rule.name == name
    assert rule.limit_a(width_nm=width_nm) == pytest.approx(limit_ma * 1e-3, rel=1e-12)


@pytest.mark.parametrize("layer, count, limit_ma", [
    ("Cont", 5, 1.5), ("Via1", 4, 1.6), ("Via2", 1, 0.4), ("Via3", 10, 4.0), ("Via4", 2, 0.8),
    ("TopVia1", 2, 2.8), ("TopVia2", 3, 30.0),
])
def test_via_limits(layer, count, limit_ma):
    rule = em.via_rule(layer, count)
    assert rule.limit_a(count=count) == pytest.approx(limit_ma * 1e-3, rel=1e-12)


@pytest.mark.parametrize("layer, width_nm", [
    ("Metal1", 159), ("Metal1", 100), ("Metal2", 199), ("Metal3", 150), ("Metal5", 199.5),
])
def test_a_strap_narrower_than_the_table_is_an_error(layer, width_nm):
    with pytest.raises(FlowError, match="narrower than the table's smallest width"):
        em.strap_rule(layer, width_nm)


def test_a_width_in_a_gap_of_the_table_is_an_error():
    # no row of section 2.15 leaves a gap; a made-up table with one does
    gappy = (Rule("Metal1", "IMAX", "mA", 0.36, 160, True, 360, "w = 0.16 ... 0.36 µm"),
             Rule("Metal1", "JMAX", "mA/µm", 1, 400, False, None, "w > 0.4 µm"))
    for w in (361, 380, 400):
        with pytest.raises(FlowError, match="gap of the table"):
            em.strap_rule("Metal1", w, gappy)
    assert em.strap_rule("Metal1", 401, gappy).name == "JMAX"
    with pytest.raises(FlowError, match="narrower"):
        em.strap_rule("Metal1", 150, gappy)


def test_overlapping_rows_are_an_error():
    both = (Rule("Metal2", "A", "mA", 0.6, 200, True, 300), Rule("Metal2", "B", "mA/µm", 2, 250))
    with pytest.raises(FlowError, match="overlap"):
        em.strap_rule("Metal2", 280, both)


@pytest.mark.parametrize("layer, kind, words", [
    ("Metal6", "strap", "unknown layer"),
    ("TopMetal3", "strap", "unknown layer"),
    ("metal1", "strap", "unknown layer"),
    ("Contact", "vias", "unknown layer"),
    ("Via5", "vias", "unknown layer"),
    (None, "strap", "unknown layer"),
    ("Via1", "strap", "is a via layer"),
    ("Metal2", "vias", "is a metal layer"),
])
def test_an_unknown_layer_or_one_of_the_other_kind_is_an_error(layer, kind, words):
    with pytest.raises(FlowError, match=words):
        if kind == "strap":
            em.strap_rule(layer, 1000)
        else:
            em.via_rule(layer, 4)


@pytest.mark.parametrize("width", [math.nan, math.inf, -math.inf, 0, -400, "1000", None, True])
def test_a_width_that_is_not_a_finite_positive_number_is_an_error(width):
    with pytest.raises(FlowError, match="not a finite positive number"):
        em.strap_rule("TopMetal2", width)


@pytest.mark.parametrize("count", [0, -2, 2.5, 4.0, math.nan, math.inf, "4", None, True])
def test_a_via_count_below_one_or_not_an_integer_is_an_error(count):
    with pytest.raises(FlowError, match="not an integer of at least 1"):
        em.via_rule("Via1", count)


# ================================================================ the step

@pytest.fixture
def em_build(tmp_path, monkeypatch) -> Path:
    """build/slice4 under tmp_path (ASTER_BUILD set) holding only the made-up
    top manifest and results of tests/cases/em/."""
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path / "build"))
    d = tmp_path / "build" / DESIGN
    (d / "sim").mkdir(parents=True)
    put(d, base_manifest(), base_results())
    return d


def put(d: Path, manifest: dict | None = None, results: dict | None = None) -> None:
    if manifest is not None:
        (d / f"{TOP}.json").write_text(json.dumps(manifest))
    if results is not None:
        (d / "sim" / "results.json").write_text(json.dumps(results))


def run_em(capsys) -> tuple[int, str, dict | None]:
    """`python -m aster em --design slice4`: (exit code, printed text, report)."""
    rc = cli.main(["em", "--design", DESIGN])
    cap = capsys.readouterr()
    p = gate.build_dir(DESIGN) / "em" / "report.json"
    return rc, cap.out + cap.err, json.loads(p.read_text()) if p.is_file() else None


def by_id(rep: dict) -> dict[str, dict]:
    return {e["id"]: e for e in rep["elements"]}


def fail_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("em: FAIL ")]


def test_the_step_is_registered():
    assert cli.STEPS["em"] == "aster.signoff.em"


def test_the_made_up_design_passes_with_its_worst_element(em_build, capsys):
    rc, text, rep = run_em(capsys)
    assert rc == 0, text
    assert rep["passed"] is True and rep["step"] == "em" and rep["applicable"] is True
    assert set(rep["products"]) == {f"{TOP}.json", "sim/results.json"}
    els = by_id(rep)
    assert len(els) == 14 and rep["failing"] == [] and fail_lines(text) == []
    # the worst: topn_m5, 2 cells x 1 mA RMS in a 1.5 um Metal5 strap (3 mA)
    assert rep["worst"]["id"] == "topn_m5"
    assert rep["worst"]["ratio"] == pytest.approx(2 / 3)
    assert "em: worst topn_m5" in text and "PASSED" in text
    # every figure from the first run (the second is half of it)
    vss = els["vss_bus_tm1"]
    assert vss["current_a"] == pytest.approx(128 * 1.1e-3) and vss["basis"] == "average"
    assert vss["limit_a"] == pytest.approx(0.300) and vss["rule"] == "JMAXM6"
    assert vss["run"] == "schematic/typical/code 64"
    assert vss["width_nm"] == 20000 and "count" not in vss
    tv2 = els["topp_tv2"]
    assert tv2["count"] == 12 and "width_nm" not in tv2 and tv2["basis"] == "rms"
    assert tv2["limit_a"] == pytest.approx(0.120)
    assert "supply nets judged on the average current, output nets on the RMS" in text
    assert "peaks printed, not judged" in text


# ------------------------------------------------------------ just under and just over

@pytest.mark.parametrize("eid, change, passes", [
    # wide strap: VDRV 0.1 mA a cell, 20 cells = 2 mA in Metal2 (2 mA/um)
    ("vdrv_m2", {"cells": 20.0, "width_nm": 1005}, True),
    ("vdrv_m2", {"cells": 20.0, "width_nm": 995}, False),
    # wide strap, output side: 1 mA RMS a cell in TopMetal2 (16 mA/um): 64 mA
    ("topp_tm2", {"width_nm": 4005}, True),
    ("topp_tm2", {"width_nm": 3995}, False),
    # narrow strap: Metal1 0.3 um holds 0.36 mA whatever its width
    ("vdrv_m1_narrow", {"cells": 3.55}, True),
    ("vdrv_m1_narrow", {"cells": 3.65}, False),
    # narrow strap: Metal3 0.25 um holds 0.6 mA; VSS 1.1 mA a cell
    ("vss_m3_narrow", {"cells": 0.54}, True),
    ("vss_m3_narrow", {"cells": 0.55}, False),
    # via array: 8 Via1 hold 3.2 mA; VDD 1 mA a cell
    ("vdd_via1", {"cells": 3.19}, True),
    ("vdd_via1", {"cells": 3.21}, False),
    # via array, output side: 4 Via4 hold 1.6 mA; 1 mA RMS a cell
    ("topn_via4", {"cells": 1.59}, True),
    ("topn_via4", {"cells": 1.61}, False),
    # via array by its count: TopVia2 10 mA a cut, 64 mA RMS
    ("topp_tv2", {"count": 7}, True),
    ("topp_tv2", {"count": 6}, False),
])
def test_each_kind_just_under_passes_and_just_over_fails(em_build, capsys, eid, change, passes):
    man = base_manifest()
    element(man, eid).update(change)
    put(em_build, man)
    rc, text, rep = run_em(capsys)
    el = by_id(rep)[eid]
    assert el["passed"] is passes and (el["ratio"] <= 1) is passes
    assert abs(el["ratio"] - 1) < 0.1             # near its limit
    assert rep["passed"] is passes and rc == (0 if passes else 1)
    assert rep["failing"] == ([] if passes else [eid])
    lines = fail_lines(text)
    assert len(lines) == (0 if passes else 1)
    if not passes:
        assert lines[0].startswith(f"em: FAIL {eid} ") and "FAILED" in text


@pytest.mark.parametrize("eid, change", [
    ("vdd_tv1", {"count": 1}),               # the second element: 2 mA in 1.4 mA
    ("vdd_bus_tm2", {"width_nm": 6000}),     # the first: 128 mA in 96 mA
    ("vdrv_cont", {"cells": 8.0}),           # 0.8 mA in 0.6 mA
    ("vss_via2", {"count": 2}),              # 1.1 mA in 0.8 mA
    ("topp_tm2", {"width_nm": 3000}),        # P side: 64 mA in 48 mA
    ("topn_tm2", {"width_nm": 3000}),        # N side: 64 mA in 48 mA
    ("topn_m5", {"width_nm": 500}),          # the last: 2 mA in 1 mA
])
def test_one_failing_element_among_passing_ones_fails_the_step(em_build, capsys, eid, change):
    man = base_manifest()
    element(man, eid).update(change)
    put(em_build, man)
    rc, text, rep = run_em(capsys)
    assert rc == 1 and rep["passed"] is False
    assert rep["failing"] == [eid]
    assert [e["id"] for e in rep["elements"] if not e["passed"]] == [eid]
    assert rep["worst"]["id"] == eid
    assert [line.split()[2] for line in fail_lines(text)] == [eid]
    verdict = [line for line in text.splitlines() if not line.startswith("em: wall time")][-1]
    assert f"worst {eid} " in verdict


# ------------------------------------------------------------ the worst element

def _two(first: str, second: str) -> dict:
    """A manifest of two VDD via arrays: "low" at 0.5 and "high" at 0.8 of its limit."""
    man = base_manifest()
    els = {"low": {"id": "low", "net": "VDD", "kind": "vias", "layer": "Via1", "count": 5,
                   "cells": 1.0},                                   # 1 mA in 2 mA
           "high": {"id": "high", "net": "VDD", "kind": "vias", "layer": "Via1", "count": 5,
                    "cells": 1.6}}                                  # 1.6 mA in 2 mA
    man["current_paths"]["elements"] = [els[first], els[second]]
    return man


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_the_worst_element_is_the_greatest_ratio_in_either_order(em_build, capsys, order):
    put(em_build, _two(*order))
    rc, text, rep = run_em(capsys)
    assert rc == 0
    assert [e["id"] for e in rep["elements"]] == list(order)
    assert rep["worst"]["id"] == "high" and rep["worst"]["ratio"] == pytest.approx(0.8)
    assert "em: worst high " in text


def _result(eid: str, ratio: float) -> em.ElementResult:
    return em.ElementResult(eid, "VDD", "Via1", "vias", None, 1, 1.0, "JMAXVIA1", "average",
                            ratio * 4e-4, "run 0", 4e-4, ratio, ratio <= 1, 0.0, "run 0")


def test_worst_element_takes_the_greatest_ratio_and_the_first_of_equals():
    a, b, c = _result("a", 0.3), _result("b", 0.9), _result("c", 0.9)
    assert em.worst_element([a, b, c]).id == "b"
    assert em.worst_element([c, b, a]).id == "c"
    assert em.worst_element([b, a]).id == "b" and em.worst_element([a, b]).id == "b"
    with pytest.raises(FlowError):
        em.worst_element([])


# ------------------------------------------------------------ the greatest current over runs

def _runs_unequal() -> list[dict]:
    """Run A: the base currents. Run B: switch rail 0.95x, driver rail 2x, outputs
    0.9x RMS but 1.5x peak. VDD is greatest in A, VDRV and VSS (1.15 mA a cell
    against 1.1) in B; the greatest VSS is not the sum of each rail's greatest
    (1.2 mA)."""
    a = base_results()["runs"][0]
    b = copy.deepcopy(a)
    b.update(netlist="extracted", i_sw_avg_a=0.95 * a["i_sw_avg_a"], i_sw_peak_a=0.9 * a["i_sw_peak_a"],
             i_drv_avg_a=2 * a["i_drv_avg_a"], i_drv_peak_a=2 * a["i_drv_peak_a"],
             i_top_rms_a={s: 0.9 * v for s, v in a["i_top_rms_a"].items()},
             i_top_peak_a={s: 1.5 * v for s, v in a["i_top_peak_a"].items()})
    return [a, b]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_greatest_current_over_the_runs_in_either_order(em_build, capsys, reverse):
    res = base_results()
    res["runs"] = _runs_unequal()[::-1] if reverse else _runs_unequal()
    put(em_build, results=res)
    rc, text, rep = run_em(capsys)
    assert rc == 0, text
    els = by_id(rep)
    A, B = "schematic/typical/code 64", "extracted/typical/code 64"
    assert els["vdd_via1"]["current_a"] == pytest.approx(1.0e-3) and els["vdd_via1"]["run"] == A
    assert els["vdrv_m2"]["current_a"] == pytest.approx(8 * 0.2e-3) and els["vdrv_m2"]["run"] == B
    assert els["vss_via2"]["current_a"] == pytest.approx(1.15e-3) and els["vss_via2"]["run"] == B
    assert els["topp_tm2"]["current_a"] == pytest.approx(64e-3) and els["topp_tm2"]["run"] == A
    # peaks: greatest on their own (outputs in B, the switch rail in A)
    assert els["topp_tm2"]["peak_a"] == pytest.approx(1.5 * 128e-3) and els["topp_tm2"]["peak_run"] == B
    assert els["vdd_via1"]["peak_a"] == pytest.approx(4e-3) and els["vdd_via1"]["peak_run"] == A


def test_greatest_takes_the_first_of_equals():
    assert em.greatest([("a", 1.0), ("b", 2.0), ("c", 2.0)]) == ("b", 2.0)
    assert em.greatest([("c", 2.0), ("b", 2.0), ("a", 1.0)]) == ("c", 2.0)


# ------------------------------------------------------------ average, RMS, peak, sides, rails

def test_a_peak_over_the_limit_is_printed_not_judged(em_build, capsys):
    # base: vdd_via1 averages 1 mA in 3.2 mA with a 4 mA peak; topn_via4 carries
    # 1 mA RMS in 1.6 mA with a 2 mA peak. Judging the peak would fail both.
    rc, text, rep = run_em(capsys)
    els = by_id(rep)
    for eid, peak in (("vdd_via1", 4e-3), ("topn_via4", 2e-3)):
        assert els[eid]["passed"] is True
        assert els[eid]["peak_a"] == pytest.approx(peak) and els[eid]["peak_a"] > els[eid]["limit_a"]
    assert rc == 0 and fail_lines(text) == []
    assert "em: worst topn_m5" in text and "peak 4 mA at schematic/typical/code 64 (printed, not judged)" in text


def _scaled(**factors) -> dict:
    res = base_results()
    for r in res["runs"]:
        for key, k in factors.items():
            if key in ("P", "N"):
                r["i_top_rms_a"][key] *= k
            else:
                r[key] *= k
    return res


def _failing_nets(rep: dict) -> set[str]:
    return {e["net"] for e in rep["elements"] if not e["passed"]}


@pytest.mark.parametrize("factors, nets", [
    # the switch rail's average 3x: VDD and VSS over, the driver rail and outputs not
    ({"i_sw_avg_a": 3.0}, {"VDD", "VSS"}),
    # drawn the other way round: the magnitude counts
    ({"i_sw_avg_a": -3.0}, {"VDD", "VSS"}),
    # the driver rail's average 10x: VDRV over (VSS 2 mA a cell still holds)
    ({"i_drv_avg_a": 10.0}, {"VDRV"}),
    # the peaks 3x: nothing judged on them fails
    ({"i_sw_peak_a": 3.0, "i_drv_peak_a": 3.0}, set()),
    # one side's RMS 3x: that side's output net only
    ({"P": 3.0}, {"TOP_P"}),
    ({"N": 3.0}, {"TOP_N"}),
])
def test_each_net_is_judged_on_its_own_current(em_build, capsys, factors, nets):
    put(em_build, results=_scaled(**factors))
    rc, _, rep = run_em(capsys)
    assert _failing_nets(rep) == nets
    assert rc == (1 if nets else 0)


def test_output_peaks_are_not_judged(em_build, capsys):
    res = base_results()
    for r in res["runs"]:
        r["i_top_peak_a"] = {"P": 10.0, "N": 10.0}
    put(em_build, results=res)
    rc, _, rep = run_em(capsys)
    assert rc == 0 and by_id(rep)["topp_tm2"]["peak_a"] == pytest.approx(10.0)


# ------------------------------------------------------------ not applicable

def test_a_design_without_current_paths_is_not_applicable(em_build, capsys):
    man = base_manifest()
    del man["current_paths"]
    put(em_build, man)
    (em_build / "sim" / "results.json").unlink()      # not needed then
    rc, text, rep = run_em(capsys)
    assert rc == 0
    assert rep["passed"] is True and rep["applicable"] is False
    assert rep["reason"] == "slice4 has no supply grid in its manifest (its rails are its ports)"
    assert list(rep["products"]) == [f"{TOP}.json"]
    assert "not applicable: slice4 has no supply grid" in text


# ------------------------------------------------------------ inputs that cannot be judged

def _expect_error(capsys, words: str) -> dict | None:
    rc, text, rep = run_em(capsys)
    assert rc == 2, text
    assert "em: FAILED (could not run or decide)" in text
    assert re.search(words, text), text
    if rep is not None:
        assert rep["passed"] is False and re.search(words, rep["error"])
    return rep


def _drop_path_key(key):
    return lambda m: m["current_paths"].pop(key)


def _set_or_drop(d: dict, kw: dict) -> None:
    """Set each key of d to its value in kw, or drop it where the value is KeyError."""
    for k, v in kw.items():
        if v is KeyError:
            d.pop(k)
        else:
            d[k] = v


def _element_edit(eid, **kw):
    def edit(m):
        _set_or_drop(element(m, eid), kw)
    return edit


@pytest.mark.parametrize("edit, words", [
    (_drop_path_key("cells"), "lacks the key 'cells'"),
    (_drop_path_key("side_cells"), "lacks the key 'side_cells'"),
    (_drop_path_key("nets"), "lacks the key 'nets'"),
    (_drop_path_key("elements"), "lacks the key 'elements'"),
    (lambda m: m.update(current_paths=None), "is not an object"),
    (lambda m: m["current_paths"].update(elements=[]), "not a non-empty list"),
    (lambda m: m["current_paths"].update(cells=0), "cells = 0 is not a finite positive"),
    (lambda m: m["current_paths"].update(side_cells=math.nan), "side_cells = nan"),
    (_element_edit("vdd_bus_tm2", width_nm=KeyError), "lacks the key 'width_nm'"),
    (_element_edit("vdd_via1", count=KeyError), "lacks the key 'count'"),
    (_element_edit("vdd_via1", cells=KeyError), "lacks the key 'cells'"),
    (_element_edit("vdd_via1", layer=KeyError), "lacks the key 'layer'"),
    (_element_edit("vdd_via1", net=KeyError), "lacks the key 'net'"),
    (_element_edit("vdd_via1", net="VDD2"), "unknown net 'VDD2'"),
    (_element_edit("vdd_via1", net="PHP_P"), "unknown net 'PHP_P'"),
    (_element_edit("topn_m5", layer="Metal6"), "unknown layer 'Metal6'"),
    (_element_edit("vdd_via1", layer="Via5"), "unknown layer 'Via5'"),
    (_element_edit("vdd_via1", layer="Metal2"), "is a metal layer"),
    (_element_edit("vdrv_m2", layer="Via2"), "is a via layer"),
    (_element_edit("vdrv_m2", kind="wire"), "kind 'wire'"),
    (_element_edit("vdd_via1", count=0), "not an integer of at least 1"),
    (_element_edit("vdd_via1", count=2.5), "not an integer of at least 1"),
    (_element_edit("vdrv_m1_narrow", width_nm=150), "narrower than the table's smallest width"),
    (_element_edit("vdrv_m2", width_nm=math.nan), "not a finite positive number"),
    (_element_edit("vdrv_m2", width_nm=math.inf), "not a finite positive number"),
    (_element_edit("vdd_via1", cells=math.inf), "cells = inf"),
    (_element_edit("vdd_via1", cells=0.0), "cells = 0.0"),
    (_element_edit("vdd_via1", cells=129.0), "exceeds the 128 cells"),
    (_element_edit("topn_m5", cells=65.0), "exceeds the 64 cells"),
    (_element_edit("vdd_via1", id="vdd_tv1"), "id repeated"),
    (lambda m: m["current_paths"]["nets"].update(VDD=["driver_rail"]), "bench drew driver_rail on VDRV"),
    (lambda m: m["current_paths"]["nets"].update(TOP_P=["output_N"]), "measured that side's output on TOP_N"),
    (lambda m: m["current_paths"]["nets"].update(TOP_P=["output_P", "switch_rail"]), "goes alone"),
    (lambda m: m["current_paths"]["nets"].update(VDD=["vdd_rail"]), "unknown current 'vdd_rail'"),
    (lambda m: m.pop("bench_roles"), "no bench_roles"),
])
def test_a_manifest_that_cannot_be_judged_fails(em_build, capsys, edit, words):
    man = base_manifest()
    edit(man)
    put(em_build, man)
    rep = _expect_error(capsys, re.escape(words))
    assert rep is not None and rep["applicable"] is True


def test_a_missing_results_file_fails(em_build, capsys):
    (em_build / "sim" / "results.json").unlink()
    rep = _expect_error(capsys, "results file missing")
    assert list(rep["products"]) == [f"{TOP}.json"]


def test_a_garbled_results_file_fails(em_build, capsys):
    text = (CASES / "results.json").read_text()
    (em_build / "sim" / "results.json").write_text(text[: len(text) // 2])
    _expect_error(capsys, "results file garbled")


def _run_edit(i, **kw):
    def edit(res):
        _set_or_drop(res["runs"][i], kw)
    return edit


@pytest.mark.parametrize("edit, words", [
    (_run_edit(1, i_sw_avg_a=KeyError), r"run extracted/typical/code 64: i_sw_avg_a = 'absent'"),
    (_run_edit(0, i_drv_peak_a=KeyError), r"i_drv_peak_a = 'absent'"),
    (_run_edit(0, i_top_rms_a={"P": 0.064}), r"i_top_rms_a lacks side N"),
    (_run_edit(0, i_top_peak_a=0.128), r"i_top_peak_a lacks side P"),
    (_run_edit(0, i_sw_avg_a=None), r"i_sw_avg_a = None"),
    (_run_edit(0, i_sw_avg_a="0.128"), r"i_sw_avg_a = '0.128'"),
    (_run_edit(0, i_sw_avg_a=math.nan), r"i_sw_avg_a = nan"),
    (_run_edit(1, i_drv_avg_a=-math.inf), r"i_drv_avg_a = -inf"),
    (_run_edit(0, i_top_peak_a={"P": math.inf, "N": 0.1}), r"i_top_peak_a\[P\] = inf"),
    (_run_edit(0, i_top_rms_a={"P": -0.01, "N": 0.1}), r"i_top_rms_a\[P\] = -0.01 is negative"),
    (_run_edit(0, i_sw_peak_a=-0.5), r"i_sw_peak_a = -0.5 is negative"),
    (lambda r: r.update(runs=[]), "holds no runs"),
    (lambda r: r.pop("runs"), "holds no runs"),
    (lambda r: r.update(runs=[1, 2]), "a run is not an object"),
    (lambda r: r.update(design="nokit"), "is for design 'nokit'"),
    (lambda r: r.pop("design"), "is for design None"),
])
def test_results_that_cannot_be_judged_fail(em_build, capsys, edit, words):
    res = base_results()
    edit(res)
    put(em_build, results=res)
    _expect_error(capsys, words)


def test_every_problem_is_named_at_once(em_build, capsys):
    man = base_manifest()
    element(man, "vdd_via1")["layer"] = "Metal6"
    element(man, "topn_m5")["width_nm"] = 100
    put(em_build, man)
    rep = _expect_error(capsys, "vdd_via1")
    assert "topn_m5" in rep["error"] and "narrower" in rep["error"]


# ================================================================ the gate

def _with_currents(results: dict) -> dict:
    """The gate's made-up slice results with made-up bench currents in every
    run: the code-64 currents of the cases scaled by code / 64, so that each
    enabled cell draws what it draws at code 64."""
    base = base_results()["runs"][0]
    for r in results["runs"]:
        k = r["code"] / 64
        r.update(i_sw_avg_a=k * base["i_sw_avg_a"], i_sw_peak_a=k * base["i_sw_peak_a"],
                 i_drv_avg_a=k * base["i_drv_avg_a"], i_drv_peak_a=k * base["i_drv_peak_a"],
                 i_top_rms_a={s: k * v for s, v in base["i_top_rms_a"].items()},
                 i_top_peak_a={s: k * v for s, v in base["i_top_peak_a"].items()})
    return results


@pytest.fixture
def grid_build(design_copy) -> Path:
    """A copy of build/slice4 whose top manifest lists the made-up current
    paths, with passed drc/lvs/pex/sim reports written after that, results
    carrying bench currents, and the em step run on them."""
    man = json.loads((design_copy / f"{TOP}.json").read_text())
    man["current_paths"] = base_manifest()["current_paths"]
    (design_copy / f"{TOP}.json").write_text(json.dumps(man, indent=1))
    res = json.loads((REPO / "tests" / "cases" / "gate" / "results_slice4.json").read_text())
    (design_copy / "sim").mkdir()
    (design_copy / "sim" / "results.json").write_text(json.dumps(_with_currents(res), indent=1))
    write_reports(design_copy, DESIGN)
    assert em.step(DESIGN) == 0
    return design_copy


def run_gate() -> tuple[int, str, dict]:
    out = io.StringIO()
    rc = gate.step(DESIGN, out=out)
    rep = json.loads((gate.build_dir(DESIGN) / "check" / "report.json").read_text())
    return rc, out.getvalue(), rep


def _em_entry(rep: dict) -> dict | None:
    return next((s for s in rep["signoff"] if s["step"] == "em"), None)


def test_the_gate_prints_not_run_for_a_design_without_current_paths(design_copy):
    write_reports(design_copy, DESIGN)
    rc, text, rep = run_gate()
    assert rc == 0, text[-2000:]
    steps = text.split("SIGN-OFF STEPS", 1)[1].split("SLICE FIGURES", 1)[0]
    assert NOT_RUN in steps
    assert _em_entry(rep) is None
    assert rep["current_density"] == {"applicable": False, "reason": NOT_RUN.split("not run: ")[1]}


def test_the_gate_passes_a_current_em_report(grid_build):
    rc, text, rep = run_gate()
    assert rc == 0, text[-2000:]
    assert re.search(r"^\s+em\s+passed( \[\d+ s\])?: 0 of 14 elements over their limit; worst topn_m5", text, re.M)
    assert "not run" not in text.split("SLICE FIGURES", 1)[0]
    assert _em_entry(rep)["state"] == "passed" and rep["current_density"]["applicable"] is True
    assert any(k.endswith("em/report.json") for k in rep["products"])


def test_a_stale_em_report_fails_the_gate(grid_build):
    res = grid_build / "sim" / "results.json"
    res.write_text(res.read_text() + "\n")          # changed after the em step judged it
    rc, text, rep = run_gate()
    assert rc == 1
    failed = text.split("check: FAILED", 1)[1]
    assert "em report is older than its product sim/results.json" in failed
    states = {s["step"]: s["state"] for s in rep["signoff"]}
    assert states == {"drc": "passed", "lvs": "passed", "pex": "passed", "sim": "passed",
                      "em": "NOT CURRENT"}


def test_a_manifest_changed_after_the_em_report_fails_the_gate(grid_build):
    man = grid_build / f"{TOP}.json"
    man.write_text(man.read_text() + "\n")
    rc, text, rep = run_gate()
    assert rc == 1
    assert f"em report is older than its product {TOP}.json" in text.split("check: FAILED", 1)[1]
    assert _em_entry(rep)["state"] == "NOT CURRENT"


def test_a_missing_em_report_fails_a_design_with_current_paths(grid_build):
    (grid_build / "em" / "report.json").unlink()
    rc, text, rep = run_gate()
    assert rc == 1
    assert re.search(r"^\s+em\s+MISSING", text, re.M) and "em report missing" in text
    assert NOT_RUN not in text


def test_a_failed_em_report_fails_the_gate(grid_build):
    man = json.loads((grid_build / f"{TOP}.json").read_text())
    element(man, "vdd_via1")["count"] = 2              # 1 mA in 0.8 mA
    (grid_build / f"{TOP}.json").write_text(json.dumps(man))
    write_reports(grid_build, DESIGN)                  # the other steps judged this manifest
    assert em.step(DESIGN) == 1
    rc, text, rep = run_gate()
    assert rc == 1
    assert re.search(r"^\s+em\s+FAILED( \[\d+ s\])?: 1 of 14 elements over their limit; worst vdd_via1", text, re.M)
    assert "em report failed" in text.split("check: FAILED", 1)[1]


def test_an_em_report_judging_no_current_paths_fails_a_design_with_them(grid_build):
    p = grid_build / "em" / "report.json"
    rep = json.loads(p.read_text())
    rep.update(applicable=False, reason="made up")
    p.write_text(json.dumps(rep))
    rc, text, _ = run_gate()
    assert rc == 1
    assert "em report judged no current paths" in text.split("check: FAILED", 1)[1]


# ================================================================ enabled cells

_RUN = {"code": 4, "i_sw_avg_a": 0.08, "i_sw_peak_a": 0.4, "i_drv_avg_a": 0.02, "i_drv_peak_a": 0.1,
        "i_top_rms_a": {"P": 0.06, "N": 0.05}, "i_top_peak_a": {"P": 0.1, "N": 0.09}}


@pytest.mark.parametrize("code, supply, output", [(0, 0, 0), (1, 2, 1), (4, 8, 4), (64, 128, 64)])
def test_enabled_cells_follow_the_code(code, supply, output):
    run = dict(_RUN, code=code)
    assert em.active_cells(em.Net("VDD", ("switch_rail",)), run, "r") == supply
    assert em.active_cells(em.Net("TOP_P", ("output_P",)), run, "r") == output


@pytest.mark.parametrize("code", [-1, 2.5, True, "4", None])
def test_a_run_without_a_whole_code_cannot_be_judged(code):
    with pytest.raises(FlowError, match="code"):
        em.active_cells(em.Net("VDD", ("switch_rail",)), dict(_RUN, code=code), "r")


def test_per_cell_current_is_over_the_enabled_cells():
    paths = None  # net_current does not read the totals any more
    vss = em.Net("VSS", ("switch_rail", "driver_rail"))
    j, p, ja, pa = em.net_current(vss, paths, _RUN, "r")
    assert (ja, pa) == pytest.approx((0.10, 0.5))
    assert (j, p) == pytest.approx((0.10 / 8, 0.5 / 8))          # 2 x 4 cells on the rails
    top = em.Net("TOP_N", ("output_N",))
    j, p, ja, pa = em.net_current(top, paths, _RUN, "r")
    assert (j, ja) == pytest.approx((0.05 / 4, 0.05))              # 4 cells of the side, side N
    # code 0: no cell enabled, an element carries the whole net
    assert em.net_current(vss, paths, dict(_RUN, code=0), "r")[:2] == pytest.approx((0.10, 0.5))


@pytest.mark.parametrize("cells, expect", [(1.0, 0.0125), (4.0, 0.05), (8.0, 0.10), (16.0, 0.10)])
def test_element_current_is_capped_by_the_whole_net(cells, expect):
    # 8 enabled cells draw 0.10 A: an element serving more than 8 still carries 0.10 A
    assert em.element_current(cells, 0.10 / 8, 0.10) == pytest.approx(expect)


# ================================================================ wall time of a step

def test_a_step_records_its_wall_time(em_build, capsys):
    """`python -m aster STEP` writes the step's wall time into its report and
    prints it; a report written without the command line has none."""
    rc, text, rep = run_em(capsys)
    assert rc == 0
    assert isinstance(rep["wall_seconds"], float) and 0 <= rep["wall_seconds"] < 60
    assert re.search(r"^em: wall time \d+\.\d s$", text, re.M), text
    from aster import build as build_mod
    build_mod.STEP_STARTED = None
    assert em.step(DESIGN) == 0
    rep = json.loads((em_build / "em" / "report.json").read_text())
    assert "wall_seconds" not in rep
