"""The specification table (spec/lolatch_spec.yaml): loading, validation and the freeze lock."""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import yaml

from .corners import CORNERS, RC_STYLES
from .errors import LolatchError
from .paths import SPEC, SPEC_LOCK

UNITS = {"ps": 1e-12, "ns": 1e-9, "GHz": 1e9, "x": 1.0, "um2": 1.0, "fJ": 1e-15, "nA": 1e-9,
         "%": 1e-2, "bool": 1.0, "sigma": 1.0, "count": 1.0}
BENCHES = ("ff", "shifter", "block", "mc", "layout", "pex", "scan", "scan_layout")
BUILT = ("ff", "shifter", "block", "mc", "layout", "pex")   # benches that exist: a row of a bench that ran must have every figure
SIMULATED = ("ff", "shifter", "block", "mc")                # the schematic benches of `make check`
NOT_BUILT_VIEWS = {"scan": ("schematic", "post-layout"),     # phase 2, the scan-mux variant: its simulated rows
                   "scan_layout": ("post-layout",)}          # and its layout / extraction rows
ROW_KEYS = {"id", "parameter", "conditions", "bench", "unit", "paper", "brief", "hand_estimate",
            "decision", "reason", "frozen", "limits"}
LIMIT_KEYS = {"corner", "figure", "max", "min", "equals", "report", "brief", "unit", "period", "brief_words"}


@dataclass(frozen=True)
class Limit:
    corner: str
    figure: str
    max: float | None = None
    min: float | None = None
    equals: bool | None = None
    report: bool = False
    brief: float | None = None     # the brief's figure (every max / min limit names it)
    unit: str | None = None        # overrides the row's unit for this figure
    period: str | None = None      # a figure T of the same corner: max/min/brief are fractions of T
    brief_words: str | None = None # the brief's own words, where its figure is not a plain number

    def kind(self) -> str:
        return "max" if self.max is not None else "min" if self.min is not None else \
            "equals" if self.equals is not None else "report"

    def bound(self) -> float | None:
        """The max or min (a fraction of T for a period-relative limit), or None."""
        return self.max if self.max is not None else self.min

    def eased(self) -> bool:
        """The limit is looser than the brief's figure (a max above it, a min below it)."""
        if self.brief is None or self.bound() is None:
            return False
        return self.bound() > self.brief if self.max is not None else self.bound() < self.brief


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
    unknown = set(d) - LIMIT_KEYS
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
    if "period" in d:
        if not (isinstance(d["period"], str) and d["period"].split(".")[0] == d["figure"].split(".")[0]):
            raise _fail(where, f"period {d.get('period')!r} must name a figure of {d['figure'].split('.')[0]}")
        if not any(k in d for k in ("max", "min")) or not 0 < d.get("max", d.get("min")) < 1:
            raise _fail(where, "a period-relative limit is a max or min between 0 and 1 (a fraction of T)")
    if "brief_words" in d and not (isinstance(d["brief_words"], str) and d["brief_words"].strip()):
        raise _fail(where, "'brief_words' must be the brief's words (a non-empty string)")
    if any(k in d for k in ("max", "min")) and "brief" not in d:
        raise _fail(where, f"{d['figure']} at {d['corner']}: a max or min names the brief's figure ('brief'): "
                           "a limit is the brief's, or tighter")
    if "brief" in d and not any(k in d for k in ("max", "min")):
        raise _fail(where, "'brief' goes with a max or min limit")
    lim = Limit(d["corner"], d["figure"], d.get("max"), d.get("min"), d.get("equals"),
                bool(d.get("report", False)), d.get("brief"), d.get("unit"), d.get("period"), d.get("brief_words"))
    if lim.eased():
        op = "<=" if lim.max is not None else ">="
        raise _fail(where, f"{d['figure']} at {d['corner']}: limit {op} {lim.bound():g} is looser than the brief's "
                           f"{op} {lim.brief:g}: a limit is never eased: set it to {lim.brief:g} (or tighter)")
    return lim


def read_yaml(path: Path, missing: str):
    """A YAML file's document; a missing file raises `missing`, a malformed one names the file."""
    if not path.is_file():
        raise LolatchError(missing)
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise LolatchError(f"{path.name} is not valid YAML: {e}") from None


def load(path: Path = SPEC) -> list[Row]:
    """The rows of the table, validated; a malformed file is a LolatchError naming the fix."""
    doc = read_yaml(path, f"no specification table at {path}")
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
        rows.append(Row(rid, str(r["parameter"]), str(r["conditions"]), r["bench"], r["unit"], str(r["paper"]),
                        str(r["brief"]), str(r["hand_estimate"]), r["decision"], str(r["reason"]),
                        bool(r["frozen"]), lims))
    return rows


