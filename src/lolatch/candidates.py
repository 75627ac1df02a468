"""Hand estimates of the block-v2 candidates (issue 22), from the hand-analysis model of hand.py.

Each candidate is the block's flattened device list (sizes from the xschem netlist, or the same list with
the flip-flop swapped) and its capture path, clk_l -> q, as a list of nodes. The model is the one of
docs/hand_analysis.md: device parameters per µm from DC and transient runs of the kit models (hand.tech),
Elmore delays K·R·C with K = ln 2, and one current-starved stage for the shifter's pull-down (its nmos at
V_gs = VDDL against nothing: the limiter is off at VDDL = VDD). Every node carries WIRE_F of wiring, the
issue's figure for a compact row. Leakage counts the off devices of the worst input state from the kit's
per-µm off currents; energy the nodes that switch per cycle at 1 GHz; area the gate columns of a row of
the kit's pitch. Estimates, not simulations: `lolatch hand` writes them into docs/block.md before the
candidates are simulated, and docs/attempts.md puts the extracted figures beside them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import hand
from .corners import Corner

WIRE_F = 1.5e-15          # wiring per node of a compact row (issue 22's figure for the capture path)
K = math.log(2)           # Elmore step response; replaced by eq. 7's K calibrated on the ring (k_fit)


@dataclass(frozen=True)
class Dev:
    name: str
    type: str     # n | p
    d: str
    g: str
    s: str
    w: float      # m
    l: float      # m


def _cap(t: hand.Tech, devs: list[Dev], net: str, wire: bool = True) -> float:
    """Gate and diffusion capacitance on `net` (per-µm figures scaled by W), plus the wiring."""
    c = WIRE_F if wire else 0.0
    for d in devs:
        dev = t.n if d.type == "n" else t.p
        if d.g == net:
            c += dev.c_g_f_per_um * d.w * 1e6 * (d.l / 0.13e-6)
        c += dev.c_d_f_per_um * d.w * 1e6 * ((d.d == net) + (d.s == net))
    return c


def _drivers(devs: list[Dev], out: str, typ: str, gate: str | None = None) -> list[Dev]:
    return [d for d in devs if d.type == typ and out in (d.d, d.s) and (gate is None or d.g == gate)]


def _r(t: hand.Tech, d: Dev) -> float:
    dev = t.n if d.type == "n" else t.p
    return dev.r_eq_ohm_um / (d.w * 1e6) * (d.l / 0.13e-6)


def capture_path_s(t: hand.Tech, c: Corner, vddl_v: float, devs: list[Dev], ff: str, k: float = K) -> dict:
    """clk_l -> q of a v2 candidate: cs falls through the clock shifter's pull-down (nmos, gate clk_l,
    V_gs = VDDL), clk rises through the generator's inverter, the slave passes y (DFFA: gate + inverter;
    DFFB: its clocked inverter drives q)."""
    pd = _drivers(devs, "cs", "n", "clk_l")
    i_pd = sum(hand.i_drive_a_per_um(c, "n", vddl_v, c.vdd_v / 2) * d.w * 1e6 for d in pd)
    t_cs = _cap(t, devs, "cs") * (c.vdd_v / 2) / i_pd
    inv_p = _drivers(devs, "clk", "p", "cs")
    t_clk = k * min(_r(t, d) for d in inv_p) * _cap(t, devs, "clk")
    out = {"t_cs_s": t_cs, "t_clk_s": t_clk}
    if ff == "dffa":
        tg = [d for d in devs if d.name.startswith("xff.xtgs")]
        r_tg = t.r_tg(*[d.w for d in sorted(tg, key=lambda d: d.type, reverse=True)])
        out["t_y_s"] = k * r_tg * _cap(t, devs, "xff.y")
        inv = _drivers(devs, "q", "p")
        out["t_q_s"] = k * 0.5 * sum(_r(t, d) for d in _drivers(devs, "q", "p") + _drivers(devs, "q", "n")) \
            * _cap(t, devs, "q") if inv else 0.0
    else:
        stack = [d for d in devs if d.name.startswith("xff.xc2s")]
        r = 0.5 * sum(_r(t, d) for d in stack)
        out["t_q_s"] = k * r * _cap(t, devs, "q")
    out["total_s"] = sum(v for k, v in out.items() if k.startswith("t_"))
    out["stages"] = 2 + (2 if ff == "dffa" else 1)
    return out


def leakage_a(c_hot: Corner, devs: list[Dev]) -> float:
    """Sub-threshold leakage of a worst state, estimated as half of every device's width off (each
    inverter, gate pair and shifter side has one device of each pair off), at the kit's per-µm off
    current of its length (longer nmos leak more here, longer pmos less: hand.i_off_a_per_um at L)."""
    i_n = hand.i_off_a_per_um(c_hot, "n")
    i_p = hand.i_off_a_per_um(c_hot, "p")
    tot = 0.0
    for d in devs:
        scale = (d.l / 0.13e-6) if d.type == "n" else (0.13e-6 / d.l) ** 2.5
        tot += 0.5 * d.w * 1e6 * (i_n if d.type == "n" else i_p) * scale
    return tot


def energy_j(t: hand.Tech, devs: list[Dev], vdd: float = 1.2) -> float:
    """Per clock cycle: the clock nodes (cs, clk, clkb, the clock shifter's a) charge once, the data nodes
    (db, dff, the data shifter's a, x, m, y, q) every other cycle (data toggling)."""
    clock = ("cs", "clk", "clkb", "xlsc.a", "xlsc.pb")
    data = ("db", "dff", "xlsd.a", "xlsd.pb", "xff.x", "xff.m", "xff.y", "q")
    return vdd ** 2 * (sum(_cap(t, devs, n) for n in clock) + 0.5 * sum(_cap(t, devs, n) for n in data))


def area_um2(devs: list[Dev], band_n_um: float = 0.75, band_p_um: float = 1.0) -> float:
    """Gate columns of the busier band (a device wider than its band is folded) and one diffusion break
    per shifter side, in a row of the kit's pitch."""
    cols = {"n": 0, "p": 0}
    for d in devs:
        band = band_n_um if d.type == "n" else band_p_um
        cols[d.type] += math.ceil(d.w * 1e6 / band - 1e-9) * (1 + (d.l - 0.13e-6) / 0.5e-6)
    return hand.area_um2(round(max(cols.values())), 6)


def from_netlist(devices) -> list[Dev]:
    return [Dev(d.name, d.type, d.d, d.g, d.s, d.w, d.l) for d in devices]


def swap_ff(devs: list[Dev], ff_devs: list[Dev], ports: dict[str, str]) -> list[Dev]:
    """The block with its flip-flop replaced: `ff_devs` (a flip-flop cell's devices, its nets renamed by
    `ports`, inner nets prefixed xff.) instead of the xff.* devices."""
    ren = lambda n: ports.get(n, n if n in ("vdd", "vss") else f"xff.{n}")   # noqa: E731
    keep = [d for d in devs if not d.name.startswith("xff.")]
    return keep + [Dev(f"xff.{d.name}", d.type, ren(d.d), ren(d.g), ren(d.s), d.w, d.l) for d in ff_devs]


def report() -> str:
    """The generated table of docs/block.md: each v2 candidate's estimates (typical VDDL 1.2 V unless
    named; leakage at fast, 125 °C)."""
    import time
    from .corners import corner
    from .signoff import layout, spice
    subs = spice.parse(layout.lvs_netlist().read_text())
    blk = from_netlist(spice.flatten(subs, "lolatch"))
    dffb = from_netlist(spice.flatten(subs, "lolatch_dffb"))
    ports = {"d": "dff", "clk": "clk", "clkb": "clkb", "q": "q"}
    cands = [("DFFA (the block in xschem/)", "dffa", blk),
             ("DFFB in its place (C2MOS slave drives q)", "dffb", swap_ff(blk, dffb, ports))]
    from .measure import t_osc_s
    typ, slow = corner("typical"), corner("slow")
    t_typ, t_slow = hand.tech(typ), hand.tech(slow)
    k_fit = t_osc_s(typ) / hand.rc_inverter_stage_s(t_typ, 1.0)["t_osc_s"]   # eq. 7's K, as in hand.estimates
    hot = corner("fast").at_temp(125.0)
    L = [f"Generated by `make hand` on {time.strftime('%Y-%m-%d')} (`src/lolatch/candidates.py`): the hand model "
         f"on the block's devices from the xschem netlist, {WIRE_F * 1e15:g} fF of wiring per node, eq. 7's K = "
         f"{k_fit:.2f} (calibrated on the typical ring, as in docs/hand_analysis.md).", "",
         "| candidate | stages clk_l -> q | cs falls | clk rises | slave + output | B3 typ 1.2 V | B3 slow 0.7 V | "
         "LS6 fast 125 °C | B4 | B6 |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, ff, devs in cands:
        a = capture_path_s(t_typ, typ, 1.2, devs, ff, k_fit)
        b = capture_path_s(t_slow, slow, 0.7, devs, ff, k_fit)
        slave = a.get("t_y_s", 0.0) + a["t_q_s"]
        L.append(f"| {name} | {a['stages']} | {a['t_cs_s'] * 1e12:.0f} ps | {a['t_clk_s'] * 1e12:.0f} ps | "
                 f"{slave * 1e12:.0f} ps | {a['total_s'] * 1e12:.0f} ps | {b['total_s'] * 1e12:.0f} ps | "
                 f"{leakage_a(hot, devs) * 1e9:.0f} nA | {energy_j(t_typ, devs) * 1e15:.0f} fJ | "
                 f"{area_um2(devs):.0f} um2 |")
    return "\n".join(L) + "\n"


BEGIN, END = "<!-- candidates:begin (generated by make hand) -->", "<!-- candidates:end -->"
