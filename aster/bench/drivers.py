"""ngspice bench of the gated unit cell (scpa_cell): gating and switch drivers.

    python -m aster.bench.drivers --design slice4 [--kind schematic|extracted]
                                  [--corners typical,slow,fast]

One gated cell, its ports matched by name from its .subckt header
(`EN PHP PHNB GP GN TOP VDD VDRV VSS`, the contract of issue 5):

- VDD: the switch rail, aster.spec.switch_rail_v(); VDRV: the driver
  rail at the corner's input-rail voltage (vin_v); VSS ground;
- PHP, PHNB: ideal phase lines from 0 to VDRV with linear edges of
  aster.bench.deck.EDGE_S, timed as the slice's bench (deck.py): phi_p on
  for D*T/2 from t0 (PHP high), phi_n on for D*T/2 from t0 + T/2 (PHNB
  low), so that each dead time at the inputs is (1 - D)*T/2;
- EN: low (0 V) for IDLE_PERIODS periods, then high (VDRV), its edge in a
  dead time;
- TOP: the cell's share of the slice's output network at full code, i.e.
  aster.bench.network designed for one cell with r_x and R_L scaled by the
  cells of a side (same Q and L-match), and R_L/2 of that to ground (the
  virtual ground of the differential load).

Measured (result.json of the run folder):
- idle: the least GP and GN over the last idle period (both must stay at
  VDRV: pMOS off, nMOS on, bottom plate grounded);
- enabled, over take_periods after skip_periods: the two dead times at the
  switch gates between 50 % crossings of VDRV (pMOS gate rising to nMOS
  gate rising: "p_off_n_on"; nMOS gate falling to pMOS gate falling:
  "n_off_p_on", each the least over the window) and the same at the inputs
  (the phase lines in the gates' sense, GP = NOT PHP, GN = NOT PHNB); the
  swing of GP and GN (least and greatest); 20-80 % edge times; P_drv, the
  mean power from VDRV; P_phase, VDRV times the charge the phase sources
  push into the cell a second (what a phase buffer on VDRV would draw for
  this cell's inputs); P_s, the mean power from the switch rail.

`check_functional` judges a run's figures: gates held high when idle, full
swing when enabled (within SWING_TOL of both rails), both dead times at the
gates positive and within GAP_TOL_S of the input's. Those are the bench's
functional limits, not rows of the specification.
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as spec_mod
from ..paths import FlowError, build_dir, load_params
from . import deck as deck_mod
from .dft import crossings, dead_times, window_mean
from .network import OutputNetwork, design as network_design, spice_lines
from .run import run_deck
from .waves import read_wrdata

CELL_PORTS = ("EN", "PHP", "PHNB", "GP", "GN", "TOP", "VDD", "VDRV", "VSS")
KINDS = ("schematic", "extracted")

IDLE_PERIODS = 2      # EN low
SKIP_PERIODS = 4      # after EN rises, before measuring
TAKE_PERIODS = 2      # measured
TSTEP_S = 1e-12       # ngspice step and largest internal step

SWING_TOL = 0.05      # full swing: within 5 % of VDRV of both rails
GAP_TOL_S = 15e-12    # functional check: dead times within 15 ps of the input's

DECK_FILE = "cell.cir"
WAVES_FILE = deck_mod.WAVES_FILE   # what control_lines writes
VECTORS = ["v(en)", "v(php)", "v(phnb)", "v(gp)", "v(gn)", "v(top)",
           "i(vdrv)", "i(vrail)", "i(vphp)", "i(vphnb)"]


def cell_network(params: dict) -> OutputNetwork:
    """One cell's share of the slice's output network at full code."""
    try:
        b = params["bench"]
        n = int(params["array"]["cells_per_side"])
        return network_design(n_cells=1, c_unit_f=float(params["unit"]["cap_ff"]) * 1e-15,
                              fc_hz=float(b["fc_hz"]), r_x_ohm=float(b["r_x_ohm"]) * n,
                              r_load_ohm=float(b["r_load_ohm"]) * n, q=float(b["q"]))
    except KeyError as exc:
        raise FlowError(f"parameter file lacks {exc} for the cell's network") from exc


@dataclass(frozen=True)
class CellBench:
    kind: str
    corner_name: str
    corner: dict           # {mos, res, cap, temp_c, vin_v}
    netlist: Path
    cell: str
    network: OutputNetwork
    vdd_v: float
    duty: float
    edge_s: float = deck_mod.EDGE_S
    idle_periods: int = IDLE_PERIODS
    skip_periods: int = SKIP_PERIODS
    take_periods: int = TAKE_PERIODS
    tstep_s: float = TSTEP_S

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.corner_name}"

    @property
    def period_s(self) -> float:
        return 1.0 / self.network.fc_hz

    @property
    def vdrv_v(self) -> float:
        return float(self.corner["vin_v"])

    @property
    def t0_s(self) -> float:
        return self.edge_s

    @property
    def t_en_s(self) -> float:
        """50 % crossing of EN: mid dead time before the p phase of period idle_periods."""
        return self.idle_periods * self.period_s + self.t0_s - (1 - self.duty) * self.period_s / 4

    @property
    def t_start_s(self) -> float:
        return (self.idle_periods + self.skip_periods) * self.period_s

    @property
    def t_stop_s(self) -> float:
        return self.t_start_s + self.take_periods * self.period_s

    def validate(self) -> None:
        if self.kind not in KINDS:
            raise FlowError(f"netlist kind {self.kind!r} not in {KINDS}")
        for key in ("mos", "res", "cap", "temp_c", "vin_v"):
            if key not in self.corner:
                raise FlowError(f"corner {self.corner_name} lacks {key}")
        if not 0.0 < self.duty < 1.0:
            raise FlowError(f"duty {self.duty} must be inside (0, 1)")
        if not self.edge_s < self.duty * self.period_s / 2:
            raise FlowError(f"edge {self.edge_s} s not shorter than the on time")
        if not (self.idle_periods >= 1 and self.skip_periods >= 1 and self.take_periods >= 1):
            raise FlowError("idle, skip and take periods must each be at least 1")
        if not 0 < self.tstep_s < self.period_s / 20:
            raise FlowError(f"tstep {self.tstep_s} s too coarse for the period {self.period_s} s")
        if not (self.vdd_v > 0 and self.vdrv_v > 0):
            raise FlowError("rails must be positive")


def pulse(v_off: float, v_on: float, t_on: float, b: CellBench) -> str:
    """PULSE whose 50 % crossings bound [t_on, t_on + D*T/2], period T."""
    te = b.edge_s
    td = t_on - te / 2.0
    if td < 0:
        raise FlowError("negative pulse delay")
    return (f"PULSE({v_off:.6g} {v_on:.6g} {td:.9e} {te:.9e} {te:.9e} "
            f"{b.duty * b.period_s / 2.0 - te:.9e} {b.period_s:.9e})")


def cell_node(port: str) -> str:
    """Bench node for a port of the gated cell: its name in lower case, VSS -> 0."""
    return "0" if port.upper() == "VSS" else port.lower()


def instance_line(cell: str, header_ports: list[str]) -> str:
    """`XDUT ... cell`, nodes in the header's order, matched by name."""
    have = [p.upper() for p in header_ports]
    if len(set(have)) != len(have):
        raise FlowError(f".subckt {cell} repeats a port: {header_ports}")
    missing = sorted(set(CELL_PORTS) - set(have))
    extra = sorted(set(have) - set(CELL_PORTS))
    if missing or extra:
        raise FlowError(f".subckt {cell} ports differ from the contract: missing {missing}, unexpected {extra}")
    return "XDUT " + " ".join(cell_node(p) for p in header_ports) + f" {cell}"


