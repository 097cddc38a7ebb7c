"""Liberty reading of the independent checks, through the PyPI package liberty-parser (not
the product's reader): the kit's tt Liberty (its header first, the checked cells' groups once
per session in a background thread) and the written Liberty."""
from __future__ import annotations

import math
import re
import threading
from dataclasses import dataclass
from pathlib import Path

import liberty.parser

from conftest import CELL

from .cells import CellCase, GateCase, MORE, OTHER_KIT_CELLS
from .common import IndependentError, kit_liberty, SAME_REL, TABLES, THRESHOLDS


# ---------------------------------------------------------------------------------------
# Liberty, read with liberty-parser

def parse_liberty_text(text: str, where: str, cell=None):
    """The library group of a Liberty text; with `cell` (a name or a set of names), the
    other cells are skipped."""
    parser = liberty.parser.LibertyParser()
    if cell is not None:
        wanted = {cell} if isinstance(cell, str) else set(cell)
        parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        lib = parser.parse_liberty(text)
    except Exception as exc:        # liberty-parser raises several types; name the file
        raise IndependentError(f"{where}: liberty-parser could not read it: {exc}") from exc
    if lib.group_name != "library":
        raise IndependentError(f"{where}: the top group is {lib.group_name!r}, not library")
    return lib


def read_liberty(path: Path, cell: str | None = None):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise IndependentError(f"{path}: Liberty file missing") from None
    return parse_liberty_text(text, str(path), cell)


_KIT_LOCK = threading.Lock()
_KIT_LIB: dict = {}


def kit_cells_lib():
    """The kit's tt Liberty, read once per session for the checked cells (CELL, those of
    MORE and OTHER_KIT_CELLS); a reading that fails raises on every call."""
    with _KIT_LOCK:
        if "lib" not in _KIT_LIB:
            path = kit_liberty()
            _KIT_LIB["lib"] = parse_liberty_text(path.read_text(errors="replace"), str(path),
                                                 {CELL, *(c.cell for c in MORE), *OTHER_KIT_CELLS})
        return _KIT_LIB["lib"]


def kit_cells_background() -> threading.Thread:
    """kit_cells_lib() started in a background thread (about 15 s); join the thread, then
    call kit_cells_lib() for the result or the error."""
    def work():
        try:
            kit_cells_lib()
        except IndependentError:
            pass                    # raised again by the caller's own kit_cells_lib()
    th = threading.Thread(target=work, daemon=True)
    th.start()
    return th


def liberty_header_text(text: str, where: str) -> str:
    """The library header (text before the first cell group) closed as a library: the
    kit's header is read from it while the whole file is parsed in the background."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise IndependentError(f"{where}: no cell group")
    return text[:m.start()] + "\n}\n"


def plain(v):
    """A liberty-parser value as a plain str/float (quoted strings come as EscapedString)."""
    return v.value if hasattr(v, "value") else v


def one(group, name: str, where: str):
    vals = group.get_attributes(name)
    if len(vals) != 1:
        raise IndependentError(f"{where}: {len(vals)} '{name}' attributes, expected 1")
    return plain(vals[0])


def number(group, name: str, where: str) -> float:
    v = one(group, name, where)
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise IndependentError(f"{where}: {name} is not a number: {v!r}") from None
    if not math.isfinite(x):
        raise IndependentError(f"{where}: {name} is not finite: {v!r}")
    return x


def group_one(parent, kind: str, name: str | None, where: str):
    gs = parent.get_groups(kind, name)
    if len(gs) != 1:
        raise IndependentError(f"{where}: {len(gs)} {kind} groups"
                               f"{'' if name is None else ' named ' + name}, expected 1")
    return gs[0]


_TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
_CAP_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def time_unit_ns(lib, where: str) -> float:
    s = str(one(lib, "time_unit", where)).strip().lower()
    m = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", s)
    if not m:
        raise IndependentError(f"{where}: time_unit {s!r} is not a number and ps/ns/us")
    return float(m.group(1)) * _TIME_NS[m.group(2)]


def cap_unit_pf(lib, where: str) -> float:
    v = one(lib, "capacitive_load_unit", where)
    if not (isinstance(v, list) and len(v) == 2):
        raise IndependentError(f"{where}: capacitive_load_unit {v!r} is not (number, unit)")
    unit = str(plain(v[1])).strip().lower()
    try:
        scale = float(plain(v[0]))
    except (TypeError, ValueError):
        raise IndependentError(f"{where}: capacitive_load_unit {v!r}: no number") from None
    if unit not in _CAP_PF or not scale > 0:
        raise IndependentError(f"{where}: capacitive_load_unit {v!r}: unit not ff/pf/nf")
    return scale * _CAP_PF[unit]


def header_thresholds(lib, where: str) -> dict:
    return {name: number(lib, name, where) for name in THRESHOLDS}


@dataclass
class Table:
    """One CLK->Q table in ns and pF: values[i][j] at tr_ns[i], ld_pf[j]."""
    name: str
    tr_ns: list
    ld_pf: list
    values: list

    def at(self, tr_ns: float, ld_pf: float):
        """The table's own value at a grid point (no interpolation); None off the grid."""
        i = [k for k, v in enumerate(self.tr_ns) if math.isclose(v, tr_ns, rel_tol=SAME_REL)]
        j = [k for k, v in enumerate(self.ld_pf) if math.isclose(v, ld_pf, rel_tol=SAME_REL)]
        if len(i) != 1 or len(j) != 1:
            return None
        return self.values[i[0]][j[0]]


def _flat(arr) -> list:
    return [float(x) for x in arr.flatten()]


