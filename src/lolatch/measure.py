"""Chao & Johnston's analysis as measurements on the benches (times in s, frequencies in Hz).

Pure evaluators (evaluate_div2, evaluate_capture) work on waveforms and are unit-tested on recorded
cases; the measurement functions build a deck, run ngspice and call them.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import benches, ngspice
from .benches import CHAIN_STAGES, FlipFlop
from .corners import Corner
from .errors import MeasurementError
from .search import bisect_boundary, geometric_grid, golden_min, monotonic_boundary
from .waveform import crossings_s, first_crossing_s, logic_levels, period_s, value_at

SETTLE_CYCLES = 4          # clock cycles before divide-by-two is judged
SAMPLE_GUARD_S = 1e-12     # q is sampled this long before each rising clk edge
PUSH_OUT = 0.10            # setup/hold criterion: clk->q pushed out by 10 %
F_SCAN_LO_HZ, F_SCAN_HI_HZ, F_SCAN_RATIO = 1e9, 20e9, 1.5
F_REL_TOL = 1e-3           # f_max resolution (0.1 %)
T_TOL_S = 0.1e-12          # setup / hold / skew resolution


# ----------------------------------------------------------------------------- divide-by-two
@dataclass
class Div2Result:
    ok: bool
    reason: str
    race: bool = False
    t_dr_s: list[float] = field(default_factory=list)   # cycle start (clk edge) -> d crossing, per checked cycle


def evaluate_div2(t, clk, q, d, vdd_v: float, clkb=None, settle: int = SETTLE_CYCLES,
                  min_checked: int = 4) -> Div2Result:
    """Does q divide clk by two on every cycle after `settle` rising edges?

    q is sampled just before the first clock transition of each cycle (the rising clk edge, or the
    falling clkb edge when clkb leads): every sample must be a logic level (< 20 % or > 80 % of VDD)
    and consecutive samples must differ. A race (d reaching q within one phase) shows as q crossing
    mid-swing more than once within one cycle (an early transfer while both clocks are low is not a
    race: it falls in the next cycle).
    """
    edges = crossings_s(t, clk, vdd_v / 2, "rise")
    if edges.size < settle + min_checked:
        raise MeasurementError(f"divide-by-two run too short: {edges.size} clk edges for {settle} settling "
                               f"+ {min_checked} checked")
    # each cycle starts at its first clock transition: the rising clk edge, or clkb's fall if earlier
    starts = edges.copy()
    if clkb is not None:
        clkb_fall = crossings_s(t, clkb, vdd_v / 2, "fall")
        half = 0.5 * float(np.median(np.diff(edges)))
        for i, e in enumerate(edges):
            lead = clkb_fall[(clkb_fall < e) & (clkb_fall > e - half)]
            if lead.size:
                starts[i] = lead[-1]
    sample_at = starts[settle:] - SAMPLE_GUARD_S
    lv = logic_levels(value_at(t, q, sample_at), vdd_v)
    q_cross = crossings_s(t, q, vdd_v / 2, "both")
    race = False
    for a, b in zip(starts[settle - 1:-1], starts[settle:]):
        if np.count_nonzero((q_cross >= a - SAMPLE_GUARD_S) & (q_cross < b - SAMPLE_GUARD_S)) > 1:
            race = True
            break
    if race:
        return Div2Result(False, "q toggled twice within one clock cycle (race)", True)
    bad = np.nonzero(lv < 0)[0]
    if bad.size:
        k = int(bad[0])
        v = float(value_at(t, q, sample_at[k]))
        return Div2Result(False, f"q = {v:.3f} V (no logic level) before edge {settle + k}")
    same = np.nonzero(lv[1:] == lv[:-1])[0]
    if same.size:
        return Div2Result(False, f"q did not toggle at edge {settle + int(same[0])}")
    d_cross = crossings_s(t, d, vdd_v / 2, "both")
    t_dr = []
    cycle = starts[settle:]
    for a, b in zip(cycle[:-1], cycle[1:]):
        c = d_cross[(d_cross > a) & (d_cross < b)]
        if c.size == 0:
            return Div2Result(False, f"d did not switch in the cycle from {a * 1e12:.1f} to {b * 1e12:.1f} ps")
        t_dr.append(float(c[0] - a))
    return Div2Result(True, "ok", False, t_dr)


def div2(ff: FlipFlop, corner: Corner, freq_hz: float, skew_s: float = 0.0,
         n_stages: int = CHAIN_STAGES, cycles: int = 16) -> Div2Result:
    b = benches.div2_deck(ff, corner, freq_hz, skew_s, n_stages, cycles)
    w = ngspice.run(b.deck, b.analysis, ["clk", "clkb", "q", "d"], tag=f"div2-{ff.name}-{corner.name}")
    clkb = w["clkb"] if ff.two_phase else None
    return evaluate_div2(w.t, w["clk"], w["q"], w["d"], corner.vdd_v, clkb)


def f_max_hz(ff: FlipFlop, corner: Corner, n_stages: int = CHAIN_STAGES, cycles: int = 16,
             rel_tol: float = F_REL_TOL) -> dict:
    """Highest clock at which divide-by-two holds: coarse geometric scan, then bisection.

    A scan that fails and then passes again raises NonMonotonicError.
    """
    grid = geometric_grid(F_SCAN_LO_HZ, F_SCAN_HI_HZ, F_SCAN_RATIO)
    points = [(f, div2(ff, corner, f, 0.0, n_stages, cycles).ok) for f in grid]
    f_pass, f_fail = monotonic_boundary(points, f"divide-by-two of {ff.name} at {corner.name}")
    f_pass, f_fail, steps = bisect_boundary(
        lambda f: div2(ff, corner, f, 0.0, n_stages, cycles).ok, f_pass, f_fail, rel_tol, relative=True)
    at = div2(ff, corner, f_pass, 0.0, n_stages, cycles)
    if not at.ok:
        raise MeasurementError(f"{ff.name} at {corner.name}: f_max {f_pass / 1e9:.4f} GHz failed on re-run")
    return {"f_max_hz": f_pass, "f_fail_hz": f_fail, "scan": points, "bisect_steps": steps,
            "t_dr_s": float(np.mean(at.t_dr_s)), "t_dr_max_s": float(np.max(at.t_dr_s))}


# ----------------------------------------------------------------------------- ring oscillator
def t_osc_s(corner: Corner, n_stages: int = CHAIN_STAGES) -> float:
    """Half the period of a ring of the chain's inverters: the chain delay t_osc of the paper."""
    deck, analysis = benches.ring_deck(corner, n_stages)
    w = ngspice.run(deck, analysis, ["r0"], tag=f"ring-{corner.name}")
    return period_s(w.t, w["r0"], corner.vdd_v / 2, skip=3) / 2


