"""Device sizes, read from the one place they live: the template of each cell's xschem symbol."""
from __future__ import annotations

import re
from pathlib import Path

from .errors import LolatchError
from .paths import XSCHEM

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text: str) -> float:
    """'0.5u' -> 5e-07 (SPICE suffixes f p n u m; 'meg' is not used for sizes)."""
    m = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*([fpnum]?)\s*", text)
    if not m:
        raise LolatchError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def template(cell: str, xschem_dir: Path = XSCHEM) -> dict[str, str]:
    """The parameters of a symbol's template (without name), as written."""
    path = xschem_dir / f"{cell}.sym"
    if not path.is_file():
        raise LolatchError(f"no symbol {path}")
    m = re.search(r'template="([^"]*)"', path.read_text())
    if not m:
        raise LolatchError(f"{path.name} has no template attribute")
    params = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
    params.pop("name", None)
    return params


def sizes_m(cell: str, xschem_dir: Path = XSCHEM) -> dict[str, float]:
    """The template parameters of a cell in metres."""
    return {k: spice_number(v) for k, v in template(cell, xschem_dir).items()}
