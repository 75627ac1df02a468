"""Detailed router of the lolatch layout generator: pure Python (no KLayout), so pytest can test it.

The grid is the cell's own geometry: columns at the x of every device strip and gate (and fillers in
wide gaps), rows at given heights. Layers bottom-up (the generator's: GatPoly, Metal1, Metal2, Metal3);
each layer has its rows (GatPoly and Metal1 only in the channel between the device bands; device strips
and gate stubs are nodes the generator gives their nets beforehand, `Grid.fixed_owner`), a preferred
direction, a capacitance per nm and a clearance. A node is (layer, col, row); a vertical step goes to
the next row the layer uses. Two nets conflict when they own nodes of one layer in one row closer than
the layer's clearance (the generator draws every node at most as large as a via landing, and rows of a
layer are far enough apart that other pairs are always legal).

The cost of a route is its capacitance: wire length times the layer's capacitance per nm (more against
the preferred direction and, per row, over rails and devices), a fixed cost per contact or via, and a
surcharge beside another net (same layer next column or row, or the layer above or below: coupling;
pairs that switch against each other, `Grid.avoid`, count more). Each net carries a weight: the clock
path's nets pay more per fF, so they get the short, quiet routes.

Routing is negotiated congestion (PathFinder, A* searches): every net grows a tree from its first
terminal to the nearest unconnected terminal group, paying for nodes that other nets use; the penalty
grows until no two nets conflict. Each net is then re-routed alone against the others, and a local
search gives a net the route it would take alone, re-routing the nets in its way, where the weighted
total falls. Several orders are tried (and once the heavy nets first among themselves), the result
with the least weighted total (wires, vias, coupling: `score`) is kept.
"""
from __future__ import annotations

import bisect
import heapq
from collections import defaultdict
from dataclasses import dataclass, field

NEAR_COST = 0.15        # surcharge factor per other net beside a node (coupling)
NEAR_DIST = 350         # nm beyond the clearance that still counts as 'beside'


class RouteError(Exception):
    """The nets could not be routed without conflicts on this grid."""


Node = tuple[int, int, int]


@dataclass
class Layer:
    name: str
    clear: int                  # nm: two nets' nodes in one row closer than this conflict
    cost: float                 # per nm of wire (aF/nm, roughly)
    pref: str = ""              # 'H', 'V' or '' (both)
    wrong: float = 1.6          # cost factor against the preferred direction
    min_len: int = 0            # nm of wire a piece needs (minimum metal area), 0: none
    rows: set | None = None     # row indices where the layer has free nodes (None: every row)
    row_factor: dict = field(default_factory=dict)    # row -> cost factor (over rails, over devices)


@dataclass
class Net:
    """A net to route. Each group is one terminal: alternative nodes, any one of which will do.
    Groups listed in `common` are already joined outside the grid (drop points along a supply rail):
    the net may land on any of their nodes, as often as it likes, and needs no wire between them."""
    name: str
    groups: list[list[Node]]
    common: set = field(default_factory=set)
    weight: float = 1.0
    supply: bool = False        # a supply net: no surcharge over rails and devices
    nodes: set = field(default_factory=set)          # result: every node the net owns
    edges: set = field(default_factory=set)          # result: layer changes (node, node), lower first
    drops: dict = field(default_factory=dict)        # result: group index (or ('rail', k)) -> node


