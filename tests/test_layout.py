"""Layout generator, DRC, LVS and PEX of the lolatch cells and block (issue 4).

Unit tests (no tools): the netlist reader and flattener, the CDL writer, the text record, the grid
router and the rewrite of Magic's netlist, on small inputs in tests/cases/.
Tests marked `sim` need KLayout, Magic, ngspice, xschem and $PDK_ROOT/ihp-sg13g2: a missing tool fails
them with a message naming the fix. They build the layout under build/
(about 2 min: every cell is routed with 2 and 3 channel rows), run the kit's DRC on every cell (about
20 s each, two at a time) and LVS (about 5 s each), plant faults in scratch copies under build/faults/,
and extract the block with Magic.
"""
from __future__ import annotations

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lolatch.errors import LolatchError
from lolatch.paths import ROOT, build_dir
from lolatch.signoff import layout as L
from lolatch.signoff import pex, spice

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import lolatch_place as PL  # noqa: E402
import lolatch_router as R  # noqa: E402
from conftest import need_tools  # noqa: E402

ALL_CELLS = [*L.CELLS, L.BLOCK]


# ------------------------------------------------------------------------------------------- unit
def test_flatten_resolves_per_instance_sizes():
    subs = spice.parse((CASES / "lvs_mini.spice").read_text())
    devs = {d.name: d for d in spice.flatten(subs, "top")}
    assert sorted(devs) == ["xa.MMN", "xa.MMP", "xb.MMN", "xb.MMP"]
    assert devs["xa.MMP"].w == pytest.approx(2e-6) and devs["xa.MMP"].l == pytest.approx(0.13e-6)
    assert devs["xa.MMN"].w == pytest.approx(1e-6)
    assert devs["xb.MMN"].w == pytest.approx(1.5e-6)            # {0.5u*3}
    assert devs["xb.MMP"].w == pytest.approx(1.12e-6)           # the subckt default
    assert devs["xb.MMP"].l == pytest.approx(0.18e-6)           # override on a continuation line
    p = devs["xa.MMP"]
    assert (p.d, p.g, p.s, p.b, p.type) == ("mid", "in", "vl", "vl", "p")
    assert devs["xb.MMN"].b == "vs"


