"""The sim step on the generator's slice, with independent cross-checks.

Runs ngspice (about 0.6 s a run). Every test works on a copy of the
generated build in tmp_path (ASTER_BUILD), with at most 2 workers.

Cross-checks:
(a) ngspice's own `fourier` of u+ - u- against aster.bench.dft;
(b) ngspice's `meas tran avg` of the rail power against P_s;
(c) P_out against a hand analysis of the ideal lossless SCPA with this
    network (derivation in test_p_out_against_hand_analysis);
(e) the short bench against a long one (skip 20, take 4 periods).
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from aster import spec
from aster.bench import dft
from aster.bench import run as run_mod
from aster.bench.waves import read_wrdata
from aster.bench import deck as deck_mod
from aster.paths import FlowError, load_params

PARAMS = load_params("slice4")
TOP = PARAMS["design"]["name"]
N = PARAMS["array"]["cells_per_side"]
RESULT_KEYS = {"netlist", "corner", "code", "p_out_w", "p_out_dbm", "p_s_w", "de", "periods",
               "tstep_s", "vdd_v"}


@pytest.fixture
def sim_build(built_design, tmp_path, monkeypatch) -> Path:
    """A copy of the generated views under tmp_path; the step writes there."""
    d = tmp_path / "slice4"
    d.mkdir()
    for f in Path(built_design).iterdir():
        if f.suffix in (".spice", ".json"):
            shutil.copy(f, d / f.name)
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path))
    monkeypatch.setenv("ASTER_SIM_JOBS", "2")
    return d


def _one(code=N, corner="typical", kind="schematic", **over):
    b = run_mod.plan("slice4", (kind,), codes=[code], corners=[corner])[0]
    return dataclasses.replace(b, **over) if over else b


def _fake_extraction(sim_build: Path, reorder=True) -> Path:
    """An 'extracted' netlist: the schematic one with the top header's ports reversed."""
    text = (sim_build / f"{TOP}.spice").read_text()
    ports = deck_mod.subckt_ports(text, TOP)
    lines = text.splitlines()
    out, skip = [], False
    for ln in lines:
        toks = ln.split()
        if skip and ln.startswith("+"):
            continue
        skip = False
        if len(toks) > 1 and toks[0].lower() == ".subckt" and toks[1] == TOP:
            new = list(reversed(ports)) if reorder else ports
            out.append(f".subckt {TOP} " + " ".join(new))
            skip = True
            continue
        out.append(ln)
    pex = sim_build / "pex"
    pex.mkdir(exist_ok=True)
    net = pex / f"{TOP}_extracted.spice"
    net.write_text("\n".join(out) + "\n")
    (pex / "report.json").write_text(json.dumps({"step": "pex", "passed": True, "netlist": str(net)}))
    return net


# ---------------------------------------------------------------- the step

def test_schematic_step(sim_build, capsys):
    rc = run_mod.step("slice4", kinds=("schematic",))
    out = capsys.readouterr().out
    assert rc == 0, out
    sim = sim_build / "sim"
    report = json.loads((sim / "report.json").read_text())
    assert report["step"] == "sim" and report["passed"] is True
    res = json.loads((sim / "results.json").read_text())
    assert res["design"] == "slice4"
    corners = list(spec.corners())
    codes = PARAMS["bench"]["codes"]
    assert len(res["runs"]) == len(corners) * len(codes) == report["runs_done"]
    seen = {(r["netlist"], r["corner"], r["code"]) for r in res["runs"]}
    assert seen == {("schematic", c, k) for c in corners for k in codes}
    T = 1 / PARAMS["bench"]["fc_hz"]
    for r in res["runs"]:
        assert RESULT_KEYS <= set(r)
        assert r["vdd_v"] == spec.switch_rail_v()
        assert r["periods"] == PARAMS["bench"]["take_periods"]
        assert math.isfinite(r["p_out_w"]) and math.isfinite(r["p_s_w"])
        assert (sim / f"schematic_{r['corner']}_c{r['code']}" / "bench.cir").is_file()
        if r["code"] > 0:
            assert r["p_s_w"] > 0 and 0 < r["de"] < 1
            assert r["p_out_dbm"] == pytest.approx(10 * math.log10(r["p_out_w"] / 1e-3))
            assert r["de"] == pytest.approx(r["p_out_w"] / r["p_s_w"])
            # the measured dead time is the drive's (1-D)T/2
            assert r["gap_s"] == pytest.approx((1 - PARAMS["bench"]["duty"]) * T / 2, abs=0.5e-12)
    # the printed table names every run
    assert out.count("schematic ") >= len(res["runs"])
    assert "PASSED" in out


