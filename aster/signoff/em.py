"""The current-density check: `python -m aster em --design NAME`.

Holds every supply and output strap and via array of the top cell against
"SG13G2 Process Specification", Rev. 1.2, section 2.15 (Maximum Current
Densities), with the currents taken from the bench.

Inputs: the top cell's manifest (build/<design>/<top>.json, the top cell
named by params/<design>.toml) and the bench's build/<design>/sim/results.json.

The manifest key "current_paths" (written by the generator) lists the
elements that carry the cells' supply and output currents:

    "current_paths": {
      "cells": 128,                          # cells drawing the supply currents
      "side_cells": 64,                      # cells of one output side
      "nets": {"VDD": ["switch_rail"], "VDRV": ["driver_rail"],
               "VSS": ["switch_rail", "driver_rail"],
               "TOP_P": ["output_P"], "TOP_N": ["output_N"]},
      "elements": [
        {"id": ..., "net": "VDD", "kind": "strap", "layer": "TopMetal2",
         "width_nm": 4000, "cells": 16.0},
        {"id": ..., "net": "VDD", "kind": "vias", "layer": "Via1",
         "count": 4, "cells": 1.0}, ...]}

The current of an element in one run is its "cells" times the per-cell
current of its net, at most the whole net's current in that run (an upper
bound: it takes every cell the element serves as enabled). Per cell is over
the cells the run's code n enables: 2 n on a supply net (both sides), n on
an output net (its side); at code 0 an element carries the whole net. A
supply net (one listing switch_rail and/or driver_rail) carries the sum of
its rails' bench currents (switch_rail: i_sw_avg_a and i_sw_peak_a of a
run; driver_rail: i_drv_avg_a and i_drv_peak_a); an output net (output_P or
output_N, exactly one) that side's i_top_rms_a / i_top_peak_a. Each element
takes the greatest current over every run of results.json (schematic and
extracted, every corner and code). "cells" and "side_cells" at the top of
current_paths are the totals an element's "cells" may not exceed.

What is judged. Section 2.15 gives its limits for 11 years of operation at
105 C, from electromigration measurements (its measurement condition A.v);
it gives no limit for a peak or a pulsed current. The project reads the
table as DC limits and holds against them:
  - supply nets (VDD, VDRV, VSS): the average current (|mean| over the
    bench's window), the DC that electromigration acts on;
  - output nets (TOP_P, TOP_N): the RMS current; the output current is AC
    (its average is near zero), its RMS is never less than its |mean|, and
    it sets the heating of the line.
The peak current of every element (the supply net's peaks summed over its
rails, an upper bound as the rails' peaks need not coincide; the output
side's greatest |i|) is computed, written to the report and printed, but
NOT judged: the table has no peak limit.

Limits (RULES, the rows of section 2.15): Metal1 0.36 mA for a width of
0.16 to 0.36 um, 1 mA/um above; Metal2..Metal5 0.6 mA for 0.2 to 0.3 um,
2 mA/um above; TopMetal1 15 mA/um, TopMetal2 16 mA/um (no width range);
Cont 0.3 mA, Via1..Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA per cut. An
element passes when its current is at most its limit (ratio <= 1).

Never a pass (FlowError: the step fails with exit 2; a report with
"passed": false and the "error" is written for each of these, while a
build folder whose manifests or top cell cannot be read leaves no report,
which the gate reads as missing): current_paths present but
lacking a key; an element lacking a key, on a net "nets" does not list,
with an unknown layer or one of the other kind (a via layer for a strap),
a strap narrower than the table's smallest width of its layer or in a gap
of the table, a via count that is not an integer of at least 1, a cells
figure that is not positive or exceeds the cells of its net; a missing or
garbled results file, one without runs or for another design, a run
lacking a current field its nets need; any number that is not finite.

A top manifest without "current_paths" (the slice: its rails are its
ports, there is no supply grid) gives a report {"passed": true,
"applicable": false, "reason": ...}; the gate prints that reason.

Outputs: build/<design>/em/report.json ({"step": "em", "passed",
"products": the SHA-256 of the top manifest and results.json, "applicable",
"elements": [{"id", "net", "layer", "kind", "width_nm" or "count", "cells",
"rule", "basis", "current_a", "limit_a", "ratio", "run", "passed",
"peak_a", "peak_run"}], "failing": [ids], "worst": the element of the
greatest ratio}), one printed line per failing element and a summary with
the worst element.
"""
from __future__ import annotations

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Iterable

