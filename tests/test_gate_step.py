"""The gate step on copies of a build folder (ASTER_BUILD points at tmp).

Inputs are a copy of the generated slice4 and the made-up files of
tests/cases/gate/ (see its README); the step reports are written over the
copy by tests/conftest_gate.py.
"""
from __future__ import annotations

import copy
import io
import json
import re
import shutil
from pathlib import Path

import pytest

from aster import gate, spec
from aster.paths import REPO, FlowError

from conftest_gate import write_reports
from conftest_signoff import built_slice4, design_copy  # noqa: F401

CASES = REPO / "tests" / "cases" / "gate"
DESIGN = "slice4"


@pytest.fixture
def build(design_copy) -> Path:
    """A copy of build/slice4 (ASTER_BUILD set) with four passed step reports
    naming the products they judged, and made-up slice results."""
    write_reports(design_copy, DESIGN)
    return design_copy


def run_step(**kw) -> tuple[int, str]:
    out = io.StringIO()
    rc = gate.step(DESIGN, out=out, **kw)
    return rc, out.getvalue()


def report(build: Path) -> dict:
    return json.loads((build / "check" / "report.json").read_text())


# ------------------------------------------------------------ the step as CI runs it

def test_step_passes_with_reports_and_prints_the_unmet_list(build):
    rc, text = run_step()
    assert rc == 0
    assert "SIGN-OFF STEPS" in text
    assert "SLICE FIGURES" in text and "NOT rows of the specification" in text
    assert text.count("\nUNMET") == 1
    unmet = text.split("\nUNMET", 1)[1]
    for r in spec.rows(spec.load()):
        assert r["id"] in unmet, r["id"]
        if r["kind"] == "stretch":
            assert f"stretch (gates nothing) {r['id']}" in unmet
    assert "not measured (bench pa_tran_extracted not built)" in unmet
    for it in spec.load_items():
        if it["status"] == "not_built":
            assert f"not built: {it['kind']} {it['id']}:" in unmet, it["id"]
    assert "no release is cut" in unmet
    assert "not applicable: test_memory_pattern" in unmet
    rep = report(build)
    assert rep["passed"] is True and rep["step"] == "check"
    assert "pa_pout_n64" in rep["unmet"]


def test_slice_figures_are_printed_per_code_corner_and_netlist(build):
    _, text = run_step()
    fig = text.split("SLICE FIGURES", 1)[1].split("MET ROWS", 1)[0]
    lines = [l.split() for l in fig.splitlines() if l.strip().startswith(("schematic", "extracted"))]
    assert len(lines) == 2 * 3 * 5
    ext_typ4 = next(l for l in lines if l[:3] == ["extracted", "typical", "4"])
    res = json.loads((CASES / "results_slice4.json").read_text())
    run = next(r for r in res["runs"] if (r["netlist"], r["corner"], r["code"]) == ("extracted", "typical", 4))
    assert float(ext_typ4[3]) == pytest.approx(run["p_out_dbm"], abs=1e-3)
    assert float(ext_typ4[4]) == pytest.approx(run["p_s_w"] * 1e3, abs=1e-4)
    assert float(ext_typ4[5]) == pytest.approx(run["de"] * 100, abs=1e-2)
    assert float(ext_typ4[6]) == pytest.approx(run["p_drv_w"] * 1e3, abs=1e-4)
    assert float(ext_typ4[7]) == pytest.approx(run["gap_s"] * 1e12, abs=1e-2)
    assert ext_typ4[8] == "P.cell0"                 # the probe the gap was least at
    assert float(ext_typ4[9]) == pytest.approx(run["gap_in_s"] * 1e12, abs=1e-2)
    assert len(ext_typ4) == 10                      # one probe a side: no columns per probe name
    ext_typ0 = next(l for l in lines if l[:3] == ["extracted", "typical", "0"])
    assert ext_typ0[7:9] == ["n/a", "n/a"]          # code 0: static gates, no gap


@pytest.mark.parametrize("step_name", gate.SIGNOFF_STEPS)
def test_a_missing_step_report_fails(build, step_name):
    (build / step_name / "report.json").unlink()
    rc, text = run_step()
    assert rc != 0
    assert re.search(rf"^\s+{step_name}\s+MISSING", text, re.M) and "check: FAILED" in text
    assert report(build)["passed"] is False


