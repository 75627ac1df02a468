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

T = ("@tap", "@tap")   # a tap column: substrate tie under VSS, NWell tie under VDD (lolatch_place.TAP)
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


def shifter(p: str, core: str = "mixed") -> list:
    """A level shifter left to right: the VDDL input inverters (xil2 drives LB, xil drives NB), their
    well gap, the core, the output inverter. The pmos core is two chains back to back, vdd-LA-pa-XA-a | b-XB-pb-LB-vdd, so each
    cross-coupled node (a: XA drain and XB gate, b: XB drain and XA gate) stays within two columns.
    core='gap': the nmos NA, NB, UB fill the well gap (a-NA-vss-NB-b-UB-vdd, b next to the core), the
    narrowest row; core='mixed': NA alone in the gap (slid next to the core, no strip shared with the
    input inverter), UB under LA (one poly line, clk_l), NB under XB (b next to b)."""
    xil = [(f"{p}xil2.MMP", f"{p}xil2.MMN"), (f"{p}xil.MMP", f"{p}xil.MMN")]   # xil (inb: NB) nearer
    xo = (f"{p}xo.MMP", f"{p}xo.MMN")
    if core == "gap":
        return [*xil, (None, f"{p}MMNA"), (None, f"{p}MMNB"), (None, f"{p}MMUB"),
                (f"{p}MMLA", None), (f"{p}MMXA", None), (f"{p}MMXB", None), (f"{p}MMLB", None), xo]
    if core == "mixed":
        return [*xil, B, (None, f"{p}MMNA"), (f"{p}MMLA", f"{p}MMUB"), (f"{p}MMXA", None),
                (f"{p}MMXB", f"{p}MMNB"), (f"{p}MMLB", None), xo]
    raise ValueError(f"no shifter core {core!r}")


FF_GEN = {
    # the clock generator next to the master gate; clk/clkb reach the slave across the master side
    "std": ["xgen.xi", "xgen.xt", "xff.xtgm", "xff.xinvm", "xff.xtgs", "xff.xinvs", "xdi"],
    # the slave next to the generator (y, q short, the output inverter's cs strip shared with the
    # transmission gate's); the master next to the data inverter (dff short)
    "slave": ["xgen.xt", "xgen.xi", "xff.xtgs", "xff.xinvs", "xff.xinvm", "xff.xtgm", "xdi"],
    # both transmission gates against the generator (clk/clkb span two columns), the master gate
    # nearer; x and m run back across the slave gate to the inverters, the data inverter at the end
    "tg": ["xgen.xt", "xgen.xi", "xff.xtgm", "xff.xtgs", "xff.xinvs", "xff.xinvm", "xdi"],
}


def block(core: str = "mixed", ff: str = "tg", data_core: str = "gap") -> list:
    """The block in signal order: clock shifter, clock generator and flip-flop, data inverter, data
    shifter mirrored; a tap column at each end (each VDDL well) and one in the VDD well."""
    cols = [T, *shifter("xlsc.", core)]
    cols += [(f"{d}.MMP", f"{d}.MMN") for d in FF_GEN[ff]]
    cols += [T, *reversed(shifter("xlsd.", data_core)), T]
    return cols


COLUMNS["lolatch_ls"] = [T, *shifter("", "gap"), T]
# Measured (sizes of 16 Dec, typical, VDDL 0.9 V, 2 fF, Magic R+C): clk_l -> q +13 % for the mixed
# clock shifter with the slave order, +24 % gap/slave, +44 % gap/std.
# 'tg': the least B7 clk_l -> q degradation of eight generator/flip-flop orders at five corners, but LS6
# and B2 setup worse post-layout (figures and the trade: docs/signoff.md, 'Floorplan of the generator').
COLUMNS["lolatch"] = block("mixed", "tg", "gap")
VARIANTS: dict[str, list] = {        # alternatives for exploration (lolatch_gen -rd variant=K)
    "lolatch": [block(c, f, "gap") for c in ("gap", "mixed") for f in ("std", "slave", "tg")],
}

