"""Fit for a digital row (issues 12 and 23): the rules of lolatch.views.rowfit on synthetic cases, each
failing just past its limit and passing just inside; the platform, kit and GDS readers on small fake
files; the real platform's and kit's numbers; the real block (its layout and the LEF made from it) fits.

Needs: klayout (the fake GDS tests), $FLOW_HOME's ihp-sg13g2 platform and $PDK_ROOT/ihp-sg13g2 (marked
`tools` / `sim`): a missing one fails naming the fix.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from lolatch.errors import LolatchError
from lolatch.views import rowfit

from conftest import need_tools

PINS = {"d_l": "in", "clk_l": "in", "q": "out", "vddl": "inout", "vdd": "inout", "vss": "inout"}
W, H = 26.88, 7.56          # 56 sites of 0.48 µm, 2 rows of 3.78 µm (the fake platform's numbers)


# ----------------------------------------------------------------------------- a fake platform and kit
TECH_LEF = """VERSION 5.8 ;
MANUFACTURINGGRID 0.005 ;
LAYER Cont
  TYPE CUT ;
  WIDTH 0.16 ;
END Cont
""" + "".join(f"""LAYER {n}
  TYPE\t\tROUTING ;
  DIRECTION\t{d} ;
  PITCH\t\t{p} ;
  OFFSET\t{o} ;
  WIDTH\t\t{w} ;
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 10.0        0.21    0.24    0.60 ;
END {n}
""" for n, d, p, o, w in (("Metal1", "HORIZONTAL", 0.42, 0.0, 0.16), ("Metal2", "VERTICAL", 0.48, 0.0, 0.20),
                          ("Metal3", "HORIZONTAL", 0.42, 0.0, 0.20), ("Metal4", "VERTICAL", 0.48, 0.0, 0.20),
                          ("Metal5", "HORIZONTAL", 0.42, 0.0, 0.20), ("TopMetal1", "VERTICAL", 2.28, 1.64, 1.64),
                          ("TopMetal2", "HORIZONTAL", 4, 2, 2)))
CELL_LEF = """VERSION 5.8 ;
SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite
"""
CONFIG_MK = """export PROCESS = ihp-sg13g2
export TECH_LEF ?= $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF ?= $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
export PLACE_SITE = CoreSite
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
"""
TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
"""
PDN = """define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \\
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
"""


def fake_platform(tmp: Path, **edit) -> tuple[Path, Path]:
    """(platform folder, kit folder) in the real ones' formats; `edit` replaces a file's text."""
    p, kit = tmp / "platform", tmp / "kit"
    files = {p / "config.mk": CONFIG_MK, p / "lef" / "sg13g2_tech.lef": TECH_LEF,
             p / "lef" / "sg13g2_stdcell.lef": CELL_LEF, p / "make_tracks.tcl": TRACKS, p / "pdn.tcl": PDN,
             kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json":
                 '{\n  "drc_rules": {\n    "NW_b": 0.62,\n    "NW_b1": 1.8,\n    "NW_c": 0.31\n  }\n}\n'}
    for f, text in files.items():
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(edit.get(f.name, text))
    return p, kit


@pytest.fixture
def plat(tmp_path) -> dict:
    return rowfit.read_platform(*fake_platform(tmp_path))


def test_platform_numbers_come_from_its_files(tmp_path):
    p = rowfit.read_platform(*fake_platform(tmp_path))
    assert p["site"]["name"] == "CoreSite" and (p["site"]["width"], p["site"]["height"]) == (0.48, 3.78)
    assert p["site"]["from"].endswith("sg13g2_stdcell.lef")
    assert p["tracks"]["Metal2"]["x"] == (0.0, 0.42) and p["tracks"]["Metal1"]["y"] == (0.0, 0.48)
    # a layer that make_tracks.tcl leaves out: the tech LEF's pitch and offset (ORFS's bare make_tracks)
    assert p["tracks"]["TopMetal1"]["x"] == (1.64, 2.28)
    assert p["layers"]["Metal2"] == {"direction": "VERTICAL", "pitch": 0.48, "offset": 0.0, "width": 0.2}
    assert p["grid_layer"] == "TopMetal1"            # the followpins on Metal1 do not count
    assert p["nw_b1"] == 1.8 and p["nw_b1_from"].endswith("sg13g2_tech_default.json")


