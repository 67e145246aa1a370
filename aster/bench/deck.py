"""ngspice transient deck of the gated slice: one per (netlist kind, corner, code).

Every port of the DUT is found by its role, read from the top cell's
manifest key `bench_roles` (interface contract of part 1a, "Signals and
the bench"); the bench types no port name. Its own nodes are named after
the roles (ROLE_NODES). The DUT is instantiated by port name: the order
is the one of the netlist's own `.subckt` header (an extracted netlist may
order its ports otherwise). A role's port that the header lacks, a header
port with no role, or a missing or garbled `bench_roles` is a FlowError.

Bench (per side, the positive side shown; the negative side is the same
shifted by T/2):

- the output network of aster.bench.network on each output (L1/R1 to
  ground, R2/L2 to u+-, Cm to ground, R_L between u+ and u-);
- switch rail: an ideal source VRAIL of aster.spec.switch_rail_v(); its
  power P_s is the DE figure;
- driver rail: a separate ideal source VDRIVE at the corner's input-rail
  voltage vin_v (1.2 V nominal); its power P_drv is reported beside P_s,
  not in DE;
- phases: ideal PULSE sources at levels 0 and VDRV with linear edges of
  EDGE_S, times between 50 % crossings, as in "RF Switched-Capacitor Power
  Amplifier Modeling", Section II.B / Fig. 5: phi_p (pMOS on, "Up") is on
  for D*T/2 from t0, phi_n (nMOS on, "Down") for D*T/2 from t0 + T/2,
  leaving gaps of (1-D)*T/2 (Open1/Open2). The php line of a side is phi_p
  (high = pMOS on), its phnb line NOT phi_n (high = nMOS off);
- code bits: static DC sources at 0 or VDRV, the code n in binary with
  code_bits[i] of weight 2^i. The DUT's decoder enables cells k < n; idle
  cells hold their nMOS on and pMOS off (bottom plate grounded);
- probes: `bench_roles` lists named probes a side (at least one; names
  unique within a side), each the switch gates GP, GN of one cell (the
  slice: its cell 0, "cell0"; the 64-cell array: the cells nearest to and
  farthest from the phase inputs, "near" and "far"). Every probe's gates
  are written as waves on bench nodes named after the side and the probe
  (probe_nodes), and so are the phase lines (the input gap);
- output currents: a 0 V source in series between each output port of the
  DUT (bench node top_p, top_n) and its side's network node (out_p,
  out_n); its branch current is the current into the DUT's output port.

The kit's corner libraries are loaded with `.lib` from
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models; the kit's .spiceinit is
copied beside the deck (it loads the PSP OSDI models) and the run uses
PDK=ihp-sg13g2; `set num_threads=1` keeps ngspice on one thread.
"""
from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..paths import FlowError, pdk_root
from .network import OutputNetwork, spice_lines

KINDS = ("schematic", "extracted")
SIDES = ("P", "N")

# Edge time of the ideal phase sources: a linear ramp of 10 ps (0 to 100%),
# a quarter of the (1-D)*T/2 = 45.5 ps dead time at 2.2 GHz and D = 0.8.
EDGE_S = 10e-12

WAVES_FILE = "waves.txt"
DECK_FILE = "bench.cir"

# Sources of the rails (their branch currents are written as waves).
SWITCH_SOURCE = "VRAIL"
DRIVER_SOURCE = "VDRIVE"

# Bench nodes by role (the DUT's ports are mapped onto these; the probes'
# nodes are named per probe by probe_nodes).
ROLE_NODES = {
    "outputs": {"P": "top_p", "N": "top_n"},
    "switch_rail": "vsw",
    "driver_rail": "vdrv",
    "ground": "0",
    "phases": {"P": {"php": "php_p", "phnb": "phnb_p"}, "N": {"php": "php_n", "phnb": "phnb_n"}},
}
# The output network's node of each side (the 0 V source OUTPUT_SOURCES[s]
# joins it to the DUT's output port, node ROLE_NODES["outputs"][s]).
NET_NODES = {"P": "out_p", "N": "out_n"}
OUTPUT_SOURCES = {"P": "VITOP_P", "N": "VITOP_N"}
U_NODES = {"P": "u_p", "N": "u_n"}


def bit_node(i: int) -> str:
    return f"bit{i}"


