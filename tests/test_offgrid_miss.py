"""The path of a written Liberty that misses its off-grid limit (bench specification, section 9:
worst error against direct runs at most max(5 %, 2 ps)), per cell and arc.

Two kinds of cases:

- On a copy of the session's `measured` workspace (dfxtp_1, clock arc), one planted
  direct-run value at one off-grid point, just past the limit (or just inside it): the
  planted value is written into the stored timing record, which `measure` then takes from
  the cache and `report` reads. Planted just past, the cell must be left out of the written
  Liberty, stand in the reports' list of unmet figures with its worst error and the point,
  be marked not written in the json report's written_liberty, and make `measure` exit 1.
  Each term of the limit is planted: the relative term (cell_rise at the last off-grid
  point, direct about 1 ns) and the absolute floor (fall_transition at the first off-grid
  point, direct about 0.02 ns, where 5 % is less than 2 ps), on each side of the table's value.

- On a synthetic run of the five cells (no ngspice): timing records made here, whose
  values are a bilinear function of input transition and load (so the written tables
  interpolate them exactly off the grid), deck-sanity points and strikes. These reach
  what the measured workspace does not: the asynchronous arcs (RESET_B->Q, SET_B->Q), a
  cell whose clock arc misses beside cells that are written, an arc whose grid or off-grid
  runs failed, a pin whose charge is missing, and records of older stores without "arc".
  The numbers are made up here; none comes from a shipped Liberty.
"""
from __future__ import annotations

import json
import shutil
import sqlite3
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from omen_strike import commands, config
from omen_strike.errors import OmenError
from omen_strike.liberty.parse import read_library
from omen_strike.report.json_report import written_liberty_rows
from omen_strike.report.lib import (WHY_CELL, WHY_GRID, WHY_NO_SANITY, WHY_OFFGRID, WHY_OFFGRID_RUN,
                                    WHY_PINS, WHY_SANITY, cell_arcs, cell_models, checked_models,
                                    offgrid_check, select_timing)
from omen_strike.report.md import written_md
from omen_strike.results import SanityPoint, StrikeResult, StrikeSpec
from omen_strike.sanity import grid_points
from omen_strike.store import Store

from conftest import CELL, run_cli

JUST = 1e-6
ITEM = f"written Liberty, {CELL} nominal, CLK->Q"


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
    assert [a.arc for a in m.arcs] == ["CLK->Q"] and m.arcs[0].offgrid is m.offgrid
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
    point (label "<table> at <tr> ns, <load> pF") to value, in the record the latest measure
    run holds (the store may hold older records of the same point, made by older code)."""
    shutil.copytree(measured, ws, ignore=shutil.ignore_patterns("runs"))
    name, rest = label.split(" at ")
    tr, ld = (float(x.split()[0]) for x in rest.split(", "))
    con = sqlite3.connect(str(ws / "results.sqlite"))
    try:
        hits = []
        (run_id,) = con.execute("SELECT run_id FROM runs WHERE kind = 'measure' AND finished_utc IS NOT "
                                "NULL ORDER BY seq DESC LIMIT 1").fetchone()
        for key, text in con.execute("SELECT t.cache_key, t.record FROM timing t JOIN run_items i ON "
                                     "i.cache_key = t.cache_key AND i.kind = 'timing' WHERE i.run_id = ?",
                                     (run_id,)):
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
    assert (wl["cell"], wl["arc"], wl["written"], wl["cell_written"], wl["met"], wl["worst"]["what"]) == \
        (CELL, "CLK->Q", False, False, False, label)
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


# =========================================================================== synthetic five-cell run

DFXTP, DFRTP, DFBBN, SDFXTP, EDFXTP = CELLS5 = (
    "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
    "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1")
VDD = 1.8          # corner nominal
RUN = "synthetic-run"
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def bilinear(ci: int, ai: int, ti: int):
    """A made-up table value (ns) at (transition ns, load pF), bilinear in both, so that the
    written table's interpolation off the grid gives it back; each cell, arc and table its own."""
    a = 0.2 + 0.031 * ci + 0.047 * ai + 0.013 * ti
    b = 0.11 + 0.017 * ti + 0.009 * ai
    c = 3.1 + 0.7 * ci + 0.5 * ti
    d = 0.9 + 0.2 * ai
    return lambda tr, ld: a + b * tr + c * ld + d * tr * ld


