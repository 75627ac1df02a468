"""Layout generator of the lolatch cells and block (KLayout Python, run by `klayout -zz -r`).

    klayout -zz -r layout/lolatch_gen.py -rd layoutdir=layout -rd spec=SPEC.json -rd out=OUT.gds \
        -rd report=REPORT.json [-rd only=CELL,...] [-rd debug=1]

SPEC.json is written by `lolatch.signoff` from the xschem LVS netlist: every cell to build with its
flattened devices (sizes resolved per instance, nets). No size is typed here. KLAYOUT_PATH must point
at the kit's klayout folder (for the SG13_dev PCells). Exploration only: `-rd template=WN,WP,ROWS`
forces the band heights and channel rows, `-rd variant=K` a floorplan of lolatch_floorplan.VARIANTS,
`-rd debug=1` writes every route's nodes into the report.

Cell style: one standard-cell-like row. Bottom to top: the VSS rail (Metal1, 0.30 um), the nmos band
(Activ tops aligned), the wiring channel (2 or 3 rows), the pmos band (Activ bottoms aligned), the VDD
rail (VDDL over a VDDL well). Taps are columns (lolatch_floorplan.T): a substrate tie under the VSS
rail, an NWell tie under the VDD rail, one per well. Device placement and diffusion sharing are in
lolatch_place.py: a device that shares a source/drain strip with its neighbour is drawn here (Activ,
GatPoly, Cont: an L-shaped strip where the widths differ); every other device is the kit's SG13_dev
nmos/pmos PCell.

Wiring is local first, as in a standard cell: a strip on a supply goes straight into its rail in
Metal1; gates leave their band in GatPoly (one poly line through the channel where a column's nmos and
pmos share the gate net) to a contact in the channel; the channel has GatPoly and Metal1 tracks, so
drains and gates meet in Metal1 right beside their devices. Metal2 runs vertically over the channel
(via on the strip) where Metal1 cannot, Metal3 horizontally where the channel is full. lolatch_router
finds the routes on the cell's own geometry (columns at every strip and gate) at the least
capacitance; the clock path's nets weigh more (lolatch_floorplan.WEIGHTS) and nets that switch against
each other keep apart (lolatch_floorplan.AVOID). For each cell the channel of 2 and of 3 rows (and
the band heights of the smallest row) are routed and the one with the least weighted capacitance
(wires, vias, coupling) within the area limit is kept. The block is laid out flat from all its
devices (lolatch_floorplan.COLUMNS['lolatch']).
"""
from __future__ import annotations

import json
import os
import sys
import time

try:
    import pya
except ImportError:          # a plain Python with the klayout module (tests, exploration)
    import klayout.db as pya

HERE = globals().get("layoutdir") or os.path.dirname(os.path.abspath(globals().get("__file__", "layout/x")))
sys.path.insert(0, HERE)
import lolatch_floorplan as FP  # noqa: E402
import lolatch_place as PL      # noqa: E402
import lolatch_router as R      # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
# routing layers: index 0 GatPoly, 1 Metal1, 2 Metal2, 3 Metal3
POLY, M1, M2, M3 = 0, 1, 2, 3
ROUTE_LAYERS = ["GatPoly", "Metal1", "Metal2", "Metal3"]
CUT = {0: "Cont", 1: "Via1", 2: "Via2"}          # the cut between layer L and L+1
RAIL = 260            # supply rails (Metal1): VSS 0 .. 0.26 um (over the tie contacts), VDD 0.26 um at the top
NBOT = RAIL + 180     # lowest nmos Activ: a drain strip's Metal1 0.18 um clear of the VSS rail
GATE_GAP = 290        # Activ edge -> first channel row (M1 landing 0.18 clear of the strips' ends,
                      # poly pad 0.14 and its contact 0.21 clear of Activ)
CH_PITCH = {2: 480, 3: 390, 4: 390}   # channel rows: 2 rows 0.48 apart (poly pads 0.30 + 0.18); with
# more rows Metal1 tracks 0.39 apart (landings 0.21 + 0.18), GatPoly and Metal2 only on rows far enough apart
METAL_PITCH = 420     # Metal2/3 landings 0.21 + 0.21
BAND_PITCH = 420      # Metal2 rows over the bands: landings 0.21 + 0.21
MIN_BAND = 450        # band height: a 0.21 um strip pad over it meets M1.d
CONT, CONT_SP, CONT_ENC = 160, 180, 70
STEP_X = 120          # a taller device's Activ reaches this far past a shared strip's centre
FILL = 255            # filler columns in gaps wider than two of these
# half sizes of what is drawn at a node (x, y), nm; the router's clearances follow from them
POLY_PAD = 150        # contact landing on GatPoly: 0.30 x 0.30
M1_CPAD = (130, 80)   # Metal1 over a contact: 0.26 x 0.16
VPAD = (145, 105)     # Metal1/2/3 around a via: 0.29 x 0.21
WIRE = {POLY: 65, M1: 80, M2: 100, M3: 100}
SPACE = {POLY: 180, M1: 180, M2: 210, M3: 210}
MIN_AREA = {M1: 90000, M2: 144000, M3: 144000}
# capacitance per nm of wire (aF/nm, Magic's tables for a minimum line over field, fringe included);
# GatPoly counts 1.5 times for its resistance
LAYER_SPECS = [
    R.Layer("GatPoly", 2 * POLY_PAD + SPACE[POLY], 0.10 * 1.5),
    R.Layer("Metal1", 2 * VPAD[0] + SPACE[M1], 0.085, "", 1.0, 255),
    R.Layer("Metal2", 2 * VPAD[0] + SPACE[M2], 0.075, "V", 1.3, 420),
    R.Layer("Metal3", 2 * VPAD[0] + SPACE[M3], 0.08, "H", 1.3, 420),
]
OVER_RAIL, OVER_BAND = 2.5, 1.3    # cost factors of Metal2/3 wires of signal nets over rails / bands
VIA_COST = [20.0, 25.0, 30.0]                    # aF-equivalent of a contact / via (landings)


