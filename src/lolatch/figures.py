"""Which figures each bench produces, and the check made before any simulation: every figure the spec
table names (and every period a limit is relative to) is one its row's bench produces, and no frozen
limit changed. A table that fails either is refused at once (exit 2), not after a full run."""
from __future__ import annotations

from . import block, characterize, postlayout, spec
from .errors import LolatchError


def produced(bench: str) -> set[str]:
    """The figures (<who>.<name>) a bench of the spec table produces."""
    if bench == "ff":
        return {f"{ff}.{f}" for ff in characterize.OUR_FFS for f in characterize.FF_FIGURES} | \
               {f"{characterize.REFERENCE_FF}.{f}" for f in characterize.REFERENCE_FIGURES}
    if bench in block.BLOCK_BENCHES:
        return {f for f in (*block.DIRECT, *block.SEARCHED) if f.split(".")[0] == bench}
    if bench == "layout":
        return set(postlayout.LAYOUT_FIGURES)
    if bench == "pex":
        return set(postlayout.PEX_FIGURES)
    raise LolatchError(f"no bench {bench!r}: use one of {', '.join(spec.BENCHES)}")


def unproduced(rows: list[spec.Row]) -> list[str]:
    """'<row>: <figure>' for every figure (or period) of a limit that its row's bench does not produce."""
    out = []
    for r in rows:
        if r.bench not in spec.BUILT:      # a bench not built yet: its figures are on the list as not built
            continue
        have = produced(r.bench)
        for l in r.limits:
            for f in (l.figure, l.period):
                if f and f not in have:
                    out.append(f"{r.id}: {f}")
    return out


def preflight(rows: list[spec.Row]) -> None:
    """Refuse a table that names a figure no bench produces, or whose frozen limits changed."""
    bad = unproduced(rows)
    if bad:
        raise LolatchError(f"{spec.SPEC.name}: row {bad[0]}: no bench produces this figure"
                           + (f" (also {'; '.join(bad[1:])})" if bad[1:] else "")
                           + ": name a figure its bench measures (lolatch.figures.produced)")
    changed = spec.frozen_changes(rows)
    if changed:
        raise LolatchError(f"{spec.SPEC.name}: row {changed[0]}" + (f" (also {'; '.join(changed[1:])})" if changed[1:] else "")
                           + f": a frozen limit never changes: restore it from git (a limit set back to the brief's "
                             f"figure is recorded with `lolatch spec-lock --restore ROW --why TEXT`)")
