"""Planted faults that the real checks must catch (issue 5).

Each fault is planted in a scratch copy under build/faults/ (a copy of xschem/, of a bench template or
of the generated GDS), never in the sources. The check that must catch it is the project's own check
(the spec table's evaluation of a measured figure, the kit's DRC, the kit's LVS), run twice in the same
call: on the clean design, where it must pass, and on the planted one, where it must fail. A check that
failed both would catch everything and prove nothing, so a fault counts as caught only when the clean
run passes and the planted run fails.
"""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import block, check, measure, spec
from .benches import flipflop
from .characterize import FORMS, MC_SEED
from .corners import corner
from .errors import LolatchError
from .paths import XSCHEM, build_dir
from .template import TEMPLATES

MC_SAMPLES = FORMS["short"].mc_samples     # the CI Monte Carlo (B5): the same seeded samples (MC_SEED) in the
                                           # clean and the planted run



@dataclass
class Outcome:
    passed: bool          # the check's verdict: True = the design passes this check
    observed: str         # what the check measured, in words


@dataclass
class Fault:
    name: str
    check: str
    expected: str
    run: Callable[[bool, Path], Outcome]     # (planted, scratch folder) -> verdict of the real check


def _scratch(name: str) -> Path:
    d = build_dir() / "faults" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _row_verdict(figures: dict[str, object], corner_name: str) -> tuple[bool, str]:
    """Evaluate measured figures ({'who.name': value}) against their spec rows, as `make check` does."""
    res: dict = {corner_name: {}}
    for fig, v in figures.items():
        who, name = fig.split(".", 1)
        res[corner_name].setdefault(who, {"figures": {}})["figures"][name] = v
    rows = [r for r in spec.load() if any(l.figure in figures for l in r.limits)]
    lines = [ln for ln in check.evaluate(rows, res, [corner_name]) if ln.figure in figures and ln.corner == corner_name]
    if not lines:
        raise LolatchError(f"no spec row checks {', '.join(figures)} at {corner_name}")
    text = "; ".join(f"{ln.id} {ln.figure} {ln.measured} ({ln.limit}) {ln.status}" + (f": {ln.note}" if ln.note else "")
                     for ln in lines)
    return not check.failed(lines), text


def _copy_xschem(dest: Path) -> Path:
    x = dest / "xschem"
    shutil.copytree(XSCHEM, x)
    return x


def set_instance_param(sch: Path, inst: str, param: str, value: str) -> None:
    """Set one parameter on one instance of a schematic (the planted size)."""
    text = sch.read_text()
    m = re.search(r"\{name=" + re.escape(inst) + r"\b([^}]*)\}", text)
    if not m:
        raise LolatchError(f"no instance {inst} in {sch.name}")
    attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
    attrs[param] = value
    new = "{name=" + inst + " " + " ".join(f"{k}={v}" for k, v in attrs.items()) + "}"
    sch.write_text(text[:m.start()] + new + text[m.end():])


# ----------------------------------------------------------------------------- the simulation faults
def shifter_pulldown(inst: str = "xlsd", width: str = "0.15u", jobs: int = 2) -> Fault:
    """Fault 1: the data shifter's (xlsd) pull-downs (wna: the pass device of a, wnb: the pull-down of b)
    cut to the minimum W: the seeded Monte Carlo at VDDL 0.7 V (B5) must report failures. (In issue 21,
    while block v1 failed B5 under the brief's B3 limit, this fault was judged by B2's setup instead.)"""
    def run(planted: bool, scratch: Path) -> Outcome:
        x = XSCHEM
        if planted:
            x = _copy_xschem(scratch)
            for p in ("wna", "wnb"):
                set_instance_param(x / "lolatch.sch", inst, p, width)
        s = block.mc_run(corner("slow"), MC_SAMPLES, MC_SEED, jobs, scratch / ("mc-planted" if planted else "mc-clean"),
                         nbits=24, log=lambda *_: None, xschem_dir=x)
        ok, text = _row_verdict({"mc.failures": s["failures"], "mc.sigma_margin": s["sigma_margin"]}, "slow")
        return Outcome(ok, f"{s['failures']} of {s['samples']} fail; {text}")
    return Fault(f"shifter pull-down {inst}.wna/wnb = {width}", "B5 Monte Carlo, 30 seeded samples, VDDL 0.7 V slow",
                 "failures > 0", run)


