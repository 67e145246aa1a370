"""A small SPICE reader: logical lines, .subckt ports, elements, flat device counts.

Reads the generator's ngspice netlist (X-prefixed kit devices), CDL
(M/C prefixes) and klayout-pex's extracted netlist, for the sign-off checks
and the benches. Anything it cannot read raises FlowError; it never
guesses.
"""
from __future__ import annotations

import re
from collections import Counter
from fractions import Fraction
from dataclasses import dataclass, field
from pathlib import Path

from .paths import FlowError


def spice_logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments ('*' lines, '$'/';' tails) and blanks.

    An end-of-line comment is '$' or ';' after white space and before white
    space or the line end (ngspice); a node named "\\$3" is not one.
    """
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _EOL_COMMENT.sub("", s).strip()
        if s.startswith("+"):
            if not lines:
                raise FlowError("netlist starts with a continuation line")
            lines[-1] += " " + s[1:].strip()
            continue
        if s:
            lines.append(s)
    return [s.strip() for s in lines if s.strip()]


_PARAM = re.compile(r"^[A-Za-z_][\w]*=")
_EOL_COMMENT = re.compile(r"\s[$;](\s.*)?$")


def subckt_ports(text: str) -> dict[str, list[str]]:
    """name -> port list, from every .subckt line (parameters key=value dropped)."""
    out: dict[str, list[str]] = {}
    for s in spice_logical_lines(text):
        tok = s.split()
        if tok[0].lower() != ".subckt":
            continue
        if len(tok) < 2:
            raise FlowError(f"unparsed .subckt line: {s!r}")
        ports = [t for t in tok[2:] if not _PARAM.match(t) and t.lower() != "params:"]
        if tok[1] in out:
            raise FlowError(f".subckt {tok[1]} defined twice")
        out[tok[1]] = ports
    return out


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "mil": 25.4e-6}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-zA-Z]*)$")

# Kit MOS models whose 'ng' parameter is the number of gate fingers.
MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})


_SUFFIX_EXACT = {"t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6),
                 "k": Fraction(10**3), "m": Fraction(1, 10**3), "u": Fraction(1, 10**6),
                 "n": Fraction(1, 10**9), "p": Fraction(1, 10**12), "f": Fraction(1, 10**15),
                 "a": Fraction(1, 10**18), "mil": Fraction(254, 10**7)}


def spice_number(tok: str) -> float:
    m = _NUM.match(tok.strip().lower())
    if not m:
        raise FlowError(f"not a SPICE number: {tok!r}")
    val = float(m.group(1))
    if m.group(2):
        val *= _SUFFIX[m.group(2)]
    return val


def spice_fraction(tok: str) -> Fraction:
    """The exact value of a SPICE number's decimal text (4u -> 4/10**6)."""
    m = _NUM.match(tok.strip().lower())
    if not m:
        raise FlowError(f"not a SPICE number: {tok!r}")
    val = Fraction(m.group(1))
    if m.group(2):
        val *= _SUFFIX_EXACT[m.group(2)]
    return val


def is_number(tok: str) -> bool:
    return bool(_NUM.match(tok.strip().lower()))


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str | None          # None: a plain R/C/L with a value (a parasitic)
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


