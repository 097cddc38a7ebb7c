"""The project's configuration against the tables of the bench specification.

The specification is found as $OMEN_STRIKE_SPEC, else as
../shared/spec/bench-specification.md beside the repository (CI keeps a copy
of shared/ there). A missing file fails. Tables: one header row, `|`-separated.
Compared: corners (3.1), option sets (4), pulse (5.1), test conditions (5.2),
search (5.5), limits (9), cells (2: name, kind, clock pin, active edge or level, and the
family the kind names against the one config derives from the active edge or level).
Then each built cell's configuration against the kit: its held pins and data pin
(section 5.2) against the netlist's ports, and its sequential group (ff, latch, or a clock
gate's statetable and clock_gate_* attributes) and output arcs against the kit's tt
Liberty, read from its text.
"""
from __future__ import annotations

import dataclasses
import os
import re
from pathlib import Path

import pytest

from omen_strike import config
from omen_strike.errors import ConfigError
from omen_strike.kit import Kit, read_subckt

ROOT = Path(__file__).resolve().parents[1]


def spec_path() -> Path:
    env = os.environ.get("OMEN_STRIKE_SPEC")
    p = Path(env) if env else ROOT.parent / "shared" / "spec" / "bench-specification.md"
    assert p.is_file(), f"bench specification not found: {p} (set OMEN_STRIKE_SPEC)"
    return p


@pytest.fixture(scope="module")
def spec_text() -> str:
    return spec_path().read_text(encoding="utf-8")


# -- parsing -------------------------------------------------------------------------

class SpecError(AssertionError):
    pass


_HEADING = re.compile(r"^(#{2,3})\s+(\d+(?:\.\d+)?[a-z]?)\.?\s")


def _cells(line: str) -> list[str]:
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise SpecError(f"not a table row: {line!r}")
    return [c.strip() for c in body[1:-1].split("|")]


def tables(text: str) -> dict[str, list[list[dict]]]:
    """Section number -> its tables; a table is a list of rows {header: cell}."""
    out: dict[str, list[list[dict]]] = {}
    section = None
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        m = _HEADING.match(line)
        if m:
            section = m.group(2)
            i += 1
            continue
        if line.strip().startswith("|"):
            start = i
            block = []
            while i < len(lines) and lines[i].strip().startswith("|"):
                block.append(lines[i])
                i += 1
            if len(block) < 3:
                raise SpecError(f"line {start + 1}: table of {len(block)} lines (header, rule, rows)")
            header = _cells(block[0])
            rule = _cells(block[1])
            if len(rule) != len(header) or not all(re.fullmatch(r":?-{3,}:?", c) for c in rule):
                raise SpecError(f"line {start + 2}: not a header rule: {block[1]!r}")
            rows = []
            for k, row in enumerate(block[2:]):
                cells = _cells(row)
                if len(cells) != len(header):
                    raise SpecError(f"line {start + 3 + k}: {len(cells)} cells, header has "
                                    f"{len(header)}: {row!r}")
                rows.append(dict(zip(header, cells)))
            out.setdefault(section, []).append(rows)
            continue
        i += 1
    return out


def table(text: str, section: str, index: int = 0) -> list[dict]:
    t = tables(text)
    if section not in t or len(t[section]) <= index:
        raise SpecError(f"specification: section {section} has no table {index + 1}")
    return t[section][index]


