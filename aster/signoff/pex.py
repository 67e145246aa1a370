"""Extraction: klayout-pex (2.5D engine, --mode CC) on every cell of a design.

run_pex(gds, cdl, cell, run_dir) runs
    kpex extract --pdk ihp-sg13g2 --gds G --schematic CDL --cell C --2.5D
         --mode CC --blackbox true --threads 2 --out-dir run_dir
from the klayout-pex venv, on a flattened copy of the cell (see
flatten_for_extraction). --blackbox true keeps each MIM capacitor as a
cap_cmim device (the kit model, with its corners and series resistance) and
leaves its plate-to-plate capacitance out of the parasitics; without it,
klayout-pex 0.6.12 writes the MIM as a plain capacitor (35.44 fF for a
4.8 um square, measured) and no cap_cmim device. run_pex returns the
extracted netlist (run_dir/<cell>__<cell>/<cell>_k25d_pex_netlist.spice;
the flattened copy is named <cell>.gds). The run is an error (FlowError)
when the tool exits non-zero, its log lacks the line that names the
written netlist, or the netlist is missing or empty.

klayout-pex runs the kit LVS deck itself, without simplification, so every
gate finger stays a device of its own: on the slice its compare reported
"Netlists don't match" (200 layout devices against 24 schematic instances,
measured). That verdict is not read here; the LVS step is the LVS sign-off,
and check_extracted compares the extracted devices and nets below.

check_extracted(netlist, cell, {"cdl": ..., "ngspice": ...}, ports) compares
that netlist with each of the two schematic netlists the generator writes
(the CDL and the ngspice netlist), each problem labelled with the one it was
found against:
  - the top .subckt exists and its ports are the manifest's ports (as a set:
    klayout-pex orders them its own way);
  - per device model, counted flat through the hierarchy:
      fingers:  extracted devices == sum over schematic instances of ng.
        Rule: klayout-pex runs the kit LVS without simplification or device
        combination, so every gate finger of a multi-finger transistor is
        one extracted device with w = one finger's width; a schematic
        instance with ng=k is k fingers of w/k each. Non-MOS devices
        (cap_cmim) have ng=1: one extracted device per instance.
      finger sizes: the multiset of (finger W, L) is equal;
      total W: equal.
    Sizes are exact fractions of the SPICE numbers' decimal text (no
    rounding: 0.4 nm apart is a difference); ng must be a whole number; a
    model present on one side only fails; the manifest's instance count of
    each model must be the netlist's.
  - no node that only parasitic elements touch (a floating node), and as
    many distinct nets touching devices as in the flattened schematic;
  - whether the extracted devices set pre_layout, against the kit model's
    default (reported, not judged: the bench decides what to do with it);
  - an ngspice load test: an operating point of the extracted cell with
    the kit models (typical corners), which must complete without errors.

step(design) extracts and checks every cell with a manifest in
build/<design>/ and writes build/<design>/pex/report.json: per cell under
"cells" (its "netlist", "devices", "ports", "load_test", "problems",
"seconds", ...), and the top cell's extracted netlist under "netlist" (the
bench reads it). Its products are every cell's gds, cdl and spice and every
extracted netlist.

Extraction by composition. The top manifest's "extraction" (written by the
generator from the parameters' [extraction] mode; "flat" when absent) says
how the top cell is extracted. "flat": as every other cell. "composed" (an
array whose flat 2.5D extraction takes too long: on 2 x 64 gated cells it
had not ended when a 25-minute limit stopped it): the top is not
extracted flat. Instead
  - klayout-pex (the same options) extracts the top's own wiring,
    build/<design>/<top>.wiring.gds: the top's own shapes, no instances,
    a label of its net on every metal shape that has one (the generator
    writes it); the schematic its LVS run needs is a stub .subckt of the
    top's ports (its compare verdict is not read, as above);
  - compose() writes <top>_composed_pex_netlist.spice: .subckt <top> with
    the manifest's ports; one X line for every instance the top places
    (read with its connections from the top's ngspice netlist), of the
    placed cell's own extracted .subckt (every cell is extracted flat by
    this step), its nodes in that .subckt's port order, mapped by port
    name (klayout-pex orders ports its own way); then the wiring's
    parasitic capacitors, their nodes the top's nets: a label's net by its
    name (a net in pieces joined only through the cells, which klayout-pex
    names NET, NET$1, ..., is NET), the wiring's substrate node (sub!, as
    klayout-pex names it in a layout without taps) the net of the nMOS
    bulks in the top's ngspice netlist; then each placed cell's extracted
    .subckt, once. A wiring net without a label (klayout-pex names it $N),
    a wiring net that is not a net of the top netlist, an instance whose
    cell has no extracted netlist, a top that holds devices of its own, or
    an extracted cell .subckt whose ports are not its cell's are errors
    (FlowError);
  - check_extracted judges the composed netlist exactly as any cell's
    (fingers, sizes, total W against the CDL and the ngspice netlist,
    floating nodes, net count) and the ngspice load test runs on it.
What the composition loses against a flat extraction (2.5D): the coupling
between the top's wiring and the cells' inner shapes (a phase line or a
strap over a cell couples, in the composition, to nothing of the cell: its
capacitance goes to the substrate, i.e. the ground net, instead of the
cell's nets under it, and the cell's shapes under the wiring see no metal
above); the coupling between shapes of two different cells (each cell is
extracted alone); and where a top shape lies on a cell's shape of the same
net (a strap on a rail, a via on a pin), the capacitance of that area is
counted twice: a cell's ports' own capacitance is counted once, in the
cell, and the wiring's once, in the wiring, with neither shielding the
other.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..paths import REPO, FlowError, build_dir, pdk_root
from ..build import (cell_file, design_manifests, file_sha256, manifest_devices, manifest_ports,
                     product_key, products, write_step_report)
from . import HEAVY_SLOTS, TOOL_THREADS, fresh_run_dir, run_tool, top_cell
from ..spice import (MOS_MODELS, DeviceTally, Subckt, exact_text, flat_device_nets, flat_tally,
                    parasitic_only_nodes, parse_element, read_netlist, spice_logical_lines)

PEX_TIMEOUT_S = 1800.0
# The top manifest's "extraction": how the top cell is extracted.
EXTRACTION_MODES = ("flat", "composed")
# The wiring view the generator writes for a composed top, beside <top>.gds.
WIRING_SUFFIX = ".wiring.gds"
# The substrate node klayout-pex 0.6.12 writes for a layout without taps (its
# ihp-sg13g2 technology's substrate net name, measured on the slice's wiring).
WIRING_SUBSTRATE = "sub!"
_UNLABELLED = re.compile(r"^\\?\$\d+$")           # $12 (written \$12)
_PIECE = re.compile(r"^(.+?)\\?\$\d+$")           # VSS$1: a second piece of VSS
NMOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_hv_nmos"})
LOAD_TIMEOUT_S = 900.0   # the composed 2 x 64 array took 158-175 s (8 cores, shared)
_WROTE = "Wrote expanded netlist to"


def kpex_exe() -> Path:
    env = os.environ.get("ASTER_KPEX")
    cands = [Path(env)] if env else []
    cands += [REPO / ".venv-kpex" / "bin" / "kpex"]
    for c in cands:
        if c.is_file():
            return c
    raise FlowError(f"klayout-pex not found (tried {[str(c) for c in cands]}; "
                    f"make venv builds .venv-kpex)")


@dataclass(frozen=True)
class PexRun:
    netlist: Path
    run_dir: Path
    seconds: float
    exit_code: int


def flatten_for_extraction(src: Path, dst: Path, cell: str) -> None:
    """Write dst: cell of src flattened, with the sub-cells' text labels dropped.

    klayout-pex 0.6.12 on the hierarchical slice wrote its parasitics with flat
    net names at the top level, and the unit cell's internal net (the bottom
    plate, "$3" inside every instance) became one floating top-level node
    "\\$3" carrying 21 capacitors of all 8 instances (measured). On a flat
    copy every instance's internal net is a net of its own. Sub-cell labels
    are dropped so they do not name (or make pins of) top-level nets; the
    top cell's own labels stay.
    """
    layout = kdb.Layout()
    try:
        layout.read(str(src))
    except RuntimeError as exc:
        raise FlowError(f"cannot read {src}: {exc}") from exc
    if not layout.has_cell(cell):
        raise FlowError(f"{src} has no cell {cell!r}")
    top = layout.cell(cell)
    for c in layout.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        for li in layout.layer_indexes():
            shapes = c.shapes(li)
            texts = list(shapes.each(kdb.Shapes.STexts))
            for t in texts:
                shapes.erase(t)
    top.flatten(-1, True)
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    layout.write(str(dst), opts)


def run_pex(gds: Path, cdl: Path, cell: str, run_dir: Path) -> PexRun:
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for p in (gds, cdl):
        if not p.is_file() or p.stat().st_size == 0:
            raise FlowError(f"extraction input missing or empty: {p}")
    run_dir = fresh_run_dir(run_dir)
    # named after the cell: klayout-pex names its output folder after the GDS
    # file's name up to its first dot (<top>.wiring.gds would give <top>)
    flat = run_dir / "flat" / f"{cell}.gds"
    flat.parent.mkdir()
    flatten_for_extraction(gds, flat, cell)
    gds = flat
    cmd = [str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds),
           "--schematic", str(cdl), "--cell", cell, "--2.5D", "--mode", "CC",
           "--blackbox", "true", "--threads", str(TOOL_THREADS), "--out-dir", str(run_dir)]
    # klayout-pex runs the kit LVS deck in KLayout; PDK_ROOT locates the kit.
    run = run_tool(cmd, run_dir, "kpex.out", timeout=PEX_TIMEOUT_S,
                   env={"PDK_ROOT": str(pdk_root().parent), "PDK": "ihp-sg13g2",
                        "COLUMNS": "200"})
    if run.returncode != 0:
        raise FlowError(f"kpex exited {run.returncode} (log {run.log})")
    netlist = run_dir / f"{gds.stem}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    text = run.text()
    if _WROTE not in text:
        raise FlowError(f"kpex log {run.log} has no completion line ({_WROTE!r})")
    check_netlist_file(netlist)
    return PexRun(netlist, run_dir, run.seconds, run.returncode)


def check_netlist_file(netlist: Path) -> None:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"extracted netlist missing: {netlist}")
    if netlist.stat().st_size == 0 or not netlist.read_text(errors="replace").strip():
        raise FlowError(f"extracted netlist empty: {netlist}")


# ----------------------------------------------------------- comparisons

def model_default(model: str, param: str) -> str | None:
    """Default of param on the kit model's .subckt line (ngspice libraries)."""
    lib_dir = pdk_root() / "libs.tech" / "ngspice" / "models"
    for lib in sorted(lib_dir.glob("*_mod.lib")):
        text = lib.read_text(errors="replace")
        if f".subckt {model} " not in text and f".subckt {model}\n" not in text:
            continue
        for line in spice_logical_lines(text):
            tok = line.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == model:
                for t in tok[2:]:
                    k, _, v = t.partition("=")
                    if k.lower() == param:
                        return v
                return None
    return None


