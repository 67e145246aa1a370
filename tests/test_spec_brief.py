"""The specification against the hand-over brief's own text.

The limits are read out of the brief (found through the reference index)
with regular expressions on its phrases and compared with
spec/specification.toml in both directions: every limit of the brief has a
row, every row has a limit of the brief, and value, unit, sense, binding or
stretch agree. Every key of every row's conditions, and the row's corners,
is held against a phrase of the brief or a project choice listed here with
its reason (CONDITIONS); a key not listed fails. The corners are compared
with those of the hand-over issue and with the kit's corner libraries.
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


# ------------------------------------------------------------ row conditions

# Every key of every row's [row.conditions], and the row's corners, with the
# value the brief gives it. A Phrase is searched in the brief's own text
# (whitespace folded) and must stand there exactly once; its groups give the
# value. Where the brief says nothing, a Choice holds the project's value and
# its reason. A key that this table does not list for a row fails.

class Phrase:
    def __init__(self, pattern: str, value, prefix: bool = False):
        self.pattern, self.value, self.prefix = pattern, value, prefix

    def expected(self, text: str, corners: dict):
        hits = list(re.finditer(self.pattern, text))
        if len(hits) != 1:
            raise LookupError(f"phrase {self.pattern!r} stands {len(hits)} times in the brief")
        return self.value(hits[0], corners)


class Choice:
    def __init__(self, value, reason: str):
        assert reason.strip()
        self.val, self.reason = value, reason

    def expected(self, text: str, corners: dict):
        return self.val


def _typical_and_extremes(m, corners):
    # "typical and two extreme corners": the typical corner and the corners
    # at the kit's slow and fast MOS sections (the extremes of cornerMOSlv)
    return [n for n, c in corners.items() if c["mos"] in ("mos_tt", "mos_ss", "mos_ff")]


DUTY = Phrase(r"phi_n/phi_p clocks at D = (\d+)%", lambda m, c: int(m[1]) / 100)
FC = Phrase(r"for the (\d+(?:\.\d+)?) GHz transmit tile", lambda m, c: float(m[1]) * 1e9)
FC_RIPPLE = Phrase(r"ripple on the regulated rail at (\d+(?:\.\d+)?) GHz", lambda m, c: float(m[1]) * 1e9)
CELLS = Phrase(r"differential array of (\d+) unit cells", lambda m, c: int(m[1]))
R_LOAD = Phrase(r"at n=\d+ into (\d+) ohm", lambda m, c: float(m[1]))
N_POUT = Phrase(r"output power at n=(\d+)", lambda m, c: int(m[1]))
N_DE = Phrase(r"drain efficiency of the switch rail at n=(\d+)", lambda m, c: int(m[1]))
N_RIPPLE = Phrase(r"peak-to-peak at n=(\d+)", lambda m, c: int(m[1]))
# "all 65 codes" of the 64-cell array: n = 0 .. 64
CODE_FIRST = Phrase(r"array of (\d+) unit cells.*strictly increasing over all (\d+) codes",
                    lambda m, c: int(m[1]) + 1 - int(m[2]))
CODE_LAST = Phrase(r"strictly increasing over all (\d+) codes", lambda m, c: int(m[1]) - 1)
CODE_FROM = Phrase(r"droop on a (\d+)-to-\d+ code step", lambda m, c: int(m[1]))
CODE_TO = Phrase(r"droop on a \d+-to-(\d+) code step", lambda m, c: int(m[1]))
F_PSRR = Phrase(r"PSRR of at least \d+ dB at (\d+) MHz", lambda m, c: float(m[1]) * 1e6)
PHASE_MARGIN = Phrase(r"with phase margin (taken from a loop-gain probe)", lambda m, c: m[1],
                      prefix=True)
FUNDAMENTAL = Phrase(r"the fundamental is taken by (coherent DFT)", lambda m, c: m[1])
# use case 1: "Acceptance: ngspice transient runs on the extracted netlist"
NETLIST_UC1 = Phrase(r"Acceptance: ngspice transient runs on the (extracted) netlist", lambda m, c: m[1])
# every layout "meets its figures after parasitic extraction" (CI paragraph)
NETLIST_PEX = Phrase(r"meets its figures after parasitic extraction", lambda m, c: "extracted")
CORNERS_BINDING = Phrase(r"Binding rows, checked at typical and two extreme corners",
                         _typical_and_extremes)
CORNERS_EVERY = Phrase(r"non-overlap gap of at least \d+ ps at every corner", lambda m, c: list(c))
# CI paragraph: "holds each measured figure against the specification table
# at typical and at least two extreme corners"
CORNERS_MEASURED = Phrase(r"each measured figure against the specification table at typical and "
                          r"at least two extreme corners", _typical_and_extremes)

PA_DRIVE = {"cells_per_side": CELLS, "fc_hz": FC, "duty": DUTY}

CONDITIONS = {
    "pa_pout_n64": {"n": N_POUT, **PA_DRIVE, "r_load_ohm": R_LOAD, "netlist": NETLIST_UC1,
                    "fundamental": FUNDAMENTAL, "corners": CORNERS_BINDING},
    "pa_de_n64": {"n": N_DE, **PA_DRIVE, "r_load_ohm": R_LOAD, "netlist": NETLIST_UC1,
                  "fundamental": FUNDAMENTAL, "corners": CORNERS_BINDING},
    "pa_amplitude_monotonic": {"code_first": CODE_FIRST, "code_last": CODE_LAST, **PA_DRIVE,
                               "r_load_ohm": R_LOAD, "netlist": NETLIST_UC1,
                               "fundamental": FUNDAMENTAL, "corners": CORNERS_BINDING},
    "pa_nonoverlap_gap": {
        "n": Choice(64, "the brief gives the gap row no code; it is taken at n=64, where "
                        "every cell's switches are driven"),
        **PA_DRIVE, "netlist": NETLIST_UC1, "corners": CORNERS_EVERY},
    "rail_ripple_n64": {"n": N_RIPPLE, "cells_per_side": CELLS, "fc_hz": FC_RIPPLE, "duty": DUTY,
                        "netlist": NETLIST_PEX, "corners": CORNERS_BINDING},
    "rail_droop_step": {"code_from": CODE_FROM, "code_to": CODE_TO, **PA_DRIVE,
                        "netlist": NETLIST_PEX, "corners": CORNERS_BINDING},
    "ldo_psrr_10mhz": {"f_hz": F_PSRR, "phase_margin": PHASE_MARGIN, "netlist": NETLIST_PEX,
                       "corners": CORNERS_MEASURED},
    "ldo_iq": {
        "n": Choice(0, "the brief gives quiescent current no code; quiescent is taken as the "
                       "LDO's own draw with no PA load: code 0, no cell switching"),
        "netlist": NETLIST_PEX, "corners": CORNERS_MEASURED},
    "ldo_startup": {"netlist": NETLIST_PEX, "corners": CORNERS_MEASURED},
    "macro_area": {
        "view": Choice("macro LEF", "the brief says not where the area is read; the hand-over "
                                    "macro's LEF (use case 4) gives its size"),
        "corners": Choice([], "the area is layout geometry: one figure, no corner")},
}


def _same(got, want, prefix: bool) -> bool:
    if isinstance(want, str):
        return isinstance(got, str) and (got.startswith(want) if prefix else got == want)
    if isinstance(want, list):
        return got == want
    if isinstance(got, bool) or not isinstance(got, (int, float)):
        return False
    return got == pytest.approx(want, rel=1e-12, abs=0)


def condition_mismatches(rows: list[dict], text: str, corners: dict) -> list[str]:
    """Every row's condition keys and corners against CONDITIONS (values
    read from the brief's text, or the listed project choices)."""
    out = []
    for r in rows:
        table = CONDITIONS.get(r["id"])
        if table is None:
            out.append(f"row {r['id']}: its conditions are not listed in this test")
            continue
        have = dict(r["conditions"], corners=r["corners"])
        for key in sorted(set(have) - set(table)):
            out.append(f"row {r['id']}: condition {key} is not known to this test")
        for key, source in table.items():
            if key not in have:
                out.append(f"row {r['id']}: lacks condition {key}")
                continue
            try:
                want = source.expected(text, corners)
            except LookupError as exc:
                out.append(f"row {r['id']}: {key}: {exc}")
                continue
            if not _same(have[key], want, getattr(source, "prefix", False)):
                out.append(f"row {r['id']}: {key} = {have[key]!r}, the brief gives {want!r}")
    return out


