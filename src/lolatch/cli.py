"""Command line: `lolatch check`, `lolatch hand`, `lolatch tools`, `lolatch netlist`, `lolatch spec-lock`.

Bad input and missing tools end with one line naming the fix (exit 2), never a traceback.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import characterize, check, spec
from .corners import parse_corners
from .errors import LolatchError, guarded
from .netlist import EXTRACTED_ENV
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
    if args.post_layout and (not args.run or args.benches != "all"):
        raise LolatchError("--post-layout needs the full schematic run to compare with: drop --no-run / --benches ff")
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
    ran = spec.SIMULATED if args.benches == "all" else ("ff",)
    if args.layout or args.post_layout:
        from . import postlayout
        postlayout.merge(res, postlayout.layout_figures())
        ran += ("layout",)
    if args.post_layout:
        folder = postlayout.extract_all()
        jobs = args.jobs or len(os.sched_getaffinity(0))
        print(f"lolatch: post-layout benches on the extracted netlists in {folder} ...", flush=True)
        post_corners = parse_corners(args.post_layout_corners) if args.post_layout_corners else corners
        if any(c.name not in {x.name for x in corners} for c in post_corners):
            raise LolatchError("--post-layout-corners must be among --corners (the schematic run to compare with)")
        os.environ[EXTRACTED_ENV] = folder
        try:
            post = characterize.run(post_corners, fm, jobs=args.jobs, blocks=True, reference=True)
        finally:
            os.environ.pop(EXTRACTED_ENV, None)
        cq_pre = postlayout.clk_to_q_s(post_corners, jobs, None)
        cq_post = postlayout.clk_to_q_s(post_corners, jobs, folder)
        post["_meta"]["clk_to_q_s"] = {"schematic": cq_pre, "extracted": cq_post}   # B7's pair, kept for the datasheet
        characterize.write(post, "pex")
        postlayout.merge(res, postlayout.pex_figures(rows, res, post, [c.name for c in post_corners], cq_pre, cq_post))
        print(f"lolatch: post-layout benches done in {post['_meta']['runtime_s']:.0f} s")
        post_lines = check.evaluate(rows, post, [c.name for c in post_corners], spec.SIMULATED)
        (build_dir() / "reports").mkdir(parents=True, exist_ok=True)
        (build_dir() / "reports" / "check_post_layout.md").write_text(
            "# lolatch spec check on the extracted netlists\n\n```\n" + check.render(post_lines) + "\n```\n")
    lines = check.evaluate(rows, res, [c.name for c in corners], ran)
    if args.post_layout:       # B7's rows at the corners the post-layout run covered
        pex_rows = [r for r in rows if r.bench == "pex"]
        pex_lines = check.evaluate(pex_rows, res, [c.name for c in post_corners], ("pex",))
        lines = [ln for ln in lines if ln.id not in {r.id for r in pex_rows}] + pex_lines
    if args.known_failures:
        lines = check.mark_known(lines, spec.load_known_failures(Path(args.known_failures)))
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


def cmd_faults(args) -> int:
    from . import faults
    jobs = args.jobs or len(os.sched_getaffinity(0))
    chosen = faults.all_faults(jobs=jobs)
    if args.only:
        want = {int(x) for x in args.only.split(",")}
        chosen = [f for i, f in enumerate(chosen, 1) if i in want]
    print(f"lolatch: planting {len(chosen)} faults (each check runs clean, then planted) ...", flush=True)
    t0 = time.time()
    rows = faults.run_all(chosen)
    text = faults.render(rows)
    print(text)
    out = build_dir() / "reports" / "faults.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# lolatch planted faults\n\n{time.strftime('%Y-%m-%d')}, {time.time() - t0:.0f} s\n\n```\n{text}\n```\n")
    return 0 if all(r["caught"] for r in rows) else 1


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
    c.add_argument("--known-failures", default="", metavar="FILE",
                   help="CI gate: rows listed there (with their reason) fail as XFAIL; a listed row that passes fails")
    c.add_argument("--layout", action="store_true", help="also the layout rows (areas, FF10 and B6) from `make layout`")
    c.add_argument("--post-layout", action="store_true",
                   help="also extract the layout and re-run every bench on it (row B7); implies --layout")
    c.add_argument("--post-layout-corners", default="", help="corners of the post-layout run (default: --corners)")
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
    f = sub.add_parser("faults", help="plant the issue-5 faults; every one must be caught by its real check")
    f.add_argument("--jobs", type=int, default=None)
    f.add_argument("--only", default="", help="comma-separated fault numbers (1-8), default all")
    f.set_defaults(fn=cmd_faults)
    args = p.parse_args(argv)
    return guarded(lambda: args.fn(args))


if __name__ == "__main__":
    sys.exit(main())
