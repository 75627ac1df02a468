"""SPICE decks of the benches, around xschem netlists of the cells.

Ideal sources live only here (test benches); the cells under test are the xschem subcircuits.
Times in s, voltages in V.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .corners import Corner
from .errors import LolatchError
from .netlist import netlist_cells
from .tools import kit_root

T_EDGE_S = 10e-12          # 0-100 % rise/fall time of the ideal clock and data sources
CHAIN_STAGES = 3           # the paper's odd inverter chain (Fig. 7), configurable per call
T_MAX_STEP_S = 2e-12       # largest simulator step (crossings move < 0.1 ps against 0.5 ps steps)


@dataclass(frozen=True)
class FlipFlop:
    """A flip-flop under test: its subcircuit and how its pins are wired."""
    name: str
    cell: str
    two_phase: bool          # clk and clkb inputs (ours) or a single CLK (the kit's reference)
    kit_cell: bool = False   # simulated from the kit's netlist as a reference, never placed in the block
    overrides: dict[str, str] = field(default_factory=dict)   # per-device sizes, e.g. {'c2s_wnc': '0.15u'}

    def with_overrides(self, **sizes: str) -> "FlipFlop":
        return FlipFlop(self.name, self.cell, self.two_phase, self.kit_cell, {**self.overrides, **sizes})

    def instance(self, d: str, q: str, clk: str, clkb: str) -> str:
        if self.kit_cell:
            # sg13g2_dfrbp_1: Q Q_N CLK D RESET_B VDD VSS (reset held inactive)
            return f"xdut {q} xdut_qn {clk} {d} vdd vdd 0 {self.cell}"
        ov = " ".join(f"{k}={v}" for k, v in self.overrides.items())
        return f"xdut {d} {clk} {clkb} {q} vdd 0 {self.cell} {ov}".rstrip()


FLIPFLOPS: dict[str, FlipFlop] = {
    "dffa": FlipFlop("dffa", "lolatch_dffa", True),
    "dffb": FlipFlop("dffb", "lolatch_dffb", True),
    "dfrbp_1": FlipFlop("dfrbp_1", "sg13g2_dfrbp_1", False, kit_cell=True),
}


def flipflop(name: str) -> FlipFlop:
    try:
        return FLIPFLOPS[name]
    except KeyError:
        raise LolatchError(f"unknown flip-flop {name!r}: use one of {', '.join(FLIPFLOPS)}") from None


def header(title: str, corner: Corner, cells: list[str]) -> str:
    """Models, temperature, supply and the cells' netlist."""
    lines = [f"* lolatch bench: {title} at {corner.label()}",
             f".lib cornerMOSlv.lib {corner.mos}",
             f".temp {corner.temp_c:g}",
             f".include {netlist_cells(cells)}",
             ".option reltol=1e-4",
             f"vvdd vdd 0 {corner.vdd_v:g}"]
    return "\n".join(lines) + "\n"


def _ff_cells(ff: FlipFlop) -> list[str]:
    return ["lolatch_inv"] if ff.kit_cell else [ff.cell, "lolatch_inv"]


def _ff_includes(ff: FlipFlop) -> str:
    if not ff.kit_cell:
        return ""
    return f".include {kit_root() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}\n"


def chain(first: str, last: str, n: int, prefix: str = "xc", node_prefix: str | None = None) -> str:
    """n lolatch_inv in series from node `first` to node `last` (inner nodes node_prefix1, 2, ...)."""
    if n < 1:
        raise LolatchError(f"an inverter chain needs at least one stage, not {n}")
    node_prefix = node_prefix or prefix + "n"
    nodes = [first] + [f"{node_prefix}{i}" for i in range(1, n)] + [last]
    return "".join(f"{prefix}{i} {nodes[i]} {nodes[i + 1]} vdd 0 lolatch_inv\n" for i in range(n))


def clock_sources(corner: Corner, period_s: float, t0_s: float, skew_s: float) -> str:
    """clk rising at t0 + k*T, 50 % duty at mid-swing; clkb its complement delayed by skew_s
    (skew > 0: clkb late, clk leading)."""
    v = corner.vdd_v
    pw = period_s / 2 - T_EDGE_S
    return (f"vclk clk 0 pulse(0 {v:g} {t0_s:.6e} {T_EDGE_S:.3e} {T_EDGE_S:.3e} {pw:.6e} {period_s:.6e})\n"
            f"vclkb clkb 0 pulse({v:g} 0 {t0_s + skew_s:.6e} {T_EDGE_S:.3e} {T_EDGE_S:.3e} {pw:.6e} {period_s:.6e})\n")


