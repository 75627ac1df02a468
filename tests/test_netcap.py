"""Per-net capacitance (lolatch.signoff.netcap, issue 12 item 4): Magic's C-only netlist read into
per-net wire C, the sum rules, the targets judged at their limits, the committed v1 record against the
issue's figures, and (marker sim) the schematic-load method on an inverter driving an inverter."""
import json

import pytest

from lolatch.errors import LolatchError
from lolatch.signoff import netcap

from conftest import CASES

FF = 1e-15
MINI = (CASES / "magic_netcap_mini.spice").read_text()
MINI_NETS = ["clk", "clkb", "q", "xff.x", "xff.y", "xff.m", "vss", "vdd"]


# --- the parser and the sum rules on a small Magic-style netlist -------------------------------------
def test_capacitors_read_every_line_and_unit():
    caps = netcap.capacitors(MINI)
    assert len(caps) == 11                                  # C0..C10, the X lines ignored
    assert ("xff_x", "xff_y", pytest.approx(0.1 * FF)) in caps   # continuation line joined
    assert ("clk", "vdd", pytest.approx(0.2 * FF)) in caps       # 0.0002p
    assert ("xff_y", "vss", pytest.approx(0.4 * FF)) in caps     # 4e-16
    assert ("clk", "xff_m", 0.0) in caps


def test_magic_names_map_to_the_schematic():
    mp = netcap.net_map(["xff_x", "clk", "a_12_34#", "0"], MINI_NETS)
    assert mp == {"xff_x": "xff.x", "clk": "clk", "a_12_34#": "a_12_34#", "0": "0"}
    with pytest.raises(LolatchError, match="map to one Magic name"):
        netcap.net_map(["xff_x"], ["xff.x", "xff_x"])


def test_wire_c_per_net_counts_each_capacitor_once_per_net():
    c = netcap.c_wire_f(MINI, MINI_NETS)
    expect_ff = {"clk": 0.3 + 0.15 + 0.2 + 0.0,             # both orientations of clk-x, vdd, m (0)
                 "xff.x": 0.3 + 0.15 + 1.2 + 0.1,
                 "xff.y": 0.1 + 0.4 + 0.099,
                 "xff.m": 0.0 + 0.101,
                 "clkb": 0.101 + 0.099,
                 "q": 0.05,
                 "a_12_34#": 0.05 + 0.02,                    # an unlabelled net keeps Magic's name
                 "vss": 1.2 + 0.4 + 0.02,
                 "vdd": 0.2}
    assert set(c) == set(expect_ff)
    for n, v in expect_ff.items():
        assert c[n] == pytest.approx(v * FF, rel=1e-9), n


def test_total_is_every_capacitor_once_not_the_sum_of_the_nets():
    total = netcap.total_c_f(MINI)
    assert total == pytest.approx(2.62 * FF, rel=1e-9)
    # every capacitor touches two nets here (none to the ground node '0'): the per-net figures sum to twice it
    assert sum(netcap.c_wire_f(MINI, MINI_NETS).values()) == pytest.approx(2 * total, rel=1e-9)


def test_ground_node_counts_for_the_net_only():
    text = "C1 a 0 1f\nC2 a b 2f\n"
    assert netcap.c_wire_f(text) == {"a": pytest.approx(3 * FF), "b": pytest.approx(2 * FF)}
    assert netcap.total_c_f(text) == pytest.approx(3 * FF)


def test_coupling_sums_both_orientations_and_is_symmetric():
    assert netcap.coupling_f(MINI, "clk", "xff.x", MINI_NETS) == pytest.approx(0.45 * FF)
    assert netcap.coupling_f(MINI, "xff.x", "clk", MINI_NETS) == pytest.approx(0.45 * FF)
    assert netcap.coupling_f(MINI, "clk", "xff.y", MINI_NETS) == 0.0
    pairs = netcap.pair_capacitance_f(MINI, MINI_NETS)
    assert pairs["clk xff.x"] == pytest.approx(0.45 * FF)


def test_wire_from_text_names_unmapped_and_missing_nets():
    w = netcap.wire_from_text(MINI, ["clk", "clkb", "q", "xff.x", "xff.y", "xff.m", "db"])
    assert w["unmapped"] == ["a_12_34#"]
    assert w["missing"] == ["db"]
    assert w["clock_coupling_f"]["clkb->xff.m"] == pytest.approx(0.101 * FF)
    assert w["clock_coupling_f"]["clkb->xff.y"] == pytest.approx(0.099 * FF)


def test_a_bad_value_is_refused():
    with pytest.raises(LolatchError, match="not a capacitance"):
        netcap.capacitors("C1 a b 1x\n")


# --- the targets, just past their limits on both sides ------------------------------------------------
def test_wire_target_at_fifty_percent_of_v1():
    v1 = 2.0 * FF
    assert not netcap.wire_target_ok(0.501 * v1, v1)        # 50.1 % fails
    assert netcap.wire_target_ok(0.499 * v1, v1)            # 49.9 % passes
    assert netcap.wire_target_ok(0.5 * v1, v1)              # at the limit: <= passes


def test_coupling_target_at_a_tenth_of_a_femtofarad():
    assert not netcap.coupling_ok(0.101 * FF)
    assert netcap.coupling_ok(0.099 * FF)
    w = netcap.wire_from_text(MINI, MINI_NETS)["clock_coupling_f"]
    assert not netcap.coupling_ok(w["clkb->xff.m"]) and netcap.coupling_ok(w["clkb->xff.y"])


