"""The hand-over views (issue 6): Liberty, Verilog, LEF, their consistency, the Icarus testbench and
the OpenROAD drop-in test.

Needs: iverilog/vvp (model tests), klayout (LEF tests), yosys + openroad with $FLOW_HOME's ihp-sg13g2
platform (drop-in), ngspice + xschem + the kit (tests marked `sim`). A missing tool fails its tests with
a message naming the fix; the committed views (lib/, verilog/, lef/) are read as they are, and a missing
or stale one fails naming `make views`.
"""
from __future__ import annotations

import copy
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lolatch import liberty
from lolatch.errors import LolatchError
from lolatch.views import CHAR_JSON, LEF, LIB_DIR, VERILOG, build, charlib, check, datasheet, lef, libview, simv, verilog

from conftest import need_tools

PINS = {"d_l": "in", "clk_l": "in", "q": "out", "vddl": "inout", "vdd": "inout", "vss": "inout"}


def need(*tools: str) -> None:
    """Fail the test without the tools, naming the fix."""
    need_tools(*tools)


def need_platform() -> None:
    need("yosys", "openroad")
    from lolatch.views import dropin
    try:
        dropin.platform()
    except LolatchError as e:
        pytest.fail(f"the drop-in test needs OpenROAD-flow-scripts' ihp-sg13g2 platform: {e}", pytrace=False)


