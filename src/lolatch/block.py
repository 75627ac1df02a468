"""The shifter and block rows (LS1-LS6, B1-B5) on the CACE testbench templates.

Which figure is measured at which corner comes from the spec table: every limit of a row whose bench
is `shifter`, `block` or `mc` names a figure and a corner. A figure is either a direct run of a template
over a small grid of conditions (DIRECT: the same runs the CACE datasheet describes), or a search /
a statistic around a template (f_max, setup, hold, the skew margin, Monte Carlo) done here.
Times in s, frequencies in Hz, currents in A, energies in J.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spec, template
from .corners import CORNERS, Corner
from .errors import LolatchError, MeasurementError
from .netlist import extracted_view, netlist_cells
from .paths import XSCHEM, build_dir
from .search import bisect_boundary, monotonic_boundary

TIMING = "lolatch_tb_timing"
STATIC = "lolatch_tb_static"
PRBS = "lolatch_tb_prbs"
CAPTURE = "lolatch_tb_capture"
VARIABLES = {
    TIMING: ["data_delay", "clk_path", "dcd", "skew", "clk_to_q", "energy", "errors", "s_r", "s_f"],
    STATIC: ["static_current"],
    PRBS: ["errors", "clk_to_q"],
    CAPTURE: ["qbit", "t_cq", "qpre"],
}
BLOCK_BENCHES = ("shifter", "block", "mc")
F_CLK_HZ = 500e6          # the timing rows' clock (LS4 names 500 MHz)
PUSH_OUT = 0.10           # setup/hold criterion at the pins, as for the flip-flop


def conditions(c: Corner, **extra) -> dict:
    """CACE conditions of a corner (its models, temperature and VDD) plus the run's own."""
    return {"corner": c.mos, "temperature": c.temp_c, "vdd": c.vdd_v, **extra}


@dataclass(frozen=True)
class Direct:
    """A figure read from direct template runs: the worst (max) over a grid, or 'all zero'."""
    figure: str
    template: str
    variable: str
    grid: tuple[dict, ...]
    reduce: str = "max"            # max | zero
    scale: float = 1.0             # template value * scale = the figure in SI units
    fixed: dict = field(default_factory=dict)   # conditions that override the corner's (temperature)

    def runs(self, c: Corner) -> list[dict]:
        return [conditions(c, **{**g, **self.fixed}) for g in self.grid]


def _g(**kw) -> dict:
    return kw


DIRECT = {d.figure: d for d in [
    Direct("shifter.data_delay_vddl07_s", TIMING, "data_delay", (_g(vddl=0.7, freq=F_CLK_HZ),)),
    Direct("shifter.data_delay_vddl12_s", TIMING, "data_delay", (_g(vddl=1.2, freq=F_CLK_HZ),)),
    Direct("shifter.clk_path_vddl07_s", TIMING, "clk_path", (_g(vddl=0.7, freq=F_CLK_HZ),)),
    Direct("shifter.dcd_vddl07", TIMING, "dcd", (_g(vddl=0.7, freq=F_CLK_HZ),), scale=0.01),
    Direct("block.clk_skew_s", TIMING, "skew", (_g(vddl=0.7, freq=F_CLK_HZ), _g(vddl=1.2, freq=F_CLK_HZ))),
    Direct("block.clk_to_q_vddl07_s", TIMING, "clk_to_q", (_g(vddl=0.7, freq=F_CLK_HZ),)),
    Direct("block.clk_to_q_vddl12_s", TIMING, "clk_to_q", (_g(vddl=1.2, freq=F_CLK_HZ),)),
    Direct("block.energy_per_cycle_j", TIMING, "energy", (_g(vddl=0.9, freq=1e9),), scale=1e-15),   # bench: fJ
    Direct("shifter.static_current_a", STATIC, "static_current",
           tuple(_g(vddl=v, d_state=d, clk_state=k, q_state=q) for v in (0.7, 1.2) for d in (0, 1) for k in (0, 1)
                 for q in (0, 1))),
    Direct("shifter.static_current_125c_a", STATIC, "static_current",
           tuple(_g(vddl=v, d_state=d, clk_state=k, q_state=q) for v in (0.7, 1.2) for d in (0, 1) for k in (0, 1)
                 for q in (0, 1)),
           fixed={"temperature": 125.0}),
    Direct("shifter.function_ok", PRBS, "errors",
           tuple(_g(vddl=v, temperature=t, freq=F_CLK_HZ) for v in (0.7, 0.9, 1.2) for t in (-40.0, 27.0, 125.0)),
           reduce="zero"),
]}