class Grid:
    def __init__(self, xs: list[int], ys: list[int], layers: list[Layer], via_cost: list[float],
                 x_lo: int | None = None, x_hi: int | None = None):
        if list(xs) != sorted(set(xs)) or list(ys) != sorted(set(ys)):
            raise RouteError("grid columns and rows must be strictly increasing")
        self.xs, self.ys, self.layers = list(xs), list(ys), layers
        self.via_cost = via_cost                       # between layer L and L+1
        self.x_lo = xs[0] if x_lo is None else x_lo
        self.x_hi = xs[-1] if x_hi is None else x_hi
        self.extra: set[Node] = set()                  # nodes valid beyond the layers' rows
        self.blocked: set[Node] = set()
        self.fixed_owner: dict[Node, str] = {}         # nodes drawn before routing (strips, gate stubs)
        self.no_via: set[tuple[Node, Node]] = set()    # layer changes that are not allowed
        self.avoid: dict[tuple[str, str], float] = {}  # (net, other) -> weight of running beside it
        self.v_only: dict[tuple[int, int], set] = {}   # (layer, row) -> columns whose vertical edge
        # from that row upward is allowed (None: all)
        self.barrier: dict[int, set] = {}              # layer -> rows no vertical edge of it may cross
        self.grow_deficit = False                      # _grow: price a step by what the piece still lacks
        self._near = {}
        self._conf = {}
        self._steps: dict = {}
        self._steps_key = None
        self.cmin = min(lay.cost for lay in layers)
        for L, lay in enumerate(layers):
            conf, near = [], []
            for c, x in enumerate(xs):
                lo = bisect.bisect_left(xs, x - lay.clear + 1)
                hi = bisect.bisect_right(xs, x + lay.clear - 1)
                conf.append(list(range(lo, hi)))
                lo2 = bisect.bisect_left(xs, x - lay.clear - NEAR_DIST + 1)
                hi2 = bisect.bisect_right(xs, x + lay.clear + NEAR_DIST - 1)
                near.append([k for k in range(lo2, hi2) if k < lo or k >= hi])
            self._conf[L], self._near[L] = conf, near

    def valid(self, n: Node) -> bool:
        L, c, r = n
        if not (0 <= L < len(self.layers) and 0 <= c < len(self.xs) and 0 <= r < len(self.ys)):
            return False
        if n in self.blocked:
            return False
        if n in self.extra or n in self.fixed_owner:
            return True
        if not (self.x_lo <= self.xs[c] <= self.x_hi):
            return False
        rows = self.layers[L].rows
        return rows is None or r in rows

    def conflicts(self, n: Node):
        """Nodes whose shapes would be too close to a shape at n if owned by another net (n too)."""
        L, c, r = n
        for k in self._conf[L][c]:
            yield (L, k, r)

    def near(self, n: Node):
        """Nodes whose wires would run beside (same layer: the next legal column, the rows above and
        below) or over / under (the layers above and below) a wire at n."""
        L, c, r = n
        for k in self._near[L][c]:
            yield (L, k, r)
        for dr in (-1, 1):
            for k in self._conf[L][c]:
                yield (L, k, r + dr)
        for dl in (-1, 1):
            if 0 <= L + dl < len(self.layers):
                for k in self._conf[L][c]:
                    yield (L + dl, k, r)

    def steps(self, n: Node):
        """(neighbour, cost, is_layer_change) of every grid edge at n (cached: the grid is static
        while routing; a change of the fixed nodes drops the cache)."""
        key = (len(self.fixed_owner), len(self.blocked), len(self.extra))
        if key != self._steps_key:
            self._steps, self._steps_key = {}, key
        v = self._steps.get(n)
        if v is None:
            v = self._steps[n] = list(self._steps_raw(n))
        return v

    def _steps_raw(self, n: Node):
        L, c, r = n
        lay = self.layers[L]
        h_cost = lay.cost * (lay.wrong if lay.pref == "V" else 1.0)
        v_cost = lay.cost * (lay.wrong if lay.pref == "H" else 1.0)
        for d in (-1, 1):
            m = (L, c + d, r)
            if self.valid(m):
                yield m, abs(self.xs[c + d] - self.xs[c]) * h_cost, False
        for d in (-1, 1):
            m = self.vnext(n, d)
            r2 = m[2]
            if self.valid(m):
                lo = min(r, r2)
                allowed = self.v_only.get((L, lo))
                if allowed is None or c in allowed:
                    yield m, abs(self.ys[r2] - self.ys[r]) * v_cost, False
        for d in (-1, 1):
            m = (L + d, c, r)
            if self.valid(m):
                e = (min(n, m), max(n, m))
                if e not in self.no_via:
                    yield m, self.via_cost[min(L, L + d)], True

    def vnext(self, n: Node, d: int = 1) -> Node:
        """The node above (d=1) or below (d=-1) n on its layer: rows the layer does not use are
        skipped (a node given to a net beforehand counts as used)."""
        L, c, r = n
        rows = self.layers[L].rows
        bar = self.barrier.get(L, ())
        r2 = r + d
        while 0 <= r2 < len(self.ys) and rows is not None and r2 not in rows \
                and (L, c, r2) not in self.extra and (L, c, r2) not in self.fixed_owner:
            if r2 in bar:
                return (L, c, -1)                      # a barrier row: no neighbour across it
            r2 += d
        return (L, c, r2)

    def fwd(self, n: Node):
        """The right and upper neighbours of n on its layer (each grid edge once)."""
        L, c, r = n
        return ((L, c + 1, r), self.vnext(n, 1))

    def length(self, a: Node, b: Node) -> int:
        return abs(self.xs[a[1]] - self.xs[b[1]]) + abs(self.ys[a[2]] - self.ys[b[2]])