def committed(path: Path) -> Path:
    """A committed view, or a failure naming `make views`."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(path.parents[1])} is missing (it is committed): run `make views`",
                    pytrace=False)
    return path


# ----------------------------------------------------------------------------- a synthetic record
def fake_record() -> dict:
    """Two libraries on a 2 x 3 grid with known, distinct numbers (no simulation)."""
    slews, loads = [0.02e-9, 0.3e-9], [1e-15, 10e-15, 30e-15]
    libs = {}
    for key, cname, vddl, k in (("lolatch_typ_x", "typical", 1.2, 1.0), ("lolatch_slow_x", "slow", 0.7, 2.0)):
        arcs, cons, leak = [], [], []
        for bit in (1, 0):
            for i, s in enumerate(slews):
                for j, ld in enumerate(loads):
                    arcs.append({"bit": bit, "slew_clk_s": s, "load_f": ld, "slew_d_s": slews[0],
                                 "delay_s": k * (200e-12 + 100e-12 * i + 4e-12 * ld / 1e-15 + 10e-12 * bit),
                                 "transition_s": k * (20e-12 + 5e-12 * ld / 1e-15 + 1e-12 * i),
                                 "c_clk_rise_f": 17e-15, "c_clk_fall_f": 16e-15, "c_d_f": 11e-15 + bit * 1e-15})
        for kind, base in (("setup", 40e-12), ("hold", 15e-12)):
            for bit in (1, 0):
                for i, sc in enumerate(slews):
                    for j, sd in enumerate(slews):
                        cons.append({"kind": kind, "bit": bit, "slew_clk_s": sc, "slew_d_s": sd, "load_f": 10e-15,
                                     "value_s": k * (base + 20e-12 * j - 5e-12 * i + 3e-12 * bit),
                                     "bracket_s": [0, 0], "nominal_clk_to_q_s": 2e-10, "runs": 12})
        for q in (0, 1):
            for d in (0, 1):
                for c in (0, 1):
                    leak.append({"q": q, "d": d, "clk": c, "i_vdd_a": 4e-10, "i_vddl_a": 1e-10,
                                 "p_vdd_w": 4.8e-10 + 1e-11 * (q + d + c), "p_vddl_w": vddl * 1e-10})
        libs[key] = {"corner": cname, "mos": {"typical": "mos_tt", "slow": "mos_ss"}[cname],
                     "temp_c": 27.0 if cname == "typical" else 125.0, "vdd_v": 1.2 if cname == "typical" else 1.08,
                     "vddl_v": vddl, "arcs": arcs, "constraints": cons, "leakage": leak}
    return {"cell": "lolatch", "form": {"name": "fake", "constraint_load_f": 10e-15}, "bench": "lolatch_tb_lib",
            "source": {"netlist_sha256": "0" * 16, "bench_sha256": "1" * 16},
            "meta": {"date": "2026-01-01", "runtime_s": 1.0, "jobs": 1, "runs": 1}, "libs": libs}


def write_views(tmp: Path, rec: dict, area: float | None = None) -> build.Targets:
    t = build.Targets(tmp / "char.json", tmp / "lib", tmp / "verilog" / "lolatch.v", tmp / "lef" / "lolatch.lef", tmp)
    charlib.save(rec, t.char)
    libview.write_all(rec, t.lib_dir, PINS, area)
    t.verilog.parent.mkdir(parents=True)
    t.verilog.write_text(verilog.render(rec, PINS))
    return t


# ----------------------------------------------------------------------------- unit tests
def test_lib_names_follow_the_kit_style():
    from lolatch.corners import corner
    assert charlib.lib_name(corner("typical"), 1.2) == "lolatch_typ_1p20V_vddl1p20V_27C"
    assert charlib.lib_name(corner("fast"), 0.7) == "lolatch_fast_1p32V_vddl0p70V_m40C"
    assert charlib.lib_name(corner("slow"), 0.7) == "lolatch_slow_1p08V_vddl0p70V_125C"


def test_forms_use_at_most_four_jobs_and_short_points_lie_on_the_long_grid():
    assert charlib.MAX_JOBS <= 4
    lg, sh = charlib.form("long"), charlib.form("short")
    assert set(sh.points) <= set(lg.points) and set(sh.slews_s) <= set(lg.slews_s) and set(sh.loads_f) <= set(lg.loads_f)
    assert sh.constraint_load_f == lg.constraint_load_f
    with pytest.raises(LolatchError):
        charlib.form("medium")


def test_liberty_tables_read_back_as_the_record(tmp_path):
    rec = fake_record()
    t = write_views(tmp_path, rec)
    f = t.lib_dir / "lolatch_slow_x.lib"
    i1, i2, v = liberty.table(f, "lolatch", "q", "clk_l", "rising_edge", "cell_rise")
    assert list(i1) == [0.02, 0.3] and list(i2) == [0.001, 0.01, 0.03]
    _, _, want = libview.delay_table(rec["libs"]["lolatch_slow_x"], 1, "delay_s")
    assert np.allclose(v * 1e-9, want)
    # hold rise_constraint = d_l rising after the edge = the held bit was 0
    _, _, v = liberty.table(f, "lolatch", "d_l", "clk_l", "hold_rising", "rise_constraint")
    assert v[0][0] * 1e-9 == pytest.approx(2.0 * 15e-12)
    _, _, v = liberty.table(f, "lolatch", "d_l", "clk_l", "setup_rising", "rise_constraint")
    assert v[0][0] * 1e-9 == pytest.approx(2.0 * 43e-12)
    text = f.read_text()
    assert "pg_pin (vddl)" in text and "related_power_pin : vddl;" in text and "voltage_map (vddl, 0.7);" in text
    assert check.liberty_area(text) is None and "area: pending the layout" in text     # no area without a layout
    assert check.consistency(t, PINS, rec, lef_expected=False, check_source=False) == []


def test_liberty_refuses_holes_and_negative_leakage(tmp_path):
    rec = fake_record()
    bad = copy.deepcopy(rec)
    bad["libs"]["lolatch_typ_x"]["arcs"].pop(3)
    with pytest.raises(LolatchError, match="holes"):
        libview.render(bad, "lolatch_typ_x", PINS, None)
    bad = copy.deepcopy(rec)
    bad["libs"]["lolatch_typ_x"]["leakage"][0]["p_vddl_w"] = -1.01 * libview.NEG_LEAK_TOL_W     # just past
    with pytest.raises(LolatchError, match="negative"):
        libview.render(bad, "lolatch_typ_x", PINS, None)
    ok = copy.deepcopy(rec)                     # a pass device's gate leakage into vddl: written as 0, said
    ok["libs"]["lolatch_typ_x"]["leakage"][0]["p_vddl_w"] = -0.99 * libview.NEG_LEAK_TOL_W
    text = libview.render(ok, "lolatch_typ_x", PINS, None)
    assert "vddl receives up to 9.9 pW" in text and "value : -" not in text
    with pytest.raises(LolatchError, match="pins"):
        libview.render(rec, "lolatch_typ_x", {**PINS, "rst": "in"}, None)


def test_consistency_catches_an_edited_view(tmp_path):
    rec = fake_record()
    t = write_views(tmp_path, rec)
    v = t.verilog.read_text()
    t.verilog.write_text(v.replace("parameter real T_HOLD_NS = (", "parameter real T_HOLD_NS = (1", 1)
                         .replace("specparam th = (", "specparam th = (9", 1))
    errs = check.consistency(t, PINS, rec, lef_expected=False, check_source=False)
    assert errs and any("hold" in e for e in errs)
    t = write_views(tmp_path / "b", rec)
    f = t.lib_dir / "lolatch_typ_x.lib"
    f.write_text(f.read_text().replace("pin (q)", "pin (qq)"))
    errs = check.consistency(t, PINS, rec, lef_expected=False, check_source=False)
    assert any("pins" in e for e in errs)


def test_verilog_triplets_follow_the_rule():
    rec = fake_record()
    tri = verilog.triplets(rec)
    ref = verilog.reference_timing(rec)
    assert tri["setup"] == (min(ref["setup"].values()), ref["setup"]["lolatch_typ_x"], max(ref["setup"].values()))
    got = verilog.parse_specify(verilog.render(rec, PINS))
    for k in ("setup", "hold", "clk_to_q_rise", "clk_to_q_fall"):
        assert all(abs(a - b) < 0.51e-12 for a, b in zip(got[k], tri[k]))
    assert verilog.parse_specify(verilog.render(rec, PINS))["path_rise"] == got["clk_to_q_rise"]


def test_datasheet_section_names_every_pin_and_library():
    rec = fake_record()
    text = datasheet.render(rec, PINS)
    for p in PINS:
        assert f"| {p} |" in text
    for k in rec["libs"]:
        assert f"`{k}`" in text
    assert "LEF: pending" in text


# ----------------------------------------------------------------------------- Icarus
def _model(tmp: Path, rec: dict | None = None) -> Path:
    p = tmp / "lolatch.v"
    p.write_text(verilog.render(rec or fake_record(), PINS))
    return p


@pytest.mark.tools
def test_model_compiles_with_and_without_power_pins(tmp_path):
    need("iverilog", "vvp")
    m = _model(tmp_path)
    simv.compile_model(m, tmp_path / "a")
    simv.compile_model(m, tmp_path / "b", ("USE_POWER_PINS",))


@pytest.mark.tools
def test_testbench_passes_on_the_generated_model(tmp_path):
    need("iverilog", "vvp")
    out = simv.run_testbench(_model(tmp_path), tmp_path / "run")
    assert out["pass"], out["log"]
    for what in ("capture 1", "setup violation gives X", "hold violation gives X", "vdd off gives X",
                 "vddl off gives X", "vddl below its range gives X", "vddl above its range gives X"):
        assert f"ok   {what}" in out["log"]
    assert "setup violation at" in out["log"] and "hold violation at" in out["log"]


@pytest.mark.parametrize("fault, edit", [
    ("timing checks off", lambda v: v.replace("`define LOLATCH_BEHAVIOURAL_CHECKS", "")),
    ("range ignored", lambda v: v.replace("&& vddl_in_range", "")),
    ("vdd ignored", lambda v: v.replace("(vdd === 1'b1) &&", "")),
    ("state kept over a supply loss", lambda v: v.replace("always @(negedge power_ok) q_state <= 1'bx;", "")),
    ("captures at the falling edge", lambda v: v.replace("always @(posedge clk_l)\n", "always @(negedge clk_l)\n")),
])
@pytest.mark.tools
def test_testbench_catches_a_broken_model(tmp_path, fault, edit):
    need("iverilog", "vvp")
    m = _model(tmp_path)
    text = m.read_text()
    broken = edit(text)
    assert broken != text, f"fault '{fault}' did not change the model"
    m.write_text(broken)
    out = simv.run_testbench(m, tmp_path / "run")
    assert not out["pass"], f"fault '{fault}' not caught:\n{out['log']}"


@pytest.mark.tools
def test_committed_model_passes_the_testbench(tmp_path):
    need("iverilog", "vvp")
    out = simv.run_testbench(committed(VERILOG), tmp_path)
    assert out["pass"], out["log"]


# ----------------------------------------------------------------------------- LEF
FAKE_GDS = r"""
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("lolatch")
L = lambda l, d: ly.layer(l, d)
top.shapes(L(189, 4)).insert(db.Box(0, 0, 10000, 8000))
pins = [("vss", 8, db.Box(0, 0, 10000, 400)), ("vdd", 8, db.Box(0, 7600, 10000, 8000)),
        ("vddl", 8, db.Box(0, 3800, 3000, 4200)), ("d_l", 10, db.Box(500, 1000, 760, 1500)),
        ("clk_l", 10, db.Box(500, 2000, 760, 2500)),
        ("q", 10, db.Box(9200, 2000, 9460 + int(globals().get("offgrid", "0")), 2500))]