def q_timings(lib, cell: str, where: str, related: str = "CLK", pin: str = "Q") -> list:
    c = group_one(lib, "cell", cell, where)
    q = group_one(c, "pin", pin, f"{where} cell {cell}")
    return [t for t in q.get_groups("timing")
            if plain(t.get_attributes("related_pin")[0] if t.get_attributes("related_pin") else None) == related]


def q_arc(lib, cell: str, where: str, related: str, timing_type: str | None = None, pin: str = "Q"):
    """The timing group of output `pin` (Q unless given) related to `related` (of the given
    timing_type, if given)."""
    arcs = q_timings(lib, cell, where, related, pin)
    if timing_type is not None:
        arcs = [t for t in arcs if t.get_attributes("timing_type")
                and plain(t.get_attributes("timing_type")[0]) == timing_type]
    if len(arcs) != 1:
        raise IndependentError(f"{where}: cell {cell} pin {pin} has {len(arcs)} timing groups "
                               f"related to {related}{'' if timing_type is None else ' of ' + timing_type}, "
                               "expected 1")
    return arcs[0]


def clk_q_arc(lib, cell: str, where: str, timing_type: str | None = None):
    """The timing group of pin Q related to CLK (of the given timing_type, if given)."""
    return q_arc(lib, cell, where, "CLK", timing_type)


def read_table(lib, arc, name: str, where: str) -> Table:
    g = group_one(arc, name, None, where)
    if not g.args:
        raise IndependentError(f"{where}: {name} names no template")
    tname = plain(g.args[0])
    tpl = group_one(lib, "lu_table_template", tname, where)
    v1 = one(tpl, "variable_1", f"{where} template {tname}")
    v2 = one(tpl, "variable_2", f"{where} template {tname}")
    idx = []
    for k in ("index_1", "index_2"):
        src = g if g.get_attributes(k) else tpl
        if not src.get_attributes(k):
            raise IndependentError(f"{where}: {name} has no {k}")
        idx.append(_flat(src.get_array(k)))
    if not g.get_attributes("values"):
        raise IndependentError(f"{where}: {name} has no values")
    vals = [[float(x) for x in row] for row in g.get_array("values")]
    if len(vals) != len(idx[0]) or any(len(r) != len(idx[1]) for r in vals):
        raise IndependentError(f"{where}: {name} values are not {len(idx[0])} x {len(idx[1])}")
    if (v1, v2) == ("input_net_transition", "total_output_net_capacitance"):
        tr, ld = idx
    elif (v2, v1) == ("input_net_transition", "total_output_net_capacitance"):
        ld, tr = idx
        vals = [list(col) for col in zip(*vals)]
    else:
        raise IndependentError(f"{where}: template {tname} variables {v1!r}, {v2!r}")
    tu, cu = time_unit_ns(lib, where), cap_unit_pf(lib, where)
    return Table(name, [x * tu for x in tr], [x * cu for x in ld],
                 [[x * tu for x in row] for row in vals])


def arc_tables(lib, cell: str, where: str, timing_type: str | None = None) -> dict:
    arc = clk_q_arc(lib, cell, where, timing_type)
    return {name: read_table(lib, arc, name, f"{where} cell {cell} {name}") for name in TABLES}


def pin_capacitance_pf(lib, cell: str, pin: str, where: str) -> float:
    c = group_one(lib, "cell", cell, where)
    p = group_one(c, "pin", pin, f"{where} cell {cell}")
    return number(p, "capacitance", f"{where} cell {cell} pin {pin}") * cap_unit_pf(lib, where)


# ---------------------------------------------------------------------------------------
# The tables of every arc of a cell: of the kit's Liberty, and of the written one

def case_kit_tables(lib, case: CellCase, where: str) -> dict:
    """{arc: {table name: Table}} of the kit's Liberty: the clock arc (pin Q's group related
    to the clock pin, timing_type rising_edge or falling_edge; four tables) and each
    asynchronous arc (related to its pin, timing_type clear or preset; Q's edge's delay
    and transition)."""
    out = {}
    g = q_arc(lib, case.cell, where, case.clock_pin, f"{case.active}_edge")
    out[case.clock_arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {case.clock_arc} {n}")
                           for n in TABLES}
    for a in case.async_arcs:
        g = q_arc(lib, case.cell, where, a.pin, a.timing_type)
        out[a.arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {a.arc} {n}") for n in a.tables}
    return out


def _attr(group, name: str):
    vals = group.get_attributes(name)
    return plain(vals[0]) if vals else None


def gate_kit_tables(lib, case: GateCase, where: str) -> dict:
    """{arc: {table name: Table}} of the kit's Liberty for every arc of the case: the
    timing group of the arc's output related to its pin, of its timing type."""
    out = {}
    for a in case.arc_specs:
        g = q_arc(lib, case.cell, where, a.related, a.timing_type, pin=a.output)
        out[a.arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {a.arc} {n}") for n in a.tables}
    return out


def written_tables_of(lib, gc: GateCase, where: str) -> dict:
    """{arc: {table: Table}} of the written cell (each arc's group by related pin and timing
    type, as the kit's)."""
    return gate_kit_tables(lib, gc, where)


def _written_cap(lib, cell, pin):
    try:
        return float(one(group_one(group_one(lib, "cell", cell, "w"), "pin", pin, "w"), "capacitance", "w"))
    except IndependentError as exc:
        return str(exc)


def kit_header() -> dict:
    path = kit_liberty()
    text = path.read_text(errors="replace")
    return header_thresholds(parse_liberty_text(liberty_header_text(text, str(path)), f"{path} (header)"),
                             f"{path} (header)")
