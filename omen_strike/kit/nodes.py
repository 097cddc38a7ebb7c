"""Find the storage nodes of a sequential cell by structure (bench
specification, sections 5.3 and 8.1). No node name is typed in: supplies come
from the power/ground port names, the clock from the cell's clock pin.

Recognised structures (in the kit's transistor netlist):
- inverter: an nfet and a pfet sharing gate and drain, sources on the rails;
- clock nets: the clock pin and the outputs of the inverter chain fed from it,
  each with its polarity relative to the pin (0 = same, 1 = inverted);
- clocked inverter: two series pfets from the high rail and two series nfets
  from the low rail to one output, one device of each pair gated by a data
  net and the other by a clock net (clock device next to the rail or next to
  the output);
- transmission gate: an nfet and a pfet in parallel between two nodes, gated
  by clock nets of opposite polarity.

A latch loop is a pair (A, B): an inverter drives B from A always, and B drives
A back only at one level of the clock pin, through a clocked inverter or
through an inverter followed by a transmission gate. That level is the loop's
opaque level. Loops are ordered from the data input to the output by their
distance (in device hops) to the output ports: the farthest is the master.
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
class ClockedDrive:
    """inp drives out only while the clock pin is at level."""
    inp: str
    out: str
    level: int
    via: str          # "clocked inverter" | "inverter+transmission gate"


@dataclass(frozen=True)
class TransmissionGate:
    a: str
    b: str
    level: int        # clock-pin level at which it conducts


@dataclass(frozen=True)
class Loop:
    a: str            # node written through the clocked feedback
    b: str            # node driven from a by a plain inverter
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
        # how many device channels / gates touch each net
        self.channel_count: dict = {}
        self.gate_count: dict = {}
        for d in sub.devices:
            for t in (d.drain, d.source):
                self.channel_count[t] = self.channel_count.get(t, 0) + 1
            self.gate_count[d.gate] = self.gate_count.get(d.gate, 0) + 1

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

    def _stacks(self, devices: list, rails: set) -> list:
        """Two series devices from a rail to an output: (rail-side, output-side, out)."""
        out = []
        for d1 in devices:
            for rail in rails & self.channel(d1):
                mid = self.other(d1, rail)
                if mid in self.rails or mid in self.sub.ports:
                    continue
                if self.channel_count.get(mid, 0) != 2 or self.gate_count.get(mid, 0):
                    continue
                for d2 in devices:
                    if d2 is d1 or mid not in self.channel(d2):
                        continue
                    o = self.other(d2, mid)
                    if o not in self.rails:
                        out.append((d1, d2, o))
        return out

    def clocked_inverters(self, clock: dict) -> list:
        found = {}
        pstacks = self._stacks(self.p, self.high)
        nstacks = self._stacks(self.n, self.low)
        for p1, p2, out in pstacks:
            for n1, n2, out_n in nstacks:
                if out_n != out:
                    continue
                pg, ng = {p1.gate, p2.gate}, {n1.gate, n2.gate}
                pc = [g for g in pg if g in clock]
                nc = [g for g in ng if g in clock]
                pdat, ndat = pg - set(pc), ng - set(nc)
                if len(pc) != 1 or len(nc) != 1 or len(pdat) != 1 or pdat != ndat:
                    continue
                cp, cn = pc[0], nc[0]
                if clock[cp] == clock[cn]:
                    continue
                # a pfet conducts when its gate is low: pin level = polarity of its gate
                level = clock[cp]
                d = next(iter(pdat))
                found[(d, out)] = ClockedDrive(d, out, level, "clocked inverter")
        return sorted(found.values(), key=lambda c: (c.inp, c.out))

    def transmission_gates(self, clock: dict) -> list:
        found = {}
        for nd in self.n:
            for pd in self.p:
                ch = self.channel(nd)
                if ch != self.channel(pd) or len(ch) != 2 or ch & self.rails:
                    continue
                if nd.gate not in clock or pd.gate not in clock:
                    continue
                if clock[nd.gate] == clock[pd.gate]:
                    continue
                a, b = sorted(ch)
                found[(a, b)] = TransmissionGate(a, b, clock[pd.gate])
        return sorted(found.values(), key=lambda t: (t.a, t.b))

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


def find_loops(sub: Subckt, clock_pin: str) -> list:
    """Every latch loop of the cell, unordered (see the module text)."""
    cell = _Cell(sub, clock_pin)
    invs = cell.inverters()
    clock = cell.clock_nets(invs)
    drives = cell.clocked_inverters(clock)
    # inverter followed by a transmission gate: x -> inverter -> y -> TG -> a
    for tg in cell.transmission_gates(clock):
        for inv in invs:
            for y, a in ((tg.a, tg.b), (tg.b, tg.a)):
                if inv.out == y and inv.inp not in clock:
                    drives.append(ClockedDrive(inv.inp, a, tg.level,
                                               "inverter+transmission gate"))
    loops = {}
    for inv in invs:
        a, b = inv.inp, inv.out
        if a in clock or b in clock or a in cell.rails:
            continue
        for dr in drives:
            if dr.inp == b and dr.out == a:
                key = frozenset((a, b))
                if key in loops and loops[key].level != dr.level:
                    raise NetlistError(f"cell {sub.name}: loop {a}/{b} has feedback enabled at "
                                       "both clock levels")
                loops[key] = Loop(a, b, dr.level)
    return list(loops.values())


def _order_loops(sub: Subckt, cell: _Cell, loops: list) -> list:
    graph = cell.influence()
    gates = {d.gate for d in sub.devices}
    channels = {t for d in sub.devices for t in (d.drain, d.source)}
    outputs = {p for p in sub.ports if p not in cell.rails and p in channels and p not in gates}
    inputs = {p for p in sub.ports if p not in cell.rails and p in gates and p not in channels
              and p != cell.clock_pin}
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


def find_storage_nodes(subckt: Subckt, clock_pin: str) -> list:
    """The storage nodes of the cell: two per latch loop, master loop first.

    Per loop: first the node written by the feedback (a), then the inverter
    output (b). One loop is labelled "latch", two are "master" and "slave".
    """
    cell = _Cell(subckt, clock_pin)
    loops = find_loops(subckt, clock_pin)
    if not loops:
        raise NetlistError(f"cell {subckt.name}: no latch loop found in {subckt.path} (an "
                           "inverter whose output drives its input back through a clocked "
                           f"inverter or transmission gate, clock pin {clock_pin})")
    if len(loops) > 2:
        names = ", ".join(f"{lp.a}/{lp.b}" for lp in loops)
        raise NetlistError(f"cell {subckt.name}: {len(loops)} latch loops found ({names}); "
                           "the bench labels one (latch) or two (master, slave)")
    ordered = _order_loops(subckt, cell, loops)
    labels = ["latch"] if len(ordered) == 1 else ["master", "slave"]
    nodes = []
    for i, (lp, label) in enumerate(zip(ordered, labels)):
        nodes.append(StorageNode(lp.a, lp.b, label, lp.level, i))
        nodes.append(StorageNode(lp.b, lp.a, label, lp.level, i))
    return nodes


def check_nodes_exist(cell: str, nodes: list, subckt: Subckt) -> None:
    """Raise NetlistError naming the cell and every storage node absent from subckt."""
    nets = set(subckt.nets())
    missing = sorted({n for sn in nodes for n in (sn.node, sn.partner) if n not in nets})
    if missing:
        raise NetlistError(f"cell {cell}: storage node(s) {', '.join(missing)} absent from "
                           f"the netlist {subckt.path} (subckt {subckt.name})")
