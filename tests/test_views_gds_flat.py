"""The generator's flattened golden (tests/cases/golden/<cell>.flat.txt)
agrees with what KLayout reads from the generated GDS: KLayout flattens
each cell through its instance transforms, and every layer and purpose has
the golden's rectangle count, bounding box and FNV-1a digest of the sorted
rectangle list. So the golden the generator checks against is the geometry
the sign-off tools see."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from aster.paths import REPO, pdk_root

GOLDEN = REPO / "tests" / "cases" / "golden"
CELLS = ("scpa_unit", "scpa_slice4")
LINE = re.compile(r"^(\S+) count (\d+) bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+) fnv1a64 ([0-9a-f]{16})$")


def fnv1a64(text: str) -> int:
    h = 0xCBF29CE484222325
    for b in text.encode():
        h ^= b
        h = (h * 0x100000001B3) & 0xFFFFFFFFFFFFFFFF
    return h


def kit_layers() -> dict[tuple[int, int], str]:
    """(layer, datatype) -> 'Metal1.drawing' from the kit's layer properties."""
    text = (pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    out = {}
    for block in text.split("<properties>")[1:]:
        name = re.search(r"<name>([^<]*)</name>", block)
        src = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and src:
            out[(int(src.group(1)), int(src.group(2)))] = name.group(1).strip()
    assert len(out) > 100, f"parsed only {len(out)} layers"
    return out


def golden(cell: str) -> dict[str, tuple]:
    path = GOLDEN / f"{cell}.flat.txt"
    lines = path.read_text().splitlines()
    assert lines and lines[0].startswith(f"cell {cell} flattened"), path
    rows = {}
    for line in lines[1:]:
        if line.startswith("  "):
            continue
        m = LINE.match(line)
        assert m, f"unparsed line in {path}: {line!r}"
        rows[m.group(1)] = (int(m.group(2)), tuple(int(m.group(i)) for i in range(3, 7)), int(m.group(7), 16))
    assert rows, path
    return rows


def klayout_flat(gds: Path, cell: str, names: dict) -> dict[str, tuple]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{cell} not in {gds}"
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        rects = []
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if not s.is_text():
                poly = s.polygon.transformed(it.trans())
                assert poly.is_box(), f"{cell}: non-rectangle on {info}"
                b = poly.bbox()
                rects.append((b.left, b.bottom, b.right, b.top))
            it.next()
        if not rects:
            continue
        rects.sort()
        listing = "".join(f"{a} {b} {c} {d}\n" for a, b, c, d in rects)
        bb = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
        out[names[(info.layer, info.datatype)]] = (len(rects), bb, fnv1a64(listing))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_gds_flattened_by_klayout_matches_golden(built_design, cell):
    got = klayout_flat(built_design / f"{cell}.gds", cell, kit_layers())
    assert got == golden(cell)


def test_fnv_matches_the_generator():
    # the generator's unit test holds the same reference values
    assert fnv1a64("") == 0xCBF29CE484222325
    assert fnv1a64("a") == 0xAF63DC4C8601EC8C


def test_a_moved_rectangle_changes_the_digest(built_design, tmp_path):
    """One Metal1 rectangle of the unit moved by 5 nm: KLayout's flattening
    no longer matches the golden."""
    ly = kdb.Layout()
    ly.read(str(built_design / "scpa_unit.gds"))
    cell = ly.cell("scpa_unit")
    li = ly.find_layer(8, 0)
    shape = next(iter(cell.shapes(li).each()))
    shape.transform(kdb.Trans(5, 0))
    bad = tmp_path / "moved.gds"
    ly.write(str(bad))
    got = klayout_flat(bad, "scpa_unit", kit_layers())
    want = golden("scpa_unit")
    assert got["Metal1.drawing"][2] != want["Metal1.drawing"][2]
    assert {k: v for k, v in got.items() if k != "Metal1.drawing"} == \
        {k: v for k, v in want.items() if k != "Metal1.drawing"}
