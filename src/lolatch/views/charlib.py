"""Characterisation of the block for its Liberty and Verilog views, on cace/templates/lolatch_tb_lib.sch.

Per library point (corner, VDDL):
- clk_l -> q delay (clk_l at 50 % of VDDL to q at 50 % of VDD) and q transition (20-80 % of VDD), for
  q rising and falling, over clk_l slew x q load;
- setup and hold at the pins (d_l 50 % to clk_l 50 %) at 10 % clk_l -> q push-out, as the block's B2
  rows define them, for d_l rising and falling, over clk_l slew x d_l slew, at a fixed q load;
- input pin capacitance: the charge the d_l / clk_l source delivers over its edge, divided by VDDL
  (an effective capacitance: gates plus Miller charge), worst over the slew grid;
- leakage per supply (I x V) in each of the 8 states (q, d_l, clk_l), 10 ns after the last clock event.

Slews are 20-80 % times (the kit's Liberty thresholds, slew_derate 1): a linear source ramp of 0-100 %
time tr has slew 0.6 tr. Every number is a simulation result; a run that does not give it (sentinel,
missing file, no boundary inside the search bracket) raises MeasurementError: there are no defaults.
Times in s, capacitances in F, currents in A, powers in W (converted to Liberty units by liberty.py).
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import template
from ..corners import CORNERS, Corner, corner
from ..errors import LolatchError, MeasurementError
from ..paths import ROOT, XSCHEM
from ..search import bisect_boundary
from . import CELL, views_build

TEMPLATE = "lolatch_tb_lib"
VARIABLES = ["qbit", "t_cq", "qpre", "q_tran", "qclk_r", "qclk_f", "qd", "idd", "iddl", "qend"]
SLEW_LO, SLEW_HI = 0.2, 0.8           # slew thresholds (fraction of the swing), as the kit's Liberty
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)
FREQ_HZ = 500e6                       # clk_l of the bench: 2 ns period leaves room for 0.5 ns ramps
EDGE_S = 4 / FREQ_HZ                  # source start of the clk_l edge under test
T_EARLY_S = 1.0e-9                    # data settled this long before the edge (50 % to 50 %)
PUSH_OUT = 0.10                       # setup/hold criterion: clk_l -> q at most 10 % above nominal
SETUP_BRACKET_S = (0.7e-9, -0.4e-9)   # (passing, failing) offset: d_l 50 % before clk_l 50 %
HOLD_BRACKET_S = (0.7e-9, -0.35e-9)   # (passing, failing) offset: d_l 50 % after clk_l 50 %
HINT_S = 40e-12                       # half-width of a bracket around a previous record's value
LEAK_TSTOP_S = 24e-9                  # last clock event at 6/FREQ = 12 ns; currents over 22-24 ns
VDDL_MIN_V, VDDL_MAX_V = 0.7, 1.2     # the low domain's range (spec LS1 conditions)


@dataclass(frozen=True)
class Form:
    """Which libraries and which grid: `long` for the committed views, `short` for CI."""
    name: str
    points: tuple[tuple[str, float], ...]      # (corner name, VDDL)
    slews_s: tuple[float, ...]                 # 20-80 % slews of clk_l and d_l
    loads_f: tuple[float, ...]                 # q load
    tol_s: float                               # setup/hold resolution
    constraint_load_f: float = 10e-15          # q load of the setup/hold runs


FORMS = {
    "long": Form("long", tuple((c, v) for c in ("typical", "slow", "fast") for v in (0.7, 1.2)),
                 (0.02e-9, 0.1e-9, 0.3e-9), (1e-15, 10e-15, 30e-15), 1e-12),
    # CI: one library, one slew (1-point index), two loads; every point also lies on the long grid
    "short": Form("short", (("typical", 1.2),), (0.02e-9,), (1e-15, 30e-15), 1e-12),
}
MAX_JOBS = 4                                   # ngspice jobs at most (shared machine)


def form(name: str) -> Form:
    try:
        return FORMS[name]
    except KeyError:
        raise LolatchError(f"unknown views form {name!r}: use one of {', '.join(FORMS)}") from None


def lib_name(c: Corner, vddl_v: float) -> str:
    """lolatch_<corner>_<VDD>V_<VDDL>V_<T>C, in the kit's style (sg13g2_stdcell_typ_1p20V_25C)."""
    def v(x):
        return f"{x:.2f}".replace(".", "p")
    t = f"m{-c.temp_c:g}" if c.temp_c < 0 else f"{c.temp_c:g}"
    short = {"typical": "typ"}.get(c.name, c.name)
    return f"{CELL}_{short}_{v(c.vdd_v)}V_vddl{v(vddl_v)}V_{t}C"