def num(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise SpecError(f"{where}: {text!r} is not a number") from None


def quantities(rows: list[dict], where: str) -> dict[str, float]:
    if not rows or set(rows[0]) != {"quantity", "value"}:
        raise SpecError(f"section {where}: expected columns quantity | value")
    out = {}
    for r in rows:
        if r["quantity"] in out:
            raise SpecError(f"section {where}: {r['quantity']} twice")
        out[r["quantity"]] = num(r["value"], f"section {where}, {r['quantity']}")
    return out


# -- comparisons: each returns the list of differences ----------------------------

def diff_values(what: str, spec: dict, conf: dict) -> list[str]:
    out = []
    for k in sorted(set(spec) | set(conf)):
        if k not in conf:
            out.append(f"{what}: {k} is in the specification, not in config")
        elif k not in spec:
            out.append(f"{what}: {k} is in config, not in the specification")
        elif spec[k] != conf[k]:
            out.append(f"{what}: {k}: specification {spec[k]!r}, config {conf[k]!r}")
    return out


def compare_corners(text: str) -> list[str]:
    spec = {}
    for r in table(text, "3.1"):
        name = r["corner"]
        spec[name] = (r["model section"], num(r["vdd_v"], name), num(r["temp_c"], name),
                      r["shipped liberty corner"], "sky130A")
    conf = {k: (c.model_section, float(c.vdd_v), float(c.temp_c), c.liberty_corner, c.kit)
            for k, c in config.corners().items()}
    return diff_values("corners (3.1)", spec, conf)


OPTION_COLUMNS = {"reltol": "reltol", "abstol": "abstol", "vntol": "vntol", "chgtol": "chgtol",
                  "tran max step (ps)": "tran_max_step_ps"}


def compare_options(text: str) -> list[str]:
    rows = table(text, "4")
    spec = {}
    for r in rows:
        if set(r) != {"option set", *OPTION_COLUMNS}:
            raise SpecError(f"section 4: columns {sorted(r)}")
        spec[r["option set"]] = {OPTION_COLUMNS[c]: num(r[c], f"4 {r['option set']} {c}")
                                 for c in OPTION_COLUMNS}
    conf = {k: {f: float(v) for f, v in o.values().items()} for k, o in config.option_sets().items()}
    return diff_values("option sets (4)", spec, conf)


def compare_section_quantities(text: str, section: str, conf_obj) -> list[str]:
    """Every quantity | value table of the section (5.5 has two: the search and
    predict_window_rel) against the configuration's fields."""
    spec = {}
    for k, rows in enumerate(tables(text).get(section, [])):
        for name, value in quantities(rows, f"{section}, table {k + 1}").items():
            if name in spec:
                raise SpecError(f"section {section}: {name} in two tables")
            spec[name] = value
    if not spec:
        raise SpecError(f"specification: section {section} has no table")
    conf = {k: float(v) for k, v in conf_obj.__dict__.items()}
    return diff_values(f"section {section}", spec, conf)


# Section 9 row text -> config key in bench.toml [limits]
LIMIT_KEYS = {
    "equation worst error on unseen samples, relative": "equation_worst_error_rel",
    "equation worst error on unseen samples, absolute floor (fC)": "equation_worst_error_abs_fc",
    "equation RMS error on unseen samples over their Qcrit standard deviation":
        "equation_rms_error_over_qcrit_std",
    "deck sanity median delay error, plain view": "deck_sanity_median_delay_error_plain",
    "deck sanity median delay error, extracted view": "deck_sanity_median_delay_error_extracted",
    "written model worst error against direct runs, relative": "written_model_worst_error_rel",
    "written model worst error against direct runs, absolute floor (ps)":
        "written_model_worst_error_abs_ps",
    "whole timed path error": "whole_timed_path_error",
    "compare tolerance, relative": "compare_tolerance_rel",
    "compare tolerance, absolute floor (fC)": "compare_tolerance_abs_fc",
    "compare ranking depth (top variables whose order is compared)": "compare_ranking_depth",
    "charge integral check, relative": "charge_integral_check_rel",
    "CI run time (minutes)": "ci_run_time_minutes",
}


def compare_limits(text: str) -> list[str]:
    rows = table(text, "9")
    spec = {}
    out = []
    for r in rows:
        if set(r) != {"limit", "value"}:
            raise SpecError(f"section 9: columns {sorted(r)}")
        key = LIMIT_KEYS.get(r["limit"])
        if key is None:
            out.append(f"limits (9): row {r['limit']!r} has no config key in LIMIT_KEYS")
            continue
        spec[key] = num(r["value"], f"9 {r['limit']}")
    conf = {k: float(v) for k, v in config.limits().items()}
    return out + diff_values("limits (9)", spec, conf)


def family_of_kind(kind: str) -> str:
    """The family a section 2 kind names: '... clock gate', 'latch...', else a flip-flop."""
    if kind.endswith("clock gate"):
        return "clock gate"
    if kind.startswith("latch"):
        return "latch"
    if "flip-flop" in kind:
        return "flip-flop"
    raise SpecError(f"section 2: kind {kind!r} names no family")


def compare_cells(text: str) -> list[str]:
    spec = {}
    for r in table(text, "2", 0):
        kind = r["kind"]
        spec[r["cell"]] = (kind, r["clock or enable pin"], r["active edge or transparent level"],
                           family_of_kind(kind))
    conf = {k: (c.kind, c.clock_pin, c.active, c.family) for k, c in config.cells().items()}
    return diff_values("cells (2)", spec, conf)


COMPARISONS = {
    "corners": compare_corners,
    "options": compare_options,
    "pulse": lambda t: compare_section_quantities(t, "5.1", config.pulse()),
    "conditions": lambda t: compare_section_quantities(t, "5.2", config.conditions()),
    "search": lambda t: compare_section_quantities(t, "5.5", config.search()),
    "limits": compare_limits,
    "cells": compare_cells,
}


# -- tests ------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(COMPARISONS))
def test_config_matches_spec(spec_text, name):
    assert COMPARISONS[name](spec_text) == []


def test_every_limit_key_mapped_once():
    assert len(set(LIMIT_KEYS.values())) == len(LIMIT_KEYS)
    assert set(LIMIT_KEYS.values()) == set(config.limits())


def test_search_integers_are_integers():
    s = config.search()
    assert isinstance(s.max_bracket_steps, int) and isinstance(s.max_bisection_steps, int)


def test_sections_have_expected_row_counts(spec_text):
    """The parse sees every row (a table cut short would compare equal on fewer keys)."""
    assert len(table(spec_text, "2", 0)) == 8
    assert len(table(spec_text, "3.1")) == 4
    assert len(table(spec_text, "4")) == 2
    assert len(table(spec_text, "9")) == 13


def _replace_row(text: str, old_start: str, new_row: str) -> str:
    lines = text.splitlines()
    hits = [i for i, l in enumerate(lines) if l.startswith(old_start)]
    assert len(hits) == 1, f"row starting {old_start!r} found {len(hits)} times"
    lines[hits[0]] = new_row
    return "\n".join(lines) + "\n"


GARBLES = [
    ("corners", "| nominal |", "| nominal | tt | 1.81 | 25 | tt_025C_1v80 |"),
    ("corners", "| signoff_fast |", "| signoff_fast | ff | 1.95 | -40 | ff_n40C_1v80 |"),
    ("corners", "| low_voltage |", "| low_voltage | sf | 1.40 | 100 | ss_100C_1v40 |"),
    ("corners", "| signoff_slow |", "| signoff_sloww | ss | 1.60 | 100 | ss_100C_1v60 |"),
    ("options", "| tight_reltol |", "| tight_reltol | 1e-4 | 1e-12 | 1e-6 | 1e-14 | 20 |"),
    ("options", "| default |", "| default | 1e-3 | 1e-13 | 1e-6 | 1e-14 | 10 |"),
    ("pulse", "| tau_fall_ps |", "| tau_fall_ps | 51 |"),
    ("pulse", "| tau_rise_ps |", "| tau_rise_ps | 5x |"),
    ("conditions", "| clock_duty |", "| clock_duty | 0.6 |"),
    ("conditions", "| output_load_ff |", "| output_load_fF | 2 |"),
    ("search", "| resolution_rel |", "| resolution_rel | 0.0026 |"),
    ("search", "| max_bisection_steps |", "| max_bisection_steps | 39 |"),
    ("search", "| search_limit_fc |", "| search_limit_fc | 200 | 1 |"),
    ("search", "| predict_window_rel |", "| predict_window_rel | 0.031 |"),
    ("search", "| predict_window_rel |", "| predict_window_rel | 0.06 |"),
    ("limits", "| deck sanity median delay error, extracted view |",
     "| deck sanity median delay error, extracted view | 0.11 |"),
    ("limits", "| charge integral check, relative |", "| charge integral check, relative | 0.05 |"),
    ("limits", "| compare tolerance, relative |", "| compare tolerance (relative) | 0.02 |"),
    ("limits", "| equation RMS error on unseen samples",
     "| equation RMS error on unseen samples over their Qcrit standard deviation | 0.6 |"),
    ("cells", "| sky130_fd_sc_hd__dfxtp_1 |",
     "| sky130_fd_sc_hd__dfxtp_1 | flip-flop | CLK | falling |"),
    ("cells", "| sky130_fd_sc_hd__dfbbn_1 |",
     "| sky130_fd_sc_hd__dfbbn_1 | flip-flop, async set and reset | CLK | falling |"),
    ("cells", "| sky130_fd_sc_hd__dlxtp_1 |", "| sky130_fd_sc_hd__dlxtp_1 | latch | GATE |"),
    ("cells", "| sky130_fd_sc_hd__dlxtp_1 |", "| sky130_fd_sc_hd__dlxtp_1 | latch | GATE | low |"),
    ("cells", "| sky130_fd_sc_hd__dlrtp_2 |",
     "| sky130_fd_sc_hd__dlrtp_2 | latch, async reset | GATE_N | high |"),
    ("cells", "| sky130_fd_sc_hd__dlrtp_2 |",
     "| sky130_fd_sc_hd__dlrtp_2 | latch, async set | GATE | high |"),
    ("cells", "| sky130_fd_sc_hd__dlclkp_1 |",
     "| sky130_fd_sc_hd__dlclkp_1 | integrated clock gate | CLK | latch transparent while CLK is high |"),
    ("cells", "| sky130_fd_sc_hd__dlclkp_1 |",
     "| sky130_fd_sc_hd__dlclkp_1 | integrated clock gate | GATE | latch transparent while CLK is low |"),
    ("cells", "| sky130_fd_sc_hd__dlclkp_1 |",
     "| sky130_fd_sc_hd__dlclkp_2 | integrated clock gate | CLK | latch transparent while CLK is low |"),
]


@pytest.mark.parametrize("name,row,new", GARBLES, ids=[f"{g[0]}-{i}" for i, g in enumerate(GARBLES)])
def test_garbled_row_fails(spec_text, tmp_path, name, row, new):
    copy = tmp_path / "spec.md"
    copy.write_text(_replace_row(spec_text, row, new))
    garbled = copy.read_text()
    try:
        diffs = COMPARISONS[name](garbled)
    except SpecError:
        return                     # an unparsable row fails as well
    assert diffs, f"garbled row {new!r} compared equal"


@pytest.mark.parametrize("name,row", [
    ("corners", "| low_voltage |"), ("options", "| tight_reltol |"), ("pulse", "| tau_rise_ps |"),
    ("search", "| first_bracket_fc |"), ("search", "| predict_window_rel |"),
    ("limits", "| CI run time (minutes) |"),
    ("cells", "| sky130_fd_sc_hd__dlclkp_1 |"), ("conditions", "| input_ramp_ps |"),
    ("cells", "| sky130_fd_sc_hd__dlxtp_1 |"), ("cells", "| sky130_fd_sc_hd__dlrtp_2 |"),
])
def test_removed_row_fails(spec_text, name, row):
    lines = [l for l in spec_text.splitlines() if not l.startswith(row)]
    assert len(lines) == len(spec_text.splitlines()) - 1
    try:
        diffs = COMPARISONS[name]("\n".join(lines))
    except SpecError:
        return                     # a table left with no row fails as well
    assert diffs


@pytest.mark.parametrize("heading", ["### 3.1 ", "## 4. ", "### 5.5 ", "## 9. ", "## 2. "])
def test_missing_section_fails(spec_text, heading):
    garbled = spec_text.replace(heading, "### 99.9 ", 1)
    assert garbled != spec_text
    name = {"### 3.1 ": "corners", "## 4. ": "options", "### 5.5 ": "search",
            "## 9. ": "limits", "## 2. ": "cells"}[heading]
    with pytest.raises(SpecError, match="has no table"):
        COMPARISONS[name](garbled)


def test_missing_spec_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("OMEN_STRIKE_SPEC", str(tmp_path / "no-spec.md"))
    with pytest.raises(AssertionError, match="no-spec.md"):
        spec_path()


def test_spec_from_env(monkeypatch, tmp_path, spec_text):
    p = tmp_path / "copy.md"
    p.write_text(spec_text)
    monkeypatch.setenv("OMEN_STRIKE_SPEC", str(p))
    assert spec_path() == p


def test_bad_header_rule_fails():
    with pytest.raises(SpecError, match="header rule"):
        tables("## 9. Limits\n\n| limit | value |\n| x | y |\n| a | 1 |\n")


def test_ragged_row_fails():
    with pytest.raises(SpecError, match="2 cells|3 cells"):
        tables("## 9. Limits\n\n| limit | value |\n|---|---|\n| a | 1 | 2 |\n")


# ---------------------------------------------------------------- test conditions of section 5.2

# Section 5.2 in words: "enables select D (DE = 1, SCE = 0); asynchronous set and reset are
# inactive". The levels below are those words applied to the pins of the kit's cells (an
# active-low set or reset, named *_B, is inactive at 1).
SECTION_5_2_TIES = {"DE": 1, "SCE": 0, "RESET_B": 1, "SET_B": 1}


def test_section_5_2_sentence_is_in_the_spec(spec_text):
    flat = " ".join(spec_text.split())
    assert "enables select D (DE = 1, SCE = 0); asynchronous set and reset are inactive" in flat


SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


@pytest.fixture(scope="module")
def kit_ports() -> dict:
    kit = Kit.from_env("sky130A")
    return {n: list(read_subckt(kit.cell_netlist, n).ports)
            for n, c in config.cells().items() if c.built}


def ties_problems(name: str, c, ports: list) -> list[str]:
    """Section 5.2 against one cell's configuration and netlist ports: the data pin (D; GATE,
    the enable, of the clock gate) is an input port; every other input but the clock is held,
    by a tie at the level of the section's words or as a complement pin (SCD)."""
    out = []
    for pin, level in c.ties:
        if SECTION_5_2_TIES.get(pin) != level:
            out.append(f"{name}: tie {pin} = {level}, section 5.2 gives "
                       f"{SECTION_5_2_TIES.get(pin)}")
    if c.data_pin not in ports or c.data_pin in c.outputs or c.data_pin == c.clock_pin:
        out.append(f"{name}: data pin {c.data_pin} is not an input port ({' '.join(ports)})")
    inputs = set(ports) - SUPPLIES - {c.clock_pin, c.data_pin} - set(c.outputs)
    held = {p for p, _ in c.ties} | set(c.complement)
    if inputs != held:
        out.append(f"{name}: inputs {sorted(inputs)}, held {sorted(held)}")
    if not set(c.complement) <= {"SCD"}:
        out.append(f"{name}: complement pins {sorted(c.complement)}")
    missing_out = [p for p in c.outputs if p not in ports]
    if missing_out:
        out.append(f"{name}: outputs {missing_out} are not ports")
    return out


def test_cell_ties_follow_section_5_2(kit_ports):
    out = []
    for name, c in config.cells().items():
        if c.built:
            out += ties_problems(name, c, kit_ports[name])
    assert out == []


def test_data_pins_of_the_built_cells():
    pins = {n: c.data_pin for n, c in config.cells().items() if c.built}
    assert pins == {n: ("GATE" if n == "sky130_fd_sc_hd__dlclkp_1" else "D") for n in pins}


@pytest.mark.parametrize("cell,change,match", [
    ("sky130_fd_sc_hd__dlclkp_1", {"data_pin": "D"}, "data pin D is not an input port"),
    ("sky130_fd_sc_hd__dlxtp_1", {"data_pin": "Q"}, "data pin Q is not an input port"),
    ("sky130_fd_sc_hd__dlrtp_2", {"ties": ()}, r"inputs \['RESET_B'\], held \[\]"),
    ("sky130_fd_sc_hd__dlrtp_2", {"ties": (("RESET_B", 0),)},
     "tie RESET_B = 0, section 5.2 gives 1"),
    ("sky130_fd_sc_hd__dlclkp_1", {"outputs": ("GCLK", "Q")}, r"outputs \['Q'\] are not ports"),
    ("sky130_fd_sc_hd__dlclkp_1", {"data_pin": "CLK"}, "data pin CLK is not an input port"),
    ("sky130_fd_sc_hd__sdfxtp_1", {"complement": ()}, r"inputs \['SCD', 'SCE'\], held"),
])
def test_ties_check_finds_a_wrong_entry(kit_ports, cell, change, match):
    bad = dataclasses.replace(config.cell(cell), **change)
    assert any(re.search(match, p) for p in ties_problems(cell, bad, kit_ports[cell])), \
        ties_problems(cell, bad, kit_ports[cell])


# ------------------------------------------------------------ the kit's tt Liberty, read as text

_TOKENS = re.compile(r'(?P<skip>\s+|\\[ \t]*\r?\n|/\*.*?\*/)|(?P<str>"(?:[^"\\\n]|\\.)*")'
                     r'|(?P<punct>[(){}:;,])|(?P<word>[^\s"(){}:;,\\]+)', re.S)


class LibGroup:
    """A Liberty group: kind, arguments, simple attributes, subgroups."""

    def __init__(self, kind: str, args):
        self.kind, self.args, self.attrs, self.groups = kind, tuple(args), {}, []

    def subs(self, kind: str) -> list:
        return [g for g in self.groups if g.kind == kind]

    def pin(self, name: str):
        found = [g for g in self.subs("pin") if g.args == (name,)]
        return found[0] if len(found) == 1 else None


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def liberty_cell(text: str, cell: str) -> LibGroup:
    """The group `cell ("<cell>")` of a Liberty text. A cell not found once, or a token or
    statement that is not read, fails."""
    heads = []
    for m in re.finditer(re.escape(cell), text):
        before = re.search(r'(?:^|[\s;{}])cell\s*\(\s*"?$', text[max(0, m.start() - 40):m.start()])
        after = re.match(r'"?\s*\)\s*\{', text[m.end():m.end() + 20])
        if before and after:
            heads.append(m.end() + after.end())
    if len(heads) != 1:
        raise SpecError(f"kit Liberty: cell {cell} found {len(heads)} times")
    pos, depth, toks = heads[0], 1, []
    while depth:
        m = _TOKENS.match(text, pos)
        if not m:
            raise SpecError(f"kit Liberty, cell {cell}: cannot read {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.lastgroup == "skip":
            continue
        depth += {"{": 1, "}": -1}.get(m.group(), 0)
        toks.append(m.group())
    group = LibGroup("cell", [cell])
    _group_body(toks, 0, group, cell)
    return group


def _group_body(toks: list, i: int, group: LibGroup, where: str) -> int:
    try:
        while toks[i] != "}":
            name, nxt = toks[i], toks[i + 1]
            if nxt == ":":
                if toks[i + 3] != ";" or name in group.attrs:
                    raise SpecError(f"kit Liberty, {where}: {group.kind} attribute {name} is not "
                                    "one 'name : value ;'")
                group.attrs[name] = _unquote(toks[i + 2])
                i += 4
            elif nxt == "(":
                j = toks.index(")", i)
                args = [_unquote(t) for t in toks[i + 2:j] if t != ","]
                if toks[j + 1] == "{":
                    sub = LibGroup(name, args)
                    i = _group_body(toks, j + 2, sub, where)
                    group.groups.append(sub)
                elif toks[j + 1] == ";":
                    i = j + 2
                else:
                    raise SpecError(f"kit Liberty, {where}: {name} (...) then {toks[j + 1]!r}")
            else:
                raise SpecError(f"kit Liberty, {where}: cannot read {name!r} {nxt!r}")
    except (IndexError, ValueError) as exc:
        raise SpecError(f"kit Liberty, {where}: the text ends inside {group.kind}") from exc
    return i + 1


@pytest.fixture(scope="module")
def kit_liberty_text() -> str:
    kit = Kit.from_env("sky130A")
    return kit.liberty(config.corner("nominal").liberty_corner).read_text()


SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
# A clock gate's latch from the words of section 2 ("latch transparent while CLK is low") and
# the Liberty meaning of latch_posedge: the internal state follows the enable while the clock
# is at the transparent level and holds (N) at the other; the output is the clock AND it.
LIB_LEVEL = {"low": "L", "high": "H"}


def sequential_problems(cell: LibGroup, c) -> list[str]:
    """The cell's sequential group in the kit's Liberty against its configuration."""
    name = c.name
    out = []
    groups = [g for g in cell.groups if g.kind in SEQUENTIAL]
    want_kind = {"flip-flop": "ff", "latch": "latch", "clock gate": "statetable"}[c.family]
    if [g.kind for g in groups] != [want_kind]:
        return [f"{name}: sequential groups {[g.kind for g in groups]}, config's family "
                f"{c.family} needs one {want_kind}"]
    g = groups[0]
    extra = {"clear": c.clear, "preset": c.preset, "clear_preset_var1": c.clear_preset_var1,
             "clear_preset_var2": c.clear_preset_var2}
    if c.family == "flip-flop":
        mine = {"clocked_on": c.clock_pin if c.active == "rising" else f"!{c.clock_pin}",
                "next_state": c.next_state, **extra}
    elif c.family == "latch":
        mine = {"enable": c.clock_pin if c.active == "high" else f"!{c.clock_pin}",
                "data_in": c.next_state, **extra}
    else:
        mine = None
    if mine is not None:
        mine = {k: v for k, v in mine.items() if v}
        if mine != g.attrs:
            out.append(f"{name}: {g.kind} group {g.attrs}, config gives {mine}")
        kit_kind = cell.attrs.get("clock_gating_integrated_cell")
        if kit_kind or c.clock_gating_integrated_cell:
            out.append(f"{name}: clock_gating_integrated_cell {kit_kind!r} in the kit, "
                       f"{c.clock_gating_integrated_cell!r} in config")
        return out
    # the clock gate
    kit_kind = cell.attrs.get("clock_gating_integrated_cell")
    if kit_kind != c.clock_gating_integrated_cell:
        out.append(f"{name}: clock_gating_integrated_cell {kit_kind!r}, config "
                   f"{c.clock_gating_integrated_cell!r}")
    words = c.active.split()
    if words[:3] != ["latch", "transparent", "while"] or words[4:5] != ["is"] \
            or words[3] != c.clock_pin or words[-1] not in LIB_LEVEL:
        out.append(f"{name}: active {c.active!r} is not 'latch transparent while "
                   f"{c.clock_pin} is low|high'")
        return out
    if c.data_pin != c.next_state:
        out.append(f"{name}: the latched enable {c.next_state} is not the data pin {c.data_pin}")
    if len(g.args) != 2:
        return out + [f"{name}: statetable arguments {g.args}"]
    state = g.args[1]
    if g.args[0].split() != [c.clock_pin, c.next_state]:
        out.append(f"{name}: statetable inputs {g.args[0]!r}, config gives "
                   f"{c.clock_pin} {c.next_state}")
    t = LIB_LEVEL[words[-1]]
    o = "H" if t == "L" else "L"
    want_rows = {f"{t} L : - : L", f"{t} H : - : H", f"{o} - : - : N"}
    rows = {" ".join(r.split()) for r in g.attrs.get("table", "").split(",")}
    if rows != want_rows:
        out.append(f"{name}: statetable rows {sorted(rows)}, config gives {sorted(want_rows)}")
    flags = {"clock_gate_clock_pin": c.clock_pin, "clock_gate_enable_pin": c.data_pin,
             "clock_gate_out_pin": c.output}
    for flag, pin in flags.items():
        having = [p.args[0] for p in cell.subs("pin") if p.attrs.get(flag) == "true"]
        if having != [pin]:
            out.append(f"{name}: {flag} on {having}, config gives {pin}")
    st = cell.pin(state)
    if st is None or st.attrs.get("direction") != "internal":
        out.append(f"{name}: no internal pin {state}")
    outp = cell.pin(c.output)
    fn = None if outp is None else outp.attrs.get("state_function")
    if fn != f"({c.clock_pin}*{state})":
        out.append(f"{name}: {c.output} state_function {fn!r}, config gives "
                   f"({c.clock_pin}*{state})")
    return out


def arc_problems(cell: LibGroup, c) -> list[str]:
    """The timing arcs on the sampled output in the kit's Liberty against config's clock arc,
    data arcs (through an open latch) and asynchronous arcs."""
    outp = cell.pin(c.output)
    if outp is None:
        return [f"{c.name}: no pin {c.output} in the kit's Liberty"]
    kit = sorted((t.attrs.get("related_pin"), t.attrs.get("timing_type"),
                  t.attrs.get("timing_sense") if t.attrs.get("timing_type") == "combinational"
                  else "") for t in outp.subs("timing"))
    clock_sense = "positive_unate" if c.clock_timing_type == "combinational" else ""
    mine = sorted([(c.clock_pin, c.clock_timing_type, clock_sense)]
                  + [(a.pin, "combinational", a.timing_sense) for a in c.data_arcs]
                  + [(a.pin, a.timing_type, "") for a in c.async_arcs])
    return [] if kit == mine else [f"{c.name}: arcs on {c.output}: kit {kit}, config {mine}"]


@pytest.fixture(scope="module")
def kit_cells(kit_liberty_text) -> dict:
    return {n: liberty_cell(kit_liberty_text, n) for n, c in config.cells().items() if c.built}


def test_sequential_groups_are_the_kits(kit_cells):
    out = []
    for name, c in config.cells().items():
        if c.built:
            out += sequential_problems(kit_cells[name], c)
    assert out == []


def test_output_arcs_are_the_kits(kit_cells):
    out = []
    for name, c in config.cells().items():
        if c.built:
            out += arc_problems(kit_cells[name], c)
    assert out == []


def test_each_family_is_compared():
    fams = {c.family for c in config.cells().values() if c.built}
    assert fams == {"flip-flop", "latch", "clock gate"}


@pytest.mark.parametrize("cell,change,match", [
    ("sky130_fd_sc_hd__dfxtp_1", {"active": "falling"}, "ff group"),
    ("sky130_fd_sc_hd__dfbbn_1", {"clear_preset_var1": ""}, "ff group"),
    ("sky130_fd_sc_hd__edfxtp_1", {"next_state": "D"}, "ff group"),
    ("sky130_fd_sc_hd__dlxtp_1", {"active": "low"}, "latch group"),
    ("sky130_fd_sc_hd__dlxtp_1", {"next_state": "!D"}, "latch group"),
    ("sky130_fd_sc_hd__dlrtp_2", {"clear": ""}, "latch group"),
    ("sky130_fd_sc_hd__dlrtp_2", {"active": "rising"}, "needs one ff"),
    ("sky130_fd_sc_hd__dlxtp_1", {"clock_gating_integrated_cell": "latch_posedge"},
     "clock_gating_integrated_cell"),
    ("sky130_fd_sc_hd__dlclkp_1", {"active": "high"}, "needs one latch"),
    ("sky130_fd_sc_hd__dlclkp_1", {"clock_gating_integrated_cell": "latch_negedge"},
     "clock_gating_integrated_cell 'latch_posedge', config 'latch_negedge'"),
    ("sky130_fd_sc_hd__dlclkp_1", {"active": "latch transparent while CLK is high"},
     "statetable rows"),
    ("sky130_fd_sc_hd__dlclkp_1", {"next_state": "D"}, "statetable inputs"),
    ("sky130_fd_sc_hd__dlclkp_1", {"data_pin": "D", "next_state": "D"},
     "clock_gate_enable_pin on \\['GATE'\\], config gives D"),
    ("sky130_fd_sc_hd__dlclkp_1", {"outputs": ("Q",)}, "clock_gate_out_pin on"),
    ("sky130_fd_sc_hd__dlclkp_1", {"clock_pin": "GATE"},
     "active 'latch transparent while CLK is low' is not 'latch transparent while GATE"),
    ("sky130_fd_sc_hd__dlclkp_1", {"clock_pin": "GATE", "active":
                                   "latch transparent while GATE is low"}, "statetable inputs"),
])
def test_sequential_check_finds_a_wrong_entry(kit_cells, cell, change, match):
    bad = dataclasses.replace(config.cell(cell), **change)
    probs = sequential_problems(kit_cells[cell], bad)
    assert any(re.search(match, p) for p in probs), probs


@pytest.mark.parametrize("cell,change,match", [
    ("sky130_fd_sc_hd__dlxtp_1", {"data_arcs": ()}, "arcs on Q"),
    ("sky130_fd_sc_hd__dlrtp_2", {"data_arcs": (config.DataArc("D", "negative_unate"),)},
     "arcs on Q"),
    ("sky130_fd_sc_hd__dlrtp_2", {"async_arcs": ()}, "arcs on Q"),
    ("sky130_fd_sc_hd__dlxtp_1", {"active": "low"}, "arcs on Q"),
    ("sky130_fd_sc_hd__dlclkp_1", {"active": "rising"}, "arcs on GCLK"),
    ("sky130_fd_sc_hd__dlclkp_1", {"outputs": ("Q",)}, "no pin Q"),
    ("sky130_fd_sc_hd__dfxtp_1", {"data_arcs": (config.DataArc("D", "positive_unate"),)},
     "arcs on Q"),
])
def test_arc_check_finds_a_wrong_entry(kit_cells, cell, change, match):
    bad = dataclasses.replace(config.cell(cell), **change)
    probs = arc_problems(kit_cells[cell], bad)
    assert any(re.search(match, p) for p in probs), probs


def _cell_text(text: str, cell: str) -> str:
    i = text.index(f'cell ("{cell}")')
    return text[i:text.index('cell ("', i + 10)]


@pytest.mark.parametrize("cell,old,new,match", [
    ("sky130_fd_sc_hd__dlxtp_1", 'enable : "GATE";', 'enable : "!GATE";', "latch group"),
    ("sky130_fd_sc_hd__dlrtp_2", 'clear : "!RESET_B";', "", "latch group"),
    ("sky130_fd_sc_hd__dlrtp_2", 'latch ("IQ","IQ_N")', 'ff ("IQ","IQ_N")', "sequential groups"),
    ("sky130_fd_sc_hd__dlclkp_1", "L H : - : H", "L H : - : L", "statetable rows"),
    ("sky130_fd_sc_hd__dlclkp_1", 'clock_gate_enable_pin : "true";', "",
     "clock_gate_enable_pin on \\[\\]"),
    ("sky130_fd_sc_hd__dlclkp_1", '"(CLK*M0)"', '"(CLK+M0)"', "state_function"),
    ("sky130_fd_sc_hd__dlclkp_1", 'clock_gating_integrated_cell : "latch_posedge";',
     'clock_gating_integrated_cell : "latch_negedge";', "clock_gating_integrated_cell"),
    ("sky130_fd_sc_hd__dfxtp_1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";', "ff group"),
])
def test_garbled_kit_liberty_is_found(kit_liberty_text, cell, old, new, match):
    body = _cell_text(kit_liberty_text, cell)
    assert body.count(old) == 1, old
    probs = sequential_problems(liberty_cell(body.replace(old, new), cell), config.cell(cell))
    assert any(re.search(match, p) for p in probs), probs


@pytest.mark.parametrize("edit,match", [
    (lambda b: b.replace('cell ("sky130_fd_sc_hd__dlxtp_1")', 'cell ("nokit_dlxtp_1")'),
     "found 0 times"),
    (lambda b: b + "\n" + b, "found 2 times"),
    (lambda b: b.replace('data_in : "D";', 'data_in "D";'), "cannot read"),
    (lambda b: b.replace('data_in : "D";', 'data_in : "D" "E";'), "is not one"),
    (lambda b: b[:b.index("latch (")], "cannot read|ends inside"),
])
def test_unreadable_kit_liberty_fails(kit_liberty_text, edit, match):
    body = edit(_cell_text(kit_liberty_text, "sky130_fd_sc_hd__dlxtp_1"))
    with pytest.raises(SpecError, match=match):
        liberty_cell(body, "sky130_fd_sc_hd__dlxtp_1")


def test_async_arcs_are_the_clear_and_preset_pins():
    for name, c in config.cells().items():
        if not c.built:
            continue
        want = []
        if c.clear:
            want.append((c.clear.lstrip("!"), "clear", "fall"))
        if c.preset:
            want.append((c.preset.lstrip("!"), "preset", "rise"))
        assert sorted((a.pin, a.timing_type, a.output_edge) for a in c.async_arcs) == sorted(want)


@pytest.mark.parametrize("bad,match", [
    ({"ties": {"DE": 2}}, "ties must map pins to 0 or 1"),
    ({"outputs": ["Q_N", "Q"]}, "outputs must start with the sampled output Q"),
    ({"async_arcs": [{"pin": "RESET_B", "timing_type": "clear"}]}, "needs pin, timing_type"),
    ({"async_arcs": [{"pin": "RESET_B", "timing_type": "reset", "output_edge": "fall"}]},
     "timing_type clear|preset"),
    ({"async_arcs": [{"pin": "SET_B", "timing_type": "preset", "output_edge": "rise"}]},
     "has no inactive level in ties"),
    ({"active": "sideways"}, "active 'sideways' is none of"),
    ({"tie": {"DE": 1}}, "unknown key tie"),
])
def test_garbled_cell_entry_fails(bad, match):
    from omen_strike.config import _cell
    base = {"kind": "flip-flop", "clock_pin": "CLK", "active": "rising", "built": True,
            "ties": {"RESET_B": 1}}
    with pytest.raises(ConfigError, match=match):
        _cell("nokit_cell", {**base, **bad})


def test_cell_entry_missing_key_fails():
    from omen_strike.config import _cell
    with pytest.raises(ConfigError, match=r"\[nokit_cell\]: missing clock_pin"):
        _cell("nokit_cell", {"kind": "flip-flop", "active": "rising", "built": True})


LATCH_BASE = {"kind": "latch, async reset", "clock_pin": "GATE", "active": "high", "built": True,
              "ties": {"RESET_B": 1}, "next_state": "D", "clear": "!RESET_B",
              "data_arcs": [{"pin": "D", "timing_sense": "positive_unate"}]}
GATE_BASE = {"kind": "integrated clock gate", "clock_pin": "CLK", "active": config.ICG_ACTIVE,
             "built": True, "outputs": ["GCLK"], "data_pin": "GATE", "next_state": "GATE",
             "clock_gating_integrated_cell": "latch_posedge"}


def test_latch_and_clock_gate_bases_are_read():
    from omen_strike.config import DataArc, _cell
    lat = _cell("nokit_latch", LATCH_BASE)
    assert (lat.family, lat.data_arcs, lat.data_pin) == ("latch", (DataArc("D", "positive_unate"),),
                                                         "D")
    icg = _cell("nokit_gate", GATE_BASE)
    assert (icg.family, icg.output, icg.data_pin, icg.clock_arc, icg.clock_timing_type) == \
        ("clock gate", "GCLK", "GATE", "CLK->GCLK", "combinational")


@pytest.mark.parametrize("base,bad,match", [
    # data_arcs
    (LATCH_BASE, {"data_arcs": [{"pin": "D"}]}, r"data_arcs entry .* needs pin, timing_sense"),
    (LATCH_BASE, {"data_arcs": [{"pin": "D", "timing_sense": "positive_unate", "output": "Q"}]},
     r"needs pin, timing_sense \(and no other key\)"),
    (LATCH_BASE, {"data_arcs": "D"}, "data_arcs entry 'D' needs pin, timing_sense"),
    (LATCH_BASE, {"data_arcs": [{"pin": "D", "timing_sense": "non_unate"}]},
     "timing_sense positive_unate|negative_unate"),
    (LATCH_BASE, {"data_arcs": [{"pin": "GATE", "timing_sense": "positive_unate"}]},
     "pin GATE is the clock pin, an output, or a tied or complement pin"),
    (LATCH_BASE, {"data_arcs": [{"pin": "RESET_B", "timing_sense": "positive_unate"}]},
     "pin RESET_B is the clock pin, an output, or a tied or complement pin"),
    (LATCH_BASE, {"data_arcs": [{"pin": "D", "timing_sense": "positive_unate"}] * 2},
     "data arc D->Q is given twice"),
    (GATE_BASE, {"data_arcs": [{"pin": "GATE", "timing_sense": "positive_unate"}]},
     "data_arcs are arcs through an open latch; the cell is no latch"),
    # data_pin
    (LATCH_BASE, {"data_pin": ""}, "data_pin must be a pin name, not ''"),
    (GATE_BASE, {"data_pin": ["GATE"]}, r"data_pin must be a pin name, not \['GATE'\]"),
    (GATE_BASE, {"data_pin": "CLK"}, "data_pin CLK is the clock pin, an output"),
    (GATE_BASE, {"data_pin": "GCLK"}, "data_pin GCLK is the clock pin, an output"),
    (LATCH_BASE, {"data_pin": "RESET_B"}, "data_pin RESET_B is the clock pin, an output, or a "
                                          "tied or complement pin"),
    # clock_gating_integrated_cell
    (GATE_BASE, {"clock_gating_integrated_cell": ""},
     "clock_gating_integrated_cell is given for, and only for, the clock gate"),
    (LATCH_BASE, {"clock_gating_integrated_cell": "latch_posedge"},
     "clock_gating_integrated_cell is given for, and only for, the clock gate"),
    (GATE_BASE, {"clock_gating_integrated_cell": "latch_negedge"},
     "clock_gating_integrated_cell 'latch_negedge' does not fit active"),
    (GATE_BASE, {"clock_gating_integrated_cell": True},
     "clock_gating_integrated_cell True does not fit active"),
    # outputs of a clock gate, and of a latch
    (GATE_BASE, {"outputs": ["Q"]},
     r"outputs must start with the sampled output GCLK, not \('Q',\)"),
    (GATE_BASE, {"outputs": []}, "outputs must start with the sampled output GCLK"),
    (GATE_BASE, {"outputs": "GCLK"},
     r"outputs must start with the sampled output GCLK, not \('G',"),
    (LATCH_BASE, {"outputs": ["GCLK"]}, "outputs must start with the sampled output Q"),
    (GATE_BASE, {"active": "latch transparent while CLK is high"}, "is none of"),
])
def test_garbled_latch_or_clock_gate_entry_fails(base, bad, match):
    from omen_strike.config import _cell
    with pytest.raises(ConfigError, match=match):
        _cell("nokit_cell", {**base, **bad})


def test_new_cells_of_section_2_are_built():
    for name in ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2",
                 "sky130_fd_sc_hd__dlclkp_1"):
        assert config.cell(name).built, name


def test_family_named_by_kind_is_compared(spec_text, monkeypatch):
    # section 2 and config agree on kind, pin and level, but the level makes config's cell a
    # flip-flop while the kind names a latch: the family column tells them apart
    name = "sky130_fd_sc_hd__dlxtp_1"
    garbled = _replace_row(spec_text, f"| {name} |", f"| {name} | latch | GATE | rising |")
    cells = dict(config.cells())
    cells[name] = dataclasses.replace(cells[name], active="rising")
    monkeypatch.setattr(config, "cells", lambda: cells)
    assert compare_cells(garbled) == [f"cells (2): {name}: specification "
                                      "('latch', 'GATE', 'rising', 'latch'), config "
                                      "('latch', 'GATE', 'rising', 'flip-flop')"]


def test_kind_naming_no_family_fails():
    with pytest.raises(SpecError, match="kind 'register' names no family"):
        family_of_kind("register")
