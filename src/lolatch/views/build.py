"""`make views`: every view from one characterisation record and one layout, then the consistency check.

long form (the committed views): lib/lolatch_char.json, lib/*.lib, verilog/lolatch.v, lef/lolatch.lef.
short form (CI): the same files under build/views/short/, from one library on a small grid.
The record is re-simulated only when it is missing, of another form, or made from another netlist or
bench (its `source` digests) — or when asked (--force).
"""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ..errors import LolatchError
from ..netlist import symbol_pins
from ..paths import XSCHEM
from . import CELL, CHAR_JSON, LEF, LIB_DIR, VERILOG, charlib, libview, verilog, views_build


@dataclass(frozen=True)
class Targets:
    char: Path
    lib_dir: Path
    verilog: Path
    lef: Path
    work: Path


def targets(form_name: str) -> Targets:
    if form_name == "long":
        return Targets(CHAR_JSON, LIB_DIR, VERILOG, LEF, views_build() / "long")
    w = views_build() / form_name
    return Targets(w / f"{CELL}_char.json", w / "lib", w / "verilog" / f"{CELL}.v", w / "lef" / f"{CELL}.lef", w)


def symbol() -> dict[str, str]:
    """{pin: direction} of the block's symbol, in its order: the one source of pin names."""
    return {n: d for n, d, _, _ in symbol_pins(XSCHEM / f"{CELL}.sym")}


def record(form_name: str, jobs: int | None, force: bool, log=print) -> dict:
    fm = charlib.form(form_name)
    t = targets(form_name)
    old = charlib.load(t.char) if t.char.is_file() else None
    if old is not None and not force:
        rec = old
        now = charlib.source_digest()
        if rec.get("source") == now and rec.get("form") == json.loads(json.dumps(asdict(fm))):
            log(f"lolatch views: characterisation {charlib.relpath(t.char)} is current (netlist "
                f"{now['netlist_sha256']}); not re-simulated")
            return rec
        log(f"lolatch views: {charlib.relpath(t.char)} is stale (made from {rec.get('source')}, now {now}): "
            "re-simulating")
    rec = charlib.characterise(fm, jobs=jobs, log=log, old=old)
    charlib.save(rec, t.char)
    log(f"lolatch views: {charlib.relpath(t.char)} ({rec['meta']['runs']} ngspice runs, "
        f"{rec['meta']['runtime_s']:.0f} s on {rec['meta']['jobs']} jobs)")
    return rec


def layout() -> tuple[Path, str, float | None] | None:
    """(GDS, top cell, the layout flow's own area figure) from the layout flow (lolatch.signoff, issue 4;
    or a module `physical` with build_layout), or None while neither exists."""
    try:
        from .. import signoff as phys  # type: ignore[attr-defined]
    except ImportError:
        try:
            from .. import physical as phys  # type: ignore[attr-defined,no-redef]
        except ImportError:
            return None
    if not hasattr(phys, "build_layout"):
        raise LolatchError(f"{phys.__name__} has no build_layout(cell): the LEF needs the layout's GDS")
    gds = Path(phys.build_layout(CELL))
    area = float(phys.area_um2(gds, CELL)) if hasattr(phys, "area_um2") else None
    return gds, CELL, area