# ----------------------------------------------------------------------------- one run
def _conds(c: Corner, vddl: float, *, tr_clk: float, tr_d: float, cload: float, d0: int, d1: int,
           d2: int, t1: float, t2: float, clk_end: int = 0, tstop: float = 5.45 / FREQ_HZ) -> dict:
    return {"corner": c.mos, "temperature": c.temp_c, "vdd": c.vdd_v, "vddl": vddl, "freq": FREQ_HZ,
            "tr_clk": tr_clk, "tr_d": tr_d, "cload": cload, "d0": d0, "d1": d1, "d2": d2, "t1": t1, "t2": t2,
            "clk_end": clk_end, "tstop": tstop}


def _run(conds: dict, xschem_dir: Path) -> dict:
    return template.run(TEMPLATE, conds, VARIABLES, xschem_dir=xschem_dir)


def _capture(c: Corner, vddl: float, bit: int, *, slew_clk: float, slew_d: float, cload: float,
             t1: float, d2: int, t2: float, xschem_dir: Path) -> dict:
    """d_l = 1-bit, then bit at t1, then d2 at t2 (source starts); the result of the edge under test."""
    r = _run(_conds(c, vddl, tr_clk=slew_clk * RAMP_PER_SLEW, tr_d=slew_d * RAMP_PER_SLEW, cload=cload,
                    d0=1 - bit, d1=bit, d2=d2, t1=t1, t2=t2), xschem_dir)
    if r["qpre"] != 1 - bit:
        raise MeasurementError(f"{c.name} VDDL {vddl}: q before the edge under test is not the old value "
                               f"{1 - bit} (read {r['qpre']:g}; slews {slew_clk:g}/{slew_d:g} s)")
    return r


def _clk50(slew_clk: float) -> float:
    return EDGE_S + 0.5 * slew_clk * RAMP_PER_SLEW


def _t_arrive(slew_clk: float, slew_d: float, offset: float) -> float:
    """Source start of a d_l edge whose 50 % point is `offset` before clk_l's 50 % point."""
    return _clk50(slew_clk) - offset - 0.5 * slew_d * RAMP_PER_SLEW


def arc_point(c: Corner, vddl: float, bit: int, slew_clk: float, load: float, slew_d: float,
              xschem_dir: Path = XSCHEM) -> dict:
    """clk_l -> q for q going to `bit`, d_l settled T_EARLY before the edge: delay, transition, charges."""
    r = _capture(c, vddl, bit, slew_clk=slew_clk, slew_d=slew_d, cload=load,
                 t1=_t_arrive(slew_clk, slew_d, T_EARLY_S), d2=bit, t2=20e-9, xschem_dir=xschem_dir)
    period = 1 / FREQ_HZ
    if r["qbit"] != bit or not 0 < r["t_cq"] < period / 2:
        raise MeasurementError(f"{c.name} VDDL {vddl}: q did not take {bit} (q {r['qbit']:g}, clk_l->q "
                               f"{r['t_cq']:g} s; clk slew {slew_clk:g} s, load {load:g} F)")
    if not 0 < r["q_tran"] < period / 2:
        raise MeasurementError(f"{c.name} VDDL {vddl}: no q transition measured ({r['q_tran']:g} s)")
    for k in ("qclk_r", "qclk_f", "qd"):
        if r[k] == -1:
            raise MeasurementError(f"{c.name} VDDL {vddl}: charge {k} not measured")
    return {"bit": bit, "slew_clk_s": slew_clk, "load_f": load, "slew_d_s": slew_d,
            "delay_s": r["t_cq"], "transition_s": r["q_tran"],
            # source current is positive into the + terminal: the charge the source delivers is -integral
            "c_clk_rise_f": -r["qclk_r"] / vddl, "c_clk_fall_f": r["qclk_f"] / vddl,
            "c_d_f": (-r["qd"] if bit else r["qd"]) / vddl}


