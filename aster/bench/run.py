"""The sim step: ngspice benches of the slice over codes x corners x netlists.

    python -m aster sim --design slice4            (schematic and extracted)
    python -m aster.bench.run --design slice4 --schematic-only

Inputs: params/<design>.toml ([design], [unit], [array], [bench]), the
specification's corners (their vin_v is the driver rail) and switch rail
(aster.spec), the generator's build/<design>/<top>.spice and <top>.json
(its `bench_roles` name every port the bench drives or reads), and for
the extracted set the netlist named by build/<design>/pex/report.json
(key "netlist").

A run is run_ngspice (deck, ngspice, log) then measure (figures from the
vector file), every figure over the measured window [t_start, t_stop]:

- P_out, P_s and DE as aster.bench.dft defines them; p_drv_w, the driver
  rail's mean power;
- the gaps at the switch gates of every probe of `bench_roles` (a list of
  named probes a side), at 50 % of VDRV with dft.dead_times, least over
  the window: "probe_gaps" {"<side>.<name>": {"gap_n_off_p_on_s" (GN
  falling to GP falling), "gap_p_off_n_on_s" (GP rising to GN rising)}},
  and gap_n_off_p_on_s, gap_p_off_n_on_s, the least of each over all
  probes and both sides, gap_s the smaller of the two; gap_in_s, the
  least gap on the phase lines (NOT php against phnb, i.e. what the gates
  would see through ideal drivers). At code 0 every cell is idle: the gate
  gaps (and every probe's) are null, and every probe must stay high (pMOS
  off, nMOS on) or the run fails;
- currents, in amperes: i_sw_avg_a and i_sw_peak_a, the current drawn from
  the switch-rail source (counted positive when the source delivers it),
  its mean and its greatest magnitude; i_drv_avg_a, i_drv_peak_a the same
  for the driver rail; i_top_rms_a and i_top_peak_a {"P": A, "N": A}, the
  current into each side's output port (the deck's 0 V sources), RMS and
  greatest magnitude. The mean is dft.window_mean's (so i_sw_avg_a times
  the switch-rail voltage is P_s); a greatest magnitude is taken over the
  simulator's points inside the window and the window's interpolated ends.

Outputs: build/<design>/sim/<kind>_<corner>_c<code>/ (deck, .spiceinit,
ngspice log, vectors, result.json), build/<design>/sim/results.json and
build/<design>/sim/report.json. The step passes when every planned run
ended, wrote its vectors and gave finite figures; it judges no
specification row (the gate does).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

from .. import spec as spec_mod
from ..build import load_manifest, manifest_ports, products, write_step_report
from ..paths import REPO, FlowError, build_dir, load_params, params_file
from . import deck as deck_mod
from .deck import KINDS, ROLE_NODES, SIDES, Bench, Roles
from .dft import dead_times, figures, window_mean
from .network import OutputNetwork, describe, from_params
from .waves import read_wrdata

DONE_MARK = "ASTER_BENCH_DONE"

# Lines of the ngspice log that end a run as failed (case-insensitive).
_FATAL = re.compile(
    r"error|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"no such vector|not found|unknown subckt|could not find|cannot open|"
    r"fatal|aborted|gmin stepping failed|source stepping failed",
    re.IGNORECASE)
_WARNING = re.compile(r"warning", re.IGNORECASE)


def _bench_params(params: dict) -> dict:
    try:
        b = params["bench"]
        out = {
            "duty": float(b["duty"]),
            "skip_periods": int(b["skip_periods"]),
            "take_periods": int(b["take_periods"]),
            "tstep_s": float(b["tstep_ps"]) * 1e-12,
            "codes": [int(c) for c in b["codes"]],
            "timeout_s": float(b["run_timeout_s"]),
        }
    except (KeyError, TypeError, ValueError) as exc:
        raise FlowError(f"parameter file [bench] incomplete or malformed: {exc}") from exc
    if not out["codes"]:
        raise FlowError("parameter file [bench] codes is empty")
    # corners: the specification's names to run (all of them when absent)
    corners = b.get("corners")
    if corners is not None:
        if (not isinstance(corners, list) or not corners
                or not all(isinstance(c, str) for c in corners) or len(set(corners)) != len(corners)):
            raise FlowError(f"parameter file [bench] corners = {corners!r}: a non-empty list of "
                            f"distinct corner names")
    out["corners"] = corners
    return out


def schematic_netlist(design: str, top: str) -> Path:
    p = build_dir(design) / f"{top}.spice"
    if not p.is_file():
        raise FlowError(f"schematic netlist missing: {p} (run the generator)")
    return p


def manifest_file(design: str, top: str) -> Path:
    return build_dir(design) / f"{top}.json"


def check_manifest(design: str, top: str, n_cells: int) -> Roles:
    """The top cell's port roles (manifest key `bench_roles`), checked
    against the manifest's own ports and the parameter file's cells."""
    p = manifest_file(design, top)
    man = load_manifest(p)
    if man["cell"] != top:
        raise FlowError(f"manifest {p} is of cell {man['cell']!r}, not {top!r}")
    if man.get("cells_per_side") != n_cells:
        raise FlowError(f"manifest cells_per_side {man.get('cells_per_side')!r} != params {n_cells}")
    roles = deck_mod.parse_roles(man.get("bench_roles"), f"manifest {p}")
    names = [n.upper() for n in manifest_ports(man)]
    missing = [r for r in roles.ports() if r not in names]
    extra = [n for n in names if n not in roles.port_nodes()]
    if missing or extra:
        raise FlowError(f"manifest {p}: bench_roles and the ports differ: ports missing {missing}, "
                        f"ports without a role {extra}")
    return roles


def extracted_netlist(design: str) -> Path:
    """The extracted netlist named by the extraction step's report."""
    rep = build_dir(design) / "pex" / "report.json"
    try:
        data = json.loads(rep.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise FlowError(f"extraction report unreadable: {rep}: {exc}") from exc
    if data.get("passed") is False:
        raise FlowError(f"extraction report {rep} says the extraction did not pass")
    name = data.get("netlist")
    if not isinstance(name, str) or not name:
        raise FlowError(f"extraction report {rep} has no \"netlist\"")
    p = Path(name)
    if not p.is_absolute():
        p = rep.parent / p   # a relative name is taken from the report's folder
    if not p.is_file():
        raise FlowError(f"extracted netlist missing: {p}")
    return p


def plan(design: str, kinds: tuple[str, ...] = KINDS, codes: list[int] | None = None,
         corners: list[str] | None = None, overrides: dict | None = None) -> list[Bench]:
    """The benches of one step, in (kind, corner, code) order."""
    for k in kinds:
        if k not in KINDS:
            raise FlowError(f"unknown netlist kind {k!r}")
    params = load_params(design)
    try:
        top = params["design"]["name"]
        n_cells = int(params["array"]["cells_per_side"])
    except KeyError as exc:
        raise FlowError(f"parameter file lacks {exc}") from exc
    bp = _bench_params(params)
    if overrides:
        bp.update(overrides)
    net = from_params(params)
    spec = spec_mod.load()
    all_corners = spec_mod.corners(spec)
    vdd = spec_mod.switch_rail_v(spec)
    roles = check_manifest(design, top, n_cells)
    netlists = {}
    if "schematic" in kinds:
        netlists["schematic"] = schematic_netlist(design, top)
    if "extracted" in kinds:
        netlists["extracted"] = extracted_netlist(design)
    for kind, path in netlists.items():
        # the top .subckt header must carry the ports of bench_roles, by name
        try:
            text = path.read_text()
        except OSError as exc:
            raise FlowError(f"{kind} netlist unreadable: {path}: {exc}") from exc
        try:
            deck_mod.instance_line(top, deck_mod.subckt_ports(text, top), roles)
        except FlowError as exc:
            raise FlowError(f"{kind} netlist {path}: {exc}") from exc
    use_codes = bp["codes"] if codes is None else codes
    for c in use_codes:
        if not 0 <= c <= n_cells:
            raise FlowError(f"code {c} outside 0..{n_cells}")
    if corners is not None:
        names = corners
    elif bp.get("corners") is not None:
        names = bp["corners"]
    else:
        names = list(all_corners)
    benches = []
    for kind in kinds:
        for cname in names:
            if cname not in all_corners:
                raise FlowError(f"corner {cname!r} not in the specification")
            for code in use_codes:
                b = Bench(kind=kind, corner_name=cname, corner=all_corners[cname], code=code,
                          netlist=netlists[kind], top=top, n_cells=n_cells, roles=roles,
                          network=net,
                          vdd_v=vdd, duty=bp["duty"], skip_periods=bp["skip_periods"],
                          take_periods=bp["take_periods"], tstep_s=bp["tstep_s"])
                b.validate()
                benches.append(b)
    return benches


def ngspice_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(deck_mod.pdk_root().parent))
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_log(log: str) -> int:
    """Raise on a fatal line or a missing completion mark; return the warning count."""
    if DONE_MARK not in log:
        raise FlowError("ngspice log lacks the completion mark (run did not reach its end)")
    for line in log.splitlines():
        if line.strip() == DONE_MARK or line.startswith("echo "):
            continue
        if _FATAL.search(line):
            raise FlowError(f"ngspice log: {line.strip()}")
    return sum(1 for line in log.splitlines() if _WARNING.search(line))


