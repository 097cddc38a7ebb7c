"""The path of a written Liberty that misses its off-grid limit (bench specification, section 9:
worst error against direct runs at most max(5 %, 2 ps)).

A copy of the session's `measured` workspace gets one planted direct-run value at one
off-grid point, just past the limit (or just inside it): the planted value is written into
the stored timing record, which `measure` then takes from the cache and `report` reads.
Planted just past, the cell must be left out of the written Liberty, stand in the reports'
list of unmet figures with its worst error and the point, be marked not written in the
json report's written_liberty, and make `measure` exit 1. Each term of the limit is
planted: the relative term (cell_rise at the last off-grid point, direct about 1 ns) and the
absolute floor (fall_transition at the first off-grid point, direct about 0.02 ns, where
5 % is less than 2 ps), on each side of the table's value.
"""
from __future__ import annotations

import json
import shutil
import sqlite3
from pathlib import Path

import pytest

from omen_strike import commands, config
from omen_strike.report.lib import checked_models
from omen_strike.store import Store

from conftest import CELL, run_cli

JUST = 1e-6
ITEM = f"written Liberty, {CELL} nominal, tables against direct runs off the grid"


def verdict_of(ws: Path):
    store = Store(ws)
    try:
        _run, strikes, sanity, timing = commands.report_data(store)
    finally:
        store.close()
    (model,) = checked_models("nominal", strikes, sanity, timing)
    return model


@pytest.fixture(scope="module")
def unplanted(measured):
    """The off-grid points of the measured workspace: label -> (table value, direct value)."""
    m = verdict_of(measured)
    assert m.written and m.offgrid.ok
    return {p.label: (p.predicted_ns, p.direct_ns) for p in m.offgrid.points}


def planted_direct(pred: float, term: str, side: str, factor: float) -> float:
    """A direct value whose error against the table value pred is factor x the limit."""
    lim = config.limits()
    rel, floor_ns = lim["written_model_worst_error_rel"], lim["written_model_worst_error_abs_ps"] * 1e-3
    if term == "relative":      # |d - pred| = rel * factor * d
        d = pred / (1 - rel * factor) if side == "above" else pred / (1 + rel * factor)
        assert rel * d > floor_ns, "the relative term does not bind at this point"
    else:                       # |d - pred| = floor * factor
        d = pred + floor_ns * factor if side == "above" else pred - floor_ns * factor
        assert rel * d < floor_ns, "the absolute floor does not bind at this point"
    return d


def plant(measured: Path, ws: Path, label: str, value: float) -> None:
    """Copy the workspace (no run folders) and set the stored direct value of one off-grid
    point (label "<table> at <tr> ns, <load> pF") to value."""
    shutil.copytree(measured, ws, ignore=shutil.ignore_patterns("runs"))
    name, rest = label.split(" at ")
    tr, ld = (float(x.split()[0]) for x in rest.split(", "))
    con = sqlite3.connect(str(ws / "results.sqlite"))
    try:
        hits = []
        for key, text in con.execute("SELECT cache_key, record FROM timing"):
            rec = json.loads(text)
            q = rec["request"]
            if (q["purpose"], q["cell"], q["view"], q["input_transition_ns"], q["load_pf"]) == \
                    ("offgrid", CELL, "extracted", tr, ld):
                hits.append((key, rec))
        assert len(hits) == 1, f"{len(hits)} stored off-grid records at {tr} ns, {ld} pF"
        key, rec = hits[0]
        rec["values"][name] = value
        con.execute("UPDATE timing SET record = ? WHERE cache_key = ?", (json.dumps(rec), key))
        con.commit()
    finally:
        con.close()


CASES = [("relative", "cell_rise at 1.0 ns, 0.08 pF"),
         ("floor", "fall_transition at 0.02 ns, 0.001 pF")]


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("term,label", CASES, ids=[c[0] for c in CASES])
def test_just_past_is_left_out_and_listed(measured, unplanted, tmp_path, capsys, term, label, side):
    assert label in unplanted, sorted(unplanted)
    pred, _direct = unplanted[label]
    ws = tmp_path / "ws"
    plant(measured, ws, label, planted_direct(pred, term, side, 1 + JUST))
    m = verdict_of(ws)
    assert not m.written and not m.offgrid.ok
    bad = [p for p in m.offgrid.points if not p.ok]
    assert [p.label for p in bad] == [label] and m.offgrid.worst.label == label
    # report --format lib: left out, exit 1, no file
    out = tmp_path / "w.lib"
    assert commands.report_cmd("lib", ws, out) == 1
    text = capsys.readouterr().out
    assert "left out of the written Liberty" in text and label in text
    assert not out.exists()
    # report --format json: on the list with the worst error and the point; written_liberty
    assert commands.report_cmd("json", ws) == 0
    rep = json.loads(capsys.readouterr().out)
    rows = [u for u in rep["unmet"] if u["item"] == ITEM]
    assert len(rows) == 1 and label in rows[0]["reason"] and "1 of 12" in rows[0]["reason"]
    (wl,) = rep["written_liberty"]
    assert (wl["cell"], wl["written"], wl["met"], wl["worst"]["what"]) == (CELL, False, False, label)
    assert wl["worst"]["error_ps"] > wl["worst"]["limit_ps"]


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("term,label", CASES, ids=[c[0] for c in CASES])
def test_just_inside_is_written(measured, unplanted, tmp_path, capsys, term, label, side):
    pred, _direct = unplanted[label]
    ws = tmp_path / "ws"
    plant(measured, ws, label, planted_direct(pred, term, side, 1 - JUST))
    m = verdict_of(ws)
    assert m.written and m.offgrid.ok
    out = tmp_path / "w.lib"
    assert commands.report_cmd("lib", ws, out) == 0
    assert out.is_file()
    capsys.readouterr()
    assert commands.report_cmd("json", ws) == 0
    rep = json.loads(capsys.readouterr().out)
    assert ITEM not in {u["item"] for u in rep["unmet"]}
    assert rep["written_liberty"][0]["written"] is True


@pytest.mark.parametrize("term,label", CASES, ids=[c[0] for c in CASES])
def test_measure_exits_1_when_the_written_liberty_misses(measured, unplanted, tmp_path, term, label):
    """measure takes the planted record from the cache and says the cell is left out."""
    pred, _direct = unplanted[label]
    ws = tmp_path / "ws"
    plant(measured, ws, label, planted_direct(pred, term, "above", 1 + JUST))
    p = run_cli(ws, "measure", "--cells", CELL, "--corner", "nominal")
    assert p.returncode == 1, p.stdout + p.stderr
    assert "16 taken from the cache" in p.stdout
    assert f"NOT MET: {CELL} at nominal is left out of the written Liberty" in p.stdout
    assert label in p.stdout
