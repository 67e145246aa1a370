"""LVS: the kit's KLayout deck in deep mode, read from its .lvsdb.

step(design) runs the deck twice on every cell: against the generator's CDL,
and against its ngspice netlist (a copy with each kit device's X line
written as the deck's M/C/R element line, kit_lvs_netlist: the deck's reader
takes no X lines for kit devices). A cell passes when both match.

run_lvs(gds, netlist, cell, run_dir, ports=..., spice=..., kind=...) runs
the kit's run_lvs.py --run_mode=deep (never --ignore_top_ports_mismatch; the
deck then compares in strict port mode). Its exit code is 0 even on a
mismatch, so it is recorded only. The verdict is the conjunction of:
  - the deck's own verdict line in its log ("Netlists match");
  - the cross-reference read with klayout.db.LayoutVsSchematic: every
    circuit pair, net pair, device pair, pin pair and sub-circuit pair has
    both sides and the status Match (or MatchWithWarning, which KLayout
    gives to nets matched by resolving an ambiguity: counted and printed);
    a device that does not match is named with its cell and the parameters
    that differ (device_differences);
  - no error entry in the .lvsdb text (the cross-reference log holds the
    port-mismatch entries of the deck's strict port mode, which the Python
    API does not show), and no entry in the layout extraction's log
    (each_error, required);
  - the top circuit's pins: the same names on both sides, and exactly the
    manifest's ports (KLayout drops a schematic pin that connects nothing);
    when KLayout skipped the top because a sub-cell did not match, that is
    the problem reported instead;
  - the top .subckt line of the netlist (and of the ngspice netlist given
    as spice) lists the ports in the manifest's order (KLayout matches top
    pins by name, so a swapped top line would pass its compare);
  - gate fingers: each matched MOS device has as many fingers in the layout
    as the sum of ng of its schematic lines (check_fingers). The deck does
    not compare them: its reader keeps W, L and rfmode of a MOS line, not
    ng, and ng=4 instead of 8 at the same W matched (measured on scpa_unit).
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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..paths import FlowError, build_dir
from ..build import cell_file, design_manifests, manifest_ports, products, write_step_report
from . import HEAVY_SLOTS, check_port_order, fresh_run_dir, kit_klayout_dir, kit_python, run_tool
from ..spice import (MOS_MODELS, Subckt, read_netlist, spice_fraction, spice_logical_lines,
                     subckt_ports, whole_param)

LVS_TIMEOUT_S = 1800.0

_DONE = "LVS Total Run time"
_MATCH = "Congratulations! Netlists match."
_NOMATCH = "ERROR : Netlists don't match"

# Log entries of an .lvsdb, short form M(E B('text')) or long form
# entry(error description('text')).
_ENTRY = re.compile(r"\b(?:M|entry)\((E|W|I|error|warning|info)\s+(?:B|description)\('((?:[^'\\]|\\.)*)'\)")
_SEVERITY = {"E": "error", "W": "warning", "I": "info"}

_OK = {"Match", "MatchWithWarning"}


# Kit devices that the ngspice netlist instantiates as X sub-circuit lines:
# the element letter the kit LVS deck's reader takes for each (its custom
# reader reads M, C and R lines) and the node count of the device's .subckt
# in the kit's ngspice models (tests/test_signoff_lvs.py compares them).
KIT_DEVICES = {
    "sg13_lv_nmos": ("M", 4), "sg13_lv_pmos": ("M", 4),
    "sg13_hv_nmos": ("M", 4), "sg13_hv_pmos": ("M", 4),
    "cap_cmim": ("C", 2),
    "rsil": ("R", 3), "rppd": ("R", 3), "rhigh": ("R", 3),
}

KINDS = ("cdl", "ngspice")


def kit_lvs_netlist(text: str, source: str = "ngspice netlist") -> str:
    """The ngspice netlist text with each kit device as the deck's element line.

    An X line whose model is a .subckt of the same text stays as it is; one
    whose model is a kit device of KIT_DEVICES becomes that device's letter
    followed by the X line, e.g. `XMN D G S B sg13_lv_nmos w=..` becomes
    `MXMN D G S B sg13_lv_nmos w=..` (the deck's reader drops the letter, so
    the device keeps the name XMN). Any other X line, a kit device with the
    wrong node count, or a control line other than .subckt/.ends/.end is a
    FlowError: nothing is passed through unchecked. Other element lines stay."""
    subckts = {name.lower() for name in subckt_ports(text)}
    out = [f"* {source}: kit devices written as element lines for the kit LVS deck "
           f"(aster.signoff.lvs.kit_lvs_netlist)"]
    for line in spice_logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".end"):
                raise FlowError(f"{source}: control line {line!r} is not handled in a netlist for LVS")
            out.append(line)
            continue
        if head[0] != "x":
            out.append(line)
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        if not pos:
            raise FlowError(f"{source}: instance line without nodes or model: {line!r}")
        model, nodes = pos[-1], pos[:-1]
        if model.lower() in subckts:
            out.append(line)
            continue
        if model.lower() not in KIT_DEVICES:
            raise FlowError(f"{source}: {tok[0]}: model {model!r} is neither a .subckt of this "
                            f"netlist nor a kit device the LVS conversion knows "
                            f"({', '.join(sorted(KIT_DEVICES))}): {line!r}")
        letter, n_nodes = KIT_DEVICES[model.lower()]
        if len(nodes) != n_nodes:
            raise FlowError(f"{source}: {tok[0]}: {len(nodes)} nodes for {model}, which has "
                            f"{n_nodes}: {line!r}")
        out.append(letter + line)
    return "\n".join(out) + "\n"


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
    kind: str = "cdl"
    # "<cell>/<device>": [layout gate fingers, schematic ng] of each matched MOS pair
    fingers: dict[str, list[int]] = field(default_factory=dict)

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


_NETLIST_LABEL = {"cdl": "CDL", "ngspice": "ngspice netlist"}


def _sizes_close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def check_fingers(xref, subs: dict[str, Subckt], kind: str,
                  netlist: Path) -> tuple[list[str], dict[str, list[int]]]:
    """Gate fingers of each matched MOS device pair: layout against schematic ng.

    The kit deck's reader drops ng (its MOS devices carry W, L and rfmode), and
    its extracted netlist holds one device of the summed W for the parallel
    fingers it combined; the .lvsdb keeps, for a combined layout device, the
    abstracts of the devices merged into it (each_combined_abstract). So the
    layout's fingers are 1 + those, and the schematic's are the sum of ng over
    the netlist's lines of the same model, gate, bulk, {source, drain} and L
    in that .subckt (the lines KLayout combines into one device), each times
    its m (the reader multiplies W by m). A matched
    device with no such line is a FlowError (the netlist read here is not the
    one the deck compared)."""
    by_name = {name.upper(): sub for name, sub in subs.items()}
    problems: list[str] = []
    fingers: dict[str, list[int]] = {}
    for cp in xref.each_circuit_pair():
        lay_c, sch_c = cp.first(), cp.second()
        if lay_c is None or sch_c is None:
            continue
        sub = by_name.get(sch_c.name.upper())
        if sub is None:
            raise FlowError(f"{netlist}: no .subckt {sch_c.name} (the deck compared one)")
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None or b is None:
                continue
            cls = b.device_class()
            model = cls.name.lower()
            if model not in MOS_MODELS:
                continue
            net = {}
            for t in cls.terminal_definitions():
                n = b.net_for_terminal(t.id())
                net[t.name] = n.expanded_name().upper() if n is not None else None
            length_um = b.parameter(cls.parameter_id("L"))
            lines = [el for el in sub.elements
                     if el.model is not None and el.model.lower() == model
                     and len(el.nodes) == 4
                     and el.nodes[1].upper() == net["G"] and el.nodes[3].upper() == net["B"]
                     and {el.nodes[0].upper(), el.nodes[2].upper()} == {net["D"], net["S"]}
                     and "l" in el.params
                     and _sizes_close(float(spice_fraction(el.params["l"]) * 10**6), length_um)]
            if not lines:
                raise FlowError(f"{netlist}: no line of .subckt {sub.name} is the {model} device "
                                f"{b.expanded_name()} the deck compared (G {net['G']}, "
                                f"B {net['B']}, D/S {net['D']}/{net['S']}, L {length_um:g} um)")
            ng_m = []
            for el in lines:
                where = f"{netlist.name} .subckt {sub.name}: {el.name}"
                ng_m.append((whole_param(el, "ng", where), whole_param(el, "m", where)))
            sch = sum(ng * m for ng, m in ng_m)
            lay = 1 + len(list(a.each_combined_abstract()))
            names = "+".join(el.name if kind == "cdl" else el.name[1:] for el in lines)
            fingers[f"{lay_c.name}/{names}"] = [lay, sch]
            if lay != sch:
                said = f"ng={sch}" if all(m == 1 for _, m in ng_m) else f"ng x m = {sch}"
                problems.append(f"{lay_c.name}: device {names} ({model}): {lay} gate "
                                f"finger{'s' if lay != 1 else ''} in the layout, {said} in "
                                f"the {_NETLIST_LABEL[kind]}")
    return problems, fingers


def judge_lvsdb(path: Path, cell: str, ports: list[str] | None, netlist: Path,
                kind: str = "cdl") -> tuple[list[str], list[str], dict[str, str], dict[str, int]]:
    """Problems, warnings, circuit statuses and counts from an .lvsdb; netlist
    is the schematic the deck compared (read here for the MOS finger counts)."""
    devices, problems, warnings, circuits, counts, _ = _judge(path, cell, ports, netlist, kind)
    return devices + problems, warnings, circuits, counts


def _judge(path: Path, cell: str, ports: list[str] | None, netlist: Path, netlist_kind: str):
    if netlist_kind not in KINDS:
        raise FlowError(f"unknown LVS netlist kind {netlist_kind!r}")
    subs = read_netlist(netlist)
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
        is_top = (a and a.name.upper() == cell.upper()) or (b and b.name.upper() == cell.upper())
        if a is None or b is None:
            problems.append(f"circuit {cname}: only in the "
                            f"{'schematic' if a is None else 'layout'}")
        elif st == "Skipped" and is_top:
            pass    # said below: the top could not be compared
        elif st not in _OK:
            problems.append(f"circuit {cname}: {st}")
        if is_top:
            top_pair = cp
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                counts[kind + "s"] += 1
                pa, pb = p.first(), p.second()
                pst = _status(p)
                label = f"{kind} {_name(pa, kind)} / {_name(pb, kind)} in {cname}"
                if kind == "device" and a is not None and b is not None and pst not in _OK:
                    continue    # named with its parameters by device_differences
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
    elif _status(top_pair) == "Skipped":
        # KLayout compares a circuit only once its sub-circuits matched: the
        # top's pins were not compared, so their (empty) lists say nothing.
        others = [(n, st) for n, st in circuits.items() if n.upper() != cell.upper() and st not in _OK]
        bad = [n for n, st in others if st != "Skipped"]
        skipped = [n for n, st in others if st == "Skipped"]
        msg = (f"top cell {cell} not compared: its sub-cell{'s' if len(bad) != 1 else ''} "
               f"{', '.join(bad) or '(none named)'} did not match")
        if skipped:
            msg += f" (not compared either: {', '.join(skipped)})"
        problems.append(msg)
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
    problems += extraction_errors(lvs)
    finger_problems, fingers = check_fingers(xref, subs, netlist_kind, Path(netlist))
    problems += finger_problems
    return device_differences(xref, subs, netlist_kind), problems, warnings, circuits, counts, fingers


# Units of the device parameters KLayout compares (its values are in um, um2).
_UNIT = {"W": "um", "L": "um", "w": "um", "l": "um", "A": "um2", "P": "um"}


def _display_name(dev, sub: Subckt | None, netlist_kind: str) -> str:
    """The schematic device's name as its netlist line has it (the deck's
    reader drops the first letter: MN -> N; converted MXMN -> XMN)."""
    for el in (sub.elements if sub is not None else ()):
        if el.name[1:].upper() == dev.name.upper():
            return el.name if netlist_kind == "cdl" else el.name[1:]
    return dev.expanded_name()


def _net_names(dev) -> tuple:
    cls = dev.device_class()
    out = []
    for t in cls.terminal_definitions():
        n = dev.net_for_terminal(t.id())
        out.append((t.name, n.expanded_name().upper() if n is not None else None))
    return tuple(out)


def device_differences(xref, subs: dict[str, Subckt], netlist_kind: str) -> list[str]:
    """Each device of a compared circuit pair that did not match, named with
    its cell and the parameters that differ.

    KLayout leaves a device whose parameters differ unpaired on both sides.
    Unpaired devices of one class are paired here by their terminals' net
    names, or when the class has one unpaired device on each side; each
    primary parameter of the class (W, L for MOS; A, P for cap_cmim) that
    differs is named with both values."""
    label = _NETLIST_LABEL[netlist_kind]
    by_name = {name.upper(): sub for name, sub in subs.items()}
    out: list[str] = []
    for cp in xref.each_circuit_pair():
        lay_c, sch_c = cp.first(), cp.second()
        if lay_c is None or sch_c is None:
            continue
        sub = by_name.get(sch_c.name.upper())
        lay_only, sch_only, pairs = [], [], []
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is None:
                sch_only.append(b)
            elif b is None:
                lay_only.append(a)
            elif _status(dp) not in _OK:
                pairs.append((a, b))
        for b in list(sch_only):
            model = b.device_class().name.lower()
            same = [a for a in lay_only if a.device_class().name.lower() == model]
            by_nets = [a for a in same if _net_names(a) == _net_names(b)]
            pick = by_nets[0] if len(by_nets) == 1 else same[0] if len(same) == 1 else None
            if pick is not None:
                pairs.append((pick, b))
                lay_only.remove(pick)
                sch_only.remove(b)
        for a, b in pairs:
            cls_a, cls_b = a.device_class(), b.device_class()
            name = _display_name(b, sub, netlist_kind)
            diffs = []
            for pd in cls_b.parameter_definitions():
                if not pd.is_primary:
                    continue
                va, vb = a.parameter(cls_a.parameter_id(pd.name)), b.parameter(pd.id())
                if abs(va - vb) > 1e-12 * max(abs(va), abs(vb)):
                    unit = _UNIT.get(pd.name, "")
                    unit = f" {unit}" if unit else ""
                    diffs.append(f"{pd.name} {va:.10g}{unit} in the layout, {vb:.10g}{unit} in the {label}")
            head = f"{lay_c.name}: device {name} ({cls_b.name.lower()})"
            if diffs:
                out += [f"{head}: {d}" for d in diffs]
            else:
                out.append(f"{head}: paired with layout device {a.expanded_name()}; no compared "
                           f"parameter differs: its connections do")
        for a in lay_only:
            out.append(f"{lay_c.name}: device {a.expanded_name()} ({a.device_class().name.lower()}) "
                       f"of the layout has no counterpart in the {label}")
        for b in sch_only:
            out.append(f"{lay_c.name}: device {_display_name(b, sub, netlist_kind)} "
                       f"({b.device_class().name.lower()}) of the {label} has no counterpart "
                       f"in the layout")
    return out


_SEVERITY_NAME = {kdb.LogEntryData.Error: "error", kdb.LogEntryData.Warning: "warning",
                  kdb.LogEntryData.Info: "info"}


def extraction_errors(lvs: kdb.LayoutVsSchematic) -> list[str]:
    """Every entry of the layout extraction's log (each_error), as problems.

    The API came with KLayout 0.28.13; a KLayout without it cannot show the
    extraction's errors, so that is a FlowError, never a check dropped."""
    each = getattr(lvs, "each_error", None)
    if each is None:
        raise FlowError("this KLayout's LayoutVsSchematic has no each_error (KLayout 0.28.13 "
                        "or later): the layout extraction's errors cannot be read")
    out = []
    for err in each():
        sev = _SEVERITY_NAME.get(err.severity, str(err.severity))
        out.append(f"layout extraction: {sev}: {err.to_s()}")
    return out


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
            ports: list[str] | None = None, spice: Path | None = None,
            kind: str = "cdl") -> LvsReport:
    """Kit LVS of cell in gds against the netlist cdl (the generator's CDL, or
    with kind="ngspice" the kit_lvs_netlist copy of its ngspice netlist);
    ports/spice enable the port-order checks of cdl's and spice's top lines."""
    if kind not in KINDS:
        raise FlowError(f"unknown LVS netlist kind {kind!r}")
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
    devices, problems, warnings, circuits, counts, fingers = _judge(lvsdb, cell, ports, cdl, kind)
    if ports is not None:
        problems += check_port_order(cdl, cell, ports)
        if spice is not None:
            problems += check_port_order(Path(spice), cell, ports)
    if not deck_match:
        problems.insert(0, "the kit deck reports: netlists don't match")
    problems = devices + problems      # the devices that differ, named, come first
    return LvsReport(cell, gds, cdl, run_dir, lvsdb, deck_match, tuple(problems),
                     tuple(warnings), circuits, counts, run.seconds, run.returncode, kind=kind,
                     fingers=fingers)