from ..build import design_manifests, load_manifest, products, write_step_report
from ..paths import FlowError, build_dir
from . import top_cell

STEP = "em"
CITATION = ('"SG13G2 Process Specification", Rev. 1.2, section 2.15 '
            "(Maximum Current Densities)")


# ================================================================ the table

@dataclass(frozen=True)
class Rule:
    """One row of section 2.15: its Max `value` in `unit`, for straps of
    the layer whose width w (nm) meets the row's condition
    (w_lo_nm < w, or <= when w_lo_closed; w <= w_hi_nm unless None)."""
    layer: str              # the kit's layer name (as the manifest writes it)
    name: str               # the parameter's name in section 2.15
    unit: str               # mA (a current), mA/µm (per width), mA/Cnt or mA/Via (per cut)
    value: float            # its Max there
    w_lo_nm: int = 0
    w_lo_closed: bool = False
    w_hi_nm: int | None = None
    condition: str = ""     # the row's comment (width condition) as the document writes it
    doc_layer: str = ""     # the layer as the document names it, when not the kit's name

    @property
    def kind(self) -> str:
        return "vias" if self.unit in ("mA/Cnt", "mA/Via") else "strap"

    def covers(self, width_nm: float) -> bool:
        lo_ok = width_nm >= self.w_lo_nm if self.w_lo_closed else width_nm > self.w_lo_nm
        return lo_ok and (self.w_hi_nm is None or width_nm <= self.w_hi_nm)

    def limit_a(self, *, width_nm: float | None = None, count: int | None = None) -> float:
        """The limit in amperes of a strap of width_nm or an array of count cuts."""
        if self.unit == "mA":
            return self.value * 1e-3
        if self.unit == "mA/µm":
            return self.value * 1e-3 * (width_nm / 1000.0)
        return self.value * 1e-3 * count

    def describe(self) -> str:
        cond = f", {self.condition}" if self.condition else ""
        return f"{self.name} {self.value:g} {self.unit}{cond}"


# "SG13G2 Process Specification", Rev. 1.2, section 2.15 (Maximum Current
# Densities, 11 years @ 105 °C; measurement condition A.v), every row as the
# document writes it; tests/test_signoff_em.py compares each row with the
# document's text (name, unit, Max, comment) and the width bounds with the
# comment.
RULES: tuple[Rule, ...] = (
    Rule("Metal1", "IMAXM1", "mA", 0.36, 160, True, 360, "w = 0.16 ... 0.36 µm"),
    Rule("Metal1", "JMAXM1", "mA/µm", 1, 360, False, None, "w > 0.36 µm"),
    Rule("Metal2", "IMAXM2", "mA", 0.6, 200, True, 300, "w = 0.2 … 0.3 µm"),
    Rule("Metal2", "JMAXM2", "mA/µm", 2, 300, False, None, "w > 0.3 µm"),
    Rule("Metal3", "IMAXM3", "mA", 0.6, 200, True, 300, "w = 0.2 … 0.3 µm"),
    Rule("Metal3", "JMAXM3", "mA/µm", 2, 300, False, None, "w > 0.3 µm"),
    Rule("Metal4", "IMAXM4", "mA", 0.6, 200, True, 300, "w = 0.2 … 0.3 µm"),
    Rule("Metal4", "JMAXM4", "mA/µm", 2, 300, False, None, "w > 0.3 µm"),
    Rule("Metal5", "IMAXM5", "mA", 0.6, 200, True, 300, "w = 0.2 … 0.3 µm"),
    Rule("Metal5", "JMAXM5", "mA/µm", 2, 300, False, None, "w > 0.3 µm"),
    # TopMetal1 and TopMetal2: no width condition in the table (their least
    # widths are the layout rules' business, checked by DRC)
    Rule("TopMetal1", "JMAXM6", "mA/µm", 15),
    Rule("TopMetal2", "JMAXM7", "mA/µm", 16),
    Rule("Cont", "JMAXCNT", "mA/Cnt", 0.3, doc_layer="Contact"),
    Rule("Via1", "JMAXVIA1", "mA/Via", 0.4),
    Rule("Via2", "JMAXVIA2", "mA/Via", 0.4),
    Rule("Via3", "JMAXVIA3", "mA/Via", 0.4),
    Rule("Via4", "JMAXVIA4", "mA/Via", 0.4),
    Rule("TopVia1", "JMAXTVIA1", "mA/Via", 1.4),
    Rule("TopVia2", "JMAXTVIA2", "mA/Via", 10),
)