def paper_td_ts(t_dr_s: float, t_osc: float, f_max: float) -> dict:
    """Eqs. 14-15: t_d = t_dr - t_osc, t_s = T_min - t_dr."""
    t_d = t_dr_s - t_osc
    t_s = 1.0 / f_max - t_dr_s
    return {"t_d_s": t_d, "t_s_s": t_s, "ts_plus_td_s": t_d + t_s}


# ----------------------------------------------------------------------------- skew
def skew_limit_s(ff: FlipFlop, corner: Corner, freq_hz: float, sign: int, n_stages: int = CHAIN_STAGES,
                 cycles: int = 16) -> dict:
    """Largest |skew| of clkb against clk (sign +1: clkb late, clk leading = t_skr; -1: t_skl)
    for which divide-by-two still holds at freq_hz."""
    half = 0.5 / freq_hz
    grid = [0.0] + [s * 1e-12 for s in (1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024) if s * 1e-12 < half]
    points = [(s, div2(ff, corner, freq_hz, sign * s, n_stages, cycles).ok) for s in grid]
    if not points[-1][1]:
        s_pass, s_fail = monotonic_boundary(points, f"skew {'+' if sign > 0 else '-'} of {ff.name} at {corner.name}")
        s_pass, s_fail, _ = bisect_boundary(
            lambda s: div2(ff, corner, freq_hz, sign * s, n_stages, cycles).ok, s_pass, s_fail, T_TOL_S)
    else:
        monotonic_boundary(points + [(half, False)], "skew")   # all pass: still checks ordering
        s_pass = points[-1][0]
    return {"skew_s": s_pass, "scan": points}