def _kind_entry(rep: LvsReport) -> dict:
    return {
        "passed": rep.passed,
        "netlist": str(rep.cdl),
        "errors": len(rep.problems),
        "problems": list(rep.problems),
        "warnings": list(rep.warnings),
        "circuits": rep.circuits,
        "counts": rep.counts,
        "fingers": rep.fingers,
        "lvsdb": str(rep.lvsdb),
        "seconds": round(rep.seconds, 2),
    }


_LABEL = {"cdl": "CDL", "ngspice": "ngspice"}


def step(design: str) -> int:
    """Kit LVS of every cell against its CDL and against its ngspice netlist."""
    manifests = design_manifests(design)
    run_root = build_dir(design) / "lvs"
    judged = products(design, [cell_file(design, c, ext) for c in manifests
                               for ext in ("gds", "cdl", "spice")])
    # every netlist is converted (or refused) before any tool runs
    jobs = []
    for cell, man in manifests.items():
        gds, cdl, spice = (cell_file(design, cell, ext) for ext in ("gds", "cdl", "spice"))
        ports = manifest_ports(man)
        cell_root = fresh_run_dir(run_root / cell)
        conv = cell_root / f"{cell}.ngspice.cdl"
        conv.write_text(kit_lvs_netlist(spice.read_text(), str(spice)))
        jobs.append((cell, "cdl", dict(gds=gds, cdl=cdl, cell=cell, run_dir=cell_root / "cdl",
                                       ports=ports, spice=spice, kind="cdl")))
        jobs.append((cell, "ngspice", dict(gds=gds, cdl=conv, cell=cell,
                                           run_dir=cell_root / "ngspice", ports=ports,
                                           kind="ngspice")))
    # the runs take heavy-job slots (at most HEAVY_SLOTS at once on the machine)
    with ThreadPoolExecutor(max_workers=HEAVY_SLOTS) as pool:
        futures = {(cell, kind): pool.submit(run_lvs, **kw) for cell, kind, kw in jobs}
        reps = {key: f.result() for key, f in futures.items()}
    cells: dict[str, dict] = {}
    all_ok = True
    for cell in manifests:
        both = {kind: reps[(cell, kind)] for kind in KINDS}
        ok = all(r.passed for r in both.values())
        all_ok &= ok
        cells[cell] = {"passed": ok, **{kind: _kind_entry(r) for kind, r in both.items()}}
        verdicts = ", ".join(f"{_LABEL[k]} {'match' if r.passed else 'MISMATCH'}"
                             for k, r in both.items())
        c = both["cdl"].counts
        print(f"lvs: {cell}: {verdicts} ({c['devices']} device pairs, {c['nets']} net pairs, "
              f"{c['pins']} pin pairs) "
              + " ".join(f"[{_LABEL[k]} {r.seconds:.1f} s]" for k, r in both.items()))
        for kind, r in both.items():
            for p in r.problems[:20]:
                print(f"lvs: {cell}: {_LABEL[kind]}:   {p}")
            for w in r.warnings[:5]:
                print(f"lvs: {cell}: {_LABEL[kind]}:   warning: {w}")
    write_step_report(design, "lvs", all_ok, {"cells": cells}, judged)
    print(f"lvs: {'PASSED' if all_ok else 'FAILED'}: {len(cells)} cells, each against its "
          f"CDL and its ngspice netlist")
    return 0 if all_ok else 1


if __name__ == "__main__":
    sys.exit(step(sys.argv[1] if len(sys.argv) > 1 else "slice4"))
