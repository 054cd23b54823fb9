"""Inlining the rf level with its .include files, less the cells signoff gives."""

from pathlib import Path

import pytest

from tektrs import MeasurementError
from tektrs.netlist import inline, subckt_names

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "rx_standin"


def test_cells_are_dropped_and_includes_followed():
    cells = subckt_names((STANDIN / "cells.spice").read_text())
    assert cells == {"tektrs_trim", "tektrs_core", "tektrs_drv"}
    text = inline(STANDIN / "rf.spice", drop=cells)
    assert subckt_names(text) == {"tektrs_rf", "l1_standin"}    # l1 from parts/, relative to rf
    assert "cu0 a" not in text                                  # no body of a dropped cell
    assert text.count(".subckt tektrs_core dropped") == 1


def test_nothing_dropped_keeps_every_subcircuit_once():
    text = inline(STANDIN / "rf.spice")
    assert subckt_names(text) == {"tektrs_rf", "l1_standin", "tektrs_trim", "tektrs_core", "tektrs_drv"}
    assert text.lower().count(".subckt tektrs_core ") == 1


def test_lib_call_refused():
    with pytest.raises(MeasurementError, match="a .lib call"):
        inline(CASES / "netlist_lib.spice")


def test_missing_file_stops():
    with pytest.raises(MeasurementError, match="no such netlist file"):
        inline(CASES / "nowhere.spice")