KINDS = ("strap", "vias")


def _finite(x: object) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _count(x: object) -> bool:
    return isinstance(x, int) and not isinstance(x, bool)


def _layers(rules: Iterable[Rule], kind: str) -> list[str]:
    return list(dict.fromkeys(r.layer for r in rules if r.kind == kind))


def layer_rules(layer: object, kind: str, rules: Iterable[Rule] = RULES) -> list[Rule]:
    """The rows of the table for a layer of the given kind; FlowError for a
    layer the table does not list or one of the other kind."""
    rules = tuple(rules)
    mine = [r for r in rules if r.layer == layer]
    if not mine:
        raise FlowError(f"unknown layer {layer!r}: section 2.15 lists straps on "
                        f"{', '.join(_layers(rules, 'strap'))} and cuts on "
                        f"{', '.join(_layers(rules, 'vias'))}")
    if any(r.kind != kind for r in mine):
        other = "a via layer" if kind == "strap" else "a metal layer"
        raise FlowError(f"layer {layer} is {other}, not a layer of a {kind} element")
    return mine


def strap_rule(layer: object, width_nm: object, rules: Iterable[Rule] = RULES) -> Rule:
    """The one row of the table that holds a strap of this layer and width.
    FlowError: unknown layer, width not a finite positive number, narrower
    than the table's smallest width for the layer, in a gap of the table, or
    covered by two rows."""
    mine = layer_rules(layer, "strap", rules)
    if not _finite(width_nm) or width_nm <= 0:
        raise FlowError(f"{layer} strap width {width_nm!r} nm is not a finite positive number")
    hits = [r for r in mine if r.covers(width_nm)]
    if len(hits) == 1:
        return hits[0]
    if len(hits) > 1:
        raise FlowError(f"{layer} width {width_nm} nm: rows {', '.join(r.name for r in hits)} "
                        f"of the table overlap")
    least = min(mine, key=lambda r: r.w_lo_nm)
    if width_nm < least.w_lo_nm or (width_nm == least.w_lo_nm and not least.w_lo_closed):
        raise FlowError(f"{layer} strap {width_nm / 1000:g} um wide is narrower than the table's "
                        f"smallest width for {layer} ({least.name}: {least.condition}): "
                        f"no limit is given for it")
    raise FlowError(f"{layer} strap {width_nm / 1000:g} um wide falls in a gap of the table "
                    f"(rows {'; '.join(r.describe() for r in mine)}): no limit is given for it")


def via_rule(layer: object, count: object, rules: Iterable[Rule] = RULES) -> Rule:
    """The row of a cut layer; FlowError for an unknown layer or a count
    that is not an integer of at least 1."""
    mine = layer_rules(layer, "vias", rules)
    if not _count(count) or count < 1:
        raise FlowError(f"{layer} via count {count!r} is not an integer of at least 1")
    if len(mine) != 1:
        raise FlowError(f"{layer}: {len(mine)} rows of the table for one cut layer")
    return mine[0]


# ================================================================ the current paths

# bench currents of the rails (average, peak) and of the output sides
RAILS = {"switch_rail": ("i_sw_avg_a", "i_sw_peak_a"),
         "driver_rail": ("i_drv_avg_a", "i_drv_peak_a")}
OUTPUTS = {"output_P": "P", "output_N": "N"}
OUT_RMS, OUT_PEAK = "i_top_rms_a", "i_top_peak_a"
SOURCES = tuple(RAILS) + tuple(OUTPUTS)

BASIS = {"supply": "average", "output": "rms"}


@dataclass(frozen=True)
class Net:
    name: str
    sources: tuple[str, ...]

    @property
    def kind(self) -> str:
        return "output" if self.sources[0] in OUTPUTS else "supply"


@dataclass(frozen=True)
class Element:
    id: str
    net: str
    kind: str
    layer: str
    cells: float
    width_nm: float | None = None
    count: int | None = None


@dataclass(frozen=True)
class CurrentPaths:
    cells: float
    side_cells: float
    nets: dict[str, Net]
    elements: tuple[Element, ...]


