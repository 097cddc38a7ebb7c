"""The checks' own storage-node lists (tests/cases/independent/<cell>_storage_nodes.toml,
labelled by reading the kit netlist), not the product's node finder: dfxtp_1 and the four
more flip-flops (two latches, master and slave), the latches and the clock gate (one loop)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from conftest import CELL

from .cells import CellCase, GateCase
from .common import CASES, IndependentError


# ---------------------------------------------------------------------------------------
# Storage nodes: the test's own list

@dataclass(frozen=True)
class Node:
    name: str
    latch: str
    opaque_while_clk: int
    partner: str
    level: str          # "Q" or "not Q"

    def holds(self, state: int) -> int:
        return state if self.level == "Q" else 1 - state


def read_nodes(path: Path, header_ok, header_what: str, entry_problem, count: int,
               count_what: str, pair_what: str) -> dict:
    """{name: Node} from the node list at `path` (TOML): `header_ok(data)` or it is not the
    node list of `header_what`; every [[node]] with all its keys and `entry_problem(i,
    node, nodes so far)` None (else that message); `count` nodes (`count_what` has that
    many); each node's partner the node of the same latch and clock level at the other
    level (else not the two opposite nodes of `pair_what`). Anything else raises
    IndependentError naming the file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise IndependentError(f"{path}: node list missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise IndependentError(f"{path}: not TOML: {exc}") from None
    if not header_ok(data):
        raise IndependentError(f"{path}: not the node list of {header_what}")
    nodes = {}
    for i, n in enumerate(data.get("node", [])):
        try:
            node = Node(n["name"], n["latch"], n["opaque_while_clk"], n["partner"], n["level"])
        except KeyError as exc:
            raise IndependentError(f"{path}: node {i} lacks {exc.args[0]}") from None
        problem = entry_problem(i, node, nodes)
        if problem:
            raise IndependentError(f"{path}: {problem}")
        nodes[node.name] = node
    if len(nodes) != count:
        raise IndependentError(f"{path}: {len(nodes)} nodes, {count_what} has {count}")
    for n in nodes.values():
        p = nodes.get(n.partner)
        if p is None or p.partner != n.name or p.latch != n.latch \
                or p.opaque_while_clk != n.opaque_while_clk or p.level == n.level:
            raise IndependentError(f"{path}: node {n.name} and its partner {n.partner} are not "
                                   f"the two opposite nodes of {pair_what}")
    return nodes


def load_nodes(path: Path = CASES / "dfxtp_1_storage_nodes.toml", cell: str = CELL,
               clock_pin: str = "CLK", active: str = "rising") -> dict:
    """{name: Node} from the node list of `cell` (clocked by `clock_pin` on its `active`
    edge); a missing or inconsistent entry raises. opaque_while_clk is the level of the
    clock pin at which the node's latch holds."""
    def entry_problem(i, node, nodes):
        if node.latch not in ("master", "slave") or node.opaque_while_clk not in (0, 1) \
                or node.level not in ("Q", "not Q") or node.name in nodes:
            return (f"node {i} ({node}) is not a master/slave node with a clock level, a level "
                    "and a new name")
        return None
    nodes = read_nodes(path, lambda d: d.get("cell") == cell and d.get("clock_pin") == clock_pin
                       and d.get("active_edge") == active, f"{cell} clocked by a {active} {clock_pin}",
                       entry_problem, 4, "a flip-flop", "one latch")
    m = 1 if active == "rising" else 0      # the master holds while the clock is active
    if {(n.latch, n.opaque_while_clk) for n in nodes.values()} != {("master", m), ("slave", 1 - m)}:
        raise IndependentError(f"{path}: a {active}-edge flip-flop's master is opaque while "
                               f"{clock_pin} is {m} and its slave while {clock_pin} is {1 - m}")
    return nodes


def case_nodes(case: CellCase, path: Path | None = None) -> dict:
    return load_nodes(path or case.node_file, case.cell, case.clock_pin, case.active)


def load_gate_nodes(path: Path, case: GateCase) -> dict:
    """{name: Node} from the node list of a latch or the clock gate: the two nodes of its
    one loop (latch "latch"), opaque at the level of the clock pin opposite to the one at
    which the cell is transparent, partners of each other, of opposite levels."""
    def entry_problem(i, node, nodes):
        if node.latch != "latch" or node.level not in ("Q", "not Q") or node.name in nodes:
            return (f"node {i} ({node}) is not a node of the cell's one loop (latch \"latch\") "
                    "with a level and a new name")
        if node.opaque_while_clk != 1 - case.transparent_while:
            return (f"node {node.name} opaque while {case.clock_pin} is {node.opaque_while_clk}; "
                    f"the loop is opaque while it is {1 - case.transparent_while}")
        return None
    return read_nodes(path, lambda d: d.get("cell") == case.cell and d.get("clock_pin") == case.clock_pin
                      and d.get("transparent_while") == case.transparent_while,
                      f"{case.cell}, transparent while {case.clock_pin} is {case.transparent_while}",
                      entry_problem, 2, "a latch loop", "the loop")


def gate_nodes(case: GateCase, path: Path | None = None) -> dict:
    return load_gate_nodes(path or case.node_file, case)
