"""Plant one fault in a scratch copy of a GDS (KLayout Python, run by `klayout -zz -r`).

    klayout -zz -r plant_gds.py -rd gds=IN -rd cell=TOP -rd out=OUT -rd mode=MODE [-rd net=clk]
        [-rd a=d_l -rd b=clk_l]

Modes (each prints one line `planted: ...` saying what it did, or exits non-zero naming why not):
  open   cut a 0.4 um gap across a routed wire of net `net` (found from its label) so that the net's
         metal falls apart in two: a net opened in the layout
  space  extend a Metal1 shape toward its nearest Metal1 neighbour (another net) to 0.10 um, under the
         0.18 um spacing rule
  short  a Metal1 patch bridging two Metal1 shapes of different nets
  width  cut 0.1 um off the active area of one transistor, along its width (one device W changed)
  swap   exchange the strings of the labels `a` and `b` (a swapped pin-label pair)
The input is read, never written: OUT is a path under build/.
"""
import pya

g = globals()
ly = pya.Layout()
ly.read(g["gds"])
top = ly.cell(g["cell"])
if top is None:
    fail(f"no cell {g['cell']} in {g['gds']}")
mode = g.get("mode", "")
UM = 1.0 / ly.dbu
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
     "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0)}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4"]


def layer(name):
    return ly.layer(*L[name])


def region(name):
    return pya.Region(top.begin_shapes_rec(layer(name))).merged()


def flatten_layers(names):
    """Bring the named layers of TOP's whole hierarchy into TOP itself (the same geometry), so that the
    fault is a plain polygon edit of TOP."""
    for n in names:
        li = layer(n)
        reg = pya.Region()
        texts = []                        # net names on the drawing layer (8/0, 10/0) are kept
        it = top.begin_shapes_rec(li)
        while not it.at_end():            # copy now: a Region on the iterator would read the cleared cells
            if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
                reg.insert(it.shape().polygon.transformed(it.trans()))
            elif it.shape().is_text():
                texts.append(it.shape().text.transformed(it.trans()))
            it.next()
        for ci in top.called_cells():
            ly.cell(ci).shapes(li).clear()
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
        for t in texts:
            top.shapes(li).insert(t)


