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


def test_corner_not_in_the_run_has_no_line_and_is_named_once():
    lines = check.evaluate(ROWS, _res(), ["typical"])
    assert [x.corner for x in lines if x.id == "T2"] == ["typical"]
    assert not any(x.corner == "slow" and x.status != "PENDING" for x in lines)   # T2 at slow: no line
    t5 = [x for x in lines if x.id == "T5"]
    assert t5[0].status == "PENDING"
    assert not check.failed(lines)
    text = check.render(lines) + "\n" + check.not_run(ROWS, ["typical"], None)
    assert "SKIPPED" not in text
    assert text.count("slow (schematic and post-layout)") == 1 and "make signoff" in text


def test_not_run_names_each_view_a_corner_missed():
    five = ["typical", "slow", "fast", "sf", "fs"]
    assert check.not_run(ROWS, five, five) == ""
    text = check.not_run(ROWS, five, ["typical", "slow", "fast"])
    assert text.startswith("not judged in this run: sf (post-layout), fs (post-layout);")
    text = check.not_run(ROWS, ["typical", "slow", "fast"], ["typical"])
    assert "slow (post-layout)" in text and "sf (schematic and post-layout)" in text and "typical" not in text


def test_render_counts():
    text = check.render(check.evaluate(ROWS, _res(td=101e-12), ["typical", "slow"]))
    assert "FAIL 1" in text and "PENDING 1" in text and "brief" in text.splitlines()[0]


def test_rows_of_a_bench_not_run_are_pending():
    lines = check.evaluate(ROWS, _res(), ["typical", "slow"], benches=("shifter",))
    assert _status(lines, "T1") == ["PENDING"] and not check.failed(lines)


def _t1_line(td_s: float) -> check.Line:
    return next(x for x in check.evaluate(ROWS, _res(td=td_s), ["typical"]) if x.id == "T1")


def test_a_max_limit_fails_just_past_it_and_passes_just_inside():
    assert _t1_line(100.01e-12).status == "FAIL" and _t1_line(99.99e-12).status == "PASS"
    assert _t1_line(100e-12).status == "PASS"                          # on the limit: met


def test_a_min_limit_fails_just_past_it_and_passes_just_inside():
    def t2(f):
        return next(x for x in check.evaluate(ROWS, _res(fmax=(5e9, f)), ["slow"]) if x.id == "T2").status
    assert t2(3.999e9) == "FAIL" and t2(4.001e9) == "PASS"


def _race_rows(tmp_path):
    import yaml
    doc = {"rows": [{"id": "R1", "parameter": "race", "conditions": "all", "bench": "ff", "unit": "ps", "paper": "-",
                     "brief": "none for T/4", "hand_estimate": "-", "decision": "keep", "reason": "",
                     "frozen": False,
                     "limits": [{"corner": "all", "figure": "dffb.race_break_s", "min": 0.25,
                                 "period": "dffb.race_period_s", "brief": 0.25,
                                 "brief_words": "no race for |skew| <= T/4"}]}]}
    p = tmp_path / "race.yaml"
    p.write_text(yaml.safe_dump(doc))
    return spec.load(p)


def _race(rows, brk, period=1.25e-9):
    figs = {"race_break_s": brk} if period is None else {"race_break_s": brk, "race_period_s": period}
    return check.evaluate(rows, {"fast": {"dffb": {"figures": figs}}}, ["fast"])[0]


def test_a_period_relative_limit_is_t_over_4_of_that_corner_printed_in_ps(tmp_path):
    rows = _race_rows(tmp_path)
    ok, bad = _race(rows, 312.6e-12), _race(rows, 312.4e-12)          # T/4 = 312.5 ps
    assert ok.status == "PASS" and bad.status == "FAIL"
    assert ok.limit == ">= 312.5 ps (T/4, T = 1250 ps)" and ok.measured == "312.6"
    assert ok.brief == "no race for |skew| <= T/4 (312.5 ps)"
    assert _race(rows, 200e-12, period=0.8e-9).status == "PASS"        # a faster corner: T/4 = 200 ps
    assert _race(rows, 199.9e-12, period=0.8e-9).status == "FAIL"
    assert _race(rows, 156.5e-12).status == "FAIL"                     # T/8, the issue-11 cap, no longer passes
    assert _race(rows, "none").status == "PASS"                       # no race in the sweep to T/2
    assert _race(rows, 400e-12, period=None).status == "FAIL"         # T not measured: not judged as a pass
    assert check.limit_text(rows[0].limits[0], "ps") == ">= T/4 (dffb.race_period_s)"


