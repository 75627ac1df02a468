"""Hand-over views of the block (issue 6): characterisation for Liberty, the Liberty files, the
behavioural Verilog model, the LEF from the layout, the OpenROAD drop-in test and the datasheet's
views section. Everything is generated from simulations of the block and from its layout; the
committed views live in lib/, verilog/ and lef/, run-time output in build/views/.
"""
from __future__ import annotations

from pathlib import Path

from ..paths import ROOT

CELL = "lolatch"
LIB_DIR = ROOT / "lib"
VERILOG_DIR = ROOT / "verilog"
LEF_DIR = ROOT / "lef"
CHAR_JSON = LIB_DIR / f"{CELL}_char.json"
VERILOG = VERILOG_DIR / f"{CELL}.v"
LEF = LEF_DIR / f"{CELL}.lef"


def views_build() -> Path:
    """build/views (ignored): run folders, short-form views, drop-in runs."""
    from ..paths import build_dir
    p = build_dir() / "views"
    p.mkdir(parents=True, exist_ok=True)
    return p
