"""Deck writer: ports by role, phase and code sources, corners against the
specification.

These tests write decks only (no simulation). The DUT netlists are
headers from tests/cases/bench/ and the hand-written gated slice
slice_gated.spice; the roles are the `bench_roles` of the hand-written
manifest slice_gated.json (the interface contract's).
"""
import copy
import json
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
ROLES_DOC = json.loads((CASES / "slice_gated.json").read_text())["bench_roles"]
ROLES = deck_mod.parse_roles(ROLES_DOC)


def _bench(corner_name="typical", code=N, netlist=CASES / "slice_reordered.spice", roles=ROLES, **kw):
    corners = spec.corners()
    args = dict(kind="schematic", corner_name=corner_name, corner=corners[corner_name], code=code,
                netlist=netlist, top=PARAMS["design"]["name"], n_cells=N, roles=roles,
                network=from_params(PARAMS), vdd_v=spec.switch_rail_v(),
                duty=PARAMS["bench"]["duty"], skip_periods=PARAMS["bench"]["skip_periods"],
                take_periods=PARAMS["bench"]["take_periods"],
                tstep_s=PARAMS["bench"]["tstep_ps"] * 1e-12)
    args.update(kw)
    return deck_mod.Bench(**args)


def _xdut(text):
    return next(ln for ln in text.splitlines() if ln.startswith("XDUT "))


# ---------------------------------------------------------------- roles

def test_roles_of_the_contract():
    nodes = ROLES.port_nodes()
    assert len(nodes) == 16
    assert nodes["VSS"] == "0"
    assert [nodes[b] for b in ("B0", "B1", "B2")] == ["bit0", "bit1", "bit2"]
    assert nodes["GP_P0"] == "gp_p_cell0" and nodes["GN_N0"] == "gn_n_cell0"
    assert nodes["PHP_N"] == "php_n" and nodes["PHNB_P"] == "phnb_p"
    assert nodes["VDD"] == "vsw" and nodes["VDRV"] == "vdrv"
    assert nodes["TOP_P"] == "top_p" and nodes["TOP_N"] == "top_n"
    assert ROLES.probes == ((deck_mod.Probe("cell0", "GP_P0", "GN_P0"),),
                            (deck_mod.Probe("cell0", "GP_N0", "GN_N0"),))


def _garble(path, value, doc=None):
    d = copy.deepcopy(ROLES_DOC if doc is None else doc)
    *keys, last = path
    tgt = d
    for k in keys:
        tgt = tgt[k]
    if value is KeyError:
        del tgt[last]
    else:
        tgt[last] = value
    return d


def _add_probe(side, probe):
    d = copy.deepcopy(ROLES_DOC)
    d["probes"][side].append(probe)
    return d


