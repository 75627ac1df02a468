"""Per-net capacitance of the block `lolatch`: the schematic's device load against the extracted wiring
(issue 12, item 4).

Three figures per net, all in farads (names end in `_f`):

1. **Schematic load** (`block_load`, per circuit `node_load_f`): the gate + diffusion capacitance the
   kit's models put on the net, from ngspice on the block's flattened schematic (xschem LVS netlist,
   sizes resolved per instance, devices `sg13_lv_nmos` / `sg13_lv_pmos` with the model's own
   pre-layout diffusion and fringe estimate, as every schematic bench simulates them; the extracted
   netlist's devices carry the layout's own AS/AD and pre_layout=0 instead). Method: a DC operating point of the free
   circuit; then every net is held by an ideal voltage source at its operating-point voltage, and for
   each net in turn its source alone gets a 1 V AC amplitude: the AC current it delivers is
   I = (G + j w C) * 1 V, so C = -Im(I) / (2 pi f). With every other net held (an AC ground) no other
   node responds, so C is the net's self capacitance: every device charge that moves with the net's
   voltage (intrinsic gate charge, gate overlap and fringe, source/drain junctions), each capacitance
   to another net counted once, without Miller factor. This is the diagonal of the capacitance matrix,
   the same sum the wire column takes (ground + every coupling, each once). PSP is quasi-static here
   (no NQS), so the result does not depend on the frequency; f = 100 MHz lies far below the only
   internal pole (gate resistance, about 200 ohm x 1 fF, i.e. ~800 GHz). The capacitances depend on
   bias: the figure is the mean over the four static states of the inputs (d_l, clk_l each 0 or VDDL),
   at typical (mos_tt, 27 C, VDD 1.2 V, VDDL 0.9 V); `block_load` keeps each state's figure.
   The method is checked on a tiny case (`inverter_pair`): inverter -> inverter, the middle node must
   equal (within 2 %) the sum of the PSP operating-point capacitances of its four device terminals
   (receivers' gates: cgg + cgsol + cgdol, the gate-bulk overlap being nil; drivers' drains:
   cdd + cgdol + cjd), and lie within 30 % of a hand estimate from the model card alone (`hand_estimate_f`: eps_ox/TOXO * W * L of the
   receiver that conducts, 2 * W * (eps_ox/TOXOVO * LOV + CFRW/1um) overlap and fringe on every gate,
   one side of that on each driver drain, zero-bias junctions CJORBOT*AD + CJORSTI*(PD-W) + CJORGAT*W.
   The hand formula reads high on the conducting receiver (drawn L counts its overlap twice; the
   inversion layer's and poly's series capacitance ignored) and on the reverse-biased junction, low on
   the conducting driver's drain (its intrinsic charge ignored): 4.20 fF against 3.55 fF, +18 %).

2. **Wire capacitance** (`c_wire_f`): Magic's C-only extraction of the block (`pex.run_magic`, the
   flow's `<top>_conly.spice`, nominal RC style). A net's wire C is the sum of its capacitors to ground
   (Magic's substrate is the vss net) and of its coupling capacitors to every other net, supplies
   included. Each capacitor is counted once per net it touches: a coupling between two signal nets
   appears in both nets' figures, once each. The block's total (`total_c_f`) is the sum over all
   capacitors, each once: it is not the sum of the per-net figures. (Checked on today's layout: per-net
   figures and the 28.31 fF total reproduce the issue's.)
   Magic writes hierarchical net names with '_' for '.' (xff_x for xff.x); `c_wire_f(text, nets)` maps
   them back to the schematic's names. A net Magic names otherwise (an unlabelled net, `a_12_34#`)
   keeps Magic's name: the report lists it, and a schematic net missing from the extraction is shown
   as missing, never as 0.

3. **Coupling** (`coupling_f`) of clk and clkb onto the flip-flop's floating nodes xff.x, xff.y,
   xff.m: the sum of the capacitors between the two nets, either orientation.

Targets (issue 12): the wire C of each clock-path and flip-flop net (`TARGET_NETS`) at
most 50 % of the v1 layout's (`wire_target_ok`), each clk/clkb coupling onto x, y, m at most 0.1 fF
(`coupling_ok`). v1 is the layout of the generator at the commit recorded in
docs/reports/netcap_v1.json (`write_v1_record`); `python -m lolatch.physical_cli netcap` compares the
current layout with it in docs/reports/netcap.md (`report_markdown`).
"""
from __future__ import annotations

