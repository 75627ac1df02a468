"""Hand analysis backed by code: device parameters from DC/transient runs of the kit models,
the paper's RC (Elmore) model (eqs. 7-9) for both flip-flops and the chain, and first-order
models for the rows whose benches come later (shifter, block).

Every figure here is an estimate; the benches measure the same quantities.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from . import ngspice
from .benches import CHAIN_STAGES, header
from .corners import Corner
from .paths import build_dir
from .sizes import sizes_m

K = math.log(2)     # Elmore step-response constant of eqs. 7-8 (50 % point)
W_CHAR_UM = 1.0     # characterisation width


@dataclass
class Device:
    """Per-µm parameters of one device type at one corner and gate drive."""
    i_on_a_per_um: float      # |Id| at |Vgs| = |Vds| = v_drive
    r_eq_ohm_um: float        # mean |Vds/Id| for |Vds| in [v/2, v] at |Vgs| = v (switching resistance)
    c_g_f_per_um: float       # gate charge 0 -> v with source = drain = bulk at the rail, / v
    c_d_f_per_um: float       # drain charge 0 -> v with the gate off, / v


def _dev_line(kind: str, d: str, g: str, s: str, w_um: float) -> str:
    b = "0" if kind == "n" else "vdd"
    return f"xm {d} {g} {s} {b} sg13_lv_{kind}mos w={w_um:g}u l=0.13u ng=1 m=1\n"


def device(corner: Corner, kind: str, v_gate: float | None = None) -> Device:
    """Characterise sg13_lv_{kind}mos (W = 1 µm, L = 0.13 µm); v_gate = gate drive (default VDD)."""
    v = corner.vdd_v
    vg = v if v_gate is None else v_gate
    w = W_CHAR_UM
    # DC: Id(Vds) at full gate drive
    if kind == "n":
        dc = _dev_line("n", "dd", "gg", "0", w) + f"vds dd 0 0\nvgs gg 0 {vg:g}\n"
    else:
        dc = _dev_line("p", "dd", "gg", "vdd", w) + f"vds dd 0 {v:g}\nvgs gg 0 {v - vg:g}\n"
    deck = header(f"{kind}mos DC", corner, []) .replace(".include", "*.include") + dc
    sweep = f"dc vds 0 {v:g} {v / 200:g}"
    wv = ngspice.run(deck, sweep, ["i(vds)"], tag=f"dev-{kind}-dc-{corner.name}")
    vds = wv.t if kind == "n" else v - wv.t           # |Vds|
    i = np.abs(wv["i(vds)"])
    sel = vds >= v / 2
    r_eq = float(np.mean(vds[sel] / np.maximum(i[sel], 1e-15))) * w
    i_on = float(np.interp(v, vds[np.argsort(vds)], i[np.argsort(vds)])) / w
    # gate capacitance: ramp the gate through the full swing with source/drain at the rail
    rail = "0" if kind == "n" else "vdd"
    tr = 100e-12
    gdeck = header(f"{kind}mos gate charge", corner, []).replace(".include", "*.include")
    gdeck += _dev_line(kind, rail, "gg", rail, w)
    gdeck += f"vgs gg 0 pwl(0 0 20p 0 {20e-12 + tr:.4e} {v:g})\n"
    wg = ngspice.run(gdeck, "tran 0.5p 200p 0 0.5p", ["i(vgs)"], tag=f"dev-{kind}-cg-{corner.name}")
    c_g = abs(float(np.trapezoid(wg["i(vgs)"], wg.t))) / v / w
    # drain capacitance: ramp the drain with the gate off
    off = "0" if kind == "n" else "vdd"
    ddeck = header(f"{kind}mos drain charge", corner, []).replace(".include", "*.include")
    ddeck += _dev_line(kind, "dd", off, rail, w)
    ddeck += f"vds dd 0 pwl(0 0 20p 0 {20e-12 + tr:.4e} {v:g})\n"
    wd = ngspice.run(ddeck, "tran 0.5p 200p 0 0.5p", ["i(vds)"], tag=f"dev-{kind}-cd-{corner.name}")
    c_d = abs(float(np.trapezoid(wd["i(vds)"], wd.t))) / v / w
    return Device(i_on, r_eq, c_g, c_d)


def tg_resistance_ohm(corner: Corner, wp_m: float, wn_m: float) -> float:
    """Mean of the rising and falling switching resistances of a transmission gate: the output is
    swept through the first half of its swing with the input at the far rail."""
    v = corner.vdd_v
    r = []
    for vin, lo, hi in ((v, 0.0, v / 2), (0.0, v / 2, v)):
        deck = header("transmission gate", corner, []).replace(".include", "*.include")
        deck += (f"xmn a vdd b 0 sg13_lv_nmos w={wn_m * 1e6:g}u l=0.13u ng=1 m=1\n"
                 f"xmp a 0 b vdd sg13_lv_pmos w={wp_m * 1e6:g}u l=0.13u ng=1 m=1\n"
                 f"va a 0 {vin:g}\nvb b 0 0\n")
        w = ngspice.run(deck, f"dc vb {lo:g} {hi:g} {v / 200:g}", ["i(vb)"], tag=f"tg-{corner.name}")
        i = np.abs(w["i(vb)"])
        r.append(float(np.mean(np.abs(vin - w.t) / np.maximum(i, 1e-15))))
    return float(np.mean(r))


# ----------------------------------------------------------------------------- RC model (eqs. 7-9)
@dataclass
class Tech:
    """The devices of one corner, reduced to what the RC model needs."""
    corner: str
    n: Device
    p: Device
    r_tg_unit_ohm: float      # TG of 1 µm p / 1 µm n, scaled by width below

    def r_inv(self, wp: float, wn: float) -> float:
        """Mean pull-up / pull-down switching resistance of an inverter (widths in m)."""
        return 0.5 * (self.p.r_eq_ohm_um / (wp * 1e6) + self.n.r_eq_ohm_um / (wn * 1e6))

    def r_stack(self, wp1: float, wp2: float, wn1: float, wn2: float) -> float:
        """Two devices in series on each side (the C2MOS inverter)."""
        up = self.p.r_eq_ohm_um * (1 / (wp1 * 1e6) + 1 / (wp2 * 1e6))
        dn = self.n.r_eq_ohm_um * (1 / (wn1 * 1e6) + 1 / (wn2 * 1e6))
        return 0.5 * (up + dn)

    def r_tg(self, wp: float, wn: float) -> float:
        """TG resistance scaled from the 1 µm / 1 µm characterisation by total width."""
        return self.r_tg_unit_ohm * 2e-6 / (wp + wn)

    def c_gate(self, wp: float, wn: float) -> float:
        return self.p.c_g_f_per_um * wp * 1e6 + self.n.c_g_f_per_um * wn * 1e6

    def c_diff(self, wp: float, wn: float) -> float:
        return self.p.c_d_f_per_um * wp * 1e6 + self.n.c_d_f_per_um * wn * 1e6


def tech(corner: Corner) -> Tech:
    """Device parameters of a corner (cached in build/hand/ by corner)."""
    path = build_dir() / "hand" / f"tech-{corner.name}-{corner.mos}-{corner.temp_c:g}-{corner.vdd_v:g}.json"
    if path.is_file():
        d = json.loads(path.read_text())
        return Tech(d["corner"], Device(**d["n"]), Device(**d["p"]), d["r_tg_unit_ohm"])
    t = Tech(corner.name, device(corner, "n"), device(corner, "p"), tg_resistance_ohm(corner, 1e-6, 1e-6))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": t.corner, "n": asdict(t.n), "p": asdict(t.p),
                                "r_tg_unit_ohm": t.r_tg_unit_ohm}, indent=1))
    return t


def rc_inverter_stage_s(t: Tech, k: float, n_stages: int = CHAIN_STAGES) -> dict:
    """Ring of unit inverters: t_osc = N * K * R_inv * (C_out + C_in); K = ln 2 for a step input."""
    u = sizes_m("lolatch_inv")
    c = t.c_diff(u["wp"], u["wn"]) + t.c_gate(u["wp"], u["wn"])
    return {"r_ohm": t.r_inv(u["wp"], u["wn"]), "c_f": c, "t_osc_s": n_stages * k * t.r_inv(u["wp"], u["wn"]) * c}


def _chain_inverter(t: Tech) -> tuple[float, float]:
    """(R, input C) of the chain's inverter: it drives d and loads q on the paper's bench."""
    u = sizes_m("lolatch_inv")
    return t.r_inv(u["wp"], u["wn"]), t.c_gate(u["wp"], u["wn"])


def rc_dffa_s(t: Tech, k: float, sizes: dict[str, float] | None = None) -> dict:
    """DFFA speed figure t_s + t_d = t_dx + t_xq (eq. 5) as Elmore sums (eq. 8) on the paper's bench:
    the chain's last inverter drives d through the master TG to x; x -> m (inverter) -> y (slave TG)
    -> q (inverter) -> the chain's first inverter."""
    s = sizes or sizes_m("lolatch_dffa")
    r_drv, c_unit_in = _chain_inverter(t)
    c_tgm_in = t.c_diff(s["tgm_wp"], s["tgm_wn"])
    c_x = t.c_diff(s["tgm_wp"], s["tgm_wn"]) + t.c_gate(s["invm_wp"], s["invm_wn"])
    # the driver's own delay into a unit inverter is already in t_osc: only the extra load counts
    t_dx = k * (r_drv * (c_tgm_in + c_x - c_unit_in) + t.r_tg(s["tgm_wp"], s["tgm_wn"]) * c_x)
    c_m = t.c_diff(s["invm_wp"], s["invm_wn"]) + t.c_diff(s["tgs_wp"], s["tgs_wn"])
    c_y = t.c_diff(s["tgs_wp"], s["tgs_wn"]) + t.c_gate(s["invs_wp"], s["invs_wn"])
    t_xy = k * (t.r_inv(s["invm_wp"], s["invm_wn"]) * (c_m + c_y) + t.r_tg(s["tgs_wp"], s["tgs_wn"]) * c_y)
    t_yq = k * t.r_inv(s["invs_wp"], s["invs_wn"]) * (t.c_diff(s["invs_wp"], s["invs_wn"]) + c_unit_in)
    return {"t_dx_s": t_dx, "t_xq_s": t_xy + t_yq, "t_d_s": t_xy + t_yq, "ts_plus_td_s": t_dx + t_xy + t_yq}


