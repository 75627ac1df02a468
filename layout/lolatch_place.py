"""Placement of one row of lolatch devices (pure Python, no KLayout), with diffusion sharing.

A cell's floorplan is a list of columns (pmos, nmos); both devices of a column share one x (their first
source/drain strip). Column by column, each device either shares its first strip with the previous
device of its band (same type and body, a common source/drain net, both at least 0.30 um per finger),
or keeps the Activ spacing from it; the column takes the smallest x that is legal for both bands and
for the NWell rule (pmos of two wells on different nets 1.8 um + 2 x 0.31 um apart). Devices are
folded into fingers so no finger is wider than its band (a folded finger at least 0.30 um). Geometry
per finger: strips 0.16 um contacts 0.11 um from the gate, so the strip pitch is l + 0.38 um (l + 0.44
um for fingers under 0.30 um, drawn as the kit's PCell with its dog-bone contacts). All lengths are
integer nm on the 5 nm grid (the router's columns follow the devices, there is no routing pitch).
Floorplan entries TAP (a tap column, its NWell tie in the well of the nearest pmos) and BREAK (no
sharing across) are understood. After placing: nmos-only columns slide right up to what follows them
(gap nmos next to the core), and columns that share nothing are flipped where their strips then sit
nearer the other terminals of their nets (weighted by the router's net weights).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

GRID = 5               # placement grid (nm)
EDGE = 105             # Activ to the cell edge (half of Act.b)
ACT_SP = 210           # Act.b
NW_ENC = 310           # NW.c
WELL_GAP = 1800 + 2 * NW_ENC   # pmos Activ to pmos Activ of another well (NW.b1)
S0 = 150               # first strip centre from the Activ edge
NARROW = 300           # fingers narrower than this are PCells with dog-bone contacts
TAP = "@tap"           # a floorplan entry for a tap column: substrate tie (nmos band, under the VSS
TAP_W = 300            # rail) and NWell tie (pmos band, to the VDD rail), Activ this wide
BREAK = "|"            # a floorplan entry: no diffusion shared across it (in that band)
ALIGN = "@align"       # a floorplan entry (rows of a two-row cell): the next column starts at the same x
                       # in every row (the largest of the rows' own), so the wells of the rows line up
MARKS = (TAP, BREAK, ALIGN)
# Diffusion sharing between neighbours (drawn by the generator, not a PCell). False: every device is
# the kit's PCell, nothing shared (the block then grows by about a fifth).
SHARE_DIFFUSION = True


class PlaceError(Exception):
    pass


def choose_ng(w: int, band: int) -> int:
    """Fewest fingers that fit the band, each finger on the 5 nm grid and at least 0.15 um; a folded
    device's fingers at least NARROW (the kit's PCell gives multi-finger narrow devices contacts
    without enclosure that connect nothing)."""
    for ng in range(max(1, math.ceil(w / band)), 41):
        if w % (5 * ng) == 0 and w // ng >= (150 if ng == 1 else NARROW):
            return ng
    raise PlaceError(f"no finger count fits W={w} nm into a {band} nm band on the 5 nm grid")


@dataclass(eq=False)
class Dev:
    name: str
    type: str           # 'n' | 'p'
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int
    ng: int
    col: int = 0
    X: int = 0
    first_net: str = ""
    share_left: "Dev | None" = None
    share_right: "Dev | None" = None
    y0: int = 0
    y1: int = 0
    extra: dict = field(default_factory=dict)
    tap: bool = False

    @property
    def wf(self) -> int:
        return self.w // max(self.ng, 1)

    @property
    def narrow(self) -> bool:
        return not self.tap and self.wf < NARROW

    @property
    def pitch(self) -> int:
        return self.l + (440 if self.narrow else 380)

    @property
    def width(self) -> int:
        return TAP_W if self.tap else 2 * S0 + self.ng * self.pitch

    @property
    def right(self) -> int:
        return self.X + self.width

    @property
    def strips(self) -> list[int]:
        if self.tap:
            return []
        return [self.X + S0 + i * self.pitch for i in range(self.ng + 1)]

    @property
    def gates(self) -> list[int]:
        s = self.strips
        return [(a + b) // 2 for a, b in zip(s, s[1:])]

    @property
    def strip_nets(self) -> list[str]:
        other = self.d if self.first_net == self.s else self.s
        return [self.first_net if i % 2 == 0 else other for i in range(self.ng + 1)]

    @property
    def own(self) -> bool:
        """Drawn by the generator (it shares a strip); otherwise the kit's PCell."""
        return self.share_left is not None or self.share_right is not None