def race(ff: FlipFlop, corner: Corner, freq_hz: float, n_stages: int = CHAIN_STAGES, cycles: int = 10,
         n_grid: int = 10, tol_s: float = 1e-12) -> dict:
    """Sweep clkb skew at freq_hz from 0 to T/2 in both directions.

    race_break: the first |skew| at which d reaches q within one phase (q toggles twice in a cycle);
    div2_break: the first |skew| at which divide-by-two fails for any reason (with the reason).
    Both are bisected to tol_s between grid points; the whole grid is run, so a race that appears
    only after divide-by-two has failed for another reason is still seen.
    """
    per = 1.0 / freq_hz
    out = {"freq_hz": freq_hz, "quarter_s": per / 4}
    for sign, key in ((+1, "pos"), (-1, "neg")):
        grid = [per / 2 * k / n_grid for k in range(n_grid)]   # 0 .. T/2 (excluded)
        runs = [(s, div2(ff, corner, freq_hz, sign * s, n_stages, cycles)) for s in grid]
        res = {}
        for what, bad in (("race", lambda r: r.race), ("div2", lambda r: not r.ok)):
            k = next((i for i, (_, r) in enumerate(runs) if bad(r)), None)
            if k is None:
                res[f"{what}_break_s"] = None
                continue
            if k == 0:
                raise MeasurementError(f"{ff.name} at {corner.name}: {what} failure at zero skew, {freq_hz / 1e9:.3f} GHz")
            _, s_fail, _ = bisect_boundary(
                lambda s: not bad(div2(ff, corner, freq_hz, sign * s, n_stages, cycles)),
                runs[k - 1][0], runs[k][0], tol_s)
            res[f"{what}_break_s"] = s_fail
            if what == "div2":
                res["div2_reason"] = div2(ff, corner, freq_hz, sign * s_fail, n_stages, cycles).reason
        out[key] = res
    return out


# ----------------------------------------------------------------------------- setup / hold
@dataclass
class Capture:
    captured: bool
    t_cq_s: float | None      # clk edge (50 %) -> q (50 %) at the edge under test
    t_data_s: float           # the d transition's 50 % crossing nearest the edge under test
    t_edge_s: float


def evaluate_capture(t, clk, d, q, vdd_v: float, d_final: int, hold: bool) -> Capture:
    """Read a capture bench: q before edge 2 must be the old value; did edge 2 capture d_final?"""
    edges = crossings_s(t, clk, vdd_v / 2, "rise")
    if edges.size < 2:
        raise MeasurementError(f"capture bench: {edges.size} clk edges, need 2")
    e2 = float(edges[1])
    before = logic_levels(np.array([value_at(t, q, e2 - SAMPLE_GUARD_S)]), vdd_v)[0]
    if before != 1 - d_final:
        raise MeasurementError(f"capture bench: q before the edge under test is not {1 - d_final} (got level {before})")
    d_cross = crossings_s(t, d, vdd_v / 2, "both")
    if d_cross.size == 0:
        raise MeasurementError("capture bench: d never switched")
    # setup: the last d transition; hold: the transition back (the last one)
    t_data = float(d_cross[-1])
    edge = "rise" if d_final else "fall"
    qc = crossings_s(t, q, vdd_v / 2, edge)
    qc = qc[qc > e2]
    end = logic_levels(np.array([q[-1]]), vdd_v)[0]
    if qc.size == 0 or end != d_final:
        return Capture(False, None, t_data, e2)
    return Capture(True, float(qc[0] - e2), t_data, e2)


