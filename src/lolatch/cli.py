"""Command line: `lolatch check`, `lolatch hand`, `lolatch tools`, `lolatch netlist`, `lolatch spec-lock`.

Bad input and missing tools end with one line naming the fix (exit 2), never a traceback.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import characterize, check, spec
from .corners import parse_corners
from .errors import LolatchError
from .paths import build_dir


def cmd_tools(args) -> int:
    from .tools import kit_root, require
    missing = []
    for t in ("ngspice", "xschem", "klayout", "magic", "netgen"):
        try:
            print(f"  {t:8s} {require(t)}")
        except LolatchError as e:
            missing.append(str(e))
    try:
        print(f"  kit      {kit_root()}")
    except LolatchError as e:
        missing.append(str(e))
    if missing:
        raise LolatchError("; ".join(missing))
    return 0


def cmd_netlist(args) -> int:
    from .netlist import netlist_cells
    cells = ["lolatch_dffa", "lolatch_dffb", "lolatch_inv", "lolatch_tg", "lolatch_c2inv"]
    for lvs in (False, True):
        print(netlist_cells(cells, lvs=lvs))
    return 0


def cmd_check(args) -> int:
    corners = parse_corners(args.corners)
    fm = characterize.form(args.form)
    rows = spec.load()
    if args.run:
        print(f"lolatch: {fm.name} benches at {', '.join(c.name for c in corners)} ...", flush=True)
        res = characterize.run(corners, fm, jobs=args.jobs)
        characterize.write(res)
        print(f"lolatch: benches done in {res['_meta']['runtime_s']:.0f} s ({res['_meta']['jobs']} jobs)")
    else:
        res = characterize.load()
        missing = [c.name for c in corners if c.name not in res]
        if missing:
            raise LolatchError(f"results have no corner {', '.join(missing)}: run without --no-run")
    lines = check.evaluate(rows, res, [c.name for c in corners])
    table = check.render(lines)
    print(table)
    out = build_dir() / "reports" / "check.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    meta = res.get("_meta", {})
    out.write_text(f"# lolatch spec check\n\n{time.strftime('%Y-%m-%d')}, form {meta.get('form')}, corners "
                   f"{', '.join(c.label() for c in corners)}; benches {meta.get('runtime_s', 0):.0f} s on "
                   f"{meta.get('jobs')} jobs.\n\n```\n{table}\n```\n")
    problems = spec.frozen_changes(rows)
    if problems:
        print("frozen spec changed: " + "; ".join(problems))
        return 1
    return 1 if check.failed(lines) else 0


def cmd_hand(args) -> int:
    from . import hand
    text = hand.report(parse_corners(args.corners))
    doc = Path(args.doc)
    hand.insert_generated(doc, text)
    print(text)
    print(f"lolatch: generated section of {doc} updated")
    return 0


def cmd_spec_lock(args) -> int:
    rows = spec.load()
    spec.write_lock(rows)
    print(f"lolatch: locked {sum(r.frozen for r in rows)} frozen rows")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="lolatch", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("tools", help="check the machine's tools and the kit").set_defaults(fn=cmd_tools)
    sub.add_parser("netlist", help="netlist the cells with xschem").set_defaults(fn=cmd_netlist)
    c = sub.add_parser("check", help="run the benches and print the spec table")
    c.add_argument("--corners", default="extremes", help="typical,slow,... | extremes | all")
    c.add_argument("--form", default="long", help="short (CI) or long")
    c.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: all cores)")
    c.add_argument("--no-run", dest="run", action="store_false", help="check the last results only")
    c.set_defaults(fn=cmd_check)
    h = sub.add_parser("hand", help="hand analysis: device parameters, RC model, estimates")
    h.add_argument("--corners", default="extremes")
    h.add_argument("--doc", default=str(Path(__file__).resolve().parents[2] / "docs" / "hand_analysis.md"))
    h.set_defaults(fn=cmd_hand)
    sub.add_parser("spec-lock", help="record the frozen rows' limits (milestone 1 only)").set_defaults(fn=cmd_spec_lock)
    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except LolatchError as e:
        print(f"lolatch: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
