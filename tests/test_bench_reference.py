"""The independent reference at n = N (aster.bench.reference) and its check.

Pure tests first: the model on limits a hand can check, the kit log and
curve readers, the comparison and its band (inputs in
tests/cases/reference/), the gate's part on copies of the built slice4
with made-up reports (tests/conftest_gate.py). Then two that run ngspice:
the kit deck at the typical corner, and the refcheck step on a copy
(three kit decks, about a second each).
"""
from __future__ import annotations

import copy
import dataclasses
import io
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aster import gate, spec
from aster.bench import reference as ref
from aster.bench.network import design
from aster.paths import REPO, FlowError, load_params

from conftest_gate import write_reports
from conftest_signoff import built_slice4, design_copy  # noqa: F401

CASES = REPO / "tests" / "cases" / "reference"
GATE_CASES = REPO / "tests" / "cases" / "gate"
LO, HI = ref.BAND
FC = 2.2e9
C_UNIT = 500e-15


# ================================================================ the model

def hand_p_out_d1(n: int, r_x: float, v: float) -> float:
    """Lossless SCPA at D = 1 with ideal switches (hand analysis).

    Each side's bottom plates are a square wave 0..V: fundamental
    amplitude V1 = (2/pi) V sin(pi D / 2) = 2V/pi. From them the source sees
    the array -jX (X = 1/(w N C)) in series with L1 (jX, tuned to N C) in
    parallel with r_x (what L2/Cm make of R_L/2 at fc, lossless):
    Z = -jX + jX r_x / (r_x + jX). The sides are in anti-phase, so each
    side's power |V1/Z|^2 Re(Z) / 2 reaches R_L; both sides: |V1|^2 Re Z / |Z|^2."""
    x = 1.0 / (2 * math.pi * FC * n * C_UNIT)
    z = -1j * x + 1j * x * r_x / (r_x + 1j * x)
    v1 = 2.0 * v / math.pi
    return v1 ** 2 * z.real / abs(z) ** 2


@pytest.mark.parametrize("n, r_x", [(64, 3.0), (64, 20.0), (4, 20.0)])
def test_lossless_ideal_switches_at_d1_give_the_hand_analysis(n, r_x):
    net = design(n, C_UNIT, FC, r_x, 50.0, q=1e12)            # R1, R2 ~ 0
    r = ref.solve(net, 1.0, 1.0, 1e-3, 1e-3, 1e-18)           # Ron, c_d ~ 0, no Open phase
    assert r.p_out_w == pytest.approx(hand_p_out_d1(n, r_x, 1.0), rel=1e-3)
    # every watt drawn reaches R_L (fundamental and harmonics): DE of all of it 100 %
    assert r.p_s_w == pytest.approx(r.p_load_w, rel=1e-3)
    assert r.p_switch_w < 1e-3 * r.p_s_w and r.p_r1_w + r.p_r2_w < 1e-6 * r.p_s_w


def test_lossless_de_of_the_fundamental_is_100_percent_where_the_network_filters():
    # N = 64, r_x = 3: the harmonics reaching R_L are below 0.1 % of the power
    net = design(64, C_UNIT, FC, 3.0, 50.0, q=1e12)
    r = ref.solve(net, 1.0, 1.0, 1e-3, 1e-3, 1e-18)
    assert r.de == pytest.approx(1.0, abs=1e-3)


def _hard_switching_w(r: ref.Reference, n: int, c_d_cell: float, v: float) -> float:
    """The Open-phase approximation's own loss with ideal switches: at the
    start of Up (Down) the floating bottom plate is set to V (0); C_d = N c_d
    takes 1/2 C_d dV^2. Phases: Up-Down, Open1, Down-Up, Open2; va_ends_v[k]
    = (V_a+, V_a-) at the end of phase k."""
    (_, _), (p1, m1), (_, _), (p3, m3) = r.va_ends_v
    dv2 = (v - p3) ** 2 + p1 ** 2 + (v - m1) ** 2 + m3 ** 2
    return 0.5 * n * c_d_cell * dv2 * FC


