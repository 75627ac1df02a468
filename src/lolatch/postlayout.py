"""Layout and post-layout figures of the spec table (rows FF10, B6, B7).

- layout.ff_area_um2, layout.block_area_um2: bounding-box areas of the generated DFFA cell and block.
- The post-layout run: the same benches as the schematic check (flip-flops, shifter, block, Monte
  Carlo), with the extracted netlists of the block and of the flip-flop cells swapped in for their
  schematics ($LOLATCH_EXTRACTED, see netlist.py). Its results are judged against the same rows.
  Each device corner runs on the wiring of its RC corner (spec.rc_pairs: one Magic extraction style per
  corner, one folder of netlists per style; rc_plan groups the corners by style).
- pex.rows_hold at a corner: every row of the spec that the post-layout run measured passes there.
- pex.ts_td_degradation: DFFA's t_s + t_d (the paper's speed figure), post-layout over schematic - 1.
- pex.clk_to_q_degradation: clk_l -> q of the block, the worse of VDDL 0.7 and 1.2 V, likewise.
Degradations are fractions (0.12 = 12 %); the spec's unit '%' scales them.
"""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor

from . import block, check, spec, template
from .corners import CORNERS, Corner
from .errors import LolatchError
from .netlist import EXTRACTED_ENV, extracted_view

EXTRACTED_CELLS = ("lolatch", "lolatch_dffa", "lolatch_dffb")   # simulated from their layouts post-layout
SIM_BENCHES = ("ff", "shifter", "block", "mc")
LAYOUT_FIGURES = ("layout.ff_area_um2", "layout.block_area_um2")
PEX_FIGURES = ("pex.rows_hold", "pex.ts_td_degradation", "pex.clk_to_q_degradation")


def layout_figures() -> dict:
    """{'typical': {'layout': {'figures': {...}}}} from the generated layout (FF10 and B6)."""
    from . import signoff
    gds = signoff.build_layout(signoff.BLOCK)
    figs = {"ff_area_um2": signoff.area_um2(gds, "lolatch_dffa"), "block_area_um2": signoff.area_um2(gds, signoff.BLOCK)}
    return {"typical": {"layout": {"figures": figs}}}


def rc_plan(corners: list[str] | tuple[str, ...] = tuple(CORNERS)) -> dict[str, list[str]]:
    """{Magic RC style: [device corners judged on it]} for `corners` (names, in their order), from the
    spec's pairs: one extraction per style serves every corner paired with it."""
    pairs = spec.rc_pairs()
    plan: dict[str, list[str]] = {}
    for cn in corners:
        if cn not in pairs:
            raise LolatchError(f"unknown corner {cn!r}: use one of {', '.join(pairs)}")
        plan.setdefault(pairs[cn], []).append(cn)
    return plan


def extract_all(corners: list[str] | tuple[str, ...] = tuple(CORNERS)) -> dict[str, str]:
    """Extract the block and the flip-flop cells once per RC style the corners' pairs use, one folder per
    style; {corner: its style's folder} (for $LOLATCH_EXTRACTED)."""
    from . import signoff
    gds = signoff.build_layout(signoff.BLOCK)
    folders: dict[str, str] = {}
    for style, cns in rc_plan(corners).items():
        out = signoff.extracted_dir(style)
        out.mkdir(parents=True, exist_ok=True)
        for stale in out.glob("*.spice"):
            if stale.stem not in EXTRACTED_CELLS:
                stale.unlink()
        for cell in EXTRACTED_CELLS:
            signoff.extract(gds, cell, out / f"{cell}.spice", style=style)
        folders |= {cn: str(out) for cn in cns}
    return folders


def run_benches(corners: list[Corner], run, folders: dict[str, str]) -> dict:
    """The post-layout benches: `run(corners)` (characterize.run with its form and jobs) once per RC
    style, with $LOLATCH_EXTRACTED on that style's folder (`folders`: {corner: folder}); the results
    merged: every corner, and a _meta with the runtimes summed and `rc_corners` {corner: style}."""
    by_name = {c.name: c for c in corners}
    plan = rc_plan(list(by_name))
    merged: dict = {}
    meta: dict = {}
    for style, cns in plan.items():
        with extracted_view(folders[cns[0]]):
            part = run([by_name[cn] for cn in cns])
        m = part.pop("_meta", {})
        merged |= part
        meta = {**m, **meta, "runtime_s": meta.get("runtime_s", 0.0) + m.get("runtime_s", 0.0),
                "date": m.get("date", meta.get("date"))}
    meta["rc_corners"] = {cn: style for style, cns in plan.items() for cn in cns}
    merged["_meta"] = meta
    return merged


