"""netgen: the second LVS engine, on Magic's extraction of the same GDS (issue 12).

The kit's KLayout deck (`kit.run_lvs`) extracts and compares in one tool; here two other tools do it:

1. Magic extracts the cell in LVS form (devices and connectivity, no parasitics): `extract all;
   ext2spice lvs; ext2spice` with the kit's magicrc, from the GDS `signoff.build_layout()` writes (the
   same PCell flattening as the R+C extraction in pex.py). Devices come out as `X... d g s b
   sg13_lv_nmos|pmos w= l= ...`, ports from the pin labels only.
2. The schematic side is the flat CDL the KLayout LVS compares (`signoff.cdl_path(cell)`), rewritten
   for netgen: its `M` devices become `X` instances of the same model, like Magic's. netgen reads an `M`
   line as a built-in transistor (pins drain/gate/source/bulk) and Magic's `X` line as a black box with
   pins 1..4; the kit's setup file (libs.tech/netgen/ihp-sg13g2_setup.tcl) permutes pins 1 and 3 (source
   and drain), merges parallel devices (w added, l critical), compares w and l to 1 % and ignores ng,
   as, ad, ... - all in terms of the X form. Compared as M against X, every device mismatches (seen).
3. `netgen -batch lvs "layout.spice cell" "schematic.spice cell" setup.tcl netgen.out -json`. netgen
   exits 0 whatever the result, so the verdict is read from the report's `Final result:` section:
   "Circuits match uniquely." is a match; "Netlists do not match.", "Top level cell failed pin
   matching.", "... with port errors", property errors, a match only up to symmetries are not. No
   verdict at all is an error naming the log. The ports are compared as well: Magic's `.subckt` pins
   against the schematic's ports (by name, both ways), and netgen's pin table for the top cell (a row
   marked `**Mismatch**`: a swapped pin pair).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from pathlib import Path

from ..corners import NOMINAL_RC
from ..errors import LolatchError
from ..tools import kit_root, require
from .pex import MAGIC_EXTRACT

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

_TCL = MAGIC_EXTRACT + """\
ext2spice lvs
ext2spice -o {top}_layout.spice
quit -noprompt
"""

MATCH = "Circuits match uniquely."


def setup_file() -> Path:
    p = kit_root() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    if not p.is_file():
        raise LolatchError(f"no netgen setup file {p}: the kit under $PDK_ROOT/ihp-sg13g2 is incomplete")
    return p


def _logical(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def subckt_ports(text: str, top: str) -> list[str]:
    """The pins of `.subckt top` in a SPICE netlist (in the netlist's order)."""
    for ln in _logical(text):
        t = ln.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == top.lower():
            return [p for p in t[2:] if "=" not in p]
    raise LolatchError(f"the netlist has no .subckt {top}")


def schematic_netlist(cdl_text: str) -> str:
    """The flat CDL rewritten for netgen with the kit's setup: each `M<name> d g s b model w= l= ...`
    becomes `XM<name> d g s b model w= l= ...` (Magic's form); only sg13_lv_nmos/pmos are accepted."""
    out = ["* schematic side for netgen: the flat CDL's M devices as X instances (lolatch.signoff.netgen)"]
    for ln in _logical(cdl_text):
        t = ln.split()
        if t[0][0] in "Mm":
            pos = [x for x in t if "=" not in x]
            par = [x for x in t if "=" in x]
            if len(pos) != 6 or pos[5].lower() not in MODELS:
                raise LolatchError(f"CDL device {ln[:80]!r}: expected M<name> d g s b sg13_lv_nmos|pmos")
            kv = {k.lower(): v for k, v in (x.split("=", 1) for x in par)}
            if kv.get("m", "1") not in ("1", "1.0"):
                raise LolatchError(f"CDL device {pos[0]}: m={kv['m']}; the layout expects m=1")
            kv.pop("m", None)
            out.append(" ".join(["X" + pos[0], *pos[1:5], pos[5].lower(),
                                 *(f"{k}={v}" for k, v in kv.items())]))
        elif t[0][0] in "Xx" or t[0].startswith("."):
            out.append(ln)
        else:
            raise LolatchError(f"CDL line {ln[:80]!r}: only M and X elements are expected")
    out.append("")
    return "\n".join(out)


def run_magic(gds: Path, top: str, run_dir: Path) -> Path:
    """Magic's LVS extraction of `top` (no parasitics) in `run_dir`: the netlist path."""
    (run_dir / "extract_lvs.tcl").write_text(_TCL.format(gds=Path(gds).resolve(), top=top, style=NOMINAL_RC))
    rc = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([require("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "extract_lvs.tcl"],
                       cwd=run_dir, capture_output=True, text=True, env=env, timeout=900)
    log = run_dir / "magic.log"
    log.write_text(r.stdout + r.stderr)
    out = run_dir / f"{top}_layout.spice"
    if r.returncode != 0 or not out.is_file():
        raise LolatchError(f"Magic's LVS extraction of {top} failed (exit {r.returncode}, see {log})")
    return out


_FINAL = re.compile(r"^Final result:\s*(.*)$")
_COUNT = re.compile(r"Circuit 1 contains (\d+) (devices|nets),\s*Circuit 2 contains (\d+) (?:devices|nets)")


def parse_report(text: str, log: Path | str) -> dict:
    """netgen's comparison report read back: {'match', 'verdict', 'devices', 'nets', 'pin_mismatch',
    'reason'}. `devices` and `nets` are (layout, schematic) = (circuit 1, circuit 2) of the last cell
    compared (the top cell). A report with neither verdict ("Circuits match uniquely." /
    "Netlists do not match." or another 'Final result:') raises, naming `log`."""
    lines = text.splitlines()
    final_at = [i for i, ln in enumerate(lines) if _FINAL.match(ln.strip())]
    verdict: list[str] = []
    if final_at:
        first = _FINAL.match(lines[final_at[-1]].strip()).group(1).strip()
        verdict = [s for s in [first, *(ln.strip() for ln in lines[final_at[-1] + 1:])] if s and s != "."]
    body = lines[:final_at[-1]] if final_at else lines
    says_nomatch = any(ln.strip() == "Netlists do not match." for ln in body)
    if not verdict and not says_nomatch:
        raise LolatchError(f"netgen gave no verdict (neither '{MATCH}' nor 'Netlists do not match.'): "
                           f"see {log}")
    counts: dict[str, tuple[int, int]] = {}
    for ln in body:
        m = _COUNT.search(ln)
        if m:
            counts[m.group(2)] = (int(m.group(1)), int(m.group(3)))
    pin_bad = _pin_mismatch(body)
    unique = bool(verdict) and verdict[0] == MATCH
    # after the verdict netgen may add "Property errors were found." or "The following subcells failed ..."
    bad_extra = [v for v in verdict[1:] if any(w in v.lower() for w in ("property", "fail", "not match"))]
    match = unique and not bad_extra and not pin_bad
    reason: list[str] = []
    if not match:
        reason += [v for v in verdict if v != MATCH][:2] or ["Netlists do not match."]
        reason += pin_bad[:4]
        reason += [ln for ln in _mismatch_lines(body) if ln not in reason][:6]
    return {"match": match, "verdict": " ".join(verdict) or "Netlists do not match.",
            "devices": counts.get("devices"), "nets": counts.get("nets"), "pin_mismatch": pin_bad,
            "reason": reason}


def _pin_mismatch(body: list[str]) -> list[str]:
    """The rows of the last 'Subcircuit pins:' table (the top cell's) that netgen marks **Mismatch** or
    that have no matching pin: 'layout X | schematic Y'."""
    starts = [i for i, ln in enumerate(body) if ln.strip() == "Subcircuit pins:"]
    if not starts:
        return []
    out, seps = [], 0
    for ln in body[starts[-1] + 1:]:
        s = ln.strip()
        if s and set(s) <= set("-|"):
            seps += 1
            if seps == 2:          # the table's closing rule
                break
            continue
        if seps == 1 and ("**Mismatch**" in s or "(no matching pin)" in s):
            a, _, b = s.partition("|")
            out.append(f"layout {a.strip()} | schematic {b.strip()}")
    return out


def _mismatch_lines(body: list[str]) -> list[str]:
    """The first lines of netgen's NET / DEVICE mismatch fragments and property errors, compacted."""
    out: list[str] = []
    take = False
    col = -1                        # where the two columns meet: the table's 'Circuit 1: ..|Circuit 2:' head
    for ln in body:
        s = ln.strip()
        if s.startswith("Circuit 1:") and "|Circuit 2:" in ln:
            col = ln.index("|Circuit 2:")
            continue
        low = s.lower()
        if s.startswith(("NET mismatches", "DEVICE mismatches")) or ("property" in low and "error" in low):
            take = True
            out.append(s)
            continue
        if take:
            if s.startswith(("Netlists do not match", "Netlists match", "Subcircuit pins", "Final result")):
                take = False
                continue
            if not s or set(s) <= set("-|") or s.startswith("Circuit 1:"):
                continue
            if 0 <= col < len(ln) and ln[col] == "|":
                a, b = ln[:col].strip(), ln[col + 1:].strip()
                out.append(f"{a or '-'} | {b or '-'}")
            else:
                out.append(s)
    return out


def _json_top(path: Path) -> dict | None:
    """The last cell of netgen's JSON (the top cell): devices/nets/pins per circuit, or None."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    tops = [d for d in data if isinstance(d, dict) and "name" in d] if isinstance(data, list) else []
    return tops[-1] if tops else None


def run_lvs(gds: Path, top: str, cdl: Path, run_dir: Path, ports: list[str] | None = None) -> dict:
    """Magic's extraction of `top` against the flat CDL, compared by netgen with the kit's setup:
    {'match', 'devices': (layout, schematic), 'nets': (layout, schematic), 'runtime_s', 'report',
    'reason': [first mismatch lines], 'verdict', 'pin_mismatch', 'port_mismatch', 'layout_instances',
    'layout_netlist', 'schematic_netlist'}. `devices` counts netgen's devices after merging parallel
    ones (the block: Magic's 47 fingers are the schematic's 40 devices); `layout_instances` Magic's.
    `match` needs netgen's unique match, no property error, no pin mismatch in netgen's table, and
    Magic's ports = the schematic's (`ports`, default: the CDL's .subckt line) by name."""
    from .kit import fresh_run
    gds, cdl = Path(gds), Path(cdl)
    fresh_run([gds, cdl], run_dir)
    netgen = require("netgen")
    t0 = time.monotonic()
    cdl_text = cdl.read_text()
    sch = run_dir / f"{top}_schematic.spice"
    sch.write_text(schematic_netlist(cdl_text))
    lay = run_magic(gds, top, run_dir)
    report = run_dir / "netgen.out"
    cmd = [netgen, "-batch", "lvs", f"{lay.name} {top}", f"{sch.name} {top}", str(setup_file()),
           report.name, "-json"]
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, env=env, timeout=900)
    dt = time.monotonic() - t0
    log = run_dir / "netgen.log"
    log.write_text(r.stdout + r.stderr)
    if not report.is_file():
        raise LolatchError(f"netgen wrote no report for {top} (exit {r.returncode}, see {log})")
    res = parse_report(report.read_text(errors="replace"), report)
    js = _json_top(report.with_suffix(".json"))
    if js:
        if "devices" in js:
            res["devices"] = tuple(sum(n for _, n in side) for side in js["devices"])
        if "nets" in js:
            res["nets"] = tuple(js["nets"])
    want = list(ports) if ports else subckt_ports(cdl_text, top)
    got = subckt_ports(lay.read_text(), top)
    missing = sorted({p.lower() for p in want} - {p.lower() for p in got})
    extra = sorted({p.lower() for p in got} - {p.lower() for p in want})
    port_bad = [f"schematic port {p} is not a layout pin" for p in missing] + \
               [f"layout pin {p} is not a schematic port" for p in extra]
    if port_bad:
        res["match"] = False
        res["reason"] = port_bad + res["reason"]
    res["layout_instances"] = sum(1 for ln in _logical(lay.read_text()) if ln[0] in "Xx")
    res.update({"runtime_s": round(dt, 2), "report": str(report), "layout_netlist": str(lay),
                "schematic_netlist": str(sch), "port_mismatch": port_bad})
    return res
