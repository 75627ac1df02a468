"""The block's datasheet page, docs/lolatch_datasheet.md, and its plots in docs/plots/ (issue 6).

Every number on the page comes from a results file or from a simulation this module runs:
- the spec table: spec/lolatch_spec.yaml judged by `lolatch.check.evaluate` against
  build/results/ff.json (schematic, `make check`) and build/results/pex.json (the same benches on the
  extracted netlists, `lolatch check --post-layout`), side by side; rows FF10/B6 from the layout report,
  row B7 from `lolatch.postlayout.pex_figures` (its clk_l -> q pair as `lolatch check --post-layout`
  measured it, kept in pex.json's _meta);
- plots: divide-by-two waveforms of DFFA (one transient, run here), the long Monte Carlo's histogram
  (build/mc/slow-seed1000/), the skew windows (ff.json), the layout (KLayout, data/render_gds.py); the
  shmoo (docs/plots/shmoo.png, `make shmoo`) is linked with a caption from build/results/shmoo.json;
- the views section: `datasheet.render` on lib/lolatch_char.json and lef/lolatch.lef.
Run-time files (waveform vectors, caches, KLayout's scratch) go to build/datasheet/.
"""
from __future__ import annotations

import copy
import hashlib
import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import check, spec
from ..corners import CORNERS, Corner
from ..errors import LolatchError
from ..measure import T_TOL_S
from ..paths import DOCS, ROOT, build_dir
from . import CELL

PAGE = DOCS / f"{CELL}_datasheet.md"
PLOTS = DOCS / "plots"
MAX_PNG_BYTES = 150_000
DIV2_FRACTION_OF_FMAX = 0.9                    # the div-2 picture's clock, as FF7's 0.9 f_max
DIV2_SHOWN_CYCLES = 4
FIX_SCHEMATIC = "run `make check` (or `make signoff`, which also writes the post-layout results)"
FIX_POST = "`make signoff` (lolatch check --post-layout)"
RENDER_SCRIPT = Path(__file__).resolve().parents[1] / "data" / "render_gds.py"
LAYOUT_ROWS = ("layout",)
POST_BENCHES = spec.SIMULATED + ("layout", "pex")


def work_dir() -> Path:
    """build/datasheet: waveform vectors, caches, KLayout scratch (ignored)."""
    p = build_dir() / "datasheet"
    p.mkdir(parents=True, exist_ok=True)
    return p


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# ----------------------------------------------------------------------------------- results
@dataclass
class Results:
    """The schematic results (always) and the post-layout results (None: not run)."""
    sch: dict
    sch_path: Path
    post: dict | None
    post_path: Path


def _read_json(path: Path, fix: str) -> dict:
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise LolatchError(f"{_rel(path)} is not valid JSON ({e}): {fix}") from None
    if not isinstance(d, dict):
        raise LolatchError(f"{_rel(path)} is not a results mapping: {fix}")
    return d


def load_results(folder: Path | None = None) -> Results:
    """ff.json (required: a LolatchError naming `make check` if missing) and pex.json (optional)."""
    folder = Path(folder) if folder else build_dir() / "results"
    sch_p, post_p = folder / "ff.json", folder / "pex.json"
    if not sch_p.is_file():
        raise LolatchError(f"no schematic results {_rel(sch_p)}: {FIX_SCHEMATIC}")
    sch = _read_json(sch_p, FIX_SCHEMATIC)
    post = _read_json(post_p, f"re-run {FIX_POST}") if post_p.is_file() else None
    if not result_corners(sch):
        raise LolatchError(f"{_rel(sch_p)} holds no corner: {FIX_SCHEMATIC}")
    return Results(sch, sch_p, post, post_p)


def result_corners(res: dict | None) -> list[str]:
    """The corners a results file holds, in the order of lolatch.corners."""
    return [c for c in CORNERS if res and c in res]


def corner_of(res: dict, name: str) -> Corner:
    """The corner as the results file recorded it (`_corner`), else lolatch.corners' definition."""
    c = CORNERS[name]
    rec = res.get(name, {}).get("_corner", {})
    if rec:
        return Corner(name, rec.get("mos", c.mos), float(rec.get("temp_c", c.temp_c)), float(rec.get("vdd_v", c.vdd_v)))
    return c


def meta_text(res: dict) -> str:
    m = res.get("_meta", {})
    run = f"{m['runtime_s']:.0f} s on {m.get('jobs')} jobs" if isinstance(m.get("runtime_s"), (int, float)) else "time not recorded"
    return f"{m.get('form', '?')} form, {m.get('date', 'date not recorded')}, {run}"


# -------------------------------------------------------------------------------- spec table
@dataclass
class Cell:
    """One measured column of a line: value text and status (PASS FAIL REPORT MISSING NOT-RUN N/A)."""
    text: str
    status: str


@dataclass
class SpecLine:
    id: str
    parameter: str
    corner: str
    figure: str
    limit: str
    brief: str
    paper: str
    sch: Cell
    post: Cell


