"""Validation of the specification, the brief items and the met rows."""
from __future__ import annotations

import copy
import re

import pytest

from aster import spec
from aster.paths import REPO, FlowError, shared_references

CASES = REPO / "tests" / "cases" / "gate"


def fresh() -> dict:
    return copy.deepcopy(spec.load())


def row_of(s: dict, rid: str) -> dict:
    return next(r for r in s["row"] if r["id"] == rid)


def test_specification_loads():
    rows = spec.rows(spec.load())
    assert len(rows) == 10
    assert {r["sense"] for r in rows} <= set(spec.SENSES)


@pytest.mark.parametrize("rid, change, words", [
    ("pa_pout_n64", {"sense": "atleast"}, "unknown sense"),
    ("pa_pout_n64", {"sense": "MIN"}, "unknown sense"),
    ("pa_pout_n64", {"unit": "dbm"}, "unit not understood"),
    ("rail_ripple_n64", {"unit": "millivolt"}, "unit not understood"),
    ("pa_pout_n64", {"limit": "8"}, "not a finite number"),
    ("pa_pout_n64", {"limit": True}, "not a finite number"),
    ("pa_pout_n64", {"limit": float("nan")}, "not a finite number"),
    ("pa_amplitude_monotonic", {"limit": 0}, "takes no limit"),
    ("pa_amplitude_monotonic", {"points": 1}, "needs points"),
    ("pa_pout_n64", {"points": 65}, "strictly_increasing rows only"),
    ("pa_pout_n64", {"kind": "optional"}, "neither binding nor stretch"),
    ("pa_pout_n64", {"corners": ["typical", "typ"]}, "unknown corner"),
    ("pa_pout_n64", {"corners": ["slow", "slow"]}, "listed twice"),
    ("pa_pout_n64", {"corners": []}, "none listed"),
    ("pa_pout_n64", {"conditions": "n=64"}, "conditions must be a table"),
    ("pa_pout_n64", {"limt": 8}, "unknown field"),
    ("pa_pout_n64", {"id": "Pout"}, "not a lower-case name"),
    ("ldo_psrr_10mhz", {"prints": "phase_margin_deg"}, "prints must be a list"),
])
def test_a_bad_row_is_refused(rid, change, words):
    s = fresh()
    row_of(s, rid).update(change)
    with pytest.raises(FlowError, match=words):
        spec.rows(s)


@pytest.mark.parametrize("field", spec.ROW_REQUIRED + ("limit",))
def test_a_missing_field_is_refused(field):
    s = fresh()
    del row_of(s, "pa_pout_n64")[field]
    with pytest.raises(FlowError, match="missing field|needs a limit"):
        spec.rows(s)


def test_points_missing_on_a_sequence_row_is_refused():
    s = fresh()
    del row_of(s, "pa_amplitude_monotonic")["points"]
    with pytest.raises(FlowError, match="needs points"):
        spec.rows(s)


def test_duplicate_row_id_and_no_rows_are_refused():
    s = fresh()
    s["row"].append(copy.deepcopy(s["row"][0]))
    with pytest.raises(FlowError, match="appears twice"):
        spec.rows(s)
    s = fresh()
    del s["row"]
    with pytest.raises(FlowError, match="no \\[\\[row\\]\\]"):
        spec.rows(s)


def test_a_garbled_or_missing_specification_file_fails(tmp_path):
    bad = tmp_path / "specification.toml"
    bad.write_text(spec.SPEC_FILE.read_text()[:200] + "\n[[row]\n")
    with pytest.raises(FlowError, match="unreadable"):
        spec.load(bad)
    with pytest.raises(FlowError, match="unreadable"):
        spec.load(tmp_path / "absent.toml")


def test_a_corner_lacking_a_key_is_refused():
    s = fresh()
    del s["corners"]["slow"]["vin_v"]
    with pytest.raises(FlowError, match="lacks"):
        spec.corners(s)