def test_platform_reader_names_what_it_cannot_read(tmp_path):
    with pytest.raises(LolatchError, match="sets no PLACE_SITE"):
        rowfit.read_platform(*fake_platform(tmp_path / "a", **{"config.mk": "export PROCESS = x\n"}))
    with pytest.raises(LolatchError, match="site CoreSite .* has no SIZE"):
        rowfit.read_platform(*fake_platform(tmp_path / "b", **{"sg13g2_stdcell.lef": "VERSION 5.8 ;\n"}))
    with pytest.raises(LolatchError, match="no power-grid stripe layer"):
        rowfit.read_platform(*fake_platform(tmp_path / "c", **{"pdn.tcl": PDN.splitlines()[1] + "\n"}))
    with pytest.raises(LolatchError, match="NW_b1"):
        rowfit.read_platform(*fake_platform(tmp_path / "d", **{"sg13g2_tech_default.json": '{"drc_rules": {}}'}))


# ----------------------------------------------------------------------------- a synthetic block that fits
STRAPS = {"vss": (0.6, 0.0, 26.28, 0.4), "vdd": (0.6, 3.58, 26.28, 3.98), "vddl": (0.6, 7.16, 26.28, 7.56)}
# signal pins 0.2 µm wide centred on Metal2 tracks x = 2.52, 5.04, 21.0 (k * 0.42)
SIGS = {"d_l": (2.42, 1.0, 2.62, 1.4), "clk_l": (4.94, 1.0, 5.14, 1.4), "q": (20.9, 1.0, 21.1, 1.4)}
WIRE = ("Metal3", (2.0, 1.5, 24.0, 1.7))                     # the block's own wiring, clear of the straps


def good_gds() -> dict:
    pins = [{"net": n, "layer": "Metal2", "labels": [n], "rect": list(r)} for n, r in {**STRAPS, **SIGS}.items()]
    metal = [{"net": p["net"], "layer": p["layer"], "rect": p["rect"]} for p in pins]
    metal += [{"net": "n1", "layer": WIRE[0], "rect": list(WIRE[1])},
              {"net": "vss", "layer": "Metal1", "rect": [0, 0, W, 0.3]}]
    return {"cell": "lolatch", "bbox": [0.0, 0.0, W, H], "boundary": None, "labels": [], "pins": pins,
            "metal": metal,
            "nwells": [{"net": "vdd", "rect": [0.0, 2.2, 4.0, H]},            # at the edge: allowed on vdd
                       {"net": "vddl", "rect": [6.0, 1.8, 12.0, H - 1.8]}]}   # exactly NW.b1 inside


def lef_text(size=(W, H), foreign=(0, 0), origin: tuple | None = (0, 0), pins: dict | None = None,
             obs: list | None = None, use: dict | None = None) -> str:
    """A small LEF: pins {name: [(layer, rect)]}, obs [(layer, rect)]."""
    pins = pins if pins is not None else {n: [("Metal2", r)] for n, r in {**SIGS, **STRAPS}.items()}
    obs = obs if obs is not None else [WIRE, ("Metal1", (0.0, 0.0, W, 0.3))]
    use = {**{n: rowfit.SUPPLIES.get(n, "SIGNAL") for n in pins}, **(use or {})}
    o = ["VERSION 5.7 ;", "MACRO lolatch", "  CLASS BLOCK ;"]
    if origin is not None:
        o.append(f"  ORIGIN {origin[0]} {origin[1]} ;")
    o += [f"  FOREIGN lolatch {foreign[0]} {foreign[1]} ;", f"  SIZE {size[0]} BY {size[1]} ;"]
    for n, shapes in pins.items():
        o += [f"  PIN {n}", "    DIRECTION INOUT ;", f"    USE {use[n]} ;", "    PORT"]
        for ly, r in shapes:
            o += [f"      LAYER {ly} ;", "        RECT " + " ".join(str(v) for v in r) + " ;"]
        o += ["    END", f"  END {n}"]
    if obs:
        o.append("  OBS")
        for ly, r in obs:
            o += [f"    LAYER {ly} ;", "      RECT " + " ".join(str(v) for v in r) + " ;"]
        o.append("  END")
    return "\n".join(o + ["END lolatch", "END LIBRARY", ""])


