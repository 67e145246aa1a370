"""Fixtures and helpers of the sign-off tests (tests/test_signoff_*.py).

Not a conftest.py (the coordinator owns that one): the test modules import
what they use from here. Provides
  - built_slice4 (session): build/slice4 as the generator writes it, from the
    coordinator's session fixture built_design (tests/conftest.py), which runs
    `cargo build --release --locked -p aster-gen` and the generator;
  - design_copy: a copy of it under tmp_path/build/slice4 with ASTER_BUILD
    pointing there, for steps that write report.json;
  - subset_copy(*cells): the same with only the named cells' files, so that a
    step test runs its tools on a few small cells (`make check` runs the
    steps over every cell of the real design); small_leaf(built) names the
    smallest cell without sub-cells and without a MIM device (with the
    slice4 sizes a decoder inverter);
  - step_on_subset(tmp_path_factory, built, cells, run, name): a step run
    on such a copy for a session fixture that several tests read;
    shared_step / drc_clean_subset: the same once a session across modules
    (the DRC step on untouched copies of scpa_unit and the smallest standard
    cell, also the unit's DRC baseline of the LVS fault tests); kit_by_rule
    reads a cell's kit counts back from a DRC step report;
  - side_by_side(jobs): independent tool runs in the two heavy-job slots;
  - draw_tiny(path): a small layout drawn here with klayout.db (one nMOS,
    a substrate tie, one MIM capacitor with a 2x2 Vmim array), DRC and LVS
    clean against TINY_CDL / TINY_SPICE;
  - load_fault(name): the planted-fault script tests/faults/<name>.py.
"""
from __future__ import annotations

import contextlib
import importlib.util
import io
import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "signoff"
FIXTURES = TESTS / "fixtures" / "signoff"
FAULTS = TESTS / "faults"

SLICE_CELLS = ("scpa_unit", "scpa_cell", "scpa_dec", "scpa_slice4")
UNIT_PORTS = ["GP", "GN", "TOP", "VDD", "VSS"]

TINY_CELL = "TINY"
TINY_PORTS = ["D", "G", "S", "B", "TOP", "BOT"]
TINY_CDL = """* TINY: one nMOS and one MIM capacitor (test layout)
.subckt TINY D G S B TOP BOT
MN1 D G S B sg13_lv_nmos w=2u l=0.13u
C1 TOP BOT cap_cmim w=4.8u l=4.8u
.ends TINY
"""
TINY_SPICE = """* TINY: one nMOS and one MIM capacitor (test layout)
.subckt TINY D G S B TOP BOT
XMN1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1
XC1 TOP BOT cap_cmim w=4.8u l=4.8u
.ends TINY
"""


