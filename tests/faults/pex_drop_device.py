# DELIBERATE TEST BUG: this script plants a device-count fault in a COPY of an
# extracted netlist. It deletes the first device line (with its '+'
# continuation lines) whose model is MODEL, so the extracted count of that
# model is one less than the schematic's. The extraction check must fail.
"""Delete one MODEL device from a copy of an extracted netlist.

    python tests/faults/pex_drop_device.py SRC.spice DST.spice MODEL
"""
from __future__ import annotations

import sys
from pathlib import Path


def apply(src: Path, dst: Path, model: str) -> str:
    lines = Path(src).read_text().splitlines(keepends=True)
    for i, line in enumerate(lines):
        if not line[:1].upper() in ("X", "M", "C"):
            continue
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        logical = " ".join(l.lstrip("+").strip() for l in lines[i:j])
        positional = [t for t in logical.split() if "=" not in t]
        if model in positional[1:]:
            del lines[i:j]
            Path(dst).write_text("".join(lines))
            return logical
    raise ValueError(f"{src}: no {model} device line")


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]))
