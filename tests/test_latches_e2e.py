"""The two latches and the clock gate of bench specification, section 2, at nominal (the session
fixture `latches`): the user's first command of section 1 at nominal (dfrtp_4 and dlclkp_1), the
eight cells measured in one run, what `measure` prints, the json report of section 12a with its
observation rule per cell (section 5.4), the misses against the list of unmet figures in both
directions, and the written Liberty of the eight cells read by OpenSTA and used by Yosys.

Which arcs miss is not typed here: the list of unmet figures (unmet.toml) names each deck-sanity
row that misses, with its measured error.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from conftest import FLOPS, LATCHES, USER_CELLS, run_cli
from omen_strike import config
from omen_strike.liberty.check import check_opensta, check_yosys
from omen_strike.liberty.parse import read_library
from e2e_checks import (assert_misses_listed, assert_sanity_lines,
                        assert_summary_per_arc, left_out_cells as left_out)

CASES = Path(__file__).parent / "cases"
EIGHT = FLOPS + LATCHES
STRIKE_ROW = re.compile(r"^\| (sky130_fd_sc_hd__\w+) \| (\S+) \| (\w+) \| ([01]) \| (opaque|transparent) "
                        r"\| ([0-9.]+ fC|no upset up to 200 fC) \|")


def strike_rows(text: str) -> list[tuple]:
    return [m.groups() for m in map(STRIKE_ROW.match, text.splitlines()) if m]


def ran_and_cached(out: str, total: int) -> int:
    """The count of strikes `measure` took from the cache, after checking that it ran or took
    `total` strikes in all (a store seeded with OMEN_STRIKE_TEST_CACHE takes more)."""
    m = re.search(r"^run \S+: (\d+) strikes run \(\d+ transients\), (\d+) taken from the cache$",
                  out, re.M)
    assert m, out[:300]
    assert int(m[1]) + int(m[2]) == total, m[0]
    return int(m[2])


def eight_run(latches) -> str:
    """The run id of the eight-cell measure (the workspace's latest run is the strikes-only
    run of baseline `latches`)."""
    m = re.match(r"run (\S+):", (latches / "eight.out").read_text())
    assert m, "eight.out does not start with its run id"
    return m[1]


@pytest.fixture(scope="module")
def report(latches) -> dict:
    p = run_cli(latches, "report", "--format", "json", "--run", eight_run(latches))
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_the_users_first_command_runs_and_reports(latches):
    """bench specification, section 1: measure --cells dfrtp_4,dlclkp_1 at nominal prints every
    strike of both cells, the rule its upsets were judged by, and the deck sanity of each arc."""
    out = (latches / "measure.out").read_text()
    rows = strike_rows(out)
    assert sorted({r[0] for r in rows}) == sorted(USER_CELLS)
    assert len([r for r in rows if r[0] == USER_CELLS[0]]) == 16
    assert len([r for r in rows if r[0] == USER_CELLS[1]]) == 8
    # dfrtp_4 comes from the flip-flops' run (at least its 16 strikes from the cache)
    assert ran_and_cached(out, 24) >= 16, out[:300]
    for cell in USER_CELLS:
        assert f"observation rule of {cell} (bench specification, section 5.4), " \
               f"{config.cell(cell).observation}" in out
    assert_sanity_lines(out, USER_CELLS)


def test_measure_of_the_eight_cells_prints_each_strike_and_arc(latches):
    out = (latches / "eight.out").read_text()
    rows = strike_rows(out)
    assert len(rows) == 16 * len(FLOPS) + 8 * len(LATCHES)
    # the flip-flops and the clock gate come from the earlier runs' cache
    assert ran_and_cached(out, 104) >= 88, out[:300]
    for cell in LATCHES:
        mine = [r for r in rows if r[0] == cell]
        assert len(mine) == 8 and {r[2] for r in mine} == {"latch"}
        assert {(r[3], r[4]) for r in mine} == {(s, p) for s in "01" for p in ("opaque", "transparent")}
        assert len({r[1] for r in mine}) == 2
    assert_sanity_lines(out, LATCHES)


def test_json_report_holds_the_three_cells_and_their_rules(report):
    strikes = report["strikes"]
    assert sorted({s["cell"] for s in strikes}) == sorted(EIGHT)
    for cell in LATCHES:
        mine = [s for s in strikes if s["cell"] == cell]
        assert len(mine) == 8
        assert {(s["state"], s["phase"]) for s in mine} == {(a, b) for a in (0, 1)
                                                            for b in ("opaque", "transparent")}
        assert {s["latch"] for s in mine} == {"latch"}
        for s in mine:
            assert s["status"] in ("upset", "no_upset_to_limit"), s
            assert (s["qcrit_fc"] is None) == (s["status"] != "upset")
            assert s["model_set"] == "continuous" and s["view"] == "extracted"
            assert s["other_outputs_v"] == {}
        # an opaque-phase strike flips the loop; each cell has one upset per node and state there
        assert all(s["status"] == "upset" for s in mine if s["phase"] == "opaque")
    worst = {w["cell"]: w for w in report["worst"]}
    for cell in EIGHT:
        ups = [s["qcrit_fc"] for s in strikes if s["cell"] == cell and s["status"] == "upset"]
        assert worst[cell]["qcrit_fc"] == min(ups) < max(ups)
    rules = {r["cell"]: r for r in report["observation"]}
    assert sorted(rules) == sorted(EIGHT)
    for cell in EIGHT:
        c = config.cell(cell)
        assert (rules[cell]["family"], rules[cell]["sampled_output"], rules[cell]["rule"]) == \
            (c.family, c.output, c.observation)
    assert [rules[c]["family"] for c in LATCHES] == ["latch", "latch", "clock gate"]


def test_deck_sanity_summary_per_arc(report):
    assert_summary_per_arc(report, EIGHT)


def test_every_miss_is_listed_and_every_listed_miss_is_measured(report):
    assert_misses_listed(report, EIGHT)


def left_out_cells() -> set:
    return left_out(EIGHT)


@pytest.fixture(scope="module")
def written(latches, tmp_path_factory) -> tuple:
    out = tmp_path_factory.mktemp("lib-eight")
    p = run_cli(latches, "report", "--format", "lib", "--out", str(out), "--run", eight_run(latches))
    libs = sorted(out.glob("*.lib"))
    assert len(libs) == 1, p.stdout + p.stderr
    return p, libs[0]


def test_written_liberty_holds_the_eight_cells_that_pass(written):
    p, lib_path = written
    gone = left_out_cells()
    assert p.returncode == (1 if gone else 0), p.stdout
    lib = read_library(lib_path)
    assert sorted(lib.cell_names()) == sorted(set(EIGHT) - gone)
    assert set(LATCHES) <= set(lib.cell_names())


def test_written_liberty_read_by_opensta_without_warning(written):
    out = check_opensta(written[1])
    assert out.ok, out.lines


def test_written_liberty_maps_latches_and_a_clock_gated_bank(written):
    """Yosys 0.69 with the written library of the eight cells: dfflibmap puts the two latches
    of tests/cases/two_latches.v on dlxtp_1 and dlrtp_2; `clockgate -liberty` puts the enabled
    bank of tests/cases/gated_regs.v behind one dlclkp_1, its registers and the plain one on
    dfxtp_1 (tests/test_yosys_map.py pins what Yosys does and does not do with these cells)."""
    lib_path = written[1]
    if left_out_cells() & {"sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2",
                           "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dfxtp_1"}:
        pytest.fail("a cell these designs map onto is left out of the written Liberty: "
                    + ", ".join(sorted(left_out_cells())))
    lat = check_yosys(lib_path, CASES / "two_latches.v",
                      expect={"sky130_fd_sc_hd__dlxtp_1": 1, "sky130_fd_sc_hd__dlrtp_2": 1,
                              "sky130_fd_sc_hd__dlclkp_1": 0})
    assert lat.ok, lat.lines
    gated = check_yosys(lib_path, CASES / "gated_regs.v", clock_gate=True,
                        expect={"sky130_fd_sc_hd__dlclkp_1": 1, "sky130_fd_sc_hd__dfxtp_1": 5,
                                "sky130_fd_sc_hd__edfxtp_1": 0})
    assert gated.ok, gated.lines
