"""The build folder of a design: the generator's manifests, its cell files,
and the step reports every step writes (build/<design>/<step>/report.json).

Each step report names the products it judged: "products" maps each file
(its path relative to the build folder, or absolute when outside it) to
the SHA-256 of its bytes when the step read it. verify_products() holds a
report against the files as they are now, so that a report older than its
products (a layout changed after a passing run) is never read as a pass.
"""
from __future__ import annotations

import hashlib
import json
import time
from pathlib import Path
from typing import Iterable

from .paths import FlowError, build_dir


def load_manifest(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise FlowError(f"manifest missing: {path}") from exc
    except json.JSONDecodeError as exc:
        raise FlowError(f"manifest {path} is not JSON: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str):
        raise FlowError(f"manifest {path} has no string field 'cell'")
    return data


def manifest_ports(manifest: dict) -> list[str]:
    ports = manifest.get("ports")
    if not isinstance(ports, list) or not ports:
        raise FlowError(f"manifest of {manifest.get('cell')!r} has no port list")
    names = []
    for p in ports:
        if not isinstance(p, dict) or not isinstance(p.get("name"), str):
            raise FlowError(f"manifest of {manifest.get('cell')!r}: bad port entry {p!r}")
        names.append(p["name"])
    return names


def manifest_devices(manifest: dict) -> dict[str, int]:
    """The manifest's "devices": {kit model: instances under the cell, counted
    through its sub-cells}. Missing or not a map of counts: FlowError."""
    devices = manifest.get("devices")
    if not isinstance(devices, dict):
        raise FlowError(f"manifest of {manifest.get('cell')!r} has no \"devices\" map")
    for model, n in devices.items():
        if not isinstance(n, int) or isinstance(n, bool) or n < 0:
            raise FlowError(f"manifest of {manifest.get('cell')!r}: \"devices\" {model}: "
                            f"{n!r} is not a count")
    return dict(devices)


def design_manifests(design: str) -> dict[str, dict]:
    """cell -> manifest for every build/<design>/*.json that names a cell."""
    bdir = build_dir(design)
    if not bdir.is_dir():
        raise FlowError(f"no build folder {bdir}: run the generator first")
    out: dict[str, dict] = {}
    for js in sorted(bdir.glob("*.json")):
        m = load_manifest(js)
        if js.stem != m["cell"]:
            raise FlowError(f"manifest {js} names cell {m['cell']!r}, not {js.stem!r}")
        out[m["cell"]] = m
    if not out:
        raise FlowError(f"no cell manifests (*.json) in {bdir}")
    return out


def cell_file(design: str, cell: str, ext: str) -> Path:
    p = build_dir(design) / f"{cell}.{ext}"
    if not p.is_file() or p.stat().st_size == 0:
        raise FlowError(f"missing or empty {p}")
    return p


def file_sha256(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as exc:
        raise FlowError(f"cannot hash {path}: {exc}") from exc


def product_key(design: str, path: Path) -> str:
    """How a report names a product: relative to build/<design>/ when inside it."""
    p = Path(path).resolve()
    base = build_dir(design).resolve()
    try:
        return str(p.relative_to(base))
    except ValueError:
        return str(p)


def product_path(design: str, key: str) -> Path:
    p = Path(key)
    return p if p.is_absolute() else build_dir(design) / p


def products(design: str, paths: Iterable[Path]) -> dict[str, str]:
    """{product key: sha256} of each file a step judged (each must exist)."""
    out: dict[str, str] = {}
    for path in paths:
        out[product_key(design, path)] = file_sha256(path)
    if not out:
        raise FlowError("a step report must name at least one product it judged")
    return out


def verify_products(design: str, report: dict) -> list[str]:
    """Problems (empty when none) of a step report's "products" against the files now."""
    prods = report.get("products")
    if not isinstance(prods, dict) or not prods:
        return [f"{report.get('step')} report names no products it judged"]
    problems = []
    for key, digest in sorted(prods.items()):
        path = product_path(design, key)
        if not path.is_file():
            problems.append(f"{report.get('step')} report: product {key} is missing now")
        elif not isinstance(digest, str) or file_sha256(path) != digest:
            problems.append(f"{report.get('step')} report is older than its product {key} "
                            f"(the file changed after the step judged it)")
    return problems


# Start of the running step (time.monotonic()), set by `python -m aster`;
# write_step_report records the step's wall time from it.
STEP_STARTED: float | None = None


def write_step_report(design: str, step: str, passed: bool, body: dict,
                      judged: dict[str, str]) -> Path:
    """Write build/<design>/<step>/report.json: {"step", "passed", "products", **body}.

    judged: products(design, files) of the files the step read and judged,
    hashed before the step read them (see verify_products)."""
    if not isinstance(judged, dict) or not judged:
        raise FlowError(f"{step} report: no products named")
    out_dir = build_dir(design) / step
    out_dir.mkdir(parents=True, exist_ok=True)
    report = {"step": step, "passed": bool(passed), "products": dict(judged)}
    if STEP_STARTED is not None:
        report["wall_seconds"] = round(time.monotonic() - STEP_STARTED, 1)
    report.update(body)
    path = out_dir / "report.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(report, indent=2, default=str) + "\n")
    tmp.replace(path)
    return path
