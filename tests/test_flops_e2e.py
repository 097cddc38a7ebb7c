"""The five flip-flops of bench specification, section 2, measured at nominal in one run (the
session fixture `flops`): what `measure` prints, the json report of section 12a, the misses and
the list of unmet figures, and the written Liberty read by OpenSTA and mapped by Yosys.

Which cells and arcs miss is not typed here: the list of unmet figures (unmet.toml) names each
deck-sanity row that misses, with its measured error, and the tests check the run against it in
both directions (a miss not on the list fails, and so does a listed row that now passes).
"""
from __future__ import annotations

import json
import re
import statistics
from pathlib import Path

import pytest

from conftest import FLOPS, run_cli
from omen_strike import config
from omen_strike.liberty.check import check_opensta, check_yosys
from omen_strike.liberty.parse import read_library
from e2e_checks import (arcs_of, assert_misses_listed, assert_sanity_lines,
                        assert_summary_per_arc, left_out_cells as left_out)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def report(flops) -> dict:
    p = run_cli(flops, "report", "--format", "json")
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_measure_prints_each_strike_and_each_arc(flops):
    out = (flops / "measure.out").read_text()
    rows = [ln for ln in out.splitlines() if ln.startswith("| sky130_fd_sc_hd__")]
    assert len(rows) == 16 * len(FLOPS)
    for ln in rows:
        q = ln.split("|")[6].strip()
        assert re.fullmatch(r"[0-9.]+ fC|no upset up to 200 fC", q), ln
    assert_sanity_lines(out, FLOPS)


def test_json_report_holds_the_five_cells(report):
    strikes = report["strikes"]
    assert sorted({s["cell"] for s in strikes}) == sorted(FLOPS)
    for cell in FLOPS:
        mine = [s for s in strikes if s["cell"] == cell]
        assert len(mine) == 16
        assert {(s["state"], s["phase"]) for s in mine} == {(a, b) for a in (0, 1)
                                                            for b in ("opaque", "transparent")}
        assert {s["latch"] for s in mine} == {"master", "slave"}
        for s in mine:
            assert s["status"] in ("upset", "no_upset_to_limit"), s
            assert (s["qcrit_fc"] is None) == (s["status"] != "upset")
            assert s["model_set"] == "continuous" and s["view"] == "extracted"
        # Q_N is recorded beside Q for dfbbn_1 only; with no charge it is the complement of Q
        outs = [s["other_outputs_v"] for s in mine]
        if cell.endswith("dfbbn_1"):
            for s, o in zip(mine, outs):
                assert set(o) == {"Q_N"}
                assert (o["Q_N"]["no_strike"] > 0.9) == (s["state"] == 0), s
        else:
            assert all(o == {} for o in outs)
    # the worst: per cell, the least Qcrit of its upset strikes
    worst = {w["cell"]: w["qcrit_fc"] for w in report["worst"]}
    for cell in FLOPS:
        ups = [s["qcrit_fc"] for s in strikes if s["cell"] == cell and s["status"] == "upset"]
        assert worst[cell] == min(ups)


def test_transients_per_qcrit(report):
    """The search's cost per Qcrit (printed with pytest -s)."""
    ups = [s["transients"] for s in report["strikes"] if s["status"] == "upset"]
    none = [s["transients"] for s in report["strikes"] if s["status"] == "no_upset_to_limit"]
    print(f"\ntransients per Qcrit: median {statistics.median(ups)} over {len(ups)} upsets; "
          f"{statistics.median(none)} per strike with no upset ({len(none)})")
    s = config.search()
    # an upset: at least the run with no charge, the pilot and one more; a strike with no
    # upset: the run with no charge, the pilot, the ends of its predicted bracket (at least
    # one, the last at the search limit) and at most max_bracket_steps moves of its upper end
    assert all(t >= 3 for t in ups)
    assert all(3 <= t <= 4 + s.max_bracket_steps for t in none), none


def test_deck_sanity_summary_per_arc(report):
    assert_summary_per_arc(report, FLOPS)


def test_every_miss_is_listed_and_every_listed_miss_is_measured(report):
    assert_misses_listed(report, FLOPS)


def left_out_cells() -> set:
    return left_out(FLOPS)


@pytest.fixture(scope="module")
def written(flops, tmp_path_factory) -> tuple:
    out = tmp_path_factory.mktemp("lib-flops")
    p = run_cli(flops, "report", "--format", "lib", "--out", str(out))
    libs = sorted(out.glob("*.lib"))
    assert len(libs) == 1, p.stdout + p.stderr
    return p, libs[0]


def test_written_liberty_holds_what_passes(written):
    p, lib_path = written
    gone = left_out_cells()
    assert p.returncode == (1 if gone else 0), p.stdout
    for cell in gone:
        assert f"{cell} at nominal is left out of the written Liberty" in p.stdout, p.stdout
    lib = read_library(lib_path)
    assert sorted(lib.cell_names()) == sorted(set(FLOPS) - gone)
    kinds = {"CLK->Q": ("rising_edge", "non_unate"), "CLK_N->Q": ("falling_edge", "non_unate"),
             "RESET_B->Q": ("clear", "positive_unate"), "SET_B->Q": ("preset", "negative_unate")}
    for cell in lib.cell_names():
        c, spec = lib.cell(cell), config.cell(cell)
        got = {(t.related_pin, t.timing_type, t.timing_sense) for t in c.pins["Q"].timings}
        want = {(a.split("->")[0], *kinds[a]) for a, _e in arcs_of(cell)}
        assert got == want, cell
        ff = c.ff.attributes
        assert ff["next_state"] == spec.next_state
        assert ff.get("clear", "") == spec.clear and ff.get("preset", "") == spec.preset
        assert ff["clocked_on"] == (spec.clock_pin if spec.active == "rising" else f"!{spec.clock_pin}")


def test_written_liberty_read_by_opensta_without_warning(written):
    out = check_opensta(written[1])
    assert out.ok, out.lines


def test_written_liberty_maps_the_registers_it_can(written):
    """Yosys maps, with the written library, one register per kind of the cells it holds; the
    scan register maps to the plain flip-flop behind a $_MUX_ (Yosys's dfflibmap has no match
    for the scan cell: tests/test_yosys_map.py)."""
    lib_path = written[1]
    gone = left_out_cells()
    counts = {"sky130_fd_sc_hd__dfxtp_1": 2, "sky130_fd_sc_hd__dfrtp_4": 1,
              "sky130_fd_sc_hd__sdfxtp_1": 0, "sky130_fd_sc_hd__edfxtp_1": 1, "$_MUX_": 1}
    if "sky130_fd_sc_hd__dfbbn_1" in gone:
        out = check_yosys(lib_path, CASES / "four_regs.v", expect=counts)
        assert out.ok, out.lines
        # the falling-edge set/reset register has no cell to go to: the check says so
        five = check_yosys(lib_path, CASES / "five_regs.v")
        assert not five.ok
        assert any("DFFSR" in ln or "unmapped" in ln for ln in five.lines), five.lines
    else:
        out = check_yosys(lib_path, CASES / "five_regs.v",
                          expect={**counts, "sky130_fd_sc_hd__dfbbn_1": 1})
        assert out.ok, out.lines
