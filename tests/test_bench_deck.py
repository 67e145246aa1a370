"""Deck writer: ports by name, gate timing, corners against the specification.

These tests write decks only (no simulation); the DUT netlist is a header
from tests/cases/bench/.
"""
import math
import re
from pathlib import Path

import pytest

from aster import spec
from aster.bench import deck as deck_mod
from aster.bench.network import from_params
from aster.paths import FlowError, load_params, pdk_root

CASES = Path(__file__).parent / "cases" / "bench"
PARAMS = load_params("slice4")
N = PARAMS["array"]["cells_per_side"]


def _bench(corner_name="typical", code=N, netlist=CASES / "slice_reordered.spice", **kw):
    corners = spec.corners()
    args = dict(kind="schematic", corner_name=corner_name, corner=corners[corner_name], code=code,
                netlist=netlist, top=PARAMS["design"]["name"], n_cells=N,
                network=from_params(PARAMS), vdd_v=spec.switch_rail_v(),
                duty=PARAMS["bench"]["duty"], skip_periods=PARAMS["bench"]["skip_periods"],
                take_periods=PARAMS["bench"]["take_periods"],
                tstep_s=PARAMS["bench"]["tstep_ps"] * 1e-12)
    args.update(kw)
    return deck_mod.Bench(**args)


# ---------------------------------------------------------------- ports

def test_subckt_ports_with_continuation_and_params():
    ports = deck_mod.subckt_ports((CASES / "slice_reordered.spice").read_text(), "scpa_slice4")
    assert ports[0] == "VSS" and ports[-1] == "TOP_P" and len(ports) == 4 + 4 * N
    assert "dummy=1" not in ports and "params:" not in ports


def test_instance_maps_reordered_ports_by_name():
    text = deck_mod.deck_text(_bench())
    inst = next(ln for ln in text.splitlines() if ln.startswith("XDUT "))
    nodes = inst.split()[1:-1]
    header = deck_mod.subckt_ports((CASES / "slice_reordered.spice").read_text(), "scpa_slice4")
    assert len(nodes) == len(header)
    for port, node in zip(header, nodes):
        assert node == ("0" if port.upper() == "VSS" else port.lower())
    assert inst.split()[-1] == "scpa_slice4"


@pytest.mark.parametrize("case,msg", [
    ("slice_missing_port.spice", "missing \\['GN_N3'\\]"),
    ("slice_extra_port.spice", "unexpected \\['SUB'\\]"),
    ("slice_twice.spice", "defined twice"),
    ("slice_repeated_port.spice", "repeats"),
])
def test_bad_headers_raise(case, msg):
    with pytest.raises(FlowError, match=msg):
        deck_mod.deck_text(_bench(netlist=CASES / case))


def test_no_subckt_raises(tmp_path):
    p = tmp_path / "empty.spice"
    p.write_text("* nothing here\n")
    with pytest.raises(FlowError, match="no .subckt"):
        deck_mod.deck_text(_bench(netlist=p))
    with pytest.raises(FlowError, match="unreadable"):
        deck_mod.deck_text(_bench(netlist=tmp_path / "missing.spice"))


# ---------------------------------------------------------------- drive

_PULSE = re.compile(r"^(V\S+) (\S+) 0 PULSE\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$")
_DC = re.compile(r"^(V\S+) (\S+) 0 DC (\S+)$")


def _sources(text):
    out = {}
    for ln in text.splitlines():
        m = _PULSE.match(ln)
        if m:
            out[m.group(2)] = ("pulse", [float(x) for x in m.groups()[2:]])
            continue
        m = _DC.match(ln)
        if m:
            out[m.group(2)] = ("dc", float(m.group(3)))
    return out


def _on_interval(p):
    """50%-crossing interval where the pulse sits at its second value."""
    v1, v2, td, tr, tf, pw, per = p
    return td + tr / 2, td + tr + pw + tf / 2, per


@pytest.mark.parametrize("code", range(0, N + 1))
def test_code_selects_cells(code):
    src = _sources(deck_mod.deck_text(_bench(code=code)))
    vdd = spec.switch_rail_v()
    for side in "pn":
        for i in range(N):
            gp, gn = src[f"gp_{side}{i}"], src[f"gn_{side}{i}"]
            if i < code:
                assert gp[0] == "pulse" and gn[0] == "pulse"
            else:
                # idle: nMOS on (gate high), pMOS off (gate high)
                assert gp == ("dc", pytest.approx(vdd)) and gn == ("dc", pytest.approx(vdd))
    assert src["vdd"] == ("dc", pytest.approx(vdd))