def _cell(ln: check.Line | None, unit: str, not_run: str) -> Cell:
    if ln is None:
        return Cell(not_run, "NOT-RUN")
    if ln.status == "PENDING":
        return Cell("n/a", "N/A")
    if ln.status == "MISSING":
        return Cell("**MISSING** (not measured)", "MISSING")
    u = "" if unit in ("bool", "count") else ("x" if unit == "x" else f" {unit}")
    value = "-" if ln.measured == "-" else f"{ln.measured}{u}"
    if ln.status == "REPORT":
        return Cell(value, "REPORT")
    if ln.status == "PASS":
        return Cell(f"{value} PASS", "PASS")
    note = f" ({ln.note})" if ln.note else ""
    return Cell(f"{value} **FAIL**{note}", "FAIL")


def post_results(rows: list[spec.Row], res: Results, layout_figs: dict | None,
                 cq_pre: dict[str, float] | None, cq_post: dict[str, float] | None) -> dict | None:
    """pex.json with the layout figures (FF10, B6) and B7's figures merged in; None if not run."""
    if res.post is None:
        return None
    from .. import postlayout
    post = copy.deepcopy(res.post)
    corners = result_corners(post)
    figs = postlayout.pex_figures(rows, res.sch, res.post, corners, cq_pre or {}, cq_post or {})
    if cq_pre is None or cq_post is None:      # not simulated: MISSING on the page, not a FAIL
        for d in figs.values():
            d["pex"]["figures"].pop("clk_to_q_degradation", None)
    postlayout.merge(post, figs)
    if layout_figs:
        postlayout.merge(post, layout_figs)
    return post


def spec_lines(rows: list[spec.Row], res: Results, layout_figs: dict | None = None,
               cq_pre: dict[str, float] | None = None, cq_post: dict[str, float] | None = None) -> list[SpecLine]:
    """Every (row, corner, figure) at the corners of either file: schematic and post-layout cells."""
    sch_c, post_c = result_corners(res.sch), result_corners(res.post)
    union = [c for c in CORNERS if c in sch_c or c in post_c]
    sch = {(x.id, x.corner, x.figure): x for x in check.evaluate(rows, res.sch, sch_c, spec.SIMULATED)}
    post_res = post_results(rows, res, layout_figs, cq_pre, cq_post)
    post: dict = {}
    if post_res is not None:
        benches = POST_BENCHES if layout_figs else tuple(b for b in POST_BENCHES if b not in LAYOUT_ROWS)
        post = {(x.id, x.corner, x.figure): x for x in check.evaluate(rows, post_res, post_c, benches)}
    if layout_figs:   # the layout rows do not need the post-layout run
        lay_rows = [r for r in rows if r.bench in LAYOUT_ROWS]
        lay_res = copy.deepcopy(layout_figs)
        post.update({(x.id, x.corner, x.figure): x for x in
                     check.evaluate(lay_rows, lay_res, list(lay_res), LAYOUT_ROWS)})
    units = {(r.id, l.figure): r.unit_of(l) for r in rows for l in r.limits}
    params = {r.id: r.parameter for r in rows}
    out = []
    for ln in check.evaluate(rows, None, union, spec.BUILT):
        key = (ln.id, ln.corner, ln.figure)
        unit = units[(ln.id, ln.figure)]
        not_run = f"not run ({FIX_POST})" if res.post is None else "not run at this corner"
        out.append(SpecLine(ln.id, params[ln.id], ln.corner, ln.figure, ln.limit, ln.brief, ln.paper,
                            _cell(sch.get(key), unit, "not run at this corner"), _cell(post.get(key), unit, not_run)))
    return out


def _md(s: str) -> str:
    return s.replace("|", "\\|")


def render_spec_table(lines: list[SpecLine]) -> str:
    o = ["| row | parameter | corner | figure | limit | brief | paper | schematic | post-layout |",
         "|---|---|---|---|---|---|---|---|---|"]
    last = None
    for x in lines:
        first = x.id != last
        last = x.id
        o.append(f"| {x.id if first else ''} | {_md(x.parameter) if first else ''} | {x.corner} | `{x.figure}` | "
                 f"{_md(x.limit)} | {_md(x.brief)} | {_md(x.paper) if first else ''} | {_md(x.sch.text)} | "
                 f"{_md(x.post.text)} |")
    return "\n".join(o)


def _failing(lines: list[SpecLine], col: str) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for x in lines:
        if getattr(x, col).status in ("FAIL", "MISSING"):
            out.setdefault(x.id, [])
            if x.corner not in out[x.id]:
                out[x.id].append(x.corner)
    return out


