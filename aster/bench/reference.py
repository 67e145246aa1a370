"""Independent reference for P_out and DE at full code (n = N), and its
comparison with the bench (`python -m aster refcheck --design NAME`).

Why: the bench (aster.bench.deck / run / dft) measures P_out and DE on
the transistor netlists with its own DFT. This module computes the same
two figures at n = N from a different model and different code, so that
a factor-2 error of the bench (a wrong window, a lost factor in the DFT,
a wrong supply integral, a swapped load) shows as a ratio outside a band.
It shares with the bench the parameter file, the specification's corners
and switch rail, the output network's component values
(aster.bench.network.from_params: both take them from params) and the
unit cell's MIM side (the generator's manifest); no netlist, deck or
measurement code of the bench.

The model ("RF Switched-Capacitor Power Amplifier Modeling", Section II)
-----------------------------------------------------------------------
At n = N every cell switches: the paper's circuit of Section II.A with
the grounded branch removed (Section II.C, footnote 2: "If n = N, nodes
V_g disappear from the model"). Per side (+ and -):

    V_a  bottom plates of the N cells, one node; C_d = N c_d to ground
    N*C  the array capacitance, V_a to the top-plate node V
    V    L1 + R1 to ground, R2 + L2 to u      (Fig. 4, eqs. (5), (6))
    u    Cm to ground; R_L between u+ and u-  (eq. (4))
    I_a  into V_a (eq. (7)):
           Up   (pMOS on)  I_a = (N / Ron_p) (V - V_a)
           Down (nMOS on)  I_a = -(N / Ron_n) V_a
           Open            I_a = 0

State per side x = [V_a, V, u, I1, I2] (the paper's eq. (8) less V_g),
both sides 10 states, M x' = H x + h in each phase (eqs. (9)-(11)).
Phases of Section II.B (Table I): Up-Down for D T/2, Open1 for
(1 - D) T/2, Down-Up for D T/2, Open2 for (1 - D) T/2, the two sides in
anti-phase, as aster/bench/deck.py times its ideal phase sources
(50 % crossings, D from params). The periodic steady state is solved
exactly (Section II.D: x0 from the product of the phase transition
matrices). Figures, each an exact integral over the phases (matrix
exponentials of augmented systems; no time grid, no DFT):

- P_out = |U1|^2 / (2 R_L), U1 = (2/T) int (u+ - u-) e^{-j w t} dt, the
  fundamental in R_L (Section III.A);
- P_s = (V/T) int I_a dt over the Up phases of both sides (Section III.C,
  eq. (21));
- DE = P_out / P_s (the bench's definition: switch rail only);
- beside them, for the tests' energy balance: the total power in R_L
  (all harmonics, Section III.B, here with the Gramian of each phase by
  scaling and doubling instead of the Lyapunov equation (19)), the losses
  in R1, R2 and the switch resistances, and V_a at the end of each phase.

Switch and capacitor values from the kit (one small ngspice run a
corner, `switch_deck`): one sg13_lv_nmos and one sg13_lv_pmos of the
unit cell's size ([unit] of params: total width = finger width x
fingers, ng = fingers, L), the corner's MOS and cap sections and
temperature:
- Ron_n, Ron_p at a small Vds (VDS_V): nMOS gate at the corner's driver
  rail vin_v, source and bulk at 0; pMOS gate at 0, source and bulk at
  the switch rail V (the bench's cells drive the gates between 0 and
  vin_v). Printed; the starting point of the large-signal values below.
- the on-switches' DC curves: the drain swept from -0.6 V to V + 0.6 V.
- c_d: the drain capacitance of the pair with both switches off (nMOS
  gate at 0, pMOS gate at vin_v), drains joined at V/2: an AC point at
  fc, c_d = Im(Y) / w.
- the unit's cap_cmim (side from the unit's manifest, cap_side_nm) at the
  corner's cap section, by the same AC point: the array is N of these.

Large-signal switch resistances. At small Vds the switches were far too
good: on the 64-cell slice (r_x = 20 ohm) the bench gave about half the
model's P_out. The switches carry 10-20 mA a cell, where the pMOS
(|Vgs| = 1.0 V) saturates near 9 mA. Each switch's resistance is
therefore the fixed point R = sum v(i) i / sum i^2 over the model's own
per-cell main current i (the array current (I1 + I2) / N during the
switch's on phase, 200 samples a phase; v(i) from the DC curve): the
resistance that dissipates what the curve dissipates for that current.
The c_d charging spike is left out of i: its loss, 1/2 c_d dV^2, does
not depend on the resistance, and counting it drove R up where the
current is limited. Solved switch by switch by bracketing and Brent's
method until neither moves by FIXED_TOL. Measured once against a
quasi-static time-domain solution of the same circuit with the DC curves
as the switches (scipy's Radau over periods until P_out settled; scratch
script, not committed; nominal MIM): within 0.1 dB of P_out and 0.6
points of DE on slice4 at typical and on the 64-cell slice at typical
and slow (r_x = 20 ohm) and slow (r_x = 3 ohm).

Approximations (each a difference from the bench, with its direction):
1. Switches are the fixed-point resistors above: quasi-static DC curves,
   no gate or channel charge dynamics.
2. Open phases: the bottom plate floats on c_d (linearized at V/2, the
   off-state value, used in every phase; the on-state gate-channel
   capacitance is left out). No junction diode or reverse channel clamps
   V_a beyond the rails: the report prints the V_a range over the Open
   phases (down to -0.7 V and up to 1.5 V at the fast corner on the
   64-cell slice, where clamps would conduct). At the start of Up and
   Down the switch sets V_a to its rail, and 1/2 C_d dV^2 is lost.
3. Ideal phases: instantaneous switching at the 50 % crossings of the
   ideal phase sources. The bench's gates are driven by the cells'
   inverter chains: finite edges (at slow the switch gates are within
   0.1 V of full drive for 0.29 (pMOS) and 0.21 (nMOS) of the period,
   against 0.32 and 0.28 at typical; ideal 0.40) and a dead time at the
   gates of 28-46 ps against 45.5 ps at the inputs. The bench conducts
   less: bench / reference below 1, most at the slow corner. The drivers'
   power is in DE on neither side.
4. The network is the one designed for C of params; the array is the
   kit's MIM at the corner (1.1 x at slow, 0.9 x at fast: the bench's
   array detunes L1 just as much). The MIM model's 55 mOhm series
   resistor, the top plates' and the wiring's parasitics (extracted
   netlists: bench lower) are not modelled.
5. One switch pair of the unit's size stands for all N (Ron/N, N c_d): no
   spread between cells, no rail resistance.

The comparison
--------------
The step computes the reference at every corner of the specification
and holds every run of build/<design>/sim/results.json at code n = N
(cells_per_side), schematic and extracted, against the reference at its
corner: the ratios bench / reference of P_out and of DE, each judged
against BAND. It fails when a ratio is outside the band, when a kind and
corner present in the results has no run at n = N, or when an input is
missing. Its report's products are the parameter file and the unit's
manifest (what the reference is computed from); the gate
(gate_section) holds the results it judges against the report's
reference with the same compare(), so results re-run after the step are
judged too.

The band, BAND = (0.63, 1.22), the same for P_out and DE. Measured
ratios (README, "Reference check at full code"): P_out 0.72 to 1.08, DE
0.86 to 1.04, over slice4 (schematic and extracted) and the 64-cell
slice (schematic, r_x = 20 and 3 ohm), every corner. The band is centred
on the measured spread in log scale (the geometric mean of its ends,
0.88) with about equal room on both sides (0.72 / 0.63 = 1.14,
1.22 / 1.08 = 1.13): it lies below 1 because the known differences (ideal
phases, extraction's parasitics) lower the bench. A factor 2 is caught
on every in-band result because BAND_HI / BAND_LO = 1.94 < 2: a result
whose ratio r lies in the band, doubled, gives 2r >= 2 BAND_LO >
BAND_HI, and halved r/2 <= BAND_HI/2 < BAND_LO.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from .. import spec as spec_mod
from ..build import file_sha256, products, verify_products, write_step_report
from ..paths import FlowError, build_dir, load_params, params_file, pdk_root
from .network import OutputNetwork, from_params

STEP = "refcheck"

# Drain-source voltage of the small-signal on-resistance (the triode
# resistance at the origin; the model then uses the large-signal values).
VDS_V = 0.01

# Band of bench / reference, the same for P_out and DE (module docstring,
# "The comparison": centred in log scale on the measured ratios, 0.72 to
# 1.08, with a factor 1.13 of room each side; hi / lo < 2).
BAND_LO = 0.63
BAND_HI = 1.22
BAND = (BAND_LO, BAND_HI)
BAND_WHY = ("bench/reference of P_out and of DE must lie in [0.63, 1.22]; "
            "1.22/0.63 = 1.94 < 2, so a factor 2 on either figure leaves the band")

KIT_DONE = "ASTER_REFERENCE_DONE"
KIT_DECK = "switches.cir"
RUN_TIMEOUT_S = 120.0


# ================================================================ kit switches

@dataclass(frozen=True)
class Switches:
    """One unit cell's switch values at one corner (from the kit models).

    iv_p, iv_n: the on-switch's DC curve ((volts across the switch, ...),
    (current in its conduction direction, ...)): pMOS source-drain voltage
    and source-to-drain current (rail to bottom plate), nMOS drain-source
    voltage and drain-to-source current (bottom plate to ground)."""

    corner: str
    ron_p_ohm: float      # at VDS_V
    ron_n_ohm: float
    c_d_f: float          # drain node of the pair, both off, per cell
    vds_v: float
    vin_v: float          # gate drive (driver rail) of the corner
    v_sw: float           # switch rail
    iv_p: tuple = ((), ())
    iv_n: tuple = ((), ())
    c_mim_f: float | None = None   # the unit's cap_cmim at the corner (None: not run)


def unit_sizes(params: dict) -> dict:
    """{"n": (w_m, l_m, ng), "p": (w_m, l_m, ng)} of the unit's switches
    from [unit] (total width = finger width x fingers)."""
    try:
        u = params["unit"]
        l_m = int(u["l_nm"]) * 1e-9
        out = {k: (int(u[f"{m}_finger_w_nm"]) * int(u[f"{m}_fingers"]) * 1e-9, l_m,
                   int(u[f"{m}_fingers"])) for k, m in (("n", "nmos"), ("p", "pmos"))}
    except (KeyError, TypeError, ValueError) as exc:
        raise FlowError(f"parameter file [unit] lacks or garbles a switch size: {exc}") from exc
    for k, (w, l, ng) in out.items():
        if not (w > 0 and l > 0 and ng >= 1):
            raise FlowError(f"[unit] {k} switch size not positive: w={w} l={l} ng={ng}")
    return out


IV_FILES = {"n": "iv_n.txt", "p": "iv_p.txt"}
IV_MARGIN_V = 0.6     # the DC curves run from -IV_MARGIN_V to V + IV_MARGIN_V at the drain
IV_STEP_V = 0.01


def switch_deck(sizes: dict, corner: dict, v_sw: float, fc_hz: float, vds: float = VDS_V,
                cap_side_m: float | None = None) -> str:
    """The ngspice deck of the switch values (see the module docstring):
    the operating point (Ron at vds), an AC point at fc (c_d, and the
    capacitance of a cap_cmim of side cap_side_m at the corner's cap
    section when given) and one DC sweep of each on-switch's drain (its
    curve, written to IV_FILES)."""
    for key in ("mos", "temp_c", "vin_v") + (("cap",) if cap_side_m is not None else ()):
        if key not in corner:
            raise FlowError(f"corner lacks {key}")
    mdir = pdk_root() / "libs.tech" / "ngspice" / "models"
    mlib, clib = mdir / "cornerMOSlv.lib", mdir / "cornerCAP.lib"
    for lib in (mlib,) + ((clib,) if cap_side_m is not None else ()):
        if not lib.is_file():
            raise FlowError(f"kit corner library missing: {lib}")
    cap_lines, cap_meas = [], []
    if cap_side_m is not None:
        if not (isinstance(cap_side_m, (int, float)) and cap_side_m > 0):
            raise FlowError(f"cap_cmim side {cap_side_m!r} is not positive")
        side = f"{cap_side_m * 1e6:.6g}u"
        cap_lines = [f".lib {clib} {corner['cap']}",
                     "* the unit's MIM at the corner's cap section",
                     f"XCMIM cm 0 cap_cmim w={side} l={side}",
                     "VCM cm 0 DC 0 AC 1"]
        cap_meas = [f"let c_mim = imag(-i(vcm)) / (2 * pi * {fc_hz:.9g})", "print c_mim"]
    vin = float(corner["vin_v"])
    (wn, ln, ngn), (wp, lp, ngp) = sizes["n"], sizes["p"]
    lo, hi = -IV_MARGIN_V, v_sw + IV_MARGIN_V

    def dev(kind: str, d: str, g: str, s: str, w: float, l: float, ng: int) -> str:
        return f"{d} {g} {s} {s} sg13_lv_{kind} w={w * 1e6:.6g}u l={l * 1e6:.6g}u ng={ng}"

    return "\n".join([
        "* aster reference: switch values of one unit cell (written by aster.bench.reference)",
        f".lib {mlib} {corner['mos']}",
        f".temp {float(corner['temp_c']):g}",
        "* on: nMOS gate at vin_v, pMOS gate at 0 (source at the switch rail)",
        "XMNON " + dev("nmos", "dn", "gon", "0", wn, ln, ngn),
        "XMPON " + dev("pmos", "dp", "0", "vsw", wp, lp, ngp),
        "* off pair, drains joined: nMOS gate at 0, pMOS gate at vin_v",
        "XMNOFF " + dev("nmos", "dd", "0", "0", wn, ln, ngn),
        "XMPOFF " + dev("pmos", "dd", "gon", "vsw", wp, lp, ngp),
        f"VGON gon 0 DC {vin:.6g}",
        f"VSW vsw 0 DC {v_sw:.6g}",
        f"VDN dn 0 DC {vds:.6g}",
        f"VDP dp 0 DC {v_sw - vds:.6g}",
        f"VDD dd 0 DC {v_sw / 2:.6g} AC 1",
        *cap_lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=12",
        "op",
        f"let ron_n = {vds:.6g} / (-i(vdn))",
        f"let ron_p = {vds:.6g} / i(vdp)",
        "print ron_n ron_p",
        f"ac lin 1 {fc_hz:.9g} {fc_hz:.9g}",
        f"let c_d = imag(-i(vdd)) / (2 * pi * {fc_hz:.9g})",
        "print c_d",
        *cap_meas,
        f"dc VDN {lo:.6g} {hi:.6g} {IV_STEP_V:g}",
        f"wrdata {IV_FILES['n']} -i(vdn)",
        f"dc VDP {lo:.6g} {hi:.6g} {IV_STEP_V:g}",
        f"wrdata {IV_FILES['p']} i(vdp)",
        f"echo {KIT_DONE}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


_VAL_RE = re.compile(r"^\s*(ron_n|ron_p|c_d|c_mim)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def parse_kit_log(log: str, want_mim: bool = False) -> dict:
    """{"ron_n", "ron_p", "c_d"} (and "c_mim" when want_mim) printed by the
    switch deck; FlowError when the run did not finish, a value is
    missing, repeated or not positive."""
    if KIT_DONE not in log:
        raise FlowError("switch deck: ngspice did not reach its completion mark")
    for line in log.splitlines():
        if re.search(r"\berror\b|not found|could not find|cannot open|aborted", line, re.I) \
                and not line.startswith("echo "):
            raise FlowError(f"switch deck: ngspice log: {line.strip()}")
    found: dict[str, float] = {}
    for name, val in _VAL_RE.findall(log):
        if name in found:
            raise FlowError(f"switch deck: {name} printed twice")
        found[name] = float(val)
    for name in ("ron_n", "ron_p", "c_d") + (("c_mim",) if want_mim else ()):
        v = found.get(name)
        if v is None:
            raise FlowError(f"switch deck: {name} not printed")
        if not (math.isfinite(v) and v > 0):
            raise FlowError(f"switch deck: {name} = {v} is not a positive number")
    return found


def parse_iv(text: str, kind: str, v_sw: float) -> tuple[tuple, tuple]:
    """A DC curve written by the switch deck (columns: drain voltage,
    current) as ((volts across the switch), (current)) in rising voltage;
    FlowError when it is garbled, too short or not strictly rising."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except (ValueError, IndexError) as exc:
            raise FlowError(f"switch curve {kind}: garbled line {line!r}") from exc
    if len(rows) < 10:
        raise FlowError(f"switch curve {kind}: {len(rows)} points")
    vd = np.array([r[0] for r in rows])
    cur = np.array([r[1] for r in rows])
    v = vd if kind == "n" else v_sw - vd
    order = np.argsort(v)
    v, cur = v[order], cur[order]
    if not (np.all(np.isfinite(cur)) and np.all(np.diff(cur) > 0)):
        raise FlowError(f"switch curve {kind}: current not strictly rising with the voltage")
    if not (v[0] < 0.0 < v[-1] and cur[0] < 0.0 < cur[-1]):
        raise FlowError(f"switch curve {kind}: does not span both directions of current")
    return tuple(float(x) for x in v), tuple(float(x) for x in cur)


