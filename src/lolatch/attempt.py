"""A block candidate judged on its extracted netlist (issue 22): `lolatch attempt`.

One command builds the candidate's layout (the generator is netlist-driven: the circuit in xschem/ and
its device orders in layout/lolatch_floorplan.py), runs the kit's full DRC, LVS with both engines and
Magic's extraction, then measures the figures that decide a candidate on the schematic and on the
extracted netlist with the project's own benches (the same templates and searches as `lolatch check`):

    B3  clk_l -> q, typical VDDL 1.2 V and slow VDDL 0.7 V      LS2 data shifter delay, the same two
    LS3 clock path, slow VDDL 0.7 V                            LS6 static current, typical / fast 125 C
    B4  energy per cycle, typical VDDL 0.9 V, 1 GHz            B6  block area (layout)
    B7  clk_l -> q degradation, typical (worse of VDDL 0.7 / 1.2 V, extracted over schematic)
    B2  setup at the pins, slow VDDL 0.7 V

Each extracted figure is measured on its corner's RC corner (spec.rc_pairs: typical on nominal wiring,
slow on the slow pair's, fast on the fast pair's). The record (build/attempts/<commit>.json) names the
commit, the stage count given with --stages, the RC style of each corner (`rc_corners`), and every
figure with its corner and view; `lolatch attempt --table` prints the rows of docs/attempts.md
from the committed records in docs/attempts/.
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import block, postlayout, spec
from .corners import corner
from .errors import LolatchError
from .netlist import EXTRACTED_ENV
from .paths import DOCS, build_dir

RECORDS = DOCS / "attempts"           # committed records, one JSON per candidate (small)
DIRECT_FIGURES = (("block.clk_to_q_vddl12_s", "typical"), ("block.clk_to_q_vddl07_s", "slow"),
                  ("shifter.data_delay_vddl12_s", "typical"), ("shifter.data_delay_vddl07_s", "slow"),
                  ("shifter.clk_path_vddl07_s", "slow"), ("shifter.static_current_a", "typical"),
                  ("shifter.static_current_125c_a", "fast"), ("block.energy_per_cycle_j", "typical"),
                  ("block.clk_skew_s", "typical"), ("block.clk_skew_s", "slow"))
ATTEMPT_CORNERS = tuple(dict.fromkeys(cn for _, cn in DIRECT_FIGURES))    # extracted at their RC pairs' styles


def _direct_run(args: tuple) -> tuple:
    figure, cn, k, extracted = args
    if extracted:
        os.environ[EXTRACTED_ENV] = extracted
    else:
        os.environ.pop(EXTRACTED_ENV, None)
    d = block.DIRECT[figure]
    cond = d.runs(corner(cn))[k]
    return figure, cn, k, block.template.run(d.template, cond, block.VARIABLES[d.template])[d.variable]


def _setup_run(args: tuple) -> tuple:
    bit, extracted = args
    if extracted:
        os.environ[EXTRACTED_ENV] = extracted
    else:
        os.environ.pop(EXTRACTED_ENV, None)
    return bit, block.setup_hold_at_pins(corner("slow"), 0.7, bit, "setup")


def figures(extracted: dict[str, str] | None, jobs: int) -> dict[str, float]:
    """{'<figure>@<corner>': value (SI)} on the schematic (extracted None) or, each figure at its corner,
    on that corner's extracted folder ({corner: folder}, as postlayout.extract_all returns it)."""
    def at(cn: str) -> str | None:
        return extracted[cn] if extracted else None
    tasks = [(f, cn, k, at(cn)) for f, cn in DIRECT_FIGURES for k in range(len(block.DIRECT[f].grid))]
    out: dict[str, float] = {}
    with ProcessPoolExecutor(jobs) as ex:
        raw: dict[tuple, list] = {}
        for f, cn, k, v in ex.map(_direct_run, tasks):
            raw.setdefault((f, cn), []).append((k, v))
        setups = list(ex.map(_setup_run, [(b, at("slow")) for b in (0, 1)]))
    for (f, cn), runs in raw.items():
        out[f"{f}@{cn}"] = block.reduce_direct(block.DIRECT[f], [v for _, v in sorted(runs)])
    out["block.setup_s@slow"] = max(v for _, v in setups)
    return out


