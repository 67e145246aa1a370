"""Coherent DFT, power figures and gap measurement on synthetic waveforms."""
import math

import numpy as np
import pytest

from aster.bench import dft
from aster.paths import FlowError

F0 = 2.2e9
T = 1 / F0


def _signal(t, dc=0.3, a1=0.7, ph1=math.radians(60), a2=0.05, a3=0.2, ph3=math.radians(-30)):
    w = 2 * math.pi * F0
    return (dc + a1 * np.cos(w * t + ph1) + a2 * np.sin(2 * w * t)
            + a3 * np.cos(3 * w * t + ph3))


@pytest.mark.parametrize("ph_deg", [60.0, -60.0, 170.0])
def test_uniform_grid_amplitude_and_phase(ph_deg):
    t = np.linspace(0, 10 * T, 10 * 500 + 1)
    y = _signal(t, ph1=math.radians(ph_deg))
    u1 = dft.fundamental(t, y, F0, 4 * T, 4)
    assert abs(u1) == pytest.approx(0.7, rel=1e-4)
    assert math.degrees(np.angle(u1)) == pytest.approx(ph_deg, abs=0.02)
    # DC and the third harmonic
    assert dft.harmonic(t, y, F0, 4 * T, 4, k=0).real == pytest.approx(0.3, abs=1e-4)
    u3 = dft.harmonic(t, y, F0, 4 * T, 4, k=3)
    assert abs(u3) == pytest.approx(0.2, rel=1e-3)
    assert math.degrees(np.angle(u3)) == pytest.approx(-30.0, abs=0.2)


def test_non_uniform_grid():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 8 * T], rng.uniform(0, 8 * T, 4000))))
    y = _signal(t)
    u1 = dft.fundamental(t, y, F0, 3 * T, 3)
    assert abs(u1) == pytest.approx(0.7, rel=2e-3)
    assert math.degrees(np.angle(u1)) == pytest.approx(60.0, abs=0.3)


def test_window_start_off_the_grid():
    t = np.linspace(0, 10 * T, 3001)
    y = _signal(t)
    u1 = dft.fundamental(t, y, F0, 2.37 * T, 5)
    # phase is referred to the absolute time origin, not to the window start
    assert math.degrees(np.angle(u1)) == pytest.approx(60.0, abs=0.1)
    assert abs(u1) == pytest.approx(0.7, rel=1e-3)


def test_non_coherent_window_would_differ():
    """The window is whole periods: a 2.5-period window leaks (sanity of the test)."""
    t = np.linspace(0, 10 * T, 5001)
    y = _signal(t)
    m = (t >= 2 * T) & (t <= 4.5 * T)
    naive = 2 * np.mean(y[m] * np.exp(-2j * np.pi * F0 * t[m]))
    assert abs(abs(naive) - 0.7) > 1e-2
    assert abs(dft.fundamental(t, y, F0, 2 * T, 2)) == pytest.approx(0.7, rel=1e-4)


def test_figures_known_powers():
    t = np.linspace(0, 6 * T, 6 * 400 + 1)
    w = 2 * math.pi * F0
    a = 0.4
    u_p = a * np.cos(w * t) + 0.1 * np.cos(3 * w * t)
    u_n = -a * np.cos(w * t) - 0.1 * np.cos(3 * w * t)
    v = np.full_like(t, 1.0)
    # source current: 5 mA drawn (negative into the + terminal) plus a ripple
    i = -5e-3 - 3e-3 * np.cos(w * t) - 1e-3 * np.sin(2 * w * t)
    f = dft.figures(t, u_p, u_n, v, i, F0, 2 * T, 3, 50.0)
    # linear resampling of a 400-point-per-period grid: power within 1e-4
    assert f.p_out_w == pytest.approx((2 * a) ** 2 / (2 * 50.0), rel=1e-4)
    assert f.p_s_w == pytest.approx(5e-3, rel=1e-5)
    assert f.de == pytest.approx(f.p_out_w / 5e-3, rel=1e-5)
    assert f.p_out_dbm == pytest.approx(10 * math.log10(f.p_out_w / 1e-3), rel=1e-12)


def test_figures_sign_of_supply_power():
    """Current out of the source's + terminal (positive i) means power absorbed: DE is undefined."""
    t = np.linspace(0, 4 * T, 1601)
    z = np.zeros_like(t)
    f = dft.figures(t, z, z, np.ones_like(t), np.full_like(t, 2e-3), F0, T, 2, 50.0)
    assert f.p_s_w == pytest.approx(-2e-3)
    assert f.de is None
    assert f.p_out_dbm is None


def test_window_mean_keeps_spikes():
    """A narrow spike resolved by the simulator's own grid is integrated exactly."""
    t = np.array([0, 1.0, 1.0 + 1e-3, 1.0 + 2e-3, 2.0, 3.0])
    y = np.array([0, 0, 1000.0, 0, 0, 0])
    # triangle of area 0.5 * 2e-3 * 1000 = 1 over 3 s
    assert dft.window_mean(t, y, 0.0, 3.0) == pytest.approx(1 / 3, rel=1e-12)