def kit_switches(params: dict, corner_name: str, corner: dict, v_sw: float, run_dir: Path,
                 cap_side_m: float | None = None, timeout_s: float = RUN_TIMEOUT_S) -> Switches:
    """Run the switch deck in run_dir (the kit's .spiceinit beside it)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (*IV_FILES.values(), "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    deck = run_dir / KIT_DECK
    deck.write_text(switch_deck(unit_sizes(params), corner, v_sw, from_params(params).fc_hz,
                                cap_side_m=cap_side_m))
    init = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise FlowError(f"kit .spiceinit missing: {init}")
    shutil.copyfile(init, run_dir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", str(pdk_root().parent))
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as exc:
        raise FlowError("ngspice not found on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"switch deck {corner_name}: exceeded {timeout_s:g} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise FlowError(f"switch deck {corner_name}: ngspice exit status {proc.returncode} "
                        f"(see {run_dir / 'ngspice.log'})")
    try:
        v = parse_kit_log(log, want_mim=cap_side_m is not None)
        curves = {}
        for k, name in IV_FILES.items():
            f = run_dir / name
            if not f.is_file():
                raise FlowError(f"switch curve {k}: {name} not written")
            curves[k] = parse_iv(f.read_text(), k, v_sw)
    except FlowError as exc:
        raise FlowError(f"{corner_name}: {exc} (see {run_dir / 'ngspice.log'})") from exc
    return Switches(corner=corner_name, ron_p_ohm=v["ron_p"], ron_n_ohm=v["ron_n"],
                    c_d_f=v["c_d"], vds_v=VDS_V, vin_v=float(corner["vin_v"]), v_sw=v_sw,
                    iv_p=curves["p"], iv_n=curves["n"], c_mim_f=v.get("c_mim"))


# ================================================================ the model

# state index within a side
VA, VT, U, I1, I2 = range(5)
NS = 5                 # states a side
NX = 2 * NS            # both sides
SIDE_OFF = (0, NS)     # + side, - side

UP, DOWN, OPEN = "up", "down", "open"


@dataclass(frozen=True)
class Reference:
    """Figures of the model at n = N (SI units)."""

    p_out_w: float            # fundamental in R_L
    p_s_w: float              # switch rail
    de: float                 # p_out / p_s
    u1_amp_v: float           # fundamental amplitude of u+ - u-
    p_load_w: float           # every harmonic in R_L
    p_r1_w: float             # both sides
    p_r2_w: float
    p_switch_w: float         # in Ron_p/N and Ron_n/N, both sides
    va_open_min_v: float      # bottom plate over the Open phases, both sides
    va_open_max_v: float
    va_ends_v: tuple          # V_a (+ side, - side) at the end of each phase, in order
    ron_p_ohm: float = math.nan   # the switch resistances the figures were solved with
    ron_n_ohm: float = math.nan
    iterations: int = 0           # rounds of the large-signal fixed point (0: linear model alone)

    @property
    def p_out_dbm(self) -> float:
        return 10.0 * math.log10(self.p_out_w / 1e-3) if self.p_out_w > 0 else -math.inf


def _phase_system(net: OutputNetwork, c_d: float, g: tuple[tuple[float, float], ...],
                  v_sw: float) -> tuple[np.ndarray, np.ndarray]:
    """(A, b) of x' = A x + b in one phase. g[side] = (conductance to the
    switch rail, conductance to ground) of that side's bottom plates."""
    nc = net.n_cells * net.c_unit_f
    gl = 1.0 / net.r_load_ohm
    m = np.zeros((NX, NX))
    h = np.zeros((NX, NX))
    hb = np.zeros(NX)
    for s, o in enumerate(SIDE_OFF):
        other = SIDE_OFF[1 - s]
        g_up, g_dn = g[s]
        # V_a: I_a = c_d V_a' + NC (V_a' - V')              (eq. (1), C'_d = c_d)
        m[o + VA, o + VA] = c_d + nc
        m[o + VA, o + VT] = -nc
        h[o + VA, o + VA] = -(g_up + g_dn)
        hb[o + VA] = g_up * v_sw
        # V: NC (V_a' - V') = I1 + I2                        (eq. (3), n = N)
        m[o + VT, o + VA] = nc
        m[o + VT, o + VT] = -nc
        h[o + VT, o + I1] = 1.0
        h[o + VT, o + I2] = 1.0
        # u: Cm u' = I2 - g_L (u - u_other)                  (eq. (4))
        m[o + U, o + U] = net.cm_f
        h[o + U, o + I2] = 1.0
        h[o + U, o + U] = -gl
        h[o + U, other + U] = gl
        # L1 I1' = V - R1 I1                                 (eq. (5))
        m[o + I1, o + I1] = net.l1_h
        h[o + I1, o + VT] = 1.0
        h[o + I1, o + I1] = -net.r1_ohm
        # L2 I2' = V - R2 I2 - u                             (eq. (6))
        m[o + I2, o + I2] = net.l2_h
        h[o + I2, o + VT] = 1.0
        h[o + I2, o + I2] = -net.r2_ohm
        h[o + I2, o + U] = -1.0
    minv = np.linalg.inv(m)
    return minv @ h, minv @ hb