def rc_pairs(path: Path = SPEC) -> dict[str, str]:
    """{device corner: Magic RC style} from the table's `rc_corners` section (the one place of the pairs),
    every corner of lolatch.corners paired with one of its RC_STYLES; a LolatchError names the fix."""
    doc = read_yaml(path, f"no specification table at {path}")
    sec = doc.get("rc_corners") if isinstance(doc, dict) else None
    fix = (f"give it a top-level 'rc_corners:' mapping with 'pairs: {{corner: style}}' for {', '.join(CORNERS)} "
           "and a 'reason:'")
    if not isinstance(sec, dict) or not isinstance(sec.get("pairs"), dict) \
            or not (isinstance(sec.get("reason"), str) and sec["reason"].strip()):
        raise LolatchError(f"{path.name}: no valid rc_corners section: {fix}")
    pairs = sec["pairs"]
    unknown = [c for c in pairs if c not in CORNERS]
    if unknown:
        raise LolatchError(f"{path.name}: rc_corners pairs unknown corner {unknown[0]!r}: pair only "
                           f"{', '.join(CORNERS)}")
    missing = [c for c in CORNERS if c not in pairs]
    if missing:
        raise LolatchError(f"{path.name}: rc_corners pairs no RC style with corner {', '.join(missing)}: "
                           f"add '{missing[0]}: \"ngspice()\"' (or another style) under pairs")
    bad = [(c, s) for c, s in pairs.items() if s not in RC_STYLES]
    if bad:
        raise LolatchError(f"{path.name}: rc_corners: {bad[0][0]} is paired with {bad[0][1]!r}, not a Magic RC "
                           f"style of the kit: use one of {', '.join(RC_STYLES)}")
    return {c: pairs[c] for c in CORNERS}


_LATER_FIELDS = ("period", "brief_words")     # limit fields added after the freeze: hashed only when set


def _frozen_fields(l: Limit) -> dict:
    """A limit as the lock hashes it. The brief's figure is hashed where it differs from the limit (a
    limit at the brief's figure hashes as it did before every limit had to name the brief's)."""
    d = {k: v for k, v in l.__dict__.items() if not (k in _LATER_FIELDS and v is None)}
    if d.get("brief") is not None and d["brief"] == l.bound():
        d["brief"] = None
    return d


def digest(row: Row) -> str:
    """What freezing a row freezes: its limits (and the decision that set them)."""
    payload = {"decision": row.decision, "unit": row.unit, "limits": [_frozen_fields(l) for l in row.limits]}
    return hashlib.sha256(json.dumps(payload, sort_keys=True).encode()).hexdigest()


RESTORED = "_restored"    # the lock's record of each frozen row set back to the brief's figure (once per row)


def _read_lock(lock_path: Path) -> dict:
    try:
        lock = json.loads(lock_path.read_text())
    except json.JSONDecodeError as e:
        raise LolatchError(f"{lock_path.name} is not valid JSON ({e}): restore it from git") from None
    if not isinstance(lock, dict):
        raise LolatchError(f"{lock_path.name} must map row ids to digests: restore it from git")
    return lock


def restorations(lock_path: Path = SPEC_LOCK) -> dict[str, str]:
    """{row id: what was restored, when and why} of the frozen rows set back to the brief's figures."""
    return dict(_read_lock(lock_path).get(RESTORED, {})) if lock_path.is_file() else {}


def frozen_changes(rows: list[Row], lock_path: Path = SPEC_LOCK) -> list[str]:
    """Frozen rows whose limits differ from the lock, and locked rows that disappeared."""
    if not lock_path.is_file():
        return [f"{lock_path.name} is missing"]
    lock = {k: v for k, v in _read_lock(lock_path).items() if not k.startswith("_")}
    have = {r.id: r for r in rows}
    problems = [f"{rid}: row removed (every row stays)" for rid in lock if rid not in have]
    for r in rows:
        if r.frozen and r.id in lock and lock[r.id] != digest(r):
            problems.append(f"{r.id}: frozen limit changed")
        if r.frozen and r.id not in lock:
            problems.append(f"{r.id}: frozen but not in the lock")
    return problems


def write_lock(rows: list[Row], lock_path: Path = SPEC_LOCK, restored: dict[str, str] | None = None) -> None:
    """Record the digest of every frozen row. A frozen row changes only to be set back to the brief's figure
    (a looser limit does not even load); each restoration is recorded with its text in `restored`
    ({row id: text}), once per row. New frozen rows (a later phase's rows) are recorded as they are."""
    old = restorations(lock_path)
    again = sorted(set(old) & set(restored or {}))
    if again:
        raise LolatchError(f"{', '.join(again)} already restored to the brief's figure ({old[again[0]]}): "
                           "a row is restored once, and never eased")
    doc: dict = {r.id: digest(r) for r in rows if r.frozen}
    if old or restored:
        doc[RESTORED] = {**old, **(restored or {})}
    lock_path.write_text(json.dumps(doc, indent=1) + "\n")