def test_a_failed_step_report_fails(build):
    shutil.copy(CASES / "reports" / "lvs_failed.json", build / "lvs" / "report.json")
    rc, text = run_step()
    assert rc != 0 and re.search(r"^\s+lvs\s+FAILED", text, re.M)


def test_a_garbled_step_report_fails(build):
    shutil.copy(CASES / "reports" / "drc_garbled.json", build / "drc" / "report.json")
    with pytest.raises(FlowError, match="drc report garbled"):
        run_step()
    assert report(build)["passed"] is False


def test_a_report_of_another_step_fails(build):
    shutil.copy(CASES / "reports" / "lvs.json", build / "drc" / "report.json")
    with pytest.raises(FlowError, match="garbled"):
        run_step()


def test_a_missing_results_file_fails(build):
    (build / "sim" / "results.json").unlink()
    out = io.StringIO()
    with pytest.raises(FlowError, match="results file missing"):
        gate.step(DESIGN, out=out)
    text = out.getvalue()
    # everything else is still printed before the step fails
    assert "UNMET" in text and "pa_pout_n64" in text
    assert "cannot decide" in text and "PASSED" not in text
    rep = report(build)
    assert rep["passed"] is False and "results file missing" in rep["errors"][0]
    assert "pa_pout_n64" in rep["unmet"]


@pytest.mark.parametrize("case, words", [
    ("results_garbled.json", "results file garbled"),
    ("results_de_percent.json", "de is a fraction"),
])
def test_a_garbled_results_file_fails(build, case, words):
    shutil.copy(CASES / case, build / "sim" / "results.json")
    with pytest.raises(FlowError, match=words):
        run_step()
    assert report(build)["passed"] is False


def _results(mutate) -> dict:
    data = json.loads((CASES / "results_slice4.json").read_text())
    mutate(data)
    return data


@pytest.mark.parametrize("mutate, words", [
    (lambda d: d["runs"][0].update(corner="nokit_tt"), "not in the specification"),
    (lambda d: d["runs"][0].update(netlist="layout"), "netlist"),
    (lambda d: d["runs"][0].update(code=1.0), "code"),
    (lambda d: d["runs"][0].update(code=True), "code"),
    (lambda d: d["runs"][3].update(p_out_dbm=d["runs"][3]["p_out_dbm"] + 0.01), "10 log10"),
    (lambda d: d["runs"][3].pop("p_s_w"), "p_s_w"),
    (lambda d: d["runs"].append(dict(d["runs"][2])), "repeated run"),
    (lambda d: d.update(runs=[]), "no runs"),
    (lambda d: d.update(runs={}), "must be lists"),
    (lambda d: d.update(design="nokit"), "expected one of"),
    (lambda d: d.pop("design"), "no design"),
])
def test_an_ill_formed_results_file_fails(build, mutate, words):
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    with pytest.raises(FlowError, match=words):
        run_step()


def _zero_rail(d):
    # code 0 of the first corner: nothing drawn from the rail, no output
    r = d["runs"][0]
    assert r["code"] == 0
    r.update(p_out_w=0.0, p_out_dbm=None, p_s_w=-1e-12, de=None, gap_s=None)


def test_null_dbm_and_efficiency_where_they_have_no_value_are_accepted(build):
    (build / "sim" / "results.json").write_text(json.dumps(_results(_zero_rail)))
    rc, text = run_step()
    assert rc == 0
    assert re.search(r"schematic\s+typical\s+0\s+-inf\s+-0\.0000\s+n/a\s+0\.2000\s+n/a\s+n/a\s+45\.45", text)


@pytest.mark.parametrize("mutate, words", [
    (lambda d: d["runs"][3].update(p_out_dbm=None), "p_out_dbm null"),
    (lambda d: d["runs"][3].update(de=None), "de null"),
    (lambda d: d["runs"][3].update(p_s_w=-1e-3), "de .* for p_s_w"),
    (lambda d: d["runs"][3].update(p_out_w=-1e-3), "negative p_out_w"),
    (lambda d: d["runs"][3].update(gap_s="20p"), "gap_s"),
])
def test_nulls_where_a_figure_exists_fail(build, mutate, words):
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    with pytest.raises(FlowError, match=words):
        run_step()