def rc_dffb_s(t: Tech, k: float, sizes: dict[str, float] | None = None) -> dict:
    """DFFB speed figure t_dx + t_xq through the two C2MOS stacks (eqs. 10-13, worst input)."""
    s = sizes or sizes_m("lolatch_dffb")
    r_drv, c_unit_in = _chain_inverter(t)
    c_in = t.c_gate(s["c2m_wpd"], s["c2m_wnd"])
    c_x = t.c_diff(s["c2m_wpc"], s["c2m_wnc"]) + t.c_gate(s["c2s_wpd"], s["c2s_wnd"])
    r_m = t.r_stack(s["c2m_wpd"], s["c2m_wpc"], s["c2m_wnd"], s["c2m_wnc"])
    t_dx = k * (r_drv * (c_in - c_unit_in) + r_m * c_x)
    c_q = t.c_diff(s["c2s_wpc"], s["c2s_wnc"]) + c_unit_in
    r_s = t.r_stack(s["c2s_wpd"], s["c2s_wpc"], s["c2s_wnd"], s["c2s_wnc"])
    t_xq = k * r_s * c_q
    return {"t_dx_s": t_dx, "t_xq_s": t_xq, "t_d_s": t_xq, "ts_plus_td_s": t_dx + t_xq}


# ----------------------------------------------------------------------------- leakage and low-VDDL drive
def i_off_a_per_um(corner: Corner, kind: str) -> float:
    """|Id| of a 1 µm device with Vgs = 0 and |Vds| = VDD (sub-threshold + junction leakage)."""
    v = corner.vdd_v
    deck = header(f"{kind}mos off current", corner, []).replace(".include", "*.include")
    if kind == "n":
        deck += _dev_line("n", "dd", "0", "0", W_CHAR_UM) + f"vds dd 0 {v:g}\n"
    else:
        deck += _dev_line("p", "dd", "vdd", "vdd", W_CHAR_UM) + "vds dd 0 0\n"
    w = ngspice.run(deck, "op", ["i(vds)"], tag=f"ioff-{kind}-{corner.name}")
    return abs(float(w["i(vds)"][-1])) / W_CHAR_UM


