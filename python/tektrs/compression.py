"""Gain compression from the fundamental of a transient.

ngspice's transient steps are not uniform. The samples are taken through a cubic
spline onto a uniform grid of POINTS_PER_PERIOD points a period over a whole number
of periods, where the sum sum(v exp(-j w t)) projects exactly on the fundamental:
every harmonic below POINTS_PER_PERIOD / 2 averages to zero.

The fundamental is the complex peak amplitude V with v(t) ~ Re(V exp(j w t)).
Transducer gain for a 50 ohm source of EMF Vemf into a 50 ohm load:
    G = (|V2|^2 / 50) / (|Vemf|^2 / (4 * 50)) = 4 |V2|^2 / |Vemf|^2,
the power into the load over the source's available power.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError

R0 = 50.0
POINTS_PER_PERIOD = 64
MIN_PERIODS = 10


def whole_periods(t, f0, t_start, t_stop=None):
    """(start, n): n whole periods of f0 from t_start within the samples (to t_stop if given)."""
    t = np.asarray(t, dtype=float)
    end = t[-1] if t_stop is None else min(t_stop, t[-1])
    if t_start < t[0]:
        raise MeasurementError(f"the window starts at {t_start:g} s, before the first sample at {t[0]:g} s")
    n = math.floor((end - t_start) * f0 * (1 + 1e-12))
    if n < MIN_PERIODS:
        raise MeasurementError(f"from {t_start:g} s to {end:g} s there are {max(n, 0)} whole periods of "
                               f"{f0 / 1e9:g} GHz; at least {MIN_PERIODS} are needed")
    return t_start, n


def fundamental(t, v, f0, t_start, t_stop=None):
    """Complex peak amplitude of v at f0 over the whole periods from t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasurementError("a transient needs matching time and value columns of at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the transient holds nan or inf")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasurementError("the time column goes backwards: garbled")
    keep = np.concatenate(([True], step > 0))       # a repeated time point: keep its first value
    t, v = t[keep], v[keep]
    start, n = whole_periods(t, f0, t_start, t_stop)
    count = n * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * f0)
    # Spline over the samples around the window only: cheaper, and no far-off sample bends it.
    lo = max(np.searchsorted(t, start) - 2, 0)
    hi = min(np.searchsorted(t, grid[-1] + 1 / (POINTS_PER_PERIOD * f0)) + 2, t.size)
    samples = CubicSpline(t[lo:hi], v[lo:hi])(grid)
    return 2 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def transducer_gain_db(v_emf, v_out):
    """10 log10 of 4 |Vout|^2 / |Vemf|^2: 50 ohm source of EMF Vemf, 50 ohm load."""
    if abs(v_emf) == 0:
        raise MeasurementError("the source EMF has no fundamental: no drive")
    if abs(v_out) == 0:
        raise MeasurementError("the output has no fundamental")
    return 10 * math.log10(4 * abs(v_out) ** 2 / abs(v_emf) ** 2)


def power_dbm(v_peak, r=R0):
    """Power of a sine of peak amplitude |v_peak| into r, in dBm."""
    if abs(v_peak) == 0:
        raise MeasurementError("no power: the amplitude is 0")
    return 10 * math.log10(abs(v_peak) ** 2 / (2 * r) / 1e-3)


def compression_db(gain_small_db, gain_large_db):
    """Gain compression: small-signal gain less large-signal gain (negative for an expansion)."""
    return gain_small_db - gain_large_db
