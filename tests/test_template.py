"""The CACE template substitution, the generated datasheet and the Monte Carlo statistics (no simulator)."""
import math

import pytest

from lolatch import block, cace_sheet, characterize
from lolatch.errors import LolatchError
from lolatch.template import substitute


def test_substitute_escaped_defaults_and_expressions():
    text = r"v=CACE\{vdd\} n=CACE\{nbits=40\} t=CACE[1/CACE\{freq\}] s=CACE{corner}"
    out = substitute(text, {"vdd": 1.2, "freq": 2e9, "corner": "mos_tt"})
    assert out == "v=1.2 n=40 t=5e-10 s=mos_tt"


def test_substitute_errors():
    with pytest.raises(LolatchError, match="needs condition 'vdd'"):
        substitute(r"CACE\{vdd\}", {})
    with pytest.raises(LolatchError, match="only arithmetic"):
        substitute("CACE[__import__('os')]", {})
    assert substitute("CACE[floor(8.0)]", {}) == "8"


def test_datasheet_limits_come_from_the_spec():
    sheet = cace_sheet.datasheet(mc_samples=5)
    p = sheet["parameters"]["data_delay_vddl07_s_slow"]
    assert p["spec"]["data_delay"]["maximum"]["value"] == 350 and p["spec"]["data_delay"]["unit"] == "ps"
    assert p["conditions"]["corner"]["enumerate"] == ["mos_ss"]
    assert sheet["parameters"]["function_ok_fs"]["spec"]["errors"]["maximum"]["value"] == 0
    mc = sheet["parameters"][cace_sheet.MC_PARAM]
    assert mc["tool"]["ngspice"]["collate"] == "iterations"
    assert mc["spec"]["clk_to_q"]["maximum"]["value"] == pytest.approx(500)


def test_cace_units_are_ones_cace_scales():
    # a unit CACE does not know is compared raw, so the limit would always pass (fJ was such a case)
    try:
        from cace.common import spiceunits
    except ImportError as e:
        pytest.fail(f"PyPI cace is not installed ({e}): `make venv` installs the [cace] extra "
                    "(or `.venv/bin/pip install -e '.[cace]'`)", pytrace=False)
    units = [entry["unit"] for p in cace_sheet.datasheet()["parameters"].values()
             for entry in p["spec"].values() if "unit" in entry]
    assert units, "the datasheet gives no unit to check"
    for unit in units:
        scaled = float(spiceunits.spice_unit_convert([unit, "1.0"]))
        assert scaled != 1.0 and scaled < 1e-6, unit


def test_every_block_figure_of_the_spec_has_a_bench():
    for cn in ("typical", "slow", "fast", "sf", "fs"):
        tasks = characterize.block_tasks([characterize.CORNERS[cn]], characterize.form("short"))
        assert tasks, cn
    assert {t[0] for t in characterize.block_tasks([characterize.CORNERS["slow"]], characterize.form("short"))} \
        >= {"direct", "bfmax", "bsetup", "bhold", "mc"}


def test_mc_statistics():
    samples = [{"i": i, "errors": 0, "clk_to_q_s": 400e-12 + (i % 5) * 2e-12} for i in range(30)]
    s = block.mc_summary(samples, 705e-12)
    assert s["failures"] == 0 and s["yield"] == 1.0
    assert s["yield_lower95"] == pytest.approx(0.05 ** (1 / 30))
    assert s["sigma_margin"] == pytest.approx((705e-12 - 404e-12) / s["clk_to_q_sigma_s"])
    bad = samples + [{"i": 30, "errors": 2, "clk_to_q_s": 401e-12}, {"i": 31, "errors": 0, "clk_to_q_s": 800e-12},
                     {"i": 32, "errors": 0, "clk_to_q_s": 1.0}]
    s = block.mc_summary(bad, 705e-12)
    assert s["failures"] == 3


def test_clopper_pearson_lower_bound():
    # 95 % one-sided lower bound for 9 successes of 10 (tables: 0.6058)
    assert block._cp_lower(9, 10) == pytest.approx(0.6058, abs=2e-4)
    assert math.isclose(block._cp_lower(0, 10), 0.0, abs_tol=1e-12)
