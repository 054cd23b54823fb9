"""The trim procedure's choice and its bad inputs."""

import numpy as np
import pytest

from tektrs import MeasurementError
from tektrs.trim import bits, check_code, pick_code


def test_bits_lsb_first():
    assert bits(0) == (0, 0, 0)
    assert bits(1) == (1, 0, 0)
    assert bits(6) == (0, 1, 1)
    assert bits(np.int64(7)) == (1, 1, 1)


@pytest.mark.parametrize("code", [-1, 8, 3.5, "3", True, None])
def test_code_outside_0_7_stops(code):
    with pytest.raises(MeasurementError, match="outside 0-7"):
        check_code(code)


def test_least_s33_wins():
    # |S33| falls to code 5 and rises again; phases differ and must not matter.
    s33 = {code: (0.05 + 0.04 * abs(code - 5)) * np.exp(1j * code) for code in range(8)}
    assert pick_code(s33) == 5


def test_tie_takes_the_lower_code():
    s33 = {code: 0.3 for code in range(8)}
    s33[2] = s33[6] = 0.1j
    assert pick_code(s33) == 2


def test_missing_code_stops():
    with pytest.raises(MeasurementError, match="missing \\[7\\]"):
        pick_code({code: 0.1 for code in range(7)})


def test_code_8_in_results_stops():
    with pytest.raises(MeasurementError, match="outside 0-7"):
        pick_code({code: 0.1 for code in range(9)})