class _Usage:
    def __init__(self, grid: Grid):
        self.grid = grid
        self.owners: dict[Node, set[str]] = defaultdict(set)

    def add(self, name: str, nodes):
        for n in nodes:
            self.owners[n].add(name)

    def remove(self, name: str, nodes):
        for n in nodes:
            if self.grid.fixed_owner.get(n) == name:
                continue                              # drawn before routing: always the net's
            s = self.owners.get(n)
            if s:
                s.discard(name)

    def others(self, name: str, n: Node) -> int:
        seen = set()
        for m in self.grid.conflicts(n):
            for o in self.owners.get(m, ()):
                if o != name:
                    seen.add(o)
        return len(seen)

    def near(self, name: str, n: Node) -> float:
        """Other nets beside n, each counted with the pair's weight (AVOID: nets that switch against
        each other couple twice as hard)."""
        seen = set()
        for m in self.grid.near(n):
            for o in self.owners.get(m, ()):
                if o != name:
                    seen.add(o)
        av = self.grid.avoid
        return sum(av.get((name, o), 1.0) for o in seen)


def _hard_blocked(grid: Grid, name: str, n: Node) -> bool:
    if n in grid.blocked:
        return True
    for m in grid.conflicts(n):
        o = grid.fixed_owner.get(m)
        if o is not None and o != name:
            return True
    return False


def _route_net(grid: Grid, net: Net, usage: _Usage, hist, pres: float) -> None:
    name = net.name
    fixed = {n for n, o in grid.fixed_owner.items() if o == name}
    cache: dict[Node, float] = {}

    def node_cost(n: Node) -> float:
        v = cache.get(n)
        if v is None:
            v = cache[n] = ((1.0 + hist[n]) * (1.0 + pres * usage.others(name, n))
                            * (1.0 + NEAR_COST * usage.near(name, n)))
        return v

    ok = {}

    def usable(n: Node) -> bool:
        v = ok.get(n)
        if v is None:
            v = ok[n] = grid.valid(n) and not _hard_blocked(grid, name, n)
        return v

    groups = [[n for n in g if usable(n)] for g in net.groups]
    for i, g in enumerate(groups):
        if not g:
            raise RouteError(f"net {name}: terminal {i} has no usable node")
    terms = [i for i in range(len(groups)) if i not in net.common]
    rail = {n for i in net.common for n in groups[i]}
    net.nodes, net.edges, net.drops = set(), set(), {}
    tree: set[Node] = set()
    remaining = list(terms)
    if not rail and len(terms) == 1:
        best = min(groups[terms[0]], key=lambda n: (node_cost(n), n))
        tree.add(best)
        net.drops[terms[0]] = best
        remaining = []
    first = None
    if not rail and remaining:
        first = remaining.pop(0)
    nrail = 0
    w = net.weight
    while remaining:
        target = {}
        for gi in remaining:
            for n in groups[gi]:
                target.setdefault(n, gi)
        txs = sorted(grid.xs[n[1]] for n in target)
        tx0, tx1 = txs[0], txs[-1]
        hk = w * grid.cmin                    # A*: no step costs less than cmin per nm across

        def h(n):
            x = grid.xs[n[1]]
            return hk * (tx0 - x if x < tx0 else x - tx1 if x > tx1 else 0)
        dist: dict[Node, float] = {}
        prev: dict[Node, Node | None] = {}
        heap = []
        starts = {n: 0.0 for n in tree}
        for n in rail:
            starts.setdefault(n, 0.0)
        if not starts:
            starts = {n: 0.0 for n in groups[first]}
        for n, c in starts.items():
            dist[n] = c
            prev[n] = None
            heapq.heappush(heap, (c + h(n), n))
        hit = None
        while heap:
            f, n = heapq.heappop(heap)
            d = dist[n]
            if f > d + h(n) + 1e-9:
                continue
            if n in target:
                hit = n
                break
            for m, step, _via in grid.steps(n):
                if not usable(m):
                    continue
                if m in fixed and n in fixed:
                    step = 1.0                       # along a strip or gate the net owns already
                elif not net.supply and m[0] == n[0]:
                    rf = grid.layers[m[0]].row_factor
                    if rf:
                        step *= max(rf.get(n[2], 1.0), rf.get(m[2], 1.0))
                nd = d + w * step * node_cost(m)
                if nd < dist.get(m, float("inf")):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd + h(m), m))
        if hit is None:
            raise RouteError(f"net {name}: no path to terminals {remaining}")
        gi = target[hit]
        path = [hit]
        while prev[path[-1]] is not None:
            path.append(prev[path[-1]])
        start = path[-1]
        if first is not None and not tree:
            net.drops[first] = start
        elif start in rail and start not in tree:
            net.drops[("rail", nrail)] = start
            nrail += 1
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                net.edges.add((min(a, b), max(a, b)))
        tree |= set(path)
        net.drops[gi] = hit
        remaining.remove(gi)
    net.nodes = tree
    _grow(grid, net, usable, node_cost)


