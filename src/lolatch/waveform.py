"""Pure functions on sampled waveforms (time array t in s, voltage arrays in V).

Every function that cannot make its measurement raises MeasurementError: a missing crossing is a
failure with a message, never a skipped point.
"""
from __future__ import annotations

import numpy as np

from .errors import MeasurementError


def crossings_s(t: np.ndarray, v: np.ndarray, level_v: float, edge: str = "both") -> np.ndarray:
    """Times where v crosses level_v, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level_v
    above = d >= 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[idx + 1]
    if edge == "rise":
        idx = idx[rising]
    elif edge == "fall":
        idx = idx[~rising]
    d0, d1 = d[idx], d[idx + 1]
    frac = np.where(d1 != d0, -d0 / np.where(d1 != d0, d1 - d0, 1.0), 0.0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_crossing_s(t, v, level_v: float, edge: str, after_s: float, before_s: float | None = None,
                     what: str = "signal") -> float:
    """First crossing after `after_s` (and before `before_s`), or MeasurementError."""
    c = crossings_s(t, v, level_v, edge)
    c = c[c > after_s]
    if before_s is not None:
        c = c[c < before_s]
    if c.size == 0:
        window = f"after {after_s * 1e12:.1f} ps" + ("" if before_s is None else f" and before {before_s * 1e12:.1f} ps")
        raise MeasurementError(f"no {edge} crossing of {what} through {level_v:.3f} V {window}")
    return float(c[0])


def value_at(t, v, when_s) -> np.ndarray | float:
    """v interpolated at time(s) when_s."""
    return np.interp(when_s, t, v)


def logic_levels(samples_v: np.ndarray, vdd_v: float, low_frac: float = 0.2, high_frac: float = 0.8) -> np.ndarray:
    """1 for > high_frac*vdd, 0 for < low_frac*vdd, -1 for neither (not a logic level)."""
    s = np.asarray(samples_v, float)
    out = np.full(s.shape, -1, int)
    out[s > high_frac * vdd_v] = 1
    out[s < low_frac * vdd_v] = 0
    return out


def period_s(t, v, level_v: float, skip: int = 2) -> float:
    """Mean period from rising crossings, dropping the first `skip` (start-up)."""
    c = crossings_s(t, v, level_v, "rise")[skip:]
    if c.size < 3:
        raise MeasurementError(f"too few rising crossings ({c.size}) to measure a period")
    return float(np.mean(np.diff(c)))
