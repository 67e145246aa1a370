"""The gated-cell bench (aster.bench.drivers).

Pure tests: the cell's network share, ports by name, the deck's rails and
timing against the specification, the dead-time and functional checks on
written waves. Three ngspice runs (about 2 s each) at typical: the
generated schematic netlist, a copy with the two NAND2s' phase lines
swapped (the check must fail), and the extracted netlist that `make check`'s
extraction step wrote (a missing or stale extraction fails the test).
"""
from __future__ import annotations

import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aster import spec
from aster.bench import deck as deck_mod
from aster.bench import drivers as drv
from aster.bench.network import from_params
from aster.build import verify_products
from aster.paths import REPO, FlowError, load_params

CASES = Path(__file__).parent / "cases" / "bench"
PARAMS = load_params("slice4")
CELL = PARAMS["design"]["cell_name"]
N = PARAMS["array"]["cells_per_side"]


def _bench(corner="typical", netlist=CASES / "cell_reordered.spice", **kw):
    args = dict(kind="schematic", corner_name=corner, corner=spec.corners()[corner], netlist=netlist,
                cell=CELL, network=drv.cell_network(PARAMS), vdd_v=spec.switch_rail_v(),
                duty=PARAMS["bench"]["duty"])
    args.update(kw)
    return drv.CellBench(**args)


# ------------------------------------------------------------------ pure

def test_cell_network_is_one_cells_share_of_the_slice():
    one, side = drv.cell_network(PARAMS), from_params(PARAMS)
    assert one.n_cells == 1 and side.n_cells == N
    assert math.isclose(one.l1_h, N * side.l1_h, rel_tol=1e-12)
    assert math.isclose(one.l2_h, N * side.l2_h, rel_tol=1e-12)
    assert math.isclose(one.cm_f, side.cm_f / N, rel_tol=1e-12)
    assert math.isclose(one.r_x_ohm, N * side.r_x_ohm) and math.isclose(one.r_load_ohm, N * side.r_load_ohm)


def test_ports_matched_by_name():
    text = drv.deck_text(_bench())
    inst = next(ln for ln in text.splitlines() if ln.startswith("XDUT "))
    header = deck_mod.subckt_ports((CASES / "cell_reordered.spice").read_text(), CELL)
    assert inst.split()[1:-1] == [("0" if p == "VSS" else p.lower()) for p in header]
    with pytest.raises(FlowError, match=r"missing \['EN'\]"):
        drv.instance_line(CELL, [p for p in drv.CELL_PORTS if p != "EN"])
    with pytest.raises(FlowError, match=r"unexpected \['SUB'\]"):
        drv.instance_line(CELL, [*drv.CELL_PORTS, "SUB"])


@pytest.mark.parametrize("corner", list(spec.corners()))
def test_deck_rails_and_corner_from_the_specification(corner):
    c = spec.corners()[corner]
    text = drv.deck_text(_bench(corner))
    got = deck_mod.deck_corner(text)
    assert (got["mos"], got["res"], got["cap"], got["temp_c"]) == (c["mos"], c["res"], c["cap"], c["temp_c"])
    assert got["vrail_v"] == spec.switch_rail_v()
    vdrv = next(ln for ln in text.splitlines() if ln.startswith("VDRV "))
    assert vdrv.split()[1:] == ["vdrv", "0", "DC", f"{c['vin_v']:.6g}"]
    assert "set num_threads=1" in text


def test_enable_edge_lies_in_a_dead_time():
    b = _bench()
    t, d, te = b.period_s, b.duty, b.edge_s
    # phi_n of the period before ends at t0 + T/2 + D*T/2; phi_p starts at t0 + T
    k = b.idle_periods
    n_end = (k - 1) * t + b.t0_s + t / 2 + d * t / 2 + te / 2
    p_start = k * t + b.t0_s - te / 2
    assert n_end < b.t_en_s - te / 2 and b.t_en_s + te / 2 < p_start
    assert b.t_start_s >= b.t_en_s + t


def _good():
    v = 1.2
    return {"vdrv_v": v, "idle_gp_min_v": v, "idle_gn_min_v": v, "gp_min_v": 0.0, "gp_max_v": v,
            "gn_min_v": 0.0, "gn_max_v": v, "gap_p_off_n_on_s": 44e-12, "gap_n_off_p_on_s": 40e-12,
            "input_gap_p_off_n_on_s": 45.5e-12, "input_gap_n_off_p_on_s": 45.5e-12}


@pytest.mark.parametrize("key,value,msg", [
    ("idle_gn_min_v", 0.9, "GN not held high when idle"),
    ("idle_gp_min_v", 0.0, "GP not held high when idle"),
    ("gp_max_v", 1.0, "GP swing"),
    ("gn_min_v", 0.2, "GN swing"),
    ("gap_p_off_n_on_s", -3e-12, "the switches overlap"),
    ("gap_n_off_p_on_s", 70e-12, "more than 15 ps apart"),
])
def test_functional_check_flags(key, value, msg):
    assert drv.check_functional(_good()) == []
    r = dict(_good(), **{key: value})
    probs = drv.check_functional(r)
    assert len(probs) == 1 and msg in probs[0], probs


# ------------------------------------------------------------ ngspice runs

@pytest.fixture
def cell_build(built_design, tmp_path, monkeypatch) -> Path:
    d = tmp_path / "slice4"
    d.mkdir()
    for f in Path(built_design).iterdir():
        if f.suffix in (".spice", ".json"):
            shutil.copy(f, d / f.name)
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path))
    return d


def test_schematic_cell_gates_and_drives(cell_build):
    b = drv.plan("slice4", "schematic", ["typical"])[0]
    r = drv.simulate(b, cell_build / "drivers" / b.name)
    assert r["problems"] == [], r["problems"]
    assert r["p_drv_w"] > 0 and r["p_s_w"] > 0 and r["p_phase_w"] > 0
    assert math.isclose(r["input_gap_p_off_n_on_s"], (1 - b.duty) * b.period_s / 2, rel_tol=0.02)


def test_swapped_phase_lines_fail_the_check(cell_build):
    """The NAND2s of the two paths take each other's phase line (a copy of
    the netlist with their A nets swapped): both switches conduct at once."""
    net = cell_build / f"{CELL}.spice"
    lines = net.read_text().splitlines()
    swap = {"XPNAND PHP ": "XPNAND PHNB ", "XNNAND PHNB ": "XNNAND PHP "}
    hits = 0
    for k, ln in enumerate(lines):
        for a, z in swap.items():
            if ln.startswith(a):
                lines[k] = z + ln[len(a):]
                hits += 1
    assert hits == 2
    net.write_text("\n".join(lines) + "\n")
    b = drv.plan("slice4", "schematic", ["typical"])[0]
    r = drv.simulate(b, cell_build / "drivers" / b.name)
    assert any("overlap" in p for p in r["problems"]), r["problems"]


def test_extracted_cell_gates_and_drives(tmp_path):
    """The extracted netlist of `make check`'s extraction step, held fresh against the design."""
    rep_path = REPO / "build" / "slice4" / "pex" / "report.json"
    assert rep_path.is_file(), f"no extraction report {rep_path}: run `make check` (its pex step) first"
    rep = json.loads(rep_path.read_text())
    assert verify_products("slice4", rep) == [], "extraction report is stale: run `make check` again"
    b = drv.plan("slice4", "extracted", ["typical"])[0]
    r = drv.simulate(b, tmp_path / b.name)
    assert r["problems"] == [], r["problems"]
