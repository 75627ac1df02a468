"""Shmoo: block pass/fail (PRBS captured without error) over VDDL x clock frequency at each corner."""
from __future__ import annotations

import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import block
from .corners import Corner
from .errors import LolatchError, MeasurementError
from .paths import build_dir

VDDL_V = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
FREQ_HZ = (0.25e9, 0.5e9, 0.75e9, 1e9, 1.5e9, 2e9, 2.5e9, 3e9, 4e9)


def _point(args):
    c, vddl, f, nbits = args
    try:
        return c.name, vddl, f, block.prbs_ok(c, vddl, f, nbits)
    except MeasurementError as e:
        return c.name, vddl, f, f"error: {e}"


def run(corners: list[Corner], nbits: int = 24, jobs: int | None = None) -> dict:
    jobs = jobs or len(os.sched_getaffinity(0))
    pts = [(c, v, f, nbits) for c in corners for v in VDDL_V for f in FREQ_HZ]
    res: dict = {c.name: {} for c in corners}
    with ProcessPoolExecutor(jobs) as ex:
        for cn, v, f, ok in ex.map(_point, pts):
            res[cn][f"{v:g}/{f:g}"] = ok
    out = build_dir() / "results" / "shmoo.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    return res


def plot(res: dict, path: Path) -> Path:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise LolatchError("matplotlib is missing: `make venv` installs it") from None
    fig, axes = plt.subplots(1, len(res), figsize=(4.2 * len(res), 3.6), squeeze=False)
    for ax, (cn, pts) in zip(axes[0], res.items()):
        for key, ok in pts.items():
            v, f = (float(x) for x in key.split("/"))
            color = "tab:green" if ok is True else ("tab:red" if ok is False else "black")
            ax.scatter(f / 1e9, v, s=160, marker="s", color=color)
        ax.set_title(f"{cn}: PRBS capture")
        ax.set_xlabel("clock (GHz)")
        ax.set_ylabel("VDDL (V)")
        ax.grid(alpha=0.3)
    fig.suptitle("lolatch shmoo: green pass, red fail, black run error", fontsize=10)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    return path