class GenError(Exception):
    pass


# ----------------------------------------------------------------------------------------- template
class Template:
    """Heights of one row (nm): rails, bands, channel rows (GatPoly and Metal1) and Metal2 rows."""

    def __init__(self, wn: int, wp: int, nchan: int = 2):
        if nchan < 2:
            raise GenError("the channel needs two rows at least (nmos and pmos gate contacts)")
        self.wn, self.wp, self.nchan = wn, wp, nchan
        self.ntop = NBOT + wn
        pitch = CH_PITCH.get(nchan, 390)
        self.chan = [self.ntop + GATE_GAP + pitch * k for k in range(nchan)]
        self.pbot = self.chan[-1] + GATE_GAP
        self.ptop = self.pbot + wp
        self.vss_y = RAIL // 2
        self.vdd_lo = self.ptop + 180            # VDD rail: drain strips' Metal1 0.18 um below it
        self.vdd_y = self.vdd_lo + RAIL // 2
        self.height = self.vdd_lo + RAIL
        nrows, y = [], self.ntop - 150
        while y >= NBOT + 150:
            nrows.append(y)
            y -= BAND_PITCH
        prows, y = [], self.pbot + 150
        while y <= self.ptop - 150:
            prows.append(y)
            y += BAND_PITCH
        self.rows = [self.vss_y] + sorted(nrows) + self.chan + prows + [self.vdd_y]
        self.n_rows = [self.rows.index(v) for v in nrows]
        self.p_rows = [self.rows.index(v) for v in prows]
        self.ch_rows = [self.rows.index(v) for v in self.chan]
        self.r_vss, self.r_vdd = 0, len(self.rows) - 1
        # GatPoly rows: first and last channel row (gate contacts), others >= 0.48 um from both
        self.poly_rows = [self.ch_rows[0]]
        for r in self.ch_rows[1:-1]:
            if self.rows[r] - self.rows[self.poly_rows[-1]] >= 480 and \
                    self.rows[self.ch_rows[-1]] - self.rows[r] >= 480:
                self.poly_rows.append(r)
        self.poly_rows.append(self.ch_rows[-1])
        # Metal2/3 rows: every row, channel rows thinned to >= 0.42 um apart
        keep, last = [], None
        for r, y in enumerate(self.rows):
            if r in self.ch_rows and last is not None and y - last < METAL_PITCH:
                continue
            if r in self.ch_rows and r != self.ch_rows[-1]:
                nxt = self.rows[r + 1] if r + 1 < len(self.rows) else None
                if r + 1 not in self.ch_rows and nxt is not None and nxt - y < METAL_PITCH:
                    continue
            keep.append(r)
            last = y
        self.metal_rows = keep

    def as_dict(self):
        return {"wn_nm": self.wn, "wp_nm": self.wp, "channel_rows": self.nchan, "height_nm": self.height}


def columns_of(cs: dict) -> list:
    if "columns" in cs:
        return [tuple(c) for c in cs["columns"]]
    if cs["type"] not in FP.COLUMNS:
        raise GenError(f"no floorplan for cell type {cs['type']} in lolatch_floorplan.py")
    return [tuple(c) for c in FP.COLUMNS[cs["type"]]]


def _specs(cs: dict) -> dict:
    return {d["name"]: d for d in cs["devices"]}


def choose_templates(cs: dict, nchan: int) -> list[Template]:
    """Band heights by row area (the real placement, diffusion shared), smallest first."""
    specs = _specs(cs)
    cols = columns_of(cs)
    names = {n for c in cols for n in c if n and n not in (PL.TAP, PL.BREAK)}
    if names != set(specs):
        raise GenError(f"{cs['type']}: the floorplan (lolatch_floorplan.py) does not match the netlist: "
                       f"unplaced {sorted(set(specs) - names)}, unknown {sorted(names - set(specs))}")
    wmax = {t: max([d["w_nm"] for d in cs["devices"] if d["type"] == t] + [MIN_BAND]) for t in "np"}
    cand = {t: sorted({MIN_BAND, *range(MIN_BAND, min(wmax[t], 2500) + 1, 25), min(wmax[t], 2500)})
            for t in "np"}
    out = []
    for wn in cand["n"]:
        for wp in cand["p"]:
            try:
                width = PL.place(cols, specs, wn, wp, cs["rail_n"])[2]
            except PL.PlaceError:
                continue
            t = Template(wn, wp, nchan)
            out.append(((width * t.height, t.height), t))
    if not out:
        raise GenError(f"{cs['type']}: no band heights fit the devices")
    out.sort(key=lambda v: v[0])
    return [t for _, t in out]


# ----------------------------------------------------------------------------------------- drawing
def box(x0, y0, x1, y1):
    return pya.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))


class Painter:
    def __init__(self, ly: pya.Layout, cell: pya.Cell):
        self.ly, self.cell = ly, cell

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.li(name)).insert(box(x0, y0, x1, y1))

    def region(self, name, reg):
        self.cell.shapes(self.li(name)).insert(reg)

    def text(self, name, s, x, y):
        self.cell.shapes(self.li(name)).insert(pya.Text(s, pya.Trans(int(x), int(y))))