def pre_layout_report(extracted_text: str, models: list[str]) -> dict:
    set_values: dict[str, list[str]] = {}
    for line in spice_logical_lines(extracted_text):
        if line[0].upper() not in "XM":
            continue
        el = parse_element(line)
        if el.model in MOS_MODELS and "pre_layout" in el.params:
            set_values.setdefault(el.model, []).append(el.params["pre_layout"])
    out = {"set_in_netlist": bool(set_values),
           "values": {m: sorted(set(v)) for m, v in set_values.items()},
           "model_default": {m: model_default(m, "pre_layout") for m in models if m in MOS_MODELS}}
    return out


def _wl_text(wl) -> dict[str, int]:
    return {f"{exact_text(w)} x {exact_text(l)} nm": n for (w, l), n in sorted(wl.items())}


def compare_devices(extracted: dict[str, DeviceTally], schematic: dict[str, DeviceTally]) -> tuple[list[str], dict]:
    problems: list[str] = []
    table: dict[str, dict] = {}
    for model in sorted(set(extracted) | set(schematic)):
        e, s = extracted.get(model), schematic.get(model)
        row = {"extracted": e.fingers if e else 0,
               "schematic_fingers": s.fingers if s else 0,
               "schematic_instances": s.instances if s else 0,
               "extracted_w_total_nm": exact_text(e.w_total_nm if e else 0),
               "schematic_w_total_nm": exact_text(s.w_total_nm if s else 0)}
        table[model] = row
        if e is None or s is None:
            problems.append(f"{model}: only in the {'schematic' if e is None else 'extracted netlist'}")
            continue
        # Extracted devices carry no ng: each is one finger.
        if e.instances != e.fingers:
            problems.append(f"{model}: extracted devices with ng>1 ({e.instances} lines, {e.fingers} fingers)")
        if e.fingers != s.fingers:
            problems.append(f"{model}: {e.fingers} extracted devices, schematic has {s.fingers} "
                            f"fingers in {s.instances} instances")
        if e.w_total_nm != s.w_total_nm:
            problems.append(f"{model}: total W {exact_text(e.w_total_nm)} nm extracted, "
                            f"{exact_text(s.w_total_nm)} nm in the schematic")
        if e.finger_wl != s.finger_wl:
            problems.append(f"{model}: finger (W, L) differ: extracted {_wl_text(e.finger_wl)}, "
                            f"schematic {_wl_text(s.finger_wl)}")
    return problems, table