# figures found by a search or a statistic around a template (characterize.block_tasks runs them)
SEARCHED = ("block.f_max_vddl07_hz", "block.f_max_vddl12_hz", "block.setup_s", "block.hold_s",
            "block.skew_window_margin", "mc.failures", "mc.sigma_margin")


def reduce_direct(d: Direct, values: list[float]):
    if d.reduce == "zero":
        return all(v == 0 for v in values)
    return max(values) * d.scale


# ----------------------------------------------------------------------------- searches
def prbs_ok(c: Corner, vddl: float, freq_hz: float, nbits: int, xschem_dir: Path = XSCHEM) -> bool:
    r = template.run(PRBS, conditions(c, vddl=vddl, freq=freq_hz, nbits=nbits), VARIABLES[PRBS],
                     xschem_dir=xschem_dir)
    return r["errors"] == 0


def f_max_hz(c: Corner, vddl: float, nbits: int, rel_tol: float = 5e-3, xschem_dir: Path = XSCHEM) -> dict:
    """Highest clock at which the PRBS stream is captured without an error (scan, then bisection)."""
    grid = [0.5e9, 0.75e9, 1e9, 1.5e9, 2e9, 3e9, 4e9, 5e9, 6e9]
    pts = [(f, prbs_ok(c, vddl, f, nbits, xschem_dir)) for f in grid]
    lo, hi = monotonic_boundary(pts, f"PRBS capture at {c.name}, VDDL {vddl} V")
    lo, hi, _ = bisect_boundary(lambda f: prbs_ok(c, vddl, f, nbits, xschem_dir), lo, hi, rel_tol, relative=True)
    return {"f_max_hz": lo, "scan": pts}


def _capture(c: Corner, vddl: float, d0: int, d1: int, d2: int, t1: float, t2: float,
             xschem_dir: Path = XSCHEM) -> tuple[float, float]:
    """(q bit after the edge under test, clk_l -> q); q before that edge must hold d0, the old value."""
    r = template.run(CAPTURE, conditions(c, vddl=vddl, freq=1e9, d0=d0, d1=d1, d2=d2, t1=t1, t2=t2),
                     VARIABLES[CAPTURE], xschem_dir=xschem_dir)
    if r["qpre"] != d0:
        raise MeasurementError(f"block capture at {c.name}, VDDL {vddl}: q before the edge under test is not "
                               f"the old value {d0} (read {r['qpre']:g})")
    return r["qbit"], r["t_cq"]