def probs(plat, lef=None, gds=None, rule: str | None = None) -> list[str]:
    out = rowfit.check(lef if lef is not None else lef_text(), gds if gds is not None else good_gds(), plat)
    return [p for p in out if rule is None or p.startswith(f"({rule})")]


def test_the_synthetic_block_fits(plat):
    assert probs(plat) == []


# ----------------------------------------------------------------------------- (a) origin and size
def test_origin_off_by_5_nm_fails(plat):
    g = good_gds()
    g["bbox"] = [-0.005, 0.0, W - 0.005, H]
    assert probs(plat, gds=g, rule="a") == [
        "(a) GDS origin: the bounding box starts at (-0.005, 0), not (0, 0): move the layout by (0.005, 0) µm"]
    assert any("FOREIGN lolatch 0.005 0" in p for p in probs(plat, lef=lef_text(foreign=(0.005, 0)), rule="a"))
    assert any("ORIGIN is None" in p for p in probs(plat, lef=lef_text(origin=None), rule="a"))
    assert any("ORIGIN is 0 0.005" in p for p in probs(plat, lef=lef_text(origin=(0, 0.005)), rule="a"))
    g = good_gds()
    g["boundary"] = [0.0, 0.0, W, H - 0.005]        # the wells and straps now reach 5 nm past its top
    got = probs(plat, gds=g, rule="a")
    assert "(a) GDS NWell reaches 0.005 µm past the top of the prBoundary; the kit's own cells reach 0 µm " \
           "past theirs on NWell (0.005 µm over)" in got
    assert any("LEF SIZE 26.88 BY 7.56 differs from the GDS prBoundary" in p for p in got)
    g = good_gds()
    g["boundary"] = [0.005, 0.0, W + 0.005, H]      # a prBoundary 5 nm off the origin
    assert any(p.startswith("(a) GDS origin: the prBoundary starts at (0.005, 0)") for p in probs(plat, gds=g, rule="a"))


KIT_OVER = {"NWell": [0.3, 0.0, 0.3, 0.39], "Metal1": [0.0, 0.22, 0.005, 0.22]}


def _past(plat, layer_net: tuple, box: tuple, kind: str = "metal") -> list[str]:
    """Problems of rule (a) for the good block with its prBoundary drawn and one more shape."""
    g = good_gds()
    g["boundary"] = [0.0, 0.0, W, H]
    layer, net = layer_net
    if kind == "nwell":
        g["nwells"].append({"net": net, "rect": list(box)})
    else:
        g["metal"].append({"net": net, "layer": layer, "rect": list(box)})
    return probs(plat, gds=g, rule="a")


@pytest.mark.parametrize("top,bad", [(H + 0.39, False), (H + 0.395, True)])
def test_a_vdd_well_may_reach_past_the_top_as_far_as_the_kits_cells(plat, top, bad):
    plat = {**plat, "overhang": KIT_OVER}
    got = _past(plat, ("NWell", "vdd"), (-0.3, H - 2.0, 4.0, top), kind="nwell")
    assert bool(got) == bad
    if bad:
        assert got == ["(a) GDS NWell reaches 0.395 µm past the top of the prBoundary; the kit's own cells "
                       "reach 0.39 µm past theirs on NWell (0.005 µm over)"]


@pytest.mark.parametrize("left,bad", [(-0.3, False), (-0.305, True)])
def test_a_well_past_the_side_as_far_as_the_kits_cells(plat, left, bad):
    got = _past({**plat, "overhang": KIT_OVER}, ("NWell", "vdd"), (left, H - 2.0, 4.0, H), kind="nwell")
    assert bool(got) == bad


def test_metal2_may_not_reach_past_the_boundary_at_all(plat):
    got = _past({**plat, "overhang": KIT_OVER}, ("Metal2", "vdd"), (1.0, H - 0.2, 3.0, H + 0.005))
    assert got == ["(a) GDS Metal2 reaches 0.005 µm past the top of the prBoundary; the kit's own cells reach "
                   "0 µm past theirs on Metal2 (0.005 µm over)"]