def _wire(ff: dict, coupling_ff: dict, total_ff: float, gds="/x/key/lolatch.gds") -> dict:
    return {"c_wire_f": {n: v * FF for n, v in ff.items()}, "c_total_f": total_ff * FF, "gds": gds,
            "clock_coupling_f": {k: v * FF for k, v in coupling_ff.items()}, "unmapped": []}


def test_report_marks_each_target_net_and_coupling():
    v1_ff = {n: 2.0 for n in (*netcap.TARGET_NETS, *netcap.ISSUE_TODAY_FF)} | {"db": 1.0}
    now_ff = {n: 1.0 for n in netcap.TARGET_NETS} | {"db": 1.5}
    now_ff["clk"], now_ff["xff.m"] = 1.002, 0.998            # 50.1 % and 49.9 % of v1
    pairs = [f"{c}->{f}" for c in netcap.CLOCK_NETS for f in netcap.FLOATING_NETS]
    v1 = _wire(v1_ff, {k: 0.4 for k in pairs}, 28.3) | {"commit": "a" * 40}
    coup = {k: 0.05 for k in pairs} | {"clk->xff.x": 0.101, "clkb->xff.m": 0.099}
    now = _wire(now_ff, coup, 14.0)
    j = netcap.judge(now, v1)
    assert not j["wire"]["clk"][1] and j["wire"]["xff.m"][1] and j["wire"]["cs"][1]
    assert not j["coupling"]["clk->xff.x"][1] and j["coupling"]["clkb->xff.m"][1]
    load = {"c_load_f": {n: 1.0 * FF for n in now_ff}, "conditions": {"corner": "mos_tt", "temp_c": 27,
                                                                     "vdd_v": 1.2, "vddl_v": 0.9}}
    tiny = {"ac_f": 3.5 * FF, "opvar_f": 3.5 * FF, "hand_f": 4.0 * FF}
    md = netcap.report_markdown(now, v1, load, tiny, "b" * 40, False)
    rows = {ln.split("|")[1].strip(): ln for ln in md.splitlines() if ln.startswith("| ")}
    assert rows["**clk**"].rstrip().endswith("| FAIL |") and "| 0.50 |" in rows["**clk**"]
    assert rows["**xff.m**"].rstrip().endswith("| pass |")
    assert rows["db"].rstrip().endswith("| 1.50 |  |")      # not a target net: no verdict
    assert rows["clk -> xff.x"].rstrip().endswith("| FAIL |")
    assert rows["clkb -> xff.m"].rstrip().endswith("| pass |")
    n = len(netcap.TARGET_NETS)
    assert f"Wire-C target met on {n - 1} of {n} nets." in md and "Coupling target met on 5 of 6." in md


def test_report_shows_a_target_net_missing_from_the_extraction_as_failed():
    v1 = _wire({n: 2.0 for n in netcap.TARGET_NETS}, {}, 28.3) | {"commit": "a" * 40}
    now = _wire({n: 0.5 for n in netcap.TARGET_NETS if n != "q"}, {}, 10.0)
    assert netcap.judge(now, v1)["wire"]["q"] == (None, False)


# --- the committed v1 record -----------------------------------------------------------------------
def test_v1_record_reproduces_the_issue_figures():
    """docs/reports/netcap_v1.json (today's layout) against the issue's Magic figures, which are given to
    0.01 fF (total 0.1 fF)."""
    rec = json.loads(netcap.V1_RECORD.read_text())
    assert len(rec["commit"]) == 40 and rec["layout_dirty"] is False
    assert rec["unmapped"] == [] and rec["missing"] == []
    for n, f in netcap.ISSUE_TODAY_FF.items():
        assert rec["c_wire_f"][n] / FF == pytest.approx(f, abs=0.01), n
    assert rec["c_total_f"] / FF == pytest.approx(netcap.ISSUE_TODAY_TOTAL_FF, abs=0.05)
    assert rec["clock_coupling_f"]["clk->xff.x"] / FF == pytest.approx(netcap.ISSUE_TODAY_CLK_X_FF, abs=0.01)
    # the record is self-consistent: per-net figures rebuilt from its pair capacitances
    per: dict = {}
    for k, c in rec["pair_c_f"].items():
        for n in k.split():
            per[n] = per.get(n, 0.0) + c
    for n, c in rec["c_wire_f"].items():
        assert per[n] == pytest.approx(c, rel=1e-4), n
    assert sum(rec["pair_c_f"].values()) == pytest.approx(rec["c_total_f"], rel=1e-4)


# --- the schematic-load method on the tiny case (ngspice, the kit's models) --------------------------
@pytest.mark.sim
def test_load_method_on_an_inverter_driving_an_inverter():
    """The middle node's self capacitance by the AC hold method equals the sum of the PSP
    operating-point capacitances of its four terminals within 2 %, and the hand estimate from the model
    card (Cox*W*L of the conducting receiver, overlap and fringe, zero-bias junctions) within 30 %."""
    r = netcap.inverter_pair()
    assert r["y_v"] == pytest.approx(1.2, abs=1e-3)
    assert 1 * FF < r["ac_f"] < 10 * FF
    assert r["ac_f"] == pytest.approx(r["opvar_f"], rel=0.02)
    assert r["ac_f"] == pytest.approx(r["hand_f"], rel=0.30)