def dffb_clocked_device(param: str = "c2s_wpc", width: str = "0.15u", corner_name: str = "typical") -> Fault:
    """Fault 2: a clocked transistor of DFFB (the slave's clocked pmos) cut to the minimum W: the
    divide-by-two f_max must drop below its FF4 limit."""
    def run(planted: bool, scratch: Path) -> Outcome:
        ff = flipflop("dffb")
        if planted:
            ff = ff.with_overrides(**{param: width})
        f = measure.f_max_hz(ff, corner(corner_name))["f_max_hz"]
        ok, text = _row_verdict({"dffb.f_max_hz": f}, corner_name)
        return Outcome(ok, text)
    return Fault(f"DFFB clocked device {param} = {width}", f"FF4 divide-by-two f_max at {corner_name}",
                 "below the FF4 limit", run)


def failed_measurement(figure: str = "shifter.data_delay_vddl07_s", corner_name: str = "slow") -> Fault:
    """Fault 8: a `.meas` that cannot trigger (its target edge count raised past the simulated edges)
    in a copy of the bench template: the row must fail on the sentinel value, not vanish."""
    d = block.DIRECT[figure]

    def run(planted: bool, scratch: Path) -> Outcome:
        tdir = TEMPLATES
        if planted:
            tdir = scratch / "templates"
            shutil.copytree(TEMPLATES, tdir)
            p = tdir / f"{d.template}.sch"
            text = p.read_text()
            new, n = re.subn(r"(meas tran d_r trig .*? targ .*? )fall=4", r"\1fall=400", text, count=1)
            if n != 1:
                raise LolatchError(f"{p.name}: no `meas tran d_r` to break (the bench changed: update the fault)")
            p.write_text(new)
        values = [block.template.run(d.template, cond, block.VARIABLES[d.template], templates=tdir)[d.variable]
                  for cond in d.runs(corner(corner_name))]
        ok, text = _row_verdict({figure: block.reduce_direct(d, values)}, corner_name)
        return Outcome(ok, text)
    return Fault("failed .meas (d_r cannot trigger)", f"LS2 {figure} at {corner_name}", "row fails", run)


# ----------------------------------------------------------------------------- the layout faults
PLANT_GDS = Path(__file__).with_name("data") / "plant_gds.py"


def plant_gds(gds: Path, top: str, out: Path, mode: str, **args: str) -> str:
    """Plant a fault in a copy of the GDS with KLayout (see data/plant_gds.py); returns what was done."""
    import subprocess

    from .signoff.layout import klayout_env
    from .tools import require
    cmd = [require("klayout"), "-zz", "-r", str(PLANT_GDS), "-rd", f"gds={gds}", "-rd", f"cell={top}",
           "-rd", f"out={out}", "-rd", f"mode={mode}"]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    r = subprocess.run(cmd, capture_output=True, text=True, env=klayout_env(), timeout=600)
    said = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.startswith(("planted:", "error:"))]
    if not said or said[-1].startswith("error:") or not out.is_file():
        raise LolatchError(f"could not plant the {mode} fault: {said[-1] if said else (r.stdout + r.stderr)[-300:]}")
    return said[-1][len("planted: "):]


