"""A minimal reader of NLDM tables in a Liberty file (the kit's, for the hand analysis of the
reference flip-flop). Only what the hand analysis needs: one table of one timing arc, interpolated."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .errors import LolatchError


def _block(text: str, start: int) -> str:
    """The brace-balanced block whose '{' is at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise LolatchError("unbalanced braces in Liberty file")


def _numbers(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def table(lib: Path, cell: str, pin: str, related: str, timing_type: str, name: str) -> tuple:
    """(index_1, index_2, values[i1][i2]) of table `name` (e.g. 'cell_rise') in Liberty units."""
    text = lib.read_text()
    m = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not m:
        raise LolatchError(f"{lib.name}: no cell {cell}")
    cbody = _block(text, m.end())
    m = re.search(rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)', cbody)
    if not m:
        raise LolatchError(f"{cell}: no pin {pin}")
    pbody = _block(cbody, m.end())
    for tm in re.finditer(r"timing\s*\(\s*\)", pbody):
        tbody = _block(pbody, tm.end())
        if (re.search(rf'related_pin\s*:\s*"{re.escape(related)}"', tbody)
                and re.search(rf"timing_type\s*:\s*{timing_type}\s*;", tbody)):
            nm = re.search(rf"{name}\s*\(\w+\)", tbody)
            if not nm:
                break
            body = _block(tbody, nm.end())
            i1 = _numbers(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))
            i2 = _numbers(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))
            vals = _numbers(re.search(r"values\s*\((.*)\)", body, re.S).group(1))
            return np.array(i1), np.array(i2), np.array(vals).reshape(len(i1), len(i2))
    raise LolatchError(f"{cell}/{pin}: no {timing_type} arc from {related} with table {name}")


def lookup(tab: tuple, x1: float, x2: float) -> float:
    """Bilinear interpolation (clamped to the table) at index_1 = x1, index_2 = x2."""
    i1, i2, v = tab
    row = np.array([np.interp(x2, i2, v[k]) for k in range(len(i1))])
    return float(np.interp(x1, i1, row))