def charges(cell: str, arc: str, tr: float, ld: float) -> dict:
    """Made-up charges (fC) a record of `arc` holds, in the keys of the timing records."""
    cs = config.cell(cell)
    k = CELLS5.index(cell) + 1
    shift = 0.1 * tr + 0.5 * ld       # other points hold other charges
    if arc == cs.clock_arc:
        q = {f"{cs.clock_pin}_active": -(3.0 + 0.1 * k + shift), "D_rise": 2.0 + 0.1 * k + shift,
             "D_fall": -(1.6 + 0.1 * k + shift)}
        asyn = {a.pin for a in cs.async_arcs}
        for i, p in enumerate([p for p, _ in cs.ties if p not in asyn] + list(cs.complement)):
            q[f"{p}_rise"] = 1.2 + 0.2 * i + 0.05 * k + shift
            q[f"{p}_fall"] = -(1.0 + 0.2 * i + 0.05 * k + shift)
        return q
    pin = arc.split("->")[0]
    return {f"{pin}_fall": -(2.4 + 0.1 * k + shift), f"{pin}_rise": 2.2 + 0.1 * k + shift}


def expected_pins(cell: str) -> dict:
    """The capacitances (pF) the written cell must carry: charges at the least grid point."""
    cs = config.cell(cell)
    tr, ld = min(grid_points())
    out = {}
    for arc, _tt in cell_arcs(cs):
        for key, q in charges(cell, arc, tr, ld).items():
            pin, kind = key.rsplit("_", 1)
            out.setdefault(pin, []).append(abs(q) / VDD * 1e-3)
    return {p: sum(v) / len(v) for p, v in out.items()}


def record(cell, arc, tr, ld, purpose, with_arc=True):
    cs = config.cell(cell)
    ci, ai = CELLS5.index(cell), [a for a, _ in cell_arcs(cs)].index(arc)
    tt = dict(cell_arcs(cs))[arc]
    names = TABLE_NAMES if tt in ("rising_edge", "falling_edge") else \
        (("cell_fall", "fall_transition") if tt == "clear" else ("cell_rise", "rise_transition"))
    req = {"cell": cell, "corner": "nominal", "view": "extracted", "option_set": "default",
           "input_transition_ns": tr, "load_pf": ld, "thresholds": {}, "purpose": purpose,
           "key": f"{cell}|{arc}|{purpose}|{tr}|{ld}"}
    if with_arc:
        req["arc"] = arc
    return {"request": req,
            "values": {n: bilinear(ci, ai, TABLE_NAMES.index(n))(tr, ld) for n in names},
            "pin_charge_fc": charges(cell, arc, tr, ld), "error": "", "run": RUN}


def sanity_points(cell, arc, tt, error=0.02, view="extracted"):
    edges = {"clear": ("fall",), "preset": ("rise",)}.get(tt, ("rise", "fall"))
    pts = []
    for edge in edges:
        for i, (tr, ld) in enumerate([(a, b) for a in (0.01, 0.1, 1.0) for b in (0.001, 0.01, 0.1)]):
            pts.append(SanityPoint(cell=cell, corner="nominal", view=view, arc=arc, edge=edge,
                                   quantity="delay", input_transition_ns=tr, load_pf=ld,
                                   table_ns=0.5, measured_ns=0.5 * (1 + error), error=error,
                                   run=RUN, cache_key=f"{cell}{arc}{edge}{i}"))
    return pts


