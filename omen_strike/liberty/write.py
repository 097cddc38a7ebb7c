"""Write a Liberty library of measured cells (bench specification, section 12: format lib).

Input: a WrittenLibrary of WrittenCells (one library holds every written cell).
Units of the written file are fixed:
time_unit "1ns", capacitive_load_unit (1, pf), voltage_unit "1V"; the table
inputs are given in ns and pF. Each table is written against an
lu_table_template of the library (one per grid size), with its own index_1
(input_net_transition, ns) and index_2 (total_output_net_capacitance, pF).

Qcrit goes in as user-defined cell attributes, each declared with define():

    omen_qcrit_min_fc     float   least Qcrit over the cell's struck nodes (fC)
    omen_qcrit_node       string  per node "key=value; ..." with value in fC,
                                  or "none" for no upset up to the search limit
    omen_qcrit_corner     string  the corner the Qcrit values were measured at

and at library level omen_pulse_tau_rise_ps / omen_pulse_tau_fall_ps (float),
the strike pulse time constants (bench specification, section 5.1).

A cell carries its logic function in one of three forms:

    ff group        a flip-flop: clocked_on and next_state
    latch group     a latch: enable and data_in ("GATE": transparent while GATE is high,
                    "!GATE_N": while GATE_N is low)
    clock gate      an integrated clock-gating cell: the cell attribute
                    clock_gating_integrated_cell (e.g. "latch_posedge"), a statetable
                    ("<clock> <enable>", "<state>") on an internal pin of the state's name,
                    the output's state_function, and the pin attributes
                    clock_gate_clock_pin, clock_gate_enable_pin, clock_gate_out_pin

and an ff or latch group also clear, preset, clear_preset_var1 / clear_preset_var2
where the cell has them. Arcs to the output pin are of five kinds:

    rising_edge / falling_edge   the clock arc of a flip-flop or latch (for a latch, the
                                 edge that opens it): related pin the clock pin, non_unate,
                                 cell_rise, cell_fall, rise_transition, fall_transition
    combinational                the arc through an open latch (D->Q: related pin in the
                                 latch's data_in), or the clock gate's clock arc (CLK->GCLK:
                                 related pin the clock pin): the four tables
    clear                        an asynchronous clear: cell_fall and fall_transition
    preset                       an asynchronous preset: cell_rise and rise_transition

The timing sense of a clear or preset arc follows the polarity of the cell's
clear or preset function ("!RESET_B": positive_unate for clear, negative_unate
for preset); that of a combinational arc the polarity of its related pin in the
latch's data_in or the clock gate's state_function (the pin only un-negated:
positive_unate; only negated: negative_unate). Further output pins (Q_N) are
written with their function and no timing group.

write_library() reads the written file back with parse.read_library and
compares every unit, threshold, comment, pin (direction, capacitance, clock,
function), sequential attribute, clock-gating attribute, statetable, arc and table
number with its input; a difference raises LibertyError naming the cell, arc and
table.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

from ..errors import LibertyError
from .parse import TABLE_NAMES, THRESHOLD_ATTRS, Library, read_library

TIME_UNIT = "1ns"
TIME_UNIT_S = 1e-9
CAP_UNIT_F = 1e-12
VOLTAGE_UNIT_V = 1.0
VAR_1 = "input_net_transition"
VAR_2 = "total_output_net_capacitance"

QCRIT_MIN = "omen_qcrit_min_fc"
QCRIT_NODES = "omen_qcrit_node"
QCRIT_CORNER = "omen_qcrit_corner"
TAU_RISE = "omen_pulse_tau_rise_ps"
TAU_FALL = "omen_pulse_tau_fall_ps"
DEFINES = ((QCRIT_MIN, "cell", "float"), (QCRIT_NODES, "cell", "string"),
           (QCRIT_CORNER, "cell", "string"), (TAU_RISE, "library", "float"),
           (TAU_FALL, "library", "float"))

SEQ_EXTRA = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
CLEAR_PRESET_VARS = ("L", "H", "N", "T", "X")
CLOCK_TYPES = ("rising_edge", "falling_edge")
# the tables each kind of arc carries: a clear makes the output fall, a preset makes it rise
ARC_TABLES = {"rising_edge": TABLE_NAMES, "falling_edge": TABLE_NAMES,
              "combinational": TABLE_NAMES,
              "clear": ("cell_fall", "fall_transition"),
              "preset": ("cell_rise", "rise_transition")}
# clock_gating_integrated_cell values the writer takes: a latch-based gate with no test
# pin and no observation pin, gating on the rising (posedge) or falling (negedge) clock
CLOCK_GATE_KINDS = ("latch_posedge", "latch_negedge")
CLOCK_GATE_PIN_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_TEXT = re.compile(r'[^"\\\n]*')


@dataclass(frozen=True)
class WrittenArc:
    related_pin: str
    pin: str
    timing_type: str = "rising_edge"
    timing_sense: str = "non_unate"
    # name (cell_rise, cell_fall, rise_transition, fall_transition) ->
    # (index_1 input transitions in ns, index_2 loads in pF, values in ns [i1][i2])
    tables: dict = field(default_factory=dict)


@dataclass(frozen=True)
class ClockGate:
    """The logic of an integrated clock-gating cell as Liberty writes it: the cell's
    clock_gating_integrated_cell, its enable pin, a statetable ("<clock> <enable>", "<state>")
    with its table, an internal pin named as the state, and the output's state_function."""
    kind: str                 # "latch_posedge" | "latch_negedge"
    enable_pin: str           # e.g. "GATE"
    state: str                # e.g. "M0"
    table: str                # e.g. "L L : - : L,L H : - : H,H - : - : N"
    state_function: str       # e.g. "(CLK*M0)"

    def statetable_args(self, clock_pin: str) -> tuple:
        return (f"{clock_pin} {self.enable_pin}", self.state)


