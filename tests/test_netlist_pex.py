"""The post-layout switch of the netlister: $LOLATCH_EXTRACTED replaces a top cell's schematic subckt.

Needs xschem and the kit (marker sim)."""
import pytest

from lolatch import netlist
from lolatch.errors import LolatchError

pytestmark = pytest.mark.sim


def _fake_extracted(folder, ports):
    folder.mkdir()
    (folder / "lolatch_inv.spice").write_text(
        f".subckt lolatch_inv {ports}\nXMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0\n.ends\n")


def test_extracted_cell_replaces_the_schematic(tmp_path, monkeypatch):
    _fake_extracted(tmp_path / "pex", "a y vdd vss")
    sch = netlist.netlist_cells(["lolatch_inv"]).read_text()
    monkeypatch.setenv(netlist.EXTRACTED_ENV, str(tmp_path / "pex"))
    post = netlist.netlist_cells(["lolatch_inv"]).read_text()
    assert "XMP" in sch and "XMP" not in post.split("post-layout")[0]      # the schematic subckt is gone
    assert f".include {tmp_path / 'pex' / 'lolatch_inv.spice'}" in post
    assert netlist.netlist_cells(["lolatch_inv"], lvs=True).read_text().count(".subckt lolatch_inv") == 1


def test_extracted_cell_with_other_ports_is_refused(tmp_path, monkeypatch):
    _fake_extracted(tmp_path / "pex", "y a vdd vss")
    monkeypatch.setenv(netlist.EXTRACTED_ENV, str(tmp_path / "pex"))
    with pytest.raises(LolatchError, match="port order"):
        netlist.netlist_cells(["lolatch_inv"])


def test_missing_extraction_folder_names_the_fix(tmp_path, monkeypatch):
    monkeypatch.setenv(netlist.EXTRACTED_ENV, str(tmp_path / "none"))
    with pytest.raises(LolatchError, match="make pex"):
        netlist.netlist_cells(["lolatch_inv"])
