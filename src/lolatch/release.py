"""`make release`: an archive of the hand-over views, cut only from a signed-off block.

Refused (exit 2, naming why) while spec/known_failures.yaml holds an entry without a complete
`out_of_reach` record (known.record_problems; a not-built figure never has one), and unless the last spec
check on this commit was the sign-off run (long form, every corner, post-layout at every corner) and
failed nothing. `lolatch check` records its verdict for this in build/reports/check_status.json.
"""
from __future__ import annotations

import json
import tarfile
import time
from pathlib import Path

from . import known, spec
from .corners import ALL
from .errors import LolatchError
from .paths import ROOT, build_dir, git

VIEWS = ("lef/lolatch.lef", "verilog/lolatch.v", "xschem/lolatch.sym", "xschem/lolatch.sch",
         "docs/lolatch_datasheet.md", "spec/lolatch_spec.yaml")


def _status_path() -> Path:
    return build_dir() / "reports" / "check_status.json"


def _commit() -> str:
    """HEAD, with '+dirty' when the work tree differs from it ('unknown' outside git)."""
    try:
        head = git("rev-parse", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except LolatchError:
        return "unknown"
    return head + ("+dirty" if dirty else "")


def write_check_status(form: str, corners: list[str], post_corners: list[str], failed: bool) -> None:
    p = _status_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"commit": _commit(), "form": form, "corners": corners,
                             "post_layout_corners": post_corners, "failed": failed,
                             "date": time.strftime("%Y-%m-%d %H:%M:%S")}, indent=1) + "\n")


def cut(known_failures: Path, out: Path | None = None) -> Path:
    """The release archive's path; LolatchError while anything is not yet met or not signed off."""
    entries = known.load(known_failures, spec.load())
    open_ = known.unsettled(entries)
    if open_:
        rows = list(dict.fromkeys(e.row for e in open_))
        raise LolatchError(f"no release while {known_failures.name} holds {len(open_)} figure"
                           f"{'s' if len(open_) != 1 else ''} not yet met and not shown out of reach, of rows "
                           f"{', '.join(rows)} (first: {open_[0].row} {open_[0].figure} at {open_[0].corner}, "
                           f"{open_[0].view}, measured {open_[0].measured}, issue {open_[0].issue}): meet them, or "
                           "record each one's out_of_reach (analysis, three attempts, best)")
    sp = _status_path()
    st = json.loads(sp.read_text()) if sp.is_file() else None
    commit = _commit()
    if st is None or st.get("form") != "long" or sorted(st.get("corners", [])) != sorted(ALL) \
            or sorted(st.get("post_layout_corners", [])) != sorted(ALL):
        raise LolatchError("no sign-off run on record (long form, every corner, post-layout at every corner): "
                           "run `make signoff` first")
    if st.get("failed"):
        raise LolatchError("the last sign-off run failed a figure: see build/reports/check.md")
    if st.get("commit") != commit or commit.endswith("+dirty") or commit == "unknown":
        raise LolatchError(f"the sign-off run is of {st.get('commit')}, not of this clean commit {commit}: "
                           "commit, then run `make signoff` again")
    from . import signoff
    gds = signoff.build_layout(signoff.BLOCK)
    folder = out or build_dir() / "release"
    folder.mkdir(parents=True, exist_ok=True)
    name = f"lolatch-{commit[:12]}"
    path = folder / f"{name}.tar.gz"
    with tarfile.open(path, "w:gz") as tar:
        tar.add(gds, arcname=f"{name}/gds/lolatch.gds")
        for rel in VIEWS:
            tar.add(ROOT / rel, arcname=f"{name}/{rel}")
        for lib in sorted((ROOT / "lib").glob("*.lib")):
            tar.add(lib, arcname=f"{name}/lib/{lib.name}")
    return path