def _vec(w: dict, name: str):
    if name not in w:
        raise FlowError(f"vector {name} missing")
    return w[name]


def measure_gaps(b: Bench, w: dict) -> dict:
    """Gaps of one run (see the module docstring), from the vectors w."""
    t = _vec(w, "time")
    v = b.vdrv_v
    level = v / 2.0
    t0, t1 = b.t_start_s, b.t_stop_s
    inp = []
    for s in SIDES:
        ph = ROLE_NODES["phases"][s]
        # through ideal drivers an enabled cell has GP = NOT php, GN = NOT phnb
        try:
            inp.append(dead_times(t, v - _vec(w, f"v({ph['php']})"), v - _vec(w, f"v({ph['phnb']})"),
                                  level, t0, t1))
        except FlowError as exc:
            raise FlowError(f"phase lines of side {s}: {exc}") from exc
    probe_gaps: dict[str, dict] = {}
    idle: list[str] = []
    inside = (t >= t0) & (t <= t1)
    for s, p in b.roles.side_probes():
        key = f"{s}.{p.name}"
        nodes = deck_mod.probe_nodes(s, p.name)
        gp, gn = _vec(w, f"v({nodes['gp']})"), _vec(w, f"v({nodes['gn']})")
        if b.code <= p.cell:
            # the probed cell is idle at this code (the decoder enables cell
            # k at n > k): GP and GN held high (pMOS off, nMOS on), no gap
            low = [n for n, x in (("GP", gp), ("GN", gn)) if not np.all(x[inside] > level)]
            if low:
                raise FlowError(f"code {b.code}: probe {key} (cell {p.cell}, idle) ({', '.join(low)}) "
                                f"falls below {level:g} V: the idle cell is not held with its pMOS "
                                "off and nMOS on")
            if b.code == 0:
                probe_gaps[key] = {"gap_n_off_p_on_s": None, "gap_p_off_n_on_s": None}
            else:
                idle.append(key)
            continue
        try:
            g = dead_times(t, gp, gn, level, t0, t1)
        except FlowError as exc:
            raise FlowError(f"switch gates of probe {key} (code {b.code}): {exc}") from exc
        probe_gaps[key] = {"gap_n_off_p_on_s": g[0], "gap_p_off_n_on_s": g[1]}
    out = {"gap_in_s": min(min(g) for g in inp)}
    if b.code > 0 and not probe_gaps:
        raise FlowError(f"code {b.code}: no probed cell is enabled (probes {idle}): a design "
                        "needs a probe at a cell every code n > 0 enables (cell 0)")
    if b.code == 0:
        out.update(gap_n_off_p_on_s=None, gap_p_off_n_on_s=None, gap_s=None)
    else:
        np_gap = min(g["gap_n_off_p_on_s"] for g in probe_gaps.values())
        pn_gap = min(g["gap_p_off_n_on_s"] for g in probe_gaps.values())
        out.update(gap_n_off_p_on_s=np_gap, gap_p_off_n_on_s=pn_gap, gap_s=min(np_gap, pn_gap))
    out["probe_gaps"] = probe_gaps      # the enabled probes (every probe at code 0)
    out["probes_idle"] = idle            # probes whose cell the code leaves idle (held static)
    return out