@pytest.mark.parametrize("doc,msg", [
    (None, "no \"bench_roles\""),
    ("TOP_P TOP_N", "not a map"),
    ([], "not a map"),
    (_garble(["probes"], KeyError), "keys"),
    (_garble(["phases", "N"], KeyError), "phases has keys"),
    (_garble(["phases", "P", "phnb"], KeyError), "phases.P has keys"),
    (_garble(["probes", "P", 0, "gq"], "GQ"), "probes.P\\[0\\] has keys"),
    # the probes of a side: a non-empty list of {name, gp, gn}, names unique
    (_garble(["probes", "P"], []), "probes.P is \\[\\], not a non-empty list"),
    (_garble(["probes", "N"], {"gp": "GP_N0", "gn": "GN_N0"}), "probes.N is .* not a non-empty list"),
    (_garble(["probes", "P"], "GP_P0"), "probes.P is 'GP_P0', not a non-empty list"),
    (_garble(["probes", "P", 0], "GP_P0"), "probes.P\\[0\\] is 'GP_P0', not a map"),
    (_garble(["probes", "P", 0, "gp"], KeyError), "probes.P\\[0\\] has keys \\['cell', 'gn', 'name'\\]"),
    (_garble(["probes", "N", 0, "name"], KeyError), "probes.N\\[0\\] has keys \\['cell', 'gn', 'gp'\\]"),
    (_garble(["probes", "N", 0, "cell"], KeyError), "probes.N\\[0\\] has keys \\['gn', 'gp', 'name'\\]"),
    (_garble(["probes", "P", 0, "cell"], -1), "probes.P\\[0\\].cell is -1"),
    (_garble(["probes", "P", 0, "cell"], 1.0), "probes.P\\[0\\].cell is 1.0"),
    (_garble(["probes", "P", 0, "cell"], True), "probes.P\\[0\\].cell is True"),
    (_garble(["probes", "N", 0, "gp"], None), "probes.N\\[0\\].gp is None"),
    (_garble(["probes", "N", 0, "gn"], "GN N0"), "probes.N\\[0\\].gn"),
    (_add_probe("N", {"name": "cell0", "gp": "GP_N1", "gn": "GN_N1", "cell": 1}),
     "probes.N names probe\\(s\\) \\['cell0'\\] more than once"),
    (_add_probe("P", {"name": "CELL0", "gp": "GP_P1", "gn": "GN_P1", "cell": 1}),   # ngspice folds case
     "probes.P names probe\\(s\\) \\['CELL0', 'cell0'\\] more than once"),
    (_garble(["probes", "P", 0, "name"], ""), "name is '', not a probe name"),
    (_garble(["probes", "P", 0, "name"], "near far"), "not a probe name"),
    (_garble(["probes", "P", 0, "name"], "P.near"), "not a probe name"),
    (_garble(["probes", "P", 0, "name"], "0near"), "not a probe name"),
    (_garble(["probes", "P", 0, "name"], 3), "not a probe name"),
    # one port in two probes (of one side or of both)
    (_add_probe("P", {"name": "far", "gp": "GP_P0", "gn": "GN_P3", "cell": 3}), "more than one role"),
    (_garble(["outputs", "X"], "TOP_X"), "outputs has keys"),
    (_garble(["extra"], "X"), "keys"),
    (_garble(["code_bits"], []), "code_bits"),
    (_garble(["code_bits"], "B0 B1 B2"), "code_bits"),
    (_garble(["code_bits", 1], 7), "code_bits\\[1\\]"),
    (_garble(["driver_rail"], ""), "driver_rail"),
    (_garble(["driver_rail"], None), "driver_rail"),
    (_garble(["switch_rail"], "VDD X"), "switch_rail"),
    (_garble(["probes", "N", 0, "gn"], "GN_P0"), "more than one role"),
    (_garble(["driver_rail"], "vdd"), "more than one role"),
])
def test_missing_or_garbled_roles_raise(doc, msg):
    with pytest.raises(FlowError, match=msg):
        deck_mod.parse_roles(doc, "manifest x")


def test_subckt_ports_with_continuation_and_params():
    ports = deck_mod.subckt_ports((CASES / "slice_reordered.spice").read_text(), "scpa_slice4")
    assert ports[0] == "VSS" and ports[-1] == "TOP_P" and len(ports) == 16
    assert "dummy=1" not in ports and "params:" not in ports


def test_instance_maps_reordered_ports_by_role():
    text = deck_mod.deck_text(_bench())
    inst = _xdut(text)
    nodes = inst.split()[1:-1]
    header = deck_mod.subckt_ports((CASES / "slice_reordered.spice").read_text(), "scpa_slice4")
    assert len(nodes) == len(header) == 16
    got = dict(zip((p.upper() for p in header), nodes))
    assert got == ROLES.port_nodes()
    assert inst.split()[-1] == "scpa_slice4"


def test_renamed_ports_give_the_same_deck(tmp_path):
    """Every port renamed (in the header and in bench_roles): the deck is the
    same but for the instance's port order and the included file, so the
    bench types no port name."""
    gated = (CASES / "slice_gated.spice").read_text()
    header = deck_mod.subckt_ports(gated, "scpa_slice4")
    rename = {p: f"Q{k}_{p[::-1]}" for k, p in enumerate(header)}
    text = gated.replace(".subckt scpa_slice4 " + " ".join(header),
                         ".subckt scpa_slice4 " + " ".join(reversed([rename[p] for p in header])))
    body = text.split(".subckt scpa_slice4", 1)[1]
    for p in header:   # rename inside the slice's body too, whole words only
        body = re.sub(rf"(?<![\w]){p}(?![\w])", rename[p], body)
    text = text.split(".subckt scpa_slice4", 1)[0] + ".subckt scpa_slice4" + body
    net = tmp_path / "renamed.spice"
    net.write_text(text)
    doc = json.loads(json.dumps(ROLES_DOC))

    def walk(x):
        if isinstance(x, dict):       # a probe's name and cell are not ports
            return {k: v if k in ("name", "cell") else walk(v) for k, v in x.items()}
        if isinstance(x, list):
            return [walk(v) for v in x]
        return rename[x]
    roles = deck_mod.parse_roles(walk(doc))
    a = deck_mod.deck_text(_bench(netlist=CASES / "slice_gated.spice"))
    b = deck_mod.deck_text(_bench(netlist=net, roles=roles))
    strip = lambda t: [ln for ln in t.splitlines()                      # noqa: E731
                       if not ln.startswith(("XDUT ", ".include "))]
    assert strip(a) == strip(b)
    xa, xb = _xdut(a).split()[1:-1], _xdut(b).split()[1:-1]
    assert xb == list(reversed(xa))


