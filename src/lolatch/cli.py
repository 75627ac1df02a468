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
        res = characterize.run(corners, fm, jobs=args.jobs, blocks=(args.benches == "all"))
        characterize.write(res)
        print(f"lolatch: benches done in {res['_meta']['runtime_s']:.0f} s ({res['_meta']['jobs']} jobs)")
    else:
        res = characterize.load()
        missing = [c.name for c in corners if c.name not in res]
        if missing:
            raise LolatchError(f"results have no corner {', '.join(missing)}: run without --no-run")
    ran = spec.BUILT if args.benches == "all" else ("ff",)
    lines = check.evaluate(rows, res, [c.name for c in corners], ran)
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


def cmd_shmoo(args) -> int:
    from . import shmoo
    res = shmoo.run(parse_corners(args.corners), nbits=args.nbits, jobs=args.jobs)
    for cn, pts in res.items():
        bad = [k for k, ok in pts.items() if ok is not True and ok is not False]
        print(f"  {cn}: {sum(ok is True for ok in pts.values())} of {len(pts)} points pass"
              + (f"; run errors at {', '.join(bad)}" if bad else ""))
    print(f"lolatch: shmoo plot {shmoo.plot(res, Path(args.plot))}")
    return 0


def cmd_mc(args) -> int:
    from . import block
    from .corners import corner
    folder = Path(args.folder) if args.folder else build_dir() / "mc" / f"slow-seed{args.seed}"
    s = block.mc_run(corner("slow"), args.samples, args.seed, args.jobs or len(__import__("os").sched_getaffinity(0)),
                     folder, args.nbits)
    print(f"lolatch: Monte Carlo {s['samples']} samples at {s['mos']}, {s['temp_c']:g} C, VDD {s['vdd_v']:g} V, "
          f"VDDL {s['vddl_v']:g} V, {s['freq_hz'] / 1e9:g} GHz PRBS, seeds {s['seed0']}..{s['seed0'] + s['samples'] - 1}")
    print(f"  failures {s['failures']}, yield {s['yield'] * 100:.2f} % (95 % lower bound {s['yield_lower95'] * 100:.2f} %)")
    print(f"  clk_l->q mean {s['clk_to_q_mean_s'] * 1e12:.1f} ps, sigma {s['clk_to_q_sigma_s'] * 1e12:.2f} ps, "
          f"max {s['clk_to_q_max_s'] * 1e12:.1f} ps, margin {s['sigma_margin']:.1f} sigma to the B3 limit")
    ok = s["failures"] == 0 and (s["samples"] < 3000 or s["sigma_margin"] >= 4)
    print(f"  B5 {'PASS' if ok else 'FAIL'} ({folder})")
    return 0 if ok else 1


def cmd_cace(args) -> int:
    from . import cace_sheet
    docs = "docs/cace" if not args.param else "build/cace/docs"
    r = cace_sheet.run(params=args.param, jobs=args.jobs or 4, mc_samples=args.mc_samples, docs=docs)
    print(r["log"])
    print(f"lolatch: CACE run {r['run']} (exit {r['exit']})")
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
    c.add_argument("--benches", default="all", choices=("all", "ff"),
                   help="all benches, or the flip-flop benches only (the CI gate while the block issue is open)")
    c.set_defaults(fn=cmd_check)
    h = sub.add_parser("hand", help="hand analysis: device parameters, RC model, estimates")
    h.add_argument("--corners", default="extremes")
    h.add_argument("--doc", default=str(Path(__file__).resolve().parents[2] / "docs" / "hand_analysis.md"))
    h.set_defaults(fn=cmd_hand)
    sub.add_parser("spec-lock", help="record the frozen rows' limits (milestone 1 only)").set_defaults(fn=cmd_spec_lock)
    s = sub.add_parser("shmoo", help="block pass/fail over VDDL x clock at the corners, as a plot")
    s.add_argument("--corners", default="extremes")
    s.add_argument("--nbits", type=int, default=24)
    s.add_argument("--jobs", type=int, default=None)
    s.add_argument("--plot", default=str(Path(__file__).resolve().parents[2] / "docs" / "plots" / "shmoo.png"))
    s.set_defaults(fn=cmd_shmoo)
    m = sub.add_parser("mc", help="Monte Carlo of the block at VDDL 0.7 V, slow (B5); resumable")
    m.add_argument("--samples", type=int, default=3000)
    m.add_argument("--seed", type=int, default=1000)
    m.add_argument("--nbits", type=int, default=24)
    m.add_argument("--jobs", type=int, default=None)
    m.add_argument("--folder", default=None, help="run folder (default build/mc/slow-seed<seed>)")
    m.set_defaults(fn=cmd_mc)
    k = sub.add_parser("cace", help="run the generated CACE datasheet (needs PyPI cace)")
    k.add_argument("-p", "--param", action="append", help="one parameter (repeatable)")
    k.add_argument("--jobs", type=int, default=None)
    k.add_argument("--mc-samples", type=int, default=30)
    k.set_defaults(fn=cmd_cace)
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