def _flat_brief() -> str:
    return " ".join(brief_text().split())


def test_every_row_condition_is_the_briefs_or_a_listed_choice():
    s = spec.load()
    assert condition_mismatches(spec.rows(s), _flat_brief(), spec.corners(s)) == []


def test_every_phrase_stands_once_in_the_brief():
    text, corners = _flat_brief(), spec.corners(spec.load())
    for rid, table in CONDITIONS.items():
        for key, source in table.items():
            if isinstance(source, Phrase):
                source.expected(text, corners)            # raises unless exactly once


def test_phrases_read_the_values_the_brief_states():
    text, corners = _flat_brief(), spec.corners(spec.load())
    got = {name: src.expected(text, corners) for name, src in {
        "duty": DUTY, "fc": FC, "cells": CELLS, "r_load": R_LOAD, "n": N_POUT,
        "first": CODE_FIRST, "last": CODE_LAST, "from": CODE_FROM, "to": CODE_TO,
        "f_psrr": F_PSRR, "corners": CORNERS_BINDING}.items()}
    assert got == {"duty": 0.8, "fc": pytest.approx(2.2e9), "cells": 64, "r_load": 50.0, "n": 64,
                   "first": 0, "last": 64, "from": 0, "to": 64, "f_psrr": pytest.approx(1e7),
                   "corners": ["typical", "slow", "fast"]}