def setup_hold_at_pins(c: Corner, vddl: float, bit: int, what: str, tol_s: float = 0.1e-12,
                       xschem_dir: Path = XSCHEM) -> float:
    """Setup (data bit arriving before the clk_l edge at 4 ns) or hold (data leaving after it) at the
    pins, at 10 % clk->q push-out, to tol_s. Returns the time at the passing boundary (s)."""
    edge = 4e-9          # the clk_l edge under test (source time; both sources have 20 ps edges)
    early = edge - 600e-12
    q, t_nom = _capture(c, vddl, 1 - bit, bit, bit, early, 8e-9, xschem_dir)
    if q != bit or not 0 < t_nom < 1e-9:
        raise MeasurementError(f"block at {c.name}, VDDL {vddl}: data 600 ps before the edge not captured "
                               f"(q {q:g}, clk_l->q {t_nom:g} s)")
    limit = (1 + PUSH_OUT) * t_nom
    if what == "setup":
        ok = lambda s: (lambda r: r[0] == bit and r[1] <= limit)(  # noqa: E731
            _capture(c, vddl, 1 - bit, bit, bit, edge - s, 8e-9, xschem_dir))
        s_pass, s_fail = 500e-12, -400e-12
    else:
        ok = lambda h: (lambda r: r[0] == bit and r[1] <= limit)(  # noqa: E731
            _capture(c, vddl, 1 - bit, bit, 1 - bit, early, edge + h, xschem_dir))
        s_pass, s_fail = 500e-12, -500e-12
    if not ok(s_pass) or ok(s_fail):
        raise MeasurementError(f"block {what} at {c.name}, VDDL {vddl}: no boundary in [{s_fail * 1e12:.0f}, "
                               f"{s_pass * 1e12:.0f}] ps")
    s_pass, _, _ = bisect_boundary(ok, s_pass, s_fail, tol_s)
    return s_pass


# ----------------------------------------------------------------------------- Monte Carlo
def mc_sample(i: int, seed0: int, c: Corner, vddl: float, freq_hz: float, nbits: int,
              xschem_dir: Path = XSCHEM) -> dict:
    """One mismatch sample: the PRBS stream at the B1 clock, its errors and clk_l -> q."""
    r = template.run(PRBS, {**conditions(c, vddl=vddl, freq=freq_hz, nbits=nbits),
                            "corner": c.mos + "_mismatch", "iterations": seed0 + i},
                     VARIABLES[PRBS], tag=f"mc-{i}", xschem_dir=xschem_dir)
    return {"i": i, "seed": seed0 + i, "errors": r["errors"], "clk_to_q_s": r["clk_to_q"]}


def mc_summary(samples: list[dict], t_limit_s: float) -> dict:
    """failures (errors, or clk_l -> q over its limit), yield and its 95 % lower bound, sigma margin."""
    n = len(samples)
    if n == 0:
        raise MeasurementError("Monte Carlo: no samples")
    t = np.array([s["clk_to_q_s"] for s in samples])
    fails = sum(1 for s in samples if s["errors"] != 0 or not (0 < s["clk_to_q_s"] <= t_limit_s))
    mean, sd = float(np.mean(t)), float(np.std(t, ddof=1)) if n > 1 else 0.0
    # one-sided 95 % lower bound on the yield (Clopper-Pearson; for 0 failures 0.05^(1/n))
    y = (n - fails) / n
    lower = 0.05 ** (1 / n) if fails == 0 else _cp_lower(n - fails, n)
    return {"samples": n, "failures": fails, "yield": y, "yield_lower95": lower,
            "clk_to_q_mean_s": mean, "clk_to_q_sigma_s": sd, "clk_to_q_max_s": float(np.max(t)),
            "sigma_margin": (t_limit_s - mean) / sd if sd > 0 else math.inf}


def _cp_lower(k: int, n: int, conf: float = 0.95) -> float:
    """Clopper-Pearson one-sided lower bound for k successes of n (bisection on the binomial tail)."""
    from math import comb
    def tail(p):   # P(X >= k | p)
        return sum(comb(n, j) * p**j * (1 - p) ** (n - j) for j in range(k, n + 1))
    lo, hi = 0.0, 1.0
    for _ in range(60):
        mid = (lo + hi) / 2
        if tail(mid) < 1 - conf:
            lo = mid
        else:
            hi = mid
    return lo


def spec_limit(figure: str, corner: str) -> float:
    """A limit from the spec table in SI units (one place for every limit)."""
    for row in spec.load():
        for l in row.limits:
            if l.figure == figure and l.corner in (corner, "all"):
                v = l.max if l.max is not None else l.min
                return v * spec.UNITS[row.unit_of(l)]
    raise LolatchError(f"the spec table has no limit for {figure} at {corner}")


