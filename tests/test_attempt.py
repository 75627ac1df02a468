"""The block candidates judged extracted (lolatch.attempt, docs/attempts.md): the committed records, the
table written from them, the candidates' hand estimates (lolatch.candidates) on a tiny netlist."""
from __future__ import annotations

import json

import pytest

from lolatch import attempt, candidates
from lolatch.paths import git

FIGS = [key for _, key, _, _ in attempt.COLUMNS]


def test_every_committed_record_names_a_commit_of_this_repository_that_changed_the_design():
    """Each candidate (C1 on) is a commit that changed the circuit or the layout; C0 is block v1 measured
    the same way as the baseline, at the commit that restored the brief's limits."""
    recs = attempt.committed_records()
    assert len(recs) >= 4                                       # v1 and at least three v2 candidates
    for r in recs:
        full = git("rev-parse", "--verify", "--quiet", f"{r['commit']}^{{commit}}")
        git("merge-base", "--is-ancestor", full, "HEAD")        # raises if not an ancestor
        changed = git("diff-tree", "--no-commit-id", "--name-only", "-r", "--root", full).splitlines()
        if not r["note"].startswith("C0:"):
            assert any(p.startswith(("xschem/", "layout/")) for p in changed), r["commit"]
        for view in ("schematic", "extracted"):
            assert set(FIGS) <= set(r[view]), (r["commit"], view)
        assert 0 < r["area_um2"] < 200 and -1 < r["b7_clk_to_q_degradation_typical"] < 5


def test_the_committed_table_is_the_one_written_from_the_records():
    text = attempt.ATTEMPTS_DOC.read_text()
    body = text.split(attempt.BEGIN, 1)[1].split(attempt.END, 1)[0]
    assert body.strip() == attempt.table(attempt.committed_records()).strip()


def _rec(commit: str, note: str, cq_ps: float) -> dict:
    figs = {k: 1e-12 for k in FIGS} | {"block.clk_to_q_vddl12_s@typical": cq_ps * 1e-12}
    return {"commit": commit, "note": note, "date": "2026-12-17 00:00", "stages": 4, "area_um2": 58.1,
            "schematic": dict(figs), "extracted": figs | {"block.clk_to_q_vddl12_s@typical": 1.2 * cq_ps * 1e-12},
            "b7_clk_to_q_degradation_typical": 0.2, "estimate": {"area_um2": 41.0}}


def test_a_row_shows_extracted_schematic_and_estimate_and_the_table_the_briefs_limits():
    row = attempt.row(_rec("a" * 40, "C7: x", 100.0))
    assert "| 120 (100) |" in row and "58.1 [41]" in row and "| 20.0 % |" in row
    table = attempt.table([_rec("b" * 40, "C2: y", 90.0), _rec("a" * 40, "C1: x", 100.0)])
    assert "<= 120 ps" in table and "<= 60 um2" in table and "<= 20 %" in table


def test_records_sort_by_candidate_number(tmp_path, monkeypatch):
    for c, n in (("c" * 40, "C10: late"), ("a" * 40, "C2: early"), ("b" * 40, "C0: v1")):
        (tmp_path / f"{c[:12]}.json").write_text(json.dumps(_rec(c, n, 100.0)))
    monkeypatch.setattr(attempt, "RECORDS", tmp_path)
    assert [r["note"][:3] for r in attempt.committed_records()] == ["C0:", "C2:", "C10"]


# --------------------------------------------------------------------------- the hand model's pieces
D = candidates.Dev


def test_the_capacitance_of_a_net_counts_gates_diffusions_and_the_wire():
    class Tech:       # per-µm figures: c_g 1 fF, c_d 0.5 fF (n and p alike)
        n = p = type("Dev", (), {"c_g_f_per_um": 1e-15, "c_d_f_per_um": 0.5e-15, "r_eq_ohm_um": 1e4})()
    devs = [D("a", "n", "x", "in", "vss", 1e-6, 0.13e-6), D("b", "p", "x", "in", "vdd", 2e-6, 0.13e-6),
            D("c", "n", "y", "x", "vss", 1e-6, 0.26e-6)]
    # x: drains of a and b (0.5 + 1.0 fF), gate of c (1 fF x L/0.13 = 2 fF), the wire
    assert candidates._cap(Tech, devs, "x", wire=False) == pytest.approx(3.5e-15)
    assert candidates._cap(Tech, devs, "x") == pytest.approx(3.5e-15 + candidates.WIRE_F)


def test_swapping_the_flip_flop_renames_its_nets_into_the_block():
    blk = [D("xff.xinvs.MMP", "p", "q", "xff.y", "vdd", 1e-6, 0.13e-6), D("xdi.MMP", "p", "dff", "db", "vdd", 1e-6, 0.13e-6)]
    ff = [D("xc2s.MMPC", "p", "q", "clkb", "xc2s.np", 1e-6, 0.13e-6)]
    out = candidates.swap_ff(blk, ff, {"d": "dff", "clk": "clk", "clkb": "clkb", "q": "q"})
    assert [d.name for d in out] == ["xdi.MMP", "xff.xc2s.MMPC"]
    assert (out[1].d, out[1].g, out[1].s) == ("q", "clkb", "xff.xc2s.np")


def test_area_counts_folded_gate_columns_in_the_busier_band():
    devs = [D("a", "n", "x", "g", "s", 1.6e-6, 0.13e-6), D("b", "p", "x", "g", "s", 0.5e-6, 0.13e-6)]
    one = candidates.area_um2(devs[:1])
    two = candidates.area_um2([D("a", "n", "x", "g", "s", 0.7e-6, 0.13e-6)])
    assert one > two          # 1.6 um folds into 3 fingers of a 0.75 um band, 0.7 um fits in one


def test_a_candidate_with_uncommitted_design_changes_is_refused(monkeypatch):
    from lolatch import paths
    from lolatch.errors import LolatchError
    monkeypatch.setattr(paths, "git", lambda *a: " M xschem/lolatch.sch" if a[0] == "status" else "f" * 40)
    with pytest.raises(LolatchError, match="commit the candidate first"):
        attempt.design_commit()
    calls = []
    monkeypatch.setattr(paths, "git", lambda *a: calls.append(a) or ("" if a[0] == "status" else "f" * 40))
    assert attempt.design_commit() == "f" * 40
    assert calls[-1] == ("log", "-1", "--format=%H", "--", "xschem", "layout")   # the candidate, not HEAD


def test_the_candidate_is_the_last_commit_that_changed_the_design():
    from lolatch.paths import git
    c = attempt.design_commit()
    assert git("diff", "--name-only", c, "HEAD", "--", "xschem", "layout") == ""
    assert any(p.startswith(("xschem/", "layout/")) for p in git("show", "--name-only", "--format=", c).split())
