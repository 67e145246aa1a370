"""The gate's pure functions: judge, worst, verdict, measured_values.

Rows come from the specification itself (the limits are the brief's); the
figures are made up for each case, just past and just inside each limit.
"""
from __future__ import annotations

import copy
import math

import pytest

from aster import gate, spec
from aster.paths import FlowError

ROWS = {r["id"]: r for r in spec.rows(spec.load())}
MIN_ROW = ROWS["pa_pout_n64"]            # >= 8 dBm
MIN_PCT_ROW = ROWS["pa_de_n64"]          # >= 30 %
MAX_ROW = ROWS["rail_ripple_n64"]        # <= 60 mV
STRICT_MAX_ROW = ROWS["ldo_startup"]     # < 2 us
SEQ_ROW = ROWS["pa_amplitude_monotonic"] # strictly increasing, 65 points
AREA_ROW = ROWS["macro_area"]            # <= 0.25 mm2, no corner
CORNERS = ["typical", "slow", "fast"]
EPS = 1e-3


def strict_min_row() -> dict:
    # no row of the brief is strict_min; the sense is still judged right
    r = copy.deepcopy(MIN_ROW)
    r.update(id="strict_min_case", sense="strict_min")
    return r


def ramp(n=65, step=0.01):
    return [0.1 + step * k for k in range(n)]


# ------------------------------------------------------------ judge

def test_limits_are_the_briefs():
    assert (MIN_ROW["limit"], MIN_ROW["unit"], MIN_ROW["sense"]) == (8, "dBm", "min")
    assert (MAX_ROW["limit"], MAX_ROW["unit"], MAX_ROW["sense"]) == (60, "mV", "max")
    assert (STRICT_MAX_ROW["limit"], STRICT_MAX_ROW["sense"]) == (2, "strict_max")


@pytest.mark.parametrize("row, inside, past", [
    (MIN_ROW, 8 + EPS, 8 - EPS),
    (MIN_PCT_ROW, 30 + EPS, 30 - EPS),
    (MAX_ROW, 60 - EPS, 60 + EPS),
    (ROWS["ldo_iq"], 200 - EPS, 200 + EPS),
    (AREA_ROW, 0.25 - EPS, 0.25 + EPS),
    (STRICT_MAX_ROW, 2 - EPS, 2 + EPS),
    (strict_min_row(), 8 + EPS, 8 - EPS),
])
def test_just_inside_passes_and_just_past_fails(row, inside, past):
    assert gate.judge(row, inside) == gate.PASS
    assert gate.judge(row, past) == gate.FAIL


def test_at_the_limit():
    assert gate.judge(MIN_ROW, 8) == gate.PASS          # "at least 8 dBm"
    assert gate.judge(MAX_ROW, 60) == gate.PASS         # "no greater than 60 mV"
    assert gate.judge(STRICT_MAX_ROW, 2) == gate.FAIL   # "under 2 us": at the limit fails
    assert gate.judge(strict_min_row(), 8) == gate.FAIL


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "8.5", True, [9.0]])
def test_a_figure_that_is_not_a_number_fails(bad):
    assert gate.judge(MIN_ROW, bad) == gate.FAIL
    assert gate.judge(MAX_ROW, bad) == gate.FAIL


def test_strictly_increasing():
    assert gate.judge(SEQ_ROW, ramp()) == gate.PASS
    equal = ramp()
    equal[30] = equal[29]                  # one equal step
    assert gate.judge(SEQ_ROW, equal) == gate.FAIL
    down = ramp()
    down[40] = down[39] - 1e-6             # one decreasing step
    assert gate.judge(SEQ_ROW, down) == gate.FAIL
    last = ramp()
    last[-1] = last[-2]                    # the last step equal
    assert gate.judge(SEQ_ROW, last) == gate.FAIL
    first = ramp()
    first[0] = first[1] + 1e-9             # the first step decreasing
    assert gate.judge(SEQ_ROW, first) == gate.FAIL


