"""Strict reader of the vector file ngspice's `wrdata` writes.

The deck sets `wr_singlescale` (one time column) and `wr_vecnames` (a
header line of vector names). Every line after the header must hold
exactly one number per column; anything else is an error, never skipped.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..paths import FlowError


def read_wrdata(path: Path, expected: list[str]) -> dict[str, np.ndarray]:
    """Vectors by name (lower case), checked against the expected names.

    expected: the vector names the deck asked for, without the time
    scale (e.g. ["v(u_p)", "i(vrail)"]).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise FlowError(f"vector file unreadable: {path}: {exc}") from exc
    lines = text.splitlines()
    if not lines:
        raise FlowError(f"vector file is empty: {path}")
    header = lines[0].split()
    want = ["time"] + [e.lower() for e in expected]
    if [h.lower() for h in header] != want:
        raise FlowError(f"vector file {path}: header {header} is not {want}")
    ncol = len(want)
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != ncol:
            raise FlowError(f"vector file {path}:{lineno}: {len(parts)} fields, expected {ncol}: {line!r}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise FlowError(f"vector file {path}:{lineno}: unparsed line {line!r}") from exc
        if not all(math.isfinite(v) for v in vals):
            raise FlowError(f"vector file {path}:{lineno}: non-finite value in {line!r}")
        rows.append(vals)
    if len(rows) < 2:
        raise FlowError(f"vector file {path}: {len(rows)} data rows")
    data = np.array(rows)
    out = {name: data[:, k].copy() for k, name in enumerate(want)}
    if np.any(np.diff(out["time"]) < 0):
        raise FlowError(f"vector file {path}: time is not non-decreasing")
    return out
