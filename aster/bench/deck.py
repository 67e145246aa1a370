"""ngspice transient deck of the slice: one per (netlist kind, corner, code).

Bench (per side, the positive side shown; the negative side is the same
shifted by T/2):

- the DUT's top subcircuit, instantiated by port name (its `.subckt`
  header is parsed: an extracted netlist may order its ports otherwise);
- the output network of aster.bench.network (L1/R1 to ground, R2/L2 to
  u+-, Cm to ground, R_L between u+ and u-);
- the switch rail: an ideal source of aster.spec.switch_rail_v();
- ideal gate drive at duty D with non-overlapping clocks as in "RF
  Switched-Capacitor Power Amplifier Modeling", Section II.B / Fig. 5:
  phi_p (pMOS gate low = Up) is on for D*T/2 starting at t0, phi_n (nMOS
  gate high = Down) is on for D*T/2 starting at t0 + T/2, leaving gaps of
  (1-D)*T/2 (the Open1/Open2 phases). Times are between 50% crossings of
  the drive swing; edges are linear ramps of EDGE_S. Code k switches cells
  0..k-1 of each side; the idle cells hold their nMOS on and pMOS off
  (both gates high), which grounds their bottom plates as in the paper's
  Section II.A (grounded cells).
- gate-drive level = the switch-rail voltage.

The kit's corner libraries are loaded with `.lib` from
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models; the kit's .spiceinit is
copied beside the deck (it loads the PSP OSDI models) and the run uses
PDK=ihp-sg13g2; `set num_threads=1` keeps ngspice on one thread.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..paths import FlowError, pdk_root
from .network import OutputNetwork, spice_lines

KINDS = ("schematic", "extracted")

# Edge time of the ideal gate drive: a linear ramp of 10 ps (0 to 100%),
# a quarter of the (1-D)*T/2 = 45.5 ps dead time at 2.2 GHz and D = 0.8,
# so each gate is fully off before the other starts to turn on.
EDGE_S = 10e-12

WAVES_FILE = "waves.txt"
DECK_FILE = "bench.cir"

# Vectors written by wrdata, in order (time comes first as the scale).
VECTORS = ["v(top_p)", "v(top_n)", "v(u_p)", "v(u_n)", "v(vdd)", "i(vrail)",
           "v(gp_p0)", "v(gn_p0)", "v(gp_n0)", "v(gn_n0)"]


def models_dir() -> Path:
    d = pdk_root() / "libs.tech" / "ngspice" / "models"
    for lib in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        if not (d / lib).is_file():
            raise FlowError(f"kit corner library missing: {d / lib}")
    return d


def kit_spiceinit() -> Path:
    p = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not p.is_file():
        raise FlowError(f"kit .spiceinit missing: {p}")
    return p


def slice_ports(n_cells: int) -> list[str]:
    """The slice's ports of the generator contract, in contract order."""
    ports = ["TOP_P", "TOP_N", "VDD", "VSS"]
    for side in ("P", "N"):
        ports += [f"GP_{side}{i}" for i in range(n_cells)]
        ports += [f"GN_{side}{i}" for i in range(n_cells)]
    return ports


def subckt_ports(netlist_text: str, name: str) -> list[str]:
    """Port names of `.subckt name ...` (name matched without case).

    Parameters (`key=value`) on the header are not ports. Exactly one
    definition must exist.
    """
    found = [ports for sub, ports in spice.subckt_ports(netlist_text).items()
             if sub.lower() == name.lower()]
    if not found:
        raise FlowError(f"netlist has no .subckt {name}")
    if len(found) > 1:
        raise FlowError(f"netlist defines .subckt {name} {len(found)} times")
    return found[0]


def bench_node(port: str) -> str:
    """Bench node for a DUT port: the port name in lower case, VSS -> 0."""
    p = port.upper()
    return "0" if p == "VSS" else p.lower()


def instance_line(top: str, header_ports: list[str], n_cells: int) -> str:
    """`XDUT ... top`, nodes in the header's own order, matched by name."""
    want = {p.upper() for p in slice_ports(n_cells)}
    have = [p.upper() for p in header_ports]
    if len(set(have)) != len(have):
        raise FlowError(f".subckt {top} repeats a port: {header_ports}")
    missing = sorted(want - set(have))
    extra = sorted(set(have) - want)
    if missing or extra:
        raise FlowError(f".subckt {top} ports differ from the contract: missing {missing}, unexpected {extra}")
    return "XDUT " + " ".join(bench_node(p) for p in header_ports) + f" {top}"


@dataclass(frozen=True)
class Bench:
    kind: str                 # schematic | extracted
    corner_name: str
    corner: dict              # {mos, res, cap, temp_c, vin_v}
    code: int
    netlist: Path             # DUT netlist (.subckt top ...)
    top: str
    n_cells: int
    network: OutputNetwork
    vdd_v: float
    duty: float
    skip_periods: int
    take_periods: int
    tstep_s: float
    edge_s: float = EDGE_S
    extra_control: tuple[str, ...] = field(default=())

    @property
    def period_s(self) -> float:
        return 1.0 / self.network.fc_hz

    @property
    def t0_s(self) -> float:
        """50% crossing of the first pMOS turn-on of the positive side."""
        return self.edge_s

    @property
    def t_start_s(self) -> float:
        return self.skip_periods * self.period_s

    @property
    def t_stop_s(self) -> float:
        return (self.skip_periods + self.take_periods) * self.period_s

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.corner_name}_c{self.code}"

    def validate(self) -> None:
        if self.kind not in KINDS:
            raise FlowError(f"netlist kind {self.kind!r} not in {KINDS}")
        if not (isinstance(self.code, int) and 0 <= self.code <= self.n_cells):
            raise FlowError(f"code {self.code!r} outside 0..{self.n_cells}")
        if not 0.0 < self.duty < 1.0:
            raise FlowError(f"duty {self.duty} must be inside (0, 1) for non-overlapping drive")
        on = self.duty * self.period_s / 2.0
        if not self.edge_s < on:
            raise FlowError(f"edge {self.edge_s} s not shorter than the on time {on} s")
        if not (self.skip_periods >= 0 and self.take_periods >= 1):
            raise FlowError("skip_periods >= 0 and take_periods >= 1 required")
        if not (0 < self.tstep_s < self.period_s / 20):
            raise FlowError(f"tstep {self.tstep_s} s too coarse for the period {self.period_s} s")
        if not self.vdd_v > 0:
            raise FlowError(f"switch rail {self.vdd_v} V")
        for key in ("mos", "res", "cap", "temp_c"):
            if key not in self.corner:
                raise FlowError(f"corner {self.corner_name} lacks {key}")


