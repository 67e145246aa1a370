# DELIBERATE TEST BUG: this script plants a device-size fault in a COPY of a
# CDL netlist. It multiplies the w= of one device line by a factor. With
# 1 +/- 2e-6 the kit LVS (KLayout's default relative tolerance 1e-6 on W)
# must report a mismatch; with 1 +/- 0.5e-6 it must still match.
"""Scale the W of one device of a CDL copy.

    python tests/faults/lvs_cdl_width.py SRC.cdl DST.cdl DEVICE FACTOR [SUBCKT]

DEVICE is the instance name (first token of the line, e.g. MN). The new
value is written in micrometres with 12 significant digits. With SUBCKT
only the lines inside that .subckt are searched.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

_W = re.compile(r"(?i)(\bw=)([0-9.eE+-]+)(u?)")
_SCALE = {"": 1e6, "u": 1.0}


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


def apply(src: Path, dst: Path, device: str, factor: float,
          subckt: str | None = None) -> tuple[str, str]:
    lines = Path(src).read_text().splitlines(keepends=True)
    hits = [i for i in _scope(lines, subckt) if lines[i].split() and lines[i].split()[0] == device]
    if len(hits) != 1:
        where = f" in .subckt {subckt}" if subckt else ""
        raise ValueError(f"{src}: {len(hits)} lines for device {device}{where}")
    i = hits[0]
    m = _W.search(lines[i])
    if not m:
        raise ValueError(f"{src}: no w= on {lines[i]!r}")
    w_um = float(m.group(2)) * _SCALE[m.group(3).lower()]
    new = f"{m.group(1)}{w_um * factor:.12g}u"
    old_line = lines[i]
    lines[i] = old_line[:m.start()] + new + old_line[m.end():]
    Path(dst).write_text("".join(lines))
    return old_line.strip(), lines[i].strip()


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], float(sys.argv[4]), *sys.argv[5:6]))