@pytest.mark.parametrize("net,bad", [("vss", False), ("vdd", False), ("n1", True), ("vddl", True)])
def test_only_a_rails_metal1_reaches_past_the_boundary(plat, net, bad):
    got = _past({**plat, "overhang": KIT_OVER}, ("Metal1", net), (0.0, -0.22, W, 0.2))
    assert bool(got) == bad
    if bad:
        assert got[0].startswith(f"(a) GDS Metal1 of {net} at (0 -0.22 26.88 0.2) reaches past the prBoundary")


def test_size_must_be_the_gds_box(plat):
    p = probs(plat, lef=lef_text(size=(W, H + 0.005)), rule="a")
    assert len(p) == 1 and "by 0 x 0.005 µm" in p[0]


# ----------------------------------------------------------------------------- (b) rows and sites
@pytest.mark.parametrize("w,h,bad", [(W, H, []), (W + 0.005, H, ["width"]), (W, H + 0.005, ["height"]),
                                     (W - 0.005, H - 0.005, ["height", "width"]), (0.48, 3.78, []),
                                     (15.84, 3.78, []), (15.84, 3.77, ["height"]), (15.835, 3.78, ["width"])])
def test_height_in_rows_and_width_in_sites(plat, w, h, bad):
    g = good_gds()
    g["bbox"] = [0.0, 0.0, w, h]
    got = probs(plat, lef=lef_text(size=(w, h)), gds=g, rule="b")
    assert [p.split()[1] for p in got] == bad
    if "width" in bad and w > W:
        assert "0.005 µm over 56 (26.88), 0.475 µm short of 57 (27.36)" in got[0]


def test_todays_height_is_named_with_its_rows(plat):
    got = probs(plat, lef=lef_text(size=(26.89, 3.84)), gds={**good_gds(), "bbox": [0, 0, 26.89, 3.84]}, rule="b")
    assert got[0] == ("(b) height 3.84 µm is 1.016 rows of 3.78 µm (CoreSite): 0.06 µm over 1 (3.78), 3.72 µm "
                      "short of 2 (7.56)")


# ----------------------------------------------------------------------------- (c) wells
def _well(side: str, d: float, net: str = "vddl") -> dict:
    x1, y1, x2, y2 = 6.0, 1.8, 12.0, H - 1.8
    x1, y1, x2, y2 = {"left": (d, y1, x2, y2), "bottom": (x1, d, x2, y2), "right": (x1, y1, W - d, y2),
                      "top": (x1, y1, x2, H - d)}[side]
    return {"net": net, "rect": [round(v, 6) for v in (x1, y1, x2, y2)]}


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_vddl_well_keeps_nw_b1_from_every_edge(plat, side):
    g = good_gds()
    g["nwells"][1] = _well(side, 1.80)
    assert probs(plat, gds=g, rule="c") == []
    g["nwells"][1] = _well(side, 1.79)
    got = probs(plat, gds=g, rule="c")
    assert len(got) == 1 and f"1.79 µm from the {side} edge (0.01 short)" in got[0] and "NW.b1" in got[0]


def test_only_a_vdd_well_may_reach_the_edge(plat):
    g = good_gds()
    g["nwells"] = [{"net": "vdd", "rect": [0.0, 0.0, W, H]}]
    assert probs(plat, gds=g, rule="c") == []
    for net, says in (("", "no named net"), ("$7", "no named net"), ("vdd,vddl", "net vdd,vddl"), ("vddl", "net vddl")):
        g["nwells"] = [{"net": net, "polygon": [(0, 2.0), (0, H), (3.0, H), (3.0, 2.0)]}]
        got = probs(plat, gds=g, rule="c")
        assert len(got) == 1 and says in got[0] and "0 µm from the left edge (1.8 short)" in got[0]