def not_applicable_reason(design: str) -> str:
    """Why a design without "current_paths" in its top manifest is not checked."""
    return f"{design} has no supply grid in its manifest (its rails are its ports)"


def _positive(cp: dict, key: str, where: str) -> float:
    if key not in cp:
        raise FlowError(f"{where} lacks the key {key!r}")
    v = cp[key]
    if not _finite(v) or v <= 0:
        raise FlowError(f"{where}: {key} = {v!r} is not a finite positive number")
    return float(v)


def _check_roles(nets: dict[str, Net], roles: object, where: str) -> None:
    """Each net's sources against the top manifest's bench_roles: the bench
    measured switch_rail on roles["switch_rail"], driver_rail on
    roles["driver_rail"], both return through roles["ground"], and output X
    on roles["outputs"][X]."""
    if not isinstance(roles, dict):
        raise FlowError(f"{where}: the top manifest has no bench_roles (the ports the bench "
                        f"measured the currents on)")
    out = roles.get("outputs")
    try:
        rail_net = {"switch_rail": roles["switch_rail"], "driver_rail": roles["driver_rail"]}
        ground = roles["ground"]
        out_net = {src: out[side] for src, side in OUTPUTS.items()}
    except (KeyError, TypeError) as exc:
        raise FlowError(f"{where}: bench_roles lacks {exc} (switch_rail, driver_rail, ground "
                        f"and outputs P and N are needed)") from exc
    for net in nets.values():
        if net.kind == "output":
            src = net.sources[0]
            if out_net[src] != net.name:
                raise FlowError(f"{where}: net {net.name} lists {src}, but the bench measured "
                                f"that side's output on {out_net[src]}")
        elif net.name != ground:
            for src in net.sources:
                if rail_net[src] != net.name:
                    raise FlowError(f"{where}: net {net.name} lists {src}, but the bench drew "
                                    f"{src} on {rail_net[src]} (and its return on {ground})")


def parse_current_paths(manifest: dict) -> CurrentPaths:
    """The "current_paths" of a top manifest, checked (see the module
    docstring for what is an error). The nets are held against the
    manifest's bench_roles."""
    where = f"current_paths of {manifest.get('cell')!r}"
    cp = manifest.get("current_paths")
    if not isinstance(cp, dict):
        raise FlowError(f"{where} is not an object: {cp!r}")
    cells = _positive(cp, "cells", where)
    side_cells = _positive(cp, "side_cells", where)
    for key in ("nets", "elements"):
        if key not in cp:
            raise FlowError(f"{where} lacks the key {key!r}")
    raw_nets = cp["nets"]
    if not isinstance(raw_nets, dict) or not raw_nets:
        raise FlowError(f"{where}: nets is not a non-empty map of net to its currents: {raw_nets!r}")
    nets: dict[str, Net] = {}
    for name, srcs in raw_nets.items():
        if (not isinstance(srcs, list) or not srcs or not all(isinstance(s, str) for s in srcs)
                or len(set(srcs)) != len(srcs)):
            raise FlowError(f"{where}: net {name}: {srcs!r} is not a list of distinct currents")
        unknown = [s for s in srcs if s not in SOURCES]
        if unknown:
            raise FlowError(f"{where}: net {name}: unknown current {unknown[0]!r} "
                            f"(known: {', '.join(SOURCES)})")
        if any(s in OUTPUTS for s in srcs) and len(srcs) != 1:
            raise FlowError(f"{where}: net {name}: an output current goes alone, not with "
                            f"{srcs!r}")
        nets[name] = Net(name, tuple(srcs))
    _check_roles(nets, manifest.get("bench_roles"), where)
    raw = cp["elements"]
    if not isinstance(raw, list) or not raw:
        raise FlowError(f"{where}: elements is not a non-empty list")
    elements: list[Element] = []
    seen: set[str] = set()
    for i, e in enumerate(raw):
        at = f"{where}: element {i}"
        if not isinstance(e, dict):
            raise FlowError(f"{at} is not an object")
        for key in ("id", "net", "kind", "layer", "cells"):
            if key not in e:
                raise FlowError(f"{at} lacks the key {key!r}")
        eid = e["id"]
        if not isinstance(eid, str) or not eid:
            raise FlowError(f"{at}: id {eid!r} is not a name")
        at = f"{where}: element {eid}"
        if eid in seen:
            raise FlowError(f"{at}: id repeated")
        seen.add(eid)
        if e["net"] not in nets:
            raise FlowError(f"{at}: unknown net {e['net']!r} (nets lists {', '.join(nets)})")
        if e["kind"] not in KINDS:
            raise FlowError(f"{at}: kind {e['kind']!r} is not one of {KINDS}")
        net = nets[e["net"]]
        whole = cells if net.kind == "supply" else side_cells
        c = e["cells"]
        if not _finite(c) or c <= 0:
            raise FlowError(f"{at}: cells = {c!r} is not a finite positive number")
        if c > whole:
            raise FlowError(f"{at}: cells = {c} exceeds the {whole:g} cells of its net {net.name}")
        if e["kind"] == "strap":
            if "width_nm" not in e:
                raise FlowError(f"{at} (a strap) lacks the key 'width_nm'")
            elements.append(Element(eid, net.name, "strap", e["layer"], float(c),
                                    width_nm=e["width_nm"]))
        else:
            if "count" not in e:
                raise FlowError(f"{at} (a via array) lacks the key 'count'")
            elements.append(Element(eid, net.name, "vias", e["layer"], float(c), count=e["count"]))
    return CurrentPaths(cells, side_cells, nets, tuple(elements))