@dataclass(frozen=True)
class WrittenCell:
    name: str
    area: float
    pins: dict                      # input pin -> capacitance in pF
    clock_pin: str
    data_pin: str
    output_pin: str
    arcs: tuple
    ff: Optional[tuple] = None      # (clocked_on, next_state), e.g. ("CLK", "D")
    latch: Optional[tuple] = None   # (enable, data_in), e.g. ("GATE", "D")
    state_names: tuple = ("IQ", "IQ_N")
    output_function: str = "IQ"
    qcrit: dict = field(default_factory=dict)   # node key -> fC, or None for no upset to the limit
    qcrit_corner: str = ""
    # the rest of the ff / latch group, "" where the cell has none
    clear: str = ""                 # e.g. "!RESET_B"
    preset: str = ""                # e.g. "!SET_B"
    clear_preset_var1: str = ""     # "L" | "H" | "N" | "T" | "X"
    clear_preset_var2: str = ""
    other_outputs: tuple = ()       # ((pin, function), ...): outputs written without timing
    clock_gate: Optional[ClockGate] = None   # an integrated clock gate: no ff or latch group

    @property
    def kind(self) -> str:
        """"ff", "latch" or "clock gate": the form of the cell's logic function."""
        return "ff" if self.ff is not None else "latch" if self.latch is not None else "clock gate"

    def sequential(self) -> dict:
        """The attributes of the ff or latch group, in the order they are written ({} for a
        clock gate)."""
        if self.ff is not None:
            d = {"clocked_on": self.ff[0], "next_state": self.ff[1]}
        elif self.latch is not None:
            d = {"enable": self.latch[0], "data_in": self.latch[1]}
        else:
            return {}
        for k in SEQ_EXTRA:
            if getattr(self, k):
                d[k] = getattr(self, k)
        return d


@dataclass(frozen=True)
class WrittenLibrary:
    name: str
    corner: str
    vdd_v: float
    temp_c: float
    thresholds: dict                # the nine THRESHOLD_ATTRS of the header the measurements used
    cells: tuple
    process: float = 1.0
    tau_rise_ps: Optional[float] = None
    tau_fall_ps: Optional[float] = None
    comment: str = ""


def qcrit_min(qcrit: dict) -> Optional[float]:
    """Least Qcrit (fC) over the nodes that upset; None if none did."""
    vals = [v for v in qcrit.values() if v is not None]
    return min(vals) if vals else None


def _num(x: float, what: str) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise LibertyError(f"{what}: value {x} is not finite")
    return repr(x)


def _name(s: str, what: str) -> str:
    if not _NAME.fullmatch(s or ""):
        raise LibertyError(f"{what}: {s!r} is not a Liberty name")
    return s


def _text(s: str, what: str) -> str:
    if not _TEXT.fullmatch(s):
        raise LibertyError(f"{what}: {s!r} holds a quote, backslash or newline")
    return s


