"""The specification table: valid, frozen, and malformed tables rejected with a message."""
import json
import shutil
from pathlib import Path

import pytest
import yaml

from lolatch import spec
from lolatch.errors import LolatchError
from lolatch.paths import SPEC, SPEC_LOCK

CASES = Path(__file__).resolve().parent / "cases"

BRIEF_IDS = ["FF1", "FF2", "FF3", "FF4", "FF5", "FF6", "FF7", "FF8", "FF9", "FF10",
             "LS1", "LS2", "LS3", "LS4", "LS5", "LS6", "B1", "B2", "B3", "B4", "B5", "B6", "B7"]


def test_table_loads_with_every_row_of_the_brief():
    rows = spec.load()
    assert [r.id for r in rows] == BRIEF_IDS


def test_every_row_is_frozen_and_matches_the_lock():
    rows = spec.load()
    assert all(r.frozen for r in rows)
    assert spec.frozen_changes(rows) == []


def test_revised_rows_keep_the_brief_and_a_reason():
    for r in spec.load():
        if r.decision == "revised":
            assert len(r.reason.split()) >= 15, r.id
            assert any(l.brief is not None for l in r.limits), r.id
        assert r.brief.strip() and r.hand_estimate.strip()


def test_every_revised_limit_lies_within_the_factor_2_of_its_brief():
    """The revision rule on the real table, FF8's T-relative limit included (T/8 against the brief's T/4)."""
    factors = {(r.id, l.figure, l.corner): l.revision_factor() for r in spec.load() for l in r.limits
               if l.brief is not None}
    assert factors and all(0.5 <= f <= 2.0 for f in factors.values()), factors
    assert factors[("FF8", "dffb.race_break_s", "all")] == 0.5          # T/8 against T/4
    assert factors[("LS2", "shifter.data_delay_vddl12_s", "typical")] == 2.0
    assert factors[("LS6", "shifter.static_current_125c_a", "fast")] == 2.0
    assert factors[("B3", "block.clk_to_q_vddl12_s", "typical")] == 2.0


def _one_limit_table(tmp_path, limit: dict) -> Path:
    doc = {"rows": [{"id": "X1", "parameter": "p", "conditions": "c", "bench": "ff", "unit": "ps", "paper": "-",
                     "brief": "b", "hand_estimate": "h", "decision": "revised", "reason": "r", "frozen": False,
                     "limits": [{"corner": "typical", "figure": "dffb.race_break_s", **limit}]}]}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


@pytest.mark.parametrize("limit, ok", [
    ({"max": 120, "brief": 60}, True),                 # exactly 2x (LS2's cap)
    ({"max": 120.1, "brief": 60}, False),              # just past 2x
    ({"max": 30, "brief": 60}, True),                  # exactly 1/2x (a tightened limit)
    ({"max": 29.9, "brief": 60}, False),               # just past 1/2x
    ({"min": 35, "brief": 70}, True),                  # a min limit loosened to 1/2x
    ({"min": 34.9, "brief": 70}, False),
    ({"min": 140.1, "brief": 70}, False),              # a min limit beyond 2x the other way
    ({"min": 0.125, "brief": 0.25, "period": "dffb.race_period_s"}, True),    # FF8: T/8 against T/4
    ({"min": 0.124, "brief": 0.25, "period": "dffb.race_period_s"}, False),   # just under T/8
    ({"min": 0.5, "brief": 0.25, "period": "dffb.race_period_s"}, True),      # T/2: 2x the other way
])
def test_the_revision_factor_is_enforced_on_load(tmp_path, limit, ok):
    p = _one_limit_table(tmp_path, limit)
    if ok:
        assert spec.load(p)[0].limits[0].revision_factor() in (2.0, 0.5)
    else:
        with pytest.raises(LolatchError, match="beyond the revision rule's factor 2"):
            spec.load(p)


