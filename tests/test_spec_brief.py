"""The specification against the hand-over brief's own text.

The limits are read out of the brief (found through the reference index)
with regular expressions on its phrases and compared with
spec/specification.toml in both directions: every limit of the brief has a
row, every row has a limit of the brief, and value, unit, sense, binding or
stretch and the stated conditions agree. The corners are compared with
those of the hand-over issue and with the kit's corner libraries.
"""
from __future__ import annotations

import copy
import re

import pytest

from aster import spec
from aster.paths import pdk_root, shared_references

# Phrases of the brief that state a sense, longest first.
SENSE_WORDS = {
    "strictly increasing over all": "strictly_increasing",
    "of at least": "min",
    "at least": "min",
    "no less than": "min",
    "of at most": "max",
    "at most": "max",
    "no greater than": "max",
    "under": "strict_max",
    "below": "strict_max",
    "above": "strict_min",
    "over": "strict_min",
}
LIMIT_RE = re.compile(
    r"\b(?P<sense>" + "|".join(re.escape(w) for w in SENSE_WORDS) + r")\s+"
    r"(?P<value>\d+(?:\.\d+)?)\s*(?P<unit>%|[A-Za-z]+2?)")
ROWS_RE = re.compile(r"\b(?P<kind>Binding|Stretch) rows\b[^:.]*:\s*(?P<body>.+?)\.(?=\s+[A-Z]|\s*$)",
                     re.S)


def brief_text() -> str:
    """The hand-over brief, found by its title in the reference index."""
    ref = shared_references()
    index = (ref / "INDEX.md").read_text()
    m = re.search(r"^\|\s*Hand-over brief[^|]*\|\s*(?P<file>[^|\s]+)\s*\|", index, re.M)
    assert m, "the reference index names no hand-over brief"
    return (ref / m["file"]).read_text()


def brief_rows() -> list[dict]:
    """Every limit of the brief's table: clause, kind, sense, value, unit."""
    text = " ".join(brief_text().split())
    sentences = list(ROWS_RE.finditer(text))
    kinds = [s["kind"] for s in sentences]
    # use case 1 and use case 3 have binding rows, use case 3 stretch rows
    assert kinds == ["Binding", "Binding", "Stretch"], kinds
    out = []
    for s in sentences:
        for clause in s["body"].split(";"):
            clause = clause.strip()
            hits = list(LIMIT_RE.finditer(clause))
            assert len(hits) == 1, f"clause {clause!r}: {len(hits)} limits found"
            h = hits[0]
            out.append({"clause": clause, "kind": s["kind"].lower(),
                        "sense": SENSE_WORDS[h["sense"]], "value": float(h["value"]),
                        "unit": h["unit"]})
    return out


def spec_rows() -> list[dict]:
    return spec.rows(spec.load())


def test_brief_has_ten_limits():
    # six binding rows and four stretch rows (use cases 1 and 3)
    rows = brief_rows()
    assert [r["kind"] for r in rows].count("binding") == 6
    assert [r["kind"] for r in rows].count("stretch") == 4


def mismatches(brief: list[dict], rows: list[dict]) -> list[str]:
    """Differences between the brief's limits and the rows, both ways."""
    out = []
    by_brief: dict[str, list[dict]] = {}
    for r in rows:
        by_brief.setdefault(r["brief"], []).append(r)
    clauses = {b["clause"] for b in brief}
    for b in brief:
        found = by_brief.get(b["clause"], [])
        if len(found) != 1:
            out.append(f"brief limit {b['clause']!r} has {len(found)} rows")
            continue
        row = found[0]
        if row["sense"] != b["sense"]:
            out.append(f"{row['id']}: sense {row['sense']} != brief {b['sense']}")
        if row["kind"] != b["kind"]:
            out.append(f"{row['id']}: {row['kind']} != brief {b['kind']}")
        if b["sense"] == "strictly_increasing":
            if b["unit"] != "codes" or row.get("points") != b["value"]:
                out.append(f"{row['id']}: points {row.get('points')} != brief {b['value']} {b['unit']}")
        else:
            if row.get("limit") != b["value"]:
                out.append(f"{row['id']}: limit {row.get('limit')} != brief {b['value']}")
            if row["unit"] != b["unit"]:
                out.append(f"{row['id']}: unit {row['unit']} != brief {b['unit']}")
    for r in rows:
        if r["brief"] not in clauses:
            out.append(f"row {r['id']} quotes no limit of the brief: {r['brief']!r}")
    return out


def test_every_brief_limit_has_a_row_and_every_row_a_brief_limit():
    rows = spec_rows()
    assert mismatches(brief_rows(), rows) == []
    assert len(rows) == len(brief_rows())


def _changed(rows, rid, **kw):
    out = copy.deepcopy(rows)
    for r in out:
        if r["id"] == rid:
            r.update(kw)
    return out