# ----------------------------------------------------------------------------- (d) supplies
def test_supply_pins_must_be_straps_on_metal2_or_above(plat):
    pins = {n: [("Metal2", r)] for n, r in {**SIGS, **STRAPS}.items()}
    pins["vdd"] = pins["vdd"] + [("Metal1", (0.0, 3.63, W, 3.93))]
    got = probs(plat, lef=lef_text(pins=pins), rule="d")
    assert got == ["(d) LEF pin vdd has PORT shapes below Metal2: 1 on Metal1; the supply pins must be straps "
                   "on Metal2 or above"]
    pins["vdd"] = [("Metal1", (0.0, 3.63, W, 3.93))]
    assert "(d) LEF pin vdd has no strap on Metal2 or above" in probs(plat, lef=lef_text(pins=pins), rule="d")
    assert probs(plat, lef=lef_text(use={"vss": "POWER"}), rule="d") == [
        "(d) LEF pin vss is USE POWER, must be USE GROUND"]
    pins = {n: [("Metal4", r)] for n, r in STRAPS.items()}                # straps higher up are fine
    assert probs(plat, lef=lef_text(pins={**{n: [("Metal2", r)] for n, r in SIGS.items()}, **pins}), rule="d") == []


@pytest.mark.parametrize("layer,y0,bad", [
    ("Metal3", 3.975, True),          # 5 nm over the vdd strap (3.58 .. 3.98)
    ("Metal3", 3.98, False),          # touching its edge: not over it
    ("Metal3", 3.985, False),         # 5 nm clear
    ("Metal2", 3.975, True),          # OBS covering the strap on its own layer
    ("TopMetal1", 3.975, True),       # the layer the grid vias down from
    ("TopMetal2", 3.975, False),      # above it
    ("Metal1", 3.0, False),           # below the strap
])
def test_nothing_of_the_block_over_a_strap_in_the_lef(plat, layer, y0, bad):
    got = probs(plat, lef=lef_text(obs=[WIRE, (layer, (10.0, y0, 10.5, y0 + 0.3))]), rule="d")
    assert bool(got) == bad
    if bad:
        assert got == [f"(d) LEF OBS on {layer} lies over the vdd strap Metal2 (0.6 3.58 26.28 3.98): 0.0025 µm²"]


def test_another_pin_over_a_strap_fails(plat):
    pins = {n: [("Metal2", r)] for n, r in {**SIGS, **STRAPS}.items()}
    pins["q"] = pins["q"] + [("Metal3", (20.0, 0.2, 20.5, 1.2))]
    assert probs(plat, lef=lef_text(pins=pins), rule="d") == [
        "(d) LEF pin q on Metal3 lies over the vss strap Metal2 (0.6 0 26.28 0.4): 0.1 µm²"]


@pytest.mark.parametrize("net,y0,bad", [("n2", 3.975, True), ("n2", 3.985, False), ("vdd", 3.5, False),
                                        ("", 3.975, True)])
def test_nothing_of_another_net_over_a_strap_in_the_gds(plat, net, y0, bad):
    g = good_gds()
    g["metal"].append({"net": net, "layer": "Metal3", "rect": [10.0, y0, 10.5, y0 + 0.3]})
    got = probs(plat, gds=g, rule="d")
    assert bool(got) == bad
    if bad:
        who = net or "an unnamed net"
        assert got == [f"(d) GDS Metal3 of {who} at (10 3.975 10.5 4.275) lies over the vdd strap Metal2 "
                       "(0.6 3.58 26.28 3.98): 0.0025 µm²"]


def test_a_supply_pinned_on_metal1_only_has_no_strap_in_the_gds(plat):
    g = good_gds()
    for p in g["pins"]:
        if p["net"] == "vddl":
            p["layer"] = "Metal1"
    assert probs(plat, gds=g, rule="d") == ["(d) GDS has no .pin strap of vddl on Metal2 or above"]


# ----------------------------------------------------------------------------- (e) signal pins on tracks
def _moved(dx: float = 0.0, dy: float = 0.0, name: str = "q", layer: str = "Metal2", rect=None):
    r = rect or SIGS[name]
    r = tuple(round(v + d, 6) for v, d in zip(r, (dx, dy, dx, dy)))
    g = good_gds()
    for p in g["pins"]:
        if p["net"] == name:
            p["rect"], p["layer"] = list(r), layer
    pins = {n: [("Metal2", rr)] for n, rr in {**SIGS, **STRAPS}.items()}
    pins[name] = [(layer, r)]
    return lef_text(pins=pins), g


