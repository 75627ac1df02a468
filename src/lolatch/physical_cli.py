"""`lolatch physical ...`: layout, DRC, LVS and PEX of the cells and the block (issue 4).

    python -m lolatch.physical_cli layout            # build the GDS, write layout/lolatch.layout.txt
    python -m lolatch.physical_cli drc [--cells ..]  # the kit's full DRC, 0 errors required
    python -m lolatch.physical_cli lvs [--cells ..]  # the kit's LVS with port names compared, then netgen
                                                     # on Magic's LVS extraction (both must match)
    python -m lolatch.physical_cli pex               # Magic R+C of the block (and DFFA) at every RC style the
                                                     # spec pairs with a corner, ngspice smoke test (typical's)
    python -m lolatch.physical_cli all               # all four, one summary table
    python -m lolatch.physical_cli netcap [--record-v1]   # per-net C: schematic load, v1 and current wiring
                                                         # -> docs/reports/netcap.md (issue 12)

Results go to build/reports/physical.json (figures layout.ff_area_um2 and layout.block_area_um2 for the
spec rows FF10 and B6). Exit 0 when everything passes, 1 on a failed check, 2 on bad input or a
missing tool (one line naming the fix, never a traceback).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .errors import guarded
from .paths import build_dir

from .signoff.layout import FF_CELL  # the chosen flip-flop (row FF10): one place


def _report_path():
    p = build_dir() / "reports" / "physical.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    return p


def _save(section: str, data) -> None:
    p = _report_path()
    rep = json.loads(p.read_text()) if p.is_file() else {}
    rep[section] = data
    p.write_text(json.dumps(rep, indent=1, sort_keys=True, default=str))


def _cells(args) -> list[str]:
    from . import signoff
    return args.cells.split(",") if args.cells else [*signoff.CELLS, signoff.BLOCK]


def _jobs(args) -> int:
    """Parallel DRC/LVS runs: as asked, else the cores this process may use, at most 3 (the machine
    is shared with simulations)."""
    return args.jobs or max(1, min(len(os.sched_getaffinity(0)), 3))


def cmd_layout(args) -> int:
    from . import signoff
    t0 = time.monotonic()
    gds = signoff.build_layout(signoff.BLOCK, force=args.force)
    rec = signoff.write_record()
    ff, blk = signoff.area_um2(gds, FF_CELL), signoff.area_um2(gds, signoff.BLOCK)
    print(f"lolatch: layout {gds} ({time.monotonic() - t0:.1f} s); record {rec}")
    from .block import spec_limit
    print(f"  FF10 area of {FF_CELL}: {ff:.2f} um2 (limit {spec_limit('layout.ff_area_um2', 'typical'):g})")
    print(f"  B6   area of the block: {blk:.2f} um2 (limit {spec_limit('layout.block_area_um2', 'typical'):g})")
    _save("layout", {"gds": str(gds), "ff_area_um2": ff, "block_area_um2": blk})
    return 0


def cmd_drc(args) -> int:
    from . import signoff
    gds = signoff.build_layout()
    cells = _cells(args)
    with ThreadPoolExecutor(_jobs(args)) as ex:
        res = dict(zip(cells, ex.map(lambda c: signoff.run_drc(gds, c), cells)))
    bad = 0
    for c, r in res.items():
        flag = "ok" if r["count"] == 0 else "FAIL"
        bad += r["count"] > 0
        rules = ", ".join(f"{k} {v}" for k, v in sorted(r["by_rule"].items()))
        print(f"  DRC {c:16s} {r['count']:4d} errors  {r['runtime_s']:6.1f} s  {flag} {rules}")
    _save("drc", res)
    return 1 if bad else 0


def cmd_lvs(args) -> int:
    from . import signoff
    gds = signoff.build_layout()
    cells = _cells(args)
    with ThreadPoolExecutor(_jobs(args)) as ex:
        res = dict(zip(cells, ex.map(lambda c: signoff.run_lvs(gds, c), cells)))
    bad = 0
    for c, r in res.items():
        bad += not r["match"]
        extra = r.get("extra_layout_pins", [])
        ports = [m for m in r["port_mismatch"] if m.split(":")[0] not in extra]
        why = "; ".join(ports[:2] + ([f"{len(extra)} layout pins that are not schematic ports: "
                                      f"{', '.join(extra)}"] if extra else [])
                        + [str(e) for e in r["property_errors"][:2]]
                        + [str(e) for e in r["unmatched_devices"][:2]])
        print(f"  LVS {c:16s} {'match' if r['match'] else 'MISMATCH':8s} {r['runtime_s']:6.1f} s  {why}")
    _save("lvs", res)
    # the second engine (issue 12): Magic's LVS extraction of the same GDS, compared by netgen
    ng = {c: signoff.run_netgen(gds, c) for c in cells}
    for c, r in ng.items():
        bad += not r["match"]
        why = "; ".join(r["reason"][:3])
        print(f"  LVS(netgen) {c:16s} {'match' if r['match'] else 'MISMATCH':8s} {r['runtime_s']:6.1f} s  {why}")
    _save("lvs_netgen", ng)
    return 1 if bad else 0


def cmd_pex(args) -> int:
    from . import signoff
    from .netlist import netlist_cells
    from .postlayout import extract_all, rc_plan
    from .signoff import pex
    from .spec import rc_pairs
    typical = rc_pairs()["typical"]
    folders = extract_all()      # once per RC style the spec pairs with a corner: the post-layout run's netlists
    out: dict = {"rc_styles": {}}
    for style, corners in rc_plan().items():
        for c in (signoff.BLOCK, FF_CELL):
            p = Path(folders[corners[0]]) / f"{c}.spice"
            s = json.loads(p.with_suffix(".json").read_text())
            out["rc_styles"].setdefault(style, {})[c] = s
            if style == typical:
                out[c] = s        # the typical corner's extraction, as before
            print(f"  PEX {c:16s} {style:14s} {s['devices']} devices, {s['resistors']} R, {s['capacitors']} C "
                  f"({s['c_total_f'] * 1e15:.1f} fF)  {s['runtime_s']:.1f} s  -> {p}  [{', '.join(corners)}]")
    post = pex.smoke(signoff.extracted_dir(typical) / f"{signoff.BLOCK}.spice")
    pre = pex.smoke(netlist_cells([signoff.BLOCK], schematic=True))
    deg = 100.0 * (post["clk_to_q_s"] / pre["clk_to_q_s"] - 1.0)
    print(f"  ngspice smoke test (typical, VDDL 0.9 V): q {post['q_v']} {'ok' if post['ok'] else 'FAIL'}; "
          f"clk_l->q {pre['clk_to_q_s'] * 1e12:.0f} ps schematic, {post['clk_to_q_s'] * 1e12:.0f} ps extracted "
          f"({deg:+.0f} %)")
    out["smoke"] = {"post": post, "pre": pre, "clk_to_q_degradation_pct": deg}
    out["extracted_dir"] = str(signoff.extracted_dir(typical))
    _save("pex", out)
    return 0 if post["ok"] and pre["ok"] else 1


def cmd_netcap(args) -> int:
    """Per-net capacitance of the block (lolatch.signoff.netcap): with --record-v1 first write the v1
    record docs/reports/netcap_v1.json from the current layout; then docs/reports/netcap.md, the current
    layout against that record. Exit 0 once written (--strict: 1 while a target is missed)."""
    from .signoff import netcap
    t0 = time.monotonic()
    if args.record_v1:
        rec = netcap.write_v1_record(allow_dirty=args.allow_dirty)
        print(f"  v1 record {netcap.V1_RECORD} (commit {rec['commit'][:10]}, total "
              f"{rec['c_total_f'] * 1e15:.2f} fF; issue {netcap.ISSUE_TODAY_TOTAL_FF} fF)")
        for n, f in netcap.ISSUE_TODAY_FF.items():
            print(f"    {n:10s} {rec['c_wire_f'][n] * 1e15:6.3f} fF  (issue {f:.2f})")
    res = netcap.run_report()
    wire, coup = res["judge"]["wire"], res["judge"]["coupling"]
    n_wire, n_coup = sum(ok for _, ok in wire.values()), sum(ok for _, ok in coup.values())
    print(f"  netcap: wire C <= 50 % of v1 on {n_wire} of {len(wire)} target nets; clk/clkb coupling "
          f"<= 0.1 fF on {n_coup} of {len(coup)}; total {res['now']['c_total_f'] * 1e15:.2f} fF "
          f"(v1 {res['v1']['c_total_f'] * 1e15:.2f})  {time.monotonic() - t0:.1f} s  -> {res['path']}")
    _save("netcap", {"report": str(res["path"]), "wire_met": n_wire, "coupling_met": n_coup,
                     "c_total_f": res["now"]["c_total_f"]})
    missed = n_wire < len(wire) or n_coup < len(coup)
    return 1 if (args.strict and missed) else 0


def cmd_all(args) -> int:
    rc = 0
    for f in (cmd_layout, cmd_drc, cmd_lvs, cmd_pex):
        rc = max(rc, f(args))
    print(f"lolatch: physical results in {_report_path()}")
    return rc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lolatch physical", description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["layout", "drc", "lvs", "pex", "all", "netcap"])
    ap.add_argument("--cells", help="comma-separated cells (default: every cell and the block)")
    ap.add_argument("--jobs", type=int, default=0, help="parallel DRC/LVS runs (default: cores, at most 3)")
    ap.add_argument("--force", action="store_true", help="rebuild the layout even if nothing changed")
    ap.add_argument("--record-v1", action="store_true",
                    help="netcap: first write docs/reports/netcap_v1.json from the current layout")
    ap.add_argument("--allow-dirty", action="store_true",
                    help="netcap --record-v1: allow uncommitted changes under layout/")
    ap.add_argument("--strict", action="store_true", help="netcap: exit 1 while a target is missed")
    args = ap.parse_args(argv)
    return guarded(lambda: {"layout": cmd_layout, "drc": cmd_drc, "lvs": cmd_lvs, "pex": cmd_pex,
                            "all": cmd_all, "netcap": cmd_netcap}[args.step](args))


if __name__ == "__main__":
    sys.exit(main())