def constraint(c: Corner, vddl: float, kind: str, bit: int, slew_clk: float, slew_d: float, load: float,
               tol_s: float, xschem_dir: Path = XSCHEM, hint_s: float | None = None) -> dict:
    """Setup (d_l arriving at `bit`) or hold (d_l leaving `bit`) at 10 % push-out; d_l 50 % to clk_l 50 %.
    hint_s (a previous record's value at this point) narrows the first bracket to hint +- HINT_S when
    both of its ends are confirmed by simulation; otherwise the full bracket is searched."""
    nom = _capture(c, vddl, bit, slew_clk=slew_clk, slew_d=slew_d, cload=load,
                   t1=_t_arrive(slew_clk, slew_d, T_EARLY_S), d2=bit, t2=20e-9, xschem_dir=xschem_dir)
    if nom["qbit"] != bit or not 0 < nom["t_cq"] < 1e-9:
        raise MeasurementError(f"{c.name} VDDL {vddl}: data {T_EARLY_S * 1e12:.0f} ps before the edge not "
                               f"captured (q {nom['qbit']:g}, clk_l->q {nom['t_cq']:g} s)")
    limit = (1 + PUSH_OUT) * nom["t_cq"]
    runs = [1]
    seen: dict[float, bool] = {}

    def ok(offset: float) -> bool:
        if offset in seen:
            return seen[offset]
        runs[0] += 1
        if kind == "setup":
            r = _capture(c, vddl, bit, slew_clk=slew_clk, slew_d=slew_d, cload=load,
                         t1=_t_arrive(slew_clk, slew_d, offset), d2=bit, t2=20e-9, xschem_dir=xschem_dir)
        else:
            r = _capture(c, vddl, bit, slew_clk=slew_clk, slew_d=slew_d, cload=load,
                         t1=_t_arrive(slew_clk, slew_d, T_EARLY_S), d2=1 - bit,
                         t2=_t_arrive(slew_clk, slew_d, -offset), xschem_dir=xschem_dir)
        seen[offset] = r["qbit"] == bit and 0 < r["t_cq"] <= limit
        return seen[offset]

    s_pass, s_fail = SETUP_BRACKET_S if kind == "setup" else HOLD_BRACKET_S
    if hint_s is not None and s_fail + HINT_S < hint_s < s_pass - HINT_S:
        if ok(hint_s + HINT_S):
            if not ok(hint_s - HINT_S):
                s_pass, s_fail = hint_s + HINT_S, hint_s - HINT_S
            else:
                s_pass = hint_s - HINT_S          # passes lower still: search below it
        else:
            s_fail = hint_s + HINT_S              # fails above the hint: search above it
    if not ok(s_pass) or ok(s_fail):
        raise MeasurementError(f"{kind} at {c.name} VDDL {vddl} (d_l {'rising' if bit else 'falling'}, slews "
                               f"clk {slew_clk * 1e12:.0f} ps / d {slew_d * 1e12:.0f} ps): no boundary in "
                               f"[{s_fail * 1e12:.0f}, {s_pass * 1e12:.0f}] ps")
    x_pass, x_fail, _ = bisect_boundary(ok, s_pass, s_fail, tol_s)
    return {"kind": kind, "bit": bit, "slew_clk_s": slew_clk, "slew_d_s": slew_d, "load_f": load,
            "value_s": x_pass, "bracket_s": [x_pass, x_fail], "nominal_clk_to_q_s": nom["t_cq"], "runs": runs[0]}


