"""Read a Liberty file: header units and thresholds, cells, pins, ff/latch, timing tables.

`read_library(path) -> Library`. The text is parsed by a parser of the
project's own (lexer and recursive descent below) that keeps the line of every
group and attribute, so that every LibertyError names the file and line.

Why not the PyPI package liberty-parser (module `liberty`): both were timed on
the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (12,841,637 bytes, 173,157 lines),
2026-12-17, CPython 3.11 in a venv with the project installed, one process each, three runs
(the machine was shared with other jobs, hence the spread):

    liberty.parser.parse_liberty(text)       6.93 s, 7.63 s, 6.73 s   (liberty-parser 0.0.29)
    omen_strike.liberty.parse.parse_text     1.25 s, 1.82 s, 1.78 s   (this module)
    read_library + all 428 cells built       1.88 s, 2.86 s, 2.99 s   (this module)

    commands (F = $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib):
      python -c "import time,liberty.parser as p; t=time.perf_counter();
        p.parse_liberty(open('$F').read()); print(time.perf_counter()-t)"
      python -c "import time; from omen_strike.liberty.parse import parse_text;
        t=time.perf_counter(); parse_text(open('$F').read(), '$F'); print(time.perf_counter()-t)"

liberty-parser reports a line only for syntax errors, not for the groups it
returns. A pickled tree of this module took 0.98 s to load (against 1.25 s to
parse), so no cache is kept. tests/test_liberty_parse.py compares the tables
of one kit cell as read by both parsers.

Grammar handled (the subset of the Liberty format that cell libraries use):

    group      := NAME '(' [value {',' value}] ')' '{' {statement} '}'
    complex    := NAME '(' [value {',' value}] ')' [';']
    simple     := NAME ':' value {value} (';' | end of line)
    value      := "string" | bare word (number, identifier, expression part)

Comments /* ... */ and // ... are skipped; a backslash at the end of a line
continues the line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Iterator, Optional

from ..errors import LibertyError

# One token per match. Groups: 1 newline, 2 line continuation, 3 block comment,
# 4 line comment, 5 string, 6 punctuation, 7 bare word, 8 anything else (an error).
_TOKEN = re.compile(
    r'[ \t\r\f\v]*(?:'
    r'(\n)'
    r'|(\\[ \t\r]*\n)'
    r'|(/\*.*?\*/)'
    r'|(//[^\n]*)'
    r'|("(?:[^"\\]|\\.)*")'
    r'|([(){}:;,])'
    r'|([^\s(){}:;,"\\/]+(?:/(?![/*])[^\s(){}:;,"\\/]*)*)'
    r'|(\S))',
    re.S,
)

# token kinds after lexing
STR, PUNCT, WORD = 5, 6, 7


@dataclass
class Attr:
    """A simple (name : value;) or complex (name(v1, v2);) attribute."""
    name: str
    values: list            # one item for a simple attribute, the arguments of a complex one
    line: int
    complex: bool = False
    quoted: tuple = ()      # per value, whether it was written as a "string"

    @property
    def value(self) -> str:
        return self.values[0] if self.values else ""


@dataclass
class Group:
    """A Liberty group, e.g. cell ("x") { ... }."""
    kind: str
    args: list
    line: int
    attrs: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    end_line: int = 0

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def simple(self, name: str) -> Optional[Attr]:
        """The last simple attribute called name (Liberty: a later one wins)."""
        found = None
        for a in self.attrs:
            if a.name == name and not a.complex:
                found = a
        return found

    def complexes(self, name: str) -> list:
        return [a for a in self.attrs if a.name == name and a.complex]

    def subgroups(self, kind: str) -> Iterator["Group"]:
        return (g for g in self.groups if g.kind == kind)


def _lex(text: str, path: str):
    """Tokens as three parallel lists: kind, text, line (1-based) and a logical-line list."""
    kinds: list = []
    texts: list = []
    lines: list = []
    logical: list = []
    line = 1
    lline = 1
    pos = 0
    n = len(text)
    for m in _TOKEN.finditer(text):
        k = m.lastindex
        if k is None:          # trailing blanks at end of text
            break
        if k == 1:
            line += 1
            lline += 1
            continue
        if k == 2:
            line += 1
            continue
        if k == 3 or k == 4:
            line += m.group(k).count("\n")
            continue
        s = m.group(k)
        if k == 8:
            raise LibertyError(f"{path}:{line}: unexpected character {s!r}")
        kinds.append(k)
        texts.append(s)
        lines.append(line)
        logical.append(lline)
        if k == STR and "\n" in s:
            line += s.count("\n")
        pos = m.end()
    if pos < n and text[pos:].strip():
        # a lone unterminated string or comment is left unmatched
        rest = text[pos:].lstrip()
        raise LibertyError(f"{path}:{line}: unterminated string or comment starting {rest[:20]!r}")
    return kinds, texts, lines, logical


def _unquote(s: str) -> str:
    if len(s) >= 2 and s[0] == '"':
        s = s[1:-1]
        if "\\" in s:
            s = re.sub(r"\\[ \t\r]*\n", "", s)
    return s


class _Parser:
    def __init__(self, text: str, path: str):
        self.path = path
        self.k, self.t, self.l, self.ll = _lex(text, path)
        self.i = 0
        self.n = len(self.k)

    def fail(self, msg: str, i: Optional[int] = None):
        i = self.i if i is None else i
        if i < self.n:
            where = f"{self.path}:{self.l[i]}"
            got = f" (found {self.t[i]!r})"
        else:
            last = self.l[-1] if self.l else 1
            where = f"{self.path}:{last}"
            got = " (found end of file)"
        raise LibertyError(f"{where}: {msg}{got}")

    def top(self) -> Group:
        groups = []
        while self.i < self.n:
            item = self.statement()
            if not isinstance(item, Group):
                self.fail("expected a library group at top level", self.i - 1)
            groups.append(item)
        if len(groups) != 1:
            raise LibertyError(f"{self.path}:1: expected exactly one library group, found {len(groups)}")
        if groups[0].kind != "library":
            raise LibertyError(f"{self.path}:{groups[0].line}: top group is {groups[0].kind!r}, not library")
        return groups[0]

    def statement(self):
        k, t = self.k, self.t
        i = self.i
        if i >= self.n:
            self.fail("expected a statement")
        if k[i] != WORD:
            self.fail("expected an attribute or group name")
        name = t[i]
        line = self.l[i]
        i += 1
        if i >= self.n:
            self.i = i
            self.fail(f"'{name}' is not followed by ':' or '('")
        tok = t[i] if k[i] == PUNCT else None
        if tok == ":":
            i += 1
            cl = self.ll[i - 1]
            vals = []
            quoted = []
            while i < self.n and k[i] != PUNCT and self.ll[i] == cl:
                vals.append(_unquote(t[i]))
                quoted.append(k[i] == STR)
                i += 1
            if not vals:
                self.i = i
                self.fail(f"attribute '{name}' has no value")
            if i < self.n and k[i] == PUNCT and t[i] == ";":
                i += 1
            elif i < self.n and self.ll[i] == cl and not (k[i] == PUNCT and t[i] == "}"):
                self.i = i
                self.fail(f"attribute '{name}': expected ';'")
            self.i = i
            value = vals[0] if len(vals) == 1 else " ".join(vals)
            return Attr(name, [value], line, False, (all(quoted),))
        if tok == "(":
            i += 1
            args = []
            quoted = []
            expect_value = True
            while True:
                if i >= self.n:
                    self.i = i
                    self.fail(f"'{name}(': missing ')'")
                if k[i] == PUNCT:
                    p = t[i]
                    if p == ")":
                        i += 1
                        break
                    if p == "," and not expect_value:
                        expect_value = True
                        i += 1
                        continue
                    self.i = i
                    self.fail(f"'{name}(': unexpected punctuation")
                if not expect_value:
                    # Liberty allows values separated by blanks only in a few
                    # complex attributes; join them like the simple case.
                    args[-1] = args[-1] + " " + _unquote(t[i])
                    i += 1
                    continue
                args.append(_unquote(t[i]))
                quoted.append(k[i] == STR)
                expect_value = False
                i += 1
            if i < self.n and k[i] == PUNCT and t[i] == "{":
                i += 1
                self.i = i
                g = Group(name, args, line)
                while True:
                    if self.i >= self.n:
                        raise LibertyError(
                            f"{self.path}:{self.l[-1]}: end of file inside group {name} "
                            f"({', '.join(args)}) opened at line {line}: missing '}}'")
                    if self.k[self.i] == PUNCT and self.t[self.i] == "}":
                        g.end_line = self.l[self.i]
                        self.i += 1
                        break
                    item = self.statement()
                    if isinstance(item, Group):
                        g.groups.append(item)
                    else:
                        g.attrs.append(item)
                return g
            if i < self.n and k[i] == PUNCT and t[i] == ";":
                i += 1
            self.i = i
            return Attr(name, args, line, True, tuple(quoted))
        self.i = i
        self.fail(f"'{name}' is not followed by ':' or '('")


def parse_text(text: str, path: str = "<text>") -> Group:
    """Parse a whole Liberty text into its library group (raises LibertyError)."""
    return _Parser(text, path).top()


# ---------------------------------------------------------------------------
# Typed view of the tree: header, cells, pins, timing tables.

_TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_VOLT_UNITS = {"uv": 1e-6, "mv": 1e-3, "v": 1.0}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}

# Header attributes that must be present (bench specification, section 8.2:
# thresholds, slew derating and units are read from the Liberty header).
THRESHOLD_ATTRS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Header:
    time_unit_s: float
    cap_unit_f: float
    voltage_unit_v: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage_v: float          # voltage of the default operating_conditions
    nom_temperature_c: float      # temperature of the default operating_conditions
    operating_conditions: str     # its name

    def thresholds(self) -> dict:
        """The nine threshold/derate attributes by their Liberty names."""
        return {a: getattr(self, a) for a in THRESHOLD_ATTRS}


@dataclass(frozen=True)
class Table:
    """One lookup table (cell_rise, ...) in library units."""
    name: str
    template: str
    variables: tuple          # (variable_1, variable_2) of the template; () for scalar
    index_1: tuple
    index_2: tuple            # () for a one-dimensional table
    values: tuple             # rows along index_1, columns along index_2
    line: int

    def axis_of(self, variable: str) -> int:
        """1 or 2: the index that carries variable (e.g. 'input_net_transition')."""
        if variable not in self.variables:
            raise LibertyError(f"line {self.line}: table {self.name} ({self.template}) "
                               f"has no variable {variable!r} (it has {', '.join(self.variables)})")
        return self.variables.index(variable) + 1


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict              # name -> Table, for the names in TABLE_NAMES that are present
    line: int


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: Optional[float]
    rise_capacitance: Optional[float]
    fall_capacitance: Optional[float]
    function: str
    clock: bool
    timings: tuple
    line: int


@dataclass(frozen=True)
class Sequential:
    """An ff or latch group: its two state names and its attributes."""
    kind: str                 # "ff" | "latch"
    names: tuple              # e.g. ("IQ", "IQ_N")
    attributes: dict          # clocked_on, next_state, clear, preset / enable, data_in, ...
    line: int


@dataclass(frozen=True)
class Cell:
    name: str
    area: Optional[float]
    pins: dict                # name -> Pin
    ff: Optional[Sequential]
    latch: Optional[Sequential]
    attributes: dict          # every simple attribute of the cell group, name -> text
    line: int

    def pin(self, name: str) -> Pin:
        if name not in self.pins:
            raise LibertyError(f"line {self.line}: cell {self.name} has no pin {name!r}")
        return self.pins[name]


def _num(attr: Attr, path: str, what: str) -> float:
    try:
        return float(attr.value)
    except ValueError:
        raise LibertyError(f"{path}:{attr.line}: {what} is not a number: {attr.value!r}") from None


def _floats(text: str, path: str, line: int, what: str) -> tuple:
    parts = [p for p in re.split(r"[,\s]+", text.strip()) if p]
    try:
        return tuple(float(p) for p in parts)
    except ValueError:
        raise LibertyError(f"{path}:{line}: {what}: not a list of numbers: {text!r}") from None


def _unit(text: str, table: dict, path: str, line: int, what: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2).lower() not in table:
        raise LibertyError(f"{path}:{line}: {what} {text!r} is not a known unit")
    scale = float(m.group(1)) if m.group(1) else 1.0
    return scale * table[m.group(2).lower()]


class Library:
    """A parsed Liberty library. Cells are turned into Cell records on first use."""

    def __init__(self, group: Group, path: str):
        self.group = group
        self.path = path
        self.name = group.name
        self.templates = self._templates()
        self.header = self._header()
        self._cell_groups = {}
        for g in group.subgroups("cell"):
            for n in g.args:
                self._cell_groups[n] = g
        self._cells: dict = {}

    # -- library level ------------------------------------------------------
    def attribute(self, name: str) -> Optional[Attr]:
        return self.group.simple(name)

    def defines(self) -> list:
        """(attribute name, group kind, type) of every define() of the library."""
        out = []
        for a in self.group.complexes("define"):
            if len(a.values) != 3:
                raise LibertyError(f"{self.path}:{a.line}: define() needs 3 arguments, has {len(a.values)}")
            out.append(tuple(a.values))
        return out

    def _need(self, name: str) -> Attr:
        a = self.group.simple(name)
        if a is None:
            raise LibertyError(f"{self.path}:{self.group.line}: library {self.name} "
                               f"(lines {self.group.line}-{self.group.end_line}) lacks header attribute {name}")
        return a

    def _header(self) -> Header:
        p = self.path
        t = self._need("time_unit")
        v = self._need("voltage_unit")
        caps = self.group.complexes("capacitive_load_unit")
        if not caps:
            raise LibertyError(f"{p}:{self.group.line}: library {self.name} lacks capacitive_load_unit")
        c = caps[-1]
        if len(c.values) != 2:
            raise LibertyError(f"{p}:{c.line}: capacitive_load_unit needs (number, unit), has {c.values}")
        try:
            cap_scale = float(c.values[0])
        except ValueError:
            raise LibertyError(f"{p}:{c.line}: capacitive_load_unit scale {c.values[0]!r} is not a number") from None
        cap = cap_scale * _unit(c.values[1], _CAP_UNITS, p, c.line, "capacitive_load_unit")
        nums = {a: _num(self._need(a), p, a) for a in THRESHOLD_ATTRS}
        oc_name, oc_v, oc_t = self._operating_conditions()
        return Header(
            time_unit_s=_unit(t.value, _TIME_UNITS, p, t.line, "time_unit"),
            cap_unit_f=cap,
            voltage_unit_v=_unit(v.value, _VOLT_UNITS, p, v.line, "voltage_unit"),
            nom_voltage_v=oc_v, nom_temperature_c=oc_t, operating_conditions=oc_name,
            **nums)

    def _operating_conditions(self):
        p = self.path
        groups = list(self.group.subgroups("operating_conditions"))
        d = self.group.simple("default_operating_conditions")
        if d is not None:
            chosen = [g for g in groups if g.name == d.value]
            if not chosen:
                raise LibertyError(f"{p}:{d.line}: default_operating_conditions {d.value!r} "
                                   f"names no operating_conditions group")
            g = chosen[-1]
        elif len(groups) == 1:
            g = groups[0]
        else:
            raise LibertyError(f"{p}:{self.group.line}: library {self.name} has {len(groups)} "
                               f"operating_conditions groups and no default_operating_conditions")
        out = []
        for a in ("voltage", "temperature"):
            attr = g.simple(a)
            if attr is None:
                raise LibertyError(f"{p}:{g.line}: operating_conditions {g.name} lacks {a}")
            out.append(_num(attr, p, f"operating_conditions {g.name} {a}"))
        return g.name, out[0], out[1]

    def _templates(self) -> dict:
        out = {}
        for g in self.group.subgroups("lu_table_template"):
            variables = []
            for k in ("variable_1", "variable_2", "variable_3"):
                a = g.simple(k)
                if a is not None:
                    variables.append(a.value)
            idx = {}
            for k in ("index_1", "index_2", "index_3"):
                cs = g.complexes(k)
                if cs:
                    idx[k] = _floats(",".join(cs[-1].values), self.path, cs[-1].line, f"template {g.name} {k}")
            out[g.name] = (tuple(variables), idx, g.line)
        return out

    # -- cells --------------------------------------------------------------
    def cell_names(self) -> list:
        return list(self._cell_groups)

    def cell(self, name: str) -> Cell:
        if name in self._cells:
            return self._cells[name]
        g = self._cell_groups.get(name)
        if g is None:
            raise LibertyError(f"{self.path}: library {self.name} has no cell {name!r}")
        c = self._build_cell(g, name)
        self._cells[name] = c
        return c

    def _opt_num(self, g: Group, name: str, where: str) -> Optional[float]:
        a = g.simple(name)
        return None if a is None else _num(a, self.path, f"{where} {name}")

    def _build_cell(self, g: Group, name: str) -> Cell:
        pins = {}
        for pg in g.subgroups("pin"):
            for pn in pg.args:
                pins[pn] = self._build_pin(pg, pn, name)
        seq = {}
        for kind in ("ff", "latch"):
            found = list(g.subgroups(kind))
            if len(found) > 1:
                raise LibertyError(f"{self.path}:{found[1].line}: cell {name} has {len(found)} {kind} groups")
            if found:
                s = found[0]
                seq[kind] = Sequential(kind, tuple(s.args), {a.name: a.value for a in s.attrs if not a.complex},
                                       s.line)
        attrs = {a.name: a.value for a in g.attrs if not a.complex}
        return Cell(name, self._opt_num(g, "area", f"cell {name}"), pins, seq.get("ff"), seq.get("latch"),
                    attrs, g.line)

    def _build_pin(self, g: Group, pn: str, cell: str) -> Pin:
        where = f"cell {cell} pin {pn}"
        d = g.simple("direction")
        if d is None:
            raise LibertyError(f"{self.path}:{g.line}: {where} lacks direction")
        f = g.simple("function")
        ck = g.simple("clock")
        timings = tuple(self._build_timing(t, where) for t in g.subgroups("timing"))
        return Pin(pn, d.value, self._opt_num(g, "capacitance", where),
                   self._opt_num(g, "rise_capacitance", where), self._opt_num(g, "fall_capacitance", where),
                   f.value if f else "", bool(ck and ck.value == "true"), timings, g.line)

    def _build_timing(self, g: Group, where: str) -> Timing:
        rp = g.simple("related_pin")
        if rp is None:
            raise LibertyError(f"{self.path}:{g.line}: {where}: timing group lacks related_pin")
        tt = g.simple("timing_type")
        ts = g.simple("timing_sense")
        tables = {}
        for tg in g.groups:
            if tg.kind in TABLE_NAMES:
                if tg.kind in tables:
                    raise LibertyError(f"{self.path}:{tg.line}: {where}: second {tg.kind} in one timing group")
                tables[tg.kind] = self._build_table(tg, f"{where} {tg.kind}")
        return Timing(rp.value, tt.value if tt else "combinational", ts.value if ts else "", tables, g.line)

    def _build_table(self, g: Group, where: str) -> Table:
        p = self.path
        tname = g.name
        if tname == "scalar":
            variables, tidx = (), {}
        elif tname in self.templates:
            variables, tidx, _ = self.templates[tname]
        else:
            raise LibertyError(f"{p}:{g.line}: {where}: template {tname!r} is not defined")
        idx = {}
        for k in ("index_1", "index_2"):
            cs = g.complexes(k)
            if cs:
                idx[k] = _floats(",".join(cs[-1].values), p, cs[-1].line, f"{where} {k}")
            elif k in tidx:
                idx[k] = tidx[k]
        vs = g.complexes("values")
        if not vs:
            raise LibertyError(f"{p}:{g.line}: {where}: no values")
        rows = tuple(_floats(r, p, vs[-1].line, f"{where} values") for r in vs[-1].values)
        i1, i2 = idx.get("index_1", ()), idx.get("index_2", ())
        if len(variables) != len(idx) and tname != "scalar":
            raise LibertyError(f"{p}:{g.line}: {where}: template {tname} has {len(variables)} variables "
                               f"but the table has {len(idx)} indices")
        if len(variables) >= 2:
            if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                raise LibertyError(f"{p}:{vs[-1].line}: {where}: values are "
                                   f"{len(rows)}x{[len(r) for r in rows]} but indices are {len(i1)}x{len(i2)}")
        elif len(variables) == 1:
            if len(rows) != 1 or len(rows[0]) != len(i1):
                raise LibertyError(f"{p}:{vs[-1].line}: {where}: values do not match index_1 of {len(i1)}")
        for k, ix in (("index_1", i1), ("index_2", i2)):
            if any(b <= a for a, b in zip(ix, ix[1:])):
                raise LibertyError(f"{p}:{g.line}: {where}: {k} is not strictly increasing: {ix}")
        return Table(g.kind, tname, tuple(variables[:2]), i1, i2, rows, g.line)


def read_library(path) -> Library:
    """Parse the Liberty file at path (raises LibertyError naming file and line)."""
    path = str(path)
    try:
        with open(path, encoding="utf-8", errors="strict") as fh:
            text = fh.read()
    except OSError as exc:
        raise LibertyError(f"{path}: cannot read: {exc}") from exc
    except UnicodeDecodeError as exc:
        raise LibertyError(f"{path}: not UTF-8 text at byte {exc.start}") from exc
    return Library(parse_text(text, path), path)
