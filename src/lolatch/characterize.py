"""Run the benches over corners in parallel and write one results file.

Flip-flop benches (milestone 1) and the shifter / block / Monte Carlo benches (their figures and
corners taken from the spec table) share one process pool.
Results: build/results/ff.json = {corner: {who: {"figures": {figure: value}}}, ...}; a measurement that
cannot be made is stored as {"error": message} under its figure names and fails the check.
"""
from __future__ import annotations

import json
import os
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass

from . import block, measure, spec
from .benches import CHAIN_STAGES, flipflop
from .corners import CORNERS, Corner
from .errors import LolatchError
from .paths import build_dir

OUR_FFS = ("dffa", "dffb")
REFERENCE_FF = "dfrbp_1"
# the figures `derive` gives each flip-flop (the spec's `ff` rows may name only these)
FF_FIGURES = ("f_max_hz", "t_d_s", "t_s_s", "ts_plus_td_s", "f_max_ratio_to_dfrbp", "t_setup_10pct_s",
              "t_setup_min_dq_s", "t_hold_s", "t_cq_s", "t_skr_fmax_s", "t_skl_fmax_s", "t_skr_09_s", "t_skl_09_s",
              "race_break_s", "div2_break_s", "race_period_s")
REFERENCE_FIGURES = ("f_max_hz",)


@dataclass(frozen=True)
class Form:
    """How long the benches run: 'short' for CI, 'long' for make."""
    name: str
    cycles: int          # clock cycles per divide-by-two run (4 of them settle)
    race_cycles: int
    race_grid: int       # skew points from 0 to T/2 in the race sweep
    prbs_bits: int       # PRBS7 bits per block run (function, f_max, Monte Carlo)
    mc_samples: int      # Monte Carlo samples in the check (make mc-long runs 3000)
    fmax_cycles_typical: int   # cycles of the flip-flops' f_max search at typical, where FF3 splits t_d and t_s

    def fmax_cycles(self, corner_name: str) -> int:
        """The paper's split of t_s + t_d into t_s and t_d moves with the run length (docs/hand_analysis.md,
        section 4: 12 cycles read DFFA's t_d 3-8 ps longer than 24): FF3 judges the split at typical, so
        both forms search f_max there with the sign-off's run length."""
        return self.fmax_cycles_typical if corner_name == "typical" else self.cycles


FORMS = {"short": Form("short", 12, 10, 10, 40, 30, 24), "long": Form("long", 24, 12, 20, 40, 30, 24)}
# the PRBS stream is as long in both forms: 24 bits missed the pattern that fails block v2 at 2.92 GHz (B1)
MC_SEED = 1000           # the fixed seed of the check's Monte Carlo (sample i uses MC_SEED + i)


def form(name: str) -> Form:
    try:
        return FORMS[name]
    except KeyError:
        raise LolatchError(f"unknown bench form {name!r}: use short or long") from None


def results_path(name: str = "ff") -> os.PathLike:
    return build_dir() / "results" / f"{name}.json"


# --- tasks (module-level functions so that worker processes can run them) ---------------------
def _task(kind: str, corner: Corner, ff: str, arg, fm: Form, n_stages: int):
    f = flipflop(ff) if ff else None
    t0 = time.time()
    try:
        if kind == "ring":
            out = {"t_osc_s": measure.t_osc_s(corner, n_stages)}
        elif kind == "fmax":
            r = measure.f_max_hz(f, corner, n_stages, fm.fmax_cycles(corner.name))
            out = {k: r[k] for k in ("f_max_hz", "f_fail_hz", "t_dr_s", "t_dr_max_s")}
            out["f_scan"] = [[x, ok] for x, ok in r["scan"]]
        elif kind == "setup":
            out = measure.setup_hold(f, corner, arg, n_stages)
        elif kind == "skew":
            freq, sign = arg
            out = {"skew_s": measure.skew_limit_s(f, corner, freq, sign, n_stages, fm.cycles)["skew_s"]}
        elif kind == "race":
            out = measure.race(f, corner, arg, n_stages, fm.race_cycles, fm.race_grid)
        elif kind == "direct":
            figure, k = arg
            d = block.DIRECT[figure]
            cond = d.runs(corner)[k]
            if d.template == block.PRBS:
                cond["nbits"] = fm.prbs_bits
            out = block.template.run(d.template, cond, block.VARIABLES[d.template])
        elif kind == "bfmax":
            out = block.f_max_hz(corner, arg, fm.prbs_bits)
            out["scan"] = [[x, ok] for x, ok in out["scan"]]
        elif kind in ("bsetup", "bhold"):
            vddl, bit = arg
            out = {"t_s": block.setup_hold_at_pins(corner, vddl, bit, "setup" if kind == "bsetup" else "hold")}
        elif kind == "mc":
            out = block.mc_sample(arg, MC_SEED, corner, 0.7, block.spec_limit("block.f_max_vddl07_hz", "slow"),
                                  fm.prbs_bits)
        else:
            raise ValueError(kind)
    except LolatchError as e:
        out = {"error": str(e)}
    except Exception as e:  # a bug, not a measurement: keep the trace for the report
        out = {"error": f"{type(e).__name__}: {e}", "trace": traceback.format_exc()}
    return kind, corner.name, ff, arg, out, time.time() - t0


