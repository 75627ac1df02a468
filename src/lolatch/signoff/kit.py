"""The kit's KLayout DRC and LVS decks, run as the kit ships them, and their results read back.

DRC: `run_drc.py --run_mode=deep --no_density` (density and fill belong to a finished tile; no other rule
is switched off). The count comes from the report database, never from the exit code.
LVS: `run_lvs.py --run_mode=deep` against a flat CDL made from the xschem LVS netlist. run_lvs.py exits 0
on a mismatch, so the result is read from the lvsdb cross-reference (and the log); port names are
compared separately and both ways: every schematic port must be a layout pin of the same net (a swapped
pair of labels fails even where the deck would match by topology), and every pin of the layout's top
cell (a label on a pin/text layer: Metal1.text 8/25, Metal2.text 10/25, ...) must be a schematic port (a
label on an internal net is an extra pin and fails). Net names for Magic's extraction go on the metal's
drawing layer (8/0, 10/0), which the kit's LVS deck does not read (see pex.py).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

from ..errors import LolatchError
from ..paths import build_dir
from ..tools import kit_root

READER = Path(__file__).resolve().parents[1] / "data" / "dbread.py"   # DRC and LVS databases


def python_exe() -> str:
    """A Python that imports klayout (the kit's run_drc.py / run_lvs.py need it)."""
    cands = [os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python", "/opt/eda/bin/python3", shutil.which("python3")]
    for c in cands:
        if not c or not Path(c).is_file():
            continue
        r = subprocess.run([c, "-c", "import klayout.db, docopt"], capture_output=True)
        if r.returncode == 0:
            return c
    raise LolatchError("no Python with the klayout and docopt modules: set PYTHON_EXE to one "
                       "(the kit's run_drc.py and run_lvs.py need it)")


def _tech() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech"


def klayout_env() -> dict[str, str]:
    """The environment of one KLayout run with the kit: PDK, KLAYOUT_PATH (its PCells and decks), and a
    TMPDIR of its own. The kit's PCell library writes its pre-processed module to a fixed name in the
    temporary folder and deletes it after loading, so KLayout runs sharing /tmp fail at random
    (FileNotFoundError: /tmp/via_stack_code_pre.py) when they start together."""
    import tempfile
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = str(kit_root() / "libs.tech" / "klayout")
    tmp = build_dir() / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = tempfile.mkdtemp(prefix="klayout-", dir=tmp)
    return env


_env = klayout_env


def _read(kind: str, *args: str) -> dict:
    r = subprocess.run([python_exe(), str(READER), kind, *args], capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        raise LolatchError(f"reading the {kind} result failed: {r.stderr.strip()[-500:]}")
    return json.loads(r.stdout)


def fresh_run(inputs: list[Path], run_dir: Path) -> None:
    """Check that every input file exists (else: build the layout first) and empty `run_dir`."""
    for p in inputs:
        if not Path(p).is_file():
            raise LolatchError(f"no {p}: run `make layout` first")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)


def run_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """The kit's full DRC (less density) on `top`: {'count', 'by_rule', 'runtime_s', 'lyrdb'}."""
    gds = Path(gds)
    fresh_run([gds], run_dir)
    cmd = [python_exe(), str(_tech() / "drc" / "run_drc.py"), f"--path={gds}", f"--topcell={top}",
           "--run_mode=deep", "--no_density", f"--run_dir={run_dir}"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, capture_output=True, text=True, env=_env(), timeout=1800)
    dt = time.monotonic() - t0
    (run_dir / "run_drc.out").write_text(r.stdout + r.stderr)
    dbs = sorted(run_dir.glob(f"*_{top}_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise LolatchError(f"DRC of {top} wrote no report database (exit {r.returncode}, see "
                           f"{run_dir / 'run_drc.out'})")
    res = _read("drc", str(dbs[0]))
    res.update({"runtime_s": round(dt, 1), "lyrdb": str(dbs[0]), "exit": r.returncode})
    return res


def run_lvs(gds: Path, top: str, cdl: Path, run_dir: Path, ports: list[str] | None = None) -> dict:
    """The kit's LVS: {'match', 'devices_match', 'nets_match', 'port_mismatch', 'runtime_s', ...}.

    `match` is True only if the deck's comparison matched, every schematic port of the top cell is a
    layout pin of the same net (the port names are compared, not only the topology) and every layout pin
    of the top cell is a schematic port (`extra_layout_pins` names those that are not; each is also a
    `port_mismatch` entry).
    """
    gds, cdl = Path(gds), Path(cdl)
    fresh_run([gds, cdl], run_dir)
    cmd = [python_exe(), str(_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, capture_output=True, text=True, env=_env(), timeout=1800)
    dt = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(r.stdout + r.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    main_log = run_dir / f"{gds.stem}.log"             # the deck's own log (run_lvs.py writes another)
    log = main_log.read_text(errors="replace") if main_log.is_file() else r.stdout + r.stderr
    if not dbs:
        raise LolatchError(f"LVS of {top} wrote no lvsdb (exit {r.returncode}, see {run_dir / 'run_lvs.out'})")
    res = _read("lvs", str(dbs[0]), top, ",".join(ports or []))
    log_match = "Congratulations! Netlists match" in log
    log_fail = "Netlists don't match" in log
    res.update({"runtime_s": round(dt, 1), "lvsdb": str(dbs[0]), "log_says_match": log_match and not log_fail})
    res["match"] = bool(res["xref_match"] and res["log_says_match"] and not res["port_mismatch"]
                        and not res["property_errors"])
    return res
