"""Inline a SPICE block with its .include files, for a bench's own deck.

A command bench gets the listed cells' subcircuits from signoff ($SIGNOFF_NETLIST:
the schematic, or later the extracted core) and adds the levels above them itself.
Those levels .include the cells' schematics too, so each .subckt that the cells'
netlist already defines is dropped here: the deck then simulates signoff's copy.
"""

import re
from pathlib import Path

from . import MeasurementError

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
_LIB = re.compile(r"^\s*\.lib\b", re.IGNORECASE)


def subckt_names(text):
    """The names (lower case) of the subcircuits that a netlist's text defines."""
    return {match[1].lower() for match in map(_SUBCKT.match, text.splitlines()) if match}


def inline(path, drop=(), _seen=None, _defined=None):
    """The text of a SPICE file with its .include files written out in place.

    Paths of .include are relative to the including file. Each file is written out
    once. A .subckt whose name is in drop, or which an earlier file already gave, is
    left out with its body. '.end' lines are left out; a '.lib' call is refused,
    since signoff supplies the models.
    """
    path = Path(path)
    seen = set() if _seen is None else _seen
    defined = {name.lower() for name in drop} if _defined is None else _defined
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist file")
    key = path.resolve()
    if key in seen:
        return ""
    seen.add(key)
    out = [f"* ---- from {path}"]
    skipping = 0                                  # depth inside a dropped .subckt
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if skipping:
            if _SUBCKT.match(line):
                skipping += 1
            elif _ENDS.match(line):
                skipping -= 1
            continue
        if (match := _SUBCKT.match(line)) and match[1].lower() in defined:
            out.append(f"* .subckt {match[1]} dropped: defined already")
            skipping = 1
            continue
        if match:
            defined.add(match[1].lower())
        if _LIB.match(line):
            raise MeasurementError(f"{path}:{number}: a .lib call; the models come from signoff's header")
        if _END.match(line):
            continue
        if include := _INCLUDE.match(line):
            target = include["path"].strip("\"'")
            out.append(inline(path.parent / target, drop, seen, defined))
            continue
        out.append(line)
    if skipping:
        raise MeasurementError(f"{path}: a .subckt without its .ends")
    return "\n".join(out)
