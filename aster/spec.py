"""The specification file: loading and validation.

spec/specification.toml holds the corners, the bench supply and one
[[row]] per row of the hand-over brief's table (use cases 1 and 3 of the
hand-over brief). spec/brief_items.toml lists what the brief and the
issue ask to be built, each built or not. spec/met_rows.toml lists the
rows once met: each of them fails the gate when it is missed.

Everything here raises FlowError on a file it cannot read or a field it
does not understand: an unknown sense, a missing field, an unknown unit.
"""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

from .paths import REPO, FlowError

SPEC_FILE = REPO / "spec" / "specification.toml"
ITEMS_FILE = REPO / "spec" / "brief_items.toml"
MET_FILE = REPO / "spec" / "met_rows.toml"

CORNER_KEYS = {"mos", "res", "cap", "temp_c", "vin_v"}

# Senses a row can have. A bounded sense compares one figure with `limit`;
# strictly_increasing takes `points` figures in order and has no limit.
BOUNDED_SENSES = {
    "min": ">=",
    "max": "<=",
    "strict_min": ">",
    "strict_max": "<",
}
SEQUENCE_SENSES = {"strictly_increasing": "each above the one before"}
SENSES = {**BOUNDED_SENSES, **SEQUENCE_SENSES}
LOWER_BOUNDED = {"min", "strict_min", "strictly_increasing"}
UPPER_BOUNDED = {"max", "strict_max"}

# unit -> (dimension, factor to the dimension's base unit). Logarithmic
# units (dBm, dB) convert only to themselves. "1" is a plain ratio.
UNITS: dict[str, tuple[str, float]] = {
    "dBm": ("power_log", 1.0),
    "dB": ("ratio_log", 1.0),
    "1": ("ratio", 1.0),
    "%": ("ratio", 1e-2),
    "W": ("power", 1.0),
    "mW": ("power", 1e-3),
    "uW": ("power", 1e-6),
    "V": ("voltage", 1.0),
    "mV": ("voltage", 1e-3),
    "A": ("current", 1.0),
    "mA": ("current", 1e-3),
    "uA": ("current", 1e-6),
    "s": ("time", 1.0),
    "ns": ("time", 1e-9),
    "ps": ("time", 1e-12),
    "us": ("time", 1e-6),
    "Hz": ("frequency", 1.0),
    "MHz": ("frequency", 1e6),
    "GHz": ("frequency", 1e9),
    "m2": ("area", 1.0),
    "mm2": ("area", 1e-6),
    "um2": ("area", 1e-12),
    "deg": ("angle", 1.0),
}

ROW_REQUIRED = ("id", "quantity", "sense", "unit", "kind", "corners",
                "conditions", "bench", "measure", "brief", "source")
ROW_OPTIONAL = ("limit", "points", "prints", "notes")
ROW_KINDS = ("binding", "stretch")

ITEM_REQUIRED = ("id", "kind", "what", "status", "source")
ITEM_OPTIONAL = ("path", "test", "planned", "design", "brief", "reason", "notes")
ITEM_KINDS = ("cell", "view", "step", "bench", "check", "model", "fault",
              "document", "test")
ITEM_STATUSES = ("built", "not_built", "not_applicable")

_ID = re.compile(r"^[a-z][a-z0-9_]*$")


def _load_toml(path: Path, what: str) -> dict:
    try:
        with Path(path).open("rb") as fh:
            return tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise FlowError(f"{what} unreadable: {path}: {exc}") from exc


def load_toml(path: Path, what: str) -> dict:
    """A TOML file; FlowError naming `what` when it is missing or garbled."""
    return _load_toml(path, what)


def load(path: Path = SPEC_FILE) -> dict:
    return _load_toml(path, "specification")


def corners(spec: dict | None = None) -> dict[str, dict]:
    """Corner name -> {mos, res, cap, temp_c, vin_v}, in file order."""
    spec = load() if spec is None else spec
    out = {}
    for name, c in spec.get("corners", {}).items():
        missing = CORNER_KEYS - set(c)
        if missing:
            raise FlowError(f"corner {name} lacks {sorted(missing)}")
        out[name] = dict(c)
    if not out:
        raise FlowError("specification has no corners")
    return out


def switch_rail_v(spec: dict | None = None) -> float:
    spec = load() if spec is None else spec
    try:
        return float(spec["bench_supply"]["switch_rail_v"])
    except KeyError as exc:
        raise FlowError("specification lacks bench_supply.switch_rail_v") from exc