@pytest.mark.parametrize("case,msg", [
    ("slice_missing_port.spice", "missing \\['GN_N0'\\]"),
    ("slice_extra_port.spice", "without a role \\['SUB'\\]"),
    ("slice_twice.spice", "defined twice"),
    ("slice_repeated_port.spice", "repeats"),
])
def test_bad_headers_raise(case, msg):
    with pytest.raises(FlowError, match=msg):
        deck_mod.deck_text(_bench(netlist=CASES / case))


def test_a_role_port_the_netlist_lacks_raises():
    doc = _garble(["probes", "P", 0, "gp"], "GP_P1")   # cell 1's gate: not a port of the slice
    with pytest.raises(FlowError, match="missing \\['GP_P1'\\], without a role \\['GP_P0'\\]"):
        deck_mod.deck_text(_bench(netlist=CASES / "slice_gated.spice",
                                  roles=deck_mod.parse_roles(doc)))


def test_no_subckt_raises(tmp_path):
    p = tmp_path / "empty.spice"
    p.write_text("* nothing here\n")
    with pytest.raises(FlowError, match="no .subckt"):
        deck_mod.deck_text(_bench(netlist=p))
    with pytest.raises(FlowError, match="unreadable"):
        deck_mod.deck_text(_bench(netlist=tmp_path / "missing.spice"))


# ---------------------------------------------------------------- sources

_PULSE = re.compile(r"^(V\S+) (\S+) 0 PULSE\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$")
_DC = re.compile(r"^(V\S+) (\S+) 0 DC (\S+)$")


def _sources(text):
    out = {}
    for ln in text.splitlines():
        m = _PULSE.match(ln)
        if m:
            assert m.group(2) not in out
            out[m.group(2)] = ("pulse", [float(x) for x in m.groups()[2:]])
            continue
        m = _DC.match(ln)
        if m:
            assert m.group(2) not in out
            out[m.group(2)] = ("dc", float(m.group(3)))
    return out


def _interval(p):
    """50%-crossing interval where the pulse sits at its second value."""
    v1, v2, td, tr, tf, pw, per = p
    return td + tr / 2, td + tr + pw + tf / 2, per


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("code", range(0, N + 1))
def test_code_bits_are_the_code_in_binary_at_vdrv(code, corner):
    src = _sources(deck_mod.deck_text(_bench(code=code, corner_name=corner)))
    vin = spec.corners()[corner]["vin_v"]
    bits = [src[f"bit{i}"] for i in range(3)]
    assert all(kind == "dc" for kind, _ in bits)
    assert all(v in (0.0, pytest.approx(vin)) for _, v in bits)
    assert sum((2 ** i) * (v > vin / 2) for i, (_, v) in enumerate(bits)) == code
    # the rails: switch rail of the specification, driver rail the corner's vin_v
    assert src["vsw"] == ("dc", pytest.approx(spec.switch_rail_v()))
    assert src["vdrv"] == ("dc", pytest.approx(vin))
    # only the phase lines toggle; they do at every code (code 0 too)
    assert sorted(n for n, (k, _) in src.items() if k == "pulse") == \
        ["phnb_n", "phnb_p", "php_n", "php_p"]


def test_too_few_code_bits_raise():
    doc = _garble(["code_bits"], ["B0", "B1"])
    with pytest.raises(FlowError, match="2 code bits cannot hold the codes 0..4"):
        deck_mod.deck_text(_bench(roles=deck_mod.parse_roles(doc)))


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_phase_timing_and_levels(corner):
    b = _bench(corner_name=corner)
    src = _sources(deck_mod.deck_text(b))
    T = 1 / PARAMS["bench"]["fc_hz"]
    D = PARAMS["bench"]["duty"]
    vin = spec.corners()[corner]["vin_v"]
    on = {}
    for name in ("php_p", "phnb_p", "php_n", "phnb_n"):
        kind, p = src[name]
        assert kind == "pulse"
        if name.startswith("php"):
            assert (p[0], p[1]) == (0.0, pytest.approx(vin))    # php high = phi_p on (pMOS on)
        else:
            assert (p[0], p[1]) == (pytest.approx(vin), 0.0)    # phnb low = phi_n on (nMOS on)
        a, z, per = _interval(p)
        assert per == pytest.approx(T, rel=1e-9)
        assert z - a == pytest.approx(D * T / 2, rel=1e-9)
        assert p[3] == pytest.approx(deck_mod.EDGE_S) and p[4] == pytest.approx(deck_mod.EDGE_S)
        on[name] = a % T
    t0 = on["php_p"]
    gap = (1 - D) * T / 2
    # positive side: phi_p (Up) at t0, phi_n (Down) at t0 + T/2, gaps (1-D)T/2
    assert on["phnb_p"] == pytest.approx((t0 + T / 2) % T, abs=1e-15)
    assert on["phnb_p"] - (t0 + D * T / 2) == pytest.approx(gap, rel=1e-9)
    # negative side: the same shifted by T/2
    assert on["php_n"] == pytest.approx((t0 + T / 2) % T, abs=1e-15)
    assert on["phnb_n"] == pytest.approx(t0, abs=1e-15)