import json
import math
import re
import shutil
from pathlib import Path

from ..errors import LolatchError, MeasurementError
from ..paths import DOCS, build_dir, git
from ..tools import kit_root

BLOCK = "lolatch"
SUPPLIES = ("vdd", "vddl", "vss")
PORTS = ("d_l", "clk_l", "q")
# the target nets: the clock path, then the flip-flop (schematic names). Block v2 (issue 22) has no
# xlsc.b, xlsc.inb, xlsc.inb2 (its clock shifter's pull-down node is cs): the nets both blocks have
TARGET_NETS = ("xlsc.a", "cs", "clk", "clkb", "xff.x", "xff.y", "xff.m", "q")
CLOCK_NETS = ("clk", "clkb")
FLOATING_NETS = ("xff.x", "xff.y", "xff.m")
WIRE_RATIO_LIMIT = 0.5           # wire C of a target net <= 50 % of v1's
COUPLING_LIMIT_F = 0.1e-15       # clk/clkb onto x, y, m
# the issue's figures for today's layout (Magic, nominal RC), fF
ISSUE_TODAY_FF = {"xlsc.a": 1.21, "xlsc.b": 2.07, "xlsc.inb": 1.86, "xlsc.inb2": 1.92, "cs": 2.29,
                  "clk": 1.75, "clkb": 1.21, "xff.x": 2.06, "xff.y": 1.26, "xff.m": 2.15, "q": 0.88}
ISSUE_TODAY_TOTAL_FF = 28.3
ISSUE_TODAY_CLK_X_FF = 0.45

V1_RECORD = DOCS / "reports" / "netcap_v1.json"
REPORT = DOCS / "reports" / "netcap.md"

# operating conditions of the schematic load
CORNER_MOS = "mos_tt"
TEMP_C = 27.0
VDD_V = 1.2
VDDL_V = 0.9
AC_FREQ_HZ = 1e8
_REL = 1e-9                      # comparison slack for a figure exactly at its limit

# --------------------------------------------------------------------------------------------------
# 1. Magic's C-only netlist: pure functions
# --------------------------------------------------------------------------------------------------
_SFX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VAL = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", re.I)
GROUND_NAMES = ("0", "gnd", "gnd!")


def value_f(text: str) -> float:
    """A SPICE capacitance value in farads ('0.45369f', '95f', '0.1p', '1.2e-16', '0')."""
    m = _VAL.fullmatch(text.strip())
    if not m:
        raise LolatchError(f"not a capacitance in the extracted netlist: {text!r}")
    return float(m.group(1)) * _SFX[m.group(2).lower()]


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """Every capacitor of a SPICE netlist as (net a, net b, C in F), continuation lines joined;
    names as the netlist writes them."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    out = []
    for s in lines:
        t = s.split()
        if t and t[0][0] in "Cc" and not s.startswith("*"):
            if len(t) < 4:
                raise LolatchError(f"capacitor line without a value: {s!r}")
            out.append((t[1], t[2], value_f(t[3])))
    return out


def _key(name: str) -> str:
    return re.sub(r"[./:]", "_", name).lower()


def net_map(magic_names, nets) -> dict[str, str]:
    """Magic's net name -> the schematic's (xff_x -> xff.x; ground names -> '0'); a name with no
    schematic net keeps Magic's spelling."""
    by_key: dict[str, str] = {}
    for n in nets:
        k = _key(n)
        if k in by_key and by_key[k] != n:
            raise LolatchError(f"schematic nets {by_key[k]} and {n} map to one Magic name {k}")
        by_key[k] = n
    out = {}
    for m in magic_names:
        out[m] = "0" if m.lower() in GROUND_NAMES else by_key.get(_key(m), m)
    return out


def mapped_capacitors(text: str, nets=None) -> list[tuple[str, str, float]]:
    """`capacitors(text)` with the nets renamed to the schematic's (see `net_map`)."""
    caps = capacitors(text)
    if nets is None:
        return caps
    names = {n for a, b, _ in caps for n in (a, b)}
    mp = net_map(names, nets)
    return [(mp[a], mp[b], c) for a, b, c in caps]


