# DELIBERATE TEST BUG: this script plants a port-order fault in a COPY of a
# netlist (CDL or ngspice). It swaps two port names on one .subckt line and
# changes nothing else. On a sub-cell the kit LVS must report a mismatch; on
# the top cell LVS matches pins by name, so the project's port-order check
# must catch it.
"""Swap two ports on the .subckt line of SUBCKT in a netlist copy.

    python tests/faults/swap_subckt_ports.py SRC DST SUBCKT PORT_A PORT_B
"""
from __future__ import annotations

import sys
from pathlib import Path


def apply(src: Path, dst: Path, subckt: str, a: str, b: str) -> str:
    lines = Path(src).read_text().splitlines(keepends=True)
    hits = [i for i, l in enumerate(lines)
            if l.split()[:2] and l.split()[0].lower() == ".subckt" and l.split()[1] == subckt]
    if len(hits) != 1:
        raise ValueError(f"{src}: {len(hits)} .subckt lines for {subckt}")
    i = hits[0]
    if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
        raise ValueError(f"{src}: .subckt {subckt} continues on the next line; not handled")
    tok = lines[i].split()
    if a not in tok[2:] or b not in tok[2:]:
        raise ValueError(f"{src}: .subckt {subckt} lacks {a} or {b}")
    ia, ib = tok.index(a, 2), tok.index(b, 2)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    lines[i] = " ".join(tok) + "\n"
    Path(dst).write_text("".join(lines))
    return lines[i].strip()


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), Path(sys.argv[2]), *sys.argv[3:6]))
