"""The specification table (spec/lolatch_spec.yaml): loading, validation and the freeze lock."""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import yaml

from .corners import CORNERS
from .errors import LolatchError
from .paths import SPEC, SPEC_LOCK

UNITS = {"ps": 1e-12, "ns": 1e-9, "GHz": 1e9, "x": 1.0, "um2": 1.0, "fJ": 1e-15, "nA": 1e-9,
         "%": 1e-2, "bool": 1.0, "sigma": 1.0, "count": 1.0}
BENCHES = ("ff", "shifter", "block", "mc", "layout", "pex")
BUILT = ("ff", "shifter", "block", "mc", "layout", "pex")   # benches that exist: a row of a bench that ran must have every figure
SIMULATED = ("ff", "shifter", "block", "mc")                # the schematic benches of `make check`
ROW_KEYS = {"id", "parameter", "conditions", "bench", "unit", "paper", "brief", "hand_estimate",
            "decision", "reason", "frozen", "limits"}


@dataclass(frozen=True)
class Limit:
    corner: str
    figure: str
    max: float | None = None
    min: float | None = None
    equals: bool | None = None
    report: bool = False
    brief: float | None = None
    unit: str | None = None        # overrides the row's unit for this figure


    def kind(self) -> str:
        return "max" if self.max is not None else "min" if self.min is not None else \
            "equals" if self.equals is not None else "report"


@dataclass(frozen=True)
class Row:
    id: str
    parameter: str
    conditions: str
    bench: str
    unit: str
    paper: str
    brief: str
    hand_estimate: str
    decision: str
    reason: str
    frozen: bool
    limits: tuple[Limit, ...]

    def unit_of(self, limit: Limit) -> str:
        return limit.unit or self.unit


def _fail(where: str, what: str) -> LolatchError:
    return LolatchError(f"{SPEC.name}: {where}: {what}")


def _limit(row_id: str, i: int, d: dict) -> Limit:
    where = f"row {row_id}, limit {i + 1}"
    if not isinstance(d, dict):
        raise _fail(where, "must be a mapping with corner, figure and max/min/equals/report")
    unknown = set(d) - {"corner", "figure", "max", "min", "equals", "report", "brief", "unit"}
    if unknown:
        raise _fail(where, f"unknown keys {sorted(unknown)}")
    for k in ("corner", "figure"):
        if k not in d:
            raise _fail(where, f"missing '{k}'")
    if d["corner"] != "all" and d["corner"] not in CORNERS:
        raise _fail(where, f"unknown corner {d['corner']!r} (use all or one of {', '.join(CORNERS)})")
    kinds = [k for k in ("max", "min", "equals") if k in d] + (["report"] if d.get("report") else [])
    if len(kinds) != 1:
        raise _fail(where, f"needs exactly one of max, min, equals, report: true (has {kinds or 'none'})")
    for k in ("max", "min", "brief"):
        if k in d and not isinstance(d[k], (int, float)):
            raise _fail(where, f"'{k}' must be a number, not {d[k]!r}")
    if "equals" in d and not isinstance(d["equals"], bool):
        raise _fail(where, "'equals' must be true or false")
    if "unit" in d and d["unit"] not in UNITS:
        raise _fail(where, f"unit {d['unit']!r} is not one of {', '.join(UNITS)}")
    if "." not in d["figure"]:
        raise _fail(where, f"figure {d['figure']!r} must read <flip-flop or block>.<figure>")
    return Limit(d["corner"], d["figure"], d.get("max"), d.get("min"), d.get("equals"),
                 bool(d.get("report", False)), d.get("brief"), d.get("unit"))


