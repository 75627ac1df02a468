"""The bounds behind the list's out-of-reach rows (docs/bounds.md), as code.

Each function derives one bound from simulations or from the sign-off run's kept lines; `lolatch bounds
--write` puts their tables into docs/bounds.md (between markers, one per section), so the doc's figures
are never typed.

- generator_levers: LS5 (clk/clkb skew, both edges, five corners, VDDL 0.7 and 1.2 V) and B2 (setup at
  slow, VDDL 0.7 V) on the schematic against the local generator's three levers (its inverter's switching
  point, the always-on gate's width, the inverter's width), each measured as a variant of the block; a
  linear model of the measured changes, searched for a point meeting both rows without growing the
  generator (the block's row is full: B6).
- device_scale: B4 (energy) against B1, B3 and B7 when every device of the block is scaled by s, from the
  sign-off's schematic and extracted figures (wiring fixed, devices scaled).
- leakage_per_drive: LS6 against the kit's lv devices: off current per unit of on current over the
  channel length (the only lever that keeps a stage's drive), at typical 27 C and fast 125 C.
"""
from __future__ import annotations

import itertools
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import block, template
from .corners import CORNERS, corner
from .errors import LolatchError
from .netlist import extracted_view
from .paths import ROOT, XSCHEM, build_dir

DOC = ROOT / "docs" / "bounds.md"
VDDLS = (0.7, 1.2)
# the generator's levers, as changes of the block's instance xgen (sizes of C11 in xschem/lolatch.sch)
LEVERS = {
    "switching point": {"win": 0.47e-6, "wip": 1.20e-6},    # the inverter's V_M up (n narrower, p wider)
    "gate 1.3x": {"wtp": 0.75e-6, "wtn": 0.39e-6},          # the always-on gate wider (clkb earlier)
    "inverter 0.8x": {"wip": 0.80e-6, "win": 0.44e-6},       # the inverter narrower (clk later)
}
GROWS = {"gate 1.3x": +1, "inverter 0.8x": -1}   # +1: the lever's positive direction grows the generator


def variant(name: str, sizes: dict[str, float], folder: Path) -> Path:
    """A copy of xschem/ with the block's generator instance re-sized (the schematic under test)."""
    d = folder / name.replace(" ", "_") / "xschem"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(XSCHEM, d)
    sch = d / "lolatch.sch"
    text = sch.read_text()
    m = re.search(r"\{name=xgen [^}]*\}", text)
    if not m:
        raise LolatchError("xschem/lolatch.sch has no generator instance xgen")
    inst = m.group(0)
    for k, v in sizes.items():
        if not re.search(rf"\b{k}=", inst):
            raise LolatchError(f"the generator instance has no size {k}")
        inst = re.sub(rf"\b{k}=\S+?(?=[ }}])", f"{k}={v * 1e6:.3g}u", inst)
    sch.write_text(text.replace(m.group(0), inst))
    return d


def _run(args):
    kind, cn, vddl, bit, d = args
    c = corner(cn)
    if kind == "setup":
        return args[:4], block.setup_hold_at_pins(c, vddl, bit, "setup", xschem_dir=Path(d))
    r = template.run(block.TIMING, block.conditions(c, vddl=vddl, freq=block.F_CLK_HZ),
                     block.VARIABLES[block.TIMING], xschem_dir=Path(d))
    return args[:4], (r["s_r"], r["s_f"])


def measure_variant(xschem_dir: Path, jobs: int) -> dict:
    """B2 setup at slow, VDDL 0.7 V (the worse data bit) and (s_r, s_f) at every corner and VDDL, in s."""
    d = str(xschem_dir)
    runs = [("setup", "slow", 0.7, b, d) for b in (0, 1)] + [("t", cn, v, 0, d) for cn in CORNERS for v in VDDLS]
    with ProcessPoolExecutor(jobs) as ex:
        res = dict(ex.map(_run, runs))
    return {"setup_s": max(res[("setup", "slow", 0.7, b)] for b in (0, 1)),
            "skew": {(cn, v): res[("t", cn, v, 0)] for cn in CORNERS for v in VDDLS}}


