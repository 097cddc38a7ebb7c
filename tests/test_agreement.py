"""benchmarks/agreement.py: timing points of two stores matched by (cell, corner, view,
option_set, arc, purpose, input_transition_ns, load_pf) and compared within 0.5 % or 0.5 ps
(delays, transitions) and 0.5 % (pin charges). No ngspice."""
from __future__ import annotations

import importlib.util
import json
import sqlite3
import sys
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "agreement", Path(__file__).resolve().parents[1] / "benchmarks" / "agreement.py")
agreement = importlib.util.module_from_spec(SPEC)
sys.modules.setdefault("agreement", agreement)      # its dataclasses look their module up
SPEC.loader.exec_module(agreement)


def record(tr, ld, values, charges, purpose="grid", view="extracted", error=""):
    return {"request": {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "nominal", "view": view,
                        "option_set": "default", "arc": "CLK->Q", "purpose": purpose,
                        "input_transition_ns": tr, "load_pf": ld, "key": f"k{tr}{ld}{purpose}"},
            "values": values, "pin_charge_fc": charges, "error": error, "run": "r"}


def store(path: Path, recs: list) -> Path:
    con = sqlite3.connect(path)
    con.execute("CREATE TABLE timing (cache_key TEXT PRIMARY KEY, run TEXT NOT NULL, "
                "stored_utc TEXT NOT NULL, record TEXT NOT NULL)")
    for i, r in enumerate(recs):
        con.execute("INSERT INTO timing VALUES (?, ?, ?, ?)",
                    (f"key{i}", "r", f"2026-12-18T00:00:{i:02d}Z", json.dumps(r)))
    con.commit()
    con.close()
    return path


V = {"cell_rise": 0.3, "rise_transition": 0.02, "cell_fall": 0.28, "fall_transition": 0.018}
Q = {"CLK_active": 3.6, "D_rise": 3.4}


def test_same_points_agree(tmp_path, capsys):
    a = store(tmp_path / "a.sqlite", [record(0.01, 0.0005, V, Q), record(1.5, 0.12, V, Q)])
    rows = agreement.compare(a, a)
    assert len(rows) == 2 * (len(V) + len(Q)) and not any(r.outside for r in rows)
    assert agreement.main([str(a), str(a)]) == 0
    out = capsys.readouterr().out
    assert "sky130_fd_sc_hd__dfxtp_1 CLK->Q: 2 points matched" in out
    assert "every point within the bound" in out


def test_bounds_half_a_percent_or_half_a_picosecond(tmp_path, capsys):
    # a 20 ps transition may move 0.5 ps (2.5 %); a 300 ps delay 1.5 ps (0.5 %); a charge 0.5 %
    near = dict(V, rise_transition=0.02 + 0.00049, cell_rise=0.3 * 1.0049)
    far = dict(V, fall_transition=0.018 + 0.00051)
    a = store(tmp_path / "a.sqlite", [record(0.01, 0.0005, V, Q), record(0.5, 0.03, V, Q)])
    b = store(tmp_path / "b.sqlite", [record(0.01, 0.0005, near, {"CLK_active": 3.6 * 1.0049, "D_rise": 3.4}),
                                      record(0.5, 0.03, far, {"CLK_active": 3.6, "D_rise": 3.4 * 0.9949})])
    rows = agreement.compare(a, b)
    bad = sorted((r.key[6], r.quantity) for r in rows if r.outside)
    assert bad == [(0.5, "fall_transition"), (0.5, "pin_charge_fc:D_rise")]
    assert agreement.report(rows) == 1
    out = capsys.readouterr().out
    assert "OUTSIDE: 2 values of 1 points" in out and "fall_transition 18.0000 -> 18.5100 ps" in out


def test_point_of_old_without_a_match_fails(tmp_path, capsys):
    a = store(tmp_path / "a.sqlite", [record(0.01, 0.0005, V, Q), record(0.01, 0.0005, V, Q, purpose="sanity")])
    b = store(tmp_path / "b.sqlite", [record(0.01, 0.0005, V, Q)])
    rows = agreement.compare(a, b)
    missing = {r.key for r in rows if r.note == "no match in NEW"}
    assert len(missing) == 1 and next(iter(missing))[5] == "sanity"
    assert agreement.main([str(a), str(b)]) == 1
    # a point NEW has and OLD has not is no failure
    assert agreement.main([str(b), str(a)]) == 0


def test_error_or_missing_value_in_new_is_outside(tmp_path):
    a = store(tmp_path / "a.sqlite", [record(0.01, 0.0005, V, Q)])
    b = store(tmp_path / "b.sqlite", [record(0.01, 0.0005, {}, {}, error="SimulationError: x")])
    rows = agreement.compare(a, b)
    assert all(r.outside and r.note.startswith("error in NEW") for r in rows)
    c = store(tmp_path / "c.sqlite", [record(0.01, 0.0005, {"cell_rise": 0.3}, Q)])
    assert {r.quantity for r in agreement.compare(a, c) if r.note == "no value in NEW"} == \
        {"cell_fall", "rise_transition", "fall_transition"}


def test_missing_or_unreadable_store_exits_2(tmp_path, capsys):
    a = store(tmp_path / "a.sqlite", [record(0.01, 0.0005, V, Q)])
    assert agreement.main([str(a), str(tmp_path / "none.sqlite")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "is missing" in err
    (tmp_path / "junk.sqlite").write_text("not a database")
    assert agreement.main([str(tmp_path / "junk.sqlite"), str(a)]) == 2
    assert "cannot be read" in capsys.readouterr().err
    assert agreement.main([str(a)]) == 2