def _snap(x: int) -> int:
    """Smallest X >= x on the 5 nm grid (the router's columns follow the devices, not a pitch)."""
    return math.ceil(x / GRID) * GRID


def _can_share(P: Dev | None, d: Dev) -> bool:
    return (SHARE_DIFFUSION and P is not None and not P.tap and not d.tap and not P.narrow and not d.narrow and P.type == d.type and P.b == d.b
            and P.strip_nets[-1] in (d.d, d.s))


def place(columns: list[tuple[str | None, str | None]], specs: dict, wn: int, wp: int,
          rail_n: str, weights: dict | None = None, x_min: dict | None = None,
          marks: dict | None = None) -> tuple[list[Dev], list[list], int]:
    """Place the devices; returns (devices, pmos well groups [net, left, right], cell width).
    `weights` (net -> weight): a device that shares no strip is flipped where that shortens its
    nets (weighted distance of each strip to the net's other terminals). `x_min` (column index ->
    nm): the column starts at this x or further right. `marks` (filled in): ALIGN column index -> the
    x the next column could start at (before x_min)."""
    x_min = x_min or {}
    names = [n for col in columns for n in col if n and n not in MARKS]
    if sorted(names) != sorted(specs):
        raise PlaceError(f"floorplan does not match the netlist (unplaced {sorted(set(specs) - set(names))}, "
                         f"unknown {sorted(set(names) - set(specs))})")
    seq = {"p": [], "n": []}
    # a tap's NWell tie joins the well of the nearest pmos before it (else after it)
    pb = [specs[pn]["b"] if pn and pn not in MARKS else None for pn, _ in columns]
    tap_body = {}
    for i, (pn, nn) in enumerate(columns):
        if TAP in (pn, nn):
            before = [b for b in pb[:i] if b]
            after = [b for b in pb[i + 1:] if b]
            tap_body[i] = before[-1] if before else (after[0] if after else rail_n)
    for pn, nn in columns:
        for band, name in (("p", pn), ("n", nn)):
            if name and name not in MARKS:
                if specs[name]["type"] != band:
                    raise PlaceError(f"{name} is placed in the wrong band")
                seq[band].append(name)
    last: dict[str, Dev | None] = {"p": None, "n": None}
    groups: list[list] = []
    devs: list[Dev] = []
    made: dict[str, Dev] = {}
    nobreak = {"p": False, "n": False}
    for ci, (pn, nn) in enumerate(columns):
        items = []
        if ALIGN in (pn, nn):
            if marks is not None:
                marks[ci] = _snap(max([d.right + ACT_SP for d in last.values() if d is not None] + [EDGE]))
            continue
        if BREAK in (pn, nn):
            for typ, name in (("p", pn), ("n", nn)):
                if name == BREAK:
                    nobreak[typ] = True
            continue
        for name, band_h, typ in ((pn, wp, "p"), (nn, wn, "n")):
            if name == TAP:
                b = tap_body[ci] if typ == "p" else rail_n
                items.append(Dev(f"{TAP}{ci}{typ}", typ, b, "", b, b, TAP_W, 0, 0, ci, tap=True))
            elif name:
                sp = specs[name]
                w, l = sp["w_nm"], sp["l_nm"]
                d = Dev(name, sp["type"], sp["d"], sp["g"], sp["s"], sp["b"], w, l, choose_ng(w, band_h), ci)
                if d.wf > band_h:
                    raise PlaceError(f"{name}: finger wider than the band")
                items.append(d)
        cons = []
        for d in items:
            P = last[d.type]
            free = P.right + ACT_SP if P else EDGE
            xs = P.strips[-1] - S0 if _can_share(P, d) and not nobreak[d.type] else None
            nobreak[d.type] = False
            well = 0
            if d.type == "p" and groups and groups[-1][0] != d.b:
                well = groups[-1][2] + WELL_GAP
            cons.append((d, free, xs, well))
        floor_x = _snap(max(max(max(c[1], c[3]) for c in cons), x_min.get(ci, 0)))
        cands = sorted({c[2] for c in cons if c[2] is not None} | {floor_x})

        def legal(X):
            return X >= x_min.get(ci, 0) and all(X >= c[3] and ((c[2] is not None and X == c[2]) or X >= c[1]) for c in cons)

        X = min(x for x in cands if legal(x))
        for d, free, xs, well in cons:
            d.X = X
            P = last[d.type]
            if d.tap:
                d.first_net = d.b
            elif xs is not None and X == xs:
                d.first_net = P.strip_nets[-1]
                d.share_left, P.share_right = P, d
            else:
                d.first_net = _orientation(d, seq[d.type], specs, rail_n)
            last[d.type] = d
            devs.append(d)
            made[d.name] = d
            if d.type == "p":
                if groups and groups[-1][0] == d.b:
                    groups[-1][2] = max(groups[-1][2], d.right)
                else:
                    groups.append([d.b, d.X, d.right])
    width = _snap(max(d.right for d in devs) + EDGE)
    _justify(devs)
    _flip_loners(devs, weights or {}, rail_n)
    return devs, groups, width