unpinned = globals().get("unpinned", "")
for name, m, box in pins:
    top.shapes(L(m, 0)).insert(box)
    if name != unpinned:
        top.shapes(L(m, 2)).insert(box)
    top.shapes(L(m, 25)).insert(db.Text(name.upper() if name == globals().get("upper", "") else name,
                                        box.center().x, box.center().y))
top.shapes(L(8, 0)).insert(db.Box(4000, 1000, 9000, 7000))
top.shapes(L(10, 0)).insert(db.Box(1000, 5000, 6000, 5300))
top.shapes(L(10, 25)).insert(db.Text("inner_net", 2000, 5150))     # an LVS label of an inner net
ly.write(out)
"""


def fake_gds(tmp: Path, **rd) -> Path:
    need("klayout")
    tmp.mkdir(parents=True, exist_ok=True)
    s = tmp / "make_gds.py"
    s.write_text(FAKE_GDS)
    out = tmp / "lolatch.gds"
    args = ["klayout", "-zz", "-r", str(s), "-rd", f"out={out}"]
    for k, v in rd.items():
        args += ["-rd", f"{k}={v}"]
    subprocess.run(args, check=True, capture_output=True, timeout=120)
    return out


def test_lef_from_gds_matches_the_gds(tmp_path):
    g = lef.gds_geometry(fake_gds(tmp_path), "lolatch", tmp_path / "w")
    text = lef.render(g, PINS)
    parsed = lef.parse(text)
    assert parsed["size"] == (10.0, 8.0)
    assert list(parsed["pins"]) == list(PINS)
    assert parsed["pins"]["vdd"]["use"] == "POWER" and parsed["pins"]["vss"]["use"] == "GROUND"
    assert parsed["pins"]["q"]["direction"] == "OUTPUT"
    assert parsed["pins"]["d_l"]["shapes"] == {"Metal2": [("rect", (0.5, 1.0, 0.76, 1.5))]}
    assert set(parsed["obs"]) == {"Metal1", "Metal2"}
    assert lef.compare(text, lef.gds_geometry(fake_gds(tmp_path / "again"), "lolatch", tmp_path / "w2"), PINS) == []
    moved = text.replace("RECT 9.2 2 9.46 2.5", "RECT 9.2 2.1 9.46 2.6")
    assert any("pin q" in e for e in lef.compare(moved, g, PINS))
    assert any("SIZE" in e for e in lef.compare(text.replace("SIZE 10 BY 8", "SIZE 10 BY 9"), g, PINS))


def test_lef_needs_every_pin_labelled_on_a_pin_shape(tmp_path):
    g = lef.gds_geometry(fake_gds(tmp_path, unpinned="q"), "lolatch", tmp_path / "w")
    with pytest.raises(LolatchError, match="port labels that touch no pin shape"):
        lef.render(g, PINS)
    g = lef.gds_geometry(fake_gds(tmp_path / "b"), "lolatch", tmp_path / "w")
    with pytest.raises(LolatchError, match="differ from the symbol"):
        lef.render(g, {**PINS, "rst": "in"})
    g = lef.gds_geometry(fake_gds(tmp_path / "c", upper="vdd"), "lolatch", tmp_path / "w")
    assert "PIN vdd" in lef.render(g, PINS)          # label case is not significant


def test_lef_refuses_shapes_off_the_grid(tmp_path):
    g = lef.gds_geometry(fake_gds(tmp_path, offgrid="1"), "lolatch", tmp_path / "w")
    with pytest.raises(LolatchError, match="off the 0.005"):
        lef.render(g, PINS)


def test_lef_reports_a_missing_cell(tmp_path):
    with pytest.raises(LolatchError, match="no cell"):
        lef.gds_geometry(fake_gds(tmp_path), "other", tmp_path / "w")


# ----------------------------------------------------------------------------- drop-in (OpenROAD)
def _dropin_inputs() -> tuple[Path, Path]:
    """The committed views: the drop-in library picked from lib/ and lef/lolatch.lef."""
    rec = charlib.load(committed(CHAR_JSON))
    return build.dropin_lib(LIB_DIR, rec), committed(LEF)


@pytest.mark.tools
def test_dropin_places_and_connects_the_macro(tmp_path):
    need_platform()
    from lolatch.views import dropin
    lib, lf = _dropin_inputs()
    r = dropin.run(lib, lf, tmp_path / "run")
    assert r["placed"]["status"] in ("FIRM", "PLACED", "LOCKED", "FIXED")
    assert r["iterms"] == {"d_l": "d", "clk_l": "clk", "q": "qm", "vddl": "VDDL", "vdd": "VDD", "vss": "VSS"}
    assert r["drc_violations"] == 0


@pytest.mark.tools
def test_dropin_fails_on_a_lef_without_a_pin(tmp_path):
    need_platform()
    from lolatch.views import dropin
    lib, lf = _dropin_inputs()
    text = lf.read_text()
    start = text.index("  PIN q\n")
    end = text.index("  END q\n") + len("  END q\n")
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:start] + text[end:])
    with pytest.raises(LolatchError, match="drop-in test failed"):
        dropin.run(lib, bad, tmp_path / "run")


# ----------------------------------------------------------------------------- the committed views
def test_committed_views_are_consistent():
    rec = charlib.load(committed(CHAR_JSON))
    committed(LEF)
    t = build.targets("long")
    assert check.consistency(t, build.symbol(), rec, lef_expected=True, check_source=False) == []


@pytest.mark.sim
def test_committed_views_are_from_the_current_block():
    rec = charlib.load(committed(CHAR_JSON))
    now = charlib.source_digest()
    assert rec["source"] == now, ("the views were characterised on another netlist or bench: run `make views` "
                                  f"(record {rec['source']}, now {now})")


@pytest.mark.sim
def test_short_characterisation_agrees_with_the_committed_record():
    """The CI form re-simulates one library on points of the long grid: same numbers to the resolution.
    A current short record of this checkout (build/views/short, from `make views-test`) is used as is."""
    long = charlib.load(committed(CHAR_JSON))
    now = charlib.source_digest()
    assert long["source"] == now, (      # checked before simulating: a stale record cannot be compared
        "the committed views were characterised on another netlist or bench, so the short record cannot be "
        f"compared with them: run `make views` (committed {long['source']}, now {now})")
    cached = build.targets("short").char
    short = charlib.load(cached) if cached.is_file() else None
    if short is None or short["source"] != now:
        short = charlib.characterise(charlib.form("short"), jobs=int(os.environ.get("LOLATCH_JOBS", "2")),
                                     log=lambda *_: None)
    assert short["source"] == now, f"the short record is of {short['source']}, the block is {now}"
    assert short["libs"], "the short characterisation made no library"
    for key, lib in short["libs"].items():
        ref = long["libs"][key]
        for a in lib["arcs"]:
            b = next(x for x in ref["arcs"] if all(x[k] == a[k] for k in ("bit", "slew_clk_s", "load_f", "slew_d_s")))
            assert a["delay_s"] == pytest.approx(b["delay_s"], rel=1e-3, abs=0.2e-12)
        for a in lib["constraints"]:
            b = next(x for x in ref["constraints"] if all(x[k] == a[k] for k in ("kind", "bit", "slew_clk_s", "slew_d_s")))
            assert abs(a["value_s"] - b["value_s"]) <= 2.5e-12, (a, b)
        for a, b in zip(lib["leakage"], ref["leakage"]):
            assert a["p_vdd_w"] == pytest.approx(b["p_vdd_w"], rel=1e-3)


@pytest.mark.tools
def test_yosys_reads_the_model_as_a_black_box(tmp_path):
    need("yosys")
    m = _model(tmp_path)
    for d in ("", "-DUSE_POWER_PINS "):
        r = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {d}{m}; hierarchy -top lolatch"],
                           capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"}, timeout=120)
        assert r.returncode == 0, r.stderr


@pytest.mark.tools
def test_committed_lef_matches_the_current_layout(tmp_path):
    need("klayout")
    committed(LEF)
    lay = build.layout()
    if lay is None:
        pytest.fail("lef/lolatch.lef is committed but the layout flow (lolatch.signoff) is missing")
    gds, cell, _ = lay
    errs = lef.compare(LEF.read_text(), lef.gds_geometry(gds, cell, tmp_path), build.symbol())
    assert errs == [], "the LEF is not the current layout's: run `make views`\n" + "\n".join(errs)


def test_cli_names_the_fix_without_a_traceback(tmp_path, monkeypatch, capsys):
    from lolatch import views_cli
    monkeypatch.setenv("LOLATCH_BUILD", str(tmp_path))
    assert views_cli.main(["check", "--form", "short"]) == 2
    err = capsys.readouterr().err
    assert "make views" in err and "Traceback" not in err


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_search_finds_the_boundary_with_or_without_a_hint(monkeypatch, kind):
    """The search on a fake bench whose capture fails below a known offset: the same answer from a
    good hint, a wrong hint on either side and none; a good hint needs fewer runs."""
    from lolatch.corners import corner
    true_s = 37.3e-12 if kind == "setup" else -11.7e-12

    def fake_capture(c, vddl, bit, *, slew_clk, slew_d, cload, t1, d2, t2, xschem_dir):
        if d2 == bit:      # setup runs (and the nominal run): offset of the arriving edge
            off = charlib._clk50(slew_clk) - t1 - 0.5 * slew_d * charlib.RAMP_PER_SLEW
        else:              # hold runs: offset of the leaving edge after the clock
            off = t2 + 0.5 * slew_d * charlib.RAMP_PER_SLEW - charlib._clk50(slew_clk)
        good = off >= true_s
        return {"qpre": 1 - bit, "qbit": bit if good else 1 - bit, "t_cq": 200e-12}

    monkeypatch.setattr(charlib, "_capture", fake_capture)
    c = corner("typical")
    runs = {}
    for hint in (None, true_s + 5e-12, true_s + 200e-12, true_s - 200e-12):
        r = charlib.constraint(c, 1.2, kind, 1, 0.1e-9, 0.1e-9, 10e-15, 1e-12, xschem_dir=Path("."), hint_s=hint)
        assert true_s <= r["value_s"] <= true_s + 1e-12
        runs[hint] = r["runs"]
    assert runs[true_s + 5e-12] < runs[None]