def test_one_failed_run_fails_the_step(sim_build, monkeypatch):
    """A single run failing while the other 14 pass: the step fails and names it."""
    orig = run_mod.simulate

    def planted(b, run_dir, timeout_s):
        if b.name == "schematic_slow_c2":
            raise FlowError("planted failure of one run")
        return orig(b, run_dir, timeout_s)

    # the pool forks after this patch, so its workers see it
    monkeypatch.setattr(run_mod, "simulate", planted)
    rc = run_mod.step("slice4", kinds=("schematic",))
    assert rc == 1
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False
    assert [f["run"] for f in report["failures"]] == ["schematic_slow_c2"]
    assert report["runs_done"] == report["runs_planned"] - 1
    assert not (sim_build / "sim" / "results.json").exists()
    partial = json.loads((sim_build / "sim" / "results.partial.json").read_text())
    assert len(partial["runs"]) == report["runs_done"]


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
    assert got == (min(os.cpu_count(), runs) if want is None else want)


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


def test_extracted_netlist_ports_matched_by_name(sim_build):
    """Reversed header order gives the same figures as the schematic run."""
    _fake_extraction(sim_build)
    a = run_mod.simulate(_one(kind="schematic"), sim_build / "a", 300)
    b = run_mod.simulate(_one(kind="extracted"), sim_build / "b", 300)
    assert b["netlist"] == "extracted"
    assert b["p_out_w"] == pytest.approx(a["p_out_w"], rel=1e-6)
    assert b["p_s_w"] == pytest.approx(a["p_s_w"], rel=1e-6)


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


def test_manifest_mismatch_fails(sim_build):
    p = sim_build / f"{TOP}.json"
    man = json.loads(p.read_text())
    man["cells_per_side"] = N + 1
    p.write_text(json.dumps(man))
    with pytest.raises(FlowError, match="cells_per_side"):
        run_mod.step("slice4", kinds=("schematic",))


def test_timeout_fails_the_step(sim_build, monkeypatch):
    orig = run_mod._bench_params

    def tiny(params):
        bp = orig(params)
        bp["timeout_s"] = 0.01
        return bp

    monkeypatch.setattr(run_mod, "_bench_params", tiny)
    rc = run_mod.step("slice4", kinds=("schematic",))
    assert rc == 1
    report = json.loads((sim_build / "sim" / "report.json").read_text())
    assert report["passed"] is False and report["failures"]
    assert all("time-out" in f["error"] for f in report["failures"])
    assert not (sim_build / "sim" / "results.json").exists()


@pytest.mark.parametrize("script,msg", [
    ("rm -f waves.txt", "unreadable"),
    ("sed -i '20s/^ *[^ ]*  *[^ ]*/ 1e-10 nan/' waves.txt", "non-finite"),
    ("sed -i '1s/v(u_p)/v(x)/' waves.txt", "header"),
    ("sed -i '3,$d' waves.txt", "data rows"),
    ("sed -i '30s/$/ junk/' waves.txt", "fields"),
])
def test_broken_vectors_raise(sim_build, script, msg):
    """The run's vector file damaged after wrdata (a shell script run by ngspice)."""
    sh = sim_build / "damage.sh"
    sh.write_text(script + "\n")
    b = _one(extra_control=(f"shell sh {sh}",))
    with pytest.raises(FlowError, match=msg):
        run_mod.simulate(b, sim_build / "broken", 300)


def test_error_in_log_raises(sim_build):
    b = _one(extra_control=("echo Error: planted in the log",))
    with pytest.raises(FlowError, match="Error: planted"):
        run_mod.simulate(b, sim_build / "broken", 300)


def test_missing_completion_mark_raises():
    with pytest.raises(FlowError, match="completion mark"):
        run_mod.check_log("Circuit: x\nNo. of Data Rows : 10\n")