def make_lef(t: Targets, pins: dict[str, str], log=print) -> dict | None:
    from . import lef
    lay = layout()
    if lay is None:
        log("lolatch views: LEF PENDING: the layout flow (lolatch.signoff.build_layout) does not exist yet")
        return None
    gds, cell, flow_area = lay
    geom = lef.gds_geometry(gds, cell, t.work / "lef")
    text = lef.render(geom, pins)
    t.lef.parent.mkdir(parents=True, exist_ok=True)
    t.lef.write_text(text)
    # checked against a second, independent read of the GDS
    problems = lef.compare(t.lef.read_text(), lef.gds_geometry(gds, cell, t.work / "lef-check"), pins)
    if problems:
        raise LolatchError("LEF does not match the GDS: " + "; ".join(problems))
    x1, y1, x2, y2 = geom["boundary"]
    if flow_area is not None and abs(flow_area - (x2 - x1) * (y2 - y1)) > 0.005 * flow_area:
        raise LolatchError(f"the LEF size {x2 - x1:g} x {y2 - y1:g} µm differs from the layout flow's area "
                           f"{flow_area:g} µm² (row B6): one of the two reads the layout wrongly")
    if abs(x1) > 1e-9 or abs(y1) > 1e-9:
        log(f"lolatch views: note: the GDS's lower-left corner is at ({x1:g}, {y1:g}), not the origin; the LEF "
            "says so with FOREIGN, but flows that merge the GDS by origin need it at (0, 0)")
    log(f"lolatch views: {charlib.relpath(t.lef)} ({x2 - x1:g} x {y2 - y1:g} µm, from {charlib.relpath(gds)})")
    return geom


def run(form_name: str = "long", jobs: int | None = None, force: bool = False, dropin: bool = True,
        log=print) -> dict:
    t0 = time.time()
    t = targets(form_name)
    pins = symbol()
    times = {}
    s = time.time()
    rec = record(form_name, jobs, force, log)
    times["characterisation"] = time.time() - s
    s = time.time()
    geom = make_lef(t, pins, log)
    times["lef"] = time.time() - s
    area = None
    if geom is not None:
        x1, y1, x2, y2 = geom["boundary"]
        area = (x2 - x1) * (y2 - y1)
    libs = libview.write_all(rec, t.lib_dir, pins, area)
    log(f"lolatch views: {len(libs)} Liberty files in {charlib.relpath(t.lib_dir)}"
        + ("" if area else " (area pending the layout)"))
    t.verilog.parent.mkdir(parents=True, exist_ok=True)
    t.verilog.write_text(verilog.render(rec, pins))
    log(f"lolatch views: {charlib.relpath(t.verilog)}")
    from . import check
    s = time.time()
    problems = check.consistency(t, pins, rec, lef_expected=geom is not None)
    times["check"] = time.time() - s
    if problems:
        raise LolatchError("views are not consistent: " + "; ".join(problems))
    log("lolatch views: consistency check passed (pins, size, timing from one record)")
    res = {"record": rec, "libs": libs, "lef": t.lef if geom else None, "dropin": None}
    if dropin and geom is not None:
        from . import dropin as dr
        s = time.time()
        lib = dropin_lib(t.lib_dir, rec)
        res["dropin"] = dr.run(lib, t.lef, t.work / "dropin")
        times["dropin"] = time.time() - s
        log(f"lolatch views: drop-in test passed (Yosys {res['dropin']['yosys_s']} s, OpenROAD "
            f"{res['dropin']['openroad_s']} s; macro {res['dropin']['placed']['status']} at "
            f"{res['dropin']['placed']['bbox_um']}, routed with {res['dropin']['drc_violations']} DRC violations)")
    elif dropin:
        log("lolatch views: drop-in test PENDING (needs the LEF)")
    from . import datasheet
    ds = datasheet.write(datasheet.render(rec, pins, geom, res["dropin"], charlib.relpath(t.char)), t.work / f"{CELL}_datasheet_views.md")
    log(f"lolatch views: datasheet section {charlib.relpath(ds)}")
    times["total"] = time.time() - t0
    res["times_s"] = {k: round(v, 1) for k, v in times.items()}
    return res


def dropin_lib(lib_dir: Path, rec: dict) -> Path:
    """The library the drop-in flow reads: typical corner, VDDL at the platform's 1.2 V if characterised."""
    keys = [k for k, lib in rec["libs"].items() if lib["corner"] == "typical"]
    if not keys:
        raise LolatchError("no typical-corner library for the drop-in test")
    keys.sort(key=lambda k: -rec["libs"][k]["vddl_v"])
    return lib_dir / f"{keys[0]}.lib"
