"""LVS: the kit's KLayout deck in deep mode, read from its .lvsdb.

run_lvs(gds, cdl, cell, run_dir, ports=..., spice=...) runs the kit's
run_lvs.py --run_mode=deep (never --ignore_top_ports_mismatch; the deck then
compares in strict port mode). Its exit code is 0 even on a mismatch, so it
is recorded only. The verdict is the conjunction of:
  - the deck's own verdict line in its log ("Netlists match");
  - the cross-reference read with klayout.db.LayoutVsSchematic: every
    circuit pair, net pair, device pair, pin pair and sub-circuit pair has
    both sides and the status Match (or MatchWithWarning, which KLayout
    gives to nets matched by resolving an ambiguity: counted and printed);
  - no error entry in the .lvsdb text (the cross-reference log holds the
    port-mismatch entries of the deck's strict port mode, which the Python
    API does not show), and no layout extraction error;
  - the top circuit's pins: the same names on both sides, and exactly the
    manifest's ports (KLayout drops a schematic pin that connects nothing);
  - the top .subckt line of the CDL, and of the ngspice netlist, lists the
    ports in the manifest's order (KLayout matches top pins by name, so a
    swapped top line would pass its compare).
A missing or unreadable .lvsdb, or a log without its completion line, is a
FlowError.

Tolerance: the deck sets none for MOS or MIM parameters, so KLayout's
default applies. Measured with run_lvs.py on a drawn 1 um and 2 um nMOS
(tests/test_signoff_lvs.py repeats the 2 um case): W scaled by 1 +/- 1.1e-6
mismatches, 1 +/- 0.9e-6 matches, i.e. a relative tolerance of 1e-6; on the
generator's unit cell (w=32u ng=8) 1 +/- 2e-6 mismatches, 1 +/- 0.5e-6
matches.
"""
from __future__ import annotations

import gzip
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..paths import FlowError, build_dir
from ..build import cell_file, design_manifests, manifest_ports, products, write_step_report
from . import check_port_order, fresh_run_dir, kit_klayout_dir, kit_python, run_tool

LVS_TIMEOUT_S = 1800.0

_DONE = "LVS Total Run time"
_MATCH = "Congratulations! Netlists match."
_NOMATCH = "ERROR : Netlists don't match"

# Log entries of an .lvsdb, short form M(E B('text')) or long form
# entry(error description('text')).
_ENTRY = re.compile(r"\b(?:M|entry)\((E|W|I|error|warning|info)\s+(?:B|description)\('((?:[^'\\]|\\.)*)'\)")
_SEVERITY = {"E": "error", "W": "warning", "I": "info"}

_OK = {"Match", "MatchWithWarning"}


@dataclass(frozen=True)
class LvsReport:
    cell: str
    gds: Path
    cdl: Path
    run_dir: Path
    lvsdb: Path
    deck_match: bool
    problems: tuple[str, ...]
    warnings: tuple[str, ...]
    circuits: dict[str, str]
    counts: dict[str, int]
    seconds: float
    exit_code: int | None = None
    notes: tuple[str, ...] = field(default=())

    @property
    def passed(self) -> bool:
        return self.deck_match and not self.problems


def _status(obj) -> str:
    s = obj.status()
    return s.to_s() if hasattr(s, "to_s") else str(s)


def _name(x, kind: str) -> str:
    if x is None:
        return "-"
    if kind == "pin":
        return x.name() or x.expanded_name()
    return x.expanded_name()


def read_lvsdb_text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"LVS database missing: {path}")
    if path.stat().st_size == 0:
        raise FlowError(f"LVS database empty: {path}")
    raw = path.read_bytes()
    if path.suffix == ".gz":
        raw = gzip.decompress(raw)
    text = raw.decode("utf-8", errors="replace")
    if not text.startswith("#%lvsdb-klayout"):
        raise FlowError(f"{path} is not a KLayout LVS database (no #%lvsdb-klayout header)")
    return text


def log_entries(text: str) -> list[tuple[str, str]]:
    """(severity, message) of every log entry in an .lvsdb text."""
    out = []
    for sev, msg in _ENTRY.findall(text):
        out.append((_SEVERITY.get(sev, sev), msg.replace("\\'", "'")))
    return out