def probe_nodes(side: str, name: str) -> dict[str, str]:
    """Bench nodes of one probe's switch gates: {"gp": ..., "gn": ...}."""
    s, n = side.lower(), name.lower()
    return {"gp": f"gp_{s}_{n}", "gn": f"gn_{s}_{n}"}


# Vectors written by wrdata whatever the probes, in order (time comes first
# as the scale); vectors(roles) appends every probe's two gates.
BASE_VECTORS = ["v(out_p)", "v(out_n)", "v(u_p)", "v(u_n)",
                "v(vsw)", f"i({SWITCH_SOURCE.lower()})", "v(vdrv)", f"i({DRIVER_SOURCE.lower()})",
                f"i({OUTPUT_SOURCES['P'].lower()})", f"i({OUTPUT_SOURCES['N'].lower()})",
                "v(php_p)", "v(phnb_p)", "v(php_n)", "v(phnb_n)"]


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


# ---------------------------------------------------------------- roles

_PORT_RE = re.compile(r"^[^\s=(),]+$")
# A probe's name becomes part of bench node names and of the result key
# "<side>.<name>": letters, digits and underscores, a letter first.
_PROBE_NAME_RE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Probe:
    """One probed cell: the ports of its pMOS and nMOS switch gates, and the
    cell's place k in the thermometer order (the decoder enables it at
    codes n > k; below that it is idle, its gates static)."""

    name: str
    gp: str
    gn: str
    cell: int = 0


@dataclass(frozen=True)
class Roles:
    """The DUT's ports by role (from the manifest's `bench_roles`)."""

    outputs: tuple[str, str]                  # (P, N)
    switch_rail: str
    driver_rail: str
    ground: str
    phases: tuple[tuple[str, str], ...]       # per side (P, N): (php, phnb)
    code_bits: tuple[str, ...]                # code_bits[i] has weight 2^i
    probes: tuple[tuple[Probe, ...], ...]     # per side (P, N): its probes, in manifest order

    def side_probes(self) -> list[tuple[str, Probe]]:
        """(side, probe) of every probe, side P first, manifest order."""
        return [(s, p) for k, s in enumerate(SIDES) for p in self.probes[k]]

    def port_nodes(self) -> dict[str, str]:
        """DUT port (upper case) -> bench node."""
        pairs = [(self.outputs[k], ROLE_NODES["outputs"][s]) for k, s in enumerate(SIDES)]
        pairs += [(self.switch_rail, ROLE_NODES["switch_rail"]),
                  (self.driver_rail, ROLE_NODES["driver_rail"]),
                  (self.ground, ROLE_NODES["ground"])]
        for k, s in enumerate(SIDES):
            pairs += [(self.phases[k][0], ROLE_NODES["phases"][s]["php"]),
                      (self.phases[k][1], ROLE_NODES["phases"][s]["phnb"])]
        for s, p in self.side_probes():
            nodes = probe_nodes(s, p.name)
            pairs += [(p.gp, nodes["gp"]), (p.gn, nodes["gn"])]
        pairs += [(p, bit_node(i)) for i, p in enumerate(self.code_bits)]
        return {p.upper(): n for p, n in pairs}

    def ports(self) -> list[str]:
        return list(self.port_nodes())


def vectors(roles: Roles) -> list[str]:
    """Vectors a bench of these roles writes, in order: BASE_VECTORS, then
    v(gp), v(gn) of every probe (side P first, manifest order)."""
    out = list(BASE_VECTORS)
    for s, p in roles.side_probes():
        nodes = probe_nodes(s, p.name)
        out += [f"v({nodes['gp']})", f"v({nodes['gn']})"]
    return out


def _role_map(obj: object, keys: tuple[str, ...], where: str) -> dict:
    if not isinstance(obj, dict):
        raise FlowError(f"bench_roles garbled: {where} is {obj!r}, not a map")
    if set(obj) != set(keys):
        raise FlowError(f"bench_roles garbled: {where} has keys {sorted(obj)}, "
                        f"expected {sorted(keys)}")
    return obj


def _port_name(obj: object, where: str) -> str:
    if not isinstance(obj, str) or not _PORT_RE.match(obj):
        raise FlowError(f"bench_roles garbled: {where} is {obj!r}, not a port name")
    return obj