def test_unit_conversion():
    assert spec.convert(0.305, "1", "%") == pytest.approx(30.5)
    assert spec.convert(20e-12, "s", "ps") == pytest.approx(20.0)
    assert spec.convert(0.25e-6, "m2", "mm2") == pytest.approx(0.25)
    assert spec.convert(200e-6, "A", "uA") == pytest.approx(200.0)
    with pytest.raises(FlowError, match="cannot convert"):
        spec.convert(1.0, "dBm", "mW")      # logarithmic to linear is not a scale
    with pytest.raises(FlowError, match="cannot convert"):
        spec.convert(1.0, "mV", "us")
    with pytest.raises(FlowError, match="unit not understood"):
        spec.convert(1.0, "nokit", "V")


# ------------------------------------------------------------ brief items

def items() -> list[dict]:
    return spec.load_items()


def brief_words() -> str:
    """The hand-over brief, found by its title in the reference index."""
    ref = shared_references()
    m = re.search(r"^\|\s*Hand-over brief[^|]*\|\s*(?P<file>[^|\s]+)\s*\|",
                  (ref / "INDEX.md").read_text(), re.M)
    assert m, "the reference index names no hand-over brief"
    return " ".join((ref / m["file"]).read_text().split())


def test_brief_items_load():
    its = items()
    assert len({i["id"] for i in its}) == len(its)


def test_each_built_item_names_files_that_exist():
    built = [i for i in items() if i["status"] == "built"]
    for it in built:
        paths = spec.item_paths(it)
        assert paths, it["id"]
        for p in paths:
            assert (REPO / p).exists(), f"{it['id']}: built, but {p} does not exist"


def test_item_quotes_are_the_brief_words():
    text = brief_words()
    for it in items():
        if "brief" in it:
            assert it["brief"] in text, f"{it['id']}: {it['brief']!r} is not in the brief"


def test_every_row_bench_is_an_item():
    its = items()
    for r in spec.rows(spec.load()):
        it = spec.bench_item(its, r["bench"])
        assert it["kind"] in ("bench", "check")


def test_the_brief_and_issue_items_are_listed():
    want = {
        # built by the current issue once it lands
        "cell_unit", "cell_slice4", "view_gds", "view_lef", "view_ngspice", "view_cdl",
        "step_drc", "step_lvs", "step_pex", "bench_slice_tran", "bench_coherent_dft",
        "fault_drc_spacing_cut", "fault_lvs_w_tolerance", "fault_lvs_port_swap_subcell",
        "fault_lvs_port_swap_top", "fault_layout_short",
        # asked by the brief, not built
        "cell_array64", "cell_thermometer_decoder", "cell_nonoverlap_generator",
        "cell_ldo_pass_device", "cell_ldo_error_amp", "cell_ldo_rppd_feedback",
        "cell_ldo_decoupling", "cell_ldo_guard_ring", "cell_macro", "view_symbol",
        "pa_tran_extracted", "ldo_load_step", "ldo_line_step", "ldo_psrr_loopgain",
        "ldo_startup", "ldo_quiescent", "ldo_monte_carlo", "model_12state",
        "model_operating_point", "check_model_lossless", "check_model_brute_force",
        "check_model_vs_ngspice", "model_veriloga", "doc_datasheet", "check_guard_ring",
        "fault_remove_nonoverlap_delay", "fault_pmos_quarter", "fault_open_bottom_plate",
        "fault_rail_short_to_input", "fault_guard_ring_deleted", "test_memory_pattern",
        # the next release, the Verilog-A curve against the model, the CI bound
        "next_release_class_g", "next_release_split_array_8bit", "check_veriloga_tracks_model",
        "check_ci_time_bound",
        # PA core, part 1a
        "cell_logic_gates", "cell_gated_unit",
    }
    assert want <= {i["id"] for i in items()}
    mem = next(i for i in items() if i["id"] == "test_memory_pattern")
    assert mem["status"] == "not_applicable" and "no memory" in mem["reason"]


