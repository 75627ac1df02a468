"""The one list of figures not yet met (spec/known_failures.yaml): its format, the gate that reads it
(figure by figure, view by view), `lolatch known-failures` and `make release`'s refusal."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from lolatch import check, known, release, spec
from lolatch.errors import LolatchError
from lolatch.paths import KNOWN_FAILURES, ROOT

ROWS = spec.load(Path(__file__).resolve().parent / "cases" / "spec_check.yaml")
GOOD = {"row": "LS6", "corner": "fast", "figure": "shifter.static_current_125c_a", "view": "schematic",
        "measured": "115.6 nA", "limit": "<= 50 nA", "issue": 13}


def _write(tmp_path, entries) -> Path:
    p = tmp_path / "known.yaml"
    p.write_text(yaml.safe_dump(entries, sort_keys=False))
    return p


def test_the_committed_list_is_valid_against_the_spec():
    entries = known.load(KNOWN_FAILURES, spec.load())
    for e in entries:
        assert e.view in check.VIEWS and e.issue > 0 and e.measured.strip()


def test_a_valid_entry_loads(tmp_path):
    (e,) = known.load(_write(tmp_path, [GOOD]), spec.load())
    assert e.key() == ("LS6", "fast", "shifter.static_current_125c_a", "schematic") and e.issue == 13


@pytest.mark.parametrize("change, message", [
    ({"row": "NOKIT"}, "not in the spec table"),
    ({"figure": "shifter.static_current_a"}, "no limit at fast"),
    ({"figure": "shifter.nokit"}, "has no figure"),
    ({"corner": "nokit"}, "unknown corner 'nokit'"),
    ({"view": "extracted"}, "use schematic or post-layout"),
    ({"limit": "<= 100 nA"}, "not the spec's '<= 50 nA'"),
    ({"issue": "13"}, "number of the open issue"),
    ({"issue": 0}, "number of the open issue"),
    ({"measured": " "}, "as last measured"),
    ({"reason": "x"}, "unknown keys"),
    ({"row": "FF3", "figure": "dffa.t_s_s", "corner": "typical", "limit": "reported"}, "cannot fail"),
    ({"row": "B7", "figure": "pex.rows_hold", "corner": "typical", "limit": "yes"}, "its view is post-layout"),
])
def test_a_malformed_entry_is_refused_naming_the_fix(tmp_path, change, message):
    with pytest.raises(LolatchError, match=message):
        known.load(_write(tmp_path, [{**GOOD, **change}]), spec.load())


def test_a_missing_field_a_duplicate_and_a_non_list_are_refused(tmp_path):
    with pytest.raises(LolatchError, match="missing issue"):
        known.load(_write(tmp_path, [{k: v for k, v in GOOD.items() if k != "issue"}]), spec.load())
    with pytest.raises(LolatchError, match="listed twice"):
        known.load(_write(tmp_path, [GOOD, GOOD]), spec.load())
    with pytest.raises(LolatchError, match="must be a list"):
        known.load(_write(tmp_path, {"LS6": "reason"}), spec.load())
    assert known.load(_write(tmp_path, []), spec.load()) == []


def test_the_period_relative_limit_is_listed_in_the_specs_form(tmp_path):
    e = {**GOOD, "row": "FF8", "figure": "dffb.race_break_s", "corner": "slow", "measured": "150 ps",
         "limit": ">= T/4 (dffb.race_period_s)"}
    assert known.load(_write(tmp_path, [e]), spec.load())[0].limit == ">= T/4 (dffb.race_period_s)"
    with pytest.raises(LolatchError, match="not the spec's"):
        known.load(_write(tmp_path, [{**e, "limit": ">= T/8 (dffb.race_period_s)"}]), spec.load())


# ----------------------------------------------------------------------------- the gate
def _res(td_s=80e-12):
    return {"typical": {"dffa": {"figures": {"t_d_s": td_s, "f_max_hz": 5e9, "race_break_s": 1e-10}},
                        "dffb": {"figures": {"race_free_quarter": True}}}}


def _gate(sch_td, post_td, entries):
    lines = check.table(ROWS, _res(sch_td), ["typical"], post=_res(post_td), post_corners=["typical"])
    lines = known.mark(lines, entries)
    return lines, check.failed(lines)


def _entry(view, corner="typical"):
    return known.Entry("T1", corner, "dffa.t_d_s", view, "101 ps", "<= 100 ps", 13)


def test_a_failing_figure_not_on_the_list_fails_the_gate_on_either_view():
    assert _gate(80e-12, 80e-12, [])[1] is False
    assert _gate(101e-12, 80e-12, [])[1] is True                       # schematic view
    assert _gate(80e-12, 101e-12, [])[1] is True                       # post-layout view
    assert _gate(80e-12, 101e-12, [_entry("schematic")])[1] is True    # listed on the other view: no excuse
    assert _gate(101e-12, 80e-12, [_entry("post-layout")])[1] is True
    assert _gate(80e-12, 101e-12, [_entry("post-layout", "slow")])[1] is True   # another corner: no excuse


def test_a_listed_figure_that_fails_is_xfail_and_excuses_only_itself():
    lines, bad = _gate(80e-12, 101e-12, [_entry("post-layout")])
    assert not bad
    t1 = {x.view: x for x in lines if x.id == "T1"}
    assert t1["post-layout"].status == "XFAIL" and "issue 13" in t1["post-layout"].note
    assert t1["schematic"].status == "PASS"
    lines, bad = _gate(101e-12, 101e-12, [_entry("post-layout")])
    assert bad and {x.view: x.status for x in lines if x.id == "T1"} == {"schematic": "FAIL", "post-layout": "XFAIL"}


def test_a_listed_figure_that_passes_fails_the_gate_as_xpass():
    lines, bad = _gate(80e-12, 99e-12, [_entry("post-layout")])
    assert bad and any(x.status == "XPASS" and x.view == "post-layout" for x in lines)


def test_a_missing_figure_is_never_excused():
    post = _res()
    del post["typical"]["dffa"]["figures"]["t_d_s"]
    lines = known.mark(check.table(ROWS, _res(), ["typical"], post=post, post_corners=["typical"]),
                       [_entry("post-layout")])
    assert check.failed(lines) and any(x.status == "MISSING" for x in lines)


def test_the_list_prints_whole_with_its_count_and_this_runs_verdict():
    long_note = "x" * 300
    es = [known.Entry("LS6", "fast", "shifter.static_current_125c_a", "schematic", "115.6 nA", "<= 50 nA", 13,
                      long_note), _entry("post-layout")]
    lines, _ = _gate(80e-12, 101e-12, es)
    text = known.render(es, known.statuses(lines, es))
    assert text.splitlines()[0].startswith("not yet met: 2 figures")
    for field in ("row LS6", "corner fast", "figure shifter.static_current_125c_a", "view schematic",
                  "measured 115.6 nA", "limit <= 50 nA", "issue 13", long_note):
        assert field in text
    assert "this run: not judged in this run" in text and "this run: XFAIL (measured 101)" in text


def test_the_cli_prints_the_list(tmp_path):
    p = _write(tmp_path, [GOOD])
    r = subprocess.run([sys.executable, "-m", "lolatch.cli", "known-failures", "--file", str(p)],
                       capture_output=True, text=True, timeout=120, env={**__import__("os").environ,
                                                                         "LOLATCH_BUILD": str(tmp_path / "b")})
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[0].startswith("not yet met: 1 figure, 0 of them shown out of reach")
    assert "measured 115.6 nA | limit <= 50 nA | issue 13" in r.stdout


# ----------------------------------------------------------------------------- release
def test_release_refuses_on_a_one_row_list(tmp_path):
    p = _write(tmp_path, [GOOD])
    r = subprocess.run([sys.executable, "-m", "lolatch.cli", "release", "--known-failures", str(p)],
                       capture_output=True, text=True, timeout=120, cwd=ROOT,
                       env={**__import__("os").environ, "LOLATCH_BUILD": str(tmp_path / "b")})
    assert r.returncode == 2
    assert r.stderr.strip().splitlines() == [r.stderr.strip()]
    assert "no release while known.yaml holds 1 figure not yet met and not shown out of reach, of rows LS6 " \
           "(first: LS6" in r.stderr
    assert not (tmp_path / "b" / "release").exists()


def test_release_with_an_empty_list_still_needs_a_passing_signoff_run_of_this_commit(tmp_path, monkeypatch):
    monkeypatch.setenv("LOLATCH_BUILD", str(tmp_path))
    empty = _write(tmp_path, [])
    with pytest.raises(LolatchError, match="run `make signoff` first"):
        release.cut(empty)
    release.write_check_status("short", ["typical"], ["typical"], False)       # CI's run is not a sign-off
    with pytest.raises(LolatchError, match="run `make signoff` first"):
        release.cut(empty)
    every = ["typical", "slow", "fast", "sf", "fs"]
    release.write_check_status("long", every, every, True)
    with pytest.raises(LolatchError, match="failed a figure"):
        release.cut(empty)
    monkeypatch.setattr(release, "_commit", lambda: "0" * 40)
    release.write_check_status("long", every, every, False)
    monkeypatch.setattr(release, "_commit", lambda: "1" * 40)
    with pytest.raises(LolatchError, match="not of this clean commit"):
        release.cut(empty)


# ----------------------------------------------------------------------------- not built
SC = {"row": "SC4", "corner": "typical", "figure": "scan.clk_to_q_vddl12_s", "view": "schematic",
      "measured": "not built", "limit": "<= 120 ps", "issue": 21}


def test_a_not_built_figure_fails_the_gate_unless_listed_as_not_built(tmp_path):
    rows = spec.load()
    lines = check.table(rows, {}, ["typical"])
    sc = [x for x in lines if x.id.startswith("SC")]
    assert sc and all(x.status == "NOT BUILT" and x.measured == "not built" for x in sc)
    assert check.failed(sc)                                            # a row with neither a bench nor entries
    entries = known.load(_write(tmp_path, [SC]), rows)
    marked = known.mark(sc, entries)
    one = [x for x in marked if x.key() == ("SC4", "typical", "scan.clk_to_q_vddl12_s", "schematic")]
    assert [x.status for x in one] == ["XFAIL"]
    assert check.failed(marked)                                        # the other SC figures still fail


def test_the_committed_list_holds_every_not_built_figure():
    rows = spec.load()
    listed = {e.key() for e in known.load(KNOWN_FAILURES, rows) if e.measured == "not built"}
    want = {x.key() for x in check.table(rows, {}, ["typical"]) if x.status == "NOT BUILT"}
    assert want and want == listed


@pytest.mark.parametrize("change, message", [
    ({"measured": "130 ps"}, "is not built: measured is 'not built'"),
    ({"row": "SC1", "figure": "scan.function_ok", "corner": "typical", "limit": "yes"}, "each limit's own corner"),
    ({"row": "SC6", "figure": "scan_layout.area_um2", "limit": "<= 80 um2"}, "its view is post-layout"),
])
def test_a_not_built_entry_names_its_limits_corner_and_says_not_built(tmp_path, change, message):
    with pytest.raises(LolatchError, match=message):
        known.load(_write(tmp_path, [{**SC, **change}]), spec.load())
    ok = {**SC, "row": "SC1", "figure": "scan.function_ok", "corner": "all", "limit": "yes"}
    assert known.load(_write(tmp_path, [ok]), spec.load())[0].corner == "all"
    with pytest.raises(LolatchError, match="unknown corner 'all'"):     # `all` only for a bench not built
        known.load(_write(tmp_path, [{**GOOD, "corner": "all"}]), spec.load())


# ----------------------------------------------------------------------------- out of reach
# Three commits of this repository that changed the circuit or the layout, and one that changed neither.
CIRCUIT_COMMITS = ("075d975", "beafdd6", "2287890")
OTHER_COMMIT = "3d916ac"
ANALYSIS = "docs/hand_analysis.md#4. Findings"


def _record(**change):
    r = {"analysis": ANALYSIS, "best": "115.6 nA",
         "attempts": [{"commit": c, "change": f"change {k}", "measured": f"{120 + k} nA"}
                      for k, c in enumerate(CIRCUIT_COMMITS)]}
    r.update(change)
    return r


def _oor(tmp_path, record):
    (e,) = known.load(_write(tmp_path, [{**GOOD, "out_of_reach": record}]), spec.load())
    return e, known.record_problems(e)


def test_a_complete_out_of_reach_record_passes_against_git(tmp_path):
    e, bad = _oor(tmp_path, _record())
    assert bad == []
    assert known.unsettled([e]) == []
    text = known.render([e])
    assert "out of reach: best 115.6 nA" in text and "1 of them shown out of reach" in text


@pytest.mark.parametrize("change, message", [
    ({"attempts": [{"commit": c, "change": "x", "measured": "1 nA"} for c in CIRCUIT_COMMITS[:2]]},
     "2 attempts: at least 3"),
    ({"attempts": [{"commit": c, "change": "x", "measured": "1 nA"} for c in (*CIRCUIT_COMMITS[:2], "0" * 40)]},
     "is not in this repository"),
    ({"attempts": [{"commit": c, "change": "x", "measured": "1 nA"} for c in (*CIRCUIT_COMMITS[:2], OTHER_COMMIT)]},
     "changed neither the circuit nor the layout"),
    ({"attempts": [{"commit": c, "change": "x", "measured": "1 nA"} for c in (*CIRCUIT_COMMITS[:2], CIRCUIT_COMMITS[0])]},
     "cited twice"),
    ({"attempts": [{"commit": c, "change": "x", "measured": ""} for c in CIRCUIT_COMMITS]}, "missing measured"),
    ({"analysis": "docs/hand_analysis.md#9. No such section"}, "no section headed"),
    ({"analysis": "docs/nokit.md#1. Method"}, "no doc docs/nokit.md"),
    ({"analysis": "docs/hand_analysis.md"}, "must read <doc>#<section heading>"),
    ({"best": ""}, "missing best"),
])
def test_an_incomplete_out_of_reach_record_is_named_and_blocks_a_release(tmp_path, change, message):
    e, bad = _oor(tmp_path, _record(**change))
    assert any(message in b for b in bad), bad
    assert known.unsettled([e]) == [e]
    assert "record incomplete" in known.render([e])


def test_an_out_of_reach_record_of_the_wrong_shape_is_refused_on_load(tmp_path):
    with pytest.raises(LolatchError, match="unknown keys"):
        known.load(_write(tmp_path, [{**GOOD, "out_of_reach": {**_record(), "waiver": "yes"}}]), spec.load())
    with pytest.raises(LolatchError, match="attempts is a list"):
        known.load(_write(tmp_path, [{**GOOD, "out_of_reach": _record(attempts="three")}]), spec.load())


def test_release_passes_the_list_when_every_entry_is_out_of_reach_and_then_needs_the_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("LOLATCH_BUILD", str(tmp_path))
    settled = _write(tmp_path, [{**GOOD, "out_of_reach": _record()}])
    with pytest.raises(LolatchError, match="run `make signoff` first"):          # past the list, to the sign-off
        release.cut(settled)
    mixed = _write(tmp_path, [{**GOOD, "out_of_reach": _record()}, SC])
    with pytest.raises(LolatchError, match=r"not shown out of reach, of rows SC4 \("):   # names only the open row
        release.cut(mixed)


def test_relist_re_measures_the_list_figure_by_figure(tmp_path):
    """A listed figure failing again keeps its entry with the new value; a met one leaves; a new failure
    joins with the issue given; an entry this run did not judge stays; the written list loads again."""
    rows = ROWS
    stay = known.Entry("T2", "slow", "dffa.f_max_hz", "schematic", "3.5 GHz", ">= 4 GHz", 13, "old run")
    lines, _ = _gate(101e-12, 102e-12, [_entry("post-layout"), stay])
    new = known.relist([_entry("post-layout"), stay], lines, rows, 22, "run R")
    got = {e.key(): e for e in new}
    assert got[("T1", "typical", "dffa.t_d_s", "post-layout")].measured == "102 ps"     # failed again: new value
    assert got[("T1", "typical", "dffa.t_d_s", "schematic")].issue == 22                  # a new failure joins
    assert got[("T1", "typical", "dffa.t_d_s", "schematic")].measured == "101 ps"
    assert got[("T2", "slow", "dffa.f_max_hz", "schematic")] == stay                      # not judged: kept
    lines, _ = _gate(80e-12, 99e-12, [_entry("post-layout")])                             # now met: XPASS
    assert known.relist([_entry("post-layout")], lines, rows, 22, "run R") == []
    path = tmp_path / "list.yaml"
    known.dump(new, path)
    assert [e.key() for e in known.load(path, rows)] == [e.key() for e in new]
    known.dump([], path)
    assert known.load(path, rows) == []


def test_every_record_of_the_committed_list_is_complete_and_release_names_the_rest():
    """Issue 24: an entry either carries a complete out_of_reach record (checked against git) or is not
    settled (not built, or not yet met); `make release` refuses naming exactly the rows of the unsettled."""
    entries = known.load(KNOWN_FAILURES, spec.load())
    with_record = [e for e in entries if e.out_of_reach]
    assert with_record, "no entry is shown out of reach"
    for e in with_record:
        assert known.record_problems(e) == [], (e.key(), known.record_problems(e))
    open_rows = list(dict.fromkeys(e.row for e in known.unsettled(entries)))
    r = subprocess.run([sys.executable, "-m", "lolatch.cli", "release"], capture_output=True, text=True,
                       timeout=300, cwd=ROOT)
    assert r.returncode == 2
    assert r.stderr.split("of rows ", 1)[1].split(" (first:", 1)[0].split(", ") == open_rows