def status_text(lines: list[SpecLine], res: Results) -> str:
    """The page's status, worded from the table (nothing typed in)."""
    sch_c, post_c = result_corners(res.sch), result_corners(res.post)
    judged = [x for x in lines if x.sch.status in ("PASS", "FAIL", "MISSING")]
    bad = _failing(lines, "sch")
    s = (f"On the schematic ({len(sch_c)} corners: {', '.join(sch_c)}; {meta_text(res.sch)}) "
         + ("every row passes" if not bad and judged else
            "rows fail: " + "; ".join(f"{k} ({', '.join(v)})" for k, v in bad.items()))
         + f" ({sum(x.sch.status == 'PASS' for x in judged)} of {len(judged)} judged figures).")
    if res.post is None:
        return s + f" Post-layout: not run ({FIX_POST})."
    pbad = _failing(lines, "post")
    pjudged = [x for x in lines if x.post.status in ("PASS", "FAIL", "MISSING")]
    s += (f" On the extracted netlists ({len(post_c)} corners: {', '.join(post_c)}; {meta_text(res.post)}) "
          + ("every row passes." if not pbad and pjudged else
             "these rows fail: " + "; ".join(f"{k} ({', '.join(v)})" for k, v in pbad.items())
             + f" ({len(pjudged) - sum(x.post.status == 'PASS' for x in pjudged)} of {len(pjudged)} judged "
               "figures)."))
    if pbad or bad:
        s += " The block is **not signed off**."
    return s


# ------------------------------------------------------------------------------ B7's clk_l -> q
def b7_clk_to_q_s(res: Results, log=print) -> tuple[dict, dict] | None:
    """clk_l -> q before and after layout at the post-layout run's corners, as `lolatch check
    --post-layout` measured them (pex.json's _meta); None if that run did not keep them."""
    pair = res.post.get("_meta", {}).get("clk_to_q_s") if res.post else None
    if not pair:
        log(f"lolatch datasheet: B7 clk_l -> q not in {_rel(res.post_path)}: "
            f"re-run `lolatch check --post-layout` (or `make signoff`)")
        return None
    return pair["schematic"], pair["extracted"]


# ------------------------------------------------------------------------------------- plots
def _plt():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise LolatchError("matplotlib is missing: `make venv` installs it") from None
    return plt


def save_png(fig, path: Path, dpi: int = 100) -> Path:
    """Save and close; lower the resolution until the file is under MAX_PNG_BYTES."""
    plt = _plt()
    path.parent.mkdir(parents=True, exist_ok=True)
    for d in (dpi, 80, 64, 50):
        fig.savefig(path, dpi=d)
        if path.stat().st_size < MAX_PNG_BYTES:
            break
    plt.close(fig)
    return path