def _window_points(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """y at the simulator's points inside [t0, t1] and at the window's
    interpolated ends (dft.window_mean's points)."""
    if not t1 > t0:
        raise FlowError("empty window")
    tol = 1e-6 * (t1 - t0)
    if t.size < 2 or t[0] > t0 + tol or t[-1] < t1 - tol:
        raise FlowError(f"window [{t0:.6e}, {t1:.6e}] s not covered by the run")
    inside = (t > t0) & (t < t1)
    return np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))


def window_peak(t, y, t0: float, t1: float) -> float:
    """Greatest |y| over [t0, t1] (points as _window_points)."""
    return float(np.max(np.abs(_window_points(np.asarray(t, float), np.asarray(y, float), t0, t1))))


def window_rms(t, y, t0: float, t1: float) -> float:
    """RMS of y over [t0, t1]: the square root of window_mean of y^2."""
    y = np.asarray(y, dtype=float)
    return math.sqrt(max(window_mean(t, y * y, t0, t1), 0.0))


def measure_currents(b: Bench, w: dict) -> dict:
    """Currents of one run (see the module docstring), from the vectors w."""
    t = _vec(w, "time")
    t0, t1 = b.t_start_s, b.t_stop_s
    out = {}
    # ngspice's branch current of a source is positive into its + terminal:
    # the current a rail source delivers is minus it
    for tag, src in (("sw", deck_mod.SWITCH_SOURCE), ("drv", deck_mod.DRIVER_SOURCE)):
        i = -_vec(w, f"i({src.lower()})")
        out[f"i_{tag}_avg_a"] = window_mean(t, i, t0, t1)
        out[f"i_{tag}_peak_a"] = window_peak(t, i, t0, t1)
    rms, peak = {}, {}
    for s in SIDES:
        # VITOP_<s> runs from the network node to the DUT's port: its
        # branch current is the current into the output port
        i = _vec(w, f"i({deck_mod.OUTPUT_SOURCES[s].lower()})")
        rms[s] = window_rms(t, i, t0, t1)
        peak[s] = window_peak(t, i, t0, t1)
    out["i_top_rms_a"] = rms
    out["i_top_peak_a"] = peak
    return out


