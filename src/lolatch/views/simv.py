"""Icarus Verilog runs of the behavioural model: the testbench verilog/tb/tb_lolatch.v, and compile
checks of the model with and without USE_POWER_PINS."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..errors import LolatchError
from ..paths import ROOT
from ..tools import require

TB = ROOT / "verilog" / "tb" / "tb_lolatch.v"


def _iverilog() -> str:
    try:
        return require("iverilog")
    except LolatchError:
        raise LolatchError("iverilog not found on PATH: install Icarus Verilog 12 or newer") from None


def compile_model(model: Path, work: Path, defines: tuple[str, ...] = (), tb: Path | None = None) -> Path:
    if not Path(model).is_file():
        raise LolatchError(f"no Verilog model {model}: run `make views`")
    work.mkdir(parents=True, exist_ok=True)
    out = work / ("tb.vvp" if tb else "model.vvp")
    cmd = [_iverilog(), "-g2012", "-gspecify", "-Ttyp", *[f"-D{d}" for d in defines], "-o", str(out), str(model)]
    if tb:
        cmd.append(str(tb))
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    if r.returncode != 0:
        raise LolatchError(f"iverilog could not compile {model}: {(r.stderr or r.stdout).strip()[-800:]}")
    return out


def run_testbench(model: Path, work: Path, defines: tuple[str, ...] = ("USE_POWER_PINS",)) -> dict:
    """Compile the model with the testbench and run it; {'pass': bool, 'log': text}."""
    vvp = compile_model(model, work, defines, TB)
    r = subprocess.run([require("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    ok = r.returncode == 0 and "TB PASS" in log and "FAIL" not in log
    return {"pass": ok, "log": log}
