"""Find the storage nodes of a sequential cell by structure (bench
specification, sections 5.3 and 8.1). No node name is typed in: supplies come
from the power/ground port names, the clock from the cell's clock pin, and the
levels of the pins held static from the cell's test conditions (section 5.2:
enables select D, asynchronous set and reset inactive; config/cells.toml).

The finder evaluates the transistor netlist at switch level. A device conducts
when its gate is at a known level that turns it on (an nfet at 1, a pfet at
0), may conduct when its gate's level is unknown, and is off otherwise. Nets at
a known level act as sources of that level: the supply rails, the clock pin at
the level being looked at, the tied pins, and every net those drive to a level
(the clock's inverter chain, an inverted enable). A net y is driven to the
complement of a net x at a clock level when, with x = 0, a path of conducting
devices joins y to a high source and no path of conducting-or-unknown devices
joins it to a low source, and the same with the levels swapped for x = 1.
This covers, with one rule, inverters, clocked inverters, an inverter followed
by a transmission gate, and NAND, NOR, AOI and OAI gates whose other inputs
are a set or reset held inactive (static, or clocked as in a clocked NAND).

A latch loop is a pair (A, B) of nets that drive each other to the complement
at one level of the clock pin, while at the other level the drive from B back
to A is gone (the drive from A to B stays). That level is the loop's opaque
level. Loops are ordered from the data input to the output by their distance
(in device hops) to the output ports: the farthest is the master.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass

from ..errors import NetlistError
from ..results import StorageNode
from .netlist import Device, Subckt

HIGH_RAILS = ("VPWR", "VPB")
LOW_RAILS = ("VGND", "VNB")


@dataclass(frozen=True)
class Inverter:
    inp: str
    out: str


@dataclass(frozen=True)
class Loop:
    a: str            # node written through the clocked feedback
    b: str            # node driven from a at both clock levels
    level: int        # clock-pin level at which the feedback is enabled (opaque)


class _Cell:
    """Structural view of one subckt's devices."""

    def __init__(self, sub: Subckt, clock_pin: str, high=HIGH_RAILS, low=LOW_RAILS):
        self.sub = sub
        self.name = sub.name
        if clock_pin not in sub.ports:
            raise NetlistError(f"cell {sub.name}: clock pin {clock_pin} is not a port "
                               f"({' '.join(sub.ports)}) of {sub.path}")
        self.clock_pin = clock_pin
        self.high = {p for p in sub.ports if p in high}
        self.low = {p for p in sub.ports if p in low}
        if not self.high or not self.low:
            raise NetlistError(f"cell {sub.name}: no {'high' if not self.high else 'low'} "
                               f"supply port (looked for {high if not self.high else low}) "
                               f"in {sub.path}")
        self.rails = self.high | self.low
        self.n, self.p = [], []
        for d in sub.devices:
            pol = d.polarity
            if pol is None:
                raise NetlistError(f"{sub.path}:{d.line}: cell {sub.name}, device {d.name}: "
                                   f"model {d.model} is neither an nfet nor a pfet")
            (self.n if pol == "n" else self.p).append(d)

    @staticmethod
    def channel(d: Device) -> frozenset:
        return frozenset((d.drain, d.source))

    @staticmethod
    def other(d: Device, node: str) -> str:
        return d.source if d.drain == node else d.drain

    def inverters(self) -> list:
        found = {}
        for nd in self.n:
            for pd in self.p:
                if nd.gate != pd.gate:
                    continue
                for lo in self.low:
                    for hi in self.high:
                        if lo not in self.channel(nd) or hi not in self.channel(pd):
                            continue
                        out_n, out_p = self.other(nd, lo), self.other(pd, hi)
                        if out_n == out_p and out_n not in self.rails:
                            found[(nd.gate, out_n)] = Inverter(nd.gate, out_n)
        return sorted(found.values(), key=lambda i: (i.inp, i.out))

    def clock_nets(self, inverters: list) -> dict:
        """Net -> polarity relative to the clock pin (the pin's inverter chain)."""
        pol = {self.clock_pin: 0}
        queue = deque([self.clock_pin])
        while queue:
            net = queue.popleft()
            for inv in inverters:
                if inv.inp == net and inv.out not in pol:
                    pol[inv.out] = 1 - pol[net]
                    queue.append(inv.out)
        return pol

    def influence(self) -> dict:
        """Net -> nets it affects through one device (gate to channel, channel to channel)."""
        graph: dict = {}
        for d in self.sub.devices:
            ch = [t for t in (d.drain, d.source) if t not in self.rails]
            if d.gate not in self.rails:
                graph.setdefault(d.gate, set()).update(ch)
            for t in ch:
                graph.setdefault(t, set()).update(c for c in ch if c != t)
        return graph


