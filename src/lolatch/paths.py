"""Where things are: the repository, its sources and the ignored build folder."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"
SPEC = ROOT / "spec" / "lolatch_spec.yaml"
SPEC_LOCK = ROOT / "spec" / "lolatch_spec.lock"
KNOWN_FAILURES = ROOT / "spec" / "known_failures.yaml"
DOCS = ROOT / "docs"


def build_dir() -> Path:
    """The ignored folder for netlists, runs and results (LOLATCH_BUILD overrides it)."""
    p = Path(os.environ.get("LOLATCH_BUILD", ROOT / "build"))
    p.mkdir(parents=True, exist_ok=True)
    return p


def git(*args: str) -> str:
    """`git ARGS` in the repository, its output stripped; LolatchError (naming the command) if it fails."""
    from .errors import LolatchError
    try:
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except OSError as e:
        raise LolatchError(f"git {' '.join(args)}: {e}: install git") from None
    if r.returncode != 0:
        raise LolatchError(f"git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout.strip()
