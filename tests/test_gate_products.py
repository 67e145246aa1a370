"""The gate holds every sign-off report against the design as it is now.

Each report (drc, lvs, pex, sim) must name the products it judged with
their SHA-256 (aster.build.verify_products holds them against the files),
and cover what its step must judge in the design now: drc every cell's
.gds; lvs every cell's .gds, .cdl, .spice; pex those and the extracted
netlist it names; sim the parameter file, the top cell's .spice and .json
(the manifest's bench_roles name the ports the bench drives) and, when
the results hold extracted runs, the extracted netlist. Reports are
written over a copy of the built slice4 (tests/conftest_gate.py).
"""
from __future__ import annotations

import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aster import gate
from aster.build import file_sha256
from aster.paths import REPO, FlowError

from conftest_gate import PEX_NETLIST, judged_files, write_reports
from conftest_signoff import built_slice4, design_copy, load_fault  # noqa: F401

DESIGN = "slice4"


@pytest.fixture
def build(design_copy) -> Path:
    write_reports(design_copy, DESIGN)
    return design_copy


def run_step() -> tuple[int, str, dict]:
    out = io.StringIO()
    rc = gate.step(DESIGN, out=out)
    rep = json.loads((gate.build_dir(DESIGN) / "check" / "report.json").read_text())
    return rc, out.getvalue(), rep


def failed_part(text: str) -> str:
    assert "check: FAILED" in text, text[-2000:]
    return text.split("check: FAILED", 1)[1]


def test_reports_covering_the_design_now_pass(build):
    rc, text, rep = run_step()
    assert rc == 0, text[-2000:]
    assert all(s["state"] == "passed" and s["problems"] == [] for s in rep["signoff"])


def test_the_judged_sets_of_the_helper_are_the_gates(build):
    # the sets this test module writes and the sets the gate requires agree
    need = gate.required_products(DESIGN, top="scpa_slice4",
                                  pex_netlist=str((build / PEX_NETLIST).resolve()),
                                  extracted_runs=True)
    from aster.build import product_key
    for step in gate.SIGNOFF_STEPS:
        want = sorted(product_key(DESIGN, f) for f in judged_files(build, DESIGN, step))
        assert sorted(need[step]) == want, step
    n = len(list(build.glob("*.json")))   # every cell of the build folder
    assert n >= 2 and len(need["drc"]) == n and len(need["lvs"]) == 3 * n and len(need["pex"]) == 3 * n + 1
    assert len(need["sim"]) == 4


# ------------------------------------------------------------ stale reports

@pytest.mark.parametrize("name, steps", [
    ("scpa_unit.gds", ("drc", "lvs", "pex")),
    ("scpa_slice4.gds", ("drc", "lvs", "pex")),
    ("scpa_unit.cdl", ("lvs", "pex")),
    ("scpa_slice4.spice", ("lvs", "pex", "sim")),
    ("scpa_slice4.json", ("sim",)),
    (str(PEX_NETLIST), ("pex", "sim")),
])
def test_a_product_changed_after_the_reports_fails(build, name, steps):
    f = build / name
    # changed after every report was written (a manifest stays JSON)
    f.write_bytes(f.read_bytes() + (b"\n" if name.endswith(".json") else b"\0"))
    rc, text, rep = run_step()
    assert rc == 1 and rep["passed"] is False
    failed = failed_part(text)
    for step in gate.SIGNOFF_STEPS:
        said = f"{step} report is older than its product {name}" in failed
        assert said == (step in steps), (step, failed)
    states = {s["step"]: s["state"] for s in rep["signoff"]}
    assert {s for s, st in states.items() if st == "NOT CURRENT"} == set(steps)


def test_a_parameter_file_changed_after_the_sim_report_fails(build):
    # the report's digest of params/slice4.toml no longer matches the file
    rep_path = build / "sim" / "report.json"
    rep = json.loads(rep_path.read_text())
    key = next(k for k in rep["products"] if k.endswith("params/slice4.toml"))
    rep["products"][key] = "0" * 64
    rep_path.write_text(json.dumps(rep))
    rc, text, _ = run_step()
    assert rc == 1 and f"sim report is older than its product {key}" in failed_part(text)


def test_a_product_removed_after_the_reports_fails(build):
    (build / "scpa_unit.cdl").unlink()
    rc, text, _ = run_step()
    assert rc == 1
    assert "lvs report: product scpa_unit.cdl is missing now" in failed_part(text)


@pytest.mark.parametrize("step", gate.SIGNOFF_STEPS)
def test_a_report_lacking_products_fails(build, step):
    p = build / step / "report.json"
    rep = json.loads(p.read_text())
    del rep["products"]
    p.write_text(json.dumps(rep))
    rc, text, out = run_step()
    assert rc == 1 and out["passed"] is False
    assert f"{step} report names no products it judged" in failed_part(text)


# ------------------------------------------------------------ reports not covering the design