def test_a_pin_5_nm_off_its_track_fails(plat):
    text, g = _moved(0.0)
    assert probs(plat, text, g, rule="e") == []
    text, g = _moved(0.005)
    got = probs(plat, text, g, rule="e")
    assert got == [
        "(e) LEF pin q: no PORT shape holds an on-track wire, e.g. Metal2 (20.905 1 21.105 1.4) off the Metal2 "
        "tracks (x = 0 + k*0.42, wire 0.2 µm): nearest vertical track x=21 is 5 nm outside the centre range "
        "[21.005, 21.005]",
        "(e) GDS pin q Metal2 (20.905 1 21.105 1.4) off the Metal2 tracks (x = 0 + k*0.42, wire 0.2 µm): nearest "
        "vertical track x=21 is 5 nm outside the centre range [21.005, 21.005]"]
    # along the track the pin may sit anywhere
    text, g = _moved(0.0, 0.005)
    assert probs(plat, text, g, rule="e") == []


def test_a_wider_pin_has_room_for_the_wire(plat):
    wide = (20.9, 1.0, 21.11, 1.4)                           # 0.21 µm: wire centres in [21.0, 21.01]
    assert probs(plat, *_moved(0.0, rect=wide), rule="e") == []
    assert probs(plat, *_moved(-0.01, rect=wide), rule="e") == []
    got = probs(plat, *_moved(0.005, rect=wide), rule="e")
    assert len(got) == 2 and all("5 nm outside the centre range [21.005, 21.015]" in p for p in got)


def test_a_horizontal_layer_uses_its_horizontal_tracks(plat):
    m3 = (20.0, 0.86, 20.4, 1.06)                            # Metal3: y tracks every 0.48, wire 0.2
    assert probs(plat, *_moved(rect=m3, layer="Metal3"), rule="e") == []
    got = probs(plat, *_moved(dy=-0.005, rect=m3, layer="Metal3"), rule="e")
    assert len(got) == 2 and all("nearest horizontal track y=0.96 is 5 nm outside" in p for p in got)


def test_a_narrow_or_missing_pin_fails(plat):
    text, g = _moved(rect=(20.92, 1.0, 21.08, 1.4))          # 0.16 µm: no 0.2 µm wire fits
    got = probs(plat, text, g, rule="e")
    assert len(got) == 2 and all("narrower than the 0.2 µm wire" in p for p in got)
    g = good_gds()
    g["pins"] = [p for p in g["pins"] if p["net"] != "d_l"]
    assert probs(plat, gds=g, rule="e") == ["(e) GDS has no .pin shape labelled d_l"]


def test_a_polygon_pin_fits_where_it_is_wide_enough():
    plat = {"layers": {"Metal2": {"direction": "VERTICAL", "width": 0.2}}, "tracks": {"Metal2": {"x": (0.0, 0.42)}}}
    ell = {"polygon": [(20.0, 1.0), (20.0, 1.2), (20.9, 1.2), (20.9, 1.6), (21.1, 1.6), (21.1, 1.0)]}   # L
    assert rowfit.track_fit(rowfit.rects(ell), "Metal2", plat) == (True, "")
    notch = {"polygon": [(20.9, 1.0), (20.9, 1.15), (20.95, 1.15), (20.95, 1.25), (20.9, 1.25), (20.9, 1.4),
                         (21.1, 1.4), (21.1, 1.0)]}          # 0.2 wide but a notch: 0.15 high pieces
    assert rowfit.track_fit(rowfit.rects(notch), "Metal2", plat)[0] is False


def test_shapes_as_rectangles():
    ring_part = {"polygon": [(0, 0), (0, 2), (1, 2), (1, 1), (2, 1), (2, 0)]}
    rs = rowfit.rects(ring_part)
    assert sorted(rs) == [(0, 0, 2, 1), (0, 1, 1, 2)]
    assert rowfit.overlap(rs, [(0.5, 0.5, 1.5, 1.5)]) == pytest.approx(0.75)
    assert rowfit.rects(("rect", (2, 2, 1, 1))) == [(1, 1, 2, 2)]