def figures_vector(m: dict) -> np.ndarray:
    """[setup, s_r and s_f at each corner and VDDL] in ps."""
    return np.array([m["setup_s"]] + [x for cn in CORNERS for v in VDDLS for x in m["skew"][(cn, v)]]) * 1e12


def feasible(base: np.ndarray, deltas: dict[str, np.ndarray], skew_max_ps: float, setup_max_ps: float,
             span: float = 3.0, steps: int = 31, grow: bool = False) -> tuple[float, dict, np.ndarray]:
    """The least excess max(worst |skew| - skew_max, setup - setup_max) over the linear model
    base + sum x_k delta_k, x_k in [-span, span] (with grow False, the levers that grow the generator only
    in the direction that shrinks it); (excess in ps, the levers, the figures there). Excess <= 0: met."""
    names = list(deltas)
    axes = []
    for n in names:
        lo, hi = -span, span
        if not grow and n in GROWS:
            lo, hi = (lo, 0.0) if GROWS[n] > 0 else (0.0, hi)
        axes.append(np.linspace(lo, hi, steps))
    best = None
    for xs in itertools.product(*axes):
        v = base + sum(x * deltas[n] for x, n in zip(xs, names))
        exc = max(np.max(np.abs(v[1:])) - skew_max_ps, v[0] - setup_max_ps)
        if best is None or exc < best[0]:
            best = (float(exc), dict(zip(names, map(float, xs))), v)
    return best


def generator_levers(jobs: int, folder: Path | None = None) -> dict:
    folder = folder or build_dir() / "bounds" / "generator"
    base = measure_variant(XSCHEM, jobs)
    out = {"base": base, "levers": {}}
    for name, sizes in LEVERS.items():
        out["levers"][name] = measure_variant(variant(name, sizes, folder), jobs)
    return out


def generator_table(res: dict, skew_max_ps: float, setup_max_ps: float) -> str:
    b = figures_vector(res["base"])
    deltas = {n: figures_vector(m) - b for n, m in res["levers"].items()}
    head = ["setup slow"] + [f"{e} {cn} {v:g}" for cn in CORNERS for v in VDDLS for e in ("s_r", "s_f")]
    rows = ["| variant | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|",
            "| C11 (the block) | " + " | ".join(f"{x:.1f}" for x in b) + " |"]
    for n, d in deltas.items():
        rows.append(f"| {n}: {', '.join(f'{k} {v * 1e6:.2f} um' for k, v in LEVERS[n].items())} | "
                    + " | ".join(f"{x:+.1f}" for x in d) + " |")
    exc, xs, v = feasible(b, deltas, skew_max_ps, setup_max_ps)
    exc_g, xs_g, v_g = feasible(b, deltas, skew_max_ps, setup_max_ps, grow=True)
    text = "\n".join(rows)
    text += ("\n\nPicoseconds; C11's figures, then each lever's change. Within the row (no lever grows the "
             f"generator), the linear model's best point ({', '.join(f'{k} {x:+.2f}' for k, x in xs.items())}) "
             f"misses by **{exc:.1f} ps** (worst skew {np.max(np.abs(v[1:])):.1f} ps, setup {v[0]:.1f} ps; "
             f"limits {skew_max_ps:g} and {setup_max_ps:g} ps). Letting the generator grow, the best point "
             f"({', '.join(f'{k} {x:+.2f}' for k, x in xs_g.items())}) misses by {exc_g:.1f} ps.")
    return text


# ----------------------------------------------------------------------------- device scale (B4, B1, B3, B7, B6)
def _value(lines, rid: str, figure: str, corner_name: str, view: str) -> float:
    from .margins import value_of
    for ln in lines:
        if ln.id == rid and ln.figure == figure and ln.corner == corner_name and ln.view == view:
            v = value_of(ln.measured)
            if isinstance(v, float):
                return v
    raise LolatchError(f"the sign-off lines have no {rid} {figure} at {corner_name} ({view}): run `make signoff`")


def limit_as_printed(figure: str, corner_name: str) -> float:
    """A limit in its row's unit, as the check's lines print figures (fJ, GHz, ps, um2, %)."""
    from . import spec
    for row in spec.load():
        for l in row.limits:
            if l.figure == figure and l.corner in (corner_name, "all") and l.bound() is not None:
                return l.bound()
    raise LolatchError(f"the spec table has no limit for {figure} at {corner_name}")