@pytest.mark.parametrize("step, name", [
    ("drc", "scpa_unit.gds"),
    ("lvs", "scpa_unit.gds"),
    ("lvs", "scpa_slice4.cdl"),
    ("lvs", "scpa_unit.spice"),
    ("pex", "scpa_unit.gds"),          # a pex that extracted the top cell only
    ("pex", "scpa_unit.cdl"),
    ("pex", PEX_NETLIST.name),
    ("sim", "slice4.toml"),
    ("sim", "scpa_slice4.spice"),
    ("sim", "scpa_slice4.json"),
    ("sim", PEX_NETLIST.name),
])
def test_a_report_not_covering_one_file_fails(design_copy, step, name):
    write_reports(design_copy, DESIGN, drop={step: {name}})
    rc, text, _ = run_step()
    assert rc == 1
    failed = failed_part(text)
    assert f"{step} report did not judge " in failed and name in failed
    others = [s for s in gate.SIGNOFF_STEPS if s != step]
    assert not any(f"{s} report did not judge" in failed for s in others)


def test_a_cell_added_after_the_reports_fails(build):
    for ext in ("gds", "cdl", "spice", "lef"):
        shutil.copy(build / f"scpa_unit.{ext}", build / f"scpa_extra.{ext}")
    man = json.loads((build / "scpa_unit.json").read_text())
    man["cell"] = "scpa_extra"
    (build / "scpa_extra.json").write_text(json.dumps(man))
    rc, text, _ = run_step()
    assert rc == 1
    failed = failed_part(text)
    for step in ("drc", "lvs", "pex"):
        assert f"{step} report did not judge scpa_extra.gds" in failed
    assert "lvs report did not judge scpa_extra.cdl" in failed
    assert "sim report did not judge" not in failed


def test_sim_needs_the_extracted_netlist_only_with_extracted_runs(design_copy):
    res = json.loads((REPO / "tests" / "cases" / "gate" / "results_slice4.json").read_text())
    res["runs"] = [r for r in res["runs"] if r["netlist"] == "schematic"]
    (design_copy / "sim").mkdir()
    (design_copy / "sim" / "results.json").write_text(json.dumps(res))
    write_reports(design_copy, DESIGN, drop={"sim": {PEX_NETLIST.name}})
    rc, text, _ = run_step()
    failed = failed_part(text)
    assert "sim report did not judge" not in failed
    assert "results lack 15 planned runs" in failed            # the plan still holds them
    assert rc == 1


def test_a_pex_report_naming_no_netlist_fails(build):
    p = build / "pex" / "report.json"
    rep = json.loads(p.read_text())
    del rep["netlist"]
    p.write_text(json.dumps(rep))
    rc, text, _ = run_step()
    assert rc == 1
    failed = failed_part(text)
    assert "pex report names no extracted netlist" in failed


def test_a_pex_report_naming_another_netlist_fails(build):
    other = build / "pex" / "other.spice"
    other.write_text("* made-up\n")
    p = build / "pex" / "report.json"
    rep = json.loads(p.read_text())
    rep["netlist"] = str(other.resolve())
    p.write_text(json.dumps(rep))
    rc, text, _ = run_step()
    assert rc == 1
    failed = failed_part(text)
    assert "pex report did not judge pex/other.spice" in failed
    assert "sim report did not judge pex/other.spice" in failed


def test_a_failed_stale_report_still_fails(build):
    p = build / "lvs" / "report.json"
    rep = json.loads(p.read_text())
    rep["passed"] = False
    p.write_text(json.dumps(rep))
    rc, text, _ = run_step()
    assert rc == 1 and "lvs report failed" in failed_part(text)


def test_the_build_folder_must_be_the_designs(build, tmp_path):
    from aster import spec
    with pytest.raises(FlowError, match="not the build folder"):
        gate.check(DESIGN, build=tmp_path / "elsewhere" / DESIGN, spec=spec.load(),
                   items=spec.load_items(), met=[],
                   params=spec.load_toml(REPO / "params" / "slice4.toml", "parameter file"),
                   out=io.StringIO())


# ------------------------------------------------------------ end to end

def test_a_short_planted_after_a_passing_run_fails_the_check(build, tmp_path):
    """Reports written by the steps' writer over the copy; `python -m aster
    check` passes; then tests/faults/lvs_short.py bridges two nets in the
    copy's scpa_unit.gds and the same command fails."""
    cmd = [sys.executable, "-m", "aster", "check", "--design", DESIGN]
    env = dict(os.environ)                       # ASTER_BUILD set by design_copy
    ok = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout[-2000:] + ok.stderr
    gds = build / "scpa_unit.gds"
    before = file_sha256(gds)
    src = tmp_path / "scpa_unit_before.gds"
    shutil.copy(gds, src)
    load_fault("lvs_short").apply(src, gds, "scpa_unit")
    assert file_sha256(gds) != before
    bad = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert bad.returncode == 1, bad.stdout[-2000:] + bad.stderr
    assert "lvs report is older than its product scpa_unit.gds" in bad.stdout
    assert "drc report is older than its product scpa_unit.gds" in bad.stdout
    assert "check: PASSED" not in bad.stdout


def test_a_build_folder_without_manifests_cannot_be_decided(build):
    for m in build.glob("*.json"):
        m.unlink()
    out = io.StringIO()
    with pytest.raises(FlowError, match="cannot tell what the step reports must have judged"):
        gate.step(DESIGN, out=out)
    assert "no cell manifests" in out.getvalue()
