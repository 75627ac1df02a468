"""Paired RC corners, one place (issue 23): the spec pairs each device corner with one of Magic's RC
extraction styles (spec/lolatch_spec.yaml `rc_corners`, spec.rc_pairs), and the flow extracts and
simulates each corner on its pair's wiring.

Unit tests (no tools): the pairs' loader and its refusals, the plan the flow extracts by, the Magic
script, the reading of Magic's style report, the grouping and merging of the post-layout run.
Tests marked `tools` read the kit's Magic tech file (need Magic and $PDK_ROOT/ihp-sg13g2); the test
marked `sim` builds the layout (KLayout, xschem) and extracts the block with Magic at two styles.
"""
from __future__ import annotations

import json
import os

import pytest
import yaml

from lolatch import attempt, cli, postlayout, signoff, spec
from lolatch.corners import CORNERS, NOMINAL_RC, RC_STYLES, rc_tag
from lolatch.errors import LolatchError
from lolatch.netlist import EXTRACTED_ENV
from lolatch.paths import SPEC
from lolatch.signoff import netgen, pex
from conftest import need_tools

PAIRS = {"typical": "ngspice()", "slow": "ngspice(hrhc)", "fast": "ngspice(lrlc)", "sf": "ngspice()",
         "fs": "ngspice()"}


# ------------------------------------------------------------------------------------------- the pairs
def test_the_spec_pairs_every_corner_and_still_loads_its_rows():
    assert spec.rc_pairs() == PAIRS
    assert set(spec.rc_pairs()) == set(CORNERS)
    assert len(spec.load()) == 30 and spec.frozen_changes(spec.load()) == []      # rows and lock untouched
    reason = yaml.safe_load(SPEC.read_text())["rc_corners"]["reason"]
    assert "high R and high C" in reason and "low R and" in reason and "hold" in reason


def _pairs_file(tmp_path, change) -> os.PathLike:
    doc = yaml.safe_load(SPEC.read_text())
    change(doc)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


def test_an_unchanged_copy_of_the_table_gives_the_same_pairs(tmp_path):
    assert spec.rc_pairs(_pairs_file(tmp_path, lambda d: None)) == PAIRS


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("rc_corners"), "no valid rc_corners section"),
    (lambda d: d.__setitem__("rc_corners", ["typical"]), "no valid rc_corners section"),
    (lambda d: d["rc_corners"].__setitem__("pairs", "ngspice()"), "no valid rc_corners section"),
    (lambda d: d["rc_corners"].__setitem__("reason", " "), "no valid rc_corners section"),
    (lambda d: d["rc_corners"]["pairs"].__setitem__("nokit", "ngspice()"), "unknown corner 'nokit'"),
    (lambda d: d["rc_corners"]["pairs"].pop("fs"), "no RC style with corner fs"),
    (lambda d: d["rc_corners"]["pairs"].__setitem__("slow", "hrhc"), "slow is paired with 'hrhc'"),
    (lambda d: d["rc_corners"]["pairs"].__setitem__("slow", "ngspice(xx)"), "slow is paired with 'ngspice\\(xx\\)'"),
    (lambda d: d["rc_corners"]["pairs"].__setitem__("fast", "ngspice(lvs)"), "not a Magic RC style"),   # kit's, not RC
])
def test_a_malformed_pairing_is_refused_naming_the_fix(tmp_path, change, message):
    with pytest.raises(LolatchError, match=message):
        spec.rc_pairs(_pairs_file(tmp_path, change))


def test_the_rows_still_load_with_the_pairs_section_and_without_it(tmp_path):
    assert len(spec.load(_pairs_file(tmp_path, lambda d: None))) == 30
    assert len(spec.load(_pairs_file(tmp_path, lambda d: d.pop("rc_corners")))) == 30


def test_style_tags_name_the_folders():
    assert [rc_tag(s) for s in RC_STYLES] == ["nominal", "hrhc", "lrhc", "hrlc", "lrlc"]
    with pytest.raises(LolatchError, match="unknown RC style 'ngspice\\(xx\\)'"):
        rc_tag("ngspice(xx)")
    assert signoff.extracted_dir("ngspice(hrhc)").parts[-3:] == ("pex", "extracted", "hrhc")
    assert signoff.extracted_dir().name == "nominal"