def test_lossless_at_d08_loses_only_the_open_phase_approximations_hard_switching():
    n, c_d = 64, 58e-15
    net = design(n, C_UNIT, FC, 3.0, 50.0, q=1e12)
    r = ref.solve(net, 1.0, 0.8, 1e-3, 1e-3, c_d)
    hs = _hard_switching_w(r, n, c_d, 1.0)
    assert hs > 0.05 * r.p_s_w                                   # the approximation costs something
    assert r.p_s_w - r.p_load_w == pytest.approx(hs, rel=1e-3)
    # within that approximation, everything else reaches the load: DE -> 100 %
    assert r.p_load_w / (r.p_s_w - hs) == pytest.approx(1.0, abs=1e-3)
    # and the Open-phase swing is what the report prints
    assert r.va_open_min_v < 0.0 < 1.0 < r.va_open_max_v


def test_hard_switching_vanishes_with_the_drain_capacitance():
    net = design(64, C_UNIT, FC, 3.0, 50.0, q=1e12)
    r = ref.solve(net, 1.0, 0.8, 1e-3, 1e-3, 0.58e-15)       # c_d / 100
    big = ref.solve(net, 1.0, 0.8, 1e-3, 1e-3, 58e-15)
    assert 1 - r.p_load_w / r.p_s_w < 1 - big.p_load_w / big.p_s_w


@pytest.mark.parametrize("n, r_x", [(4, 20.0), (64, 3.0)])
def test_p_out_and_p_s_scale_as_v_squared(n, r_x):
    net = design(n, C_UNIT, FC, r_x, 50.0, 15.0)
    a = ref.solve(net, 1.0, 0.8, 32.4, 19.8, 58e-15)
    b = ref.solve(net, 2.0, 0.8, 32.4, 19.8, 58e-15)
    assert b.p_out_w == pytest.approx(4 * a.p_out_w, rel=1e-9)
    assert b.p_s_w == pytest.approx(4 * a.p_s_w, rel=1e-9)
    assert b.de == pytest.approx(a.de, rel=1e-9)


@pytest.mark.parametrize("n, r_x", [(4, 20.0), (64, 20.0), (64, 3.0)])
def test_energy_balance_closes(n, r_x):
    net = design(n, C_UNIT, FC, r_x, 50.0, 15.0)
    r = ref.solve(net, 1.0, 0.8, 32.4, 19.8, 58e-15)
    losses = r.p_load_w + r.p_r1_w + r.p_r2_w + r.p_switch_w
    assert r.p_s_w == pytest.approx(losses, rel=1e-9)
    assert 0 < r.p_out_w < r.p_load_w < r.p_s_w


def test_gramian_by_doubling_matches_the_kronecker_form():
    net = design(64, C_UNIT, FC, 20.0, 50.0, 15.0)
    rng = np.random.default_rng(7)
    for sp, sm, tau in ref.phases(0.8, 1 / FC):
        cond = {ref.UP: (64 / 32.4, 0.0), ref.DOWN: (0.0, 64 / 19.8), ref.OPEN: (0.0, 0.0)}
        a, b = ref._phase_system(net, 64 * 58e-15, (cond[sp], cond[sm]), 1.0)
        f = ref._augmented(a, b)
        z0 = np.append(rng.normal(size=ref.NX) * 0.3, 1.0)
        g1, g2 = ref._gramian(f, z0, tau), ref._gramian_kron(f, z0, tau)
        assert np.max(np.abs(g1 - g2)) < 1e-10 * np.max(np.abs(g2)), (sp, sm)


def test_the_own_matrix_exponential_matches_scipys():
    import scipy.linalg
    net = design(64, C_UNIT, FC, 3.0, 50.0, 15.0)
    # rounding grows with the squarings: 8 for the kit's values, 25 for the 1 mOhm limit
    for ron, c_d, tol in ((32.4, 58e-15, 1e-12), (1e-3, 58e-15, 1e-7)):
        for sp, sm, tau in ref.phases(0.8, 1 / FC):
            cond = {ref.UP: (64 / ron, 0.0), ref.DOWN: (0.0, 64 / ron), ref.OPEN: (0.0, 0.0)}
            f = ref._augmented(*ref._phase_system(net, 64 * c_d, (cond[sp], cond[sm]), 1.0)) * tau
            mine, theirs = ref._expm(f), scipy.linalg.expm(f)
            assert np.max(np.abs(mine - theirs)) < tol * max(1.0, np.max(np.abs(theirs)))
            fc = f - 1j * 0.3 * np.eye(f.shape[0])
            assert np.max(np.abs(ref._expm(fc) - scipy.linalg.expm(fc))) < tol * max(
                1.0, np.max(np.abs(scipy.linalg.expm(fc))))


