"""Drop-in test: a tiny digital design that uses the block, read by Yosys and placed by OpenROAD with
its IHP platform ($FLOW_HOME/platforms/ihp-sg13g2), the block as a macro from our LEF and Liberty.

Passes when: Yosys maps the design with the block as a black box from its Liberty; OpenROAD reads the
LEFs and Liberty files without an error or a warning about our files; the macro is placed (and the
placement legal); every pin of the macro is on its net (d_l, clk_l, q on the design's nets; vdd,
vddl, vss on the supply nets); global routing (short form) or global and detailed routing (long form)
finish; STA sees the clk_l -> q arc and the setup check at d_l. The platform's files are read where
they lie; everything written goes to the run folder (build/views/dropin/).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..errors import LolatchError
from ..tools import require
from . import CELL

DESIGN = f"{CELL}_dropin"
VERILOG = f"""// drop-in test design: kit cells around the {CELL} macro
module {DESIGN} (input wire clk, input wire a, input wire b, output wire y);
    wire d, qm;
    assign d = a & b;
    {CELL} u_reg (.d_l(d), .clk_l(clk), .q(qm));
    assign y = ~(qm | a);
endmodule
"""


def platform() -> Path:
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    p = Path(home) / "platforms" / "ihp-sg13g2"
    if not (p / "lef" / "sg13g2_tech.lef").is_file():
        raise LolatchError(f"no IHP platform at {p}: set FLOW_HOME to OpenROAD-flow-scripts' flow folder")
    return p


def _yosys_script(kit_lib: Path, our_lib: Path, work: Path) -> str:
    return f"""read_liberty -lib {kit_lib}
read_liberty -lib {our_lib}
read_verilog {work / 'design.v'}
hierarchy -check -top {DESIGN}
synth -top {DESIGN} -flatten
abc -liberty {kit_lib}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty {kit_lib}
write_verilog -noattr -noexpr {work / 'netlist.v'}
"""


def _openroad_script(p: Path, kit_lib: Path, our_lib: Path, lef: Path, work: Path, route: str) -> str:
    droute = (f"detailed_route -droute_end_iter 8 -verbose 1 -output_drc {work / 'drc.rpt'}\n"
              "puts \"DROPIN detailed_route done\"\n") if route == "detailed" else ""
    return f"""read_lef {p / 'lef' / 'sg13g2_tech.lef'}
