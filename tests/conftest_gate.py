"""Helpers of the gate tests (tests/test_gate_*.py): sign-off reports that
name their products, written over a copy of the built design.

Not a conftest.py: the test modules import what they use from here. The
reports are written with the steps' own writer (aster.build.write_step_report)
and products (aster.build.products); their bodies are the made-up reports
of tests/cases/gate/reports/. What each step judges is listed here on its
own, from the build folder's files, not taken from aster.gate:
  drc  every cell's .gds
  lvs  every cell's .gds, .cdl, .spice
  pex  every cell's .gds, .cdl, .spice and the extracted netlist it names
  sim  params/<design>.toml, the top cell's .spice and .json, the extracted
       netlist
and the reference check's report (refcheck: params/<design>.toml and the
unit cell's manifest, with made-up reference figures at n = N), which the
gate requires when the bench codes hold n = N.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from aster.build import products, write_step_report
from aster.paths import REPO

CASES = REPO / "tests" / "cases" / "gate"
STEPS = ("drc", "lvs", "pex", "sim")
REFCHECK = "refcheck"
TOP = "scpa_slice4"
UNIT = "scpa_unit"
PEX_NETLIST = Path("pex") / "run" / f"{TOP}_k25d_pex_netlist.spice"


def cells(design_dir: Path) -> list[str]:
    return sorted(p.stem for p in design_dir.glob("*.json"))


def judged_files(design_dir: Path, design: str, step: str) -> list[Path]:
    """The files a passing `step` report must name (see the module docstring)."""
    cs = cells(design_dir)
    if step == "drc":
        return [design_dir / f"{c}.gds" for c in cs]
    views = [design_dir / f"{c}.{ext}" for c in cs for ext in ("gds", "cdl", "spice")]
    if step == "lvs":
        return views
    if step == "pex":
        return views + [design_dir / PEX_NETLIST]
    if step == "sim":
        return [REPO / "params" / f"{design}.toml", design_dir / f"{TOP}.spice",
                design_dir / f"{TOP}.json", design_dir / PEX_NETLIST]
    if step == REFCHECK:
        return [REPO / "params" / f"{design}.toml", design_dir / f"{UNIT}.json"]
    raise ValueError(step)


def write_reports(design_dir: Path, design: str = "slice4", steps=STEPS + (REFCHECK,),
                  drop: dict[str, set[str]] | None = None) -> None:
    """Passed reports of `steps`, each naming the files judged_files() lists,
    less the file names in drop[step]; a made-up extracted netlist and the
    made-up results of tests/cases/gate/results_slice4.json."""
    drop = drop or {}
    net = design_dir / PEX_NETLIST
    if not net.exists():
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(f"* made-up extracted netlist for the gate tests (not extracted)\n"
                       f".subckt {TOP}\n.ends {TOP}\n")
    sim = design_dir / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    if not (sim / "results.json").exists():
        shutil.copy(CASES / "results_slice4.json", sim / "results.json")
    for step in steps:
        write_report(design_dir, design, step, f"{step}.json", drop)


def write_report(design_dir: Path, design: str, step: str, case: str,
                 drop: dict[str, set[str]] | None = None) -> None:
    """One passed `step` report with the body of tests/cases/gate/reports/<case>."""
    drop = drop or {}
    body = json.loads((CASES / "reports" / case).read_text())
    body.pop("step"), body.pop("passed")
    if step == "pex":
        body["netlist"] = str((design_dir / PEX_NETLIST).resolve())
    files = [f for f in judged_files(design_dir, design, step)
             if f.name not in drop.get(step, set())]
    write_step_report(design, step, True, body, products(design, files))