def _check_table(t, what: str):
    if not isinstance(t, (tuple, list)) or len(t) != 3:
        raise LibertyError(f"{what}: a table is (index_1_ns, index_2_pf, values_ns)")
    i1, i2, vals = (tuple(float(x) for x in t[0]), tuple(float(x) for x in t[1]),
                    tuple(tuple(float(x) for x in r) for r in t[2]))
    if len(i1) < 2 or len(i2) < 2:
        raise LibertyError(f"{what}: needs at least 2 points on each index, has {len(i1)}x{len(i2)}")
    for k, ix in (("index_1", i1), ("index_2", i2)):
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise LibertyError(f"{what}: {k} is not strictly increasing: {ix}")
        if ix[0] < 0:
            raise LibertyError(f"{what}: {k} starts below zero: {ix}")
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise LibertyError(f"{what}: values are not {len(i1)}x{len(i2)}")
    for r in vals:
        for v in r:
            _num(v, what)
    return i1, i2, vals


def _template_name(n1: int, n2: int) -> str:
    return f"omen_delay_{n1}x{n2}"


def render(lib: WrittenLibrary) -> str:
    """The Liberty text of lib (raises LibertyError on a malformed input)."""
    _name(lib.name, "library name")
    missing = [a for a in THRESHOLD_ATTRS if a not in lib.thresholds]
    if missing:
        raise LibertyError(f"library {lib.name}: thresholds lack {', '.join(missing)}")
    if not lib.cells:
        raise LibertyError(f"library {lib.name}: no cells")
    oc = _name(lib.corner, f"library {lib.name} corner")
    sizes = set()
    for c in lib.cells:
        for a in c.arcs:
            for tn, t in a.tables.items():
                i1, i2, _ = _check_table(t, f"cell {c.name} arc {a.related_pin}->{a.pin} {tn}")
                sizes.add((len(i1), len(i2)))
    out = [f'library ("{lib.name}") {{']
    if lib.comment:
        out.append(f'    comment : "{_text(lib.comment, "comment")}";')
    for d in DEFINES:
        out.append(f"    define({d[0]}, {d[1]}, {d[2]});")
    out += [
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{TIME_UNIT}";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
    ]
    for a in THRESHOLD_ATTRS:
        out.append(f"    {a} : {_num(lib.thresholds[a], a)};")
    out += [
        f"    nom_process : {_num(lib.process, 'process')};",
        f"    nom_voltage : {_num(lib.vdd_v, 'vdd_v')};",
        f"    nom_temperature : {_num(lib.temp_c, 'temp_c')};",
        f'    default_operating_conditions : "{oc}";',
        f'    operating_conditions ("{oc}") {{',
        f"        process : {_num(lib.process, 'process')};",
        f"        voltage : {_num(lib.vdd_v, 'vdd_v')};",
        f"        temperature : {_num(lib.temp_c, 'temp_c')};",
        "    }",
    ]
    if lib.tau_rise_ps is not None:
        out.append(f"    {TAU_RISE} : {_num(lib.tau_rise_ps, TAU_RISE)};")
    if lib.tau_fall_ps is not None:
        out.append(f"    {TAU_FALL} : {_num(lib.tau_fall_ps, TAU_FALL)};")
    for n1, n2 in sorted(sizes):
        out += [
            f'    lu_table_template ("{_template_name(n1, n2)}") {{',
            f'        variable_1 : "{VAR_1}";',
            f'        variable_2 : "{VAR_2}";',
            '        index_1 ("' + ", ".join(str(i + 1) for i in range(n1)) + '");',
            '        index_2 ("' + ", ".join(str(i + 1) for i in range(n2)) + '");',
            "    }",
        ]
    for c in lib.cells:
        out += _render_cell(c)
    out.append("}")
    return "\n".join(out) + "\n"


def _expected_sense(c: WrittenCell, a: WrittenArc) -> Optional[str]:
    """The timing sense a clear or preset arc must have, from the polarity of its pin in the
    cell's clear or preset function; None where the pin is not of one polarity there."""
    return async_sense(c.clear if a.timing_type == "clear" else c.preset, a.related_pin, a.timing_type)


_NEG_PAREN = re.compile(r"!\s*\(|\)\s*'")


def polarity(fn: str, pin: str) -> Optional[str]:
    """The timing sense a Boolean function (Liberty syntax) gives an arc from pin:
    "positive_unate" when pin appears in fn and never negated, "negative_unate" when it
    appears and is negated at every place (!pin or pin'), None when it does not appear,
    appears both ways, or fn negates a parenthesis (whose sense this reading does not
    follow)."""
    if _NEG_PAREN.search(fn):
        return None
    signs = [bool(m.group(1)) != bool(m.group(2)) for m in re.finditer(
        rf"(!\s*)?(?<![A-Za-z0-9_]){re.escape(pin)}(?![A-Za-z0-9_])(\s*')?", fn)]
    if not signs:
        return None
    if not any(signs):
        return "positive_unate"
    if all(signs):
        return "negative_unate"
    return None