def deck_text(b: CellBench) -> str:
    b.validate()
    try:
        text = Path(b.netlist).read_text()
    except OSError as exc:
        raise FlowError(f"DUT netlist unreadable: {b.netlist}: {exc}") from exc
    ports = deck_mod.subckt_ports(text, b.cell)
    c, v, t = b.corner, b.vdrv_v, b.period_s
    te = b.edge_s
    t_en = b.t_en_s
    net = b.network
    return "\n".join([
        f"* aster cell bench: {b.cell} {b.kind} netlist, corner {b.corner_name}",
        "* written by aster.bench.drivers; every value computed from params and the specification",
        *deck_mod.corner_lines(c, b.netlist),
        "",
        instance_line(b.cell, ports),
        f"VRAIL vdd 0 DC {b.vdd_v:.6g}",
        f"VDRV vdrv 0 DC {v:.6g}",
        f"VEN en 0 PWL(0 0 {t_en - te / 2:.9e} 0 {t_en + te / 2:.9e} {v:.6g})",
        f"VPHP php 0 {pulse(0.0, v, b.t0_s, b)}",
        f"VPHNB phnb 0 {pulse(v, 0.0, b.t0_s + t / 2.0, b)}",
        "",
        f"* one cell's share of the output network (r_x {net.r_x_ohm:g} ohm), R_L/2 to ground",
        *spice_lines(net, "c", "top", "u"),
        f"RL u 0 {net.r_load_ohm / 2.0:.9e}",
        "",
        *deck_mod.control_lines(b.tstep_s, b.t_stop_s, VECTORS),
        ".endc",
        ".end",
        "",
    ])


