"""The specification gate: `python -m aster check --design NAME`.

Holds each measured figure against the rows of spec/specification.toml
(every row of the hand-over brief's table) and prints:

  (a) the sign-off summary: the drc, lvs, pex and sim step reports
      (build/<design>/<step>/report.json, each at least
      {"step": name, "passed": bool, "products": {file key: sha256}}); a
      missing or failed one fails the gate. Each report is held against
      the design as it is now: its products must match the files
      (aster.build.verify_products: a report older than its products
      fails) and must cover what the step has to judge (required_products:
      every cell of the build folder's manifests); a report that does not
      is printed NOT CURRENT and fails the gate;
      the current-density check (aster.signoff.em, report em/report.json)
      is such a step for a design whose top manifest lists
      "current_paths" (required products: that manifest and
      sim/results.json; the report must say "applicable": true); for a
      design without them (the slice: its rails are its ports) the gate
      prints "current density: not run: <why>" and requires no report;
  (b) the slice figures read from build/<design>/sim/results.json
      (P_out, P_s, DE, the driver-rail power P_drv, the least gap at the
      switch gates with the probe it was least at, each probe name's own
      least gap when a side has more than one probe (the array's near and
      far cells), and the input gap per netlist kind, corner and code),
      headed as figures
      of the design checked, not rows of the specification. The file must
      hold every planned run and no other: the plan is every netlist kind
      (schematic, extracted) x every corner of the specification x every
      code of params/<design>.toml [bench] codes; a planned run it lacks
      or a run it holds that was not planned fails the gate, named;
  (c) the rows met (binding and stretch), then ONE list headed UNMET:
      every binding row not met (its worst figure over corners where
      measured, and why), every stretch row not met (marked stretch: gates
      nothing) and every not_built item of spec/brief_items.toml;
  (d) the reference check (aster.bench.reference.gate_section): when the
      bench codes hold n = N, a missing, failed or not current
      build/<design>/refcheck/report.json, or a result at n = N whose
      P_out or DE lies outside the band around that report's reference,
      fails the gate.

The gate returns non-zero only when a step report is missing, failed or
not current, the results file lacks a planned run or holds one not
planned, an input is garbled or missing (FlowError, raised after
everything else is printed; the design's parameter file and its cell
manifests are such inputs), or a row listed in spec/met_rows.toml is not
met or not measured. While the UNMET list holds entries CI passes and no
release is cut; the printed list says so. The plan is held for the
design checked; the results of other bench designs are judged row by
row (a corner or code they lack leaves the row unmet).

Where figures come from. A row names its bench (an item of
spec/brief_items.toml). A bench that is not built measures nothing: its
rows are "unmet: not measured (bench <name> not built)". A built bench's
figures are read from build/<bench design>/sim/results.json (the bench
item's `design`, by default the design checked):
  runs     [{"netlist": "schematic"|"extracted", "corner", "code",
             "p_out_w", "p_out_dbm", "p_s_w", "de", "p_drv_w",
             "gap_n_off_p_on_s", "gap_p_off_n_on_s", "gap_s", "gap_in_s",
             "probe_gaps", "i_sw_avg_a", "i_sw_peak_a", "i_drv_avg_a",
             "i_drv_peak_a", "i_top_rms_a", "i_top_peak_a"}]
           (de = P_out/P_s, a fraction, null when P_s <= 0; p_out_dbm null
           only when P_out is 0; p_drv_w the driver rail's power in W, not
           in de; the gaps in seconds: probe_gaps {"<side>.<name>":
           {"gap_n_off_p_on_s", "gap_p_off_n_on_s"}}, the two dead times
           at the switch gates of every probe whose cell the code
           enables (every probe at code 0, with nulls; a probe of a cell
           the code leaves idle is left out: the bench checked its gates
           static and lists it in "probes_idle"; at least one probe a
           side, side P or N), gap_n_off_p_on_s and gap_p_off_n_on_s the least of
           each over all probes, gap_s the smaller of them, all null
           exactly at code 0 (idle cells, static gates), and gap_in_s the
           input gap of the phase lines, a number at every code; the
           currents in amperes, numbers at every code: the mean and the
           greatest magnitude of the current drawn from the switch rail
           (i_sw_*) and the driver rail (i_drv_*), each mean at least 0
           (the switch rail's at codes above 0; at code 0 it is leakage)
           and each greatest magnitude at least |mean|, and
           {"P": A, "N": A} of the current into each output port, RMS and
           greatest magnitude, each at least 0, the greatest at least the
           RMS) give the rows measuring p_out_dbm, de, gap_s or a scalar
           current at conditions.n, and the amplitude sequence
           sqrt(2 R_L P_out) over codes conditions.code_first..code_last;
  figures  (optional) [{"row": id, "corner": name or "-", "value": number
           or list, "unit": unit, "name": optional}] give the other rows
           (name defaults to the row's measure; other names are the row's
           `prints`, printed only).
A corner without a figure is not met, never a pass.

The judging functions (judge, smallest_step, worst, verdict) are pure and
take explicit values; the loaders take explicit paths.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path
from typing import Iterable, TextIO

from . import spec as specmod
from .bench import reference as refcheck
from .build import (design_manifests, load_manifest, product_key, products, verify_products,
                    write_step_report)
from .paths import FlowError, build_dir, params_file
from .signoff.em import STEP as EM_STEP, not_applicable_reason

PASS = "pass"
FAIL = "fail"
MISSING = "missing"

# Key of the one figure of a row with corners = [] (no corner dependence).
NO_CORNER = "-"

SIGNOFF_STEPS = ("drc", "lvs", "pex", "sim")
NETLIST_KINDS = ("schematic", "extracted")
RUN_FIELDS = {"p_out_w": "W", "p_out_dbm": "dBm", "p_s_w": "W", "de": "1", "p_drv_w": "W",
              "gap_n_off_p_on_s": "s", "gap_p_off_n_on_s": "s", "gap_s": "s", "gap_in_s": "s",
              "i_sw_avg_a": "A", "i_sw_peak_a": "A", "i_drv_avg_a": "A", "i_drv_peak_a": "A"}
# p_out_dbm is null only for p_out_w == 0, de null only for p_s_w <= 0; the
# gaps at the switch gates (gap_s the least of the two) are null exactly at
# code 0; p_drv_w, gap_in_s and the currents are always numbers.
RUN_MEASURES = set(RUN_FIELDS)
GATE_GAPS = ("gap_n_off_p_on_s", "gap_p_off_n_on_s", "gap_s")
PROBE_GAPS = ("gap_n_off_p_on_s", "gap_p_off_n_on_s")
SIDES = ("P", "N")
# (mean, greatest magnitude) of each rail's current drawn
RAIL_CURRENTS = (("i_sw_avg_a", "i_sw_peak_a"), ("i_drv_avg_a", "i_drv_peak_a"))
# {"P": A, "N": A} of each output port's current: (RMS, greatest magnitude)
TOP_CURRENTS = ("i_top_rms_a", "i_top_peak_a")


# ================================================================ judging

def _finite(x: object) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _sequence(value: object) -> list | None:
    if isinstance(value, (str, bytes, dict)) or not isinstance(value, Iterable):
        return None
    return list(value)


def judge(row: dict, value: object) -> str:
    """PASS or FAIL of one figure (one corner) against the row's limit.

    min: value >= limit; max: value <= limit; strict_min: value > limit;
    strict_max: value < limit; strictly_increasing: `value` is the sequence
    of row["points"] figures in order, each greater than the one before.
    A missing, non-finite or ill-shaped figure fails.
    """
    sense = row["sense"]
    if sense in specmod.BOUNDED_SENSES:
        if not _finite(value):
            return FAIL
        v, lim = float(value), float(row["limit"])
        ok = {"min": v >= lim, "max": v <= lim,
              "strict_min": v > lim, "strict_max": v < lim}[sense]
        return PASS if ok else FAIL
    if sense == "strictly_increasing":
        seq = _sequence(value)
        if seq is None or len(seq) != row["points"] or not all(_finite(x) for x in seq):
            return FAIL
        return PASS if all(b > a for a, b in zip(seq, seq[1:])) else FAIL
    raise FlowError(f"row {row.get('id')}: unknown sense {sense!r}")


def smallest_step(seq: object) -> float:
    """Least difference between neighbours of a sequence (the margin of a
    strictly-increasing row); -inf for fewer than two points, nan if any
    point is not finite."""
    s = _sequence(seq)
    if s is None or len(s) < 2:
        return -math.inf
    if not all(_finite(x) for x in s):
        return math.nan
    return min(b - a for a, b in zip(s, s[1:]))


def _score(row: dict, value: object) -> float:
    """Figure on a scale where smaller is worse (lower-bounded rows) or
    larger is worse (upper-bounded rows)."""
    if row["sense"] == "strictly_increasing":
        return smallest_step(value)
    return float(value) if _finite(value) else math.nan


def worst(row: dict, values_by_corner: dict) -> tuple[float, str]:
    """Worst figure over the corners given and its corner.

    Lower-bounded rows (min, strict_min): the least value. Upper-bounded
    rows (max, strict_max): the greatest. strictly_increasing rows: the
    least step between neighbouring points. A non-finite figure is worst
    of all. Ties go to the first corner in the mapping's order. No figure
    at all: FlowError (there is nothing to report).
    """
    present = [(c, v) for c, v in values_by_corner.items() if v is not None]
    if not present:
        raise FlowError(f"row {row.get('id')}: no figure to take the worst of")
    lower = row["sense"] in specmod.LOWER_BOUNDED
    best_c, best_s = None, None
    for c, v in present:
        s = _score(row, v)
        if math.isnan(s):
            return s, c
        if best_s is None or (s < best_s if lower else s > best_s):
            best_c, best_s = c, s
    return best_s, best_c


def row_corners(row: dict) -> list[str]:
    return list(row["corners"]) or [NO_CORNER]


def verdict(row: dict, values_by_corner: dict) -> dict:
    """Verdict of a row over its corners.

    Fails when any listed corner fails or lacks a figure (missing = not
    met, never a pass). Figures at corners the row does not list are not
    judged. Returns {"passed", "per_corner": {corner: pass|fail|missing},
    "failing": [...], "missing": [...], "worst": value|None,
    "worst_corner": name|None}.
    """
    per: dict[str, str] = {}
    present: dict[str, object] = {}
    for c in row_corners(row):
        v = values_by_corner.get(c)
        if v is None:
            per[c] = MISSING
        else:
            per[c] = judge(row, v)
            present[c] = v
    w, wc = worst(row, present) if present else (None, None)
    return {
        "passed": all(s == PASS for s in per.values()),
        "per_corner": per,
        "failing": [c for c, s in per.items() if s == FAIL],
        "missing": [c for c, s in per.items() if s == MISSING],
        "worst": w,
        "worst_corner": wc,
    }


# ================================================================ inputs

def _read_json(path: Path, what: str) -> object:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise FlowError(f"{what} garbled: {path}: {exc}") from exc


def load_step_report(path: Path, step: str) -> dict | None:
    """A sign-off step report; None when the file does not exist,
    FlowError when it exists but cannot be read as {"step", "passed"}."""
    path = Path(path)
    if not path.exists():
        return None
    rep = _read_json(path, f"{step} report")
    if not isinstance(rep, dict):
        raise FlowError(f"{step} report garbled (not an object): {path}")
    if rep.get("step") != step:
        raise FlowError(f"{step} report garbled: step is {rep.get('step')!r}: {path}")
    if not isinstance(rep.get("passed"), bool):
        raise FlowError(f"{step} report garbled: passed is {rep.get('passed')!r}, not true/false: {path}")
    return rep


def signoff_summary(build: Path, steps: Iterable[str] = SIGNOFF_STEPS) -> list[dict]:
    """[{"step", "state": passed|FAILED|MISSING|GARBLED, "path", "summary"}]."""
    out = []
    for s in steps:
        p = Path(build) / s / "report.json"
        try:
            rep = load_step_report(p, s)
        except FlowError as exc:
            out.append({"step": s, "state": "GARBLED", "path": str(p), "summary": str(exc)})
            continue
        if rep is None:
            out.append({"step": s, "state": "MISSING", "path": str(p), "summary": "no report"})
            continue
        summary = rep.get("summary")
        wall = rep.get("wall_seconds")
        out.append({"step": s, "state": "passed" if rep["passed"] else "FAILED", "path": str(p),
                    "summary": summary if isinstance(summary, str) else "",
                    "wall_seconds": wall if isinstance(wall, (int, float)) and not isinstance(wall, bool) else None})
    return out


def required_products(design: str, *, top: str, pex_netlist: str | None,
                      extracted_runs: bool) -> dict[str, list[str]]:
    """Product keys (aster.build.product_key) each sign-off report must name:
    what its step has to judge in the design as it is now. The cells are
    the build folder's manifests (aster.build.design_manifests).

      drc  every cell's .gds
      lvs  every cell's .gds, .cdl and .spice
      pex  every cell's .gds, .cdl and .spice and the extracted netlist
           the pex report names under "netlist" (pex_netlist)
      sim  the parameter file, the top cell's .spice and .json (the
           manifest naming the ports' bench roles) and, when the results
           hold extracted runs, the extracted netlist
      em   the top cell's .json (its "current_paths") and sim/results.json
           (the bench currents); required only of a design whose top
           manifest lists current paths (see em_applicable)

    A pex_netlist of None (no readable pex report naming one) leaves it out
    of pex and sim; the caller reports that on its own."""
    bdir = build_dir(design)
    cells = sorted(design_manifests(design))
    gds = [product_key(design, bdir / f"{c}.gds") for c in cells]
    views = [product_key(design, bdir / f"{c}.{ext}") for c in cells for ext in ("gds", "cdl", "spice")]
    need = {"drc": gds, "lvs": views, "pex": list(views),
            "sim": [product_key(design, params_file(design)), product_key(design, bdir / f"{top}.spice"),
                    product_key(design, bdir / f"{top}.json")],
            EM_STEP: [product_key(design, bdir / f"{top}.json"),
                      product_key(design, bdir / "sim" / "results.json")]}
    if pex_netlist is not None:
        net = Path(pex_netlist)
        if not net.is_absolute():
            net = bdir / "pex" / net       # as the bench reads a relative name
        key = product_key(design, net)
        need["pex"].append(key)
        if extracted_runs:
            need["sim"].append(key)
    return need


def em_applicable(build: Path, top: str) -> bool:
    """Whether the current-density check (aster.signoff.em) must have run:
    the top manifest build/<top>.json lists "current_paths". FlowError when
    that manifest is missing or garbled."""
    return "current_paths" in load_manifest(Path(build) / f"{top}.json")


def report_problems(design: str, step: str, report: dict, required: list[str]) -> list[str]:
    """Why a step report does not speak for the design now (empty when it
    does): a product changed or removed since the step judged it
    (aster.build.verify_products), no products named, or a file the step
    must judge that the report does not name."""
    problems = verify_products(design, report)
    prods = report.get("products")
    if isinstance(prods, dict) and prods:
        problems += [f"{step} report did not judge {k}" for k in required if k not in prods]
    return problems


def pex_netlist_of(report: dict | None) -> str | None:
    """The extracted netlist a pex report names under "netlist", or None."""
    if report is None:
        return None
    name = report.get("netlist")
    return name if isinstance(name, str) and name else None


def load_results(path: Path, corner_names: Iterable[str], design_names: Iterable[str] | None = None) -> dict:
    """Read and check a results file (schema in this module's docstring).

    FlowError when it is missing, not JSON, or any run or figure is
    ill-formed: unknown netlist kind or corner, a non-integer code, a
    non-finite number, a repeated (netlist, corner, code), a p_out_dbm
    that is not 10 log10(p_out_w / 1 mW), a de that is not p_out_w / p_s_w.
    """
    data = _read_json(path, "results file")
    corners = set(corner_names)
    if not isinstance(data, dict):
        raise FlowError(f"results garbled (not an object): {path}")
    if not isinstance(data.get("design"), str):
        raise FlowError(f"results garbled: no design name: {path}")
    if design_names is not None and data["design"] not in set(design_names):
        raise FlowError(f"results are for design {data['design']!r}, expected one of "
                        f"{sorted(design_names)}: {path}")
    runs = data.get("runs")
    figures = data.get("figures", [])
    if not isinstance(runs, list) or not isinstance(figures, list):
        raise FlowError(f"results garbled: runs/figures must be lists: {path}")
    if not runs and not figures:
        raise FlowError(f"results hold no runs and no figures: {path}")
    seen = set()
    for i, r in enumerate(runs):
        where = f"{path}: run {i}"
        if not isinstance(r, dict):
            raise FlowError(f"results garbled: {where} is not an object")
        if r.get("netlist") not in NETLIST_KINDS:
            raise FlowError(f"results garbled: {where}: netlist {r.get('netlist')!r}")
        if r.get("corner") not in corners:
            raise FlowError(f"results garbled: {where}: corner {r.get('corner')!r} not in the specification")
        code = r.get("code")
        if not isinstance(code, int) or isinstance(code, bool) or code < 0:
            raise FlowError(f"results garbled: {where}: code {code!r}")
        for k in ("p_out_w", "p_s_w"):
            if not _finite(r.get(k)):
                raise FlowError(f"results garbled: {where}: {k} = {r.get(k)!r}")
        if r["p_out_w"] < 0:
            raise FlowError(f"results garbled: {where}: negative p_out_w {r['p_out_w']}")
        dbm = r.get("p_out_dbm", "absent")
        if dbm is None:
            # no dBm figure for exactly zero output power
            if r["p_out_w"] != 0:
                raise FlowError(f"results garbled: {where}: p_out_dbm null for p_out_w {r['p_out_w']}")
        elif not _finite(dbm):
            raise FlowError(f"results garbled: {where}: p_out_dbm = {dbm!r}")
        elif r["p_out_w"] <= 0 or abs(dbm - 10 * math.log10(r["p_out_w"] / 1e-3)) > 1e-3:
            raise FlowError(f"results garbled: {where}: p_out_dbm {dbm} is not "
                            f"10 log10(p_out_w / 1 mW) for p_out_w {r['p_out_w']}")
        de = r.get("de", "absent")
        if de is None:
            # no efficiency when nothing is drawn from the rail
            if r["p_s_w"] > 0:
                raise FlowError(f"results garbled: {where}: de null for p_s_w {r['p_s_w']} > 0")
        elif not _finite(de):
            raise FlowError(f"results garbled: {where}: de = {de!r}")
        elif r["p_s_w"] <= 0:
            raise FlowError(f"results garbled: {where}: de {de} for p_s_w {r['p_s_w']} <= 0")
        else:
            want = r["p_out_w"] / r["p_s_w"]
            if abs(de - want) > 1e-3 * max(abs(want), 1e-6):
                raise FlowError(f"results garbled: {where}: de {de} is not p_out_w/p_s_w = {want:.6g} "
                                "(de is a fraction)")
        for k in ("p_drv_w", "gap_in_s"):
            if not _finite(r.get(k)):
                raise FlowError(f"results garbled: {where}: {k} = {r.get(k, 'absent')!r}")
        gaps = {k: r.get(k, "absent") for k in GATE_GAPS}
        probe_gaps = check_probe_gaps(r.get("probe_gaps", "absent"), code, where)
        if code == 0:
            # idle cells: the switch gates are static, no gap
            if any(g is not None for g in gaps.values()):
                raise FlowError(f"results garbled: {where}: code 0 (static gates) with gaps {gaps}")
        else:
            for k, g in gaps.items():
                if not _finite(g):
                    raise FlowError(f"results garbled: {where}: {k} = {g!r} at code {code}")
            least = min(gaps["gap_n_off_p_on_s"], gaps["gap_p_off_n_on_s"])
            if abs(gaps["gap_s"] - least) > 1e-6 * abs(least) + 1e-18:
                raise FlowError(f"results garbled: {where}: gap_s {gaps['gap_s']} is not the least "
                                f"of the two gaps ({least})")
            for k in PROBE_GAPS:
                least = min(g[k] for g in probe_gaps.values())
                if abs(gaps[k] - least) > 1e-6 * abs(least) + 1e-18:
                    raise FlowError(f"results garbled: {where}: {k} {gaps[k]} is not the least over "
                                    f"the probes ({least})")
        check_currents(r, code, where)
        key = (r["netlist"], r["corner"], code)
        if key in seen:
            raise FlowError(f"results garbled: {where}: repeated run {key}")
        seen.add(key)
    fseen = set()
    for i, f in enumerate(figures):
        where = f"{path}: figure {i}"
        if not isinstance(f, dict) or not isinstance(f.get("row"), str):
            raise FlowError(f"results garbled: {where} lacks a row id")
        c = f.get("corner")
        if c != NO_CORNER and c not in corners:
            raise FlowError(f"results garbled: {where}: corner {c!r}")
        specmod.unit(f.get("unit"))
        v = f.get("value")
        seq = _sequence(v)
        if not (_finite(v) or (seq is not None and seq and all(_finite(x) for x in seq))):
            raise FlowError(f"results garbled: {where}: value {v!r}")
        name = f.get("name")
        if name is not None and not isinstance(name, str):
            raise FlowError(f"results garbled: {where}: name {name!r}")
        key = (f["row"], name, c)
        if key in fseen:
            raise FlowError(f"results garbled: {where}: repeated figure {key}")
        fseen.add(key)
    return data


def check_probe_gaps(pg: object, code: int, where: str) -> dict:
    """A run's probe_gaps, checked: {"<side>.<name>": {"gap_n_off_p_on_s",
    "gap_p_off_n_on_s"}} with at least one probe a side (P, N), the gaps
    null at code 0 and finite numbers elsewhere. FlowError otherwise."""
    if not isinstance(pg, dict) or not pg:
        raise FlowError(f"results garbled: {where}: probe_gaps = {pg!r}, not a map of probes")
    sides = set()
    for key, g in pg.items():
        side, dot, name = key.partition(".") if isinstance(key, str) else ("", "", "")
        if side not in SIDES or not dot or not name:
            raise FlowError(f"results garbled: {where}: probe_gaps key {key!r} is not <side>.<name> "
                            f"with side one of {SIDES}")
        sides.add(side)
        if not isinstance(g, dict) or set(g) != set(PROBE_GAPS):
            raise FlowError(f"results garbled: {where}: probe_gaps[{key!r}] = {g!r}, not "
                            f"{{{', '.join(PROBE_GAPS)}}}")
        for k, v in g.items():
            if code == 0 and v is not None:
                raise FlowError(f"results garbled: {where}: code 0 (static gates) with "
                                f"probe_gaps[{key!r}].{k} = {v!r}")
            if code != 0 and not _finite(v):
                raise FlowError(f"results garbled: {where}: probe_gaps[{key!r}].{k} = {v!r} at code {code}")
    if sides != set(SIDES):
        raise FlowError(f"results garbled: {where}: probe_gaps has no probe of side(s) "
                        f"{sorted(set(SIDES) - sides)}")
    return pg


def check_currents(r: dict, code: int, where: str) -> None:
    """A run's currents (module docstring): numbers everywhere, the rails'
    means at least 0 (the switch rail's at codes above 0), every greatest
    magnitude at least |mean| (rails) or the RMS (output ports)."""
    for avg_k, peak_k in RAIL_CURRENTS:
        avg, peak = r.get(avg_k, "absent"), r.get(peak_k, "absent")
        for k, v in ((avg_k, avg), (peak_k, peak)):
            if not _finite(v):
                raise FlowError(f"results garbled: {where}: {k} = {v!r}")
        if avg < 0 and (avg_k != "i_sw_avg_a" or code != 0):
            raise FlowError(f"results garbled: {where}: {avg_k} {avg} < 0: the rail does not "
                            "deliver it (counted positive when drawn)")
        if peak < abs(avg):
            raise FlowError(f"results garbled: {where}: {peak_k} {peak} is below |{avg_k}| {abs(avg)}")
    tops = {}
    for k in TOP_CURRENTS:
        v = r.get(k, "absent")
        if not isinstance(v, dict) or set(v) != set(SIDES):
            raise FlowError(f"results garbled: {where}: {k} = {v!r}, not {{\"P\": A, \"N\": A}}")
        for s in SIDES:
            if not _finite(v[s]) or v[s] < 0:
                raise FlowError(f"results garbled: {where}: {k}.{s} = {v[s]!r}")
        tops[k] = v
    for s in SIDES:
        rms, peak = tops["i_top_rms_a"][s], tops["i_top_peak_a"][s]
        if peak < rms * (1 - 1e-9):
            raise FlowError(f"results garbled: {where}: i_top_peak_a.{s} {peak} is below "
                            f"i_top_rms_a.{s} {rms}")


def least_probe(r: dict) -> str | None:
    """The probe ("<side>.<name>") of a checked run whose gap is its gap_s
    (the first in the file's order on a tie); None at code 0."""
    if r["gap_s"] is None:
        return None
    least = {k: min(g.values()) for k, g in r["probe_gaps"].items()}
    return min(least, key=lambda k: least[k])


def probe_names(runs: Iterable[dict]) -> list[str]:
    """The probe names (without side) of checked runs, in first-seen order,
    when some side of some run has more than one probe; [] otherwise."""
    names: list[str] = []
    multi = False
    for r in runs:
        per_side: dict[str, int] = {}
        for key in r["probe_gaps"]:
            side, _, name = key.partition(".")
            per_side[side] = per_side.get(side, 0) + 1
            if name not in names:
                names.append(name)
        multi = multi or any(n > 1 for n in per_side.values())
    return names if multi else []


def name_gap(r: dict, name: str) -> float | None:
    """Least gap of the probes named `name` (over both sides and edges) in
    a checked run; None when the run has no such probe or at code 0."""
    vals = [v for key, g in r["probe_gaps"].items() if key.partition(".")[2] == name
            for v in g.values() if v is not None]
    return min(vals) if vals else None


def _convert(value, from_unit: str, to_unit: str):
    seq = _sequence(value)
    if seq is not None:
        return [specmod.convert(x, from_unit, to_unit) for x in seq]
    return specmod.convert(value, from_unit, to_unit)


def _row_netlist(row: dict) -> str:
    """The netlist kind a row's runs are taken on: conditions.netlist, required."""
    netlist = row["conditions"].get("netlist")
    if netlist not in NETLIST_KINDS:
        raise FlowError(f"row {row['id']}: conditions.netlist is {netlist!r}, not one of {NETLIST_KINDS}")
    return netlist


def measured_values(row: dict, results: dict, name: str | None = None) -> dict:
    """corner -> figure of the row (in the row's unit) found in a checked
    results file. Corners without a figure are absent. `name` picks a
    printed-only figure (one of row["prints"]) from `figures`."""
    corners = row_corners(row)
    cond = row["conditions"]
    measure = row["measure"] if name is None else name
    out: dict = {}
    if name is None and measure in RUN_MEASURES:
        netlist = _row_netlist(row)
        if "n" not in cond:
            raise FlowError(f"row {row['id']}: measure {measure} needs conditions.n")
        for r in results.get("runs", []):
            if r["netlist"] == netlist and r["code"] == cond["n"] and r["corner"] in corners \
                    and r.get(measure) is not None:
                out[r["corner"]] = specmod.convert(r[measure], RUN_FIELDS[measure], row["unit"])
        return out
    if name is None and measure == "amplitude":
        netlist = _row_netlist(row)
        try:
            first, last, r_load = cond["code_first"], cond["code_last"], float(cond["r_load_ohm"])
        except KeyError as exc:
            raise FlowError(f"row {row['id']}: amplitude needs code_first, code_last, r_load_ohm") from exc
        for c in corners:
            p = {r["code"]: r["p_out_w"] for r in results.get("runs", [])
                 if r["netlist"] == netlist and r["corner"] == c}
            codes = range(first, last + 1)
            if all(k in p for k in codes):
                out[c] = [specmod.convert(math.sqrt(2 * r_load * p[k]), "V", row["unit"]) for k in codes]
        return out
    for f in results.get("figures", []):
        if f["row"] == row["id"] and f.get("name", row["measure"]) == measure and f["corner"] in corners:
            unit = row["unit"] if name is None else f["unit"]
            out[f["corner"]] = _convert(f["value"], f["unit"], unit)
    return out


# ================================================================ the plan

def params_plan(params: dict) -> tuple[str, list[int]]:
    """(top cell, bench codes) of a parameter file: [design] name and
    [bench] codes, a non-empty list of distinct non-negative integers.
    FlowError when either is missing or ill-formed."""
    top = params.get("design", {}).get("name") if isinstance(params.get("design"), dict) else None
    if not isinstance(top, str) or not top:
        raise FlowError("parameter file lacks [design] name (the top cell)")
    bench = params.get("bench")
    codes = bench.get("codes") if isinstance(bench, dict) else None
    if not isinstance(codes, list) or not codes:
        raise FlowError(f"parameter file [bench] codes is missing or empty: {codes!r}")
    if not all(isinstance(c, int) and not isinstance(c, bool) and c >= 0 for c in codes):
        raise FlowError(f"parameter file [bench] codes must be non-negative integers: {codes!r}")
    if len(set(codes)) != len(codes):
        raise FlowError(f"parameter file [bench] codes lists a code twice: {codes!r}")
    return top, list(codes)


def params_corners(params: dict, corner_names: list[str]) -> list[str]:
    """The corners the bench runs: [bench] corners of the parameter file,
    every corner of the specification when absent. FlowError when it is
    not a non-empty list of distinct corner names of the specification."""
    bench = params.get("bench")
    corners = bench.get("corners") if isinstance(bench, dict) else None
    if corners is None:
        return list(corner_names)
    if (not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners)
            or len(set(corners)) != len(corners)):
        raise FlowError(f"parameter file [bench] corners must be a non-empty list of distinct "
                        f"names: {corners!r}")
    unknown = [c for c in corners if c not in corner_names]
    if unknown:
        raise FlowError(f"parameter file [bench] corners {unknown} are not corners of the "
                        f"specification ({corner_names})")
    return list(corners)


def planned_runs(corner_names: Iterable[str], codes: Iterable[int],
                 kinds: Iterable[str] = NETLIST_KINDS) -> list[tuple[str, str, int]]:
    """The runs a results file must hold: every netlist kind x every corner
    of the specification x every bench code, as (netlist, corner, code)."""
    corner_names, codes = list(corner_names), list(codes)
    return [(k, c, n) for k in kinds for c in corner_names for n in codes]


def run_name(key: tuple[str, str, int]) -> str:
    return f"{key[0]}/{key[1]}/code {key[2]}"


def compare_runs(runs: Iterable[dict], plan: list[tuple[str, str, int]]) -> tuple[list[str], list[str]]:
    """(planned runs the results lack, in plan order; runs the results hold
    that were not planned, in file order)."""
    have = [(r["netlist"], r["corner"], r["code"]) for r in runs]
    have_set, plan_set = set(have), set(plan)
    return ([run_name(k) for k in plan if k not in have_set],
            [run_name(k) for k in have if k not in plan_set])


def _plural(n: int, word: str) -> str:
    return f"{n} {word}" + ("" if n == 1 else "s")


# ================================================================ the check

def _fmt(v: object, unit: str) -> str:
    if v is None:
        return "none"
    if isinstance(v, float) and math.isnan(v):
        return "nan"
    return f"{v:.4g} {unit}"


def _row_line(row: dict) -> str:
    corners = ", ".join(row["corners"]) if row["corners"] else "one figure, no corner"
    return (f"{row['id']} \"{row['brief']}\" ({specmod.describe_limit(row)}; {corners}; "
            f"bench {row['bench']})")


def evaluate_row(row: dict, items: list[dict], results_for) -> dict:
    """Judge one row. results_for(design or None) -> (checked results or
    None, the reason there are none)."""
    item = specmod.bench_item(items, row["bench"])
    entry = {"id": row["id"], "kind": row["kind"], "bench": row["bench"],
             "limit": specmod.describe_limit(row), "brief": row["brief"]}
    if item["status"] != "built":
        entry.update(state="unmet", measured=False,
                     reason=f"not measured (bench {row['bench']} not built)")
        return entry
    res, why = results_for(item.get("design"))
    if res is None:
        entry.update(state="unmet", measured=False,
                     reason=f"not measured (bench {row['bench']}: {why})")
        return entry
    values = measured_values(row, res)
    v = verdict(row, values)
    unit = row["unit"] if row["sense"] in specmod.BOUNDED_SENSES else f"{row['unit']} (least step)"
    entry.update(per_corner=v["per_corner"], worst=v["worst"], worst_corner=v["worst_corner"],
                 measured=bool(values))
    extra = {}
    for pname in row.get("prints", []):
        extra[pname] = measured_values(row, res, name=pname)
    if extra:
        entry["prints"] = extra
    if v["passed"]:
        entry.update(state="met", reason=f"met; worst {_fmt(v['worst'], unit)} at {v['worst_corner']}")
        return entry
    parts = []
    if v["failing"]:
        parts.append(f"fails at {', '.join(v['failing'])}")
    if v["missing"]:
        parts.append(f"not measured at {', '.join(v['missing'])}")
    if v["worst"] is not None:
        parts.append(f"worst {_fmt(v['worst'], unit)} at {v['worst_corner']}")
    entry.update(state="unmet", reason="; ".join(parts))
    return entry


def check(design: str, *, build: Path, spec: dict, items: list[dict], met: list[str],
          params: dict, design_names: Iterable[str] | None = None,
          out: TextIO | None = None) -> tuple[int, dict]:
    """Run the gate on build/<design>/ (given as `build`). Returns (exit
    code, report). `params` is the design's parameter file (read for its
    top cell and its [bench] codes: the plan of the results file). A
    garbled or missing input is printed where it stands, everything else
    is still printed, and then FlowError is raised (its `report` attribute
    holds the report, passed: false)."""
    out = sys.stdout if out is None else out

    def say(line: str = "") -> None:
        print(line, file=out)

    build = Path(build)
    if build.resolve() != build_dir(design).resolve():
        # the reports' products are named relative to build_dir(design)
        raise FlowError(f"check: {build} is not the build folder of design {design} "
                        f"({build_dir(design)}; set ASTER_BUILD)")
    spec_rows = specmod.rows(spec)
    corner_names = list(specmod.corners(spec))
    failures: list[str] = []
    errors: list[str] = []       # garbled or missing inputs: the gate cannot decide

    # the plan (parameter file) and the results, which (a) and (b) both use
    results_path = build / "sim" / "results.json"
    names = set(design_names) if design_names is not None else {design}
    try:
        top, codes = params_plan(params)
    except FlowError as exc:
        top, codes = None, None
        errors.append(str(exc))
    try:
        bench_corners = params_corners(params, corner_names)
    except FlowError as exc:
        bench_corners = corner_names
        errors.append(str(exc))
    try:
        results = load_results(results_path, corner_names, names)
    except FlowError as exc:
        results = None
        errors.append(str(exc))

    # (a) sign-off summary
    say(f"check: design {design} ({build})")
    say("SIGN-OFF STEPS (reports <step>/report.json, each held against the design's files now)")
    signoff = signoff_summary(build)
    # the current-density check is a step of a design with a supply grid
    em_needed: bool | None = None
    if top is not None:
        try:
            em_needed = em_applicable(build, top)
        except FlowError as exc:
            errors.append(f"cannot tell whether the current-density check must run: {exc}")
    if em_needed:
        signoff += signoff_summary(build, (EM_STEP,))
    reports = {s["step"]: load_step_report(Path(s["path"]), s["step"])
               for s in signoff if s["state"] in ("passed", "FAILED")}
    # what each report must have judged in the design as it is now
    pex_net = pex_netlist_of(reports.get("pex"))
    extracted_runs = results is None or any(r["netlist"] == "extracted" for r in results["runs"])
    need = None
    if top is not None:
        try:
            need = required_products(design, top=top, pex_netlist=pex_net,
                                     extracted_runs=extracted_runs)
        except FlowError as exc:
            errors.append(f"cannot tell what the step reports must have judged: {exc}")
    for s in signoff:
        s["problems"] = []
        rep = reports.get(s["step"])
        if rep is not None and need is not None:
            s["problems"] = report_problems(design, s["step"], rep, need[s["step"]])
            if s["step"] == "pex" and pex_net is None:
                s["problems"].append("pex report names no extracted netlist (\"netlist\")")
            if s["step"] == "sim" and extracted_runs and pex_net is None:
                s["problems"].append("sim report: the extracted netlist it must have judged is "
                                     "unknown (no pex report naming one)")
            if s["step"] == EM_STEP and rep.get("applicable") is not True:
                s["problems"].append("em report judged no current paths (\"applicable\" is not "
                                     "true), but the top manifest lists them")
            if s["problems"] and s["state"] == "passed":
                s["state"] = "NOT CURRENT"
        wall = f" [{s['wall_seconds']:.0f} s]" if s.get("wall_seconds") is not None else ""
        say(f"  {s['step']:4s} {s['state']}{wall}" + (f": {s['summary']}" if s["summary"] else ""))
        for prob in s["problems"]:
            say(f"       {prob}")
        if s["state"] == "GARBLED":
            errors.append(s["summary"])
        elif s["state"] == "FAILED" or s["state"] == "MISSING":
            failures.append(f"{s['step']} report {s['state'].lower()}")
        failures.extend(s["problems"])
    if em_needed is False:
        say(f"  {EM_STEP:4s} current density: not run: {not_applicable_reason(design)}")

    # (b) slice figures of this design
    runs_missing: list[str] = []
    runs_unplanned: list[str] = []
    if results is not None and codes is not None:
        # the results must hold every planned run and nothing else
        plan = planned_runs(bench_corners, codes)
        runs_missing, runs_unplanned = compare_runs(results["runs"], plan)
        if runs_missing:
            failures.append(f"results lack {_plural(len(runs_missing), 'planned run')}: "
                            + ", ".join(runs_missing))
        if runs_unplanned:
            failures.append(f"results hold {_plural(len(runs_unplanned), 'run')} that "
                            f"{'was' if len(runs_unplanned) == 1 else 'were'} not planned: "
                            + ", ".join(runs_unplanned))
    say("")
    say(f"SLICE FIGURES of design {design} ({results_path}): figures of the design checked,")
    mb = results.get("made_by") if results is not None else None
    if isinstance(mb, dict):
        dirty = {True: ", with uncommitted changes", False: "", None: ", changes unknown"}.get(
            mb.get("uncommitted_changes"), "")
        say(f"  made by: {mb.get('command')} at commit {mb.get('commit')}{dirty}, {mb.get('utc')}")
    else:
        say("  made by: not recorded in the results")
    say("  NOT rows of the specification (the rows are judged below, on their own benches)")
    order = {c: i for i, c in enumerate(corner_names)}
    runs = [] if results is None else sorted(
        results["runs"], key=lambda r: (NETLIST_KINDS.index(r["netlist"]), order[r["corner"]], r["code"]))
    pnames = probe_names(runs)
    say(f"  {'netlist':10s} {'corner':8s} {'code':>4s} {'P_out/dBm':>10s} {'P_s/mW':>10s} "
        f"{'DE/%':>7s} {'P_drv/mW':>9s} {'gap/ps':>7s} {'at':>8s} {'in/ps':>7s}"
        + "".join(f" {n + '/ps':>9s}" for n in pnames))
    say("  (P_drv: driver rail, not in DE; gap: least dead time at the switch gates over every probe,")
    say("   both sides and edges, n/a at code 0, 'at' the probe (<side>.<name>) it was least at;")
    say("   in: the same on the phase lines"
        + ("; <name>/ps: the least gap of the probes of that name, both sides,"
           if pnames else ")"))
    if pnames:
        say("   n/a where the code leaves the probed cell idle: its gates held static, checked by the bench)")
    for r in runs:
        dbm = "-inf" if r["p_out_dbm"] is None else f"{r['p_out_dbm']:.3f}"
        de = "n/a" if r["de"] is None else f"{100 * r['de']:.2f}"
        gap = "n/a" if r["gap_s"] is None else f"{r['gap_s'] * 1e12:.2f}"
        at = least_probe(r) or "n/a"
        cols = ""
        for n in pnames:
            g = name_gap(r, n)
            shown = ("n/a" if r["code"] == 0 else "-") if g is None else f"{g * 1e12:.2f}"
            cols += f" {shown:>9s}"
        say(f"  {r['netlist']:10s} {r['corner']:8s} {r['code']:4d} {dbm:>10s} "
            f"{r['p_s_w'] * 1e3:10.4f} {de:>7s} {r['p_drv_w'] * 1e3:9.4f} {gap:>7s} {at:>8s} "
            f"{r['gap_in_s'] * 1e12:7.2f}" + cols)
    if results is None:
        say(f"  none: {errors[-1]}")
    elif not runs:
        say("  none (the results file holds no runs)")
    if codes is not None:
        say(f"  plan: {len(NETLIST_KINDS) * len(bench_corners) * len(codes)} runs "
            f"({' and '.join(NETLIST_KINDS)} x {', '.join(bench_corners)} x codes "
            f"{', '.join(str(c) for c in codes)} of the parameter file); "
            + ("results not read" if results is None else
               f"missing {len(runs_missing)}, not planned {len(runs_unplanned)}"))

    cache: dict[str, tuple[dict | None, str]] = {}

    def results_for(bench_design: str | None) -> tuple[dict | None, str]:
        """(checked results or None, why there are none) for a bench's design."""
        if bench_design is None or bench_design in names:
            return results, f"results of design {design} unreadable"
        if bench_design not in cache:
            p = build.parent / bench_design / "sim" / "results.json"
            if not p.exists():
                cache[bench_design] = (None, f"no results file for design {bench_design}: {p}")
            else:
                try:
                    cache[bench_design] = (load_results(p, corner_names), "")
                except FlowError as exc:
                    errors.append(str(exc))
                    cache[bench_design] = (None, f"results of design {bench_design} unreadable")
        return cache[bench_design]

    # (c) rows and the UNMET list
    entries = [evaluate_row(r, items, results_for) for r in spec_rows]
    by_id = {r["id"]: r for r in spec_rows}
    met_missed = [e for e in entries if e["id"] in met and e["state"] != "met"]
    for e in met_missed:
        failures.append(f"row {e['id']} once met is now unmet ({e['reason']})")

    def say_prints(e: dict, row: dict) -> None:
        """The figures a row prints beside its own (e.g. phase margin)."""
        for pname in row.get("prints", []):
            vals = e.get("prints", {}).get(pname)
            shown = ", ".join(f"{c} {vals[c]:.4g}" if _finite(vals[c]) else f"{c} {vals[c]}"
                              for c in vals) if vals else "not measured"
            say(f"      {pname} (printed, no limit): {shown}")

    met_now = [e for e in entries if e["state"] == "met"]
    say("")
    say("MET ROWS")
    if not met_now:
        say("  none")
    for e in met_now:
        hint = "" if (e["kind"] == "stretch" or e["id"] in met) else \
            " -- not yet in spec/met_rows.toml (add it so CI holds the row)"
        say(f"  {e['kind']} {_row_line(by_id[e['id']])}: {e['reason']}{hint}")
        say_prints(e, by_id[e["id"]])

    unmet = [e for e in entries if e["state"] != "met"]
    not_built = [it for it in items if it["status"] == "not_built"]
    say("")
    say("UNMET (binding rows not met, stretch rows not met, items of the brief not built)")
    for e in unmet:
        row = by_id[e["id"]]
        tag = "binding" if e["kind"] == "binding" else "stretch (gates nothing)"
        flag = " [in spec/met_rows.toml: FAILS the gate]" if e["id"] in met else ""
        say(f"  {tag} {_row_line(row)}: unmet: {e['reason']}{flag}")
        say_prints(e, row)
    for it in not_built:
        say(f"  not built: {it['kind']} {it['id']}: {it['what']} ({it['source']})")
    n_entries = len(unmet) + len(not_built)
    n_binding = sum(1 for e in unmet if e["kind"] == "binding")
    if n_entries:
        release = (f"no release is cut: the UNMET list holds {n_entries} entries "
                   f"({n_binding} binding rows, {len(unmet) - n_binding} stretch rows, "
                   f"{len(not_built)} items not built). CI passes while it holds rows; "
                   f"only rows in spec/met_rows.toml ({len(met)} listed) gate CI.")
    else:
        release = "the UNMET list is empty: a release may be cut"
    say(f"  -- {release}")
    for it in items:
        if it["status"] == "not_applicable":
            say(f"  not applicable: {it['id']}: {it['reason']}")

    # (d) the reference check at n = N (aster.bench.reference)
    say("")
    say(f"REFERENCE CHECK at n = N of design {design}: bench / an independent calculation of "
        "P_out and DE (aster.bench.reference)")
    ref_lines, ref_failures = refcheck.gate_section(
        design, params, None if results is None else results["runs"], corner_names)
    for line in ref_lines:
        say(line)
    failures.extend(ref_failures)

    rc = 2 if errors else 1 if failures else 0
    say("")
    if errors:
        say("check: FAILED (cannot decide: an input is garbled or missing): " + "; ".join(errors))
    if failures:
        say("check: FAILED: " + "; ".join(failures))
    if rc == 0:
        say("check: PASSED (sign-off reports present and passed; no row of spec/met_rows.toml missed; "
            "the UNMET list above does not gate CI)")
    report = {
        "step": "check",
        "design": design,
        "passed": rc == 0,
        "failures": failures,
        "errors": errors,
        "signoff": signoff,
        "current_density": {"applicable": em_needed,
                            "reason": None if em_needed is not False else not_applicable_reason(design)},
        "runs_missing": runs_missing,
        "runs_unplanned": runs_unplanned,
        "rows": entries,
        "unmet": [e["id"] for e in unmet],
        "not_built": [it["id"] for it in not_built],
        "met_rows": list(met),
        "met_rows_missed": [e["id"] for e in met_missed],
        "release": release,
    }
    if errors:
        exc = FlowError("; ".join(errors))
        exc.report = report
        raise exc
    return rc, report


def step(design: str, *, spec_path: Path = specmod.SPEC_FILE,
         items_path: Path = specmod.ITEMS_FILE, met_path: Path = specmod.MET_FILE,
         out: TextIO | None = None) -> int:
    """The gate step: read the inputs, print, write build/<design>/check/report.json.

    On a garbled or missing input (the parameter file of the design
    included) the report says so (passed: false) and FlowError is raised."""
    build = build_dir(design)
    try:
        pfile, params_error = params_file(design), None
    except FlowError as exc:
        pfile, params_error = None, exc
    # what the gate read: the specification files, the parameter file and
    # every step report and results file present
    read = [Path(spec_path), Path(items_path), Path(met_path)] + ([pfile] if pfile else []) + [
        f for f in [build / s / "report.json" for s in SIGNOFF_STEPS + (EM_STEP, refcheck.STEP)]
        + [build / "sim" / "results.json"]
        if f.is_file()]
    judged = products(design, [f for f in read if Path(f).is_file()])
    try:
        if params_error is not None:
            raise params_error
        params = specmod.load_toml(pfile, "parameter file")
        spec = specmod.load(spec_path)
        spec_rows = specmod.rows(spec)
        items = specmod.load_items(items_path)
        for r in spec_rows:
            specmod.bench_item(items, r["bench"])
        met = specmod.load_met(met_path, spec_rows)
        top, _ = params_plan(params)
        rc, report = check(design, build=build, spec=spec, items=items, met=met, params=params,
                           design_names={design, top}, out=out)
    except FlowError as exc:
        rep = getattr(exc, "report", None) or {"step": "check", "design": design, "passed": False,
                                              "errors": [str(exc)]}
        write_step_report(design, "check", False, rep, judged)
        raise
    p = write_step_report(design, "check", report["passed"], report, judged)
    print(f"check: report {p}", file=sys.stdout if out is None else out)
    return rc