def element_rule(el: Element, rules: Iterable[Rule] = RULES) -> tuple[Rule, float]:
    """(the row of the table, the limit in A) of an element; FlowError
    naming the element when it has none."""
    try:
        if el.kind == "strap":
            rule = strap_rule(el.layer, el.width_nm, rules)
            return rule, rule.limit_a(width_nm=el.width_nm)
        rule = via_rule(el.layer, el.count, rules)
        return rule, rule.limit_a(count=el.count)
    except FlowError as exc:
        raise FlowError(f"element {el.id} (net {el.net}): {exc}") from exc


# ================================================================ the bench currents

def load_runs(path: Path, design_names: Iterable[str]) -> list[dict]:
    """The runs of a results file; FlowError when it is missing, not JSON,
    not for one of design_names, or holds no runs."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"results file missing: {path} (run the sim step first)")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise FlowError(f"results file garbled: {path}: {exc}") from exc
    if not isinstance(data, dict):
        raise FlowError(f"results file garbled (not an object): {path}")
    names = set(design_names)
    if data.get("design") not in names:
        raise FlowError(f"results file is for design {data.get('design')!r}, expected one of "
                        f"{sorted(names)}: {path}")
    runs = data.get("runs")
    if not isinstance(runs, list) or not runs:
        raise FlowError(f"results file holds no runs: {path}")
    if not all(isinstance(r, dict) for r in runs):
        raise FlowError(f"results file garbled: a run is not an object: {path}")
    return runs


def run_label(run: dict, i: int) -> str:
    keys = ("netlist", "corner", "code")
    if all(k in run for k in keys):
        return f"{run['netlist']}/{run['corner']}/code {run['code']}"
    return f"run {i}"


def _field(run: dict, key: str, side: str | None, label: str, *, signed: bool) -> float:
    v = run.get(key, "absent")
    if side is not None:
        if not isinstance(v, dict) or side not in v:
            raise FlowError(f"results: run {label}: {key} lacks side {side} ({key} = {v!r})")
        v = v[side]
        key = f"{key}[{side}]"
    if not _finite(v):
        raise FlowError(f"results: run {label}: {key} = {v!r}, not a finite number")
    if not signed and v < 0:
        raise FlowError(f"results: run {label}: {key} = {v!r} is negative (an RMS or a greatest "
                        f"|i| is not)")
    return float(v)


def active_cells(net: Net, run: dict, label: str) -> int:
    """Cells that draw the net's current in a run: the cells the run's code
    n enables, 2 n on the rails (both sides), n on an output (its side)."""
    n = run.get("code", "absent")
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise FlowError(f"results: run {label}: code = {n!r}, not a whole number >= 0")
    return n if net.kind == "output" else 2 * n


def net_current(net: Net, paths: CurrentPaths, run: dict, label: str) -> tuple[float, float, float, float]:
    """(judged, peak) current per enabled cell of a net in one run, then
    (judged, peak) of the whole net, in A. A supply net: the |sum of its
    rails' averages| and the sum of their peaks; an output net: its side's
    RMS and peak. Per cell: over the cells the run's code enables (2 n on
    the rails, n on an output); at code 0 (no cell enabled) per cell is the
    whole, so that an element carries the whole net's current."""
    if net.kind == "output":
        side = OUTPUTS[net.sources[0]]
        whole = (_field(run, OUT_RMS, side, label, signed=False),
                 _field(run, OUT_PEAK, side, label, signed=False))
    else:
        avg = sum(_field(run, RAILS[s][0], None, label, signed=True) for s in net.sources)
        peak = sum(_field(run, RAILS[s][1], None, label, signed=False) for s in net.sources)
        whole = (abs(avg), peak)
    k = active_cells(net, run, label)
    if k == 0:
        return whole[0], whole[1], whole[0], whole[1]
    return whole[0] / k, whole[1] / k, whole[0], whole[1]