def design_commit() -> str:
    """The last commit that changed the circuit or the layout (xschem/, layout/), refused while either
    differs from it: a candidate is a commit, so that its record names what was measured (later commits
    that change only the flow judge the same candidate)."""
    from .paths import git
    dirty = git("status", "--porcelain", "--", "xschem", "layout")
    if dirty:
        raise LolatchError(f"xschem/ or layout/ has uncommitted changes ({dirty.splitlines()[0].strip()}): commit the "
                           "candidate first, so that its record names the commit that was measured")
    return git("log", "-1", "--format=%H", "--", "xschem", "layout")


def run(stages: int | None, note: str, jobs: int) -> dict:
    """Layout, DRC, LVS (both engines), PEX, then the figures on both views; the record (a dict)."""
    from . import signoff
    commit = design_commit()
    t0 = time.monotonic()
    gds = signoff.build_layout(signoff.BLOCK)
    drc = signoff.run_drc(gds, signoff.BLOCK)
    lvs = signoff.run_lvs(gds, signoff.BLOCK)
    ng = signoff.run_netgen(gds, signoff.BLOCK)
    if drc["count"] or not lvs["match"] or not ng["match"]:
        raise LolatchError(f"the candidate's layout is not clean: DRC {drc['count']} errors, LVS "
                           f"{'match' if lvs['match'] else 'no match'}, netgen {'match' if ng['match'] else 'no match'}")
    folders = postlayout.extract_all(ATTEMPT_CORNERS)
    t_phys = time.monotonic() - t0
    sch = figures(None, jobs)
    post = figures(folders, jobs)
    cq = postlayout.clk_to_q_s([corner("typical")], jobs, None)["typical"]
    cq_x = postlayout.clk_to_q_s([corner("typical")], jobs, folders)["typical"]
    pairs = spec.rc_pairs()
    rec = {"commit": commit, "date": time.strftime("%Y-%m-%d %H:%M"), "note": note, "stages": stages,
           "estimate": estimate(),
           "area_um2": signoff.area_um2(gds, signoff.BLOCK),
           "wire_c_ff": round(json.loads((Path(folders["typical"]) / "lolatch.json").read_text())["c_total_f"] * 1e15,
                              2),
           "rc_corners": {cn: pairs[cn] for cn in ATTEMPT_CORNERS},
           "schematic": sch, "extracted": post, "b7_clk_to_q_degradation_typical": cq_x / cq - 1,
           "physical_s": round(t_phys, 1), "runtime_s": round(time.monotonic() - t0, 1)}
    out = build_dir() / "attempts" / f"{rec['commit'][:12]}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rec, indent=1) + "\n")
    rec["path"] = str(out)
    return rec


def estimate() -> dict:
    """The hand model's figures for the candidate in the work tree (lolatch.candidates), SI units."""
    from . import candidates, hand
    from .measure import t_osc_s
    from .signoff import layout, spice
    subs = spice.parse(layout.lvs_netlist().read_text())
    devs = candidates.from_netlist(spice.flatten(subs, "lolatch"))
    typ, slow = corner("typical"), corner("slow")
    t_typ, t_slow = hand.tech(typ), hand.tech(slow)
    k = t_osc_s(typ) / hand.rc_inverter_stage_s(t_typ, 1.0)["t_osc_s"]
    return {"block.clk_to_q_vddl12_s@typical": candidates.capture_path_s(t_typ, typ, 1.2, devs, "dffa", k)["total_s"],
            "block.clk_to_q_vddl07_s@slow": candidates.capture_path_s(t_slow, slow, 0.7, devs, "dffa", k)["total_s"],
            "shifter.static_current_125c_a@fast": candidates.leakage_a(corner("fast").at_temp(125.0), devs),
            "block.energy_per_cycle_j@typical": candidates.energy_j(t_typ, devs),
            "area_um2": candidates.area_um2(devs)}