def c_wire_f(text: str, nets=None) -> dict[str, float]:
    """{net: wire C in F}: for each net the sum of every capacitor touching it (to ground and coupling
    to every other net), each capacitor once per net it touches. Ground ('0') gets no entry; a
    capacitor with both ends on one net adds nothing. `nets`: the schematic's names to map to."""
    out: dict[str, float] = {}
    for a, b, c in mapped_capacitors(text, nets):
        if a == b:
            continue
        for n in (a, b):
            if n != "0":
                out[n] = out.get(n, 0.0) + c
    return out


def coupling_f(text: str, a: str, b: str, nets=None) -> float:
    """Coupling capacitance between nets a and b in F: every capacitor between them, either order."""
    return sum(c for x, y, c in mapped_capacitors(text, nets) if {x, y} == {a, b} and a != b)


def total_c_f(text: str) -> float:
    """The netlist's total capacitance in F: every capacitor once."""
    return sum(c for _, _, c in capacitors(text))


# --------------------------------------------------------------------------------------------------
# targets: pure judgements
# --------------------------------------------------------------------------------------------------
def wire_ratio(c_now_f: float, c_v1_f: float) -> float:
    if c_v1_f <= 0:
        raise LolatchError("v1 wire C must be positive to form a ratio")
    return c_now_f / c_v1_f


def wire_target_ok(c_now_f: float, c_v1_f: float, limit: float = WIRE_RATIO_LIMIT) -> bool:
    """The issue's v2 target: a net's wire C at most `limit` (50 %) of its v1 figure."""
    return wire_ratio(c_now_f, c_v1_f) <= limit * (1 + _REL)


def coupling_ok(c_f: float, limit_f: float = COUPLING_LIMIT_F) -> bool:
    """The issue's coupling target: clk or clkb onto x, y or m at most 0.1 fF."""
    return c_f <= limit_f * (1 + _REL)


# --------------------------------------------------------------------------------------------------
# 2. schematic load: ngspice on the flattened schematic
# --------------------------------------------------------------------------------------------------
_PRINTED = re.compile(r"^\s*([\w@.\[\]()#-]+)\s*=\s*([-+\d.eE]+)\s*$", re.M)


def _ngspice(deck: str, tag: str) -> dict[str, float]:
    """Run `deck` (a full deck with its .control block) in a run folder; every scalar it `print`s,
    by name."""
    from ..ngspice import run_deck
    rd, stdout = run_deck(deck, tag, build_dir() / "netcap" / "runs")
    out = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(stdout)}
    shutil.rmtree(rd, ignore_errors=True)
    return out


def _device_lines(devices, name_of) -> list[str]:
    """X lines of the kit's subcircuit devices; `devices`: objects with name, model, d, g, s, b, w, l, ng."""
    out = []
    for i, d in enumerate(devices):
        nodes = " ".join(name_of(n) for n in (d.d, d.g, d.s, d.b))
        out.append(f"xd{i} {nodes} {d.model} w={d.w * 1e6:.4f}u l={d.l * 1e6:.4f}u ng={d.ng}")
    return out


def _header(title: str, corner: str, temp_c: float) -> list[str]:
    return [f"* {title} (lolatch.signoff.netcap)", f".lib cornerMOSlv.lib {corner}",
            f".temp {temp_c:g}"]