@pytest.mark.parametrize("rid, change", [
    ("pa_pout_n64", {"limit": 7.9}),            # limit moved down
    ("pa_pout_n64", {"limit": 8.1}),            # limit moved up
    ("pa_pout_n64", {"unit": "dB"}),            # unit
    ("pa_pout_n64", {"sense": "strict_min"}),   # sense
    ("rail_ripple_n64", {"limit": 60.5}),
    ("rail_ripple_n64", {"sense": "min"}),      # min for max
    ("ldo_startup", {"sense": "max"}),          # strict dropped
    ("ldo_iq", {"kind": "binding"}),            # stretch made binding
    ("pa_amplitude_monotonic", {"points": 64}),
    ("macro_area", {"brief": "macro area of at most 0.3 mm2", "limit": 0.3}),
])
def test_a_drifted_row_is_caught(rid, change):
    assert mismatches(brief_rows(), _changed(spec_rows(), rid, **change))


def test_a_dropped_or_added_row_is_caught():
    rows = spec_rows()
    assert mismatches(brief_rows(), rows[1:])                 # a brief limit without a row
    extra = copy.deepcopy(rows[0])
    extra.update(id="extra", brief="output power of at least 7 dBm", limit=7)
    assert mismatches(brief_rows(), rows + [extra])           # a row without a brief limit
    assert mismatches(brief_rows(), rows + [copy.deepcopy(rows[0])])  # a limit with two rows


def test_row_conditions_match_the_brief_words():
    for r in spec_rows():
        c, words = r["conditions"], r["brief"]
        if m := re.search(r"\bn=(\d+)", words):
            assert c["n"] == int(m[1]), r["id"]
        if m := re.search(r"(\d+)-to-(\d+) code step", words):
            assert (c["code_from"], c["code_to"]) == (int(m[1]), int(m[2])), r["id"]
        if m := re.search(r"over all (\d+) codes", words):
            assert c["code_last"] - c["code_first"] + 1 == int(m[1]) == r["points"], r["id"]
        if m := re.search(r"into (\d+) ohm", words):
            assert c["r_load_ohm"] == float(m[1]), r["id"]
        if m := re.search(r"at (\d+(?:\.\d+)?) (GHz|MHz)", words):
            f = float(m[1]) * {"GHz": 1e9, "MHz": 1e6}[m[2]]
            key = "fc_hz" if m[2] == "GHz" else "f_hz"
            assert c[key] == pytest.approx(f, rel=1e-12), r["id"]


def test_rows_at_n64_are_on_the_64_cell_array():
    # "The PA is a differential array of 64 unit cells"
    assert "differential array of 64 unit cells" in brief_text()
    for r in spec_rows():
        if "cells_per_side" in r["conditions"]:
            assert r["conditions"]["cells_per_side"] == 64, r["id"]


def test_binding_rows_at_typical_and_two_extreme_corners():
    # "Binding rows, checked at typical and two extreme corners"; the gap
    # row "at every corner" of the specification
    names = list(spec.corners(spec.load()))
    for r in spec_rows():
        if r["kind"] == "binding":
            assert r["corners"] == ["typical", "slow", "fast"], r["id"]
    gap = [r for r in spec_rows() if "at every corner" in r["brief"]]
    assert len(gap) == 1 and gap[0]["corners"] == names


def test_psrr_row_prints_phase_margin():
    r = [r for r in spec_rows() if "phase margin" in r["brief"]]
    assert len(r) == 1 and r[0]["prints"] == ["phase_margin_deg"]


ISSUE_CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp_c": 27.0, "vin_v": 1.2},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp_c": 125.0, "vin_v": 1.08},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp_c": -40.0, "vin_v": 1.32},
}


def test_corners_are_those_of_the_issue():
    assert spec.corners(spec.load()) == ISSUE_CORNERS
    assert list(spec.corners(spec.load())) == ["typical", "slow", "fast"]


def test_switch_rail_is_one_volt():
    # "takes 1.2 V down to a 1.0 V switch rail"
    assert "takes 1.2 V down to a 1.0 V switch rail" in brief_text()
    assert spec.switch_rail_v(spec.load()) == 1.0
    assert ISSUE_CORNERS["typical"]["vin_v"] == 1.2


def test_corner_sections_exist_in_the_kit():
    # "Load the SG13G2 corners from cornerMOSlv, cornerRES and cornerCAP"
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    libs = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
    for key, lib in libs.items():
        assert lib[:-4] in brief_text()
        text = (models / lib).read_text()
        sections = set(re.findall(r"^\.lib\s+(\S+)", text, re.M | re.I))
        for name, c in spec.corners(spec.load()).items():
            assert c[key] in sections, f"corner {name}: {c[key]} not a section of {lib}"


def test_limit_regex_reads_each_sense():
    # the reader itself, on phrases of each kind, both sides
    cases = {
        "x of at least 8 dBm": ("min", 8.0, "dBm"),
        "x no greater than 60 mV peak": ("max", 60.0, "mV"),
        "x of at most 0.25 mm2": ("max", 0.25, "mm2"),
        "x under 2 us": ("strict_max", 2.0, "us"),
        "x above 3 dB": ("strict_min", 3.0, "dB"),
        "x of at least 30%": ("min", 30.0, "%"),
        "x strictly increasing over all 65 codes": ("strictly_increasing", 65.0, "codes"),
    }
    for phrase, want in cases.items():
        h = LIMIT_RE.search(phrase)
        assert (SENSE_WORDS[h["sense"]], float(h["value"]), h["unit"]) == want, phrase