def leakage(c: Corner, vddl: float, q: int, d: int, clk: int, xschem_dir: Path = XSCHEM) -> dict:
    """Supply currents in the static state (q, d_l, clk_l): q clocked in by 5 edges, clk_l to `clk` at
    6/FREQ, d_l to `d` half a period later; averaged over the last 2 ns of LEAK_TSTOP."""
    tr = 0.02e-9 * RAMP_PER_SLEW
    r = _run(_conds(c, vddl, tr_clk=tr, tr_d=tr, cload=1e-15, d0=q, d1=q, d2=d, t1=0.5e-9,
                    t2=6.25 / FREQ_HZ, clk_end=clk, tstop=LEAK_TSTOP_S), xschem_dir)
    if r["qend"] != q:
        raise MeasurementError(f"leakage at {c.name} VDDL {vddl}: q is {r['qend']:g} at the end, not {q} "
                               f"(state d_l {d}, clk_l {clk})")
    if r["idd"] == 1 or r["iddl"] == 1:
        raise MeasurementError(f"leakage at {c.name} VDDL {vddl}: supply current not measured")
    return {"q": q, "d": d, "clk": clk, "i_vdd_a": -r["idd"], "i_vddl_a": -r["iddl"],
            "p_vdd_w": -r["idd"] * c.vdd_v, "p_vddl_w": -r["iddl"] * vddl}


# ----------------------------------------------------------------------------- a whole characterisation
def _task(args: tuple) -> tuple:
    kind, key, cname, vddl, params, xschem_dir = args
    c = CORNERS[cname]
    t0 = time.time()
    if kind == "arc":
        out = arc_point(c, vddl, xschem_dir=Path(xschem_dir), **params)
    elif kind == "constraint":
        out = constraint(c, vddl, xschem_dir=Path(xschem_dir), **params)
    else:
        out = leakage(c, vddl, xschem_dir=Path(xschem_dir), **params)
    out["cpu_s"] = time.time() - t0
    return kind, key, out


def _hints(old: dict | None) -> dict:
    """{(lib, kind, bit, clk slew, d slew): value} of a previous record (any netlist), for warm starts."""
    if not old:
        return {}
    return {(key, c["kind"], c["bit"], c["slew_clk_s"], c["slew_d_s"]): c["value_s"]
            for key, lib in old.get("libs", {}).items() for c in lib.get("constraints", [])}


def tasks(fm: Form, xschem_dir: Path, old: dict | None = None) -> list[tuple]:
    hints = _hints(old)
    out = []
    for cname, vddl in fm.points:
        key = lib_name(corner(cname), vddl)
        for bit in (1, 0):
            for sc in fm.slews_s:
                for ld in fm.loads_f:
                    out.append(("arc", key, cname, vddl, {"bit": bit, "slew_clk": sc, "load": ld,
                                                          "slew_d": fm.slews_s[0]}, str(xschem_dir)))
            for sd in fm.slews_s[1:]:      # d_l capacitance at the other slews (the clk_l ones come with arcs)
                out.append(("arc", key, cname, vddl, {"bit": bit, "slew_clk": fm.slews_s[0],
                                                      "load": fm.loads_f[0], "slew_d": sd}, str(xschem_dir)))
        for kind in ("setup", "hold"):
            for bit in (1, 0):
                for sc in fm.slews_s:
                    for sd in fm.slews_s:
                        out.append(("constraint", key, cname, vddl,
                                    {"kind": kind, "bit": bit, "slew_clk": sc, "slew_d": sd,
                                     "load": fm.constraint_load_f, "tol_s": fm.tol_s,
                                     "hint_s": hints.get((key, kind, bit, sc, sd))}, str(xschem_dir)))
        for q in (0, 1):
            for d in (0, 1):
                for clk in (0, 1):
                    out.append(("leak", key, cname, vddl, {"q": q, "d": d, "clk": clk}, str(xschem_dir)))
    # long searches first, so the pool's tail is short
    return sorted(out, key=lambda t: {"constraint": 0, "leak": 1, "arc": 2}[t[0]])


def snapshot_xschem(dest: Path, src: Path = XSCHEM) -> Path:
    """A private copy of the cells: edits to xschem/ during a run cannot mix two circuits."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for p in src.iterdir():
        if p.is_file() and (p.suffix in (".sch", ".sym") or p.name == "xschemrc"):
            shutil.copy2(p, dest / p.name)
    return dest


def source_digest(xschem_dir: Path = XSCHEM) -> dict:
    """What the numbers depend on: the block's netlist (sizes included) and the bench template."""
    net = template.dut_netlist(xschem_dir).read_text()
    tb = (template.TEMPLATES / f"{TEMPLATE}.sch").read_text()
    return {"netlist_sha256": hashlib.sha256(net.encode()).hexdigest()[:16],
            "bench_sha256": hashlib.sha256(tb.encode()).hexdigest()[:16]}