@pytest.mark.parametrize("which", ["none", "empty", "nan", "inf", "short", "2d"])
def test_bad_vectors_raise(which):
    t = np.linspace(0, 4 * T, 1601)
    y = _signal(t)
    bad = {"none": None, "empty": np.array([]), "nan": np.where(t > 2 * T, np.nan, y),
           "inf": np.where(t > 2 * T, np.inf, y), "short": y[:-5], "2d": np.vstack([y, y])}[which]
    with pytest.raises(FlowError):
        dft.fundamental(t, bad, F0, T, 2)
    with pytest.raises(FlowError):
        dft.figures(t, bad, y, np.ones_like(t), -np.ones_like(t), F0, T, 2, 50.0)


def test_window_not_covered_raises():
    t = np.linspace(0, 4 * T, 1601)
    y = _signal(t)
    with pytest.raises(FlowError, match="not covered"):
        dft.fundamental(t, y, F0, 3 * T, 2)
    with pytest.raises(FlowError, match="not covered"):
        dft.window_mean(t, y, -T, T)


def test_bad_periods_raise():
    t = np.linspace(0, 4 * T, 1601)
    y = _signal(t)
    for p in (0, -1, 1.5):
        with pytest.raises(FlowError):
            dft.fundamental(t, y, F0, 0.0, p)


def _gates(t, gap_up_ps, gap_down_ps, on_ps=150.0, period=T, level_hi=1.0):
    """Ideal gate waves of one cell with chosen gaps (linear 2 ps edges).

    pMOS on (gp low) for on_ps from 0; nMOS on (gn high) starting
    gap_up_ps after the pMOS turns off; pMOS turns on again gap_down_ps
    after the nMOS turns off (the period adapts).
    """
    p = 1e-12
    cyc = (2 * on_ps + gap_up_ps + gap_down_ps) * p
    tm = np.mod(t, cyc)
    p_on = tm < on_ps * p
    n_on = (tm >= (on_ps + gap_up_ps) * p) & (tm < (2 * on_ps + gap_up_ps) * p)
    gp = np.where(p_on, 0.0, level_hi)
    gn = np.where(n_on, level_hi, 0.0)
    return gp, gn, cyc


@pytest.mark.parametrize("up,down", [(20.0, 30.0), (30.0, 20.0)])
def test_gap_is_the_least_of_unequal_gaps(up, down):
    t = np.arange(0, 4000e-12, 0.05e-12)
    gp, gn, cyc = _gates(t, up, down)
    g = dft.nonoverlap_gap(t, gp, gn, 0.5, cyc, 3 * cyc)
    assert g * 1e12 == pytest.approx(min(up, down), abs=0.1)


def test_gap_overlap_is_negative():
    t = np.arange(0, 4000e-12, 0.05e-12)
    gp, gn, cyc = _gates(t, -10.0, 25.0)
    g = dft.nonoverlap_gap(t, gp, gn, 0.5, cyc, 3 * cyc)
    assert g * 1e12 == pytest.approx(-10.0, abs=0.1)


def test_gap_without_edges_raises():
    t = np.linspace(0, 4 * T, 1001)
    with pytest.raises(FlowError, match="no switching edges"):
        dft.nonoverlap_gap(t, np.ones_like(t), np.ones_like(t), 0.5, T, 3 * T)


@pytest.mark.parametrize("up,down", [(20.0, 30.0), (30.0, 20.0), (-10.0, 25.0)])
def test_dead_times_name_each_direction(up, down):
    """_gates: the nMOS turns on `up` ps after the pMOS turns off (pMOS off
    -> nMOS on), the pMOS `down` ps after the nMOS turns off (nMOS off ->
    pMOS on); an overlap is negative."""
    t = np.arange(0, 4000e-12, 0.05e-12)
    gp, gn, cyc = _gates(t, up, down)
    n_off_p_on, p_off_n_on = dft.dead_times(t, gp, gn, 0.5, cyc, 3 * cyc)
    assert n_off_p_on * 1e12 == pytest.approx(down, abs=0.1)
    assert p_off_n_on * 1e12 == pytest.approx(up, abs=0.1)


def test_dead_times_need_both_directions():
    """One pair of edges only (the nMOS never turns on again inside the
    window): the missing direction is named."""
    t = np.arange(0, 400e-12, 0.05e-12)
    gp = np.where(t < 100e-12, 0.0, 1.0)        # pMOS on, then off at 100 ps
    gn = np.where(t < 150e-12, 0.0, 1.0)        # nMOS on from 150 ps
    with pytest.raises(FlowError, match="no nMOS off -> pMOS on gap"):
        dft.dead_times(t, gp, gn, 0.5, 0.0, 400e-12)
