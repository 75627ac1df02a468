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
            assert any(l.brief is not None for l in r.limits) or "race" in r.parameter.lower(), r.id
        assert r.brief.strip() and r.hand_estimate.strip()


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
    ("spec_bad_corner.yaml", "unknown corner 'typ'"),
    ("spec_bad_unit.yaml", "unit 'psec'"),
    ("spec_two_limits.yaml", "exactly one of"),
    ("spec_missing_key.yaml", "missing keys ['reason']"),
    ("spec_revised_no_reason.yaml", "engineering reason"),
    ("spec_not_yaml.yaml", "not valid YAML"),
])
def test_malformed_tables_are_rejected(case, message):
    with pytest.raises(LolatchError, match=message.replace("[", r"\[").replace("]", r"\]")):
        spec.load(CASES / case)