@dataclass
class PexCheck:
    problems: list[str]
    devices: dict            # {"cdl": {model: row}, "ngspice": {model: row}}
    ports: list[str]
    pre_layout: dict
    parasitics: dict[str, int]
    nets: dict[str, int] = field(default_factory=dict)


SCHEMATIC_LABEL = {"cdl": "CDL", "ngspice": "ngspice netlist"}


def check_extracted(netlist: Path, cell: str, schematics: dict[str, Path], ports: list[str],
                    manifest_devices: dict | None = None) -> PexCheck:
    """The extracted netlist of cell against both schematic netlists
    (schematics = {"cdl": the CDL, "ngspice": the ngspice netlist}); each
    problem found against one of them starts with its label."""
    if set(schematics) != set(SCHEMATIC_LABEL):
        raise FlowError(f"extraction check of {cell}: needs the CDL and the ngspice netlist, "
                        f"got {sorted(schematics)}")
    check_netlist_file(netlist)
    ext = read_netlist(netlist)
    problems: list[str] = []
    if cell not in ext:
        raise FlowError(f"extracted netlist {netlist} has no .subckt {cell}")
    got_ports = ext[cell].ports
    if sorted(got_ports) != sorted(ports) or len(set(got_ports)) != len(got_ports):
        problems.append(f"extracted top ports {got_ports} are not the manifest ports {ports}")
    e_tally, parasitics = flat_tally(ext, cell)
    lone = parasitic_only_nodes(ext)
    for sub, nodes in lone.items():
        problems.append(f"extracted .subckt {sub}: nodes that only parasitics touch "
                        f"(floating): {nodes[:10]}")
    e_nets = flat_device_nets(ext, cell)
    tables: dict[str, dict] = {}
    nets = {"extracted": len(e_nets)}
    models: set[str] = set()
    for kind, path in schematics.items():
        label = SCHEMATIC_LABEL[kind]
        sch = read_netlist(path)
        s_tally, _ = flat_tally(sch, cell)
        models |= set(s_tally)
        dev_problems, tables[kind] = compare_devices(e_tally, s_tally)
        problems += [f"{label}: {p}" for p in dev_problems]
        if manifest_devices is not None:
            for model, n in manifest_devices.items():
                have = s_tally[model].instances if model in s_tally else 0
                if have != n:
                    problems.append(f"{label}: {model}: manifest lists {n} instances, "
                                    f"the netlist has {have}")
        s_nets = flat_device_nets(sch, cell)
        nets[kind] = len(s_nets)
        if len(e_nets) != len(s_nets):
            problems.append(f"{label}: {len(e_nets)} nets touch devices in the extracted "
                            f"netlist, {len(s_nets)} in the schematic")
    pre = pre_layout_report(netlist.read_text(errors="replace"), sorted(models))
    return PexCheck(problems, tables, got_ports, pre, parasitics, nets)