# the driver-rail power and the gaps (runs[3]: schematic, typical, code 3;
# runs[0]: code 0)
@pytest.mark.parametrize("mutate, words", [
    (lambda d: d["runs"][3].pop("p_drv_w"), "p_drv_w = 'absent'"),
    (lambda d: d["runs"][3].update(p_drv_w=None), "p_drv_w = None"),
    (lambda d: d["runs"][3].update(p_drv_w="1 mW"), "p_drv_w"),
    (lambda d: d["runs"][3].update(p_drv_w=float("inf")), "p_drv_w = inf"),
    (lambda d: d["runs"][0].pop("p_drv_w"), "p_drv_w"),
    (lambda d: d["runs"][3].pop("gap_in_s"), "gap_in_s"),
    (lambda d: d["runs"][0].update(gap_in_s=None), "gap_in_s"),
    (lambda d: d["runs"][3].pop("gap_s"), "gap_s = 'absent' at code 3"),
    (lambda d: d["runs"][3].update(gap_s=None), "gap_s = None at code 3"),
    (lambda d: d["runs"][3].pop("gap_n_off_p_on_s"), "gap_n_off_p_on_s"),
    (lambda d: d["runs"][3].update(gap_p_off_n_on_s=float("nan")), "gap_p_off_n_on_s"),
    (lambda d: d["runs"][3].update(gap_s=d["runs"][3]["gap_s"] + 1e-12), "not the least"),
    (lambda d: d["runs"][0].update(gap_s=20e-12), "code 0 \\(static gates\\)"),
    (lambda d: d["runs"][0].pop("gap_p_off_n_on_s"), "code 0"),
])
def test_missing_or_garbled_driver_power_and_gaps_fail(build, mutate, words):
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    with pytest.raises(FlowError, match=words):
        run_step()
    assert report(build)["passed"] is False


def test_the_slice_gap_and_driver_power_are_printed(build):
    def mutate(d):
        for r in d["runs"]:
            r["p_drv_w"] = 6.25e-3
            if r["code"] > 0:
                # the N side's probe holds the least gap this time
                r.update(gap_n_off_p_on_s=30e-12, gap_p_off_n_on_s=25e-12, gap_s=25e-12)
                r["probe_gaps"] = {"P.cell0": {"gap_n_off_p_on_s": 31e-12, "gap_p_off_n_on_s": 27e-12},
                                   "N.cell0": {"gap_n_off_p_on_s": 30e-12, "gap_p_off_n_on_s": 25e-12}}
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    rc, text = run_step()
    assert rc == 0 and "P_drv/mW" in text and "gap/ps" in text
    fig = text.split("SLICE FIGURES", 1)[1].split("MET ROWS", 1)[0]
    rows = [l.split() for l in fig.splitlines() if l.strip().startswith(("schematic", "extracted"))]
    assert len(rows) == 30
    assert all(r[6] == "6.2500" for r in rows)
    assert all(r[7:9] == (["n/a", "n/a"] if r[2] == "0" else ["25.00", "N.cell0"]) for r in rows)


def _two_probes(first: str, near_np: float, far_np: float):
    """Mutation of the slice results into two probes a side, "near" and
    "far" (listed `first` first in each run's probe_gaps): at codes > 0 the
    nMOS-off -> pMOS-on gap of N.near is near_np, of N.far far_np, every
    other probe gap 40 ps or more."""
    def mutate(d):
        for r in d["runs"]:
            names = ["near", "far"] if first == "near" else ["far", "near"]
            pg = {}
            for side in ("P", "N"):
                for name in names:
                    if r["code"] == 0:
                        pg[f"{side}.{name}"] = {"gap_n_off_p_on_s": None, "gap_p_off_n_on_s": None}
                        continue
                    np_gap = {"near": near_np, "far": far_np}[name] if side == "N" else 45e-12
                    pg[f"{side}.{name}"] = {"gap_n_off_p_on_s": np_gap, "gap_p_off_n_on_s": 40e-12}
            r["probe_gaps"] = pg
            if r["code"] > 0:
                least = min(near_np, far_np)
                r.update(gap_n_off_p_on_s=least, gap_p_off_n_on_s=40e-12, gap_s=min(least, 40e-12))
    return mutate


