"""Command line: `lolatch check`, `lolatch hand`, `lolatch tools`, `lolatch netlist`, `lolatch spec-lock`.

Bad input and missing tools end with one line naming the fix (exit 2), never a traceback.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import characterize, check, release, spec
from .corners import CORNERS, parse_corners
from .errors import LolatchError, guarded
from .paths import KNOWN_FAILURES, build_dir


def cmd_tools(args) -> int:
    from . import tools
    for line in tools.check_all():
        print(line)
    return 0


def cmd_netlist(args) -> int:
    from .netlist import netlist_cells
    cells = ["lolatch_dffa", "lolatch_dffb", "lolatch_inv", "lolatch_tg", "lolatch_c2inv"]
    for lvs in (False, True):
        print(netlist_cells(cells, lvs=lvs))
    return 0


def cmd_check(args) -> int:
    from . import figures, known
    corners = parse_corners(args.corners)
    fm = characterize.form(args.form)
    rows = spec.load()
    figures.preflight(rows)           # a figure no bench produces, a changed frozen limit: refused before any run
    entries = known.load(Path(args.known_failures), rows) if args.known_failures else None
    if args.relist and entries is None:
        raise LolatchError("--relist rewrites the list of figures not yet met: give it with --known-failures FILE")
    if args.post_layout and args.benches != "all":
        raise LolatchError("--post-layout needs the full schematic run to compare with: drop --benches ff")
    post_corners = parse_corners(args.post_layout_corners) if args.post_layout_corners else corners
    if args.post_layout and any(c.name not in {x.name for x in corners} for c in post_corners):
        raise LolatchError("--post-layout-corners must be among --corners (the schematic run to compare with)")
    if args.post_layout:
        spec.rc_pairs()               # the RC corner of each device corner: a malformed pairing refused before any run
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
    phys: dict = {}
    phys_ran: tuple[str, ...] = ()
    post = None
    pcn = [c.name for c in corners]
    if args.layout or args.post_layout:
        from . import postlayout
        postlayout.merge(phys, postlayout.layout_figures())
        phys_ran += ("layout",)
    if args.post_layout and not args.run:      # judge the last post-layout results again (e.g. under the table)
        post = characterize.load("pex")
        missing = [c.name for c in post_corners if c.name not in post]
        if missing:
            raise LolatchError(f"post-layout results have no corner {', '.join(missing)}: run without --no-run")
        pcn = [c.name for c in post_corners]
        postlayout.require_rc_pairs(post, pcn)
        cq = post["_meta"].get("clk_to_q_s", {})
        cq_pre, cq_post = cq.get("schematic", {}), cq.get("extracted", {})
        postlayout.merge(phys, postlayout.pex_figures(rows, res, post, pcn, cq_pre, cq_post))
        phys_ran += ("pex",)
    elif args.post_layout:
        folders = postlayout.extract_all([c.name for c in post_corners])
        jobs = args.jobs or len(os.sched_getaffinity(0))
        print("lolatch: post-layout benches on the extracted netlists: "
              + ", ".join(f"{cn} in {f}" for cn, f in folders.items()) + " ...", flush=True)
        post = postlayout.run_benches(
            post_corners, lambda cs: characterize.run(cs, fm, jobs=args.jobs, blocks=True, reference_from=res), folders)
        cq_pre = postlayout.clk_to_q_s(post_corners, jobs, None)
        cq_post = postlayout.clk_to_q_s(post_corners, jobs, folders)
        post["_meta"]["clk_to_q_s"] = {"schematic": cq_pre, "extracted": cq_post}   # B7's pair, kept for the datasheet
        characterize.write(post, "pex")
        pcn = [c.name for c in post_corners]
        postlayout.merge(phys, postlayout.pex_figures(rows, res, post, pcn, cq_pre, cq_post))
        print(f"lolatch: post-layout benches done in {post['_meta']['runtime_s']:.0f} s")
        phys_ran += ("pex",)
    phys_corners = sorted(set(pcn) | ({"typical"} if phys_ran else set()), key=list(CORNERS).index)
    lines = check.table(rows, res, [c.name for c in corners], ran, post, pcn, phys, phys_corners, phys_ran)
    if entries is not None:
        lines = known.mark(lines, entries)
        known.write_status(lines, entries)
        if args.relist:
            meta = (post or res).get("_meta", {})
            run = (f"{time.strftime('%Y-%m-%d')}, `lolatch check` form {fm.name}, schematic at "
                   f"{', '.join(c.name for c in corners)}" + (f", post-layout at {', '.join(pcn)}" if args.post_layout else "")
                   + (f", results of {meta.get('date', '?')}" if not args.run else ""))
            new = known.relist(entries, lines, rows, args.relist, run)
            known.dump(new, Path(args.known_failures))
            print(f"lolatch: {args.known_failures} re-measured: {len(entries)} -> {len(new)} entries")
    table = check.render(lines)
    skipped = check.not_run(rows, [c.name for c in corners], pcn if args.post_layout else None)
    if skipped:
        table += "\n" + skipped
    print(table)
    out = build_dir() / "reports" / "check.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    meta = res.get("_meta", {})
    out.write_text(f"# lolatch spec check\n\n{time.strftime('%Y-%m-%d')}, form {meta.get('form')}, corners "
                   f"{', '.join(c.label() for c in corners)}"
                   + (f"; post-layout at {post_text(pcn, post)}" if args.post_layout else "")
                   + f"; benches {meta.get('runtime_s', 0):.0f} s on {meta.get('jobs')} jobs.\n\n```\n{table}\n```\n")
    bad = check.failed(lines)
    from . import margins
    pmeta = (post or {}).get("_meta", {})
    margins.write_lines(lines, {"commit": release._commit(), "date": meta.get("date"), "form": fm.name,
                                "corners": [c.name for c in corners], "post_layout_corners": pcn if args.post_layout else [],
                                "rc_corners": pmeta.get("rc_corners", {}), "jobs": meta.get("jobs"),
                                "runtime_s": meta.get("runtime_s", 0) + pmeta.get("runtime_s", 0), "ran": bool(args.run)})
    if args.run:      # a sign-off is a run on this commit; judging stored results again never counts as one
        release.write_check_status(fm.name, [c.name for c in corners], pcn if args.post_layout else [], bad)
    return 1 if bad else 0


def post_text(corners: list[str], post: dict | None) -> str:
    """The post-layout corners with the RC style each ran on (as the run recorded it in _meta)."""
    rc = (post or {}).get("_meta", {}).get("rc_corners", {})
    return ", ".join(f"{cn} (RC {rc[cn]})" if cn in rc else f"{cn} (RC style not recorded)" for cn in corners)


def cmd_known_failures(args) -> int:
    """Print the whole list (every field), with each entry's verdict from the last gate run."""
    from . import known
    entries = known.load(Path(args.file), spec.load())
    print(known.render(entries, known.read_status()))
    return 0