def _switches(r_p: float, r_n: float, curve_p=None, curve_n=None) -> ref.Switches:
    v = np.linspace(-1.6, 1.6, 321)
    return ref.Switches(corner="typical", ron_p_ohm=r_p, ron_n_ohm=r_n, c_d_f=58e-15,
                        vds_v=0.01, vin_v=1.2, v_sw=1.0,
                        iv_p=curve_p or (tuple(v), tuple(v / r_p)),
                        iv_n=curve_n or (tuple(v), tuple(v / r_n)))


def test_a_linear_switch_curve_is_its_own_large_signal_resistance():
    net = design(4, C_UNIT, FC, 20.0, 50.0, 15.0)
    sw = _switches(40.0, 25.0)
    # start the fixed point away from the curve's resistance
    r = ref.solve_large_signal(net, 1.0, 0.8, dataclasses.replace(sw, ron_p_ohm=20.0, ron_n_ohm=60.0))
    assert r.ron_p_ohm == pytest.approx(40.0, rel=1e-6)
    assert r.ron_n_ohm == pytest.approx(25.0, rel=1e-6)
    lin = ref.solve(net, 1.0, 0.8, 40.0, 25.0, 58e-15)
    assert r.p_out_w == pytest.approx(lin.p_out_w, rel=1e-6) and r.iterations >= 1


def test_a_saturating_switch_has_a_higher_large_signal_resistance():
    net = design(64, C_UNIT, FC, 20.0, 50.0, 15.0)
    v = np.linspace(-1.6, 1.6, 321)
    sat = tuple(8e-3 * np.tanh(v / (32.0 * 8e-3)))      # 32 ohm at the origin, 8 mA at most
    sw = _switches(32.0, 20.0, curve_p=(tuple(v), sat))
    r = ref.solve_large_signal(net, 1.0, 0.8, sw)
    assert r.ron_p_ohm > 1.3 * 32.0
    assert r.ron_n_ohm == pytest.approx(20.0, rel=1e-3)


def test_switch_voltage_extrapolates_beyond_the_curve():
    curve = ((-1.0, 0.0, 1.0), (-0.1, 0.0, 0.1))
    got = ref.switch_voltage(curve, np.array([0.05, 0.2, -0.3]))
    assert got == pytest.approx([0.5, 2.0, -3.0])


def test_solve_refuses_what_it_cannot_model():
    net = design(4, C_UNIT, FC, 20.0, 50.0, 15.0)
    for args in [(1.0, 0.0, 32.0, 20.0, 58e-15), (1.0, 1.2, 32.0, 20.0, 58e-15),
                 (1.0, 0.8, 0.0, 20.0, 58e-15), (1.0, 0.8, 32.0, 20.0, -1.0),
                 (float("nan"), 0.8, 32.0, 20.0, 58e-15)]:
        with pytest.raises(FlowError):
            ref.solve(net, *args)


# ================================================================ kit log and curves

# tests/cases/reference/kit_ok.txt: the ngspice log of the switch deck of
# `python -m aster refcheck --design pa64` (typical corner, commit 4b0c63c),
# its four values rounded to 7 digits; stored as .txt (the project ignores
# *.log: the first copy, kit_ok.log, never reached the repository).
def test_the_kit_log_is_read():
    got = ref.parse_kit_log((CASES / "kit_ok.txt").read_text(), want_mim=True)
    assert got == {"ron_n": 19.83209, "ron_p": 32.40307, "c_d": 5.825711e-14, "c_mim": 5.00046e-13}


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("ASTER_REFERENCE_DONE\n", ""), "completion mark"),
    (lambda t: t.replace("c_d = 5.825711e-14\n", ""), "c_d not printed"),
    (lambda t: t.replace("ron_p = 3.240307e+01", "ron_p = -3.240307e+01"), "not a positive"),
    (lambda t: t.replace("c_mim = 5.000460e-13\n", ""), "c_mim not printed"),
    (lambda t: t + "ron_n = 1.9e+01\n", "printed twice"),
    (lambda t: t.replace("Note:", "Error: unknown subckt\nNote:"), "ngspice log"),
])
def test_a_broken_kit_log_fails(edit, words):
    with pytest.raises(FlowError, match=words):
        ref.parse_kit_log(edit((CASES / "kit_ok.txt").read_text()), want_mim=True)


