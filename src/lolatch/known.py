"""The one list of figures not yet met (spec/known_failures.yaml) and the CI gate that reads it.

Each entry names one figure at one corner on one view: row, corner, figure, view (schematic or
post-layout), measured (as last measured, with its unit), limit (the spec's, as `check.limit_text`
prints it: checked against the table, one place for each fact), issue (the open issue that fixes it).

The gate (`lolatch check --known-failures FILE`): a listed figure that fails prints XFAIL and does not
fail the run; a listed figure that passes prints XPASS and fails it (take it off the list); any other
failing or missing figure fails it. `make check` and `make signoff` never read the list; `make release`
refuses while it holds an entry that is not shown out of reach.

A figure whose bench is not built yet (the scan-mux variant of phase 2) is an entry `measured: not
built` at its limit's own corner (`all` for every corner): the gate fails a not-built figure that is
not listed, so an empty list means the whole brief is built.

An entry leaves the list only met, or it stays with an `out_of_reach` record: `analysis` (a committed
doc and the heading of the section that derives the bound, `docs/x.md#heading`), at least three
`attempts` (each a commit of this repository that changed the circuit or the layout, what it changed,
and the figure it measured at the entry's corner and view) and `best` (the best of those figures).
`record_problems` checks it against git; `make release` refuses while any entry lacks a complete record.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import check
from .corners import CORNERS
from .errors import LolatchError
from .paths import ROOT, build_dir, git
from .spec import BUILT, NOT_BUILT_VIEWS, Row, read_yaml

FIELDS = ("row", "corner", "figure", "view", "measured", "limit", "issue")
OPTIONAL = ("note", "out_of_reach")
RECORD_KEYS = ("analysis", "attempts", "best")
ATTEMPT_KEYS = ("commit", "change", "measured")
MIN_ATTEMPTS = 3
DESIGN_PATHS = ("xschem/", "layout/")      # an attempt's commit changes the circuit or the layout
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
    out_of_reach: dict | None = None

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
        built = row.bench in BUILT
        if d["corner"] not in CORNERS and not (d["corner"] == "all" and not built):
            raise _bad(path, i, f"unknown corner {d['corner']!r}: use one of {', '.join(CORNERS)}")
        lim = next((l for l in lims if l.corner in (d["corner"], "all")), None)
        if not built:
            lim = next((l for l in lims if l.corner == d["corner"]), None)
            if lim is None:
                raise _bad(path, i, f"{row.id} is not built: its entries name each limit's own corner "
                                    f"({', '.join(sorted({l.corner for l in lims}))} for {d['figure']})")
            if str(d["measured"]) != check.NOT_BUILT:
                raise _bad(path, i, f"{row.id}'s bench ({row.bench}) is not built: measured is "
                                    f"'{check.NOT_BUILT}' until it is")
        if lim is None:
            raise _bad(path, i, f"{row.id} {d['figure']} has no limit at {d['corner']}")
        if lim.report:
            raise _bad(path, i, f"{row.id} {d['figure']} is reported, not limited: it cannot fail")
        if d["view"] not in check.VIEWS:
            raise _bad(path, i, f"view {d['view']!r}: use schematic or post-layout")
        if (row.bench in POST_ONLY_BENCHES or d["view"] not in NOT_BUILT_VIEWS.get(row.bench, check.VIEWS)) \
                and d["view"] != "post-layout":
            raise _bad(path, i, f"{row.id} is measured on the layout: its view is post-layout")
        want = check.limit_text(lim, row.unit_of(lim))
        if str(d["limit"]) != want:
            raise _bad(path, i, f"{row.id} {d['figure']} at {d['corner']}: limit {d['limit']!r} is not the spec's "
                                f"{want!r} (the spec table is the one place of every limit)")
        if not isinstance(d["issue"], int) or isinstance(d["issue"], bool) or d["issue"] <= 0:
            raise _bad(path, i, f"issue {d['issue']!r} must be the number of the open issue that fixes it")
        if not str(d["measured"]).strip():
            raise _bad(path, i, "measured must give the figure as last measured, with its unit")
        oor = d.get("out_of_reach")
        if oor is not None:
            _record_shape(path, i, oor)
        e = Entry(row.id, d["corner"], d["figure"], d["view"], str(d["measured"]), str(d["limit"]), d["issue"],
                  str(d.get("note", "")), oor)
        if any(x.key() == e.key() for x in out):
            raise _bad(path, i, f"{' '.join(e.key())} is listed twice")
        out.append(e)
    return out


def _record_shape(path: Path, i: int, r) -> None:
    """The form of an out_of_reach record (its truth against git and the docs: record_problems)."""
    if not isinstance(r, dict):
        raise _bad(path, i, f"out_of_reach must be a mapping with {', '.join(RECORD_KEYS)}")
    unknown = sorted(set(r) - set(RECORD_KEYS))
    if unknown:
        raise _bad(path, i, f"out_of_reach: unknown keys {unknown} (it has {', '.join(RECORD_KEYS)})")
    if "attempts" in r and not (isinstance(r["attempts"], list) and all(isinstance(a, dict) for a in r["attempts"])):
        raise _bad(path, i, "out_of_reach: attempts is a list of {commit, change, measured}")


def _section_exists(ref: str) -> str | None:
    """None if `docs/x.md#heading` names a committed doc with that section heading, else what is wrong."""
    if "#" not in ref:
        return f"analysis {ref!r} must read <doc>#<section heading>"
    rel, heading = ref.split("#", 1)
    doc = ROOT / rel
    if not doc.is_file():
        return f"analysis: no doc {rel}"
    try:
        git("ls-files", "--error-unmatch", rel)
    except LolatchError:
        return f"analysis: {rel} is not committed"
    heads = [ln.lstrip("#").strip() for ln in doc.read_text().splitlines() if ln.startswith("#")]
    if heading.strip() not in heads:
        return f"analysis: {rel} has no section headed {heading.strip()!r}"
    return None


def record_problems(e: Entry) -> list[str]:
    """What keeps an entry's out_of_reach record from being complete (empty: complete). Checked against
    git: each attempt's commit exists, is an ancestor of HEAD, differs from the others and changed the
    circuit or the layout (a path under xschem/ or layout/); the analysis section exists in a committed doc."""
    r = e.out_of_reach
    if not r:
        return ["no out_of_reach record"]
    out = [f"missing {k}" for k in RECORD_KEYS if not r.get(k)]
    if r.get("analysis"):
        bad = _section_exists(str(r["analysis"]))
        if bad:
            out.append(bad)
    attempts = r.get("attempts") or []
    if len(attempts) < MIN_ATTEMPTS:
        out.append(f"{len(attempts)} attempts: at least {MIN_ATTEMPTS} are needed")
    full = []
    for k, a in enumerate(attempts, 1):
        missing = [x for x in ATTEMPT_KEYS if not str(a.get(x, "")).strip()]
        if missing:
            out.append(f"attempt {k}: missing {', '.join(missing)}")
            continue
        try:
            h = git("rev-parse", "--verify", "--quiet", f"{a['commit']}^{{commit}}")
        except LolatchError:
            out.append(f"attempt {k}: commit {a['commit']} is not in this repository")
            continue
        try:
            git("merge-base", "--is-ancestor", h, "HEAD")
        except LolatchError:
            out.append(f"attempt {k}: commit {a['commit']} is not an ancestor of HEAD")
        changed = git("diff-tree", "--no-commit-id", "--name-only", "-r", "--root", h).splitlines()
        if not any(p.startswith(DESIGN_PATHS) for p in changed):
            out.append(f"attempt {k}: commit {a['commit']} changed neither the circuit nor the layout "
                       f"({', '.join(DESIGN_PATHS)})")
        full.append(h)
    if len(set(full)) != len(full):
        out.append("attempts: the same commit is cited twice (each attempt is its own change)")
    return out


def unsettled(entries: list[Entry]) -> list[Entry]:
    """Entries without a complete out_of_reach record: what keeps a release from being cut."""
    return [e for e in entries if record_problems(e)]


def mark(lines: list[check.Line], entries: list[Entry]) -> list[check.Line]:
    """The gate's view of the table: a listed figure's FAIL becomes XFAIL (does not fail the run), a
    listed figure that passes becomes XPASS (fails it). A MISSING figure is never excused."""
    listed = {e.key(): e for e in entries}
    out = []
    for ln in lines:
        e = listed.get(ln.key())
        if e is not None and ln.status in ("FAIL", "NOT BUILT"):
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
        if ln is None or ln.status == "PENDING":
            out[_skey(e.key())] = "not judged in this run"
        else:
            out[_skey(e.key())] = ln.status + (f" (measured {ln.measured})" if ln.measured != "-" else "")
    return out


def render(entries: list[Entry], status: dict[str, str] | None = None) -> str:
    """The whole list, every field, untruncated, with its count; `status` from the last gate run."""
    settled = len(entries) - len(unsettled(entries))
    out = [f"not yet met: {len(entries)} figure{'s' if len(entries) != 1 else ''}, {settled} of them shown out of reach "
           "(spec/known_failures.yaml; no release is cut while it holds any other entry)"]
    for k, e in enumerate(entries, 1):
        out.append(f"  {k}. row {e.row} | corner {e.corner} | figure {e.figure} | view {e.view} | "
                   f"measured {e.measured} | limit {e.limit} | issue {e.issue}")
        if e.note:
            out.append(f"     note: {e.note}")
        if e.out_of_reach:
            bad = record_problems(e)
            r = e.out_of_reach
            out.append(f"     out of reach: best {r.get('best', '?')}, analysis {r.get('analysis', '?')}, "
                       f"{len(r.get('attempts') or [])} attempts" + (f"; record incomplete: {'; '.join(bad)}" if bad else ""))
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


def relist(entries: list[Entry], lines: list[check.Line], rows: list[Row], issue: int, run: str) -> list[Entry]:
    """The list re-measured by a run, figure by figure: a listed figure that failed again keeps its entry
    with the new figure; one that passed (XPASS) leaves it; a failing figure not listed joins it (with
    `issue` and `run` in its note); an entry this run did not judge stays as it was (its record too)."""
    by_key = {ln.key(): ln for ln in lines}
    lim_of = {(r.id, l.figure, l.corner): (r, l) for r in rows for l in r.limits}

    def unit_of(ln: check.Line) -> str:
        r, l = lim_of.get((ln.id, ln.figure, ln.corner)) or lim_of[(ln.id, ln.figure, "all")]
        return r.unit_of(l), check.limit_text(l, r.unit_of(l))

    def measured(ln: check.Line) -> str:
        if ln.status == "NOT BUILT" or ln.measured == check.NOT_BUILT:
            return check.NOT_BUILT
        u, _ = unit_of(ln)
        return ln.measured if u == "bool" or ln.measured in ("-", "") else f"{ln.measured} {u}"

    out: list[Entry] = []
    for e in entries:
        ln = by_key.get(e.key())
        if ln is None or ln.status == "PENDING":
            out.append(e)
        elif ln.status in ("XFAIL", "FAIL", "NOT BUILT"):
            note = e.note if ln.status == "NOT BUILT" else f"{run}" + (f"; {ln.note}" if ln.note and ln.status == "FAIL" else "")
            out.append(Entry(e.row, e.corner, e.figure, e.view, measured(ln), e.limit, e.issue, note, e.out_of_reach))
    listed = {e.key() for e in entries}
    for ln in lines:
        if ln.key() not in listed and ln.status in ("FAIL", "MISSING", "NOT BUILT"):
            _, limit = unit_of(ln)
            out.append(Entry(ln.id, ln.corner, ln.figure, ln.view, measured(ln) if ln.status != "MISSING" else "not measured",
                             limit, issue, run + (f"; {ln.note}" if ln.note else "")))
    order = {r.id: i for i, r in enumerate(rows)}
    views = {v: i for i, v in enumerate(check.VIEWS)}
    corners = {c: i for i, c in enumerate(("all", *CORNERS))}
    return sorted(out, key=lambda e: (order.get(e.row, 99), views.get(e.view, 9), corners.get(e.corner, 9), e.figure))


HEADER = """\
# The one list of figures not yet met. Each entry is one figure at one corner on one view:
#   row, corner, figure (as the spec table names it), view (schematic | post-layout),
#   measured (as last measured, with its unit; `not built` while the row's bench does not exist),
#   limit (the spec's, exactly as `lolatch check` prints it in its generic form: checked against the table),
#   issue (the open issue that fixes it); note (optional): the run that measured it;
#   out_of_reach (optional): analysis (doc#section), three or more attempts (commit, change, measured), best.
# Only the CI gate (`lolatch check --known-failures`, in `make test`) reads this list: a listed figure that
# fails prints XFAIL; one that passes prints XPASS and fails CI (take it off); any other failing, missing or
# not-built figure fails CI. `make check` and `make signoff` never read it; `make release` refuses while it
# holds an entry without a complete out_of_reach record. A limit is never changed here.
# `lolatch check ... --known-failures spec/known_failures.yaml --relist ISSUE` re-measures it from a run.
"""


def dump(entries: list[Entry], path: Path) -> None:
    """Write the list (the header, then one mapping per entry, fields in their order)."""
    import yaml
    docs = []
    for e in entries:
        d = {k: getattr(e, k) for k in FIELDS}
        if e.note:
            d["note"] = e.note
        if e.out_of_reach:
            d["out_of_reach"] = e.out_of_reach
        docs.append(d)
    path.write_text(HEADER + (yaml.safe_dump(docs, sort_keys=False, width=110, allow_unicode=True) if docs else "[]\n"))