def _planted(rid: str, change) -> list[dict]:
    rows = copy.deepcopy(spec_rows())
    change(next(r for r in rows if r["id"] == rid))
    return rows


@pytest.mark.parametrize("rid, change, words", [
    ("pa_pout_n64", lambda r: r["conditions"].update(netlist="schematic"), "netlist"),
    ("pa_amplitude_monotonic", lambda r: r["conditions"].update(netlist="schematic"), "netlist"),
    ("rail_ripple_n64", lambda r: r["conditions"].update(netlist="schematic"), "netlist"),
    ("pa_de_n64", lambda r: r["conditions"].update(duty=0.9), "duty"),
    ("rail_droop_step", lambda r: r["conditions"].update(duty=0.9), "duty"),
    ("pa_pout_n64", lambda r: r["conditions"].update(n=63), "n = 63"),
    ("pa_nonoverlap_gap", lambda r: r["conditions"].update(n=63), "n = 63"),
    ("pa_pout_n64", lambda r: r["conditions"].update(r_load_ohm=25.0), "r_load_ohm"),
    ("pa_amplitude_monotonic", lambda r: r["conditions"].update(code_last=63), "code_last"),
    ("rail_droop_step", lambda r: r["conditions"].update(code_to=63), "code_to"),
    ("ldo_psrr_10mhz", lambda r: r["conditions"].update(f_hz=1e6), "f_hz"),
    ("ldo_psrr_10mhz", lambda r: r["conditions"].update(phase_margin="60 deg"), "phase_margin"),
    ("rail_ripple_n64", lambda r: r["conditions"].update(fc_hz=2.4e9), "fc_hz"),
    ("pa_de_n64", lambda r: r["conditions"].update(cells_per_side=32), "cells_per_side"),
    ("pa_pout_n64", lambda r: r["conditions"].update(vdd_v=1.1), "vdd_v is not known"),
    ("macro_area", lambda r: r["conditions"].update(corner="typical"), "corner is not known"),
    ("pa_pout_n64", lambda r: r["conditions"].pop("netlist"), "lacks condition netlist"),
    ("pa_pout_n64", lambda r: r.update(corners=["typical", "fast"]), "corners"),
    ("pa_nonoverlap_gap", lambda r: r.update(corners=["typical", "slow"]), "corners"),
    ("ldo_startup", lambda r: r.update(corners=["typical"]), "corners"),
    ("macro_area", lambda r: r.update(corners=["typical"]), "corners"),
    ("pa_de_n64", lambda r: r.update(corners=["typical", "fast", "slow"]), "corners"),
    ("ldo_iq", lambda r: r["conditions"].update(n=64), "n = 64"),
    ("pa_de_n64", lambda r: r["conditions"].update(n=True), "n = True"),
])
def test_a_planted_condition_is_caught(rid, change, words):
    s = spec.load()
    found = condition_mismatches(_planted(rid, change), _flat_brief(), spec.corners(s))
    assert found and all(rid in f for f in found), found
    assert any(words in f for f in found), found


def test_a_row_the_table_does_not_know_is_caught():
    rows = copy.deepcopy(spec_rows())
    rows[0]["id"] = "pa_pout_n64_copy"
    found = condition_mismatches(rows, _flat_brief(), spec.corners(spec.load()))
    assert found == ["row pa_pout_n64_copy: its conditions are not listed in this test"]


def test_a_phrase_not_in_the_brief_is_caught():
    text = _flat_brief().replace("D = 80%", "D = 75 percent")
    found = condition_mismatches(spec_rows(), text, spec.corners(spec.load()))
    assert found and all("duty" in f and "stands 0 times" in f for f in found)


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
