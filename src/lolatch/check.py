"""One table: every spec row against the measured figures, on each view (schematic, post-layout);
non-zero exit on a failure or a missing figure of a row whose bench exists. A row whose bench is not
built prints NOT BUILT, one line per figure and view, and fails like a failed figure (the CI gate
excuses it only through the list, `measured: not built`). Rows whose bench is built but not run here
print PENDING."""
from __future__ import annotations

from dataclasses import dataclass

from .spec import BUILT, NOT_BUILT_VIEWS, SIMULATED, UNITS, Limit, Row

VIEWS = ("schematic", "post-layout")
FAILING = ("FAIL", "MISSING", "XPASS", "NOT BUILT")
NOT_BUILT = "not built"      # the measured text of a figure whose bench does not exist yet


@dataclass
class Line:
    id: str
    corner: str
    figure: str
    measured: str
    limit: str
    brief: str
    paper: str
    status: str       # PASS FAIL MISSING NOT BUILT PENDING REPORT (XFAIL XPASS from the gate's list)
    note: str = ""
    view: str = "schematic"

    def key(self) -> tuple[str, str, str, str]:
        return self.id, self.corner, self.figure, self.view


def _fmt(x: float, unit: str) -> str:
    if unit == "bool":
        return "yes" if x else "no"
    return f"{x:.4g}"


def _fraction(f: float) -> str:
    """0.125 -> 'T/8', 0.3 -> '0.3 T'."""
    inv = 1 / f
    return f"T/{round(inv)}" if abs(inv - round(inv)) < 1e-9 else f"{f:g} T"


def limit_text(l: Limit, unit: str) -> str:
    """The limit as the spec states it (a period-relative one as a fraction of T): the list's form."""
    op = "<=" if l.max is not None else ">=" if l.min is not None else None
    if op and l.period:
        return f"{op} {_fraction(l.bound())} ({l.period})"
    if op:
        return f"{op} {l.bound():g} {unit}"
    if l.equals is not None:
        return "yes" if l.equals else "no"
    return "reported"


def brief_text(l: Limit, unit: str) -> str:
    """The brief's own figure or words (the limit itself where the row kept the brief's)."""
    if l.brief_words:
        return l.brief_words
    if l.brief is None:
        return limit_text(l, unit)
    op = "<=" if l.max is not None else ">="
    return f"{op} {_fraction(l.brief)}" if l.period else f"{op} {l.brief:g} {unit}"


def figure_value(results: dict, corner: str, figure: str):
    """The figure at a corner: a number, a bool, a word, None (not measured) or {'error': msg}."""
    who, name = figure.split(".", 1)
    return results.get(corner, {}).get(who, {}).get("figures", {}).get(name)


def _judge(l: Limit, v: float, bound: float) -> bool:
    return v <= bound if l.max is not None else v >= bound


def evaluate(rows: list[Row], results: dict | None, corners: list[str], benches: tuple[str, ...] = SIMULATED,
             view: str = "schematic") -> list[Line]:
    """Lines of the table on one view. results: {corner: {...}} from the benches; corners: those this
    run asked for; benches: the benches this run ran (rows of other benches print PENDING)."""
    lines = []
    for row in rows:
        if row.bench not in BUILT:
            lines += not_built(row, view)
            continue
        for l in row.limits:
            targets = corners if l.corner == "all" else [l.corner]
            for c in targets:
                unit = row.unit_of(l)
                base = dict(id=row.id, corner=c, figure=l.figure, limit=limit_text(l, unit),
                            brief=brief_text(l, unit), paper=row.paper, view=view)
                if row.bench not in BUILT:
                    continue
                if row.bench not in benches:
                    lines.append(Line(measured="-", status="PENDING", note=f"{row.bench} bench not run here", **base))
                    continue
                if c not in corners:      # a corner this run does not judge: no line (not_run names it once)
                    continue
                lines.append(_line(l, unit, figure_value(results or {}, c, l.figure),
                                   figure_value(results or {}, c, l.period) if l.period else None, base))
    return lines


def not_run(rows: list[Row], corners: list[str], post_corners: list[str] | None) -> str:
    """The corners the spec judges that this run did not (each named once, with the views it skipped), as
    one sentence; '' when it judged them all. A run never prints a line per figure it did not judge."""
    from .corners import CORNERS
    want = [c for c in CORNERS if any(l.corner in (c, "all") for r in rows if r.bench in BUILT for l in r.limits)]
    views = {c: [v for v, run in (("schematic", corners), ("post-layout", post_corners)) if run is not None and c not in run]
             for c in want}
    if post_corners is None:
        views = {c: v + ["post-layout"] for c, v in views.items()}
    missing = {c: v for c, v in views.items() if v}
    if not missing:
        return ""
    parts = [f"{c} ({' and '.join(v)})" for c, v in missing.items()]
    return ("not judged in this run: " + ", ".join(parts) + "; `make signoff` judges every corner on both views "
            "(long form, each post-layout corner on its RC corner)")


