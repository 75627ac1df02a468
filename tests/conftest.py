"""Shared helpers. Tests marked `sim` need ngspice, xschem and $PDK_ROOT/ihp-sg13g2: outside CI a
missing tool skips them with the reason; in CI (CI=true) a missing tool is a failure."""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def pytest_collection_modifyitems(config, items):
    missing = [t for t in ("ngspice", "xschem") if shutil.which(t) is None]
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not kit.is_dir():
        missing.append("PDK_ROOT/ihp-sg13g2")
    if not missing:
        return
    if os.environ.get("CI") == "true":
        raise pytest.UsageError(f"CI needs {', '.join(missing)} for the simulation tests")
    skip = pytest.mark.skip(reason=f"needs {', '.join(missing)}")
    for item in items:
        if "sim" in item.keywords:
            item.add_marker(skip)


def load_case(name: str) -> tuple[dict, dict]:
    z = np.load(CASES / f"{name}.npz")
    return {k: z[k].astype(float) for k in ("t", "clk", "clkb", "q", "d")}, json.loads(str(z["meta"]))


def square_clock(t: np.ndarray, period: float, t0: float, edge: float, vdd: float) -> np.ndarray:
    """50 % clock rising at t0 + k*period (0 -> vdd over `edge`), exact piecewise-linear."""
    ph = np.mod(t - t0, period)
    v = np.where(ph < edge, ph / edge, np.where(ph < period / 2, 1.0,
                 np.where(ph < period / 2 + edge, 1.0 - (ph - period / 2) / edge, 0.0)))
    v[t < t0] = 0.0
    return v * vdd


def ramp_signal(t: np.ndarray, events: list[tuple[float, float]], v0: float, edge: float) -> np.ndarray:
    """A signal starting at v0 that ramps linearly (over `edge`) to each (time, level) in turn."""
    v = np.full_like(t, v0)
    level = v0
    for when, new in events:
        seg = (t >= when) & (t < when + edge)
        v[seg] = level + (new - level) * (t[seg] - when) / edge
        v[t >= when + edge] = new
        level = new
    return v