def run(corners: list[Corner], fm: Form, jobs: int | None = None, n_stages: int = CHAIN_STAGES,
        ffs: tuple[str, ...] = OUR_FFS, reference: bool = True, blocks: bool = True, log=print,
        reference_from: dict | None = None) -> dict:
    """Characterise `ffs` (and the kit reference's f_max) at `corners`; returns the results dict.
    reference_from: results of another run at the same corners whose reference f_max is taken instead of
    simulating it again (the post-layout run: the kit's cell has no extracted view, its run is the same)."""
    jobs = jobs or int(os.environ.get("LOLATCH_JOBS", len(os.sched_getaffinity(0))))
    if reference_from is not None:
        missing = [c.name for c in corners if "fmax" not in reference_from.get(c.name, {}).get(REFERENCE_FF, {})]
        if missing:
            raise LolatchError(f"no {REFERENCE_FF} f_max at {', '.join(missing)} in the results to take it from")
        reference = False
    res: dict = {c.name: {ff: {} for ff in (*ffs, *((REFERENCE_FF,) if reference else ()))} for c in corners}
    if reference_from is not None:
        for c in corners:
            res[c.name][REFERENCE_FF] = {"fmax": reference_from[c.name][REFERENCE_FF]["fmax"]}
    races = race_corners()
    for c in corners:
        res[c.name]["_corner"] = {"mos": c.mos, "temp_c": c.temp_c, "vdd_v": c.vdd_v}
    t_start = time.time()
    by_name = {c.name: c for c in corners}
    with ProcessPoolExecutor(jobs) as ex:
        pending: set[Future] = set()

        def submit(kind, c, ff, arg=None):
            pending.add(ex.submit(_task, kind, c, ff, arg, fm, n_stages))

        for c in corners:
            submit("ring", c, "")
            for ff in ffs:
                submit("fmax", c, ff)
                submit("setup", c, ff, 1)
                submit("setup", c, ff, 0)
            if reference:
                submit("fmax", c, REFERENCE_FF)
        for kind, c, arg in block_tasks(corners, fm) if blocks else []:
            submit(kind, c, "", arg)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for fut in done:
                kind, cn, ff, arg, out, dt = fut.result()
                c = by_name[cn]
                log(f"  {cn:8s} {ff or ('chain' if kind == 'ring' else 'block'):8s} {kind:6s} {'' if arg is None else arg!s:40.40s} "
                    f"{dt:6.1f} s {'ERROR ' + out['error'][:90] if 'error' in out else ''}")
                if kind == "ring":
                    res[cn]["_chain"] = out
                elif kind == "fmax":
                    res[cn][ff]["fmax"] = out
                    if "error" not in out and ff != REFERENCE_FF:
                        fmax = out["f_max_hz"]
                        for freq, tag in ((fmax, "fmax"), (0.9 * fmax, "09")):
                            for sign in (+1, -1):
                                submit("skew", c, ff, (freq, sign))
                        if c.name in races.get(ff, ()):
                            submit("race", c, ff, fmax / 6)
                elif kind == "setup":
                    res[cn][ff][f"setup_{'rise' if arg else 'fall'}"] = out
                elif kind == "skew":
                    freq, sign = arg
                    at = "fmax" if abs(freq - res[cn][ff]["fmax"]["f_max_hz"]) < 1 else "09"
                    res[cn][ff][f"skew_{'r' if sign > 0 else 'l'}_{at}"] = out
                elif kind == "race":
                    res[cn][ff]["race"] = out
                else:
                    res[cn].setdefault("_block", {}).setdefault(kind, []).append([arg, out])
    for cn in res:
        derive(res[cn])
        if blocks:
            derive_block(res[cn], fm)
    res["_meta"] = {"form": fm.name, "jobs": jobs, "n_stages": n_stages, "runtime_s": time.time() - t_start,
                    "date": time.strftime("%Y-%m-%d %H:%M:%S")}
    return res


