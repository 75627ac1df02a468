"""Run a CACE testbench template (xschem .sch with CACE{...} placeholders) with plain ngspice.

This is the fallback when CACE is not installed, and the driver of the searches (f_max, setup/hold,
shmoo) that CACE cannot do: the same template, substituted the way CACE substitutes it, netlisted by
xschem with the DUT as a primitive symbol, run by ngspice; the .data file's columns are the results.
"""
from __future__ import annotations

import ast
import hashlib
import math
import operator
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import LolatchError, MeasurementError
from .netlist import netlist_cells
from .paths import ROOT, XSCHEM, build_dir
from .tools import kit_root, require, sim_env

TEMPLATES = ROOT / "cace" / "templates"
DUT = "lolatch"

_BRACE = re.compile(r"CACE\\?\{(\w+)(?:=([^}\\]*))?\\?\}")
_BRACKET = re.compile(r"CACE\[([^\[\]]*)\]")
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Mod: operator.mod, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _eval(expr: str) -> float:
    """Arithmetic with + - * / % ** and math functions (what CACE allows in CACE[...])."""
    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return n.value
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.operand))
        if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and hasattr(math, n.func.id):
            return getattr(math, n.func.id)(*[ev(a) for a in n.args])
        raise LolatchError(f"CACE[{expr}]: only arithmetic and math functions are allowed")
    return ev(ast.parse(expr, mode="eval"))


def _num(v) -> str:
    return repr(v) if isinstance(v, float) else str(v)


def substitute(text: str, conds: dict) -> str:
    """CACE{name} / CACE{name=default} (escaped as CACE\\{...\\} in .sch files), then CACE[expr]."""
    def brace(m):
        name, default = m.group(1), m.group(2)
        if name in conds:
            return _num(conds[name])
        if default is not None:
            return default
        raise LolatchError(f"template needs condition {name!r}, not given (have {', '.join(conds)})")
    text = _BRACE.sub(brace, text)
    text = _BRACKET.sub(lambda m: _num(_eval(m.group(1))), text)
    if "CACE" in text:
        left = re.search(r"CACE\S{0,30}", text).group(0)
        raise LolatchError(f"unsubstituted placeholder left in the template: {left}")
    return text


def dut_netlist(xschem_dir: Path = XSCHEM) -> Path:
    return netlist_cells([DUT], xschem_dir=xschem_dir)


def run(template: str, conds: dict, variables: list[str], *, tag: str | None = None,
        xschem_dir: Path = XSCHEM, keep: bool | None = None, templates: Path = TEMPLATES) -> dict[str, float]:
    """Run one condition set of a template; returns {variable: value} from its .data file."""
    src = templates / f"{template}.sch"
    if not src.is_file():
        raise LolatchError(f"no testbench template {src}")
    keep = bool(int(os.environ.get("LOLATCH_KEEP_RUNS", "0"))) if keep is None else keep
    key = hashlib.sha256(repr((template, sorted(conds.items()))).encode()).hexdigest()[:12]
    rd = build_dir() / "runs" / f"{tag or template}-{key}-{os.getpid()}"
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    full = {"DUT_path": str(dut_netlist(xschem_dir)), "simpath": str(rd), "filename": template, "N": 0,
            "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "PDK": "ihp-sg13g2", **conds}
    (rd / f"{template}.sch").write_text(substitute(src.read_text(), full))
    sym = (xschem_dir / f"{DUT}.sym").read_text()
    (rd / f"{DUT}.sym").write_text(re.sub(r"type=subcircuit", "type=primitive", sym, count=1))
    (rd / "xschemrc").write_text(f"source {xschem_dir / 'xschemrc'}\n"
                                 f"set XSCHEM_LIBRARY_PATH \"{rd}:$XSCHEM_LIBRARY_PATH\"\n")
    env = sim_env()
    r = subprocess.run([require("xschem"), "--rcfile", str(rd / "xschemrc"), "-n", "-s", "-q", "-x",
                        "-o", str(rd), "-N", "tb.spice", str(rd / f"{template}.sch")],
                       capture_output=True, text=True, env=env, cwd=rd, timeout=120)
    if r.returncode != 0 or not (rd / "tb.spice").is_file():
        raise LolatchError(f"xschem could not netlist {template} (exit {r.returncode}, see {rd})")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", rd / ".spiceinit")
    try:
        r = subprocess.run([require("ngspice"), "-b", "tb.spice"], capture_output=True, text=True, env=env,
                           cwd=rd, timeout=900)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice did not finish {template} (run kept in {rd})") from None
    (rd / "ngspice.log").write_text(r.stdout + r.stderr)
    data = rd / f"{template}_0.data"
    if r.returncode != 0 or not data.is_file():
        raise MeasurementError(f"{template} at {conds}: ngspice wrote no results (exit {r.returncode}, see {rd})")
    row = data.read_text().split()
    if len(row) < len(variables):
        raise MeasurementError(f"{template}: {len(row)} results for {len(variables)} variables (see {rd})")
    try:
        values = {v: float(x) for v, x in zip(variables, row)}
    except ValueError:
        raise MeasurementError(f"{template}: results not numbers: {' '.join(row)} (see {rd})") from None
    if not keep:
        shutil.rmtree(rd, ignore_errors=True)
    return values