# Router weights: the cost of a net's capacitance relative to an ordinary net, 1 + the percentage by
# which 1 fF on that net slows clk_l -> q of the block (typical, VDDL 0.9 V, 2 fF load; measured on
# the schematic with a lumped capacitor, mean of both edges), so the clock path gets the short, quiet
# routes.
WEIGHTS: dict[str, dict[str, float]] = {
    "lolatch": {"xlsc.inb": 3.3, "xlsc.inb2": 2.5, "xlsc.b": 6.4, "xlsc.pb": 3.2, "xlsc.a": 2.2,
                "xlsc.pa": 1.8, "cs": 3.4, "clk": 2.6, "clkb": 3.7, "xff.y": 4.3, "q": 2.7},
    "lolatch_dffa": {"x": 2.0, "m": 2.0, "y": 3.0, "q": 2.0, "clk": 3.0, "clkb": 3.0},
    "lolatch_dffb": {"x": 2.0, "xc2m.np": 1.5, "m": 2.0, "xc2s.np": 1.5, "q": 2.0},
    "lolatch_clkgen": {"clk": 2.0, "clkb": 2.0, "s": 1.5},
    "lolatch_ls": {"inb": 2.0, "inb2": 1.5, "b": 2.5, "a": 1.5, "out": 1.5},
}
# Pairs of nets that switch against each other (a coupling between them counts twice, Miller): the
# router keeps them apart harder than other neighbours (weight per node beside each other).
_FF_PAIRS = {("clk", "clkb"): 4.0, ("x", "m"): 2.0, ("y", "q"): 2.0}
_LS_PAIRS = {("a", "b"): 3.0, ("in_l", "inb"): 2.0}
AVOID: dict[str, dict[tuple[str, str], float]] = {
    "lolatch": {("clk", "clkb"): 4.0, ("xff.y", "q"): 3.0, ("xff.x", "xff.m"): 2.0,
                ("xlsc.a", "xlsc.b"): 4.0, ("clk_l", "xlsc.inb"): 2.0, ("xlsc.b", "cs"): 3.0,
                ("cs", "clk"): 3.0, ("xlsd.a", "xlsd.b"): 2.0, ("d_l", "xlsd.inb"): 2.0},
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
AREA_LIMIT = {"lolatch": 105.0, "lolatch_dffa": 20.0}   # um2 (rows B6, FF10): larger rows are not tried
AREA_WEIGHT = 0.002    # per um2: how much a larger row counts against its capacitance

# ---- a cell for a digital row (issue 12, exploration): two rows of the kit's standard-cell pitch
ROWS: dict[str, list] = {}            # cell type -> one column list per row (bottom row first)
TWO_ROW = {"pitch": 3780,             # row height (nm): the kit's standard-cell row
           "edge_wells": {"vdd"},     # the only well net that may reach the cell's edge
           "rail_ties": True}         # NWell ties under the VDD rail (no tap columns)
EDGE_CLEAR = 1800                     # other wells keep NW.b1 from the edge (a neighbour's well may be there)
PIN_TRACK_PITCH = 420                 # Metal2 routing tracks of the digital flow (x from the cell origin)
STRAP_VIA_PITCH = 2000                # via stacks between a rail and its Metal3 strap, at least this far apart

NT = (None, "@tap")    # a substrate tie alone (no NWell tie): in the edge strip a well may not reach
A_ = ("@align", "@align")


def shifter2(p: str) -> tuple[list, list]:
    """A shifter for a two-row block: (its VDDL inverters, the rest). The rest starts with the nmos-only
    pull-downs (they sit in the well gap, next to the core), then the aligned core (vdd-LA-pa-XA-a |
    b-XB-pb-LB-vdd) and the output inverter."""
    vddl = [(f"{p}xil2.MMP", f"{p}xil2.MMN"), (f"{p}xil.MMP", f"{p}xil.MMN")]
    gap = [(None, f"{p}MMNA"), (None, f"{p}MMNB"), (None, f"{p}MMUB")]
    core = [(f"{p}MMLA", None), (f"{p}MMXA", None), (f"{p}MMXB", None), (f"{p}MMLB", None),
            (f"{p}xo.MMP", f"{p}xo.MMN")]
    return vddl, gap + [A_] + core


def block2(split: str = "slave_low") -> list[list]:
    """The block in two rows of the kit's 3.78 um pitch, VSS at the bottom and top edges, the VDD rail
    between them (its NWell ties under it: no tap columns). Both rows start with a substrate tie in the
    edge strip where no VDDL well may lie (EDGE_CLEAR), then their shifter's VDDL inverters (one VDDL well
    across both rows), the well gap (the pull-downs) and the VDD well, aligned in both rows. Row 0
    (bottom): the data shifter, the data inverter and the flip-flop's master with the slave gate (m
    shared); row 1 (top): the clock shifter, the generator above the two gates and the output inverter
    above the slave gate. 'ff_low': the whole flip-flop in row 0; 'ff_split': master in row 0, slave in
    row 1. Measured (docs/signoff.md, 'Layout v2'): 106.0 um2 and more wire than the one-row block."""
    d_vddl, d_rest = shifter2("xlsd.")
    c_vddl, c_rest = shifter2("xlsc.")
    dev = lambda names: [(f"{n}.MMP", f"{n}.MMN") for n in names]   # noqa: E731
    if split == "slave_low":
        low = dev(["xdi", "xff.xtgm", "xff.xinvm", "xff.xtgs"])
        high = dev(["xgen.xt", "xgen.xi", "xff.xinvs"])
    elif split == "ff_low":
        low = dev(["xdi", "xff.xtgm", "xff.xinvm", "xff.xtgs", "xff.xinvs"])
        high = dev(["xgen.xi", "xgen.xt"])
    elif split == "ff_split":
        low = dev(["xdi", "xff.xtgm", "xff.xinvm"])
        high = dev(["xgen.xi", "xgen.xt", "xff.xtgs", "xff.xinvs"])
    else:
        raise ValueError(f"no split {split!r}")
    row0 = [NT, *d_vddl, *d_rest, *low]
    row1 = [NT, *c_vddl, *c_rest, *high]
    return [row0, row1]


VARIANTS["lolatch"] += [block2(s) for s in ("slave_low", "ff_low", "ff_split")]   # -rd variant=6 .. 8
