"""Reading ngspice's wrdata files and checked ngspice runs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from tektrs import MeasurementError
from tektrs.ngspice import log_errors, read_wrdata, run

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    vectors = read_wrdata(CASES / "pad_3db_t_phase.txt")
    assert vectors.scale == "frequency"
    assert list(vectors) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert np.allclose(vectors["s_2_1"], 0.500593265 * (1 - 1j))
    assert np.allclose(vectors["frequency"], [2.40e9, 2.45e9, 2.50e9])


@pytest.mark.parametrize("case, words", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("garbled_cut.txt", "line 3 has 4 columns"),
    ("garbled_word.txt", "not a number"),
    ("garbled_nan.txt", "nan or inf"),
    ("no_vecnames.txt", "wr_vecnames"),
    ("no_singlescale.txt", "wr_singlescale"),
])
def test_bad_files_stop_with_a_message(case, words):
    with pytest.raises(MeasurementError, match=words):
        read_wrdata(CASES / case)


def test_missing_vector_is_named():
    with pytest.raises(MeasurementError, match="no vector v\\(p2\\)"):
        read_wrdata(CASES / "pad_3db_t.txt").need("s_2_1", "v(p2)")


def test_run_pad_deck(tmp_path):
    deck = tmp_path / "pad_6db_pi.sp"
    shutil.copy(CASES / "pad_6db_pi.sp", deck)
    run(deck, ["pad_6db_pi.txt"])
    vectors = read_wrdata(tmp_path / "pad_6db_pi.txt")
    assert len(vectors["frequency"]) == 11
    assert np.allclose(np.abs(vectors["s_2_1"]), 10 ** (-6 / 20), rtol=1e-5)


def test_run_without_results_fails(tmp_path):
    deck = tmp_path / "pad.sp"
    text = (CASES / "pad_6db_pi.sp").read_text().replace("wrdata pad_6db_pi.txt", "* no wrdata")
    deck.write_text(text)
    with pytest.raises(MeasurementError, match="wrote no pad_6db_pi.txt"):
        run(deck, ["pad_6db_pi.txt"])


def test_stale_results_never_pass(tmp_path):
    deck = tmp_path / "pad.sp"
    deck.write_text((CASES / "pad_6db_pi.sp").read_text().replace("wrdata pad_6db_pi.txt", "* no wrdata"))
    (tmp_path / "pad_6db_pi.txt").write_text("left from an earlier run\n")
    with pytest.raises(MeasurementError, match="wrote no"):
        run(deck, ["pad_6db_pi.txt"])


def test_run_with_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* a deck with an unknown subcircuit\nx1 a 0 nothing_here\nr1 a 0 1k\n"
                    ".control\nop\nwrdata out.txt v(a)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run(deck, ["out.txt"])


def test_log_errors():
    text = "Note: fine\nError: unknown subckt: x1 a 0 nothing\nwarning: something mild\n"
    assert log_errors(text) == ["Error: unknown subckt: x1 a 0 nothing"]