def pieces(nodes: set, L: int, grid: "Grid | None" = None) -> list[list[Node]]:
    """Connected pieces of a net's nodes on layer L (neighbours in a row or a column; with a grid,
    rows the layer skips are skipped)."""
    todo = {n for n in nodes if n[0] == L}
    out = []
    while todo:
        start = todo.pop()
        comp, stack = [start], [start]
        while stack:
            n = stack.pop()
            _, c, r = n
            ups = (grid.vnext(n, 1), grid.vnext(n, -1)) if grid else ((L, c, r + 1), (L, c, r - 1))
            for m in ((L, c + 1, r), (L, c - 1, r), *ups):
                if m in todo:
                    todo.discard(m)
                    comp.append(m)
                    stack.append(m)
        out.append(sorted(comp))
    return out


def piece_length(grid: Grid, comp: list[Node]) -> int:
    s = set(comp)
    tot = 0
    for n in comp:
        for m in grid.fwd(n):
            if m in s:
                tot += grid.length(n, m)
    return tot


def _short(grid: Grid, net: Net, fixed: set) -> list[list[Node]]:
    out = []
    for L, lay in enumerate(grid.layers):
        if not lay.min_len:
            continue
        for comp in pieces(net.nodes | fixed, L, grid):
            if any(n in fixed for n in comp):
                continue
            if piece_length(grid, comp) < lay.min_len:
                out.append(comp)
    return out


def _grow(grid: Grid, net: Net, usable, node_cost) -> None:
    """Lengthen every piece shorter than its layer's minimum by free neighbours (metal minimum area)."""
    fixed = {n for n, o in grid.fixed_owner.items() if o == net.name}
    for _ in range(8 if grid.grow_deficit else 4):
        short = _short(grid, net, fixed)
        if not short:
            return
        for comp in short:
            L0 = comp[0][0]
            deficit = grid.layers[L0].min_len - piece_length(grid, comp)
            cand = []
            for n in comp:
                L, c, r = n
                h = grid.layers[L].pref != "V"
                for m in ((L, c - 1, r), (L, c + 1, r), grid.vnext(n, -1), grid.vnext(n, 1)):
                    if m not in net.nodes and usable(m):
                        along = (m[2] == r) == h
                        # (grow_deficit) a step shorter than what is missing costs as much as the rest
                        step = max(grid.length(n, m), deficit) if grid.grow_deficit else grid.length(n, m)
                        cand.append((node_cost(m) * (1.0 if along else 1.3) * step, m))
            if cand:
                net.nodes.add(min(cand)[1])


NEAR_AF = 20.0          # aF counted per other net beside a node (the coupling in a route's score)


def coupling(grid: Grid, nets: list[Net]) -> dict[str, float]:
    """Per net, NEAR_AF for every other net (AVOID-weighted) beside each of its nodes."""
    usage = _Usage(grid)
    for n in nets:
        usage.add(n.name, n.nodes)
    return {n.name: NEAR_AF * sum(usage.near(n.name, m) for m in n.nodes) for n in nets}


def score(grid: Grid, nets: list[Net]) -> float:
    """The weighted total the router minimises across orders: wires, vias and coupling."""
    cp = coupling(grid, nets)
    return sum(n.weight * (_cost(grid, n) + cp[n.name]) for n in nets)


