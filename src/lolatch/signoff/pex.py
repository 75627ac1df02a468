"""Parasitic extraction (R and C) with Magic, written as a drop-in for the schematic subcircuit.

Magic flattens the kit's PCells, extracts devices and coupling/ground capacitance, then `extresist`
splits every net into a resistor network. The result is rewritten so it can replace the schematic's
`.subckt`: same name, the schematic's port order, every device an `X... sg13_lv_nmos|pmos` instance with
w, l, ng and `pre_layout=0` (the model's estimated layout fringe would otherwise count twice).

Two Magic pitfalls are handled here (both measured on this block):
- `extresist` gives each resistor sub-node a ground capacitance that already includes the net's
  coupling capacitance, and `ext2spice` then writes the coupling capacitors too: coupling counted
  twice. Magic therefore writes a C-only netlist from the same extraction as well, and each net's
  sub-node ground caps are scaled to sum to its ground cap there (coupling kept once; a net whose
  capacitance is all coupling keeps no ground cap). The total capacitance must then equal the C-only
  total, nothing dropped and nothing counted twice; `dropin` checks it.
- Magic is the pessimistic extractor here: on lolatch_dffa it finds 5.5 fF of wiring capacitance where
  klayout-pex (2.5D) finds 4.2 fF (its couplings are 1.5 to 2 times klayout-pex's), so a row that holds
  on Magic's netlist holds with margin.
- Magic's R+C netlist (`ext2spice extresist on`) drops every capacitor of a net that has no name
  (Magic calls it a_<x>_<y>#): measured on the block with its internal labels removed, 14.5 of its
  16.0 fF of coupling vanished (the C-only netlist keeps them all). So every net must carry a name,
  and `dropin` fails, naming the nets, when a coupling of the C-only netlist is missing from the R+C
  one. The benches also probe internal nets of the extracted block by name (x1.clk, x1.clkb, x1.db).
- The names must not be pins: a label on a pin/text layer (Metal1.text 8/25, Metal2.text 10/25) is a
  port of the cell for the kit's KLayout LVS deck, which reads labels only there, and LVS fails on a
  layout pin that is not a schematic port. Internal nets are therefore named by a text on the metal's
  drawing layer, NET_LABEL_LAYERS (Metal1 8/0, Metal2 10/0, ...): Magic's GDS reader for this kit
  attaches such a text to the metal under it as a plain label (cifinput `labels MET1`, `labels MET2`),
  and the LVS deck reads only polygons there. Checked on the block: the same 28.31 fF in total and on
  every one of its 26 nets, to 0.0001 fF, as with the labels on 8/25 / 10/25, and 6 layout pins instead
  of 26. A text on the generic TEXT layer 63/0 does not work: Magic reads it onto its comment layer, not
  onto the metal (the net stays unnamed), and the LVS deck reads 63/0 texts for its device markers.

RC corners: every extraction names its style (`extract style ngspice(hrhc)` before `extract all`; the
styles are lolatch.corners.RC_STYLES, the pairs with the device corners spec.rc_pairs). Magic does not stop
on a style it does not know: it says so and extracts with the one it had. So the style is checked against
the kit's tech file before the run (kit_rc_styles) and against what Magic reports after it (style_problem).
"""
from __future__ import annotations

import re
import subprocess
import time
from pathlib import Path

from ..corners import NOMINAL_RC
from ..errors import LolatchError
from ..tools import kit_root, require

# Magic reads the GDS (the kit's PCells flattened, so it recognises their devices) and extracts `top`
# with the RC style `style` (the bare `extract style` after it prints the style Magic took: style_problem);
# the parasitic and the LVS extraction (netgen.py) both start so
MAGIC_EXTRACT = """\
gds flatglob *nmos*
gds flatglob *pmos*
gds flatten true
gds read {gds}
load {top}
select top cell
extract path .
extract do local
extract style {style}
extract style
extract all
"""
_TCL = MAGIC_EXTRACT + """\
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {top}_conly.spice
ext2spice extresist on
ext2spice -o {top}_magic.spice
quit -noprompt
"""
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# where an internal net's name goes in the GDS: the text on the metal's drawing layer (Magic attaches it
# to the metal as a label, the kit's LVS deck ignores it); ports go on the .pin/.text layers (x/2, x/25)
NET_LABEL_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
                    "Metal5": (67, 0)}