def edge_time(t, y, lo: float, hi: float, rising: bool, t_start: float, t_stop: float) -> float:
    """Mean lo-to-hi (rising) or hi-to-lo (falling) time of y in the window."""
    a = crossings(t, y, lo if rising else hi, rising, t_start, t_stop)
    b = crossings(t, y, hi if rising else lo, rising, t_start, t_stop + 1.0)
    d = [b[b > x][0] - x for x in a if (b > x).any()]
    if not d:
        raise FlowError("no complete edge in the window")
    return float(np.mean(d))


def charge_out(t, i_src, t_start: float, t_stop: float) -> float:
    """Charge a source pushes out of its + terminal (ngspice i(v) < 0) in the window."""
    m = (t >= t_start) & (t <= t_stop)
    return float(np.trapezoid(np.clip(-i_src[m], 0.0, None), t[m]))


def measure(w: dict, b: CellBench) -> dict:
    t = w["time"]
    v = b.vdrv_v
    a, z = b.t_start_s, b.t_stop_s
    idle = (t >= (b.idle_periods - 1) * b.period_s) & (t <= b.t_en_s - b.edge_s)
    win = (t >= a) & (t <= z)
    if not idle.any() or not win.any():
        raise FlowError("run too short for the idle or the measuring window")
    gp, gn = w["v(gp)"], w["v(gn)"]
    g_np, g_pn = dead_times(t, gp, gn, v / 2, a, z)
    i_np, i_pn = dead_times(t, v - w["v(php)"], v - w["v(phnb)"], v / 2, a, z)
    span = z - a
    q_ph = charge_out(t, w["i(vphp)"], a, z) + charge_out(t, w["i(vphnb)"], a, z)
    return {
        "idle_gp_min_v": float(gp[idle].min()),
        "idle_gn_min_v": float(gn[idle].min()),
        "gap_p_off_n_on_s": g_pn,
        "gap_n_off_p_on_s": g_np,
        "input_gap_p_off_n_on_s": i_pn,
        "input_gap_n_off_p_on_s": i_np,
        "gp_min_v": float(gp[win].min()), "gp_max_v": float(gp[win].max()),
        "gn_min_v": float(gn[win].min()), "gn_max_v": float(gn[win].max()),
        "gp_rise_s": edge_time(t, gp, 0.2 * v, 0.8 * v, True, a, z),
        "gp_fall_s": edge_time(t, gp, 0.2 * v, 0.8 * v, False, a, z),
        "gn_rise_s": edge_time(t, gn, 0.2 * v, 0.8 * v, True, a, z),
        "gn_fall_s": edge_time(t, gn, 0.2 * v, 0.8 * v, False, a, z),
        "p_drv_w": window_mean(t, -v * w["i(vdrv)"], a, z),
        "p_phase_w": v * q_ph / span,
        "p_s_w": window_mean(t, -b.vdd_v * w["i(vrail)"], a, z),
    }