def _cost(grid: Grid, net: Net) -> float:
    """The route's own capacitance estimate: wire per layer and vias."""
    tot = 0.0
    s = net.nodes
    for n in s:
        lay = grid.layers[n[0]]
        for m in grid.fwd(n):
            if m in s:
                tot += grid.length(n, m) * lay.cost
    for a, b in net.edges:
        tot += grid.via_cost[min(a[0], b[0])]
    return tot


def _orders(nets: list[Net], tries: int) -> list[list[Net]]:
    """Routing orders to try: heavy nets first, then the most constrained (fewest terminal nodes,
    a port's free landing group not counted); then the other way round; then seeded shuffles."""
    import random

    def size(n: Net) -> int:
        return sum(len(g) for g in n.groups if len(g) < 40)
    out = [sorted(nets, key=lambda n: (-n.weight, size(n), n.name)),
           sorted(nets, key=lambda n: (-n.weight, -size(n), n.name))]
    rnd = random.Random(1)
    while len(out) < tries:
        o = list(nets)
        rnd.shuffle(o)
        out.append(sorted(o, key=lambda n: -round(n.weight)))
    return out[:tries]


CRITICAL = 2.0          # nets of at least this weight are routed first, the others around them


def _two_phase(grid: Grid, nets: list[Net], order: list[Net], max_iter: int) -> None:
    """The critical nets negotiate among themselves (as if the others were not there); their routes
    then stand as obstacles while the other nets are routed; finally all of them are polished."""
    crit = [n for n in order if n.weight >= CRITICAL]
    rest = [n for n in order if n.weight < CRITICAL]
    if not crit or not rest:
        _route_order(grid, nets, order, max_iter)
        return
    _route_order(grid, crit, crit, max_iter, improve=False)
    for n in rest:
        n.nodes, n.edges, n.drops = set(), set(), {}
    # then all negotiate, but a net is re-routed only while it has no route or a conflict: the
    # critical routes stay unless another net cannot do without their nodes
    _route_order(grid, nets, rest + crit, max_iter, improve=False, spare=CRITICAL, lazy=True)
    usage = _Usage(grid)
    for n, o in grid.fixed_owner.items():
        usage.owners[n].add(o)
    for n in nets:
        usage.add(n.name, n.nodes)
    _improve(grid, nets, order, usage)


def route(grid: Grid, nets: list[Net], max_iter: int = 40, tries: int = 3) -> list[Net]:
    """Route every net on the grid (results in each Net); RouteError if no order converges. Several
    routing orders are tried, critical nets first and all nets together; the routes with the least
    weighted cost are kept."""
    best, last = None, None
    for k, order in enumerate(_orders(nets, tries)):
        for mode in (("two", "neg") if k == 0 else ("neg",)):
            try:
                if mode == "two":
                    _two_phase(grid, nets, order, max_iter)
                else:
                    _route_order(grid, nets, order, max_iter)
            except RouteError as e:
                last = e
                continue
            total = score(grid, nets)
            if best is None or total < best[0] - 1e-6:
                best = (total, {n.name: (set(n.nodes), set(n.edges), dict(n.drops)) for n in nets})
    if best is None:
        raise last
    for n in nets:
        n.nodes, n.edges, n.drops = best[1][n.name]
    return nets


def _route_order(grid: Grid, nets: list[Net], order: list[Net], max_iter: int, improve: bool = True,
                 spare: float | None = None, lazy: bool = False) -> None:
    """PathFinder over `nets` in `order`. With `spare`, nets keep their existing routes as the start
    and nets of at least that weight ignore the congestion history (the others make way). `lazy`:
    a net is re-routed only while it has no route, a conflict or a piece under the minimum."""
    if spare is None:
        for net in nets:
            net.nodes, net.edges, net.drops = set(), set(), {}
    usage = _Usage(grid)
    for n, o in grid.fixed_owner.items():
        usage.owners[n].add(o)
    for net in nets:
        usage.add(net.name, net.nodes)
    hist = defaultdict(float)
    calm0 = defaultdict(float)
    bad: set = set()
    short: list = []
    for it in range(max_iter):
        pres = 0.6 * (1.7 ** it)
        for net in order:
            if lazy and net.nodes and not any(usage.others(net.name, n) for n in net.nodes) \
                    and not _short_pieces(grid, [net]):
                continue
            usage.remove(net.name, net.nodes)
            spared = spare is not None and net.weight >= spare
            _route_net(grid, net, usage, calm0 if spared else hist, pres * (0.3 if spared else 1.0))
            usage.add(net.name, net.nodes)
        bad = _conflicting_nodes(grid, nets, usage)
        short = _short_pieces(grid, nets)
        if not bad and not short:
            break
        for n in bad:
            hist[n] += 1.0
        for name, n in short:
            for m in grid.conflicts(n):
                hist[m] += 0.5
    else:
        raise RouteError(f"routing did not converge: conflicts at {sorted(bad)[:6]}, short pieces {short[:4]}")
    calm = defaultdict(float)
    for _ in range(2):
        for net in order:
            old = (set(net.nodes), set(net.edges), dict(net.drops))
            old_cost = _cost(grid, net)
            usage.remove(net.name, net.nodes)
            try:
                _route_net(grid, net, usage, calm, 1e6)
                better = (not any(usage.others(net.name, n) for n in net.nodes)
                          and not _short_pieces(grid, [net]) and _cost(grid, net) < old_cost - 1e-6)
            except RouteError:
                better = False
            if not better:
                net.nodes, net.edges, net.drops = old
            usage.add(net.name, net.nodes)
    if improve:
        _improve(grid, nets, order, usage)


