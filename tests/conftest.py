"""Shared fixtures: the default design, generated once a session."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from aster.paths import REPO

DESIGN = "slice4"
GEN = REPO / "target" / "release" / "aster-gen"


def generate(params: Path, out: Path) -> Path:
    """Build the generator (if needed) and write one design's views to out."""
    subprocess.run(["cargo", "build", "--release", "--locked", "-p", "aster-gen"],
                   cwd=REPO, check=True)
    subprocess.run([str(GEN), "--params", str(params), "--out", str(out)],
                   cwd=REPO, check=True)
    return out


@pytest.fixture(scope="session")
def built_design() -> Path:
    """build/slice4 with every view of every cell, freshly generated."""
    out = REPO / "build" / DESIGN
    return generate(REPO / "params" / f"{DESIGN}.toml", out)


@pytest.fixture
def pdk_env() -> dict:
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env
