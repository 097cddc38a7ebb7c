"""The project's configuration against the tables of the bench specification.

The specification is found as $OMEN_STRIKE_SPEC, else as
../shared/spec/bench-specification.md beside the repository (CI keeps a copy
of shared/ there). A missing file fails. Tables: one header row, `|`-separated.
Compared: corners (3.1), option sets (4), pulse (5.1), test conditions (5.2),
search (5.5), limits (9), cells (2: name, clock pin, active edge or level).
"""
from __future__ import annotations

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
    spec = quantities(table(text, section), section)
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


def compare_cells(text: str) -> list[str]:
    spec = {}
    for r in table(text, "2", 0):
        spec[r["cell"]] = (r["kind"], r["clock or enable pin"], r["active edge or transparent level"])
    conf = {k: (c.kind, c.clock_pin, c.active) for k, c in config.cells().items()}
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
    ("search", "| first_bracket_fc |"), ("limits", "| CI run time (minutes) |"),
    ("cells", "| sky130_fd_sc_hd__dlclkp_1 |"), ("conditions", "| input_ramp_ps |"),
])
def test_removed_row_fails(spec_text, name, row):
    lines = [l for l in spec_text.splitlines() if not l.startswith(row)]
    assert len(lines) == len(spec_text.splitlines()) - 1
    assert COMPARISONS[name]("\n".join(lines))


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


def test_cell_ties_follow_section_5_2():
    kit = Kit.from_env("sky130A")
    for name, c in config.cells().items():
        if not c.built:
            continue
        ports = read_subckt(kit.cell_netlist, name).ports
        for pin, level in c.ties:
            assert SECTION_5_2_TIES.get(pin) == level, f"{name}: tie {pin} = {level}"
        inputs = set(ports) - {"VGND", "VNB", "VPB", "VPWR", c.clock_pin, "D"} - set(c.outputs)
        held = {p for p, _ in c.ties} | set(c.complement)
        assert inputs == held, f"{name}: inputs {sorted(inputs)}, held {sorted(held)}"
        assert set(c.complement) <= {"SCD"}


def _kit_ff(cell: str) -> dict:
    """The ff group attributes of a cell in the kit's tt Liberty, read as text."""
    kit = Kit.from_env("sky130A")
    text = kit.liberty(config.corner("nominal").liberty_corner).read_text()
    i = text.index(f'cell ("{cell}")')
    j = text.index("ff (", i)
    body = text[j:text.index("}", j)]
    return dict(re.findall(r'(\w+) : "([^"]*)";', body))


def test_written_ff_functions_are_the_kits():
    for name, c in config.cells().items():
        if not c.built:
            continue
        ff = _kit_ff(name)
        mine = {"clocked_on": c.clock_pin if c.active == "rising" else f"!{c.clock_pin}",
                "next_state": c.next_state, "clear": c.clear, "preset": c.preset,
                "clear_preset_var1": c.clear_preset_var1, "clear_preset_var2": c.clear_preset_var2}
        assert {k: v for k, v in mine.items() if v} == ff, name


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
