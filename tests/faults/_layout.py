# DELIBERATE TEST BUG support: shared helpers of the planted layout faults in
# tests/faults/. Nothing here is used by the product (aster/); the fault
# scripts apply their change to a COPY of a GDS in a test's tmp folder.
"""Helpers for the planted layout faults: read a GDS, flat regions, write a copy."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

# GDS layer numbers: "SG13G2 Layout Rules, Rev. 0.4", section 2 (layer table).
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal1": (126, 0)}
# Vias (and Cont) touching each metal from below and above.
VIAS_OF = {"Metal1": [(6, 0), (19, 0)], "Metal2": [(19, 0), (29, 0)],
           "Metal3": [(29, 0), (49, 0)], "Metal4": [(49, 0), (66, 0)]}
TEXT_OF = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
           "Metal5": (67, 25), "TopMetal1": (126, 25)}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
          "MIM": (36, 0), "Vmim": (129, 0)}


def load(path: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise ValueError(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def flat(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    li = layout.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def layer(layout: kdb.Layout, ld: tuple[int, int]) -> int:
    return layout.layer(*ld)


def save(layout: kdb.Layout, dst: Path) -> None:
    layout.write(str(dst))
