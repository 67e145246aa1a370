"""The sim step on a gated slice, with independent cross-checks.

The DUT is the hand-written gated slice of tests/cases/bench/
(slice_gated.spice: 4 gated cells a side and a small decoder, with the
ports of the interface contract; slice_gated.json: its manifest with
`bench_roles`), copied into a build folder under tmp (ASTER_BUILD), until
the generator draws the slice. ngspice runs (about 7 s a run, at most 2
at a time) are few: one step of 6 runs (codes 0, 2, 4 at the typical
corner, schematic and an "extracted" netlist whose header lists the ports
in reverse) and one long run (skip 20, take 4 periods, code 4) that
carries ngspice's own measurements. Every other test reuses their waves
(copied, then damaged) or plants a failure without running ngspice.

Cross-checks (independent calculations):
(a) ngspice's own `fourier` of u+ - u- against aster.bench.dft;
(b) ngspice's `meas tran avg` of the switch-rail power against P_s and of
    the driver-rail power -v*i of VDRIVE against P_drv;
(c) ngspice's `meas tran ... TRIG ... TARG` of each dead time at the
    switch gates and on the phase lines against the gaps;
(d) P_out against a hand analysis of the ideal lossless SCPA with this
    network (derivation in test_p_out_against_hand_analysis);
(e) the short bench (the parameter file's window) against a long one
    (skip 20, take 4 periods), and the first 8 periods of the long run
    against the step's own short run;
(f) the currents: i_sw_avg_a times the switch rail against P_s (and the
    driver rail's against P_drv), each current against ngspice's own
    `meas tran avg|max|min|rms` of the same vector, the power into the
    network from the output ports' currents between P_out and P_s, and
    every current against hand-computed values on a synthetic wave set.
"""
from __future__ import annotations

import contextlib
import dataclasses
import io
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import subprocess

import pytest

from aster import gate, spec
from aster.bench import deck as deck_mod
from aster.bench import dft
from aster.bench import run as run_mod
from aster.bench.network import from_params
from aster.bench.waves import read_wrdata
from aster.paths import FlowError, load_params

CASES = Path(__file__).parent / "cases" / "bench"
DUT = CASES / "slice_gated.spice"
MANIFEST = CASES / "slice_gated.json"
PARAMS = load_params("slice4")
TOP = PARAMS["design"]["name"]
N = PARAMS["array"]["cells_per_side"]
T = 1 / PARAMS["bench"]["fc_hz"]
D = PARAMS["bench"]["duty"]
GAP_IN = (1 - D) * T / 2              # the phase lines' gap, (1-D)T/2
STEP_CODES = [0, 2, 4]
RESULT_KEYS = {"netlist", "corner", "code", "p_out_w", "p_out_dbm", "p_s_w", "de", "p_drv_w",
               "gap_n_off_p_on_s", "gap_p_off_n_on_s", "gap_s", "gap_in_s", "probe_gaps",
               "i_sw_avg_a", "i_sw_peak_a", "i_drv_avg_a", "i_drv_peak_a", "i_top_rms_a",
               "i_top_peak_a", "periods", "tstep_s", "vdd_v", "vdrv_v"}
CURRENTS = ("i_sw_avg_a", "i_sw_peak_a", "i_drv_avg_a", "i_drv_peak_a")
PA64_ROLES = json.loads((CASES / "pa64_roles.json").read_text())["bench_roles"]
GAPS = ("gap_n_off_p_on_s", "gap_p_off_n_on_s", "gap_s")


def _make_build(root: Path) -> Path:
    """build/slice4 holding the hand-written DUT and its manifest."""
    d = root / "slice4"
    d.mkdir(parents=True)
    shutil.copy(DUT, d / f"{TOP}.spice")
    shutil.copy(MANIFEST, d / f"{TOP}.json")
    return d


def _fake_extraction(build: Path) -> Path:
    """An 'extracted' netlist: the schematic one with the top header's ports reversed."""
    text = (build / f"{TOP}.spice").read_text()
    ports = deck_mod.subckt_ports(text, TOP)
    head = f".subckt {TOP} " + " ".join(ports)
    assert head in text
    pex = build / "pex"
    pex.mkdir(exist_ok=True)
    net = pex / f"{TOP}_extracted.spice"
    net.write_text(text.replace(head, f".subckt {TOP} " + " ".join(reversed(ports))))
    (pex / "report.json").write_text(json.dumps({"step": "pex", "passed": True, "netlist": str(net)}))
    return net


def _small_plan(orig, codes, corners):
    """run_mod.plan reduced to some codes and corners (for monkeypatch)."""
    def plan(design, kinds=deck_mod.KINDS, **_ignored):
        return orig(design, kinds, codes=codes, corners=corners)
    return plan


@pytest.fixture(scope="module")
def step_run(tmp_path_factory) -> dict:
    """One sim step: schematic and 'extracted', codes 0, 2, 4, typical (6 runs)."""
    root = tmp_path_factory.mktemp("step")
    build = _make_build(root)
    _fake_extraction(build)
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ASTER_BUILD", str(root))
        mp.setenv("ASTER_SIM_JOBS", "2")
        mp.setattr(run_mod, "plan", _small_plan(run_mod.plan, STEP_CODES, ["typical"]))
        with contextlib.redirect_stdout(out):
            rc = run_mod.step("slice4")
        benches = run_mod.plan("slice4")
    sim = build / "sim"
    return {"rc": rc, "out": out.getvalue(), "build": build, "benches": benches,
            "report": json.loads((sim / "report.json").read_text()),
            "results": json.loads((sim / "results.json").read_text()) if rc == 0 else None}


def _bench(code=N, corner="typical", **over) -> deck_mod.Bench:
    roles = deck_mod.parse_roles(json.loads(MANIFEST.read_text())["bench_roles"])
    b = deck_mod.Bench(kind="schematic", corner_name=corner, corner=spec.corners()[corner],
                       code=code, netlist=DUT, top=TOP, n_cells=N, roles=roles,
                       network=from_params(PARAMS), vdd_v=spec.switch_rail_v(), duty=D,
                       skip_periods=PARAMS["bench"]["skip_periods"],
                       take_periods=PARAMS["bench"]["take_periods"],
                       tstep_s=PARAMS["bench"]["tstep_ps"] * 1e-12)
    return dataclasses.replace(b, **over) if over else b


LONG = dict(skip_periods=20, take_periods=4)