@pytest.mark.parametrize("first", ["near", "far"])
@pytest.mark.parametrize("near_np, far_np, at", [(36e-12, 22e-12, "N.far"), (21e-12, 37e-12, "N.near")])
def test_two_probes_a_side_print_the_least_probe_and_each_names_gap(build, first, near_np, far_np, at):
    """Near and far probes (the array's shape), in both orders: the gap
    column names the probe it was least at, and each probe name's least gap
    (both sides, both edges) is printed in its own column."""
    (build / "sim" / "results.json").write_text(json.dumps(_results(_two_probes(first, near_np, far_np))))
    rc, text = run_step()
    assert rc == 0, text
    fig = text.split("SLICE FIGURES", 1)[1].split("MET ROWS", 1)[0]
    head = next(l.split() for l in fig.splitlines() if l.strip().startswith("netlist"))
    names = ["near", "far"] if first == "near" else ["far", "near"]
    assert head[-2:] == [f"{n}/ps" for n in names]
    rows = [l.split() for l in fig.splitlines() if l.strip().startswith(("schematic", "extracted"))]
    assert len(rows) == 30
    want = {"near": f"{min(near_np, 40e-12) * 1e12:.2f}", "far": f"{min(far_np, 40e-12) * 1e12:.2f}"}
    for r in rows:
        if r[2] == "0":
            assert r[7:9] == ["n/a", "n/a"] and r[-2:] == ["n/a", "n/a"]
            continue
        assert r[7] == f"{min(near_np, far_np) * 1e12:.2f}" and r[8] == at
        assert r[-2:] == [want[n] for n in names]


# the probes' gaps and the currents (runs[3]: schematic, typical, code 3;
# runs[0]: code 0)
def _probe(d, i, key="P.cell0"):
    return d["runs"][i]["probe_gaps"][key]


@pytest.mark.parametrize("mutate, words", [
    (lambda d: d["runs"][3].pop("probe_gaps"), "probe_gaps = 'absent'"),
    (lambda d: d["runs"][0].pop("probe_gaps"), "probe_gaps = 'absent'"),
    (lambda d: d["runs"][3].update(probe_gaps={}), "not a map of probes"),
    (lambda d: d["runs"][3].update(probe_gaps=[]), "not a map of probes"),
    (lambda d: d["runs"][3]["probe_gaps"].update({"X.cell1": _probe(d, 3)}), "'X.cell1' is not <side>.<name>"),
    (lambda d: d["runs"][3]["probe_gaps"].update({"Pcell1": _probe(d, 3)}), "'Pcell1' is not"),
    (lambda d: d["runs"][3]["probe_gaps"].pop("N.cell0"), r"no probe of side\(s\) \['N'\]"),
    (lambda d: _probe(d, 3).pop("gap_p_off_n_on_s"), r"probe_gaps\['P.cell0'\] = "),
    (lambda d: _probe(d, 3).update(gap_x=1e-12), r"probe_gaps\['P.cell0'\] = "),
    (lambda d: _probe(d, 3, "N.cell0").update(gap_n_off_p_on_s=None), r"N.cell0'\].gap_n_off_p_on_s = None at code 3"),
    (lambda d: _probe(d, 3).update(gap_n_off_p_on_s="27 ps"), "gap_n_off_p_on_s = '27 ps'"),
    (lambda d: _probe(d, 0).update(gap_p_off_n_on_s=20e-12), r"code 0 \(static gates\) with probe_gaps"),
    # the run's gaps are not the least over its probes
    (lambda d: _probe(d, 3).update(gap_n_off_p_on_s=60e-12), "gap_n_off_p_on_s .* not the least over the probes"),
    (lambda d: _probe(d, 3).update(gap_p_off_n_on_s=1e-12), "gap_p_off_n_on_s .* not the least over the probes"),
    (lambda d: d["runs"][3].pop("i_sw_avg_a"), "i_sw_avg_a = 'absent'"),
    (lambda d: d["runs"][0].pop("i_drv_peak_a"), "i_drv_peak_a = 'absent'"),
    (lambda d: d["runs"][3].update(i_sw_peak_a=None), "i_sw_peak_a = None"),
    (lambda d: d["runs"][0].update(i_drv_avg_a=None), "i_drv_avg_a = None"),
    (lambda d: d["runs"][3].update(i_drv_avg_a=float("nan")), "i_drv_avg_a = nan"),
    (lambda d: d["runs"][3].update(i_sw_avg_a="3 mA"), "i_sw_avg_a = '3 mA'"),
    (lambda d: d["runs"][3].update(i_sw_avg_a=-1e-3), "i_sw_avg_a -0.001 < 0"),
    (lambda d: d["runs"][0].update(i_drv_avg_a=-1e-6), "i_drv_avg_a -1e-06 < 0"),
    (lambda d: d["runs"][3].update(i_sw_peak_a=0.5 * d["runs"][3]["i_sw_avg_a"]), "i_sw_peak_a .* below"),
    (lambda d: d["runs"][3].update(i_drv_peak_a=0.5 * d["runs"][3]["i_drv_avg_a"]), "i_drv_peak_a .* below"),
    (lambda d: d["runs"][3].pop("i_top_rms_a"), "i_top_rms_a = 'absent'"),
    (lambda d: d["runs"][0].update(i_top_peak_a=None), "i_top_peak_a = None"),
    (lambda d: d["runs"][3].update(i_top_rms_a=1e-3), "i_top_rms_a = 0.001"),
    (lambda d: d["runs"][3]["i_top_rms_a"].pop("N"), "i_top_rms_a = .*not"),
    (lambda d: d["runs"][3]["i_top_peak_a"].update(X=1.0), "i_top_peak_a = .*not"),
    (lambda d: d["runs"][3]["i_top_rms_a"].update(P=-1e-3), "i_top_rms_a.P = -0.001"),
    (lambda d: d["runs"][3]["i_top_peak_a"].update(N=None), "i_top_peak_a.N = None"),
    (lambda d: d["runs"][3]["i_top_peak_a"].update(N=float("inf")), "i_top_peak_a.N = inf"),
    (lambda d: d["runs"][3]["i_top_peak_a"].update(N=0.5 * d["runs"][3]["i_top_rms_a"]["N"]),
     "i_top_peak_a.N .* below i_top_rms_a.N"),
])
def test_missing_or_garbled_probe_gaps_and_currents_fail(build, mutate, words):
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    with pytest.raises(FlowError, match=words):
        run_step()
    assert report(build)["passed"] is False


