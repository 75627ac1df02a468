"""Searches: boundaries, non-monotonic scans, bisection and golden-section on known functions."""
import math

import pytest

from lolatch.errors import MeasurementError, NonMonotonicError
from lolatch.search import bisect_boundary, geometric_grid, golden_min, monotonic_boundary


def test_geometric_grid_covers_range():
    g = geometric_grid(1.0, 10.0, 1.5)
    assert g[0] == 1.0 and g[-1] >= 10.0 and g[-2] < 10.0
    assert all(b / a == pytest.approx(1.5) for a, b in zip(g, g[1:]))


def test_monotonic_boundary():
    pts = [(1, True), (2, True), (3, False), (4, False)]
    assert monotonic_boundary(pts) == (2, 3)


def test_non_monotonic_is_detected():
    pts = [(1, True), (2, False), (3, True), (4, False)]
    with pytest.raises(NonMonotonicError) as e:
        monotonic_boundary(pts, "divide-by-two")
    assert "passes again at 3" in str(e.value)
    assert e.value.points == sorted(pts)


def test_boundary_outside_scan():
    with pytest.raises(MeasurementError, match="every point"):
        monotonic_boundary([(1, True), (2, True)])
    with pytest.raises(MeasurementError, match="already fails"):
        monotonic_boundary([(1, False), (2, False)])


@pytest.mark.parametrize("relative", [False, True])
def test_bisect_finds_threshold(relative):
    thr = 4.8735e9
    tol = 1e-3 if relative else 1e6
    lo, hi, steps = bisect_boundary(lambda f: f <= thr, 1e9, 2e10, tol, relative=relative)
    assert lo <= thr < hi
    assert (hi - lo) <= (tol * lo if relative else tol)
    assert 1 <= steps <= math.ceil(math.log2((2e10 - 1e9) / (tol * (lo if relative else 1)))) + 1


def test_bisect_descending_bracket():
    # pass above, fail below (a hold-time search runs this way)
    lo, hi, _ = bisect_boundary(lambda x: x >= -3.3, 10.0, -20.0, 0.1)
    assert lo >= -3.3 > hi and abs(lo - hi) <= 0.1


def test_golden_min_parabola():
    x, fx = golden_min(lambda x: (x - 1.2345) ** 2 + 7, -10, 10, 1e-4)
    assert x == pytest.approx(1.2345, abs=1e-4)
    assert fx == pytest.approx(7, abs=1e-7)


def test_golden_min_with_failed_region():
    # failures (cost 1.0) on the left of a V: the minimum is still found
    cost = lambda x: 1.0 if x < 0 else abs(x - 0.3) + 0.1  # noqa: E731
    x, _ = golden_min(cost, -1.0, 2.0, 1e-3)
    assert x == pytest.approx(0.3, abs=2e-3)
