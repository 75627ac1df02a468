"""SPICE netlists of the xschem cells, made by xschem itself (simulation or LVS form).

xschem writes a cell's `.subckt` line with its symbol's template parameters only when the cell is
netlisted below another schematic, so each request netlists a small wrapper schematic that places
the wanted symbols, then keeps the `.subckt` definitions and drops the wrapper's own lines.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .errors import LolatchError
from .paths import XSCHEM, build_dir
from .tools import require, sim_env

_HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def _digest(xschem_dir: Path, cells: tuple[str, ...], lvs: bool) -> str:
    h = hashlib.sha256(repr((cells, lvs)).encode())
    for p in sorted(xschem_dir.glob("*")):
        if p.suffix in (".sch", ".sym") or p.name == "xschemrc":
            h.update(p.name.encode())
            h.update(p.read_bytes())
    return h.hexdigest()[:16]


def symbol_pins(sym_path: Path) -> list[tuple[str, str, float, float]]:
    """(name, dir, x, y) of each pin box of an xschem symbol, in the symbol's pin order."""
    pins = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", sym_path.read_text(), re.M):
        x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(5)))
        pins.append((attrs["name"], attrs.get("dir", "inout"), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def _placed(xschem_dir: Path, cell: str, i: int) -> str:
    """Wrapper lines placing `cell` with a port on every pin: xschem's check then reports nothing,
    so its exit code stays a real check of the cells (it is 10 for a top with only labels)."""
    y0 = 1000 * i
    kind = {"in": "ipin", "out": "opin"}
    lines = [f"C {{{cell}.sym}} 0 {y0} 0 0 {{name=xw{i}}}"]
    for j, (name, direction, x, y) in enumerate(symbol_pins(xschem_dir / f"{cell}.sym")):
        sym = kind.get(direction, "iopin")
        lines.append(f"C {{{sym}.sym}} {x:g} {y0 + y:g} 0 0 {{name=pw{i}_{j} lab=w{i}_{name}}}")
    return "\n".join(lines) + "\n"


def strip_wrapper(text: str) -> str:
    """Keep the `.subckt ... .ends` blocks of an xschem netlist, drop the commented top and `.end`."""
    out: list[str] = []
    inside = False
    for line in text.splitlines():
        if re.match(r"^\.subckt\s", line, re.I):
            inside = True
        if inside:
            out.append(line)
        if re.match(r"^\.ends\b", line, re.I):
            inside = False
            out.append("")
    return "\n".join(out) + "\n"


EXTRACTED_ENV = "LOLATCH_EXTRACTED"


@contextmanager
def extracted_view(folder: str | os.PathLike | None):
    """Within the block, simulations (and worker processes started in it) take each top cell's extracted
    netlist from `folder` ($LOLATCH_EXTRACTED); None: the schematic. The variable is restored after."""
    old = os.environ.get(EXTRACTED_ENV)
    if folder:
        os.environ[EXTRACTED_ENV] = str(folder)
    else:
        os.environ.pop(EXTRACTED_ENV, None)
    try:
        yield
    finally:
        if old is None:
            os.environ.pop(EXTRACTED_ENV, None)
        else:
            os.environ[EXTRACTED_ENV] = old


def extracted_cells() -> dict[str, Path]:
    """Cells whose extracted (post-layout) netlist replaces the schematic one: `<cell>.spice` files in
    the folder named by $LOLATCH_EXTRACTED (set by the post-layout check; unset for schematic runs)."""
    folder = os.environ.get(EXTRACTED_ENV)
    if not folder:
        return {}
    d = Path(folder)
    if not d.is_dir():
        raise LolatchError(f"${EXTRACTED_ENV}={folder} is not a folder: run `make pex` first")
    return {p.stem: p for p in sorted(d.glob("*.spice"))}


def _replace_extracted(text: str, cells: tuple[str, ...], extracted: dict[str, Path]) -> str:
    """Drop the schematic .subckt of every top cell that has an extracted netlist and include that one
    instead (a flat subckt of the same name and port order, devices with pre_layout=0)."""
    out = text
    for c in cells:
        if c not in extracted:
            continue
        sub = re.search(rf"^\.subckt\s+{c}\s+([^\n]*)\n", text, re.M | re.I)
        ext = extracted[c].read_text()
        esub = re.search(rf"^\.subckt\s+{c}\s+([^\n]*)", ext, re.M | re.I)
        if not esub:
            raise LolatchError(f"{extracted[c]} has no .subckt {c}: re-run `make pex`")
        ports = [p for p in sub.group(1).split() if "=" not in p]
        eports = [p for p in esub.group(1).split() if "=" not in p]
        if [p.lower() for p in ports] != [p.lower() for p in eports]:
            raise LolatchError(f"extracted {c} has ports {' '.join(eports)}, the schematic {' '.join(ports)}: "
                               "the extraction must keep the schematic's port order")
        out = re.sub(rf"^\.subckt\s+{c}\s.*?^\.ends\b[^\n]*\n", "", out, flags=re.M | re.S | re.I)
        out += f"* post-layout {c}\n.include {extracted[c]}\n"
    return out


def netlist_cells(cells: list[str] | tuple[str, ...], *, lvs: bool = False,
                  xschem_dir: Path = XSCHEM, schematic: bool = False) -> Path:
    """Netlist `cells` (symbol names without .sym) and their sub-cells; return the .spice path.

    lvs=True gives the LVS form (M devices). Results are cached by the content of the sources.
    With $LOLATCH_EXTRACTED set (simulation form only), a top cell with an extracted netlist there is
    simulated from it instead of its schematic (schematic=True ignores it).
    """
    cells = tuple(cells)
    for c in cells:
        if not (xschem_dir / f"{c}.sym").is_file():
            raise LolatchError(f"no xschem symbol {c}.sym in {xschem_dir}")
    extracted = {} if (lvs or schematic) else {c: p for c, p in extracted_cells().items() if c in cells}
    if extracted:
        base = netlist_cells(cells, xschem_dir=xschem_dir, schematic=True)
        h = hashlib.sha256(base.read_bytes())
        for c, p in sorted(extracted.items()):
            h.update(c.encode() + str(p).encode() + p.read_bytes())
        out = build_dir() / "netlist" / f"pex-{h.hexdigest()[:16]}" / "cells.spice"
        if not out.is_file():
            out.parent.mkdir(parents=True, exist_ok=True)
            tmp = out.with_name(f"cells-{os.getpid()}.spice")
            tmp.write_text(_replace_extracted(base.read_text(), cells, extracted))
            tmp.replace(out)
        return out
    key = _digest(xschem_dir, cells, lvs)
    out_dir = build_dir() / "netlist" / key
    out = out_dir / "cells.spice"
    if out.is_file():
        return out
    work = out_dir / f"work-{os.getpid()}"      # one folder per process: parallel benches share the cache
    work.mkdir(parents=True, exist_ok=True)
    wrapper = work / "lolatch_wrapper.sch"
    body = "".join(_placed(xschem_dir, c, i) for i, c in enumerate(cells))
    wrapper.write_text(_HDR + body)
    tcl = "set lvs_netlist 1" if lvs else "set lvs_netlist 0"
    cmd = [require("xschem"), "--rcfile", str(xschem_dir / "xschemrc"), "--tcl", tcl,
           "-n", "-s", "-q", "-x", "-o", str(work), "-N", "raw.spice", str(wrapper)]
    env = sim_env()
    env["XSCHEM_USER_LIBRARY_PATH"] = str(xschem_dir)
    r = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=work, timeout=120)
    raw = work / "raw.spice"
    if r.returncode != 0 or not raw.is_file():
        raise LolatchError(f"xschem failed netlisting {cells} (exit {r.returncode}, see {work}): "
                           f"{r.stderr.strip()[-800:]}")
    text = strip_wrapper(raw.read_text())
    for c in cells:
        if not re.search(rf"^\.subckt\s+{c}\s", text, re.M | re.I):
            raise LolatchError(f"xschem netlist of {c} has no .subckt {c}: check {c}.sch")
    tmp = work / "cells.spice"
    tmp.write_text(text)
    tmp.replace(out)
    shutil.rmtree(work, ignore_errors=True)
    return out