def _item(**kw) -> dict:
    base = {"id": "x", "kind": "bench", "what": "a bench", "status": "not_built", "source": "issue (spine)"}
    base.update(kw)
    return base


@pytest.mark.parametrize("kw, words", [
    ({"status": "built", "path": "aster/no_such_file.py"}, "do not exist"),
    ({"status": "built"}, "no path"),
    ({"status": "done"}, "unknown status"),
    ({"kind": "widget"}, "unknown kind"),
    ({"status": "not_applicable"}, "needs a reason"),
    ({"colour": "red"}, "unknown field"),
    ({"what": ""}, "non-empty"),
])
def test_a_bad_item_is_refused(kw, words):
    with pytest.raises(FlowError, match=words):
        spec.validate_item(_item(**kw))


def test_a_missing_item_field_is_refused():
    it = _item()
    del it["status"]
    with pytest.raises(FlowError, match="missing field"):
        spec.validate_item(it)


def test_built_item_with_existing_files_is_accepted():
    spec.validate_item(_item(status="built", path="aster/gate.py", test=["tests/test_gate_step.py"]))


def test_a_row_bench_missing_from_the_items_fails():
    with pytest.raises(FlowError, match="not a bench or check item"):
        spec.bench_item(items(), "nokit_bench")
    with pytest.raises(FlowError, match="not a bench or check item"):
        spec.bench_item(items(), "cell_unit")      # an item, but a cell


def test_garbled_items_file_fails(tmp_path):
    p = tmp_path / "brief_items.toml"
    p.write_text(spec.ITEMS_FILE.read_text().replace('status = "not_built"', 'status = not_built', 1))
    with pytest.raises(FlowError, match="unreadable"):
        spec.load_items(p)
    p.write_text("# nothing\n")
    with pytest.raises(FlowError, match="no \\[\\[item\\]\\]"):
        spec.load_items(p)


# ------------------------------------------------------------ met rows

def test_met_rows_file_loads():
    met = spec.load_met()
    ids = {r["id"] for r in spec.rows(spec.load())}
    assert set(met) <= ids


def test_met_rows_copy_with_a_binding_row_loads():
    assert spec.load_met(CASES / "met_rows_pout.toml") == ["pa_pout_n64"]


@pytest.mark.parametrize("name, words", [
    ("met_rows_unknown.toml", "not a row"),
    ("met_rows_stretch.toml", "stretch rows gate nothing"),
])
def test_bad_met_rows_are_refused(name, words):
    with pytest.raises(FlowError, match=words):
        spec.load_met(CASES / name)


def test_met_rows_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        spec.load_met(tmp_path / "absent.toml")
    p = tmp_path / "met.toml"
    p.write_text("# no list\n")
    with pytest.raises(FlowError, match="lacks"):
        spec.load_met(p)
    p.write_text("met = 'pa_pout_n64'\n")
    with pytest.raises(FlowError, match="list of row ids"):
        spec.load_met(p)


@pytest.mark.parametrize("iid, words", [
    ("next_release_class_g", "a class-G option with two LDO output levels"),
    ("next_release_split_array_8bit", "then a split-array 8-bit variant"),
    ("check_veriloga_tracks_model", "whose P_out-versus-code curve tracks the model from use case 2"),
    ("check_ci_time_bound", "ends within 60 minutes"),
])
def test_the_later_items_quote_the_brief(iid, words):
    it = next(i for i in items() if i["id"] == iid)
    assert it["brief"] == words and words in brief_words()


def test_the_ci_bound_is_built_and_the_rest_not():
    by = {i["id"]: i for i in items()}
    ci = by["check_ci_time_bound"]
    assert ci["status"] == "built"
    assert {".ci/run", ".ci/timing.sh"} <= set(spec.item_paths(ci))
    assert "tests/test_ci_timing.py" in spec.item_paths(ci)
    for iid in ("next_release_class_g", "next_release_split_array_8bit",
                "check_veriloga_tracks_model"):
        assert by[iid]["status"] == "not_built", iid