def race_corners() -> dict[str, set[str]]:
    """{flip-flop: the corners at which the spec limits or reports its race sweep (FF8)}: the sweep runs
    only there (DFFA's race is reported at typical alone, DFFB's limited at every corner)."""
    out: dict[str, set[str]] = {}
    for row in spec.load():
        for l in row.limits:
            ff, _, name = l.figure.partition(".")
            if name in ("race_break_s", "div2_break_s"):
                out.setdefault(ff, set()).update(CORNERS if l.corner == "all" else {l.corner})
    return out


def _err(*parts: dict) -> str | None:
    for p in parts:
        if p is None:
            return "not measured"
        if "error" in p:
            return p["error"]
    return None


def derive(rc: dict) -> None:
    """Figures of the spec from the raw measurements of one corner (in place, under 'figures')."""
    chain = rc.get("_chain")
    ref = rc.get(REFERENCE_FF, {}).get("fmax")
    for ff, r in rc.items():
        if ff.startswith("_"):
            continue
        fig: dict = {}
        fm = r.get("fmax")
        e = _err(fm)
        fig["f_max_hz"] = fm["f_max_hz"] if not e else {"error": e}
        if ff != REFERENCE_FF:
            _derive_ff(fig, r, fm, chain, ref)
        r["figures"] = fig


def _derive_ff(fig: dict, r: dict, fm: dict | None, chain: dict | None, ref: dict | None) -> None:
    e = _err(fm, chain)
    if not e:
        fig.update(measure.paper_td_ts(fm["t_dr_s"], chain["t_osc_s"], fm["f_max_hz"]))
    else:
        for k in ("t_d_s", "t_s_s", "ts_plus_td_s"):
            fig[k] = {"error": e}
    e = _err(fm, ref)
    fig["f_max_ratio_to_dfrbp"] = fm["f_max_hz"] / ref["f_max_hz"] if not e else {"error": e}
    su = [r.get("setup_rise"), r.get("setup_fall")]
    e = _err(*su)
    for k in ("t_setup_10pct_s", "t_setup_min_dq_s", "t_hold_s", "t_cq_s"):
        fig[k] = max(s[k] for s in su) if not e else {"error": e}
    for key, name in (("skew_r_fmax", "t_skr_fmax_s"), ("skew_l_fmax", "t_skl_fmax_s"),
                      ("skew_r_09", "t_skr_09_s"), ("skew_l_09", "t_skl_09_s")):
        s = r.get(key)
        e = _err(s)
        fig[name] = s["skew_s"] if not e else {"error": e}
    race = r.get("race")
    e = _err(race)
    if not e:
        for what in ("race", "div2"):
            breaks = [race[k][f"{what}_break_s"] for k in ("pos", "neg") if race[k][f"{what}_break_s"] is not None]
            fig[f"{what}_break_s"] = min(breaks) if breaks else "none"
        fig["race_period_s"] = 1.0 / race["freq_hz"]      # T of the race sweep (f_max / 6): FF8's limit is T/4
    else:
        fig["race_break_s"] = fig["div2_break_s"] = fig["race_period_s"] = {"error": e}


# ----------------------------------------------------------------------------- shifter, block, MC
def block_figures(corner: str) -> list[str]:
    """Figures the spec table asks of the shifter / block / mc benches at this corner."""
    out = []
    for row in spec.load():
        if row.bench in block.BLOCK_BENCHES:
            for l in row.limits:
                if l.corner in (corner, "all") and l.figure not in out:
                    out.append(l.figure)
    return out


