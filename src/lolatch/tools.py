"""The machine's tools and the kit: found, or a clear error naming the fix."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import LolatchError

KIT = "ihp-sg13g2"

# Every tool the flow and the tests run, in the order `lolatch tools` lists them (the one list).
ALL_TOOLS = ("ngspice", "xschem", "klayout", "magic", "netgen", "iverilog", "vvp", "yosys", "openroad")

_HINTS = {
    "ngspice": "install ngspice 45 with OSDI support (Debian package ngspice) and put it on PATH",
    "xschem": "install xschem 3.4 (Debian package xschem) and put it on PATH",
    "klayout": "install KLayout 0.30 (Debian package klayout) and put it on PATH",
    "magic": "install Magic 8.3 (not in Debian: build it from Open Circuit Design's source) and put it "
             "on PATH",
    "netgen": "install Netgen 1.5 (Debian package netgen-lvs, whose command netgen-lvs also counts) and put "
              "it on PATH",
    "iverilog": "install Icarus Verilog (Debian package iverilog) and put it on PATH",
    "vvp": "install Icarus Verilog, which brings vvp (Debian package iverilog), and put it on PATH",
    "yosys": "install Yosys (Debian package yosys) and put it on PATH",
    "openroad": "OpenROAD is not in Debian: build OpenROAD from its repository or use the OpenROAD flow "
                "scripts' install, and put openroad on PATH",
}

# Other names a tool goes by: Debian's netgen-lvs installs its command as `netgen-lvs`.
_ALIASES = {"netgen": ("netgen-lvs",)}


def require(tool: str) -> str:
    """Path of `tool` on PATH, or LolatchError naming what to install."""
    for name in (tool, *_ALIASES.get(tool, ())):
        path = shutil.which(name)
        if path is not None:
            return path
    raise LolatchError(f"{tool} not found on PATH: {_HINTS.get(tool, 'install it')}")


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, checked; a $PDK naming another kit is refused (unset is fine)."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        raise LolatchError(f"PDK={pdk} is not this block's kit: lolatch is built on {KIT} only: "
                           f"export PDK={KIT} (the Makefile sets it)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LolatchError(f"PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder holding {KIT})")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise LolatchError(f"{kit} has no ngspice models: PDK_ROOT must be the folder holding the {KIT} kit "
                           f"(export PDK_ROOT=/opt/pdk)")
    return kit


def check_all() -> list[str]:
    """The lines `lolatch tools` prints (each tool with its path, the kit, the Python for the kit's
    DRC/LVS decks); if anything is missing, one LolatchError listing every missing item with its fix."""
    lines, missing = [], []
    for t in ALL_TOOLS:
        try:
            lines.append(f"  {t:8s} {require(t)}")
        except LolatchError as e:
            missing.append(str(e))
    try:
        lines.append(f"  {'kit':8s} {kit_root()}")
    except LolatchError as e:
        missing.append(str(e))
    # the same check the sign-off runs: $PYTHON_EXE (or a fallback) must import klayout.db and docopt
    from .signoff.kit import python_exe
    try:
        lines.append(f"  {'python':8s} {python_exe()} (klayout, docopt: the kit's run_drc.py / run_lvs.py)")
    except LolatchError as e:
        missing.append(str(e))
    if missing:
        raise LolatchError("; ".join(missing))
    return lines


def sim_env() -> dict[str, str]:
    """Environment for ngspice/xschem: PDK forced to ihp-sg13g2, one OpenMP thread per run."""
    env = dict(os.environ)
    kit_root()
    env["PDK"] = KIT
    env.setdefault("OMP_NUM_THREADS", "1")
    return env
