"""Run an ngspice deck in batch mode in a run folder under build/ and read its vectors back."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .paths import build_dir
from .tools import kit_root, require, sim_env

_FATAL = re.compile(r"(^\s*Error(?!: measure)|fatal error|Timestep too small|doAnalyses:.*aborted|singular matrix|"
                    r"no such (?:vector|node)|unknown subckt|could not find)", re.I | re.M)


@dataclass
class Wave:
    """Vectors of one transient: t in s and one array per saved vector name."""
    t: np.ndarray
    v: dict[str, np.ndarray] = field(default_factory=dict)
    log: str = ""

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.v[name]
        except KeyError:
            raise MeasurementError(f"vector {name!r} not in the run (have {', '.join(self.v)})") from None


def read_wrdata(path: Path, names: list[str]) -> Wave:
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"ngspice wrote no data ({path.name}): the analysis did not run")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path.name}: {data.shape[1]} columns for {len(names)} vectors")
    return Wave(t=data[:, 0], v={n: data[:, i + 1] for i, n in enumerate(names)})


def run_deck(text: str, tag: str, folder: Path, timeout_s: float = 600) -> tuple[Path, str]:
    """Run a whole deck (its own .control block) in batch mode in a fresh run folder under `folder`
    with the kit's .spiceinit; (the run folder, ngspice's output). A failed run raises naming its log."""
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    rd = folder / f"{tag}-{digest}-{os.getpid()}"
    rd.mkdir(parents=True, exist_ok=True)
    (rd / "deck.sp").write_text(text)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", rd / ".spiceinit")
    try:
        r = subprocess.run([require("ngspice"), "-b", "deck.sp"], cwd=rd, env=sim_env(),
                           capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice did not finish {tag} in {timeout_s:.0f} s (run kept in {rd})") from None
    log = r.stdout + r.stderr
    (rd / "ngspice.log").write_text(log)
    bad = _FATAL.search(log)
    if r.returncode != 0 or bad:
        msg = bad.group(0).strip() if bad else f"exit code {r.returncode}"
        raise MeasurementError(f"ngspice failed on {tag}: {msg} (see {rd / 'ngspice.log'})")
    return rd, r.stdout


def _nudged(analysis: str) -> str | None:
    """The same transient with its largest step cut by a quarter, or None if not a `tran` with one."""
    parts = analysis.split()
    if len(parts) >= 5 and parts[0] == "tran":
        parts[4] = f"{float(parts[4]) * 0.75:.4e}"
        return " ".join(parts)
    return None


def run(deck: str, analysis: str, vectors: list[str], *, tag: str = "run",
        keep: bool | None = None, timeout_s: float = 600) -> Wave:
    """As _run_once; a transient that stops on 'Timestep too small' (an ngspice step-control stall
    seen near tstop on these benches) is run once more with a smaller largest step, and fails if
    that stalls too."""
    try:
        return _run_once(deck, analysis, vectors, tag=tag, keep=keep, timeout_s=timeout_s)
    except MeasurementError as e:
        retry = _nudged(analysis)
        if "Timestep too small" not in str(e) or retry is None:
            raise
        return _run_once(deck, retry, vectors, tag=tag + "-retry", keep=keep, timeout_s=timeout_s)


def _run_once(deck: str, analysis: str, vectors: list[str], *, tag: str = "run",
              keep: bool | None = None, timeout_s: float = 600) -> Wave:
    """Run `deck` (circuit text without .control/.end) with `analysis` (e.g. 'tran 1p 3n 0 1p'),
    save `vectors` (node names, or expressions such as 'i(vvdd)') and return them as a Wave keyed by
    the names as given.

    The run folder is deleted after success unless keep (or LOLATCH_KEEP_RUNS=1); it stays on failure.
    """
    keep = bool(int(os.environ.get("LOLATCH_KEEP_RUNS", "0"))) if keep is None else keep
    names = list(vectors)
    exprs = [v if "(" in v else f"v({v})" for v in vectors]
    control = "\n".join([
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "set num_threads=1",     # one thread per run: the benches run in parallel processes
        analysis,
        f"wrdata out.txt {' '.join(exprs)}",
        "quit",
        ".endc",
        ".end",
    ])
    text = deck.rstrip() + "\n" + control + "\n"
    rd, log = run_deck(text, tag, build_dir() / "runs", timeout_s)
    wave = read_wrdata(rd / "out.txt", names)
    wave.log = log
    if not keep:
        shutil.rmtree(rd, ignore_errors=True)
    return wave