read_lef {p / 'lef' / 'sg13g2_stdcell.lef'}
read_lef {lef}
read_liberty {kit_lib}
read_liberty {our_lib}
read_verilog {work / 'netlist.v'}
link_design {DESIGN}
set master [[ord::get_db] findMaster {CELL}]
puts "DROPIN master [$master getName] [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]] [$master getType]"
foreach mt [$master getMTerms] {{ puts "DROPIN mterm [$mt getName] [$mt getSigType] [$mt getIoType]" }}
initialize_floorplan -die_area {{0 0 80 60}} -core_area {{8 8 72 52}} -site CoreSite
source {p / 'make_tracks.tcl'}
place_macro -macro_name u_reg -location {{24 24}} -orientation R0
cut_rows -halo_width_x 1 -halo_width_y 1
add_global_connection -net VDD -pin_pattern {{^VDD$}} -power
add_global_connection -net VSS -pin_pattern {{^VSS$}} -ground
add_global_connection -net VDD -inst_pattern {{u_reg}} -pin_pattern {{^vdd$}} -power
add_global_connection -net VDDL -inst_pattern {{u_reg}} -pin_pattern {{^vddl$}} -power
add_global_connection -net VSS -inst_pattern {{u_reg}} -pin_pattern {{^vss$}} -ground
global_connect
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.5
detailed_placement
check_placement -verbose
puts "DROPIN check_placement done"
set inst [[ord::get_db_block] findInst u_reg]
set bb [$inst getBBox]
puts "DROPIN placed [$inst getPlacementStatus] [ord::dbu_to_microns [$bb xMin]] [ord::dbu_to_microns [$bb yMin]] [ord::dbu_to_microns [$bb xMax]] [ord::dbu_to_microns [$bb yMax]]"
foreach it [$inst getITerms] {{
  set n [$it getNet]
  if {{$n eq "NULL"}} {{ set nn NONE }} else {{ set nn [$n getName] }}
  puts "DROPIN iterm [[$it getMTerm] getName] $nn"
}}
set_routing_layers -signal Metal2-Metal5
global_route -verbose
puts "DROPIN global_route done"
{droute}create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {{a b}}]
set_output_delay 0.5 -clock clk [get_ports y]
report_checks -path_delay max -through [get_pins u_reg/q] -format full
report_checks -path_delay max -to [get_pins u_reg/d_l] -format full
report_checks -path_delay min -to [get_pins u_reg/d_l] -format full
foreach arc [concat {{*}}[get_timing_edges -of_objects [get_cells u_reg]]] {{ puts "DROPIN arc [get_full_name [$arc from_pin]] [get_full_name [$arc to_pin]] [$arc role]" }}
write_def {work / 'dropin.def'}
puts "DROPIN end"
exit
"""


def run(lib: Path, lef: Path, work: Path, route: str = "detailed", log=print) -> dict:
    """Run the drop-in flow; returns what it found. Raises LolatchError on any failed check."""
    for f, what in ((lib, "Liberty"), (lef, "LEF")):
        if not Path(f).is_file():
            raise LolatchError(f"no {what} view {f}: run `make views` first")
    lib, lef, work = Path(lib).resolve(), Path(lef).resolve(), Path(work).resolve()
    p = platform()
    kit_lib = p / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "design.v").write_text(VERILOG)
    (work / "synth.ys").write_text(_yosys_script(kit_lib, lib, work))
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.time()
    r = subprocess.run([require("yosys"), "-q", "-l", str(work / "yosys.log"), "-s", str(work / "synth.ys")],
                       capture_output=True, text=True, env=env, cwd=work, timeout=600)
    if r.returncode != 0 or not (work / "netlist.v").is_file():
        raise LolatchError(f"Yosys failed on the drop-in design (exit {r.returncode}, see {work}/yosys.log): "
                           f"{(r.stderr or r.stdout).strip()[-600:]}")
    net = (work / "netlist.v").read_text()
    if not re.search(rf"^\s*{CELL}\s+u_reg\s*\(", net, re.M):
        raise LolatchError(f"Yosys netlist has no {CELL} instance u_reg (see {work}/netlist.v)")
    t_yosys = time.time() - t0
    (work / "dropin.tcl").write_text(_openroad_script(p, kit_lib, lib, lef, work, route))
    t0 = time.time()
    r = subprocess.run([require("openroad"), "-no_init", "-no_splash", "-exit", str(work / "dropin.tcl")],
                       capture_output=True, text=True, env=env, cwd=work, timeout=1200)
    out = r.stdout + r.stderr
    (work / "openroad.log").write_text(out)
    t_or = time.time() - t0
    res = parse_log(out)
    res.update({"yosys_s": round(t_yosys, 1), "openroad_s": round(t_or, 1), "work": str(work),
                "exit": r.returncode, "route": route})
    drc = work / "drc.rpt"
    res["drc_violations"] = drc.read_text().count("violation type") if drc.is_file() else 0
    problems = judge(res, out, lib, lef, route)
    if problems:
        raise LolatchError("drop-in test failed (see " + str(work / "openroad.log") + "): " + "; ".join(problems))
    return res


def parse_log(out: str) -> dict:
    res: dict = {"iterms": {}, "mterms": {}, "arcs": [], "steps": set()}
    for line in out.splitlines():
        t = line.split()
        if not t or t[0] != "DROPIN":
            continue
        if t[1] == "master":
            res["master"] = {"name": t[2], "w_um": float(t[3]), "h_um": float(t[4]), "type": t[5]}
        elif t[1] == "mterm":
            res["mterms"][t[2]] = {"sig": t[3], "io": t[4]}
        elif t[1] == "placed":
            res["placed"] = {"status": t[2], "bbox_um": [float(x) for x in t[3:7]]}
        elif t[1] == "iterm":
            res["iterms"][t[2]] = t[3]
        elif t[1] == "arc":
            res["arcs"].append((t[2], t[3], " ".join(t[4:])))
        else:
            res["steps"].add(" ".join(t[1:]))
    res["steps"] = sorted(res["steps"])
    m = re.search(r"^\s*([-\d.]+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    res["first_slack"] = (float(m.group(1)), m.group(2)) if m else None
    return res


def judge(res: dict, out: str, lib: Path, lef: Path, route: str) -> list[str]:
    probs = []
    errors = [ln for ln in out.splitlines() if re.match(r"^\[?ERROR", ln)]
    ours = [ln for ln in out.splitlines() if re.match(r"^\[?WARNING", ln) and (CELL in ln or lib.name in ln
                                                                               or lef.name in ln)]
    if errors:
        probs.append("OpenROAD errors: " + " | ".join(errors[:5]))
    if ours:
        probs.append("OpenROAD warnings about the block's views: " + " | ".join(ours[:5]))
    if res.get("exit") != 0:
        probs.append(f"OpenROAD exit {res.get('exit')}")
    if "end" not in res["steps"]:
        probs.append("the script did not reach its end")
    if res.get("master", {}).get("type") != "BLOCK":
        probs.append(f"master {CELL} not read as a BLOCK macro: {res.get('master')}")
    st = res.get("placed", {}).get("status")
    if st not in ("FIRM", "PLACED", "LOCKED", "FIXED"):
        probs.append(f"macro u_reg not placed (status {st})")
    want = {"d_l": "d", "clk_l": "clk", "q": "qm", "vdd": "VDD", "vddl": "VDDL", "vss": "VSS"}
    for pin, net in want.items():
        got = res["iterms"].get(pin)
        if got in (None, "NONE"):
            probs.append(f"macro pin {pin} is not connected")
        elif pin in ("vdd", "vddl", "vss", "clk_l") and got != net:
            probs.append(f"macro pin {pin} on net {got}, expected {net}")
    if "check_placement done" not in res["steps"]:
        probs.append("placement check did not pass")
    if "global_route done" not in res["steps"]:
        probs.append("global routing did not finish")
    if route == "detailed":
        if "detailed_route done" not in res["steps"]:
            probs.append("detailed routing did not finish")
        elif res.get("drc_violations"):
            probs.append(f"detailed routing left {res['drc_violations']} DRC violations (drc.rpt)")
    arcs = {(a.split("/")[-1], b.split("/")[-1]) for a, b, _ in res["arcs"]}
    roles = {r for _, _, r in res["arcs"]}
    for need in (("clk_l", "q"), ("clk_l", "d_l")):
        if need not in arcs:
            probs.append(f"STA has no {need[0]} -> {need[1]} arc on the macro (arcs: {sorted(arcs)})")
    for role in ("Reg Clk to Q", "setup", "hold"):
        if role not in roles:
            probs.append(f"STA has no '{role}' arc on the macro (roles: {sorted(roles)})")
    return probs