def test_gap_is_least_over_sides(sim_build):
    """measured_gap takes the smaller side's gap, in both orders."""
    b = _one()
    r = run_mod.simulate(b, sim_build / "g", 300)
    w = read_wrdata(sim_build / "g" / deck_mod.WAVES_FILE, deck_mod.VECTORS)
    shift = 5e-12
    for late, early in (("p", "n"), ("n", "p")):
        w2 = dict(w)
        # delay the nMOS gate of one side: its Up->Down gap grows, Down->Up shrinks
        w2[f"v(gn_{late}0)"] = np.interp(w["time"] - shift, w["time"], w[f"v(gn_{late}0)"])
        g = run_mod.measured_gap(w2, b.vdd_v / 2, b.t_start_s, b.t_stop_s)
        assert g == pytest.approx(r["gap_s"] - shift, abs=0.3e-12)


# ---------------------------------------------------------------- cross-checks

def _fourier(log: str, label: str) -> tuple[float, float]:
    m = re.search(r"Fourier analysis for " + re.escape(label) + r":.*?\n\s*1\s+(\S+)\s+(\S+)\s+(\S+)",
                  log, re.S)
    assert m, "fourier table not in the log"
    return float(m.group(2)), float(m.group(3))


def test_dft_against_ngspice_fourier_and_supply_against_meas(sim_build):
    """(a) and (b) on one real run (typical corner, top code)."""
    b = _one()
    b = dataclasses.replace(b, extra_control=(
        f"fourier {b.network.fc_hz:.9e} v(u_p,u_n)",
        "let psup = -v(vdd)*i(vrail)",
        f"meas tran ps_avg avg psup from={b.t_start_s:.9e} to={b.t_stop_s:.9e}",
    ))
    r = run_mod.simulate(b, sim_build / "x", 300)
    log = (sim_build / "x" / "ngspice.log").read_text()
    mag, ph_deg = _fourier(log, "v(u_p,u_n)")
    # ngspice's fourier covers the last period only and reports the phase of
    # a sine referred to that period's start (a whole number of periods from
    # t = 0): a cosine phase is the sine phase minus 90 degrees.
    w = read_wrdata(sim_build / "x" / deck_mod.WAVES_FILE, deck_mod.VECTORS)
    u = w["v(u_p)"] - w["v(u_n)"]
    last = dft.fundamental(w["time"], u, b.network.fc_hz, b.t_stop_s - b.period_s, 1)
    assert abs(last) == pytest.approx(mag, rel=0.01)
    d_ph = (math.degrees(math.atan2(last.imag, last.real)) - (ph_deg - 90.0) + 180) % 360 - 180
    assert abs(d_ph) < 1.0
    # the step's own figure (take_periods window) against ngspice's
    assert r["u_out_amp_v"] == pytest.approx(mag, rel=0.01)
    assert r["p_out_w"] == pytest.approx(mag ** 2 / (2 * b.network.r_load_ohm), rel=0.02)
    m = re.search(r"^ps_avg\s*=\s*(\S+)", log, re.M)
    assert m, "meas result not in the log"
    assert r["p_s_w"] == pytest.approx(float(m.group(1)), rel=0.01)


@pytest.mark.parametrize("code", [N // 2, N])
def test_p_out_against_hand_analysis(sim_build, code):
    """(c) P_out against the ideal lossless SCPA with this network.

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
    loss (Q), switch on-resistance and drain capacitance, so it gives less;
    0.5 < ratio < 1.0 catches a factor of 2 either way, and a code error
    of n vs n^2 (ratio 0.5 at n = 2) as well.
    """
    b = _one(code=code)
    r = run_mod.simulate(b, sim_build / f"h{code}", 300)
    net = b.network
    w = 2 * math.pi * net.fc_hz
    v1 = (2 / math.pi) * b.vdd_v * math.sin(math.pi * b.duty / 2)
    p_hand = (w * code * net.c_unit_f * v1) ** 2 * net.r_x_ohm
    ratio = r["p_out_w"] / p_hand
    assert 0.5 < ratio < 1.0, f"P_out {r['p_out_w']:.4e} W vs hand {p_hand:.4e} W"


def test_short_bench_agrees_with_long(sim_build):
    """(e) params' skip/take against skip 20, take 4 at the top code."""
    b = _one()
    long_b = dataclasses.replace(b, skip_periods=20, take_periods=4)
    a = run_mod.simulate(b, sim_build / "short", 300)
    z = run_mod.simulate(long_b, sim_build / "long", 300)
    assert a["p_out_dbm"] == pytest.approx(z["p_out_dbm"], abs=0.05)
    assert a["p_s_w"] == pytest.approx(z["p_s_w"], rel=0.01)
    assert a["de"] == pytest.approx(z["de"], rel=0.01)