# ----------------------------------------------------------------------------- the GDS reader, the LEF writer
FAKE_GDS = r"""
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("lolatch")
L = lambda l, d: ly.layer(l, d)
g = lambda k, v: int(globals().get(k, v))
W, H = 26880, 7560
B = lambda *v: db.Box(*v)
def pin(name, layer, box):
    for d in (0, 2):
        top.shapes(L(layer, d)).insert(box)
    top.shapes(L(layer, 25)).insert(db.Text(name, box.center().x, box.center().y))
for name, y0 in (("vss", 0), ("vdd", 3580), ("vddl", 7160)):         # Metal1 rail, Metal2 strap, Via1
    top.shapes(L(8, 0)).insert(B(0, y0, W, y0 + 300 if name == "vss" else y0 + 400))
    top.shapes(L(19, 0)).insert(B(700, y0 + 100, 890, y0 + 290))
    pin(name, 10, B(600, y0, 26280, y0 + 400))
# the vdd well to the right edge, tied (Activ without pSD, Cont, Metal1 into the vdd rail)
top.shapes(L(31, 0)).insert(B(23000, 2200, W, H))
top.shapes(L(1, 0)).insert(B(24000, 3000, 24300, 3300))
top.shapes(L(6, 0)).insert(B(24070, 3070, 24230, 3230))
top.shapes(L(8, 0)).insert(B(24000, 3000, 24300, 3980))
# the vddl well NW.b1 inside, tied up to the vddl strap (Metal1, Via1, Metal2)
x0 = g("wellx", 6000)
top.shapes(L(31, 0)).insert(B(x0, 1800, 12000, H - 1800))
top.shapes(L(1, 0)).insert(B(7000, 4400, 7300, 4700))
top.shapes(L(6, 0)).insert(B(7070, 4470, 7230, 4630))
top.shapes(L(8, 0)).insert(B(7000, 4400, 7300, 4900))
top.shapes(L(19, 0)).insert(B(7055, 4655, 7245, 4845))
top.shapes(L(10, 0)).insert(B(6950, 4600, 7350, 7200))
# a pmos in the vddl well (Activ under pSD): its drain metal is labelled, it must not name the well
top.shapes(L(1, 0)).insert(B(9000, 3000, 10000, 3500))
top.shapes(L(14, 0)).insert(B(8900, 2900, 10100, 3600))
top.shapes(L(6, 0)).insert(B(9100, 3100, 9260, 3260))
top.shapes(L(8, 0)).insert(B(9000, 3050, 9400, 3300))
top.shapes(L(8, 25)).insert(db.Text("n_x", 9200, 3150))
if g("floating", 0):
    top.shapes(L(31, 0)).insert(B(20000, 5000, 22000, H))
for name, x in (("d_l", 2520), ("clk_l", 5040), ("q", 21000 + g("qoff", 0))):
    pin(name, 10, B(x - 100, 1000, x + 100, 1400))
top.shapes(L(30, 0)).insert(B(2000, 1500, 24000, 1700))
top.shapes(L(30, 25)).insert(db.Text("n1", 3000, 1600))
if g("over", 0):
    top.shapes(L(30, 0)).insert(B(10000, 3500, 10500, 3700))
ly.write(out)
"""


def fake_gds(tmp: Path, **rd) -> Path:
    need_tools("klayout")
    tmp.mkdir(parents=True, exist_ok=True)
    s, out = tmp / "make_gds.py", tmp / "lolatch.gds"
    s.write_text(FAKE_GDS)
    args = ["klayout", "-zz", "-r", str(s), "-rd", f"out={out}"]
    for k, v in rd.items():
        args += ["-rd", f"{k}={v}"]
    subprocess.run(args, check=True, capture_output=True, timeout=120)
    return out


def test_gds_reader_finds_each_wells_net_from_its_tie(tmp_path):
    need_tools("klayout")
    g = rowfit.read_gds(fake_gds(tmp_path, floating=1), "lolatch", tmp_path / "r")
    assert g["bbox"] == [0.0, 0.0, W, H] and g["boundary"] is None
    wells = sorted((w["net"] if not w["net"].startswith("$") else "", tuple(w["rect"])) for w in g["nwells"])
    assert wells == [("", (20.0, 5.0, 22.0, H)), ("vdd", (23.0, 2.2, W, H)), ("vddl", (6.0, 1.8, 12.0, 5.76))]
    strap = [p for p in g["pins"] if p["labels"] == ["vdd"]]
    assert [(p["net"], p["layer"], p["rect"]) for p in strap] == [("vdd", "Metal2", [0.6, 3.58, 26.28, 3.98])]
    assert {m["net"] for m in g["metal"] if m["layer"] == "Metal3"} == {"n1"}


