"""S-parameter figures on resistive pads whose answers are known by hand."""

import math
import shutil
from pathlib import Path

import pytest

from tektrs import MeasurementError
from tektrs import sparams
from tektrs.ngspice import run

CASES = Path(__file__).parent / "cases"
F0 = 2.45e9


def test_3db_t_pad_loss():
    ntwk = sparams.read_network(CASES / "pad_3db_t.txt", 2)
    assert sparams.loss_db(ntwk, 2, 1, F0) == pytest.approx(3.0, abs=1e-6)
    assert sparams.band_max_loss_db(ntwk, 2, 1, 2.40e9, 2.50e9) == pytest.approx(3.0, abs=1e-6)
    assert sparams.band_min_isolation_db(ntwk, 1, 2, 2.40e9, 2.50e9) == pytest.approx(3.0, abs=1e-6)
    assert sparams.band_max_s_db(ntwk, 1, 1, 2.40e9, 2.50e9) == -math.inf     # a perfect match


def test_loss_ignores_phase():
    ntwk = sparams.read_network(CASES / "pad_3db_t_phase.txt", 2)
    assert sparams.loss_db(ntwk, 2, 1, F0) == pytest.approx(3.0, abs=1e-6)


def test_6db_pi_pad_simulated(tmp_path):
    shutil.copy(CASES / "pad_6db_pi.sp", tmp_path)
    run(tmp_path / "pad_6db_pi.sp", ["pad_6db_pi.txt"])
    ntwk = sparams.read_network(tmp_path / "pad_6db_pi.txt", 2)
    assert sparams.loss_db(ntwk, 2, 1, F0) == pytest.approx(6.0, abs=1e-4)
    assert sparams.band_max_loss_db(ntwk, 2, 1, 2.40e9, 2.50e9) == pytest.approx(6.0, abs=1e-4)
    # Resistors given to 6 digits: |S11| ~ 1e-7, far under any return-loss limit.
    assert sparams.band_max_s_db(ntwk, 1, 1, 2.40e9, 2.50e9) < -100
    assert sparams.s_db_at(ntwk, 2, 2, F0) < -100


def test_no_point_at_245_stops():
    ntwk = sparams.read_network(CASES / "pad_3db_t_no245.txt", 2)
    with pytest.raises(MeasurementError, match="no point at 2.45 GHz"):
        sparams.loss_db(ntwk, 2, 1, F0)
    # the band figures need no 2.45 GHz point
    assert sparams.band_max_loss_db(ntwk, 2, 1, 2.40e9, 2.50e9) == pytest.approx(3.0, abs=1e-6)


def test_band_not_spanned_stops():
    ntwk = sparams.read_network(CASES / "pad_3db_t.txt", 2)
    with pytest.raises(MeasurementError, match="does not span the band"):
        sparams.band_max_loss_db(ntwk, 2, 1, 2.35e9, 2.55e9)


def test_too_few_ports_stops():
    with pytest.raises(MeasurementError, match="no vector s_1_3"):
        sparams.read_network(CASES / "pad_3db_t.txt", 3)
