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
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),   # free straps only
    "prBnd": (189, 4),      # the placement boundary of a cell for a digital row (as the kit's cells draw it)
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
RAIL_TIE_H = 300      # an NWell tie under the VDD rail (two-row cells): Activ 0.30 um tall (contact + 2 x 0.07)
RAIL_TIE_CLEAR = 270  # pmos band to the VDD rail: poly end cap 0.18 + 0.07 to the tie's Activ + 0.02
PSD_GATE = 300        # pSD beyond a pmos gate (pSD.i)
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
    """Heights of one row (nm, the row's own coordinates, VSS rail at the bottom): rails, bands,
    channel rows (GatPoly and Metal1) and Metal2 rows. With `pitch` (a row of a fixed height, the
    kit's 3.78 um): the VDD rail's centre lies on the row's top edge (shared with the row above, as in
    a standard-cell row), the pmos band ends 0.18 um below the rail and the channel rows spread evenly
    between the bands."""

    def __init__(self, wn: int, wp: int, nchan: int = 2, pitch: int | None = None, rail_tie: bool = False):
        if nchan < 2:
            raise GenError("the channel needs two rows at least (nmos and pmos gate contacts)")
        self.wn, self.wp, self.nchan, self.pitch, self.rail_tie = wn, wp, nchan, pitch, rail_tie
        # pmos band to VDD rail: the drain strips' Metal1 0.18 um clear of the rail; with an NWell tie
        # under the rail (RAIL_TIE), the gates' poly end 0.07 clear of the tie's Activ
        vdd_clear = RAIL_TIE_CLEAR if rail_tie else 180
        self.ntop = NBOT + wn
        step = CH_PITCH.get(nchan, 390)
        if pitch is None:
            self.chan = [self.ntop + GATE_GAP + step * k for k in range(nchan)]
            self.pbot = self.chan[-1] + GATE_GAP
        else:
            self.pbot = pitch - RAIL // 2 - vdd_clear - wp
            room = self.pbot - GATE_GAP - (self.ntop + GATE_GAP)
            if room < step * (nchan - 1):
                raise GenError(f"bands {wn} + {wp} nm and {nchan} channel rows do not fit a {pitch} nm row")
            step = room // (nchan - 1) // 5 * 5
            self.chan = [self.ntop + GATE_GAP + step * k for k in range(nchan)]
        self.ptop = self.pbot + wp
        self.vss_y = RAIL // 2
        self.vdd_lo = self.ptop + vdd_clear      # VDD rail: drain strips' Metal1 0.18 um below it
        self.vdd_y = self.vdd_lo + RAIL // 2
        self.height = self.vdd_lo + RAIL
        # the VDD rail's grid row (its Metal2/3 and vias): on the rail's centre; in a row of a fixed
        # height, where that centre is the cell's top edge, one via landing below it, so that nothing
        # above Metal1 crosses the edge (a neighbour row's cells and wires lie there), the rail's Metal1
        # reaching down under the landings (rail_lo)
        self.vdd_row_y = self.vdd_y if pitch is None else pitch - VPAD[1]
        self.rail_lo = min(self.vdd_lo, self.vdd_row_y - VPAD[1])
        nrows, y = [], self.ntop - 150
        while y >= NBOT + 150:
            nrows.append(y)
            y -= BAND_PITCH
        prows, y = [], self.pbot + 150
        while y <= self.ptop - 150:
            prows.append(y)
            y += BAND_PITCH
        self.rows = [self.vss_y] + sorted(nrows) + self.chan + prows + [self.vdd_row_y]
        if self.vdd_row_y - self.rows[-2] < METAL_PITCH or self.rail_lo - (self.ptop + 180) < 0:
            raise GenError(f"the VDD rail's row at {self.vdd_row_y} nm leaves no room above the pmos band")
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


class Frame:
    """The rows of a cell in the cell's coordinates. One template per row, the first at the bottom
    (VSS rail at y = 0); a second row is mirrored on top of it, its pmos band against the first's and
    the VDD rail between them shared, its VSS rail at the top edge (two standard-cell rows). Global
    row indices: `rows` (y of every grid row), per row k its nmos band rows `n_rows[k]`, channel rows
    `ch_rows[k]`, GatPoly rows `poly_rows[k]` (from the nmos side to the pmos side), pmos band rows,
    its VSS rail row `r_vss[k]`; `r_vdd` the (shared) VDD rail row."""

    def __init__(self, ts: list[Template]):
        if not 1 <= len(ts) <= 2:
            raise GenError("a cell has one or two rows")
        self.ts = ts
        self.flip = [False, True][:len(ts)]
        t0 = ts[0]
        if len(ts) == 2 and (t0.vdd_y + ts[1].vdd_y) % 5:
            raise GenError("the second row is off the 5 nm grid")
        self.origin = [0] + ([t0.vdd_y + ts[1].vdd_y] if len(ts) == 2 else [])
        self.height = t0.height if len(ts) == 1 else self.origin[1]
        ys = sorted({self.gy(k, y) for k, t in enumerate(ts) for y in t.rows})
        self.rows = ys
        idx = {y: i for i, y in enumerate(ys)}

        def g(k, li):                     # a template's row index -> global row index
            return idx[self.gy(k, ts[k].rows[li])]
        self.n_rows = [[g(k, r) for r in t.n_rows] for k, t in enumerate(ts)]
        self.p_rows = [[g(k, r) for r in t.p_rows] for k, t in enumerate(ts)]
        self.ch_rows = [[g(k, r) for r in t.ch_rows] for k, t in enumerate(ts)]
        self.poly_rows = [[g(k, r) for r in t.poly_rows] for k, t in enumerate(ts)]
        self.r_vss = [g(k, t.r_vss) for k, t in enumerate(ts)]
        self.r_vdd = g(0, t0.r_vdd)
        self.metal_rows = sorted({g(k, r) for k, t in enumerate(ts) for r in t.metal_rows})
        self.all_ch = sorted({r for rr in self.ch_rows for r in rr})
        self.all_poly = sorted({r for rr in self.poly_rows for r in rr})
        self.all_n = sorted({r for rr in self.n_rows for r in rr})
        self.all_p = sorted({r for rr in self.p_rows for r in rr})
        self.rails = sorted({*self.r_vss, self.r_vdd})

    def gy(self, k: int, y: int) -> int:
        """Row k's own y -> the cell's y."""
        return self.origin[k] - y if self.flip[k] else y

    def span(self, k: int, y0: int, y1: int) -> tuple[int, int]:
        """Row k's own [y0, y1] -> the cell's (low, high)."""
        a, b = self.gy(k, y0), self.gy(k, y1)
        return min(a, b), max(a, b)

    def rail(self, row: int) -> tuple[int, int]:
        """(low, high) of the Metal1 rail on grid row `row` (a row's VSS rail, or the VDD rail)."""
        if row == self.r_vdd:
            t0 = self.ts[0]
            return self.span(0, t0.rail_lo, t0.height)
        return self.span(self.r_vss.index(row), 0, RAIL)

    def band(self, k: int, typ: str) -> tuple[int, int]:
        t = self.ts[k]
        return self.span(k, NBOT, t.ntop) if typ == "n" else self.span(k, t.pbot, t.ptop)

    def toward(self, k: int, typ: str) -> int:
        """+1 if row k's `typ` band lies above its channel (its devices' channel-side edge is their
        bottom), -1 if below."""
        up = typ == "p"
        return (1 if up else -1) * (-1 if self.flip[k] else 1)

    def as_dict(self):
        d = self.ts[0].as_dict()
        if len(self.ts) > 1:
            d["height_nm"] = self.height
            d["rows"] = len(self.ts)
        return d