def device_scale(lines) -> dict:
    """Every device of the block scaled by s, its wiring fixed: energy E(s) = E_w + s E_d (E_d the
    schematic's, E_w the extracted excess), a delay t(s) = t_sch + (t_ext - t_sch) / s. The range of s each
    row allows (B6's area grows with the devices: s <= 1 + its margin, taken as proportional)."""
    e_s = _value(lines, "B4", "block.energy_per_cycle_j", "typical", "schematic")
    e_x = _value(lines, "B4", "block.energy_per_cycle_j", "typical", "post-layout")
    f_s = _value(lines, "B1", "block.f_max_vddl12_hz", "typical", "schematic")
    f_x = _value(lines, "B1", "block.f_max_vddl12_hz", "typical", "post-layout")
    t_s = _value(lines, "B3", "block.clk_to_q_vddl12_s", "typical", "schematic")
    t_x = _value(lines, "B3", "block.clk_to_q_vddl12_s", "typical", "post-layout")
    area = _value(lines, "B6", "layout.block_area_um2", "typical", "post-layout")
    degr = {cn: _value(lines, "B7", "pex.clk_to_q_degradation", cn, "post-layout") for cn in CORNERS}
    E_lim, f_lim, t_lim, A_lim, D_lim = (limit_as_printed(f, c) for f, c in (
        ("block.energy_per_cycle_j", "typical"), ("block.f_max_vddl12_hz", "typical"), ("block.clk_to_q_vddl12_s", "typical"),
        ("layout.block_area_um2", "typical"), ("pex.clk_to_q_degradation", "typical")))
    T_s, T_x, T_lim = 1e3 / f_s, 1e3 / f_x, 1e3 / f_lim           # ps
    return {
        "inputs": {"E_sch_fJ": e_s, "E_ext_fJ": e_x, "f_sch_GHz": f_s, "f_ext_GHz": f_x, "t_sch_ps": t_s,
                   "t_ext_ps": t_x, "area_um2": area, "degradation_pct": degr},
        "B4 s_max": (E_lim - (e_x - e_s)) / e_s,
        "B1 s_min": (T_x - T_s) / (T_lim - T_s) if T_lim > T_s else float("inf"),
        "B3 s_min": (t_x - t_s) / (t_lim - t_s) if t_lim > t_s else float("inf"),
        "B6 s_max": A_lim / area,
        "B7 s_min": max(degr.values()) / D_lim,
        "B7 worst corner": max(degr, key=degr.get),
        "D_lim": D_lim,
    }


def device_scale_text(d: dict) -> str:
    i = d["inputs"]
    rows = [("B4 energy <= limit", "s <=", d["B4 s_max"]), ("B1 f_max at VDDL 1.2 V", "s >=", d["B1 s_min"]),
            ("B3 clk_l -> q at VDDL 1.2 V", "s >=", d["B3 s_min"]), ("B6 area", "s <=", d["B6 s_max"]),
            (f"B7 clk_l -> q degradation (worst: {d['B7 worst corner']})", "s >=", d["B7 s_min"])]
    t = ("| row (typical unless named) | bound on s |\n|---|---|\n"
         + "\n".join(f"| {r} | {op} {v:.3f} |" for r, op, v in rows))
    lo = max(d["B1 s_min"], d["B3 s_min"])
    t += (f"\n\nInputs (sign-off lines, typical): energy {i['E_sch_fJ']:.4g} fJ schematic, {i['E_ext_fJ']:.4g} fJ "
          f"extracted; f_max {i['f_sch_GHz']:.4g} / {i['f_ext_GHz']:.4g} GHz; clk_l -> q {i['t_sch_ps']:.4g} / "
          f"{i['t_ext_ps']:.4g} ps; area {i['area_um2']:.4g} um2; B7 degradation "
          + ", ".join(f"{k} {v:.3g} %" for k, v in i["degradation_pct"].items())
          + f". B4 needs s <= {d['B4 s_max']:.3f}, the timing rows s >= {lo:.3f}: "
          + ("**no s meets both**" if d["B4 s_max"] < lo else "an s meets both")
          + f"; B7 needs s >= {d['B7 s_min']:.3f}, B6 allows s <= {d['B6 s_max']:.3f} and B4 s <= {d['B4 s_max']:.3f}: "
          + ("**no s meets them**" if d["B7 s_min"] > min(d["B6 s_max"], d["B4 s_max"]) else "an s meets them") + ".")
    per = {cn: v / d["D_lim"] for cn, v in i["degradation_pct"].items()}
    t += (" B7 corner by corner needs s >= " + ", ".join(f"{cn} {v:.3f}" for cn, v in per.items())
          + f": every corner above {d['B6 s_max']:.3f} (B6) fails B7 at s = 1.")
    return t


