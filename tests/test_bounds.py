"""The bounds of docs/bounds.md as pure functions, with cases just past each side, and the committed
device-scale section written again from the kept sign-off lines."""
import numpy as np
import pytest

from lolatch import bounds, check, margins
from lolatch.errors import LolatchError


def test_the_lever_search_finds_a_point_that_exists_and_none_where_none_does():
    base = np.array([160.0, -20.0, 0.0])           # setup, then two skews (ps)
    deltas = {"switching point": np.array([0.0, 5.0, -5.0]), "gate 1.3x": np.array([-5.0, 0.0, 0.0])}
    exc, xs, v = bounds.feasible(base, deltas, 15.0, 150.0, grow=True)
    assert exc <= 0 and v[0] <= 150 and np.max(np.abs(v[1:])) <= 15
    # the gate may not grow: setup can fall only by the levers left, and no point meets it
    exc, xs, v = bounds.feasible(base, deltas, 15.0, 150.0)
    assert exc == pytest.approx(10.0) and xs["gate 1.3x"] <= 0
    # just inside / just past a limit
    assert bounds.feasible(np.array([150.0, 15.0]), {}, 15.0, 150.0)[0] == pytest.approx(0.0)
    assert bounds.feasible(np.array([150.1, 15.0]), {}, 15.0, 150.0)[0] == pytest.approx(0.1)


def _ln(rid, figure, corner, view, measured):
    return check.Line(id=rid, corner=corner, figure=figure, measured=measured, limit="-", brief="-", paper="-",
                      status="PASS", view=view)


def _scale_lines(e_s="50", e_x="60", f_s="4", f_x="3.2", t_s="80", t_x="100", area="59", degr="25"):
    ls = [_ln("B4", "block.energy_per_cycle_j", "typical", "schematic", e_s),
          _ln("B4", "block.energy_per_cycle_j", "typical", "post-layout", e_x),
          _ln("B1", "block.f_max_vddl12_hz", "typical", "schematic", f_s),
          _ln("B1", "block.f_max_vddl12_hz", "typical", "post-layout", f_x),
          _ln("B3", "block.clk_to_q_vddl12_s", "typical", "schematic", t_s),
          _ln("B3", "block.clk_to_q_vddl12_s", "typical", "post-layout", t_x),
          _ln("B6", "layout.block_area_um2", "typical", "post-layout", area)]
    return ls + [_ln("B7", "pex.clk_to_q_degradation", cn, "post-layout", degr) for cn in ("typical", "slow", "fast", "sf", "fs")]


def test_device_scale_bounds_follow_the_first_order_model():
    d = bounds.device_scale(_scale_lines())
    assert d["B4 s_max"] == pytest.approx((60 - 10) / 50)            # E(s) = 10 + 50 s <= 60 fJ
    T_s, T_x, T_l = 250.0, 312.5, 1e3 / 3
    assert d["B1 s_min"] == pytest.approx((T_x - T_s) / (T_l - T_s))
    assert d["B3 s_min"] == pytest.approx(20 / 40)                   # 80 + 20 / s <= 120 ps
    assert d["B6 s_max"] == pytest.approx(60 / 59) and d["B7 s_min"] == pytest.approx(25 / 20)
    text = bounds.device_scale_text(d)
    assert "B4 needs s <= 1.000, the timing rows s >= 0.750: an s meets both" in text
    assert "**no s meets them**" in text                             # B7 1.25 > B6 1.017
    # just past: energy 0.1 fJ more and B4's bound drops below B1's
    assert bounds.device_scale(_scale_lines(e_x="70.1", f_x="3.2"))["B4 s_max"] < 0.8
    with pytest.raises(LolatchError, match="make signoff"):
        bounds.device_scale(_scale_lines()[1:])


def test_leakage_floor_counts_each_part_at_its_best_length():
    leak = {("typical 27 C", "n", l): (1e-11 * (1 + l), 1e-4) for l in bounds.LENGTHS_UM}
    leak |= {("typical 27 C", "p", l): (2e-11 * (0.13 / l) ** 2, 1e-4 * 0.13 / l) for l in bounds.LENGTHS_UM}
    assert bounds.best_ratio(leak, "typical 27 C", "n") == pytest.approx(1.0)     # n: longer leaks more
    assert bounds.best_ratio(leak, "typical 27 C", "p") == pytest.approx(0.13 / 0.4)  # p: per drive falls with L
    s = {"n_part": 0.2e-9, "p_part": 0.2e-9, "g": 0.2e-9}
    assert bounds.typical_floor(s, leak) == pytest.approx((0.2 + 0.2 * 0.325 + 0.2) * 1e-9)
    off = {"typical": (2e-11, 4e-11), "sf": (1e-11, 1e-10), "fs": (6e-11, 1e-11)}
    I = {cn: 3 * off[cn][0] + 2 * off[cn][1] + 4e-10 for cn in off}
    r = bounds.split_solve(I, off)
    assert (r["a_n_um"], r["a_p_um"], r["g"]) == pytest.approx((3, 2, 4e-10))
    with pytest.raises(LolatchError, match="sf and fs"):
        bounds.split_solve(I, {cn: (1e-11, 1e-11) for cn in off})


def test_the_committed_device_scale_section_is_written_from_the_kept_sign_off_lines():
    _, lines = margins.load_lines(margins.LINES_KEPT)
    assert bounds.read_section("scale") == bounds.device_scale_text(bounds.device_scale(lines)).strip()
