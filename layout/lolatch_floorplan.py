"""Placement intent of each lolatch cell: its device columns, left to right, by netlist device name.

A column holds at most one pmos (upper band) and one nmos (lower band) at one x. Neighbours in a band
share a source/drain strip wherever their nets allow (lolatch_place.py), so the orders below follow the
diffusion chains (Euler paths) of each cell; a column whose pmos and nmos have the same gate net gets
one poly line. Sizes are not here: they come from the xschem netlist. The VDDL-domain pmos (body on
vddl) get their own NWell, kept 1.8 um from the vdd NWell (NW.b1); nmos-only columns fill that gap.
T is a tap column (one per well), B stops diffusion sharing. The orders put the clock path's
connected devices side by side (WEIGHTS: which nets matter, AVOID: which must not run together).
"""
from __future__ import annotations

PL_TAP = "@tap"        # lolatch_place.TAP: a tie in one band
T = (PL_TAP, PL_TAP)   # a tap column: substrate tie under VSS, NWell tie under VDD (lolatch_place.TAP)
B = ("|", "|")         # no diffusion shared across this point (lolatch_place.BREAK)

COLUMNS: dict[str, list[tuple[str | None, str | None]]] = {
    "lolatch_inv": [("MMP", "MMN"), T],
    "lolatch_tg": [("MMP", "MMN"), T],
    # vdd-PD-np-PC-y over vss-ND-nn-NC-y
    "lolatch_c2inv": [("MMPD", "MMND"), ("MMPC", "MMNC"), T],
    "lolatch_clkgen": [("xi.MMP", "xi.MMN"), ("xt.MMP", "xt.MMN"), T],
    # signal order, both bands: d-TGm-x | vdd/vss-INVm-m-TGs-y | vdd/vss-INVs-q (m shared)
    "lolatch_dffa": [("xtgm.MMP", "xtgm.MMN"), ("xinvm.MMP", "xinvm.MMN"),
                     ("xtgs.MMP", "xtgs.MMN"), ("xinvs.MMP", "xinvs.MMN"), T],
    # x-PCm-np-PDm-vdd-PDs-np-PCs-q (and the nmos mirror)
    "lolatch_dffb": [("xc2m.MMPC", "xc2m.MMNC"), ("xc2m.MMPD", "xc2m.MMND"),
                     ("xc2s.MMPD", "xc2s.MMND"), ("xc2s.MMPC", "xc2s.MMNC"), T],
}


def shifter(p: str, tap: str | None = None) -> list:
    """The level shifter (block v2, no VDDL well) left to right, its output b (the block's cs / db) in the
    middle: the limiter MLB (gate in_l) alone over `tap` (a substrate tie in the nmos band: the block's
    substrate ties, in a digital row where no tap column is drawn), then MPB over MNB (both drains on b,
    one column), then MPA over MNA (a). The pmos chain vdd-LB-pb-PB-b | a-PA-vdd; b reaches MPA's gate in
    the next column and the generator (or the data inverter) right after it."""
    return [(f"{p}MMLB", tap), (f"{p}MMPB", f"{p}MMNB"), (f"{p}MMPA", f"{p}MMNA")]


FF_GEN = {
    # block v2: the slave gate and its inverter against the generator (clk/clkb, y and q short), then the
    # master gate and inverter next to the data inverter (dff and x short; m runs back to the slave gate)
    "slave_first": ["xgen.xt", "xgen.xi", "xff.xtgs", "xff.xinvs", "xff.xtgm", "xff.xinvm", "xdi"],
    # block v2: the flip-flop as a chain against the generator: output inverter, slave gate, master
    # inverter, master gate, data inverter (q, y, m, x, dff each between neighbours; clk/clkb reach the
    # slave gate two columns and the master gate four columns from the generator)
    "chain": ["xgen.xt", "xgen.xi", "xff.xinvs", "xff.xtgs", "xff.xinvm", "xff.xtgm", "xdi"],
    # the clock generator next to the master gate; clk/clkb reach the slave across the master side
    "std": ["xgen.xi", "xgen.xt", "xff.xtgm", "xff.xinvm", "xff.xtgs", "xff.xinvs", "xdi"],
    # the slave next to the generator (y, q short, the output inverter's cs strip shared with the
    # transmission gate's); the master next to the data inverter (dff short)
    "slave": ["xgen.xt", "xgen.xi", "xff.xtgs", "xff.xinvs", "xff.xinvm", "xff.xtgm", "xdi"],
    # both transmission gates against the generator (clk/clkb span two columns), the master gate
    # nearer; x and m run back across the slave gate to the inverters, the data inverter at the end
    "tg": ["xgen.xt", "xgen.xi", "xff.xtgm", "xff.xtgs", "xff.xinvs", "xff.xinvm", "xdi"],
}


def block(ff: str = "tg") -> list:
    """The block in signal order, one row. 'tg' / 'std' / 'slave': clock shifter (its output cs next to
    the generator), the generator and the flip-flop in that order, data inverter, data shifter mirrored.
    'data_first': the data shifter, the data inverter and the flip-flop in signal order (dff, x, m, y
    short), then the generator and the clock shifter mirrored (cs short; clk/clkb reach back to both
    gates). One well (VDD): in a digital row (ROWS) its ties lie under the VDD rail, no tap column."""
    dev = lambda names: [(f"{d}.MMP", f"{d}.MMN") for d in names]   # noqa: E731
    if ff == "data_first":
        return [*shifter("xlsd.", PL_TAP), *dev(["xdi", "xff.xtgm", "xff.xinvm", "xff.xtgs", "xff.xinvs",
                                                 "xgen.xi", "xgen.xt"]), *reversed(shifter("xlsc.", PL_TAP))]
    return [*shifter("xlsc.", PL_TAP), *dev(FF_GEN[ff]), *reversed(shifter("xlsd.", PL_TAP))]