def check_functional(r: dict) -> list[str]:
    """Problems with a run's figures (empty: the cell gates and drives)."""
    v = r["vdrv_v"]
    tol = SWING_TOL * v
    probs = []
    for g in ("gp", "gn"):
        if r[f"idle_{g}_min_v"] < v - tol:
            probs.append(f"{g.upper()} not held high when idle: least {r[f'idle_{g}_min_v']:.3f} V of {v} V")
        if r[f"{g}_min_v"] > tol or r[f"{g}_max_v"] < v - tol:
            probs.append(f"{g.upper()} swing {r[f'{g}_min_v']:.3f} .. {r[f'{g}_max_v']:.3f} V, not within "
                         f"{tol:.3f} V of 0 and {v} V")
    for k in ("p_off_n_on", "n_off_p_on"):
        g, gi = r[f"gap_{k}_s"], r[f"input_gap_{k}_s"]
        if not g > 0:
            probs.append(f"dead time {k} at the gates {g * 1e12:.1f} ps: the switches overlap")
        elif abs(g - gi) > GAP_TOL_S:
            probs.append(f"dead time {k} at the gates {g * 1e12:.1f} ps, input {gi * 1e12:.1f} ps: "
                         f"more than {GAP_TOL_S * 1e12:g} ps apart")
    return probs


