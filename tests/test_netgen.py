"""netgen as the second LVS engine (issue 12): Magic's LVS extraction of the generated GDS against the flat
CDL, compared by netgen with the kit's setup file (`lolatch.signoff.netgen`).

The unit tests read small snippets of netgen's report (both verdicts, a pin mismatch, property errors,
and a report with no verdict at all) and check the CDL rewriting. Tests marked `sim` build the layout
(`signoff.build_layout()`, every cell, about 2 min once per session), check that netgen matches a small
cell, and that it fails once a fault is planted in a scratch copy of the GDS by the project's own planter
(`faults.plant_gds`, src/lolatch/data/plant_gds.py). They need KLayout, Magic, netgen, xschem, ngspice
and $PDK_ROOT/ihp-sg13g2, and fail naming the fix otherwise.
"""
from __future__ import annotations

import pytest

from conftest import need_tools
from lolatch.errors import LolatchError
from lolatch.signoff import netgen

_RULE = "-" * 43 + "|" + "-" * 43
_END = "-" * 87


def _row(a: str, b: str) -> str:
    return f"{a:43s}|{b:43s}"


def _summary(dev: tuple[int, int], nets: tuple[int, int]) -> list[str]:
    return [f"Circuit 1 contains {dev[0]} devices, Circuit 2 contains {dev[1]} devices.",
            f"Circuit 1 contains {nets[0]} nets,    Circuit 2 contains {nets[1]} nets.", ""]


def _pins(rows: list[tuple[str, str]]) -> list[str]:
    return ["", "Subcircuit pins:", _row("Circuit 1: cell", "Circuit 2: cell"), _RULE,
            *(_row(a, b) for a, b in rows), _END]


MATCH = "\n".join([
    *_summary((2, 2), (4, 4)),
    "Subcircuit summary:", _row("Circuit 1: lolatch_inv", "Circuit 2: lolatch_inv"), _RULE,
    _row("sg13_lv_nmos (1)", "sg13_lv_nmos (1)"), _END,
    "Netlists match uniquely.",
    # a placeholder's pin table earlier in the log may list unmatched pins: only the top cell's counts
    *_pins([("y", "y"), ("a", "a"), ("vdd", "vdd"), ("vss", "vss")]),
    "Cell pin lists are equivalent.", "", "Final result: Circuits match uniquely.", "."])

NO_MATCH = "\n".join([
    *_summary((4, 4), (9, 8)),
    "NET mismatches: Class fragments follow (with fanout counts):",
    _row("Circuit 1: lolatch_c2inv", "Circuit 2: lolatch_c2inv"), "", _END,
    _row("Net: y", "Net: y"),
    _row("  sg13_lv_pmos/(1|3) = 1", "  sg13_lv_pmos/(1|3) = 1"),
    _row("", "  sg13_lv_nmos/(1|3) = 1"),
    _row("Net: a_217_88#", "(no matching net)"), _END,
    "Netlists do not match.", "Port matching may fail to disambiguate symmetries.",
    *_pins([("a", "a"), ("y", "y")]),
    "", "Final result: Netlists do not match.", "Port matching may fail to disambiguate symmetries."])

SWAPPED = "\n".join([
    *_summary((40, 40), (26, 26)), "Netlists match uniquely.",
    *_pins([("vddl", "vddl"), ("d_l", "clk_l **Mismatch**"), ("clk_l", "d_l **Mismatch**"), ("q", "q")]),
    "Cell pin lists for lolatch and lolatch altered to match.",
    "", "Final result: Top level cell failed pin matching.", "."])

PROPERTY = "\n".join([
    *_summary((4, 4), (8, 8)),
    "Netlists match uniquely with property errors.",
    "sg13_lv_pmos:3 vs. sg13_lv_pmos:MMMPD:",
    " w circuit1: 1.02e-06   circuit2: 1.12e-06   (delta=9.35%, cutoff=1%)", "",
    *_pins([("a", "a")]),
    "", "Final result: Circuits match uniquely.", "Property errors were found.", "",
    "The following cells had property errors:", " lolatch_c2inv"])


def test_a_unique_match_is_a_match():
    r = netgen.parse_report(MATCH, "x.out")
    assert r["match"] and r["verdict"] == "Circuits match uniquely."
    assert r["devices"] == (2, 2) and r["nets"] == (4, 4)
    assert r["reason"] == [] and r["pin_mismatch"] == []


