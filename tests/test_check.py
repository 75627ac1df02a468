"""The spec check: pass, fail, missing, error, pending, worded results and skipped corners."""
from pathlib import Path

from lolatch import check, spec

ROWS = spec.load(Path(__file__).resolve().parent / "cases" / "spec_check.yaml")


def _res(td=80e-12, fmax=(5e9, 4.5e9), race_free=True, race_break=150e-12):
    return {
        "typical": {"dffa": {"figures": {"t_d_s": td, "f_max_hz": fmax[0], "race_break_s": race_break}},
                    "dffb": {"figures": {"race_free_quarter": race_free}}},
        "slow": {"dffa": {"figures": {"f_max_hz": fmax[1]}}, "dffb": {"figures": {}}},
    }


def _status(lines, rid, corner="typical"):
    return [x.status for x in lines if x.id == rid and x.corner == corner]


def test_all_pass():
    lines = check.evaluate(ROWS, _res(), ["typical", "slow"])
    assert _status(lines, "T1") == ["PASS"] and _status(lines, "T2", "slow") == ["PASS"]
    assert _status(lines, "T3") == ["PASS"] and _status(lines, "T4") == ["REPORT"]
    assert _status(lines, "T5", "slow") == ["PENDING"]
    assert not check.failed(lines)


def test_limits_fail():
    lines = check.evaluate(ROWS, _res(td=101e-12, fmax=(5e9, 3.9e9), race_free=False), ["typical", "slow"])
    assert _status(lines, "T1") == ["FAIL"]
    assert _status(lines, "T2", "slow") == ["FAIL"] and _status(lines, "T2") == ["PASS"]
    assert _status(lines, "T3") == ["FAIL"]
    assert check.failed(lines)


def test_missing_figure_of_a_built_bench_fails():
    res = _res()
    del res["typical"]["dffa"]["figures"]["t_d_s"]
    lines = check.evaluate(ROWS, res, ["typical", "slow"])
    assert _status(lines, "T1") == ["MISSING"] and check.failed(lines)


def test_measurement_error_fails_with_its_message():
    res = _res()
    res["typical"]["dffa"]["figures"]["t_d_s"] = {"error": "no rise crossing of q"}
    lines = check.evaluate(ROWS, res, ["typical", "slow"])
    line = next(x for x in lines if x.id == "T1")
    assert line.status == "FAIL" and "no rise crossing" in line.note


def test_worded_result_is_reported_not_compared():
    lines = check.evaluate(ROWS, _res(race_break="none"), ["typical"])
    line = next(x for x in lines if x.id == "T4")
    assert line.status == "REPORT" and line.measured == "none"


def test_corner_not_in_the_run_is_skipped_not_failed():
    lines = check.evaluate(ROWS, _res(), ["typical"])
    assert [x.corner for x in lines if x.id == "T2"] == ["typical"]
    t5 = [x for x in lines if x.id == "T5"]
    assert t5[0].status == "PENDING"
    assert not check.failed(lines)


def test_render_counts():
    text = check.render(check.evaluate(ROWS, _res(td=101e-12), ["typical", "slow"]))
    assert "FAIL 1" in text and "PENDING 1" in text and "brief" in text.splitlines()[0]


def test_rows_of_a_bench_not_run_are_pending():
    lines = check.evaluate(ROWS, _res(), ["typical", "slow"], benches=("shifter",))
    assert _status(lines, "T1") == ["PENDING"] and not check.failed(lines)


def test_known_failure_is_xfail_and_a_passing_one_is_xpass():
    lines = check.evaluate(ROWS, _res(td=101e-12), ["typical", "slow"])
    marked = check.mark_known(lines, {"T1": "issue 9: too slow"})
    assert _status(marked, "T1") == ["XFAIL"] and not check.failed(marked)
    marked = check.mark_known(check.evaluate(ROWS, _res(), ["typical", "slow"]), {"T1": "issue 9"})
    assert any(x.status == "XPASS" and x.id == "T1" for x in marked) and check.failed(marked)


def test_known_failures_file_is_checked(tmp_path):
    import pytest
    from lolatch.errors import LolatchError
    bad = tmp_path / "k.yaml"
    bad.write_text("NOPE: reason\n")
    with pytest.raises(LolatchError, match="does not have"):
        spec.load_known_failures(bad)
    bad.write_text("LS3: ''\n")
    with pytest.raises(LolatchError, match="non-empty reason"):
        spec.load_known_failures(bad)
    assert isinstance(spec.load_known_failures(Path(__file__).resolve().parents[1] / "spec" / "known_failures.yaml"), dict)
