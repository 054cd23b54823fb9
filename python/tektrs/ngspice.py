"""ngspice's wrdata files, and batch runs of ngspice that are checked.

The benches write their vectors from the .control block with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...

which gives one header line of names and one row a point: the scale (time or
frequency) once, then each vector; a complex vector (S-parameters, ac voltages)
takes two columns, real then imaginary, both headed by its name (checked on an
ngspice 45 .sp run). A real vector takes one column.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import MeasurementError


class Vectors(dict):
    """{vector name in lower case: numpy array, complex where ngspice wrote two columns}.

    .scale is the scale's name ('time', 'frequency'); .path the file read.
    """

    def __init__(self, scale, path, items):
        super().__init__(items)
        self.scale = scale
        self.path = path

    def need(self, *names):
        """The arrays of these vectors, in this order; a clear error names any missing."""
        missing = [name for name in names if name.lower() not in self]
        if missing:
            raise MeasurementError(f"{self.path}: no vector {', '.join(missing)} (it holds: {', '.join(self) or 'none'})")
        return [self[name.lower()] for name in names]


def read_wrdata(path):
    """Read one wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the simulation wrote no results")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty; the simulation wrote no results")
    names = [name.lower() for name in lines[0]]
    if any(_number(name) is not None for name in names):
        raise MeasurementError(f"{path}: the first line is not a header of vector names (write it with 'set wr_vecnames')")
    scale, columns = names[0], []           # columns: (name, width 1 or 2)
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale:
            raise MeasurementError(f"{path}: the scale '{scale}' is written more than once (write it with 'set wr_singlescale')")
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if any(name == seen for seen, _ in columns):
            raise MeasurementError(f"{path}: the vector '{name}' is written twice")
        columns.append((name, width))
        index += width
    if not columns:
        raise MeasurementError(f"{path}: the header names no vector beside the scale '{scale}'")
    count = len(names)
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != count:
            raise MeasurementError(f"{path}: line {number} has {len(words)} columns, the header names {count}: garbled or cut short")
        values = [_number(word) for word in words]
        if any(value is None for value in values):
            raise MeasurementError(f"{path}: line {number} holds a word that is not a number: garbled")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: a header and no data; the analysis gave no points")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf; the simulation did not converge")
    items, at = {scale: data[:, 0]}, 1
    for name, width in columns:
        items[name] = data[:, at] + 1j * data[:, at + 1] if width == 2 else data[:, at]
        at += width
    return Vectors(scale, path, items)


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


# Lines of an ngspice log that make its results worthless.
_ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unable to open|unknown subckt|could not find|singular matrix|^\s*undefined parameter|"
    r"too (?:few|many) parameters for subcircuit|is not a valid .* line, ignored|no such command",
    re.IGNORECASE)


def log_errors(text):
    """The error lines of an ngspice log, stripped."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck, results, log=None):
    """Run `ngspice -b deck` in the deck's folder, and check it.

    results: the files that the deck writes (names relative to the deck's folder).
    Any that exist beforehand are deleted, so a stale file never passes. The run
    fails (MeasurementError) on a non-zero exit, on an error line in its log, or
    when a results file is missing. Returns the log's text.
    """
    deck = Path(deck)
    folder = deck.parent
    log = Path(log) if log else deck.with_suffix(".log")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasurementError("ngspice is not on PATH")
    for name in results:
        (folder / name).unlink(missing_ok=True)
    with open(log, "wb") as stream:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        first = errors[0] if errors else (text.strip().splitlines() or ["no output"])[-1].strip()
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}): {first[:200]}; see {log}")
    missing = [name for name in results if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"ngspice ran {deck} but wrote no {', '.join(missing)}; see {log}")
    return text
