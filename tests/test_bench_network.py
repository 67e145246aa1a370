"""Output network: element values checked by independent complex arithmetic.

The network is the one of "RF Switched-Capacitor Power Amplifier
Modeling", Section II.A (Fig. 4). The checks solve the whole differential
network (both sides, R_L between u+ and u-) as a nodal admittance matrix
with numpy, rather than reusing the formulas of aster.bench.network.
"""
import math

import numpy as np
import pytest

from aster.bench import network
from aster.paths import FlowError, load_params

FC = 2.2e9
W = 2 * math.pi * FC


def _z_into_match(net, with_r2=True):
    """Z seen from V into R2-L2-(Cm || R_L/2), by complex arithmetic."""
    r2 = net.r2_ohm if with_r2 else 0.0
    zc = 1 / (1j * W * net.cm_f)
    zload = 1 / (1 / (net.r_load_ohm / 2) + 1 / zc)
    return r2 + 1j * W * net.l2_h + zload


def _differential_solve(net, with_losses=True):
    """Nodal solve of both sides + R_L; V+ = +1, V- = -1 forced.

    Unknown nodes: u+, u-. Returns (I drawn from V+ by the network,
    u+, u-).
    """
    r1 = net.r1_ohm if with_losses else 0.0
    r2 = net.r2_ohm if with_losses else 0.0
    y1 = 1 / (r1 + 1j * W * net.l1_h)
    y2 = 1 / (r2 + 1j * W * net.l2_h)
    ym = 1j * W * net.cm_f
    gl = 1 / net.r_load_ohm
    vp, vn = 1.0, -1.0
    # KCL at u+: y2 (u+ - V+) + ym u+ + gl (u+ - u-) = 0 ; same at u-
    a = np.array([[y2 + ym + gl, -gl], [-gl, y2 + ym + gl]])
    rhs = np.array([y2 * vp, y2 * vn])
    up, un = np.linalg.solve(a, rhs)
    i_plus = y1 * vp + y2 * (vp - up)
    return i_plus, up, un


def test_l1_resonates_array():
    net = network.design(4, 500e-15, FC, 20.0, 50.0, 15.0)
    assert W ** 2 * net.l1_h * 4 * 500e-15 == pytest.approx(1.0, rel=1e-12)
    # array reactance of N=4 x 500 fF at 2.2 GHz: 1/(w N C) = 36.2 ohm
    assert net.array_reactance_ohm == pytest.approx(1 / (W * 2e-12), rel=1e-12)
    assert 36.0 < net.array_reactance_ohm < 36.4


def test_paper_l1_value():
    """The paper's Section IV: N=64, C=500 fF, 2.2 GHz -> L1 = 0.16 nH."""
    net = network.design(64, 500e-15, FC, 16.0, 50.0, 15.0)
    assert net.l1_h == pytest.approx(0.16e-9, rel=0.03)


@pytest.mark.parametrize("r_x", [5.0, 16.0, 20.0, 24.0])
def test_match_presents_r_x(r_x):
    net = network.design(4, 500e-15, FC, r_x, 50.0, 15.0)
    z = _z_into_match(net, with_r2=False)
    assert z.real == pytest.approx(r_x, rel=1e-9)
    assert abs(z.imag) < 1e-9 * r_x
    # with the inductor's series loss R2 the resistance rises by R2 only
    z2 = _z_into_match(net, with_r2=True)
    assert z2.real == pytest.approx(r_x + net.r2_ohm, rel=1e-9)


def test_differential_load_gives_r_x_per_side():
    """Both sides driven +-1 V: the admittance at V+ is 1/r_x + L1's (lossless)."""
    net = network.design(4, 500e-15, FC, 20.0, 50.0, 15.0)
    i_plus, up, un = _differential_solve(net, with_losses=False)
    # add the array admittance j w N C: L1 cancels it, leaving 1/r_x
    y_total = i_plus / 1.0 + 1j * W * 4 * 500e-15
    assert y_total.real == pytest.approx(1 / 20.0, rel=1e-9)
    assert abs(y_total.imag) < 1e-9 / 20.0
    # anti-phase outputs: a virtual ground mid-load
    assert up == pytest.approx(-un, rel=1e-12)
    # power balance: into r_x at V+ (1 V peak) equals half of what R_L takes
    p_rx = 0.5 * 1.0 ** 2 / 20.0
    p_rl = 0.5 * abs(up - un) ** 2 / 50.0
    assert p_rl == pytest.approx(2 * p_rx, rel=1e-9)


