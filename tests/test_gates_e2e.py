"""Accuracy gates on the session's measured workspace (these fail CI when missed):
deck sanity in the extracted view (bench specification, sections 8.2 and 9), and the
written Liberty: OpenSTA reads it with no warning, Yosys maps a register design with
it, and its tables hold against direct ngspice runs off their grid (section 9)."""
from __future__ import annotations

import shutil

import pytest

from omen_strike import commands, config
from omen_strike.errors import OmenError
from omen_strike.liberty.check import check_opensta, check_yosys
from omen_strike.liberty.parse import read_library
from omen_strike.gate import sanity_gate
from omen_strike.report.lib import offgrid_check, select_timing
from omen_strike.store import Store
from omen_strike.unmet import load_unmet

from conftest import CELL, ROOT, run_cli


def _run(ws):
    store = Store(ws)
    run = store.latest_run("measure")
    return store, run


def test_extracted_deck_sanity_gate_met(measured):
    store, run = _run(measured)
    pts = store.run_sanity(run["run_id"])
    rows = [g for g in sanity_gate(pts) if g.view == "extracted"]
    assert sorted(g.edge for g in rows) == ["fall", "rise"]
    for g in rows:
        assert g.points >= 9
        assert g.ok, f"deck sanity, extracted view, {g.edge}: {g.reason}"


def test_plain_view_is_measured_and_a_miss_stands_on_the_list(measured):
    store, run = _run(measured)
    rows = [g for g in sanity_gate(store.run_sanity(run["run_id"])) if g.view == "plain"]
    assert sorted(g.edge for g in rows) == ["fall", "rise"]
    items = {r["item"] for r in load_unmet()}
    item = f"deck sanity, plain view, {CELL} nominal, CLK->Q"
    if any(not g.ok for g in rows):
        assert item in items
    else:
        assert item not in items, "the plain view meets its limit now: take it off unmet.toml"


@pytest.fixture(scope="module")
def written_lib(measured, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib") / "written.lib"
    p = run_cli(measured, "report", "--format", "lib", "--out", str(out))
    assert p.returncode == 0, p.stdout + p.stderr
    assert out.is_file()
    return out


def test_written_liberty_read_by_opensta_without_warning(written_lib):
    outcome = check_opensta(written_lib)
    assert outcome.ok, "\n".join(outcome.lines)


def test_written_liberty_maps_in_yosys(written_lib):
    outcome = check_yosys(written_lib, ROOT / "tests" / "cases" / "regbank.v")
    assert outcome.ok, "\n".join(outcome.lines)


def test_written_liberty_tables_are_from_the_grid_and_at_least_3x3(written_lib):
    lib = read_library(written_lib)
    wl = config.written_liberty()
    (timing,) = lib.cell(CELL).pins["Q"].timings
    assert timing.related_pin == "CLK" and timing.timing_type == "rising_edge"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = timing.tables[name]
        assert len(t.index_1) >= 3 and len(t.index_2) >= 3
        assert list(t.index_1) == wl["input_transition_ns"]
        assert list(t.index_2) == wl["load_pf"]


def test_offgrid_points_are_off_the_grid_in_both_axes_and_one_in_the_last_interval():
    wl = config.written_liberty()
    tr, ld = wl["input_transition_ns"], wl["load_pf"]
    assert len(wl["offgrid"]) >= 3
    for a, b in wl["offgrid"]:
        assert a not in tr and b not in ld
        assert tr[0] < a < tr[-1] and ld[0] < b < ld[-1]
    assert any(tr[-2] < a < tr[-1] and ld[-2] < b < ld[-1] for a, b in wl["offgrid"])


def test_written_liberty_holds_against_direct_runs_off_the_grid(measured, written_lib):
    store, run = _run(measured)
    timing = store.run_timing(run["run_id"])
    recs = select_timing(timing, CELL, config.written_liberty()["offgrid"])
    verdict = offgrid_check(recs, written_lib, CELL)
    assert len(verdict.points) >= 12
    assert verdict.ok, f"worst {verdict.worst.label}: {verdict.worst.error_ns * 1e3:.2f} ps"


def test_offgrid_check_fails_without_its_points(measured, written_lib):
    store, run = _run(measured)
    timing = store.run_timing(run["run_id"])
    recs = select_timing(timing, CELL, config.written_liberty()["offgrid"])
    with pytest.raises(OmenError, match="2 points measured, at least 3 needed"):
        offgrid_check(recs[:2], written_lib, CELL)
    failed = [dict(r, error="no Q crossing", values={}) if i == 1 else r for i, r in enumerate(recs)]
    with pytest.raises(OmenError, match="did not run: no Q crossing"):
        offgrid_check(failed, written_lib, CELL)
    gone = [dict(r, values={k: v for k, v in r["values"].items() if k != "fall_transition"})
            if i == 2 else r for i, r in enumerate(recs)]
    with pytest.raises(OmenError, match="has no measured fall_transition"):
        offgrid_check(gone, written_lib, CELL)


def test_cell_whose_deck_sanity_misses_is_left_out_of_the_written_liberty(measured, tmp_path,
                                                                         monkeypatch, capsys):
    # A planted miss: a limit far tighter than the specification's (not a product switch).
    ws = tmp_path / "ws"
    shutil.copytree(measured, ws, ignore=shutil.ignore_patterns("runs", "decks"))
    real = config.limits()
    tight = dict(real, deck_sanity_median_delay_error_extracted=1e-6)
    monkeypatch.setattr(config, "limits", lambda: tight)
    out = tmp_path / "x.lib"
    rc = commands.report_cmd("lib", ws, out)
    text = capsys.readouterr().out
    assert rc == 1
    assert "left out of the written Liberty" in text and CELL in text
    assert not out.exists()
