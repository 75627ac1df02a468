"""Where things are: the repository, its sources and the ignored build folder."""
from __future__ import annotations

import os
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