def test_q_sets_series_resistances():
    net = network.design(4, 500e-15, FC, 20.0, 50.0, 15.0)
    assert W * net.l1_h / net.r1_ohm == pytest.approx(15.0, rel=1e-12)
    assert W * net.l2_h / net.r2_ohm == pytest.approx(15.0, rel=1e-12)


def test_values_follow_inputs_not_constants():
    a = network.design(4, 500e-15, FC, 20.0, 50.0, 15.0)
    b = network.design(8, 500e-15, FC, 20.0, 50.0, 15.0)
    c = network.design(4, 500e-15, 2 * FC, 20.0, 50.0, 15.0)
    assert b.l1_h == pytest.approx(a.l1_h / 2, rel=1e-12)
    assert c.l1_h == pytest.approx(a.l1_h / 4, rel=1e-12)
    assert c.l2_h == pytest.approx(a.l2_h / 2, rel=1e-12)
    assert c.cm_f == pytest.approx(a.cm_f / 2, rel=1e-12)


def test_r_x_limit_both_sides():
    # just inside the limit passes, at and just past it fails
    network.design(4, 500e-15, FC, 24.999, 50.0, 15.0)
    with pytest.raises(FlowError, match="R_L/2"):
        network.design(4, 500e-15, FC, 25.0, 50.0, 15.0)
    with pytest.raises(FlowError, match="R_L/2"):
        network.design(4, 500e-15, FC, 25.001, 50.0, 15.0)
    # the other side: r_x must be positive
    network.design(4, 500e-15, FC, 1e-3, 50.0, 15.0)
    with pytest.raises(FlowError):
        network.design(4, 500e-15, FC, 0.0, 50.0, 15.0)
    with pytest.raises(FlowError):
        network.design(4, 500e-15, FC, -1e-3, 50.0, 15.0)


@pytest.mark.parametrize("bad", [
    dict(c_unit_f=0.0), dict(c_unit_f=float("nan")), dict(fc_hz=-1.0), dict(q=0.0),
    dict(r_load_ohm=float("inf")), dict(n_cells=0), dict(n_cells=2.5),
])
def test_bad_inputs_raise(bad):
    args = dict(n_cells=4, c_unit_f=500e-15, fc_hz=FC, r_x_ohm=20.0, r_load_ohm=50.0, q=15.0)
    args.update(bad)
    with pytest.raises(FlowError):
        network.design(**args)


def test_from_params_uses_the_parameter_file():
    p = load_params("slice4")
    net = network.from_params(p)
    assert net.n_cells == p["array"]["cells_per_side"]
    assert net.c_unit_f == pytest.approx(p["unit"]["cap_ff"] * 1e-15)
    assert net.r_x_ohm == p["bench"]["r_x_ohm"]
    # the slice's r_x is below R_L/2 and below the array reactance (which
    # the match cannot reach for N = 4)
    assert net.r_x_ohm < net.r_load_ohm / 2 < net.array_reactance_ohm


def test_from_params_missing_key_raises():
    p = load_params("slice4")
    del p["bench"]["r_x_ohm"]
    with pytest.raises(FlowError, match="r_x_ohm"):
        network.from_params(p)


def test_spice_lines_carry_the_values():
    net = network.design(4, 500e-15, FC, 20.0, 50.0, 15.0)
    lines = network.spice_lines(net, "p", "top_p", "u_p")
    vals = {ln.split()[0]: (ln.split()[1], ln.split()[2], float(ln.split()[3])) for ln in lines}
    assert vals["L1P"] == ("top_p", "n_l1P", pytest.approx(net.l1_h, rel=1e-8))
    assert vals["R1P"] == ("n_l1P", "0", pytest.approx(net.r1_ohm, rel=1e-8))
    assert vals["R2P"] == ("top_p", "n_l2P", pytest.approx(net.r2_ohm, rel=1e-8))
    assert vals["L2P"] == ("n_l2P", "u_p", pytest.approx(net.l2_h, rel=1e-8))
    assert vals["CMP"] == ("u_p", "0", pytest.approx(net.cm_f, rel=1e-8))