@pytest.mark.parametrize("bad,msg", [
    (dict(duty=1.0), "duty"), (dict(duty=0.0), "duty"), (dict(code=N + 1), "code"),
    (dict(code=-1), "code"), (dict(kind="layout"), "kind"), (dict(take_periods=0), "take_periods"),
    (dict(tstep_s=100e-12), "tstep"), (dict(edge_s=200e-12), "edge"),
    (dict(edge_s=50e-12), "phase gap"), (dict(roles=None), "roles"),
    (dict(corner={"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp_c": 27.0}), "vin_v"),
    (dict(corner={"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp_c": 27.0,
                  "vin_v": "1.2"}), "vin_v"),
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
    assert wr.split()[1:] == [deck_mod.WAVES_FILE] + deck_mod.vectors(b.roles)
    assert b.t_start_s == pytest.approx(PARAMS["bench"]["skip_periods"] * T)
    # every node written is a node of the deck
    nodes = set()
    for ln in lines[:lines.index(".control")]:
        toks = ln.split()
        if toks and toks[0][0] in "XVRLC":
            nodes.update(t.lower() for t in toks[1:] if "(" not in t and "=" not in t)
    for v in deck_mod.vectors(b.roles):
        if v.startswith("v("):
            assert v[2:-1] in nodes, v
    sources = {ln.split()[0].lower() for ln in lines if ln.startswith("V")}
    for v in deck_mod.vectors(b.roles):
        if v.startswith("i("):
            assert v[2:-1] in sources, v


def test_write_copies_spiceinit(tmp_path):
    d = deck_mod.write(_bench(), tmp_path / "run")
    assert d.is_file()
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "psp103" in init


# ---------------------------------------------------------------- corners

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
        if not math.isclose(got.get("vdrv_v", math.nan), c["vin_v"]):
            bad.append(f"{name}.vdrv_v: deck {got.get('vdrv_v')} spec vin_v {c['vin_v']}")
    return bad


def _decks():
    return {name: deck_mod.deck_text(_bench(corner_name=name)) for name in spec.corners()}


def test_decks_match_specification_corners():
    corners = spec.corners()
    assert set(corners) >= {"typical", "slow", "fast"}
    assert _compare(_decks(), corners, spec.switch_rail_v()) == []
    # the driver rails differ between corners (1.2 V nominal input rail)
    assert corners["typical"]["vin_v"] == 1.2
    assert len({c["vin_v"] for c in corners.values()}) == len(corners)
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
    ("rail", r"^VRAIL vsw 0 DC .*$", "VRAIL vsw 0 DC 1.2"),
    ("drv", r"^VDRIVE vdrv 0 DC .*$", "VDRIVE vdrv 0 DC 1.0"),
])
def test_single_corner_mismatch_is_found(corner, field, old, new):
    """One corner's deck altered, the others left: exactly that corner is named."""
    decks = _decks()
    altered = re.sub(old, new, decks[corner], flags=re.MULTILINE)
    assert altered != decks[corner]
    decks[corner] = altered
    bad = _compare(decks, spec.corners(), spec.switch_rail_v())
    assert len(bad) == 1 and bad[0].startswith(f"{corner}.")


def test_missing_corner_is_found():
    decks = _decks()
    decks.pop("slow")
    assert _compare(decks, spec.corners(), spec.switch_rail_v()) != []


def test_deck_corner_rejects_foreign_library_and_two_rails():
    text = _decks()["typical"]
    with pytest.raises(FlowError, match="unexpected library"):
        deck_mod.deck_corner(text.replace("cornerRES.lib", "cornerHBT.lib"))
    line = next(ln for ln in text.splitlines() if ln.startswith("VDRIVE "))
    with pytest.raises(FlowError, match="two VDRIVE"):
        deck_mod.deck_corner(text + "\n" + line + "\n")


