"""The specification table: valid, frozen, and malformed tables rejected with a message."""
import json
import re
from pathlib import Path

import pytest
import yaml

from lolatch import spec
from lolatch.errors import LolatchError
from lolatch.paths import SPEC, SPEC_LOCK

CASES = Path(__file__).resolve().parent / "cases"

BRIEF_IDS = ["FF1", "FF2", "FF3", "FF4", "FF5", "FF6", "FF7", "FF8", "FF9", "FF10",
             "LS1", "LS2", "LS3", "LS4", "LS5", "LS6", "B1", "B2", "B3", "B4", "B5", "B6", "B7",
             "SC1", "SC2", "SC3", "SC4", "SC5", "SC6", "SC7"]

# The nine limits eased before issue 21, with the eased value: each is the brief's again.
EASED = [("FF1", "dffa.ts_plus_td_s", "typical", 150, 120),
         ("FF3", "dffa.t_d_s", "typical", 110, 70),
         ("FF8", "dffb.race_break_s", "all", 0.125, 0.25),
         ("LS2", "shifter.data_delay_vddl12_s", "typical", 120, 60),
         ("LS6", "shifter.static_current_125c_a", "fast", 100, 50),
         ("B3", "block.clk_to_q_vddl07_s", "slow", 705, 500),
         ("B3", "block.clk_to_q_vddl12_s", "typical", 240, 120),
         ("B4", "block.energy_per_cycle_j", "typical", 105, 60),
         ("B6", "layout.block_area_um2", "typical", 105, 60)]


def test_table_loads_with_every_row_of_the_brief():
    rows = spec.load()
    assert [r.id for r in rows] == BRIEF_IDS


def test_every_row_is_frozen_and_matches_the_lock():
    rows = spec.load()
    assert all(r.frozen for r in rows)
    assert spec.frozen_changes(rows) == []


def test_revised_rows_keep_the_record_of_the_hand_analysis():
    for r in spec.load():
        if r.decision == "revised":
            assert len(r.reason.split()) >= 15, r.id
        assert r.brief.strip() and r.hand_estimate.strip()


def _numbers(text: str) -> set[float]:
    return {float(x) for x in re.findall(r"\d+(?:\.\d+)?", text)}


def test_no_limit_in_the_table_is_looser_than_the_briefs():
    """Every max / min names the brief's figure, equals it or is tighter, and that figure is one the row's
    brief column states (T/4 as a fraction of T)."""
    n = 0
    for r in spec.load():
        for l in r.limits:
            if l.bound() is None:
                continue
            n += 1
            assert l.brief is not None and not l.eased(), (r.id, l.figure, l.corner)
            assert (l.bound() <= l.brief) if l.max is not None else (l.bound() >= l.brief), (r.id, l.figure)
            if l.period:
                assert f"T/{round(1 / l.brief)}" in r.brief, (r.id, r.brief)
            else:
                assert l.brief in _numbers(r.brief), (r.id, l.figure, l.brief, r.brief)
    assert n >= 50


@pytest.mark.parametrize("rid, figure, corner, eased, brief", EASED)
def test_each_of_the_nine_restored_limits_is_the_briefs(rid, figure, corner, eased, brief):
    row = next(r for r in spec.load() if r.id == rid)
    lim = next(l for l in row.limits if l.figure == figure and l.corner == corner)
    assert lim.bound() == brief == lim.brief


def _real_table_with(tmp_path, rid, figure, corner, value) -> Path:
    doc = yaml.safe_load(SPEC.read_text())
    row = next(r for r in doc["rows"] if r["id"] == rid)
    lim = next(l for l in row["limits"] if l["figure"] == figure and l["corner"] == corner)
    lim["max" if "max" in lim else "min"] = value
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


@pytest.mark.parametrize("rid, figure, corner, eased, brief", EASED)
def test_an_eased_limit_is_refused_when_the_table_loads_naming_its_row(tmp_path, rid, figure, corner, eased, brief):
    with pytest.raises(LolatchError, match=f"row {rid}, limit .*looser than the brief's"):
        spec.load(_real_table_with(tmp_path, rid, figure, corner, eased))
    just_past = brief * 1.001 if figure != "dffb.race_break_s" else brief * 0.999    # a min: below is looser
    with pytest.raises(LolatchError, match=f"row {rid}, limit .*never eased"):
        spec.load(_real_table_with(tmp_path, rid, figure, corner, just_past))


def test_a_just_tighter_limit_loads(tmp_path):
    rows = spec.load(_real_table_with(tmp_path, "FF1", "dffa.ts_plus_td_s", "typical", 119.9))
    assert next(r for r in rows if r.id == "FF1").limits[0].max == 119.9
    rows = spec.load(_real_table_with(tmp_path, "FF8", "dffb.race_break_s", "all", 0.26))   # a min: above
    assert any(l.min == 0.26 for r in rows for l in r.limits)