def not_built(row: Row, view: str) -> list[Line]:
    """A row whose bench does not exist yet: one NOT BUILT line per figure (at the limit's own corner, `all`
    for every corner) on each view the bench will have; none on a view it will not have."""
    if view not in NOT_BUILT_VIEWS.get(row.bench, VIEWS):
        return []
    return [Line(id=row.id, corner=l.corner, figure=l.figure, measured=NOT_BUILT,
                 limit=limit_text(l, row.unit_of(l)), brief=brief_text(l, row.unit_of(l)), paper=row.paper,
                 status="NOT BUILT", note=f"{row.bench} bench not built", view=view) for l in row.limits]


def _line(l: Limit, unit: str, v, period, base: dict) -> Line:
    if v is None:
        return Line(measured="-", status="MISSING", note="figure not measured", **base)
    if isinstance(v, dict):
        return Line(measured="-", status="FAIL", note=v.get("error", "error"), **base)
    if l.period:    # the limit is a fraction of T measured at the same corner: printed in the row's unit
        if not isinstance(period, (int, float)) or isinstance(period, bool) or period <= 0:
            note = period.get("error", "") if isinstance(period, dict) else "not measured"
            return Line(measured=v if isinstance(v, str) else _fmt(v / UNITS[unit], unit), status="FAIL",
                        note=f"period {l.period}: {note}", **base)
        bound_si = l.bound() * period
        base = {**base, "limit": f"{'<=' if l.max is not None else '>='} {bound_si / UNITS[unit]:.4g} {unit} "
                                 f"({_fraction(l.bound())}, T = {period / UNITS[unit]:.4g} {unit})"}
        if l.brief is not None:
            base["brief"] = f"{base['brief']} ({l.brief * period / UNITS[unit]:.4g} {unit})"
        if v == "none" and l.min is not None and l.bound() < 0.5:
            # a sweep to T/2 without a break: the figure exceeds every bound below T/2
            return Line(measured="none (> T/2)", status="PASS", **base)
        if isinstance(v, str):
            return Line(measured=v, status="FAIL", note="not a number", **base)
        return Line(measured=_fmt(v / UNITS[unit], unit), status="PASS" if _judge(l, v, bound_si) else "FAIL", **base)
    if isinstance(v, str):   # a worded result, e.g. 'none' for a race sweep without a break
        return Line(measured=v, status="REPORT" if l.report else "FAIL", note="" if l.report else "not a number", **base)
    scaled = v / UNITS[unit] if not isinstance(v, bool) else v
    ok = True
    if l.max is not None or l.min is not None:
        ok = _judge(l, scaled, l.bound())
    elif l.equals is not None:
        ok = bool(v) == l.equals
    status = "REPORT" if l.report else ("PASS" if ok else "FAIL")
    return Line(measured=_fmt(scaled, unit), status=status, **base)


def table(rows: list[Row], sch: dict | None, corners: list[str], benches: tuple[str, ...] = SIMULATED,
          post: dict | None = None, post_corners: list[str] = (), phys: dict | None = None,
          phys_corners: list[str] = (), phys_benches: tuple[str, ...] = ()) -> list[Line]:
    """The whole table of a check run: the simulated rows on the schematic results (`sch`), again on the
    post-layout results (`post`, if run) at `post_corners`, and the layout / extraction rows (FF10, B6,
    B7) on `phys` ({corner: {'layout'|'pex': {'figures': ...}}}); every row on its own line per view."""
    sim_rows = [r for r in rows if r.bench in SIMULATED]
    phys_rows = [r for r in rows if r.bench in BUILT and r.bench not in SIMULATED]
    lines = evaluate(sim_rows, sch, list(corners), benches)
    if post is not None:
        lines += evaluate(sim_rows, post, list(post_corners), SIMULATED, view="post-layout")
    lines += evaluate(phys_rows, phys or {}, list(phys_corners), phys_benches, view="post-layout")
    lines += [x for r in rows if r.bench not in BUILT for v in VIEWS for x in not_built(r, v)]
    return order(lines, rows)


def failed(lines: list[Line]) -> bool:
    return any(x.status in FAILING for x in lines)


def order(lines: list[Line], rows: list[Row]) -> list[Line]:
    """Row by row in the table's order; within a row the schematic lines, then the post-layout ones."""
    rank = {r.id: i for i, r in enumerate(rows)}
    return sorted(lines, key=lambda x: (rank.get(x.id, len(rank)), VIEWS.index(x.view) if x.view in VIEWS else 9))


def render(lines: list[Line]) -> str:
    head = ("id", "view", "corner", "figure", "measured", "limit", "brief", "paper", "status")
    rows = [head] + [(x.id, x.view, x.corner, x.figure, x.measured, x.limit, x.brief, x.paper,
                      x.status + (f" ({x.note})" if x.note and x.status not in ("PENDING",) else ""))
                     for x in lines]
    w = [max(len(r[i]) for r in rows) for i in range(len(head) - 1)]
    out = []
    for i, r in enumerate(rows):
        out.append("  ".join(r[j].ljust(w[j]) for j in range(len(head) - 1)) + "  " + r[-1])
        if i == 0:
            out.append("  ".join("-" * w[j] for j in range(len(head) - 1)) + "  ------")
    counts = {s: sum(x.status == s for x in lines)
              for s in ("PASS", "FAIL", "XFAIL", "XPASS", "MISSING", "NOT BUILT", "PENDING", "REPORT")}
    out.append("")
    out.append("  ".join(f"{k} {v}" for k, v in counts.items() if v))
    return "\n".join(out)
