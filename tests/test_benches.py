"""The two bench scripts end to end: figures on good input, a message and no figure on bad."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tektrs.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "rx_standin"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)     # what signoff reads as a figure
F0 = 2.45e9


def bench(script, env, *args):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], cwd=ROOT,
                          env=os.environ | env, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout + done.stderr)}
    return done, figures


def rx_env(folder, cells=STANDIN / "cells.spice"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(STANDIN / "header.spice"),
            "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "tt"}


def test_rx_trim_on_standin(tmp_path):
    done, figures = bench("rx_trim.py", rx_env(tmp_path), "--rf", str(STANDIN / "rf.spice"))
    assert done.returncode == 0, done.stderr
    names = ["trim_code", "il_db", "s22_db", "s33_db", "iso21_db", *(f"s33_code{k}_db" for k in range(8))]
    assert list(figures) == names                    # nothing else in the form name = value
    assert figures["trim_code"] == 3                 # C3 = 1.2992 pF: X = 50 ohm at 2.45 GHz
    assert min(range(8), key=lambda k: figures[f"s33_code{k}_db"]) == 3
    assert figures["il_db"] == pytest.approx(10 * math.log10(1 + 0.5 / 25), abs=0.01)
    assert figures["s33_db"] < -25 and figures["s22_db"] < -25
    assert (tmp_path / "rx_trim_rsub.csv").read_text().count("\n") == 7


def test_rx_trim_failed_simulation(tmp_path):
    done, figures = bench("rx_trim.py", rx_env(tmp_path), "--rf", str(STANDIN / "rf_broken.spice"))
    assert done.returncode != 0
    assert figures == {}
    assert "ngspice failed" in done.stderr


def test_rx_trim_cells_without_drv(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((STANDIN / "cells.spice").read_text().replace("tektrs_drv", "other_drv"))
    done, figures = bench("rx_trim.py", rx_env(tmp_path / "run", cells), "--rf", str(STANDIN / "rf.spice"))
    assert done.returncode != 0 and figures == {}
    assert "defines no tektrs_drv" in done.stderr


def test_rx_trim_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rx_trim.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR is not set" in done.stderr


def write_transient(path, emf, gain, h3=0.0, stop=150e-9, seed=3):
    """A wrdata file of time, v(emf), v(p2) on ngspice-like uneven steps."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 9e-12, int(stop / 4e-12)))))
    t = t[t <= stop]
    w = 2 * math.pi * F0
    v_emf = emf * np.sin(w * t)
    v_p2 = gain * emf / 2 * np.sin(w * t - 1.1) + h3 * np.sin(3 * w * t)
    rows = "\n".join(f" {a:.10e}  {b:.10e}  {c:.10e}" for a, b, c in zip(t, v_emf, v_p2))
    path.write_text(" time              v(emf)            v(p2)\n" + rows + "\n")


def test_tx_comp_post_two_levels(tmp_path):
    # Voltage ratio 0.9 small, 0.9 x 0.95 large: comp_db = -20 log10(0.95) = 0.4455 dB.
    write_transient(tmp_path / "tx_comp_small.txt", 0.05, 0.9)
    write_transient(tmp_path / "tx_comp_large.txt", 5.0, 0.9 * 0.95, h3=0.3)
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["comp_db", "pout_dbm", "gain_small_db", "gain_large_db"]
    assert figures["comp_db"] == pytest.approx(-20 * math.log10(0.95), abs=2e-4)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(0.9), abs=2e-4)
    peak = 0.9 * 0.95 * 2.5
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(peak ** 2 / 100 / 1e-3), abs=2e-3)


def test_tx_comp_post_on_ngspice_output(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "tx_comp_pad.sp", tmp_path)
    run(tmp_path / "tx_comp_pad.sp", ["tx_comp_small.txt", "tx_comp_large.txt"])
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures["comp_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_small_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["gain_large_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10((5 / 2 / 10 ** 0.3) ** 2 / 100 / 1e-3), abs=1e-3)


def test_tx_comp_post_missing_file(tmp_path):
    write_transient(tmp_path / "tx_comp_small.txt", 0.05, 0.9)
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and figures == {}
    assert "tx_comp_large.txt: no such file" in done.stderr


def test_tx_comp_post_garbled_file(tmp_path):
    write_transient(tmp_path / "tx_comp_small.txt", 0.05, 0.9)
    write_transient(tmp_path / "tx_comp_large.txt", 5.0, 0.9)
    text = (tmp_path / "tx_comp_large.txt").read_text()
    (tmp_path / "tx_comp_large.txt").write_text(text[: len(text) // 2 + 7])     # cut mid-row
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and figures == {}
    assert "garbled" in done.stderr


def test_tx_comp_post_wrong_columns(tmp_path):
    write_transient(tmp_path / "tx_comp_small.txt", 0.05, 0.9)
    write_transient(tmp_path / "tx_comp_large.txt", 5.0, 0.9)
    path = tmp_path / "tx_comp_large.txt"
    path.write_text(path.read_text().replace("v(p2)", "v(p1)", 1))
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and figures == {}
    assert "no vector v(p2)" in done.stderr


def test_tx_comp_post_run_too_short(tmp_path):
    write_transient(tmp_path / "tx_comp_small.txt", 0.05, 0.9, stop=62e-9)
    write_transient(tmp_path / "tx_comp_large.txt", 5.0, 0.9, stop=62e-9)
    done, figures = bench("tx_comp_post.py", {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and figures == {}
    assert "whole periods" in done.stderr