def async_sense(fn: str, pin: str, timing_type: str) -> Optional[str]:
    """The timing sense of a clear or preset arc from pin: a clear makes the output fall, a
    preset makes it rise, when fn holds. With pin active low ("!RESET_B") the output falls
    (clear) as the pin falls: positive_unate; with pin active high, negative_unate; the other
    way round for a preset. None where pin is not of one polarity in fn."""
    p = polarity(fn, pin)
    if p is None:
        return None
    active_low = p == "negative_unate"
    same = active_low if timing_type == "clear" else not active_low
    return "positive_unate" if same else "negative_unate"


def clock_edge(fn: str, pin: str) -> Optional[str]:
    """rising_edge for a clocked_on / enable of "pin", falling_edge for "!pin", else None."""
    fn = fn.replace(" ", "")
    return "rising_edge" if fn == pin else "falling_edge" if fn == f"!{pin}" else None


def _check_arc(c: WrittenCell, a: WrittenArc, aw: str) -> None:
    if a.pin != c.output_pin:
        raise LibertyError(f"{aw}: only arcs to the output pin {c.output_pin} are written")
    if a.related_pin not in c.pins:
        raise LibertyError(f"{aw}: related pin is not an input pin of the cell")
    unknown = set(a.tables) - set(TABLE_NAMES)
    if unknown:
        raise LibertyError(f"{aw}: unknown table {', '.join(sorted(unknown))}")
    if a.timing_type not in ARC_TABLES:
        raise LibertyError(f"{aw}: timing_type {a.timing_type!r} is none of {', '.join(ARC_TABLES)}")
    want = ARC_TABLES[a.timing_type]
    if set(a.tables) != set(want):
        raise LibertyError(f"{aw}: a {a.timing_type} arc carries {', '.join(want)}; "
                           f"given {', '.join(sorted(a.tables)) or 'none'}")
    if a.timing_type in CLOCK_TYPES:
        if c.clock_gate is not None:
            raise LibertyError(f"{aw}: a clock gate's clock arc is combinational, not {a.timing_type}")
        if a.related_pin != c.clock_pin:
            raise LibertyError(f"{aw}: a {a.timing_type} arc is related to the clock pin {c.clock_pin}")
        if a.timing_sense != "non_unate":
            raise LibertyError(f"{aw}: a {a.timing_type} arc is non_unate, not {a.timing_sense}")
        fn, what = (c.ff[0], "the ff is clocked_on") if c.ff is not None else \
            (c.latch[0], "the latch is enabled by")
        edge = clock_edge(fn, c.clock_pin)
        if edge is not None and edge != a.timing_type:
            raise LibertyError(f"{aw}: timing_type {a.timing_type} but {what} {fn!r}")
        return
    if a.timing_type == "combinational":
        if c.ff is not None:
            raise LibertyError(f"{aw}: a combinational arc to the output of a flip-flop")
        if c.latch is not None:
            fn, what = c.latch[1], "the latch's data_in"
            if a.related_pin == c.clock_pin:
                raise LibertyError(f"{aw}: the clock pin's arc of a latch is its opening edge, "
                                   "not combinational")
        else:
            fn, what = c.clock_gate.state_function, "the output's state_function"
            if a.related_pin != c.clock_pin:
                raise LibertyError(f"{aw}: a clock gate's combinational arc is related to its "
                                   f"clock pin {c.clock_pin}")
        sense = polarity(fn, a.related_pin)
        if sense is None:
            raise LibertyError(f"{aw}: related pin is not of one polarity in {what} {fn!r}")
        if a.timing_sense != sense:
            raise LibertyError(f"{aw}: timing_sense {a.timing_sense} but {what} {fn!r} makes it {sense}")
        return
    if c.clock_gate is not None:
        raise LibertyError(f"{aw}: a {a.timing_type} arc in a clock gate")
    fn = c.clear if a.timing_type == "clear" else c.preset
    if not fn:
        raise LibertyError(f"{aw}: a {a.timing_type} arc in a cell without a {a.timing_type} function")
    if not re.search(rf"(?<![A-Za-z0-9_]){re.escape(a.related_pin)}(?![A-Za-z0-9_])", fn):
        raise LibertyError(f"{aw}: related pin does not appear in the {a.timing_type} function {fn!r}")
    sense = _expected_sense(c, a)
    if sense is not None and a.timing_sense != sense:
        raise LibertyError(f"{aw}: timing_sense {a.timing_sense} but {a.timing_type} {fn!r} "
                           f"makes it {sense}")