COLUMNS["lolatch_ls"] = [*shifter(""), T]
COLUMNS["lolatch"] = [T, *block("tg"), T]      # the block outside a digital row (exploration)
VARIANTS: dict[str, list] = {        # alternatives for exploration (lolatch_gen -rd variant=K)
    "lolatch": [block(f) for f in ("std", "slave", "tg", "slave_first", "data_first")],
}

# Router weights: the cost of a net's capacitance relative to an ordinary net, 1 + the percentage by
# which 1 fF on that net slows clk_l -> q of the block (typical, VDDL 0.9 V, 2 fF load; measured on
# the schematic with a lumped capacitor, mean of both edges), so the clock path gets the short, quiet
# routes.
WEIGHTS: dict[str, dict[str, float]] = {
    "lolatch": {"cs": 5.0, "xlsc.a": 1.5, "xlsc.pb": 2.0, "clk": 2.6, "clkb": 3.7, "xff.y": 4.3, "q": 2.7},
    "lolatch_dffa": {"x": 2.0, "m": 2.0, "y": 3.0, "q": 2.0, "clk": 3.0, "clkb": 3.0},
    "lolatch_dffb": {"x": 2.0, "xc2m.np": 1.5, "m": 2.0, "xc2s.np": 1.5, "q": 2.0},
    "lolatch_clkgen": {"clk": 2.0, "clkb": 2.0, "s": 1.5},
    "lolatch_ls": {"out": 2.5, "a": 1.5, "pb": 1.5},
}
# Pairs of nets that switch against each other (a coupling between them counts twice, Miller): the
# router keeps them apart harder than other neighbours (weight per node beside each other).
_FF_PAIRS = {("clk", "clkb"): 4.0, ("x", "m"): 2.0, ("y", "q"): 2.0}
_LS_PAIRS = {("a", "out"): 3.0, ("in_l", "out"): 2.0}
AVOID: dict[str, dict[tuple[str, str], float]] = {
    "lolatch": {("clk", "clkb"): 4.0, ("xff.y", "q"): 3.0, ("xff.x", "xff.m"): 2.0,
                ("xlsc.a", "cs"): 4.0, ("clk_l", "cs"): 2.0, ("cs", "clk"): 3.0,
                ("xlsd.a", "db"): 2.0, ("d_l", "db"): 2.0},
    "lolatch_dffa": _FF_PAIRS,
    "lolatch_dffb": _FF_PAIRS,
    "lolatch_ls": _LS_PAIRS,
    "lolatch_clkgen": {("clk", "clkb"): 4.0, ("s", "clk"): 2.0},
}
TEMPLATE_TRIES = 1     # band-height choices (smallest rows first) routed per channel size; least C wins
MAX_CHANNEL = 4        # channel rows tried: 2 .. MAX_CHANNEL
# DFFA alone (long benches on its extracted netlist, 16 Dec): with 3 channel rows (15.8 um2) t_s + t_d is
# 227 ps at slow (FF1, limit 220) and f_max 1.798x the kit's (FF5, 1.8); with 4 rows and clk/clkb weighted
# 3.0 (17.5 um2) 218.5 ps and 1.848x, hold +1.0 ps at slow (FF9, limit 0); clk/clkb at 1.5 put a non-
# monotonic skew limit at slow (FF6); at 4.0 or 5.0 the router falls back to 3 rows (FF1 237 ps, hold
# -1.8 ps).
AREA_WEIGHT = 0.002    # per um2: how much a larger row counts against its capacitance
# (the area limits, rows B6 and FF10, come from the spec table through the generator's input: larger
# rows are tried only when nothing fits them)

# ---- a cell for a digital row: rows of the kit's standard-cell pitch (block v2: one row)
ROWS: dict[str, list] = {"lolatch": [block("slave_first")]}   # cell type -> one column list per row (bottom first)
TWO_ROW = {"pitch": 3780,             # row height (nm): the kit's standard-cell row
           "site": 480,               # site width (nm): the OpenROAD platform's CoreSite (tests/test_rowfit.py)
           "edge_wells": {"vdd"},     # the only well net that may reach the cell's edge
           "rail_ties": True}         # NWell ties under the VDD rail (no tap columns)
EDGE_CLEAR = 1800                     # other wells keep NW.b1 from the edge (a neighbour's well may be there)
PIN_TRACK_PITCH = 420                 # Metal2 routing tracks of the digital flow (x from the cell origin)
STRAP_VIA_PITCH = 2000                # via stacks between a rail and its Metal3 strap, at least this far apart
FREE_STRAPS = ("vddl",)               # supplies with no rail (only gates on them): a Metal4 strap across the cell
FREE_STRAP_Y = 700                    # nm: its row, the Metal3 row nearest this height (over the nmos band)
FREE_STRAP_REACH = 600                # nm: its Metal3 landings, the row's nodes this near each of its gates