def test_a_negative_switch_rail_mean_at_code_zero_is_leakage_and_accepted(build):
    """At code 0 the switch rail carries only leakage, of either sign (as
    p_s_w <= 0 with de null is accepted there); its peak still bounds it."""
    def mutate(d):
        r = d["runs"][0]
        r.update(p_out_w=0.0, p_out_dbm=None, p_s_w=-1e-12, de=None, i_sw_avg_a=-1e-12, i_sw_peak_a=5e-12)
    (build / "sim" / "results.json").write_text(json.dumps(_results(mutate)))
    assert run_step()[0] == 0


def test_results_with_a_nan_fail(build):
    text = json.dumps(_results(lambda d: d["runs"][3].update(de=float("nan"))))
    assert "NaN" in text          # json writes NaN, which json also reads
    (build / "sim" / "results.json").write_text(text)
    with pytest.raises(FlowError, match="de = nan"):
        run_step()


def test_results_named_by_the_top_cell_are_accepted(build):
    data = _results(lambda d: d.update(design="scpa_slice4"))
    (build / "sim" / "results.json").write_text(json.dumps(data))
    assert run_step()[0] == 0


# ------------------------------------------------------------ planned runs

# The plan of slice4: both netlist kinds x the specification's three corners
# x the codes of params/slice4.toml [bench] codes (0..4): 30 runs.

def _runs_text(text: str) -> str:
    return text.split("check: FAILED", 1)[1] if "check: FAILED" in text else ""


def test_the_plan_is_every_kind_corner_and_code():
    plan = gate.planned_runs(["typical", "slow", "fast"], [0, 1, 2, 3, 4])
    assert len(plan) == 30 and len(set(plan)) == 30
    assert plan[0] == ("schematic", "typical", 0) and plan[-1] == ("extracted", "fast", 4)


def test_results_lacking_one_corners_runs_fail(build):
    data = _results(lambda d: d.update(runs=[r for r in d["runs"] if r["corner"] != "slow"]))
    (build / "sim" / "results.json").write_text(json.dumps(data))
    rc, text = run_step()
    assert rc != 0
    failed = _runs_text(text)
    assert "lack 10 planned runs" in failed
    for kind in ("schematic", "extracted"):
        for code in range(5):
            assert f"{kind}/slow/code {code}" in failed
    assert "typical/code" not in failed and "fast/code" not in failed
    rep = report(build)
    assert rep["passed"] is False and len(rep["runs_missing"]) == 10