@pytest.mark.parametrize("limit, message", [
    ({"min": 1.5, "period": "dffb.race_period_s"}, "fraction of T"),
    ({"min": 0.125, "period": "dffa.race_period_s"}, "must name a figure of dffb"),
    ({"min": 0.125, "period": "dffb.race_period_s", "brief_words": ""}, "brief's words"),
])
def test_malformed_period_limits_are_rejected(tmp_path, limit, message):
    with pytest.raises(LolatchError, match=message):
        spec.load(_one_limit_table(tmp_path, limit))


def test_the_capped_rows_record_their_one_revision_in_the_lock():
    rev = spec.revisions()
    assert sorted(rev) == ["B3", "FF8", "LS2", "LS6"]
    assert all("capped at the factor-2 bound of the revision rule" in t for t in rev.values())
    for rid in rev:
        row = next(r for r in spec.load() if r.id == rid)
        assert "capped at the factor-2 bound of the revision rule" in row.reason, rid


def test_a_second_revision_of_a_row_is_refused(tmp_path):
    lock = tmp_path / "lock.json"
    lock.write_text(SPEC_LOCK.read_text())
    with pytest.raises(LolatchError, match="a limit changes once"):
        spec.write_lock(spec.load(), lock, revised={"LS2": "again"})
    spec.write_lock(spec.load(), lock, revised={"B4": "a first revision"})   # another row: recorded
    assert spec.revisions(lock)["B4"] == "a first revision" and "LS2" in spec.revisions(lock)


def test_ff8_is_judged_against_t_over_8_with_the_briefs_words():
    ff8 = next(r for r in spec.load() if r.id == "FF8")
    l = next(l for l in ff8.limits if l.figure == "dffb.race_break_s")
    assert (l.corner, l.min, l.period, l.brief) == ("all", 0.125, "dffb.race_period_s", 0.25)
    assert l.brief_words == "no race for |skew| <= T/4"


def test_a_changed_frozen_limit_is_caught(tmp_path):
    doc = yaml.safe_load(SPEC.read_text())
    doc["rows"][0]["limits"][0]["max"] = doc["rows"][0]["limits"][0]["max"] + 1
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    assert spec.frozen_changes(spec.load(p)) == ["FF1: frozen limit changed"]


def test_a_removed_row_is_caught(tmp_path):
    doc = yaml.safe_load(SPEC.read_text())
    doc["rows"] = doc["rows"][1:]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    assert "FF1: row removed (every row stays)" in spec.frozen_changes(spec.load(p))


@pytest.mark.parametrize("case, message", [
    ("spec_bad_corner.yaml", "unknown corner 'nokit'"),
    ("spec_bad_unit.yaml", "unit 'psec'"),
    ("spec_two_limits.yaml", "exactly one of"),
    ("spec_missing_key.yaml", "missing keys ['reason']"),
    ("spec_revised_no_reason.yaml", "engineering reason"),
    ("spec_not_yaml.yaml", "not valid YAML"),
])
def test_malformed_tables_are_rejected(case, message):
    with pytest.raises(LolatchError, match=message.replace("[", r"\[").replace("]", r"\]")):
        spec.load(CASES / case)


def test_spec_lock_refuses_to_bless_an_unrecorded_change(monkeypatch, capsys):
    import dataclasses
    from lolatch import cli
    before = SPEC_LOCK.read_text()
    rows = spec.load()
    bad = [dataclasses.replace(r, limits=(dataclasses.replace(r.limits[0], max=r.limits[0].max - 1), *r.limits[1:]))
           if r.id == "FF2" else r for r in rows]
    monkeypatch.setattr(spec, "load", lambda *a, **k: bad)
    assert cli.main(["spec-lock"]) == 2
    assert "frozen rows changed: FF2" in capsys.readouterr().err
    assert cli.main(["spec-lock", "--revise", "FF2"]) == 2           # no written reason
    assert "needs --why" in capsys.readouterr().err
    assert SPEC_LOCK.read_text() == before