def test_strictly_increasing_needs_every_point():
    assert gate.judge(SEQ_ROW, ramp(64)) == gate.FAIL   # 64 of 65 codes
    assert gate.judge(SEQ_ROW, ramp(66)) == gate.FAIL
    holed = ramp()
    holed[10] = math.nan
    assert gate.judge(SEQ_ROW, holed) == gate.FAIL
    assert gate.judge(SEQ_ROW, 1.0) == gate.FAIL
    assert gate.judge(SEQ_ROW, None) == gate.FAIL


def test_unknown_sense_is_an_error():
    r = copy.deepcopy(MIN_ROW)
    r["sense"] = "about"
    with pytest.raises(FlowError, match="unknown sense"):
        gate.judge(r, 9.0)


# ------------------------------------------------------------ verdict over corners

def all_pass(row) -> dict:
    good = {"min": 9.0, "max": 50.0, "strict_max": 1.0}[row["sense"]]
    return {c: good for c in CORNERS}


def test_all_corners_inside_pass():
    for row in (MIN_ROW, MAX_ROW, STRICT_MAX_ROW):
        assert gate.verdict(row, all_pass(row))["passed"]
    assert gate.verdict(SEQ_ROW, {c: ramp() for c in CORNERS})["passed"]


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_below_a_min_row_fails(corner):
    vals = all_pass(MIN_ROW)
    vals[corner] = 8 - EPS
    v = gate.verdict(MIN_ROW, vals)
    assert not v["passed"]
    assert v["failing"] == [corner] and v["missing"] == []
    assert (v["worst"], v["worst_corner"]) == (8 - EPS, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_above_a_max_row_fails(corner):
    vals = all_pass(MAX_ROW)
    vals[corner] = 60 + EPS
    v = gate.verdict(MAX_ROW, vals)
    assert not v["passed"]
    assert v["failing"] == [corner] and v["missing"] == []
    assert (v["worst"], v["worst_corner"]) == (60 + EPS, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_not_increasing_fails(corner):
    vals = {c: ramp() for c in CORNERS}
    bad = ramp()
    bad[20] = bad[19]
    vals[corner] = bad
    v = gate.verdict(SEQ_ROW, vals)
    assert not v["passed"] and v["failing"] == [corner]
    assert v["worst"] == 0.0 and v["worst_corner"] == corner


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW, STRICT_MAX_ROW, SEQ_ROW])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_corner_is_not_met(row, corner):
    vals = {c: ramp() for c in CORNERS} if row is SEQ_ROW else all_pass(row)
    del vals[corner]
    v = gate.verdict(row, vals)
    assert not v["passed"] and v["missing"] == [corner] and v["failing"] == []
    vals[corner] = None
    assert not gate.verdict(row, vals)["passed"]


def test_no_figure_at_all_is_not_met():
    v = gate.verdict(MIN_ROW, {})
    assert not v["passed"] and v["missing"] == CORNERS and v["worst"] is None


def test_figures_at_unlisted_corners_do_not_stand_in():
    vals = {"typical": 9.0, "slow": 9.0, "sf": 9.0}
    assert not gate.verdict(MIN_ROW, vals)["passed"]


def test_a_corner_free_row_takes_one_figure():
    assert gate.verdict(AREA_ROW, {gate.NO_CORNER: 0.2})["passed"]
    assert not gate.verdict(AREA_ROW, {gate.NO_CORNER: 0.25 + EPS})["passed"]
    assert not gate.verdict(AREA_ROW, {})["passed"]
    assert not gate.verdict(AREA_ROW, {"typical": 0.2})["passed"]


# ------------------------------------------------------------ worst, both orders