def test_results_lacking_one_code_fail(build):
    data = _results(lambda d: d.update(runs=[r for r in d["runs"] if r["code"] != 3]))
    (build / "sim" / "results.json").write_text(json.dumps(data))
    rc, text = run_step()
    assert rc != 0
    failed = _runs_text(text)
    assert "lack 6 planned runs" in failed
    assert all(f"{k}/{c}/code 3" in failed for k in ("schematic", "extracted")
               for c in ("typical", "slow", "fast"))


def test_results_lacking_a_single_run_fail(build):
    data = _results(lambda d: d.update(runs=[r for r in d["runs"] if
                                            (r["netlist"], r["corner"], r["code"]) != ("extracted", "fast", 4)]))
    (build / "sim" / "results.json").write_text(json.dumps(data))
    rc, text = run_step()
    assert rc != 0 and "lack 1 planned run: extracted/fast/code 4" in _runs_text(text)


def test_results_holding_a_run_not_planned_fail(build):
    def extra(d):
        r = copy.deepcopy(next(r for r in d["runs"] if (r["netlist"], r["corner"], r["code"])
                               == ("extracted", "typical", 4)))
        r["code"] = 5
        d["runs"].append(r)
    (build / "sim" / "results.json").write_text(json.dumps(_results(extra)))
    rc, text = run_step()
    assert rc != 0
    assert "1 run that was not planned: extracted/typical/code 5" in _runs_text(text)
    assert report(build)["runs_unplanned"] == ["extracted/typical/code 5"]


def test_results_holding_every_planned_run_pass(build):
    rc, _ = run_step()
    assert rc == 0
    rep = report(build)
    assert rep["runs_missing"] == [] and rep["runs_unplanned"] == []


# ------------------------------------------------------------ the parameter file

def _as_design(build: Path, name: str) -> Path:
    """A copy of the build folder under another design name (no params/<name>.toml)."""
    d = build.parent / name
    shutil.copytree(build, d)
    res = json.loads((d / "sim" / "results.json").read_text())
    res["design"] = name
    (d / "sim" / "results.json").write_text(json.dumps(res))
    return d


def test_a_design_without_a_parameter_file_fails(build):
    d = _as_design(build, "noparams")
    out = io.StringIO()
    with pytest.raises(FlowError, match="no parameter file for design 'noparams'"):
        gate.step("noparams", out=out)
    rep = json.loads((d / "check" / "report.json").read_text())
    assert rep["passed"] is False and "no parameter file" in rep["errors"][0]


def test_a_garbled_parameter_file_fails(build, tmp_path, monkeypatch):
    bad = tmp_path / "slice4.toml"
    bad.write_text((REPO / "params" / "slice4.toml").read_text() + "\n[bench\n")
    monkeypatch.setattr(gate, "params_file", lambda design: bad)
    with pytest.raises(FlowError, match="parameter file unreadable"):
        run_step()
    assert report(build)["passed"] is False


@pytest.mark.parametrize("mutate, words", [
    (lambda p: p["bench"].pop("codes"), "codes"),
    (lambda p: p["bench"].update(codes=[]), "codes"),
    (lambda p: p["bench"].update(codes=[0, "1"]), "codes"),
    (lambda p: p["bench"].update(codes=[0, 1, 1]), "codes"),
    (lambda p: p["design"].pop("name"), "name"),
])
def test_a_parameter_file_without_a_plan_fails(mutate, words):
    import tomllib
    params = tomllib.loads((REPO / "params" / "slice4.toml").read_text())
    mutate(params)
    with pytest.raises(FlowError, match=words):
        gate.params_plan(params)


CORNERS = ["typical", "slow", "fast"]


def test_bench_corners_plan_the_runs():
    """[bench] corners (pa64: the typical corner) set the runs the results
    must hold; absent, every corner of the specification."""
    import tomllib
    pa64 = tomllib.loads((REPO / "params" / "pa64.toml").read_text())
    assert gate.params_corners(pa64, CORNERS) == ["typical"]
    slice4 = tomllib.loads((REPO / "params" / "slice4.toml").read_text())
    assert gate.params_corners(slice4, CORNERS) == CORNERS
    assert gate.planned_runs(["typical"], [0, 64]) == [
        ("schematic", "typical", 0), ("schematic", "typical", 64),
        ("extracted", "typical", 0), ("extracted", "typical", 64)]


@pytest.mark.parametrize("corners, words", [
    ([], "non-empty"), ("typical", "non-empty"), (["typical", "typical"], "distinct"),
    (["nominal"], "not corners of the specification"), ([3], "non-empty")])