def _render_cell(c: WrittenCell) -> list:
    w = f"cell {c.name}"
    _name(c.name, "cell name")
    if sum(x is not None for x in (c.ff, c.latch, c.clock_gate)) != 1:
        raise LibertyError(f"{w}: give exactly one of ff and latch, or a clock_gate alone")
    g = c.clock_gate
    if g is not None:
        _check_clock_gate(c, w)
    for p in (c.clock_pin, c.data_pin):
        if p not in c.pins:
            raise LibertyError(f"{w}: pin {p} has no capacitance in pins")
    outputs = [c.output_pin] + [o[0] for o in c.other_outputs]
    for o in outputs:
        if o in c.pins:
            raise LibertyError(f"{w}: output pin {o} is listed among the input pins")
    if len(set(outputs)) != len(outputs):
        raise LibertyError(f"{w}: output pins repeat: {outputs}")
    for k in ("clear_preset_var1", "clear_preset_var2"):
        v = getattr(c, k)
        if v and v not in CLEAR_PRESET_VARS:
            raise LibertyError(f"{w}: {k} {v!r} is none of {', '.join(CLEAR_PRESET_VARS)}")
    if (c.clear_preset_var1 or c.clear_preset_var2) and not (c.clear and c.preset):
        raise LibertyError(f"{w}: clear_preset_var1/2 without both a clear and a preset")
    out = [f'    cell ("{c.name}") {{', f"        area : {_num(c.area, w + ' area')};"]
    qmin = qcrit_min(c.qcrit)
    if qmin is not None:
        out.append(f"        {QCRIT_MIN} : {_num(qmin, w + ' qcrit')};")
    if c.qcrit:
        parts = []
        for k, v in c.qcrit.items():
            _text(k, f"{w} qcrit node")
            if "=" in k or ";" in k:
                raise LibertyError(f"{w}: qcrit node key {k!r} holds '=' or ';'")
            parts.append(f"{k}={'none' if v is None else _num(v, w + ' qcrit ' + k)}")
        out.append(f'        {QCRIT_NODES} : "{"; ".join(parts)}";')
    if c.qcrit_corner:
        out.append(f'        {QCRIT_CORNER} : "{_name(c.qcrit_corner, w + " qcrit corner")}";')
    if g is not None:
        a1, a2 = g.statetable_args(c.clock_pin)
        out += [f'        clock_gating_integrated_cell : "{g.kind}";',
                f'        statetable ("{a1}", "{a2}") {{',
                f'            table : "{_text(g.table, w + " statetable")}";',
                "        }"]
    else:
        s1, s2 = (_name(s, f"{w} state name") for s in c.state_names)
        out.append(f'        {c.kind} ("{s1}", "{s2}") {{')
        for k, v in c.sequential().items():
            out.append(f'            {k} : "{_text(v, w)}";')
        out.append("        }")
    for p, cap in c.pins.items():
        _name(p, f"{w} pin")
        out += [f'        pin ("{p}") {{', '            direction : "input";',
                f"            capacitance : {_num(cap, f'{w} pin {p} capacitance')};"]
        if p == c.clock_pin:
            out.append('            clock : "true";')
        if g is not None and p == c.clock_pin:
            out.append('            clock_gate_clock_pin : "true";')
        if g is not None and p == g.enable_pin:
            out.append('            clock_gate_enable_pin : "true";')
        out.append("        }")
    _name(c.output_pin, f"{w} output pin")
    out += [f'        pin ("{c.output_pin}") {{', '            direction : "output";']
    if g is not None:
        out += ['            clock_gate_out_pin : "true";',
                f'            state_function : "{_text(g.state_function, w)}";']
    else:
        out.append(f'            function : "{_text(c.output_function, w)}";')
    for a in c.arcs:
        aw = f"{w} arc {a.related_pin}->{a.pin}"
        _check_arc(c, a, aw)
        out += ["            timing () {",
                f'                related_pin : "{a.related_pin}";',
                f'                timing_type : "{_name(a.timing_type, aw)}";',
                f'                timing_sense : "{_name(a.timing_sense, aw)}";']
        for tn in TABLE_NAMES:
            if tn not in a.tables:
                continue
            i1, i2, vals = _check_table(a.tables[tn], f"{aw} {tn}")
            out += [f'                {tn} ("{_template_name(len(i1), len(i2))}") {{',
                    '                    index_1 ("' + ", ".join(_num(x, tn) for x in i1) + '");',
                    '                    index_2 ("' + ", ".join(_num(x, tn) for x in i2) + '");']
            rows = ['"' + ", ".join(_num(x, tn) for x in r) + '"' for r in vals]
            out.append("                    values (" + ", \\\n                        ".join(rows) + ");")
            out.append("                }")
        out.append("            }")
    out.append("        }")
    for pin, fn in c.other_outputs:
        _name(pin, f"{w} output pin")
        out += [f'        pin ("{pin}") {{', '            direction : "output";',
                f'            function : "{_text(fn, w)}";', "        }"]
    if g is not None:
        out += [f'        pin ("{g.state}") {{', '            direction : "internal";',
                f'            internal_node : "{g.state}";', "        }"]
    out.append("    }")
    return out