def test_lines_carry_their_view_and_the_table_orders_rows_then_views():
    sch = _res()
    post = _res(td=101e-12)
    lines = check.table(ROWS, sch, ["typical", "slow"], post=post, post_corners=["typical"])
    t1 = [(x.view, x.status) for x in lines if x.id == "T1"]
    assert t1 == [("schematic", "PASS"), ("post-layout", "FAIL")]
    assert check.failed(lines)
    assert "post-layout" in check.render(lines)


def test_the_real_spec_table_has_no_figure_no_bench_produces_and_nothing_changed():
    from lolatch import figures
    figures.preflight(spec.load())           # raises on a problem


def test_a_figure_no_bench_produces_is_refused_before_any_simulation(monkeypatch, capsys):
    import dataclasses
    from lolatch import characterize, cli
    rows = spec.load()
    bad = [dataclasses.replace(r, limits=(dataclasses.replace(r.limits[0], figure="dffa.t_nokit_s"), *r.limits[1:]))
           if r.id == "FF1" else r for r in rows]
    monkeypatch.setattr(spec, "load", lambda *a, **k: bad)
    monkeypatch.setattr(characterize, "run", lambda *a, **k: (_ for _ in ()).throw(AssertionError("simulated")))
    assert cli.main(["check", "--corners", "typical", "--form", "short"]) == 2
    err = capsys.readouterr().err
    assert "row FF1: dffa.t_nokit_s" in err and "no bench produces" in err and "Traceback" not in err


def test_a_changed_frozen_limit_is_refused_before_any_simulation(monkeypatch, capsys):
    import dataclasses
    from lolatch import characterize, cli
    rows = spec.load()
    bad = [dataclasses.replace(r, limits=(dataclasses.replace(r.limits[0], max=r.limits[0].max + 1), *r.limits[1:]))
           if r.id == "B3" else r for r in rows]
    monkeypatch.setattr(spec, "load", lambda *a, **k: bad)
    monkeypatch.setattr(characterize, "run", lambda *a, **k: (_ for _ in ()).throw(AssertionError("simulated")))
    assert cli.main(["check", "--corners", "typical", "--form", "short"]) == 2
    err = capsys.readouterr().err
    assert "row B3: frozen limit changed" in err and "never changes" in err


def test_derive_gives_exactly_the_declared_flip_flop_figures():
    """The figure registry (what the preflight check trusts) is what derive really writes."""
    from lolatch import characterize
    setup = {"t_setup_10pct_s": 1e-12, "t_setup_min_dq_s": 1e-12, "t_hold_s": -1e-12, "t_cq_s": 1e-10}
    ff = {"fmax": {"f_max_hz": 4e9, "t_dr_s": 1e-10}, "setup_rise": setup, "setup_fall": setup,
          **{k: {"skew_s": 1e-12} for k in ("skew_r_fmax", "skew_l_fmax", "skew_r_09", "skew_l_09")},
          "race": {"freq_hz": 4e9 / 6, "pos": {"race_break_s": 2e-10, "div2_break_s": 2e-10},
                   "neg": {"race_break_s": None, "div2_break_s": None}}}
    rc = {"_chain": {"t_osc_s": 2e-11}, "dffa": ff, "dfrbp_1": {"fmax": {"f_max_hz": 2e9}}}
    characterize.derive(rc)
    assert set(rc["dffa"]["figures"]) == set(characterize.FF_FIGURES)
    assert set(rc["dfrbp_1"]["figures"]) == set(characterize.REFERENCE_FIGURES)
    assert rc["dffa"]["figures"]["race_period_s"] == 6 / 4e9
    broken = {"_chain": {"t_osc_s": 2e-11}, "dffb": {"fmax": {"error": "x"}}}
    characterize.derive(broken)
    assert set(broken["dffb"]["figures"]) == set(characterize.FF_FIGURES)