_PCELLS: dict = {}
ROUTES: dict = {}     # per cell, per net: wire per layer, vias (in the report, not the record)


def pcell(ly: pya.Layout, d: PL.Dev):
    """The kit's PCell for a device, checked against the placement's geometry."""
    key = (d.type, d.w, d.l, d.ng)
    if key not in _PCELLS:
        name = "nmos" if d.type == "n" else "pmos"
        params = {"model": f"sg13_lv_{name}", "w": f"{d.w / 1000:.3f}u", "l": f"{d.l / 1000:.3f}u", "ng": d.ng}
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise GenError("the SG13_dev PCell library is not loaded: set KLAYOUT_PATH to "
                           "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        act = pya.Region(c.begin_shapes_rec(ly.layer(*LAYERS["Activ"]))).bbox()
        m1_reg = pya.Region(c.begin_shapes_rec(ly.layer(*LAYERS["Metal1"]))).merged()
        m1 = sorted({p.bbox().center().x for p in m1_reg.each()})
        m1_y = m1_reg.bbox()
        _PCELLS[key] = (c, act, m1, m1_y)
    c, act, m1, m1_y = _PCELLS[key]
    want = [x - d.X for x in d.strips]
    if [x - act.left for x in m1] != want or act.width() != d.width:
        raise GenError(f"PCell {key} geometry differs from the placement model: strips {m1}, Activ {act}")
    return c, act, m1_y


def _contacts(P: Painter, x: int, a: int, b: int):
    """A column of contacts on a strip at x over Activ [a, b] (70 nm enclosure)."""
    lo, hi = a + CONT_ENC, b - CONT_ENC
    if hi - lo < CONT:
        raise GenError(f"strip at x={x}: Activ overlap {b - a} nm too short for a contact")
    n = (hi - lo - CONT) // (CONT + CONT_SP) + 1
    total = n * CONT + (n - 1) * CONT_SP
    y = lo + ((hi - lo - total) // 2) // 5 * 5
    for _ in range(n):
        P.rect("Cont", x - 80, y, x + 80, y + CONT)
        y += CONT + CONT_SP


def draw_own(P: Painter, d: PL.Dev):
    """Activ, GatPoly and contacts of a device that shares a strip with a neighbour."""
    s = d.strips
    P.rect("Activ", s[0], d.y0, s[-1], d.y1)
    for side, nb, x, sign in (("l", d.share_left, s[0], -1), ("r", d.share_right, s[-1], 1)):
        if nb is None:
            P.rect("Activ", x, d.y0, x + sign * PL.S0, d.y1)
        elif d.wf > nb.wf:
            P.rect("Activ", x, d.y0, x + sign * STEP_X, d.y1)
    for g in d.gates:
        P.rect("GatPoly", g - d.l // 2, d.y0 - 180, g + d.l - d.l // 2, d.y1 + 180)
    for i, x in enumerate(s):
        nb = d.share_left if i == 0 else d.share_right if i == len(s) - 1 else None
        if i == 0 and nb is not None:
            continue                      # the left neighbour drew this shared strip's contacts
        a, b = d.y0, d.y1
        if nb is not None:
            a, b = max(a, nb.y0), min(b, nb.y1)
        _contacts(P, x, a, b)


# ----------------------------------------------------------------------------------------- cells
class Cell:
    """One cell under construction: placement, grid, terminals, routes, shapes."""

    def __init__(self, ly: pya.Layout, name: str, cs: dict, t: Template):
        self.ly, self.name, self.cs, self.t = ly, name, cs, t
        self.specs = _specs(cs)
        self.rail_n = cs["rail_n"]
        for d in self.specs.values():
            if d["type"] == "n" and d["b"] != self.rail_n:
                raise GenError(f"{name}: nmos {d['name']} body {d['b']} is not {self.rail_n}")
        try:
            self.devs, self.groups, self.width = PL.place(columns_of(cs), self.specs, t.wn, t.wp, self.rail_n,
                                                          FP.WEIGHTS.get(cs["type"], {}))
        except PL.PlaceError as e:
            raise GenError(f"{name}: {e}") from None
        if not self.groups:
            raise GenError(f"{name}: no pmos, no NWell")
        self.rails = [(self.rail_n, 0, self.width, "n")]
        gs = self.groups
        for gi, (net, left, right) in enumerate(gs):
            rl = 0 if gi == 0 else (gs[gi - 1][2] + left) // 20 * 10 + 90
            rr = self.width if gi == len(gs) - 1 else (right + gs[gi + 1][1]) // 20 * 10 - 90
            self.rails.append((net, rl, rr, "p"))
        for d in self.devs:
            hgt = max(d.wf, PL.NARROW if d.narrow else 0)
            if d.type == "n":
                d.y1, d.y0 = t.ntop, t.ntop - hgt
            else:
                d.y0, d.y1 = t.pbot, t.pbot + hgt

    # ---- devices, taps, rails, wells
    def draw_devices(self, P: Painter):
        t = self.t
        for d in self.devs:
            if d.tap:
                continue
            if d.own:
                draw_own(P, d)
                d.extra["poly"] = (d.y0 - 180, d.y1 + 180)
            else:
                c, act, m1_y = pcell(self.ly, d)
                dy = d.y0 - act.bottom
                P.cell.insert(pya.CellInstArray(c.cell_index(), pya.Trans(d.X - act.left, dy)))
                poly = pya.Region(c.begin_shapes_rec(self.ly.layer(*LAYERS["GatPoly"]))).bbox()
                d.extra["poly"] = (poly.bottom + dy, poly.top + dy)
        width = self.width
        P.rect("Metal1", 0, 0, width, RAIL)
        taps = [d for d in self.devs if d.tap]
        ntap_box = pya.Region()
        for d in taps:
            if d.type == "n":            # substrate tie under the VSS rail (pSD.k: pSD >= 0.25 um2)
                P.rect("Activ", d.X, 30, d.X + PL.TAP_W, 700)
                P.rect("pSD", d.X - 30, 0, d.X + PL.TAP_W + 30, 730)
                P.rect("Cont", d.X + 70, 100, d.X + 230, 260)
            else:                        # NWell tie below the VDD rail, its Metal1 up into the rail
                y0, y1 = t.ptop - 420, t.height - 240
                P.rect("Activ", d.X, y0, d.X + PL.TAP_W, y1)
                for y in (y1 - 230, y1 - 570):
                    if y >= y0 + 70:
                        P.rect("Cont", d.X + 70, y, d.X + 230, y + 160)
                P.rect("Metal1", d.X + 70, y0 + 40, d.X + 230, t.vdd_lo + 10)
                ntap_box.insert(box(d.X, y0, d.X + PL.TAP_W, y1))
        groups = self.groups
        for gi, (net, left, right) in enumerate(groups):
            # NW.c: 0.31 around pmos; a tap column's NWell tie needs 0.24 (NW.e)
            inside = [d for d in self.devs if d.type == "p" and left <= d.X and d.right <= right]
            nl = min(d.X - (240 if d.tap else PL.NW_ENC) for d in inside)
            nr = max(d.right + (240 if d.tap else PL.NW_ENC) for d in inside)
            P.rect("NWell", nl, t.pbot - PL.NW_ENC, nr, t.height)
        psd = pya.Region()
        for d in self.devs:
            if d.type == "p" and not d.tap:
                psd.insert(box(d.X - 180, t.pbot - 300, d.right + 180, t.ptop + 300))
        psd = psd.merged().sized(200, 0, 2).sized(-200, 0, 2)       # one pSD per run of pmos
        P.region("pSD", psd - ntap_box.sized(30))
        for net, rl, rr, kind in self.rails:
            if kind == "p":
                P.rect("Metal1", rl, t.vdd_lo, rr, t.height)

    # ---- grid and terminals
    def build_grid(self):
        t = self.t
        strips = {}
        for d in self.devs:
            for x, net in zip(d.strips, d.strip_nets):
                strips.setdefault((d.type, x), (net, d))
        self.sig_strips = {}               # (typ, x) -> (net, a, b, dev)
        self.rail_strips = []
        for (typ, x), (net, d) in sorted(strips.items()):
            rail = self.rail_n if typ == "n" else d.b
            a, b = d.y0, d.y1
            for nb in (d.share_left, d.share_right):
                if nb is not None and x in nb.strips:
                    a, b = max(a, nb.y0), min(b, nb.y1)
            if net == rail:
                self.rail_strips.append((typ, x, a, b, d))
            else:
                self.sig_strips[(typ, x)] = (net, a, b, d)
        # gates: a column's nmos and pmos with one gate net and aligned fingers share a poly line
        self.gate_terms = []               # (net, [(x, kind, dev)]), kind 'n' | 'p' | 'np'
        by_col: dict[int, list] = {}
        for d in self.devs:
            by_col.setdefault(d.col, []).append(d)
        for _, ds in sorted(by_col.items()):
            if len(ds) == 2 and ds[0].g == ds[1].g and ds[0].gates == ds[1].gates and ds[0].l == ds[1].l:
                for x in ds[0].gates:
                    self.gate_terms.append((ds[0].g, x, "np", ds))
            else:
                for d in ds:
                    for x in d.gates:
                        self.gate_terms.append((d.g, x, d.type, [d]))
        xs = {x for (_, x) in self.sig_strips} | {x for _, x, _, _ in self.gate_terms}
        xs |= {x for (_, x, _, _, _) in self.rail_strips}
        lo, hi = VPAD[0], self.width - VPAD[0]
        xs = sorted(x for x in xs if lo <= x <= hi) or [lo]
        full = [lo] if xs[0] - lo > FILL else []
        prev = full[0] if full else xs[0]
        for x in xs + ([hi] if hi - xs[-1] > FILL else []):
            gap = x - prev
            if gap > 2 * FILL - 50:
                k = round(gap / FILL)
                full += [prev + round(gap * i / k / 5) * 5 for i in range(1, k)]
            full.append(x)
            prev = x
        keep = set(xs)
        for x in sorted(set(full) - keep):                  # fillers: not beside a strip or gate
            if all(abs(x - k) >= 200 for k in keep):
                keep.add(x)
        self.xs = sorted(keep)
        self.col = {x: i for i, x in enumerate(self.xs)}
        layers = [R.Layer(s.name, s.clear, s.cost, s.pref, s.wrong, s.min_len, s.rows) for s in LAYER_SPECS]
        layers[POLY].rows = set(t.poly_rows)
        layers[M1].rows = set(t.ch_rows)
        layers[M2].rows = set(t.metal_rows)
        layers[M3].rows = set(t.metal_rows)
        for L in (M2, M3):                   # over a rail or a device band a wire couples to more
            layers[L].row_factor = {**{r: OVER_RAIL for r in (t.r_vss, t.r_vdd)},
                                    **{r: OVER_BAND for r in t.n_rows + t.p_rows}}
        self.grid = R.Grid(self.xs, t.rows, layers, VIA_COST, lo, hi)
        g = self.grid
        for (a, b), w in FP.AVOID.get(self.cs["type"], {}).items():
            g.avoid[(a, b)] = g.avoid[(b, a)] = w
        # fixed nodes: signal strips in Metal1 at the band rows, gate stubs in GatPoly
        self.terms: dict[str, list] = {}
        for (typ, x), (net, a, b, d) in sorted(self.sig_strips.items()):
            rows = t.n_rows if typ == "n" else t.p_rows
            nodes = [(M1, self.col[x], r) for r in rows if a <= t.rows[r] <= b]
            if not nodes:
                raise GenError(f"{self.name}: strip {typ}{x} has no Metal2 row over it")
            for n in nodes:
                g.fixed_owner[n] = net
            self.terms.setdefault(net, []).append(("strip", (typ, x), nodes))
        # supply strips: Metal1 nodes of their supply at the band rows (a wire may join them there
        # instead of climbing to the rail)
        self.rail_nodes: dict[str, list] = {}
        for typ, x, a, b, d in self.rail_strips:
            net = self.rail_n if typ == "n" else d.b
            rows = t.n_rows if typ == "n" else t.p_rows
            c = self.col.get(x)
            if c is None:
                continue
            for r in rows:
                if a <= t.rows[r] <= b:
                    g.fixed_owner[(M1, c, r)] = net
                    self.rail_nodes.setdefault(net, []).append((M1, c, r))
        # more than one rail segment of a supply (two VDDL wells): a Metal2 strap over the VDD rail
        # joins them (drawn, not routed)
        self.straps = []
        segs: dict[str, list] = {}
        for rnet, a, b, kind in self.rails:
            if kind == "p":
                segs.setdefault(rnet, []).append((a, b))
        for rnet, ss in segs.items():
            if len(ss) < 2:
                continue
            cols = []
            for a, b in ss:
                inside = [c for c, x in enumerate(self.xs) if a + VPAD[0] <= x <= b - VPAD[0]]
                if not inside:
                    raise GenError(f"{self.name}: {rnet} rail segment [{a}, {b}] too short for a via")
                cols.append(inside[len(inside) // 2])
            lo, hi = min(cols), max(cols)
            for c in range(lo, hi + 1):
                g.fixed_owner[(M2, c, t.r_vdd)] = rnet
            self.straps.append((rnet, lo, hi, cols))
        for net, x, kind, ds in self.gate_terms:
            c = self.col[x]
            if kind == "np":
                rows = t.poly_rows
            elif kind == "n":
                rows = t.poly_rows[:1]
            else:
                rows = t.poly_rows[-1:]
            nodes = [(POLY, c, r) for r in rows]
            for n in nodes:
                if g.fixed_owner.get(n, net) != net:
                    raise GenError(f"{self.name}: gate stubs of {net} and {g.fixed_owner[n]} overlap")
                g.fixed_owner[n] = net
            self.terms.setdefault(net, []).append(("gate", (x, kind, ds), nodes))

    def nets_to_route(self) -> list:
        t, g = self.t, self.grid
        weights = FP.WEIGHTS.get(self.cs["type"], {})
        rail_nets = {}
        for rnet, a, b, kind in self.rails:
            row = t.r_vss if kind == "n" else t.r_vdd
            cols = [c for c, x in enumerate(self.xs) if a + VPAD[0] <= x <= b - VPAD[0]]
            rail_nets.setdefault(rnet, []).append([(M2, c, row) for c in cols])
        nets, self.meta = [], {}
        ports = self.cs["ports"]
        for net in sorted(set(self.terms) | {p for p in ports if p not in rail_nets}):
            tl = self.terms.get(net, [])
            groups = [nodes for _, _, nodes in tl]
            common = set()
            if net in rail_nets:
                common.add(len(groups))
                groups.append([n for sg in rail_nets[net] for n in sg] + self.rail_nodes.get(net, []))
            elif net in ports:
                own_m1 = [n for grp in groups for n in grp if n[0] == M1]
                free = [(M1, c, r) for c in range(len(self.xs)) for r in t.ch_rows]
                groups.append(own_m1 + free)
            elif len(groups) == 1:
                continue                  # one shared diffusion strip: nothing to wire
            if not groups:
                raise GenError(f"{self.name}: port {net} has no device")
            nets.append(R.Net(net, groups, common, float(weights.get(net, 1.0)), supply=net in rail_nets))
            self.meta[net] = tl
        return nets

    # ---- drawing of the routes
    def xy(self, n):
        return self.xs[n[1]], self.t.rows[n[2]]

    def merge_cuts(self, nets: list):
        """Two cuts of one net in one row closer than the cut pitch (Cnt.b, V1.b, Vn.b): join both
        layers between them and keep one cut (no other net can own the nodes in between)."""
        g = self.grid
        for net in nets:
            for L, pitch in ((0, 340), (1, 410), (2, 410)):
                cut = sorted({(a[2], a[1]) for a, b in net.edges if min(a[0], b[0]) == L})
                keep = []
                for r, c in cut:
                    if keep and keep[-1][0] == r and self.xs[c] - self.xs[keep[-1][1]] < pitch:
                        c0 = keep[-1][1]
                        for k in range(c0, c + 1):
                            net.nodes.add((L, k, r))
                            net.nodes.add((L + 1, k, r))
                        net.edges.discard(((L, c, r), (L + 1, c, r)))
                        continue
                    keep.append((r, c))

    def draw_routes(self, P: Painter, nets: list):
        t, g = self.t, self.grid
        self.merge_cuts(nets)
        cuts = {}                                       # node -> set of cut layers (0 Cont, 1 Via1, 2 Via2)
        owner = {}
        rail_names = {r[0] for r in self.rails}
        for net in nets:
            for a, b in net.edges:
                L = min(a[0], b[0])
                cuts.setdefault((L, a[1], a[2]), set()).add(("up", L))
                cuts.setdefault((L + 1, a[1], a[2]), set()).add(("down", L))
            if net.name in rail_names:
                for n in net.drops.values():
                    if n[0] == M2 and n[2] in (t.r_vss, t.r_vdd):
                        cuts.setdefault(n, set()).add(("rail", M1))      # Via1 onto the Metal1 rail
            for n in net.nodes:
                owner[n] = net.name
        self.cuts, self.owner = cuts, owner
        shapes = {L: {} for L in range(4)}              # layer -> net -> Region
        # gate stubs (GatPoly from the device's poly to its first channel node) join their net's poly
        for net, x, kind, ds in self.gate_terms:
            shapes[POLY].setdefault(net, pya.Region()).insert(self._stub(x, kind, ds))
        for net in nets:
            nodes = set(net.nodes) | {n for n, o in g.fixed_owner.items() if o == net.name}
            for L in range(4):
                mine = {n for n in nodes if n[0] == L}
                if not mine:
                    continue
                reg = shapes[L].get(net.name, pya.Region())
                for comp in R.pieces(mine, L, g):
                    piece = self._piece(L, set(comp), cuts, False)
                    if L != POLY and not any(n in g.fixed_owner for n in comp) \
                            and piece.merged().area() < MIN_AREA[L] + 2000:
                        piece = self._piece(L, set(comp), cuts, True)
                    reg += piece
                shapes[L][net.name] = reg
        # strips (Metal1 over the contacts, extended to their landings) join their net's Metal1
        for (typ, x), (net, a, b, d) in self.sig_strips.items():
            reg = shapes[M1].setdefault(net, pya.Region())
            reg.insert(box(x - 80, a, x + 80, b))
        for L in range(4):
            d = SPACE[L] // 2 + 5
            closed = {}
            for net, reg in shapes[L].items():
                reg.merge()
                closed[net] = reg.sized(d, d, 2).sized(-d, -d, 2) - reg
            for net, fill in closed.items():
                others = pya.Region()
                for o, reg in shapes[L].items():
                    if o != net:
                        others += reg
                if L == M1:
                    others += self.fixed_m1
                fill = fill - others.sized(SPACE[L])
                both = (shapes[L][net] + fill).merged()
                thin = both - both.sized(-WIRE[L], -WIRE[L], 2).sized(WIRE[L], WIRE[L], 2)
                shapes[L][net] = (shapes[L][net] + (fill - thin)).merged()
        self._fix_strip_area(shapes[M1])
        for L in range(4):
            for net, reg in shapes[L].items():
                P.region(ROUTE_LAYERS[L], reg)
        self.shapes = shapes
        # cuts
        for n, cs in cuts.items():
            x, y = self.xy(n)
            for kind, L in cs:
                if kind == "up":
                    name = CUT[L]
                    hw = 80 if L == 0 else 95
                    P.rect(name, x - hw, y - hw, x + hw, y + hw)
                elif kind == "rail":
                    P.rect("Via1", x - 95, y - 95, x + 95, y + 95)

    def draw_straps(self, P: Painter):
        t = self.t
        for rnet, lo, hi, cols in self.straps:
            y = t.rows[t.r_vdd]
            P.rect("Metal2", self.xs[lo] - VPAD[0], y - VPAD[1], self.xs[hi] + VPAD[0], y + VPAD[1])
            for c in cols:
                x = self.xs[c]
                P.rect("Via1", x - 95, y - 95, x + 95, y + 95)

    def _piece(self, L, comp: set, cuts, thick: bool):
        """The shapes of one connected piece of a net on layer L: a square of the wire width at every
        node, a landing at every cut, wires between neighbours. `thick` (a piece under the minimum
        area): every node a via landing and the wires as wide as the landings."""
        g, t = self.grid, self.t
        reg = pya.Region()
        for n in comp:
            x, y = self.xy(n)
            fixed = n in g.fixed_owner
            if not (L == M1 and fixed and n[2] not in t.ch_rows):     # a strip node: the strip is drawn
                hx, hy = (VPAD if thick else (WIRE[L], WIRE[L]))
                reg.insert(box(x - hx, y - hy, x + hx, y + hy))
            for cut in cuts.get(n, ()):
                reg.insert(self._landing(L, cut, x, y))
            for m in g.fwd(n):
                if m not in comp:
                    continue
                if L == M1 and fixed and m in g.fixed_owner and n[2] not in t.ch_rows \
                        and m[2] not in t.ch_rows:
                    continue                    # along the strip itself
                x2, y2 = self.xy(m)
                hw = WIRE[L]
                if L == POLY and m[1] == n[1] and x in self.gate_x:
                    hw = max(hw, self.gate_x[x] // 2)
                if m[2] == n[2]:
                    hy = VPAD[1] if thick else hw
                    if L == POLY and (cuts.get(n) or cuts.get(m)):
                        hy = POLY_PAD                # as tall as the contact landing: no notch at its side
                    reg.insert(box(x, y - hy, x2, y2 + hy))
                else:
                    hx = VPAD[0] if thick else hw
                    reg.insert(box(x - hx, y, x + hx, y2))
        return reg

    def _landing(self, L, cut, x, y):
        kind, cl = cut
        if L == POLY:
            return box(x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        if L == M1 and cl == 0:
            return box(x - M1_CPAD[0], y - M1_CPAD[1], x + M1_CPAD[0], y + M1_CPAD[1])
        return box(x - VPAD[0], y - VPAD[1], x + VPAD[0], y + VPAD[1])

    def _stub(self, x, kind, ds):
        t = self.t
        d0 = ds[0]
        a, b = x - d0.l // 2, x + d0.l - d0.l // 2
        if kind == "np":
            n = next(d for d in ds if d.type == "n")
            p = next(d for d in ds if d.type == "p")
            return box(a, n.extra["poly"][1] - 10, b, p.extra["poly"][0] + 10)
        if kind == "n":
            return box(a, d0.extra["poly"][1] - 10, b, t.chan[0] + WIRE[POLY])
        return box(a, t.chan[-1] - WIRE[POLY], b, d0.extra["poly"][0] + 10)

    def _fix_strip_area(self, m1: dict):
        """A signal strip whose Metal1 piece is under the minimum area gets the full band at 0.21 um."""
        t = self.t
        for (typ, x), (net, a, b, d) in self.sig_strips.items():
            reg = m1[net]
            piece = next((p for p in reg.each() if p.bbox().contains(pya.Point(x, (a + b) // 2))), None)
            if piece is not None and piece.area() >= MIN_AREA[M1] + 2000:
                continue
            lo, hi = (NBOT, t.ntop) if typ == "n" else (t.pbot, t.ptop)
            lo, hi = (min(lo, a), max(hi, b))
            reg.insert(box(x - 105, lo, x + 105, hi))
            reg.merge()

    def draw_rail_strips(self, P: Painter):
        """Supply strips straight into their rail; the rails and these are the fixed Metal1 of the
        supplies (kept clear by the notch filling of the routed nets)."""
        t = self.t
        self.fixed_m1 = pya.Region()
        for typ, x, a, b, d in self.rail_strips:
            if typ == "n":
                self.fixed_m1.insert(box(x - 80, RAIL // 2, x + 80, max(b, a + 10)))
            else:
                self.fixed_m1.insert(box(x - 80, min(a, b - 10), x + 80, t.vdd_y))
        for rnet, a, b, kind in self.rails:
            y0, y1 = (0, RAIL) if kind == "n" else (t.vdd_lo, t.height)
            self.fixed_m1.insert(box(a, y0, b, y1))
        for d in self.devs:
            if d.tap and d.type == "p":
                self.fixed_m1.insert(box(d.X + 70, t.ptop - 380, d.X + 230, t.vdd_lo + 10))
        for typ, x, a, b, d in self.rail_strips:
            if typ == "n":
                P.rect("Metal1", x - 80, RAIL // 2, x + 80, max(b, a + 10))
            else:
                P.rect("Metal1", x - 80, min(a, b - 10), x + 80, t.vdd_y)

    def check_area(self):
        for L in (M1, M2, M3):
            for net, reg in self.shapes[L].items():
                for p in reg.each():
                    if p.area() < MIN_AREA[L] and not self._touches_device(L, p):
                        raise GenError(f"{self.name}: {ROUTE_LAYERS[L]} piece of {net} at {p.bbox()} has "
                                       f"{p.area() / 1e6:.3f} um2 < {MIN_AREA[L] / 1e6:.3f}")

    def _touches_device(self, L, p):
        """A piece joined to a supply strip or rail (drawn apart) is as large as that."""
        return L == M1 and not self.fixed_m1.interacting(pya.Region(p)).is_empty()


def build_cell(ly: pya.Layout, name: str, cs: dict, t: Template) -> tuple[pya.Cell, dict]:
    C = Cell(ly, name, cs, t)
    C.build_grid()
    nets = C.nets_to_route()
    try:
        R.route(C.grid, nets)
    except R.RouteError as e:
        raise GenError(f"{name}: {e}") from None
    cell = ly.create_cell(name)
    P = Painter(ly, cell)
    C.gate_x = {x: ds[0].l for _, x, _, ds in C.gate_terms}
    C.draw_devices(P)
    C.draw_rail_strips(P)
    C.draw_routes(P, nets)
    C.draw_straps(P)
    C.check_area()
    nodes = {net.name: set(net.nodes) | {n for n, o in C.grid.fixed_owner.items() if o == net.name}
             for net in nets}
    _pins(P, C, cs["ports"], nodes)
    _labels(P, C, cs["ports"], nodes, nets)
    est = {}
    cp = R.coupling(C.grid, nets)
    for net in nets:
        wl = [0, 0, 0, 0]
        s = net.nodes
        for n in s:
            for m in C.grid.fwd(n):
                if m in s and not (n in C.grid.fixed_owner and m in C.grid.fixed_owner):
                    wl[n[0]] += C.grid.length(n, m)
        est[net.name] = {"wire_um": [round(v / 1000, 2) for v in wl], "cuts": len(net.edges),
                         "cost_af": round(R._cost(C.grid, net) + cp[net.name], 1)}
        if globals().get("debug"):            # -rd debug=1: every node (layer, x, y) in the report
            est[net.name]["nodes"] = sorted((n[0], C.xs[n[1]], C.t.rows[n[2]]) for n in net.nodes)
    ROUTES[name] = est
    return cell, est


def _cont_positions(a, b):
    """Contact x positions (left edges) in [a, b], >= 90 nm from each end, pitch 360 nm."""
    out, x = [], a + 90
    while x + 160 <= b - 90:
        out.append(x)
        x += 360
    return out


def _label(net: str) -> str:
    return net.replace(".", "_")


def _pin_node(C: Cell, nodes: set):
    """A Metal2 node of the net, else a Metal1 channel node, else a strip node (for the pin)."""
    t = C.t
    for pick in (lambda n: n[0] == M2 and n[2] not in (t.r_vss, t.r_vdd),
                 lambda n: n[0] == M1 and n[2] in t.ch_rows,
                 lambda n: n[0] == M1):
        cand = sorted(n for n in nodes if pick(n))
        if cand:
            return cand[len(cand) // 2]
    return None


def _pins(P: Painter, C: Cell, ports, nodes):
    t = C.t
    done = set()
    for net, a, b, kind in C.rails:
        if net in ports:
            y0, y1 = (0, RAIL) if kind == "n" else (t.vdd_lo, t.height)
            P.rect("Metal1.pin", a, y0, b, y1)
            if net not in done:
                P.text("Metal1.text", net, (a + b) // 2, (y0 + y1) // 2)
                done.add(net)
    for port in ports:
        if port in done:
            continue
        n = _pin_node(C, nodes.get(port, set()))
        if n is None:
            raise GenError(f"{C.name}: port {port} has no metal to pin")
        x, y = C.xy(n)
        lay = "Metal2" if n[0] == M2 else "Metal1"
        hw = 100 if n[0] == M2 else 80
        P.rect(f"{lay}.pin", x - hw, y - hw, x + hw, y + hw)
        P.text(f"{lay}.text", port, x, y)
        done.add(port)


def _labels(P: Painter, C: Cell, ports, nodes, nets):
    """Every other net named too: Magic drops coupling caps of unnamed nets (LVS only sees names)."""
    labelled = set(ports)
    for net in nets:
        if net.name in labelled:
            continue
        n = _pin_node(C, nodes[net.name])
        if n is not None:
            x, y = C.xy(n)
            P.text("Metal2.text" if n[0] == M2 else "Metal1.text", _label(net.name), x, y)
            labelled.add(net.name)
    for (typ, x), (net, a, b, d) in sorted(C.sig_strips.items()):
        if net not in labelled:
            P.text("Metal1.text", _label(net), x, (a + b) // 2)
            labelled.add(net)


# ----------------------------------------------------------------------------------------- record
def record(ly: pya.Layout, cell: pya.Cell, t: Template) -> dict:
    bb = cell.dbbox()
    layers = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        if name.endswith(".text"):
            n = sum(1 for it in cell.begin_shapes_rec(li) if it.shape().is_text())
        else:
            n = pya.Region(cell.begin_shapes_rec(li)).merged().count()
        if n:
            layers[name] = n
    return {"bbox_um": [round(bb.left, 3), round(bb.bottom, 3), round(bb.right, 3), round(bb.top, 3)],
            "area_um2": round(bb.width() * bb.height(), 3), "template": t.as_dict(), "layers": layers}


def build(ly: pya.Layout, name: str, cs: dict):
    """Build a cell: for channels of 2 to FP.MAX_CHANNEL rows and the few smallest band choices, route
    and keep the layout with the least weighted wiring capacitance (a larger area counts against it)."""
    last = None
    best = None
    w = FP.WEIGHTS.get(cs["type"], {})
    forced = globals().get("template")          # -rd template=WN,WP,NCHAN (exploration)
    for nchan in range(2, FP.MAX_CHANNEL + 1):
        ts = choose_templates(cs, nchan)[:FP.TEMPLATE_TRIES]
        if forced:
            wn, wp, nc = (int(v) for v in forced.split(","))
            ts = [Template(wn, wp, nc)] if nc == nchan else []
        for t in ts:
            try:
                cell, est = build_cell(ly, name + "__try", cs, t)
            except GenError as e:
                last = e
                c = ly.cell(name + "__try")
                if c is not None:
                    ly.delete_cell(c.cell_index())
                continue
            score = sum(v["cost_af"] * w.get(n, 1.0) for n, v in est.items())
            area = cell.bbox().width() * cell.bbox().height() / 1e6
            over = area > FP.AREA_LIMIT.get(cs["type"], float("inf"))   # only if nothing fits
            key = (over, score * (1.0 + FP.AREA_WEIGHT * area), area)
            if best is None or key < best[0]:
                if best is not None:
                    ly.delete_cell(best[1].cell_index())
                best = (key, cell, t, est)
                cell.name = name + "__best"
            else:
                ly.delete_cell(cell.cell_index())
    if best is None:
        raise last
    best[1].name = name
    ROUTES[name] = best[3]
    return best[1], best[2]


def main():
    spec = json.load(open(globals()["spec"]))
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    rep = {"cells": {}}
    names = list(spec["standalone"]) + ([spec["block"]] if spec.get("block") else [])
    only = globals().get("only")
    for cname in names:
        if only and cname not in only.split(","):
            continue
        cs = spec["cells"][cname]
        if globals().get("variant") and cname in FP.VARIANTS:       # exploration: -rd variant=K
            cs = {**cs, "columns": FP.VARIANTS[cname][int(globals()["variant"])]}
        t0 = time.monotonic()
        cell, t = build(ly, cname, cs)
        rep["cells"][cname] = record(ly, cell, t)
        rep.setdefault("build_s", {})[cname] = round(time.monotonic() - t0, 1)
    rep["routes"] = {k: v for k, v in ROUTES.items() if k in rep["cells"]}
    ly.write(globals()["out"])
    if globals().get("report"):
        with open(globals()["report"], "w") as f:
            json.dump(rep, f, indent=1, sort_keys=True)


if globals().get("spec"):
    try:
        main()
    except (GenError, PL.PlaceError) as e:
        sys.stderr.write(f"lolatch layout: {e}\n")
        sys.exit(3)
