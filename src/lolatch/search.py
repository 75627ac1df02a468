"""Pure search algorithms around a pass/fail or a cost function (no simulator inside)."""
from __future__ import annotations

import math
from collections.abc import Callable

from .errors import MeasurementError, NonMonotonicError


def geometric_grid(lo: float, hi: float, ratio: float) -> list[float]:
    """lo, lo*ratio, ... up to and including the first point >= hi."""
    if not (lo > 0 and hi > lo and ratio > 1):
        raise ValueError("need 0 < lo < hi and ratio > 1")
    n = math.ceil(math.log(hi / lo) / math.log(ratio))
    return [lo * ratio**k for k in range(n + 1)]


def monotonic_boundary(points: list[tuple[float, bool]], what: str = "pass/fail") -> tuple[float, float]:
    """(last pass, first fail) of a scan sorted by x where passes must come first.

    Raises NonMonotonicError if a pass follows a fail, MeasurementError if nothing passes or
    nothing fails (the boundary lies outside the scan).
    """
    pts = sorted(points)
    first_fail = next((i for i, (_, ok) in enumerate(pts) if not ok), None)
    if first_fail is None:
        raise MeasurementError(f"{what}: every point of the scan passes up to {pts[-1][0]:.6g}; widen the scan")
    if first_fail == 0:
        raise MeasurementError(f"{what}: the first point of the scan ({pts[0][0]:.6g}) already fails")
    late = [x for x, ok in pts[first_fail:] if ok]
    if late:
        raise NonMonotonicError(
            f"{what} is not monotonic: fails at {pts[first_fail][0]:.6g} but passes again at "
            + ", ".join(f"{x:.6g}" for x in late), pts)
    return pts[first_fail - 1][0], pts[first_fail][0]


def bisect_boundary(passes: Callable[[float], bool], x_pass: float, x_fail: float, tol: float,
                    relative: bool = False, max_steps: int = 60) -> tuple[float, float, int]:
    """Narrow [x_pass, x_fail] (either order) to width <= tol (relative to x_pass if `relative`).

    Returns (x_pass, x_fail, steps).
    """
    steps = 0
    while True:
        width = abs(x_fail - x_pass)
        limit = tol * abs(x_pass) if relative else tol
        if width <= limit:
            return x_pass, x_fail, steps
        if steps >= max_steps:
            raise MeasurementError(f"bisection did not reach {tol:g} in {max_steps} steps")
        mid = 0.5 * (x_pass + x_fail)
        if passes(mid):
            x_pass = mid
        else:
            x_fail = mid
        steps += 1


def golden_min(cost: Callable[[float], float], a: float, b: float, tol: float,
               max_steps: int = 80) -> tuple[float, float]:
    """Minimum of a unimodal cost on [a, b] by golden-section search to bracket width <= tol.

    Returns (x_min, cost(x_min)).
    """
    g = (math.sqrt(5) - 1) / 2
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(max_steps):
        if abs(b - a) <= tol:
            break
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = cost(d)
    else:
        raise MeasurementError(f"golden-section search did not reach {tol:g} in {max_steps} steps")
    return (c, fc) if fc <= fd else (d, fd)