# ---------------------------------------------------------------- units

def unit(name: object) -> tuple[str, float]:
    """(dimension, factor) of a unit name; FlowError if not understood."""
    if not isinstance(name, str) or name not in UNITS:
        raise FlowError(f"unit not understood: {name!r} (known: {', '.join(UNITS)})")
    return UNITS[name]


def convert(value: float, from_unit: str, to_unit: str) -> float:
    """value in from_unit -> value in to_unit (same dimension only)."""
    dim_a, fa = unit(from_unit)
    dim_b, fb = unit(to_unit)
    if dim_a != dim_b:
        raise FlowError(f"cannot convert {from_unit} ({dim_a}) to {to_unit} ({dim_b})")
    return float(value) * fa / fb


def _is_number(x: object) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# ---------------------------------------------------------------- rows

def validate_row(row: object, corner_names: set[str]) -> dict:
    """Check one row; return it unchanged or raise FlowError naming the fault."""
    if not isinstance(row, dict):
        raise FlowError(f"row is not a table: {row!r}")
    rid = row.get("id", "<no id>")
    missing = [k for k in ROW_REQUIRED if k not in row]
    if missing:
        raise FlowError(f"row {rid}: missing field(s) {missing}")
    unknown = sorted(set(row) - set(ROW_REQUIRED) - set(ROW_OPTIONAL))
    if unknown:
        raise FlowError(f"row {rid}: unknown field(s) {unknown}")
    if not isinstance(rid, str) or not _ID.match(rid):
        raise FlowError(f"row id {rid!r} is not a lower-case name")
    for key in ("quantity", "bench", "measure", "brief", "source"):
        if not isinstance(row[key], str) or not row[key].strip():
            raise FlowError(f"row {rid}: {key} must be a non-empty string")
    sense = row["sense"]
    if sense not in SENSES:
        raise FlowError(f"row {rid}: unknown sense {sense!r} (known: {', '.join(SENSES)})")
    unit(row["unit"])  # raises on a unit not understood
    if sense in BOUNDED_SENSES:
        if "limit" not in row:
            raise FlowError(f"row {rid}: sense {sense} needs a limit")
        if not _is_number(row["limit"]):
            raise FlowError(f"row {rid}: limit {row['limit']!r} is not a finite number")
        if "points" in row:
            raise FlowError(f"row {rid}: points belongs to strictly_increasing rows only")
    else:
        if "limit" in row:
            raise FlowError(f"row {rid}: sense {sense} takes no limit")
        pts = row.get("points")
        if not isinstance(pts, int) or isinstance(pts, bool) or pts < 2:
            raise FlowError(f"row {rid}: sense {sense} needs points (an integer >= 2)")
    if row["kind"] not in ROW_KINDS:
        raise FlowError(f"row {rid}: kind {row['kind']!r} is neither binding nor stretch")
    cs = row["corners"]
    if not isinstance(cs, list) or not all(isinstance(c, str) for c in cs):
        raise FlowError(f"row {rid}: corners must be a list of corner names")
    if len(set(cs)) != len(cs):
        raise FlowError(f"row {rid}: a corner is listed twice: {cs}")
    bad = [c for c in cs if c not in corner_names]
    if bad:
        raise FlowError(f"row {rid}: unknown corner(s) {bad} (spec has {sorted(corner_names)})")
    if row["kind"] == "binding" and not cs:
        raise FlowError(f"row {rid}: a binding row is judged at corners; none listed")
    if not isinstance(row["conditions"], dict):
        raise FlowError(f"row {rid}: conditions must be a table")
    prints = row.get("prints", [])
    if not isinstance(prints, list) or not all(isinstance(p, str) for p in prints):
        raise FlowError(f"row {rid}: prints must be a list of names")
    return row


def rows(spec: dict | None = None) -> list[dict]:
    """Every [[row]] of the specification, validated, in file order."""
    spec = load() if spec is None else spec
    names = set(corners(spec))
    raw = spec.get("row")
    if not isinstance(raw, list) or not raw:
        raise FlowError("specification has no [[row]] entries")
    out, seen = [], set()
    for r in raw:
        validate_row(r, names)
        if r["id"] in seen:
            raise FlowError(f"row id {r['id']} appears twice")
        seen.add(r["id"])
        out.append(r)
    return out


