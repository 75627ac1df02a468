"""Corners, sizes, the xschem netlist filter, the Liberty reader and the command line."""
import subprocess
import sys
from pathlib import Path

import pytest

from lolatch import cli
from lolatch.corners import corner, parse_corners
from lolatch.errors import LolatchError
from lolatch.liberty import lookup, table
from lolatch.netlist import strip_wrapper
from lolatch.sizes import sizes_m, spice_number, template

CASES = Path(__file__).resolve().parent / "cases"


def test_corner_names_are_checked():
    assert corner("slow").mos == "mos_ss" and corner("slow").temp_c == 125 and corner("slow").vdd_v == 1.08
    assert [c.name for c in parse_corners("extremes")] == ["typical", "slow", "fast"]
    assert len(parse_corners("all")) == 5
    with pytest.raises(LolatchError, match="unknown corner 'nokit'.*typical"):
        parse_corners("typical,nokit")


def test_cross_corner_letters():
    # mos_sf = slow n, fast p (cornerMOSlv.lib): the names say which device is slow
    assert corner("sf").mos == "mos_sf" and corner("fs").mos == "mos_fs"


def test_spice_numbers():
    assert spice_number("0.5u") == pytest.approx(5e-7)
    assert spice_number("130n") == pytest.approx(1.3e-7)
    with pytest.raises(LolatchError):
        spice_number("0.5 microns")


def test_sizes_live_in_the_symbols():
    a = template("lolatch_dffa")
    assert set(a) == {"tgm_wp", "tgm_wn", "invm_wp", "invm_wn", "tgs_wp", "tgs_wn", "invs_wp", "invs_wn"}
    assert sizes_m("lolatch_dffb")["c2s_wnc"] > 0


def test_strip_wrapper_keeps_subckts_only():
    raw = ("** sch_path: w.sch\n**.subckt w\nxw0 a b c lolatch_inv\n**.ends\n\n"
           ".subckt lolatch_inv a y vdd vss  wp=1u wn=0.5u\nXMP y a vdd vdd sg13_lv_pmos w={wp}\n.ends\n.end\n")
    out = strip_wrapper(raw)
    assert "xw0" not in out and ".end\n" not in out.replace(".ends", "")
    assert out.startswith(".subckt lolatch_inv") and "XMP" in out


def test_liberty_table_lookup():
    lib = CASES / "mini.lib"
    tab = table(lib, "ff_x", "Q", "CLK", "rising_edge", "cell_rise")
    assert lookup(tab, 0.01, 0.001) == pytest.approx(0.1)
    assert lookup(tab, 0.02, 0.002) == pytest.approx(0.25)        # bilinear centre
    with pytest.raises(LolatchError, match="no setup_rising arc"):
        table(lib, "ff_x", "Q", "CLK", "setup_rising", "cell_rise")


def test_cli_bad_corner_is_one_line_not_a_traceback():
    r = subprocess.run([sys.executable, "-m", "lolatch.cli", "check", "--corners", "nokit", "--no-run"],
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr.strip().startswith("lolatch: error: unknown corner 'nokit'")
    assert "Traceback" not in r.stderr


def test_cli_bad_form():
    assert cli.main(["check", "--form", "medium", "--no-run"]) == 2


def test_both_forms_split_t_d_at_typical_with_the_sign_off_run_length():
    """FF3's t_d moves with the divide-by-two run length: CI (short) judges it as the sign-off (long) does."""
    from lolatch.characterize import FORMS
    assert FORMS["short"].fmax_cycles("typical") == FORMS["long"].fmax_cycles("typical") == FORMS["long"].cycles
    assert FORMS["short"].fmax_cycles("slow") == FORMS["short"].cycles < FORMS["long"].cycles


def test_race_sweeps_run_only_where_the_spec_judges_them_and_the_reference_is_not_run_twice():
    from lolatch import characterize
    from lolatch.corners import corner
    from lolatch.errors import LolatchError
    races = characterize.race_corners()
    assert races["dffa"] == {"typical"}                      # FF8: DFFA's race reported at typical only
    assert races["dffb"] == {"typical", "slow", "fast", "sf", "fs"}
    with pytest.raises(LolatchError, match="dfrbp_1 f_max at slow"):
        characterize.run([corner("slow")], characterize.FORMS["short"], jobs=1, blocks=False,
                         reference_from={"slow": {"dfrbp_1": {}}})