def _edge_meas(b: deck_mod.Bench) -> tuple[list[str], dict]:
    """ngspice TRIG/TARG measurements of every dead time whose input edge
    falls in b's window: (control lines, {name: (side, what, direction)})."""
    lvl = b.vdrv_v / 2
    on = b.duty * b.period_s / 2
    lines, names = [], {}
    for s, (t_p, t_n) in deck_mod.phase_times(b).items():
        sl = s.lower()
        ph, pr = deck_mod.ROLE_NODES["phases"][s], deck_mod.probe_nodes(s, "cell0")
        # (direction, input edge that starts it, trigger, target)
        kinds = [
            ("np", t_n + on, f"v({pr['gn']}) VAL={lvl} FALL=1", f"v({pr['gp']}) VAL={lvl} FALL=1",
             f"v({ph['phnb']}) VAL={lvl} RISE=1", f"v({ph['php']}) VAL={lvl} RISE=1"),
            ("pn", t_p + on, f"v({pr['gp']}) VAL={lvl} RISE=1", f"v({pr['gn']}) VAL={lvl} RISE=1",
             f"v({ph['php']}) VAL={lvl} FALL=1", f"v({ph['phnb']}) VAL={lvl} FALL=1"),
        ]
        for d, t_edge, trig, targ, itrig, itarg in kinds:
            for k in range(b.skip_periods + b.take_periods + 1):
                td = t_edge + k * b.period_s
                if not b.t_start_s - b.period_s <= td <= b.t_stop_s:
                    continue
                for what, a, z in (("gate", trig, targ), ("in", itrig, itarg)):
                    name = f"m_{what}_{d}_{sl}_{k}"
                    names[name] = (s, what, d)
                    # from T/8 before the input edge: the trigger's and the
                    # target's previous crossings of that direction lie
                    # earlier still (drivers delay by about 0.3 T here)
                    td_s = f"{td - b.period_s / 8:.9e}"
                    lines.append(f"meas tran {name} TRIG {a} TD={td_s} TARG {z} TD={td_s}")
    return lines, names


@pytest.fixture(scope="module")
def long_run(tmp_path_factory) -> dict:
    """One long run (skip 20, take 4, code 4, typical) with ngspice's own
    fourier, averages of the two rails' power and TRIG/TARG of every dead
    time of the short window."""
    b_short = _bench()
    b = _bench(**LONG)
    meas, names = _edge_meas(b_short)
    ctl = [f"fourier {b.network.fc_hz:.9e} v(u_p,u_n)",
           f"let psw = -v(vsw)*i({deck_mod.SWITCH_SOURCE.lower()})",
           f"let pdrv = -v(vdrv)*i({deck_mod.DRIVER_SOURCE.lower()})",
           "let esw = integ(psw)", "let edrv = integ(pdrv)",
           f"let isw = -i({deck_mod.SWITCH_SOURCE.lower()})",
           f"let idrv = -i({deck_mod.DRIVER_SOURCE.lower()})",
           f"let itopp = i({deck_mod.OUTPUT_SOURCES['P'].lower()})",
           f"let itopn = i({deck_mod.OUTPUT_SOURCES['N'].lower()})",
           "let pnet = -(v(out_p)*itopp + v(out_n)*itopn)"]
    for tag, bb in (("short", b_short), ("long", b)):
        win = f"from={bb.t_start_s:.9e} to={bb.t_stop_s:.9e}"
        for p, e in (("psw", "esw"), ("pdrv", "edrv")):
            ctl += [f"meas tran {p}_{tag} avg {p} {win}",
                    f"meas tran {e}_{tag}_a find {e} at={bb.t_start_s:.9e}",
                    f"meas tran {e}_{tag}_b find {e} at={bb.t_stop_s:.9e}"]
        # (f) ngspice's own figures of the currents over the same window
        for v in ("isw", "idrv", "itopp", "itopn"):
            ctl += [f"meas tran {v}_avg_{tag} avg {v} {win}", f"meas tran {v}_max_{tag} max {v} {win}",
                    f"meas tran {v}_min_{tag} min {v} {win}", f"meas tran {v}_rms_{tag} rms {v} {win}"]
        ctl += [f"meas tran pnet_{tag} avg pnet {win}"]
    b = dataclasses.replace(b, extra_control=tuple(ctl + meas))
    d = tmp_path_factory.mktemp("long") / "run"
    r = run_mod.simulate(b, d, 300)
    return {"bench": b, "short": b_short, "result": r, "dir": d, "names": names,
            "log": (d / "ngspice.log").read_text(),
            "waves": read_wrdata(d / deck_mod.WAVES_FILE, deck_mod.vectors(b.roles))}


@pytest.fixture
def sim_build(tmp_path, monkeypatch) -> Path:
    """The hand-written DUT in a build folder under tmp_path; the step writes there."""
    d = _make_build(tmp_path)
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path))
    monkeypatch.setenv("ASTER_SIM_JOBS", "2")
    return d


# ---------------------------------------------------------------- the step

def test_step_runs_the_plan(step_run):
    assert step_run["rc"] == 0, step_run["out"]
    rep, res = step_run["report"], step_run["results"]
    assert rep["step"] == "sim" and rep["passed"] is True
    assert rep["runs_planned"] == rep["runs_done"] == 2 * len(STEP_CODES)
    assert res["design"] == "slice4"
    seen = {(r["netlist"], r["corner"], r["code"]) for r in res["runs"]}
    assert seen == {(k, "typical", c) for k in deck_mod.KINDS for c in STEP_CODES}
    # the step judged the manifest whose roles it read, and both netlists
    assert {"scpa_slice4.json", "scpa_slice4.spice", "pex/scpa_slice4_extracted.spice"} \
        <= set(rep["products"])
    assert rep["roles"]["code_bits"] == ["B0", "B1", "B2"]
    assert rep["drive"]["vdrv_v"] == {"typical": spec.corners()["typical"]["vin_v"]}
    for r in res["runs"]:
        assert RESULT_KEYS <= set(r)
        assert r["vdd_v"] == spec.switch_rail_v()
        assert r["vdrv_v"] == spec.corners()["typical"]["vin_v"]
        assert r["periods"] == PARAMS["bench"]["take_periods"]
        run_dir = step_run["build"] / "sim" / f"{r['netlist']}_typical_c{r['code']}"
        assert (run_dir / "bench.cir").is_file()
        assert r["gap_in_s"] == pytest.approx(GAP_IN, abs=1e-15)
    # the printed table names every run with its driver power, gaps (and the
    # probe the gap was least at) and currents in mA
    out = step_run["out"]
    assert "P_drv(mW)" in out and "gap(ps)" in out and "in(ps)" in out and "PASSED" in out
    assert "currents in mA" in out
    head = next(ln.split()[1:] for ln in out.splitlines() if ln.startswith("sim: netlist"))
    assert head[8:10] == ["gap(ps)", "at"]
    assert head[13:21] == ["Isw", "Isw^", "Idrv", "Idrv^", "ItopP", "ItopP^", "ItopN", "ItopN^"]
    rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith(("sim: schematic", "sim: extracted"))]
    assert len(rows) == 2 * len(STEP_CODES)
    for r in res["runs"]:
        row = next(x for x in rows if x[:3] == [r["netlist"], r["corner"], str(r["code"])])
        assert len(row) == len(head)
        assert float(row[6]) == pytest.approx(r["p_drv_w"] * 1e3, abs=1e-4)
        assert row[8] == ("none" if r["code"] == 0 else f"{r['gap_s'] * 1e12:.2f}")
        assert row[9] == ("none" if r["code"] == 0 else run_mod.least_probe(r))
        ma = [r["i_sw_avg_a"], r["i_sw_peak_a"], r["i_drv_avg_a"], r["i_drv_peak_a"],
              r["i_top_rms_a"]["P"], r["i_top_peak_a"]["P"], r["i_top_rms_a"]["N"], r["i_top_peak_a"]["N"]]
        assert [float(x) for x in row[13:21]] == pytest.approx([1e3 * x for x in ma], abs=1e-3)


