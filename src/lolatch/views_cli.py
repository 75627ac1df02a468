"""`lolatch views ...`: the hand-over views (issue 6). main(argv) returns the exit code; errors are one
line naming the fix (exit 2), never a traceback.

  views [--form long|short] [--jobs N] [--force] [--no-dropin]   everything (what `make views` runs)
  views check [--form ...]                                        the consistency check only (no simulation)
  views dropin [--form ...]                                       the OpenROAD drop-in test only
  views verilog-test [--form ...]                                 the Icarus testbench of the model
  views page [--no-sim] [--no-layout]                             the datasheet page docs/lolatch_datasheet.md
"""
from __future__ import annotations

import argparse
import sys

from .errors import guarded


def _all(args) -> int:
    from .views import build
    res = build.run(args.form, jobs=args.jobs, force=args.force, dropin=not args.no_dropin)
    t = res["times_s"]
    print("lolatch views: times " + ", ".join(f"{k} {v:g} s" for k, v in t.items()))
    if res["lef"] is None:
        print("lolatch views: done, LEF and drop-in PENDING the layout")
    else:
        print("lolatch views: done")
    return 0


def _check(args) -> int:
    from .views import build, charlib, check
    t = build.targets(args.form)
    rec = charlib.load(t.char)
    problems = check.consistency(t, build.symbol(), rec, lef_expected=t.lef.is_file())
    for p in problems:
        print(f"  {p}")
    print(f"lolatch views: consistency {'FAILED' if problems else 'passed'}")
    return 1 if problems else 0


def _dropin(args) -> int:
    from .views import build, charlib, dropin
    t = build.targets(args.form)
    rec = charlib.load(t.char)
    r = dropin.run(build.dropin_lib(t.lib_dir, rec), t.lef, t.work / "dropin")
    print(f"lolatch views: drop-in passed: macro {r['placed']['status']} at {r['placed']['bbox_um']}, pins "
          f"{r['iterms']}, {r['drc_violations']} DRC violations (Yosys {r['yosys_s']} s, OpenROAD {r['openroad_s']} s)")
    return 0


def _vtest(args) -> int:
    from .views import build, simv
    t = build.targets(args.form)
    out = simv.run_testbench(t.verilog, t.work / "iverilog")
    print(out["log"])
    return 0 if out["pass"] else 1


def _page(args) -> int:
    from .views import page
    out = page.build(simulate=not args.no_sim, layout=not args.no_layout)
    print(f"lolatch views: datasheet page {page._rel(out)}, plots in {page._rel(page.PLOTS)}")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="lolatch views", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("what", nargs="?", default="all", choices=("all", "check", "dropin", "verilog-test", "page"))
    p.add_argument("--form", default="long", choices=("long", "short"),
                   help="long: the committed views (6 libraries, 3x3 grids); short: CI (build/views/short)")
    p.add_argument("--jobs", type=int, default=None, help="ngspice jobs (at most 4)")
    p.add_argument("--force", action="store_true", help="re-simulate even if the record is current")
    p.add_argument("--no-dropin", action="store_true", help="skip the OpenROAD drop-in test")
    p.add_argument("--no-sim", action="store_true", help="page: no ngspice (no div-2 plot)")
    p.add_argument("--no-layout", action="store_true", help="page: no GDS (no layout rows or picture)")
    args = p.parse_args(argv)
    return guarded(lambda: {"all": _all, "check": _check, "dropin": _dropin, "verilog-test": _vtest,
                              "page": _page}[args.what](args))


if __name__ == "__main__":
    sys.exit(main())