def i_drive_a_per_um(corner: Corner, kind: str, v_gs: float, v_ds: float) -> float:
    """|Id| of a 1 µm device at |Vgs| = v_gs, |Vds| = v_ds (the shifter's contention currents)."""
    v = corner.vdd_v
    deck = header(f"{kind}mos drive", corner, []).replace(".include", "*.include")
    if kind == "n":
        deck += _dev_line("n", "dd", "gg", "0", W_CHAR_UM) + f"vds dd 0 {v_ds:g}\nvgs gg 0 {v_gs:g}\n"
    else:
        deck += _dev_line("p", "dd", "gg", "vdd", W_CHAR_UM) + f"vds dd 0 {v - v_ds:g}\nvgs gg 0 {v - v_gs:g}\n"
    w = ngspice.run(deck, "op", ["i(vds)"], tag=f"idrv-{kind}-{corner.name}")
    return abs(float(w["i(vds)"][-1])) / W_CHAR_UM


# ----------------------------------------------------------------------------- the reference flip-flop
_LIBS = {"typical": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
         "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def dfrbp_from_liberty(corner: Corner, load_f: float, slew_s: float = 18.6e-12) -> dict | None:
    """clk->Q (mean of rise and fall) and setup (worse of the two) of sg13g2_dfrbp_1 from the kit's
    Liberty tables at this corner's library (typical/slow/fast only)."""
    from .liberty import lookup, table
    from .tools import kit_root
    if corner.name not in _LIBS:
        return None
    lib = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / _LIBS[corner.name]
    cq = [lookup(table(lib, "sg13g2_dfrbp_1", "Q", "CLK", "rising_edge", n), slew_s * 1e9, load_f * 1e12)
          for n in ("cell_rise", "cell_fall")]
    su = [lookup(table(lib, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising", n), slew_s * 1e9, slew_s * 1e9)
          for n in ("rise_constraint", "fall_constraint")]
    return {"t_cq_s": float(np.mean(cq)) * 1e-9, "t_setup_s": max(su) * 1e-9}


# ----------------------------------------------------------------------------- area
GATE_PITCH_UM = 0.51     # contacted gate pitch: poly 0.13 + 2 x poly-contact 0.11 + contact 0.16
ISLAND_END_UM = 0.45     # an active island's two ends beyond the contacts, plus the space to the next
ROW_HEIGHT_UM = 3.78     # the kit's standard-cell row: fits n <= 0.74 um, p <= 1.12 um plus rails
WELL_GAP_UM = 1.0        # a second NWell (VDDL) beside the VDD well


def area_um2(gate_columns: int, islands: int, extra_um: float = 0.0) -> float:
    """Row-based area estimate: width from gate columns and diffusion islands."""
    return (gate_columns * GATE_PITCH_UM + islands * ISLAND_END_UM + 0.5 + extra_um) * ROW_HEIGHT_UM


# ----------------------------------------------------------------------------- level shifter (design intent)
# The topology picked for the shifters (built in the shifter issue): a cross-coupled pair whose pull-ups
# are current-limited by a series pmos gated by the same-side low-domain input, so that at VDDL = 0.7 V
# the pull-down (Vgs = VDDL) only fights a pmos at Vsg = VDD - VDDL. Sizes assumed for the estimate:
LS_WN_M, LS_WP_LIM_M, LS_WP_X_M = 1.5e-6, 0.75e-6, 1.0e-6  # pull-down, limiter, cross-coupled pmos
LS_INV_L = (1.5e-6, 0.75e-6)                                 # the VDDL input inverter (wp, wn)


def shifter_estimate(t: Tech, corner: Corner, vddl_v: float, k: float) -> dict:
    """First-order delays of the current-limited shifter at VDDL (s)."""
    v = corner.vdd_v
    u = sizes_m("lolatch_inv")
    w_um = 1e6
    i_n = i_drive_a_per_um(corner, "n", vddl_v, v / 2) * LS_WN_M * w_um
    i_p = i_drive_a_per_um(corner, "p", v - vddl_v, v / 2) * LS_WP_LIM_M * w_um
    c_node = (t.c_diff(LS_WP_X_M, LS_WN_M) + t.p.c_g_f_per_um * LS_WP_X_M * w_um + t.c_gate(u["wp"], u["wn"]))
    if i_n <= i_p:
        return {"works": False, "i_n_a": i_n, "i_p_a": i_p}
    t_fall = c_node * (v / 2) / (i_n - i_p)
    t_rise = k * t.p.r_eq_ohm_um * (1 / (LS_WP_X_M * w_um) + 1 / (LS_WP_LIM_M * w_um)) * c_node
    low = tech(replace_vdd(corner, vddl_v))
    c_inl = t.n.c_g_f_per_um * LS_WN_M * w_um + t.p.c_g_f_per_um * LS_WP_LIM_M * w_um + low.c_diff(*LS_INV_L)
    t_inv_l = k * low.r_inv(*LS_INV_L) * c_inl
    t_unit = k * t.r_inv(u["wp"], u["wn"]) * (t.c_diff(u["wp"], u["wn"]) + t.c_gate(u["wp"], u["wn"]))
    t_nand = 1.3 * t_unit                             # NAND2 of the set-reset latch read-out
    # data shifter: the VDDL inverter sits on one edge only; a NAND set-reset latch reads the falling node
    data_fast = t_fall + t_nand
    data_slow = t_inv_l + t_fall + 2 * t_nand
    # clock shifter: both pull-downs behind matched VDDL stages (a buffer / a stacked inverter, ~1.4 t_inv_l),
    # clk and clkb from the two latch outputs (1.5 NAND delays on average)
    t_bal = 1.4 * t_inv_l
    clk_path = t_bal + t_fall + 1.5 * t_nand
    dcd_s = 0.15 * t_bal + t_nand                     # 15 % stage mismatch + one NAND of latch asymmetry
    return {"works": True, "i_n_a": i_n, "i_p_a": i_p, "t_fall_s": t_fall, "t_rise_s": t_rise,
            "t_inv_l_s": t_inv_l, "t_unit_s": t_unit, "t_nand_s": t_nand, "c_node_f": c_node,
            "data_fast_s": data_fast, "data_delay_s": max(data_fast, data_slow),
            "clk_path_s": clk_path, "dcd_s": dcd_s, "t_bal_s": t_bal,
            "f_toggle_hz": 1 / (2 * (t_bal + t_fall + t_rise))}


def replace_vdd(corner: Corner, vdd_v: float) -> Corner:
    from dataclasses import replace
    return replace(corner, name=f"{corner.name}@{vdd_v:g}V", vdd_v=vdd_v)


# ----------------------------------------------------------------------------- the report
def _ps(x: float) -> str:
    return f"{x * 1e12:.0f}"


def estimates(corners: list[Corner]) -> dict:
    """Every hand estimate, by corner (SI units)."""
    from .corners import corner as named
    from .measure import t_osc_s
    typ = named("typical")
    t_typ = tech(typ)
    ring = rc_inverter_stage_s(t_typ, 1.0)
    t_osc_sim = t_osc_s(typ)
    k_fit = t_osc_sim / ring["t_osc_s"]      # the one constant taken from a simulation: eq. 7's K
    out = {"k_fit": k_fit, "t_osc_sim_typ_s": t_osc_sim, "corners": {}}
    u = sizes_m("lolatch_inv")
    for c in corners:
        t = tech(c)
        e: dict = {"tech": t}
        e["t_osc_s"] = rc_inverter_stage_s(t, k_fit)["t_osc_s"]
        for ff, fn in (("dffa", rc_dffa_s), ("dffb", rc_dffb_s)):
            r = fn(t, k_fit)
            r["f_max_hz"] = 1.0 / (r["ts_plus_td_s"] + e["t_osc_s"])
            t_min = 1.0 / r["f_max_hz"]
            r["skew_window_09_s"] = t_min / 0.9 - t_min          # slack at 0.9 f_max, 1:1 sensitivity
            r["race_skew_s"] = r["t_d_s"] + e["t_osc_s"]          # overlap that lets a new d in
            r["hold_s"] = -r["t_dx_s"] + 5e-12                    # data must get through the input stage
            e[ff] = r
        ref = dfrbp_from_liberty(c, t.c_gate(u["wp"], u["wn"]))
        if ref:
            ref["f_max_hz"] = 1.0 / (ref["t_cq_s"] + ref["t_setup_s"] + e["t_osc_s"])
            e["dfrbp"] = ref
            for ff in ("dffa", "dffb"):
                e[ff]["ratio_to_dfrbp"] = e[ff]["f_max_hz"] / ref["f_max_hz"]
        e["i_off_n_a_per_um"] = i_off_a_per_um(c, "n")
        e["i_off_p_a_per_um"] = i_off_a_per_um(c, "p")
        out["corners"][c.name] = e
    # shifter and block at the rows' own conditions
    ls = {}
    for cname, vddl in (("slow", 0.7), ("typical", 1.2), ("typical", 0.9), ("sf", 0.7), ("fs", 0.7), ("fast", 0.7)):
        for temp in ((-40.0, 27.0, 125.0) if cname in ("sf", "fs", "slow") and vddl == 0.7 else (None,)):
            c = named(cname) if temp is None else named(cname).at_temp(temp)
            ls[f"{cname}{'' if temp is None else f'@{temp:g}C'}@{vddl:g}V"] = shifter_estimate(tech(c), c, vddl, k_fit)
    out["shifter"] = ls
    hot_fast = named("fast").at_temp(125.0)
    out["leak_fast125"] = {"n": i_off_a_per_um(hot_fast, "n"), "p": i_off_a_per_um(hot_fast, "p")}
    return out


# block composition assumed for the block rows (device widths in µm that are off in a steady state,
# counted from the cells: every inverter has one device off; TGs and stacks leak through their off pair)
OFF_WIDTH_UM = {"n": 5.0, "p": 5.5}


def block_estimates(est: dict) -> dict:
    """LS2-LS6 and B1-B6 from the shifter, chain and flip-flop estimates (the block: shifters, a clock
    generator of two inverter delays, DFFA)."""
    ls_slow = est["shifter"]["slow@125C@0.7V"]
    ls_typ = est["shifter"]["typical@1.2V"]
    ls_09 = est["shifter"]["typical@0.9V"]
    slow, typ = est["corners"].get("slow"), est["corners"].get("typical")
    out = {}
    if slow and ls_slow["works"]:
        gen = 2 * ls_slow["t_unit_s"]
        out["LS2_slow_s"] = ls_slow["data_delay_s"]
        out["LS3_slow_s"] = ls_slow["clk_path_s"] + gen
        out["LS4_dcd_slow_500MHz"] = ls_slow["dcd_s"] / 2e-9
        out["B1_slow_hz"] = min(slow["dffa"]["f_max_hz"], ls_slow["f_toggle_hz"])
        out["B2_setup_slow_s"] = slow["dffa"]["t_dx_s"] + 0.1 * (ls_slow["clk_path_s"] + gen)   # paths matched to 10 %
        out["B2_hold_slow_s"] = slow["dffa"]["hold_s"] + 0.1 * (ls_slow["clk_path_s"] + gen)
        out["B3_slow_s"] = ls_slow["clk_path_s"] + gen + slow["dffa"]["t_d_s"]
    worst_dcd = max(s["dcd_s"] for k, s in est["shifter"].items() if s["works"] and k.endswith("0.7V"))
    out["LS4_dcd_worst_0.7V_500MHz"] = worst_dcd / 2e-9
    if typ and ls_typ["works"]:
        out["LS2_typ_s"] = ls_typ["data_delay_s"]
        out["B1_typ_hz"] = min(typ["dffa"]["f_max_hz"], ls_typ["f_toggle_hz"])
        out["B3_typ_s"] = ls_typ["clk_path_s"] + 2 * ls_typ["t_unit_s"] + typ["dffa"]["t_d_s"]
        t = typ["tech"]
        u = sizes_m("lolatch_inv")
        c_unit = t.c_diff(u["wp"], u["wn"]) + t.c_gate(u["wp"], u["wn"])
        s = sizes_m("lolatch_dffa")
        c_ff_clk = 2 * (t.c_gate(s["tgm_wp"], s["tgm_wn"]))
        # clock: both shifter nodes, two latch nodes, four generator inverters, the FF's clock gates;
        # data (toggling every cycle, so each node charges every other cycle): shifter, latch, FF nodes
        c_clk = 2 * ls_09["c_node_f"] + 2 * c_unit + 4 * c_unit + c_ff_clk
        c_data = 2 * ls_09["c_node_f"] + 2 * c_unit + 4 * c_unit
        vdd, vddl = 1.2, 0.9
        c_low = 2 * t.c_gate(*LS_INV_L) + 2 * t.n.c_g_f_per_um * LS_WN_M * 1e6      # VDDL-side gates
        out["B4_typ_j"] = c_clk * vdd**2 + 0.5 * c_data * vdd**2 + 0.75 * c_low * vddl**2
    lk = est["leak_fast125"]
    typ_leak = typ and (OFF_WIDTH_UM["n"] * typ["i_off_n_a_per_um"] + OFF_WIDTH_UM["p"] * typ["i_off_p_a_per_um"])
    out["LS6_typ_a"] = typ_leak
    out["LS6_fast125_a"] = OFF_WIDTH_UM["n"] * lk["n"] + OFF_WIDTH_UM["p"] * lk["p"]
    out["FF10_dffa_um2"] = area_um2(4, 3)
    out["FF10_dffb_um2"] = area_um2(4, 2)
    # block: FF + two shifter cores (4 columns, 3 islands each) + VDDL input stages in one shared well
    # (4 columns, 2 islands) + two NAND latches (4 columns, 1 island each) + clock generator (4, 2)
    out["B6_um2"] = area_um2(4 + 4 + 4 + 4 + 4 + 4 + 4, 3 + 3 + 3 + 2 + 1 + 1 + 2, WELL_GAP_UM)
    return out


def sizing_sweep(t: Tech, k: float) -> dict[str, list[tuple[float, dict]]]:
    """t_s + t_d of the RC model over a grid of sizes (µm) for both flip-flops, best first."""
    import itertools
    um = 1e-6
    a = []
    for tp, tn, ip, inn in itertools.product((0.5, 0.75, 1.0), (0.42, 0.5, 0.75), (0.84, 1.12, 1.68), (0.5, 0.74)):
        sz = {"tgm_wp": tp * um, "tgm_wn": tn * um, "tgs_wp": tp * um, "tgs_wn": tn * um,
              "invm_wp": ip * um, "invm_wn": inn * um, "invs_wp": ip * um, "invs_wn": inn * um}
        a.append((rc_dffa_s(t, k, sz)["ts_plus_td_s"], {"TG p/n": (tp, tn), "inverter p/n": (ip, inn)}))
    b = []
    for pd, pc, nd, nc in itertools.product((0.84, 1.12, 1.68), (0.84, 1.12, 1.68), (0.5, 0.74, 1.0), (0.5, 0.74, 1.0)):
        sz = {f"{st}_{k2}": v * um for st in ("c2m", "c2s") for k2, v in
              (("wpd", pd), ("wpc", pc), ("wnd", nd), ("wnc", nc))}
        b.append((rc_dffb_s(t, k, sz)["ts_plus_td_s"], {"p data/clock": (pd, pc), "n data/clock": (nd, nc)}))
    return {"dffa": sorted(a, key=lambda x: x[0]), "dffb": sorted(b, key=lambda x: x[0])}


def report(corners: list[Corner]) -> str:
    """The generated section of docs/hand_analysis.md."""
    est = estimates(corners)
    blk = block_estimates(est)
    L = []
    L.append(f"Generated by `make hand` on {__import__('time').strftime('%Y-%m-%d')}. Sizes from the xschem "
             "symbols; device parameters from DC and transient runs of the kit models (W = 1 µm, L = 0.13 µm).")
    L.append("")
    L.append("### Devices (per µm of width)")
    L.append("")
    L.append("| corner | n I_on µA | n R_eq kΩ·µm | p I_on µA | p R_eq kΩ·µm | C_g n/p fF | C_d n/p fF | R_TG 1/1 µm kΩ | I_off n/p pA |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for cn, e in est["corners"].items():
        t = e["tech"]
        L.append(f"| {cn} | {t.n.i_on_a_per_um * 1e6:.0f} | {t.n.r_eq_ohm_um / 1e3:.2f} | {t.p.i_on_a_per_um * 1e6:.0f} | "
                 f"{t.p.r_eq_ohm_um / 1e3:.2f} | {t.n.c_g_f_per_um * 1e15:.2f}/{t.p.c_g_f_per_um * 1e15:.2f} | "
                 f"{t.n.c_d_f_per_um * 1e15:.2f}/{t.p.c_d_f_per_um * 1e15:.2f} | {t.r_tg_unit_ohm / 1e3:.2f} | "
                 f"{e['i_off_n_a_per_um'] * 1e12:.2g}/{e['i_off_p_a_per_um'] * 1e12:.2g} |")
    lk = est["leak_fast125"]
    L.append(f"| fast at 125 °C | | | | | | | | {lk['n'] * 1e12:.3g}/{lk['p'] * 1e12:.3g} |")
    L.append("")
    L.append(f"Eq. 7's constant K, calibrated once on the typical 3-stage ring (simulated t_osc = "
             f"{est['t_osc_sim_typ_s'] * 1e12:.1f} ps against N·R·C = {est['t_osc_sim_typ_s'] / est['k_fit'] * 1e12:.1f} ps): "
             f"**K = {est['k_fit']:.2f}** (ln 2 = 0.69 for a step input; ramp inputs and the Miller charge of a real "
             "chain roughly double it). The same K is used at every corner.")
    L.append("")
    L.append("### Flip-flops on the paper's bench (RC model, eqs. 5 and 7-9)")
    L.append("")
    L.append("| corner | t_osc | A t_dx | A t_xq | **A t_s+t_d** | A f_max GHz | B t_dx | B t_xq | **B t_s+t_d** | B f_max GHz | dfrbp_1 f_max GHz (Liberty) | A, B ratio |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for cn, e in est["corners"].items():
        a, b, ref = e["dffa"], e["dffb"], e.get("dfrbp")
        L.append(f"| {cn} | {_ps(e['t_osc_s'])} | {_ps(a['t_dx_s'])} | {_ps(a['t_xq_s'])} | **{_ps(a['ts_plus_td_s'])}** | "
                 f"{a['f_max_hz'] / 1e9:.2f} | {_ps(b['t_dx_s'])} | {_ps(b['t_xq_s'])} | **{_ps(b['ts_plus_td_s'])}** | "
                 f"{b['f_max_hz'] / 1e9:.2f} | {ref['f_max_hz'] / 1e9 if ref else float('nan'):.2f} | "
                 f"{a.get('ratio_to_dfrbp', float('nan')):.2f}, {b.get('ratio_to_dfrbp', float('nan')):.2f} |")
    L.append("")
    if "typical" in est["corners"]:
        sweep = sizing_sweep(est["corners"]["typical"]["tech"], est["k_fit"])
        chosen = {"dffa": rc_dffa_s(est["corners"]["typical"]["tech"], est["k_fit"])["ts_plus_td_s"],
                  "dffb": rc_dffb_s(est["corners"]["typical"]["tech"], est["k_fit"])["ts_plus_td_s"]}
        L.append("Sizing sweep of the RC model at typical (t_s + t_d in ps, widths in µm, L = 0.13 µm), the five "
                 "best points of each grid and the sizes in the symbols:")
        L.append("")
        for ff in ("dffa", "dffb"):
            pts = sweep[ff]
            best = "; ".join(f"{v * 1e12:.0f} ({', '.join(f'{kk} {a_}/{b_}' for kk, (a_, b_) in sz.items())})"
                             for v, sz in pts[:5])
            L.append(f"- {ff.upper()}: best {best}; worst {pts[-1][0] * 1e12:.0f}; chosen sizes "
                     f"**{chosen[ff] * 1e12:.0f}**.")
        L.append("")
    L.append("Times in ps. Skew window at 0.9·f_max (slack 0.11·T_min, 1:1 sensitivity), race overlap "
             "(t_d + t_osc: the loop delay after which a new d meets the overlap) and hold (−t_dx + half a clock edge):")
    L.append("")
    L.append("| corner | A window ± | A race skew | A hold | B window ± | B race skew | B hold |")
    L.append("|---|---|---|---|---|---|---|")
    for cn, e in est["corners"].items():
        a, b = e["dffa"], e["dffb"]
        L.append(f"| {cn} | {_ps(a['skew_window_09_s'])} | {_ps(a['race_skew_s'])} | {_ps(a['hold_s'])} | "
                 f"{_ps(b['skew_window_09_s'])} | {_ps(b['race_skew_s'])} | {_ps(b['hold_s'])} |")
    L.append("")
    L.append(f"### Shifter (current-limited cross-coupled pair, assumed sizes: pull-down {LS_WN_M * 1e6:g} µm, "
             f"limiter {LS_WP_LIM_M * 1e6:g} µm, cross pmos {LS_WP_X_M * 1e6:g} µm, VDDL inverter "
             f"{LS_INV_L[0] * 1e6:g}/{LS_INV_L[1] * 1e6:g} µm) at VDDL")
    L.append("")
    L.append("| condition | I_n(VDDL) µA | I_p,lim µA | node fall | node rise | VDDL inverter | data delay (worse edge) | clock path | DCD |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for k, s in est["shifter"].items():
        if not s["works"]:
            L.append(f"| {k} | {s['i_n_a'] * 1e6:.1f} | {s['i_p_a'] * 1e6:.1f} | fails: pull-down weaker than limiter | | | | | |")
            continue
        L.append(f"| {k} | {s['i_n_a'] * 1e6:.1f} | {s['i_p_a'] * 1e6:.2f} | {_ps(s['t_fall_s'])} | {_ps(s['t_rise_s'])} | "
                 f"{_ps(s['t_inv_l_s'])} | {_ps(s['data_delay_s'])} | {_ps(s['clk_path_s'])} | {_ps(s['dcd_s'])} |")
    L.append("")
    L.append("### Block and layout estimates")
    L.append("")
    L.append("| figure | estimate |")
    L.append("|---|---|")
    fmt = {"_s": (1e12, "ps"), "_hz": (1e-9, "GHz"), "_j": (1e15, "fJ"), "_a": (1e9, "nA"), "_um2": (1, "µm²")}
    for k, v in blk.items():
        if v is None:
            continue
        if k.startswith("LS4"):  # a fraction of the period
            L.append(f"| {k} | {v * 100:.1f} % |")
            continue
        sc, unit = next(fmt[s] for s in fmt if k.endswith(s))
        L.append(f"| {k} | {v * sc:.3g} {unit} |")
    return "\n".join(L) + "\n"


BEGIN, END = "<!-- hand:begin (generated by make hand) -->", "<!-- hand:end -->"


def insert_generated(doc, text: str, begin: str = BEGIN, end: str = END) -> None:
    """Replace the generated section of a document (between the markers)."""
    from .errors import LolatchError
    body = doc.read_text() if doc.is_file() else ""
    if begin not in body or end not in body:
        raise LolatchError(f"{doc} has no generated section: add the lines {begin!r} and {end!r}")
    head, rest = body.split(begin, 1)
    _, tail = rest.split(end, 1)
    doc.write_text(head + begin + "\n" + text + end + tail)
