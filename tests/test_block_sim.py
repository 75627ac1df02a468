"""Short forms of the shifter and block benches (CACE templates run by the plain-ngspice fallback) at
typical and the extreme corners, the failed-measurement guard, Monte Carlo reproducibility, and CACE
against the fallback on one row. Needs ngspice, xschem and the kit; the CACE test needs PyPI cace
(`make venv` installs it)."""
import pytest

from lolatch import block, cace_sheet, template
from lolatch.corners import corner

pytestmark = pytest.mark.sim
EXTREMES = ["typical", "slow", "fast"]


# The timing bench at typical, slow and fast is the spec check's own (LS2-LS5, B3, B4: `make test` runs it
# on the schematic and extracted, against the limits): not repeated here.


def test_failed_measurements_fail_every_figure():
    # no input swing: every .meas fails and leaves its sentinel, which fails the spec limits
    r = template.run(block.TIMING, block.conditions(corner("typical"), vddl=0.0, freq=5e8),
                     block.VARIABLES[block.TIMING])
    assert r["data_delay"] == 1.0 and r["clk_path"] >= 1.0 and r["clk_to_q"] == 1.0 and r["dcd"] > 100
    # (the bit check is not a .meas: with d_l held at 0 an unpowered low domain may well give q = 0, which
    # is the right bit; the PRBS bench below and test_prbs_capture_and_its_failure cover its failures)
    p = template.run(block.PRBS, block.conditions(corner("typical"), vddl=0.0, freq=5e8, nbits=12),
                     block.VARIABLES[block.PRBS])
    assert p["clk_to_q"] == 1.0


@pytest.mark.parametrize("cn", EXTREMES)
def test_prbs_capture_and_its_failure(cn):
    c = corner(cn)
    assert block.prbs_ok(c, 0.7, 0.5e9, 16)
    assert not block.prbs_ok(c, 0.7, 8e9, 16)


def test_static_current_is_leakage_only():
    r = template.run(block.STATIC, block.conditions(corner("typical"), vddl=0.7, d_state=1, clk_state=0, q_state=0),
                     block.VARIABLES[block.STATIC])
    assert 1e-12 < r["static_current"] < 10e-9        # nA: no static path, only leakage


def test_monte_carlo_is_reproducible():
    c = corner("slow")
    a = block.mc_sample(3, 1000, c, 0.7, 1e9, 12)
    b = block.mc_sample(3, 1000, c, 0.7, 1e9, 12)
    d = block.mc_sample(4, 1000, c, 0.7, 1e9, 12)
    assert a == {**b}
    assert a["clk_to_q_s"] != d["clk_to_q_s"]          # another seed, another mismatch draw


def test_cace_agrees_with_the_fallback():
    if not cace_sheet.available():
        pytest.fail("PyPI cace is not installed: `make venv` installs the [cace] extra "
                    "(or `.venv/bin/pip install -e '.[cace]'`)", pytrace=False)
    name = "data_delay_vddl12_s_typical"
    r = cace_sheet.run(params=[name], jobs=2)
    via_cace = max(r["values"][name]["data_delay"])
    d = block.DIRECT["shifter.data_delay_vddl12_s"]
    via_ngspice = max(template.run(d.template, cond, block.VARIABLES[d.template])[d.variable]
                      for cond in d.runs(corner("typical")))
    assert via_cace == pytest.approx(via_ngspice, rel=1e-6)


def test_monte_carlo_is_not_resumed_onto_another_netlist(tmp_path):
    # the same conditions on another netlist: refused before any sample runs; on this netlist: accepted
    import hashlib
    import json
    from lolatch.errors import LolatchError, MeasurementError
    from lolatch.netlist import netlist_cells
    c = corner("slow")
    now = hashlib.sha256(netlist_cells(["lolatch"]).read_bytes()).hexdigest()[:16]
    meta = {"corner": c.name, "mos": c.mos + "_mismatch", "temp_c": c.temp_c, "vdd_v": c.vdd_v, "vddl_v": 0.7,
            "freq_hz": block.spec_limit("block.f_max_vddl07_hz", "slow"), "seed0": 1000, "nbits": 24, "view": "schematic"}
    (tmp_path / "meta.json").write_text(json.dumps({**meta, "netlist_sha256": "0" * 16}))
    with pytest.raises(LolatchError, match="another netlist"):
        block.mc_run(c, 0, 1000, 1, tmp_path, 24, log=lambda *_: None)
    (tmp_path / "meta.json").write_text(json.dumps({**meta, "netlist_sha256": now}))
    with pytest.raises(MeasurementError, match="no samples"):      # past the folder check: nothing to run
        block.mc_run(c, 0, 1000, 1, tmp_path, 24, log=lambda *_: None)
    # the extracted view: a folder of another view, or of another extraction, is not resumed
    ext = tmp_path / "pex"
    ext.mkdir()
    (ext / "lolatch.spice").write_text(".subckt lolatch d_l clk_l q vddl vdd vss\n.ends\n")
    with pytest.raises(LolatchError, match="another netlist"):
        block.mc_run(c, 0, 1000, 1, tmp_path, 24, log=lambda *_: None, extracted=("ngspice(hrhc)", ext))
    with pytest.raises(LolatchError, match="no extracted block netlist"):
        block.mc_run(c, 0, 1000, 1, tmp_path / "x", 24, log=lambda *_: None, extracted=("ngspice(hrhc)", tmp_path / "none"))