def test_a_switch_curve_is_read_in_switch_voltage():
    # the pMOS sweep is of the drain voltage: the switch voltage is V - v_d
    text = "\n".join(f"{vd:.3f} {(1.0 - vd) / 30.0:.6e}" for vd in np.linspace(-0.6, 1.6, 23))
    v, i = ref.parse_iv(text, "p", 1.0)
    assert v[0] == pytest.approx(-0.6) and v[-1] == pytest.approx(1.6)
    assert all(b > a for a, b in zip(i, i[1:]))


@pytest.mark.parametrize("text, words", [
    ("0 1\n1 2\n", "points"),
    ("\n".join(f"{x} {abs(x)}" for x in range(-5, 6)), "not strictly rising"),
    ("\n".join(f"{x} {x + 10}" for x in range(-5, 6)), "both directions"),
    ("\n".join(f"{x} {x}" for x in range(-5, 6)) + "\n1 x\n", "garbled"),
])
def test_a_broken_switch_curve_fails(text, words):
    with pytest.raises(FlowError, match=words):
        ref.parse_iv(text, "n", 1.0)


# ================================================================ comparison and band

def _case() -> dict:
    return json.loads((CASES / "compare_n4.json").read_text())


def _compare(data: dict, band=ref.BAND) -> dict:
    return ref.compare(data["runs"], data["reference"], data["n_cells"],
                       ["typical", "slow", "fast"], ["schematic", "extracted"], band)


def _set_ratio(data: dict, kind: str, corner: str, key: str, ratio: float) -> None:
    run = next(r for r in data["runs"] if (r["netlist"], r["corner"], r["code"]) == (kind, corner, 4))
    run[key] = data["reference"][corner][key] * ratio


def test_the_band_catches_a_factor_of_two_and_is_narrower_than_two_either_way():
    assert 0.5 < LO < 1.0 < HI < 2.0
    assert HI / LO < 2.0          # a doubled or halved in-band ratio leaves the band


def test_results_equal_to_the_reference_pass_and_code_0_is_ignored():
    out = _compare(_case())
    assert out["passed"] and out["failures"] == [] and out["missing"] == []
    assert len(out["rows"]) == 6
    assert all(r["ratio_p_out"] == pytest.approx(1.0) and r["ratio_de"] == pytest.approx(1.0)
               for r in out["rows"])


@pytest.mark.parametrize("key, name", [("p_out_w", "P_out"), ("de", "DE")])
@pytest.mark.parametrize("ratio, ok", [
    (LO * (1 + 1e-6), True), (LO * (1 - 1e-6), False),
    (HI * (1 - 1e-6), True), (HI * (1 + 1e-6), False),
])
def test_just_inside_and_just_outside_the_band_on_each_side(key, name, ratio, ok):
    data = _case()
    _set_ratio(data, "extracted", "slow", key, ratio)
    out = _compare(data)
    assert out["passed"] is ok
    row = next(r for r in out["rows"] if (r["netlist"], r["corner"]) == ("extracted", "slow"))
    fig = "p_out" if key == "p_out_w" else "de"
    other = "de" if fig == "p_out" else "p_out"
    assert row[f"{fig}_ok"] is ok and row[f"{other}_ok"] is True      # each figure on its own
    assert row[f"ratio_{fig}"] == pytest.approx(ratio)
    if not ok:
        assert len(out["failures"]) == 1
        assert out["failures"][0].startswith(f"extracted slow: {name} bench/reference")
    # the other corners and the other kind pass
    others = [r for r in out["rows"] if (r["netlist"], r["corner"]) != ("extracted", "slow")]
    assert len(others) == 5 and all(r["p_out_ok"] and r["de_ok"] for r in others)


@pytest.mark.parametrize("key", ["p_out_w", "de"])
@pytest.mark.parametrize("start", [LO * (1 + 1e-9), 1.0, HI * (1 - 1e-9)])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_two_planted_on_an_in_band_result_is_caught(key, start, factor):
    data = _case()
    _set_ratio(data, "schematic", "typical", key, start)
    assert _compare(data)["passed"]
    _set_ratio(data, "schematic", "typical", key, start * factor)
    out = _compare(data)
    assert not out["passed"]
    assert [f.split(":")[0] for f in out["failures"]] == ["schematic typical"]