def test_garbled_bench_corners_fail(corners, words):
    with pytest.raises(FlowError, match=words):
        gate.params_corners({"bench": {"corners": corners}}, CORNERS)


# ------------------------------------------------------------ met rows

def test_a_met_row_not_measured_fails_the_step(build):
    # test copy of spec/met_rows.toml listing pa_pout_n64, whose bench is not built
    rc, text = run_step(met_path=CASES / "met_rows_pout.toml")
    assert rc != 0
    assert "row pa_pout_n64 once met is now unmet" in text
    assert report(build)["met_rows_missed"] == ["pa_pout_n64"]


def test_a_stretch_row_in_met_rows_is_refused(build):
    with pytest.raises(FlowError, match="stretch rows gate nothing"):
        run_step(met_path=CASES / "met_rows_stretch.toml")


def with_bench_built(bench: str, design: str) -> list[dict]:
    its = copy.deepcopy(spec.load_items())
    for it in its:
        if it["id"] == bench:
            it.update(status="built", path="aster/gate.py", test="tests/test_gate_step.py", design=design)
    return its


def run_check(build: Path, items: list[dict], met: list[str]) -> tuple[int, dict, str]:
    out = io.StringIO()
    params = spec.load_toml(REPO / "params" / f"{DESIGN}.toml", "parameter file")
    rc, rep = gate.check(DESIGN, build=build, spec=spec.load(), items=items, met=met,
                         params=params, out=out)
    return rc, rep, out.getvalue()


def _place(build: Path, design: str, case: str) -> None:
    d = build.parent / design / "sim"
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, d / "results.json")


def _entry(rep: dict, rid: str) -> dict:
    return next(e for e in rep["rows"] if e["id"] == rid)


def test_a_met_row_missed_at_one_corner_fails(build):
    _place(build, "pa64", "results_pa64_pout_slow_low.json")
    items = with_bench_built("pa_tran_extracted", "pa64")
    rc, rep, text = run_check(build, items, ["pa_pout_n64"])
    assert rc != 0
    e = _entry(rep, "pa_pout_n64")
    assert e["state"] == "unmet" and e["per_corner"] == {"typical": "pass", "slow": "fail", "fast": "pass"}
    assert e["worst"] == pytest.approx(7.99) and e["worst_corner"] == "slow"
    assert "fails at slow" in text and "FAILS the gate" in text


def test_a_met_row_still_met_passes(build):
    _place(build, "pa64", "results_pa64_met.json")
    items = with_bench_built("pa_tran_extracted", "pa64")
    rc, rep, text = run_check(build, items, ["pa_pout_n64"])
    assert rc == 0
    e = _entry(rep, "pa_pout_n64")
    assert e["state"] == "met" and e["worst"] == pytest.approx(8.01) and e["worst_corner"] == "slow"
    assert _entry(rep, "pa_de_n64")["state"] == "met"          # 31 % at slow
    # measured by a built bench but lacking codes 0..63: unmet, not measured
    amp = _entry(rep, "pa_amplitude_monotonic")
    assert amp["state"] == "unmet" and "not measured at typical, slow, fast" in amp["reason"]
    met_part = text.split("MET ROWS", 1)[1].split("\nUNMET", 1)[0]
    assert "pa_pout_n64" in met_part and "pa_de_n64" in met_part
    assert "not yet in spec/met_rows.toml" in met_part          # pa_de_n64 is met, not listed


def test_a_binding_row_unmet_but_never_met_does_not_gate(build):
    _place(build, "pa64", "results_pa64_pout_slow_low.json")
    items = with_bench_built("pa_tran_extracted", "pa64")
    rc, rep, text = run_check(build, items, [])
    assert rc == 0
    assert "pa_pout_n64" in rep["unmet"]
    assert "no release is cut" in text


def test_a_met_row_whose_results_are_missing_fails(build):
    items = with_bench_built("pa_tran_extracted", "pa64")          # no build/pa64/sim/results.json
    rc, rep, _ = run_check(build, items, ["pa_pout_n64"])
    assert rc != 0
    assert "no results file for design pa64" in _entry(rep, "pa_pout_n64")["reason"]


def test_garbled_results_of_a_bench_design_fail(build):
    _place(build, "pa64", "results_garbled.json")
    items = with_bench_built("pa_tran_extracted", "pa64")
    with pytest.raises(FlowError, match="garbled"):
        run_check(build, items, [])