def net_shapes(label):
    """{layer: region} of the metal and via shapes connected to the label `label` (metal stack only)."""
    regs = {n: region(n) for n in STACK}
    seed = None
    for n, tl in (("m1", (8, 25)), ("m2", (10, 25)), ("m3", (30, 25)), ("m4", (50, 25)),
                  ("m1", (8, 0)), ("m2", (10, 0)), ("m3", (30, 0)), ("m4", (50, 0))):
        li = ly.find_layer(*tl)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text.string == label:
                p = it.trans() * sh.text.trans.disp
                seed = (n, pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                break
            it.next()
        if seed:
            break
    if not seed:
        fail(f"no label {label} on a metal text or drawing layer")
    got = {n: pya.Region() for n in STACK}
    got[seed[0]] = regs[seed[0]].interacting(seed[1])
    changed = True
    while changed:
        changed = False
        for i, n in enumerate(STACK):
            for j in (i - 1, i + 1):
                if 0 <= j < len(STACK):
                    new = regs[n].interacting(got[STACK[j]]) if not got[STACK[j]].is_empty() else pya.Region()
                    merged = (got[n] + new).merged()
                    if merged.area() != got[n].area():
                        got[n] = merged
                        changed = True
    return got


def pieces(got):
    """Connected pieces of a net's shapes: polygons of each layer, joined where they touch on one layer
    (merged) or where a via polygon touches the metal polygons above and below it."""
    nodes = []
    for n in STACK:
        for poly in got[n].each():
            nodes.append((n, pya.Region(poly)))
    parent = list(range(len(nodes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, (ni, ri) in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            nj, rj = nodes[j]
            if abs(STACK.index(ni) - STACK.index(nj)) == 1 and not ri.interacting(rj).is_empty():
                parent[find(i)] = find(j)
    return len({find(i) for i in range(len(nodes))})


def fail(msg):
    print(f"error: {msg}")
    raise SystemExit(msg)


if mode == "open":
    net = g.get("net", "clk")
    flatten_layers(STACK)
    got = net_shapes(net)
    n0 = pieces(got)
    cands = []
    for n in ("m1", "m2", "m3", "m4"):
        for poly in got[n].each():
            bb = poly.bbox()
            cands.append((max(bb.width(), bb.height()), n, poly))
    cands.sort(key=lambda c: -c[0])
    done = False
    for length, n, poly in cands:
        bb = poly.bbox()
        if length < 0.8 * UM or done:
            break
        li = layer(n)
        full = pya.Region(top.shapes(li))
        for frac in (0.5, 0.3, 0.7, 0.15, 0.85):
            if bb.width() >= bb.height():
                xc = bb.left + int(frac * bb.width())
                cut = pya.Box(xc - int(0.2 * UM), bb.bottom - 10, xc + int(0.2 * UM), bb.top + 10)
            else:
                yc = bb.bottom + int(frac * bb.height())
                cut = pya.Box(bb.left - 10, yc - int(0.2 * UM), bb.right + 10, yc + int(0.2 * UM))
            new = full - (pya.Region(poly) & pya.Region(cut))
            top.shapes(li).clear()
            top.shapes(li).insert(new)
            after = dict(got)
            after[n] = got[n] - (pya.Region(poly) & pya.Region(cut))
            if pieces(after) > n0:
                print(f"planted: net {net} opened on {n} at {cut} ({length / UM:.2f} um wire)")
                done = True
                break
            top.shapes(li).clear()
            top.shapes(li).insert(full)
    if not done:
        fail(f"no wire of net {net} whose cut opens it")
elif mode in ("space", "short"):
    flatten_layers(["m1"])
    m1 = region("m1")
    # the net of each Metal1 shape, from the labels (the generator labels every net)
    owner = {}
    names = set()
    for tl in ((8, 25), (10, 25), (30, 25), (50, 25), (8, 0), (10, 0), (30, 0), (50, 0)):
        li = ly.find_layer(*tl)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                names.add(it.shape().text.string)
            it.next()
    polys = list(m1.each())
    for name in sorted(names):
        got = net_shapes(name)
        for k, p in enumerate(polys):
            if k not in owner and not got["m1"].interacting(pya.Region(p)).is_empty():
                owner[k] = name

    def net_of(edge):
        c = pya.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        probe = pya.Region(pya.Box(c.x - 2, c.y - 2, c.x + 2, c.y + 2))
        for k, p in enumerate(polys):
            if not pya.Region(p).interacting(probe).is_empty():
                return owner.get(k)
        return None
    pairs = m1.space_check(int(0.40 * UM), False, pya.Metrics.Projection)   # pairs closer than 0.40 um
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        d = e1.distance_abs(e2.p1) if e1.length() > 0 else 0
        if d <= 0 or min(e1.length(), e2.length()) < int(0.16 * UM):
            continue
        n1, n2 = net_of(e1), net_of(e2)
        if n1 is None or n2 is None or n1 == n2:
            continue
        if best is None or d < best[0]:
            best = (d, ep, n1, n2)
    if best is None:
        fail("no pair of Metal1 shapes of two labelled nets between 0.18 and 0.40 um apart")
    d, ep, n1, n2 = best
    gap = ep.bbox()                          # the box between the two facing edges
    if mode == "short":
        patch = gap
        what = f"Metal1 patch bridging nets {n1} and {n2}"
    else:
        keep = int(0.10 * UM)
        e1 = ep.first
        if e1.dx() == 0:     # vertical facing edges: move in x
            x1 = e1.p1.x
            patch = pya.Box(gap.left, gap.bottom, gap.right - keep, gap.top) if x1 <= gap.left \
                else pya.Box(gap.left + keep, gap.bottom, gap.right, gap.top)
        else:
            y1 = e1.p1.y
            patch = pya.Box(gap.left, gap.bottom, gap.right, gap.top - keep) if y1 <= gap.bottom \
                else pya.Box(gap.left, gap.bottom + keep, gap.right, gap.top)
        what = f"Metal1 of net {n1} extended to 0.10 um from net {n2} (was {d / UM:.3f} um)"
    top.shapes(layer("m1")).insert(patch)
    print(f"planted: {what} at {patch}")
elif mode == "width":
    flatten_layers(["activ"])
    gates = (region("poly") & region("activ"))
    gl = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not gl:
        fail("no transistor gate found")
    # the widest gate: its W shrinks by 0.1 um, well inside the device
    gate = max(gl, key=lambda p: max(p.bbox().width(), p.bbox().height())).bbox()
    cut_w = int(0.10 * UM)
    m = int(0.05 * UM)
    if gate.height() >= gate.width():      # vertical poly: W along y
        cut = pya.Box(gate.left - m, gate.top - cut_w, gate.right + m, gate.top + m)
        w = gate.height()
    else:
        cut = pya.Box(gate.right - cut_w, gate.bottom - m, gate.right + m, gate.top + m)
        w = gate.width()
    li = layer("activ")
    act = pya.Region(top.shapes(li)) - pya.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(act)
    print(f"planted: transistor at {gate} W {w / UM:.3f} -> {(w - cut_w) / UM:.3f} um")
elif mode == "swap":
    a, b = g.get("a", "d_l"), g.get("b", "clk_l")
    n = 0
    for ci in [top.cell_index()] + list(top.called_cells()):
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            for sh in c.shapes(li).each():
                if sh.is_text() and sh.text.string in (a, b):
                    t = sh.text
                    t.string = b if t.string == a else a
                    sh.text = t
                    n += 1
    if n < 2:
        fail(f"labels {a} and {b} not both found")
    print(f"planted: {n} labels {a} <-> {b} swapped")
else:
    fail(f"unknown mode {mode!r}: open | space | short | width | swap")
ly.write(g["out"])