def kit_rc_styles() -> tuple[str, ...]:
    """The extraction styles the kit's Magic tech declares (`style ngspice variants (),(lvs),...` in its
    extract section, included files read): ('ngspice()', 'ngspice(lvs)', 'ngspice(hrhc)', ...)."""
    folder = kit_root() / "libs.tech" / "magic"
    tech = folder / "ihp-sg13g2.tech"
    if not tech.is_file():
        raise LolatchError(f"no Magic tech file {tech}: the kit under $PDK_ROOT/ihp-sg13g2 is incomplete")
    lines: list[str] = []
    for ln in tech.read_text().splitlines():
        inc = re.fullmatch(r"\s*include\s+(\S+?)(\.tech)?\s*", ln)
        part = folder / f"{inc.group(1)}.tech" if inc else None
        lines += part.read_text().splitlines() if part and part.is_file() else [ln]
    out, inside = [], False
    for ln in lines:
        if ln.split("#")[0].strip() in ("extract", "end"):
            inside = ln.strip() == "extract"
        m = re.fullmatch(r"\s*style\s+(\S+)\s+variants\s+(\S+)\s*", ln) if inside else None
        if m:
            out += [m.group(1) + v for v in m.group(2).split(",")]
    return tuple(out)


def style_problem(log: str, style: str) -> str | None:
    """What is wrong with the RC style of a Magic run (its log; the script asks `extract style` after
    setting it), or None when Magic extracted with `style`."""
    if "is not one of the extraction styles Magic knows" in log:
        known = re.search(r"The extraction styles are: (.*?)\.?$", log, re.M)
        return f"Magic does not know the RC style {style}" + (f" (it knows {known.group(1)})" if known else "")
    said = re.findall(r'The current style is "([^"]*)"', log)
    if not said or said[-1] != style:
        return f"Magic extracted with {said[-1] if said else 'an unreported style'}, not {style}"
    return None