def node_load_f(devices, fixed_v: dict[str, float], nets=None, *, corner: str = CORNER_MOS,
                temp_c: float = TEMP_C, freq_hz: float = AC_FREQ_HZ,
                tag: str = "load") -> tuple[dict[str, float], dict[str, float]]:
    """Self capacitance of each net in F (the module docstring's method) and the operating point:
    ({net: C}, {net: V}). `fixed_v`: the nets held by the circuit's own sources (supplies, inputs);
    `nets`: the nets to measure (default: every net of the devices, fixed ones included)."""
    all_nets = sorted({n for d in devices for n in (d.d, d.g, d.s, d.b)})
    free = [n for n in all_nets if n not in fixed_v]
    nets = list(all_nets if nets is None else nets)
    missing = [n for n in nets if n not in all_nets]
    if missing:
        raise LolatchError(f"no device connects to {', '.join(missing)}")
    node = {n: f"n{i}" for i, n in enumerate(all_nets)}
    src = {n: f"v{i}" for i, n in enumerate(all_nets)}
    devs = _device_lines(devices, node.__getitem__)
    # 1: the operating point of the free circuit
    op = _header("operating point", corner, temp_c)
    op += [f"{src[n]} {node[n]} 0 dc {v:.9g}" for n, v in fixed_v.items()] + devs
    op += [".control", "set num_threads=1", "op"] + [f"print v({node[n]})" for n in free]
    op += ["quit", ".endc", ".end", ""]
    got = _ngspice("\n".join(op), f"{tag}-op")
    vop = dict(fixed_v)
    for n in free:
        k = f"v({node[n]})"
        if k not in got:
            raise MeasurementError(f"ngspice printed no operating point for {n} ({tag})")
        vop[n] = got[k]
    # 2: every net held at its operating point; one AC run per net, 1 V on its source alone
    ac = _header("self capacitance per net", corner, temp_c)
    ac += [f"{src[n]} {node[n]} 0 dc {vop[n]:.12g} ac 0" for n in all_nets] + devs
    ac += [".control", "set num_threads=1"]
    for n in nets:
        s = src[n]
        ac += [f"alter {s} acmag=1", f"ac lin 1 {freq_hz:g} {freq_hz:g}",
               f"let c_{s} = -imag(i({s}))/(2*pi*{freq_hz:g})", f"print c_{s}", f"alter {s} acmag=0"]
    ac += ["quit", ".endc", ".end", ""]
    got = _ngspice("\n".join(ac), f"{tag}-ac")
    out = {}
    for n in nets:
        k = f"c_{src[n]}"
        if k not in got:
            raise MeasurementError(f"ngspice printed no capacitance for {n} ({tag})")
        out[n] = got[k]
    return out, vop


def block_devices():
    """The block's transistors, flattened from the xschem LVS netlist (nets named as in the block:
    ports by name, inner nets by instance path, e.g. xff.x)."""
    from ..netlist import netlist_cells
    from . import spice
    subs = spice.parse(netlist_cells([BLOCK], lvs=True).read_text())
    return spice.flatten(subs, BLOCK)


def signal_nets(devices=None) -> list[str]:
    """Every net of the block but the supplies: the ports d_l, clk_l, q and the internal nets."""
    devices = block_devices() if devices is None else devices
    return sorted({n for d in devices for n in (d.d, d.g, d.s, d.b)} - set(SUPPLIES))


def bias_states(vddl_v: float = VDDL_V) -> dict[str, dict[str, float]]:
    """The four static input states of the block: d_l and clk_l each at 0 or VDDL."""
    return {f"d{d}c{c}": {"d_l": d * vddl_v, "clk_l": c * vddl_v} for d in (0, 1) for c in (0, 1)}


def block_load(vdd_v: float = VDD_V, vddl_v: float = VDDL_V, corner: str = CORNER_MOS,
               temp_c: float = TEMP_C) -> dict:
    """The schematic load of every signal net of the block: {'c_load_f': {net: mean over the four
    states}, 'by_state_f': {state: {net: C}}, 'op_v': {state: {net: V}}, 'conditions': {...}}."""
    devs = block_devices()
    nets = signal_nets(devs)
    by_state, ops = {}, {}
    for name, inputs in bias_states(vddl_v).items():
        fixed = {"vdd": vdd_v, "vddl": vddl_v, "vss": 0.0, **inputs}
        by_state[name], ops[name] = node_load_f(devs, fixed, nets, corner=corner, temp_c=temp_c,
                                                tag=f"block-{name}")
    mean = {n: sum(s[n] for s in by_state.values()) / len(by_state) for n in nets}
    return {"c_load_f": mean, "by_state_f": by_state, "op_v": ops,
            "conditions": {"corner": corner, "temp_c": temp_c, "vdd_v": vdd_v, "vddl_v": vddl_v,
                           "states": "d_l, clk_l each 0 or VDDL (mean of four)",
                           "ac_freq_hz": AC_FREQ_HZ, "devices": "schematic (model's pre-layout estimate)"}}