# ---------------------------------------------------------------- probes and output currents

PA64_ROLES = deck_mod.parse_roles(json.loads((CASES / "pa64_roles.json").read_text())["bench_roles"])


def _pa64_bench(roles=PA64_ROLES):
    p = dict(PARAMS, array={"cells_per_side": 64})
    return _bench(netlist=CASES / "pa64_header.spice", top="scpa_pa64", n_cells=64, code=64,
                  roles=roles, network=from_params(p))


def test_two_probes_a_side_each_on_its_own_nodes_and_waves():
    """The contract's near and far probes: every probe's gp/gn is a port of
    the instance on a node named after its side and name, and written as a
    wave, side P first, in the manifest's order."""
    b = _pa64_bench()
    text = deck_mod.deck_text(b)
    header = deck_mod.subckt_ports((CASES / "pa64_header.spice").read_text(), "scpa_pa64")
    got = dict(zip(header, _xdut(text).split()[1:-1]))
    for side in "PN":
        for name in ("near", "far"):
            nodes = deck_mod.probe_nodes(side, name)
            assert got[f"GP_{side}{name.upper()}"] == nodes["gp"] == f"gp_{side.lower()}_{name}"
            assert got[f"GN_{side}{name.upper()}"] == nodes["gn"] == f"gn_{side.lower()}_{name}"
    vec = deck_mod.vectors(b.roles)
    assert vec[:len(deck_mod.BASE_VECTORS)] == deck_mod.BASE_VECTORS
    assert vec[len(deck_mod.BASE_VECTORS):] == [
        "v(gp_p_near)", "v(gn_p_near)", "v(gp_p_far)", "v(gn_p_far)",
        "v(gp_n_near)", "v(gn_n_near)", "v(gp_n_far)", "v(gn_n_far)"]
    wr = next(ln for ln in text.splitlines() if ln.startswith("wrdata "))
    assert wr.split()[2:] == vec
    # the probes in the other order: their waves follow the manifest's order
    doc = json.loads((CASES / "pa64_roles.json").read_text())["bench_roles"]
    for s in "PN":
        doc["probes"][s].reverse()
    flipped = deck_mod.vectors(deck_mod.parse_roles(doc))
    assert flipped[len(deck_mod.BASE_VECTORS):][:4] == [
        "v(gp_p_far)", "v(gn_p_far)", "v(gp_p_near)", "v(gn_p_near)"]
    assert sorted(flipped) == sorted(vec)


def test_output_current_sources_join_the_network_to_the_ports():
    """A 0 V source from each side's network node to the DUT's output port
    (so its branch current is the current into the port); the network hangs
    on the network node, the DUT on the port's node, nothing else on it."""
    text = deck_mod.deck_text(_bench())
    lines = text.splitlines()
    inst = dict(zip((p.upper() for p in deck_mod.subckt_ports(
        (CASES / "slice_reordered.spice").read_text(), "scpa_slice4")), _xdut(text).split()[1:-1]))
    for s in "PN":
        src = next(ln for ln in lines if ln.startswith(deck_mod.OUTPUT_SOURCES[s] + " "))
        name, plus, minus, dc, v = src.split()
        assert (plus, minus, dc, float(v)) == (deck_mod.NET_NODES[s], f"top_{s.lower()}", "DC", 0.0)
        assert inst[f"TOP_{s}"] == minus
        on_port = [ln.split()[0] for ln in lines[:lines.index(".control")]
                   if minus in ln.split()[1:] and not ln.startswith("*")]
        assert sorted(on_port) == sorted(["XDUT", name])
        # L1 and the R2/L2 arm of the network start at the network node
        assert any(ln.startswith(f"L1{s} {deck_mod.NET_NODES[s]} ") for ln in lines)
        assert any(ln.startswith(f"R2{s} {deck_mod.NET_NODES[s]} ") for ln in lines)
        assert f"i({name.lower()})" in deck_mod.BASE_VECTORS


def test_a_probe_port_the_pa64_header_lacks_raises():
    doc = json.loads((CASES / "pa64_roles.json").read_text())["bench_roles"]
    doc["probes"]["N"].append({"name": "mid", "gp": "GP_NMID", "gn": "GN_NMID", "cell": 2})
    with pytest.raises(FlowError, match="missing \\['GP_NMID', 'GN_NMID'\\]"):
        deck_mod.deck_text(_pa64_bench(deck_mod.parse_roles(doc)))