def element_current(cells: float, per_cell: float, whole: float) -> float:
    """An element's current: its cells times the per-cell current, at most
    the whole net's (an upper bound: every cell it serves is taken as
    enabled)."""
    return min(cells * per_cell, whole)


def greatest(values: Iterable[tuple[str, float]]) -> tuple[str, float]:
    """(label, value) of the greatest value; ties go to the first."""
    best: tuple[str, float] | None = None
    for label, v in values:
        if best is None or v > best[1]:
            best = (label, v)
    if best is None:
        raise FlowError("no value to take the greatest of")
    return best


# ================================================================ judging

@dataclass(frozen=True)
class ElementResult:
    id: str
    net: str
    layer: str
    kind: str
    width_nm: float | None
    count: int | None
    cells: float
    rule: str
    basis: str          # "average" (supply net) or "rms" (output net)
    current_a: float    # greatest over the runs of the judged current
    run: str            # the run that gave it
    limit_a: float
    ratio: float        # current_a / limit_a
    passed: bool
    peak_a: float       # greatest peak over the runs: printed, not judged
    peak_run: str

    def as_dict(self) -> dict:
        d = asdict(self)
        if self.kind == "strap":
            del d["count"]
        else:
            del d["width_nm"]
        return d

    def size(self) -> str:
        if self.kind == "strap":
            return f"{self.layer} {self.width_nm / 1000:g} um"
        return f"{self.count} x {self.layer}"


def judge_paths(paths: CurrentPaths, runs: list[dict],
                rules: Iterable[Rule] = RULES) -> list[ElementResult]:
    """Every element's greatest judged current over the runs against its
    limit. FlowError (naming every problem found) when an element has no
    limit or a run lacks a current its nets need."""
    rules = tuple(rules)
    problems: list[str] = []
    limits: dict[str, tuple[Rule, float]] = {}
    for el in paths.elements:
        try:
            limits[el.id] = element_rule(el, rules)
        except FlowError as exc:
            problems.append(str(exc))
    per_net: dict[str, list[tuple[str, float, float, float, float]]] = {}
    for net in paths.nets.values():
        per_net[net.name] = []
        for i, run in enumerate(runs):
            label = run_label(run, i)
            try:
                judged, peak, judged_all, peak_all = net_current(net, paths, run, label)
            except FlowError as exc:
                problems.append(f"net {net.name}: {exc}")
                continue
            per_net[net.name].append((label, judged, peak, judged_all, peak_all))
    if problems:
        raise FlowError("; ".join(dict.fromkeys(problems)))
    out = []
    for el in paths.elements:
        rule, limit = limits[el.id]
        net = paths.nets[el.net]
        rows = per_net[el.net]
        run, cur = greatest((label, element_current(el.cells, j, ja)) for label, j, _, ja, _ in rows)
        peak_run, peak = greatest((label, element_current(el.cells, p, pa)) for label, _, p, _, pa in rows)
        ratio = cur / limit
        out.append(ElementResult(el.id, el.net, el.layer, el.kind, el.width_nm, el.count, el.cells,
                                 rule.name, BASIS[net.kind], cur, run, limit, ratio, ratio <= 1.0,
                                 peak, peak_run))
    return out


def worst_element(results: Iterable[ElementResult]) -> ElementResult:
    """The element of the greatest ratio (current / limit); ties go to the first."""
    best = None
    for r in results:
        if best is None or r.ratio > best.ratio:
            best = r
    if best is None:
        raise FlowError("no element to take the worst of")
    return best


