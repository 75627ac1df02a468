"""KLayout script (run as `klayout -zz -r gds_geom.py -rd gds=F -rd cell=C -rd out=J`, not imported):
the geometry a LEF needs, read from the GDS, written as JSON (µm).

- boundary: the bounding box of prBoundary (189/0 or 189/4) if drawn, else of every shape;
- pins: for each label on a metal's .text layer (datatype 25), the shapes of that metal's .pin layer
  (datatype 2) that touch the label's point, grown to the whole metal of that net (drawn shapes touching
  it on each metal, and through the vias between metals; contacts to poly and diffusion are not
  followed), flattened through the hierarchy and merged per pin and metal, so a router may reach the
  net anywhere on its metal;
- obs: per metal, the drawn shapes less the pin shapes and the ports of that metal, merged.
Labels that touch no pin shape are listed in `unpinned` (the caller decides: it is an error).
A pin named in `-rd straps=a,b` (the supplies of a cell for a digital row) is its .pin shapes only, not
grown: a power grid reaches it on its straps, and the rest of its metal (rails, drops) is OBS.
"""
import json

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
          "TopMetal2": 134}
VIAS = {("Metal1", "Metal2"): 19, ("Metal2", "Metal3"): 29, ("Metal3", "Metal4"): 49, ("Metal4", "Metal5"): 66,
        ("Metal5", "TopMetal1"): 125, ("TopMetal1", "TopMetal2"): 133}
PIN, TEXT, DRAWING = 2, 25, 0
BOUNDARY = ((189, 0), (189, 4))


def _region(ly, top, layer, datatype):
    li = ly.find_layer(layer, datatype)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _polys(region, dbu):
    out = []
    for p in region.each_merged():
        hull = [(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hull()]
        if p.is_box():
            b = p.bbox()
            out.append({"rect": [b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]})
        elif p.holes() == 0:
            out.append({"polygon": hull})
        else:          # a polygon with holes: its trapezoids
            for t in db.Region(p).decompose_trapezoids_to_region().each():
                out.append({"polygon": [(pt.x * dbu, pt.y * dbu) for pt in t.each_point_hull()]})
    return out


def main(gds, cell, out, straps):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        json.dump({"error": f"no cell {cell} in {gds}; cells: {[c.name for c in ly.each_cell()][:20]}"},
                  open(out, "w"))
        return
    dbu = ly.dbu
    bnd = db.Region()
    for l, d in BOUNDARY:
        bnd += _region(ly, top, l, d)
    box = bnd.bbox() if not bnd.is_empty() else top.bbox()
    res = {"gds": gds, "cell": cell, "dbu": dbu, "boundary_from": "prBoundary" if not bnd.is_empty() else "bbox",
           "boundary": [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu],
           "pins": {}, "obs": {}, "unpinned": [], "labels": []}
    drawn = {m: _region(ly, top, l, DRAWING) for m, l in METALS.items()}
    pinl = {m: _region(ly, top, l, PIN) for m, l in METALS.items()}
    vias = {k: _region(ly, top, l, DRAWING) for k, l in VIAS.items()}
    seeds = {}                                   # pin name -> {metal: Region of its pin shapes}
    for name, layer in METALS.items():
        li = ly.find_layer(layer, TEXT)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                pt = db.Point(t.x, t.y)
                probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                hit = pinl[name].interacting(probe)
                res["labels"].append({"name": t.string, "layer": name, "at": [pt.x * dbu, pt.y * dbu]})
                if hit.is_empty():
                    res["unpinned"].append({"name": t.string, "layer": name, "at": [pt.x * dbu, pt.y * dbu]})
                else:
                    seeds.setdefault(t.string, {}).setdefault(name, db.Region())
                    seeds[t.string][name] += hit
            it.next()
    used = {m: db.Region() for m in METALS}
    for pname, seed in seeds.items():
        port = {m: seed.get(m, db.Region()).dup() for m in METALS}
        if pname in straps:                      # a supply: its straps are its pin
            res["pins"][pname] = {m: r for m, r in port.items() if not r.is_empty()}
            for m, r in port.items():
                used[m] += r
            continue
        # the net's metal: drawn shapes touching the port on each metal, and through the vias between
        # metals, until nothing grows (Cont and below are not followed: the port is metal only)
        for _ in range(50):
            before = sum(port[m].count() for m in METALS)
            for m in METALS:
                port[m] = (port[m] + drawn[m].interacting(port[m])).merged()
            for (lo, hi), v in vias.items():
                hit = v.interacting(port[lo]) + v.interacting(port[hi])
                if not hit.is_empty():
                    port[lo] = (port[lo] + drawn[lo].interacting(hit)).merged()
                    port[hi] = (port[hi] + drawn[hi].interacting(hit)).merged()
            if sum(port[m].count() for m in METALS) == before:
                break
        res["pins"][pname] = {m: r for m, r in port.items() if not r.is_empty()}
        for m, r in port.items():
            used[m] += r
    for name in METALS:
        obs = (drawn[name] - pinl[name] - used[name]).merged()
        if not obs.is_empty():
            res["obs"][name] = _polys(obs, dbu)
    for pname, layers in res["pins"].items():
        for lname in list(layers):
            layers[lname] = _polys(layers[lname].merged(), dbu)
    json.dump(res, open(out, "w"), indent=1)


main(gds, cell, out, [n for n in globals().get("straps", "").split(",") if n])  # noqa: F821 -- given by klayout -rd
