"""Pins are pins (issue 12, item 3): a cell's pins are its schematic ports and nothing else.

- LVS checks the ports both ways (`lolatch.signoff.kit.run_lvs`, read by src/lolatch/data/dbread.py):
  a schematic port without a layout pin fails, and so does a layout pin (a label on a pin/text layer
  the kit's LVS deck reads: Metal1.text 8/25, Metal2.text 10/25, ...) that is not a schematic port.
- Internal nets are still named for Magic, whose R+C extraction drops the capacitors of unnamed nets:
  by a text on the metal's drawing layer (`pex.NET_LABEL_LAYERS`: Metal1 8/0, Metal2 10/0), which
  Magic attaches to the metal and the LVS deck does not read.

The small cases are copies of a built cell's GDS (under build/test_pins/) made by a KLayout Python
script: `clean` moves every label on a pin/text layer that is not a port of the cell to the drawing
layer of the same metal; `plant` does that and puts one of those internal names back on Metal1.text
(8/25) at its place: one extra pin over an internal net; `unname` deletes the internal names.
Tests marked `sim` need KLayout, Magic and $PDK_ROOT/ihp-sg13g2 (they fail naming the fix otherwise).
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import pytest

from lolatch.errors import LolatchError
from lolatch.paths import build_dir
from lolatch.signoff import layout as L
from lolatch.signoff import pex

CASES = Path(__file__).resolve().parent / "cases"

# KLayout Python (run with kit.python_exe()): argv = IN OUT MODE CELL PORTS(comma) [NAME]
_COPY = r'''
import json, sys
import klayout.db as kdb
src, dst, mode, cell, ports = sys.argv[1:6]
want = sys.argv[6] if len(sys.argv) > 6 else ""
ports = {p.lower() for p in ports.split(",") if p}
ly = kdb.Layout()
ly.read(src)
top = ly.cell(cell)
if top is None:
    sys.exit(f"no cell {cell} in {src}")
PINTEXT = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
out = {"moved": [], "names": [], "planted": None}
for layer in PINTEXT:
    for dt in (25, 2):
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        for sh in list(top.shapes(li).each()):
            if sh.is_text() and sh.text.string.lower() not in ports:
                t = sh.text.dup()
                top.shapes(li).erase(sh)
                if mode != "unname":
                    top.shapes(ly.layer(layer, 0)).insert(t)
                out["moved"].append(f"{t.string} {layer}/{dt}")
# the internal names on the drawing layers, Metal1 first: [name, layer, x, y]
for layer in PINTEXT:
    li = ly.find_layer(layer, 0)
    if li is None:
        continue
    for sh in list(top.shapes(li).each()):
        if sh.is_text() and sh.text.string.lower() not in ports:
            t = sh.text
            out["names"].append([t.string, layer, t.trans.disp.x, t.trans.disp.y])
            if mode == "unname":
                top.shapes(li).erase(sh)
if mode == "plant":
    m1 = [n for n in out["names"] if n[1] == 8 and (not want or n[0] == want)]
    if not m1:
        sys.exit(f"{cell}: no internal net named on Metal1 (8/0) to plant a pin on")
    name, _, x, y = m1[0]
    top.shapes(ly.layer(8, 25)).insert(kdb.Text(name, kdb.Trans(x, y)))
    out["planted"] = name
ly.write(dst)
print(json.dumps(out))
'''


def _copy(gds: Path, cell: str, ports: list[str], mode: str, name: str = "") -> tuple[Path, dict]:
    from lolatch.signoff import kit
    d = build_dir() / "test_pins"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "copy_gds.py"
    script.write_text(_COPY)
    out = d / f"{cell}-{mode}.gds"
    r = subprocess.run([kit.python_exe(), str(script), str(gds), str(out), mode, cell, ",".join(ports), name],
                       capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        raise LolatchError(f"copying {cell} ({mode}) failed: {r.stderr.strip()[-400:]}")
    return out, json.loads(r.stdout)


def _texts(gds: Path, cell: str, ports: list[str]) -> list[str]:
    """The non-port labels of `cell` on its pin/text layers (what LVS sees as extra pins)."""
    _, info = _copy(gds, cell, ports, "clean")
    return sorted({m.split()[0] for m in info["moved"]})


# ------------------------------------------------------------------------------------------- unit
def test_magic_netlist_with_an_unnamed_net_fails_naming_it():
    """Magic's R+C output drops the capacitors of an unnamed net (a_<x>_<y>#): the drop-in refuses it
    and names the net and the fix, instead of losing the coupling silently."""
    rc = (CASES / "magic_rc_mini.spice").read_text()
    c = (CASES / "magic_c_mini.spice").read_text()
    # as Magic writes it when y carries no name: y -> a_12_34#, and the R+C netlist has no y coupling
    c_un = re.sub(r"\by\b", "a_12_34#", c)
    rc_un = re.sub(r"\by\b", "a_12_34", rc.replace("C0 a y 0.4f\n", ""))
    with pytest.raises(LolatchError, match=r"a_12_34#.*drawing layer \(Metal1 8/0, Metal2 10/0\)"):
        pex.dropin(rc_un, "inv", ["a", "a_12_34", "vdd", "vss"], c_un)
    lost = pex.lost_coupling(rc_un, c_un)
    assert lost == {("a", "a_12_34#"): pytest.approx(0.4e-15)}
    assert pex.lost_coupling(rc, c) == {}                      # named: nothing lost
    text, s = pex.dropin(rc, "inv", ["a", "y", "vdd", "vss"], c)
    assert s["c_total_f"] == pytest.approx(1.8e-15)


def test_net_label_layers_are_the_metals_drawing_layers():
    assert pex.NET_LABEL_LAYERS["Metal1"] == (8, 0) and pex.NET_LABEL_LAYERS["Metal2"] == (10, 0)
    assert all(d == 0 for _, d in pex.NET_LABEL_LAYERS.values())


# ------------------------------------------------------------------------------------------- sim
@pytest.fixture(scope="module")
def built():
    from conftest import need_tools
    need_tools("klayout", "magic", "xschem", kit=True, what="the pin tests")
    return L.build()


@pytest.mark.sim
def test_the_kit_reads_net_labels_where_pex_says():
    """The reason for NET_LABEL_LAYERS, read from the kit: Magic's GDS input turns a text on 8/0 and
    10/0 into a label on the metal (m1, m2); the KLayout LVS deck reads labels only from x/25 (and
    63/0 for its device markers), never from 8/0 or 10/0."""
    from lolatch.tools import kit_root
    tech = kit_root() / "libs.tech"
    cifin = (tech / "magic" / "ihp-sg13g2-cifin.tech").read_text()
    assert re.search(r"^\s*calma\s+MET1\s+8\s+0\b", cifin, re.M)
    assert re.search(r"^\s*calma\s+MET2\s+10\s+0\b", cifin, re.M)
    for m, cif in (("m1", "MET1"), ("m2", "MET2")):
        block = re.search(rf"^\s*layer\s+{m}\s+\S+\n((?:\s+(?!layer\b)\S.*\n)+)", cifin, re.M)
        assert block and re.search(rf"^\s*labels\s+{cif}\s*$", block.group(1), re.M), m
    lvs = "\n".join(p.read_text() for p in (tech / "klayout" / "tech" / "lvs").rglob("*.lvs"))
    read = set(re.findall(r"labels\((\d+),\s*(\d+)\)", lvs))
    assert ("8", "25") in read and ("10", "25") in read
    for layer, dt in pex.NET_LABEL_LAYERS.values():
        assert (str(layer), str(dt)) not in read, (layer, dt)


def _small_cell(built) -> tuple[str, list[str], str]:
    """The first stand-alone cell with an internal net named on Metal1 (after `clean`)."""
    from lolatch import signoff
    for cell in ("lolatch_c2inv", "lolatch_dffa", "lolatch_dffb", "lolatch_ls", "lolatch_clkgen",
                 "lolatch_tg", "lolatch_inv"):
        ports = signoff.ports(cell)
        _, info = _copy(built["gds"], cell, ports, "clean")
        m1 = [n for n in info["names"] if n[1] == 8]
        if m1:
            return cell, ports, m1[0][0]
    pytest.fail("no stand-alone cell names an internal net on Metal1 8/0 (or on 8/25 to move there): "
                "the generator must name internal nets on pex.NET_LABEL_LAYERS", pytrace=False)


@pytest.mark.sim
def test_an_extra_pin_on_metal1_text_fails_lvs_and_its_absence_matches(built):
    from lolatch import signoff
    cell, ports, name = _small_cell(built)
    clean, _ = _copy(built["gds"], cell, ports, "clean")
    r = signoff.run_lvs(clean, cell, run_dir=build_dir() / "test_pins" / f"lvs_{cell}_clean")
    assert r["match"], {k: r[k] for k in ("port_mismatch", "extra_layout_pins", "unmatched_devices")}
    assert sorted(p.lower() for p in r["layout_pins"]) == sorted(p.lower() for p in ports)
    assert r["extra_layout_pins"] == []

    planted, info = _copy(built["gds"], cell, ports, "plant", name)
    assert info["planted"] == name
    r = signoff.run_lvs(planted, cell, run_dir=build_dir() / "test_pins" / f"lvs_{cell}_plant")
    assert not r["match"]
    assert r["extra_layout_pins"] == [name]
    assert any(m.startswith(f"{name}:") and "not a schematic port" in m for m in r["port_mismatch"])
    # the deck itself still matches: only the port check sees the extra pin
    assert r["xref_match"] and r["log_says_match"]


@pytest.mark.sim
def test_a_missing_pin_still_fails(built):
    """The other direction, kept: a schematic port without a layout pin (its label moved off the
    pin/text layer) fails LVS, naming the port."""
    from lolatch import signoff
    cell, ports, _ = _small_cell(built)
    gone = ports[0]
    # treat `gone` as internal: its label goes to the drawing layer, so the layout has no pin for it
    copy, info = _copy(built["gds"], cell, [p for p in ports if p != gone], "clean")
    assert any(m.split()[0].lower() == gone.lower() for m in info["moved"])
    r = signoff.run_lvs(copy, cell, run_dir=build_dir() / "test_pins" / f"lvs_{cell}_nopin")
    assert not r["match"]
    assert any(m.startswith(f"{gone}:") for m in r["port_mismatch"]), r["port_mismatch"]


@pytest.mark.sim
def test_the_block_fails_exactly_on_its_extra_pins_and_matches_with_its_six(built):
    """On the real block: LVS names every non-port label on a pin/text layer as an extra pin (the
    layout of 16 Dec has 20 of them, 26 pins in all, and fails); with those names moved to the
    drawing layers the block has its six pins and matches."""
    from lolatch import signoff
    ports = signoff.ports(L.BLOCK)
    extra = _texts(built["gds"], L.BLOCK, ports)
    r = signoff.run_lvs(built["gds"], L.BLOCK, run_dir=build_dir() / "test_pins" / "lvs_block")
    assert sorted(r["extra_layout_pins"]) == extra
    assert r["match"] == (not extra)
    clean, _ = _copy(built["gds"], L.BLOCK, ports, "clean")
    r = signoff.run_lvs(clean, L.BLOCK, run_dir=build_dir() / "test_pins" / "lvs_block_clean")
    assert r["match"], r["port_mismatch"]
    assert sorted(p.lower() for p in r["layout_pins"]) == sorted(p.lower() for p in ports)


@pytest.mark.sim
def test_names_on_the_drawing_layers_keep_magics_coupling(built):
    """The block extracted with its internal names on the drawing layers has the same capacitance, in
    total and net by net, as the layout as built; with no internal names Magic's R+C netlist loses the
    coupling and the extraction fails naming the unnamed nets."""
    from lolatch import signoff
    ports = signoff.ports(L.BLOCK)
    run = build_dir() / "test_pins" / "pex"
    clean, info = _copy(built["gds"], L.BLOCK, ports, "clean")
    assert info["names"], "the block names no internal net on the drawing layers"
    per = {}
    for tag, gds in (("built", built["gds"]), ("clean", clean)):
        s = pex.extract(gds, L.BLOCK, ports, run / tag, run / f"{tag}.spice")
        c = {}
        caps = pex._caps((run / tag / f"{L.BLOCK}_conly.spice").read_text())
        assert not [t for a, b, _ in caps for t in (a, b) if t.endswith("#")]    # every net has a name
        for a, b, v in caps:
            for n in {pex._net(a), pex._net(b)}:
                c[n] = c.get(n, 0.0) + v
        per[tag] = (s["c_total_f"], c)
    assert per["clean"][0] == pytest.approx(per["built"][0], rel=1e-6, abs=1e-21)
    assert per["clean"][1].keys() == per["built"][1].keys()
    for n, v in per["built"][1].items():
        assert per["clean"][1][n] == pytest.approx(v, rel=1e-6, abs=1e-21), n
    unnamed, _ = _copy(built["gds"], L.BLOCK, ports, "unname")
    with pytest.raises(LolatchError, match="without a name"):
        pex.extract(unnamed, L.BLOCK, ports, run / "unnamed", run / "unnamed.spice")