def _justify(devs: list[Dev]) -> None:
    """Slide nmos-only columns (nmos in a well gap) and the chains of such columns
    to the right, up to the spacing from the next device of their band, so they sit next to what
    follows them (their drains reach the pmos core) rather than behind what precedes them."""
    per_col: dict[int, list[Dev]] = {}
    for d in devs:
        per_col.setdefault(d.col, []).append(d)
    for band in "n":                                # pmos stay: their wells are fixed
        seq = [d for d in devs if d.type == band]
        i = len(seq) - 1
        while i >= 0:
            j = i                                   # the chain seq[j..i] shares strips
            while j > 0 and seq[j].share_left is seq[j - 1]:
                j -= 1
            chain = seq[j:i + 1]
            movable = all(len(per_col[d.col]) == 1 and not d.tap for d in chain)
            nxt = seq[i + 1] if i + 1 < len(seq) else None
            if movable and nxt is not None and chain[-1].share_right is None:
                room = nxt.X - ACT_SP - chain[-1].right
                room -= room % GRID
                if room > 0:
                    for d in chain:
                        d.X += room
            i = j - 1


def _flip_loners(devs: list[Dev], weights: dict, rail_n: str, passes: int = 3) -> None:
    """Flip columns whose devices share no strip (odd finger counts: the flip swaps the outer strips'
    nets) where the weighted distance of their strips to the nets' other terminals falls."""
    supplies = {rail_n} | {d.b for d in devs if d.type == "p"}
    cols: dict[int, list[Dev]] = {}
    for d in devs:
        cols.setdefault(d.col, []).append(d)

    def cost(unit):
        c = 0.0
        for d in unit:
            for x, n in zip(d.strips, d.strip_nets):
                if n in supplies:
                    continue
                xs = [v for e in devs if e not in unit and not e.tap
                      for v in [*(xx for xx, nn in zip(e.strips, e.strip_nets) if nn == n),
                                *(g for g in e.gates if e.g == n)]]
                if xs:
                    c += weights.get(n, 1.0) * min(abs(x - v) for v in xs)
        return c

    for _ in range(passes):
        changed = False
        for unit in cols.values():
            if any(d.tap or d.share_left or d.share_right or d.ng % 2 == 0 or d.d == d.s for d in unit):
                continue
            before = cost(unit)
            keep = [d.first_net for d in unit]
            for d in unit:
                d.first_net = d.d if d.first_net == d.s else d.s
            if cost(unit) < before - 1e-9:
                changed = True
            else:
                for d, k in zip(unit, keep):
                    d.first_net = k
        if not changed:
            break


def _orientation(d: Dev, seq: list[str], specs: dict, rail_n: str) -> str:
    """First strip's net when not sharing on the left: end on a net the next device of the band
    can share; else put the rail (supply) net on the outer strips."""
    i = seq.index(d.name)
    rail = rail_n if d.type == "n" else d.b
    common = []
    if i + 1 < len(seq) and not d.narrow:
        nx = specs[seq[i + 1]]
        if nx["b"] == d.b:
            common = [n for n in (d.d, d.s) if n in (nx["d"], nx["s"])]
    if d.ng % 2 == 0:
        if common:
            return common[0]
        return rail if rail in (d.d, d.s) else d.s
    if common:
        last = common[0]
        return d.s if last == d.d else d.d
    return rail if rail in (d.d, d.s) else d.s


def estimate_width(cells: list[tuple[list, dict, str]], wn: int, wp: int) -> int:
    """Summed width of several cells' rows at the given band heights (for choosing the bands)."""
    return sum(place(cols, specs, wn, wp, rail)[2] for cols, specs, rail in cells)