def _check_clock_gate(c: WrittenCell, w: str) -> None:
    g = c.clock_gate
    if g.kind not in CLOCK_GATE_KINDS:
        raise LibertyError(f"{w}: clock_gating_integrated_cell {g.kind!r} is none of "
                           f"{', '.join(CLOCK_GATE_KINDS)}")
    _name(g.state, f"{w} clock gate state")
    if g.enable_pin not in c.pins or g.enable_pin == c.clock_pin:
        raise LibertyError(f"{w}: clock gate enable pin {g.enable_pin} is not an input pin other "
                           f"than the clock {c.clock_pin}")
    if g.state in c.pins or g.state == c.output_pin or g.state in dict(c.other_outputs):
        raise LibertyError(f"{w}: clock gate state {g.state} is also the name of a pin")
    if c.other_outputs:
        raise LibertyError(f"{w}: a clock gate has one output, {c.output_pin}")
    for pin in (c.clock_pin, g.state):
        if polarity(g.state_function, pin) is None:
            raise LibertyError(f"{w}: state_function {g.state_function!r} does not name {pin} "
                               "at one polarity")
    rows = [r.split(":") for r in g.table.split(",")]
    if not g.table.strip() or any(len(r) != 3 or len(r[0].split()) != 2 or len(r[1].split()) != 1
                                  or len(r[2].split()) != 1 for r in rows):
        raise LibertyError(f"{w}: statetable table {g.table!r} is not rows of "
                           "'<clock> <enable> : <state> : <next state>'")


def _close(a: float, b: float, rel: float) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-300)


def readback_mismatches(lib: WrittenLibrary, read: Library, rel: float = 1e-9) -> list:
    """Every difference between what was meant to be written and what parses back."""
    bad = []
    h = read.header
    for what, got, want in (("time_unit", h.time_unit_s, TIME_UNIT_S),
                            ("capacitive_load_unit", h.cap_unit_f, CAP_UNIT_F),
                            ("voltage_unit", h.voltage_unit_v, VOLTAGE_UNIT_V),
                            ("operating voltage", h.nom_voltage_v, lib.vdd_v),
                            ("operating temperature", h.nom_temperature_c, lib.temp_c)):
        if not _close(got, want, rel):
            bad.append(f"library {lib.name}: {what} reads back as {got}, written {want}")
    for a in THRESHOLD_ATTRS:
        if not _close(getattr(h, a), float(lib.thresholds[a]), rel):
            bad.append(f"library {lib.name}: {a} reads back as {getattr(h, a)}, written {lib.thresholds[a]}")
    for (nm, tv) in ((TAU_RISE, lib.tau_rise_ps), (TAU_FALL, lib.tau_fall_ps)):
        if tv is not None:
            at = read.attribute(nm)
            if at is None or not _close(float(at.value), tv, rel):
                bad.append(f"library {lib.name}: {nm} reads back as {at.value if at else None}, written {tv}")
    got_comment = read.attribute("comment")
    got_comment = got_comment.value if got_comment is not None else ""
    if got_comment != lib.comment:
        bad.append(f"library {lib.name}: comment reads back as {got_comment!r}, written {lib.comment!r}")
    names = read.cell_names()
    if names != [c.name for c in lib.cells]:
        bad.append(f"library {lib.name}: cells read back {names}, written {[c.name for c in lib.cells]}")
    defined = {d[0]: d for d in read.defines()}
    for d in DEFINES:
        if defined.get(d[0]) != d:
            bad.append(f"library {lib.name}: define {d} reads back as {defined.get(d[0])}")
    for c in lib.cells:
        bad += _cell_mismatches(c, read, rel)
    return bad