def write(b: CellBench, run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (WAVES_FILE, "ngspice.log", "result.json"):
        (run_dir / stale).unlink(missing_ok=True)
    deck = run_dir / DECK_FILE
    deck.write_text(deck_text(b))
    shutil.copyfile(deck_mod.kit_spiceinit(), run_dir / ".spiceinit")
    return deck


def simulate(b: CellBench, run_dir: Path, timeout_s: float = 300.0) -> dict:
    """Write, run and measure one bench; FlowError on any failure."""
    run_dir = Path(run_dir)
    seconds, warnings = run_deck(write(b, run_dir), b.name, timeout_s)
    w = read_wrdata(run_dir / WAVES_FILE, VECTORS)
    res = {"netlist": b.kind, "corner": b.corner_name, "cell": b.cell,
           "vdrv_v": b.vdrv_v, "vdd_v": b.vdd_v, "temp_c": float(b.corner["temp_c"]),
           **measure(w, b), "warnings": warnings, "seconds": seconds, "run_dir": str(run_dir)}
    res["problems"] = check_functional(res)
    (run_dir / "result.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


def netlist_of(design: str, cell: str, kind: str) -> Path:
    """The cell's schematic netlist, or its extracted one named by the pex report."""
    if kind == "schematic":
        p = build_dir(design) / f"{cell}.spice"
    else:
        rep = build_dir(design) / "pex" / "report.json"
        try:
            data = json.loads(rep.read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise FlowError(f"extraction report unreadable: {rep}: {exc}") from exc
        entry = (data.get("cells") or {}).get(cell)
        if not isinstance(entry, dict) or not entry.get("netlist"):
            raise FlowError(f"extraction report {rep} names no netlist of {cell}")
        if entry.get("passed") is False:
            raise FlowError(f"extraction report {rep}: {cell} did not pass")
        p = Path(entry["netlist"])
        if not p.is_absolute():
            p = rep.parent / p
    if not p.is_file():
        raise FlowError(f"{kind} netlist of {cell} missing: {p}")
    return p


def plan(design: str, kind: str, corners: list[str] | None = None) -> list[CellBench]:
    params = load_params(design)
    try:
        cell = params["design"]["cell_name"]
        duty = float(params["bench"]["duty"])
    except KeyError as exc:
        raise FlowError(f"parameter file lacks {exc}") from exc
    spec = spec_mod.load()
    all_corners = spec_mod.corners(spec)
    names = list(all_corners) if corners is None else corners
    net = cell_network(params)
    path = netlist_of(design, cell, kind)
    out = []
    for c in names:
        if c not in all_corners:
            raise FlowError(f"corner {c!r} not in the specification")
        b = CellBench(kind=kind, corner_name=c, corner=all_corners[c], netlist=path, cell=cell,
                      network=net, vdd_v=spec_mod.switch_rail_v(spec), duty=duty)
        b.validate()
        out.append(b)
    return out


def format_table(results: list[dict]) -> list[str]:
    ps = 1e12
    out = [f"{'netlist':10s} {'corner':8s} {'VDRV':>5s} {'gap Poff>Non':>12s} {'gap Noff>Pon':>12s} "
           f"{'input':>6s} {'GP min..max (V)':>16s} {'GN min..max (V)':>16s} {'idle GP/GN (V)':>15s} "
           f"{'GP r/f (ps)':>12s} {'GN r/f (ps)':>12s} {'P_drv':>7s} {'P_ph':>6s} {'P_s':>6s} {'run':>5s}"]
    for r in results:
        out.append(
            f"{r['netlist']:10s} {r['corner']:8s} {r['vdrv_v']:5.2f} {r['gap_p_off_n_on_s'] * ps:12.1f} "
            f"{r['gap_n_off_p_on_s'] * ps:12.1f} {min(r['input_gap_p_off_n_on_s'], r['input_gap_n_off_p_on_s']) * ps:6.1f} "
            f"{r['gp_min_v']:7.3f}..{r['gp_max_v']:.3f} {r['gn_min_v']:7.3f}..{r['gn_max_v']:.3f} "
            f"{r['idle_gp_min_v']:7.3f}/{r['idle_gn_min_v']:.3f} "
            f"{r['gp_rise_s'] * ps:5.1f}/{r['gp_fall_s'] * ps:<6.1f} {r['gn_rise_s'] * ps:5.1f}/{r['gn_fall_s'] * ps:<6.1f} "
            f"{r['p_drv_w'] * 1e3:7.3f} {r['p_phase_w'] * 1e3:6.3f} {r['p_s_w'] * 1e3:6.3f} {r['seconds']:5.1f}")
    out.append("(gaps and edges in ps, powers in mW: P_drv from VDRV, P_ph the phase lines' charge "
               "at VDRV, P_s from the switch rail)")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m aster.bench.drivers", description=__doc__.splitlines()[0])
    ap.add_argument("--design", default="slice4")
    ap.add_argument("--kind", choices=KINDS, default="schematic")
    ap.add_argument("--corners", default=None, help="comma-separated corners (default: all of the specification)")
    args = ap.parse_args(argv)
    try:
        benches = plan(args.design, args.kind, args.corners.split(",") if args.corners else None)
        out_dir = build_dir(args.design) / "drivers"
        results, failures = [], []
        for b in benches:
            try:
                results.append(simulate(b, out_dir / b.name))
            except FlowError as exc:
                failures.append(f"{b.name}: {exc}")
    except FlowError as exc:
        print(f"drivers: FAILED: {exc}", file=sys.stderr)
        return 2
    for line in format_table(results):
        print(line)
    problems = [f"{r['netlist']}_{r['corner']}: {p}" for r in results for p in r["problems"]] + failures
    (out_dir / f"results_{args.kind}.json").write_text(json.dumps({"runs": results, "problems": problems}, indent=2) + "\n")
    for p in problems:
        print(f"drivers: {p}")
    print(f"drivers: {'PASSED' if not problems else 'FAILED'} ({len(results)} runs)")
    return 0 if not problems else 1


if __name__ == "__main__":
    raise SystemExit(main())
