"""Shared helpers. Tests marked `sim` need ngspice, xschem and $PDK_ROOT/ihp-sg13g2: without them each
such test fails at its setup with a message naming the fix (it never runs); `pytest -m "not sim"` runs
the unit tests on a machine without the tools."""
from __future__ import annotations

import json
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from lolatch.errors import LolatchError
from lolatch.tools import kit_root, require

CASES = Path(__file__).resolve().parent / "cases"

SIM_TOOLS = ("ngspice", "xschem")


def missing_tools(*tools: str, kit: bool = False) -> list[str]:
    """One message per missing tool (and the kit, if asked), each naming its fix; empty: all there."""
    out = []
    for t in tools:
        try:
            require(t)
        except LolatchError as e:
            out.append(str(e))
    if kit:
        try:
            kit_root()
        except LolatchError as e:
            out.append(str(e))
    return out


def need_tools(*tools: str, kit: bool = False, what: str = "this test") -> None:
    """Fail the calling test when a tool or the kit is missing, naming the fix."""
    missing = missing_tools(*tools, kit=kit)
    if missing:
        pytest.fail(f"{what} needs {', '.join(tools + (('PDK_ROOT/ihp-sg13g2',) if kit else ()))}: "
                    + "; ".join(missing) + " (`make tools` checks the machine)", pytrace=False)


@lru_cache(maxsize=1)
def _sim_missing() -> tuple[str, ...]:
    return tuple(missing_tools(*SIM_TOOLS, kit=True))


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    """A `sim` test without ngspice, xschem or the kit fails here, naming the fix; it never runs and never
    passes. Deselected items (`-m "not sim"`) never reach this point."""
    if item.get_closest_marker("sim") is not None and _sim_missing():
        pytest.fail("the simulation tests (marker sim) need ngspice, xschem and $PDK_ROOT/ihp-sg13g2: "
                    + "; ".join(_sim_missing()) + " (`make tools` checks the machine; "
                    '`pytest -m "not sim"` runs the unit tests without them)', pytrace=False)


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
