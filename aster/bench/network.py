"""Output network of the bench: tuning inductor and L-match, per side.

The topology is the one of "RF Switched-Capacitor Power Amplifier
Modeling", Section II.A (Fig. 4, eqs. (3)-(6)), on each side:

    V+- --L1--R1-- gnd            L1 tunes the array capacitance N*C at fc
    V+- --R2--L2-- u+-            series arm of the L-match
    u+- --Cm-- gnd                shunt arm of the L-match
    u+  --R_L-- u-                differential load

The two sides are driven in anti-phase, so the midpoint of R_L is a
virtual ground and each side is loaded by R_L/2. L2 and Cm turn R_L/2
into the single-sided termination r_x seen at V+- at fc; an L-match of
this orientation (shunt C at the load, series L toward the array) only
steps the resistance down, so r_x < R_L/2 is required.

R1 = w L1 / Q and R2 = w L2 / Q model finite inductor Q (the paper's
R1, R2). The matching arithmetic ignores R2 (it is a loss, not a design
quantity); a test computes the network's impedance with R2 included.

Every value is computed from N, C, fc, r_x, R_L and Q: nothing is typed.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..paths import FlowError


@dataclass(frozen=True)
class OutputNetwork:
    """Element values of one side (SI units)."""

    fc_hz: float
    n_cells: int
    c_unit_f: float
    r_x_ohm: float
    r_load_ohm: float
    q: float
    l1_h: float
    r1_ohm: float
    l2_h: float
    r2_ohm: float
    cm_f: float

    @property
    def omega(self) -> float:
        return 2.0 * math.pi * self.fc_hz

    @property
    def array_reactance_ohm(self) -> float:
        """|X| of the whole side's array, 1 / (w N C)."""
        return 1.0 / (self.omega * self.n_cells * self.c_unit_f)


def design(n_cells: int, c_unit_f: float, fc_hz: float, r_x_ohm: float,
           r_load_ohm: float, q: float) -> OutputNetwork:
    """Compute L1, R1, L2, R2, Cm for one side."""
    for name, v in (("c_unit_f", c_unit_f), ("fc_hz", fc_hz), ("r_x_ohm", r_x_ohm),
                    ("r_load_ohm", r_load_ohm), ("q", q)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise FlowError(f"output network: {name} must be a positive number, got {v!r}")
    if not (isinstance(n_cells, int) and n_cells >= 1):
        raise FlowError(f"output network: cells per side must be a positive integer, got {n_cells!r}")
    r_side = r_load_ohm / 2.0
    if not r_x_ohm < r_side:
        raise FlowError(
            f"output network: r_x = {r_x_ohm} ohm must be below R_L/2 = {r_side} ohm: "
            "a series-L / shunt-C L-match only transforms the load resistance down")
    w = 2.0 * math.pi * fc_hz
    c_array = n_cells * c_unit_f
    l1 = 1.0 / (w * w * c_array)
    # L-match, load R = R_L/2 with shunt Cm, then series L2:
    #   Y = 1/R + j w Cm ; Re(1/Y) = r_x  ->  Qm = sqrt(R/r_x - 1), Cm = Qm/(w R)
    #   Im(1/Y) = -Qm r_x             ->  w L2 = Qm r_x cancels it.
    qm = math.sqrt(r_side / r_x_ohm - 1.0)
    cm = qm / (w * r_side)
    l2 = qm * r_x_ohm / w
    return OutputNetwork(fc_hz=fc_hz, n_cells=n_cells, c_unit_f=c_unit_f, r_x_ohm=r_x_ohm,
                         r_load_ohm=r_load_ohm, q=q, l1_h=l1, r1_ohm=w * l1 / q,
                         l2_h=l2, r2_ohm=w * l2 / q, cm_f=cm)


def from_params(params: dict) -> OutputNetwork:
    """The network of a design's parameter file ([unit], [array], [bench])."""
    try:
        b = params["bench"]
        return design(n_cells=params["array"]["cells_per_side"],
                      c_unit_f=float(params["unit"]["cap_ff"]) * 1e-15,
                      fc_hz=float(b["fc_hz"]), r_x_ohm=float(b["r_x_ohm"]),
                      r_load_ohm=float(b["r_load_ohm"]), q=float(b["q"]))
    except KeyError as exc:
        raise FlowError(f"parameter file lacks {exc} for the output network") from exc


def spice_lines(net: OutputNetwork, side: str, v_node: str, u_node: str) -> list[str]:
    """ngspice lines for one side's L1/R1 and L2/R2/Cm (the load is separate)."""
    s = side.upper()
    return [
        f"L1{s} {v_node} n_l1{s} {net.l1_h:.9e}",
        f"R1{s} n_l1{s} 0 {net.r1_ohm:.9e}",
        f"R2{s} {v_node} n_l2{s} {net.r2_ohm:.9e}",
        f"L2{s} n_l2{s} {u_node} {net.l2_h:.9e}",
        f"CM{s} {u_node} 0 {net.cm_f:.9e}",
    ]


def describe(net: OutputNetwork) -> str:
    return (f"N={net.n_cells} C={net.c_unit_f * 1e15:.1f}fF fc={net.fc_hz / 1e9:.3f}GHz "
            f"|X_array|={net.array_reactance_ohm:.2f}ohm r_x={net.r_x_ohm}ohm "
            f"L1={net.l1_h * 1e9:.4f}nH R1={net.r1_ohm:.4f}ohm L2={net.l2_h * 1e9:.4f}nH "
            f"R2={net.r2_ohm:.4f}ohm Cm={net.cm_f * 1e12:.4f}pF R_L={net.r_load_ohm}ohm Q={net.q}")
