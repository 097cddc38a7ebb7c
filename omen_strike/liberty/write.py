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

A cell's ff (or latch) group carries its logic function: clocked_on and
next_state, and clear, preset, clear_preset_var1 / clear_preset_var2 where the
cell has them. Arcs to the output pin are of four kinds:

    rising_edge / falling_edge   the clock arc: related pin the clock pin, non_unate,
                                 cell_rise, cell_fall, rise_transition, fall_transition
    clear                        an asynchronous clear: cell_fall and fall_transition
    preset                       an asynchronous preset: cell_rise and rise_transition

The timing sense of a clear or preset arc follows the polarity of the cell's
clear or preset function ("!RESET_B": positive_unate for clear, negative_unate
for preset). Further output pins (Q_N) are written with their function and no
timing group.

write_library() reads the written file back with parse.read_library and
compares every unit, threshold, comment, pin (direction, capacitance, clock,
function), sequential attribute, arc and table number with its input; a
difference raises LibertyError naming the cell, arc and table.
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
              "clear": ("cell_fall", "fall_transition"),
              "preset": ("cell_rise", "rise_transition")}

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

    def sequential(self) -> dict:
        """The attributes of the ff or latch group, in the order they are written."""
        if self.ff is not None:
            d = {"clocked_on": self.ff[0], "next_state": self.ff[1]}
        else:
            d = {"enable": self.latch[0], "data_in": self.latch[1]}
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
    """The timing sense a clear or preset arc must have, from the polarity of the cell's
    clear or preset function ("!P" or "P"); None for a function of another form."""
    fn = (c.clear if a.timing_type == "clear" else c.preset).replace(" ", "")
    if fn == f"!{a.related_pin}":
        active_low = True
    elif fn == a.related_pin:
        active_low = False
    else:
        return None
    # clear: the output falls; with an active-low pin it falls as the pin falls
    same = active_low if a.timing_type == "clear" else not active_low
    return "positive_unate" if same else "negative_unate"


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
        if a.related_pin != c.clock_pin:
            raise LibertyError(f"{aw}: a {a.timing_type} arc is related to the clock pin {c.clock_pin}")
        if c.ff is not None:
            on = c.ff[0].replace(" ", "")
            edge = ("rising_edge" if on == c.clock_pin else
                    "falling_edge" if on == f"!{c.clock_pin}" else None)
            if edge is not None and edge != a.timing_type:
                raise LibertyError(f"{aw}: timing_type {a.timing_type} but the ff is clocked_on {c.ff[0]!r}")
        return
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
    if (c.ff is None) == (c.latch is None):
        raise LibertyError(f"{w}: give exactly one of ff and latch")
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
    s1, s2 = (_name(s, f"{w} state name") for s in c.state_names)
    out.append(f'        {"ff" if c.ff is not None else "latch"} ("{s1}", "{s2}") {{')
    for k, v in c.sequential().items():
        out.append(f'            {k} : "{_text(v, w)}";')
    out.append("        }")
    for p, cap in c.pins.items():
        _name(p, f"{w} pin")
        out += [f'        pin ("{p}") {{', '            direction : "input";',
                f"            capacitance : {_num(cap, f'{w} pin {p} capacitance')};"]
        if p == c.clock_pin:
            out.append('            clock : "true";')
        out.append("        }")
    _name(c.output_pin, f"{w} output pin")
    out += [f'        pin ("{c.output_pin}") {{', '            direction : "output";',
            f'            function : "{_text(c.output_function, w)}";']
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
    out.append("    }")
    return out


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
    outputs = {c.output_pin: c.output_function, **dict(c.other_outputs)}
    extra = sorted(set(rc.pins) - set(c.pins) - set(outputs))
    if extra:
        bad.append(f"{w}: pins read back that were not written: {extra}")
    kind = "ff" if c.ff is not None else "latch"
    seq = rc.ff if c.ff is not None else rc.latch
    want_seq = c.sequential()
    if seq is None or seq.attributes != want_seq or seq.names != tuple(c.state_names):
        bad.append(f"{w}: {kind} group reads back as "
                   f"{(seq.names, seq.attributes) if seq else None}, written {(tuple(c.state_names), want_seq)}")
    other = rc.latch if c.ff is not None else rc.ff
    if other is not None:
        bad.append(f"{w}: a {other.kind} group reads back beside the {kind} group written")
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


def write_library(lib: WrittenLibrary, path) -> Path:
    """Write lib to path, read it back, and raise LibertyError on any difference."""
    path = Path(path)
    path.write_text(render(lib))
    bad = readback_mismatches(lib, read_library(path))
    if bad:
        raise LibertyError(f"{path}: read-back differs from what was written:\n  " + "\n  ".join(bad))
    return path