def judge_lvsdb(path: Path, cell: str, ports: list[str] | None) -> tuple[list[str], list[str], dict[str, str], dict[str, int]]:
    """Problems, warnings, circuit statuses and counts from an .lvsdb."""
    text = read_lvsdb_text(path)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as exc:
        raise FlowError(f"LVS database {path} does not load: {exc}") from exc
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise FlowError(f"{path} holds no cross-reference (was the compare run?)")
    if lvs.reference is None or lvs.netlist() is None:
        raise FlowError(f"{path} lacks the layout or the reference netlist")

    problems: list[str] = []
    warnings: list[str] = []
    circuits: dict[str, str] = {}
    counts = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0, "subcircuits": 0,
              "nets_with_warning": 0}
    top_pair = None
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a.name if a else None) or (b.name if b else "?")
        st = _status(cp)
        circuits[cname] = st
        counts["circuits"] += 1
        if a is None or b is None:
            problems.append(f"circuit {cname}: only in the "
                            f"{'schematic' if a is None else 'layout'}")
        elif st not in _OK:
            problems.append(f"circuit {cname}: {st}")
        if (a and a.name.upper() == cell.upper()) or (b and b.name.upper() == cell.upper()):
            top_pair = cp
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                counts[kind + "s"] += 1
                pa, pb = p.first(), p.second()
                pst = _status(p)
                label = f"{kind} {_name(pa, kind)} / {_name(pb, kind)} in {cname}"
                if pa is None or pb is None:
                    problems.append(f"unmatched {label}")
                elif pst not in _OK:
                    problems.append(f"{label}: {pst}")
                elif pst == "MatchWithWarning":
                    if kind == "net":
                        counts["nets_with_warning"] += 1
                    warnings.append(f"{label}: matched with warning")

    if top_pair is None:
        problems.append(f"no circuit pair for the top cell {cell}")
    else:
        a, b = top_pair.first(), top_pair.second()
        if a is not None and b is not None:
            layout_pins, schem_pins = set(), set()
            for p in xref.each_pin_pair(top_pair):
                pa, pb = p.first(), p.second()
                # SPICE names are case-insensitive; KLayout's reader may upper-case them
                if pa is not None and pb is not None and pa.name().upper() != pb.name().upper():
                    problems.append(f"top pin {pa.name()!r} (layout) matched to "
                                    f"{pb.name()!r} (schematic)")
                if pa is not None:
                    layout_pins.add(pa.name().upper())
                if pb is not None:
                    schem_pins.add(pb.name().upper())
            if ports is not None:
                for side, got in (("layout", layout_pins), ("schematic", schem_pins)):
                    if got != {p.upper() for p in ports}:
                        problems.append(f"top pins of the {side} {sorted(got)} are not the "
                                        f"manifest ports {sorted(ports)}")

    for sev, msg in log_entries(text):
        if sev == "error":
            problems.append(f"lvsdb: {msg}")
        elif sev == "warning":
            warnings.append(f"lvsdb: {msg}")
    for err in lvs.each_error() if hasattr(lvs, "each_error") else ():
        problems.append(f"extraction error: {err.message() if hasattr(err, 'message') else err}")
    return problems, warnings, circuits, counts


def find_lvsdb(run_dir: Path, cell: str, gds_stem: str) -> Path:
    cands = sorted(Path(run_dir).glob("*.lvsdb"))
    if not cands:
        raise FlowError(f"no .lvsdb in {run_dir}")
    if len(cands) > 1:
        raise FlowError(f"several .lvsdb in {run_dir}: {[c.name for c in cands]}")
    return cands[0]


def deck_verdict(log_text: str, log: Path) -> bool:
    if _DONE not in log_text:
        raise FlowError(f"LVS log {log} has no completion line ({_DONE!r})")
    m, n = _MATCH in log_text, _NOMATCH in log_text
    if m == n:
        raise FlowError(f"LVS log {log} has neither or both verdict lines")
    if "Traceback" in log_text:
        raise FlowError(f"LVS log {log} shows a crash")
    return m


def run_lvs(gds: Path, cdl: Path, cell: str, run_dir: Path, *,
            ports: list[str] | None = None, spice: Path | None = None) -> LvsReport:
    """Kit LVS of cell in gds against cdl; ports/spice enable the port-order checks."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for p in (gds, cdl):
        if not p.is_file() or p.stat().st_size == 0:
            raise FlowError(f"LVS input missing or empty: {p}")
    run_dir = fresh_run_dir(run_dir)
    script = kit_klayout_dir() / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise FlowError(f"kit LVS script not found: {script}")
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={cell}", "--run_mode=deep"]
    run = run_tool(cmd, run_dir, "run_lvs.out", timeout=LVS_TIMEOUT_S)
    log_text = run.text()
    deck_match = deck_verdict(log_text, run.log)
    lvsdb = find_lvsdb(run_dir, cell, gds.stem)
    problems, warnings, circuits, counts = judge_lvsdb(lvsdb, cell, ports)
    if ports is not None:
        problems += check_port_order(cdl, cell, ports)
        if spice is not None:
            problems += check_port_order(Path(spice), cell, ports)
    if not deck_match:
        problems.insert(0, "the kit deck reports: netlists don't match")
    return LvsReport(cell, gds, cdl, run_dir, lvsdb, deck_match, tuple(problems),
                     tuple(warnings), circuits, counts, run.seconds, run.returncode)


def step(design: str) -> int:
    manifests = design_manifests(design)
    run_root = build_dir(design) / "lvs"
    cells: dict[str, dict] = {}
    all_ok = True
    judged = products(design, [cell_file(design, c, ext) for c in manifests
                               for ext in ("gds", "cdl", "spice")])
    for cell, man in manifests.items():
        rep = run_lvs(cell_file(design, cell, "gds"), cell_file(design, cell, "cdl"), cell,
                      run_root / cell, ports=manifest_ports(man),
                      spice=cell_file(design, cell, "spice"))
        all_ok &= rep.passed
        cells[cell] = {
            "passed": rep.passed,
            "errors": len(rep.problems),
            "problems": list(rep.problems),
            "warnings": list(rep.warnings),
            "circuits": rep.circuits,
            "counts": rep.counts,
            "lvsdb": str(rep.lvsdb),
            "seconds": round(rep.seconds, 2),
        }
        print(f"lvs: {cell}: {'match' if rep.passed else 'MISMATCH'} "
              f"({rep.counts['devices']} device pairs, {rep.counts['nets']} net pairs, "
              f"{rep.counts['pins']} pin pairs, {len(rep.problems)} problems, "
              f"{len(rep.warnings)} warnings) [{rep.seconds:.1f} s]")
        for p in rep.problems[:20]:
            print(f"lvs: {cell}:   {p}")
    write_step_report(design, "lvs", all_ok, {"cells": cells}, judged)
    print(f"lvs: {'PASSED' if all_ok else 'FAILED'}: {len(cells)} cells")
    return 0 if all_ok else 1


if __name__ == "__main__":
    sys.exit(step(sys.argv[1] if len(sys.argv) > 1 else "slice4"))