MC_LONG_SEED = 1000      # the first seed of `make mc-long` (sample i: seed MC_LONG_SEED + i)


def mc_folder(view: str, seed: int = MC_LONG_SEED) -> Path:
    """build/mc/slow-<view>-seed<seed>: one run folder per view (the datasheet page reads the extracted one)."""
    return build_dir() / "mc" / f"slow-{view}-seed{seed}"


def mc_run(c: Corner, n: int, seed0: int, jobs: int, folder: Path, nbits: int, log=print,
           xschem_dir: Path = XSCHEM, extracted: tuple[str, Path] | None = None) -> dict:
    """n seeded samples in parallel; results appended to folder/samples.jsonl (resumable).
    extracted: (Magic RC style, folder of extracted netlists): the block simulated from its extracted
    netlist ($LOLATCH_EXTRACTED on that folder in every worker); None: from the schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    with extracted_view(extracted[1] if extracted else None):
        return _mc_run(c, n, seed0, jobs, folder, folder / "samples.jsonl", nbits, log, xschem_dir, extracted)


def _sha16(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def _mc_run(c, n, seed0, jobs, folder, store, nbits, log, xschem_dir, extracted) -> dict:
    from concurrent.futures import ProcessPoolExecutor, as_completed
    block_net = Path(extracted[1]) / "lolatch.spice" if extracted else None
    if block_net is not None and not block_net.is_file():
        raise LolatchError(f"no extracted block netlist {block_net}: run `make pex`")
    meta = {"corner": c.name, "mos": c.mos + "_mismatch", "temp_c": c.temp_c, "vdd_v": c.vdd_v,
            "vddl_v": 0.7, "freq_hz": spec_limit("block.f_max_vddl07_hz", "slow"), "seed0": seed0, "nbits": nbits,
            "view": "extracted" if extracted else "schematic",
            # samples are resumed only onto the netlist they were simulated on
            "netlist_sha256": _sha16(netlist_cells(["lolatch"], xschem_dir=xschem_dir))}
    if block_net is not None:
        meta |= {"rc_style": extracted[0], "extracted_sha256": _sha16(block_net)}
    mfile = folder / "meta.json"
    if mfile.is_file() and json.loads(mfile.read_text()) != meta:
        raise LolatchError(f"{folder} holds a Monte Carlo run with other conditions or another netlist: remove it "
                           f"or use another folder")
    mfile.write_text(json.dumps(meta, indent=1))
    done = {}
    if store.is_file():
        for line in store.read_text().splitlines():
            s = json.loads(line)
            done[s["i"]] = s
    todo = [i for i in range(n) if i not in done]
    t0 = time.time()
    if todo:
        log(f"  Monte Carlo: {len(done)} samples done, {len(todo)} to run on {jobs} jobs -> {folder}")
        with ProcessPoolExecutor(jobs) as ex, store.open("a") as fh:
            futs = [ex.submit(mc_sample, i, seed0, c, meta["vddl_v"], meta["freq_hz"], nbits, xschem_dir)
                    for i in todo]
            for k, f in enumerate(as_completed(futs), 1):
                try:
                    s = f.result()
                except MeasurementError as e:
                    raise MeasurementError(f"Monte Carlo sample failed to run: {e}") from None
                done[s["i"]] = s
                fh.write(json.dumps(s) + "\n")
                fh.flush()
                if k % max(1, len(todo) // 10) == 0 or k == len(todo):
                    el = time.time() - t0
                    log(f"  Monte Carlo {k}/{len(todo)} ({el:.0f} s, ~{el / k * (len(todo) - k):.0f} s left)")
    samples = [done[i] for i in range(n)]
    summary = mc_summary(samples, spec_limit("block.clk_to_q_vddl07_s", "slow"))
    summary.update(meta)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary
