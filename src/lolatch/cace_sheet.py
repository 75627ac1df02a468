"""The CACE datasheet of the block, generated from the spec table and the direct benches.

Every limit comes from spec/lolatch_spec.yaml (no limit is typed twice); the runs are block.DIRECT's,
so CACE and the plain-ngspice fallback (template.run) run the same template with the same conditions.
CACE itself (PyPI `cace`) is optional: without it the check uses the fallback.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

import yaml

from . import block, spec
from .corners import CORNERS
from .errors import LolatchError, MeasurementError
from .paths import ROOT, build_dir

# units CACE scales by (a limit with unit ps is compared in seconds). CACE knows no joule and reads '%'
# as a prefix of 1e-2: the energy bench writes fJ and the duty-cycle bench per cent, compared unscaled.
_CACE_UNIT = {"ps": "ps", "nA": "nA", "fJ": None, "%": None, "bool": None}
MC_PARAM = "mc_prbs_slow"


def available() -> bool:
    return shutil.which("cace") is not None or Path(sys.executable).with_name("cace").is_file()


def cace_exe() -> str:
    exe = Path(sys.executable).with_name("cace")
    if exe.is_file():
        return str(exe)
    path = shutil.which("cace")
    if not path:
        raise LolatchError("cace is not installed: `make venv` installs it (PyPI cace), or use the fallback")
    return path


def _enumerations(runs: list[dict]) -> dict[str, list]:
    keys = list(runs[0])
    enum = {k: sorted({r[k] for r in runs}, key=lambda v: (str(type(v)), v)) for k in keys}
    grid = [dict(zip(keys, vals)) for vals in product(*(enum[k] for k in keys))]
    if sorted(map(lambda d: sorted(d.items()), grid)) != sorted(map(lambda d: sorted(d.items()), runs)):
        raise LolatchError("a direct bench's runs are not a Cartesian grid: CACE cannot enumerate them")
    return enum


def parameters() -> list[dict]:
    """(name, figure, corner, template, variable, runs, limit, unit) of every direct spec limit."""
    out = []
    for row in spec.load():
        if row.bench not in ("shifter", "block"):
            continue
        for l in row.limits:
            if l.figure not in block.DIRECT:
                continue
            d = block.DIRECT[l.figure]
            corners = list(CORNERS) if l.corner == "all" else [l.corner]
            for cn in corners:
                name = f"{l.figure.split('.', 1)[1]}_{cn}".replace(".", "_")
                out.append({"name": name, "figure": l.figure, "corner": cn, "template": d.template,
                            "variable": d.variable, "runs": d.runs(CORNERS[cn]), "limit": l, "unit": row.unit_of(l),
                            "row": row.id})
    return out


def datasheet(mc_samples: int = 30, corners: list[str] | None = None, docs: str = "build/cace/docs") -> dict:
    params = {}
    for p in parameters():
        if corners and p["corner"] not in corners:
            continue
        l, unit = p["limit"], p["unit"]
        entry: dict = {"display": f"{p['row']} {p['figure']} at {p['corner']}"}
        cu = _CACE_UNIT.get(unit)
        if cu:
            entry["unit"] = cu
        if l.equals is not None:      # function: the error count must be 0 (the bench's sentinel is 999)
            var = "errors"
            entry["maximum"] = {"value": 0}
        else:
            var = p["variable"]
            bound = "maximum" if l.max is not None else "minimum"
            entry[bound] = {"value": l.max if l.max is not None else l.min}
        runs = p["runs"]
        if p["template"] == block.PRBS:
            runs = [{**r, "nbits": 24} for r in runs]
        conds = {k: {"enumerate": v} for k, v in _enumerations(runs).items()}
        params[p["name"]] = {
            "display": f"{p['row']}: {p['figure']} ({p['corner']})",
            "spec": {var: entry},
            "tool": {"ngspice": {"template": f"{p['template']}.sch", "format": "ascii", "suffix": ".data",
                                 "variables": [v if v == var else None for v in block.VARIABLES[p["template"]]]}},
            "conditions": conds,
        }
    # B5: Monte Carlo at the shifter's worst corner, B1's clock and B3's limit, seeded by the iteration
    slow = CORNERS["slow"]
    b3 = block.spec_limit("block.clk_to_q_vddl07_s", "slow")
    params[MC_PARAM] = {
        "display": "B5: local mismatch, PRBS at the B1 clock, VDDL 0.7 V, slow",
        "spec": {"errors": {"display": "bit errors", "maximum": {"value": 0}},
                 "clk_to_q": {"display": "clk_l -> q", "unit": "ps", "maximum": {"value": round(b3 / 1e-12, 9)}}},
        "tool": {"ngspice": {"template": f"{block.PRBS}.sch", "format": "ascii", "suffix": ".data",
                             "collate": "iterations", "variables": ["errors", "clk_to_q"]}},
        "conditions": {"corner": {"enumerate": [slow.mos + "_mismatch"]}, "temperature": {"enumerate": [slow.temp_c]},
                       "vdd": {"enumerate": [slow.vdd_v]}, "vddl": {"enumerate": [0.7]},
                       "freq": {"enumerate": [block.spec_limit("block.f_max_vddl07_hz", "slow")]},
                       "nbits": {"enumerate": [24]},
                       "iterations": {"minimum": 1000, "maximum": 1000 + mc_samples - 1, "step": "linear"}},
    }
    return {
        "name": "lolatch",
        "description": "Dual-supply level-shifting D flip-flop (DFFA of Chao & Johnston) on IHP SG13G2",
        "PDK": "ihp-sg13g2",
        "cace_format": 5.2,
        "authorship": {"designer": "lolatch", "company": "lolatch project", "creation_date": "2026-12-16",
                       "license": "Apache-2.0"},
        "paths": {"root": str(ROOT), "schematic": "xschem", "netlist": "build/cace/netlist",
                  "runs": "build/cace/runs", "documentation": docs},
        "pins": {
            "d_l": {"display": "data (VDDL domain)", "direction": "input", "type": "digital"},
            "clk_l": {"display": "clock (VDDL domain), rising edge", "direction": "input", "type": "digital"},
            "q": {"display": "output (VDD domain)", "direction": "output", "type": "digital"},
            "vddl": {"display": "low supply 0.7-1.2 V", "direction": "inout", "type": "power"},
            "vdd": {"display": "supply 1.2 V", "direction": "inout", "type": "power"},
            "vss": {"display": "ground", "direction": "inout", "type": "ground"},
        },
        "default_conditions": {
            "vdd": {"display": "VDD", "unit": "V", "typical": 1.2},
            "vddl": {"display": "VDDL", "unit": "V", "typical": 0.7},
            "temperature": {"display": "Temperature", "unit": "°C", "typical": 27},
            "corner": {"display": "Process corner", "typical": "mos_tt"},
            "freq": {"display": "clock", "unit": "Hz", "typical": 5e8},
        },
        "parameters": params,
    }


def write(mc_samples: int = 30, corners: list[str] | None = None, docs: str = "build/cace/docs") -> Path:
    out = build_dir() / "cace" / "lolatch.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# generated by lolatch.cace_sheet from spec/lolatch_spec.yaml: do not edit\n"
                   + yaml.safe_dump(datasheet(mc_samples, corners, docs), sort_keys=False, allow_unicode=True))
    return out


def run(params: list[str] | None = None, jobs: int = 4, mc_samples: int = 30,
        corners: list[str] | None = None, docs: str = "build/cace/docs") -> dict:
    """Run CACE on the generated datasheet (all parameters, or `params`); CACE's markdown datasheet goes
    to `docs` (relative to the repository: docs/cace for the committed report of a full run)."""
    sheet = write(mc_samples, corners, docs)
    run_path = build_dir() / "cace" / "runs"
    run_path.mkdir(parents=True, exist_ok=True)
    before = set(run_path.glob("RUN_*"))
    cmd = [cace_exe(), str(sheet), "--no-progress-bar", "--run-path", str(run_path), "-j", str(jobs), "--nofail"]
    if params:
        cmd += ["-p", *params]
    env = dict(__import__("os").environ, PDK="ihp-sg13g2")
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, env=env, timeout=7200)
    new = sorted(set(run_path.glob("RUN_*")) - before)
    if not new:
        raise LolatchError(f"cace wrote no run folder (exit {r.returncode}): {r.stdout[-600:]}{r.stderr[-600:]}")
    summary = new[-1] / "summary.md"
    if summary.is_file() and not params:      # a full run's summary goes beside CACE's datasheet
        (ROOT / docs).mkdir(parents=True, exist_ok=True)
        shutil.copy(summary, ROOT / docs / "summary.md")
    return {"run": str(new[-1]), "exit": r.returncode, "values": read_run(new[-1]), "log": r.stdout[-3000:]}


def read_run(run: Path) -> dict[str, dict[str, list[float]]]:
    """Values per parameter and variable from a CACE run folder (every run's .data file)."""
    out: dict[str, dict[str, list[float]]] = {}
    sheet = yaml.safe_load((build_dir() / "cace" / "lolatch.yaml").read_text())
    for name, p in sheet["parameters"].items():
        folder = run / "parameters" / name
        if not folder.is_dir():
            continue
        names = p["tool"]["ngspice"]["variables"]
        vals: dict[str, list[float]] = {v: [] for v in names if v}
        files = sorted(folder.rglob("*.data"))
        for f in files:
            row = f.read_text().split()
            for v, x in zip(names, row):
                if v:
                    vals[v].append(float(x))
        expected = 1
        for c in p["conditions"].values():
            expected *= len(c["enumerate"]) if "enumerate" in c else int(c["maximum"] - c["minimum"] + 1)
        if len(files) != expected:
            raise MeasurementError(f"CACE parameter {name}: {len(files)} results for {expected} conditions")
        out[name] = vals
    return out
