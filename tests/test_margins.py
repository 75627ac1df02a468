"""docs/margins.md: margins as pure functions of a line's measured and limit text, and the committed table
written again from the sign-off run's kept lines (docs/reports/signoff_lines.json) and the list."""
import json

import pytest

from lolatch import check, known, margins, spec
from lolatch.errors import LolatchError
from lolatch.paths import KNOWN_FAILURES


def _ln(measured, limit, status="PASS", corner="typical", view="schematic", rid="R1", figure="x.y"):
    return check.Line(id=rid, corner=corner, figure=figure, measured=measured, limit=limit, brief=limit, paper="-",
                      status=status, view=view)


@pytest.mark.parametrize("measured, limit, want", [
    ("110", "<= 120 ps", 10 / 120),           # a maximum met
    ("120.1", "<= 120 ps", -0.1 / 120),       # just past it: negative
    ("119.9", "<= 120 ps", 0.1 / 120),        # just inside it
    ("3.1", ">= 3 GHz", 0.1 / 3),             # a minimum met
    ("2.999", ">= 3 GHz", -0.001 / 3),        # just past it
    ("157.6", ">= 162.5 ps (T/4, T = 650 ps)", (157.6 - 162.5) / 162.5),   # a fraction of T at its corner
])
def test_margin_is_a_fraction_of_the_limit_with_its_sign(measured, limit, want):
    assert margins.margin(measured, limit) == pytest.approx(want)


def test_margin_of_words_bools_and_zero_limits():
    assert margins.margin("none (> T/2)", ">= 162.5 ps (T/4, T = 650 ps)") == pytest.approx((325 - 162.5) / 162.5)
    assert margins.margin("yes", "yes") is None and margins.margin("-", "<= 1 ps") is None
    assert margins.margin("3", "<= 0 ps") is None                      # no % of a zero limit ...
    assert margins.margin_text(_ln("-9.2", "<= 0 ps"), "ps") == "+9.2 ps (limit 0)"     # ... its distance instead
    assert margins.margin_text(_ln("0.5", "<= 0 ps"), "ps") == "-0.5 ps (limit 0)"
    assert margins.bound_of("reported") is None


def test_worst_is_the_corner_nearest_failing_on_each_view():
    lines = [_ln("100", "<= 120 ps", corner="typical"), _ln("118", "<= 120 ps", corner="fast"),
             _ln("121", "<= 120 ps", "FAIL", corner="slow", view="post-layout"),
             _ln("90", "<= 120 ps", corner="typical", view="post-layout"),
             _ln("-5", "<= 0 ps", corner="typical", figure="h"), _ln("-1", "<= 0 ps", corner="slow", figure="h"),
             _ln("yes", "yes", corner="typical", figure="b"), _ln("no", "yes", "FAIL", corner="fast", figure="b"),
             _ln("7", "reported", "REPORT", corner="fast", figure="r")]
    w = margins.worst_by_figure(lines)
    assert w[("R1", "x.y", "schematic")][1].corner == "fast"
    assert w[("R1", "x.y", "post-layout")][1].corner == "slow" and w[("R1", "x.y", "post-layout")][0] < 0
    assert w[("R1", "h", "schematic")][1].corner == "slow"                # -1 ps is nearer 0 than -5 ps
    assert w[("R1", "b", "schematic")][1].corner == "fast"                # a 'no' is worst
    assert ("R1", "r", "schematic") not in w                             # a reported figure has no margin


def test_the_record_is_only_of_a_sign_off_run():
    for meta in ({"ran": False, "form": "long", "corners": ["typical"]},
                 {"ran": True, "form": "short", "corners": ["typical", "slow", "fast", "sf", "fs"],
                  "post_layout_corners": ["typical", "slow", "fast", "sf", "fs"]},
                 {"ran": True, "form": "long", "corners": ["typical", "slow", "fast", "sf", "fs"],
                  "post_layout_corners": ["typical", "slow", "fast"]}):
        with pytest.raises(LolatchError, match="make signoff"):
            margins.require_signoff(meta)


def test_a_malformed_lines_file_names_the_fix(tmp_path):
    with pytest.raises(LolatchError, match="make signoff"):
        margins.load_lines(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text(json.dumps({"meta": {}, "lines": [{"id": "B1"}]}))
    with pytest.raises(LolatchError, match="not a check-lines file"):
        margins.load_lines(tmp_path / "bad.json")


def test_the_committed_margin_table_is_written_from_the_kept_sign_off_lines():
    meta, lines = margins.load_lines(margins.LINES_KEPT)
    margins.require_signoff(meta)
    rows = spec.load()
    want = margins.render_doc(meta, lines, rows, known.load(KNOWN_FAILURES, rows))
    doc = margins.MARGINS_DOC.read_text()
    got = doc[doc.index(margins.BEGIN):doc.index(margins.END) + len(margins.END) + 1]
    assert got == want, "docs/margins.md differs from its lines: run `lolatch record --lines docs/reports/signoff_lines.json`"
    # every limited row of the spec that the run measured has its line in the table, failing ones marked
    for r in rows:
        if any(ln.id == r.id and ln.status in margins.LIMITED for ln in lines):
            assert f"| {r.id} |" in got
    failed = {ln.id for ln in lines if ln.status in ("FAIL", "XFAIL")}
    for rid in failed:
        assert any(f"| {rid} |" in row and ("out of reach" in row or "not met" in row) for row in got.splitlines())