# ----------------------------------------------------------------------------- the table
COLUMNS = (("B3 typ 1.2 V", "block.clk_to_q_vddl12_s@typical", 1e-12, "ps"),
           ("B3 slow 0.7 V", "block.clk_to_q_vddl07_s@slow", 1e-12, "ps"),
           ("LS2 typ 1.2 V", "shifter.data_delay_vddl12_s@typical", 1e-12, "ps"),
           ("LS2 slow 0.7 V", "shifter.data_delay_vddl07_s@slow", 1e-12, "ps"),
           ("LS3 slow", "shifter.clk_path_vddl07_s@slow", 1e-12, "ps"),
           ("B2 setup slow", "block.setup_s@slow", 1e-12, "ps"),
           ("LS5 skew typ", "block.clk_skew_s@typical", 1e-12, "ps"),
           ("LS5 skew slow", "block.clk_skew_s@slow", 1e-12, "ps"),
           ("LS6 typ", "shifter.static_current_a@typical", 1e-9, "nA"),
           ("LS6 fast 125 C", "shifter.static_current_125c_a@fast", 1e-9, "nA"),
           ("B4", "block.energy_per_cycle_j@typical", 1e-15, "fJ"))


def limits() -> dict[str, str]:
    """'<figure>@<corner>' -> the spec's limit as text (the brief's figure)."""
    from . import check
    out = {}
    for r in spec.load():
        for l in r.limits:
            if l.bound() is not None:
                out[f"{l.figure}@{l.corner}"] = check.limit_text(l, r.unit_of(l))
    return out


def row(rec: dict) -> str:
    """One markdown row: commit, note, stages, area, then each figure extracted (schematic) [estimate]."""
    est = rec.get("estimate") or {}
    area = f"{rec['area_um2']:.1f}" + (f" [{est['area_um2']:.0f}]" if "area_um2" in est else "")
    cells = [f"`{rec['commit'][:7]}`", rec.get("note", ""), str(rec.get("stages") or "-"), area]
    for _, key, scale, _ in COLUMNS:
        x, s = rec["extracted"].get(key), rec["schematic"].get(key)
        e = est.get(key)
        cells.append("-" if x is None else f"{x / scale:.3g} ({s / scale:.3g})" + (f" [{e / scale:.3g}]" if e else ""))
    cells.append(f"{100 * rec['b7_clk_to_q_degradation_typical']:.1f} %")
    return "| " + " | ".join(cells) + " |"


def table(records: list[dict]) -> str:
    lim = {**limits(), "block.clk_skew_s@typical": limits().get("block.clk_skew_s@all", ""),
           "block.clk_skew_s@slow": limits().get("block.clk_skew_s@all", "")}
    head = ["commit", "what changed", "stages clk_l->q", "B6 area um2 [estimate]"] + [c[0] for c in COLUMNS] + ["B7 typ"]
    lims = ["", "limit (the brief's)", "", lim.get("layout.block_area_um2@typical", "")] + \
           [lim.get(c[1], "") for c in COLUMNS] + [lim.get("pex.clk_to_q_degradation@all", "")]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), "| " + " | ".join(lims) + " |"]
    out += [row(r) for r in records]
    rc = ("each corner on its RC pair (spec `rc_corners`; nominal RC for records without one)"
          if any("rc_corners" in r for r in records) else "nominal RC")
    out += ["", f"Each figure: extracted (Magic R+C, {rc}) first, the schematic in parentheses, the hand "
            "model's estimate in brackets where the model gives one (`src/lolatch/candidates.py`); units as the "
            "limits. B7: clk_l -> q, extracted over schematic, the worse of VDDL 0.7 and 1.2 V, typical."]
    return "\n".join(out)


BEGIN, END = "<!-- attempts:begin (generated by lolatch attempt --table --write) -->", "<!-- attempts:end -->"
ATTEMPTS_DOC = DOCS / "attempts.md"


def write_table(records: list[dict]) -> Path:
    from .hand import insert_generated
    insert_generated(ATTEMPTS_DOC, table(records) + "\n", BEGIN, END)
    return ATTEMPTS_DOC


def committed_records() -> list[dict]:
    if not RECORDS.is_dir():
        return []
    import re
    recs = [json.loads(p.read_text()) for p in sorted(RECORDS.glob("*.json"))]

    def order(r):      # by the candidate number the note starts with (C0, C1, ...), then by date
        m = re.match(r"C(\d+)", r.get("note", ""))
        return (int(m.group(1)) if m else 10**6, r.get("date", ""))
    return sorted(recs, key=order)
