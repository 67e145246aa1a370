"""Where things are. Every step finds its inputs through these helpers."""
from __future__ import annotations

import os
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


class FlowError(RuntimeError):
    """A step could not run or could not decide: never a pass."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise FlowError(f"process kit not found: {kit} (set PDK_ROOT)")
    return kit


def shared_references() -> Path:
    """The reference documents: ../shared/references beside the checkout."""
    env = os.environ.get("ASTER_SHARED")
    base = Path(env) if env else REPO.parent / "shared"
    ref = base / "references"
    if not ref.is_dir():
        raise FlowError(f"reference documents not found: {ref}")
    return ref


def params_file(design: str) -> Path:
    p = REPO / "params" / f"{design}.toml"
    if not p.is_file():
        raise FlowError(f"no parameter file for design {design!r}: {p}")
    return p


def load_params(design: str) -> dict:
    with params_file(design).open("rb") as fh:
        return tomllib.load(fh)


def build_dir(design: str) -> Path:
    """build/<design>/ (overridable with ASTER_BUILD for tests on copies)."""
    env = os.environ.get("ASTER_BUILD")
    base = Path(env) if env else REPO / "build"
    return base / design