def rows_of(cs: dict) -> list[list]:
    """The cell's floorplan: one list of columns per row, the bottom row first."""
    if "rows" in cs:
        return [[tuple(c) for c in r] for r in cs["rows"]]
    if "columns" in cs:
        return [[tuple(c) for c in cs["columns"]]]
    if cs["type"] in FP.ROWS:
        return [[tuple(c) for c in r] for r in FP.ROWS[cs["type"]]]
    if cs["type"] not in FP.COLUMNS:
        raise GenError(f"no floorplan for cell type {cs['type']} in lolatch_floorplan.py")
    return [[tuple(c) for c in FP.COLUMNS[cs["type"]]]]


def _specs(cs: dict) -> dict:
    return {d["name"]: d for d in cs["devices"]}


def digital_row(cs: dict) -> bool:
    """A cell laid out in rows of the kit's pitch (lolatch_floorplan.ROWS, or two rows) is one for a
    digital row (lolatch_floorplan.TWO_ROW: the rows' pitch, the wells that may reach its edge, NWell
    ties under the rail, supply straps, pins on tracks)."""
    return len(rows_of(cs)) == 2 or ("rows" not in cs and "columns" not in cs and cs["type"] in FP.ROWS) \
        or "rows" in cs


def _names(cols: list) -> list[str]:
    return [n for c in cols for n in c if n and n not in PL.MARKS]


def place_rows(cs: dict, ts: list[Template], weights: dict | None = None) -> tuple[list, list, int]:
    """Place every row (PL.place); the rows' ALIGN marks line up (the next column of each row starts at
    the largest x any row reaches there) and, where the cell must fit a digital row
    (digital_row), a well of another net keeps FP.EDGE_CLEAR from the cell's left and right edges.
    Returns (devices with .row set, well groups per row, width)."""
    specs = _specs(cs)
    rows = rows_of(cs)
    if len(rows) != len(ts):
        raise GenError(f"{cs['type']}: {len(rows)} rows of columns for {len(ts)} row templates")
    edge_nets = FP.TWO_ROW["edge_wells"] if digital_row(cs) else None
    x_min = [dict() for _ in rows]
    for _ in range(8):
        placed, marks = [], []
        for k, cols in enumerate(rows):
            sub = {n: specs[n] for n in _names(cols)}
            mk: dict = {}
            devs, groups, width = PL.place(cols, sub, ts[k].wn, ts[k].wp, cs["rail_n"], weights, x_min[k], mk)
            placed.append((devs, groups, width))
            marks.append(mk)
        changed = False
        # ALIGN: the k-th mark of every row at the same x
        nmarks = {len(m) for m in marks}
        if len(nmarks) != 1:
            raise GenError(f"{cs['type']}: the rows have different numbers of {PL.ALIGN} marks")
        for j in range(nmarks.pop()):
            cis = [sorted(m)[j] for m in marks]
            xs = [min((d.X for d in devs if d.col == ci + 1), default=None)
                  for (devs, _, _), ci in zip(placed, cis)]
            x = max(v for v in xs if v is not None)
            for k, ci in enumerate(cis):
                if xs[k] is not None and xs[k] < x:
                    x_min[k][ci + 1] = x
                    changed = True
        if edge_nets is not None:
            for k, (devs, groups, width) in enumerate(placed):
                for net, left, right in groups:
                    if net in edge_nets:
                        continue
                    first = min((d for d in devs if d.type == "p" and left <= d.X <= right), key=lambda d: d.X)
                    enc = 240 if first.tap else PL.NW_ENC
                    need = FP.EDGE_CLEAR + enc
                    if first.X < need:
                        ci = first.col
                        x_min[k][ci] = max(x_min[k].get(ci, 0), need)
                        changed = True
        if not changed:
            break
    else:
        raise GenError(f"{cs['type']}: the rows' alignment does not settle")
    devs_all, groups_all = [], []
    width = max(w for _, _, w in placed)
    for k, (devs, groups, w) in enumerate(placed):
        for d in devs:
            d.row = k
        devs_all += devs
        groups_all.append(groups)
    if edge_nets is not None:      # a well of another net on the right: the cell grows to keep it clear
        for groups in groups_all:
            for net, left, right in groups:
                if net not in edge_nets:
                    width = max(width, PL._snap(right + PL.NW_ENC + FP.EDGE_CLEAR))
        # the cell's box holds its wells (the origin stays at the lower left corner)
        width = max([width] + [PL._snap(d.right + PL.NW_ENC) for d in devs_all if d.type == "p"])
    return devs_all, groups_all, width


