#!/usr/bin/env python3
"""Power conversion efficiency, controller current and guard events from a transient run."""

import numpy as np

PERIOD = 1 / 6.78e6


class MeasureError(Exception):
    pass


def _window(time, t_from, t_to):
    if t_to <= t_from:
        raise MeasureError("empty window")
    if time[0] > t_from + 1e-10 or time[-1] < t_to - 1e-10:
        raise MeasureError(f"run covers {time[0]:.3e} to {time[-1]:.3e} s, window is {t_from:.3e} to {t_to:.3e} s")
    t_to = min(t_to, time[-1])
    grid = np.union1d(time[(time > t_from) & (time < t_to)], [t_from, t_to])
    return grid


def integral(time, values, t_from, t_to):
    grid = _window(time, t_from, t_to)
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def pce_percent(time, v_coil, i_coil, vo1, vo2, rl1, rl2, c_out1, c_out2, t_from, t_to):
    """Output energy (loads plus stored) over coil energy, in percent.

    v_coil is V(AC) - V(VO1) and i_coil the coil current out of its AC terminal,
    DC part included.
    """
    if min(rl1, rl2, c_out1, c_out2) <= 0:
        raise MeasureError("loads and capacitors must be positive")
    energy_in = integral(time, v_coil * i_coil, t_from, t_to)
    if energy_in <= 0:
        raise MeasureError(f"coil energy {energy_in:.3e} J is not positive")
    energy_load = integral(time, vo1 ** 2 / rl1 + vo2 ** 2 / rl2, t_from, t_to)
    v1 = np.interp([t_from, t_to], time, vo1)
    v21 = np.interp([t_from, t_to], time, vo2 - vo1)
    stored = 0.5 * c_out1 * (v1[1] ** 2 - v1[0] ** 2) + 0.5 * c_out2 * (v21[1] ** 2 - v21[0] ** 2)
    return 100.0 * (energy_load + stored) / energy_in


def average(time, values, t_from, t_to):
    return integral(time, values, t_from, t_to) / (t_to - t_from)


def rising_edges(time, values, threshold):
    """Count upward crossings of a threshold."""
    above = values > threshold
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def worst_error_pct(vo1, vo2, nominal1=1.2, nominal2=2.5):
    return 100.0 * max(np.max(np.abs(vo1 - nominal1)) / nominal1, np.max(np.abs(vo2 - nominal2)) / nominal2)