@pytest.mark.parametrize("row, values, want", [
    (MIN_ROW, {"typical": 9.0, "slow": 8.5}, (8.5, "slow")),          # least for a min row
    (MIN_ROW, {"typical": 8.5, "slow": 9.0}, (8.5, "typical")),
    (MAX_ROW, {"typical": 50.0, "fast": 55.0}, (55.0, "fast")),        # greatest for a max row
    (MAX_ROW, {"typical": 55.0, "fast": 50.0}, (55.0, "typical")),
    (STRICT_MAX_ROW, {"slow": 1.9, "fast": 1.2}, (1.9, "slow")),
    (strict_min_row(), {"slow": 8.2, "fast": 8.9}, (8.2, "slow")),
])
def test_worst_on_unequal_inputs_in_both_orders(row, values, want):
    assert gate.worst(row, values) == want
    reverse = dict(reversed(list(values.items())))
    assert gate.worst(row, reverse) == want


def test_worst_of_three_unequal_in_every_order():
    import itertools
    vals = {"typical": 9.0, "slow": 8.2, "fast": 9.7}
    for perm in itertools.permutations(vals):
        d = {c: vals[c] for c in perm}
        assert gate.worst(MIN_ROW, d) == (8.2, "slow")
        assert gate.worst(MAX_ROW, d) == (9.7, "fast")


def test_worst_of_sequences_is_the_least_step_in_both_orders():
    a, b = ramp(step=0.01), ramp(step=0.02)
    assert gate.worst(SEQ_ROW, {"typical": a, "slow": b}) == (pytest.approx(0.01), "typical")
    assert gate.worst(SEQ_ROW, {"slow": b, "typical": a}) == (pytest.approx(0.01), "typical")


def test_worst_of_a_non_finite_figure_is_that_figure():
    w, c = gate.worst(MIN_ROW, {"typical": 9.0, "slow": math.nan})
    assert math.isnan(w) and c == "slow"
    w, c = gate.worst(MAX_ROW, {"typical": math.inf, "slow": 50.0})
    assert math.isnan(w) and c == "typical"


def test_worst_of_nothing_is_an_error():
    with pytest.raises(FlowError):
        gate.worst(MIN_ROW, {})
    with pytest.raises(FlowError):
        gate.worst(MIN_ROW, {"typical": None})


def test_smallest_step():
    assert gate.smallest_step([1.0, 3.0, 3.5, 6.0]) == pytest.approx(0.5)
    assert gate.smallest_step([3.0, 1.0]) == pytest.approx(-2.0)
    assert gate.smallest_step([1.0]) == -math.inf
    assert math.isnan(gate.smallest_step([1.0, math.nan]))


# ------------------------------------------------------------ figures from results

def _run(corner, code, p_out_w, p_s_w, netlist="extracted"):
    return {"netlist": netlist, "corner": corner, "code": code, "p_out_w": p_out_w,
            "p_out_dbm": 10 * math.log10(p_out_w / 1e-3), "p_s_w": p_s_w, "de": p_out_w / p_s_w}


def test_run_figures_are_taken_at_code_n_on_the_extracted_netlist():
    res = {"runs": [
        _run("typical", 64, 10e-3, 30e-3),
        _run("typical", 64, 20e-3, 30e-3, netlist="schematic"),   # not the row's netlist
        _run("slow", 63, 20e-3, 30e-3),                           # not code 64
        _run("fast", 64, 6.3e-3, 21e-3),
    ]}
    p = gate.measured_values(MIN_ROW, res)
    assert set(p) == {"typical", "fast"}
    assert p["typical"] == pytest.approx(10.0)
    de = gate.measured_values(MIN_PCT_ROW, res)
    assert de["typical"] == pytest.approx(100 * 10 / 30)     # fraction -> %
    assert de["fast"] == pytest.approx(30.0)


def test_amplitude_sequence_from_output_power():
    runs = [_run(c, k, 1e-9 + 1e-4 * k * k, 1e-2) for c in ("typical", "slow") for k in range(65)]
    runs = [r for r in runs if not (r["corner"] == "slow" and r["code"] == 33)]   # one code lost
    vals = gate.measured_values(SEQ_ROW, {"runs": runs})
    assert set(vals) == {"typical"}                       # slow lacks a code: not measured
    assert len(vals["typical"]) == 65
    assert vals["typical"][64] == pytest.approx(math.sqrt(2 * 50.0 * (1e-9 + 1e-4 * 64 * 64)))
    v = gate.verdict(SEQ_ROW, vals)
    assert not v["passed"] and v["missing"] == ["slow", "fast"]