@dataclass(frozen=True)
class Div2Deck:
    deck: str
    analysis: str
    t0_s: float          # first clk rising edge starts here (50 % point at t0 + T_EDGE_S/2)
    period_s: float
    cycles: int


def div2_deck(ff: FlipFlop, corner: Corner, freq_hz: float, skew_s: float = 0.0,
              n_stages: int = CHAIN_STAGES, cycles: int = 16) -> Div2Deck:
    """The paper's Fig. 7: q -> odd inverter chain -> d, clocked at freq_hz."""
    if n_stages % 2 == 0:
        raise LolatchError(f"the divide-by-two chain needs an odd number of inverters, not {n_stages}")
    per = 1.0 / freq_hz
    t0 = per / 2 + abs(skew_s)
    deck = header(f"divide-by-two, {ff.name}, {n_stages}-stage chain", corner, _ff_cells(ff))
    deck += _ff_includes(ff)
    deck += clock_sources(corner, per, t0, skew_s)
    deck += ff.instance("d", "q", "clk", "clkb") + "\n"
    deck += chain("q", "d", n_stages)
    tstop = t0 + (cycles + 0.3) * per   # not on a source breakpoint (ngspice then stalls)
    step = max(T_MAX_STEP_S, per / 250)
    return Div2Deck(deck, f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}", t0, per, cycles)


def ring_deck(corner: Corner, n_stages: int = CHAIN_STAGES) -> tuple[str, str]:
    """Ring oscillator of the same inverter chain (the paper's t_osc bench)."""
    if n_stages % 2 == 0 or n_stages < 3:
        raise LolatchError(f"a ring oscillator needs an odd number >= 3 of inverters, not {n_stages}")
    deck = header(f"{n_stages}-stage ring oscillator", corner, ["lolatch_inv"])
    deck += chain("r0", "r0", n_stages, prefix="xr", node_prefix="r")
    deck += f".ic v(r0)=0 v(r1)={corner.vdd_v:g}\n"
    return deck, f"tran {T_MAX_STEP_S:.3e} 3e-9 0 {T_MAX_STEP_S:.3e} uic"


@dataclass(frozen=True)
class CaptureDeck:
    deck: str
    analysis: str
    t_edge1_s: float     # first capture edge (loads the old value)
    t_edge2_s: float     # the edge under test


def capture_deck(ff: FlipFlop, corner: Corner, d_final: int, t_change_s: float, *, hold: bool = False,
                 n_stages: int = CHAIN_STAGES, period_s: float = 500e-12) -> CaptureDeck:
    """Stand-alone flip-flop: d from an inverter driven by an ideal source, q loaded by the chain.

    Setup (hold=False): d starts at not d_final and changes to d_final at source time t_change_s;
    edge 1 captures the old value, edge 2 (the one under test) should capture d_final.
    Hold (hold=True): d is d_final from the start of the second cycle and changes back at t_change_s;
    edge 2 should still capture d_final.
    """
    v = corner.vdd_v
    t0 = 200e-12
    e2 = t0 + period_s
    # the source drives an inverter, so its level is the complement of d
    src = lambda bit: 0.0 if bit else v  # noqa: E731
    if not hold:
        pts = [(0, src(1 - d_final)), (t_change_s, src(1 - d_final)), (t_change_s + T_EDGE_S, src(d_final))]
    else:
        t_set = t0 + 0.5 * period_s
        pts = [(0, src(1 - d_final)), (t_set, src(1 - d_final)), (t_set + T_EDGE_S, src(d_final)),
               (t_change_s, src(d_final)), (t_change_s + T_EDGE_S, src(1 - d_final))]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise LolatchError(f"data change at {t_change_s * 1e12:.1f} ps lies outside the capture bench's window")
    pwl = " ".join(f"{t:.6e} {val:g}" for t, val in pts)
    deck = header(f"capture ({'hold' if hold else 'setup'}), {ff.name}", corner, _ff_cells(ff))
    deck += _ff_includes(ff)
    deck += clock_sources(corner, period_s, t0, 0.0)
    deck += f"vdin din 0 pwl({pwl})\n"
    deck += "xdrv din d vdd 0 lolatch_inv\n"
    deck += ff.instance("d", "q", "clk", "clkb") + "\n"
    deck += chain("q", "qload", n_stages, prefix="xl")
    tstop = e2 + 0.45 * period_s
    return CaptureDeck(deck, f"tran {T_MAX_STEP_S:.3e} {tstop:.6e} 0 {T_MAX_STEP_S:.3e}",
                       t0 + T_EDGE_S / 2, e2 + T_EDGE_S / 2)