def measure(b: Bench, w: dict) -> dict:
    """Figures of one run from its vectors (read_wrdata of deck.vectors(b.roles))."""
    t = _vec(w, "time")
    f0 = b.network.fc_hz
    fig = figures(t, _vec(w, f"v({deck_mod.U_NODES['P']})"),
                  _vec(w, f"v({deck_mod.U_NODES['N']})"),
                  _vec(w, f"v({ROLE_NODES['switch_rail']})"),
                  _vec(w, f"i({deck_mod.SWITCH_SOURCE.lower()})"),
                  f0, b.t_start_s, b.take_periods, b.network.r_load_ohm)
    v_drv = _vec(w, f"v({ROLE_NODES['driver_rail']})")
    i_drv = _vec(w, f"i({deck_mod.DRIVER_SOURCE.lower()})")
    p_drv = window_mean(t, -v_drv * i_drv, b.t_start_s, b.t_stop_s)
    res = {
        "p_out_w": fig.p_out_w,
        "p_out_dbm": fig.p_out_dbm,
        "p_s_w": fig.p_s_w,
        "de": fig.de,
        "p_drv_w": p_drv,
        "u_out_amp_v": abs(fig.u1),
        "u_out_phase_deg": math.degrees(math.atan2(fig.u1.imag, fig.u1.real)),
    }
    res.update(measure_gaps(b, w))
    res.update(measure_currents(b, w))
    return res