def _cell_mismatches(c: WrittenCell, read: Library, rel: float) -> list:
    bad = []
    w = f"cell {c.name}"
    try:
        rc = read.cell(c.name)
    except LibertyError as exc:
        return [str(exc)]
    if rc.area is None or not _close(rc.area, c.area, rel):
        bad.append(f"{w}: area reads back as {rc.area}, written {c.area}")
    qmin = qcrit_min(c.qcrit)
    got = rc.attributes.get(QCRIT_MIN)
    if (qmin is None) != (got is None) or (qmin is not None and not _close(float(got), qmin, rel)):
        bad.append(f"{w}: {QCRIT_MIN} reads back as {got}, written {qmin}")
    if c.qcrit:
        nodes = {}
        for part in rc.attributes.get(QCRIT_NODES, "").split(";"):
            if "=" in part:
                k, v = part.split("=", 1)
                nodes[k.strip()] = None if v.strip() == "none" else float(v)
        for k, v in c.qcrit.items():
            g = nodes.get(k, "missing")
            if g == "missing" or (v is None) != (g is None) or (v is not None and not _close(g, v, rel)):
                bad.append(f"{w}: qcrit of node {k} reads back as {g}, written {v}")
    got = rc.attributes.get(QCRIT_CORNER, "")
    if got != c.qcrit_corner:
        bad.append(f"{w}: {QCRIT_CORNER} reads back as {got!r}, written {c.qcrit_corner!r}")
    for p, cap in c.pins.items():
        rp = rc.pins.get(p)
        if rp is None or rp.direction != "input" or rp.capacitance is None or not _close(rp.capacitance, cap, rel):
            bad.append(f"{w} pin {p}: reads back as "
                       f"{(rp.direction, rp.capacitance) if rp else None}, written input {cap}")
        elif rp.clock != (p == c.clock_pin):
            bad.append(f"{w} pin {p}: clock reads back as {rp.clock}, written {p == c.clock_pin}")
    g = c.clock_gate
    outputs = {c.output_pin: "" if g is not None else c.output_function, **dict(c.other_outputs)}
    internal = {g.state} if g is not None else set()
    extra = sorted(set(rc.pins) - set(c.pins) - set(outputs) - internal)
    if extra:
        bad.append(f"{w}: pins read back that were not written: {extra}")
    kind = c.kind
    for k, seq in (("ff", rc.ff), ("latch", rc.latch)):
        if k != kind and seq is not None:
            bad.append(f"{w}: a {k} group reads back beside the {kind} written")
    if kind != "clock gate":
        seq = rc.ff if kind == "ff" else rc.latch
        want_seq = c.sequential()
        if seq is None or seq.attributes != want_seq or seq.names != tuple(c.state_names):
            bad.append(f"{w}: {kind} group reads back as "
                       f"{(seq.names, seq.attributes) if seq else None}, written {(tuple(c.state_names), want_seq)}")
    bad += _clock_gate_mismatches(c, read, w)
    for pin, fn in outputs.items():
        rp = rc.pins.get(pin)
        if rp is None or rp.direction != "output":
            bad.append(f"{w}: output pin {pin} missing or not an output")
            continue
        if rp.function != fn:
            bad.append(f"{w} pin {pin}: function reads back as {rp.function!r}, written {fn!r}")
        if pin != c.output_pin and rp.timings:
            bad.append(f"{w} pin {pin}: {len(rp.timings)} timing groups read back, none written")
    out = rc.pins.get(c.output_pin)
    if out is None or out.direction != "output":
        return bad
    timings = list(out.timings)
    if len(timings) != len(c.arcs):
        bad.append(f"{w}: {len(timings)} timing groups read back, {len(c.arcs)} written")
    for a, t in zip(c.arcs, timings):
        aw = f"{w} arc {a.related_pin}->{a.pin}"
        for what, got, want in (("related_pin", t.related_pin, a.related_pin),
                                ("timing_type", t.timing_type, a.timing_type),
                                ("timing_sense", t.timing_sense, a.timing_sense)):
            if got != want:
                bad.append(f"{aw}: {what} reads back as {got!r}, written {want!r}")
        if set(t.tables) != set(a.tables):
            bad.append(f"{aw}: tables read back {sorted(t.tables)}, written {sorted(a.tables)}")
        for tn, tw in a.tables.items():
            rt = t.tables.get(tn)
            if rt is None:
                continue
            if rt.variables != (VAR_1, VAR_2):
                bad.append(f"{aw} {tn}: variables read back as {rt.variables}")
            for lab, got, want in (("index_1", rt.index_1, tw[0]), ("index_2", rt.index_2, tw[1])):
                if len(got) != len(want) or not all(_close(x, y, rel) for x, y in zip(got, want)):
                    bad.append(f"{aw} {tn}: {lab} reads back as {got}, written {tuple(want)}")
            flat_got = [x for r in rt.values for x in r]
            flat_want = [float(x) for r in tw[2] for x in r]
            if len(flat_got) != len(flat_want) or not all(_close(x, y, rel) for x, y in zip(flat_got, flat_want)):
                bad.append(f"{aw} {tn}: values read back differ from those written")
    return bad