def cmd_record(args) -> int:
    """Keep the sign-off run's lines; write docs/margins.md and docs/reports/signoff_record.md from them."""
    from . import margins
    for p in margins.write_all(Path(args.lines) if args.lines else margins.lines_path(), Path(args.known_failures)):
        print(f"lolatch: wrote {p}")
    return 0


def cmd_bounds(args) -> int:
    """The bounds behind the out-of-reach rows, into docs/bounds.md (each part a section of generated tables)."""
    import json
    from . import block, bounds, margins
    parts = args.part or ["scale", "leakage", "generator", "dffa"]
    unknown = [p for p in parts if p not in ("scale", "leakage", "generator", "dffa")]
    if unknown:
        raise LolatchError(f"unknown part {unknown[0]!r}: use scale, leakage, generator or dffa")
    jobs = args.jobs or len(os.sched_getaffinity(0))
    _, lines = margins.load_lines(margins.LINES_KEPT)
    store = build_dir() / "bounds"
    store.mkdir(parents=True, exist_ok=True)
    for part in parts:
        if part == "scale":
            text = bounds.device_scale_text(bounds.device_scale(lines))
        elif part == "leakage":
            ls6 = {"typical": bounds._value(lines, "LS6", "shifter.static_current_a", "typical", "schematic") * 1e-9,
                   "fast": bounds._value(lines, "LS6", "shifter.static_current_125c_a", "fast", "schematic") * 1e-9}
            lim = {"typical": block.spec_limit("shifter.static_current_a", "typical"),
                   "fast": block.spec_limit("shifter.static_current_125c_a", "fast")}
            from . import postlayout
            leak = bounds.leakage_per_drive()
            nominal = postlayout.extract_all(["typical"])["typical"]     # typical, sf and fs share nominal RC
            text = bounds.leakage_text(leak, ls6, lim) + "".join(
                "\n\n" + bounds.split_text(bounds.static_split(bounds.worst_state(x), extracted=x), leak, lim["typical"])
                for x in (None, nominal))
        elif part == "generator":
            res = bounds.generator_levers(jobs)
            text = bounds.generator_table(res, block.spec_limit("block.clk_skew_s", "typical") * 1e12,
                                          block.spec_limit("block.setup_s", "slow") * 1e12)
        else:
            kept = store / "dffa_sweep.json"
            if args.stored and kept.is_file():
                sw = json.loads(kept.read_text())
            else:
                sw = bounds.dffa_sweep(("typical", "slow"), jobs)
                kept.write_text(json.dumps(sw, indent=1))
            text = bounds.dffa_text(sw, lines)
        bounds.write_section(part, text)
        print(f"lolatch: {bounds.DOC.name} section {part}:\n{text}\n")
    return 0