def _expm(f: np.ndarray, terms: int = 14) -> np.ndarray:
    """e^F by scaling and squaring of its Taylor series (||F / 2^k||_1 <=
    1/4, 14 terms: truncation below 1e-20). scipy.linalg.expm gives the
    same to rounding (a test holds them together) but spends its time in
    LAPACK calls that are slow on small matrices of a loaded machine."""
    n = f.shape[0]
    norm = float(np.linalg.norm(f, 1))
    k = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    h = f / 2.0 ** k
    out = np.eye(n, dtype=f.dtype)
    term = np.eye(n, dtype=f.dtype)
    for m in range(1, terms + 1):
        term = term @ h / m
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def _augmented(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """z = [x; 1]: z' = F z."""
    f = np.zeros((NX + 1, NX + 1))
    f[:NX, :NX] = a
    f[:NX, NX] = b
    return f


def _linear_integral(f: np.ndarray, z0: np.ndarray, tau: float) -> tuple[np.ndarray, np.ndarray]:
    """(z(tau), int_0^tau z dt) for z' = F z."""
    n = f.shape[0]
    big = np.zeros((2 * n, 2 * n))
    big[:n, :n] = f
    big[n:, :n] = np.eye(n)
    e = _expm(big * tau)
    out = e @ np.concatenate([z0, np.zeros(n)])
    return out[:n], out[n:]


def _fourier_integral(f: np.ndarray, z0: np.ndarray, t0: float, tau: float, w: float) -> np.ndarray:
    """int_t0^{t0+tau} z(t) e^{-j w t} dt for z' = F z, z(t0) = z0 (exact)."""
    n = f.shape[0]
    big = np.zeros((2 * n, 2 * n), dtype=complex)
    big[:n, :n] = f - 1j * w * np.eye(n)      # y = z e^{-j w t}
    big[n:, :n] = np.eye(n)
    e = _expm(big * tau)
    y0 = z0 * np.exp(-1j * w * t0)
    return (e @ np.concatenate([y0, np.zeros(n)]))[n:]


def _gramian_kron(f: np.ndarray, z0: np.ndarray, tau: float) -> np.ndarray:
    """int_0^tau z z^T dt for z' = F z: the Kronecker square w = z (x) z obeys
    w' = (F (x) I + I (x) F) w (the vectorized Lyapunov operator of the
    paper's eqs. (19)-(20)), integrated by the same augmented exponential.
    Exact but a (2 n^2)-square exponential: the fallback of _gramian and
    its test."""
    n = f.shape[0]
    k = np.kron(f, np.eye(n)) + np.kron(np.eye(n), f)
    _, integ = _linear_integral(k, np.kron(z0, z0), tau)
    return integ.reshape(n, n)


def _gramian(f: np.ndarray, z0: np.ndarray, tau: float, terms: int = 14) -> np.ndarray:
    """int_0^tau z z^T dt for z' = F z, z(0) = z0, by scaling and doubling.

    With L_h = int_0^h e^{Fs} Z0 e^{F^T s} ds (Z0 = z0 z0^T) and
    P_h = e^{F h}: L_2h = L_h + P_h L_h P_h^T, P_2h = P_h^2. The step h =
    tau / 2^k has ||F||_1 h <= 1/4, where both come from their Taylor
    series: P_h = sum (F h)^m / m!, L_h = sum B_m with B_0 = h Z0,
    B_m = h / (m + 1) (F B_{m-1} + B_{m-1} F^T). Only (n x n) products, so
    it keeps its digits for the stiff phases (switch time constants of
    1e-20 s in the tests' limits) as matrix exponentials do; a test holds
    it against _gramian_kron."""
    n = f.shape[0]
    norm = float(np.linalg.norm(f, 1)) * tau
    k = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    h = tau / 2.0 ** k
    phi = np.eye(n)
    term = np.eye(n)
    b = h * np.outer(z0, z0)
    gram = b.copy()
    for m in range(1, terms + 1):
        term = term @ f * (h / m)
        phi = phi + term
        b = (h / (m + 1)) * (f @ b + b @ f.T)
        gram = gram + b
    for _ in range(k):
        gram = gram + phi @ gram @ phi.T
        phi = phi @ phi
    return 0.5 * (gram + gram.T)


def phases(duty: float, period: float) -> list[tuple[str, str, float]]:
    """(+ side, - side, duration) of Table I: Up-Down, Open1, Down-Up, Open2.
    Zero-length phases (D = 1) are dropped."""
    on, gap = duty * period / 2.0, (1.0 - duty) * period / 2.0
    seq = [(UP, DOWN, on), (OPEN, OPEN, gap), (DOWN, UP, on), (OPEN, OPEN, gap)]
    return [p for p in seq if p[2] > 0.0]


def _steady(net: OutputNetwork, v_sw: float, duty: float, ron_p_ohm: float, ron_n_ohm: float,
            c_d_cell_f: float) -> tuple[list, np.ndarray, float, float]:
    """(phases [(+ state, - state, duration, F, e^{F tau})], x0, gp, gn) of the
    periodic steady state (Section II.D: x0 = P x0 + g over one period)."""
    for name, v in (("v_sw", v_sw), ("ron_p_ohm", ron_p_ohm), ("ron_n_ohm", ron_n_ohm),
                    ("c_d_cell_f", c_d_cell_f)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise FlowError(f"reference: {name} must be a positive number, got {v!r}")
    if not 0.0 < duty <= 1.0:
        raise FlowError(f"reference: duty {duty} outside (0, 1]")
    n = net.n_cells
    gp, gn = n / ron_p_ohm, n / ron_n_ohm
    c_d = n * c_d_cell_f
    cond = {UP: (gp, 0.0), DOWN: (0.0, gn), OPEN: (0.0, 0.0)}
    systems = []
    for sp, sm, tau in phases(duty, 1.0 / net.fc_hz):
        a, b = _phase_system(net, c_d, (cond[sp], cond[sm]), v_sw)
        f = _augmented(a, b)
        systems.append((sp, sm, tau, f, _expm(f * tau)))
    prod = np.eye(NX + 1)
    for *_, e in systems:
        prod = e @ prod
    x0 = np.linalg.solve(np.eye(NX) - prod[:NX, :NX], prod[:NX, NX])
    return systems, x0, gp, gn


def solve(net: OutputNetwork, v_sw: float, duty: float, ron_p_ohm: float, ron_n_ohm: float,
          c_d_cell_f: float) -> Reference:
    """The linear model at n = N (module docstring). ron_* and c_d_cell_f
    are one unit cell's; the N cells of a side are in parallel."""
    systems, x0, gp, gn = _steady(net, v_sw, duty, ron_p_ohm, ron_n_ohm, c_d_cell_f)
    period = 1.0 / net.fc_hz
    w = 2.0 * math.pi * net.fc_hz
    z = np.append(x0, 1.0)
    e_out = np.zeros(NX + 1)
    e_out[SIDE_OFF[0] + U] = 1.0
    e_out[SIDE_OFF[1] + U] = -1.0
    t = 0.0
    u1 = 0j
    charge = 0.0
    gram = np.zeros((NX + 1, NX + 1))
    p_sw = 0.0
    va_open: list[float] = []
    ends = []
    for sp, sm, tau, f, e in systems:
        u1 += e_out @ _fourier_integral(f, z, t, tau, w)
        z_end, zint = _linear_integral(f, z, tau)
        gk = _gramian(f, z, tau)
        gram += gk
        for s, state in enumerate((sp, sm)):
            ia = SIDE_OFF[s] + VA
            if state == UP:
                charge += gp * (v_sw * tau - zint[ia])
                # gp (V - V_a)^2 = gp (V^2 - 2 V V_a + V_a^2)
                p_sw += gp * (v_sw ** 2 * tau - 2 * v_sw * zint[ia] + gk[ia, ia])
            elif state == DOWN:
                p_sw += gn * gk[ia, ia]
        if sp == OPEN:
            va_open += _open_range(f, z, tau, [SIDE_OFF[0] + VA, SIDE_OFF[1] + VA])
        ends.append((float(z_end[SIDE_OFF[0] + VA]), float(z_end[SIDE_OFF[1] + VA])))
        z = z_end
        t += tau
    if not np.allclose(z[:NX], x0, rtol=1e-6, atol=1e-9 * max(1.0, float(np.max(np.abs(x0))))):
        raise FlowError("reference: the periodic solution does not close over one period")
    u1 *= 2.0 / period
    p_out = abs(u1) ** 2 / (2.0 * net.r_load_ohm)
    p_s = v_sw * charge / period
    p_load = float(e_out @ gram @ e_out) / (period * net.r_load_ohm)
    p_r1 = sum(net.r1_ohm * gram[o + I1, o + I1] for o in SIDE_OFF) / period
    p_r2 = sum(net.r2_ohm * gram[o + I2, o + I2] for o in SIDE_OFF) / period
    return Reference(
        p_out_w=float(p_out), p_s_w=float(p_s), de=float(p_out / p_s) if p_s > 0 else math.nan,
        u1_amp_v=float(abs(u1)), p_load_w=p_load, p_r1_w=float(p_r1), p_r2_w=float(p_r2),
        p_switch_w=float(p_sw / period),
        va_open_min_v=min(va_open) if va_open else math.nan,
        va_open_max_v=max(va_open) if va_open else math.nan,
        va_ends_v=tuple(ends), ron_p_ohm=float(ron_p_ohm), ron_n_ohm=float(ron_n_ohm))


def _open_range(f: np.ndarray, z0: np.ndarray, tau: float, idx: list[int],
                samples: int = 64) -> list[float]:
    """V_a of both sides sampled over an Open phase (for the report only)."""
    step = _expm(f * (tau / samples))
    z = z0.copy()
    vals = []
    for _ in range(samples + 1):
        vals += [float(z[i]) for i in idx]
        z = step @ z
    return [min(vals), max(vals)]


SAMPLES = 200          # midpoints a phase for the effective resistances
FIXED_TOL = 1e-6       # relative change of both resistances at the fixed point
FIXED_MAX = 50         # rounds (one switch, then the other)


def main_currents(net: OutputNetwork, v_sw: float, duty: float, ron_p_ohm: float,
                  ron_n_ohm: float, c_d_cell_f: float,
                  samples: int = SAMPLES) -> tuple[np.ndarray, np.ndarray]:
    """Per-cell main current of the on-switches over their on-phases, both
    sides: (pMOS during Up, in its conduction direction: rail to bottom
    plate; nMOS during Down, bottom plate to ground). The main current is
    the array's, (I1 + I2) / N: the switch current less what charges c_d.
    Sampled at `samples` midpoints of each phase (exact propagation)."""
    systems, x0, _, _ = _steady(net, v_sw, duty, ron_p_ohm, ron_n_ohm, c_d_cell_f)
    n = net.n_cells
    z = np.append(x0, 1.0)
    i_p, i_n = [], []
    for sp, sm, tau, f, e in systems:
        step_m = _expm(f * (tau / samples))
        zk = _expm(f * (tau / samples / 2.0)) @ z
        for _ in range(samples):
            for s, state in enumerate((sp, sm)):
                o = SIDE_OFF[s]
                i_main = (zk[o + I1] + zk[o + I2]) / n
                if state == UP:
                    i_p.append(i_main)
                elif state == DOWN:
                    i_n.append(-i_main)
            zk = step_m @ zk
        z = e @ z
    return np.array(i_p), np.array(i_n)


def switch_voltage(curve: tuple, current: np.ndarray) -> np.ndarray:
    """Voltage across an on-switch carrying `current`, from its DC curve
    (inverse interpolation; linear extrapolation with the end segments'
    slopes beyond the curve)."""
    v, i = np.asarray(curve[0]), np.asarray(curve[1])
    out = np.interp(current, i, v)
    hi, lo = current > i[-1], current < i[0]
    out[hi] = v[-1] + (current[hi] - i[-1]) * (v[-1] - v[-2]) / (i[-1] - i[-2])
    out[lo] = v[0] + (current[lo] - i[0]) * (v[1] - v[0]) / (i[1] - i[0])
    return out


def effective_resistance(curve: tuple, current: np.ndarray) -> float:
    """Resistance dissipating what the DC curve dissipates for this current
    waveform: sum v(i) i / sum i^2."""
    den = float(np.sum(current ** 2))
    if not den > 0:
        raise FlowError("reference: no current through a switch")
    return float(np.sum(switch_voltage(curve, current) * current)) / den


def _settle(eff, r_small: float, what: str) -> float:
    """The resistance R with eff(R) = R: a root of log eff(e^x) - x, found
    by bracketing (from r_small, the curve's small-signal value, outwards
    by factors of 4) and Brent's method."""
    def h(x: float) -> float:
        r = eff(math.exp(x))
        if not (math.isfinite(r) and r > 0):
            raise FlowError(f"reference: effective resistance of the {what} not positive ({r})")
        return math.log(r) - x

    lo = hi = math.log(r_small)
    h_lo = h_hi = h(lo)
    for _ in range(30):
        if h_lo > 0:
            break
        lo -= math.log(4.0)
        h_lo = h(lo)
    for _ in range(30):
        if h_hi < 0:
            break
        hi += math.log(4.0)
        h_hi = h(hi)
    if not (h_lo > 0 > h_hi):
        raise FlowError(f"reference: no large-signal resistance of the {what} found "
                        f"between {math.exp(lo):.3g} and {math.exp(hi):.3g} ohm")
    return math.exp(scipy.optimize.brentq(h, lo, hi, xtol=1e-9, rtol=1e-10))


def solve_large_signal(net: OutputNetwork, v_sw: float, duty: float, sw: Switches) -> Reference:
    """The model with each switch's resistance at its large-signal value:
    the fixed point R = effective_resistance(curve, main current of the
    model solved with R), for both switches. Solved one switch at a time
    (the other held), each by _settle, until neither moves by FIXED_TOL;
    FlowError when that takes more than FIXED_MAX rounds."""
    rp, rn = sw.ron_p_ohm, sw.ron_n_ohm
    for k in range(1, FIXED_MAX + 1):
        rp_new = _settle(lambda r: effective_resistance(
            sw.iv_p, main_currents(net, v_sw, duty, r, rn, sw.c_d_f)[0]), sw.ron_p_ohm, "pMOS")
        rn_new = _settle(lambda r: effective_resistance(
            sw.iv_n, main_currents(net, v_sw, duty, rp_new, r, sw.c_d_f)[1]), sw.ron_n_ohm, "nMOS")
        done = abs(rp_new / rp - 1.0) < FIXED_TOL and abs(rn_new / rn - 1.0) < FIXED_TOL
        rp, rn = rp_new, rn_new
        if done:
            return dataclasses.replace(solve(net, v_sw, duty, rp, rn, sw.c_d_f), iterations=k)
    raise FlowError(f"reference: switch resistances did not settle in {FIXED_MAX} rounds")


def reference_for(params: dict, sw: Switches) -> Reference:
    """The large-signal model with the design's network and drive and one
    corner's switches. The network (L1, L2, Cm, R1, R2) is the one
    designed from params; the array's unit capacitance is the kit MIM's at
    the corner (sw.c_mim_f) when the switch deck measured it, else C of
    params."""
    try:
        duty = float(params["bench"]["duty"])
    except (KeyError, TypeError, ValueError) as exc:
        raise FlowError(f"parameter file [bench] duty: {exc}") from exc
    net = from_params(params)
    if sw.c_mim_f is not None:
        # only the array capacitance changes: L1 stays tuned to C of params
        net = dataclasses.replace(net, c_unit_f=sw.c_mim_f)
    return solve_large_signal(net, sw.v_sw, duty, sw)


# ================================================================ comparison

def in_band(ratio: object, band: tuple[float, float] = BAND) -> bool:
    return (isinstance(ratio, (int, float)) and not isinstance(ratio, bool)
            and math.isfinite(ratio) and band[0] <= ratio <= band[1])


def _number(x: object) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def full_code(params: dict) -> tuple[int, bool]:
    """(N, whether the design's [bench] codes hold N)."""
    try:
        n = int(params["array"]["cells_per_side"])
        codes = [int(c) for c in params["bench"]["codes"]]
    except (KeyError, TypeError, ValueError) as exc:
        raise FlowError(f"parameter file lacks cells_per_side or [bench] codes: {exc}") from exc
    return n, n in codes


def compare(runs: list[dict], refs: dict[str, dict], n_cells: int, corners: list[str],
            kinds: list[str], band: tuple[float, float] = BAND) -> dict:
    """Hold every run at code n_cells against the reference of its corner.

    runs: the results file's runs (each with netlist, corner, code,
    p_out_w, de). refs: corner -> {"p_out_w", "de"} of the reference.
    Every (kind, corner) of kinds x corners must have one run at code
    n_cells, else it is listed missing (and fails). Returns {"rows",
    "missing", "failures", "passed"}; each row {"netlist", "corner",
    "bench_p_out_w", "ref_p_out_w", "ratio_p_out", "p_out_ok", "bench_de",
    "ref_de", "ratio_de", "de_ok"}. passed needs at least one row."""
    if not (band[0] > 0 and band[1] / band[0] < 2.0):
        raise FlowError(f"band {band} does not catch a factor 2 (needs 0 < lo and hi/lo < 2)")
    rows, failures = [], []
    seen = set()
    for r in runs:
        if r.get("code") != n_cells:
            continue
        key = (r.get("netlist"), r.get("corner"))
        if key in seen:
            failures.append(f"{key[0]} {key[1]}: two runs at code {n_cells}")
            continue
        seen.add(key)
        ref = refs.get(key[1])
        if not isinstance(ref, dict):
            failures.append(f"{key[0]} {key[1]}: no reference at corner {key[1]!r}")
            continue
        row = {"netlist": key[0], "corner": key[1]}
        for fig, bench_key in (("p_out", "p_out_w"), ("de", "de")):
            bv, rv = r.get(bench_key), ref.get(bench_key)
            ratio = bv / rv if _number(bv) and _number(rv) and rv > 0 else None
            row.update({f"bench_{bench_key}": bv, f"ref_{bench_key}": rv, f"ratio_{fig}": ratio,
                        f"{fig}_ok": in_band(ratio, band)})
            if not row[f"{fig}_ok"]:
                shown = "none" if ratio is None else f"{ratio:.3f}"
                failures.append(f"{key[0]} {key[1]}: {'P_out' if fig == 'p_out' else 'DE'} "
                                f"bench/reference {shown} outside [{band[0]:g}, {band[1]:g}]")
        rows.append(row)
    missing = [f"{k} {c}" for k in kinds for c in corners if (k, c) not in seen]
    failures += [f"{m}: no result at code n = N = {n_cells}" for m in missing]
    return {"rows": rows, "missing": missing, "failures": failures,
            "passed": not failures and bool(rows)}


def _dbm(w: object) -> str:
    return f"{10 * math.log10(w / 1e-3):.2f}" if _number(w) and w > 0 else "none"


def _pct(x: object) -> str:
    return f"{100 * x:.1f}" if _number(x) else "none"


def _ratio(x: object) -> str:
    return f"{x:.3f}" if _number(x) else "none"


def format_rows(rows: list[dict]) -> list[str]:
    """The comparison as a table (P_out in dBm, DE in %)."""
    out = [f"{'netlist':10s} {'corner':8s} {'P_out/dBm':>9s} {'ref':>7s} {'ratio':>6s} "
           f"{'DE/%':>6s} {'ref':>6s} {'ratio':>6s}  verdict"]
    for r in rows:
        verdict = "ok" if r.get("p_out_ok") and r.get("de_ok") else "OUT OF BAND"
        out.append(f"{str(r.get('netlist')):10s} {str(r.get('corner')):8s} "
                   f"{_dbm(r.get('bench_p_out_w')):>9s} {_dbm(r.get('ref_p_out_w')):>7s} "
                   f"{_ratio(r.get('ratio_p_out')):>6s} {_pct(r.get('bench_de')):>6s} "
                   f"{_pct(r.get('ref_de')):>6s} {_ratio(r.get('ratio_de')):>6s}  {verdict}")
    return out


# ================================================================ the step

def _runs_of(results_path: Path, design_names: set) -> list[dict]:
    try:
        data = json.loads(results_path.read_text())
    except FileNotFoundError as exc:
        raise FlowError(f"results file missing: {results_path} (run the sim step)") from exc
    except (OSError, ValueError) as exc:
        raise FlowError(f"results file unreadable: {results_path}: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list) \
            or not all(isinstance(r, dict) for r in data["runs"]):
        raise FlowError(f"results file garbled (no list of runs): {results_path}")
    if data.get("design") not in design_names:
        raise FlowError(f"results file is of design {data.get('design')!r}, "
                        f"not {sorted(str(n) for n in design_names)}")
    return data["runs"]


def unit_manifest(design: str, params: dict) -> Path:
    try:
        unit = params["design"]["unit_name"]
    except (KeyError, TypeError) as exc:
        raise FlowError(f"parameter file lacks [design] unit_name: {exc}") from exc
    return build_dir(design) / f"{unit}.json"


def unit_cap_side_m(path: Path) -> float:
    """The unit cell's MIM side: the generator's manifest, key cap_side_nm."""
    try:
        side = json.loads(Path(path).read_text()).get("cap_side_nm")
    except (OSError, ValueError, AttributeError) as exc:
        raise FlowError(f"unit manifest unreadable: {path}: {exc}") from exc
    if not (isinstance(side, int) and not isinstance(side, bool) and side > 0):
        raise FlowError(f"unit manifest {path}: cap_side_nm {side!r} is not a positive integer")
    return side * 1e-9


def kinds_and_corners(runs: list[dict], corner_names: list[str]) -> tuple[list[str], list[str]]:
    """Netlist kinds and corners (specification order) the results hold."""
    kinds = [k for k in ("schematic", "extracted") if any(r.get("netlist") == k for r in runs)]
    kinds += sorted({r.get("netlist") for r in runs if isinstance(r.get("netlist"), str)} - set(kinds))
    corners = [c for c in corner_names if any(r.get("corner") == c for r in runs)]
    return kinds, corners


def step(design: str) -> int:
    """Compute the reference at every corner of the specification and hold
    the sim step's results at n = N against it; write
    build/<design>/refcheck/report.json (its products: the parameter file
    and the unit cell's manifest, what the reference is computed from).
    0 when every ratio is in the band."""
    out_dir = build_dir(design) / STEP
    results_path = build_dir(design) / "sim" / "results.json"
    body: dict = {"design": design, "band": list(BAND), "band_why": BAND_WHY}
    read = [params_file(design)]
    try:
        params = load_params(design)
        man = unit_manifest(design, params)
        if man.is_file():
            read.append(man)
    except FlowError:
        params = None
    judged = products(design, read)
    try:
        if params is None:
            load_params(design)   # raises with the reason
        n, planned = full_code(params)
        body["n_cells"] = n
        body["codes_hold_n"] = planned
        cap_side = unit_cap_side_m(unit_manifest(design, params))
        spec = spec_mod.load()
        corners = spec_mod.corners(spec)
        v_sw = spec_mod.switch_rail_v(spec)
        t0 = time.monotonic()
        switches, refs = {}, {}
        for c in corners:
            sw = kit_switches(params, c, corners[c], v_sw, out_dir / c, cap_side_m=cap_side)
            switches[c] = sw
            refs[c] = reference_for(params, sw)
        body.update(
            seconds=time.monotonic() - t0,
            network=asdict(from_params(params)), v_sw=v_sw, duty=float(params["bench"]["duty"]),
            cap_side_m=cap_side,
            switches={c: {k: v for k, v in asdict(s).items() if not k.startswith("iv_")}
                      for c, s in switches.items()},
            reference={c: {**asdict(r), "p_out_dbm": r.p_out_dbm} for c, r in refs.items()})
        runs = _runs_of(results_path, {design, params.get("design", {}).get("name")})
        body["results_sha256"] = file_sha256(results_path)
        kinds, used = kinds_and_corners(runs, list(corners))
        cmp = compare(runs, body["reference"], n, used, kinds)
        if not cmp["rows"] and not cmp["failures"]:
            cmp["failures"].append(f"results hold no run at code n = N = {n}")
        body.update(kinds=kinds, corners=used, rows=cmp["rows"], missing=cmp["missing"],
                    failures=cmp["failures"])
        passed = cmp["passed"]
    except FlowError as exc:
        body["error"] = str(exc)
        write_step_report(design, STEP, False, body, judged)
        raise
    p = write_step_report(design, STEP, passed, body, judged)
    print(f"{STEP}: {design}: n = N = {n}; {BAND_WHY}")
    for c, sw in switches.items():
        r = refs[c]
        print(f"{STEP}: {c}: kit: Ron_p {sw.ron_p_ohm:.2f} ohm, Ron_n {sw.ron_n_ohm:.2f} ohm at "
              f"{sw.vds_v:g} V, c_d {sw.c_d_f * 1e15:.1f} fF, MIM {sw.c_mim_f * 1e15:.1f} fF a cell; "
              f"large-signal Ron_p {r.ron_p_ohm:.2f}, Ron_n {r.ron_n_ohm:.2f} ohm "
              f"({r.iterations} rounds); P_out {r.p_out_dbm:.2f} dBm, P_s {r.p_s_w * 1e3:.3f} mW, "
              f"DE {100 * r.de:.1f} %, V_a over Open {r.va_open_min_v:.2f}..{r.va_open_max_v:.2f} V")
    for line in format_rows(cmp["rows"]):
        print(f"{STEP}: {line}")
    for f in cmp["failures"]:
        print(f"{STEP}: FAILED: {f}")
    print(f"{STEP}: {'PASSED' if passed else 'FAILED'}: report {p}")
    return 0 if passed else 1


# ================================================================ the gate's part

def gate_section(design: str, params: dict, runs: list[dict] | None,
                 corner_names: list[str]) -> tuple[list[str], list[str]]:
    """(lines to print, failures) of the reference check, for the gate.

    Applies when the design's [bench] codes hold N. Then
    build/<design>/refcheck/report.json must exist, have passed, be
    current (its products unchanged) and hold a reference for every corner
    the results hold; and the gate holds the results it judges (`runs`,
    None when they could not be read: the gate reports that itself)
    against that reference with compare(), so that results re-run after
    the report are judged too."""
    try:
        n, planned = full_code(params)
    except FlowError as exc:
        return [f"  cannot tell whether it applies: {exc}"], [f"reference check: {exc}"]
    if not planned:
        return [f"  not applicable: [bench] codes do not hold n = N = {n}"], []
    path = build_dir(design) / STEP / "report.json"
    if not path.is_file():
        return [f"  MISSING: {path} (python -m aster {STEP} --design {design})"], \
            [f"reference check report missing (n = N = {n} is a bench code)"]
    try:
        rep = json.loads(path.read_text())
        if not (isinstance(rep, dict) and rep.get("step") == STEP
                and isinstance(rep.get("passed"), bool)):
            raise ValueError("not a refcheck report of the form {step, passed, ...}")
    except (OSError, ValueError) as exc:
        return [f"  GARBLED: {path}: {exc}"], [f"reference check report garbled: {exc}"]
    lines, failures = [], []
    problems = verify_products(design, rep)
    state = "passed" if rep["passed"] else "FAILED"
    if problems and rep["passed"]:
        state = "NOT CURRENT"
    lines.append(f"  report {state} ({path}); {BAND_WHY}")
    lines += [f"       {p}" for p in problems]
    failures += problems
    if rep.get("error"):
        lines.append(f"  report error: {rep['error']}")
    if not rep["passed"]:
        failures.append("reference check report failed")
    refs = rep.get("reference")
    if runs is None:
        lines.append("  results unreadable: no comparison")
        return lines, failures
    if not isinstance(refs, dict):
        lines.append("  the report holds no reference figures")
        failures.append("reference check report holds no reference figures")
        return lines, failures
    kinds, used = kinds_and_corners(runs, corner_names)
    cmp = compare(runs, refs, n, used, kinds)
    lines.append("  the results now, against the report's reference:")
    lines += [f"  {line}" for line in format_rows(cmp["rows"])]
    for f in cmp["failures"]:
        lines.append(f"  FAILS: {f}")
    if not cmp["passed"]:
        failures.append("reference check: " + ("; ".join(cmp["failures"]) or "no run at n = N"))
    return lines, failures


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m aster.bench.reference")
    ap.add_argument("--design", default="slice4")
    args = ap.parse_args(argv)
    try:
        return step(args.design)
    except FlowError as exc:
        print(f"{STEP}: FAILED (could not run or decide): {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