@pytest.mark.parametrize("limit, message", [
    ({"max": 60}, "names the brief's figure"),                          # no brief on a max
    ({"min": 0.25, "period": "dffb.race_period_s"}, "names the brief's figure"),
    ({"report": True, "brief": 60}, "goes with a max or min"),
    ({"max": 60.01, "brief": 60}, "looser than the brief's <= 60"),
    ({"min": 0.2499, "brief": 0.25, "period": "dffb.race_period_s"}, "looser than the brief's >= 0.25"),
])
def test_a_limit_without_the_briefs_figure_or_looser_is_refused(tmp_path, limit, message):
    with pytest.raises(LolatchError, match=message):
        spec.load(_one_limit_table(tmp_path, limit))


def _one_limit_table(tmp_path, limit: dict) -> Path:
    doc = {"rows": [{"id": "X1", "parameter": "p", "conditions": "c", "bench": "ff", "unit": "ps", "paper": "-",
                     "brief": "b", "hand_estimate": "h", "decision": "keep", "reason": "", "frozen": False,
                     "limits": [{"corner": "typical", "figure": "dffb.race_break_s", **limit}]}]}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


@pytest.mark.parametrize("limit, message", [
    ({"min": 1.5, "brief": 1.5, "period": "dffb.race_period_s"}, "fraction of T"),
    ({"min": 0.25, "brief": 0.25, "period": "dffa.race_period_s"}, "must name a figure of dffb"),
    ({"min": 0.25, "brief": 0.25, "period": "dffb.race_period_s", "brief_words": ""}, "brief's words"),
])
def test_malformed_period_limits_are_rejected(tmp_path, limit, message):
    with pytest.raises(LolatchError, match=message):
        spec.load(_one_limit_table(tmp_path, limit))


def test_the_restored_rows_are_recorded_once_each_in_the_lock():
    rest = spec.restorations()
    assert sorted(rest) == sorted({e[0] for e in EASED})
    assert all("issue 21" in t and "brief's figure" in t for t in rest.values())
    assert "_revisions" not in json.loads(SPEC_LOCK.read_text())          # the revision mechanism is gone


def test_a_second_restoration_of_a_row_is_refused(tmp_path):
    lock = tmp_path / "lock.json"
    lock.write_text(SPEC_LOCK.read_text())
    with pytest.raises(LolatchError, match="restored once, and never eased"):
        spec.write_lock(spec.load(), lock, restored={"LS2": "again"})
    spec.write_lock(spec.load(), lock, restored={"FF2": "a first restoration"})     # another row: recorded
    assert spec.restorations(lock)["FF2"] == "a first restoration" and "LS2" in spec.restorations(lock)


def test_ff8_is_judged_against_t_over_4_in_the_briefs_words():
    ff8 = next(r for r in spec.load() if r.id == "FF8")
    l = next(l for l in ff8.limits if l.figure == "dffb.race_break_s")
    assert (l.corner, l.min, l.period, l.brief) == ("all", 0.25, "dffb.race_period_s", 0.25)
    assert l.brief_words == "no race for |skew| <= T/4"


def test_the_scan_variant_rows_are_in_the_table_frozen_and_not_built():
    rows = {r.id: r for r in spec.load() if r.id.startswith("SC")}
    assert sorted(rows) == [f"SC{i}" for i in range(1, 8)]
    assert all(r.frozen and r.bench not in spec.BUILT for r in rows.values())
    lim = {(l.figure, l.corner): l.bound() for r in rows.values() for l in r.limits}
    assert lim[("scan.setup_d_s", "slow")] == 200 and lim[("scan.setup_si_s", "slow")] == 250
    assert lim[("scan.clk_to_q_vddl12_s", "typical")] == 120 and lim[("scan.static_current_a", "typical")] == 0.75
    assert lim[("scan.static_current_125c_a", "fast")] == 75 and lim[("scan_layout.area_um2", "typical")] == 80


def test_a_changed_frozen_limit_is_caught(tmp_path):
    doc = yaml.safe_load(SPEC.read_text())
    doc["rows"][0]["limits"][0]["max"] = doc["rows"][0]["limits"][0]["max"] - 1     # tighter: loads, but frozen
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
    tighter = [dataclasses.replace(r, limits=(dataclasses.replace(r.limits[0], max=r.limits[0].max - 1), *r.limits[1:]))
               if r.id == "FF2" else r for r in rows]
    monkeypatch.setattr(spec, "load", lambda *a, **k: tighter)
    assert cli.main(["spec-lock"]) == 2
    assert "frozen rows changed: FF2" in capsys.readouterr().err
    assert cli.main(["spec-lock", "--restore", "FF2", "--why", "x"]) == 2     # tighter is not a restoration
    assert "not at the brief's figure" in capsys.readouterr().err
    assert SPEC_LOCK.read_text() == before
