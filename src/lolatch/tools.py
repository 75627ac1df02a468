"""The machine's tools and the kit: found, or a clear error naming the fix."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import LolatchError

KIT = "ihp-sg13g2"

_HINTS = {
    "ngspice": "install ngspice 45 (with OSDI support) and put it on PATH",
    "xschem": "install xschem 3.4 and put it on PATH",
    "klayout": "install KLayout 0.30 and put it on PATH",
    "magic": "install Magic 8.3 and put it on PATH",
    "netgen": "install Netgen 1.5 and put it on PATH",
}


def require(tool: str) -> str:
    """Path of `tool` on PATH, or LolatchError naming what to install."""
    path = shutil.which(tool)
    if path is None:
        raise LolatchError(f"{tool} not found on PATH: {_HINTS.get(tool, 'install it')}")
    return path


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, checked (the machine's default $PDK is another kit)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LolatchError("PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder holding ihp-sg13g2)")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise LolatchError(f"{kit} has no ngspice models: PDK_ROOT must hold the {KIT} kit")
    return kit


def sim_env() -> dict[str, str]:
    """Environment for ngspice/xschem: PDK forced to ihp-sg13g2, one OpenMP thread per run."""
    env = dict(os.environ)
    kit_root()
    env["PDK"] = KIT
    env.setdefault("OMP_NUM_THREADS", "1")
    return env