@dataclass
class Synth:
    strikes: list = field(default_factory=list)
    sanity: list = field(default_factory=list)
    timing: list = field(default_factory=list)

    def rec(self, cell, arc, purpose, tr, ld) -> dict:
        (r,) = [r for r in self.timing if r["request"]["cell"] == cell
                and r["request"].get("arc", config.cell(cell).clock_arc) == arc
                and r["request"]["purpose"] == purpose
                and (r["request"]["input_transition_ns"], r["request"]["load_pf"]) == (tr, ld)]
        return r

    def models(self, out: Path):
        return cell_models("nominal", self.strikes, self.sanity, self.timing, out)


def synth(cells=CELLS5, with_arc=True) -> Synth:
    s = Synth()
    for cell in cells:
        cs = config.cell(cell)
        for k, (node, latch) in enumerate((("a_1_1#", "master"), ("a_2_2#", "slave"))):
            spec = StrikeSpec(cell=cell, corner="nominal", option_set="default", view="extracted",
                              node=node, latch=latch, state=k, phase="opaque")
            s.strikes.append(StrikeResult(spec, "upset", 3.0 + k + CELLS5.index(cell),
                                          (2.99 + k, 3.0 + k), 12, RUN))
        for arc, tt in cell_arcs(cs):
            s.sanity += sanity_points(cell, arc, tt)
            for tr, ld in grid_points():
                s.timing.append(record(cell, arc, tr, ld, "grid", with_arc))
            for tr, ld in config.written_liberty()["offgrid"]:
                s.timing.append(record(cell, arc, tr, ld, "offgrid", with_arc))
    return s


@pytest.fixture(scope="module")
def five(tmp_path_factory):
    """The synthetic run with nothing planted, its models and its written library."""
    s = synth()
    out = tmp_path_factory.mktemp("five") / "five.lib"
    models = s.models(out)
    return s, models, out


def by_cell(models):
    return {m.cell: m for m in models}