# ----------------------------------------------------------------------------- the real platform and block
def _real_platform() -> dict:
    from lolatch.tools import kit_root
    from lolatch.views import dropin
    try:
        return rowfit.read_platform(dropin.platform(), kit_root())
    except LolatchError as e:
        pytest.fail(f"the row-fit rules read OpenROAD-flow-scripts' ihp-sg13g2 platform and the kit: {e}",
                    pytrace=False)


@pytest.mark.tools
def test_the_real_platforms_numbers():
    p = _real_platform()
    assert (p["site"]["name"], p["site"]["width"], p["site"]["height"]) == ("CoreSite", 0.48, 3.78)
    assert p["grid_layer"] == "TopMetal1" and p["nw_b1"] == 1.8
    assert p["tracks"]["Metal2"]["x"] == (0.0, 0.42) and p["layers"]["Metal2"]["direction"] == "VERTICAL"


@pytest.mark.tools
def test_the_kits_cells_reach_past_their_boundary_only_with_wells_ties_and_rails(tmp_path):
    from lolatch.tools import kit_root
    need_tools("klayout", kit=True, what="the kit's standard-cell overhang")
    over = rowfit.kit_overhang(kit_root(), tmp_path)
    assert over["NWell"] == [0.3, 0.0, 0.3, 0.39]
    assert over["Metal1"][1] == over["Metal1"][3] == 0.22       # the rails, 0.44 um wide on the row edges
    assert not any(k.startswith(("Metal2", "Metal3", "Via", "TopMetal")) for k in over), over


@pytest.mark.tools
def test_the_kit_reader_names_a_missing_gds(tmp_path):
    with pytest.raises(LolatchError, match="standard-cell GDS"):
        rowfit.kit_overhang(tmp_path / "nokit", tmp_path / "w")


@pytest.mark.tools
def test_the_generators_site_and_row_are_the_platforms():
    """The layout generator's row pitch and site (layout/lolatch_floorplan.py) are the platform's SITE."""
    import sys
    from lolatch.paths import ROOT
    sys.path.insert(0, str(ROOT / "layout"))
    import lolatch_floorplan as FP
    site = _real_platform()["site"]
    assert (FP.TWO_ROW["site"] / 1000, FP.TWO_ROW["pitch"] / 1000) == (site["width"], site["height"])
    assert FP.PIN_TRACK_PITCH / 1000 == _real_platform()["tracks"]["Metal2"]["x"][1]
    assert FP.EDGE_CLEAR / 1000 == _real_platform()["nw_b1"]


@pytest.mark.sim
def test_the_block_fits_a_digital_row(tmp_path):
    """The real block: its layout (built as `make layout` builds it) and the LEF made from it as `make
    views` makes it fit every rule; the LEF's supply pins are its straps."""
    from lolatch import signoff
    from lolatch.tools import kit_root
    from lolatch.views import build, dropin, lef
    need_tools("klayout", "xschem", kit=True, what="the row fit of the block")
    gds = signoff.build_layout(signoff.BLOCK)
    pins = build.symbol()
    text = lef.render(lef.gds_geometry(gds, signoff.BLOCK, tmp_path / "lef"), pins)
    (tmp_path / "lolatch.lef").write_text(text)
    assert rowfit.run(gds, signoff.BLOCK, tmp_path / "lolatch.lef", dropin.platform(), kit_root(), tmp_path) == []
    parsed = lef.parse(text)
    width = parsed["size"][0]
    for name in rowfit.SUPPLIES:         # one strap across the cell each, nothing grown from it
        (layer, shapes), = parsed["pins"][name]["shapes"].items()
        assert layer in ("Metal3", "Metal4") and len(shapes) == 1, (name, layer, shapes)
        kind, (x1, _, x2, _) = shapes[0]
        assert kind == "rect" and x2 - x1 > 0.9 * width, (name, shapes)
    assert parsed["foreign"][1:] == (0.0, 0.0) and parsed["origin"] == (0.0, 0.0)
