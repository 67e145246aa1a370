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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import _netlist as N  # noqa: E402

_W = re.compile(r"(?i)(\bw=)([0-9.eE+-]+)(u?)")
_SCALE = {"": 1e6, "u": 1.0}


def apply(src: Path, dst: Path, device: str, factor: float,
          subckt: str | None = None) -> tuple[str, str]:
    lines = Path(src).read_text().splitlines(keepends=True)
    i = N.device_line(src, lines, device, subckt)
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