def parse_element(line: str) -> Element:
    tok = line.split()
    name = tok[0]
    params: dict[str, str] = {}
    pos: list[str] = []
    for t in tok[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise FlowError(f"unparsed parameter {t!r} in {line!r}")
            params[k.lower()] = v
        else:
            pos.append(t)
    kind = name[0].upper()
    if kind == "X":
        if len(pos) < 2:
            raise FlowError(f"unparsed instance line {line!r}")
        return Element(name, pos[:-1], pos[-1], params)
    if kind == "M":
        if len(pos) != 5:
            raise FlowError(f"MOS line without 4 nodes and a model: {line!r}")
        return Element(name, pos[:4], pos[4], params)
    if kind in "RCL":
        models = [p for p in pos[2:] if not is_number(p)]
        if len(pos) < 3 or len(models) > 1:
            raise FlowError(f"unparsed {kind} line {line!r}")
        if models:
            return Element(name, pos[:pos.index(models[0])], models[0], params)
        if len(pos) != 3:
            raise FlowError(f"unparsed {kind} line {line!r}")
        return Element(name, pos[:2], None, {"value": pos[2], **params})
    raise FlowError(f"element kind {kind!r} not known to this reader: {line!r}")


def parse_netlist(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for s in spice_logical_lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise FlowError(f"nested .subckt at {s!r}")
            tok = s.split()
            if len(tok) < 2 or tok[1] in subs:
                raise FlowError(f"bad or repeated .subckt line {s!r}")
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            if cur is None:
                raise FlowError(".ends without .subckt")
            cur = None
        elif low.startswith("."):
            if cur is not None:
                raise FlowError(f"control line {s!r} inside .subckt {cur.name}")
            # top-level control lines (.end, .include ...) are not devices
        else:
            if cur is None:
                raise FlowError(f"element outside any .subckt: {s!r}")
            cur.elements.append(parse_element(s))
    if cur is not None:
        raise FlowError(f".subckt {cur.name} without .ends")
    return subs


def exact_text(x: Fraction) -> str:
    """An exact value as decimal text when it has one (4000, 4000.4), else p/q."""
    x = Fraction(x)
    d, twos, fives = x.denominator, 0, 0
    while d % 2 == 0:
        d, twos = d // 2, twos + 1
    while d % 5 == 0:
        d, fives = d // 5, fives + 1
    if d != 1:
        return f"{x.numerator}/{x.denominator}"
    k = max(twos, fives)
    digits = str(abs(x.numerator) * 10**k // x.denominator).rjust(k + 1, "0")
    text = digits if k == 0 else (digits[:-k] + "." + digits[-k:]).rstrip("0").rstrip(".")
    return ("-" if x < 0 else "") + text


@dataclass
class DeviceTally:
    """Flattened tally of one model under a top cell; sizes are exact
    (fractions.Fraction of nanometres, from the SPICE numbers' decimal text)."""
    instances: int = 0
    fingers: int = 0
    w_total_nm: Fraction = Fraction(0)
    # (W of one finger, L) in nm -> number of fingers; W of a finger is the
    # instance's w over its ng (the kit models take w as the total width).
    finger_wl: Counter = field(default_factory=Counter)

    def as_dict(self) -> dict:
        return {"instances": self.instances, "fingers": self.fingers,
                "w_total_nm": exact_text(self.w_total_nm),
                "finger_w_l_nm": {f"{exact_text(w)}x{exact_text(l)}": n
                                  for (w, l), n in sorted(self.finger_wl.items())}}


def _nm(params: dict[str, str], key: str, where: str) -> Fraction:
    """params[key] in nanometres, exactly."""
    if key not in params:
        raise FlowError(f"{where}: no {key}=")
    return spice_fraction(params[key]) * 10**9


def whole_param(el: Element, key: str, where: str) -> int:
    """A count parameter of a device line (ng fingers, m multiplier): a whole
    number >= 1, 1 when absent."""
    v = spice_fraction(el.params.get(key, "1"))
    if v.denominator != 1 or v < 1:
        raise FlowError(f"{where}: {key}={el.params.get(key)} is not a whole number >= 1")
    return int(v)


def flat_tally(subs: dict[str, Subckt], top: str) -> tuple[dict[str, DeviceTally], dict[str, int]]:
    """Per-model device tallies and parasitic element counts, flattened from top."""
    if top not in subs:
        raise FlowError(f"no .subckt {top} in the netlist (have {sorted(subs)})")
    tallies: dict[str, DeviceTally] = {}
    parasitics: Counter = Counter()

    def walk(name: str, mult: int, stack: tuple[str, ...]) -> None:
        if name in stack:
            raise FlowError(f"recursive .subckt {name}")
        for el in subs[name].elements:
            if el.model is None:
                parasitics[el.name[0].upper()] += mult
                continue
            if el.model in subs:
                walk(el.model, mult, stack + (name,))
                continue
            t = tallies.setdefault(el.model, DeviceTally())
            where = f"{el.name} in {name}"
            ng = whole_param(el, "ng", where)
            m = mult * whole_param(el, "m", where)
            t.instances += m
            t.fingers += m * ng
            w = _nm(el.params, "w", where)
            l = _nm(el.params, "l", where)
            t.w_total_nm += m * w
            t.finger_wl[(w / ng, l)] += m * ng
    walk(top, 1, ())
    return tallies, dict(parasitics)


def read_netlist(path: Path) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"netlist missing: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"netlist empty: {path}")
    return parse_netlist(text)


def flat_device_nets(subs: dict[str, Subckt], top: str) -> set[str]:
    """Distinct flat nets that touch a device terminal (hierarchical names for internal nets)."""
    nets: set[str] = set()

    def walk(name: str, portmap: dict[str, str], prefix: str) -> None:
        sub = subs[name]
        for el in sub.elements:
            if el.model is None:
                continue
            mapped = [portmap.get(n, prefix + n) for n in el.nodes]
            if el.model in subs:
                child = subs[el.model]
                if len(child.ports) != len(mapped):
                    raise FlowError(f"{el.name} in {name}: {len(mapped)} nodes for "
                                    f"{len(child.ports)} ports of {el.model}")
                walk(el.model, dict(zip(child.ports, mapped)), f"{prefix}{el.name}/")
            else:
                nets.update(mapped)

    if top not in subs:
        raise FlowError(f"no .subckt {top} in the netlist")
    walk(top, {p: p for p in subs[top].ports}, "")
    return nets


def parasitic_only_nodes(subs: dict[str, Subckt]) -> dict[str, list[str]]:
    """Per sub-circuit: nodes that only parasitic R/C elements touch (no port, no device)."""
    out: dict[str, list[str]] = {}
    for name, sub in subs.items():
        para, real = set(), set(sub.ports)
        for el in sub.elements:
            (para if el.model is None else real).update(el.nodes)
        lone = sorted(para - real)
        if lone:
            out[name] = lone
    return out