def test_flatten_errors_name_the_problem():
    subs = spice.parse((CASES / "lvs_mini.spice").read_text())
    with pytest.raises(LolatchError, match="nosuch"):
        spice.flatten(subs, "nosuch")
    with pytest.raises(LolatchError, match="wq"):
        spice.value("{2*wq}", {"wp": 1e-6})
    with pytest.raises(LolatchError, match="no ideal elements"):
        spice.parse(".subckt c a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(LolatchError, match="sg13_lv"):
        spice.flatten(spice.parse(".subckt c a b\nM1 a b a b nfet w=1u l=1u\n.ends\n"), "c")


def test_value_units_and_arithmetic():
    assert spice.value("0.5u", {}) == pytest.approx(5e-7)
    assert spice.value("{wn*2+10n}", {"wn": 0.5e-6}) == pytest.approx(1.01e-6)
    assert spice.value("3meg", {}) == pytest.approx(3e6)


def test_cdl_is_flat_with_numeric_sizes():
    subs = spice.parse((CASES / "lvs_mini.spice").read_text())
    text = spice.cdl("top", subs["top"].ports, spice.flatten(subs, "top"))
    lines = [ln for ln in text.splitlines() if ln.startswith("M")]
    assert len(lines) == 4
    assert any(ln.startswith("Mxb_MMN out mid vs vs sg13_lv_nmos w=1.5000u l=0.1300u") for ln in lines)
    assert ".subckt top in out vl vh vs" in text


def test_record_round_trip():
    rep = {"cells": {"c1": {"bbox_um": [-0.24, 0.0, 1.26, 4.36], "area_um2": 6.54,
                            "template": {"wn_nm": 500, "wp_nm": 1120, "channel_rows": 0, "height_nm": 4360},
                            "layers": {"Metal1": 5, "Activ": 4}}}}
    back = L.parse_record(L.record_text(rep))
    assert back["c1"]["bbox"] == [-0.24, 0.0, 1.26, 4.36]
    assert back["c1"]["area"] == 6.54
    assert back["c1"]["layers"] == {"Metal1": 5, "Activ": 4}
    with pytest.raises(LolatchError):
        L.parse_record("cell x\n  colour blue\n")


def _dev(name, typ, d, g, s_, b, w, l=130):
    return {"name": name, "type": typ, "d": d, "g": g, "s": s_, "b": b, "w_nm": w, "l_nm": l}


def test_placement_shares_strips_and_keeps_the_well_gap():
    specs = {d["name"]: d for d in [
        _dev("P1", "p", "y", "a", "vddl", "vddl", 1000),
        _dev("N1", "n", "y", "a", "vss", "vss", 500),
        _dev("N2", "n", "m", "b", "vss", "vss", 420),      # shares vss with N1 (other width: L-shape)
        _dev("N3", "n", "o", "c", "m", "vss", 150),        # too narrow to share: a PCell, spaced
        _dev("P2", "p", "o", "c", "vdd", "vdd", 800),      # other well: 1.8 um + 2 x 0.31 um away
    ]}
    cols = [("P1", "N1"), (None, "N2"), (None, "N3"), ("P2", None), (PL.TAP, PL.TAP)]
    devs, groups, width = PL.place(cols, specs, 500, 1000, "vss")
    d = {x.name: x for x in devs}
    assert d["N2"].share_left is d["N1"] and d["N1"].strips[-1] == d["N2"].strips[0]
    assert d["N1"].strip_nets[-1] == d["N2"].strip_nets[0] == "vss"
    assert d["N3"].share_left is None and d["N3"].X >= d["N2"].right + PL.ACT_SP
    assert d["P2"].X - d["P1"].right >= PL.WELL_GAP
    assert [g[0] for g in groups] == ["vddl", "vdd"]
    taps = [x for x in devs if x.tap]
    assert len(taps) == 2 and all(t.X >= d["P2"].right + PL.ACT_SP for t in taps if t.type == "p")
    assert groups[-1][2] == max(t.right for t in taps)          # the NWell tie joins the vdd well
    assert all(x % PL.GRID == 0 for x in d["N1"].strips) and width % PL.GRID == 0
    with pytest.raises(PL.PlaceError, match="unplaced"):
        PL.place(cols[:-2], specs, 500, 1000, "vss")


def test_folded_devices_never_get_narrow_fingers():
    assert PL.choose_ng(590, 600) == 1
    assert PL.choose_ng(1200, 600) == 2
    with pytest.raises(PL.PlaceError):
        PL.choose_ng(590, 500)                  # two fingers of 0.295 um: the kit PCell fails there


def test_a_lone_device_is_flipped_toward_its_nets():
    specs = {d["name"]: d for d in [
        _dev("PA", "p", "vdd", "a", "x", "vdd", 800), _dev("NA", "n", "vss", "a", "x", "vss", 500),
        _dev("PT", "p", "x", "e", "y", "vdd", 800), _dev("NT", "n", "x", "f", "y", "vss", 500),
        _dev("PB", "p", "vdd", "y", "z", "vdd", 800), _dev("NB", "n", "vss", "y", "z", "vss", 500),
    ]}
    cols = [("PA", "NA"), (PL.BREAK, PL.BREAK), ("PT", "NT"), (PL.BREAK, PL.BREAK), ("PB", "NB")]
    devs, _, _ = PL.place(cols, specs, 500, 1000, "vss", {"y": 4.0})
    t = {x.name: x for x in devs}["PT"]
    assert t.strip_nets == ["x", "y"]          # y (weighted) toward the gate it drives


def _layers(rows=None):
    return [R.Layer("M1", 470, 0.085, "", 1.0, 255, rows), R.Layer("M2", 500, 0.075, "V", 1.3, 420)]


def _connected(grid: R.Grid, net: R.Net) -> bool:
    nodes = set(net.nodes)
    start = next(iter(nodes))
    seen, stack = {start}, [start]
    while stack:
        n = stack.pop()
        L_, c, r = n
        for m in ((L_, c + 1, r), (L_, c - 1, r), grid.vnext(n, 1), grid.vnext(n, -1)):
            if m in nodes and m not in seen:
                seen.add(m)
                stack.append(m)
        for a, b in net.edges:
            for x, y in ((a, b), (b, a)):
                if x == n and y not in seen:
                    seen.add(y)
                    stack.append(y)
    return seen == nodes


def test_router_routes_without_conflicts_and_meets_min_length():
    xs = [255 * k for k in range(1, 15)]
    g = R.Grid(xs, [0, 500, 1000, 1500, 2000], _layers(), [30.0])
    nets = [R.Net("a", [[(0, 1, 0), (0, 1, 1)], [(0, 11, 3), (0, 11, 4)]], weight=3.0),
            R.Net("b", [[(0, 3, 0)], [(0, 9, 4)]]),
            R.Net("c", [[(0, 5, 2)]]),                   # a lone terminal: gets a piece of minimum length
            R.Net("d", [[(0, 2, 4)], [(0, 10, 0)], [(0, 6, 0), (0, 6, 1)]])]
    R.route(g, nets)
    owner = {}
    for n in nets:
        assert _connected(g, n), n.name
        for gi, grp in enumerate(n.groups):
            assert n.drops[gi] in grp
        for node in n.nodes:
            owner.setdefault(node, set()).add(n.name)
        for L_, lay in enumerate(g.layers):
            assert all(R.piece_length(g, p) >= lay.min_len for p in R.pieces(n.nodes, L_, g)), (n.name, L_)
    for n in nets:
        for node in n.nodes:
            for m in g.conflicts(node):
                assert owner.get(m, {n.name}) <= {n.name}, (n.name, node, m)
    assert R.score(g, nets) > 0


def test_router_respects_fixed_nodes_and_jumps_over_unused_rows():
    xs = [255 * k for k in range(1, 12)]
    g = R.Grid(xs, [0, 500, 1000, 1500], _layers(rows={0, 3}), [30.0])
    g.fixed_owner[(0, 5, 1)] = "a"               # a strip of a in a row Metal1 has no track in
    assert g.vnext((0, 2, 0), 1) == (0, 2, 3)    # Metal1 jumps from row 0 to row 3 ...
    assert g.vnext((0, 5, 0), 1) == (0, 5, 1)    # ... except onto a node given to a net
    nets = [R.Net("a", [[(0, 5, 1)], [(0, 9, 3)]]), R.Net("b", [[(0, 4, 0)], [(0, 4, 3)]])]
    R.route(g, nets)
    for m in g.conflicts((0, 5, 1)):
        assert m not in nets[1].nodes


def test_router_lands_supply_terminals_on_the_nearest_rail_point():
    xs = [255 * k for k in range(1, 20)]
    g = R.Grid(xs, [0, 500, 1000], _layers(), [30.0])
    rail = [(0, c, 0) for c in range(19)]
    net = R.Net("vdd", [[(0, 2, 2)], [(0, 16, 2)], rail], common={2}, supply=True)
    R.route(g, [net])
    rail_drops = [n for k, n in net.drops.items() if isinstance(k, tuple)]
    assert len(rail_drops) == 2                              # one landing per terminal ...
    assert all(min(abs(n[1] - 2), abs(n[1] - 16)) <= 2 for n in net.nodes)   # ... no wire across


def test_router_keeps_avoided_pairs_apart():
    xs = [255 * k for k in range(1, 14)]
    g = R.Grid(xs, [0, 500, 1000, 1500], _layers(), [30.0])
    g.avoid[("clk", "clkb")] = g.avoid[("clkb", "clk")] = 10.0
    nets = [R.Net("clk", [[(0, 1, 1), (0, 1, 0)], [(0, 11, 1), (0, 11, 0)]]),
            R.Net("clkb", [[(0, 1, 2), (0, 1, 3)], [(0, 11, 2), (0, 11, 3)]])]
    R.route(g, nets)
    assert R.coupling(g, nets)["clk"] == 0.0          # rows 0 and 3, not side by side
    assert {n[2] for n in nets[0].nodes if n[0] == 0} == {0}


def test_router_reports_an_impossible_grid():
    g = R.Grid([255, 510, 765], [0, 500], [R.Layer("M1", 470, 0.085)], [])
    nets = [R.Net("a", [[(0, 0, 0)], [(0, 2, 0)]]), R.Net("b", [[(0, 1, 1)], [(0, 1, 0)]])]
    with pytest.raises(R.RouteError):
        R.route(g, nets, max_iter=8)
    with pytest.raises(R.RouteError, match="increasing"):
        R.Grid([510, 255], [0], [R.Layer("M1", 470, 0.085)], [])


def test_magic_netlist_becomes_a_dropin():
    text, s = pex.dropin((CASES / "magic_mini.spice").read_text(), "inv", ["a", "y", "vdd", "vss"])
    lines = text.splitlines()
    assert ".subckt inv a y vdd vss" in lines
    xs = [ln for ln in lines if ln.startswith("X")]
    assert len(xs) == 2 and all("pre_layout=0" in ln and "ng=1" in ln for ln in xs)
    assert "l=0.13u" in xs[0]                                   # continuation line joined
    assert s["devices"] == 2 and s["resistors"] == 2 and s["capacitors"] == 2
    assert s["w_um"] == {"sg13_lv_nmos": 0.5, "sg13_lv_pmos": 1.12}
    with pytest.raises(LolatchError, match="ports"):
        pex.dropin((CASES / "magic_mini.spice").read_text(), "inv", ["a", "y", "vdd", "vss", "vddl"])


def test_extresist_ground_caps_are_corrected_to_the_c_only_extraction():
    rc, c = (CASES / "magic_rc_mini.spice").read_text(), (CASES / "magic_c_mini.spice").read_text()
    text, s = pex.dropin(rc, "inv", ["a", "y", "vdd", "vss"], c)
    assert s["c_total_f"] == pytest.approx(1.8e-15)            # 0.4 coupling + 0.6 + 0.8 ground
    caps = {ln.split()[0]: ln.split()[3] for ln in text.splitlines() if ln.startswith("C")}
    assert caps["C0"] == "0.4f"                                   # coupling kept once
    assert pex._num(caps["C1"]) + pex._num(caps["C2"]) == pytest.approx(0.6e-15)
    assert pex._num(caps["C3"]) + pex._num(caps["C4"]) == pytest.approx(0.8e-15)
    with pytest.raises(LolatchError, match="C-only"):
        pex.dropin(rc, "inv", ["a", "y", "vdd", "vss"], c.replace("C2 y vss 0.8f", "C2 y vss 0.8f\nC3 a y 5f"))


# ------------------------------------------------------------------------------------------- sim
@pytest.fixture(scope="module")
def built():
    need_tools("klayout", "magic", "ngspice", "xschem", kit=True, what="the layout tests")
    return L.build()


def _physical_stage(built, what: str) -> dict | None:
    """The physical stage's results (`make physical`, the first stage of `make test`) if they are of this very
    GDS and hold every cell: the kit's DRC / LVS of the same layout is not run twice in one CI run."""
    rep = build_dir() / "reports" / "physical.json"
    if not rep.is_file():
        return None
    d = json.loads(rep.read_text())
    if d.get("layout", {}).get("gds") != str(built["gds"]) or not all(c in d.get(what, {}) for c in ALL_CELLS):
        return None
    return {c: d[what][c] for c in ALL_CELLS}


@pytest.fixture(scope="module")
def drc_results(built):
    from lolatch import signoff
    kept = _physical_stage(built, "drc")
    if kept is not None:
        return kept
    with ThreadPoolExecutor(2) as ex:
        return dict(zip(ALL_CELLS, ex.map(
            lambda c: signoff.run_drc(built["gds"], c, build_dir() / "test_drc" / c), ALL_CELLS)))


@pytest.fixture(scope="module")
def lvs_results(built):
    from lolatch import signoff
    kept = _physical_stage(built, "lvs")
    if kept is not None:
        return kept
    with ThreadPoolExecutor(2) as ex:
        return dict(zip(ALL_CELLS, ex.map(
            lambda c: signoff.run_lvs(built["gds"], c, run_dir=build_dir() / "test_lvs" / c), ALL_CELLS)))


@pytest.mark.sim
@pytest.mark.parametrize("cell", ALL_CELLS)
def test_geometry_matches_the_committed_record(built, cell):
    """The generator's output, cell by cell, against layout/lolatch.layout.txt (run `make layout`
    after a deliberate change of the generator or of a device size, and review the diff)."""
    rec = L.parse_record(L.RECORD.read_text())
    got = L.report(built)["cells"][cell]
    assert cell in rec, f"{cell} missing from {L.RECORD}: run `make layout`"
    assert got["bbox_um"] == pytest.approx(rec[cell]["bbox"], abs=1e-3)
    assert got["area_um2"] == pytest.approx(rec[cell]["area"], abs=1e-3)
    assert got["layers"] == rec[cell]["layers"]


@pytest.mark.sim
def test_area_rows(built):
    cells = L.report(built)["cells"]
    assert cells["lolatch_dffa"]["area_um2"] <= 20.0        # FF10


@pytest.mark.sim
@pytest.mark.parametrize("cell", ALL_CELLS)
def test_drc_clean(drc_results, cell):
    r = drc_results[cell]
    assert r["count"] == 0, f"{cell}: {r['by_rule']} ({r['lyrdb']})"


@pytest.mark.sim
@pytest.mark.parametrize("cell", ALL_CELLS)
def test_lvs_match(lvs_results, cell):
    r = lvs_results[cell]
    assert r["match"], {k: r[k] for k in ("port_mismatch", "property_errors", "unmatched_devices")}
    assert r["xref_match"] and r["log_says_match"]


def _plant(built, mode: str, name: str) -> Path:
    """A fault planted by the harness of `make faults` (lolatch.faults.plant_gds), in a scratch copy."""
    from lolatch.faults import plant_gds
    out = build_dir() / "faults" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    plant_gds(built["gds"], L.BLOCK, out, mode, **({"net": "clk"} if mode == "open" else {}))
    return out


@pytest.mark.sim
def test_lvs_catches_a_cut_net(built):
    from lolatch import signoff
    gds = _plant(built, "open", "cut_net")
    r = signoff.run_lvs(gds, L.BLOCK, run_dir=build_dir() / "faults" / "lvs_cut")
    assert not r["match"] and not r["xref_match"] and not r["log_says_match"]


@pytest.mark.sim
def test_lvs_catches_swapped_pin_labels(built):
    from lolatch import signoff
    gds = _plant(built, "swap", "swapped_labels")
    r = signoff.run_lvs(gds, L.BLOCK, run_dir=build_dir() / "faults" / "lvs_swap")
    assert not r["match"]
    assert any(m.startswith("d_l:") for m in r["port_mismatch"])


@pytest.mark.sim
def test_lvs_catches_a_wrong_width(built):
    from lolatch import signoff
    cdl = built["cdl"]["lolatch_dffa"].read_text().splitlines()
    i = next(i for i, ln in enumerate(cdl) if ln.startswith("M"))
    w = cdl[i].split("w=")[1].split("u")[0]
    cdl[i] = cdl[i].replace(f"w={w}u", f"w={float(w) + 0.05:.4f}u")
    bad = build_dir() / "faults" / "dffa_wrong_w.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text("\n".join(cdl) + "\n")
    r = signoff.run_lvs(built["gds"], "lolatch_dffa", bad, run_dir=build_dir() / "faults" / "lvs_w")
    assert not r["match"] and r["property_errors"]


@pytest.mark.sim
def test_extracted_block_is_a_dropin_that_simulates(built):
    from lolatch import signoff
    out = signoff.extract(built["gds"], L.BLOCK, build_dir() / "test_pex" / "lolatch.spice")
    text = out.read_text()
    assert ".subckt lolatch d_l clk_l q vddl vdd vss" in text
    xs = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert xs and all("pre_layout=0" in ln and " ng=" in ln for ln in xs)
    s = json.loads(out.with_suffix(".json").read_text())
    subs = spice.parse(L.lvs_netlist().read_text())
    want = {m: 0.0 for m in spice.MODELS}
    for d in spice.flatten(subs, L.BLOCK):
        want[d.model] += d.w * 1e6
    assert s["w_um"] == pytest.approx(want, abs=1e-3)
    assert s["resistors"] > 0 and s["capacitors"] > 0
    assert s["c_total_f"] == pytest.approx(s["c_only_total_f"], rel=0.02)
    res = pex.smoke(out)
    assert res["ok"], res["q_v"]


def test_each_klayout_run_gets_its_own_temporary_folder():
    # the kit's PCell library writes a fixed /tmp file name: KLayout runs started together must not share it
    from lolatch.signoff import kit
    a, b = kit.klayout_env(), kit.klayout_env()
    assert a["TMPDIR"] != b["TMPDIR"]
    assert Path(a["TMPDIR"]).is_dir() and Path(b["TMPDIR"]).is_dir()
    assert a["KLAYOUT_PATH"].endswith("libs.tech/klayout") and a["PDK"] == "ihp-sg13g2"