# ------------------------------------------------------------ load test

_SUPPLY_V = 1.2  # nominal supply of the low-voltage MOS devices, for the load test only


def load_test(netlist: Path, cell: str, ports: list[dict], run_dir: Path) -> dict:
    """One ngspice operating point of the extracted cell with the kit models."""
    run_dir = fresh_run_dir(run_dir)
    kit = pdk_root()
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FlowError(f"kit .spiceinit not found: {spiceinit}")
    (run_dir / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    names = [p["name"] for p in ports]
    lines = ["* load test of the extracted netlist (aster.signoff.pex)",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
             f".include {Path(netlist).resolve()}",
             ".option warn=1",
             f"Xdut {' '.join(names)} {cell}"]
    for p in ports:
        use = str(p.get("use", "")).lower()
        n = p["name"]
        if use == "power":
            lines.append(f"V_{n} {n} 0 {_SUPPLY_V}")
        elif use == "ground":
            lines.append(f"V_{n} {n} 0 0")
        else:
            lines.append(f"R_{n} {n} 0 1e9")
    lines += [".control", "op", "echo ASTER_LOAD_DONE", "quit", ".endc", ".end", ""]
    deck = run_dir / "load.cir"
    deck.write_text("\n".join(lines))
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise FlowError("ngspice not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with (run_dir / "ngspice.log").open("w") as fh:
        try:
            proc = subprocess.run([ngspice, "-b", "load.cir"], cwd=run_dir, stdout=fh,
                                  stderr=subprocess.STDOUT, env=env, timeout=LOAD_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"ngspice load test timed out ({run_dir})") from exc
    dt = time.monotonic() - t0
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    ok = proc.returncode == 0 and "ASTER_LOAD_DONE" in log and not errors
    return {"passed": ok, "exit_code": proc.returncode, "seconds": round(dt, 2),
            "errors": errors[:10], "deck": str(deck), "log": str(run_dir / "ngspice.log")}


# ------------------------------------------------------ composition

def extraction_mode(manifest: dict) -> str:
    """The top manifest's "extraction" ("flat" when absent)."""
    mode = manifest.get("extraction", "flat")
    if mode not in EXTRACTION_MODES:
        raise FlowError(f"manifest of {manifest.get('cell')!r}: \"extraction\" {mode!r} is not one "
                        f"of {list(EXTRACTION_MODES)}")
    return mode


def substrate_net(subs: dict[str, Subckt], top: str) -> str:
    """The top net every nMOS bulk terminal reaches, flattened through the
    hierarchy (the p substrate). None, several, or an inner net: FlowError."""
    found: set[str] = set()

    def walk(name: str, portmap: dict[str, str], prefix: str) -> None:
        for el in subs[name].elements:
            if el.model is None:
                continue
            mapped = [portmap.get(n, prefix + n) for n in el.nodes]
            if el.model in subs:
                walk(el.model, dict(zip(subs[el.model].ports, mapped)), f"{prefix}{el.name}/")
            elif el.model in NMOS_MODELS:
                found.add(mapped[3])

    if top not in subs:
        raise FlowError(f"no .subckt {top} in the schematic netlist")
    walk(top, {p: p for p in subs[top].ports}, "")
    if len(found) != 1 or "/" in next(iter(found)):
        raise FlowError(f"{top}: cannot tell the substrate net: the nMOS bulks reach "
                        f"{sorted(found) or 'no net'} (one net of the top expected)")
    return found.pop()


def _subckt_text(path: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, logical lines from .SUBCKT to .ENDS) of the one .subckt of an
    extracted cell netlist."""
    subs = read_netlist(path)
    if cell not in subs:
        raise FlowError(f"extracted netlist {path} has no .subckt {cell}")
    if len(subs) != 1:
        raise FlowError(f"extracted netlist {path} holds .subckt {sorted(subs)}; "
                        f"composition takes one, {cell}")
    lines, inside = [], False
    for line in spice_logical_lines(Path(path).read_text(errors="replace")):
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
        if inside:
            lines.append(line)
        if low.startswith(".ends"):
            inside = False
    return subs[cell].ports, lines


def wiring_nets(wiring: Subckt, top_nets: set[str], sub_net: str, where: str,
                schematic: Path | str) -> dict[str, str]:
    """Node of the wiring's netlist -> net of the top: a top net's name is
    itself, NAME$k (a piece of NAME joined only through the cells) is NAME,
    the substrate node is sub_net. A node without a label ($k) or one that is
    not a net of the top: FlowError. A device in the wiring: FlowError."""
    nodes = set(wiring.ports)
    for el in wiring.elements:
        if el.model is not None:
            raise FlowError(f"{where}: {el.name} is a device ({el.model}); "
                            f"the top's wiring holds parasitics only")
        nodes.update(el.nodes)
    mapping: dict[str, str] = {}
    unlabelled, unknown = [], []
    for n in sorted(nodes):
        piece = _PIECE.match(n)
        if n == WIRING_SUBSTRATE:
            mapping[n] = sub_net
        elif n in top_nets:
            mapping[n] = n
        elif _UNLABELLED.match(n):
            unlabelled.append(n)
        elif piece and piece.group(1) in top_nets:
            mapping[n] = piece.group(1)
        else:
            unknown.append(n)
    if unlabelled:
        raise FlowError(f"{where}: {len(unlabelled)} net(s) without a label (klayout-pex names "
                        f"them {unlabelled[:10]}): a shape of the top that carries no net")
    if unknown:
        raise FlowError(f"{where}: net(s) {unknown[:10]} are not nets of the top netlist {schematic}")
    return mapping


@dataclass
class Composition:
    netlist: Path
    instances: int                 # X lines of the top
    cells: dict[str, str]          # placed cell -> its extracted netlist
    wiring_elements: int           # parasitic elements taken from the wiring
    shorted: int                   # wiring elements whose two nodes became one net (left out)
    substrate_net: str             # the top net the wiring's substrate node became
    wiring_nets: dict[str, str]    # wiring node -> top net


def compose(top: str, ports: list[str], schematic: Path, cell_netlists: dict[str, Path],
            wiring: Path, out: Path) -> Composition:
    """Write out: the composed extracted netlist of top (module docstring).

    ports: the top's ports (the manifest's, in its order); schematic: the
    top's ngspice netlist (instances, connections, the cells' port names);
    cell_netlists: cell -> its own extracted netlist; wiring: klayout-pex's
    netlist of the top's wiring view."""
    sch = read_netlist(schematic)
    if top not in sch:
        raise FlowError(f"schematic netlist {schematic} has no .subckt {top}")
    if sorted(sch[top].ports) != sorted(ports):
        raise FlowError(f"{schematic}: .subckt {top} ports {sch[top].ports} are not the "
                        f"manifest ports {ports}")
    top_nets = set(ports)
    x_lines: list[str] = []
    used: dict[str, tuple[list[str], list[str]]] = {}
    for el in sch[top].elements:
        if el.model is None or el.model not in sch:
            raise FlowError(f"{top} holds {el.name} ({el.model or 'a plain element'}) of its own: "
                            f"composition places cells only")
        cell = el.model
        if cell not in cell_netlists:
            raise FlowError(f"{top}: instance {el.name} of cell {cell}: no extracted netlist of "
                            f"{cell} (every placed cell must be extracted)")
        cell_ports = sch[cell].ports
        if len(cell_ports) != len(el.nodes):
            raise FlowError(f"{schematic}: {el.name} has {len(el.nodes)} nodes for the "
                            f"{len(cell_ports)} ports of {cell}")
        conn = dict(zip(cell_ports, el.nodes))
        if cell not in used:
            ext_ports, text = _subckt_text(cell_netlists[cell], cell)
            if sorted(ext_ports) != sorted(cell_ports) or len(set(ext_ports)) != len(ext_ports):
                raise FlowError(f"extracted .subckt {cell} ({cell_netlists[cell]}) has ports "
                                f"{ext_ports}, the schematic's {cell} has {cell_ports}")
            used[cell] = (ext_ports, text)
        ext_ports = used[cell][0]
        x_lines.append(f"{el.name} {' '.join(conn[p] for p in ext_ports)} {cell}")
        top_nets.update(el.nodes)
    sub_net = substrate_net(sch, top)

    w = read_netlist(wiring)
    if top not in w:
        raise FlowError(f"wiring netlist {wiring} has no .subckt {top}")
    if len(w) != 1:
        raise FlowError(f"wiring netlist {wiring} holds .subckt {sorted(w)}; one ({top}) expected")
    mapping = wiring_nets(w[top], top_nets, sub_net, f"wiring of {top} ({wiring})", schematic)
    c_lines: list[str] = []
    shorted = 0
    for el in w[top].elements:
        a, b = (mapping[n] for n in el.nodes)
        if a == b:
            shorted += 1
            continue
        extra = " ".join(f"{k}={v}" for k, v in el.params.items() if k != "value")
        c_lines.append(f"{el.name[0]}w{len(c_lines) + 1} {a} {b} {el.params['value']}"
                       + (f" {extra}" if extra else ""))

    lines = [f"* {top}: extraction composed by aster.signoff.pex (klayout-pex 2.5D, CC):",
             f"*   the placed cells' own extracted netlists and the top's wiring ({wiring});",
             "*   coupling between the wiring and the cells' inner shapes is not extracted",
             f"*   wiring substrate node {WIRING_SUBSTRATE} -> {sub_net}",
             f".SUBCKT {top} {' '.join(ports)}", *x_lines, *c_lines, f".ENDS {top}", ""]
    for cell, (_, text) in used.items():
        lines += [f"* {cell}: {cell_netlists[cell]}", *text, ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return Composition(out, len(x_lines), {c: str(cell_netlists[c]) for c in used},
                       len(c_lines), shorted, sub_net, mapping)


def wiring_stub(top: str, ports: list[str]) -> str:
    """The schematic klayout-pex's LVS run of the wiring takes: the top's ports, no element."""
    return (f"* {top}: stub for the extraction of its wiring (the LVS compare is not read)\n"
            f".subckt {top} {' '.join(ports)}\n.ends {top}\n")


def wiring_view(design: str, top: str) -> Path:
    """build/<design>/<top>.wiring.gds, which must be there and not empty."""
    gds = build_dir(design) / f"{top}{WIRING_SUFFIX}"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"missing or empty {gds}: the top manifest says \"extraction\": "
                        f"\"composed\", for which the generator writes the top's wiring view")
    return gds