def _distances(graph: dict, starts: set) -> dict:
    dist = {s: 0 for s in starts}
    queue = deque(sorted(starts))
    while queue:
        n = queue.popleft()
        for m in sorted(graph.get(n, ())):
            if m not in dist:
                dist[m] = dist[n] + 1
                queue.append(m)
    return dist


def clock_nets(sub: Subckt, clock_pin: str) -> dict:
    """Clock pin and the nets of its inverter chain -> polarity (0 same as the pin, 1 inverted)."""
    cell = _Cell(sub, clock_pin)
    return cell.clock_nets(cell.inverters())


class _Switch:
    """Switch-level evaluation of one cell (see the module text)."""

    def __init__(self, cell: _Cell):
        self.cell = cell
        self.by_net: dict = {}
        for d in cell.sub.devices:
            for t in (d.drain, d.source):
                self.by_net.setdefault(t, []).append(d)
        self.nets = sorted({t for d in cell.sub.devices for t in (d.drain, d.source, d.gate)}
                           - cell.rails)

    @staticmethod
    def _state(d: Device, values: dict) -> str:
        g = values.get(d.gate)
        if g is None:
            return "maybe"
        return "on" if (g == 1) == (d.polarity == "n") else "off"

    def _reach(self, sources: set, values: dict, maybe: bool) -> set:
        seen = set(sources)
        queue = deque(sorted(sources))
        while queue:
            n = queue.popleft()
            for d in self.by_net.get(n, ()):
                m = d.source if d.drain == n else d.drain
                if m in seen or m in self.cell.rails or m in values:
                    continue
                st = self._state(d, values)
                if st == "on" or (maybe and st == "maybe"):
                    seen.add(m)
                    queue.append(m)
        return seen

    def levels(self, values: dict) -> tuple[set, set, set, set]:
        """(surely high, maybe high, surely low, maybe low): nets joined to a source of
        that level through conducting (or conducting-or-unknown) devices."""
        hi = self.cell.high | {n for n, v in values.items() if v == 1}
        lo = self.cell.low | {n for n, v in values.items() if v == 0}
        return (self._reach(hi, values, False), self._reach(hi, values, True),
                self._reach(lo, values, False), self._reach(lo, values, True))

    def constants(self, fixed: dict) -> dict:
        """fixed, and every net that the fixed levels drive to a level, repeated until no
        new net gets one (the clock's inverter chain, an inverted tie)."""
        values = dict(fixed)
        while True:
            up, up_m, dn, dn_m = self.levels(values)
            new = {}
            for n in self.nets:
                if n in values:
                    continue
                if n in up and n not in dn_m:
                    new[n] = 1
                elif n in dn and n not in up_m:
                    new[n] = 0
            if not new:
                return values
            values.update(new)

    def inverting_drives(self, values: dict) -> dict:
        """x -> the nets it drives to its complement with the other levels in `values`."""
        gates = {d.gate for d in self.cell.sub.devices}
        out = {}
        for x in self.nets:
            if x in values or x not in gates:
                continue
            up0, up0_m, dn0, dn0_m = self.levels({**values, x: 0})
            up1, up1_m, dn1, dn1_m = self.levels({**values, x: 1})
            ys = {y for y in self.nets if y != x and y not in values
                  and y in up0 and y not in dn0_m and y in dn1 and y not in up1_m}
            if ys:
                out[x] = ys
        return out


def _fixed(cell: _Cell, level: int, ties: dict) -> dict:
    bad = [p for p in ties if p not in cell.sub.ports]
    if bad:
        raise NetlistError(f"cell {cell.name}: tied pin(s) {', '.join(bad)} are not ports "
                           f"({' '.join(cell.sub.ports)}) of {cell.sub.path}")
    if cell.clock_pin in ties:
        raise NetlistError(f"cell {cell.name}: the clock pin {cell.clock_pin} is also tied")
    return {cell.clock_pin: level, **{p: int(v) for p, v in ties.items()}}


