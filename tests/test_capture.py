"""The capture judge (setup/hold bench) on exact synthetic waveforms."""
import numpy as np
import pytest

from lolatch.errors import MeasurementError
from lolatch.measure import evaluate_capture

from conftest import ramp_signal, square_clock

VDD, PER, T0, EDGE = 1.2, 500e-12, 200e-12, 10e-12
E2 = T0 + PER + EDGE / 2


def _run(q_events, d_events, d0=0.0, q0=0.0):
    t = np.linspace(0, E2 + 0.45 * PER, 20001)
    clk = square_clock(t, PER, T0, EDGE, VDD)
    return t, clk, ramp_signal(t, d_events, d0, EDGE), ramp_signal(t, q_events, q0, EDGE)


def test_capture_with_known_clk_to_q():
    t, clk, d, q = _run([(E2 + 45e-12 - EDGE / 2, VDD)], [(E2 - 80e-12 - EDGE / 2, VDD)])
    c = evaluate_capture(t, clk, d, q, VDD, d_final=1, hold=False)
    assert c.captured
    assert c.t_cq_s == pytest.approx(45e-12, abs=1e-15)
    assert c.t_edge_s - c.t_data_s == pytest.approx(80e-12, abs=1e-15)


def test_no_capture():
    t, clk, d, q = _run([], [(E2 + 20e-12, VDD)])
    c = evaluate_capture(t, clk, d, q, VDD, d_final=1, hold=False)
    assert not c.captured and c.t_cq_s is None


def test_wrong_old_value_is_a_failed_measurement():
    t, clk, d, q = _run([(E2 + 45e-12, VDD)], [(E2 - 80e-12, VDD)], q0=VDD)
    with pytest.raises(MeasurementError, match="not 0"):
        evaluate_capture(t, clk, d, q, VDD, d_final=1, hold=False)


def test_q_that_falls_back_is_not_a_capture():
    t, clk, d, q = _run([(E2 + 45e-12, VDD), (E2 + 150e-12, 0.0)], [(E2 - 80e-12, VDD)])
    assert not evaluate_capture(t, clk, d, q, VDD, d_final=1, hold=False).captured
