"""Read a DRC report database or an LVS database (run with a Python that has the klayout module).

    python dbread.py drc RESULT.lyrdb            -> {"count": n, "by_rule": {rule: n}}
    python dbread.py lvs RESULT.lvsdb TOP PORTS  -> cross-reference summary (JSON)

PORTS is a comma-separated list of the schematic's port names of TOP. The port check runs both ways:
- every schematic port must be, in the layout, the name (label) of the net that LVS matched to the
  schematic net of that port (a missing or swapped pin label fails);
- every pin of the layout's top circuit (a label on a pin/text layer the kit's LVS deck reads, e.g.
  Metal1.text 8/25, Metal2.text 10/25) must be a schematic port: a label on an internal net is an extra
  pin and fails (`extra_layout_pins` names them).
"""
import json
import sys

import klayout.db as kdb
import klayout.rdb as rdb


def drc(path):
    db = rdb.ReportDatabase("drc")
    db.load(path)
    by_rule = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.path().strip("'\"") if cat else "?"
        by_rule[name] = by_rule.get(name, 0) + 1
    return {"count": sum(by_rule.values()), "by_rule": by_rule}


def _name(o):
    n = o.name
    return n() if callable(n) else n


def _st(s):
    return str(s).split(".")[-1]


def _circuit(netlist, name):
    """The circuit `name` of a netlist (case-insensitive: the CDL reader upper-cases names)."""
    if netlist is None:
        return None
    for c in netlist.each_circuit():
        if _name(c).lower() == name.lower():
            return c
    return None


def _pin_name(circuit, pin):
    """A pin's name, else the name of its net."""
    n = _name(pin)
    if n:
        return n
    net = circuit.net_for_pin(pin.id())
    return net.expanded_name() if net else f"pin {pin.id()}"


def extra_layout_pins(layout_top, ports):
    """Pins of the layout's top circuit whose name is not one of `ports` (case-insensitive), in order."""
    want = {p.lower() for p in ports}
    out = []
    for pin in layout_top.each_pin():
        n = _pin_name(layout_top, pin)
        if n.lower() not in want and n not in out:
            out.append(n)
    return out


def lvs(path, top, ports):
    lvsdb = kdb.LayoutVsSchematic()
    lvsdb.read(path)
    xref = lvsdb.xref()
    out = {"circuits": [], "unmatched_devices": [], "property_errors": [], "unmatched_nets": [],
           "port_mismatch": [], "extra_layout_pins": [], "layout_pins": [], "xref_match": True}
    top_pair = None
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = _name(a or b)
        st = _st(cp.status())
        out["circuits"].append({"circuit": name, "status": st})
        if st not in ("Match", "MatchWithWarning"):
            out["xref_match"] = False
        if name.lower() == top.lower() and a and b:
            top_pair = cp
        for dp in xref.each_device_pair(cp):
            dst = _st(dp.status())
            da, db_ = dp.first(), dp.second()
            desc = {"layout": da.expanded_name() if da else None,
                    "schematic": db_.expanded_name() if db_ else None, "status": dst}
            if da and db_ and dst != "Match":
                pa = {p.name: da.parameter(p.id()) for p in da.device_class().parameter_definitions()}
                pb = {p.name: db_.parameter(p.id()) for p in db_.device_class().parameter_definitions()}
                desc["layout_params"] = {k: round(pa[k], 6) for k in ("L", "W") if k in pa}
                desc["schematic_params"] = {k: round(pb[k], 6) for k in ("L", "W") if k in pb}
                if desc["layout_params"] != desc["schematic_params"]:
                    out["property_errors"].append(desc)        # sizes differ
                else:
                    out["unmatched_devices"].append(desc)      # same sizes, other connections
            elif not (da and db_):
                out["unmatched_devices"].append(desc)
        for np_ in xref.each_net_pair(cp):
            if _st(np_.status()) not in ("Match", "MatchWithWarning"):
                na, nb = np_.first(), np_.second()
                out["unmatched_nets"].append({"layout": na.expanded_name() if na else None,
                                              "schematic": nb.expanded_name() if nb else None,
                                              "status": _st(np_.status())})
    if top_pair is None:
        out["xref_match"] = False
        out["port_mismatch"].append(f"no matched top circuit {top}")
    elif ports:
        sch = top_pair.second()
        lay_names = {}
        for np_ in xref.each_net_pair(top_pair):
            na, nb = np_.first(), np_.second()
            if na and nb:
                lay_names[nb.expanded_name().lower()] = na
        sch_pins = {_name(pn).lower(): pn for pn in sch.each_pin()}
        for p in ports:
            pin = sch_pins.get(p.lower())
            snet = sch.net_for_pin(pin.id()) if pin else None
            if snet is None:
                out["port_mismatch"].append(f"{p}: not a port of the schematic {top}")
                continue
            lnet = lay_names.get(snet.expanded_name().lower())
            if lnet is None:
                out["port_mismatch"].append(f"{p}: schematic net {snet.expanded_name()} has no layout net")
                continue
            lname = lnet.expanded_name()
            lpin_names = []
            for pref in lnet.each_pin():
                pin_obj = pref.pin()
                lpin_names.append(_name(pin_obj))
            if lname.lower() != p.lower() and p.lower() not in [n.lower() for n in lpin_names]:
                out["port_mismatch"].append(f"{p}: matched to layout net {lname} (pins {lpin_names})")
    # the other way: every pin of the layout's top circuit must be a schematic port
    lay_top = top_pair.first() if top_pair is not None else _circuit(lvsdb.netlist(), top)
    if lay_top is not None:
        out["layout_pins"] = [_pin_name(lay_top, pn) for pn in lay_top.each_pin()]
        if ports:
            want = list(ports)
        else:
            sch_top = top_pair.second() if top_pair is not None else _circuit(lvsdb.reference, top)
            want = [_pin_name(sch_top, pn) for pn in sch_top.each_pin()] if sch_top is not None else []
        out["extra_layout_pins"] = extra_layout_pins(lay_top, want)
        for n in out["extra_layout_pins"]:
            out["port_mismatch"].append(f"{n}: layout pin of {top} that is not a schematic port "
                                        f"(a label on a pin/text layer over an internal net)")
    out["devices_layout"] = sum(1 for c in lvsdb.netlist().each_circuit()
                                if _name(c).lower() == top.lower() for _ in c.each_device())
    return out


if __name__ == "__main__":
    kind = sys.argv[1]
    if kind == "drc":
        print(json.dumps(drc(sys.argv[2])))
    elif kind == "lvs":
        ports = [p for p in (sys.argv[4] if len(sys.argv) > 4 else "").split(",") if p]
        print(json.dumps(lvs(sys.argv[2], sys.argv[3], ports)))
    else:
        sys.exit(f"unknown kind {kind}")