def run_wiring(design: str, top: str, ports: list[str], out_dir: Path) -> PexRun:
    """klayout-pex on build/<design>/<top>.wiring.gds (run_pex, stub schematic)."""
    gds = wiring_view(design, top)
    stub = out_dir / top / "wiring_stub.cdl"
    stub.parent.mkdir(parents=True, exist_ok=True)
    stub.write_text(wiring_stub(top, ports))
    return run_pex(gds, stub, top, out_dir / top / "wiring")


def compose_cell(design: str, top: str, man: dict, out_dir: Path, cells: dict[str, dict],
                 wiring: PexRun) -> dict:
    """The composed top's entry of the step report: compose, check, load test."""
    ports = manifest_ports(man)
    devices = manifest_devices(man)
    cdl, spice = (cell_file(design, top, ext) for ext in ("cdl", "spice"))
    t0 = time.monotonic()
    comp = compose(top, ports, spice, {c: Path(e["netlist"]) for c, e in cells.items()},
                   wiring.netlist, out_dir / top / f"{top}_composed_pex_netlist.spice")
    dt = time.monotonic() - t0
    chk = check_extracted(comp.netlist, top, {"cdl": cdl, "ngspice": spice}, ports, devices)
    load = load_test(comp.netlist, top, man["ports"], out_dir / top / "load")
    problems = list(chk.problems)
    if not load["passed"]:
        problems.append(f"ngspice load test failed: exit {load['exit_code']}, {load['errors'][:3]}")
    for c in comp.cells:
        if not cells[c]["passed"]:
            problems.append(f"placed cell {c}: its own extraction failed its checks")
    return {
        **_cell_entry(comp.netlist, chk, load, problems, wiring.seconds),
        "extraction": "composed",
        "composition": {
            "wiring_gds": str(wiring_view(design, top).resolve()),
            "wiring_netlist": str(wiring.netlist.resolve()),
            "wiring_seconds": round(wiring.seconds, 2),
            "compose_seconds": round(dt, 2),
            "instances": comp.instances,
            "cells": comp.cells,
            "wiring_elements": comp.wiring_elements,
            "wiring_elements_shorted": comp.shorted,
            "substrate_net": comp.substrate_net,
        },
    }