def _runs(step_run, netlist="schematic") -> dict[int, dict]:
    return {r["code"]: r for r in step_run["results"]["runs"] if r["netlist"] == netlist}


def test_code_zero_has_no_gap_and_the_others_do(step_run):
    runs = _runs(step_run)
    zero = runs[0]
    assert all(zero[k] is None for k in GAPS)
    assert zero["probe_gaps"] == {f"{s}.cell0": {"gap_n_off_p_on_s": None, "gap_p_off_n_on_s": None}
                                  for s in "PN"}
    assert zero["p_out_w"] < 1e-9 and abs(zero["p_s_w"]) < 1e-6
    # idle: leakage on the rails, next to nothing through the output ports
    assert abs(zero["i_sw_avg_a"]) < 1e-6 and zero["i_drv_avg_a"] < 1e-5
    assert max(zero["i_top_rms_a"].values()) < 1e-6
    for c in (2, 4):
        r = runs[c]
        assert r["p_s_w"] > 0 and 0 < r["de"] < 1
        assert r["p_out_dbm"] == pytest.approx(10 * math.log10(r["p_out_w"] / 1e-3))
        assert r["de"] == pytest.approx(r["p_out_w"] / r["p_s_w"])
        assert r["gap_s"] == min(r["gap_n_off_p_on_s"], r["gap_p_off_n_on_s"])
        for k in ("gap_n_off_p_on_s", "gap_p_off_n_on_s"):
            assert r[k] == min(g[k] for g in r["probe_gaps"].values())
        # the currents grow with the code; every peak bounds its mean
        assert 0 < r["i_sw_avg_a"] < r["i_sw_peak_a"] and 0 < r["i_drv_avg_a"] < r["i_drv_peak_a"]
        assert all(0 < r["i_top_rms_a"][s] < r["i_top_peak_a"][s] for s in "PN")
        # both paths switch in the same direction per gap: the gaps stay
        # positive and within the input gap plus the drivers' skew
        assert 0 < r["gap_s"] <= max(r["gap_n_off_p_on_s"], r["gap_p_off_n_on_s"]) < 2 * GAP_IN
    # the driver rail: leakage when idle, more as cells switch, kept out of DE
    assert 0 < runs[0]["p_drv_w"] < runs[2]["p_drv_w"] < runs[4]["p_drv_w"]
    assert runs[0]["p_drv_w"] < 0.01 * runs[2]["p_drv_w"]
    for k in ("i_sw_avg_a", "i_sw_peak_a", "i_drv_avg_a"):
        assert runs[2][k] < runs[4][k], k
    assert all(runs[2]["i_top_rms_a"][s] < runs[4]["i_top_rms_a"][s] for s in "PN")


def test_rail_currents_times_the_rails_are_the_rail_powers(step_run):
    """(f) i_sw_avg_a * switch rail = P_s and i_drv_avg_a * driver rail =
    P_drv, on every run of the step (the rails are DC sources)."""
    for r in step_run["results"]["runs"]:
        assert r["i_sw_avg_a"] * spec.switch_rail_v() == pytest.approx(r["p_s_w"], rel=1e-9, abs=1e-15)
        assert r["i_drv_avg_a"] * r["vdrv_v"] == pytest.approx(r["p_drv_w"], rel=1e-9, abs=1e-15)


def test_extracted_ports_matched_by_name(step_run):
    """Reversed header order gives the same figures as the schematic run."""
    a, b = _runs(step_run), _runs(step_run, "extracted")
    for c in STEP_CODES:
        for k in ("p_out_w", "p_s_w", "p_drv_w", "gap_in_s") + CURRENTS + (GAPS if c else ()):
            assert b[c][k] == pytest.approx(a[c][k], rel=1e-6), (c, k)
        for k in ("i_top_rms_a", "i_top_peak_a"):
            assert b[c][k] == pytest.approx(a[c][k], rel=1e-6, abs=1e-12), (c, k)


def test_step_results_are_read_by_the_gate(step_run):
    """What the sim step writes passes the gate's results check; the same
    file with p_drv_w removed or a gap garbled does not."""
    path = step_run["build"] / "sim" / "results.json"
    corners = list(spec.corners())
    data = gate.load_results(path, corners, {"slice4"})
    assert len(data["runs"]) == 2 * len(STEP_CODES)
    for mutate, words in ((lambda r: r.pop("p_drv_w"), "p_drv_w"),
                          (lambda r: r.update(gap_s=None), "gap_s"),
                          (lambda r: r.update(gap_in_s="45 ps"), "gap_in_s"),
                          (lambda r: r.pop("probe_gaps"), "probe_gaps"),
                          (lambda r: r["probe_gaps"]["N.cell0"].update(gap_n_off_p_on_s=None), "probe_gaps"),
                          (lambda r: r.update(i_sw_avg_a=None), "i_sw_avg_a"),
                          (lambda r: r["i_top_peak_a"].pop("P"), "i_top_peak_a")):
        bad = json.loads(path.read_text())
        mutate(next(r for r in bad["runs"] if r["code"] == 4))
        p = path.parent / "results.bad.json"
        p.write_text(json.dumps(bad))
        with pytest.raises(FlowError, match=words):
            gate.load_results(p, corners, {"slice4"})