# ------------------------------------------------------------------------------------ the flow's plan
def test_the_flows_plan_is_the_specs_pairs():
    plan = postlayout.rc_plan()
    assert {cn: s for s, cns in plan.items() for cn in cns} == spec.rc_pairs()
    assert plan == {"ngspice()": ["typical", "sf", "fs"], "ngspice(hrhc)": ["slow"], "ngspice(lrlc)": ["fast"]}
    assert postlayout.rc_plan(["slow", "typical"]) == {"ngspice(hrhc)": ["slow"], "ngspice()": ["typical"]}
    with pytest.raises(LolatchError, match="unknown corner 'nokit'"):
        postlayout.rc_plan(["typical", "nokit"])


def test_extract_all_extracts_each_style_once_into_its_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("LOLATCH_BUILD", str(tmp_path))
    calls = []
    monkeypatch.setattr(signoff, "build_layout", lambda *a, **k: tmp_path / "lolatch.gds")
    monkeypatch.setattr(signoff, "extract", lambda gds, cell, out, style: calls.append((cell, style, out)))
    folders = postlayout.extract_all(["typical", "slow", "sf"])
    assert folders == {"typical": str(tmp_path / "pex/extracted/nominal"), "sf": str(tmp_path / "pex/extracted/nominal"),
                       "slow": str(tmp_path / "pex/extracted/hrhc")}
    assert sorted((c, s) for c, s, _ in calls) == sorted((c, s) for c in postlayout.EXTRACTED_CELLS
                                                         for s in (NOMINAL_RC, "ngspice(hrhc)"))
    assert all(out.parent == signoff.extracted_dir(s) for _, s, out in calls)
    assert set(postlayout.extract_all()) == set(CORNERS)       # default: every corner


def test_attempt_extracts_at_the_pairs_of_its_figures_corners():
    assert set(attempt.ATTEMPT_CORNERS) == {cn for _, cn in attempt.DIRECT_FIGURES} == {"typical", "slow", "fast"}


# ---------------------------------------------------------------------------------- the Magic script
@pytest.mark.parametrize("style", RC_STYLES)
def test_the_magic_script_sets_exactly_the_style_before_extract_all(style):
    lines = pex._TCL.format(gds="x.gds", top="lolatch", style=style).splitlines()
    sets = [i for i, ln in enumerate(lines) if ln.startswith("extract style ")]
    assert [lines[i] for i in sets] == [f"extract style {style}"]
    assert sets[0] < lines.index("extract all") and lines.count("extract all") == 1
    assert lines[sets[0] + 1] == "extract style"                    # Magic reports the style it took


def test_the_lvs_extraction_stays_nominal():
    lines = netgen._TCL.format(gds="x.gds", top="lolatch", style=NOMINAL_RC).splitlines()
    assert "extract style ngspice()" in lines and lines.index("extract style ngspice()") < lines.index("extract all")


_UNKNOWN = ('"ngspice(xx)" is not one of the extraction styles Magic knows.\n'
            'The current style is "ngspice()".\n'
            "The extraction styles are: ngspice(), ngspice(lvs), ngspice(hrhc), ngspice(lrhc), ngspice(hrlc), "
            "ngspice(lrlc).\n"
            'The current style is "ngspice()".\n')
_KNOWN = 'Extraction style is now "ngspice(hrhc)"\nThe current style is "ngspice(hrhc)".\n'


def test_magics_report_of_the_style_is_read():
    assert pex.style_problem(_KNOWN, "ngspice(hrhc)") is None
    msg = pex.style_problem(_UNKNOWN, "ngspice(xx)")
    assert "does not know the RC style ngspice(xx)" in msg and "ngspice(lrlc)" in msg and not msg.endswith(".)")
    assert "extracted with ngspice(hrhc), not ngspice(hrlc)" in pex.style_problem(_KNOWN, "ngspice(hrlc)")
    assert "unreported style" in pex.style_problem("Extracting lolatch\n", "ngspice()")


