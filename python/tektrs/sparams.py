"""S-parameter figures through scikit-rf.

Port numbers are 1-based as in ngspice (s_2_1 is S21: out at port 2, in at port 1).
dB means 20 log10 |S|. Frequencies are looked up exactly: a figure asked at a
frequency where the sweep has no point stops with a message, never an interpolation.
"""

import numpy as np
import skrf

from . import MeasurementError
from .ngspice import read_wrdata

Z0 = 50.0
# A sweep's point counts as the asked frequency within this share of it (ngspice's
# linear sweep adds rounding of about 1e-16 relative).
FREQ_RTOL = 1e-9


def network(vectors, ports, name=None):
    """A skrf.Network from ngspice vectors s_i_j (i, j = 1..ports) over 'frequency'."""
    if vectors.scale != "frequency":
        raise MeasurementError(f"{vectors.path}: its scale is '{vectors.scale}', not frequency: not an .sp result")
    wanted = [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]
    values = vectors.need(*wanted)
    if any(not np.iscomplexobj(value) for value in values):
        raise MeasurementError(f"{vectors.path}: S-parameters must be complex (two columns each)")
    freq = vectors["frequency"]
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{vectors.path}: frequencies do not rise")
    s = np.stack(values, axis=1).reshape(len(freq), ports, ports)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                        name=name or vectors.path.stem)


def read_network(path, ports):
    """A skrf.Network from a wrdata file of an .sp run."""
    return network(read_wrdata(path), ports)


def index_at(ntwk, f):
    """The index of the sweep point at frequency f; MeasurementError if there is none."""
    freq = ntwk.frequency.f
    hits = np.flatnonzero(np.abs(freq - f) <= FREQ_RTOL * f)
    if hits.size == 0:
        raise MeasurementError(f"{ntwk.name}: the sweep {_span(freq)} has no point at {f / 1e9:g} GHz")
    return int(hits[0])


def in_band(ntwk, f1, f2):
    """The sweep points from f1 to f2; MeasurementError unless the sweep spans both ends."""
    freq = ntwk.frequency.f
    tol = FREQ_RTOL * f2
    if freq[0] > f1 + tol or freq[-1] < f2 - tol:
        raise MeasurementError(f"{ntwk.name}: the sweep {_span(freq)} does not span the band {f1 / 1e9:g}-{f2 / 1e9:g} GHz")
    return (freq >= f1 - tol) & (freq <= f2 + tol)


def s_db(ntwk, i, j):
    """dB|Sij| over the sweep, by scikit-rf (-inf where |Sij| = 0)."""
    with np.errstate(divide="ignore"):
        return ntwk.s_db[:, i - 1, j - 1]


def loss_db(ntwk, i, j, f):
    """Insertion loss -dB|Sij| at frequency f (a point of the sweep)."""
    return float(-s_db(ntwk, i, j)[index_at(ntwk, f)])


def s_db_at(ntwk, i, j, f):
    """dB|Sij| at frequency f (a point of the sweep)."""
    return float(s_db(ntwk, i, j)[index_at(ntwk, f)])


def band_max_loss_db(ntwk, i, j, f1, f2):
    """Worst insertion loss over the band: the greatest -dB|Sij|."""
    return float(np.max(-s_db(ntwk, i, j)[in_band(ntwk, f1, f2)]))


def band_max_s_db(ntwk, i, j, f1, f2):
    """Worst return loss over the band: the greatest dB|Sij| (i = j)."""
    return float(np.max(s_db(ntwk, i, j)[in_band(ntwk, f1, f2)]))


def band_min_isolation_db(ntwk, i, j, f1, f2):
    """Worst isolation over the band: the least -dB|Sij|."""
    return float(np.min(-s_db(ntwk, i, j)[in_band(ntwk, f1, f2)]))


def _span(freq):
    return f"{freq[0] / 1e9:g}-{freq[-1] / 1e9:g} GHz ({len(freq)} points)"