@pytest.mark.parametrize("code", [N // 2, N])
def test_p_out_against_hand_analysis(step_run, code):
    """(d) P_out against the ideal lossless SCPA with this network.

    Hand analysis, one side: the n active cells' bottom plates swing
    between Vdd (Up, D*T/2) and 0 (Down, D*T/2); during the two Open
    phases take them at the mid value Vdd/2. That three-level wave has
    the fundamental amplitude V1 = (4/pi)(Vdd/2) sin(pi D/2)
    = (2/pi) Vdd sin(pi D/2). Seen from the top-plate node V, the array
    is a Norton source j w n C V1 in parallel with N*C (idle plates are
    grounded). L1 resonates N*C, so the whole Norton current flows into
    the match, which presents r_x: |V| = w n C V1 r_x and the side
    delivers |V|^2 / (2 r_x) = (w n C V1)^2 r_x / 2. A lossless match
    passes it to R_L; two sides give

        P_out = (w n C V1)^2 r_x.

    N = 4, C = 500 fF, 2.2 GHz, r_x = 20 ohm, Vdd = 1 V, D = 0.8:
    5.60 mW (7.49 dBm) at n = 4, 1.40 mW at n = 2. The bench adds inductor
    loss (Q), switch on-resistance and drain capacitance, and the drivers
    shift the switching edges, so it gives less; 0.5 < ratio < 1.0 catches
    a factor of 2 either way, and a code error of n vs n^2 (ratio 0.5 at
    n = 2) as well.
    """
    b = step_run["benches"][0]
    r = _runs(step_run)[code]
    net = b.network
    w = 2 * math.pi * net.fc_hz
    v1 = (2 / math.pi) * b.vdd_v * math.sin(math.pi * b.duty / 2)
    p_hand = (w * code * net.c_unit_f * v1) ** 2 * net.r_x_ohm
    ratio = r["p_out_w"] / p_hand
    assert 0.5 < ratio < 1.0, f"P_out {r['p_out_w']:.4e} W vs hand {p_hand:.4e} W"


def test_one_failed_run_fails_the_step(sim_build, monkeypatch, step_run):
    """One run failing while the other passes: the step fails and names it.
    No ngspice: the passing run returns the step fixture's result."""
    canned = _runs(step_run)[4]
    monkeypatch.setattr(run_mod, "plan", _small_plan(run_mod.plan, [2, 4], ["slow"]))

    def planted(b, run_dir, timeout_s):
        if b.name == "schematic_slow_c2":
            raise FlowError("planted failure of one run")
        return dict(canned, corner=b.corner_name)

    # the pool forks after these patches, so its workers see them
    monkeypatch.setattr(run_mod, "simulate", planted)
    rc = run_mod.step("slice4", kinds=("schematic",))
    assert rc == 1
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False
    assert [f["run"] for f in report["failures"]] == ["schematic_slow_c2"]
    assert report["runs_done"] == report["runs_planned"] - 1 == 1
    assert not (sim_build / "sim" / "results.json").exists()
    partial = json.loads((sim_build / "sim" / "results.partial.json").read_text())
    assert len(partial["runs"]) == report["runs_done"]


def test_timeout_fails_the_step(sim_build, monkeypatch):
    orig = run_mod._bench_params

    def tiny(params):
        bp = orig(params)
        bp["timeout_s"] = 0.01
        return bp

    monkeypatch.setattr(run_mod, "_bench_params", tiny)
    monkeypatch.setattr(run_mod, "plan", _small_plan(run_mod.plan, [0, 4], ["typical"]))
    rc = run_mod.step("slice4", kinds=("schematic",))
    assert rc == 1
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False and len(report["failures"]) == 2
    assert all("time-out" in f["error"] for f in report["failures"])
    assert not (sim_build / "sim" / "results.json").exists()


def test_cli_exit_codes(sim_build, capsys):
    (sim_build / f"{TOP}.spice").unlink()
    assert run_mod.main(["--design", "slice4", "--schematic-only"]) == 2
    assert "FAILED" in capsys.readouterr().err


@pytest.mark.parametrize("env,runs,want", [(None, 1, 1), (None, 10 ** 6, None), ("2", 30, 2),
                                           ("1", 30, 1)])
def test_worker_count(monkeypatch, env, runs, want):
    import os
    if env is None:
        monkeypatch.delenv("ASTER_SIM_JOBS", raising=False)
    else:
        monkeypatch.setenv("ASTER_SIM_JOBS", env)
    got = run_mod.jobs_for(runs)
    # the cores this process may use (taskset, CI on 2 cores), as nproc counts
    nproc = int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)
    assert got == (min(nproc, runs) if want is None else want)


def test_worker_count_follows_the_affinity_set(monkeypatch):
    """On a machine with more cores than this process may use (taskset -c 0,1
    as in the 2-core CI check), the workers are the allowed cores."""
    import os
    monkeypatch.delenv("ASTER_SIM_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert run_mod.jobs_for(30) == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4, 5, 6, 7})
    assert run_mod.jobs_for(30) == 8
    assert run_mod.jobs_for(3) == 3


@pytest.mark.parametrize("env", ["0", "-1", "two"])
def test_bad_worker_count_raises(monkeypatch, env):
    monkeypatch.setenv("ASTER_SIM_JOBS", env)
    with pytest.raises(FlowError, match="ASTER_SIM_JOBS"):
        run_mod.jobs_for(4)


def test_step_without_extraction_fails(sim_build):
    with pytest.raises(FlowError, match="extraction report"):
        run_mod.step("slice4")
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False
    assert not (sim_build / "sim" / "results.json").exists()


@pytest.mark.parametrize("doc,msg", [
    ({"step": "pex", "passed": False, "netlist": "x.spice"}, "did not pass"),
    ({"step": "pex", "passed": True}, "no \"netlist\""),
    ({"step": "pex", "passed": True, "netlist": "gone.spice"}, "missing"),
    (None, "unreadable"),
])
def test_bad_extraction_report_fails(sim_build, doc, msg):
    pex = sim_build / "pex"
    pex.mkdir()
    (pex / "report.json").write_text("{garbled" if doc is None else json.dumps(doc))
    with pytest.raises(FlowError, match=msg):
        run_mod.step("slice4")


def test_missing_schematic_netlist_fails(sim_build):
    (sim_build / f"{TOP}.spice").unlink()
    with pytest.raises(FlowError, match="schematic netlist missing"):
        run_mod.step("slice4", kinds=("schematic",))
    assert json.loads((sim_build / "sim" / "report.json").read_text())["passed"] is False


def test_garbled_schematic_netlist_fails(sim_build):
    p = sim_build / f"{TOP}.spice"
    p.write_text(p.read_text().replace(".subckt", "*subckt").replace(".SUBCKT", "*SUBCKT"))
    with pytest.raises(FlowError, match="no .subckt"):
        run_mod.step("slice4", kinds=("schematic",))


def _edit_manifest(build: Path, edit) -> None:
    p = build / f"{TOP}.json"
    man = json.loads(p.read_text())
    edit(man)
    p.write_text(json.dumps(man))


@pytest.mark.parametrize("edit,msg", [
    (lambda m: m.update(cells_per_side=N + 1), "cells_per_side"),
    (lambda m: m.pop("bench_roles"), "no \"bench_roles\""),
    (lambda m: m.update(bench_roles="TOP_P TOP_N VDD VDRV"), "bench_roles garbled"),
    (lambda m: m["bench_roles"].pop("driver_rail"), "bench_roles garbled"),
    (lambda m: m["bench_roles"]["phases"]["N"].update(php="PHP_P"), "more than one role"),
    (lambda m: m["bench_roles"].update(code_bits=["B0", "B1"]), "without a role \\['B2'\\]"),
    # a role naming a port the manifest does not have, and a port without a role
    (lambda m: m["bench_roles"]["probes"]["N"][0].update(gp="GP_N1"), "ports missing \\['GP_N1'\\]"),
    # garbled probe lists: empty, a name twice, a probe without its gp
    (lambda m: m["bench_roles"]["probes"].update(P=[]), "probes.P is \\[\\], not a non-empty list"),
    (lambda m: m["bench_roles"]["probes"]["N"].append({"name": "cell0", "gp": "GP_N1", "gn": "GN_N1", "cell": 1}),
     "probes.N names probe\\(s\\) \\['cell0'\\] more than once"),
    (lambda m: m["bench_roles"]["probes"]["P"][0].pop("gp"), "probes.P\\[0\\] has keys \\['cell', 'gn', 'name'\\]"),
    # the former shape (one map a side) is refused, not read
    (lambda m: m["bench_roles"]["probes"].update(N={"gp": "GP_N0", "gn": "GN_N0"}), "probes.N is .*not a non-empty list"),
    (lambda m: m["ports"].append({"name": "SUB", "direction": "inout", "use": "ground"}),
     "without a role \\['SUB'\\]"),
])
def test_missing_or_garbled_manifest_roles_fail(sim_build, edit, msg):
    _edit_manifest(sim_build, edit)
    with pytest.raises(FlowError, match=msg):
        run_mod.step("slice4", kinds=("schematic",))
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False and not (sim_build / "sim" / "results.json").exists()


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_a_role_port_the_netlist_lacks_fails(sim_build, kind):
    """GN_N0 (a probe of bench_roles, a port of the manifest) dropped from the
    top .subckt header of one netlist."""
    net = sim_build / f"{TOP}.spice" if kind == "schematic" else _fake_extraction(sim_build)
    text = net.read_text()
    head = next(ln for ln in text.splitlines() if ln.lower().startswith(f".subckt {TOP.lower()} "))
    net.write_text(text.replace(head, head.replace(" GN_N0", "")))
    with pytest.raises(FlowError, match=f"{kind} netlist .*missing \\['GN_N0'\\]"):
        run_mod.step("slice4", kinds=(kind,))
    assert json.loads((sim_build / "sim" / "report.json").read_text())["passed"] is False


# ---------------------------------------------------------------- measuring

def test_measure_the_long_runs_waves_again(long_run):
    """measure() of the kept waves gives the run's own figures (so the tests
    below, which damage copies, start from a file that measures)."""
    b = long_run["bench"]
    again = run_mod.measure_file(b, long_run["dir"] / deck_mod.WAVES_FILE)
    for k, v in again.items():
        assert v == long_run["result"][k], k


def _copy_waves(long_run, tmp_path) -> Path:
    p = tmp_path / deck_mod.WAVES_FILE
    shutil.copy(long_run["dir"] / deck_mod.WAVES_FILE, p)
    return p


def _column(name: str) -> int:
    return (["time"] + deck_mod.vectors(_bench().roles)).index(name)


def _drop_column(text: str, k: int) -> str:
    return "\n".join(" ".join(x for j, x in enumerate(ln.split()) if j != k)
                     for ln in text.splitlines()) + "\n"


@pytest.mark.parametrize("damage,msg", [
    (lambda s: "", "empty"),
    (lambda s: s.replace("v(u_p)", "v(x)", 1), "header"),
    (lambda s: _drop_column(s, _column("i(vdrive)")), "header"),
    (lambda s: _drop_column(s, _column("v(gn_n_cell0)")), "header"),
    (lambda s: _drop_column(s, _column("i(vitop_p)")), "header"),
    (lambda s: "\n".join(s.splitlines()[:2]) + "\n", "data rows"),
    (lambda s: s.replace("\n", " junk\n", 30).replace(" junk\n", "\n", 29), "fields"),
])
def test_broken_vectors_raise(long_run, tmp_path, damage, msg):
    """A copy of the long run's vector file, damaged: measuring it fails."""
    p = _copy_waves(long_run, tmp_path)
    p.write_text(damage(p.read_text()))
    with pytest.raises(FlowError, match=msg):
        run_mod.measure_file(long_run["short"], p)


def test_a_missing_vector_file_raises(long_run, tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        run_mod.measure_file(long_run["short"], tmp_path / deck_mod.WAVES_FILE)


def test_a_nan_in_a_vector_raises(long_run, tmp_path):
    p = _copy_waves(long_run, tmp_path)
    lines = p.read_text().splitlines()
    toks = lines[20].split()
    toks[_column("i(vdrive)")] = "nan"
    lines[20] = " ".join(toks)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowError, match="non-finite"):
        run_mod.measure_file(long_run["short"], p)


@pytest.mark.parametrize("name", ["i(vdrive)", "v(vdrv)", "i(vrail)", "v(u_n)", "v(gp_p_cell0)", "v(phnb_n)",
                                  "i(vitop_p)", "i(vitop_n)"])
def test_a_vector_missing_from_the_waves_raises(long_run, name):
    w = dict(long_run["waves"])
    w.pop(name)
    with pytest.raises(FlowError, match=re.escape(f"vector {name} missing")):
        run_mod.measure(long_run["short"], w)


@pytest.mark.parametrize("name", ["v(gp_p_cell0)", "v(gn_n_cell0)"])
def test_a_probe_that_does_not_switch_raises(long_run, name):
    """Code 4 enables cell 0: a switch gate held still is a failed run, not a
    missing gap."""
    w = dict(long_run["waves"])
    w[name] = np.full_like(w[name], long_run["bench"].vdrv_v)
    with pytest.raises(FlowError, match="no switching edges"):
        run_mod.measure(long_run["short"], w)


def test_a_probe_switching_at_code_zero_raises(long_run):
    """At code 0 every cell is idle: probes that switch (here the code-4
    waves measured as if code 0) fail the run."""
    with pytest.raises(FlowError, match="code 0: probe P.cell0 \\(cell 0, idle\\) \\(GP, GN\\)"):
        run_mod.measure(dataclasses.replace(long_run["short"], code=0), long_run["waves"])


def _with_probe_cells(b, cells: dict[str, int]):
    """The bench with its probes moved to other places in the thermometer
    order (side -> cell), the waves unchanged."""
    probes = tuple(tuple(dataclasses.replace(p, cell=cells[s]) for p in side)
                   for s, side in zip(deck_mod.SIDES, b.roles.probes))
    return dataclasses.replace(b, roles=dataclasses.replace(b.roles, probes=probes))


def test_a_probe_of_an_idle_cell_that_switches_raises(long_run):
    """At code 4 a cell at place 4 is idle: its probe switching (the code-4
    waves of cell 0, placed at 4) fails the run; at place 3 it is enabled."""
    b = _with_probe_cells(long_run["short"], {"P": 4, "N": 3})
    with pytest.raises(FlowError, match="code 4: probe P.cell0 \\(cell 4, idle\\)"):
        run_mod.measure(b, long_run["waves"])
    r = run_mod.measure(_with_probe_cells(long_run["short"], {"P": 3, "N": 3}), long_run["waves"])
    assert r["probes_idle"] == [] and set(r["probe_gaps"]) == {"P.cell0", "N.cell0"}


def test_an_idle_probe_held_static_is_left_out_of_the_gaps(long_run):
    """A probe whose cell the code leaves idle, its gates held high, is
    listed as idle and not in probe_gaps; the gaps are the other side's."""
    b = _with_probe_cells(long_run["short"], {"P": 4, "N": 0})
    w = dict(long_run["waves"])
    for n in ("v(gp_p_cell0)", "v(gn_p_cell0)"):
        w[n] = np.full_like(w[n], b.vdrv_v)
    r = run_mod.measure(b, w)
    assert r["probes_idle"] == ["P.cell0"] and list(r["probe_gaps"]) == ["N.cell0"]
    g = r["probe_gaps"]["N.cell0"]
    assert r["gap_s"] == min(g.values())
    # every probe idle at a code above 0: no gap can be measured, the run fails
    b = _with_probe_cells(long_run["short"], {"P": 4, "N": 4})
    for n in ("v(gp_n_cell0)", "v(gn_n_cell0)"):
        w[n] = np.full_like(w[n], b.vdrv_v)
    with pytest.raises(FlowError, match="no probed cell is enabled"):
        run_mod.measure(b, w)


def test_gap_is_least_over_sides(long_run):
    """The nMOS gate of one side delayed: its nMOS-off -> pMOS-on gap
    shrinks and its pMOS-off -> nMOS-on gap grows; the reported gaps are
    the least over both sides, in either order."""
    b = long_run["short"]
    w = long_run["waves"]
    r = run_mod.measure(b, w)
    per_side = {s: dft.dead_times(w["time"], w[f"v(gp_{s}_cell0)"], w[f"v(gn_{s}_cell0)"], b.vdrv_v / 2,
                                  b.t_start_s, b.t_stop_s) for s in "pn"}
    assert r["probe_gaps"] == {f"{s.upper()}.cell0": {"gap_n_off_p_on_s": g[0], "gap_p_off_n_on_s": g[1]}
                               for s, g in per_side.items()}
    assert r["gap_n_off_p_on_s"] == min(g[0] for g in per_side.values())
    assert r["gap_p_off_n_on_s"] == min(g[1] for g in per_side.values())
    shift = 5e-12
    for late in "pn":
        w2 = dict(w)
        w2[f"v(gn_{late}_cell0)"] = np.interp(w["time"] - shift, w["time"], w[f"v(gn_{late}_cell0)"])
        r2 = run_mod.measure(b, w2)
        other = per_side["n" if late == "p" else "p"]
        assert r2["gap_n_off_p_on_s"] == pytest.approx(
            min(per_side[late][0] - shift, other[0]), abs=0.2e-12)
        assert r2["gap_p_off_n_on_s"] == pytest.approx(
            min(per_side[late][1] + shift, other[1]), abs=0.2e-12)
        assert r2["gap_s"] == min(r2["gap_n_off_p_on_s"], r2["gap_p_off_n_on_s"])


def test_error_in_log_raises(long_run):
    log = long_run["log"]
    assert run_mod.check_log(log) == long_run["result"]["warnings"]
    planted = log.replace("ASTER_BENCH_DONE", "Error: planted in the log\nASTER_BENCH_DONE", 1)
    with pytest.raises(FlowError, match="Error: planted"):
        run_mod.check_log(planted)


def test_missing_completion_mark_raises(long_run):
    with pytest.raises(FlowError, match="completion mark"):
        run_mod.check_log(long_run["log"].replace("ASTER_BENCH_DONE", ""))


# ---------------------------------------------------------------- cross-checks

def _meas(log: str, name: str) -> float:
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert m, f"meas {name} not in the log"
    return float(m.group(1))


def _fourier(log: str, label: str) -> tuple[float, float]:
    m = re.search(r"Fourier analysis for " + re.escape(label) + r":.*?\n\s*1\s+(\S+)\s+(\S+)\s+(\S+)",
                  log, re.S)
    assert m, "fourier table not in the log"
    return float(m.group(2)), float(m.group(3))


def test_dft_against_ngspice_fourier(long_run):
    """(a) on the long run (code 4, typical)."""
    b, r, log, w = long_run["bench"], long_run["result"], long_run["log"], long_run["waves"]
    mag, ph_deg = _fourier(log, "v(u_p,u_n)")
    # ngspice's fourier covers the last period only and reports the phase of
    # a sine referred to that period's start (a whole number of periods from
    # t = 0): a cosine phase is the sine phase minus 90 degrees.
    u = w["v(u_p)"] - w["v(u_n)"]
    last = dft.fundamental(w["time"], u, b.network.fc_hz, b.t_stop_s - b.period_s, 1)
    assert abs(last) == pytest.approx(mag, rel=0.01)
    d_ph = (math.degrees(math.atan2(last.imag, last.real)) - (ph_deg - 90.0) + 180) % 360 - 180
    assert abs(d_ph) < 1.0
    # the run's own figure (its take window) against ngspice's
    assert r["u_out_amp_v"] == pytest.approx(mag, rel=0.01)
    assert r["p_out_w"] == pytest.approx(mag ** 2 / (2 * b.network.r_load_ohm), rel=0.02)


def test_rail_powers_against_ngspice_meas(long_run):
    """(b) P_s and P_drv against ngspice's own figures for -v*i of each
    source, over the short and the long window of the same run:

    - the energy: ngspice's running integral integ(-v*i) read with
      `meas ... find ... at=` at the window's ends, over the window's
      length; it differs from the bench's window_mean only in how the two
      partial time steps at the ends are split (rel 1e-4);
    - `meas tran avg`: ngspice integrates over the time points inside the
      window and divides by their span, leaving the partial steps at both
      ends out (up to 2 ps of 909 ps, where the current spikes): within 1 %.
    """
    log, w = long_run["log"], long_run["waves"]
    for tag, b in (("short", long_run["short"]), ("long", long_run["bench"])):
        r = run_mod.measure(b, w)
        span = b.t_stop_s - b.t_start_s
        for key, p, e in (("p_s_w", "psw", "esw"), ("p_drv_w", "pdrv", "edrv")):
            energy = _meas(log, f"{e}_{tag}_b") - _meas(log, f"{e}_{tag}_a")
            assert r[key] == pytest.approx(energy / span, rel=1e-4), (tag, key)
            assert r[key] == pytest.approx(_meas(log, f"{p}_{tag}"), rel=0.01), (tag, key)
        assert r["p_drv_w"] > 0.1 * r["p_s_w"]          # a real driver load, not a stray current


def test_gaps_against_ngspice_trig_targ(long_run):
    """(c) each dead time from ngspice's TRIG/TARG on the same run; the
    least over the pairs inside the window against the bench's gaps."""
    b, log = long_run["short"], long_run["log"]
    r = run_mod.measure(b, long_run["waves"])
    got: dict[tuple[str, str], list[float]] = {}
    for name, (side, what, d) in long_run["names"].items():
        m = re.search(rf"^{name}\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)", log, re.M)
        assert m, f"meas {name} not in the log"
        val, targ, trig = (float(x) for x in m.groups())
        if b.t_start_s <= trig <= b.t_stop_s and b.t_start_s <= targ <= b.t_stop_s:
            got.setdefault((what, d), []).append(val)
    assert all(len(got[(what, d)]) >= 2 for what in ("gate", "in") for d in ("np", "pn"))
    assert r["gap_n_off_p_on_s"] == pytest.approx(min(got[("gate", "np")]), abs=1e-15)
    assert r["gap_p_off_n_on_s"] == pytest.approx(min(got[("gate", "pn")]), abs=1e-15)
    assert r["gap_s"] == pytest.approx(min(got[("gate", "np")] + got[("gate", "pn")]), abs=1e-15)
    assert r["gap_in_s"] == pytest.approx(min(got[("in", "np")] + got[("in", "pn")]), abs=1e-15)
    assert r["gap_in_s"] == pytest.approx(GAP_IN, abs=1e-15)


def test_short_bench_agrees_with_long(long_run, step_run):
    """(e) the parameter file's window (skip 6, take 2) against skip 20,
    take 4 on the long run; and the long run's first window against the
    step's own short run (same deck but its stop time)."""
    w = long_run["waves"]
    a = run_mod.measure(long_run["short"], w)
    z = long_run["result"]
    assert a["p_out_dbm"] == pytest.approx(z["p_out_dbm"], abs=0.05)
    assert a["p_s_w"] == pytest.approx(z["p_s_w"], rel=0.01)
    assert a["de"] == pytest.approx(z["de"], rel=0.01)
    assert a["p_drv_w"] == pytest.approx(z["p_drv_w"], rel=0.01)
    assert a["gap_s"] == pytest.approx(z["gap_s"], abs=0.5e-12)
    s = _runs(step_run)[N]
    for k in ("p_out_w", "p_s_w", "p_drv_w", "gap_s", "gap_in_s"):
        assert a[k] == pytest.approx(s[k], rel=1e-3), k


# ---------------------------------------------------------------- probes

def _two_probe_roles(order: tuple[str, str]) -> deck_mod.Roles:
    """The contract's near and far probes a side (tests/cases/bench/
    pa64_roles.json), listed in `order` on both sides, both placed at cell 0
    so that the slice's code-4 waves (which every probe here reads) come
    from an enabled cell."""
    doc = json.loads(json.dumps(PA64_ROLES))
    for s in "PN":
        by = {p["name"]: dict(p, cell=0) for p in doc["probes"][s]}
        doc["probes"][s] = [by[n] for n in order]
    return deck_mod.parse_roles(doc)


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
@pytest.mark.parametrize("short", ["P.near", "P.far", "N.near", "N.far"])
def test_the_one_short_probe_gives_gap_s_in_either_order(long_run, order, short):
    """Two probes a side, every one the long run's cell-0 gates of its side,
    but one probe's nMOS gate delayed: its nMOS-off -> pMOS-on gap shrinks
    to 5 ps below every other gap of the run and becomes the run's
    gap_n_off_p_on_s and gap_s, whichever order the probes are listed in;
    every other probe keeps cell 0's gaps."""
    b = dataclasses.replace(long_run["short"], roles=_two_probe_roles(order))
    w = dict(long_run["waves"])
    base = run_mod.measure(long_run["short"], w)
    side, name = short.split(".")
    shift = base["probe_gaps"][f"{side}.cell0"]["gap_n_off_p_on_s"] - base["gap_s"] + 5e-12
    for s in "pn":
        for n in ("near", "far"):
            for g in ("gp", "gn"):
                w[f"v({g}_{s}_{n})"] = w[f"v({g}_{s}_cell0)"]
    key = f"v(gn_{side.lower()}_{name})"
    w[key] = np.interp(w["time"] - shift, w["time"], w[key])
    r = run_mod.measure(b, w)
    assert list(r["probe_gaps"]) == [f"{s}.{n}" for s in "PN" for n in order]
    g_short = r["probe_gaps"][short]
    cell0 = base["probe_gaps"][f"{side}.cell0"]
    assert g_short["gap_n_off_p_on_s"] == pytest.approx(cell0["gap_n_off_p_on_s"] - shift, abs=0.2e-12)
    for k, g in r["probe_gaps"].items():
        if k != short:
            assert g == base["probe_gaps"][f"{k[0]}.cell0"], k
    assert r["gap_n_off_p_on_s"] == g_short["gap_n_off_p_on_s"]
    assert r["gap_s"] == g_short["gap_n_off_p_on_s"] == pytest.approx(base["gap_s"] - 5e-12, abs=0.2e-12)
    assert r["gap_p_off_n_on_s"] == min(g["gap_p_off_n_on_s"] for g in r["probe_gaps"].values())
    assert run_mod.least_probe(r) == short
    # everything but the gaps is the one-probe run's
    for k in ("p_out_w", "p_s_w", "p_drv_w", "gap_in_s") + CURRENTS:
        assert r[k] == base[k], k


def test_code_zero_holds_every_probe_high(long_run):
    """At code 0 every probe must stay high: one probe of two (N.far here)
    switching fails the run and is named; all of them held high give null
    gaps for each."""
    b = dataclasses.replace(long_run["short"], roles=_two_probe_roles(("near", "far")), code=0)
    w = dict(long_run["waves"])
    high = np.full_like(w["time"], b.vdrv_v)
    for s in "pn":
        for name in ("near", "far"):
            w[f"v(gp_{s}_{name})"] = w[f"v(gn_{s}_{name})"] = high
    r = run_mod.measure(b, w)
    assert r["gap_s"] is None and all(v is None for g in r["probe_gaps"].values() for v in g.values())
    assert len(r["probe_gaps"]) == 4
    w["v(gn_n_far)"] = w["v(gn_n_cell0)"]
    with pytest.raises(FlowError, match="code 0: probe N.far \\(cell 0, idle\\) \\(GN\\)"):
        run_mod.measure(b, w)


# ---------------------------------------------------------------- currents

def test_currents_against_ngspice_meas(long_run):
    """(f) each current against ngspice's `meas tran avg|max|min|rms` of the
    same vector over the same window (short and long): the means as P_s is
    held there (1 %: meas leaves the partial end steps out), the peaks and
    RMS within 1 %; and the power into the network, -(v(out)*i_top) summed
    over the sides, between P_out and P_s."""
    log, w = long_run["log"], long_run["waves"]
    for tag, b in (("short", long_run["short"]), ("long", long_run["bench"])):
        r = run_mod.measure(b, w)
        for v, avg_k, peak_k in (("isw", "i_sw_avg_a", "i_sw_peak_a"), ("idrv", "i_drv_avg_a", "i_drv_peak_a")):
            assert r[avg_k] == pytest.approx(_meas(log, f"{v}_avg_{tag}"), rel=0.01), (tag, avg_k)
            peak = max(_meas(log, f"{v}_max_{tag}"), -_meas(log, f"{v}_min_{tag}"))
            assert r[peak_k] == pytest.approx(peak, rel=0.01), (tag, peak_k)
        for s in "PN":
            v = f"itop{s.lower()}"
            assert r["i_top_rms_a"][s] == pytest.approx(_meas(log, f"{v}_rms_{tag}"), rel=0.01), (tag, s)
            peak = max(_meas(log, f"{v}_max_{tag}"), -_meas(log, f"{v}_min_{tag}"))
            assert r["i_top_peak_a"][s] == pytest.approx(peak, rel=0.01), (tag, s)
            # an AC current: its mean is small against its RMS
            assert abs(_meas(log, f"{v}_avg_{tag}")) < 0.05 * r["i_top_rms_a"][s]
        p_net = _meas(log, f"pnet_{tag}")
        assert r["p_out_w"] < p_net < r["p_s_w"], (tag, r["p_out_w"], p_net, r["p_s_w"])
        # the two sides carry the same current, half a period apart
        assert r["i_top_rms_a"]["P"] == pytest.approx(r["i_top_rms_a"]["N"], rel=0.02)
        assert r["i_sw_avg_a"] * b.vdd_v == pytest.approx(r["p_s_w"], rel=1e-9)


def _synthetic_waves(b: deck_mod.Bench) -> dict:
    """Piecewise-constant currents over 8 periods (each step a pair of equal
    time points, so the trapezoid rule is exact), in ngspice's sign
    convention, with a large spike in period 2 (outside the window) that no
    figure may see. Within each period, from 0.05 T:

      switch rail drawn   0.9 A for 0.1 T, -0.3 A for 0.1 T, 0.1 A for 0.8 T
      driver rail drawn   0.05 A for 0.2 T, 0 for 0.8 T
      output port P       +0.6 A for 0.5 T, -0.6 A for 0.5 T
      output port N       -0.9 A for 0.25 T, +0.3 A for 0.75 T
    """
    T = b.period_s
    pattern = {  # (fraction of the period, value) in order, from 0.05 T
        "sw": [(0.1, 0.9), (0.1, -0.3), (0.8, 0.1)],
        "drv": [(0.2, 0.05), (0.8, 0.0)],
        "P": [(0.5, 0.6), (0.5, -0.6)],
        "N": [(0.25, -0.9), (0.75, 0.3)],
    }
    edges = sorted({round(0.05 + sum(f for f, _ in pat[:j]), 12) % 1.0
                    for pat in pattern.values() for j in range(len(pat))} | {0.0, 0.33, 0.37})
    n_per = b.skip_periods + b.take_periods + 1
    times = [k * T + e * T for k in range(n_per) for e in edges]

    def value(name: str, t: float) -> float:
        x = (t / T - 0.05) % 1.0
        acc = 0.0
        for f, v in pattern[name]:
            if x < acc + f - 1e-9:
                return v
            acc += f
        return pattern[name][-1][1]

    t_out, cols = [], {k: [] for k in pattern}
    for j, t in enumerate(times):
        # a step at t: the value before it, then the value after it
        for tt, side in ((t, -1), (t, +1)) if j else ((t, +1),):
            t_out.append(tt)
            for k in pattern:
                cols[k].append(value(k, tt + side * 1e-6 * T))
    t_arr = np.array(t_out)
    spike = (t_arr > 2.3 * T) & (t_arr < 2.4 * T)           # period 2: outside the window
    for k in cols:
        cols[k] = np.where(spike, 5.0, np.array(cols[k]))
    return {"time": t_arr,
            f"i({deck_mod.SWITCH_SOURCE.lower()})": -cols["sw"],     # drawn = -i(source)
            f"i({deck_mod.DRIVER_SOURCE.lower()})": -cols["drv"],
            f"i({deck_mod.OUTPUT_SOURCES['P'].lower()})": cols["P"],  # into the port
            f"i({deck_mod.OUTPUT_SOURCES['N'].lower()})": cols["N"]}


def test_currents_against_closed_form_values_on_synthetic_waves():
    """Mean, greatest magnitude and RMS of piecewise-constant currents
    (_synthetic_waves), in closed form over the bench's window of two whole
    periods:

      i_sw_avg_a   = 0.1*0.9 + 0.1*(-0.3) + 0.8*0.1 = 0.14 A, peak 0.9 A
      i_drv_avg_a  = 0.2*0.05 = 0.01 A, peak 0.05 A
      i_top P      RMS 0.6 A, peak 0.6 A
      i_top N      RMS sqrt(0.25*0.81 + 0.75*0.09) = sqrt(0.27) A, peak 0.9 A

    The spike of 5 A in period 2 lies before the window and is not seen; a
    sign error on either rail or a swapped side would show."""
    b = _bench()
    assert b.t_start_s > 2.4 * b.period_s
    w = _synthetic_waves(b)
    r = run_mod.measure_currents(b, w)
    assert r["i_sw_avg_a"] == pytest.approx(0.14, rel=1e-9)
    assert r["i_sw_peak_a"] == pytest.approx(0.9, rel=1e-12)
    assert r["i_drv_avg_a"] == pytest.approx(0.01, rel=1e-9)
    assert r["i_drv_peak_a"] == pytest.approx(0.05, rel=1e-12)
    assert r["i_top_rms_a"] == {"P": pytest.approx(0.6, rel=1e-9), "N": pytest.approx(math.sqrt(0.27), rel=1e-9)}
    assert r["i_top_peak_a"] == {"P": pytest.approx(0.6, rel=1e-12), "N": pytest.approx(0.9, rel=1e-12)}
    # over a window that holds the spike, the peaks see it
    b2 = dataclasses.replace(b, skip_periods=2, take_periods=2)
    r2 = run_mod.measure_currents(b2, w)
    assert r2["i_sw_peak_a"] == r2["i_drv_peak_a"] == r2["i_top_peak_a"]["N"] == pytest.approx(5.0)


def test_a_window_the_run_does_not_cover_raises():
    b = _bench()
    w = _synthetic_waves(b)
    short = {k: v[w["time"] < b.t_stop_s - 0.1 * b.period_s] for k, v in w.items()}
    with pytest.raises(FlowError, match="not covered"):
        run_mod.measure_currents(b, short)


# ------------------------------------------------------------ [bench] corners

def _bench_table(**extra) -> dict:
    b = {"duty": 0.8, "skip_periods": 6, "take_periods": 2, "tstep_ps": 2.0, "codes": [0, 64],
         "run_timeout_s": 60.0}
    b.update(extra)
    return {"bench": b}


def test_bench_corners_default_to_every_corner_of_the_specification():
    assert run_mod._bench_params(_bench_table())["corners"] is None
    assert run_mod._bench_params(_bench_table(corners=["typical"]))["corners"] == ["typical"]


@pytest.mark.parametrize("bad", [[], "typical", ["typical", "typical"], [1]])
def test_bench_corners_garbled_fail(bad):
    with pytest.raises(FlowError, match="corners"):
        run_mod._bench_params(_bench_table(corners=bad))


def test_results_name_the_run_that_made_them():
    mb = run_mod.made_by("pa64")
    assert mb["command"] == "python -m aster sim --design pa64"
    assert re.fullmatch(r"[0-9a-f]{7,40}", mb["commit"]), mb
    assert mb["uncommitted_changes"] in (True, False)
    assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", mb["utc"])
