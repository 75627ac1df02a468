"""The LEF view from the layout: geometry read from the GDS by KLayout (gds_geom.py), LEF written here,
then read back and checked against a fresh read of the GDS (size, pin names, pin shapes).

Pin names and directions come from the xschem symbol; every symbol pin must be a labelled pin shape
in the GDS and nothing else may be. Supplies: vdd and vddl USE POWER, vss USE GROUND, each pin its
labelled .pin shapes only (the straps a power grid vias down to), the rest of its metal OBS.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

from ..errors import LolatchError
from ..tools import require
from . import CELL

SCRIPT = Path(__file__).with_name("gds_geom.py")
POWER, GROUND = ("vdd", "vddl"), ("vss",)
GRID_UM = 0.005           # the kit's manufacturing grid
_DIR = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


def klayout_json(script: Path, gds: Path, cell: str, out: Path, timeout_s: float = 600, **rd: str) -> dict:
    """Run a KLayout script (-rd gds, cell, out and each of `rd`) that writes JSON to `out`; the dict it
    wrote. A script that writes {"error": ...} or fails raises LolatchError with that message."""
    if not Path(gds).is_file():
        raise LolatchError(f"no GDS {gds}: build the layout first (`make layout`)")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).unlink(missing_ok=True)
    r = subprocess.run([require("klayout"), "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
                        "-rd", f"out={out}", *[a for k, v in rd.items() for a in ("-rd", f"{k}={v}")]],
                       capture_output=True, text=True, timeout=timeout_s)
    if r.returncode != 0 or not Path(out).is_file():
        raise LolatchError(f"KLayout could not read {gds} (exit {r.returncode}): {r.stderr.strip()[-600:]}")
    geom = json.loads(Path(out).read_text())
    if "error" in geom:
        raise LolatchError(geom["error"])
    return geom


def gds_geometry(gds: Path, cell: str, work: Path) -> dict:
    """Run the KLayout script; the geometry as a dict (µm). The supplies' pins are their straps (the
    .pin shapes, Metal2 or above in a cell for a digital row), the rest of their metal OBS."""
    return klayout_json(SCRIPT, gds, cell, Path(work) / f"{cell}_geom.json", 300, straps=",".join(POWER + GROUND))


def _num(x: float) -> str:
    s = f"{round(x, 4):.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _shape(s: dict, dx: float, dy: float) -> str:
    if "rect" in s:
        x1, y1, x2, y2 = s["rect"]
        return f"RECT {_num(x1 - dx)} {_num(y1 - dy)} {_num(x2 - dx)} {_num(y2 - dy)} ;"
    return "POLYGON " + " ".join(f"{_num(x - dx)} {_num(y - dy)}" for x, y in s["polygon"]) + " ;"


def check_geometry(geom: dict, pins: dict[str, str]) -> None:
    """The GDS has exactly the symbol's pins, each with a shape; labels all sit on pin shapes.
    Label case is not significant (SPICE and LVS ignore it): pins are renamed to the symbol's spelling.
    Labels of other names that touch no pin shape are inner-net labels and are left out of the LEF."""
    by_lower = {p.lower(): p for p in pins}
    renamed = {}
    for gname, shapes in geom["pins"].items():
        sname = by_lower.get(gname.lower(), gname)
        if sname in renamed:
            raise LolatchError(f"GDS labels {gname} and another spelling of it name one pin twice")
        renamed[sname] = shapes
    geom["pins"] = renamed
    # labels off the .pin shapes name inner nets (for LVS): only a port's name there is an error
    bad = [u for u in geom["unpinned"] if u["name"].lower() in by_lower]
    if bad:
        raise LolatchError("GDS port labels that touch no pin shape (.pin layer): "
                           + ", ".join(f"{u['name']} on {u['layer']} at {u['at']}" for u in bad))
    have, want = set(geom["pins"]), set(pins)
    if have != want:
        raise LolatchError(f"GDS pins {sorted(have)} differ from the symbol's {sorted(want)}: label every pin "
                           "on the .text layer over its .pin shape, with the symbol's names")
    x1, y1, x2, y2 = geom["boundary"]
    if not (x2 > x1 and y2 > y1):
        raise LolatchError(f"GDS boundary {geom['boundary']} is empty")
    off = off_grid(geom)
    if off:
        raise LolatchError(f"the layout has {len(off)} pin/obstruction vertices off the {GRID_UM} µm grid (routers "
                           f"reject them), e.g. {'; '.join(off[:4])}: fix the layout generator")


def _on_grid(v: float) -> bool:
    return abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6


def off_grid(geom: dict) -> list[str]:
    """Vertices of the boundary, pin and OBS shapes that are not on the manufacturing grid."""
    out = []
    if not all(_on_grid(v) for v in geom["boundary"]):
        out.append(f"boundary {geom['boundary']}")
    groups = [(f"pin {p} {ly}", shapes) for p, lys in geom["pins"].items() for ly, shapes in lys.items()]
    groups += [(f"OBS {ly}", shapes) for ly, shapes in geom["obs"].items()]
    for where, shapes in groups:
        for sh in shapes:
            pts = [v for v in sh["rect"]] if "rect" in sh else [v for pt in sh["polygon"] for v in pt]
            bad = [v for v in pts if not _on_grid(v)]
            if bad:
                out.append(f"{where} at {round(bad[0], 4)}")
    return out


def render(geom: dict, pins: dict[str, str]) -> str:
    check_geometry(geom, pins)
    x1, y1, x2, y2 = geom["boundary"]
    o = [f"# {CELL}: LEF view generated by `make views` (lolatch.views.lef) from the GDS of the layout",
         f"# (cell {geom['cell']}, boundary from {geom['boundary_from']}). Do not edit: regenerate.",
         "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {CELL}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {geom['cell']} {_num(-x1)} {_num(-y1)} ;",
         f"  SIZE {_num(x2 - x1)} BY {_num(y2 - y1)} ;", "  SYMMETRY X Y ;"]
    for name in pins:                       # the symbol's order
        use = "POWER" if name in POWER else "GROUND" if name in GROUND else "SIGNAL"
        o += [f"  PIN {name}", f"    DIRECTION {_DIR[pins[name]]} ;", f"    USE {use} ;"]
        o.append("    PORT")
        for layer, shapes in geom["pins"][name].items():
            o.append(f"      LAYER {layer} ;")
            o += [f"        {_shape(s, x1, y1)}" for s in shapes]
        o += ["    END", f"  END {name}"]
    if geom["obs"]:
        o.append("  OBS")
        for layer, shapes in geom["obs"].items():
            o.append(f"    LAYER {layer} ;")
            o += [f"      {_shape(s, x1, y1)}" for s in shapes]
        o.append("  END")
    o += [f"END {CELL}", "", "END LIBRARY", ""]
    return "\n".join(o)


def parse(text: str) -> dict:
    """What the tests and the consistency check need from a LEF: size, origin, foreign, pins (direction,
    use, layer -> rects and polygons), OBS layers."""
    m = re.search(r"MACRO\s+(\S+)(.*?)END\s+\1\b", text, re.S)
    if not m:
        raise LolatchError("LEF has no MACRO ... END block")
    name, body = m.group(1), m.group(2)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    foreign = re.search(r"FOREIGN\s+(\S+)\s+([-\d.]+)\s+([-\d.]+)\s*;", body)
    origin = re.search(r"ORIGIN\s+([-\d.]+)\s+([-\d.]+)\s*;", body)
    out = {"macro": name, "size": (float(size.group(1)), float(size.group(2))) if size else None,
           "origin": (float(origin.group(1)), float(origin.group(2))) if origin else None,
           "foreign": (foreign.group(1), float(foreign.group(2)), float(foreign.group(3))) if foreign else None,
           "pins": {}, "obs": {}}

    def shapes(block: str) -> dict:
        res: dict[str, list] = {}
        layer = None
        for stmt in block.split(";"):
            t = stmt.split()
            if not t:
                continue
            if t[0] == "LAYER":
                layer = t[1]
                res.setdefault(layer, [])
            elif t[0] == "RECT":
                res[layer].append(("rect", tuple(float(v) for v in t[1:5])))
            elif t[0] == "POLYGON":
                v = [float(x) for x in t[1:]]
                res[layer].append(("polygon", tuple(zip(v[::2], v[1::2]))))
        return res

    for pm in re.finditer(r"\n\s*PIN\s+(\S+)(.*?)\n\s*END\s+\1\b", body, re.S):
        pb = pm.group(2)
        d = re.search(r"DIRECTION\s+(\w+)", pb)
        u = re.search(r"USE\s+(\w+)", pb)
        ports = re.findall(r"PORT(.*?)\n\s*END", pb, re.S)
        out["pins"][pm.group(1)] = {"direction": d.group(1) if d else None, "use": u.group(1) if u else None,
                                    "shapes": shapes("".join(ports))}
    ob = re.search(r"\n\s*OBS(.*?)\n\s*END\b", body, re.S)
    if ob:
        out["obs"] = shapes(ob.group(1))
    return out


def compare(lef_text: str, geom: dict, pins: dict[str, str], tol: float = 1e-3) -> list[str]:
    """Differences between a LEF and the GDS geometry (empty = consistent)."""
    lef = parse(lef_text)
    x1, y1, x2, y2 = geom["boundary"]
    errs = []
    if lef["macro"] != CELL:
        errs.append(f"macro {lef['macro']} is not {CELL}")
    if lef["size"] is None or abs(lef["size"][0] - (x2 - x1)) > tol or abs(lef["size"][1] - (y2 - y1)) > tol:
        errs.append(f"SIZE {lef['size']} differs from the GDS boundary {x2 - x1:.4f} x {y2 - y1:.4f}")
    for v in (lef["size"] or ()):
        if abs(v / GRID_UM - round(v / GRID_UM)) > 1e-6:
            errs.append(f"SIZE {v} is off the {GRID_UM} µm grid")
    if list(lef["pins"]) != list(pins):
        errs.append(f"LEF pins {list(lef['pins'])} are not the symbol's {list(pins)} (names and order)")
    for name, p in lef["pins"].items():
        if name not in pins:
            continue
        if p["direction"] != _DIR[pins[name]]:
            errs.append(f"pin {name}: DIRECTION {p['direction']}, symbol says {pins[name]}")
        use = "POWER" if name in POWER else "GROUND" if name in GROUND else "SIGNAL"
        if p["use"] != use:
            errs.append(f"pin {name}: USE {p['use']}, expected {use}")
        g = geom["pins"].get(name, {})
        if set(p["shapes"]) != set(g):
            errs.append(f"pin {name}: LEF layers {sorted(p['shapes'])}, GDS {sorted(g)}")
            continue
        for layer, shapes in g.items():
            want = sorted(_key(s, x1, y1) for s in shapes)
            got = sorted(_key_lef(s) for s in p["shapes"][layer])
            if len(want) != len(got) or any(_far(a, b, tol) for a, b in zip(want, got)):
                errs.append(f"pin {name} on {layer}: LEF shapes {got} differ from the GDS {want}")
    return errs


def _key(s: dict, dx: float, dy: float) -> tuple:
    if "rect" in s:
        a, b, c, d = s["rect"]
        return ("rect", (a - dx, b - dy, c - dx, d - dy))
    return ("polygon", tuple((x - dx, y - dy) for x, y in s["polygon"]))


def _key_lef(s: tuple) -> tuple:
    return s


def _far(a: tuple, b: tuple, tol: float) -> bool:
    if a[0] != b[0]:
        return True
    fa = [v for p in a[1] for v in (p if isinstance(p, tuple) else (p,))]
    fb = [v for p in b[1] for v in (p if isinstance(p, tuple) else (p,))]
    return len(fa) != len(fb) or any(abs(x - y) > tol for x, y in zip(fa, fb))