def _improve(grid: Grid, nets: list[Net], order: list[Net], usage: _Usage, passes: int = 1) -> None:
    """Local search: give a net the route it would take alone (others ignored), re-route the nets it
    then collides with around it, keep the change if the weighted total falls."""
    calm = defaultdict(float)
    by_name = {n.name: n for n in nets}
    for _ in range(passes):
        changed = False
        for net in order:
            snap = {n.name: (set(n.nodes), set(n.edges), dict(n.drops)) for n in nets}
            before = sum(n.weight * _cost(grid, n) for n in nets)
            usage.remove(net.name, net.nodes)
            alone = _Usage(grid)
            for n, o in grid.fixed_owner.items():
                alone.owners[n].add(o)
            try:
                _route_net(grid, net, alone, calm, 1e6)
            except RouteError:
                net.nodes, net.edges, net.drops = snap[net.name]
                usage.add(net.name, net.nodes)
                continue
            hit = set()
            for n in net.nodes:
                for m in grid.conflicts(n):
                    hit |= {o for o in usage.owners.get(m, ()) if o != net.name}
            hit = [by_name[h] for h in sorted(hit) if h in by_name]
            if not hit:
                ok = _cost(grid, net) < _cost_of(grid, snap[net.name]) - 1e-6
            else:
                ok = True
                usage.add(net.name, net.nodes)
                for b in hit:
                    usage.remove(b.name, b.nodes)
                for b in hit:
                    try:
                        _route_net(grid, b, usage, calm, 1e6)
                    except RouteError:
                        ok = False
                        break
                    if any(usage.others(b.name, n) for n in b.nodes):
                        ok = False
                        break
                    usage.add(b.name, b.nodes)
                usage.remove(net.name, net.nodes)
                ok = ok and not _short_pieces(grid, [net, *hit]) and \
                    sum(n.weight * _cost(grid, n) for n in nets) < before - 1e-6
            if ok:
                changed = True
                usage.add(net.name, net.nodes)
                continue
            # undo
            for n in [net, *hit]:
                usage.remove(n.name, n.nodes)
            for n in nets:
                n.nodes, n.edges, n.drops = snap[n.name]
            usage.owners = defaultdict(set)
            for n, o in grid.fixed_owner.items():
                usage.owners[n].add(o)
            for n in nets:
                usage.add(n.name, n.nodes)
        if not changed:
            break


def _cost_of(grid: Grid, snap) -> float:
    tmp = Net("tmp", [])
    tmp.nodes, tmp.edges = snap[0], snap[1]
    return _cost(grid, tmp)


def _conflicting_nodes(grid: Grid, nets: list[Net], usage: _Usage) -> set:
    bad = set()
    for net in nets:
        for n in net.nodes:
            if n in grid.fixed_owner and grid.fixed_owner[n] == net.name:
                if usage.others(net.name, n) > 0:
                    bad.add(n)
                continue
            if usage.others(net.name, n) > 0 or _hard_blocked(grid, net.name, n):
                bad.add(n)
    return bad


def _short_pieces(grid: Grid, nets: list[Net]) -> list:
    out = []
    for net in nets:
        fixed = {n for n, o in grid.fixed_owner.items() if o == net.name}
        for comp in _short(grid, net, fixed):
            out.append((net.name, comp[0]))
    return out
