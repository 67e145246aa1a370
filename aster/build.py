"""The build folder of a design: the generator's manifests, its cell files,
and the step reports every step writes (build/<design>/<step>/report.json).
"""
from __future__ import annotations

import json
from pathlib import Path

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


def write_step_report(design: str, step: str, passed: bool, body: dict) -> Path:
    """Write build/<design>/<step>/report.json: {"step", "passed", **body}."""
    out_dir = build_dir(design) / step
    out_dir.mkdir(parents=True, exist_ok=True)
    report = {"step": step, "passed": bool(passed)}
    report.update(body)
    path = out_dir / "report.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(report, indent=2, default=str) + "\n")
    tmp.replace(path)
    return path