def _ma(a: float) -> str:
    return f"{a * 1e3:.4g} mA"


def element_line(r: ElementResult) -> str:
    return (f"{r.id} (net {r.net}, {r.size()}, {r.cells:g} cells): {r.basis} {_ma(r.current_a)} "
            f"at {r.run}, limit {_ma(r.limit_a)} ({r.rule}), ratio {r.ratio:.3f}; "
            f"peak {_ma(r.peak_a)} at {r.peak_run} (printed, not judged)")


def layer_table(results: list[ElementResult]) -> list[str]:
    """One line a (net, layer): elements, the worst of them, its ratio and peak."""
    groups: dict[tuple[str, str], list[ElementResult]] = {}
    for r in results:
        groups.setdefault((r.net, r.layer), []).append(r)
    wid = max([len("worst element")] + [len(r.id) for r in results])
    lines = [f"{'net':6s} {'layer':9s} {'n':>4s} {'worst element':{wid}s} {'basis':7s} "
             f"{'I/mA':>9s} {'limit/mA':>9s} {'ratio':>6s} {'peak/mA':>9s}"]
    for (net, layer), rs in groups.items():
        w = worst_element(rs)
        lines.append(f"{net:6s} {layer:9s} {len(rs):4d} {w.id:{wid}s} {w.basis:7s} "
                     f"{w.current_a * 1e3:9.4g} {w.limit_a * 1e3:9.4g} {w.ratio:6.3f} "
                     f"{w.peak_a * 1e3:9.4g}")
    return lines


# ================================================================ the step

def step(design: str) -> int:
    """Run the check on build/<design>/; write build/<design>/em/report.json."""
    bdir = build_dir(design)
    manifests = design_manifests(design)
    top = top_cell(design, manifests)
    man_path = bdir / f"{top}.json"
    results_path = bdir / "sim" / "results.json"
    base = {"design": design, "top": top, "document": CITATION}
    # hashed before they are read for the verdict
    judged = products(design, [man_path] + ([results_path] if results_path.is_file() else []))
    manifest = load_manifest(man_path)
    if "current_paths" not in manifest:
        reason = not_applicable_reason(design)
        write_step_report(design, STEP, True,
                          {**base, "applicable": False, "reason": reason,
                           "summary": f"not applicable: {reason}"},
                          products(design, [man_path]))
        print(f"em: not applicable: {reason}")
        return 0
    try:
        paths = parse_current_paths(manifest)
        runs = load_runs(results_path, {design, top})
        results = judge_paths(paths, runs)
    except FlowError as exc:
        write_step_report(design, STEP, False, {**base, "applicable": True, "error": str(exc),
                                                "summary": f"could not decide: {exc}"}, judged)
        raise
    worst = worst_element(results)
    failing = [r for r in results if not r.passed]
    passed = not failing
    n_straps = sum(1 for r in results if r.kind == "strap")
    summary = (f"{len(failing)} of {len(results)} elements over their limit; worst {worst.id} "
               f"(net {worst.net}, {worst.size()}) at {worst.ratio:.3f} of its limit")
    body = {
        **base,
        "applicable": True,
        "basis": {"supply": "average current (|mean| over the bench window)",
                  "output": "RMS current",
                  "peak": "computed and printed, not judged (section 2.15 gives no peak limit)"},
        "runs": len(runs),
        "elements": [r.as_dict() for r in results],
        "failing": [r.id for r in failing],
        "worst": worst.as_dict(),
        "summary": summary,
    }
    p = write_step_report(design, STEP, passed, body, judged)
    print(f"em: {design} ({top}): {len(results)} elements ({n_straps} straps, "
          f"{len(results) - n_straps} via arrays) against {CITATION}; greatest current over "
          f"{len(runs)} runs of {results_path.name}")
    print("em: supply nets judged on the average current, output nets on the RMS; "
          "peaks printed, not judged")
    for line in layer_table(results):
        print(f"em:   {line}")
    for r in failing:
        print(f"em: FAIL {element_line(r)}")
    print(f"em: worst {element_line(worst)}")
    print(f"em: {'PASSED' if passed else 'FAILED'}: {summary}; report {p}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(step(sys.argv[1] if len(sys.argv) > 1 else "slice4"))