def _probe_list(obj: object, side: str) -> tuple[Probe, ...]:
    """The probes of one side: a non-empty list of {"name", "gp", "gn",
    "cell"} ("cell": the probed cell's place in the thermometer order, a
    whole number >= 0), names unique within the side (without case: they
    name bench nodes, and ngspice folds case)."""
    where = f"probes.{side}"
    if not isinstance(obj, list) or not obj:
        raise FlowError(f"bench_roles garbled: {where} is {obj!r}, not a non-empty list of probes")
    out = []
    for i, item in enumerate(obj):
        m = _role_map(item, ("name", "gp", "gn", "cell"), f"{where}[{i}]")
        name = m["name"]
        if not isinstance(name, str) or not _PROBE_NAME_RE.match(name):
            raise FlowError(f"bench_roles garbled: {where}[{i}].name is {name!r}, not a probe name "
                            "(letters, digits, underscores, a letter first)")
        cell = m["cell"]
        if isinstance(cell, bool) or not isinstance(cell, int) or cell < 0:
            raise FlowError(f"bench_roles garbled: {where}[{i}].cell is {cell!r}, not a cell's place "
                            "in the thermometer order (a whole number >= 0)")
        out.append(Probe(name=name, gp=_port_name(m["gp"], f"{where}[{i}].gp"),
                         gn=_port_name(m["gn"], f"{where}[{i}].gn"), cell=cell))
    names = [p.name.lower() for p in out]
    twice = sorted({p.name for p in out if names.count(p.name.lower()) > 1})
    if twice:
        raise FlowError(f"bench_roles garbled: {where} names probe(s) {twice} more than once")
    return tuple(out)


def parse_roles(obj: object, where: str = "manifest") -> Roles:
    """Roles from a manifest's `bench_roles` value; FlowError when it is
    missing (None), not of the contract's shape, or names a port twice.
    `probes` maps each side to a non-empty list of {"name", "gp", "gn", "cell"}."""
    if obj is None:
        raise FlowError(f"{where} has no \"bench_roles\": the bench cannot tell the DUT's ports")
    top = _role_map(obj, ("outputs", "switch_rail", "driver_rail", "ground", "phases",
                          "code_bits", "probes"), "bench_roles")
    outs = _role_map(top["outputs"], SIDES, "outputs")
    phases = _role_map(top["phases"], SIDES, "phases")
    probes = _role_map(top["probes"], SIDES, "probes")
    ph, pr = [], []
    for s in SIDES:
        m = _role_map(phases[s], ("php", "phnb"), f"phases.{s}")
        ph.append((_port_name(m["php"], f"phases.{s}.php"), _port_name(m["phnb"], f"phases.{s}.phnb")))
        pr.append(_probe_list(probes[s], s))
    bits = top["code_bits"]
    if not isinstance(bits, list) or not bits:
        raise FlowError(f"bench_roles garbled: code_bits is {bits!r}, not a non-empty list")
    roles = Roles(
        outputs=tuple(_port_name(outs[s], f"outputs.{s}") for s in SIDES),
        switch_rail=_port_name(top["switch_rail"], "switch_rail"),
        driver_rail=_port_name(top["driver_rail"], "driver_rail"),
        ground=_port_name(top["ground"], "ground"),
        phases=tuple(ph),
        code_bits=tuple(_port_name(b, f"code_bits[{i}]") for i, b in enumerate(bits)),
        probes=tuple(pr))
    names = [roles.outputs[0], roles.outputs[1], roles.switch_rail, roles.driver_rail,
             roles.ground, *[p for pair in ph for p in pair], *roles.code_bits,
             *[x for side in pr for p in side for x in (p.gp, p.gn)]]
    upper = [n.upper() for n in names]
    twice = sorted({n for n in upper if upper.count(n) > 1})
    if twice:
        raise FlowError(f"bench_roles garbled: port(s) {twice} given more than one role")
    return roles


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


def instance_line(top: str, header_ports: list[str], roles: Roles) -> str:
    """`XDUT ... top`, nodes in the header's own order, matched by name."""
    nodes = roles.port_nodes()
    have = [p.upper() for p in header_ports]
    if len(set(have)) != len(have):
        raise FlowError(f".subckt {top} repeats a port: {header_ports}")
    missing = [p for p in nodes if p not in set(have)]
    extra = [p for p in header_ports if p.upper() not in nodes]
    if missing or extra:
        raise FlowError(f".subckt {top} ports differ from bench_roles: missing {missing}, "
                        f"without a role {extra}")
    return "XDUT " + " ".join(nodes[p] for p in have) + f" {top}"


