"""The receive-match trim procedure.

The specification: a Python procedure picks the code at each corner from S33 at
2.45 GHz. Procedure: in Rx (tx = 0), an .sp point at 2.45 GHz for each code 0..7;
the code with the least |S33| is kept (on a tie, the lower code); then the band
2.40-2.50 GHz is run with that code. The code is three pins, t0 the least
significant bit, each at 0 V or vdd.
"""

import numbers

import numpy as np

from . import MeasurementError

CODES = tuple(range(8))
F_TRIM = 2.45e9                 # the frequency the code is picked at
BAND = (2.40e9, 2.50e9)


def check_code(code):
    """The code as an int; MeasurementError unless it is a whole number 0..7."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 7:
        raise MeasurementError(f"trim code {code!r} is outside 0-7")
    return int(code)


def bits(code):
    """(t0, t1, t2) of a code, each 0 or 1; t0 is the least significant."""
    code = check_code(code)
    return code & 1, code >> 1 & 1, code >> 2 & 1


def pick_code(s33):
    """The code with the least |S33| from {code: S33 at 2.45 GHz (complex)} over all eight codes."""
    codes = {check_code(code) for code in s33}
    if codes != set(CODES):
        missing = sorted(set(CODES) - codes)
        raise MeasurementError(f"the trim needs S33 at every code 0-7; missing {missing}")
    magnitudes = {code: abs(complex(value)) for code, value in s33.items()}
    if not all(np.isfinite(value) for value in magnitudes.values()):
        raise MeasurementError("an S33 of the trim is not a finite number")
    return min(CODES, key=lambda code: (magnitudes[code], code))
