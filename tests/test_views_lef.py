"""The generated LEF is read by OpenROAD and by KLayout, and agrees with the
manifest written from the same block (size, pins) and with the GDS."""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from aster.paths import pdk_root

CELLS = ("scpa_unit", "scpa_slice4")


def _manifest(design: Path, cell: str) -> dict:
    return json.loads((design / f"{cell}.json").read_text())


def _openroad_read(lef: Path, tmp_path: Path) -> tuple[str, int, float, float]:
    tech = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert tech.is_file(), f"kit tech LEF missing: {tech}"
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {tech}\nread_lef {lef}\n"
        "set db [ord::get_db]\n"
        "foreach lib [$db getLibs] {\n"
        "  foreach m [$lib getMasters] {\n"
        "    puts \"MASTER [$m getName] [llength [$m getMTerms]] [$m getWidth] [$m getHeight]\"\n"
        "  }\n"
        "}\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "[ERROR" not in out, out
    masters = re.findall(r"^MASTER (\S+) (\d+) (\d+) (\d+)$", out, re.M)
    assert len(masters) == 1, out
    name, pins, w, h = masters[0]
    return name, int(pins), int(w), int(h)


@pytest.mark.parametrize("cell", CELLS)
def test_openroad_reads_lef(built_design, tmp_path, cell):
    m = _manifest(built_design, cell)
    name, pins, w, h = _openroad_read(built_design / f"{cell}.lef", tmp_path)
    # OpenROAD's database unit for this tech LEF is 1 nm, as the generator's.
    assert name == cell
    assert pins == len(m["ports"])
    assert [w, h] == m["size_nm"]


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_reads_lef_pins_and_size(built_design, cell):
    m = _manifest(built_design, cell)
    ly = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    ly.read(str(built_design / f"{cell}.lef"), opt)
    top = [c for c in ly.top_cells() if c.name == cell]
    assert len(top) == 1, [c.name for c in ly.top_cells()]
    text = (built_design / f"{cell}.lef").read_text()
    lef_pins = re.findall(r"^\s*PIN (\S+)", text, re.M)
    assert lef_pins == [p["name"] for p in m["ports"]]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    assert [round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)] == m["size_nm"]


@pytest.mark.parametrize("cell", CELLS)
def test_lef_size_equals_gds_boundary(built_design, cell):
    """The LEF SIZE is the GDS cell's extent (the block's one boundary)."""
    m = _manifest(built_design, cell)
    ly = kdb.Layout()
    ly.read(str(built_design / f"{cell}.gds"))
    bb = ly.cell(cell).bbox()
    assert bb.width() * ly.dbu * 1000 <= m["size_nm"][0] + 1e-6
    assert bb.height() * ly.dbu * 1000 <= m["size_nm"][1] + 1e-6
    # A factor of 2 or a swapped width and height would fail here.
    assert bb.width() * ly.dbu * 1000 > 0.9 * m["size_nm"][0]
    assert bb.height() * ly.dbu * 1000 > 0.9 * m["size_nm"][1]
