"""Physical sign-off of lolatch: layout generation, the kit's DRC and LVS, parasitic extraction.

    from lolatch import signoff
    gds = signoff.build_layout("lolatch")                 # build/layout/<key>/lolatch.gds
    signoff.run_drc(gds, "lolatch")                       # {'count': 0, 'by_rule': {}, 'runtime_s': ...}
    signoff.run_lvs(gds, "lolatch", signoff.cdl_path("lolatch"))   # {'match': True, ...}
    signoff.run_netgen(gds, "lolatch")                    # the same with Magic + netgen
    signoff.extract(gds, "lolatch")                       # build/pex/extracted/nominal/lolatch.spice
    signoff.extract(gds, "lolatch", style="ngspice(hrhc)")   # build/pex/extracted/hrhc/lolatch.spice
    signoff.area_um2(gds, "lolatch")

The extracted netlists land in one folder per Magic RC style, `extracted_dir(style)`, as `<cell>.spice`
(with a summary `<cell>.json` that records the style): point $LOLATCH_EXTRACTED at it and
`lolatch.netlist.netlist_cells` simulates those cells from them.
Everything is written under build/; nothing here writes into the source tree except
`write_record()` (the committed text record layout/lolatch.layout.txt).
"""
from __future__ import annotations

import json
from pathlib import Path

from ..corners import NOMINAL_RC, rc_tag
from ..errors import LolatchError
from ..paths import build_dir
from . import kit, layout, netgen, pex, spice

BLOCK = layout.BLOCK
CELLS = layout.CELLS


def build_layout(cell: str = BLOCK, force: bool = False) -> Path:
    """Generate the layout (every cell and the block, one GDS) and return its path; `cell` must be one
    of them. Rebuilt only when the xschem sources or the generator change (or force)."""
    _check_cell(cell)
    return layout.build(force=force)["gds"]


def _check_cell(cell: str) -> None:
    if cell not in (*CELLS, BLOCK):
        raise LolatchError(f"no layout for {cell!r}: the generator makes {', '.join((*CELLS, BLOCK))}")


def _subckts() -> dict:
    return spice.parse(layout.lvs_netlist().read_text())


def ports(cell: str) -> list[str]:
    """The schematic's port order of `cell`."""
    _check_cell(cell)
    return list(_subckts()[cell].ports)


def cdl_path(cell: str) -> Path:
    """The flat CDL (from the xschem LVS netlist, sizes resolved per instance) that LVS compares."""
    _check_cell(cell)
    return layout.build()["cdl"][cell]


def run_drc(gds: Path, top: str, run_dir: Path | None = None) -> dict:
    """The kit's DRC deck in full (deep mode, density off): {'count', 'by_rule', 'runtime_s', 'lyrdb'}."""
    return kit.run_drc(Path(gds), top, run_dir or build_dir() / "drc" / top)


def run_lvs(gds: Path, top: str, cdl: Path | None = None, run_dir: Path | None = None) -> dict:
    """The kit's LVS deck (deep mode) against the flat CDL of `top`, with the port names compared:
    {'match': bool, 'port_mismatch': [...], 'property_errors': [...], 'unmatched_devices': [...],
    'unmatched_nets': [...], 'runtime_s', 'lvsdb'}."""
    cdl = Path(cdl) if cdl else cdl_path(top)
    return kit.run_lvs(Path(gds), top, cdl, run_dir or build_dir() / "lvs" / top, ports(top))


def run_netgen(gds: Path, top: str, cdl: Path | None = None, run_dir: Path | None = None) -> dict:
    """The second LVS engine: Magic's LVS extraction of `top` against the flat CDL, compared by netgen
    with the kit's setup file, port names compared (lolatch.signoff.netgen): {'match', 'devices':
    (layout, schematic), 'nets': (layout, schematic), 'runtime_s', 'report', 'reason', ...}."""
    cdl = Path(cdl) if cdl else cdl_path(top)
    return netgen.run_lvs(Path(gds), top, cdl, run_dir or build_dir() / "lvs_netgen" / top, ports(top))


def extracted_dir(style: str = NOMINAL_RC) -> Path:
    """build/pex/extracted/<tag>: the netlists extracted with the RC style (tag 'nominal', 'hrhc', ...)."""
    return build_dir() / "pex" / "extracted" / rc_tag(style)


def extract(gds: Path, top: str = BLOCK, out: Path | None = None, style: str = NOMINAL_RC) -> Path:
    """Magic R+C extraction of `top` with the RC style `style` as a drop-in subckt `top` (schematic port
    order, for the block d_l clk_l q vddl vdd vss; devices X... sg13_lv_nmos/pmos with w, l, ng,
    pre_layout=0). Returns the netlist path (default extracted_dir(style)/<top>.spice); a summary beside
    it (.json, with 'rc_style')."""
    out = Path(out) if out else extracted_dir(style) / f"{top}.spice"
    run_dir = build_dir() / "pex" / "run" / rc_tag(style) / top
    summary = pex.extract(Path(gds), top, ports(top), run_dir, out, style=style)
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1))
    return out


def area_um2(gds: Path, top: str) -> float:
    """Bounding-box area of `top` (all layers) in um2, from the generator's report of that GDS."""
    rep = Path(gds).parent / "report.json"
    if not rep.is_file():
        raise LolatchError(f"no layout report beside {gds}: run `make layout`")
    cells = json.loads(rep.read_text())["cells"]
    if top not in cells:
        raise LolatchError(f"{top} is not in {gds}")
    return float(cells[top]["area_um2"])


def write_record() -> Path:
    """Write the committed text record of the current layout (layout/lolatch.layout.txt)."""
    res = layout.build()
    layout.RECORD.write_text(layout.record_text(layout.report(res)))
    return layout.RECORD
