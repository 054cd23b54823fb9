"""mode post script: TX rising to a settled S21 (the architecture's 200 ns), and the
deep n-wells' bias through the EN-low and clock-stop holds (the review of the
signed-off design, S1).

signoff runs it from the project's root after the deck benches/mode.sp, with
SIGNOFF_DIR the deck's run folder. The deck writes mode_rxtx.txt (wrdata with
wr_singlescale and wr_vecnames: time, v(emf), v(p2), v(xdut.xrf.dnw1),
v(xdut.xrf.dnw2), v(xdut.vdnw)) and mode_times.txt (lines of a name and a time in
seconds: tx_rise, ready_rise; en_ready_fall, en_g1_fall, cs_ready_fall, cs_g1_fall,
each hold's bounds: READY's fall and g1's under half VDD). Through the Rx-to-Tx
change the PA drives P1 all the time, so the ratio of the antenna's swing to the PA's
EMF, period by period, is S21 / 2. The deck holds the PA at the Rx-mode limit from
TX's rise until 50 ns after READY, so the ratio shows the switch settling at one level.

    s21 ratio  each whole period of 2.45 GHz from TX's rise to 45 ns after READY's:
               the magnitude of V(P2)'s 2.45 GHz component over the EMF's, each the
               integral over the period of the wave times exp(-j w t) on the
               simulator's own points (trapezoids). Both waves share the same points,
               so the error of the integration falls out of the ratio; a peak read
               from the points instead is off by up to 0.1 dB at 20 points a period,
               the whole settling band (the first cut read peaks and never settled)
    final      the mean ratio over the periods from 25 to 45 ns after READY
    settled    the start of the first period after which every ratio stays within
               0.1 dB of the final one

Prints t_tx_s21_ns (TX's rise to settled) and s21_final_db (20 log10 of twice the final
ratio, the settled Tx S21 at that level).

    vdnw_hold_v  for the EN-low exit, then the clock stop: the least over the hold (from
               READY's fall to g1 under half VDD) of V(dnw1), V(dnw2) and the pump's
               output V(vdnw), each averaged over each whole period of 2.45 GHz from
               the hold's start (trapezoids on the simulator's points). The 18 dBm PA
               swings each deep n-well by about half of P2's swing through the hold's
               first 120 ns; the mean over a period is the well's bias that the 3.3 V
               floor speaks of.

Missing or garbled files, or too few periods, stop it with a message on stderr and exit 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tektrs import MeasurementError, run_bench                      # noqa: E402
from tektrs.ngspice import read_wrdata                              # noqa: E402

F0 = 2.45e9
TOL_DB = 0.1                     # the settling band
FINAL = (25e-9, 45e-9)           # after READY: the settled reference (the Rx level ends at 50 ns)


TIMES = ("tx_rise", "ready_rise", "en_ready_fall", "en_g1_fall", "cs_ready_fall", "cs_g1_fall")


def times(path):
    """The deck's times by name, each of TIMES present."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    for line in path.read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise MeasurementError(f"{path}: '{line}' is not a name and a number")
        try:
            found[parts[0]] = float(parts[1])
        except ValueError:
            raise MeasurementError(f"{path}: '{line}' is not a name and a number")
    for key in TIMES:
        if key not in found:
            raise MeasurementError(f"{path}: no {key}")
    return found


def fundamental(t, v, a, b):
    """The complex 2.45 GHz component of v over [a, b) (one period), by trapezoids."""
    w = 2 * math.pi * F0
    return np.trapezoid(v * np.exp(-1j * w * t), t) * 2 * F0


def ratios(t, emf, out, start, stop):
    """(period starts, |out| over |emf| at 2.45 GHz) for each whole period in [start, stop)."""
    period = 1.0 / F0
    n = int((stop - start) / period)
    if n < 40:
        raise MeasurementError(f"only {n} periods between {start:.4g} and {stop:.4g} s")
    starts = start + period * np.arange(n)
    r = np.empty(n)
    for k in range(n):
        a, b = starts[k], starts[k] + period
        i, j = np.searchsorted(t, [a, b])
        if j - i < 8:
            raise MeasurementError(f"a period at {a:.4g} s holds {j - i} points: too few to integrate")
        # the period's ends by linear interpolation, then the points inside
        tt = np.concatenate(([a], t[i:j], [b]))
        pe = fundamental(tt, np.interp(tt, t, emf), a, b)
        po = fundamental(tt, np.interp(tt, t, out), a, b)
        if not abs(pe) > 0:
            raise MeasurementError(f"the PA's EMF is zero in the period at {a:.4g} s")
        r[k] = abs(po) / abs(pe)
    return starts, r


def least_mean(t, v, start, stop):
    """The least mean of v over the whole periods of 2.45 GHz from start to stop."""
    period = 1.0 / F0
    n = int((stop - start) / period)
    if n < 1:
        raise MeasurementError(f"no whole period between {start:.4g} and {stop:.4g} s")
    least = math.inf
    for k in range(n):
        a = start + k * period
        b = a + period
        i, j = np.searchsorted(t, [a, b])
        tt = np.concatenate(([a], t[i:j], [b]))
        least = min(least, float(np.trapezoid(np.interp(tt, t, v), tt)) / period)
    return least


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set: run it through signoff, or set it to the deck's run folder")
    folder = Path(folder)
    found = times(folder / "mode_times.txt")
    tx_rise, ready_rise = found["tx_rise"], found["ready_rise"]
    vectors = read_wrdata(folder / "mode_rxtx.txt")
    t, emf, out = vectors.need("time", "v(emf)", "v(p2)")
    wells = vectors.need("v(xdut.xrf.dnw1)", "v(xdut.xrf.dnw2)", "v(xdut.vdnw)")
    starts, r = ratios(t, emf, out, tx_rise, ready_rise + FINAL[1])
    ref = (starts >= ready_rise + FINAL[0])
    final = float(np.mean(r[ref]))
    within = np.abs(20 * np.log10(r / final)) <= TOL_DB
    outside = np.nonzero(~within)[0]
    if len(outside) and outside[-1] == len(starts) - 1:
        raise MeasurementError("S21 is not settled within 0.1 dB even in the last period read")
    settled = starts[outside[-1] + 1] if len(outside) else starts[0]
    print(f"t_tx_s21_ns = {(settled - tx_rise) * 1e9:.2f}")
    print(f"s21_final_db = {20 * math.log10(2 * final):.3f}")
    for exit_ in ("en", "cs"):
        start, stop = found[f"{exit_}_ready_fall"], found[f"{exit_}_g1_fall"]
        if not stop > start:
            raise MeasurementError(f"the {exit_} hold ends at {stop:.4g} s, before READY's fall at {start:.4g} s")
        least = min(least_mean(t, v, start, stop) for v in wells)
        print(f"vdnw_hold_v = {least:.4f}")


if __name__ == "__main__":
    run_bench("mode_post", main)