# ----------------------------------------------------------------------------- leakage per drive (LS6)
LENGTHS_UM = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4)


def _leak_deck(mos: str, temp_c: float, vdd: float, l_um: float) -> str:
    return f"""* lolatch bounds: off and on current of 1 um lv devices, L = {l_um} um
.lib cornerMOSlv.lib {mos}
.temp {temp_c:g}
vdn dn 0 {vdd:g}
vgn gn 0 0
xn dn gn 0 0 sg13_lv_nmos w=1u l={l_um}u ng=1 m=1
vdn2 dn2 0 {vdd:g}
vgn2 gn2 0 {vdd:g}
xn2 dn2 gn2 0 0 sg13_lv_nmos w=1u l={l_um}u ng=1 m=1
vsp sp 0 {vdd:g}
vdp dp 0 0
vgp gp 0 {vdd:g}
xp dp gp sp sp sg13_lv_pmos w=1u l={l_um}u ng=1 m=1
vdp2 dp2 0 0
vgp2 gp2 0 0
xp2 dp2 gp2 sp sp sg13_lv_pmos w=1u l={l_um}u ng=1 m=1
"""


def leakage_per_drive(jobs: int = 2) -> dict:
    """{(corner label, 'n'|'p', L um): (I_off A/um, I_on A/um)} at typical 27 C and fast 125 C, VDD of the corner."""
    from . import ngspice
    conds = {"typical 27 C": (CORNERS["typical"].mos, 27.0, CORNERS["typical"].vdd_v),
             "fast 125 C": (CORNERS["fast"].mos, 125.0, CORNERS["fast"].vdd_v)}
    out = {}
    for label, (mos, t, vdd) in conds.items():
        for l_um in LENGTHS_UM:
            w = ngspice.run(_leak_deck(mos, t, vdd, l_um), "dc vgn 0 0 1", ["i(vdn)", "i(vdn2)", "i(vdp)", "i(vdp2)"],
                            tag=f"leak-{mos}-{t:g}-{l_um}")
            r = {k: abs(float(w.v[k][0])) for k in w.v}
            out[(label, "n", l_um)] = (r["i(vdn)"], r["i(vdn2)"])
            out[(label, "p", l_um)] = (r["i(vdp)"], r["i(vdp2)"])
    return out


def leakage_text(leak: dict, ls6: dict[str, float], limits: dict[str, float]) -> str:
    """The table (off current per um, per unit of drive, relative to L = 0.13 um) and the bound: at equal
    drive the block's static current falls at most by the best ratio of either device type."""
    rows = ["| condition | device | " + " | ".join(f"L {l:g}" for l in LENGTHS_UM) + " |", "|---" * (len(LENGTHS_UM) + 2) + "|"]
    best = {}
    for label in ("typical 27 C", "fast 125 C"):
        for dev in ("n", "p"):
            r0 = leak[(label, dev, 0.13)][0] / leak[(label, dev, 0.13)][1]
            rel = [leak[(label, dev, l)][0] / leak[(label, dev, l)][1] / r0 for l in LENGTHS_UM]
            best[(label, dev)] = min(rel)
            rows.append(f"| {label} | {dev}: I_off nA/um (per drive vs L 0.13) | "
                        + " | ".join(f"{leak[(label, dev, l)][0] * 1e9:.3g} ({x:.2f})" for l, x in zip(LENGTHS_UM, rel)) + " |")
    t = "\n".join(rows)
    for label, key in (("typical 27 C", "typical"), ("fast 125 C", "fast")):
        f = min(best[(label, "n")], best[(label, "p")], 1.0)
        floor = ls6[key] * f
        t += (f"\n\n{label}: at equal drive, the best channel length leaks {best[(label, 'n')]:.2f} (n) and "
              f"{best[(label, 'p')]:.2f} (p) of L = 0.13 um's current per unit of drive; the block's {ls6[key] * 1e9:.4g} nA "
              f"(schematic) cannot fall below {floor * 1e9:.4g} nA with every device at its best length, against the "
              f"limit {limits[key] * 1e9:g} nA: " + ("**out of reach at equal drive**" if floor > limits[key] else
                                                       "reachable only with longer devices at equal drive (area: B6)"))
    return t