def _layout_fault(name: str, check: str, expected: str, mode: str, **args: str) -> Fault:
    from . import signoff

    def run(planted: bool, scratch: Path) -> Outcome:
        top = signoff.BLOCK
        gds = signoff.build_layout(top)
        what = ""
        if planted:
            out = scratch / f"{top}-{mode}.gds"
            what = plant_gds(gds, top, out, mode, **args) + "; "
            gds = out
        tag = "planted" if planted else "clean"
        if check == "DRC":
            r = signoff.run_drc(gds, top, scratch / f"drc-{tag}")
            rules = ", ".join(f"{k} x{v}" for k, v in sorted(r["by_rule"].items())) or "none"
            return Outcome(r["count"] == 0, f"{what}DRC {r['count']} errors ({rules})")
        r = signoff.run_lvs(gds, top, signoff.cdl_path(top), scratch / f"lvs-{tag}")
        why = [*r.get("port_mismatch", []), *[str(x) for x in r.get("property_errors", [])]]
        verdict = "match" if r["match"] else "no match" + (f": {'; '.join(why)[:160]}" if why else "")
        return Outcome(r["match"], f"{what}LVS {verdict}")
    return Fault(name, f"{check} of the block (kit deck)", expected, run)


def clock_net_open(net: str = "clk") -> Fault:
    """Fault 3: a gap cut in the clk wire of the generated GDS: LVS must fail."""
    return _layout_fault(f"opened net {net} in the layout", "LVS", "no match", "open", net=net)


def spacing_cut() -> Fault:
    """Fault 4: a Metal1 shape moved to 0.10 um from another net's (rule M1.b: 0.18 um): DRC must report it."""
    return _layout_fault("Metal1 spacing cut to 0.10 um", "DRC", "errors > 0 (M1.b)", "space")


def device_width() -> Fault:
    """Fault 5: one transistor's W cut by 0.1 um in the GDS, the schematic unchanged: LVS fails on the size."""
    return _layout_fault("device W changed in the layout", "LVS", "no match (size)", "width")


def nets_shorted() -> Fault:
    """Fault 6: a Metal1 patch between two nets: LVS fails."""
    return _layout_fault("two nets shorted by a Metal1 patch", "LVS", "no match", "short")


def pins_swapped(a: str = "d_l", b: str = "clk_l") -> Fault:
    """Fault 7: the pin labels of two non-symmetric nets swapped: LVS fails on the port names."""
    return _layout_fault(f"pin labels {a} and {b} swapped", "LVS", "no match (ports)", "swap", a=a, b=b)


def all_faults(jobs: int = 2) -> list[Fault]:
    """The eight faults of issue 5, in its order."""
    return [shifter_pulldown(jobs=jobs), dffb_clocked_device(), clock_net_open(), spacing_cut(), device_width(),
            nets_shorted(), pins_swapped(), failed_measurement()]


# ----------------------------------------------------------------------------- the harness
def run_all(faults: list[Fault], log=print) -> list[dict]:
    """Each fault: the check on the clean design (must pass), then on the planted one (must fail)."""
    rows = []
    for i, f in enumerate(faults, 1):
        scratch = _scratch(f"{i:02d}")
        t0 = time.time()
        try:
            clean = f.run(False, scratch)
            planted = f.run(True, scratch)
            caught = clean.passed and not planted.passed
            row = {"fault": f.name, "check": f.check, "expected": f.expected, "clean": clean.observed,
                   "planted": planted.observed, "clean_passes": clean.passed, "caught": caught}
        except LolatchError as e:
            row = {"fault": f.name, "check": f.check, "expected": f.expected, "clean": "-",
                   "planted": f"error: {e}", "clean_passes": False, "caught": False}
        row["runtime_s"] = time.time() - t0
        rows.append(row)
        log(f"  {i}. {f.name}: {'caught' if row['caught'] else 'NOT CAUGHT'} ({row['runtime_s']:.0f} s)")
    return rows


def render(rows: list[dict]) -> str:
    out = []
    for i, r in enumerate(rows, 1):
        out.append(f"{i}. {r['fault']}\n   check:    {r['check']}\n   expected: {r['expected']}\n"
                   f"   clean:    {'pass' if r['clean_passes'] else 'FAIL'}: {r['clean']}\n"
                   f"   planted:  {r['planted']}\n   caught:   {'yes' if r['caught'] else 'NO'} "
                   f"({r['runtime_s']:.0f} s)")
    n = sum(r["caught"] for r in rows)
    out.append(f"\n{n} of {len(rows)} faults caught")
    return "\n".join(out)
