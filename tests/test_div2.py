"""The divide-by-two judge on exact synthetic waveforms and on recorded runs of the real bench."""
import numpy as np
import pytest

from lolatch.errors import MeasurementError
from lolatch.measure import evaluate_div2, paper_td_ts

from conftest import load_case, ramp_signal, square_clock

VDD, PER, T0, EDGE = 1.2, 200e-12, 100e-12, 10e-12
T_CQ, T_CHAIN = 60e-12, 80e-12


def _bench(n_cycles=14, missed_toggle_at=None, double_at=None, stuck_mid_at=None):
    """q toggles T_CQ after each rising clk edge (50 % point); d = not q delayed by T_CHAIN."""
    t = np.linspace(0, T0 + (n_cycles + 0.5) * PER, 40001)
    clk = square_clock(t, PER, T0, EDGE, VDD)
    edges = T0 + EDGE / 2 + PER * np.arange(n_cycles)
    ev, level = [], 0.0
    for k, e in enumerate(edges):
        if k == missed_toggle_at:
            continue
        level = VDD - level
        ev.append((e + T_CQ - EDGE / 2, level if k != stuck_mid_at else 0.5 * VDD))
        if k == double_at:
            level = VDD - level
            ev.append((e + T_CQ + 40e-12 - EDGE / 2, level))
    q = ramp_signal(t, ev, 0.0, EDGE)
    d = ramp_signal(t, [(w + T_CHAIN, VDD - lv) for w, lv in ev], VDD, EDGE)
    return t, clk, q, d


def test_clean_division_and_known_t_dr():
    t, clk, q, d = _bench()
    r = evaluate_div2(t, clk, q, d, VDD)
    assert r.ok and not r.race and r.reason == "ok"
    # clk 50 % -> q 50 % = T_CQ; q -> d 50 % = T_CHAIN
    assert np.allclose(r.t_dr_s, T_CQ + T_CHAIN, atol=1e-15)


def test_missed_toggle_fails():
    t, clk, q, d = _bench(missed_toggle_at=7)
    r = evaluate_div2(t, clk, q, d, VDD)
    assert not r.ok and "did not toggle" in r.reason


def test_double_toggle_is_a_race():
    t, clk, q, d = _bench(double_at=6)
    r = evaluate_div2(t, clk, q, d, VDD)
    assert not r.ok and r.race and "race" in r.reason


def test_mid_level_fails():
    t, clk, q, d = _bench(stuck_mid_at=8)
    r = evaluate_div2(t, clk, q, d, VDD)
    assert not r.ok and "no logic level" in r.reason


def test_too_short_run_is_a_failed_measurement():
    t, clk, q, d = _bench(n_cycles=5)
    with pytest.raises(MeasurementError, match="too short"):
        evaluate_div2(t, clk, q, d, VDD)


def test_paper_equations():
    r = paper_td_ts(t_dr_s=150e-12, t_osc=80e-12, f_max=5e9)
    assert r["t_d_s"] == pytest.approx(70e-12)
    assert r["t_s_s"] == pytest.approx(50e-12)
    assert r["ts_plus_td_s"] == pytest.approx(1 / 5e9 - 80e-12)


# --- recorded runs of the real bench (tests/cases/record_cases.py) ---
def test_recorded_pass():
    w, m = load_case("div2_dffa_typ_4GHz")
    r = evaluate_div2(w["t"], w["clk"], w["q"], w["d"], m["vdd_v"], w["clkb"])
    assert r.ok
    assert 100e-12 < np.mean(r.t_dr_s) < 200e-12      # FF delay + 3-stage chain at typical


def test_recorded_too_fast_fails():
    w, m = load_case("div2_dffa_typ_7GHz")
    r = evaluate_div2(w["t"], w["clk"], w["q"], w["d"], m["vdd_v"], w["clkb"])
    assert not r.ok and not r.race


def test_recorded_race():
    w, m = load_case("div2_dffa_typ_race")
    r = evaluate_div2(w["t"], w["clk"], w["q"], w["d"], m["vdd_v"], w["clkb"])
    assert not r.ok and r.race


def test_recorded_early_transfer_is_not_a_race():
    # clkb early: both clocks low before each edge, q moves before the clk edge; still divides by two
    w, m = load_case("div2_dffb_typ_early")
    assert m["skew_s"] < 0
    r = evaluate_div2(w["t"], w["clk"], w["q"], w["d"], m["vdd_v"], w["clkb"])
    assert r.ok and not r.race
    # judged without clkb, the sample lands in q's early transition: the judge needs clkb
    r2 = evaluate_div2(w["t"], w["clk"], w["q"], w["d"], m["vdd_v"])
    assert not r2.ok