def raw_cell(read: Library, name: str):
    """The parsed group of cell `name` (parse.Group), for what the typed Cell does not hold:
    clock_gating_integrated_cell, statetable, the clock_gate_* pin flags, state_function,
    internal_node."""
    found = [g for g in read.group.subgroups("cell") if name in g.args]
    if len(found) != 1:
        raise LibertyError(f"{read.path}: {len(found)} cell groups named {name}")
    return found[0]


def raw_pins(cell_group) -> dict:
    """{pin name: its parsed pin group} of a cell group."""
    return {n: pg for pg in cell_group.subgroups("pin") for n in pg.args}


def clock_gate_text(cell_group) -> dict:
    """What a cell group says of clock gating, as text: the cell's clock_gating_integrated_cell,
    its statetables (args and table), and per pin its clock_gate_* flags, state_function,
    internal_node and direction (each key only where the file has it)."""
    def simple(g, name):
        a = g.simple(name)
        return a.value if a is not None else None

    out = {"clock_gating_integrated_cell": simple(cell_group, "clock_gating_integrated_cell"),
           "statetables": [(tuple(st.args), simple(st, "table"))
                           for st in cell_group.subgroups("statetable")],
           "pins": {}}
    for n, pg in raw_pins(cell_group).items():
        d = {k: simple(pg, k) for k in CLOCK_GATE_PIN_FLAGS + ("state_function", "internal_node",
                                                               "direction")}
        out["pins"][n] = {k: v for k, v in d.items() if v is not None}
    return out


def _clock_gate_mismatches(c: WrittenCell, read: Library, w: str) -> list:
    """The clock-gating attributes, statetable, internal pin and state_function read back
    against those written (and none read back in a cell written without them)."""
    try:
        got = clock_gate_text(raw_cell(read, c.name))
    except LibertyError as exc:
        return [str(exc)]
    g = c.clock_gate
    want_pins = {}
    for p in c.pins:
        want_pins[p] = {"direction": "input"}
    want_pins[c.output_pin] = {"direction": "output"}
    for p, _fn in c.other_outputs:
        want_pins[p] = {"direction": "output"}
    if g is not None:
        want_pins[c.clock_pin]["clock_gate_clock_pin"] = "true"
        want_pins[g.enable_pin]["clock_gate_enable_pin"] = "true"
        want_pins[c.output_pin].update(clock_gate_out_pin="true", state_function=g.state_function)
        want_pins[g.state] = {"direction": "internal", "internal_node": g.state}
    want = {"clock_gating_integrated_cell": g.kind if g is not None else None,
            "statetables": [(g.statetable_args(c.clock_pin), g.table)] if g is not None else []}
    bad = []
    for k, v in want.items():
        if got[k] != v:
            bad.append(f"{w}: {k} reads back as {got[k]!r}, written {v!r}")
    for p in sorted(set(want_pins) | set(got["pins"])):
        gp, wp = got["pins"].get(p), want_pins.get(p)
        if gp is None or wp is None:
            continue    # a pin missing or extra is named by the pin checks
        if gp != wp:
            bad.append(f"{w} pin {p}: clock-gating attributes, state_function, internal_node and "
                       f"direction read back as {gp}, written {wp}")
    return bad


def write_library(lib: WrittenLibrary, path) -> Path:
    """Write lib to path, read it back, and raise LibertyError on any difference."""
    path = Path(path)
    path.write_text(render(lib))
    bad = readback_mismatches(lib, read_library(path))
    if bad:
        raise LibertyError(f"{path}: read-back differs from what was written:\n  " + "\n  ".join(bad))
    return path