def block_tasks(corners: list[Corner], fm: Form) -> list[tuple]:
    tasks = []
    for c in corners:
        for fig in block_figures(c.name):
            if fig in block.DIRECT:
                tasks += [("direct", c, (fig, k)) for k in range(len(block.DIRECT[fig].grid))]
            elif fig == "block.f_max_vddl07_hz":
                tasks.append(("bfmax", c, 0.7))
            elif fig == "block.f_max_vddl12_hz":
                tasks.append(("bfmax", c, 1.2))
            elif fig == "block.setup_s":
                tasks += [("bsetup", c, (0.7, b)) for b in (0, 1)]
            elif fig == "block.hold_s":
                tasks += [("bhold", c, (v, b)) for v in (0.7, 1.2) for b in (0, 1)]
            elif fig == "block.skew_window_margin":
                if "block.clk_skew_s" not in block_figures(c.name):
                    raise LolatchError("block.skew_window_margin needs block.clk_skew_s at the same corner")
            elif fig == "mc.failures":
                tasks += [("mc", c, i) for i in range(fm.mc_samples)]
            elif fig == "mc.sigma_margin":
                pass    # from the same samples
            else:
                raise LolatchError(f"the spec table asks for {fig}, which no bench measures")
    return tasks


def derive_block(rc: dict, fm: Form) -> None:
    """Figures of the shifter, block and mc rows of one corner from their raw runs (in place)."""
    raw = rc.get("_block", {})
    figs: dict[str, dict] = {"shifter": {}, "block": {}, "mc": {}}

    def put(figure, value):
        who, name = figure.split(".", 1)
        figs[who][name] = value

    direct: dict[str, list] = {}
    for (figure, k), out in raw.get("direct", []):
        direct.setdefault(figure, []).append((k, out))
    for figure, runs in direct.items():
        d = block.DIRECT[figure]
        e = next((o["error"] for _, o in runs if "error" in o), None)
        if e or len(runs) != len(d.grid):
            put(figure, {"error": e or f"{len(runs)} of {len(d.grid)} runs"})
            continue
        put(figure, block.reduce_direct(d, [o[d.variable] for _, o in sorted(runs, key=lambda r: r[0])]))
        if figure == "block.clk_skew_s":
            # skew direction at each edge against the flip-flop's window at 0.9 f_max (FF7)
            s_late = max([0.0] + [o[k] for _, o in runs for k in ("s_r", "s_f") if o[k] > 0])
            s_early = max([0.0] + [-o[k] for _, o in runs for k in ("s_r", "s_f") if o[k] < 0])
            ff = rc.get("dffa", {}).get("figures", {})
            win_r, win_l = ff.get("t_skr_09_s"), ff.get("t_skl_09_s")
            if isinstance(win_r, float) and isinstance(win_l, float):
                put("block.skew_window_margin", min(win_r / max(s_late, 1e-15), win_l / max(s_early, 1e-15)))
            else:
                put("block.skew_window_margin", {"error": "the flip-flop's skew window was not measured here"})
    for vddl, out in raw.get("bfmax", []):
        put("block.f_max_vddl07_hz" if vddl == 0.7 else "block.f_max_vddl12_hz",
            {"error": out["error"]} if "error" in out else out["f_max_hz"])
    for kind, figure in (("bsetup", "block.setup_s"), ("bhold", "block.hold_s")):
        runs = raw.get(kind, [])
        if runs:
            e = next((o["error"] for _, o in runs if "error" in o), None)
            put(figure, {"error": e} if e else max(o["t_s"] for _, o in runs))
    samples = [o for _, o in raw.get("mc", [])]
    if samples:
        e = next((o["error"] for o in samples if "error" in o), None)
        if e:
            put("mc.failures", {"error": e})
            put("mc.sigma_margin", {"error": e})
        else:
            summ = block.mc_summary(sorted(samples, key=lambda s: s["i"]),
                                    block.spec_limit("block.clk_to_q_vddl07_s", "slow"))
            figs["mc"]["summary"] = summ
            put("mc.failures", summ["failures"])
            put("mc.sigma_margin", summ["sigma_margin"])
    for who, f in figs.items():
        if f:
            rc[who] = {"figures": {k: v for k, v in f.items() if k != "summary"}, **({"summary": f["summary"]} if "summary" in f else {})}


def write(res: dict, name: str = "ff") -> None:
    p = results_path(name)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(res, indent=1))


def load(name: str = "ff") -> dict:
    p = results_path(name)
    if not p.is_file():
        raise LolatchError(f"no results in {p}: run `make check` (it runs the benches first)"
                           + (" with --post-layout" if name == "pex" else ""))
    return json.loads(p.read_text())
