"""The xschem LVS netlist as data: subcircuits, per-instance parameters resolved, flattened to devices.

Device sizes are never typed in the layout: they come from here, so a re-sized device in xschem reaches
the layout at the next `make layout`. Only the kit's `sg13_lv_nmos` / `sg13_lv_pmos` are accepted.
"""
from __future__ import annotations

import ast
import operator
import re
from dataclasses import dataclass, field

from ..errors import LolatchError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUM = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?(?![\w.])", re.I)
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


@dataclass
class Element:
    kind: str                   # 'M' (device) or 'X' (subcircuit instance)
    name: str
    nodes: list[str]
    ref: str                    # model (M) or subcircuit name (X)
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    defaults: dict[str, str]
    elements: list[Element] = field(default_factory=list)


@dataclass
class Device:
    """One transistor of a flattened cell: nets are the cell's own (ports keep their names, inner
    nets carry the instance path), sizes in metres."""
    name: str                   # path, e.g. 'xil.MMP'
    type: str                   # 'n' or 'p'
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int = 1


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise LolatchError("netlist starts with a continuation line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Positional tokens, then key=value pairs (values may be {expressions} with spaces removed)."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos, params = [], {}
    for tok in re.findall(r"\S+=\{[^}]*\}|\S+=\S+|\S+", joined):
        if "=" in tok:
            k, v = tok.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(tok)
    return pos, params


def parse(text: str) -> dict[str, Subckt]:
    """Subcircuits of a SPICE/CDL netlist by lower-case name."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            pos, params = _split_params(line.split()[1:])
            cur = Subckt(pos[0].lower(), pos[1:], params)
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif low.startswith("."):
            continue
        elif cur is not None:
            pos, params = _split_params(line.split())
            kind = pos[0][0].upper()
            if kind == "M":
                if len(pos) != 6:
                    raise LolatchError(f"device line needs d g s b model: {line}")
                cur.elements.append(Element("M", pos[0], pos[1:5], pos[5].lower(), params))
            elif kind == "X":
                cur.elements.append(Element("X", pos[0], pos[1:-1], pos[-1].lower(), params))
            else:
                raise LolatchError(f"element {pos[0]} of {cur.name}: only M and X are expected in the "
                                   f"block's LVS netlist (no ideal elements)")
    return subs


def value(expr: str, env: dict[str, float]) -> float:
    """A SPICE value or {expression} in SI units; names from env."""
    s = expr.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    s = s.strip("'\"")

    def num(m):
        v = float(m.group(1) + (m.group(2) or ""))
        if m.group(3):
            v *= _SUFFIX[m.group(3).lower()]
        return repr(v)

    py = _NUM.sub(num, s)
    try:
        tree = ast.parse(py, mode="eval")
    except SyntaxError:
        raise LolatchError(f"cannot read the value {expr!r}") from None

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in env:
                raise LolatchError(f"value {expr!r} uses {node.id}, which no parameter defines")
            return env[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        raise LolatchError(f"cannot evaluate {expr!r}")

    return ev(tree)


def _env(sub: Subckt, overrides: dict[str, str], parent: dict[str, float]) -> dict[str, float]:
    env: dict[str, float] = {}
    for k, v in sub.defaults.items():
        env[k] = value(v, env)
    for k, v in overrides.items():
        if k not in sub.defaults:
            raise LolatchError(f"instance of {sub.name} sets {k}, which {sub.name} does not declare")
        env[k] = value(v, parent)
    return env


def flatten(subs: dict[str, Subckt], cell: str, overrides: dict[str, str] | None = None,
            parent_env: dict[str, float] | None = None) -> list[Device]:
    """Every transistor of `cell` with its resolved sizes; nets named as in `cell`."""
    cell = cell.lower()
    if cell not in subs:
        raise LolatchError(f"the netlist has no subcircuit {cell}")
    sub = subs[cell]
    env = _env(sub, overrides or {}, parent_env or {})
    out: list[Device] = []
    for el in sub.elements:
        if el.kind == "M":
            if el.ref not in MODELS:
                raise LolatchError(f"{cell}.{el.name}: model {el.ref} is not sg13_lv_nmos/pmos")
            p = {k: value(v, env) for k, v in el.params.items()}
            m = int(round(p.get("m", 1)))
            if m != 1:
                raise LolatchError(f"{cell}.{el.name}: m={m}; the layout expects m=1 (use w or ng)")
            d, g, s, b = el.nodes
            out.append(Device(el.name, MODELS[el.ref], el.ref, d, g, s, b, p["w"], p["l"],
                              int(round(p.get("ng", 1)))))
        else:
            child = subs.get(el.ref)
            if child is None:
                raise LolatchError(f"{cell}.{el.name}: no subcircuit {el.ref}")
            if len(child.ports) != len(el.nodes):
                raise LolatchError(f"{cell}.{el.name}: {len(el.nodes)} nodes for {len(child.ports)} ports")
            conn = dict(zip([p.lower() for p in child.ports], el.nodes))
            for dev in flatten(subs, el.ref, el.params, env):
                def net(n: str) -> str:
                    return conn.get(n.lower(), f"{el.name}.{n}")
                out.append(Device(f"{el.name}.{dev.name}", dev.type, dev.model, net(dev.d), net(dev.g),
                                  net(dev.s), net(dev.b), dev.w, dev.l, dev.ng))
    return out


def cdl(cell: str, ports: list[str], devices: list[Device]) -> str:
    """A flat CDL of `cell` for the kit's LVS deck: M devices d g s b, numeric w/l in um."""
    lines = [f"* {cell}: flattened from the xschem LVS netlist (lolatch.signoff)",
             f".subckt {cell} {' '.join(ports)}"]
    for i, d in enumerate(devices):
        name = "M" + re.sub(r"[^A-Za-z0-9_]", "_", d.name)
        lines.append(f"{name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w * 1e6:.4f}u l={d.l * 1e6:.4f}u "
                     f"ng={d.ng} m=1")
    lines += [".ends", ""]
    return "\n".join(lines)