# ---------------------------------------------------------------- step

DEVICE_COUNT_RULE = ("one extracted device per gate finger; schematic fingers = sum of ng; "
                     "exact comparison (sizes as fractions of their decimal text) of count, "
                     "total W and (finger W, L) multiset per model, against the CDL and "
                     "against the ngspice netlist")


def extract_cell(design: str, cell: str, man: dict, out_dir: Path) -> dict:
    """Extract one cell (flattened), check it against both schematic netlists,
    and load it in ngspice. Returns the cell's entry of the step report."""
    ports = manifest_ports(man)
    devices = manifest_devices(man)
    gds, cdl, spice = (cell_file(design, cell, ext) for ext in ("gds", "cdl", "spice"))
    run = run_pex(gds, cdl, cell, out_dir / cell / "run")
    chk = check_extracted(run.netlist, cell, {"cdl": cdl, "ngspice": spice}, ports, devices)
    load = load_test(run.netlist, cell, man["ports"], out_dir / cell / "load")
    problems = list(chk.problems)
    if not load["passed"]:
        problems.append(f"ngspice load test failed: exit {load['exit_code']}, {load['errors'][:3]}")
    return _cell_entry(run.netlist, chk, load, problems, run.seconds)


def _cell_entry(netlist: Path, chk, load: dict, problems: list[str], seconds: float) -> dict:
    """A cell's entry of the report: its extracted netlist, what
    check_extracted found, the load test and the problems."""
    return {
        "passed": not problems,
        "netlist": str(Path(netlist).resolve()),
        "devices": chk.devices,
        "ports": chk.ports,
        "parasitics": chk.parasitics,
        "device_nets": chk.nets,
        "pre_layout": chk.pre_layout,
        "load_test": load,
        "problems": problems,
        "seconds": round(seconds, 2),
    }