def capture(ff: FlipFlop, corner: Corner, d_final: int, t_change_s: float, hold: bool,
            n_stages: int = CHAIN_STAGES) -> Capture:
    b = benches.capture_deck(ff, corner, d_final, t_change_s, hold=hold, n_stages=n_stages)
    w = ngspice.run(b.deck, b.analysis, ["clk", "d", "q"], tag=f"cap-{ff.name}-{corner.name}")
    return evaluate_capture(w.t, w["clk"], w["d"], w["q"], corner.vdd_v, d_final, hold)


def setup_hold(ff: FlipFlop, corner: Corner, d_final: int, n_stages: int = CHAIN_STAGES) -> dict:
    """Direct search for one data polarity (d_final = 1: rising d).

    setup at 10 % clk->q push-out and at minimum D->Q; hold at 10 % push-out (data changing back
    after the edge); all to 0.1 ps on the source time.
    """
    b = benches.capture_deck(ff, corner, d_final, 0.0 + 1e-12, n_stages=n_stages)  # geometry only
    e2 = b.t_edge2_s
    early = e2 - 300e-12
    nom = capture(ff, corner, d_final, early, False, n_stages)
    if not nom.captured:
        raise MeasurementError(f"{ff.name} at {corner.name}: data 300 ps before the edge not captured")
    limit = (1 + PUSH_OUT) * nom.t_cq_s

    def ok_setup(tc: float) -> bool:
        c = capture(ff, corner, d_final, tc, False, n_stages)
        return c.captured and c.t_cq_s <= limit

    late = e2 + 150e-12
    if ok_setup(late):
        raise MeasurementError(f"{ff.name} at {corner.name}: data 150 ps after the edge still captured "
                               "(transparent flip-flop?)")
    x_pass, x_fail, _ = bisect_boundary(ok_setup, early, late, T_TOL_S)
    c10 = capture(ff, corner, d_final, x_pass, False, n_stages)
    setup10 = c10.t_edge_s - c10.t_data_s

    def d_to_q(tc: float) -> float:
        c = capture(ff, corner, d_final, tc, False, n_stages)
        if not c.captured:
            return 1.0   # a failed capture is worse than any delay
        return c.t_edge_s + c.t_cq_s - c.t_data_s

    x_min, dq_min = golden_min(d_to_q, x_pass - 40e-12, x_pass + 60e-12, T_TOL_S)
    cmin = capture(ff, corner, d_final, x_min, False, n_stages)
    if not cmin.captured:
        raise MeasurementError(f"{ff.name} at {corner.name}: no capture at the minimum-D->Q point")
    setup_min_dq = cmin.t_edge_s - cmin.t_data_s

    def ok_hold(tc: float) -> bool:
        c = capture(ff, corner, d_final, tc, True, n_stages)
        return c.captured and c.t_cq_s <= limit

    h_early, h_late = e2 - 200e-12, e2 + 200e-12
    if not ok_hold(h_late):
        raise MeasurementError(f"{ff.name} at {corner.name}: data held 200 ps after the edge not captured")
    if ok_hold(h_early):
        raise MeasurementError(f"{ff.name} at {corner.name}: data removed 200 ps before the edge still captured")
    h_pass, h_fail, _ = bisect_boundary(ok_hold, h_late, h_early, T_TOL_S)
    ch = capture(ff, corner, d_final, h_pass, True, n_stages)
    hold_s = ch.t_data_s - ch.t_edge_s
    return {"t_cq_s": nom.t_cq_s, "t_setup_10pct_s": setup10, "t_setup_min_dq_s": setup_min_dq,
            "t_dq_min_s": dq_min, "t_hold_s": hold_s}