def run_magic(gds: Path, top: str, run_dir: Path, style: str = NOMINAL_RC) -> tuple[Path, Path]:
    """Magic extraction of `top` with the RC style `style`: (the R+C netlist, the C-only netlist) as Magic
    writes them."""
    from .kit import fresh_run
    known = kit_rc_styles()
    if style not in known:
        raise LolatchError(f"the kit's Magic tech has no extraction style {style}: use one of {', '.join(known)}")
    gds = Path(gds)
    fresh_run([gds], run_dir)
    rc = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    (run_dir / "extract.tcl").write_text(_TCL.format(gds=gds.resolve(), top=top, style=style))
    import os
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([require("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=run_dir, capture_output=True, text=True, env=env, timeout=900)
    log = run_dir / "magic.log"
    log.write_text(r.stdout + r.stderr)
    out, conly = run_dir / f"{top}_magic.spice", run_dir / f"{top}_conly.spice"
    if r.returncode != 0 or not out.is_file() or not conly.is_file():
        raise LolatchError(f"Magic extraction of {top} failed (exit {r.returncode}, see {log})")
    bad = style_problem(r.stdout + r.stderr, style)
    if bad:
        raise LolatchError(f"Magic extraction of {top}: {bad} (see {log}): use one of {', '.join(known)}")
    return out, conly


_SUB = re.compile(r"\.[tn]\d+$")


def _net(node: str) -> str:
    """The net of a resistor sub-node (clk.t3 -> clk); Magic's '#' of unnamed nodes dropped."""
    return _SUB.sub("", node).rstrip("#")


def _caps(text: str) -> list[tuple[str, str, float]]:
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "Cc" and len(t) >= 4:
            out.append((t[1], t[2], _num(t[3])))
    return out


def _unnamed(net: str) -> bool:
    return net.endswith("#")


def lost_coupling(rc: str, conly: str, gnd: str = "vss") -> dict[tuple[str, str], float]:
    """Coupling capacitance (F) per pair of nets that Magic's C-only netlist has and its R+C netlist
    lacks (more than 0.1 % short, or absent). Pairs with an unnamed net (a_<x>_<y>#) are those Magic's
    R+C output drops; they keep their '#' here so the message can name them."""
    def pairs(text: str) -> dict[tuple[str, str], float]:
        out: dict[tuple[str, str], float] = {}
        for a, b, v in _caps(text):
            na, nb = _net(a), _net(b)
            if gnd in (na, nb) or na == nb:
                continue
            k = tuple(sorted((na, nb)))
            out[k] = out.get(k, 0.0) + v
        return out

    def named(text: str) -> dict[str, str]:
        # the '#' of an unnamed net survives only in the C-only netlist: keep it for the message
        return {_net(t): t for ln in text.splitlines() for t in ln.split()[1:3]
                if ln[:1] in "Cc" and _unnamed(t)}

    want, got = pairs(conly), pairs(rc)
    tag = named(conly)
    lost = {}
    for k, v in want.items():
        if v > 0 and got.get(k, 0.0) < v * 0.999 - 1e-21:
            lost[(tag.get(k[0], k[0]), tag.get(k[1], k[1]))] = v - got.get(k, 0.0)
    return lost


def ground_scale(rc: str, conly: str, gnd: str = "vss") -> tuple[dict[str, float], str]:
    """Per net, the factor that brings the R+C netlist's sub-node ground caps (to `gnd`, the substrate
    net) to the net's ground cap in the C-only netlist (see the module docstring)."""
    def to_ground(text: str) -> dict[str, float]:
        out: dict[str, float] = {}
        for a, b, v in _caps(text):
            na, nb = _net(a), _net(b)
            if (na == gnd) != (nb == gnd):
                n = nb if na == gnd else na
                out[n] = out.get(n, 0.0) + v
        return out

    true, got = to_ground(conly), to_ground(rc)
    scale = {}
    for n, g in got.items():
        # a net with no ground cap in the C-only netlist (all its capacitance is coupling) keeps none
        scale[n] = true.get(n, 0.0) / g if g > 0 else 1.0
    return scale, gnd


def dropin(raw: str, top: str, ports: list[str], conly: str | None = None,
           ground: str = "vss") -> tuple[str, dict]:
    """Magic's netlist rewritten as a drop-in subckt; also a summary (devices, R, C, total W by model).
    With `conly` (Magic's C-only netlist of the same extraction) the ground caps are corrected and the
    total capacitance is checked against it."""
    lines = raw.splitlines()
    joined: list[str] = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    scale, gnd = ground_scale(raw, conly, ground) if conly is not None else ({}, "")
    out = [f"* {top}: extracted with Magic (R and C, extresist), rewritten by lolatch.signoff.pex",
           "* devices carry pre_layout=0: the parasitics are in this netlist"]
    summary = {"devices": 0, "resistors": 0, "capacitors": 0, "w_um": {m: 0.0 for m in MODELS},
               "c_total_f": 0.0}
    inside = False
    for ln in joined:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            toks = s.split()
            if toks[1].lower() != top.lower():
                continue
            got = [t for t in toks[2:] if "=" not in t]
            if sorted(p.lower() for p in got) != sorted(p.lower() for p in ports):
                raise LolatchError(f"extracted {top} has ports {got}, the schematic {ports}: a pin label is "
                                   f"missing or extra in the layout")
            out.append(f".subckt {top} {' '.join(ports)}")
            inside = True
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            out.append(".ends")
            inside = False
            continue
        if not s or s.startswith("*"):
            continue
        c0 = s[0].upper()
        if c0 == "X":
            toks = s.split()
            model = next((t for t in toks[1:] if t.lower() in MODELS), None)
            if model is None or len(toks) < 6 or toks[5].lower() != model.lower():
                raise LolatchError(f"extracted {top}: unexpected device {s[:80]} (only sg13_lv_nmos/pmos)")
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in toks[6:] if "=" in t)}
            params.setdefault("ng", "1")
            params["pre_layout"] = "0"
            summary["devices"] += 1
            summary["w_um"][model.lower()] += _num(params["w"]) * 1e6 * float(params.get("m", 1))
            out.append(" ".join(toks[:6] + [f"{k}={v}" for k, v in params.items()]))
        elif c0 == "R":
            summary["resistors"] += 1
            out.append(s)
        elif c0 == "C":
            toks = s.split()
            v = _num(toks[3])
            na, nb = _net(toks[1]), _net(toks[2])
            if gnd and (na == gnd) != (nb == gnd):
                v *= scale.get(nb if na == gnd else na, 1.0)
                toks[3] = f"{v * 1e15:.6g}f"
            summary["capacitors"] += 1
            summary["c_total_f"] += v
            out.append(" ".join(toks))
        else:
            raise LolatchError(f"extracted {top}: unexpected element {s[:80]}")
    if not summary["devices"]:
        raise LolatchError(f"Magic's netlist has no subckt {top} with devices")
    out.append("")
    summary["w_um"] = {k: round(v, 4) for k, v in summary["w_um"].items()}
    if conly is not None:
        lost = lost_coupling(raw, conly, ground)
        if lost:
            nets = sorted({n for k in lost for n in k if _unnamed(n)})
            total = sum(lost.values())
            worst = ", ".join(f"{a}-{b} {v * 1e15:.3f} fF" for (a, b), v in
                              sorted(lost.items(), key=lambda kv: -kv[1])[:4])
            why = (f"{len(nets)} nets without a name ({', '.join(nets[:6])}{' ...' if len(nets) > 6 else ''}): "
                   f"name every net with a text on its metal's drawing layer "
                   f"({', '.join(f'{k} {l}/{d}' for k, (l, d) in list(NET_LABEL_LAYERS.items())[:2])})"
                   if nets else "Magic's R+C output lost it")
            raise LolatchError(f"extracted {top}: {total * 1e15:.2f} fF of coupling in the C-only netlist is "
                               f"missing from the R+C netlist ({worst}); {why}")
        c_total = sum(v for _, _, v in _caps(conly))
        summary["c_only_total_f"] = c_total
        if abs(summary["c_total_f"] - c_total) > 0.02 * c_total + 1e-17:
            raise LolatchError(f"extracted {top}: R+C netlist has {summary['c_total_f'] * 1e15:.2f} fF, the "
                               f"C-only one {c_total * 1e15:.2f} fF: the ground-cap correction failed")
    return "\n".join(out), summary


_SFX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", v.strip(), re.I)
    if not m:
        raise LolatchError(f"not a number in the extracted netlist: {v}")
    return float(m.group(1)) * _SFX[m.group(2).lower()]


def extract(gds: Path, top: str, ports: list[str], run_dir: Path, out: Path, ground: str = "vss",
            style: str = NOMINAL_RC) -> dict:
    """Extract `top` with the RC style `style` into `out` (a drop-in .spice); {'path', 'runtime_s',
    'rc_style', summary...}. `ground` is the net the substrate is tied to (the nmos body net)."""
    t0 = time.monotonic()
    raw, conly = run_magic(gds, top, run_dir, style)
    text, summary = dropin(raw.read_text(), top, ports, conly.read_text(), ground)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    summary.update({"path": str(out), "rc_style": style, "runtime_s": round(time.monotonic() - t0, 2)})
    return summary


def smoke(netlist: Path, top: str = "lolatch", vddl_v: float = 0.9, corner: str = "mos_tt") -> dict:
    """Simulate the block from `netlist` in ngspice (kit models, .spiceinit beside the deck): clk_l
    rising at 1, 3, 5 ns with d_l = 0, 1, 0 captured. {'q_v': [...], 'ok', 'clk_to_q_s'}."""
    import numpy as np

    from ..ngspice import run
    if top != "lolatch":
        raise LolatchError("the smoke test drives the block's pins only (d_l clk_l q vddl vdd vss)")
    deck = "\n".join([
        f"* lolatch smoke test of {netlist.name}",
        f".lib cornerMOSlv.lib {corner}",
        f".include {Path(netlist).resolve()}",
        "vvdd vdd 0 1.2", f"vvddl vddl 0 {vddl_v:g}", "vvss vss 0 0",
        f"vclk clk_l 0 pulse(0 {vddl_v:g} 1n 20p 20p 0.98n 2n)",
        f"vd d_l 0 pwl(0 0 2.4n 0 2.42n {vddl_v:g} 4.4n {vddl_v:g} 4.42n 0)",
        "x1 d_l clk_l q vddl vdd vss lolatch",
        "cq q 0 2f",
    ])
    w = run(deck, "tran 2p 7n", ["q", "clk_l"], tag="pex-smoke")
    t, q, clk = w.t, w["q"], w["clk_l"]
    samples = [float(np.interp(ts, t, q)) for ts in (2.8e-9, 4.8e-9, 6.8e-9)]
    expect = [0.0, 1.2, 0.0]
    ok = all(abs(s - e) < 0.12 for s, e in zip(samples, expect))
    # clk_l (rising, second edge at 3 ns) to q crossing 0.6 V upward after it
    i0 = np.searchsorted(t, 3.0e-9 - 0.1e-9)
    tc = t[i0:][np.argmax(clk[i0:] >= vddl_v / 2)]
    j = np.nonzero((t > tc) & (q >= 0.6))[0]
    tcq = float(t[j[0]] - tc) if len(j) else float("nan")
    return {"q_v": [round(s, 3) for s in samples], "ok": bool(ok), "clk_to_q_s": tcq}