def step(design: str) -> int:
    """Extract and check every cell of the design (each build/<design>/*.json);
    a top whose manifest says "extraction": "composed" by composition."""
    manifests = design_manifests(design)
    top = top_cell(design, manifests)
    out_dir = build_dir(design) / "pex"
    judged = products(design, [cell_file(design, c, ext) for c in manifests
                               for ext in ("gds", "cdl", "spice")])
    for man in manifests.values():      # refuse a bad manifest before any tool runs
        manifest_ports(man)
        manifest_devices(man)
    mode = extraction_mode(manifests[top])
    flat = [c for c in manifests if mode == "flat" or c != top]
    if mode == "composed":     # the wiring view, checked before any tool runs
        judged.update(products(design, [wiring_view(design, top)]))
    t0 = time.monotonic()
    # the extractions take heavy-job slots (at most HEAVY_SLOTS at once on the machine)
    with ThreadPoolExecutor(max_workers=HEAVY_SLOTS) as pool:
        futures = {c: pool.submit(extract_cell, design, c, manifests[c], out_dir) for c in flat}
        wiring = (pool.submit(run_wiring, design, top, manifest_ports(manifests[top]), out_dir)
                  if mode == "composed" else None)
        cells = {c: f.result() for c, f in futures.items()}
        if wiring is not None:
            run = wiring.result()
            cells[top] = compose_cell(design, top, manifests[top], out_dir, cells, run)
            judged[product_key(design, run.netlist)] = file_sha256(run.netlist)
    wall = time.monotonic() - t0
    # each extracted netlist is a product of this step, judged by its checks
    for entry in cells.values():
        net = Path(entry["netlist"])
        judged[product_key(design, net)] = file_sha256(net)
    passed = all(c["passed"] for c in cells.values())
    problems = [f"{cell}: {p}" for cell, c in cells.items() for p in c["problems"]]
    write_step_report(design, "pex", passed, {
        "cell": top,
        "extraction": mode,
        "netlist": cells[top]["netlist"],
        "cells": cells,
        "problems": problems,
        "seconds": round(wall, 2),
        "device_count_rule": DEVICE_COUNT_RULE,
    }, judged)
    for cell, c in cells.items():
        for kind, table in c["devices"].items():
            for model, row in table.items():
                print(f"pex: {cell}: {model}: {row['extracted']} extracted, {SCHEMATIC_LABEL[kind]} "
                      f"{row['schematic_fingers']} fingers in {row['schematic_instances']} instances")
        pre = c["pre_layout"]
        print(f"pex: {cell}: parasitic elements {c['parasitics']}; pre_layout set in netlist: "
              f"{pre['set_in_netlist']} (model default {pre['model_default']})")
        comp = c.get("composition")
        how = (f"composed of {comp['instances']} instances and its wiring "
               f"({comp['wiring_elements']} elements; wiring extraction [{comp['wiring_seconds']:.1f} s], "
               f"composition [{comp['compose_seconds']:.1f} s])" if comp
               else f"extraction [{c['seconds']:.1f} s]")
        print(f"pex: {cell}: {'passed' if c['passed'] else 'FAILED'}; ngspice load test "
              f"{'passed' if c['load_test']['passed'] else 'FAILED'} [{c['load_test']['seconds']} s]; "
              f"{how}")
        for p in c["problems"]:
            print(f"pex: {cell}:   {p}")
    print(f"pex: {'PASSED' if passed else 'FAILED'}: {len(cells)} cells extracted "
          f"({'top composed' if mode == 'composed' else 'all flat'}) [{wall:.1f} s]; "
          f"top cell netlist {cells[top]['netlist']}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(step(sys.argv[1] if len(sys.argv) > 1 else "slice4"))
