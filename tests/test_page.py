"""The datasheet page (src/lolatch/views/page.py) on small synthetic results written here: no simulation,
no KLayout. The spec table is the project's own (spec/lolatch_spec.yaml)."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from lolatch import spec
from lolatch.errors import LolatchError
from lolatch.views import page

ROWS = spec.load()


def _results(corners=("typical", "slow"), skew_s=7e-12, t_d_s=65e-12) -> dict:
    """A results dict with DFFA's FF3 t_d, the skew windows and the block's skew (LS5)."""
    out = {"_meta": {"form": "short", "date": "2026-12-16 10:00:00", "runtime_s": 12.0, "jobs": 1}}
    for c in corners:
        ff = {"t_d_s": t_d_s, "t_skr_09_s": 50e-12, "t_skl_09_s": 60e-12, "t_skr_fmax_s": 4e-12,
              "t_skl_fmax_s": 20e-12, "f_max_hz": 4.7e9}
        out[c] = {"dffa": {"figures": dict(ff)}, "dffb": {"figures": dict(ff)},
                  "block": {"figures": {"clk_skew_s": skew_s}},
                  "_block": {"direct": [[["block.clk_skew_s", 0], {"s_r": -skew_s, "s_f": skew_s / 2}]]}}
    return out


def _write(folder: Path, sch: dict | None, post: dict | None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    if sch is not None:
        (folder / "ff.json").write_text(json.dumps(sch))
    if post is not None:
        (folder / "pex.json").write_text(json.dumps(post))
    return folder


def _line(lines, rid, corner, figure):
    hit = [x for x in lines if (x.id, x.corner, x.figure) == (rid, corner, figure)]
    assert len(hit) == 1, f"no single line {rid} {corner} {figure}"
    return hit[0]


def test_table_has_schematic_and_post_layout_columns(tmp_path):
    res = page.load_results(_write(tmp_path, _results(), _results(t_d_s=68e-12)))
    lines = page.spec_lines(ROWS, res)
    x = _line(lines, "FF3", "typical", "dffa.t_d_s")
    assert x.sch.status == "PASS" and x.sch.text.startswith("65 ps")
    assert x.post.status == "PASS" and x.post.text.startswith("68 ps")
    table = page.render_spec_table(lines)
    head = table.splitlines()[0]
    assert "schematic" in head and "post-layout" in head and "brief" in head and "paper" in head
    row = next(ln for ln in table.splitlines() if "dffa.t_d_s" in ln)
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[-2].startswith("65 ps PASS") and cells[-1].startswith("68 ps PASS")
    # the paper's figure of FF3 is on the row's first line
    ff3 = next(r for r in ROWS if r.id == "FF3")
    assert any(ff3.paper in ln for ln in table.splitlines() if ln.startswith("| FF3 "))


def test_missing_pex_says_not_run(tmp_path):
    res = page.load_results(_write(tmp_path, _results(), None))
    assert res.post is None
    lines = page.spec_lines(ROWS, res)
    x = _line(lines, "FF3", "typical", "dffa.t_d_s")
    assert x.sch.status == "PASS"
    assert x.post.status == "NOT-RUN" and x.post.text.startswith("not run")
    b7 = [x for x in lines if x.id == "B7"]
    assert b7 and all(x.post.text.startswith("not run") for x in b7)
    assert "Post-layout: not run" in page.status_text(lines, res)


def test_missing_ff_json_names_the_fix(tmp_path):
    _write(tmp_path, None, _results())
    with pytest.raises(LolatchError, match=r"ff\.json.*make check"):
        page.load_results(tmp_path)


def test_bad_ff_json_names_the_fix(tmp_path):
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "ff.json").write_text("{not json")
    with pytest.raises(LolatchError, match="make check"):
        page.load_results(tmp_path)


def test_post_layout_failure_shows_fail_in_its_column(tmp_path):
    # LS5: 7 ps on the schematic, 25 ps after layout (limit 15 ps)
    res = page.load_results(_write(tmp_path, _results(), _results(skew_s=25e-12)))
    lines = page.spec_lines(ROWS, res)
    x = _line(lines, "LS5", "typical", "block.clk_skew_s")
    assert x.sch.status == "PASS" and "FAIL" not in x.sch.text
    assert x.post.status == "FAIL" and "FAIL" in x.post.text and x.post.text.startswith("25 ps")
    status = page.status_text(lines, res)
    assert "LS5 (typical, slow)" in status and "not signed off" in status
    # B7's rows_hold follows from the post-layout run: it fails where LS5 fails
    assert _line(lines, "B7", "typical", "pex.rows_hold").post.status == "FAIL"


def test_corner_not_in_post_run_is_not_run(tmp_path):
    res = page.load_results(_write(tmp_path, _results(("typical", "slow")), _results(("typical",))))
    x = _line(page.spec_lines(ROWS, res), "FF3", "typical", "dffa.t_d_s")
    assert x.post.status == "PASS"
    y = _line(page.spec_lines(ROWS, res), "LS5", "slow", "block.clk_skew_s")
    assert y.sch.status == "PASS" and y.post.text == "not run at this corner"


def test_layout_rows_from_layout_figures(tmp_path):
    res = page.load_results(_write(tmp_path, _results(), None))
    lay = {"typical": {"layout": {"figures": {"ff_area_um2": 15.0, "block_area_um2": 110.0}}}}
    lines = page.spec_lines(ROWS, res, lay)
    assert _line(lines, "FF10", "typical", "layout.ff_area_um2").post.status == "PASS"
    b6 = _line(lines, "B6", "typical", "layout.block_area_um2")
    assert b6.post.status == "FAIL" and b6.sch.text == "n/a"


def test_skew_window_plot_written(tmp_path):
    out = page.plot_skew_window(_results(), tmp_path / "skew_window.png", _results(skew_s=20e-12), req_s=10e-12)
    assert out.is_file() and 1000 < out.stat().st_size < page.MAX_PNG_BYTES
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_block_skews_signed_from_the_bench_record():
    assert page.block_skews_s(_results(skew_s=8e-12), "typical") == pytest.approx([-8e-12, 4e-12])
    r = _results(skew_s=8e-12)
    del r["typical"]["_block"]
    assert page.block_skews_s(r, "typical") == pytest.approx([-8e-12, 8e-12])


def test_mc_partial_run_histogram_and_caption(tmp_path):
    folder = tmp_path / "mc"
    folder.mkdir()
    meta = {"corner": "slow", "mos": "mos_ss_mismatch", "temp_c": 125.0, "vdd_v": 1.08, "vddl_v": 0.7,
            "freq_hz": 1e9, "seed0": 1000, "nbits": 24}
    (folder / "meta.json").write_text(json.dumps(meta))
    samples = [{"i": i, "seed": 1000 + i, "errors": 0.0, "clk_to_q_s": (470 + (i % 7) * 3) * 1e-12} for i in range(40)]
    samples[5]["errors"] = 2.0
    (folder / "samples.jsonl").write_text("".join(json.dumps(s) + "\n" for s in samples) + '{"i": 40, "se')
    mc = page.load_mc(folder, 705e-12, 500e-12)
    assert mc is not None and not mc.complete and len(mc.samples) == 40
    assert mc.summary["failures"] == 1
    cap = page.mc_caption(mc, folder)
    assert "partial run: 40 samples" in cap and "1 failures" in cap and "705 ps" in cap
    out = page.plot_mc_hist(mc, tmp_path / "mc_hist.png")
    assert out.is_file() and out.stat().st_size < page.MAX_PNG_BYTES


def test_mc_missing_run_says_how_to_make_it(tmp_path):
    assert page.load_mc(tmp_path / "none", 705e-12) is None
    assert "make mc-long" in page.mc_caption(None, tmp_path / "none")


def test_div2_plot_written(tmp_path):
    import numpy as np
    from lolatch.corners import CORNERS
    t = np.linspace(0, 3e-9, 3001)
    sq = lambda ph: 1.2 * (np.mod(t / 0.25e-9 + ph, 1.0) < 0.5)   # noqa: E731
    w = {"t": t, "clk": sq(0), "clkb": sq(0.5), "d": sq(0.2), "q": sq(0.7), "t0_s": 0.125e-9,
         "period_s": 0.25e-9, "cycles": 10}
    out = page.plot_div2(w, CORNERS["typical"], 4e9, tmp_path / "div2.png")
    assert out.is_file() and out.stat().st_size < page.MAX_PNG_BYTES


def test_shmoo_caption_from_results(tmp_path):
    p = tmp_path / "shmoo.json"
    p.write_text(json.dumps({"typical": {"0.7/1e+09": True, "0.7/2e+09": True, "0.7/3e+09": False,
                                         "0.6/1e+09": False}}))
    cap = page.shmoo_caption(p)
    assert "VDDL 0.7 V up to 2 GHz" in cap and "VDDL 0.6 V none" in cap
    assert "make shmoo" in page.shmoo_caption(tmp_path / "missing.json")


def test_views_cli_page_reports_missing_results(tmp_path, monkeypatch, capsys):
    from lolatch import views_cli
    monkeypatch.setenv("LOLATCH_BUILD", str(tmp_path))
    rc = views_cli.main(["page", "--no-sim", "--no-layout"])
    err = capsys.readouterr().err
    assert rc == 2 and "ff.json" in err and "make check" in err and "Traceback" not in err


def test_b7_clk_to_q_comes_from_the_post_layout_run(tmp_path):
    # the pair `lolatch check --post-layout` keeps in pex.json's _meta; without it, nothing is made up
    post = _results()
    post["_meta"]["clk_to_q_s"] = {"schematic": {"typical": 200e-12, "slow": 400e-12},
                                   "extracted": {"typical": 230e-12, "slow": 520e-12}}
    res = page.load_results(_write(tmp_path, _results(), post))
    assert page.b7_clk_to_q_s(res, log=lambda *_: None) == (post["_meta"]["clk_to_q_s"]["schematic"],
                                                            post["_meta"]["clk_to_q_s"]["extracted"])
    lines = page.spec_lines(ROWS, res, None, *page.b7_clk_to_q_s(res, log=lambda *_: None))
    assert _line(lines, "B7", "typical", "pex.clk_to_q_degradation").post.status == "PASS"    # +15 %
    assert _line(lines, "B7", "slow", "pex.clk_to_q_degradation").post.status == "FAIL"       # +30 %
    res2 = page.load_results(_write(tmp_path / "old", _results(), _results()))
    assert page.b7_clk_to_q_s(res2, log=lambda *_: None) is None