def characterise(fm: Form, jobs: int | None = None, log=print, xschem_src: Path = XSCHEM,
                 old: dict | None = None) -> dict:
    """Run every task of the form (at most MAX_JOBS ngspice jobs) and assemble the record. `old`: a
    previous record whose setup/hold values narrow the first search brackets (results do not depend on
    it beyond the search resolution: every bracket end is simulated)."""
    jobs = max(1, min(MAX_JOBS, jobs or len(os.sched_getaffinity(0))))
    snap = snapshot_xschem(views_build() / f"xschem-{fm.name}-{os.getpid()}", xschem_src)
    digest = source_digest(snap)
    todo = tasks(fm, snap, old)
    t0 = time.time()
    log(f"lolatch views: {len(todo)} characterisation tasks ({fm.name} form, {len(fm.points)} libraries) "
        f"on {jobs} jobs")
    results: list[tuple] = []
    with ProcessPoolExecutor(jobs) as ex:
        futs = [ex.submit(_task, t) for t in todo]
        try:
            for k, f in enumerate(as_completed(futs), 1):
                results.append(f.result())
                if k % max(1, len(todo) // 10) == 0 or k == len(todo):
                    el = time.time() - t0
                    log(f"  {k}/{len(todo)} tasks ({el:.0f} s, ~{el / k * (len(todo) - k):.0f} s left)")
        except MeasurementError:
            for f in futs:
                f.cancel()
            raise
    shutil.rmtree(snap, ignore_errors=True)
    return assemble(fm, results, digest, time.time() - t0, jobs)


def assemble(fm: Form, results: list[tuple], digest: dict, runtime_s: float, jobs: int) -> dict:
    libs: dict[str, dict] = {}
    for cname, vddl in fm.points:
        c = corner(cname)
        libs[lib_name(c, vddl)] = {"corner": c.name, "mos": c.mos, "temp_c": c.temp_c, "vdd_v": c.vdd_v,
                                   "vddl_v": vddl, "arcs": [], "constraints": [], "leakage": []}
    runs = 0
    for kind, key, out in results:
        section = {"arc": "arcs", "constraint": "constraints", "leak": "leakage"}[kind]
        libs[key][section].append(out)
        runs += out.get("runs", 1)
    for lib in libs.values():       # a stable order: the record is committed
        lib["arcs"].sort(key=lambda a: (-a["bit"], a["slew_clk_s"], a["load_f"], a["slew_d_s"]))
        lib["constraints"].sort(key=lambda a: (a["kind"], -a["bit"], a["slew_clk_s"], a["slew_d_s"]))
        lib["leakage"].sort(key=lambda a: (a["q"], a["d"], a["clk"]))
        for group in ("arcs", "constraints", "leakage"):
            for a in lib[group]:
                a.pop("cpu_s", None)
    return {"cell": CELL, "form": asdict(fm), "source": digest, "bench": TEMPLATE,
            "method": {"slew_thresholds": [SLEW_LO, SLEW_HI], "delay_thresholds": [0.5, 0.5],
                       "freq_hz": FREQ_HZ, "push_out": PUSH_OUT, "t_early_s": T_EARLY_S,
                       "leak_tstop_s": LEAK_TSTOP_S, "vddl_range_v": [VDDL_MIN_V, VDDL_MAX_V]},
            "meta": {"date": time.strftime("%Y-%m-%d"), "runtime_s": round(runtime_s, 1), "jobs": jobs,
                     "runs": runs},
            "libs": libs}


def save(record: dict, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path: Path) -> dict:
    if not path.is_file():
        raise LolatchError(f"no characterisation record {path}: run `make views` (or `lolatch views char`)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise LolatchError(f"{path} is not valid JSON ({e}): regenerate it with `make views`") from None


def relpath(p: Path) -> str:
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)