@pytest.mark.parametrize("drop, missing", [
    ({("extracted", "fast")}, ["extracted fast"]),
    ({("schematic", "typical"), ("schematic", "slow")}, ["schematic typical", "schematic slow"]),
])
def test_missing_results_at_n_fail(drop, missing):
    data = _case()
    data["runs"] = [r for r in data["runs"]
                    if not (r["code"] == 4 and (r["netlist"], r["corner"]) in drop)]
    out = _compare(data)
    assert not out["passed"] and out["missing"] == missing
    assert all(any(m in f and "no result at code n = N = 4" in f for f in out["failures"])
               for m in missing)


def test_no_result_at_n_at_all_fails():
    data = _case()
    data["runs"] = [r for r in data["runs"] if r["code"] != 4]
    out = _compare(data)
    assert not out["passed"] and out["rows"] == [] and len(out["missing"]) == 6


def test_a_null_or_missing_figure_fails():
    data = _case()
    run = next(r for r in data["runs"] if r["code"] == 4 and r["corner"] == "fast")
    run["de"] = None
    out = _compare(data)
    assert not out["passed"] and "DE bench/reference none" in out["failures"][0]


def test_a_band_that_cannot_catch_a_factor_of_two_is_refused():
    with pytest.raises(FlowError, match="factor 2"):
        _compare(_case(), band=(0.5, 1.0))


def test_a_corner_without_a_reference_fails():
    data = _case()
    del data["reference"]["slow"]
    out = _compare(data)
    assert not out["passed"]
    assert sum("no reference at corner 'slow'" in f for f in out["failures"]) == 2


# ================================================================ the gate's part

DESIGN = "slice4"


@pytest.fixture
def build(design_copy) -> Path:
    write_reports(design_copy, DESIGN)
    return design_copy


def run_gate() -> tuple[int, str]:
    out = io.StringIO()
    rc = gate.step(DESIGN, out=out)
    return rc, out.getvalue()


def _section(text: str) -> str:
    return text.split("\nREFERENCE CHECK", 1)[1].split("\ncheck: ", 1)[0]


def test_the_gate_prints_the_reference_check_and_passes(build):
    rc, text = run_gate()
    assert rc == 0, text[-2000:]
    sec = _section(text)
    assert "report passed" in sec and "OUT OF BAND" not in sec
    rows = [l.split() for l in sec.splitlines() if l.strip().startswith(("schematic", "extracted"))]
    assert len(rows) == 6 and all(r[-1] == "ok" for r in rows)


def test_the_gate_fails_without_the_refcheck_report(build):
    (build / "refcheck" / "report.json").unlink()
    rc, text = run_gate()
    assert rc == 1 and "MISSING" in _section(text)
    assert "reference check report missing" in text.split("check: FAILED", 1)[1]


def test_the_gate_fails_on_a_failed_refcheck_report(build):
    p = build / "refcheck" / "report.json"
    rep = json.loads(p.read_text())
    rep.update(passed=False, error="switch deck typical: ngspice exit status 1")
    p.write_text(json.dumps(rep))
    rc, text = run_gate()
    assert rc == 1 and "report FAILED" in _section(text)
    assert "reference check report failed" in text.split("check: FAILED", 1)[1]


def test_the_gate_fails_on_a_refcheck_report_older_than_its_products(build):
    man = build / "scpa_unit.json"
    data = json.loads(man.read_text())
    data["cap_side_nm"] += 10
    man.write_text(json.dumps(data))
    rc, text = run_gate()
    assert rc == 1 and "NOT CURRENT" in _section(text)


def _plant(build: Path, kind: str, corner: str, what: str) -> None:
    """A factor 2 on one result at n = 4, kept consistent in the results
    file's own terms (dBm, de = P_out / P_s)."""
    p = build / "sim" / "results.json"
    data = json.loads(p.read_text())
    r = next(r for r in data["runs"] if (r["netlist"], r["corner"], r["code"]) == (kind, corner, 4))
    if what == "p_out":            # doubles P_out and DE
        r["p_out_w"] *= 2
    else:                          # halves P_s: doubles DE alone
        r["p_s_w"] /= 2
    r["p_out_dbm"] = 10 * math.log10(r["p_out_w"] / 1e-3)
    r["de"] = r["p_out_w"] / r["p_s_w"]
    p.write_text(json.dumps(data))


@pytest.mark.parametrize("what, name", [("p_out", "P_out"), ("de", "DE")])
def test_the_gate_catches_a_factor_two_in_the_results_it_judges(build, what, name):
    _plant(build, "extracted", "slow", what)
    rc, text = run_gate()
    assert rc == 1
    sec = _section(text)
    assert sum("OUT OF BAND" in l for l in sec.splitlines()) == 1
    assert f"extracted slow: {name} bench/reference" in text.split("check: FAILED", 1)[1]


def test_the_gate_fails_when_results_lack_n(build):
    p = build / "sim" / "results.json"
    data = json.loads(p.read_text())
    data["runs"] = [r for r in data["runs"] if not (r["code"] == 4 and r["corner"] == "fast")]
    p.write_text(json.dumps(data))
    rc, text = run_gate()
    failed = text.split("check: FAILED", 1)[1]
    assert rc == 1 and "schematic fast: no result at code n = N = 4" in failed


def test_the_reference_check_does_not_apply_without_n_among_the_codes():
    params = copy.deepcopy(load_params(DESIGN))
    params["bench"]["codes"] = [0, 1, 2]
    lines, failures = ref.gate_section(DESIGN, params, [], ["typical"])
    assert failures == [] and "not applicable" in lines[0]


# ================================================================ with ngspice

def test_kit_switch_values_at_typical(built_slice4, tmp_path):
    params = load_params(DESIGN)
    corner = spec.corners()["typical"]
    side = ref.unit_cap_side_m(built_slice4 / "scpa_unit.json")
    sw = ref.kit_switches(params, "typical", corner, spec.switch_rail_v(), tmp_path, cap_side_m=side)
    # 80 um pMOS at |Vgs| = 1.0 V against 32 um nMOS at 1.2 V
    assert 10 < sw.ron_n_ohm < sw.ron_p_ohm < 100
    assert 10e-15 < sw.c_d_f < 200e-15
    assert sw.c_mim_f == pytest.approx(float(params["unit"]["cap_ff"]) * 1e-15, rel=0.01)
    for v, i in (sw.iv_p, sw.iv_n):
        assert v[0] < 0 < v[-1] and all(b > a for a, b in zip(i, i[1:]))
    r = ref.reference_for(params, sw)
    # the switches saturate: their large-signal resistance is above the small-Vds one
    assert r.ron_p_ohm > sw.ron_p_ohm and r.ron_n_ohm > sw.ron_n_ohm
    assert 0 < r.p_out_w < r.p_s_w and 0.1 < r.de < 0.9


def test_the_refcheck_step_on_a_copy(design_copy):
    (design_copy / "sim").mkdir()
    shutil.copy(GATE_CASES / "results_slice4.json", design_copy / "sim" / "results.json")
    rc = ref.step(DESIGN)
    rep = json.loads((design_copy / "refcheck" / "report.json").read_text())
    assert rep["step"] == "refcheck" and rep["n_cells"] == 4
    assert set(rep["reference"]) == {"typical", "slow", "fast"}
    assert set(rep["products"]) == {"scpa_unit.json", str(REPO / "params" / "slice4.toml")}
    # the made-up results (2 mW at typical) are far below the kit's reference
    assert rc == 1 and rep["passed"] is False and len(rep["rows"]) == 6
    assert any("P_out bench/reference" in f for f in rep["failures"])
    # results equal to the reference pass the gate's re-judgement of the report
    data = json.loads((design_copy / "sim" / "results.json").read_text())
    for r in data["runs"]:
        if r["code"] == 4:
            want = rep["reference"][r["corner"]]
            r["p_out_w"], r["de"] = want["p_out_w"] * 0.9, want["de"] * 0.95
    lines, failures = ref.gate_section(DESIGN, load_params(DESIGN), data["runs"],
                                       list(spec.corners()))
    assert failures == ["reference check report failed"]      # the report's own verdict stands
    assert not any("FAILS" in l for l in lines)


def test_the_refcheck_step_fails_without_results(design_copy):
    with pytest.raises(FlowError, match="results file missing"):
        ref.step(DESIGN)
    rep = json.loads((design_copy / "refcheck" / "report.json").read_text())
    assert rep["passed"] is False and "results file missing" in rep["error"]
