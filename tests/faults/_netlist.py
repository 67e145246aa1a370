# DELIBERATE TEST BUG support: shared helper of the planted netlist faults in
# tests/faults/. Nothing here is used by the product (aster/); the fault
# scripts apply their change to a COPY of a netlist in a test's tmp folder.
"""Find the one device line a netlist fault edits."""
from __future__ import annotations

from pathlib import Path


def _scope(lines: list[str], subckt: str | None) -> list[int]:
    """Indices of the lines to search: all, or those inside .subckt SUBCKT .. .ends."""
    if subckt is None:
        return list(range(len(lines)))
    out, inside, found = [], False, 0
    for i, l in enumerate(lines):
        tok = l.split()
        head = tok[0].lower() if tok else ""
        if head == ".subckt" and len(tok) > 1 and tok[1] == subckt:
            inside, found = True, found + 1
        elif head == ".ends":
            inside = False
        elif inside:
            out.append(i)
    if found != 1:
        raise ValueError(f"{found} .subckt lines for {subckt}")
    return out


def device_line(src: Path, lines: list[str], device: str, subckt: str | None) -> int:
    """Index of the one line whose first token is DEVICE (within .subckt
    SUBCKT if given); ValueError when there is not exactly one."""
    hits = [i for i in _scope(lines, subckt) if lines[i].split() and lines[i].split()[0] == device]
    if len(hits) != 1:
        where = f" in .subckt {subckt}" if subckt else ""
        raise ValueError(f"{src}: {len(hits)} lines for device {device}{where}")
    return hits[0]
