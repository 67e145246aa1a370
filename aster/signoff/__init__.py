"""Sign-off tools: kit DRC plus the project's Vmim check, kit LVS, extraction.

Each tool is a typed function: parameters in, one fresh run folder, a parsed
report out. A missing, empty or unparsed report, or a missing completion
line in a tool's log, raises FlowError; it is never read as a pass. Exit
codes are recorded but never taken as the verdict.

Shared here: running a tool into its run folder, the heavy-job slots that
keep at most two DRC/LVS/extraction runs going on the machine at once,
the top cell of a design and the port-order check.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Iterator

from ..paths import FlowError, load_params, pdk_root
from ..spice import subckt_ports

# At most this many heavy sign-off jobs (kit DRC, kit LVS, klayout-pex) run at
# once across all processes on the machine, so that test workers and flows
# started side by side share the cores instead of oversubscribing them.
HEAVY_SLOTS = 2
_SLOT_DIR = Path(os.environ.get("ASTER_SLOT_DIR", "/tmp/aster-heavy-slots"))

# Threads handed to KLayout's tiling (run_drc.py --density_thr) and to
# klayout-pex (--threads); both default to every core otherwise.
TOOL_THREADS = 2


def kit_python() -> str:
    """The Python that has klayout and docopt for the kit's run_*.py scripts."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).is_file():
        return exe
    found = shutil.which("python3")
    if not found:
        raise FlowError("no Python for the kit scripts: set PYTHON_EXE")
    return found


def kit_klayout_dir() -> Path:
    d = pdk_root() / "libs.tech" / "klayout" / "tech"
    if not d.is_dir():
        raise FlowError(f"kit KLayout set-up not found: {d}")
    return d


@contextlib.contextmanager
def heavy_slot() -> Iterator[int]:
    """Hold one of HEAVY_SLOTS machine-wide slots (flock) while a job runs."""
    _SLOT_DIR.mkdir(parents=True, exist_ok=True)
    handles = []
    try:
        while True:
            for i in range(HEAVY_SLOTS):
                fh = open(_SLOT_DIR / f"slot{i}.lock", "w")
                try:
                    fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    fh.close()
                    continue
                handles.append(fh)
                yield i
                return
            time.sleep(0.5)
    finally:
        for fh in handles:
            fcntl.flock(fh, fcntl.LOCK_UN)
            fh.close()


def fresh_run_dir(run_dir: Path) -> Path:
    """One run folder per run: an old one is removed so no stale report is read."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


@dataclass(frozen=True)
class ToolRun:
    cmd: tuple[str, ...]
    returncode: int
    seconds: float
    log: Path

    def text(self) -> str:
        return self.log.read_text(errors="replace")


def run_tool(cmd: list[str], run_dir: Path, log_name: str, *, timeout: float,
             env: dict[str, str] | None = None, cwd: Path | None = None) -> ToolRun:
    """Run cmd with stdout+stderr to run_dir/log_name, in a heavy-job slot."""
    log = Path(run_dir) / log_name
    full_env = dict(os.environ)
    full_env.update(env or {})
    with heavy_slot():
        t0 = time.monotonic()
        with log.open("w") as fh:
            try:
                proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT,
                                      cwd=cwd or run_dir, env=full_env, timeout=timeout)
            except subprocess.TimeoutExpired as exc:
                raise FlowError(f"{cmd[0]} timed out after {timeout:.0f} s (log {log})") from exc
            except OSError as exc:
                raise FlowError(f"could not start {cmd[0]}: {exc}") from exc
        dt = time.monotonic() - t0
    return ToolRun(tuple(cmd), proc.returncode, dt, log)


def top_cell(design: str, manifests: dict[str, dict]) -> str:
    """The design's top cell: the cell params/<design>.toml names in
    [design] name. It must have a manifest, no other cell may list it as a
    sub-cell, and it must be the only such cell: a manifest of a cell that
    nothing places (views a former parameter set left, say) is not part of
    the design and is a FlowError, as is a missing or unreadable parameter
    file or one without that string (the cross-check is never skipped)."""
    try:
        params = load_params(design)
    except tomllib.TOMLDecodeError as exc:
        raise FlowError(f"design {design}: parameter file is not TOML: {exc}") from exc
    section = params.get("design")
    named = section.get("name") if isinstance(section, dict) else None
    if not isinstance(named, str) or not named:
        raise FlowError(f"design {design}: parameter file has no [design] name (a string "
                        f"naming the top cell), so the top cell cannot be cross-checked")
    used = set()
    for m in manifests.values():
        for s in m.get("subcells") or []:
            used.add(s if isinstance(s, str) else s.get("cell", s.get("name")))
    tops = [c for c in manifests if c not in used]
    if named not in manifests:
        raise FlowError(f"design {design}: cannot tell the top cell: params name {named!r}, "
                        f"which has no manifest among {sorted(manifests)} (unplaced cells {tops})")
    if named not in tops:
        raise FlowError(f"design {design}: params name the top cell {named!r}, "
                        f"but the manifests place it under another cell (unplaced cells {tops})")
    stray = sorted(c for c in tops if c != named)
    if stray:
        raise FlowError(f"design {design}: cell{'s' if len(stray) > 1 else ''} {', '.join(stray)} "
                        f"placed by no cell under the top {named!r}: not part of the design")
    return named


# -------------------------------------------------------- SPICE .subckt lines

def check_port_order(netlist: Path, cell: str, expected: list[str]) -> list[str]:
    """Problems (empty list if none) with the top .subckt line of netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError as exc:
        raise FlowError(f"netlist missing: {netlist}") from exc
    subs = subckt_ports(text)
    if cell not in subs:
        return [f"{netlist.name}: no .subckt {cell}"]
    got = subs[cell]
    if got != expected:
        return [f"{netlist.name}: .subckt {cell} ports {' '.join(got)} "
                f"differ from the manifest order {' '.join(expected)}"]
    return []