def worst_state(extracted: str | None = None) -> tuple[int, int, int, float]:
    """The input state (q, clk_l, d_l, VDDL) of the most static current at typical (LS6's 16 states)."""
    c = corner("typical")
    with extracted_view(extracted):
        cur = {(q, k, d, v): template.run(block.STATIC, block.conditions(c, vddl=v, q_state=q, clk_state=k, d_state=d),
                                          block.VARIABLES[block.STATIC])["static_current"]
               for q in (0, 1) for k in (0, 1) for d in (0, 1) for v in (0.7, 1.2)}
    return max(cur, key=cur.get)


def static_split(state: tuple[int, int, int, float] = (1, 0, 0, 1.2), extracted: str | None = None) -> dict:
    """The block's static current in one input state (q, clk, d, VDDL) at typical, sf and fs (27 C, VDD
    1.2 V), split into n sub-threshold (a_n um x I_off,n), p sub-threshold (a_p um x I_off,p) and the rest
    g (gate and junction leakage, corner-independent to first order): three corners, three unknowns, the
    devices' off current per um at each corner from the kit's models (L = 0.13 um)."""
    q, clk, d, v = state
    cns = ("typical", "sf", "fs")
    I = {}
    off = {}
    from . import ngspice
    with extracted_view(extracted):
        for cn in cns:
            I[cn] = template.run(block.STATIC, block.conditions(corner(cn), vddl=v, q_state=q, clk_state=clk,
                                                                d_state=d), block.VARIABLES[block.STATIC])["static_current"]
    for cn in cns:
        c = corner(cn)
        w = ngspice.run(_leak_deck(c.mos, c.temp_c, c.vdd_v, 0.13), "dc vgn 0 0 1", ["i(vdn)", "i(vdp)"],
                        tag=f"leak-{c.mos}-{c.temp_c:g}-0.13")
        off[cn] = (abs(float(w.v["i(vdn)"][0])), abs(float(w.v["i(vdp)"][0])))
    return {"state": state, "current": I, "off_per_um": off, "view": "extracted" if extracted else "schematic",
            **split_solve(I, off)}


def split_solve(current: dict[str, float], off: dict[str, tuple[float, float]]) -> dict:
    """I_c = a_n I_off,n(c) + a_p I_off,p(c) + g at typical, sf and fs: the off widths a_n, a_p (um) and g."""
    cns = ("typical", "sf", "fs")
    A = np.array([[off[cn][0], off[cn][1], 1.0] for cn in cns])
    if abs(np.linalg.det(A / np.abs(A).max(axis=0))) < 1e-6:
        raise LolatchError("the corners' off currents do not separate n from p: the split needs sf and fs to differ")
    a_n, a_p, g = (float(x) for x in np.linalg.solve(A, np.array([current[cn] for cn in cns])))
    return {"a_n_um": a_n, "a_p_um": a_p, "g": g, "n_part": a_n * off["typical"][0], "p_part": a_p * off["typical"][1]}


# ----------------------------------------------------------------------------- DFFA's speed over its sizes (FF1, FF5)
SWEEP_TG = ((0.42, 0.42), (0.75, 0.42), (1.05, 0.82))          # TG p/n um (master = slave)
SWEEP_INV = ((0.84, 0.5), (1.26, 0.74), (2.1, 1.45))            # inverter p/n um (master = slave)
SWEEP_OUT = ((0.42, 0.32), (0.84, 0.5), (1.26, 0.74))           # the output inverter p/n um


