"""Consistency of the views: pin names, size and timing numbers from one source.

- pins: the symbol's names = the Verilog ports (with USE_POWER_PINS) = the Liberty pins and pg_pins
  = the LEF pins (names and order);
- size: Liberty area = LEF SIZE width x height (when the layout exists);
- timing: every Liberty table = the record's numbers (to the printed digits); the Verilog triplets = the
  same numbers recomputed from the Liberty files as written (to the printed ps);
- source: the record was made from the current netlist and bench (digests).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import liberty
from ..errors import LolatchError
from . import CELL, charlib, libview, verilog


def liberty_pins(text: str) -> tuple[list[str], list[str]]:
    return re.findall(r"^\s*pin \((\w+)\)", text, re.M), re.findall(r"^\s*pg_pin \((\w+)\)", text, re.M)


def verilog_ports(text: str) -> list[str]:
    m = re.search(rf"module {CELL} \((.*?)\);", text, re.S)
    if not m:
        return []
    body = re.sub(r"//[^\n]*", "", m.group(1))
    body = re.sub(r"`\w+[^\n]*", "", body)
    return re.findall(r"(?:input|output|inout)\s+wire\s+(\w+)", body)


def liberty_area(text: str) -> float | None:
    m = re.search(r"^\s*area : ([\d.eE+-]+);", text, re.M)
    return float(m.group(1)) if m else None


def timing_from_liberty(lib_files: list[Path], rec: dict) -> dict[str, tuple[float, float, float]]:
    """The Verilog triplets recomputed from the Liberty text (not from the record)."""
    ref: dict[str, dict[str, float]] = {"clk_to_q_rise": {}, "clk_to_q_fall": {}, "setup": {}, "hold": {}}
    for f in lib_files:
        key = f.stem
        s, l = verilog.REF_SLEW_S / 1e-9, verilog.REF_LOAD_F / 1e-12
        for name, tab in (("clk_to_q_rise", "cell_rise"), ("clk_to_q_fall", "cell_fall")):
            ref[name][key] = liberty.lookup(liberty.table(f, CELL, "q", "clk_l", "rising_edge", tab), s, l) * 1e-9
        for kind in ("setup", "hold"):
            ref[kind][key] = max(liberty.lookup(liberty.table(f, CELL, "d_l", "clk_l", f"{kind}_rising", t), s, s)
                                 for t in ("rise_constraint", "fall_constraint")) * 1e-9
    typ = [k for k, lib in rec["libs"].items() if lib["corner"] == "typical"]
    return {n: (min(v.values()), max(v[k] for k in typ), max(v.values())) for n, v in ref.items()}


def consistency(t, pins: dict[str, str], rec: dict, lef_expected: bool, check_source: bool = True) -> list[str]:
    """Problems found (empty: consistent). `t` is a build.Targets."""
    errs: list[str] = []
    names = list(pins)
    # source
    if check_source:
        now = charlib.source_digest()
        if rec.get("source") != now:
            errs.append(f"the characterisation was made from {rec.get('source')}, the block is now {now}: "
                        "run `make views`")
    # Liberty files: one per library of the record, tables = record
    lib_files = [t.lib_dir / f"{k}.lib" for k in rec["libs"]]
    for f in lib_files:
        if not f.is_file():
            errs.append(f"missing Liberty file {f}")
    if errs:
        return errs
    areas = set()
    for f, (key, lib) in zip(lib_files, rec["libs"].items()):
        text = f.read_text()
        sig, pg = liberty_pins(text)
        if sorted(sig + pg) != sorted(names):
            errs.append(f"{f.name}: pins {sig} + pg_pins {pg} are not the symbol's {names}")
        areas.add(liberty_area(text))
        try:
            for tab, bit, what in (("cell_rise", 1, "delay_s"), ("cell_fall", 0, "delay_s"),
                                   ("rise_transition", 1, "transition_s"), ("fall_transition", 0, "transition_s")):
                _, _, want = libview.delay_table(lib, bit, what)
                _, _, got = liberty.table(f, CELL, "q", "clk_l", "rising_edge", tab)
                if not np.allclose(got * 1e-9, want, rtol=1e-4, atol=1e-16):
                    errs.append(f"{f.name}: {tab} differs from the record")
            for kind in ("setup", "hold"):
                for rise, tab in ((True, "rise_constraint"), (False, "fall_constraint")):
                    _, _, want = libview.constraint_table(lib, kind, rise)
                    _, _, got = liberty.table(f, CELL, "d_l", "clk_l", f"{kind}_rising", tab)
                    if not np.allclose(got * 1e-9, want, rtol=1e-4, atol=1e-16):
                        errs.append(f"{f.name}: {kind} {tab} differs from the record")
        except LolatchError as e:
            errs.append(f"{f.name}: {e}")
        for line, value in (("voltage_map (vdd,", lib["vdd_v"]), ("voltage_map (vddl,", lib["vddl_v"])):
            m = re.search(re.escape(line) + r"\s*([\d.]+)\)", text)
            if not m or abs(float(m.group(1)) - value) > 1e-9:
                errs.append(f"{f.name}: {line.strip()} is not {value} V")
    if len(areas) != 1:
        errs.append(f"the Liberty files give different areas: {areas}")
    # Verilog
    if not t.verilog.is_file():
        errs.append(f"missing Verilog model {t.verilog}")
    else:
        vtext = t.verilog.read_text()
        ports = verilog_ports(vtext)
        if sorted(ports) != sorted(names):
            errs.append(f"Verilog ports {ports} are not the symbol's {names}")
        try:
            got = verilog.parse_specify(vtext)
        except LolatchError as e:
            errs.append(str(e))
            got = None
        try:
            want = timing_from_liberty(lib_files, rec)
        except LolatchError as e:
            errs.append(f"Liberty files unreadable for the timing check: {e}")
            want = {}
        for k, w in (want.items() if got else ()):
            for field in (k, {"clk_to_q_rise": "path_rise", "clk_to_q_fall": "path_fall",
                              "setup": "specparam_setup", "hold": "specparam_hold"}[k]):
                if any(abs(a - b) > 0.6e-12 for a, b in zip(got[field], w)):
                    errs.append(f"Verilog {field} {got[field]} differs from the Liberty files' {w}")
    # LEF
    if lef_expected:
        from . import lef as lefmod
        if not t.lef.is_file():
            errs.append(f"missing LEF {t.lef}")
        else:
            lf = lefmod.parse(t.lef.read_text())
            if list(lf["pins"]) != names:
                errs.append(f"LEF pins {list(lf['pins'])} are not the symbol's {names}")
            w, h = lf["size"]
            area = next(iter(areas)) if len(areas) == 1 else None
            if area is None or abs(area - w * h) > 1e-3 * max(1.0, w * h):
                errs.append(f"Liberty area {area} differs from the LEF size {w} x {h} = {w * h:.4f} µm²")
    elif any(a is not None for a in areas):
        errs.append("the Liberty files carry an area but there is no LEF to take it from")
    return errs
