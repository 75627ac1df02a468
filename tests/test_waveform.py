"""Known answers of the waveform functions on exact piecewise-linear signals."""
import numpy as np
import pytest

from lolatch.errors import MeasurementError
from lolatch.waveform import crossings_s, first_crossing_s, logic_levels, period_s

from conftest import square_clock


def test_crossings_exact_on_linear_edges():
    t = np.linspace(0, 1e-9, 1001)
    clk = square_clock(t, 200e-12, 50e-12, 20e-12, 1.2)
    rise = crossings_s(t, clk, 0.6, "rise")
    fall = crossings_s(t, clk, 0.6, "fall")
    assert np.allclose(rise, 50e-12 + 10e-12 + 200e-12 * np.arange(rise.size), atol=1e-16)
    assert np.allclose(fall, 150e-12 + 10e-12 + 200e-12 * np.arange(fall.size), atol=1e-16)
    assert crossings_s(t, clk, 0.6, "both").size == rise.size + fall.size


def test_crossings_rejects_bad_edge():
    with pytest.raises(ValueError):
        crossings_s(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_first_crossing_missing_is_an_error():
    t = np.linspace(0, 1e-9, 101)
    flat = np.zeros_like(t)
    with pytest.raises(MeasurementError, match="no rise crossing"):
        first_crossing_s(t, flat, 0.6, "rise", after_s=0.0, what="q")


def test_first_crossing_window():
    t = np.linspace(0, 1e-9, 1001)
    clk = square_clock(t, 200e-12, 50e-12, 20e-12, 1.2)
    assert first_crossing_s(t, clk, 0.6, "rise", after_s=100e-12) == pytest.approx(260e-12, abs=1e-16)
    with pytest.raises(MeasurementError):
        first_crossing_s(t, clk, 0.6, "rise", after_s=100e-12, before_s=250e-12)


def test_logic_levels():
    assert list(logic_levels(np.array([0.1, 0.6, 1.1]), 1.2)) == [0, -1, 1]


def test_period_and_too_few_crossings():
    t = np.linspace(0, 2e-9, 4001)
    clk = square_clock(t, 100e-12, 0.0, 10e-12, 1.2)
    assert period_s(t, clk, 0.6) == pytest.approx(100e-12, rel=1e-9)
    with pytest.raises(MeasurementError, match="too few"):
        period_s(t[:300], clk[:300], 0.6)