def find_loops(sub: Subckt, clock_pin: str, ties: dict | None = None) -> list:
    """Every latch loop of the cell, unordered (see the module text). ties: pin -> level
    of the pins held static (bench specification, section 5.2)."""
    cell = _Cell(sub, clock_pin)
    ties = dict(ties or {})
    sw = _Switch(cell)
    drives, consts = {}, {}
    for level in (0, 1):
        consts[level] = sw.constants(_fixed(cell, level, ties))
        drives[level] = sw.inverting_drives(consts[level])

    def drv(level, x, y):
        return y in drives[level].get(x, ())

    loops = {}
    for level in (0, 1):
        other = 1 - level
        for x, ys in drives[level].items():
            for y in ys:
                if not drv(level, y, x) or x > y:
                    continue
                back_xy, back_yx = drv(other, x, y), drv(other, y, x)
                if back_xy and back_yx:
                    raise NetlistError(f"cell {sub.name}: loop {x}/{y} has feedback enabled at "
                                       "both clock levels")
                if back_xy and not back_yx:
                    a, b = x, y          # y -> x is the clocked feedback: it writes x
                elif back_yx and not back_xy:
                    a, b = y, x
                else:
                    raise NetlistError(f"cell {sub.name}: loop {x}/{y} is closed at clock level "
                                       f"{level} and both its drives are gone at level {other}; "
                                       "cannot tell which node the feedback writes")
                loops[frozenset((a, b))] = Loop(a, b, level)
    return sorted(loops.values(), key=lambda lp: (lp.a, lp.b))


def _order_loops(sub: Subckt, cell: _Cell, loops: list, ties: dict | None = None) -> list:
    graph = cell.influence()
    gates = {d.gate for d in sub.devices}
    channels = {t for d in sub.devices for t in (d.drain, d.source)}
    outputs = {p for p in sub.ports if p not in cell.rails and p in channels and p not in gates}
    inputs = {p for p in sub.ports if p not in cell.rails and p in gates and p not in channels
              and p != cell.clock_pin and p not in (ties or {})}
    if not outputs:
        raise NetlistError(f"cell {sub.name}: no output port (a port on device channels only) "
                           f"in {sub.path}; cannot order its latch loops")
    reverse: dict = {}
    for n, ms in graph.items():
        for m in ms:
            reverse.setdefault(m, set()).add(n)
    to_out = _distances(reverse, outputs)
    from_in = _distances(graph, inputs)
    inf = float("inf")

    def key(lp: Loop):
        d_out = min(to_out.get(lp.a, inf), to_out.get(lp.b, inf))
        d_in = min(from_in.get(lp.a, inf), from_in.get(lp.b, inf))
        return (-d_out, d_in)

    ordered = sorted(loops, key=lambda lp: (key(lp), lp.a, lp.b))
    for x, y in zip(ordered, ordered[1:]):
        if key(x) == key(y):
            raise NetlistError(f"cell {sub.name}: loops {x.a}/{x.b} and {y.a}/{y.b} are at the "
                               "same distance from the input and the output; cannot tell "
                               "master from slave")
    return ordered


def find_storage_nodes(subckt: Subckt, clock_pin: str, ties: dict | None = None) -> list:
    """The storage nodes of the cell: two per latch loop, master loop first.

    Per loop: first the node written by the feedback (a), then the node it drives at
    both clock levels (b). One loop is labelled "latch", two are "master" and "slave".
    ties: pin -> level of the pins held static (bench specification, section 5.2).
    """
    cell = _Cell(subckt, clock_pin)
    loops = find_loops(subckt, clock_pin, ties)
    if not loops:
        raise NetlistError(f"cell {subckt.name}: no latch loop found in {subckt.path} (a "
                           "pair of nets that drive each other to the complement at one level "
                           f"of the clock pin {clock_pin} and not at the other, with "
                           f"{_ties_text(ties)})")
    if len(loops) > 2:
        names = ", ".join(f"{lp.a}/{lp.b}" for lp in loops)
        raise NetlistError(f"cell {subckt.name}: {len(loops)} latch loops found ({names}); "
                           "the bench labels one (latch) or two (master, slave)")
    ordered = _order_loops(subckt, cell, loops, ties)
    labels = ["latch"] if len(ordered) == 1 else ["master", "slave"]
    nodes = []
    for i, (lp, label) in enumerate(zip(ordered, labels)):
        nodes.append(StorageNode(lp.a, lp.b, label, lp.level, i))
        nodes.append(StorageNode(lp.b, lp.a, label, lp.level, i))
    return nodes


def _ties_text(ties) -> str:
    return ("tied pins " + ", ".join(f"{p} = {v}" for p, v in sorted(dict(ties).items()))
            if ties else "no tied pins")


def check_nodes_exist(cell: str, nodes: list, subckt: Subckt) -> None:
    """Raise NetlistError naming the cell and every storage node absent from subckt."""
    nets = set(subckt.nets())
    missing = sorted({n for sn in nodes for n in (sn.node, sn.partner) if n not in nets})
    if missing:
        raise NetlistError(f"cell {cell}: storage node(s) {', '.join(missing)} absent from "
                           f"the netlist {subckt.path} (subckt {subckt.name})")