def test_other_figures_come_from_the_figures_list():
    res = {"runs": [], "figures": [
        {"row": "ldo_startup", "corner": "typical", "value": 1500e-9, "unit": "s"},
        {"row": "ldo_startup", "corner": "slow", "value": 1.99, "unit": "us"},
        {"row": "rail_ripple_n64", "corner": "slow", "value": 0.07, "unit": "V"},
    ]}
    vals = gate.measured_values(STRICT_MAX_ROW, res)
    assert vals == {"typical": pytest.approx(1.5), "slow": pytest.approx(1.99)}
    assert gate.measured_values(MAX_ROW, res) == {"slow": pytest.approx(70.0)}


def test_a_null_figure_at_code_n_is_not_measured():
    r = _run("typical", 64, 10e-3, 30e-3)
    zero = dict(_run("slow", 64, 1e-3, 1e-3), p_out_w=0.0, p_out_dbm=None, p_s_w=0.0, de=None)
    vals = gate.measured_values(MIN_ROW, {"runs": [r, zero]})
    assert set(vals) == {"typical"}
    assert set(gate.measured_values(MIN_PCT_ROW, {"runs": [r, zero]})) == {"typical"}
    assert not gate.verdict(MIN_ROW, vals)["passed"]


def test_the_gap_row_reads_gap_s_at_code_n_in_picoseconds():
    gap_row = ROWS["pa_nonoverlap_gap"]                     # >= 20 ps at every corner
    runs = [dict(_run(c, 64, 10e-3, 30e-3), gap_s=g)
            for c, g in (("typical", 25e-12), ("slow", 19.9e-12), ("fast", 20.1e-12))]
    vals = gate.measured_values(gap_row, {"runs": runs})
    assert vals == {"typical": pytest.approx(25.0), "slow": pytest.approx(19.9),
                    "fast": pytest.approx(20.1)}
    v = gate.verdict(gap_row, vals)
    assert not v["passed"] and v["failing"] == ["slow"]
    runs[1]["gap_s"] = None                                 # no gap measured at slow
    v = gate.verdict(gap_row, gate.measured_values(gap_row, {"runs": runs}))
    assert not v["passed"] and v["missing"] == ["slow"]


@pytest.mark.parametrize("netlist", [None, "layout"])
def test_a_row_without_its_netlist_kind_is_an_error(netlist):
    r = copy.deepcopy(MIN_ROW)
    if netlist is None:
        del r["conditions"]["netlist"]
    else:
        r["conditions"]["netlist"] = netlist
    res = {"runs": [_run("typical", 64, 10e-3, 30e-3)]}
    with pytest.raises(FlowError, match="conditions.netlist"):
        gate.measured_values(r, res)
    seq = copy.deepcopy(SEQ_ROW)
    seq["conditions"]["netlist"] = netlist
    with pytest.raises(FlowError, match="conditions.netlist"):
        gate.measured_values(seq, res)


def test_a_row_can_read_a_rail_current_at_code_n():
    """The scalar currents of a run are figures like the others (amperes in
    the file, the row's unit out); the output ports' {"P", "N"} are not."""
    row = copy.deepcopy(MIN_ROW)
    row.update(id="i_sw_peak_case", measure="i_sw_peak_a", unit="mA", sense="max", limit=1000)
    runs = [dict(_run("typical", 64, 10e-3, 30e-3), i_sw_peak_a=0.9),
            dict(_run("slow", 64, 10e-3, 30e-3), i_sw_peak_a=1.01)]
    vals = gate.measured_values(row, {"runs": runs})
    assert vals == {"typical": pytest.approx(900.0), "slow": pytest.approx(1010.0)}
    v = gate.verdict(row, vals)
    assert v["failing"] == ["slow"] and v["missing"] == ["fast"]
    assert "i_top_rms_a" not in gate.RUN_MEASURES and "i_top_peak_a" not in gate.RUN_MEASURES