def choose_templates(cs: dict, nchan: int) -> list[list[Template]]:
    """Band heights by cell area (the real placement, diffusion shared), smallest first: one template
    per row (all rows alike). A cell for a digital row keeps the rows' pitch and spends what the bands
    leave on the channel."""
    specs = _specs(cs)
    rows = rows_of(cs)
    names = {n for cols in rows for n in _names(cols)}
    if names != set(specs) or sum(len(_names(c)) for c in rows) != len(names):
        raise GenError(f"{cs['type']}: the floorplan (lolatch_floorplan.py) does not match the netlist: "
                       f"unplaced {sorted(set(specs) - names)}, unknown {sorted(names - set(specs))}")
    pitch = FP.TWO_ROW["pitch"] if digital_row(cs) else None
    tie = digital_row(cs) and FP.TWO_ROW["rail_ties"]
    wmax = {t: max([d["w_nm"] for d in cs["devices"] if d["type"] == t] + [MIN_BAND]) for t in "np"}
    cand = {t: sorted({MIN_BAND, *range(MIN_BAND, min(wmax[t], 2500) + 1, 25), min(wmax[t], 2500)})
            for t in "np"}
    out = []
    for wn in cand["n"]:
        fits = []
        for wp in cand["p"]:
            try:
                fits.append(Template(wn, wp, nchan, pitch, tie))
            except GenError:
                continue
        if pitch is not None:       # a fixed row height: the tallest pmos band that fits is never wider
            fits = fits[-1:]
        for t in fits:
            wp = t.wp
            ts = [t] * len(rows)
            try:
                if len(rows) == 1:
                    width = PL.place(rows[0], specs, wn, wp, cs["rail_n"])[2]
                else:
                    width = place_rows(cs, ts)[2]
            except (PL.PlaceError, GenError):
                continue
            height = Frame(ts).height
            out.append(((width * height, height), ts))
    if not out:
        raise GenError(f"{cs['type']}: no band heights fit the devices")
    out.sort(key=lambda v: v[0])
    return [ts for _, ts in out]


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
    """One cell under construction: placement, grid, terminals, routes, shapes. `t` is the cell's
    Frame (its one or two rows)."""

    def __init__(self, ly: pya.Layout, name: str, cs: dict, fr: Frame):
        self.ly, self.name, self.cs, self.t = ly, name, cs, fr
        self.specs = _specs(cs)
        self.rail_n = cs["rail_n"]
        self.block = digital_row(cs)                       # fits a digital row: straps, pins on tracks
        for d in self.specs.values():
            if d["type"] == "n" and d["b"] != self.rail_n:
                raise GenError(f"{name}: nmos {d['name']} body {d['b']} is not {self.rail_n}")
        try:
            if len(fr.ts) == 1:
                t0 = fr.ts[0]
                self.devs, groups, self.width = PL.place(rows_of(cs)[0], self.specs, t0.wn, t0.wp, self.rail_n,
                                                         FP.WEIGHTS.get(cs["type"], {}))
                for d in self.devs:
                    d.row = 0
                self.groups = [groups]
            else:
                self.devs, self.groups, self.width = place_rows(cs, fr.ts, FP.WEIGHTS.get(cs["type"], {}))
        except PL.PlaceError as e:
            raise GenError(f"{name}: {e}") from None
        if not any(self.groups):
            raise GenError(f"{name}: no pmos, no NWell")
        if self.block:     # a cell for a digital row: a whole number of the platform's sites wide
            site = FP.TWO_ROW["site"]
            self.width = -(-self.width // site) * site
        self._check_wells()
        # rails: (net, left, right, kind, grid row); a VSS rail per row, the VDD rail's segments per well
        self.rails = [(self.rail_n, 0, self.width, "n", fr.r_vss[k]) for k in range(len(fr.ts))]
        gs = self._merged_groups()
        for gi, (net, left, right) in enumerate(gs):
            rl = 0 if gi == 0 else (gs[gi - 1][2] + left) // 20 * 10 + 90
            rr = self.width if gi == len(gs) - 1 else (right + gs[gi + 1][1]) // 20 * 10 - 90
            self.rails.append((net, rl, rr, "p", fr.r_vdd))
        for d in self.devs:
            t = fr.ts[d.row]
            hgt = max(d.wf, PL.NARROW if d.narrow else 0)
            if d.type == "n":
                d.y0, d.y1 = fr.span(d.row, t.ntop - hgt, t.ntop)
            else:
                d.y0, d.y1 = fr.span(d.row, t.pbot, t.pbot + hgt)

    def _merged_groups(self) -> list[list]:
        """The wells of every row along x, neighbours of one net merged (they meet at the shared rail)."""
        out: list[list] = []
        for net, left, right in sorted((g for gs in self.groups for g in gs), key=lambda g: g[1]):
            if out and out[-1][0] == net:
                out[-1][2] = max(out[-1][2], right)
            elif out and left < out[-1][2]:
                raise GenError(f"{self.name}: wells of {out[-1][0]} and {net} overlap along x")
            else:
                out.append([net, left, right])
        return out

    def _check_wells(self):
        """Wells of different nets in different rows meet at the shared rail: they keep NW.b1 along x."""
        if len(self.groups) < 2:
            return
        for (n1, l1, r1) in self.groups[0]:
            for (n2, l2, r2) in self.groups[1]:
                if n1 != n2 and l2 - r1 < PL.WELL_GAP and l1 - r2 < PL.WELL_GAP:
                    raise GenError(f"{self.name}: the {n1} well of row 0 [{l1}, {r1}] and the {n2} well of "
                                   f"row 1 [{l2}, {r2}] are closer than NW.b1 along x: align the rows")

    # ---- devices, taps, rails, wells
    def draw_devices(self, P: Painter):
        fr = self.t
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
        for row in fr.r_vss:
            a, b = fr.rail(row)
            P.rect("Metal1", 0, a, width, b)
        taps = [d for d in self.devs if d.tap]
        ntap_box = pya.Region()
        for d in taps:
            k, t = d.row, fr.ts[d.row]
            if d.type == "n":            # substrate tie under the VSS rail (pSD.k: pSD >= 0.25 um2)
                a, b = fr.span(k, 30, 700)
                P.rect("Activ", d.X, a, d.X + PL.TAP_W, b)
                a, b = fr.span(k, 0, 730)
                P.rect("pSD", d.X - 30, a, d.X + PL.TAP_W + 30, b)
                a, b = fr.span(k, 100, 260)
                P.rect("Cont", d.X + 70, a, d.X + 230, b)
            else:                        # NWell tie below the VDD rail, its Metal1 up into the rail
                y0, y1 = t.ptop - 420, t.height - 240
                a, b = fr.span(k, y0, y1)
                P.rect("Activ", d.X, a, d.X + PL.TAP_W, b)
                for y in (y1 - 230, y1 - 570):
                    if y >= y0 + 70:
                        a, b = fr.span(k, y, y + 160)
                        P.rect("Cont", d.X + 70, a, d.X + 230, b)
                a, b = fr.span(k, y0 + 40, t.vdd_lo + 10)
                P.rect("Metal1", d.X + 70, a, d.X + 230, b)
                a, b = fr.span(k, y0, y1)
                ntap_box.insert(box(d.X, a, d.X + PL.TAP_W, b))
        tall = set()                     # pmos whose Activ comes within PSD_GATE + 0.03 of a rail tie
        if fr.ts[0].rail_tie:
            # NWell ties under the VDD rail: Activ strips per rail segment, inside its wells by 0.24
            # (NW.e), contacts up into the rail; where a pmos reaches too near (its gate needs pSD 0.30
            # beyond it, pSD.i, and the pSD stops 0.03 short of the tie) the tie leaves its x out
            yc = fr.gy(0, fr.ts[0].vdd_y)          # the rail's centre line
            lo_t, hi_t = yc - RAIL_TIE_H // 2, yc + RAIL_TIE_H // 2
            for d in self.devs:
                if d.type == "p" and not d.tap and (d.y1 > lo_t - PSD_GATE - 30 and d.y1 < yc
                                                    or d.y0 < hi_t + PSD_GATE + 30 and d.y0 > yc):
                    tall.add(d)
            wells = [g for gs in self.groups for g in gs]
            for net, rl, rr, kind, _ in self.rails:
                if kind != "p":
                    continue
                spans = [(max(rl, l - PL.NW_ENC + 240), min(rr, r + PL.NW_ENC - 240)) for n, l, r in wells if n == net]
                if not spans:
                    raise GenError(f"{self.name}: no well under the {net} rail")
                keep = pya.Region(box(max(v[0] for v in spans), lo_t, min(v[1] for v in spans), hi_t))
                for d in tall:     # its pSD reaches 0.18 past it; the tie keeps pSD.d (0.18) from that
                    keep -= pya.Region(box(d.X - 180 - 180 - 10, lo_t, d.right + 180 + 180 + 10, hi_t))
                pieces = [p.bbox() for p in keep.each() if p.bbox().width() >= 300]
                if not pieces:
                    raise GenError(f"{self.name}: no room for the {net} well's tie under the rail")
                for bx in pieces:
                    P.rect("Activ", bx.left, lo_t, bx.right, hi_t)
                    for x in _cont_positions(bx.left, bx.right):
                        P.rect("Cont", x, yc - 80, x + 160, yc + 80)
                    ntap_box.insert(box(bx.left, lo_t, bx.right, hi_t))
        for k, groups in enumerate(self.groups):
            t = fr.ts[k]
            for net, left, right in groups:
                # NW.c: 0.31 around pmos; a tap column's NWell tie needs 0.24 (NW.e)
                inside = [d for d in self.devs if d.row == k and d.type == "p" and left <= d.X and d.right <= right]
                nl = min(d.X - (240 if d.tap else PL.NW_ENC) for d in inside)
                nr = max(d.right + (240 if d.tap else PL.NW_ENC) for d in inside)
                top = t.height
                if t.rail_tie and len(fr.ts) == 1:   # one row: the well holds the rail's ties (NW.e 0.24)
                    top = max(top, t.vdd_y + RAIL_TIE_H // 2 + 240)
                a, b = fr.span(k, t.pbot - PL.NW_ENC, top)
                P.rect("NWell", nl, a, nr, b)
        psd = pya.Region()
        for d in self.devs:
            if d.type == "p" and not d.tap:
                t = fr.ts[d.row]
                # toward the VDD rail 0.30 um past the band, or (RAIL_TIE) up to 0.03 um short of the tie
                # under it: 0.30 past the device itself where it reaches near the rail (no tie there)
                if not t.rail_tie:
                    over = 300
                elif d in tall and len(fr.ts) > 1:   # across the rail (no tie there) to meet the other row's pSD
                    over = RAIL_TIE_CLEAR + RAIL // 2 + RAIL_TIE_H // 2 + 30
                elif d in tall:      # one row: 0.30 past the device (pSD.i), no further
                    over = 300
                else:
                    over = RAIL_TIE_CLEAR + RAIL // 2 - RAIL_TIE_H // 2 - 30
                a, b = fr.span(d.row, t.pbot - 300, t.ptop + over)
                psd.insert(box(d.X - 180, a, d.right + 180, b))
        psd = psd.merged().sized(200, 0, 2).sized(-200, 0, 2)       # one pSD per run of pmos
        P.region("pSD", psd - ntap_box.sized(30))
        for net, rl, rr, kind, row in self.rails:
            if kind == "p":
                a, b = fr.rail(row)
                P.rect("Metal1", rl, a, rr, b)

    # ---- grid and terminals
    def _band_rows(self, k: int, typ: str) -> list[int]:
        return self.t.n_rows[k] if typ == "n" else self.t.p_rows[k]

    def _rail_row(self, k: int, typ: str) -> int:
        return self.t.r_vss[k] if typ == "n" else self.t.r_vdd

    def build_grid(self):
        t = self.t
        strips = {}
        for d in self.devs:
            for x, net in zip(d.strips, d.strip_nets):
                strips.setdefault((d.row, d.type, x), (net, d))
        self.sig_strips = {}               # (row, typ, x) -> (net, a, b, dev)
        self.rail_strips = []              # (row, typ, x, a, b, dev)
        for (k, typ, x), (net, d) in sorted(strips.items()):
            rail = self.rail_n if typ == "n" else d.b
            a, b = d.y0, d.y1
            for nb in (d.share_left, d.share_right):
                if nb is not None and x in nb.strips:
                    a, b = max(a, nb.y0), min(b, nb.y1)
            if net == rail:
                self.rail_strips.append((k, typ, x, a, b, d))
            else:
                self.sig_strips[(k, typ, x)] = (net, a, b, d)
        # gates: a column's nmos and pmos with one gate net and aligned fingers share a poly line
        self.gate_terms = []               # (net, x, kind, [dev]), kind 'n' | 'p' | 'np'
        by_col: dict[tuple, list] = {}
        for d in self.devs:
            by_col.setdefault((d.row, d.col), []).append(d)
        for _, ds in sorted(by_col.items()):
            if len(ds) == 2 and ds[0].g == ds[1].g and ds[0].gates == ds[1].gates and ds[0].l == ds[1].l:
                for x in ds[0].gates:
                    self.gate_terms.append((ds[0].g, x, "np", ds))
            else:
                for d in ds:
                    for x in d.gates:
                        self.gate_terms.append((d.g, x, d.type, [d]))
        xs = {x for (_, _, x) in self.sig_strips} | {x for _, x, _, _ in self.gate_terms}
        xs |= {x for (_, _, x, _, _, _) in self.rail_strips}
        lo, hi = VPAD[0], self.width - VPAD[0]
        if self.block:                     # the signal pins' routing tracks (Metal2, vertical)
            pitch = FP.PIN_TRACK_PITCH
            xs |= {x for x in range(0, self.width + 1, pitch) if lo <= x <= hi}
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
        layers[POLY].rows = set(t.all_poly)
        layers[M1].rows = set(t.all_ch)
        layers[M2].rows = set(t.metal_rows)
        layers[M3].rows = set(t.metal_rows)
        for L in (M2, M3):                   # over a rail or a device band a wire couples to more
            layers[L].row_factor = {**{r: OVER_RAIL for r in t.rails},
                                    **{r: OVER_BAND for r in t.all_n + t.all_p}}
        self.grid = R.Grid(self.xs, t.rows, layers, VIA_COST, lo, hi)
        g = self.grid
        for (a, b), w in FP.AVOID.get(self.cs["type"], {}).items():
            g.avoid[(a, b)] = g.avoid[(b, a)] = w
        # GatPoly and Metal1 stay in their row: no vertical step across the shared rail (it would cross
        # the device bands and short to the rail)
        if len(t.ts) > 1:
            g.barrier = {POLY: {t.r_vdd}, M1: {t.r_vdd}}
        g.grow_deficit = self.block        # pins on tracks are single Metal2 nodes: grow them in full steps
        # fixed nodes: signal strips in Metal1 at the band rows, gate stubs in GatPoly
        self.terms: dict[str, list] = {}
        for (k, typ, x), (net, a, b, d) in sorted(self.sig_strips.items()):
            nodes = [(M1, self.col[x], r) for r in self._band_rows(k, typ) if a <= t.rows[r] <= b]
            if not nodes:
                raise GenError(f"{self.name}: strip {typ}{x} has no Metal2 row over it")
            for n in nodes:
                g.fixed_owner[n] = net
            self.terms.setdefault(net, []).append(("strip", (k, typ, x), nodes))
        # supply strips: Metal1 nodes of their supply at the band rows (a wire may join them there
        # instead of climbing to the rail)
        self.rail_nodes: dict[tuple, list] = {}     # (net, rail row) -> nodes
        for k, typ, x, a, b, d in self.rail_strips:
            net = self.rail_n if typ == "n" else d.b
            c = self.col.get(x)
            if c is None:
                continue
            for r in self._band_rows(k, typ):
                if a <= t.rows[r] <= b:
                    g.fixed_owner[(M1, c, r)] = net
                    self.rail_nodes.setdefault((net, self._rail_row(k, typ)), []).append((M1, c, r))
        # more than one segment of the VDD rail on one supply (wells of one net apart): a Metal2
        # strap over the VDD rail joins them (drawn, not routed)
        self.straps = []
        segs: dict[str, list] = {}
        for rnet, a, b, kind, _ in self.rails:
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
        # a cell for a digital row: its supplies are Metal3 straps over the rails (the power grid's
        # way in), so Metal3 on a rail row belongs to that rail's supply
        self.m3_straps = []
        self.free_straps = {}          # supply port without a rail -> its Metal3 landings per gate group (routed to)
        if self.block:
            for rnet, a, b, kind, row in self.rails:
                cols = [c for c, x in enumerate(self.xs) if a + VPAD[0] <= x <= b - VPAD[0]]
                for c in cols:
                    g.fixed_owner[(M3, c, row)] = rnet
                self.m3_straps.append((rnet, a, b, row, cols))
            # a supply port with no rail (vddl of block v2: only gates on it): a Metal4 strap across the
            # cell over a Metal3 row (FP.FREE_STRAP_Y), the pin a power grid reaches; under it, near
            # each of the net's gates (FP.FREE_STRAP_REACH), a few Metal3 nodes of that row are its
            # landings (joined by the strap, not by the router), the rest of the row stays for routing
            rail_nets = {r[0] for r in self.rails}
            for net in FP.FREE_STRAPS:
                if net not in self.cs["ports"] or net in rail_nets:
                    continue
                row = self._free_strap_row()
                gx = sorted({x for n, x, _, _ in self.gate_terms if n == net})
                if not gx:
                    raise GenError(f"{self.name}: supply {net} has no gate to strap")
                segs: list[list[int]] = []
                for x0 in gx:
                    cols = [c for c, x in enumerate(self.xs) if abs(x - x0) <= FP.FREE_STRAP_REACH
                            and VPAD[0] <= x <= self.width - VPAD[0] and (M3, c, row) not in g.fixed_owner]
                    if segs and cols and cols[0] <= segs[-1][-1] + 1:
                        segs[-1] = sorted(set(segs[-1]) | set(cols))
                    elif cols:
                        segs.append(cols)
                if not segs:
                    raise GenError(f"{self.name}: no free Metal3 near the gates of {net} for its strap's landings")
                self.free_straps[net] = [[(M3, c, row) for c in cols] for cols in segs]
                for nodes in self.free_straps[net]:
                    for n in nodes:
                        g.fixed_owner[n] = net
                allc = [c for c, x in enumerate(self.xs) if VPAD[0] <= x <= self.width - VPAD[0]]
                self.m3_straps.append((net, 0, self.width, row, allc))
        for net, x, kind, ds in self.gate_terms:
            c = self.col[x]
            k = ds[0].row
            pr = t.poly_rows[k]
            if kind == "np":
                rows = pr
            elif kind == "n":
                rows = pr[:1]
            else:
                rows = pr[-1:]
            nodes = [(POLY, c, r) for r in rows]
            for n in nodes:
                if g.fixed_owner.get(n, net) != net:
                    raise GenError(f"{self.name}: gate stubs of {net} and {g.fixed_owner[n]} overlap")
                g.fixed_owner[n] = net
            self.terms.setdefault(net, []).append(("gate", (x, kind, ds), nodes))

    def _free_strap_row(self) -> int:
        """The Metal3 row of a free strap: the Metal2/3 row nearest FP.FREE_STRAP_Y (nm) that is not a rail."""
        t = self.t
        cand = [r for r in t.metal_rows if r not in t.rails]
        if not cand:
            raise GenError(f"{self.name}: no Metal3 row for a supply strap")
        return min(cand, key=lambda r: abs(t.rows[r] - FP.FREE_STRAP_Y))

    def pin_nodes(self, net: str) -> list:
        """Where a signal port's pin may sit: a Metal2 node on a routing track of the digital flow
        (a cell for a digital row), else any free Metal1 channel node or the net's own Metal1."""
        t = self.t
        if self.block:
            pitch = FP.PIN_TRACK_PITCH
            return [(M2, c, r) for c, x in enumerate(self.xs) if x % pitch == 0 for r in t.all_ch]
        own_m1 = [n for _, _, nodes in self.terms.get(net, []) for n in nodes if n[0] == M1]
        return own_m1 + [(M1, c, r) for c in range(len(self.xs)) for r in t.all_ch]

    def nets_to_route(self) -> list:
        t, g = self.t, self.grid
        weights = FP.WEIGHTS.get(self.cs["type"], {})
        rail_segs: dict[str, dict] = {}         # net -> rail row -> [nodes]
        for rnet, a, b, kind, row in self.rails:
            cols = [c for c, x in enumerate(self.xs) if a + VPAD[0] <= x <= b - VPAD[0]]
            rail_segs.setdefault(rnet, {}).setdefault(row, []).extend((M2, c, row) for c in cols)
        nets, self.meta = [], {}
        self.pin_group: dict[str, int] = {}
        ports = self.cs["ports"]
        for net in sorted(set(self.terms) | {p for p in ports if p not in rail_segs}):
            tl = self.terms.get(net, [])
            groups = [nodes for _, _, nodes in tl]
            common = set()
            if net in rail_segs:
                # each rail of the supply is one terminal; the first is where the net starts (joined
                # outside the grid: its nodes need no wire between them), the others must be reached
                for i, (row, nodes) in enumerate(sorted(rail_segs[net].items())):
                    if i == 0:
                        common.add(len(groups))
                    groups.append(nodes + self.rail_nodes.get((net, row), []))
            elif net in self.free_straps:       # routed to its strap's landings (the strap is its pin)
                self.pin_group[net] = len(groups)
                for nodes in self.free_straps[net]:
                    common.add(len(groups))
                    groups.append(list(nodes))
            elif net in ports:
                self.pin_group[net] = len(groups)
                groups.append(self.pin_nodes(net))
            elif len(groups) == 1:
                continue                  # one shared diffusion strip: nothing to wire
            if not groups:
                raise GenError(f"{self.name}: port {net} has no device")
            nets.append(R.Net(net, groups, common, float(weights.get(net, 1.0)), supply=net in rail_segs))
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
                    if n[0] == M2 and n[2] in t.rails:
                        cuts.setdefault(n, set()).add(("rail", M1))      # Via1 onto the Metal1 rail
            for n in net.nodes:
                owner[n] = net.name
        self.cuts, self.owner = cuts, owner
        shapes = {L: {} for L in range(4)}              # layer -> net -> Region
        # gate stubs (GatPoly from the device's poly to its first channel node) join their net's poly,
        # and so do the devices' own gate lines (drawn with the device; here so that a notch between a
        # route's contact pad and a gate of the same net is filled)
        for net, x, kind, ds in self.gate_terms:
            shapes[POLY].setdefault(net, pya.Region()).insert(self._stub(x, kind, ds))
            for d in ds:
                p0, p1 = d.extra["poly"]
                shapes[POLY][net].insert(box(x - d.l // 2, p0, x + d.l - d.l // 2, p1))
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
        for (_, typ, x), (net, a, b, d) in self.sig_strips.items():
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

    def draw_m3_straps(self, P: Painter, nets: list):
        """The supplies' Metal3 straps over their rails (a cell for a digital row), each joined to its
        Metal1 rail by Via1 + Metal2 + Via2 stacks wherever Metal2 on the rail row is free, at least
        STRAP_VIA_PITCH apart."""
        g, t = self.grid, self.t
        used = {n for n, o in self.owner.items()} | set(g.fixed_owner)
        for rnet, a, b, row, cols in self.m3_straps:
            if not cols:
                raise GenError(f"{self.name}: the {rnet} rail [{a}, {b}] is too short for a strap")
            y = t.rows[row]
            x0, x1 = self.xs[cols[0]] - VPAD[0], self.xs[cols[-1]] + VPAD[0]
            if rnet in self.free_straps:        # no rail under it: a Metal4 strap over its landings
                P.rect("Metal4", x0, y - VPAD[1], x1, y + VPAD[1])
                used = {n for net in nets if net.name == rnet for n in net.nodes}
                hit = 0
                for seg in self.free_straps[rnet]:
                    on = sorted(n for n in seg if n in used)
                    if not on:
                        continue
                    c0 = on[len(on) // 2][1]
                    x = self.xs[c0]
                    # the via's pad covers the net's whole Metal3 run along the row through it: a pad on a
                    # thinner wire would leave a step the kit's M3.b counts as a notch next to a jog
                    lo = hi = c0
                    while (M3, lo - 1, row) in used:
                        lo -= 1
                    while (M3, hi + 1, row) in used:
                        hi += 1
                    P.rect("Metal3", self.xs[lo] - VPAD[0], y - VPAD[1], self.xs[hi] + VPAD[0], y + VPAD[1])
                    P.rect("Via3", x - 95, y - 95, x + 95, y + 95)
                    hit += 1
                if not hit:
                    raise GenError(f"{self.name}: no route of {rnet} reached its strap")
                continue
            P.rect("Metal3", x0, y - WIRE[M3], x1, y + WIRE[M3])
            placed = []
            half = (MIN_AREA[M2] + 4000) // (2 * VPAD[1]) // 2 // 5 * 5 + 5    # a pad of the minimum area
            for c in cols:
                x = self.xs[c]
                if x - half < a or x + half > b:
                    continue
                near = [k for k, xk in enumerate(self.xs) if abs(xk - x) < half + SPACE[M2] + VPAD[0]]
                # no Metal2 of any net (the rail's own drops included: their Via1 would sit too near)
                if any(m in used for k in near for m in g.conflicts((M2, k, row))):
                    continue
                if placed and x - placed[-1] < FP.STRAP_VIA_PITCH:
                    continue
                P.rect("Metal2", x - half, y - VPAD[1], x + half, y + VPAD[1])
                P.rect("Via1", x - 95, y - 95, x + 95, y + 95)
                P.rect("Via2", x - 95, y - 95, x + 95, y + 95)
                placed.append(x)
            if not placed:
                raise GenError(f"{self.name}: no free Metal2 on the {rnet} rail for its strap's vias")

    def _piece(self, L, comp: set, cuts, thick: bool):
        """The shapes of one connected piece of a net on layer L: a square of the wire width at every
        node, a landing at every cut, wires between neighbours. `thick` (a piece under the minimum
        area): every node a via landing and the wires as wide as the landings."""
        g, t = self.grid, self.t
        reg = pya.Region()
        for n in comp:
            x, y = self.xy(n)
            fixed = n in g.fixed_owner
            if not (L == M1 and fixed and n[2] not in t.all_ch):     # a strip node: the strip is drawn
                hx, hy = (VPAD if thick else (WIRE[L], WIRE[L]))
                reg.insert(box(x - hx, y - hy, x + hx, y + hy))
            for cut in cuts.get(n, ()):
                reg.insert(self._landing(L, cut, x, y))
            for m in g.fwd(n):
                if m not in comp:
                    continue
                if L == M1 and fixed and m in g.fixed_owner and n[2] not in t.all_ch \
                        and m[2] not in t.all_ch:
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
        """GatPoly from a device's poly to its gate contact row in the channel (through the channel to
        the other device where a column's nmos and pmos share the gate)."""
        t = self.t
        d0 = ds[0]
        a, b = x - d0.l // 2, x + d0.l - d0.l // 2
        if kind == "np":
            lo, hi = sorted(ds, key=lambda d: d.y0)
            return box(a, lo.extra["poly"][1] - 10, b, hi.extra["poly"][0] + 10)
        pr = t.poly_rows[d0.row]
        y = t.rows[pr[0] if kind == "n" else pr[-1]]
        p0, p1 = d0.extra["poly"]
        if y > p1:
            return box(a, p1 - 10, b, y + WIRE[POLY])
        return box(a, y - WIRE[POLY], b, p0 + 10)

    def _fix_strip_area(self, m1: dict):
        """A signal strip whose Metal1 piece is under the minimum area gets the full band at 0.21 um."""
        t = self.t
        for (k, typ, x), (net, a, b, d) in self.sig_strips.items():
            reg = m1[net]
            piece = next((p for p in reg.each() if p.bbox().contains(pya.Point(x, (a + b) // 2))), None)
            if piece is not None and piece.area() >= MIN_AREA[M1] + 2000:
                continue
            lo, hi = t.band(k, typ)
            lo, hi = (min(lo, a), max(hi, b))
            reg.insert(box(x - 105, lo, x + 105, hi))
            reg.merge()

    def draw_rail_strips(self, P: Painter):
        """Supply strips straight into their rail; the rails and these are the fixed Metal1 of the
        supplies (kept clear by the notch filling of the routed nets)."""
        t = self.t
        self.fixed_m1 = pya.Region()
        strips = []
        for k, typ, x, a, b, d in self.rail_strips:
            y = t.rows[self._rail_row(k, typ)]
            strips.append(box(x - 80, y, x + 80, max(b, a + 10)) if y < a else
                          box(x - 80, min(a, b - 10), x + 80, y))
        for bx in strips:
            self.fixed_m1.insert(bx)
        for rnet, a, b, kind, row in self.rails:
            y0, y1 = t.rail(row)
            self.fixed_m1.insert(box(a, y0, b, y1))
        for d in self.devs:
            if d.tap and d.type == "p":
                tk = t.ts[d.row]
                a, b = t.span(d.row, tk.ptop - 380, tk.vdd_lo + 10)
                self.fixed_m1.insert(box(d.X + 70, a, d.X + 230, b))
        for bx in strips:
            P.cell.shapes(P.li("Metal1")).insert(bx)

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


def build_cell(ly: pya.Layout, name: str, cs: dict, t: Frame) -> tuple[pya.Cell, dict]:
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
    C.draw_m3_straps(P, nets)
    if C.block:           # a cell for a digital row: its placement box, origin at the lower left
        P.rect("prBnd", 0, 0, C.width, len(t.ts) * FP.TWO_ROW["pitch"])
    C.check_area()
    nodes = {net.name: set(net.nodes) | {n for n, o in C.grid.fixed_owner.items() if o == net.name}
             for net in nets}
    _pins(P, C, cs["ports"], nodes, nets)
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
    for pick in (lambda n: n[0] == M2 and n[2] not in t.rails,
                 lambda n: n[0] == M1 and n[2] in t.all_ch,
                 lambda n: n[0] == M1):
        cand = sorted(n for n in nodes if pick(n))
        if cand:
            return cand[len(cand) // 2]
    return None


def _pins(P: Painter, C: Cell, ports, nodes, nets):
    t = C.t
    done = set()
    if C.block:
        # supplies: their Metal3 straps; signals: the Metal2 node on a routing track the router chose
        for rnet, a, b, row, cols in C.m3_straps:
            if rnet in ports and cols:
                x0, x1 = C.xs[cols[0]] - VPAD[0], C.xs[cols[-1]] + VPAD[0]
                y = t.rows[row]
                ly, hw = ("Metal4", VPAD[1]) if rnet in C.free_straps else ("Metal3", WIRE[M3])
                P.rect(ly + ".pin", x0, y - hw, x1, y + hw)
                if rnet not in done:
                    P.text(ly + ".text", rnet, (x0 + x1) // 2, y)
                    done.add(rnet)
        by_name = {n.name: n for n in nets}
        for port in ports:
            if port in done:
                continue
            net = by_name.get(port)
            gi = C.pin_group.get(port)
            if net is None or gi is None or gi not in net.drops:
                raise GenError(f"{C.name}: port {port} has no pin on a routing track")
            x, y = C.xy(net.drops[gi])
            P.rect("Metal2.pin", x - WIRE[M2], y - WIRE[M2], x + WIRE[M2], y + WIRE[M2])
            P.text("Metal2.text", port, x, y)
            done.add(port)
        return
    for net, a, b, kind, row in C.rails:
        if net in ports:
            y0, y1 = t.rail(row)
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
    """Every other net named too, on its metal's drawing layer (Metal1 8/0, Metal2 10/0): Magic reads
    those texts as net names (it drops the coupling caps of unnamed nets), the kit's LVS deck reads pins
    only from the text layers (x/25), so the cell's pins are its ports alone."""
    labelled = set(ports)
    for net in nets:
        if net.name in labelled:
            continue
        n = _pin_node(C, nodes[net.name])
        if n is not None:
            x, y = C.xy(n)
            P.text("Metal2" if n[0] == M2 else "Metal1", _label(net.name), x, y)
            labelled.add(net.name)
    for (k, typ, x), (net, a, b, d) in sorted(C.sig_strips.items()):
        if net not in labelled:
            P.text("Metal1", _label(net), x, (a + b) // 2)
            labelled.add(net)


# ----------------------------------------------------------------------------------------- record
def record(ly: pya.Layout, cell: pya.Cell, t: Frame) -> dict:
    """The cell's record. Its area is its placement box (prBnd) where it has one, as for the kit's
    standard cells (their wells reach past it to merge with the next row's), else its bounding box."""
    bb = cell.dbbox()
    li = ly.find_layer(*LAYERS["prBnd"])
    pr = pya.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else pya.Box()
    area = pr.width() * pr.height() * ly.dbu ** 2 if not pr.empty() else bb.width() * bb.height()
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
    out = {"bbox_um": [round(bb.left, 3), round(bb.bottom, 3), round(bb.right, 3), round(bb.top, 3)],
           "area_um2": round(area, 3), "template": t.as_dict(), "layers": layers}
    if not pr.empty():
        out["prbnd_um"] = [round(v * ly.dbu, 3) for v in (pr.left, pr.bottom, pr.right, pr.top)]
    return out


def build(ly: pya.Layout, name: str, cs: dict):
    """Build a cell: for channels of 2 to FP.MAX_CHANNEL rows and the few smallest band choices, route
    and keep the layout with the least weighted wiring capacitance (a larger area counts against it)."""
    last = None
    best = None
    w = FP.WEIGHTS.get(cs["type"], {})
    forced = globals().get("template")          # -rd template=WN,WP,NCHAN (exploration)
    nrows = len(rows_of(cs))
    for nchan in range(2, FP.MAX_CHANNEL + 1):
        try:
            tss = choose_templates(cs, nchan)[:FP.TEMPLATE_TRIES]
        except GenError as e:
            last = e
            continue
        if forced:
            wn, wp, nc = (int(v) for v in forced.split(","))
            dr = digital_row(cs)
            tss = [[Template(wn, wp, nc, FP.TWO_ROW["pitch"] if dr else None, dr and FP.TWO_ROW["rail_ties"])] * nrows] \
                if nc == nchan else []
        for ts in tss:
            t = Frame(ts)
            try:
                cell, est = build_cell(ly, name + "__try", cs, t)
            except GenError as e:
                last = e
                c = ly.cell(name + "__try")
                if c is not None:
                    ly.delete_cell(c.cell_index())
                continue
            score = sum(v["cost_af"] * w.get(n, 1.0) for n, v in est.items())
            li = ly.find_layer(*LAYERS["prBnd"])
            pr = pya.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else pya.Box()
            ab = pr if not pr.empty() else cell.bbox()
            area = ab.width() * ab.height() / 1e6
            over = area > cs.get("area_limit_um2", float("inf"))   # (spec table) only if nothing fits
            key = (over, area if over else score * (1.0 + FP.AREA_WEIGHT * area), area)   # over the limit: the smallest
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
            v = FP.VARIANTS[cname][int(globals()["variant"])]
            cs = {**cs, ("rows" if isinstance(v[0], list) else "columns"): v}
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
