"""One table: every spec row against the measured figures; non-zero exit on a failure or a missing
figure of a row whose bench exists. Rows whose bench is not built yet print PENDING."""
from __future__ import annotations

from dataclasses import dataclass

from .spec import BUILT, SIMULATED, UNITS, Limit, Row


@dataclass
class Line:
    id: str
    corner: str
    figure: str
    measured: str
    limit: str
    brief: str
    paper: str
    status: str       # PASS FAIL MISSING PENDING REPORT SKIPPED
    note: str = ""


def _fmt(x: float, unit: str) -> str:
    if unit == "bool":
        return "yes" if x else "no"
    return f"{x:.4g}"


def _limit_text(l: Limit, unit: str) -> str:
    if l.max is not None:
        return f"<= {l.max:g} {unit}"
    if l.min is not None:
        return f">= {l.min:g} {unit}"
    if l.equals is not None:
        return "yes" if l.equals else "no"
    return "reported"


def _brief_text(l: Limit, unit: str) -> str:
    if l.brief is None:
        return _limit_text(l, unit)
    op = "<=" if l.max is not None else ">="
    return f"{op} {l.brief:g} {unit}"


def figure_value(results: dict, corner: str, figure: str):
    """The figure at a corner: a number, a bool, a word, None (not measured) or {'error': msg}."""
    who, name = figure.split(".", 1)
    return results.get(corner, {}).get(who, {}).get("figures", {}).get(name)


def evaluate(rows: list[Row], results: dict | None, corners: list[str], benches: tuple[str, ...] = SIMULATED) -> list[Line]:
    """Lines of the table. results: {corner: {...}} from the benches; corners: those this run asked for;
    benches: the benches this run ran (rows of other benches print PENDING)."""
    lines = []
    for row in rows:
        for l in row.limits:
            targets = corners if l.corner == "all" else [l.corner]
            for c in targets:
                unit = row.unit_of(l)
                base = dict(id=row.id, corner=c, figure=l.figure, limit=_limit_text(l, unit),
                            brief=_brief_text(l, unit), paper=row.paper)
                if row.bench not in BUILT:
                    lines.append(Line(measured="-", status="PENDING", note=f"{row.bench} bench not built", **base))
                    continue
                if row.bench not in benches:
                    lines.append(Line(measured="-", status="PENDING", note=f"{row.bench} bench not run here", **base))
                    continue
                if c not in corners:
                    lines.append(Line(measured="-", status="SKIPPED", note="corner not in this run", **base))
                    continue
                v = figure_value(results or {}, c, l.figure)
                if v is None:
                    lines.append(Line(measured="-", status="MISSING", note="figure not measured", **base))
                    continue
                if isinstance(v, dict):
                    lines.append(Line(measured="-", status="FAIL", note=v.get("error", "error")[:160], **base))
                    continue
                if isinstance(v, str):   # a worded result, e.g. 'none' for a race sweep without a break
                    lines.append(Line(measured=v, status="REPORT" if l.report else "FAIL",
                                      note="" if l.report else "not a number", **base))
                    continue
                scaled = v / UNITS[unit] if not isinstance(v, bool) else v
                ok = True
                if l.max is not None:
                    ok = scaled <= l.max
                elif l.min is not None:
                    ok = scaled >= l.min
                elif l.equals is not None:
                    ok = bool(v) == l.equals
                status = "REPORT" if l.report else ("PASS" if ok else "FAIL")
                lines.append(Line(measured=_fmt(scaled, unit), status=status, **base))
    return lines


def failed(lines: list[Line]) -> bool:
    return any(x.status in ("FAIL", "MISSING", "XPASS") for x in lines)


def mark_known(lines: list[Line], known: dict[str, str]) -> list[Line]:
    """The CI gate's view: a FAIL of a row listed as a known failure (with its reason and issue) becomes
    XFAIL, which does not fail the run; a listed row none of whose lines fails any more becomes XPASS,
    which does (take it off the list). A MISSING figure is never excused."""
    out = []
    for ln in lines:
        if ln.id in known and ln.status == "FAIL":
            ln = Line(**{**ln.__dict__, "status": "XFAIL", "note": known[ln.id][:60]})
        out.append(ln)
    for rid in known:
        mine = [ln for ln in out if ln.id == rid and ln.status not in ("PENDING", "SKIPPED", "REPORT")]
        if mine and not any(ln.status == "XFAIL" for ln in mine):
            out.append(Line(rid, "-", "(known failure)", "-", "-", "-", "-", "XPASS",
                            "listed as a known failure but passes: take it off spec/known_failures.yaml"))
    return out


def render(lines: list[Line]) -> str:
    head = ("id", "corner", "figure", "measured", "limit", "brief", "paper", "status")
    rows = [head] + [(x.id, x.corner, x.figure, x.measured, x.limit, x.brief, x.paper,
                      x.status + (f" ({x.note})" if x.note and x.status not in ("PENDING",) else ""))
                     for x in lines]
    w = [max(len(r[i]) for r in rows) for i in range(len(head) - 1)]
    out = []
    for i, r in enumerate(rows):
        out.append("  ".join(r[j].ljust(w[j]) for j in range(len(head) - 1)) + "  " + r[-1])
        if i == 0:
            out.append("  ".join("-" * w[j] for j in range(len(head) - 1)) + "  ------")
    counts = {s: sum(x.status == s for x in lines)
              for s in ("PASS", "FAIL", "XFAIL", "XPASS", "MISSING", "PENDING", "REPORT", "SKIPPED")}
    out.append("")
    out.append("  ".join(f"{k} {v}" for k, v in counts.items() if v))
    return "\n".join(out)