def cmd_release(args) -> int:
    print(f"lolatch: release {release.cut(Path(args.known_failures), Path(args.out) if args.out else None)}")
    return 0


def cmd_attempt(args) -> int:
    """Judge the block candidate in the work tree on its extracted netlist (issue 22)."""
    from . import attempt
    if args.table:
        recs = attempt.committed_records()
        print(attempt.table(recs))
        if args.write:
            print(f"lolatch: {attempt.write_table(recs)} updated")
        return 0
    rec = attempt.run(args.stages, args.note, args.jobs or len(os.sched_getaffinity(0)))
    print(attempt.table([rec]))
    print(f"lolatch: record {rec['path']} (copy it to docs/attempts/ once the candidate is committed)")
    return 0


def cmd_hand(args) -> int:
    from . import hand
    text = hand.report(parse_corners(args.corners))
    doc = Path(args.doc)
    hand.insert_generated(doc, text)
    print(text)
    from . import candidates
    ctext = candidates.report()
    hand.insert_generated(Path(args.block_doc), ctext, candidates.BEGIN, candidates.END)
    print(ctext)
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
    if args.view not in ("extracted", "schematic"):
        raise LolatchError(f"--view {args.view!r}: use extracted (the block's layout, slow on its RC corner) or schematic")
    if args.seed is None:
        args.seed = block.MC_LONG_SEED
    if args.samples < 1:
        raise LolatchError(f"--samples {args.samples}: give a positive count (make mc-long runs 3000)")
    c = corner("slow")
    extracted = None
    if args.view == "extracted":
        from . import postlayout
        style = spec.rc_pairs()[c.name]
        extracted = (style, Path(postlayout.extract_all([c.name])[c.name]))
        print(f"lolatch: Monte Carlo on the extracted block, {c.name} on RC {style} ({extracted[1]})", flush=True)
    folder = Path(args.folder) if args.folder else block.mc_folder(args.view, args.seed)
    s = block.mc_run(c, args.samples, args.seed, args.jobs or len(os.sched_getaffinity(0)), folder, args.nbits,
                     extracted=extracted)
    print(f"lolatch: Monte Carlo {s['samples']} samples, {s['view']}"
          + (f" (RC {s['rc_style']})" if s.get("rc_style") else "")
          + f", at {s['mos']}, {s['temp_c']:g} C, VDD {s['vdd_v']:g} V, "
          f"VDDL {s['vddl_v']:g} V, {s['freq_hz'] / 1e9:g} GHz PRBS, seeds {s['seed0']}..{s['seed0'] + s['samples'] - 1}")
    print(f"  failures {s['failures']}, yield {s['yield'] * 100:.2f} % (95 % lower bound {s['yield_lower95'] * 100:.2f} %)")
    print(f"  clk_l->q mean {s['clk_to_q_mean_s'] * 1e12:.1f} ps, sigma {s['clk_to_q_sigma_s'] * 1e12:.2f} ps, "
          f"max {s['clk_to_q_max_s'] * 1e12:.1f} ps, margin {s['sigma_margin']:.1f} sigma to the B3 limit")
    if args.plot:
        from .views import page
        mc = page.load_mc(folder, block.spec_limit("block.clk_to_q_vddl07_s", "slow"))
        print(f"  histogram {page.plot_mc_hist(mc, Path(args.plot))}")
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
    """Record the frozen rows. A changed frozen row is accepted only as a restoration to the brief's figures
    (every max / min at its brief; an eased limit does not even load), named with --restore and --why."""
    rows = spec.load()
    problems = spec.frozen_changes(rows)
    changed = sorted({p.split(":")[0] for p in problems if p.endswith("frozen limit changed")})
    removed = [p for p in problems if "row removed" in p]
    if removed:
        raise LolatchError(f"{removed[0]}: restore the row from git")
    if spec.SPEC_LOCK.is_file() and set(changed) != set(args.restore or []):
        raise LolatchError(f"frozen rows changed: {', '.join(changed) or 'none'}; a frozen limit changes only back to "
                           "the brief's figure: name each changed row with --restore ROW and give --why")
    by_id = {r.id: r for r in rows}
    for rid in args.restore or []:
        off = [l.figure for l in by_id[rid].limits if l.bound() is not None and l.bound() != l.brief]
        if off:
            raise LolatchError(f"{rid}: {off[0]} is not at the brief's figure: --restore records a limit set back to "
                               "the brief's figure, nothing else")
    if args.restore and not (args.why or "").strip():
        raise LolatchError("--restore needs --why: what was restored, from which limit")
    spec.write_lock(rows, restored={r: args.why for r in args.restore or []} or None)
    print(f"lolatch: locked {sum(r.frozen for r in rows)} frozen rows"
          + (f"; restoration of {', '.join(args.restore)} recorded" if args.restore else ""))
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
    c.add_argument("--no-run", dest="run", action="store_false",
                   help="judge the last results again (with --post-layout, the last post-layout results too)")
    c.add_argument("--known-failures", default="", metavar="FILE",
                   help="CI gate: figures listed there (row, corner, figure, view) fail as XFAIL; a listed one that passes fails")
    c.add_argument("--relist", type=int, default=0, metavar="ISSUE",
                   help="re-measure the list from this run: met figures leave it, new failures join it under ISSUE")
    c.add_argument("--layout", action="store_true", help="also the layout rows (areas, FF10 and B6) from `make layout`")
    c.add_argument("--post-layout", action="store_true",
                   help="also extract the layout and re-run every bench on it (row B7); implies --layout")
    c.add_argument("--post-layout-corners", default="", help="corners of the post-layout run (default: --corners)")
    c.add_argument("--benches", default="all", choices=("all", "ff"),
                   help="all benches, or the flip-flop benches only (the CI gate while the block issue is open)")
    c.set_defaults(fn=cmd_check)
    at = sub.add_parser("attempt", help="judge the block candidate: layout, DRC, LVS, PEX, its figures on both views")
    at.add_argument("--stages", type=int, default=None, help="stages from clk_l to q (the candidate's count)")
    at.add_argument("--note", default="", help="what the candidate changed")
    at.add_argument("--jobs", type=int, default=None)
    at.add_argument("--table", action="store_true", help="print the table of the committed records (docs/attempts/)")
    at.add_argument("--write", action="store_true", help="with --table: write it into docs/attempts.md")
    at.set_defaults(fn=cmd_attempt)
    h = sub.add_parser("hand", help="hand analysis: device parameters, RC model, estimates")
    h.add_argument("--corners", default="extremes")
    h.add_argument("--doc", default=str(Path(__file__).resolve().parents[2] / "docs" / "hand_analysis.md"))
    h.add_argument("--block-doc", default=str(Path(__file__).resolve().parents[2] / "docs" / "block.md"),
                   help="where the block-v2 candidates' estimates go (docs/block.md)")
    h.set_defaults(fn=cmd_hand)
    sl = sub.add_parser("spec-lock", help="record the frozen rows' limits; a changed row needs --restore ROW --why TEXT")
    sl.add_argument("--restore", action="append", metavar="ROW",
                    help="a frozen row set back to the brief's figure (recorded once per row)")
    sl.add_argument("--why", default="", help="what was restored, from which limit")
    sl.set_defaults(fn=cmd_spec_lock)
    kf = sub.add_parser("known-failures", help="print the whole list of figures not yet met (CI's last lines)")
    kf.add_argument("--file", default=str(KNOWN_FAILURES))
    kf.set_defaults(fn=cmd_known_failures)
    rc = sub.add_parser("record", help="margins table and sign-off record from the last sign-off run (make signoff)")
    rc.add_argument("--lines", default="", help="a check-lines file (default: the last run's build/reports/check_lines.json)")
    rc.add_argument("--known-failures", default=str(KNOWN_FAILURES))
    rc.set_defaults(fn=cmd_record)
    bd = sub.add_parser("bounds", help="derive the bounds of the out-of-reach rows into docs/bounds.md")
    bd.add_argument("--part", action="append", help="scale | leakage | generator | dffa (repeatable; default all)")
    bd.add_argument("--jobs", type=int, default=None)
    bd.add_argument("--stored", action="store_true", help="dffa: write the table from the last sweep (build/bounds/)")
    bd.set_defaults(fn=cmd_bounds)
    rl = sub.add_parser("release", help="cut a release of the hand-over views; refused while the list holds an entry")
    rl.add_argument("--known-failures", default=str(KNOWN_FAILURES))
    rl.add_argument("--out", default="", help="folder of the release archive (default build/release)")
    rl.set_defaults(fn=cmd_release)
    s = sub.add_parser("shmoo", help="block pass/fail over VDDL x clock at the corners, as a plot")
    s.add_argument("--corners", default="extremes")
    s.add_argument("--nbits", type=int, default=24)
    s.add_argument("--jobs", type=int, default=None)
    s.add_argument("--plot", default=str(Path(__file__).resolve().parents[2] / "docs" / "plots" / "shmoo.png"))
    s.set_defaults(fn=cmd_shmoo)
    m = sub.add_parser("mc", help="Monte Carlo of the block at VDDL 0.7 V, slow (B5); resumable")
    m.add_argument("--samples", type=int, default=3000)
    m.add_argument("--seed", type=int, default=None, help="first seed (default: block.MC_LONG_SEED)")
    m.add_argument("--nbits", type=int, default=24)
    m.add_argument("--jobs", type=int, default=None)
    m.add_argument("--view", default="extracted",
                   help="extracted (default: the block's extracted netlist, slow on its RC corner) or schematic")
    m.add_argument("--folder", default=None, help="run folder (default build/mc/slow-<view>-seed<seed>)")
    m.add_argument("--plot", default="", help="also draw the histogram of clk_l -> q into this PNG")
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
