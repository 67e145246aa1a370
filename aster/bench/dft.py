"""Coherent DFT and power figures of one transient run.

The fundamental is taken over a whole number of carrier periods: the
waveform is resampled (linear interpolation) onto an integer number of
uniformly spaced points per period, and the DFT bin at the carrier is
read. Its complex amplitude U1 is such that u(t) ~ Re(U1 exp(j w t)),
with t the simulator's absolute time, so a waveform A cos(w t + phi)
gives U1 = A exp(j phi).

P_out = |U1|^2 / (2 R_L) for the differential output u_out = u+ - u-
("RF Switched-Capacitor Power Amplifier Modeling", Section III.A: the
power of the fundamental of u_out into R_L). P_s is the mean over the
same window of the power the switch-rail source delivers (Section III.C
counts the supply power from V_dd only). DE = P_out / P_s. The driver
rail's power is taken the same way (window_mean of -v*i of its source)
and kept out of DE.

dead_times gives the two gaps between the switch gates of one cell (nMOS
off to pMOS on, pMOS off to nMOS on) at a level crossing.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..paths import FlowError

DEFAULT_POINTS_PER_PERIOD = 2048


def _check_vector(name: str, v) -> np.ndarray:
    if v is None:
        raise FlowError(f"vector {name} missing")
    a = np.asarray(v, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise FlowError(f"vector {name} empty or not one-dimensional (shape {a.shape})")
    if not np.all(np.isfinite(a)):
        raise FlowError(f"vector {name} holds NaN or infinite values")
    return a


def _check_window(t: np.ndarray, t_start: float, t_stop: float) -> None:
    if np.any(np.diff(t) < 0):
        raise FlowError("time vector is not non-decreasing")
    # allow rounding of the last time point written by the simulator
    tol = 1e-6 * (t_stop - t_start)
    if t[0] > t_start + tol or t[-1] < t_stop - tol:
        raise FlowError(
            f"window [{t_start:.6e}, {t_stop:.6e}] s not covered by the run "
            f"[{t[0]:.6e}, {t[-1]:.6e}] s")


def harmonic(t, y, f0: float, t_start: float, periods: int, k: int = 1,
             points_per_period: int = DEFAULT_POINTS_PER_PERIOD) -> complex:
    """Complex amplitude of harmonic k of y over [t_start, t_start + periods/f0].

    k = 0 gives the mean (real). Non-uniform time grids are resampled.
    """
    t = _check_vector("time", t)
    y = _check_vector("signal", y)
    if t.size != y.size:
        raise FlowError(f"time ({t.size}) and signal ({y.size}) lengths differ")
    if not (isinstance(periods, int) and periods >= 1):
        raise FlowError(f"periods must be a positive integer, got {periods!r}")
    if not (isinstance(points_per_period, int) and points_per_period >= 8):
        raise FlowError(f"points per period must be an integer >= 8, got {points_per_period!r}")
    if not (f0 > 0 and math.isfinite(f0)):
        raise FlowError(f"bad frequency {f0!r}")
    period = 1.0 / f0
    t_stop = t_start + periods * period
    _check_window(t, t_start, t_stop)
    m = periods * points_per_period
    tu = t_start + np.arange(m) * (period / points_per_period)
    yu = np.interp(tu, t, y)
    if k == 0:
        return complex(np.mean(yu))
    return complex(2.0 / m * np.sum(yu * np.exp(-2j * np.pi * k * f0 * tu)))


def fundamental(t, y, f0: float, t_start: float, periods: int,
                points_per_period: int = DEFAULT_POINTS_PER_PERIOD) -> complex:
    return harmonic(t, y, f0, t_start, periods, 1, points_per_period)


def window_mean(t, y, t_start: float, t_stop: float) -> float:
    """Time average of y over [t_start, t_stop] on the simulator's own grid.

    Trapezoidal rule on the raw (non-uniform) points, with the window's
    end values interpolated, so sharp current spikes that the simulator
    resolved are integrated as the simulator resolved them.
    """
    t = _check_vector("time", t)
    y = _check_vector("signal", y)
    if t.size != y.size:
        raise FlowError(f"time ({t.size}) and signal ({y.size}) lengths differ")
    if not t_stop > t_start:
        raise FlowError("empty averaging window")
    _check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    yy = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t_stop - t_start))


@dataclass(frozen=True)
class Figures:
    u1: complex          # fundamental of u_out = u+ - u- (V, complex amplitude)
    p_out_w: float
    p_s_w: float
    de: float | None     # None when P_s <= 0 (nothing drawn from the rail)

    @property
    def p_out_dbm(self) -> float | None:
        return 10.0 * math.log10(self.p_out_w / 1e-3) if self.p_out_w > 0 else None


def figures(t, u_p, u_n, v_rail, i_rail, f0: float, t_start: float, periods: int,
            r_load_ohm: float, points_per_period: int = DEFAULT_POINTS_PER_PERIOD) -> Figures:
    """P_out, P_s, DE over [t_start, t_start + periods/f0].

    i_rail is ngspice's branch current of the rail source (positive into
    its + terminal), so the power the source delivers is -v * i.
    """
    t = _check_vector("time", t)
    u_p = _check_vector("u+", u_p)
    u_n = _check_vector("u-", u_n)
    v_rail = _check_vector("rail voltage", v_rail)
    i_rail = _check_vector("rail current", i_rail)
    if not (r_load_ohm > 0):
        raise FlowError(f"bad load resistance {r_load_ohm!r}")
    for name, v in (("u+", u_p), ("u-", u_n), ("rail voltage", v_rail), ("rail current", i_rail)):
        if v.size != t.size:
            raise FlowError(f"vector {name} has {v.size} points, time has {t.size}")
    u1 = fundamental(t, u_p - u_n, f0, t_start, periods, points_per_period)
    p_out = abs(u1) ** 2 / (2.0 * r_load_ohm)
    p_s = window_mean(t, -v_rail * i_rail, t_start, t_start + periods / f0)
    de = p_out / p_s if p_s > 0 else None
    return Figures(u1=u1, p_out_w=p_out, p_s_w=p_s, de=de)


def crossings(t, y, level: float, rising: bool, t_start: float, t_stop: float) -> np.ndarray:
    """Times where y crosses level (linear interpolation) inside the window."""
    t = _check_vector("time", t)
    y = _check_vector("signal", y)
    s = y - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    return tc[(tc >= t_start) & (tc <= t_stop)]


def dead_times(t, gp, gn, level: float, t_start: float, t_stop: float) -> tuple[float, float]:
    """Least dead time of each direction between the pMOS and nMOS of one cell.

    The pMOS is on while its gate gp is below level, the nMOS while its
    gate gn is above it (level: half the drive swing). Returns
    (n_off_p_on, p_off_n_on): the least time, over the turn-offs inside
    [t_start, t_stop] whose partner edge is inside it too, from gn falling
    (nMOS off) to the next gp falling (pMOS on), and from gp rising (pMOS
    off) to the next gn rising (nMOS on). When the other device is already
    on at a turn-off, that gap is minus the time the two have conducted
    together. Times are linear interpolations of the crossings. A direction
    without such a pair raises FlowError.
    """
    t = _check_vector("time", t)
    gp = _check_vector("pMOS gate", gp)
    gn = _check_vector("nMOS gate", gn)
    if not (t.size == gp.size == gn.size):
        raise FlowError("gate vectors and time differ in length")
    p_off = crossings(t, gp, level, True, t_start, t_stop)
    p_on = crossings(t, gp, level, False, t_start, t_stop)
    n_on = crossings(t, gn, level, True, t_start, t_stop)
    n_off = crossings(t, gn, level, False, t_start, t_stop)
    out = []
    # (turn-offs of A, turn-ons of B, "B is on" test on B's gate at a time)
    cases = (("nMOS off -> pMOS on", n_off, p_on, lambda x: np.interp(x, t, gp) < level),
             ("pMOS off -> nMOS on", p_off, n_on, lambda x: np.interp(x, t, gn) > level))
    for what, offs, ons, other_on in cases:
        gaps = []
        for a in offs:
            if other_on(a):
                before = ons[ons < a]
                gaps.append(-(a - (before[-1] if before.size else t_start)))
                continue
            after = ons[ons >= a]
            if after.size:
                gaps.append(after[0] - a)
        if not gaps:
            raise FlowError(f"no switching edges in the window: no {what} gap to measure")
        out.append(float(min(gaps)))
    return out[0], out[1]


def nonoverlap_gap(t, gp, gn, level: float, t_start: float, t_stop: float) -> float:
    """Least dead time of one cell in the window, over both directions
    (the smaller of dead_times())."""
    return min(dead_times(t, gp, gn, level, t_start, t_stop))