def test_netlists_do_not_match():
    r = netgen.parse_report(NO_MATCH, "x.out")
    assert not r["match"] and r["nets"] == (9, 8)
    assert r["reason"][0] == "Netlists do not match."
    # the fragments are kept whole: '(1|3)' is a pin pair, not the column rule
    assert "sg13_lv_pmos/(1|3) = 1 | sg13_lv_pmos/(1|3) = 1" in r["reason"]
    assert "Net: a_217_88# | (no matching net)" in r["reason"]


def test_a_swapped_pin_pair_fails_on_the_pin_table():
    r = netgen.parse_report(SWAPPED, "x.out")
    assert not r["match"]
    assert r["reason"][0] == "Top level cell failed pin matching."
    assert r["pin_mismatch"] == ["layout d_l | schematic clk_l **Mismatch**",
                                 "layout clk_l | schematic d_l **Mismatch**"]


def test_a_property_error_is_no_match_even_when_the_circuits_match():
    r = netgen.parse_report(PROPERTY, "x.out")
    assert not r["match"]
    assert r["reason"][0] == "Property errors were found."
    assert any("delta=9.35%" in ln for ln in r["reason"])


def test_a_pin_mismatch_row_alone_is_no_match():
    text = MATCH.replace(_row("a", "a"), _row("a", "(no matching pin)"))
    r = netgen.parse_report(text, "x.out")
    assert not r["match"] and r["pin_mismatch"] == ["layout a | schematic (no matching pin)"]


def test_a_report_without_a_verdict_is_an_error_naming_the_log():
    text = "\n".join(_summary((2, 2), (4, 4)) + ["Comparison output logged to file x.out", "LVS Done."])
    with pytest.raises(LolatchError, match=r"no verdict.*run/netgen\.out"):
        netgen.parse_report(text, "run/netgen.out")
    with pytest.raises(LolatchError, match="no verdict"):
        netgen.parse_report("", "run/netgen.out")


def test_the_cdl_is_rewritten_in_magics_form():
    cdl = ("* c\n.subckt inv a y vdd vss\n"
           "MMMP y a vdd vdd sg13_lv_pmos w=1.1200u l=0.1300u ng=1 m=1\n"
           "MMMN y a vss vss sg13_lv_nmos w=0.5000u\n+ l=0.1300u ng=1 m=1\n.ends\n")
    out = netgen.schematic_netlist(cdl)
    assert "XMMMP y a vdd vdd sg13_lv_pmos w=1.1200u l=0.1300u ng=1" in out
    assert "XMMMN y a vss vss sg13_lv_nmos w=0.5000u l=0.1300u ng=1" in out
    assert "m=1" not in out and "\nM" not in out
    assert netgen.subckt_ports(out, "INV") == ["a", "y", "vdd", "vss"]
    with pytest.raises(LolatchError, match="sg13_lv_nmos"):
        netgen.schematic_netlist(".subckt c a\nM1 a a a a nfet w=1u l=1u\n.ends\n")
    with pytest.raises(LolatchError, match="m=2"):
        netgen.schematic_netlist(".subckt c a\nM1 a a a a sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
    with pytest.raises(LolatchError, match="no .subckt"):
        netgen.subckt_ports(out, "nand")


# ------------------------------------------------------------------------------------------- sim
CELL = "lolatch_c2inv"


@pytest.fixture(scope="module")
def gds():
    from lolatch import signoff
    need_tools("klayout", "magic", "netgen", kit=True, what="netgen LVS")
    return signoff.build_layout()


@pytest.mark.sim
def test_netgen_matches_the_built_cell(gds, tmp_path):
    from lolatch import signoff
    r = signoff.run_netgen(gds, CELL, run_dir=tmp_path / "clean")
    assert r["match"], f"{CELL}: {r['reason']} ({r['report']})"
    assert r["devices"] == (4, 4) and r["nets"][0] == r["nets"][1]
    assert r["verdict"].startswith("Circuits match uniquely.") and not r["port_mismatch"]


@pytest.mark.sim
@pytest.mark.parametrize("mode, args, says", [
    ("short", {}, "pin matching"),                       # Metal1 patch between two nets (y and vss)
    ("open", {"net": "y"}, "do not match"),              # a gap cut in y's wire
    ("swap", {"a": "en", "b": "enb"}, "**Mismatch**"),   # the pin labels en and enb exchanged
])
def test_netgen_fails_on_a_planted_fault(gds, tmp_path, mode, args, says):
    from lolatch import faults, signoff
    bad = tmp_path / f"{CELL}-{mode}.gds"
    what = faults.plant_gds(gds, CELL, bad, mode, **args)
    r = signoff.run_netgen(bad, CELL, run_dir=tmp_path / mode)
    assert not r["match"], f"{what}: netgen still matches ({r['report']})"
    assert r["reason"] and any(says in ln for ln in r["reason"]), r["reason"]
