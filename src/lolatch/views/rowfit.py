"""Fit for a digital row (issue 12, item 2): does the block drop into a row of the kit's OpenROAD
platform ($FLOW_HOME/platforms/ihp-sg13g2)? Checked on the LEF and on the GDS together.

Rules (each problem names what is off and by how much):
 (a) origin: the cell's frame (its prBoundary; without one, the bounding box of every shape) starts at
     (0, 0); the LEF says ORIGIN 0 0 and FOREIGN <cell> 0 0, and its SIZE is the frame. Past the frame
     a layer reaches no further than the kit's own standard cells reach past theirs on that layer (read
     from the kit's standard-cell GDS: the wells, implants, ties and Metal1 rails a row's neighbours
     share; nothing on Metal2 or above), and metal past it is a supply's (vdd, vss);
 (b) size: the height is a whole number of rows and the width a whole number of sites, both read from
     the platform's SITE (config.mk PLACE_SITE, defined in its tech or cell LEF);
 (c) wells: only an NWell on net vdd (the net of the row's own NWell) may come near the cell boundary;
     every other NWell (vddl, or one on no named net) keeps the kit's NW.b1 (min. PWell width between
     NWells of different nets, read from the kit's KLayout DRC rule values) inside the boundary on all four
     sides, so that no neighbour's VDD well, abutting the block on any side, comes closer than NW.b1;
 (d) supplies: vdd, vss and vddl are pins on straps on Metal2 or above (every LEF PORT shape on Metal2+,
     USE POWER / GROUND) and nothing of the block's own (no OBS, no other pin; in the GDS no metal of
     another net) lies over a strap, on its own layer or on any layer above it up to the lowest layer the
     platform's power grid stripes on (read from its pdn.tcl; that grid vias down from it);
 (e) signal pins d_l, clk_l, q lie on the platform's routing tracks (make_tracks.tcl, as ORFS's floorplan
     sources it; a layer missing there falls back to the tech LEF's PITCH/OFFSET): a pin shape holds a
     wire of the layer's width (tech LEF WIDTH) centred on a track of the layer's preferred direction
     (tech LEF DIRECTION) over a length of that width. In the GDS every labelled .pin shape of the pin
     must; in the LEF at least one PORT shape of the pin must (a router needs one access point).
     The tracks are checked in the block's own frame: they stay on track only where the block is placed
     on a multiple of the track pitch from the track origin.

Which NWell is on which net: from the layout's own connectivity (KLayout LayoutToNetlist on the flattened
cell): NWell - its ntap (Activ in NWell outside pSD) - Cont - Metal1 - Via1 - Metal2 - ... - TopMetal2,
the nets named by the labels on the metals' .text layers. A well is on net vdd only when it is tied to
metal that carries the label vdd and no other label; a floating well, or one whose tie reaches two
labels, is not. Pmos bodies are not followed: a well without a tie is on no net.

`read_platform` reads the platform and the kit, `kit_overhang` the kit's standard cells and `read_gds`
the GDS (both through KLayout), `check` is pure.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from ..errors import LolatchError

SUPPLIES = {"vdd": "POWER", "vddl": "POWER", "vss": "GROUND"}
RAIL_NETS = ("vdd", "vss")           # the row's rails: the only nets whose metal may reach past the frame
# GDS layer/datatype -> name (messages and the overhang table; a layer not named here is 'L/D')
LAYER_NAMES = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (7, 0): "nSD", (14, 0): "pSD",
               (31, 0): "NWell", (46, 0): "PWell", (8, 0): "Metal1", (8, 2): "Metal1.pin", (19, 0): "Via1",
               (10, 0): "Metal2", (10, 2): "Metal2.pin", (29, 0): "Via2", (30, 0): "Metal3",
               (30, 2): "Metal3.pin", (49, 0): "Via3", (50, 0): "Metal4", (50, 2): "Metal4.pin",
               (66, 0): "Via4", (67, 0): "Metal5", (67, 2): "Metal5.pin", (125, 0): "TopVia1",
               (126, 0): "TopMetal1", (126, 2): "TopMetal1.pin", (133, 0): "TopVia2", (134, 0): "TopMetal2"}
KIT_CELLS_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")   # under the kit folder
WELL_NET = "vdd"                     # the only net whose NWell may reach the cell boundary
SIGNALS = ("d_l", "clk_l", "q")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STRAP_FROM = "Metal2"                # supply straps on this metal or above
EPS = 1e-6                           # µm: well below the 1 nm database unit


# ----------------------------------------------------------------------------------------- platform
def read_platform(platform: Path, kit: Path) -> dict:
    """What the rules need from the ORFS platform folder and the kit (numbers and the files they came
    from). Raises LolatchError naming the file when a number cannot be read."""
    platform, kit = Path(platform), Path(kit)
    cfg = platform / "config.mk"
    if not cfg.is_file():
        raise LolatchError(f"no {cfg}: FLOW_HOME must hold OpenROAD-flow-scripts' ihp-sg13g2 platform")
    cfg_text = cfg.read_text()

    def cfg_var(name: str) -> str | None:
        m = re.search(rf"^\s*export\s+{name}\s*\??=\s*(\S+)", cfg_text, re.M)
        return m.group(1).replace("$(PLATFORM_DIR)", str(platform)) if m else None

    site_name = cfg_var("PLACE_SITE")
    if site_name is None:
        raise LolatchError(f"{cfg} sets no PLACE_SITE")
    tech_lef = Path(cfg_var("TECH_LEF") or platform / "lef" / "sg13g2_tech.lef")
    sc_lef = Path(cfg_var("SC_LEF") or platform / "lef" / "sg13g2_stdcell.lef")
    site = None
    for f in (tech_lef, sc_lef):
        if not f.is_file():
            continue
        m = re.search(rf"^\s*SITE\s+{re.escape(site_name)}\b(.*?)^\s*END\s+{re.escape(site_name)}\b",
                      f.read_text(), re.S | re.M)
        s = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
        if s:
            site = {"name": site_name, "width": float(s.group(1)), "height": float(s.group(2)), "from": str(f)}
            break
    if site is None:
        raise LolatchError(f"site {site_name} (PLACE_SITE in {cfg}) has no SIZE in {tech_lef} or {sc_lef}")
    if not tech_lef.is_file():
        raise LolatchError(f"no tech LEF {tech_lef}")
    layers = tech_layers(tech_lef.read_text())
    tracks_file = platform / "make_tracks.tcl"
    tracks = {}
    if tracks_file.is_file():
        tracks = parse_tracks(tracks_file.read_text())
    for name, ly in layers.items():          # ORFS's bare `make_tracks` uses the tech LEF's pitch
        if name not in tracks and "pitch" in ly:
            t = (ly.get("offset", 0.0), ly["pitch"])
            tracks[name] = {"x": t, "y": t, "from": str(tech_lef)}
    pdn = Path(cfg_var("PDN_TCL") or platform / "pdn.tcl")
    grid_layer = None
    if pdn.is_file():
        grid_layer = pdn_via_layer(pdn.read_text(), list(layers))
    if grid_layer is None:
        raise LolatchError(f"no power-grid stripe layer (add_pdn_stripe without -followpins) in {pdn}")
    rules = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        nw_b1 = float(json.loads(rules.read_text())["drc_rules"]["NW_b1"])
    except (OSError, KeyError, ValueError) as e:
        raise LolatchError(f"cannot read NW_b1 from the kit's DRC rule values {rules}: {e}") from None
    mg = re.search(r"MANUFACTURINGGRID\s+([\d.]+)", tech_lef.read_text())
    return {"site": site, "layers": layers, "routing": list(layers), "tracks": tracks,
            "tracks_from": str(tracks_file), "grid_layer": grid_layer, "grid_from": str(pdn),
            "nw_b1": nw_b1, "nw_b1_from": str(rules), "grid": float(mg.group(1)) if mg else None,
            "tech_lef": str(tech_lef)}


def tech_layers(text: str) -> dict:
    """Routing layers of a tech LEF, bottom up: {name: {direction, width, pitch, offset}}."""
    out = {}
    for m in re.finditer(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        body = m.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        ly = {}
        for key in ("DIRECTION", "WIDTH", "PITCH", "OFFSET"):
            k = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
            if k:
                ly[key.lower()] = k.group(1) if key == "DIRECTION" else float(k.group(1))
        out[m.group(1)] = ly
    return out


def parse_tracks(text: str) -> dict:
    """`make_tracks LAYER -x_offset a -x_pitch b -y_offset c -y_pitch d` lines: {layer: {x: (offset,
    pitch) of the vertical tracks, y: (offset, pitch) of the horizontal ones}}."""
    out = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) < 2 or t[0] != "make_tracks":
            continue
        opts = dict(zip(t[2::2], t[3::2]))
        try:
            out[t[1]] = {"x": (float(opts["-x_offset"]), float(opts["-x_pitch"])),
                         "y": (float(opts["-y_offset"]), float(opts["-y_pitch"]))}
        except (KeyError, ValueError):
            raise LolatchError(f"make_tracks line not understood: {line.strip()}") from None
    return out


def pdn_via_layer(text: str, order: list[str]) -> str | None:
    """The lowest layer the power grid draws stripes on (not the followpins): the grid vias down from it."""
    found = []
    for line in re.sub(r"\\\n", " ", text).splitlines():
        t = line.split()
        if not t or t[0] != "add_pdn_stripe" or "-followpins" in t or "-layer" not in t:
            continue
        name = t[t.index("-layer") + 1].strip("{}")
        if name in order:
            found.append(name)
    return min(found, key=order.index) if found else None


# ------------------------------------------------------------------------------------------ the GDS
GDS_SCRIPT = r'''
import json
import klayout.db as db

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [19, 29, 49, 66, 125]       # Via1..Via4, TopVia1 (between consecutive METALS)
TOPVIA2 = 133
PIN, TEXT = 2, 25


def polys(region, dbu):
    um = lambda v: round(v * dbu, 6)
    out = []
    for p in region.each_merged():
        if p.is_box():
            b = p.bbox()
            out.append({"rect": [um(b.left), um(b.bottom), um(b.right), um(b.top)]})
        elif p.holes() == 0:
            out.append({"polygon": [(um(pt.x), um(pt.y)) for pt in p.each_point_hull()]})
        else:
            for t in db.Region(p).decompose_trapezoids_to_region().each():
                out.append({"polygon": [(um(pt.x), um(pt.y)) for pt in t.each_point_hull()]})
    return out


def main(gds, cell, out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        json.dump({"error": f"no cell {cell} in {gds}; cells: {[c.name for c in ly.each_cell()][:20]}"},
                  open(out, "w"))
        return
    top.flatten(True)
    dbu = ly.dbu
    b = top.bbox()
    bnd = db.Region()
    for l, d in ((189, 0), (189, 4)):
        li = ly.find_layer(l, d)
        if li is not None:
            bnd += db.Region(top.begin_shapes_rec(li))
    um = lambda v: round(v * dbu, 6)
    bb = bnd.bbox()
    res = {"gds": gds, "cell": cell, "dbu": dbu, "bbox": [um(b.left), um(b.bottom), um(b.right), um(b.top)],
           "boundary": None if bnd.is_empty() else [um(bb.left), um(bb.bottom), um(bb.right), um(bb.top)],
           "nwells": [], "pins": [], "metal": [], "labels": [], "extents": {}}
    for li in ly.layer_indexes():          # every drawn layer's box (texts and the boundary aside)
        info = ly.get_info(li)
        e = top.bbox(li)
        if info.datatype == TEXT or info.layer == 189 or e.empty():
            continue
        res["extents"]["%d/%d" % (info.layer, info.datatype)] = [um(e.left), um(e.bottom), um(e.right), um(e.top)]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(l, d, name, text=False):
        li = ly.find_layer(l, d)
        if li is None:
            return l2n.make_layer(name)
        return l2n.make_text_layer(li, name) if text else l2n.make_layer(li, name)

    nwell = layer(31, 0, "nwell")
    activ = layer(1, 0, "activ")
    psd = layer(14, 0, "psd")
    cont = layer(6, 0, "cont")
    ntap = (activ & nwell) - psd
    l2n.register(ntap, "ntap")
    metal = {n: layer(l, 0, n) for n, l in METALS}
    pin = {n: layer(l, PIN, n + ".pin") for n, l in METALS}
    text = {n: layer(l, TEXT, n + ".text", True) for n, l in METALS}
    via = [layer(v, 0, "via%d" % v) for v in VIAS + [TOPVIA2]]
    for r in (nwell, ntap, cont):
        l2n.connect(r)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metal["Metal1"])
    names = [n for n, _ in METALS]
    for i, n in enumerate(names):
        l2n.connect(metal[n])
        l2n.connect(pin[n])
        l2n.connect(metal[n], pin[n])
        l2n.connect(metal[n], text[n])
        l2n.connect(pin[n], text[n])
        if i + 1 < len(names):
            l2n.connect(via[i])
            l2n.connect(metal[n], via[i])
            l2n.connect(via[i], metal[names[i + 1]])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    for net in circ.each_net():
        name = net.name or ""
        for p in polys(l2n.shapes_of_net(net, nwell, True).merged(), dbu):
            res["nwells"].append({"net": name, **p})
        for n in names:
            for p in polys(l2n.shapes_of_net(net, metal[n], True).merged(), dbu):
                res["metal"].append({"net": name, "layer": n, **p})
            for p in polys(l2n.shapes_of_net(net, pin[n], True).merged(), dbu):
                res["pins"].append({"net": name, "layer": n, "labels": [], **p})
    for n, l in METALS:
        li = ly.find_layer(l, TEXT)
        if li is None:
            continue
        for it in top.begin_shapes_rec(li).each():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                res["labels"].append({"name": t.string, "layer": n, "at": [um(t.x), um(t.y)]})
    json.dump(res, open(out, "w"), indent=0)


main(gds, cell, out)  # noqa: F821 -- given by klayout -rd
'''


KIT_SCRIPT = r'''
import json
import klayout.db as db


def main(gds, out):
    # how far each layer of the kit's standard cells reaches past the cell's prBoundary, per side
    ly = db.Layout()
    ly.read(gds)
    over, cells = {}, 0
    bl = [ly.find_layer(189, d) for d in (4, 0)]
    bl = [li for li in bl if li is not None]
    for c in ly.each_cell():
        bnd = db.Region()
        for li in bl:
            bnd += db.Region(c.begin_shapes_rec(li))
        if bnd.is_empty():
            continue
        cells += 1
        b = bnd.bbox()
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            e = c.dbbox(li)
            if info.datatype == 25 or info.layer == 189 or e.empty():
                continue
            d = [b.left * ly.dbu - e.left, b.bottom * ly.dbu - e.bottom, e.right - b.right * ly.dbu,
                 e.top - b.top * ly.dbu]
            k = "%d/%d" % (info.layer, info.datatype)
            o = over.setdefault(k, [0.0, 0.0, 0.0, 0.0])
            for i in range(4):
                o[i] = max(o[i], round(d[i], 6))
    json.dump({"overhang": over, "cells": cells}, open(out, "w"))


main(gds, out)  # noqa: F821 -- given by klayout -rd
'''


def kit_overhang(kit: Path, work: Path) -> dict:
    """{layer: [left, bottom, right, top] µm}: how far the kit's own standard cells reach past their
    prBoundary on each layer (the most of any cell; a layer none reaches past is absent), read from the
    kit's standard-cell GDS by KLayout. A row's neighbours share what lies there (rails, wells)."""
    from .lef import klayout_json
    gds = Path(kit).joinpath(*KIT_CELLS_GDS)
    if not gds.is_file():
        raise LolatchError(f"no {gds}: the kit's standard-cell GDS tells how far a cell may reach past its "
                           "boundary (PDK_ROOT must hold ihp-sg13g2)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "rowfit_kit.py"
    script.write_text(KIT_SCRIPT)
    res = klayout_json(script, gds, "", work / "kit_overhang.json")
    if not res.get("cells"):
        raise LolatchError(f"{gds} has no cell with a prBoundary (189/4 or 189/0)")
    return {layer_name(k): v for k, v in res["overhang"].items() if any(x > EPS for x in v)}


def layer_name(key: str) -> str:
    """'31/0' -> 'NWell' (LAYER_NAMES), an unnamed layer keeps its 'L/D'."""
    l, d = (int(v) for v in key.split("/"))
    return LAYER_NAMES.get((l, d), key)


def read_gds(gds: Path, cell: str, work: Path) -> dict:
    """The geometry `check` needs, read from the GDS by KLayout (µm): bbox (every shape), boundary (the
    prBoundary's box or None), nwells [{net, rect|polygon}], pins (the .pin shapes: [{net, layer, labels
    (names of the labels on it), rect|polygon}]), metal (every metal polygon: [{net, layer, rect|polygon}]),
    labels [{name, layer, at}]. Nets are named by their labels (',' joins two names on one net; '' or
    '$n' an unnamed net)."""
    from .lef import klayout_json
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "rowfit_gds.py"
    script.write_text(GDS_SCRIPT)
    geom = klayout_json(script, gds, cell, work / f"{cell}_rowfit.json")
    geom["extents"] = {layer_name(k): v for k, v in geom.get("extents", {}).items()}
    for p in geom["pins"]:                     # the labels that sit on each .pin shape (same metal)
        rs = rects(p)
        p["labels"] = sorted({lb["name"] for lb in geom["labels"] if lb["layer"] == p["layer"]
                              and _holds_point(rs, *lb["at"])})
    return geom


# -------------------------------------------------------------------------------- plane geometry
def rects(shape: dict) -> list[tuple[float, float, float, float]]:
    """A shape ({'rect': [x1, y1, x2, y2]} or {'polygon': [(x, y), ...]}, or a LEF ('rect'|'polygon', v))
    as rectangles: horizontal slabs between its vertex heights (exact for Manhattan polygons)."""
    if isinstance(shape, tuple):
        kind, v = shape
        shape = {"rect": list(v)} if kind == "rect" else {"polygon": list(v)}
    if "rect" in shape:
        x1, y1, x2, y2 = shape["rect"]
        return [(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
    pts = [tuple(p) for p in shape["polygon"]]
    edges = list(zip(pts, pts[1:] + pts[:1]))
    ys = sorted({p[1] for p in pts})
    out = []
    for ya, yb in zip(ys, ys[1:]):
        ym = (ya + yb) / 2
        xs = sorted(p[0] + (ym - p[1]) * (q[0] - p[0]) / (q[1] - p[1])
                    for p, q in edges if min(p[1], q[1]) < ym < max(p[1], q[1]))
        out += [(xs[i], ya, xs[i + 1], yb) for i in range(0, len(xs) - 1, 2) if xs[i + 1] > xs[i]]
    return out


def overlap(a: list, b: list) -> float:
    """Area common to two lists of rectangles (each list disjoint)."""
    s = 0.0
    for ax1, ay1, ax2, ay2 in a:
        for bx1, by1, bx2, by2 in b:
            w, h = min(ax2, bx2) - max(ax1, bx1), min(ay2, by2) - max(ay1, by1)
            if w > EPS and h > EPS:
                s += w * h
    return s


def _holds(rs: list, box: tuple) -> bool:
    x1, y1, x2, y2 = box
    return overlap(rs, [box]) >= (x2 - x1) * (y2 - y1) - EPS * max(1.0, x2 - x1 + y2 - y1)


def _holds_point(rs: list, x: float, y: float) -> bool:
    return any(a - EPS <= x <= c + EPS and b - EPS <= y <= d + EPS for a, b, c, d in rs)


def _bbox(rs: list) -> tuple:
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


def _fmt(v: float) -> str:
    s = f"{round(v, 4):.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _box(rs: list) -> str:
    return "(" + " ".join(_fmt(v) for v in _bbox(rs)) + ")"


# ------------------------------------------------------------------------------------------ tracks
def track_fit(rs: list, layer: str, platform: dict) -> tuple[bool, str]:
    """Does the shape (rectangles) hold a wire of the layer's width centred on a preferred-direction
    track of the layer, over a length of that width? (True, '') or (False, by how much it misses)."""
    ly = platform["layers"].get(layer)
    tr = platform["tracks"].get(layer)
    if not ly or not tr or "direction" not in ly or "width" not in ly:
        return False, f"{layer} has no tracks or width in the platform"
    w = ly["width"]
    vertical = ly["direction"].upper() == "VERTICAL"
    off, pitch = tr["x"] if vertical else tr["y"]
    x1, y1, x2, y2 = _bbox(rs)
    lo, hi = (x1, x2) if vertical else (y1, y2)            # across the track
    a1, a2 = (y1, y2) if vertical else (x1, x2)            # along it
    k0, k1 = math.floor((lo - off) / pitch) - 1, math.ceil((hi - off) / pitch) + 1
    alongs = sorted({v for r in rs for v in ((r[1], r[3]) if vertical else (r[0], r[2]))})
    for k in range(k0, k1 + 1):
        t = off + k * pitch
        if not (lo + w / 2 - EPS <= t <= hi - w / 2 + EPS):
            continue
        for s in alongs:                                    # a landing starts or ends at a vertex
            for a in (s, s - w):
                if a < a1 - EPS or a + w > a2 + EPS:
                    continue
                box = (t - w / 2, a, t + w / 2, a + w) if vertical else (a, t - w / 2, a + w, t + w / 2)
                if _holds(rs, box):
                    return True, ""
    # by how much: the best rectangle of the shape, the distance from its usable band to a track
    best = None
    for r in rs:
        rl, rh = (r[0], r[2]) if vertical else (r[1], r[3])
        ra = (r[3] - r[1]) if vertical else (r[2] - r[0])
        ul, uh = rl + w / 2, rh - w / 2
        if uh < ul - EPS or ra < w - EPS:
            miss = max(ul - uh, w - ra, 0.0)
            why = f"{_fmt(min(rh - rl, ra))} µm is narrower than the {_fmt(w)} µm wire"
        else:
            k = round(((ul + uh) / 2 - off) / pitch)
            cands = [off + j * pitch for j in (k - 1, k, k + 1)]
            dist = [(max(ul - c, c - uh, 0.0), c) for c in cands]
            miss, c = min(dist)
            why = (f"nearest {'vertical' if vertical else 'horizontal'} track {'x' if vertical else 'y'}="
                   f"{_fmt(c)} is {_fmt(miss * 1000)} nm outside the centre range [{_fmt(ul)}, {_fmt(uh)}]")
        if best is None or miss < best[0]:
            best = (miss, why)
    pitch_txt = f"{'x' if vertical else 'y'} = {_fmt(off)} + k*{_fmt(pitch)}"
    return False, f"off the {layer} tracks ({pitch_txt}, wire {_fmt(w)} µm): {best[1]}"


# ------------------------------------------------------------------------------------------- check
def _multiple(v: float, unit: float) -> tuple[bool, float]:
    n = v / unit
    return abs(n - round(n)) * unit <= 5e-4, n


def _extents(gds: dict) -> dict:
    """{layer: box} of the GDS: the reader's per-layer boxes, else (a hand-made case) the boxes of its
    metal, pin and well shapes."""
    if gds.get("extents"):
        return dict(gds["extents"])
    out: dict = {}
    for kind, shapes in (("", gds.get("metal", [])), (".pin", gds.get("pins", [])),
                         ("NWell", gds.get("nwells", []))):
        for sh in shapes:
            layer = "NWell" if kind == "NWell" else sh["layer"] + kind
            b = _bbox(rects(sh))
            o = out.get(layer)
            out[layer] = b if o is None else (min(o[0], b[0]), min(o[1], b[1]), max(o[2], b[2]), max(o[3], b[3]))
    return out


def check(lef_text: str, gds: dict, platform: dict) -> list[str]:
    """Every problem with the block's fit for a digital row (empty: it fits). `gds` as `read_gds` returns
    it (or a dict of the same keys), `platform` as `read_platform` returns it."""
    from .lef import parse
    probs: list[str] = []
    lef = parse(lef_text)
    layers = platform["routing"]
    # (a) origin and size: the frame is the prBoundary (else the bounding box)
    bnd = gds.get("boundary")
    frame = tuple(bnd) if bnd else tuple(gds["bbox"])
    what = "prBoundary" if bnd else "bounding box"
    bx1, by1, bx2, by2 = frame
    if abs(bx1) > EPS or abs(by1) > EPS:
        probs.append(f"(a) GDS origin: the {what} starts at ({_fmt(bx1)}, {_fmt(by1)}), not (0, 0): "
                     f"move the layout by ({_fmt(-bx1)}, {_fmt(-by1)}) µm")
    if bnd:
        kit = platform.get("overhang", {})
        sides = ("left", "bottom", "right", "top")
        for layer, (x1, y1, x2, y2) in sorted(_extents(gds).items()):
            past = (bx1 - x1, by1 - y1, x2 - bx2, y2 - by2)
            allowed = kit.get(layer, [0.0] * 4)
            for side, d, a in zip(sides, past, allowed):
                if d > a + EPS:
                    probs.append(f"(a) GDS {layer} reaches {_fmt(d)} µm past the {side} of the prBoundary; the "
                                 f"kit's own cells reach {_fmt(a)} µm past theirs on {layer} ({_fmt(d - a)} µm over)")
        for m in gds["metal"]:
            if m["net"].lower() in RAIL_NETS:
                continue
            x1, y1, x2, y2 = _bbox(rects(m))
            if x1 < bx1 - EPS or y1 < by1 - EPS or x2 > bx2 + EPS or y2 > by2 + EPS:
                other = m["net"] if m["net"] and not m["net"].startswith("$") else "an unnamed net"
                probs.append(f"(a) GDS {m['layer']} of {other} at {_box(rects(m))} reaches past the prBoundary "
                             f"{_box([frame])}: only the rails ({', '.join(RAIL_NETS)}) may")
    origin = lef.get("origin")
    if origin is None or any(abs(v) > EPS for v in origin):
        probs.append(f"(a) LEF ORIGIN is {origin and ' '.join(_fmt(v) for v in origin)}, not 0 0")
    foreign = lef.get("foreign")
    if foreign is None:
        probs.append("(a) LEF has no FOREIGN statement")
    else:
        if foreign[0] != gds.get("cell", foreign[0]):
            probs.append(f"(a) LEF FOREIGN names {foreign[0]}, the GDS cell is {gds['cell']}")
        if abs(foreign[1]) > EPS or abs(foreign[2]) > EPS:
            probs.append(f"(a) LEF FOREIGN {foreign[0]} {_fmt(foreign[1])} {_fmt(foreign[2])}: the GDS origin "
                         f"must be the macro's, FOREIGN {foreign[0]} 0 0")
    gw, gh = bx2 - bx1, by2 - by1
    size = lef.get("size")
    if size is None:
        probs.append("(a) LEF has no SIZE")
        size = (gw, gh)
    elif abs(size[0] - gw) > EPS or abs(size[1] - gh) > EPS:
        probs.append(f"(a) LEF SIZE {_fmt(size[0])} BY {_fmt(size[1])} differs from the GDS {what} "
                     f"{_fmt(gw)} x {_fmt(gh)} by {_fmt(size[0] - gw)} x {_fmt(size[1] - gh)} µm")
    # (b) rows and sites
    site = platform["site"]
    for what, v, unit, per in (("height", size[1], site["height"], "row"), ("width", size[0], site["width"], "site")):
        ok, n = _multiple(v, unit)
        if not ok:
            lo, hi = math.floor(n), math.floor(n) + 1
            probs.append(f"(b) {what} {_fmt(v)} µm is {n:.3f} {per}s of {_fmt(unit)} µm ({site['name']}): "
                         f"{_fmt(v - lo * unit)} µm over {lo} ({_fmt(lo * unit)}), {_fmt(hi * unit - v)} µm short "
                         f"of {hi} ({_fmt(hi * unit)})")
    # (c) wells
    lim = platform["nw_b1"]
    for nw in gds["nwells"]:
        if nw["net"].lower() == WELL_NET:
            continue
        rs = rects(nw)
        x1, y1, x2, y2 = _bbox(rs)
        sides = {"left": x1 - bx1, "bottom": y1 - by1, "right": bx2 - x2, "top": by2 - y2}
        bad = {s: d for s, d in sides.items() if d < lim - EPS}
        if bad:
            net = f"net {nw['net']}" if nw["net"] and not nw["net"].startswith("$") else "no named net"
            probs.append(f"(c) NWell on {net} at {_box(rs)}: "
                         + ", ".join(f"{_fmt(d)} µm from the {s} edge ({_fmt(lim - d)} short)"
                                     for s, d in bad.items())
                         + f"; needs >= {_fmt(lim)} µm (NW.b1) unless on {WELL_NET}")
    # (d) supplies: LEF
    grid = platform["grid_layer"]
    top = layers.index(grid) if grid in layers else len(layers) - 1

    def above(layer: str) -> list[str]:
        i = layers.index(layer) if layer in layers else top
        return layers[i + 1: top + 1]

    for name, use in SUPPLIES.items():
        p = lef["pins"].get(name)
        if p is None:
            probs.append(f"(d) LEF has no pin {name}")
            continue
        if p["use"] != use:
            probs.append(f"(d) LEF pin {name} is USE {p['use']}, must be USE {use}")
        low = {ly: len(s) for ly, s in p["shapes"].items()
               if ly in layers and layers.index(ly) < layers.index(STRAP_FROM)}
        if low:
            probs.append(f"(d) LEF pin {name} has PORT shapes below {STRAP_FROM}: "
                         + ", ".join(f"{n} on {ly}" for ly, n in low.items())
                         + f"; the supply pins must be straps on {STRAP_FROM} or above")
        straps = [(ly, s) for ly, ss in p["shapes"].items() if ly not in low for s in ss]
        if not straps:
            probs.append(f"(d) LEF pin {name} has no strap on {STRAP_FROM} or above")
        for ly, s in straps:
            rs = rects(s)
            for up in [ly] + above(ly):
                a = overlap(rs, [r for o in lef["obs"].get(up, []) for r in rects(o)])
                if a > EPS:
                    probs.append(f"(d) LEF OBS on {up} lies over the {name} strap {ly} {_box(rs)}: {_fmt(a)} µm²")
                for other, q in lef["pins"].items():
                    if other == name:
                        continue
                    a = overlap(rs, [r for o in q["shapes"].get(up, []) for r in rects(o)])
                    if a > EPS:
                        probs.append(f"(d) LEF pin {other} on {up} lies over the {name} strap {ly} {_box(rs)}: "
                                     f"{_fmt(a)} µm²")
    # (d) supplies: GDS
    for name in SUPPLIES:
        straps = [p for p in gds["pins"] if p["net"].lower() == name and p["layer"] in layers
                  and layers.index(p["layer"]) >= layers.index(STRAP_FROM)]
        if not straps:
            probs.append(f"(d) GDS has no .pin strap of {name} on {STRAP_FROM} or above")
        for p in straps:
            rs = rects(p)
            for up in above(p["layer"]):
                for m in gds["metal"]:
                    if m["layer"] != up or m["net"].lower() == name:
                        continue
                    a = overlap(rs, rects(m))
                    if a > EPS:
                        other = m["net"] if m["net"] and not m["net"].startswith("$") else "an unnamed net"
                        probs.append(f"(d) GDS {up} of {other} at {_box(rects(m))} lies over the {name} strap "
                                     f"{p['layer']} {_box(rs)}: {_fmt(a)} µm²")
    # (e) signal pins on tracks: LEF (one access point per pin)
    for name in SIGNALS:
        p = lef["pins"].get(name)
        if p is None:
            probs.append(f"(e) LEF has no pin {name}")
            continue
        fits, misses = False, []
        for ly, ss in p["shapes"].items():
            for s in ss:
                fits, why = track_fit(rects(s), ly, platform)
                if fits:
                    break
                misses.append((ly, _box(rects(s)), why))
            if fits:
                break
        if not fits:
            ly, box, why = misses[0] if misses else ("", "", "it has no PORT shapes")
            probs.append(f"(e) LEF pin {name}: no PORT shape holds an on-track wire, e.g. {ly} {box} {why}")
    # (e) GDS: every labelled .pin shape of a signal pin
    for name in SIGNALS:
        shapes = [p for p in gds["pins"] if name in {x.lower() for x in p.get("labels", [])}]
        if not shapes:
            probs.append(f"(e) GDS has no .pin shape labelled {name}")
        for p in shapes:
            rs = rects(p)
            ok, why = track_fit(rs, p["layer"], platform)
            if not ok:
                probs.append(f"(e) GDS pin {name} {p['layer']} {_box(rs)} {why}")
    return probs


def run(gds: Path, cell: str, lef_path: Path, platform_dir: Path, kit: Path, work: Path) -> list[str]:
    """Read the platform, the kit, the GDS and the LEF; the problems `check` finds."""
    if not Path(lef_path).is_file():
        raise LolatchError(f"no LEF {lef_path}: run `make views`")
    platform = read_platform(platform_dir, kit)
    platform["overhang"] = kit_overhang(kit, work)
    return check(Path(lef_path).read_text(), read_gds(gds, cell, work), platform)