def load_fault(name: str):
    path = FAULTS / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"fault_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def draw_tiny(path: Path, *, vmim_mim_enclosure_nm: int = 1500, vmim_gap_nm: int = 960) -> Path:
    """Draw TINY into path (dbu 1 nm). Returns path.

    nMOS (W 2 um, L 0.13 um) at x 2..3.2 um with its gate contact above, a
    substrate tie (pSD Activ) to its right, and a MIM capacitor: Metal5
    6 x 6 um, MIM 4.8 x 4.8 um (Metal5 enclosure 0.6), four 0.42 um Vmim in
    a 2x2 array whose left column sits vmim_mim_enclosure_nm inside the MIM
    and whose columns are vmim_gap_nm apart, TopMetal1 over the Vmim array
    enclosing it by 0.42 um.
    """
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(TINY_CELL)
    L = lambda a, b: ly.layer(a, b)  # noqa: E731
    act, poly, cont, m1, psd, m1t = L(1, 0), L(5, 0), L(6, 0), L(8, 0), L(14, 0), L(8, 25)
    m5, mim, vmim, tm1, tm1t, m5t = L(67, 0), L(36, 0), L(129, 0), L(126, 0), L(126, 25), L(67, 25)
    B = kdb.Box
    x0, w = 2000, 2000
    ym = w // 2
    c.shapes(act).insert(B(x0, 0, x0 + 1200, w))
    c.shapes(poly).insert(B(x0 + 535, -180, x0 + 665, w + 180))
    c.shapes(poly).insert(B(x0 + 450, w + 180, x0 + 750, w + 480))
    for cx in (190, 850):
        c.shapes(cont).insert(B(x0 + cx, ym - 80, x0 + cx + 160, ym + 80))
    c.shapes(cont).insert(B(x0 + 520, w + 250, x0 + 680, w + 410))
    c.shapes(m1).insert(B(x0 + 140, 200, x0 + 400, w - 200))
    c.shapes(m1).insert(B(x0 + 800, 200, x0 + 1060, w - 200))
    c.shapes(m1).insert(B(x0 + 450, w + 180, x0 + 750, w + 480))
    c.shapes(act).insert(B(x0 + 1600, ym - 200, x0 + 2000, ym + 200))
    c.shapes(psd).insert(B(x0 + 1500, ym - 300, x0 + 2100, ym + 300))
    c.shapes(cont).insert(B(x0 + 1720, ym - 80, x0 + 1880, ym + 80))
    c.shapes(m1).insert(B(x0 + 1670, ym - 250, x0 + 1930, ym + 250))
    for name, x, y in (("S", 270, ym), ("D", 930, ym), ("G", 600, w + 330), ("B", 1800, ym)):
        c.shapes(m1t).insert(kdb.Text(name, kdb.Trans(kdb.Vector(x0 + x, y))))
    # MIM capacitor above the transistor
    cx0, cy0 = 0, 3500
    c.shapes(m5).insert(B(cx0, cy0, cx0 + 6000, cy0 + 6000))
    mx0, my0, ms = cx0 + 600, cy0 + 600, 4800
    c.shapes(mim).insert(B(mx0, my0, mx0 + ms, my0 + ms))
    vias = kdb.Box()
    for i in range(2):
        for j in range(2):
            vx = mx0 + vmim_mim_enclosure_nm + i * (420 + vmim_gap_nm)
            vy = my0 + 1500 + j * 1380
            c.shapes(vmim).insert(B(vx, vy, vx + 420, vy + 420))
            vias += B(vx, vy, vx + 420, vy + 420)
    # TopMetal1 encloses the Vmim array by TV1.d (0.42 um)
    c.shapes(tm1).insert(vias.enlarged(kdb.Vector(420, 420)))
    c.shapes(tm1t).insert(kdb.Text("TOP", kdb.Trans(kdb.Vector(mx0 + 2400, my0 + 2400))))
    c.shapes(m5t).insert(kdb.Text("BOT", kdb.Trans(kdb.Vector(cx0 + 300, cy0 + 300))))
    ly.write(str(path))
    return path


def write_tiny_design(folder: Path) -> Path:
    """folder/TINY.{gds,cdl,spice,json}: a one-cell design in the generator's layout."""
    folder.mkdir(parents=True, exist_ok=True)
    draw_tiny(folder / "TINY.gds")
    (folder / "TINY.cdl").write_text(TINY_CDL)
    (folder / "TINY.spice").write_text(TINY_SPICE)
    use = {"S": "ground", "B": "ground", "D": "power"}
    (folder / "TINY.json").write_text(json.dumps({
        "cell": TINY_CELL,
        "ports": [{"name": p, "direction": "inout", "use": use.get(p, "signal")} for p in TINY_PORTS],
        "subcells": [],
        "devices": {"sg13_lv_nmos": 1, "cap_cmim": 1},
    }, indent=2))
    return folder


@pytest.fixture(scope="session")
def built_slice4(built_design) -> Path:
    """build/slice4 from the coordinator's session fixture (tests/conftest.py),
    checked to hold every view of the unit, the gated cell, the decoder and
    the slice. Tests only read it; faults and steps work on copies."""
    for cell in SLICE_CELLS:
        for ext in ("gds", "cdl", "spice", "json"):
            f = built_design / f"{cell}.{ext}"
            assert f.is_file() and f.stat().st_size > 0, f"generator did not write {f}"
    return built_design


def copy_design(built: Path, root: Path, cells: tuple[str, ...] | None = None) -> Path:
    """root/build/slice4 holding the generator's files of cells (all if None)."""
    dst = root / "build" / "slice4"
    dst.mkdir(parents=True)
    for f in built.iterdir():   # the generator's files, not other steps' folders
        if f.is_file() and (cells is None or f.stem in cells):
            shutil.copy(f, dst / f.name)
    if cells is not None:
        got = {f.stem for f in dst.glob("*.json")}
        assert got == set(cells), f"cells asked {sorted(cells)}, manifests copied {sorted(got)}"
    return dst


