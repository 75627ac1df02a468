"""The one list of figures not yet met (spec/known_failures.yaml) and the CI gate that reads it.

Each entry names one figure at one corner on one view: row, corner, figure, view (schematic or
post-layout), measured (as last measured, with its unit), limit (the spec's, as `check.limit_text`
prints it: checked against the table, one place for each fact), issue (the open issue that fixes it).

The gate (`lolatch check --known-failures FILE`): a listed figure that fails prints XFAIL and does not
fail the run; a listed figure that passes prints XPASS and fails it (take it off the list); any other
failing or missing figure fails it. `make check` and `make signoff` never read the list; `make release`
refuses while it holds an entry.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import check
from .corners import CORNERS
from .errors import LolatchError
from .paths import build_dir
from .spec import Row, read_yaml

FIELDS = ("row", "corner", "figure", "view", "measured", "limit", "issue")
OPTIONAL = ("note",)
POST_ONLY_BENCHES = ("layout", "pex")      # rows measured on the layout or the extracted netlist only


@dataclass(frozen=True)
class Entry:
    row: str
    corner: str
    figure: str
    view: str
    measured: str
    limit: str
    issue: int
    note: str = ""

    def key(self) -> tuple[str, str, str, str]:
        return self.row, self.corner, self.figure, self.view


def status_path() -> Path:
    """Where the gate leaves its verdict on each entry for `lolatch known-failures`."""
    return build_dir() / "reports" / "known_failures_status.json"


def _skey(key: tuple) -> str:
    return json.dumps(list(key))


def _bad(path: Path, i: int | None, what: str) -> LolatchError:
    where = f"entry {i + 1}: " if i is not None else ""
    return LolatchError(f"{path.name}: {where}{what}")


def load(path: Path, rows: list[Row]) -> list[Entry]:
    """The list, every entry checked against the spec table; a malformed list names the fix."""
    doc = read_yaml(path, f"no known-failures list {path}: an empty list is the line `[]`")
    if doc is None:
        doc = []
    if not isinstance(doc, list):
        raise _bad(path, None, "must be a list of entries (row, corner, figure, view, measured, limit, issue); "
                               "an empty list is `[]`")
    by_id = {r.id: r for r in rows}
    out: list[Entry] = []
    for i, d in enumerate(doc):
        if not isinstance(d, dict):
            raise _bad(path, i, f"must be a mapping with {', '.join(FIELDS)}")
        missing = [k for k in FIELDS if k not in d]
        if missing:
            raise _bad(path, i, f"missing {', '.join(missing)} (every entry has {', '.join(FIELDS)})")
        unknown = sorted(set(d) - set(FIELDS) - set(OPTIONAL))
        if unknown:
            raise _bad(path, i, f"unknown keys {unknown}")
        row = by_id.get(d["row"])
        if row is None:
            raise _bad(path, i, f"row {d['row']!r} is not in the spec table")
        lims = [l for l in row.limits if l.figure == d["figure"]]
        if not lims:
            raise _bad(path, i, f"row {row.id} has no figure {d['figure']!r} (it has "
                                f"{', '.join(sorted({l.figure for l in row.limits}))})")
        if d["corner"] not in CORNERS:
            raise _bad(path, i, f"unknown corner {d['corner']!r}: use one of {', '.join(CORNERS)}")
        lim = next((l for l in lims if l.corner in (d["corner"], "all")), None)
        if lim is None:
            raise _bad(path, i, f"{row.id} {d['figure']} has no limit at {d['corner']}")
        if lim.report:
            raise _bad(path, i, f"{row.id} {d['figure']} is reported, not limited: it cannot fail")
        if d["view"] not in check.VIEWS:
            raise _bad(path, i, f"view {d['view']!r}: use schematic or post-layout")
        if row.bench in POST_ONLY_BENCHES and d["view"] != "post-layout":
            raise _bad(path, i, f"{row.id} is measured on the layout: its view is post-layout")
        want = check.limit_text(lim, row.unit_of(lim))
        if str(d["limit"]) != want:
            raise _bad(path, i, f"{row.id} {d['figure']} at {d['corner']}: limit {d['limit']!r} is not the spec's "
                                f"{want!r} (the spec table is the one place of every limit)")
        if not isinstance(d["issue"], int) or isinstance(d["issue"], bool) or d["issue"] <= 0:
            raise _bad(path, i, f"issue {d['issue']!r} must be the number of the open issue that fixes it")
        if not str(d["measured"]).strip():
            raise _bad(path, i, "measured must give the figure as last measured, with its unit")
        e = Entry(row.id, d["corner"], d["figure"], d["view"], str(d["measured"]), str(d["limit"]), d["issue"],
                  str(d.get("note", "")))
        if any(x.key() == e.key() for x in out):
            raise _bad(path, i, f"{' '.join(e.key())} is listed twice")
        out.append(e)
    return out


def mark(lines: list[check.Line], entries: list[Entry]) -> list[check.Line]:
    """The gate's view of the table: a listed figure's FAIL becomes XFAIL (does not fail the run), a
    listed figure that passes becomes XPASS (fails it). A MISSING figure is never excused."""
    listed = {e.key(): e for e in entries}
    out = []
    for ln in lines:
        e = listed.get(ln.key())
        if e is not None and ln.status == "FAIL":
            ln = check.Line(**{**ln.__dict__, "status": "XFAIL",
                               "note": f"listed, issue {e.issue}: was {e.measured}" + (f"; {ln.note}" if ln.note else "")})
        elif e is not None and ln.status == "PASS":
            ln = check.Line(**{**ln.__dict__, "status": "XPASS",
                               "note": "listed as not yet met but passes: take it off the list"})
        out.append(ln)
    return out


def statuses(lines: list[check.Line], entries: list[Entry]) -> dict[str, str]:
    """{entry key (as _skey): status in this run}: XFAIL, XPASS, MISSING, or 'not judged in this run'."""
    by_key = {ln.key(): ln for ln in lines}
    out = {}
    for e in entries:
        ln = by_key.get(e.key())
        if ln is None or ln.status in ("PENDING", "SKIPPED"):
            out[_skey(e.key())] = "not judged in this run"
        else:
            out[_skey(e.key())] = ln.status + (f" (measured {ln.measured})" if ln.measured != "-" else "")
    return out


def render(entries: list[Entry], status: dict[str, str] | None = None) -> str:
    """The whole list, every field, untruncated, with its count; `status` from the last gate run."""
    out = [f"not yet met: {len(entries)} figure{'s' if len(entries) != 1 else ''} (spec/known_failures.yaml; "
           "no release is cut while the list holds an entry)"]
    for k, e in enumerate(entries, 1):
        out.append(f"  {k}. row {e.row} | corner {e.corner} | figure {e.figure} | view {e.view} | "
                   f"measured {e.measured} | limit {e.limit} | issue {e.issue}")
        if e.note:
            out.append(f"     note: {e.note}")
        if status is not None:
            out.append(f"     this run: {status.get(_skey(e.key()), 'not judged in this run')}")
    return "\n".join(out)


def write_status(lines: list[check.Line], entries: list[Entry]) -> None:
    """The gate's verdict on each entry, for `lolatch known-failures` to print with the list."""
    p = status_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(statuses(lines, entries), indent=1) + "\n")


def read_status() -> dict[str, str] | None:
    """The last gate run's verdicts (None if no gate ran here)."""
    p = status_path()
    return json.loads(p.read_text()) if p.is_file() else None