def describe_limit(row: dict) -> str:
    """'>= 8 dBm', '< 2 us', 'strictly increasing over 65 points'."""
    if row["sense"] in BOUNDED_SENSES:
        return f"{BOUNDED_SENSES[row['sense']]} {row['limit']:g} {row['unit']}"
    return f"strictly increasing over {row['points']} points ({row['unit']})"


# ---------------------------------------------------------------- items


def validate_item(item: object, repo: Path = REPO) -> dict:
    if not isinstance(item, dict):
        raise FlowError(f"brief item is not a table: {item!r}")
    iid = item.get("id", "<no id>")
    missing = [k for k in ITEM_REQUIRED if k not in item]
    if missing:
        raise FlowError(f"brief item {iid}: missing field(s) {missing}")
    unknown = sorted(set(item) - set(ITEM_REQUIRED) - set(ITEM_OPTIONAL))
    if unknown:
        raise FlowError(f"brief item {iid}: unknown field(s) {unknown}")
    if not isinstance(iid, str) or not _ID.match(iid):
        raise FlowError(f"brief item id {iid!r} is not a lower-case name")
    if item["kind"] not in ITEM_KINDS:
        raise FlowError(f"brief item {iid}: unknown kind {item['kind']!r}")
    status = item["status"]
    if status not in ITEM_STATUSES:
        raise FlowError(f"brief item {iid}: unknown status {status!r}")
    for key in ("what", "source"):
        if not isinstance(item[key], str) or not item[key].strip():
            raise FlowError(f"brief item {iid}: {key} must be a non-empty string")
    if status == "built":
        paths = item_paths(item)
        if not paths:
            raise FlowError(f"brief item {iid}: built, but no path names what builds it")
        absent = [p for p in paths if not (repo / p).exists()]
        if absent:
            raise FlowError(f"brief item {iid}: marked built, but {absent} do not exist")
    if status == "not_applicable" and not item.get("reason"):
        raise FlowError(f"brief item {iid}: not_applicable needs a reason")
    return item


def item_paths(item: dict) -> list[str]:
    """The files a built item names (path and test; each a string or list)."""
    out: list[str] = []
    for key in ("path", "test"):
        v = item.get(key)
        if v is None:
            continue
        vs = v if isinstance(v, list) else [v]
        for p in vs:
            if not isinstance(p, str) or not p:
                raise FlowError(f"brief item {item.get('id')}: {key} must name files")
            out.append(p)
    return out


def load_items(path: Path = ITEMS_FILE, repo: Path = REPO) -> list[dict]:
    """Every [[item]] of spec/brief_items.toml, validated."""
    data = _load_toml(path, "brief items")
    raw = data.get("item")
    if not isinstance(raw, list) or not raw:
        raise FlowError(f"brief items file has no [[item]] entries: {path}")
    seen = set()
    for it in raw:
        validate_item(it, repo)
        if it["id"] in seen:
            raise FlowError(f"brief item id {it['id']} appears twice")
        seen.add(it["id"])
    return raw


def bench_item(items: list[dict], bench: str) -> dict:
    """The bench/check item a row names; FlowError if the list lacks it."""
    for it in items:
        if it["id"] == bench and it["kind"] in ("bench", "check"):
            return it
    raise FlowError(f"bench {bench!r} is not a bench or check item of the brief items")


# ---------------------------------------------------------------- met rows

def load_met(path: Path = MET_FILE, spec_rows: list[dict] | None = None) -> list[str]:
    """Ids of the rows once met; each must be a binding row of the spec."""
    data = _load_toml(path, "met rows")
    if "met" not in data:
        raise FlowError(f"met rows file lacks `met = [...]`: {path}")
    met = data["met"]
    if not isinstance(met, list) or not all(isinstance(m, str) for m in met):
        raise FlowError(f"met rows: `met` must be a list of row ids: {path}")
    if len(set(met)) != len(met):
        raise FlowError(f"met rows: an id is listed twice: {path}")
    spec_rows = rows() if spec_rows is None else spec_rows
    by_id = {r["id"]: r for r in spec_rows}
    for m in met:
        if m not in by_id:
            raise FlowError(f"met rows: {m!r} is not a row of the specification")
        if by_id[m]["kind"] != "binding":
            raise FlowError(f"met rows: {m!r} is a stretch row; stretch rows gate nothing")
    return list(met)