# ------------------------------------------------------------------------------ the post-layout run
def test_the_post_layout_run_groups_corners_by_style_and_merges(monkeypatch):
    monkeypatch.setenv(EXTRACTED_ENV, "before")
    folders = {"typical": "/x/nominal", "slow": "/x/hrhc", "fast": "/x/lrlc", "sf": "/x/nominal"}
    seen = []

    def run(cs):
        seen.append(([c.name for c in cs], os.environ[EXTRACTED_ENV]))
        return {**{c.name: {"on": os.environ[EXTRACTED_ENV]} for c in cs},
                "_meta": {"form": "short", "jobs": 4, "runtime_s": 10.0 * len(cs), "date": f"d{len(seen)}"}}
    post = postlayout.run_benches([CORNERS[n] for n in ("typical", "slow", "fast", "sf")], run, folders)
    assert seen == [(["typical", "sf"], "/x/nominal"), (["slow"], "/x/hrhc"), (["fast"], "/x/lrlc")]
    assert {cn: post[cn]["on"] for cn in folders} == folders
    assert post["_meta"]["runtime_s"] == 40.0 and post["_meta"]["form"] == "short" and post["_meta"]["date"] == "d3"
    assert post["_meta"]["rc_corners"] == {cn: PAIRS[cn] for cn in folders}
    assert os.environ[EXTRACTED_ENV] == "before"


def test_clk_to_q_needs_a_folder_for_every_corner():
    with pytest.raises(LolatchError, match="no extracted folder for corner slow"):
        postlayout.clk_to_q_s([CORNERS["typical"], CORNERS["slow"]], 1, {"typical": "/x/nominal"})


def test_the_report_names_each_corners_rc_style():
    post = {"_meta": {"rc_corners": {"typical": "ngspice()", "slow": "ngspice(hrhc)"}}}
    assert cli.post_text(["typical", "slow"], post) == "typical (RC ngspice()), slow (RC ngspice(hrhc))"
    assert cli.post_text(["fast"], {"_meta": {}}) == "fast (RC style not recorded)"


def test_stored_results_on_other_pairs_are_not_judged_again():
    postlayout.require_rc_pairs({"_meta": {"rc_corners": dict(PAIRS)}}, list(PAIRS))
    postlayout.require_rc_pairs({"_meta": {}}, list(PAIRS))                      # not recorded: judged, said
    with pytest.raises(LolatchError, match="ran slow on RC ngspice\\(\\), the spec now pairs it with ngspice\\(hrhc\\)"):
        postlayout.require_rc_pairs({"_meta": {"rc_corners": {**PAIRS, "slow": "ngspice()"}}}, ["typical", "slow"])


# ----------------------------------------------------------------------------------- the kit's tech
@pytest.mark.tools
def test_every_style_of_the_spec_is_in_the_kits_magic_tech():
    need_tools("magic", kit=True, what="reading the kit's Magic tech")
    kit = pex.kit_rc_styles()
    assert set(RC_STYLES) <= set(kit) and set(spec.rc_pairs().values()) <= set(kit)
    assert "ngspice(xx)" not in kit


@pytest.mark.tools
def test_a_style_the_kit_lacks_is_refused_before_magic_runs(tmp_path):
    need_tools("magic", kit=True, what="reading the kit's Magic tech")
    with pytest.raises(LolatchError, match="no extraction style ngspice\\(xx\\): use one of ngspice\\(\\)"):
        pex.run_magic(tmp_path / "none.gds", "lolatch", tmp_path / "run", "ngspice(xx)")


# ------------------------------------------------------------------------ a real extraction, two styles
@pytest.mark.sim
def test_the_block_extracts_with_more_c_at_hrhc_and_magic_refuses_an_unknown_style(monkeypatch):
    need_tools("klayout", "magic", "xschem", kit=True, what="the RC corner extraction")
    gds = signoff.build_layout(signoff.BLOCK)
    c = {}
    for style in (NOMINAL_RC, "ngspice(hrhc)"):
        s = json.loads(signoff.extract(gds, signoff.BLOCK, style=style).with_suffix(".json").read_text())
        assert s["rc_style"] == style and s["path"].startswith(str(signoff.extracted_dir(style)))
        c[style] = s["c_total_f"]
    assert 1.03 < c["ngspice(hrhc)"] / c[NOMINAL_RC] < 1.25, c
    # Magic itself, asked for a style it lacks (the tech-file check bypassed): refused from its report
    monkeypatch.setattr(pex, "kit_rc_styles", lambda: (*RC_STYLES, "ngspice(xx)"))
    with pytest.raises(LolatchError, match="does not know the RC style ngspice\\(xx\\)"):
        pex.run_magic(gds, signoff.BLOCK, signoff.extracted_dir().parent.parent / "run" / "xx", "ngspice(xx)")