def _sweep_point(args):
    from . import measure
    from .benches import CHAIN_STAGES, flipflop
    cn, tg, inv, out, cycles = args
    f = flipflop("dffa").with_overrides(
        tgm_wp=f"{tg[0]}u", tgm_wn=f"{tg[1]}u", tgs_wp=f"{tg[0]}u", tgs_wn=f"{tg[1]}u",
        invm_wp=f"{inv[0]}u", invm_wn=f"{inv[1]}u", invs_wp=f"{out[0]}u", invs_wn=f"{out[1]}u")
    c = corner(cn)
    r = measure.f_max_hz(f, c, CHAIN_STAGES, cycles)
    return args[:4], r["f_max_hz"]


def dffa_sweep(corner_names: tuple[str, ...], jobs: int, cycles: int = 24) -> dict:
    """DFFA's f_max on the paper's bench (schematic) over a grid of its sizes, and the chain's t_osc: t_s + t_d
    = 1 / f_max - t_osc (eqs. 14-15) at each point; {corner: {'t_osc_s', 'points': [(tg, inv, out, f_max)]}}."""
    from . import measure
    pts = [(cn, tg, inv, out, cycles) for cn in corner_names for tg in SWEEP_TG for inv in SWEEP_INV for out in SWEEP_OUT]
    with ProcessPoolExecutor(jobs) as ex:
        res = list(ex.map(_sweep_point, pts))
    out = {cn: {"t_osc_s": measure.t_osc_s(corner(cn)), "points": []} for cn in corner_names}
    for (cn, tg, inv, o), f in res:
        out[cn]["points"].append((tg, inv, o, f))
    return out


def dffa_text(sw: dict, lines) -> str:
    """The sweep's best t_s + t_d per corner against FF1, and the f_max it gives against FF5, schematic and
    with the block's measured post-layout degradation of t_s + t_d at that corner (B7's pex.ts_td_degradation)."""
    lim_t = {cn: block.spec_limit("dffa.ts_plus_td_s", cn) for cn in sw}
    ratio_lim = block.spec_limit("dffa.f_max_ratio_to_dfrbp", "typical")
    rows = ["| corner | t_osc | best t_s + t_d (schematic) at TG / inverter / output inverter p/n um | with the layout's "
            "degradation | FF1 limit | best f_max / dfrbp_1's (extracted) | FF5 limit |", "|---|---|---|---|---|---|---|"]
    summary = {}
    for cn, d in sw.items():
        t_osc = d["t_osc_s"]
        best = max(d["points"], key=lambda p: p[3])
        tstd = 1 / best[3] - t_osc
        degr = _value(lines, "B7", "pex.ts_td_degradation", cn, "post-layout") / 100
        post = tstd * (1 + degr)
        f_ref = None
        ratio = "-"
        if cn == "typical":
            f_ff = _value(lines, "FF4", "dffa.f_max_hz", cn, "post-layout") * 1e9
            r_post = _value(lines, "FF5", "dffa.f_max_ratio_to_dfrbp", cn, "post-layout")
            f_ref = f_ff / r_post                                  # dfrbp_1's f_max on the same bench
            r_best = 1 / (post + t_osc) / f_ref
            ratio = f"{r_best:.3f} x"
            summary["ratio"] = r_best
        summary[cn] = (tstd, post)
        rows.append(f"| {cn} | {t_osc * 1e12:.1f} ps | {tstd * 1e12:.1f} ps at {best[0]} / {best[1]} / {best[2]} | "
                    f"{post * 1e12:.1f} ps (+{degr * 100:.1f} %) | {lim_t[cn] * 1e12:g} ps | {ratio} | "
                    f"{'>= ' + format(ratio_lim, 'g') + ' x' if cn == 'typical' else '-'} |")
    # the points that keep the block's own master inverter, then also its output inverter (what B2, B3 and B6
    # ask of the DFFA the block uses: docs/block.md, attempts C1, C2 and A1)
    from .sizes import sizes_m
    z = sizes_m("lolatch_dffa")
    inv = (round(z["invm_wp"] * 1e6, 2), round(z["invm_wn"] * 1e6, 2))
    out = (round(z["invs_wp"] * 1e6, 2), round(z["invs_wn"] * 1e6, 2))
    d = sw.get("typical")
    extra = ""
    if d and "ratio" in summary:
        t_osc = d["t_osc_s"]
        degr = _value(lines, "B7", "pex.ts_td_degradation", "typical", "post-layout") / 100
        f_ref = _value(lines, "FF4", "dffa.f_max_hz", "typical", "post-layout") * 1e9 / \
            _value(lines, "FF5", "dffa.f_max_ratio_to_dfrbp", "typical", "post-layout")
        for what, keep in ((f"the block's master inverter {inv[0]}/{inv[1]} um", lambda p: tuple(p[1]) == inv),
                           (f"the block's master inverter and output inverter {out[0]}/{out[1]} um",
                            lambda p: tuple(p[1]) == inv and tuple(p[2]) == out)):
            pts = [p for p in d["points"] if keep(p)]
            if not pts:
                continue
            b = max(pts, key=lambda p: p[3])
            tstd = 1 / b[3] - t_osc
            r = 1 / (tstd * (1 + degr) + t_osc) / f_ref
            extra += (f"\n\nKeeping {what}: best {tstd * 1e12:.1f} ps at gates {b[0]}, output inverter {b[2]}; "
                      f"FF5 {r:.3f} x with the layout's degradation.")
    n = sum(len(d["points"]) for d in sw.values())
    return "\n".join(rows) + extra + (f"\n\n{n} points ({len(SWEEP_TG)} gates x {len(SWEEP_INV)} inverters x {len(SWEEP_OUT)} output "
                              "inverters per corner), 24-cycle divide-by-two runs, f_max to 0.1 %.")


