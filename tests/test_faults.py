"""The fault harness (issue 5): planting in scratch copies, and its verdict logic.

The planted faults themselves run in `make faults` (CI); here: the harness's own pieces. Tests marked
sim need KLayout, xschem and the kit (a missing one fails them, naming the fix)."""
import shutil

import pytest

from lolatch import faults
from lolatch.errors import LolatchError
from lolatch.faults import Fault, Outcome
from lolatch.paths import XSCHEM

from conftest import need_tools


def test_instance_parameter_is_set_in_a_copy(tmp_path):
    sch = tmp_path / "lolatch.sch"
    shutil.copy(XSCHEM / "lolatch.sch", sch)
    faults.set_instance_param(sch, "xlsd", "wna", "0.15u")
    line = next(ln for ln in sch.read_text().splitlines() if "{name=xlsd " in ln)
    assert " wna=0.15u" in line and line.count("wna=") == 1
    assert "wna=0.15u" not in (XSCHEM / "lolatch.sch").read_text()     # the source is untouched
    with pytest.raises(LolatchError, match="no instance"):
        faults.set_instance_param(sch, "xnone", "w", "1u")


def _fault(clean_passes: bool, planted_passes: bool) -> Fault:
    return Fault("f", "c", "e", lambda planted, d: Outcome(planted_passes if planted else clean_passes, "x"))


def test_caught_only_when_the_clean_design_passes_and_the_planted_one_fails():
    rows = faults.run_all([_fault(True, False), _fault(False, False), _fault(True, True)], log=lambda *_: None)
    assert [r["caught"] for r in rows] == [True, False, False]
    assert "1 of 3 faults caught" in faults.render(rows)


def test_a_fault_that_cannot_be_planted_is_not_caught():
    def boom(planted, d):
        raise LolatchError("no wire to cut")
    rows = faults.run_all([Fault("f", "c", "e", boom)], log=lambda *_: None)
    assert not rows[0]["caught"] and "no wire to cut" in rows[0]["planted"]


@pytest.mark.sim
def test_planting_reports_what_it_did_or_why_not(tmp_path):
    from lolatch import signoff
    need_tools("klayout", kit=True, what="planting a fault in the GDS")
    gds = signoff.build_layout(signoff.BLOCK)
    said = faults.plant_gds(gds, signoff.BLOCK, tmp_path / "s.gds", "swap", a="d_l", b="clk_l")
    assert "swapped" in said and (tmp_path / "s.gds").is_file()
    with pytest.raises(LolatchError, match="not both found"):
        faults.plant_gds(gds, signoff.BLOCK, tmp_path / "t.gds", "swap", a="d_l", b="no_such_pin")
    with pytest.raises(LolatchError, match="no label"):
        faults.plant_gds(gds, signoff.BLOCK, tmp_path / "u.gds", "open", net="no_such_net")