# --------------------------------------------------------------------------------------------------
# the tiny case: inverter -> inverter
# --------------------------------------------------------------------------------------------------
class _Dev:
    def __init__(self, name, model, d, g, s, b, w, l, ng=1):
        self.name, self.model, self.d, self.g, self.s, self.b = name, model, d, g, s, b
        self.w, self.l, self.ng = w, l, ng


def inverter_pair_devices(wn: float = 0.5e-6, wp: float = 1.0e-6, l: float = 0.13e-6) -> list:
    """Inverter a -> y driving inverter y -> z (the same sizes), supplies vdd and vss."""
    return [_Dev("mp1", "sg13_lv_pmos", "y", "a", "vdd", "vdd", wp, l),
            _Dev("mn1", "sg13_lv_nmos", "y", "a", "vss", "vss", wn, l),
            _Dev("mp2", "sg13_lv_pmos", "z", "y", "vdd", "vdd", wp, l),
            _Dev("mn2", "sg13_lv_nmos", "z", "y", "vss", "vss", wn, l)]


def opvar_load_f(devices, fixed_v: dict[str, float], net: str, *, corner: str = CORNER_MOS,
                 temp_c: float = TEMP_C) -> float:
    """The same self capacitance from the PSP operating-point capacitances (an independent path through
    the model): for each device terminal on `net`, gate: cgg + cgsol + cgdol; drain:
    cdd + cgdol + cjd; source: css + cgsol + cjs. Only for devices whose terminals on `net` are one of
    gate, drain or source (not two)."""
    lines = _header("operating-point capacitances", corner, temp_c)
    lines += [f"v{n} {n} 0 dc {v:.9g}" for n, v in fixed_v.items()]
    lines += _device_lines(devices, str)
    terms = {"g": ("cgg", "cgsol", "cgdol"), "d": ("cdd", "cgdol", "cjd"),
             "s": ("css", "cgsol", "cjs")}
    want = []
    for i, d in enumerate(devices):
        on = [t for t in ("d", "g", "s") if getattr(d, t) == net]
        if len(on) > 1:
            raise LolatchError(f"{d.name}: two terminals on {net}; the op-var sum covers one")
        if d.b == net:
            raise LolatchError(f"{d.name}: body on {net}; the op-var sum does not cover the body")
        inner = "nsg13_lv_nmos" if d.model == "sg13_lv_nmos" else "nsg13_lv_pmos"
        for t in on:
            want += [f"@n.xd{i}.{inner}[{p}]" for p in terms[t]]
    lines += [".control", "set num_threads=1", "op"] + [f"print {w}" for w in want]
    lines += ["quit", ".endc", ".end", ""]
    got = _ngspice("\n".join(lines), "opvar")
    missing = [w for w in want if w.lower() not in got]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing[:3])}")
    return sum(got[w.lower()] for w in want)


_EPS0 = 8.8541878128e-12


