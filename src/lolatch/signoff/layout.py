"""Layout of the lolatch cells and block: the generator's input from the xschem netlist, and its run.

Everything is written under build/layout/<key>/ where key hashes the xschem sources and the generator,
so an unchanged design is not rebuilt. The GDS holds every stand-alone cell and the block.
"""
from __future__ import annotations

import hashlib
import json
import subprocess
import time
from pathlib import Path

from ..errors import LolatchError
from ..netlist import netlist_cells
from ..paths import ROOT, build_dir
from ..tools import require
from . import spice
from .kit import klayout_env  # re-exported: one place for the KLayout environment

LAYOUT_DIR = ROOT / "layout"
GENERATOR = LAYOUT_DIR / "lolatch_gen.py"
RECORD = LAYOUT_DIR / "lolatch.layout.txt"
BLOCK = "lolatch"
BLOCK_PORTS = ["d_l", "clk_l", "q", "vddl", "vdd", "vss"]
# cells laid out on their own (with their symbols' default sizes), each signed off alone
CELLS = ["lolatch_inv", "lolatch_tg", "lolatch_c2inv", "lolatch_clkgen", "lolatch_ls",
         "lolatch_dffa", "lolatch_dffb"]


def lvs_netlist() -> Path:
    """The xschem LVS netlist of the block and every laid-out cell."""
    return netlist_cells([BLOCK, *CELLS], lvs=True)


def _devices_json(devs: list[spice.Device]) -> list[dict]:
    return [{"name": d.name, "type": d.type, "d": d.d, "g": d.g, "s": d.s, "b": d.b,
             "w_nm": int(round(d.w * 1e9)), "l_nm": int(round(d.l * 1e9))} for d in devs]


def _rail_n(cell: str, devs: list[spice.Device]) -> str:
    bodies = {d.b for d in devs if d.type == "n"}
    if len(bodies) != 1:
        raise LolatchError(f"{cell}: nmos bodies on {sorted(bodies)}; the layout has one substrate net")
    return bodies.pop()


FF_CELL = "lolatch_dffa"        # the chosen flip-flop (row FF10's area)


def _area_limits_um2() -> dict[str, float]:
    """The area limits of the spec table (B6: the block, FF10: the chosen flip-flop), for the generator's
    choice of rows (one place for each limit)."""
    from ..block import spec_limit
    return {BLOCK: spec_limit("layout.block_area_um2", "typical"), FF_CELL: spec_limit("layout.ff_area_um2", "typical")}


def layout_spec(subs: dict[str, spice.Subckt]) -> dict:
    """The generator's input: each cell's flattened devices (sizes resolved per instance), the block
    flattened to all its devices."""
    cells: dict[str, dict] = {}
    top = subs[BLOCK]
    if [p.lower() for p in top.ports] != BLOCK_PORTS:
        raise LolatchError(f"block ports {top.ports} differ from {BLOCK_PORTS}: the layout and the "
                           f"extracted netlist keep the schematic's order")
    limits = _area_limits_um2()
    for c in [*CELLS, BLOCK]:
        devs = spice.flatten(subs, c)
        cells[c] = {"type": c, "ports": subs[c].ports, "devices": _devices_json(devs),
                    "rail_n": _rail_n(c, devs)}
        if c in limits:
            cells[c]["area_limit_um2"] = limits[c]
    return {"cells": cells, "standalone": CELLS, "block": BLOCK}


def _key(netlist_text: str) -> str:
    h = hashlib.sha256(netlist_text.encode())
    for p in sorted(LAYOUT_DIR.glob("*.py")):
        h.update(p.name.encode())
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


def build(force: bool = False) -> dict:
    """Build (or reuse) the layout; {'gds', 'report', 'cdl', 'spec', 'runtime_s'}."""
    netlist = lvs_netlist()
    text = netlist.read_text()
    subs = spice.parse(text)
    key = _key(text)
    out = build_dir() / "layout" / key
    gds, rep = out / "lolatch.gds", out / "report.json"
    res = {"gds": gds, "report": rep, "dir": out, "cdl": {}, "runtime_s": 0.0}
    spec = layout_spec(subs)
    out.mkdir(parents=True, exist_ok=True)
    for c in [*CELLS, BLOCK]:
        devs = spice.flatten(subs, c)
        p = out / f"{c}.cdl"
        p.write_text(spice.cdl(c, subs[c].ports, devs))
        res["cdl"][c] = p
    if gds.is_file() and rep.is_file() and not force:
        return res
    spec_path = out / "spec.json"
    tmp_gds = out / "lolatch.tmp.gds"
    spec_path.write_text(json.dumps(spec, indent=1))
    cmd = [require("klayout"), "-zz", "-r", str(GENERATOR), "-rd", f"layoutdir={LAYOUT_DIR}",
           "-rd", f"spec={spec_path}", "-rd", f"out={tmp_gds}", "-rd", f"report={rep}.tmp"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, capture_output=True, text=True, env=klayout_env(), timeout=900)
    res["runtime_s"] = time.monotonic() - t0
    (out / "generator.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not tmp_gds.is_file():
        msg = [ln for ln in (r.stderr + r.stdout).splitlines() if ln.strip()]
        raise LolatchError(f"layout generator failed (exit {r.returncode}, log {out / 'generator.log'}): "
                           f"{' | '.join(msg[-6:])}")
    tmp_gds.replace(gds)
    Path(f"{rep}.tmp").replace(rep)
    return res


def report(res: dict) -> dict:
    return json.loads(Path(res["report"]).read_text())


def record_text(rep: dict) -> str:
    """The committed text record: per cell bounding box, area, template and merged polygons per layer."""
    lines = ["# lolatch layout record: written by `make layout`, compared by tests/test_layout.py.",
             "# Per cell: bounding box (um), area (um2), row template, merged polygons per layer.", ""]
    for name in sorted(rep["cells"]):
        c = rep["cells"][name]
        t = c["template"]
        lines.append(f"cell {name}")
        lines.append(f"  bbox {' '.join(f'{v:.3f}' for v in c['bbox_um'])}")
        lines.append(f"  area {c['area_um2']:.3f}")
        lines.append(f"  template wn={t['wn_nm']} wp={t['wp_nm']} channel_rows={t['channel_rows']} "
                     f"height={t['height_nm']}")
        for layer in sorted(c["layers"]):
            lines.append(f"  layer {layer} {c['layers'][layer]}")
        lines.append("")
    return "\n".join(lines)


def parse_record(text: str) -> dict:
    """The record back as {cell: {'bbox': [...], 'area': float, 'template': str, 'layers': {}}}."""
    out: dict = {}
    cur = None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if line.startswith("cell "):
            cur = out.setdefault(s.split()[1], {"layers": {}})
        elif cur is None:
            raise LolatchError(f"layout record: line outside a cell: {line!r}")
        elif s.startswith("bbox "):
            cur["bbox"] = [float(v) for v in s.split()[1:]]
        elif s.startswith("area "):
            cur["area"] = float(s.split()[1])
        elif s.startswith("template "):
            cur["template"] = s[len("template "):]
        elif s.startswith("layer "):
            _, layer, n = s.split()
            cur["layers"][layer] = int(n)
        else:
            raise LolatchError(f"layout record: unknown line {line!r}")
    return out