def run_ngspice(b: Bench, run_dir: Path, timeout_s: float) -> tuple[float, int]:
    """Write the deck and run ngspice in run_dir; (seconds, warning count).

    Raises FlowError on a failed run (exit status, time-out, log)."""
    return run_deck(deck_mod.write(b, Path(run_dir)), b.name, timeout_s)


def run_deck(deck: Path, name: str, timeout_s: float) -> tuple[float, int]:
    """Run a written deck in its folder with `ngspice -b`; (seconds, warning
    count). The log goes to ngspice.log beside it. A missing ngspice, a
    time-out, a non-zero exit status or a log that check_log refuses is a
    FlowError."""
    run_dir = deck.parent
    t_begin = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=ngspice_env(),
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as exc:
        raise FlowError("ngspice not found on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"{name}: ngspice exceeded the {timeout_s:g} s time-out") from exc
    seconds = time.monotonic() - t_begin
    log = proc.stdout + "\n" + proc.stderr
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise FlowError(f"{name}: ngspice exit status {proc.returncode} (see {run_dir / 'ngspice.log'})")
    try:
        warnings = check_log(log)
    except FlowError as exc:
        raise FlowError(f"{name}: {exc}") from exc
    return seconds, warnings


def measure_file(b: Bench, waves: Path) -> dict:
    """measure() of a vector file."""
    return measure(b, read_wrdata(waves, deck_mod.vectors(b.roles)))


def simulate(b: Bench, run_dir: Path, timeout_s: float) -> dict:
    """Write, run and measure one bench. Raises FlowError on any failure."""
    run_dir = Path(run_dir)
    seconds, warnings = run_ngspice(b, run_dir, timeout_s)
    try:
        fig = measure_file(b, run_dir / deck_mod.WAVES_FILE)
    except FlowError as exc:
        raise FlowError(f"{b.name}: {exc}") from exc
    res = {
        "netlist": b.kind,
        "corner": b.corner_name,
        "code": b.code,
        **fig,
        "periods": b.take_periods,
        "skip_periods": b.skip_periods,
        "tstep_s": b.tstep_s,
        "vdd_v": b.vdd_v,
        "vdrv_v": b.vdrv_v,
        "temp_c": float(b.corner["temp_c"]),
        "warnings": warnings,
        "seconds": seconds,
        "run_dir": str(run_dir),
    }
    (run_dir / "result.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


def _worker(args: tuple[Bench, str, float]) -> tuple[str, dict | None, str | None]:
    b, run_dir, timeout_s = args
    try:
        return b.name, simulate(b, Path(run_dir), timeout_s), None
    except FlowError as exc:
        return b.name, None, str(exc)
    except Exception as exc:  # a crash is a failed run, never a pass
        return b.name, None, f"{type(exc).__name__}: {exc}"


def jobs_for(n_runs: int) -> int:
    """Workers: min(cores this process may run on, runs); ASTER_SIM_JOBS
    lowers it on a shared machine. The cores are the affinity set (what
    `nproc` and `taskset` see), not every core of the machine."""
    n = min(len(os.sched_getaffinity(0)) or 1, n_runs)
    env = os.environ.get("ASTER_SIM_JOBS")
    if env:
        try:
            cap = int(env)
        except ValueError as exc:
            raise FlowError(f"ASTER_SIM_JOBS={env!r} is not an integer") from exc
        if cap < 1:
            raise FlowError(f"ASTER_SIM_JOBS={env!r} must be >= 1")
        n = min(n, cap)
    return max(n, 1)


def run_benches(benches: list[Bench], sim_dir: Path, timeout_s: float,
                jobs: int | None = None) -> tuple[list[dict], list[dict]]:
    """Run every bench in a process pool; return (results, failures) in plan order."""
    if not benches:
        raise FlowError("no benches planned")
    names = [b.name for b in benches]
    if len(set(names)) != len(names):
        raise FlowError("two benches share a run folder")
    jobs = jobs_for(len(benches)) if jobs is None else jobs
    args = [(b, str(Path(sim_dir) / b.name), timeout_s) for b in benches]
    try:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            outs = list(pool.map(_worker, args))
    except BrokenProcessPool as exc:
        raise FlowError(f"a bench worker process died: {exc}") from exc
    results, failures = [], []
    for name, res, err in outs:
        if err is not None:
            failures.append({"run": name, "error": err})
        else:
            results.append(res)
    return results, failures


def _ps(x: float | None) -> str:
    return "none" if x is None else f"{x * 1e12:.2f}"


def least_probe(r: dict) -> str:
    """The probe ("<side>.<name>") whose gap is gap_s (the first in the
    results' order on a tie); "none" at code 0."""
    if r["gap_s"] is None:
        return "none"
    least = {k: min(g.values()) for k, g in r["probe_gaps"].items()}
    return min(least, key=lambda k: least[k])


TABLE_NOTE = ("P_drv: driver rail, not in DE; gap: least dead time at the switch gates over every probe, "
              "'at' the probe it was least at; in: the phase lines' gap; currents in mA: rails' "
              "mean and peak (^) drawn, output ports' RMS and peak per side")


def format_table(results: list[dict]) -> list[str]:
    out = [f"{'netlist':10s} {'corner':8s} {'code':>4s} {'P_out(dBm)':>10s} {'P_s(mW)':>9s} "
           f"{'DE(%)':>7s} {'P_drv(mW)':>9s} {'|U1|(V)':>8s} {'gap(ps)':>8s} {'at':>8s} {'n>p(ps)':>8s} "
           f"{'p>n(ps)':>8s} {'in(ps)':>7s} {'Isw':>8s} {'Isw^':>8s} {'Idrv':>8s} {'Idrv^':>8s} "
           f"{'ItopP':>8s} {'ItopP^':>8s} {'ItopN':>8s} {'ItopN^':>8s} {'run(s)':>7s}"]
    for r in results:
        dbm = "-inf" if r["p_out_dbm"] is None else f"{r['p_out_dbm']:.3f}"
        de = "n/a" if r["de"] is None else f"{100 * r['de']:.2f}"
        ma = [r["i_sw_avg_a"], r["i_sw_peak_a"], r["i_drv_avg_a"], r["i_drv_peak_a"],
              r["i_top_rms_a"]["P"], r["i_top_peak_a"]["P"], r["i_top_rms_a"]["N"], r["i_top_peak_a"]["N"]]
        out.append(f"{r['netlist']:10s} {r['corner']:8s} {r['code']:4d} {dbm:>10s} "
                   f"{r['p_s_w'] * 1e3:9.4f} {de:>7s} {r['p_drv_w'] * 1e3:9.4f} "
                   f"{r['u_out_amp_v']:8.4f} {_ps(r['gap_s']):>8s} {least_probe(r):>8s} "
                   f"{_ps(r['gap_n_off_p_on_s']):>8s} "
                   f"{_ps(r['gap_p_off_n_on_s']):>8s} {_ps(r['gap_in_s']):>7s} "
                   + " ".join(f"{x * 1e3:8.3f}" for x in ma) + f" {r['seconds']:7.2f}")
    return out


def made_by(design: str) -> dict:
    """The run that made the results: its command, the checkout's commit and
    whether it had uncommitted changes (None when git cannot tell), and the
    time. Printed beside the figures; nothing is judged on it."""
    def git(*args: str) -> str | None:
        try:
            p = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True, timeout=30)
        except (OSError, subprocess.SubprocessError):
            return None
        return p.stdout.strip() if p.returncode == 0 else None
    commit = git("rev-parse", "--short", "HEAD")
    status = git("status", "--porcelain", "--untracked-files=no")
    return {"command": f"python -m aster sim --design {design}",
            "commit": commit or "unknown",
            "uncommitted_changes": None if status is None else bool(status),
            "utc": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())}