def test_five_cells_go_into_one_library(five):
    s, models, out = five
    assert [m.cell for m in models] == sorted(CELLS5)
    assert all(m.written and m.path == out for m in models)
    assert all(a.written and a.offgrid.ok for m in models for a in m.arcs)
    lib = read_library(out)
    assert sorted(lib.cell_names()) == sorted(CELLS5)
    arcs = {c: [(t.related_pin, t.timing_type, t.timing_sense, sorted(t.tables))
                for t in lib.cell(c).pin("Q").timings] for c in CELLS5}
    four = sorted(TABLE_NAMES)
    assert arcs[DFXTP] == arcs[SDFXTP] == arcs[EDFXTP] == [("CLK", "rising_edge", "non_unate", four)]
    assert arcs[DFRTP] == [("CLK", "rising_edge", "non_unate", four),
                           ("RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"])]
    assert arcs[DFBBN] == [("CLK_N", "falling_edge", "non_unate", four),
                           ("RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
                           ("SET_B", "preset", "negative_unate", ["cell_rise", "rise_transition"])]
    bb = lib.cell(DFBBN)
    assert bb.ff.attributes == {"clocked_on": "!CLK_N", "next_state": "D", "clear": "!RESET_B",
                                "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}
    assert (bb.pin("Q_N").direction, bb.pin("Q_N").function, bb.pin("Q_N").timings) == ("output", "IQ_N", ())
    assert lib.cell(SDFXTP).ff.attributes == {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}
    assert lib.cell(EDFXTP).ff.attributes == {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}
    assert lib.cell(DFRTP).ff.attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    comment = lib.attribute("comment").value
    assert f"pin Q_N of {DFBBN} has its function and no timing group" in comment
    assert "absent" not in comment and "left out" not in comment
    # the clear arc's tables are the synthetic records' own numbers on the grid
    t = lib.cell(DFRTP).pin("Q").timings[1].tables["fall_transition"]
    tr, ld = grid_points()[7]
    i, j = list(t.index_1).index(tr), list(t.index_2).index(ld)
    assert t.values[i][j] == s.rec(DFRTP, "RESET_B->Q", "grid", tr, ld)["values"]["fall_transition"]
    # each arc checked on its own tables: 3 points x 4 tables, or x 2 for clear and preset
    assert [len(a.offgrid.points) for a in by_cell(models)[DFBBN].arcs] == [12, 6, 6]


@pytest.mark.parametrize("cell", CELLS5)
def test_pin_capacitances_are_the_runs_charges_over_vdd(five, cell):
    _s, _models, out = five
    c = read_library(out).cell(cell)
    want = expected_pins(cell)
    got = {n: p.capacitance for n, p in c.pins.items() if p.direction == "input"}
    assert set(got) == set(want)
    for p in want:
        assert got[p] == pytest.approx(want[p], rel=1e-12), p
    clocks = [n for n, p in c.pins.items() if p.clock]
    assert clocks == [config.cell(cell).clock_pin]


def test_records_without_arc_are_the_clock_arc(tmp_path):
    """An older store: no "arc" in its requests. They are the clock arc's records."""
    old = synth((DFXTP,), with_arc=False)
    new = synth((DFXTP,))
    (m_old,), (m_new,) = old.models(tmp_path / "old.lib"), new.models(tmp_path / "new.lib")
    assert m_old.written and m_old.offgrid.ok
    assert [p.label for p in m_old.offgrid.points] == [p.label for p in m_new.offgrid.points]
    assert (tmp_path / "old.lib").read_text() == (tmp_path / "new.lib").read_text()


def test_records_of_another_arc_are_not_taken_for_the_clock_arc():
    s = synth((DFRTP,))
    pts = config.written_liberty()["offgrid"]
    clock = select_timing(s.timing, DFRTP, pts)
    clear = select_timing(s.timing, DFRTP, pts, arc="RESET_B->Q")
    assert [r["request"]["arc"] for r in clock] == ["CLK->Q"] * 3
    assert [r["request"]["arc"] for r in clear] == ["RESET_B->Q"] * 3


# -- an asynchronous arc just past / just inside its limit ------------------------------------

ASYNC_CASES = [  # (cell, arc, table, off-grid point index)
    (DFBBN, "SET_B->Q", "cell_rise", 2),
    (DFRTP, "RESET_B->Q", "fall_transition", 0),
]


def plant_offgrid(s: Synth, cell, arc, name, k, side, factor) -> str:
    """Set the direct value of one off-grid point of an arc at factor x its limit from the
    table's value (which is the record's own value: the tables interpolate it exactly).
    The synthetic values are a few tenths of a ns: the relative term binds."""
    tr, ld = config.written_liberty()["offgrid"][k]
    r = s.rec(cell, arc, "offgrid", tr, ld)
    r["values"][name] = planted_direct(r["values"][name], "relative", side, factor)
    return f"{name} at {tr} ns, {ld} pF"


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("cell,arc,name,k", ASYNC_CASES, ids=[c[1] for c in ASYNC_CASES])
def test_async_arc_just_past_is_left_out_of_its_cell(tmp_path, capsys, cell, arc, name, k, side):
    s = synth()
    label = plant_offgrid(s, cell, arc, name, k, side, 1 + JUST)
    out = tmp_path / "w.lib"
    models = by_cell(s.models(out))
    m = models[cell]
    am = m.arc(arc)
    assert m.written and m.arcs[0].written, "the cell stays, without the arc"
    assert (am.written, am.why, am.offgrid.ok, am.offgrid.worst.label) == (False, WHY_OFFGRID, False, label)
    assert [p.label for p in am.offgrid.points if not p.ok] == [label]
    assert f"1 of 6 off-grid values miss; worst {label}" in am.left_out
    assert all(mm.written and all(a.written for a in mm.arcs) for c, mm in models.items() if c != cell)
    # the file: the cell without that timing group, its clear / preset function kept
    lib = read_library(out)
    c = lib.cell(cell)
    related = arc.split("->")[0]
    assert related not in [t.related_pin for t in c.pin("Q").timings]
    assert related in c.pins and c.pins[related].capacitance == pytest.approx(expected_pins(cell)[related])
    assert ("clear" if arc == "RESET_B->Q" else "preset") in c.ff.attributes
    assert f"arc {arc} of {cell} is absent: its tables miss direct runs off the grid" in \
        lib.attribute("comment").value
    # the reports: the unmet row per cell and arc, json rows, md rows
    rows = commands.unmet_rows(s.sanity, models.values())
    (row,) = [r for r in rows if r["item"] == f"written Liberty, {cell} nominal, {arc}"]
    assert label in row["reason"] and "1 of 6" in row["reason"]
    assert not [r for r in rows if r["item"].startswith("written Liberty") and arc not in r["item"]]
    jrows = {(r["cell"], r["arc"]): r for mm in models.values() for r in written_liberty_rows(mm)}
    jr = jrows[(cell, arc)]
    assert (jr["written"], jr["cell_written"], jr["met"], jr["worst"]["what"]) == (False, True, False, label)
    assert jr["worst"]["error_ps"] > jr["worst"]["limit_ps"]
    assert jrows[(cell, config.cell(cell).clock_arc)]["written"] is True
    md = written_md(models.values())
    (line,) = [ln for ln in md.splitlines() if ln.startswith(f"| {cell} | nominal | {arc} |")]
    assert line.endswith("| no: " + am.left_out.replace("|", "\\|") + " |") and label in line
    # report --format lib: the library is written, the exit status says what is missing
    assert commands.write_lib({"corner": "nominal", "run_id": RUN}, s.strikes, s.sanity, s.timing,
                              tmp_path, tmp_path / "r.lib") == 1
    text = capsys.readouterr().out
    assert f"{arc} of {cell} at nominal is left out of the written Liberty (the cell is written " \
           f"without it)" in text and label in text
    assert (tmp_path / "r.lib").is_file()


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("cell,arc,name,k", ASYNC_CASES, ids=[c[1] for c in ASYNC_CASES])
def test_async_arc_just_inside_is_written(tmp_path, capsys, cell, arc, name, k, side):
    s = synth()
    plant_offgrid(s, cell, arc, name, k, side, 1 - JUST)
    models = by_cell(s.models(tmp_path / "w.lib"))
    am = models[cell].arc(arc)
    assert am.written and am.offgrid.ok
    related = arc.split("->")[0]
    assert related in [t.related_pin for t in read_library(tmp_path / "w.lib").cell(cell).pin("Q").timings]
    assert commands.write_lib({"corner": "nominal", "run_id": RUN}, s.strikes, s.sanity, s.timing,
                              tmp_path, tmp_path / "r.lib") == 0
    assert "left out" not in capsys.readouterr().out


def test_floor_term_binds_on_a_small_async_value(tmp_path):
    """The other term of the limit on an asynchronous arc: fall_transition scaled down to about
    0.02 ns (grid and off-grid alike, so the table still interpolates it exactly), where 5 % is
    less than the 2 ps floor, then planted just past and just inside the floor, on each side."""
    for side, factor, written in [(sd, f, w) for sd in ("above", "below")
                                  for f, w in ((1 + JUST, False), (1 - JUST, True))]:
        s = synth((DFRTP,))
        for r in s.timing:
            if r["request"]["arc"] == "RESET_B->Q":
                r["values"]["fall_transition"] *= 0.02 / 0.3
        tr, ld = config.written_liberty()["offgrid"][0]
        r = s.rec(DFRTP, "RESET_B->Q", "offgrid", tr, ld)
        pred = r["values"]["fall_transition"]
        r["values"]["fall_transition"] = planted_direct(pred, "floor", side, factor)
        (m,) = s.models(tmp_path / f"f{side}{written}.lib")
        assert m.arc("RESET_B->Q").written is written, (side, factor)


# -- a clock arc that misses: the cell is left out, the others are written ----------------------

def test_clock_arc_miss_leaves_the_cell_out_and_keeps_the_others(tmp_path, capsys):
    s = synth()
    tr, ld = config.written_liberty()["offgrid"][1]
    r = s.rec(EDFXTP, "CLK->Q", "offgrid", tr, ld)
    r["values"]["cell_fall"] = planted_direct(r["values"]["cell_fall"], "relative", "above", 1 + JUST)
    out = tmp_path / "w.lib"
    models = by_cell(s.models(out))
    m = models[EDFXTP]
    assert not m.written and m.path is None and not m.offgrid.ok
    assert m.arcs[0].why == WHY_OFFGRID and m.left_out == m.arcs[0].left_out
    lib = read_library(out)
    assert sorted(lib.cell_names()) == sorted(set(CELLS5) - {EDFXTP})
    assert f"cell {EDFXTP} is left out, its clock arc CLK->Q: its tables miss direct runs off the grid" \
        in lib.attribute("comment").value
    rows = commands.unmet_rows(s.sanity, models.values())
    (row,) = [r for r in rows if r["item"] == f"written Liberty, {EDFXTP} nominal, CLK->Q"]
    assert f"cell_fall at {tr} ns, {ld} pF" in row["reason"]
    assert commands.write_lib({"corner": "nominal", "run_id": RUN}, s.strikes, s.sanity, s.timing,
                              tmp_path, tmp_path / "r.lib") == 1
    text = capsys.readouterr().out
    assert f"{EDFXTP} at nominal is left out of the written Liberty" in text
    assert f"written Liberty: {tmp_path / 'r.lib'} (cells: " in text


def test_every_cell_left_out_keeps_no_file(tmp_path):
    s = synth((DFXTP, DFRTP))
    for r in s.timing:
        if r["request"]["purpose"] == "offgrid" and r["request"]["arc"] == "CLK->Q":
            r["values"]["cell_rise"] *= 1.5
    out = tmp_path / "w.lib"
    models = s.models(out)
    assert not any(m.written for m in models) and not out.exists()
    # the clear arc of dfrtp_4 met its own limit; it is not written because its cell is not
    a = by_cell(models)[DFRTP].arc("RESET_B->Q")
    assert (a.written, a.why, a.offgrid.ok) == (False, WHY_CELL, True)
    rows = [r["item"] for r in commands.unmet_rows(s.sanity, models) if r["item"].startswith("written")]
    assert rows == [f"written Liberty, {DFRTP} nominal, CLK->Q", f"written Liberty, {DFXTP} nominal, CLK->Q"]


# -- deck sanity of an asynchronous arc -------------------------------------------------------

def test_async_arc_whose_deck_sanity_misses_is_left_out(tmp_path):
    s = synth((DFBBN,))
    s.sanity = [p if p.arc != "RESET_B->Q" else
                SanityPoint(**{**p.__dict__, "error": 0.1 * (1 + JUST), "measured_ns": 0.55})
                for p in s.sanity]
    (m,) = s.models(tmp_path / "w.lib")
    a = m.arc("RESET_B->Q")
    assert m.written and (a.written, a.why, a.offgrid) == (False, WHY_SANITY, None)
    assert a.left_out.startswith("deck sanity of RESET_B->Q misses in the extracted view: fall:")
    assert [t.related_pin for t in read_library(tmp_path / "w.lib").cell(DFBBN).pin("Q").timings] == \
        ["CLK_N", "SET_B"]
    rows = commands.unmet_rows(s.sanity, [m])
    items = [r["item"] for r in rows]
    assert f"deck sanity, extracted view, {DFBBN} nominal, RESET_B->Q" in items
    assert not [i for i in items if i.startswith("written Liberty")], "the deck-sanity row stands for it"
    # just inside the limit: written
    s.sanity = [p if p.arc != "RESET_B->Q" else
                SanityPoint(**{**p.__dict__, "error": 0.1 * (1 - JUST)}) for p in s.sanity]
    (m,) = s.models(tmp_path / "w2.lib")
    assert m.arc("RESET_B->Q").written


def test_async_arc_without_deck_sanity_is_left_out_and_listed(tmp_path):
    s = synth((DFRTP,))
    s.sanity = [p for p in s.sanity if p.arc != "RESET_B->Q"]
    (m,) = s.models(tmp_path / "w.lib")
    a = m.arc("RESET_B->Q")
    assert m.written and (a.written, a.why) == (False, WHY_NO_SANITY)
    (row,) = [r for r in commands.unmet_rows(s.sanity, [m]) if r["item"].startswith("written Liberty")]
    assert row == {"item": f"written Liberty, {DFRTP} nominal, RESET_B->Q", "kind": "figure",
                   "reason": "no deck sanity of RESET_B->Q in the extracted view in this run"}


def test_clock_arc_deck_sanity_miss_leaves_the_cell_out(tmp_path):
    s = synth((DFBBN, DFXTP))
    s.sanity = [p if not (p.cell == DFBBN and p.arc == "CLK_N->Q") else
                SanityPoint(**{**p.__dict__, "error": -0.1 * (1 + JUST)}) for p in s.sanity]
    models = by_cell(s.models(tmp_path / "w.lib"))
    m = models[DFBBN]
    assert not m.written and m.arcs[0].why == WHY_SANITY
    assert [a.why for a in m.arcs[1:]] == [WHY_CELL, WHY_CELL]
    assert read_library(tmp_path / "w.lib").cell_names() == [DFXTP]


# -- runs that failed or lack a value: never a pass --------------------------------------------

def test_failed_grid_point_of_an_async_arc_leaves_it_out(tmp_path):
    s = synth((DFRTP,))
    tr, ld = grid_points()[12]
    r = s.rec(DFRTP, "RESET_B->Q", "grid", tr, ld)
    r["error"], r["values"] = "no Q crossing", {}
    (m,) = s.models(tmp_path / "w.lib")
    a = m.arc("RESET_B->Q")
    assert m.written and (a.written, a.why) == (False, WHY_GRID)
    assert "grid points whose run failed" in a.left_out and "no Q crossing" in a.left_out
    # RESET_B keeps its capacitance: the least grid point ran
    assert read_library(tmp_path / "w.lib").cell(DFRTP).pin("RESET_B").capacitance == \
        pytest.approx(expected_pins(DFRTP)["RESET_B"])
    assert [r["item"] for r in commands.unmet_rows(s.sanity, [m]) if r["item"].startswith("written")] == \
        [f"written Liberty, {DFRTP} nominal, RESET_B->Q"]


def test_missing_grid_point_of_the_clock_arc_leaves_the_cell_out(tmp_path):
    s = synth((EDFXTP,))
    tr, ld = grid_points()[3]
    s.timing.remove(s.rec(EDFXTP, "CLK->Q", "grid", tr, ld))
    (m,) = s.models(tmp_path / "w.lib")
    assert not m.written and m.arcs[0].why == WHY_GRID
    assert f"grid points without a result: [({tr}, {ld})]" in m.left_out
    assert not (tmp_path / "w.lib").exists()


def test_failed_offgrid_run_of_an_async_arc_leaves_it_out(tmp_path):
    s = synth((DFBBN,))
    tr, ld = config.written_liberty()["offgrid"][1]
    r = s.rec(DFBBN, "SET_B->Q", "offgrid", tr, ld)
    r["error"] = "transient stopped early"
    (m,) = s.models(tmp_path / "w.lib")
    a = m.arc("SET_B->Q")
    assert m.written and (a.written, a.why, a.offgrid) == (False, WHY_OFFGRID_RUN, None)
    assert "did not run: transient stopped early" in a.left_out


def test_missing_offgrid_points_fail_the_arc(tmp_path):
    s = synth((DFRTP,))
    for tr, ld in config.written_liberty()["offgrid"][1:]:
        s.timing.remove(s.rec(DFRTP, "RESET_B->Q", "offgrid", tr, ld))
    (m,) = s.models(tmp_path / "w.lib")
    a = m.arc("RESET_B->Q")
    assert (a.written, a.why) == (False, WHY_OFFGRID_RUN)
    assert "1 points measured, at least 3 needed" in a.left_out


@pytest.mark.parametrize("cell,pin", [(SDFXTP, "SCE"), (SDFXTP, "SCD"), (EDFXTP, "DE"), (DFXTP, "CLK")])
def test_missing_pin_charge_leaves_the_cell_out(tmp_path, cell, pin):
    s = synth((cell,))
    arc = config.cell(cell).clock_arc
    for r in s.timing:
        for k in [k for k in r["pin_charge_fc"] if k.startswith(pin + "_")]:
            del r["pin_charge_fc"][k]
    (m,) = s.models(tmp_path / "w.lib")
    assert not m.written and m.arcs[0].why == WHY_PINS, m.left_out
    assert f"no charge of" in m.left_out and pin in m.left_out
    assert [r["item"] for r in commands.unmet_rows(s.sanity, [m]) if r["item"].startswith("written")] == \
        [f"written Liberty, {cell} nominal, {arc}"]


def test_missing_async_pin_charge_leaves_the_cell_out(tmp_path):
    s = synth((DFRTP,))
    for r in s.timing:
        if r["request"]["arc"] == "RESET_B->Q":
            r["pin_charge_fc"].pop("RESET_B_fall")
            r["pin_charge_fc"].pop("RESET_B_rise")
    (m,) = s.models(tmp_path / "w.lib")
    assert not m.written and m.arcs[0].why == WHY_PINS
    assert "pin RESET_B (from the runs of RESET_B->Q)" in m.left_out


def test_one_edge_of_a_pin_charge_is_enough(tmp_path):
    """C = |Q| / vdd over rise and fall where both exist; where one does, that one."""
    s = synth((EDFXTP,))
    for r in s.timing:
        r["pin_charge_fc"].pop("DE_fall", None)
    (m,) = s.models(tmp_path / "w.lib")
    assert m.written
    tr, ld = min(grid_points())
    want = abs(charges(EDFXTP, "CLK->Q", tr, ld)["DE_rise"]) / VDD * 1e-3
    assert read_library(tmp_path / "w.lib").cell(EDFXTP).pin("DE").capacitance == pytest.approx(want, rel=1e-12)


def test_offgrid_check_names_a_missing_arc(five):
    s, _models, out = five
    pts = config.written_liberty()["offgrid"]
    with pytest.raises(OmenError, match=r"sky130_fd_sc_hd__dfxtp_1 has no arc RESET_B->Q"):
        offgrid_check(select_timing(s.timing, DFXTP, pts), out, DFXTP, "RESET_B->Q")
    recs = select_timing(s.timing, DFBBN, pts, arc="SET_B->Q")
    gone = [dict(r, values={"cell_rise": r["values"]["cell_rise"]}) for r in recs]
    with pytest.raises(OmenError, match="has no measured rise_transition"):
        offgrid_check(gone, out, DFBBN, "SET_B->Q")


def test_written_md_and_json_rows_per_cell_and_arc(five):
    _s, models, _out = five
    md = written_md(models)
    arcs = [(m.cell, a.arc) for m in models for a in m.arcs]
    assert len(arcs) == 8
    for cell, arc in arcs:
        assert sum(ln.startswith(f"| {cell} | nominal | {arc} |") for ln in md.splitlines()) == 1
    assert f"- Pin Q_N of {DFBBN} is written with its function and no timing group" in md
    assert f"the scan flip-flop {SDFXTP}" in md and "$_MUX_" in md
    rows = [r for m in models for r in written_liberty_rows(m)]
    assert [(r["cell"], r["arc"]) for r in rows] == arcs
    assert all(r["written"] and r["met"] and r["offgrid_values"] in (6, 12) for r in rows)
    assert {r["cell"] for r in rows if r["yosys_mapping"]} == {SDFXTP}
    assert [r["untimed_outputs"] for r in rows if r["cell"] == DFBBN] == [["Q_N"]] * 3