def plot_skew_window(sch: dict, path: Path, post: dict | None = None, req_s: float | None = None) -> Path:
    """Each flip-flop's skew window per corner (clkb early -t_skl .. clkb late +t_skr, at f_max and at
    0.9 f_max), FF7's requirement, and the block's generated clk/clkb skew (LS5)."""
    plt = _plt()
    req_ps = (req_s if req_s is not None else limit_and_brief_s(spec.load(), "dffa.t_skr_09_s", "typical")[0]) * 1e12
    corners = result_corners(sch)
    ffs = [f for f in ("dffa", "dffb") if any(f in sch[c] for c in corners)]
    labels, fig = [], plt.figure(figsize=(9.0, 0.42 * len(corners) * len(ffs) + 1.6))
    ax = fig.add_subplot(111)
    y, marked = 0, set()
    for ff in ffs:
        for c in corners:
            f = sch[c].get(ff, {}).get("figures", {})
            ok = all(isinstance(f.get(k), (int, float)) for k in ("t_skl_09_s", "t_skr_09_s", "t_skl_fmax_s", "t_skr_fmax_s"))
            if ok:
                ax.barh(y, (f["t_skr_09_s"] + f["t_skl_09_s"]) * 1e12, left=-f["t_skl_09_s"] * 1e12, height=0.6,
                        color="tab:blue", alpha=0.35, label=None if "win" in marked else "window at 0.9 f_max")
                ax.barh(y, (f["t_skr_fmax_s"] + f["t_skl_fmax_s"]) * 1e12, left=-f["t_skl_fmax_s"] * 1e12,
                        height=0.3, color="tab:blue", label=None if "win" in marked else "window at f_max")
                marked.add("win")
            else:
                ax.text(0, y, "not measured", ha="center", va="center", fontsize=8, color="tab:red")
            if ff == "dffa":   # the block's flip-flop: its generated skew at each clock edge
                sk = block_skews_s(sch, c)
                if sk:
                    ax.plot([v * 1e12 for v in sk], [y] * len(sk), "kD-", ms=5, lw=1,
                            label=None if "sch" in marked else "block clk/clkb skew, each edge (LS5)")
                    marked.add("sch")
                pk = block_skews_s(post, c) if post else []
                if pk:
                    ax.plot([v * 1e12 for v in pk], [y + 0.22] * len(pk), "rD-", mfc="none", ms=6, lw=1,
                            label=None if "post" in marked else "block skew, post-layout")
                    marked.add("post")
            labels.append(f"{ff.upper()} {c}")
            y += 1
    for s in (-1, 1):
        ax.axvline(s * req_ps, color="tab:red", ls="--", lw=1, label=f"FF7: ±{req_ps:g} ps" if s == 1 else None)
    ax.axvline(0, color="grey", lw=0.5)
    ax.set_yticks(range(len(labels)))
    ax.set_yticklabels(labels, fontsize=8)
    ax.invert_yaxis()
    ax.set_xlabel("clkb skew (ps): < 0 clkb early (t_skl), > 0 clkb late (t_skr)")
    ax.set_title("Skew window of the divide-by-two bench (divide-by-two holds inside the bar)", fontsize=9)
    ax.grid(axis="x", alpha=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    return save_png(fig, path)


def block_skews_s(res: dict, corner: str) -> list[float]:
    """The block's signed clk/clkb skews (> 0: clkb late) at the rising and falling clock edge of each
    run of LS5's bench (the `_block` record of a results file); else +-|block.clk_skew_s|; else []."""
    runs = res.get(corner, {}).get("_block", {}).get("direct", [])
    vals = [o[k] for (fig, _), o in runs if fig == "block.clk_skew_s" for k in ("s_r", "s_f")
            if isinstance(o.get(k), (int, float))]
    if vals:
        return [min(vals), max(vals)]
    sk = res.get(corner, {}).get("block", {}).get("figures", {}).get("clk_skew_s")
    return [-abs(sk), abs(sk)] if isinstance(sk, (int, float)) else []


def limit_and_brief_s(rows: list[spec.Row], figure: str, corner: str) -> tuple[float, float | None]:
    """(limit, brief's figure or None) of a max/min limit, in SI units."""
    for r in rows:
        for l in r.limits:
            if l.figure == figure and l.corner in (corner, "all"):
                u = spec.UNITS[r.unit_of(l)]
                v = l.max if l.max is not None else l.min
                if v is not None:
                    return v * u, (l.brief * u if l.brief is not None and l.brief != v else None)
    raise LolatchError(f"the spec table has no limit for {figure} at {corner}")


@dataclass
class McData:
    samples: list[dict]
    meta: dict
    complete: bool
    summary: dict
    limit_s: float
    brief_s: float | None = None      # the brief's figure where the limit is tighter than it


def load_mc(folder: Path, limit_s: float, brief_s: float | None = None) -> McData | None:
    """The Monte Carlo run folder (samples.jsonl, meta.json, summary.json when complete); None if absent."""
    from ..block import mc_summary
    store, mfile = folder / "samples.jsonl", folder / "meta.json"
    if not store.is_file() or not mfile.is_file():
        return None
    samples = []
    for line in store.read_text().splitlines():
        if line.strip():
            try:
                samples.append(json.loads(line))
            except json.JSONDecodeError:   # a line being written right now
                continue
    if not samples:
        return None
    meta = json.loads(mfile.read_text())
    sfile = folder / "summary.json"
    complete = sfile.is_file()
    summ = json.loads(sfile.read_text()) if complete else mc_summary(sorted(samples, key=lambda s: s["i"]), limit_s)
    if complete and summ.get("samples") != len(samples):
        complete = False                    # resumed for more samples since the summary was written
        summ = mc_summary(sorted(samples, key=lambda s: s["i"]), limit_s)
    return McData(samples, meta, complete, summ, limit_s, brief_s)


def plot_mc_hist(mc: McData, path: Path) -> Path:
    plt = _plt()
    t_ps = np.array([s["clk_to_q_s"] for s in mc.samples]) * 1e12
    fig = plt.figure(figsize=(6.4, 3.4))
    ax = fig.add_subplot(111)
    ax.hist(t_ps, bins=40, color="tab:blue", alpha=0.8)
    ax.axvline(mc.limit_s * 1e12, color="tab:red", ls="--", label=f"B3 limit {mc.limit_s * 1e12:g} ps")
    if mc.brief_s is not None:
        ax.axvline(mc.brief_s * 1e12, color="tab:orange", ls=":", label=f"brief's {mc.brief_s * 1e12:g} ps")
    ax.axvline(float(np.mean(t_ps)), color="k", lw=1, label=f"mean {np.mean(t_ps):.1f} ps")
    ax.set_xlabel("clk_l -> q (ps)")
    ax.set_ylabel("samples")
    m = mc.meta
    view = m.get("view", "schematic") + (f", RC {m['rc_style']}" if m.get("rc_style") else "")
    ax.set_title(f"Monte Carlo ({view}) {m.get('mos')}, {m.get('temp_c'):g} °C, VDD {m.get('vdd_v'):g} V, VDDL "
                 f"{m.get('vddl_v'):g} V: {len(t_ps)} samples{'' if mc.complete else ' (partial)'}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    return save_png(fig, path)


def div2_wave(ff_name: str, c: Corner, freq_hz: float, cycles: int = 10) -> tuple[dict, object]:
    """One divide-by-two transient (the paper's Fig. 7 bench): vectors t, clk, clkb, d, q and the
    bench's verdict; the vectors are kept in build/datasheet/ (and reused while the deck is the same)."""
    from .. import benches, measure, ngspice
    ff = benches.flipflop(ff_name)
    b = benches.div2_deck(ff, c, freq_hz, 0.0, benches.CHAIN_STAGES, cycles)
    key = hashlib.sha256((b.deck + b.analysis).encode()).hexdigest()[:12]
    store = work_dir() / f"div2-{ff_name}-{c.name}-{key}.npz"
    if store.is_file():
        z = np.load(store)
        w = {k: z[k] for k in ("t", "clk", "clkb", "d", "q")}
    else:
        r = ngspice.run(b.deck, b.analysis, ["clk", "clkb", "d", "q"], tag=f"datasheet-div2-{ff_name}")
        w = {"t": r.t, **{k: r[k] for k in ("clk", "clkb", "d", "q")}}
        np.savez_compressed(store, **w)
    verdict = measure.evaluate_div2(w["t"], w["clk"], w["q"], w["d"], c.vdd_v, w["clkb"] if ff.two_phase else None)
    w["t0_s"], w["period_s"], w["cycles"] = b.t0_s, b.period_s, b.cycles
    return w, verdict


def plot_div2(w: dict, c: Corner, freq_hz: float, path: Path, shown_cycles: int = 4) -> Path:
    plt = _plt()
    t_end = w["t0_s"] + w["cycles"] * w["period_s"]
    t_start = t_end - shown_cycles * w["period_s"]
    m = (w["t"] >= t_start) & (w["t"] <= t_end)
    fig, axes = plt.subplots(4, 1, figsize=(6.4, 4.6), sharex=True)
    for ax, name, col in zip(axes, ("clk", "clkb", "d", "q"), ("tab:blue", "tab:cyan", "tab:orange", "tab:green")):
        ax.plot(w["t"][m] * 1e12, w[name][m], color=col, lw=1.2)
        ax.set_ylabel(f"{name} (V)", fontsize=8)
        ax.set_ylim(-0.1 * c.vdd_v, 1.15 * c.vdd_v)
        ax.axhline(c.vdd_v / 2, color="grey", lw=0.5, ls=":")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ps)")
    axes[0].set_title(f"DFFA divide-by-two at {freq_hz / 1e9:.3g} GHz, {c.name} ({c.mos}, {c.temp_c:g} °C, "
                      f"VDD {c.vdd_v:g} V)", fontsize=9)
    fig.tight_layout()
    return save_png(fig, path)


def render_layout_png(gds: Path, cell: str, path: Path, width_px: int = 1400, height_px: int = 230) -> dict:
    """The layout picture by KLayout in batch mode, with the kit's layer properties if present."""
    from ..tools import kit_root, require
    gds = Path(gds)
    if not gds.is_file():
        raise LolatchError(f"no GDS {gds}: build the layout (`.venv/bin/python -m lolatch.physical_cli layout`)")
    lyp = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    rep = work_dir() / "layout_png.json"
    rep.unlink(missing_ok=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    from ..signoff.kit import klayout_env
    env = klayout_env()
    r = subprocess.run([require("klayout"), "-zz", "-r", str(RENDER_SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
                        "-rd", f"out={path}", "-rd", f"lyp={lyp if lyp.is_file() else ''}", "-rd", f"width={width_px}",
                        "-rd", f"height={height_px}", "-rd", f"report={rep}"],
                       capture_output=True, text=True, env=env, timeout=300)
    if r.returncode != 0 or not rep.is_file():
        raise LolatchError(f"KLayout could not render {gds} (exit {r.returncode}): {r.stderr.strip()[-400:]}")
    info = json.loads(rep.read_text())
    if "error" in info:
        raise LolatchError(f"KLayout could not render {gds}: {info['error']}")
    if path.stat().st_size >= MAX_PNG_BYTES:
        raise LolatchError(f"{_rel(path)} is {path.stat().st_size} bytes (limit {MAX_PNG_BYTES}): lower width_px")
    return info


# ---------------------------------------------------------------------------------- sections
def pins_section(pins: dict[str, str], lef_pins: dict | None) -> str:
    from . import datasheet
    o = ["## Pins", "", "| pin | direction | domain | what | LEF layers |", "|---|---|---|---|---|"]
    for p, d in pins.items():
        layers = ", ".join(sorted(lef_pins[p]["shapes"])) if lef_pins and p in lef_pins else "-"
        o.append(f"| {p} | {d} | {datasheet._DOMAIN.get(p, '-')} | {datasheet._WHAT.get(p, '-')} | {layers} |")
    return "\n".join(o)


def conditions_section(res: Results) -> str:
    from .charlib import VDDL_MAX_V, VDDL_MIN_V
    names = [c for c in CORNERS if c in result_corners(res.sch) or c in result_corners(res.post)]
    cs = [corner_of(res.sch if c in res.sch else res.post, c) for c in names]
    nom = CORNERS["typical"]
    o = ["## Operating conditions", "",
         f"- VDD {nom.vdd_v:g} V nominal, {min(c.vdd_v for c in cs):g}-{max(c.vdd_v for c in cs):g} V over the corners "
         "below.",
         f"- VDDL {VDDL_MIN_V:g}-{VDDL_MAX_V:g} V (the low domain of d_l and clk_l).",
         f"- Temperature {min(c.temp_c for c in cs):g} to {max(c.temp_c for c in cs):g} °C over the corners below.",
         "", "| corner | models | temperature (°C) | VDD (V) | schematic run | post-layout run |", "|---|---|---|---|---|---|"]
    for n, c in zip(names, cs):
        o.append(f"| {n} | {c.mos} | {c.temp_c:g} | {c.vdd_v:g} | {'yes' if n in res.sch else 'no'} | "
                 f"{'yes' if res.post and n in res.post else 'no'} |")
    return "\n".join(o)


def shmoo_caption(path: Path) -> str:
    if not path.is_file():
        return "Shmoo: not run (`make shmoo`)."
    d = json.loads(path.read_text())
    parts = []
    for cn, pts in d.items():
        best: dict[float, float] = {}
        for k, ok in pts.items():
            v, f = (float(x) for x in k.split("/"))
            if ok is True:
                best[v] = max(best.get(v, 0.0), f)
        c = CORNERS.get(cn)
        head = f"{cn} ({c.mos}, {c.temp_c:g} °C, VDD {c.vdd_v:g} V)" if c else cn
        parts.append(head + ": " + ", ".join(f"VDDL {v:g} V up to {best[v] / 1e9:g} GHz" if v in best else
                                             f"VDDL {v:g} V none" for v in sorted({float(k.split('/')[0]) for k in pts})))
    return "Highest passing clock per VDDL: " + "; ".join(parts) + "."


def mc_caption(mc: McData | None, folder: Path) -> str:
    if mc is None:
        return f"Monte Carlo: no run in {_rel(folder)} (`make mc-long`)."
    s, m = mc.summary, mc.meta
    state = (f"complete run, {s['samples']} samples" if mc.complete else
             f"partial run: {len(mc.samples)} samples so far (no summary.json yet; `make mc-long` resumes it)")
    sig = s["sigma_margin"]
    view = m.get("view", "schematic") + (f" on RC {m['rc_style']}" if m.get("rc_style") else "")
    return (f"clk_l -> q of the block ({view}), {m.get('mos')}, {m.get('temp_c'):g} °C, VDD {m.get('vdd_v'):g} V, VDDL "
            f"{m.get('vddl_v'):g} V, PRBS {m.get('nbits')} bits at {m.get('freq_hz', 0) / 1e9:g} GHz, seeds from "
            f"{m.get('seed0')}: {state}; {s['failures']} failures (bit errors or clk_l -> q over "
            f"{mc.limit_s * 1e12:g} ps); mean {s['clk_to_q_mean_s'] * 1e12:.1f} ps, sigma "
            f"{s['clk_to_q_sigma_s'] * 1e12:.1f} ps, max {s['clk_to_q_max_s'] * 1e12:.1f} ps; margin "
            f"{sig:.1f} sigma to the limit; yield {s['yield'] * 100:.2f} % (95 % lower bound "
            f"{s['yield_lower95'] * 100:.2f} %)."
            + (f" {sum(x['clk_to_q_s'] > mc.brief_s for x in mc.samples)} of {len(mc.samples)} samples are over the "
               f"brief's {mc.brief_s * 1e12:g} ps." if mc.brief_s is not None else ""))


def mc_netlist_note(mc: McData | None) -> str:
    """Whether the Monte Carlo samples were simulated on today's block netlist."""
    if mc is None or "netlist_sha256" not in mc.meta:
        return ""
    from ..netlist import extracted_view, netlist_cells
    with extracted_view(None):
        now = hashlib.sha256(netlist_cells(["lolatch"]).read_bytes()).hexdigest()[:16]
    if now == mc.meta["netlist_sha256"]:
        return f" Simulated on the current block netlist ({now})."
    return (f" **Note:** the samples were simulated on block netlist {mc.meta['netlist_sha256']}, the current one "
            f"is {now}.")


def lef_summary(path: Path) -> dict | None:
    """What datasheet.render needs from the committed LEF (size, pin layers, OBS layers)."""
    from . import lef
    if not path.is_file():
        return None
    p = lef.parse(path.read_text())
    if p["size"] is None:
        return None
    w, h = p["size"]
    return {"boundary": (0.0, 0.0, w, h), "pins": {n: v["shapes"] for n, v in p["pins"].items()},
            "obs": list(p["obs"]), "parsed": p}


def views_section() -> str:
    from . import CHAR_JSON, LEF, charlib, datasheet
    from .build import symbol
    if not CHAR_JSON.is_file():
        return (f"## Views ({CELL})\n\nNot generated: {_rel(CHAR_JSON)} is missing; `make views` characterises the "
                "block and writes the Liberty, Verilog and LEF views and this section.\n")
    rec = charlib.load(CHAR_JSON)
    info = lef_summary(LEF)
    if info is not None:
        info = {k: v for k, v in info.items() if k != "parsed"}
    return datasheet.render(rec, symbol(), info, None, charlib.relpath(CHAR_JSON))


def instantiate_section(pins: dict[str, str], have_views: bool) -> str:
    line = f"x1 {' '.join(pins)} {CELL}"
    o = ["## How to instantiate", "",
         f"- **xschem**: add `xschem/` to `XSCHEM_LIBRARY_PATH` and place `xschem/{CELL}.sym` (pins "
         f"{', '.join(f'{p} ({d})' for p, d in pins.items())}); it netlists as `{line}` with the block's "
         f"subcircuit from `xschem/{CELL}.sch`.",
         f"- **Verilog**: `verilog/{CELL}.v` (behavioural, with timing), `lib/*.lib`, `lef/{CELL}.lef`; the "
         + ("instance is at the end of the views section below." if have_views else
            "views are not generated yet (`make views`).")]
    return "\n".join(o)


def layout_section(gds: Path, png: Path | None, info: dict | None, lef_info: dict | None) -> str:
    from .. import signoff
    area = signoff.area_um2(gds, CELL)
    ff_area = signoff.area_um2(gds, "lolatch_dffa")
    rep = json.loads((Path(gds).parent / "report.json").read_text())["cells"][CELL]
    x1, y1, x2, y2 = rep["bbox_um"]
    o = ["## Layout", ""]
    if png is not None:
        o += [f"![layout of {CELL}](plots/{png.name})", ""]
    o.append(f"{CELL}: {x2 - x1:.2f} x {y2 - y1:.2f} µm, {area:.2f} µm² (bounding box; DFFA {ff_area:.2f} µm²), "
             f"from `{_rel(gds)}`" + (f", KLayout with the kit's layer properties" if info and info.get("lyp") else
                                     ", KLayout default colours" if info else "") + ".")
    phys = build_dir() / "reports" / "physical.json"
    if phys.is_file():
        d = json.loads(phys.read_text())
        same = Path(d.get("layout", {}).get("gds", "")).resolve() == Path(gds).resolve()
        drc = d.get("drc", {}).get(CELL, {})
        lvs = d.get("lvs", {}).get(CELL, {})
        px = d.get("pex", {}).get(CELL, {})
        if same:
            o.append(f"Sign-off of this GDS (`build/reports/physical.json`): DRC {drc.get('count', 'not run')} errors "
                     f"(kit deck, full), LVS {'match' if lvs.get('match') else 'MISMATCH' if lvs else 'not run'}"
                     + (f", Magic R+C: {px['devices']} devices, {px['resistors']} R, {px['capacitors']} C, "
                        f"{px['c_total_f'] * 1e15:.1f} fF" if px else "") + ".")
        else:
            o.append("`build/reports/physical.json` is from another GDS: run `make physical` for this one's DRC/LVS.")
    if lef_info is not None:
        w, h = lef_info["boundary"][2], lef_info["boundary"][3]
        if abs(w * h - area) > 0.005 * area:
            o.append(f"**Note:** `lef/{CELL}.lef` ({w:g} x {h:g} µm, {w * h:.2f} µm²) is from another layout than this "
                     f"one ({area:.2f} µm²): `make views` regenerates it.")
    return "\n".join(o)


FF8_NOTE = ("**FF8, DFFB's race.** The paper's \"no race\" for the clocked-CMOS flip-flop holds from master to "
            "slave (an even number of inversions: in a both-high overlap each latch can only pull down), not around "
            "the divide-by-two loop (q -> odd chain -> d): a d that changes during the overlap is taken by the "
            "still-enabled master and passed to q when the overlap ends. The race skew is the loop delay "
            "(t_d + t_osc, about 0.75 T_min), not a fraction of the clock period, so the brief's T/4 at f_max/6 "
            "(1.5 T_min) is beyond any C2MOS flip-flop in this loop: `docs/hand_analysis.md`, section 6. In the "
            "block the generator's skew (LS5, <= 15 ps) is far below either flip-flop's race skew.")


# --------------------------------------------------------------------------------- the page
def build(out: Path = PAGE, plots: Path = PLOTS, *, results: Path | None = None, simulate: bool = True,
          layout: bool = True, log=print) -> Path:
    """Write the page and its plots. simulate=False: no ngspice (no div-2 plot, no B7 clk_l -> q);
    layout=False: no GDS (no layout rows, picture or section)."""
    rows = spec.load()
    res = load_results(results)
    from . import LEF
    from .build import symbol
    pins = symbol()
    lef_info = lef_summary(LEF)

    gds = layout_figs = None
    if layout:
        from .. import postlayout, signoff
        gds = Path(signoff.build_layout(signoff.BLOCK))
        layout_figs = postlayout.layout_figures()
    cq = b7_clk_to_q_s(res, log) if res.post is not None else None
    lines = spec_lines(rows, res, layout_figs, *(cq or (None, None)))

    plots.mkdir(parents=True, exist_ok=True)
    sk = plot_skew_window(res.sch, plots / "skew_window.png", res.post)
    from ..block import mc_folder as mc_run_folder
    mc_folder = mc_run_folder("extracted")          # the folder `make mc-long` fills
    mc = load_mc(mc_folder, *limit_and_brief_s(rows, "block.clk_to_q_vddl07_s", "slow"))
    mc_png = plot_mc_hist(mc, plots / "mc_hist.png") if mc else None

    div2_md = "Divide-by-two waveforms: not simulated (run without --no-sim)."
    if simulate:
        cn = "typical" if "typical" in res.sch else result_corners(res.sch)[0]
        c = corner_of(res.sch, cn)
        fmax = res.sch[cn].get("dffa", {}).get("figures", {}).get("f_max_hz")
        if not isinstance(fmax, (int, float)):
            raise LolatchError(f"{_rel(res.sch_path)} has no DFFA f_max at {cn}: {FIX_SCHEMATIC}")
        f = DIV2_FRACTION_OF_FMAX * fmax
        log(f"lolatch datasheet: DFFA divide-by-two at {f / 1e9:.3g} GHz, {cn} ...")
        w, verdict = div2_wave("dffa", c, f)
        p = plot_div2(w, c, f, plots / "div2.png", DIV2_SHOWN_CYCLES)
        from ..benches import CHAIN_STAGES
        div2_md = (f"![divide-by-two](plots/{p.name})\n\nDFFA on the paper's divide-by-two bench (Fig. 7: q -> "
                   f"{CHAIN_STAGES}-inverter chain -> d, ideal clk/clkb, no skew) at {DIV2_FRACTION_OF_FMAX:g} f_max = "
                   f"{f / 1e9:.3g} GHz (f_max "
                   f"{fmax / 1e9:.3g} GHz from `{_rel(res.sch_path)}`), {c.label()}; the last {DIV2_SHOWN_CYCLES} of {w['cycles']} "
                   f"cycles. Bench verdict: {'divides by two' if verdict.ok else 'FAILS: ' + verdict.reason}.")

    lay_png = lay_info = None
    if gds is not None:
        lay_png = plots / "layout.png"
        log("lolatch datasheet: layout picture (KLayout) ...")
        lay_info = render_layout_png(gds, CELL, lay_png)

    shmoo_png = plots / "shmoo.png"
    parts = [f"# {CELL} datasheet", "",
             f"Generated by `make datasheet` (`src/lolatch/views/page.py`) from `{_rel(res.sch_path)}`, "
             f"`{_rel(res.post_path)}`{'' if res.post else ' (missing)'}, `spec/lolatch_spec.yaml`, the layout "
             "and `lib/lolatch_char.json`; do not edit by hand.", "",
             f"**Status:** {status_text(lines, res)}", "",
             pins_section(pins, lef_info["parsed"]["pins"] if lef_info else None), "",
             conditions_section(res), "",
             "## Specification: schematic and post-layout", "",
             "Limit: the brief's figure, on every row (`spec/lolatch_spec.yaml`; no limit is eased; a figure not yet "
             "met is on `spec/known_failures.yaml`); brief: the brief's own words; paper: Chao & Johnston 1989 "
             "(another process, for scale only). Schematic: "
             f"`{_rel(res.sch_path)}`; post-layout: the same benches on the Magic R+C netlists "
             f"(`{_rel(res.post_path)}`); layout rows from the GDS; B7 from both.", "",
             render_spec_table(lines), "", FF8_NOTE, "",
             "## Plots", "", "### Divide-by-two (DFFA)", "", div2_md, "",
             "### Shmoo", "", f"![shmoo](plots/{shmoo_png.name})" if shmoo_png.is_file() else "", "",
             "PRBS capture at the pins over VDDL and clock (`make shmoo`). "
             + shmoo_caption(build_dir() / "results" / "shmoo.json"), "",
             "### Monte Carlo", "", f"![Monte Carlo](plots/{mc_png.name})" if mc_png else "", "",
             mc_caption(mc, mc_folder) + mc_netlist_note(mc), "",
             "### Skew window", "", f"![skew window](plots/{sk.name})", "",
             "Divide-by-two skew window of each flip-flop (clkb moved against clk until the bench fails, to "
             f"{T_TOL_S * 1e12:g} ps), at f_max and 0.9 f_max, schematic, from `{_rel(res.sch_path)}` at "
             + ", ".join(corner_of(res.sch, c).label() for c in result_corners(res.sch))
             + "; dashed: FF7's requirement; diamonds: the block's generated clk/clkb skew (LS5) at that corner"
             + (", hollow: post-layout" if res.post else "") + ".", ""]
    if gds is not None:
        parts += [layout_section(gds, lay_png, lay_info, lef_info), ""]
    else:
        parts += ["## Layout", "", "Not rendered (run without --no-layout).", ""]
    views = views_section()
    from . import CHAR_JSON
    parts += [instantiate_section(pins, CHAR_JSON.is_file()), "", views.rstrip(), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out
