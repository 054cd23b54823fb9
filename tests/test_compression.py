"""Fundamental by projection on non-uniform time grids, and compression by hand."""

import math

import numpy as np
import pytest

from tektrs import MeasurementError
from tektrs.compression import compression_db, fundamental, power_dbm, transducer_gain_db

F0 = 2.45e9
W = 2 * math.pi * F0


def uneven_time(stop=150e-9, seed=1):
    """ngspice-like steps: 1 to 9 ps drawn with a fixed seed, plus a few tiny ones."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 9e-12, int(stop / 4e-12))
    steps[::997] = 1e-15                       # breakpoint-like tiny steps
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_sine_amplitude_and_phase_on_uneven_grid():
    t = uneven_time()
    amplitude, phase = 1.234, 0.7
    # DC, 2nd and 3rd harmonics must fall out of the projection over whole periods.
    v = 0.3 + amplitude * np.cos(W * t + phase) + 0.2 * np.cos(2 * W * t) + 0.1 * np.sin(3 * W * t + 1)
    found = fundamental(t, v, F0, 60e-9)
    assert abs(found) == pytest.approx(amplitude, rel=1e-5)
    assert np.angle(found) == pytest.approx(phase, abs=1e-5)


def test_window_not_whole_periods_would_be_wrong():
    # The start need not sit on a period boundary: the window is whole periods from it.
    t = uneven_time(seed=2)
    v = np.sin(W * t)
    for start in (60e-9, 60.1e-9, 61.37e-9):
        assert abs(fundamental(t, v, F0, start)) == pytest.approx(1.0, rel=1e-5)


def test_two_level_compression():
    # A 50 ohm source of EMF A into a 50 ohm load through a two-port of voltage ratio g:
    # v2 = g A / 2, so G = 4 |v2|^2 / A^2 = g^2. Small: g = 0.85; large: 6% lower, with
    # a third harmonic. comp_db = 20 log10(1 / 0.94) = 0.5374 dB.
    t = uneven_time()
    gains = {}
    for level, (emf, g, h3) in {"small": (0.05, 0.85, 0.0), "large": (5.0, 0.85 * 0.94, 0.2)}.items():
        v_emf = emf * np.sin(W * t)
        v2 = g * emf / 2 * np.sin(W * t - 0.4) + h3 * np.sin(3 * W * t)
        out = fundamental(t, v2, F0, 60e-9)
        gains[level] = (transducer_gain_db(fundamental(t, v_emf, F0, 60e-9), out), out)
    assert gains["small"][0] == pytest.approx(20 * math.log10(0.85), abs=1e-4)
    assert compression_db(gains["small"][0], gains["large"][0]) == pytest.approx(-20 * math.log10(0.94), abs=1e-4)
    # Output power: peak 0.799 x 2.5 V into 50 ohm.
    peak = 0.85 * 0.94 * 5.0 / 2
    assert power_dbm(gains["large"][1]) == pytest.approx(10 * math.log10(peak ** 2 / 100 / 1e-3), abs=1e-4)


def test_power_dbm_by_hand():
    # 1 V peak into 50 ohm is 10 mW: 10 dBm.
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-12)


def test_expansion_gives_negative_compression():
    assert compression_db(-1.0, -0.9) == pytest.approx(-0.1)


def test_too_short_a_window_stops():
    t = np.linspace(0, 62e-9, 10000)
    with pytest.raises(MeasurementError, match="whole periods"):
        fundamental(t, np.sin(W * t), F0, 60e-9)


def test_time_backwards_stops():
    t = uneven_time()
    t[500], t[501] = t[501], t[500]
    with pytest.raises(MeasurementError, match="backwards"):
        fundamental(t, np.sin(W * t), F0, 60e-9)


def test_no_drive_stops():
    with pytest.raises(MeasurementError, match="no fundamental"):
        transducer_gain_db(0.0, 1.0)
