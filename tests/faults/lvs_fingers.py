# DELIBERATE TEST BUG: this script plants a finger-count fault in a COPY of a
# netlist (CDL or ngspice). It sets ng= of one device line to another value
# and leaves w= (the device's total width) as it was, so the schematic asks
# for fewer or more, wider or narrower gate fingers than the layout draws at
# the same total W. LVS and the extraction check must fail on it.
"""Set ng= of one device line of a netlist copy.

    python tests/faults/lvs_fingers.py SRC DST DEVICE NG [SUBCKT]

DEVICE is the instance name (first token of the line, e.g. MN in the CDL,
XMN in the ngspice netlist). The line must already carry ng=. With SUBCKT
only the lines inside that .subckt are searched (a name such as MN may
recur in several .subckt blocks of a hierarchical netlist).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _netlist as N  # noqa: E402

_NG = re.compile(r"(?i)(\bng=)(\S+)")


def apply(src: Path, dst: Path, device: str, ng: int,
          subckt: str | None = None) -> tuple[str, str]:
    lines = Path(src).read_text().splitlines(keepends=True)
    i = N.device_line(src, lines, device, subckt)
    m = _NG.search(lines[i])
    if not m:
        raise ValueError(f"{src}: no ng= on {lines[i]!r}")
    if m.group(2) == str(ng):
        raise ValueError(f"{src}: {device} already has ng={ng}")
    old_line = lines[i]
    lines[i] = old_line[:m.start()] + f"{m.group(1)}{ng}" + old_line[m.end():]
    Path(dst).write_text("".join(lines))
    return old_line.strip(), lines[i].strip()


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], int(sys.argv[4]), *sys.argv[5:6]))