def _network_dict(net: OutputNetwork) -> dict:
    return {"fc_hz": net.fc_hz, "n_cells": net.n_cells, "c_unit_f": net.c_unit_f,
            "r_x_ohm": net.r_x_ohm, "r_load_ohm": net.r_load_ohm, "q": net.q,
            "l1_h": net.l1_h, "r1_ohm": net.r1_ohm, "l2_h": net.l2_h, "r2_ohm": net.r2_ohm,
            "cm_f": net.cm_f, "array_reactance_ohm": net.array_reactance_ohm}


def step(design: str, kinds: tuple[str, ...] = KINDS) -> int:
    """Run the benches; write results.json and report.json; 0 when every run ended."""
    kinds = tuple(kinds)
    sim_dir = build_dir(design) / "sim"
    sim_dir.mkdir(parents=True, exist_ok=True)
    results_file = sim_dir / "results.json"
    report_file = sim_dir / "report.json"
    for stale in (results_file, report_file, sim_dir / "results.partial.json"):
        stale.unlink(missing_ok=True)
    try:
        benches = plan(design, kinds)
    except FlowError as exc:
        write_step_report(design, "sim", False, {"design": design, "kinds": list(kinds),
                                                 "error": str(exc)},
                          products(design, [params_file(design)]))
        raise
    # the netlists every figure comes from, the manifest naming the ports'
    # roles, and the parameters of the benches
    judged = products(design, [params_file(design), manifest_file(design, benches[0].top)]
                      + sorted({b.netlist for b in benches}))
    timeout_s = _bench_params(load_params(design))["timeout_s"]
    jobs = jobs_for(len(benches))
    print(f"sim: {design}: {len(benches)} runs ({', '.join(kinds)}), {jobs} workers, "
          f"network {describe(benches[0].network)}")
    t0 = time.monotonic()
    results, failures = run_benches(benches, sim_dir, timeout_s, jobs)
    wall = time.monotonic() - t0
    passed = not failures and len(results) == len(benches)
    doc = {"design": design, "made_by": made_by(design), "runs": results}
    if passed:
        results_file.write_text(json.dumps(doc, indent=2) + "\n")
    else:
        (sim_dir / "results.partial.json").write_text(json.dumps(doc, indent=2) + "\n")
    b0 = benches[0]
    report = {
        "design": design,
        "kinds": list(kinds),
        "runs_planned": len(benches),
        "runs_done": len(results),
        "failures": failures,
        "results": str(results_file) if passed else None,
        "wall_s": wall,
        "workers": jobs,
        "network": _network_dict(b0.network),
        "drive": {"duty": b0.duty, "edge_s": b0.edge_s, "vdd_v": b0.vdd_v,
                  "vdrv_v": {b.corner_name: b.vdrv_v for b in benches},
                  "period_s": b0.period_s, "skip_periods": b0.skip_periods,
                  "take_periods": b0.take_periods, "tstep_s": b0.tstep_s},
        "roles": dataclasses.asdict(b0.roles),
    }
    write_step_report(design, "sim", passed, report, judged)
    print(f"sim: ({TABLE_NOTE})")
    for line in format_table(results):
        print(f"sim: {line}")
    for f in failures:
        print(f"sim: run {f['run']} FAILED: {f['error']}")
    verdict = "PASSED" if passed else "FAILED"
    print(f"sim: {verdict}: {len(results)}/{len(benches)} runs ended with finite figures "
          f"in {wall:.1f} s; results {results_file if passed else 'not written'}")
    return 0 if passed else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m aster.bench.run")
    ap.add_argument("--design", default="slice4")
    ap.add_argument("--schematic-only", action="store_true",
                    help="run the schematic netlist only (no extraction yet)")
    args = ap.parse_args(argv)
    kinds = ("schematic",) if args.schematic_only else KINDS
    try:
        return step(args.design, kinds=kinds)
    except FlowError as exc:
        print(f"sim: FAILED (could not run or decide): {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
