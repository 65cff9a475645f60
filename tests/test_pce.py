import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pce  # noqa: E402

PERIOD = pce.PERIOD


def run_signal(efficiency, dc_current=0.0, cycles=100, points=4000):
    time = np.linspace(0, cycles * PERIOD, cycles * points // 10)
    omega = 2 * np.pi / PERIOD
    vo1 = np.full_like(time, 1.2)
    vo2 = np.full_like(time, 2.5)
    load_power = 1.2 ** 2 / 1e3 + 2.5 ** 2 / 1e3
    # coil power: an in-phase sine pair, plus a dc current against a dc coil voltage
    v_coil = 1.0 + np.sin(omega * time)
    amplitude = 2 * (load_power / efficiency - 1.0 * dc_current)
    i_coil = dc_current + amplitude * np.sin(omega * time)
    return time, v_coil, i_coil, vo1, vo2


def test_known_answer():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.8)
    value = pce.pce_percent(time, v_coil, i_coil, vo1, vo2, 1e3, 1e3, 10e-9, 10e-9, 40 * PERIOD, 100 * PERIOD)
    assert value == pytest.approx(80.0, abs=0.2)


def test_dc_coil_current_counts():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.75, dc_current=1.2e-3)
    value = pce.pce_percent(time, v_coil, i_coil, vo1, vo2, 1e3, 1e3, 10e-9, 10e-9, 40 * PERIOD, 100 * PERIOD)
    assert value == pytest.approx(75.0, abs=0.2)
    ac_only = pce.pce_percent(time, v_coil, i_coil - 1.2e-3, vo1, vo2, 1e3, 1e3, 10e-9, 10e-9,
                              40 * PERIOD, 100 * PERIOD)
    assert ac_only > 80.0


def test_factor_of_two_in_load():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.8)
    value = pce.pce_percent(time, v_coil, i_coil, vo1, vo2, 2e3, 2e3, 10e-9, 10e-9, 40 * PERIOD, 100 * PERIOD)
    assert value == pytest.approx(40.0, abs=0.2)


def test_stored_energy_sign():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.8)
    rising = vo1 + 0.01 * time / time[-1]
    up = pce.pce_percent(time, v_coil, i_coil, rising, vo2 + 0.01 * time / time[-1], 1e3, 1e3, 10e-9, 10e-9,
                         40 * PERIOD, 100 * PERIOD)
    falling = vo1 - 0.01 * time / time[-1]
    down = pce.pce_percent(time, v_coil, i_coil, falling, vo2 - 0.01 * time / time[-1], 1e3, 1e3, 10e-9, 10e-9,
                           40 * PERIOD, 100 * PERIOD)
    assert up > down


def test_reversed_coil_current_fails():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.8)
    with pytest.raises(pce.MeasureError):
        pce.pce_percent(time, v_coil, -i_coil, vo1, vo2, 1e3, 1e3, 10e-9, 10e-9, 40 * PERIOD, 100 * PERIOD)


def test_window_outside_run_fails():
    time, v_coil, i_coil, vo1, vo2 = run_signal(0.8, cycles=50)
    with pytest.raises(pce.MeasureError):
        pce.pce_percent(time, v_coil, i_coil, vo1, vo2, 1e3, 1e3, 10e-9, 10e-9, 40 * PERIOD, 100 * PERIOD)


def test_rising_edges_count_and_direction():
    time = np.linspace(0, 1, 1001)
    square = (np.sin(2 * np.pi * 5 * time) > 0).astype(float) * 2.5
    assert pce.rising_edges(time, square, 1.25) == 5
    assert pce.rising_edges(time, 2.5 - square, 1.25) == 5
    assert pce.rising_edges(time, np.zeros_like(time), 1.25) == 0


def test_worst_error_picks_either_output():
    low = np.array([1.2, 1.1, 1.2])
    high = np.array([2.5, 2.5, 2.8])
    assert pce.worst_error_pct(low, np.full(3, 2.5)) == pytest.approx(100 * 0.1 / 1.2)
    assert pce.worst_error_pct(np.full(3, 1.2), high) == pytest.approx(100 * 0.3 / 2.5)
    assert pce.worst_error_pct(low, high) == pytest.approx(12.0)