def small_leaf(built: Path) -> str:
    """The smallest cell (by area) that places no sub-cell and holds no MIM device."""
    best = None
    for js in sorted(built.glob("*.json")):
        m = json.loads(js.read_text())
        if m.get("subcells") or m.get("devices", {}).get("cap_cmim", 0):
            continue
        area = m["size_nm"][0] * m["size_nm"][1]
        if best is None or area < best[0]:
            best = (area, m["cell"])
    assert best is not None, f"no leaf cell without a MIM device in {built}"
    return best[1]


@pytest.fixture
def design_copy(built_slice4, tmp_path, monkeypatch) -> Path:
    """A copy of the built slice4 at tmp_path/build/slice4, with ASTER_BUILD set."""
    dst = copy_design(built_slice4, tmp_path)
    monkeypatch.setenv("ASTER_BUILD", str(tmp_path / "build"))
    return dst


@pytest.fixture
def subset_copy(built_slice4, tmp_path, monkeypatch):
    """subset_copy(*cells): a copy at tmp_path/build/slice4 of only those cells'
    files, with ASTER_BUILD set; the steps then judge those cells alone."""
    def make(*cells: str) -> Path:
        dst = copy_design(built_slice4, tmp_path, tuple(cells))
        monkeypatch.setenv("ASTER_BUILD", str(tmp_path / "build"))
        return dst
    return make


def step_on_subset(tmp_path_factory, built: Path, cells: tuple[str, ...], run, name: str):
    """run(folder) -> value, with ASTER_BUILD pointing at a fresh copy of cells
    (a session-scoped step run that several tests read). Returns (folder, value)."""
    root = tmp_path_factory.mktemp(name)
    dst = copy_design(built, root, cells)
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ASTER_BUILD", str(root / "build"))
        return dst, run(dst)


# Session-wide results of step runs that several tests (in several modules)
# read: the test modules import this module once, so the cache is shared.
_SESSION: dict[str, tuple[Path, object]] = {}


def shared_step(key: str, tmp_path_factory, built: Path, cells: tuple[str, ...], run):
    """step_on_subset once a session under key; later calls return the first result."""
    if key not in _SESSION:
        _SESSION[key] = step_on_subset(tmp_path_factory, built, cells, run, key)
    return _SESSION[key]


def drc_clean_subset(tmp_path_factory, built: Path) -> tuple[Path, dict, str, int, str]:
    """drc.step on an untouched copy of scpa_unit and small_leaf(built), once a
    session: (folder, report.json, leaf cell, exit code, printed output). Also
    the unit's DRC baseline of the fault tests (one DRC run of the unit, not
    one a test). Readers must not change the report."""
    from aster.signoff import drc

    leaf = small_leaf(built)

    def run(folder: Path):
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = drc.step("slice4")
        return json.loads((folder / "drc" / "report.json").read_text()), rc, buf.getvalue()

    folder, (rep, rc, out) = shared_step("drc_clean", tmp_path_factory, built,
                                         ("scpa_unit", leaf), run)
    return folder, rep, leaf, rc, out


def kit_by_rule(step_report: dict, cell: str) -> dict[str, int]:
    """The kit deck's count per rule (every category, zeros too) of cell in a
    DRC step report, read back from its merged kit report."""
    from aster.signoff.drc import count_lyrdb
    kit = [p for p in step_report["cells"][cell]["reports"] if p.endswith("_full.lyrdb")]
    assert len(kit) == 1, step_report["cells"][cell]["reports"]
    return count_lyrdb(Path(kit[0])).by_rule


def side_by_side(jobs: dict):
    """{key: result of job()} with the jobs run in HEAVY_SLOTS threads: independent
    tool runs of one test (or of one fixture that several parametrized tests
    read) take the two heavy-job slots together instead of one after another."""
    from concurrent.futures import ThreadPoolExecutor

    from aster.signoff import HEAVY_SLOTS
    with ThreadPoolExecutor(max_workers=HEAVY_SLOTS) as pool:
        futures = {k: pool.submit(job) for k, job in jobs.items()}
        return {k: f.result() for k, f in futures.items()}