def model_card(model: str) -> dict[str, float]:
    """The leading number of every parameter of the kit's PSP model card for `model` (sg13_lv_nmos or
    sg13_lv_pmos), from sg13g2_moslv_parm.lib: the typical values (the corner factors are 1 at mos_tt;
    `lov` with pre_layout=1, as the schematic simulates)."""
    name = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}[model]
    text = (kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    m = re.search(rf"^\.model\s+{name}\s+\S+(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if not m:
        raise LolatchError(f"no model card {name} in the kit's sg13g2_moslv_parm.lib")
    out = {}
    for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", m.group(1)):
        num = re.match(r"'?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", v, re.I)
        if num:
            out[k.lower()] = float(num.group(1))
    return out


def hand_estimate_f(devices, net: str, conducting: set[str]) -> float:
    """Hand estimate of the device capacitance on `net` from the model card alone (module docstring):
    gates: eps_ox/TOXO*W*L for a conducting device, 2*W*(eps_ox/TOXOVO*LOV + CFRW/1um) for all;
    drains/sources: W*(eps_ox/TOXOVO*LOV + CFRW/1um) + zero-bias junctions (areas and perimeters by the
    kit's own formula for ng=1: AD = W*z1, PD = 2*(W + z1), z1 = 0.34 um)."""
    total = 0.0
    for d in devices:
        p = model_card(d.model)
        eps = _EPS0 * p["epsroxo"]
        ov = d.w * (eps / p["toxovo"] * p["lov"] + p["cfrw"] / 1e-6)
        if d.g == net:
            total += 2 * ov + (eps / p["toxo"] * d.w * d.l if d.name in conducting else 0.0)
        for t in ("d", "s"):
            if getattr(d, t) == net:
                z1 = 0.34e-6
                ad, pd = d.w * z1, 2 * (d.w + z1)
                total += ov + p["cjorbot"] * ad + p["cjorsti"] * (pd - d.w) + p["cjorgat"] * d.w
    return total


def inverter_pair(vdd_v: float = VDD_V) -> dict:
    """The tiny case, input a at 0 (y high: mn2 and mp1 conduct): the middle node's self capacitance
    by the AC method, by the PSP operating-point capacitances and by the hand estimate, in F."""
    devs = inverter_pair_devices()
    fixed = {"vdd": vdd_v, "vss": 0.0, "a": 0.0}
    ac, vop = node_load_f(devs, fixed, ["y"], tag="inverter-pair")
    return {"ac_f": ac["y"], "opvar_f": opvar_load_f(devs, fixed, "y"),
            "hand_f": hand_estimate_f(devs, "y", {"mn2", "mp1"}), "y_v": vop["y"]}


# --------------------------------------------------------------------------------------------------
# 3. the layout's wire C, the v1 record and the report
# --------------------------------------------------------------------------------------------------
def extract_wire(gds: Path | None = None, run_dir: Path | None = None) -> dict:
    """Build (or reuse) the current layout, run Magic's extraction into `run_dir` and read the C-only
    netlist: {'gds', 'conly', 'c_wire_f', 'c_total_f', 'pair_c_f', 'clock_coupling_f', 'unmapped',
    'missing'}, schematic net names."""
    from . import build_layout, pex
    gds = Path(gds) if gds else build_layout(BLOCK)
    run_dir = Path(run_dir) if run_dir else build_dir() / "netcap" / "magic"
    _, conly = pex.run_magic(gds, BLOCK, run_dir)
    return wire_from_text(conly.read_text(), signal_nets()) | {"gds": str(gds), "conly": str(conly)}


def _sig(v: float) -> float:
    """A capacitance rounded to 6 significant digits (Magic writes 5; sums carry float noise)."""
    return float(f"{v:.6g}")


def pair_capacitance_f(text: str, nets=None) -> dict[str, float]:
    """{'a b': C in F}: the capacitors between each pair of nets (names sorted in the key, ground as
    '0'), summed over both orientations (pure)."""
    out: dict[str, float] = {}
    for a, b, c in mapped_capacitors(text, nets):
        if a != b:
            k = " ".join(sorted((a, b)))
            out[k] = out.get(k, 0.0) + c
    return {k: _sig(out[k]) for k in sorted(out)}


def wire_from_text(text: str, nets) -> dict:
    """The wire figures of one C-only netlist, mapped to the schematic's `nets` (pure)."""
    known = set(nets) | set(SUPPLIES)
    caps = mapped_capacitors(text, known)
    wire = c_wire_f(text, known)
    return {"c_wire_f": {n: _sig(wire[n]) for n in sorted(wire)},
            "c_total_f": _sig(total_c_f(text)),
            "pair_c_f": pair_capacitance_f(text, known),
            "clock_coupling_f": {f"{c}->{f}": _sig(coupling_f(text, c, f, known))
                                 for c in CLOCK_NETS for f in FLOATING_NETS},
            "unmapped": sorted({n for a, b, _ in caps for n in (a, b)} - known - {"0"}),
            "missing": sorted(set(nets) - set(wire))}


def write_v1_record(path: Path = V1_RECORD, allow_dirty: bool = False) -> dict:
    """Extract today's layout and write the v1 record (JSON): the commit, the wire C per net, the
    total, the capacitance between every pair of nets (schematic names) and the schematic load. Refused while layout/ differs
    from HEAD (the record names the commit the layout came from)."""
    dirty = git("status", "--porcelain", "--", "layout")
    if dirty and not allow_dirty:
        raise LolatchError("layout/ has uncommitted changes: the v1 record must come from a commit's "
                           "generator (commit or stash them, or pass --allow-dirty)")
    wire = extract_wire()
    load = block_load()
    rec = {"what": "lolatch per-net capacitance, layout v1 (issue 12, item 4)",
           "commit": git("rev-parse", "HEAD"), "layout_dirty": bool(dirty),
           "gds_key": Path(wire["gds"]).parent.name,
           "extraction": "Magic C-only (ext2spice cthresh 0), nominal RC style, lolatch.signoff.pex.run_magic",
           "units": "F",
           "c_wire_f": wire["c_wire_f"], "c_total_f": wire["c_total_f"],
           "clock_coupling_f": wire["clock_coupling_f"],
           "unmapped": wire["unmapped"], "missing": wire["missing"],
           "c_load_f": {n: _sig(c) for n, c in load["c_load_f"].items()},
           "load_conditions": load["conditions"],
           "pair_c_f": wire["pair_c_f"]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def read_v1(path: Path = V1_RECORD) -> dict:
    if not path.is_file():
        raise LolatchError(f"no v1 record {path}: `python -m lolatch.physical_cli netcap --record-v1` "
                           "on the v1 generator writes it")
    return json.loads(path.read_text())


def _ff(c_f: float | None, nd: int = 2) -> str:
    return "missing" if c_f is None or (isinstance(c_f, float) and math.isnan(c_f)) else f"{c_f * 1e15:.{nd}f}"


def judge(now: dict, v1: dict) -> dict:
    """Pass/fail of the targets: {'wire': {net: (ratio, ok)}, 'coupling': {pair: (C, ok)}}; a net
    missing from the current extraction fails."""
    wire = {}
    for n in TARGET_NETS:
        c, c1 = now["c_wire_f"].get(n), v1["c_wire_f"][n]
        wire[n] = (None, False) if c is None else (wire_ratio(c, c1), wire_target_ok(c, c1))
    coup = {k: (c, coupling_ok(c)) for k, c in now["clock_coupling_f"].items()}
    return {"wire": wire, "coupling": coup}


def report_markdown(now: dict, v1: dict, load: dict, tiny: dict, commit: str, dirty: bool) -> str:
    """docs/reports/netcap.md: every signal net (schematic load, v1 wire, current wire, ratio, the
    target nets judged), the clk/clkb couplings onto x, y, m, the totals, the method's check."""
    j = judge(now, v1)
    cl = load["conditions"]
    nets = list(TARGET_NETS) + sorted(set(load["c_load_f"]) - set(TARGET_NETS))
    lines = [
        "# lolatch: per-net capacitance, schematic load against layout wiring (issue 12, item 4)",
        "",
        f"Written by `python -m lolatch.physical_cli netcap` at commit {commit[:10]}"
        f"{' with uncommitted changes' if dirty else ''}; layout {Path(now['gds']).parent.name}. "
        f"v1: the layout of commit {v1['commit'][:10]} (`docs/reports/netcap_v1.json`). Method: "
        "`src/lolatch/signoff/netcap.py` (module docstring).",
        "",
        "- **schematic load**: gate + diffusion self capacitance of the net from the kit's PSP models "
        "(ngspice on the flattened schematic; every net held at its operating point, 1 V AC on the net "
        "alone, C = -Im(I)/(2 pi f)), mean of the four static input states (d_l, clk_l each 0 or VDDL), "
        f"{cl['corner']}, {cl['temp_c']:g} °C, VDD {cl['vdd_v']:g} V, VDDL {cl['vddl_v']:g} V.",
        "- **wire C**: Magic's C-only extraction (nominal RC): the net's capacitors to ground (vss) and "
        "its couplings to every other net, each capacitor once per net it touches.",
        f"- **target** (the {len(TARGET_NETS)} nets in bold): wire C <= {WIRE_RATIO_LIMIT * 100:.0f} % of v1.",
        "",
        "| net | schematic load (fF) | v1 wire (fF) | current wire (fF) | current / v1 | target <= 50 % of v1 |",
        "|---|---|---|---|---|---|",
    ]
    met = 0
    for n in nets:
        c1 = v1["c_wire_f"].get(n)
        c = now["c_wire_f"].get(n)
        ratio = "" if c is None or not c1 else f"{c / c1:.2f}"
        if n in TARGET_NETS:
            ok = j["wire"][n][1]
            met += ok
            verdict = "pass" if ok else "FAIL"
        else:
            verdict = ""
        name = (f"**{n}**" if n in TARGET_NETS else n) + (" (port)" if n in PORTS else "")
        lines.append(f"| {name} | {_ff(load['c_load_f'].get(n))} | {_ff(c1)} | {_ff(c)} | {ratio} | {verdict} |")
    lines += ["", f"Wire-C target met on {met} of {len(TARGET_NETS)} nets.", ""]
    if now.get("unmapped"):
        lines += [f"Nets Magic names that the schematic does not: {', '.join(now['unmapped'])} "
                  "(an unlabelled net: its capacitance is not in the table).", ""]
    lines += ["## Coupling of clk and clkb onto the flip-flop's floating nodes", "",
              f"Target: each <= {COUPLING_LIMIT_F * 1e15:.1f} fF.", "",
              "| coupling | v1 (fF) | current (fF) | target <= 0.1 fF |", "|---|---|---|---|"]
    cmet = 0
    for k, (c, ok) in j["coupling"].items():
        cmet += ok
        lines.append(f"| {k.replace('->', ' -> ')} | {_ff(v1['clock_coupling_f'][k], 3)} | {_ff(c, 3)} | "
                     f"{'pass' if ok else 'FAIL'} |")
    tot_load = sum(load["c_load_f"].values())
    lines += ["", f"Coupling target met on {cmet} of {len(j['coupling'])}.", "",
              "## Totals", "",
              "| | v1 | current |", "|---|---|---|",
              f"| wire C of the block, every capacitor once (fF) | {_ff(v1['c_total_f'])} | {_ff(now['c_total_f'])} |",
              f"| wire C of the {len(TARGET_NETS)} target nets, summed (fF) | "
              f"{_ff(sum(v1['c_wire_f'][n] for n in TARGET_NETS))} | "
              f"{_ff(sum(now['c_wire_f'].get(n, 0.0) for n in TARGET_NETS))} |",
              "",
              f"Schematic load summed over the signal nets: {_ff(tot_load)} fF (each device capacitance "
              "between two signal nets counted on both).", "",
              "## v1 against the issue's figures (Magic, nominal RC)", "",
              "| net | issue (fF) | v1 record (fF) |", "|---|---|---|"]
    for n, f in ISSUE_TODAY_FF.items():
        lines.append(f"| {n} | {f:.2f} | {_ff(v1['c_wire_f'][n], 3)} |")
    lines += [f"| total | {ISSUE_TODAY_TOTAL_FF:.1f} | {_ff(v1['c_total_f'], 3)} |",
              f"| coupling clk -> xff.x | {ISSUE_TODAY_CLK_X_FF:.2f} | {_ff(v1['clock_coupling_f']['clk->xff.x'], 3)} |",
              "",
              "## Check of the load method (inverter -> inverter, 0.5/1.0 um, L 0.13 um, input low)", "",
              f"Middle node: AC method {_ff(tiny['ac_f'], 3)} fF; sum of the PSP operating-point "
              f"capacitances {_ff(tiny['opvar_f'], 3)} fF ({100 * (tiny['ac_f'] / tiny['opvar_f'] - 1):+.1f} %, "
              f"limit 2 %); hand estimate from the model card {_ff(tiny['hand_f'], 3)} fF "
              f"({100 * (tiny['ac_f'] / tiny['hand_f'] - 1):+.1f} %, limit 30 %).", ""]
    return "\n".join(lines)


def run_report(path: Path = REPORT) -> dict:
    """Extract the current layout, compare with the v1 record, write docs/reports/netcap.md."""
    v1 = read_v1()
    now = extract_wire()
    load = block_load()
    tiny = inverter_pair()
    commit = git("rev-parse", "HEAD")
    dirty = bool(git("status", "--porcelain", "--", "layout", "xschem"))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_markdown(now, v1, load, tiny, commit, dirty))
    return {"path": path, "judge": judge(now, v1), "now": now, "v1": v1, "tiny": tiny}