def test_a_stretch_row_missed_does_not_fail(build):
    _place(build, "ldo", "results_ldo_stretch_missed.json")
    items = with_bench_built("ldo_startup", "ldo")
    items = [dict(it, status="built", path="aster/gate.py", design="ldo")
             if it["id"] == "ldo_psrr_loopgain" else it for it in items]
    rc, rep, text = run_check(build, items, [])
    assert rc == 0
    st = _entry(rep, "ldo_startup")
    assert st["state"] == "unmet" and st["per_corner"]["slow"] == "fail"     # exactly 2 us: strict
    assert st["worst"] == pytest.approx(2.0) and st["worst_corner"] == "slow"
    ps = _entry(rep, "ldo_psrr_10mhz")
    assert ps["state"] == "unmet" and ps["worst"] == pytest.approx(29.9)
    assert ps["prints"]["phase_margin_deg"] == {"typical": 62.0, "slow": 55.0, "fast": 70.0}
    assert "stretch (gates nothing) ldo_startup" in text
    assert "phase_margin_deg (printed, no limit): typical 62" in text


def test_a_row_whose_bench_is_not_an_item_fails(build):
    its = [it for it in spec.load_items() if it["id"] != "ldo_quiescent"]
    with pytest.raises(FlowError, match="ldo_quiescent"):
        run_check(build, its, [])


def test_the_command_line_step(build):
    import os
    import subprocess
    import sys
    cmd = [sys.executable, "-m", "aster", "check", "--design", DESIGN]
    env = dict(os.environ)                      # ASTER_BUILD set by the fixture
    ok = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "UNMET" in ok.stdout and "check: PASSED" in ok.stdout
    shutil.copy(CASES / "results_garbled.json", build / "sim" / "results.json")
    bad = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert bad.returncode == 2 and "garbled" in bad.stderr
    (build / "pex" / "report.json").unlink()
    shutil.copy(CASES / "results_slice4.json", build / "sim" / "results.json")
    miss = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert miss.returncode == 1 and "check: FAILED" in miss.stdout


def test_a_met_stretch_row_is_printed_with_its_phase_margin(build, tmp_path):
    data = json.loads((CASES / "results_ldo_stretch_missed.json").read_text())
    for f in data["figures"]:
        if f["row"] == "ldo_psrr_10mhz" and "name" not in f:
            f["value"] = 30.0                       # at the limit of a min row: met
    d = build.parent / "ldo" / "sim"
    d.mkdir(parents=True)
    (d / "results.json").write_text(json.dumps(data))
    items = [dict(it, status="built", path="aster/gate.py", design="ldo")
             if it["id"] == "ldo_psrr_loopgain" else it for it in spec.load_items()]
    rc, rep, text = run_check(build, items, [])
    assert rc == 0 and _entry(rep, "ldo_psrr_10mhz")["state"] == "met"
    met_part = text.split("MET ROWS", 1)[1].split("\nUNMET", 1)[0]
    assert "stretch ldo_psrr_10mhz" in met_part
    assert "phase_margin_deg (printed, no limit): typical 62, slow 55, fast 70" in met_part
    assert "ldo_psrr_10mhz" not in rep["unmet"]


def test_results_of_the_spine_sim_step_fail(build):
    # a results file written by the spine's `python -m aster sim`, before the
    # bench reported the driver-rail power and the gaps
    # (tests/fixtures/gate/README.md): the gate names the missing field.
    # That the gate reads what the sim step writes now is tested on a real
    # run in tests/test_bench_run.py (test_step_results_are_read_by_the_gate).
    shutil.copy(REPO / "tests" / "fixtures" / "gate" / "results_slice4_sim.json",
                build / "sim" / "results.json")
    with pytest.raises(FlowError, match="p_drv_w = 'absent'"):
        run_step()
    assert report(build)["passed"] is False


def test_results_of_the_gated_slice_sim_step_before_the_probes_are_refused(build):
    # a results file written by the sim step of `make check` on the slice of
    # gated cells before the bench reported each probe's gaps and the
    # currents (tests/fixtures/gate/README.md): the gate names the missing field
    shutil.copy(REPO / "tests" / "fixtures" / "gate" / "results_slice4_gated_sim.json",
                build / "sim" / "results.json")
    with pytest.raises(FlowError, match="probe_gaps = 'absent'"):
        run_step()
    assert report(build)["passed"] is False
