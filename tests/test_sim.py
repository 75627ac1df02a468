"""Short forms of every bench at typical and the two extreme corners (needs ngspice, xschem, the kit).

These run single points, not searches: the full searches run in `lolatch check`.
"""
import pytest

from lolatch import hand, measure
from lolatch.benches import flipflop
from lolatch.corners import corner
from lolatch.netlist import netlist_cells

pytestmark = pytest.mark.sim
EXTREMES = ["typical", "slow", "fast"]


def test_netlists_from_xschem():
    sim = netlist_cells(["lolatch_dffa", "lolatch_dffb"]).read_text()
    assert ".subckt lolatch_dffa d clk clkb q vdd vss" in sim and "tgm_wp=" in sim
    assert "XMN a en b vss sg13_lv_nmos" in sim
    lvs = netlist_cells(["lolatch_dffa"], lvs=True).read_text()
    assert "MMN a en b vss sg13_lv_nmos" in lvs and "XMN" not in lvs


@pytest.mark.parametrize("cn", EXTREMES)
def test_ring_matches_the_hand_estimate(cn):
    c = corner(cn)
    sim = measure.t_osc_s(c)
    est = hand.estimates([c])
    assert sim == pytest.approx(est["corners"][cn]["t_osc_s"], rel=0.3)


def test_ring_orders_the_corners():
    t = {cn: measure.t_osc_s(corner(cn)) for cn in EXTREMES}
    assert t["fast"] < t["typical"] < t["slow"]


# The divide-by-two at each flip-flop's f_max limit and the kit reference's f_max at typical, slow and fast
# are the spec check's own benches (FF4, FF5: `make test` runs them on the schematic and extracted): not
# repeated here.


@pytest.mark.parametrize("cn", EXTREMES)
@pytest.mark.parametrize("ff", ["dffa", "dffb"])
def test_capture_early_and_late_data(ff, cn):
    from lolatch.benches import capture_deck
    c = corner(cn)
    e2 = capture_deck(flipflop(ff), c, 1, 400e-12).t_edge2_s
    early = measure.capture(flipflop(ff), c, 1, e2 - 300e-12, hold=False)
    late = measure.capture(flipflop(ff), c, 1, e2 + 150e-12, hold=False)
    assert early.captured and 10e-12 < early.t_cq_s < 300e-12
    assert not late.captured


def test_race_is_seen_at_large_overlap():
    r = measure.div2(flipflop("dffa"), corner("typical"), 0.8e9, skew_s=250e-12, cycles=10)
    assert r.race and not r.ok


def test_per_device_override_reaches_the_device():
    # a weakened clocked device of DFFB's slave (the planted fault of a later issue) must slow it down
    c = corner("typical")
    f = 4.5e9
    assert measure.div2(flipflop("dffb"), c, f, cycles=10).ok
    weak = flipflop("dffb").with_overrides(c2s_wnc="0.15u", c2s_wpc="0.15u")
    assert not measure.div2(weak, c, f, cycles=10).ok