def load(path: Path = SPEC) -> list[Row]:
    """The rows of the table, validated; a malformed file is a LolatchError naming the fix."""
    if not path.is_file():
        raise LolatchError(f"no specification table at {path}")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise LolatchError(f"{path.name} is not valid YAML: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list):
        raise LolatchError(f"{path.name}: top level must be a mapping with a 'rows' list")
    rows, seen = [], set()
    for r in doc["rows"]:
        rid = r.get("id", "?") if isinstance(r, dict) else "?"
        if not isinstance(r, dict):
            raise _fail(f"row {rid}", "must be a mapping")
        missing = ROW_KEYS - set(r)
        if missing:
            raise _fail(f"row {rid}", f"missing keys {sorted(missing)}")
        unknown = set(r) - ROW_KEYS
        if unknown:
            raise _fail(f"row {rid}", f"unknown keys {sorted(unknown)}")
        if rid in seen:
            raise _fail(f"row {rid}", "duplicate id")
        seen.add(rid)
        if r["bench"] not in BENCHES:
            raise _fail(f"row {rid}", f"bench {r['bench']!r} is not one of {', '.join(BENCHES)}")
        if r["unit"] not in UNITS:
            raise _fail(f"row {rid}", f"unit {r['unit']!r} is not one of {', '.join(UNITS)}")
        if r["decision"] not in ("keep", "revised"):
            raise _fail(f"row {rid}", "decision must be keep or revised")
        if r["decision"] == "revised" and not str(r["reason"]).strip():
            raise _fail(f"row {rid}", "a revised limit needs its written engineering reason")
        if not isinstance(r["limits"], list) or not r["limits"]:
            raise _fail(f"row {rid}", "needs a non-empty 'limits' list")
        lims = tuple(_limit(rid, i, d) for i, d in enumerate(r["limits"]))
        if r["decision"] == "keep" and any(l.brief is not None for l in lims):
            raise _fail(f"row {rid}", "a kept row has no revised limits: drop 'brief' from its limits")
        rows.append(Row(rid, str(r["parameter"]), str(r["conditions"]), r["bench"], r["unit"], str(r["paper"]),
                        str(r["brief"]), str(r["hand_estimate"]), r["decision"], str(r["reason"]),
                        bool(r["frozen"]), lims))
    return rows


def digest(row: Row) -> str:
    """What freezing a row freezes: its limits (and the decision that set them)."""
    payload = {"decision": row.decision, "unit": row.unit,
               "limits": [l.__dict__ for l in row.limits]}
    return hashlib.sha256(json.dumps(payload, sort_keys=True).encode()).hexdigest()


def frozen_changes(rows: list[Row], lock_path: Path = SPEC_LOCK) -> list[str]:
    """Frozen rows whose limits differ from the lock, and locked rows that disappeared."""
    if not lock_path.is_file():
        return [f"{lock_path.name} is missing"]
    lock = json.loads(lock_path.read_text())
    have = {r.id: r for r in rows}
    problems = [f"{rid}: row removed (every row stays)" for rid in lock if rid not in have]
    for r in rows:
        if r.frozen and r.id in lock and lock[r.id] != digest(r):
            problems.append(f"{r.id}: frozen limit changed")
        if r.frozen and r.id not in lock:
            problems.append(f"{r.id}: frozen but not in the lock")
    return problems


def write_lock(rows: list[Row], lock_path: Path = SPEC_LOCK) -> None:
    """Record the digest of every frozen row (done once, when milestone 1 freezes the table)."""
    lock_path.write_text(json.dumps({r.id: digest(r) for r in rows if r.frozen}, indent=1) + "\n")


def load_known_failures(path: Path) -> dict[str, str]:
    """{row id: reason} of the rows that fail today (the CI gate's list, spec/known_failures.yaml)."""
    if not path.is_file():
        raise LolatchError(f"no known-failures file {path}")
    try:
        d = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as e:
        raise LolatchError(f"{path.name} is not valid YAML: {e}") from None
    if not isinstance(d, dict) or not all(isinstance(k, str) and isinstance(v, str) and v.strip() for k, v in d.items()):
        raise LolatchError(f"{path.name}: each entry must be `ROW_ID: reason (issue)` with a non-empty reason")
    ids = {r.id for r in load()}
    unknown = sorted(set(d) - ids)
    if unknown:
        raise LolatchError(f"{path.name} names rows the spec table does not have: {', '.join(unknown)}")
    return d
