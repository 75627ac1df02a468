"""`lolatch tools` and lolatch.tools: a wrong kit, an empty PDK_ROOT or a missing tool ends in one line
naming the fix; and .ci/run's install step (dry: it prints the apt-get commands it would run)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import lolatch.signoff.kit as signoff_kit
from lolatch import tools
from lolatch.errors import LolatchError

ROOT = Path(__file__).resolve().parents[1]
CI_RUN = ROOT / ".ci" / "run"


def run_cli(env_changes: dict[str, str]) -> subprocess.CompletedProcess:
    env = dict(os.environ, **env_changes)
    return subprocess.run([sys.executable, "-m", "lolatch.cli", "tools"], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=120)


def fake_kit(tmp_path: Path) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 has the one file kit_root() looks for."""
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* fake\n")
    return tmp_path / "pdk"


def fake_which(absent: set[str]):
    def which(cmd, mode=os.F_OK | os.X_OK, path=None):
        return None if cmd in absent else f"/fake/bin/{cmd}"
    return which


@pytest.fixture
def machine(tmp_path, monkeypatch):
    """In-process: every tool 'found' under /fake/bin, a fake kit, a Python for the kit's decks."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    monkeypatch.setattr(signoff_kit, "python_exe", lambda: "/fake/bin/python3")
    monkeypatch.setattr(tools.shutil, "which", fake_which(set()))
    return monkeypatch


# ----------------------------------------------------------------------------- the command line
def test_cli_refuses_another_kit_in_one_line():
    r = run_cli({"PDK": "nokit"})
    assert r.returncode == 2, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("lolatch: error: ")
    assert "PDK=nokit" in lines[0] and "ihp-sg13g2" in lines[0]
    assert "export PDK=ihp-sg13g2" in lines[0]                      # the fix
    assert "Traceback" not in r.stderr + r.stdout


def test_cli_names_pdk_root_when_it_holds_no_kit(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    r = run_cli({"PDK": "ihp-sg13g2", "PDK_ROOT": str(empty)})
    assert r.returncode == 2, r.stderr
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert "PDK_ROOT" in lines[0] and str(empty / "ihp-sg13g2") in lines[0]
    assert "Traceback" not in r.stderr + r.stdout


# ----------------------------------------------------------------------------- lolatch.tools in-process
def test_all_tools_is_the_one_list():
    assert tools.ALL_TOOLS == ("ngspice", "xschem", "klayout", "magic", "netgen", "iverilog", "vvp", "yosys",
                               "openroad")
    assert set(tools.ALL_TOOLS) <= set(tools._HINTS)


def test_check_all_lists_every_tool_the_kit_and_python(machine):
    lines = tools.check_all()
    for t in tools.ALL_TOOLS:
        assert f"  {t:8s} /fake/bin/{t}" in lines
    assert any(line.split()[:2] == ["kit", os.environ["PDK_ROOT"] + "/ihp-sg13g2"] for line in lines)
    assert any(line.split()[:2] == ["python", "/fake/bin/python3"] for line in lines)


@pytest.mark.parametrize("tool, fix", [
    ("iverilog", "Debian package iverilog"),
    ("vvp", "Debian package iverilog"),
    ("yosys", "Debian package yosys"),
    ("openroad", "build OpenROAD from its repository"),
    ("ngspice", "Debian package ngspice"),
    ("magic", "not in Debian"),
])
def test_a_missing_tool_is_named_with_its_fix(machine, tool, fix):
    machine.setattr(tools.shutil, "which", fake_which({tool}))
    with pytest.raises(LolatchError) as e:
        tools.check_all()
    msg = str(e.value)
    assert f"{tool} not found on PATH" in msg and fix in msg
    assert "\n" not in msg
    others = [t for t in tools.ALL_TOOLS if t != tool]
    assert not any(f"{t} not found" in msg for t in others)


def test_every_missing_item_is_in_the_one_error(machine, tmp_path):
    machine.setattr(tools.shutil, "which", fake_which({"magic", "openroad"}))
    machine.setenv("PDK", "nokit")

    def no_python():
        raise LolatchError("no Python with the klayout and docopt modules: set PYTHON_EXE to one")
    machine.setattr(signoff_kit, "python_exe", no_python)
    with pytest.raises(LolatchError) as e:
        tools.check_all()
    msg = str(e.value)
    assert "\n" not in msg
    for part in ("magic not found", "openroad not found", "PDK=nokit", "export PDK=ihp-sg13g2", "PYTHON_EXE"):
        assert part in msg


def test_debians_netgen_lvs_counts_as_netgen(machine):
    machine.setattr(tools.shutil, "which", fake_which({"netgen"}))
    assert "  netgen   /fake/bin/netgen-lvs" in tools.check_all()
    machine.setattr(tools.shutil, "which", fake_which({"netgen", "netgen-lvs"}))
    with pytest.raises(LolatchError, match="netgen not found on PATH.*netgen-lvs"):
        tools.require("netgen")


def test_kit_root_pdk_unset_is_fine_another_kit_is_not(machine):
    machine.delenv("PDK")
    assert tools.kit_root() == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    machine.setenv("PDK", "nokit")
    with pytest.raises(LolatchError, match=r"PDK=nokit .*ihp-sg13g2.*export PDK=ihp-sg13g2"):
        tools.kit_root()
    with pytest.raises(LolatchError, match="PDK=nokit"):
        tools.sim_env()
    machine.delenv("PDK")
    assert tools.sim_env()["PDK"] == "ihp-sg13g2"
    machine.delenv("PDK_ROOT")
    with pytest.raises(LolatchError, match="PDK_ROOT is not set"):
        tools.kit_root()


# ----------------------------------------------------------------------------- .ci/run's install step
CI_COMMANDS = ("ngspice", "xschem", "netgen", "klayout", "iverilog", "vvp", "yosys", "make", "git", "magic",
               "openroad")


def dry_ci(tmp_path: Path, absent: set[str]) -> subprocess.CompletedProcess:
    """.ci/run with CI_DRY_APT=1, an empty HOME and a PATH of fake tools only (less `absent`)."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for c in CI_COMMANDS:
        if c not in absent:
            (bin_ / c).write_text("#!/bin/sh\nexit 0\n")
            (bin_ / c).chmod(0o755)
    (bin_ / "python3").symlink_to(os.path.realpath(sys.executable))    # with venv and ensurepip
    kit_python = tmp_path / "kit_python"                                  # "imports klayout.db and docopt"
    kit_python.write_text("#!/bin/sh\nexit 0\n")
    kit_python.chmod(0o755)
    flow = tmp_path / "flow"
    (flow / "platforms" / "ihp-sg13g2" / "lef").mkdir(parents=True)
    (flow / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef").write_text("# fake\n")
    home = tmp_path / "home"
    home.mkdir()
    env = {"HOME": str(home), "CI": "true", "CI_DRY_APT": "1", "PATH": str(bin_),
           "PDK_ROOT": str(fake_kit(tmp_path)), "FLOW_HOME": str(flow), "PYTHON_EXE": str(kit_python)}
    bash = shutil.which("bash")
    assert bash, "bash is needed to run .ci/run"
    return subprocess.run([bash, str(CI_RUN)], capture_output=True, text=True, env=env, cwd=tmp_path,
                          timeout=60)


def installs(out: str) -> set[str]:
    lines = [ln for ln in out.splitlines() if ln.startswith("ci: dry run:") and " install " in ln]
    assert len(lines) <= 1, out
    return set(lines[0].split("--no-install-recommends", 1)[1].split()) if lines else set()


def test_ci_installs_only_the_missing_package(tmp_path):
    r = dry_ci(tmp_path, {"iverilog", "vvp"})
    assert r.returncode == 0, r.stdout + r.stderr
    assert "apt-get update" in r.stdout
    assert installs(r.stdout) == {"iverilog"}
    assert "ci: iverilog not found: Debian package iverilog" in r.stdout


def test_ci_installs_nothing_when_nothing_is_missing(tmp_path):
    r = dry_ci(tmp_path, set())
    assert r.returncode == 0, r.stdout + r.stderr
    assert installs(r.stdout) == set()
    assert "nothing to install" in r.stdout


def test_ci_fails_naming_what_debian_does_not_ship(tmp_path):
    r = dry_ci(tmp_path, {"magic", "openroad", "netgen"})
    assert r.returncode == 1
    assert installs(r.stdout) == {"netgen-lvs"}
    assert any(ln.startswith("ci: magic not found") and "Magic" in ln for ln in r.stdout.splitlines())
    assert any(ln.startswith("ci: openroad not found") and "OpenROAD" in ln for ln in r.stdout.splitlines())