# ---------------------------------------------------------------- the bench

@dataclass(frozen=True)
class Bench:
    kind: str                 # schematic | extracted
    corner_name: str
    corner: dict              # {mos, res, cap, temp_c, vin_v}
    code: int
    netlist: Path             # DUT netlist (.subckt top ...)
    top: str
    n_cells: int
    roles: Roles
    network: OutputNetwork
    vdd_v: float              # switch rail
    duty: float
    skip_periods: int
    take_periods: int
    tstep_s: float
    edge_s: float = EDGE_S
    extra_control: tuple[str, ...] = field(default=())

    @property
    def vdrv_v(self) -> float:
        """Driver rail: the corner's input-rail voltage."""
        return float(self.corner["vin_v"])

    @property
    def period_s(self) -> float:
        return 1.0 / self.network.fc_hz

    @property
    def t0_s(self) -> float:
        """50% crossing of the first phi_p rise of the positive side."""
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

    def bits(self) -> list[int]:
        """The code in binary, code_bits order (least significant first)."""
        return [(self.code >> i) & 1 for i in range(len(self.roles.code_bits))]

    def validate(self) -> None:
        if self.kind not in KINDS:
            raise FlowError(f"netlist kind {self.kind!r} not in {KINDS}")
        if not isinstance(self.roles, Roles):
            raise FlowError("bench has no port roles")
        if not (isinstance(self.code, int) and 0 <= self.code <= self.n_cells):
            raise FlowError(f"code {self.code!r} outside 0..{self.n_cells}")
        k = len(self.roles.code_bits)
        if self.n_cells >= 2 ** k:
            raise FlowError(f"{k} code bits cannot hold the codes 0..{self.n_cells}")
        if not 0.0 < self.duty < 1.0:
            raise FlowError(f"duty {self.duty} must be inside (0, 1) for non-overlapping drive")
        on = self.duty * self.period_s / 2.0
        if not self.edge_s < on:
            raise FlowError(f"edge {self.edge_s} s not shorter than the on time {on} s")
        if not self.edge_s < (1.0 - self.duty) * self.period_s / 2.0:
            raise FlowError(f"edge {self.edge_s} s not shorter than the phase gap")
        if not (self.skip_periods >= 0 and self.take_periods >= 1):
            raise FlowError("skip_periods >= 0 and take_periods >= 1 required")
        if not (0 < self.tstep_s < self.period_s / 20):
            raise FlowError(f"tstep {self.tstep_s} s too coarse for the period {self.period_s} s")
        if not self.vdd_v > 0:
            raise FlowError(f"switch rail {self.vdd_v} V")
        for key in ("mos", "res", "cap", "temp_c", "vin_v"):
            if key not in self.corner:
                raise FlowError(f"corner {self.corner_name} lacks {key}")
        v = self.corner["vin_v"]
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
            raise FlowError(f"corner {self.corner_name}: vin_v {v!r} is not a positive voltage")


def _pulse(v_off: float, v_on: float, t_on: float, b: Bench) -> str:
    """PULSE whose 50% crossings bound [t_on, t_on + D*T/2], period T."""
    te = b.edge_s
    pw = b.duty * b.period_s / 2.0 - te
    td = t_on - te / 2.0
    if td < 0:
        raise FlowError("negative pulse delay")
    return (f"PULSE({v_off:.6g} {v_on:.6g} {td:.9e} {te:.9e} {te:.9e} "
            f"{pw:.9e} {b.period_s:.9e})")


def phase_times(b: Bench) -> dict[str, tuple[float, float]]:
    """Side -> (start of phi_p, start of phi_n), 50% crossings, in [0, T)."""
    half = b.period_s / 2.0
    return {"P": (b.t0_s, b.t0_s + half), "N": (b.t0_s + half, b.t0_s)}


def drive_lines(b: Bench) -> list[str]:
    """Phase sources of both sides and the static code bits."""
    v = b.vdrv_v
    lines = []
    for s, (t_p, t_n) in phase_times(b).items():
        php = ROLE_NODES["phases"][s]["php"]
        phnb = ROLE_NODES["phases"][s]["phnb"]
        # php high while phi_p is on; phnb low while phi_n is on
        lines.append(f"V{php.upper()} {php} 0 {_pulse(0.0, v, t_p, b)}")
        lines.append(f"V{phnb.upper()} {phnb} 0 {_pulse(v, 0.0, t_n, b)}")
    for i, bit in enumerate(b.bits()):
        lines.append(f"VBIT{i} {bit_node(i)} 0 DC {v if bit else 0.0:.6g}")
    return lines