def _pulse(v_off: float, v_on: float, t_on: float, b: Bench) -> str:
    """PULSE whose 50% crossings bound [t_on, t_on + D*T/2], period T."""
    te = b.edge_s
    pw = b.duty * b.period_s / 2.0 - te
    td = t_on - te / 2.0
    if td < 0:
        raise FlowError("negative pulse delay")
    return (f"PULSE({v_off:.6g} {v_on:.6g} {td:.9e} {te:.9e} {te:.9e} "
            f"{pw:.9e} {b.period_s:.9e})")


def drive_lines(b: Bench) -> list[str]:
    """Gate sources of every cell of both sides for code b.code."""
    lines = []
    v = b.vdd_v
    half = b.period_s / 2.0
    # (side, start of this side's Up phase)
    for side, t_up in (("p", b.t0_s), ("n", b.t0_s + half)):
        t_down = t_up + half if side == "p" else b.t0_s
        for i in range(b.n_cells):
            gp, gn = f"gp_{side}{i}", f"gn_{side}{i}"
            if i < b.code:
                # pMOS gate low during Up, nMOS gate high during Down
                lines.append(f"VGP{side.upper()}{i} {gp} 0 {_pulse(v, 0.0, t_up, b)}")
                lines.append(f"VGN{side.upper()}{i} {gn} 0 {_pulse(0.0, v, t_down, b)}")
            else:
                # idle: nMOS on, pMOS off -> bottom plate grounded
                lines.append(f"VGP{side.upper()}{i} {gp} 0 DC {v:.6g}")
                lines.append(f"VGN{side.upper()}{i} {gn} 0 DC {v:.6g}")
    return lines


def deck_text(b: Bench) -> str:
    b.validate()
    mdir = models_dir()
    try:
        netlist_text = Path(b.netlist).read_text()
    except OSError as exc:
        raise FlowError(f"DUT netlist unreadable: {b.netlist}: {exc}") from exc
    ports = subckt_ports(netlist_text, b.top)
    c = b.corner
    net = b.network
    lines = [
        f"* aster bench: {b.top} {b.kind} netlist, corner {b.corner_name}, code {b.code}",
        "* written by aster.bench.deck; every value computed from params and the specification",
        f".lib {mdir / 'cornerMOSlv.lib'} {c['mos']}",
        f".lib {mdir / 'cornerRES.lib'} {c['res']}",
        f".lib {mdir / 'cornerCAP.lib'} {c['cap']}",
        f".include {Path(b.netlist).resolve()}",
        f".temp {float(c['temp_c']):g}",
        ".option warn=1",
        "",
        "* DUT, ports matched by name",
        instance_line(b.top, ports, b.n_cells),
        "",
        "* switch rail",
        f"VRAIL vdd 0 DC {b.vdd_v:.6g}",
        "",
        f"* output network: {net.r_x_ohm} ohm single-sided at the top plates",
        *spice_lines(net, "p", "top_p", "u_p"),
        *spice_lines(net, "n", "top_n", "u_n"),
        f"RL u_p u_n {net.r_load_ohm:.9e}",
        "",
        f"* gate drive: D={b.duty}, T={b.period_s:.9e} s, edges {b.edge_s:.3e} s, code {b.code}",
        *drive_lines(b),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {b.tstep_s:.9e} {b.t_stop_s:.9e} 0 {b.tstep_s:.9e}",
        f"wrdata {WAVES_FILE} " + " ".join(VECTORS),
        *b.extra_control,
        "echo ASTER_BENCH_DONE",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def write(b: Bench, run_dir: Path) -> Path:
    """Write the deck and the kit's .spiceinit into run_dir; return the deck."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (WAVES_FILE, "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)
    deck = run_dir / DECK_FILE
    deck.write_text(deck_text(b))
    shutil.copyfile(kit_spiceinit(), run_dir / ".spiceinit")
    return deck


_LIB_RE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def deck_corner(text: str) -> dict:
    """Read back the corner a deck loads: {mos, res, cap, temp_c, vrail_v}.

    Used by tests to compare decks with the specification's corners.
    """
    out: dict = {}
    for line in text.splitlines():
        m = _LIB_RE.match(line)
        if m:
            lib = Path(m.group(1)).name
            key = {"cornerMOSlv.lib": "mos", "cornerRES.lib": "res", "cornerCAP.lib": "cap"}.get(lib)
            if key is None:
                raise FlowError(f"deck loads an unexpected library {lib}")
            if key in out:
                raise FlowError(f"deck loads {lib} twice")
            out[key] = m.group(2)
        elif line.lower().startswith(".temp"):
            out["temp_c"] = float(line.split()[1])
        elif line.upper().startswith("VRAIL "):
            toks = line.split()
            if toks[3].upper() != "DC":
                raise FlowError(f"rail source not DC: {line}")
            out["vrail_v"] = float(toks[4])
    return out