def test_drive_timing_and_levels():
    b = _bench(code=N)
    src = _sources(deck_mod.deck_text(b))
    T = 1 / PARAMS["bench"]["fc_hz"]
    D = PARAMS["bench"]["duty"]
    vdd = spec.switch_rail_v()
    on = {}
    for name in ("gp_p0", "gn_p0", "gp_n0", "gn_n0"):
        kind, p = src[name]
        assert kind == "pulse"
        v1, v2 = p[0], p[1]
        if name.startswith("gp"):
            assert (v1, v2) == (pytest.approx(vdd), 0.0)   # pMOS on = gate low
        else:
            assert (v1, v2) == (0.0, pytest.approx(vdd))   # nMOS on = gate high
        a, z, per = _on_interval(p)
        assert per == pytest.approx(T, rel=1e-9)
        assert z - a == pytest.approx(D * T / 2, rel=1e-9)
        assert p[3] == pytest.approx(deck_mod.EDGE_S) and p[4] == pytest.approx(deck_mod.EDGE_S)
        on[name] = a % T
    t0 = on["gp_p0"]
    gap = (1 - D) * T / 2
    # positive side: Up at t0, Down at t0 + T/2 (gap (1-D)T/2 after Up ends)
    assert on["gn_p0"] == pytest.approx((t0 + T / 2) % T, abs=1e-15)
    assert on["gn_p0"] - (t0 + D * T / 2) == pytest.approx(gap, rel=1e-9)
    # negative side: the same shifted by T/2 (Down-Up: V- is Down while V+ is Up)
    assert on["gn_n0"] == pytest.approx(t0, abs=1e-15)
    assert on["gp_n0"] == pytest.approx((t0 + T / 2) % T, abs=1e-15)
    # every cell of a side has the same drive as cell 0
    for side in "pn":
        for i in range(1, N):
            assert src[f"gp_{side}{i}"] == src[f"gp_{side}0"]
            assert src[f"gn_{side}{i}"] == src[f"gn_{side}0"]


@pytest.mark.parametrize("bad,msg", [
    (dict(duty=1.0), "duty"), (dict(duty=0.0), "duty"), (dict(code=N + 1), "code"),
    (dict(code=-1), "code"), (dict(kind="layout"), "kind"), (dict(take_periods=0), "take_periods"),
    (dict(tstep_s=100e-12), "tstep"), (dict(edge_s=200e-12), "edge"),
])
def test_bench_validation(bad, msg):
    with pytest.raises(FlowError, match=msg):
        deck_mod.deck_text(_bench(**bad))


def test_transient_and_options():
    b = _bench()
    text = deck_mod.deck_text(b)
    lines = text.splitlines()
    assert ".option warn=1" in lines
    ctl = lines[lines.index(".control"):]
    assert ctl[1] == "set num_threads=1"
    tran = next(ln for ln in ctl if ln.startswith("tran "))
    _, tstep, tstop, tstart, tmax = tran.split()
    T = 1 / PARAMS["bench"]["fc_hz"]
    n_per = PARAMS["bench"]["skip_periods"] + PARAMS["bench"]["take_periods"]
    assert float(tstop) == pytest.approx(n_per * T, rel=1e-9)
    assert float(tstep) == pytest.approx(PARAMS["bench"]["tstep_ps"] * 1e-12)
    assert float(tmax) == pytest.approx(float(tstep))
    wr = next(ln for ln in ctl if ln.startswith("wrdata "))
    assert wr.split()[1:] == [deck_mod.WAVES_FILE] + deck_mod.VECTORS
    assert b.t_start_s == pytest.approx(PARAMS["bench"]["skip_periods"] * T)


def test_write_copies_spiceinit(tmp_path):
    d = deck_mod.write(_bench(), tmp_path / "run")
    assert d.is_file()
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "psp103" in init


# ---------------------------------------------------------------- corners (d)

def _compare(decks: dict[str, str], corners: dict, rail: float) -> list[str]:
    """Mismatches between decks' corners and the specification's table."""
    bad = []
    if set(decks) != set(corners):
        bad.append(f"corner sets differ: {sorted(decks)} vs {sorted(corners)}")
    for name, c in corners.items():
        if name not in decks:
            continue
        got = deck_mod.deck_corner(decks[name])
        for key in ("mos", "res", "cap"):
            if got.get(key) != c[key]:
                bad.append(f"{name}.{key}: deck {got.get(key)} spec {c[key]}")
        if not math.isclose(got.get("temp_c", math.nan), c["temp_c"]):
            bad.append(f"{name}.temp_c: deck {got.get('temp_c')} spec {c['temp_c']}")
        if not math.isclose(got.get("vrail_v", math.nan), rail):
            bad.append(f"{name}.vrail_v: deck {got.get('vrail_v')} spec {rail}")
    return bad


def _decks():
    return {name: deck_mod.deck_text(_bench(corner_name=name)) for name in spec.corners()}


def test_decks_match_specification_corners():
    corners = spec.corners()
    assert set(corners) >= {"typical", "slow", "fast"}
    assert _compare(_decks(), corners, spec.switch_rail_v()) == []
    # the libraries are the kit's own corner files
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    for text in _decks().values():
        libs = [ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".lib ")]
        assert sorted(Path(p).name for p in libs) == ["cornerCAP.lib", "cornerMOSlv.lib", "cornerRES.lib"]
        assert all(Path(p).parent == models and Path(p).is_file() for p in libs)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("field,old,new", [
    ("mos", r"(cornerMOSlv\.lib) mos_\w+", r"\1 mos_sf"),
    ("temp", r"^\.temp .*$", ".temp 85"),
    ("rail", r"^VRAIL vdd 0 DC .*$", "VRAIL vdd 0 DC 1.2"),
])
def test_single_corner_mismatch_is_found(corner, field, old, new):
    """One corner's deck altered, the others left: exactly that corner is named."""
    decks = _decks()
    decks[corner] = re.sub(old, new, decks[corner], flags=re.MULTILINE)
    bad = _compare(decks, spec.corners(), spec.switch_rail_v())
    assert len(bad) == 1 and bad[0].startswith(f"{corner}.")


def test_missing_corner_is_found():
    decks = _decks()
    decks.pop("slow")
    assert _compare(decks, spec.corners(), spec.switch_rail_v()) != []


def test_deck_corner_rejects_foreign_library():
    text = _decks()["typical"].replace("cornerRES.lib", "cornerHBT.lib")
    with pytest.raises(FlowError, match="unexpected library"):
        deck_mod.deck_corner(text)