# ----------------------------------------------------------------------------- the doc
def section_markers(name: str) -> tuple[str, str]:
    return f"<!-- bounds:{name}:begin (generated by lolatch bounds) -->", f"<!-- bounds:{name}:end -->"


def write_section(name: str, text: str, doc: Path = DOC) -> None:
    begin, end = section_markers(name)
    s = doc.read_text()
    if begin not in s or end not in s:
        raise LolatchError(f"{doc.name} has no markers for section {name}: restore them from git")
    doc.write_text(s[:s.index(begin) + len(begin)] + "\n" + text.rstrip() + "\n" + s[s.index(end):])


def read_section(name: str, doc: Path = DOC) -> str:
    begin, end = section_markers(name)
    s = doc.read_text()
    return s[s.index(begin) + len(begin):s.index(end)].strip()


def best_ratio(leak: dict, label: str, dev: str) -> float:
    """The least off current per unit of drive over the lengths, relative to L = 0.13 um."""
    r0 = leak[(label, dev, 0.13)][0] / leak[(label, dev, 0.13)][1]
    return min(leak[(label, dev, l)][0] / leak[(label, dev, l)][1] / r0 for l in LENGTHS_UM)


def typical_floor(s: dict, leak: dict) -> float:
    """The typical state's current at equal drive with every device at its best length: each sub-threshold
    part times its best ratio; the gate and junction part unchanged (a longer device of equal drive has
    more gate area, not less)."""
    return (s["n_part"] * best_ratio(leak, "typical 27 C", "n") + s["p_part"] * best_ratio(leak, "typical 27 C", "p")
            + s["g"])


def split_text(s: dict, leak: dict, limit_a: float) -> str:
    """The typical static current split into n and p sub-threshold and the rest, and its floor at equal drive."""
    floor = typical_floor(s, leak)
    return (f"Split ({s.get('view', 'schematic')}) of the worst typical state (q {s['state'][0]}, clk_l {s['state'][1]}, d_l {s['state'][2]}, VDDL "
            f"{s['state'][3]:g} V) from its current at typical, sf and fs ("
            + ", ".join(f"{k} {v * 1e9:.3f} nA" for k, v in s["current"].items())
            + f") and the devices' off current per um at each (L = 0.13 um): n sub-threshold {s['n_part'] * 1e9:.3f} nA "
            f"({s['a_n_um']:.2f} um of off nmos), p sub-threshold {s['p_part'] * 1e9:.3f} nA ({s['a_p_um']:.2f} um of "
            f"off pmos), the rest (gate and junction leakage) {s['g'] * 1e9:.3f} nA. With every device at its best "
            f"length at equal drive the state still draws {floor * 1e9:.3f} nA against the limit {limit_a * 1e9:g} nA: "
            + ("**out of reach at equal drive**" if floor > limit_a else "reachable at equal drive") + ".")