def corner_lines(corner: dict, netlist: Path) -> list[str]:
    """The kit's corner libraries (MOS, resistor, capacitor sections of the
    corner), the DUT netlist, the temperature and `.option warn=1`."""
    mdir = models_dir()
    return [
        f".lib {mdir / 'cornerMOSlv.lib'} {corner['mos']}",
        f".lib {mdir / 'cornerRES.lib'} {corner['res']}",
        f".lib {mdir / 'cornerCAP.lib'} {corner['cap']}",
        f".include {Path(netlist).resolve()}",
        f".temp {float(corner['temp_c']):g}",
        ".option warn=1",
    ]


def control_lines(tstep_s: float, t_stop_s: float, vectors: list[str],
                  extra: tuple[str, ...] | list[str] = ()) -> list[str]:
    """The `.control` block of a bench: one ngspice thread, the transient
    with its largest step pinned to the step, the vectors written to
    WAVES_FILE with full digits, `extra` commands, the completion mark and
    `quit` (without it `ngspice -b` runs the analysis twice)."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {tstep_s:.9e} {t_stop_s:.9e} 0 {tstep_s:.9e}",
        f"wrdata {WAVES_FILE} " + " ".join(vectors),
        *extra,
        "echo ASTER_BENCH_DONE",
        "quit",
    ]


def deck_text(b: Bench) -> str:
    b.validate()
    try:
        netlist_text = Path(b.netlist).read_text()
    except OSError as exc:
        raise FlowError(f"DUT netlist unreadable: {b.netlist}: {exc}") from exc
    ports = subckt_ports(netlist_text, b.top)
    c = b.corner
    net = b.network
    out = NET_NODES
    top = ROLE_NODES["outputs"]
    lines = [
        f"* aster bench: {b.top} {b.kind} netlist, corner {b.corner_name}, code {b.code}",
        "* written by aster.bench.deck; every value computed from params and the specification,",
        "* every DUT port found by its role in the manifest's bench_roles",
        *corner_lines(c, b.netlist),
        "",
        "* DUT, ports matched by name",
        instance_line(b.top, ports, b.roles),
        "",
        "* switch rail (P_s, the DE figure) and driver rail (P_drv, the corner's vin_v)",
        f"{SWITCH_SOURCE} {ROLE_NODES['switch_rail']} 0 DC {b.vdd_v:.6g}",
        f"{DRIVER_SOURCE} {ROLE_NODES['driver_rail']} 0 DC {b.vdrv_v:.6g}",
        "",
        "* output currents: 0 V sources from each network node into the DUT's output port",
        *[f"{OUTPUT_SOURCES[s]} {out[s]} {top[s]} DC 0" for s in SIDES],
        "",
        f"* output network: {net.r_x_ohm} ohm single-sided at the top plates",
        *spice_lines(net, "p", out["P"], U_NODES["P"]),
        *spice_lines(net, "n", out["N"], U_NODES["N"]),
        f"RL {U_NODES['P']} {U_NODES['N']} {net.r_load_ohm:.9e}",
        "",
        f"* phases: D={b.duty}, T={b.period_s:.9e} s, edges {b.edge_s:.3e} s, levels 0/{b.vdrv_v:g} V;"
        f" code {b.code} = bits {''.join(str(x) for x in reversed(b.bits()))}",
        *drive_lines(b),
        "",
        *control_lines(b.tstep_s, b.t_stop_s, vectors(b.roles), b.extra_control),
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
    """Read back the corner a deck loads: {mos, res, cap, temp_c, vrail_v,
    vdrv_v} (the switch and driver rail sources).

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
        elif line.upper().startswith((SWITCH_SOURCE + " ", DRIVER_SOURCE + " ")):
            toks = line.split()
            if toks[3].upper() != "DC":
                raise FlowError(f"rail source not DC: {line}")
            key = "vrail_v" if toks[0].upper() == SWITCH_SOURCE else "vdrv_v"
            if key in out:
                raise FlowError(f"deck has two {toks[0]} sources")
            out[key] = float(toks[4])
    return out