def _clk_to_q(c: Corner, vddl: float, extracted: str | None) -> float:
    if extracted:
        os.environ[EXTRACTED_ENV] = extracted
    else:
        os.environ.pop(EXTRACTED_ENV, None)
    r = template.run(block.TIMING, block.conditions(c, vddl=vddl, freq=block.F_CLK_HZ), block.VARIABLES[block.TIMING])
    return r["clk_to_q"]


def clk_to_q_s(corners: list[Corner], jobs: int, extracted: dict[str, str] | None) -> dict[str, float]:
    """clk_l -> q at each corner, the worse of VDDL 0.7 and 1.2 V: on the schematic (extracted None), or
    on each corner's extracted folder ({corner: folder}, as extract_all returns it)."""
    if extracted is not None:
        missing = [c.name for c in corners if c.name not in extracted]
        if missing:
            raise LolatchError(f"no extracted folder for corner {', '.join(missing)}: extract it (extract_all)")
    with ProcessPoolExecutor(jobs) as ex:       # each run sets $LOLATCH_EXTRACTED in its worker
        futs = {(c.name, v): ex.submit(_clk_to_q, c, v, extracted[c.name] if extracted else None)
                for c in corners for v in (0.7, 1.2)}
        vals = {k: f.result() for k, f in futs.items()}
    return {c.name: max(vals[(c.name, 0.7)], vals[(c.name, 1.2)]) for c in corners}


def pex_figures(rows: list[spec.Row], pre: dict, post: dict, corners: list[str],
                cq_pre: dict[str, float], cq_post: dict[str, float]) -> dict:
    """{corner: {'pex': {'figures': {...}}}}: rows_hold and the two degradations."""
    out: dict = {}
    sim_rows = [r for r in rows if r.bench in SIM_BENCHES]
    for cn in corners:
        figs: dict = {}
        lines = check.evaluate(sim_rows, post, [cn], SIM_BENCHES)
        lines = [ln for ln in lines if ln.corner == cn and ln.status not in ("REPORT", "PENDING")]
        bad = [f"{ln.id} {ln.figure}" for ln in lines if ln.status in ("FAIL", "MISSING")]
        figs["rows_hold"] = not bad and bool(lines)
        if bad:
            figs["rows_failing"] = bad
        a = check.figure_value(pre, cn, "dffa.ts_plus_td_s")
        b = check.figure_value(post, cn, "dffa.ts_plus_td_s")
        figs["ts_td_degradation"] = (b / a - 1) if isinstance(a, float) and isinstance(b, float) \
            else {"error": "DFFA t_s + t_d not measured before and after layout"}
        if cn in cq_pre and cn in cq_post and 0 < cq_pre[cn] < 1e-6 and 0 < cq_post[cn] < 1e-6:
            figs["clk_to_q_degradation"] = cq_post[cn] / cq_pre[cn] - 1
        else:
            figs["clk_to_q_degradation"] = {"error": "clk_l -> q not measured before and after layout"}
        out[cn] = {"pex": {"figures": figs}}
    return out


def merge(res: dict, extra: dict) -> None:
    """Merge {corner: {who: {...}}} figures into a results dict (in place)."""
    for cn, whos in extra.items():
        for who, d in whos.items():
            res.setdefault(cn, {}).setdefault(who, {}).setdefault("figures", {}).update(d["figures"])


def require_rc_pairs(post: dict, corners: list[str]) -> None:
    """Stored post-layout results judged again must have run each corner on the RC style the spec pairs
    with it now (a run that did not record its styles is judged as it is: the report says so)."""
    pairs, ran_on = spec.rc_pairs(), post.get("_meta", {}).get("rc_corners", {})
    moved = [cn for cn in corners if cn in ran_on and ran_on[cn] != pairs[cn]]
    if moved:
        raise LolatchError(f"the post-layout results ran {moved[0]} on RC {ran_on[moved[0]]}, the spec now pairs it "
                           f"with {pairs[moved[0]]}: run `lolatch check --post-layout` again (without --no-run)")


def require_extracted(folder: str) -> None:
    missing = [c for c in EXTRACTED_CELLS if not os.path.isfile(os.path.join(folder, f"{c}.spice"))]
    if missing:
        raise LolatchError(f"no extracted netlist of {', '.join(missing)} in {folder}: run `make pex`")
