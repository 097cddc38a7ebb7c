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
from omen_strike.unmet import load_unmet

CASES = Path(__file__).parent / "cases"
VIEWS = ("extracted", "plain")


def arcs_of(cell: str) -> list[tuple[str, tuple]]:
    """(arc, output edges) of a cell: the clock arc (both edges) and each async arc."""
    c = config.cell(cell)
    return [(c.clock_arc, ("fall", "rise"))] + [(a.arc, (a.output_edge,)) for a in c.async_arcs]


def sanity_item(view: str, cell: str, arc: str) -> str:
    return f"deck sanity, {view} view, {cell} nominal, {arc}"


def listed_items() -> set:
    return {r["item"] for r in load_unmet()}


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
    for cell in FLOPS:
        assert f"deck sanity of {cell} at nominal" in out
        for arc, edges in arcs_of(cell):
            for view in VIEWS:
                for edge in edges:
                    assert re.search(rf"^  {view}\s+{re.escape(arc)} {edge}: median absolute delay "
                                     r"error [0-9.]+% \(signed median [-+][0-9.]+%", out, re.M), \
                        (cell, arc, view, edge)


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
    assert all(t >= 3 for t in ups)
    assert all(t == 10 for t in none)    # 1, 2, 4 ... 128, 200 fC and the run with no charge


def test_deck_sanity_summary_per_arc(report):
    rows = report["deck_sanity_summary"]
    got = {(r["cell"], r["view"], r["arc"], r["edge"]) for r in rows}
    want = {(cell, view, arc, edge) for cell in FLOPS for arc, edges in arcs_of(cell)
            for view in VIEWS for edge in edges}
    assert got == want
    for r in rows:
        assert r["points"] >= 9 and r["model_set"] == "continuous"
    pts = report["deck_sanity"]
    for cell, view, arc, edge in want:
        mine = [p for p in pts if (p["cell"], p["view"], p["arc"], p["edge"]) == (cell, view, arc, edge)]
        assert len([p for p in mine if p["quantity"] == "delay"]) == 9
        assert len([p for p in mine if p["quantity"] == "transition"]) == 9


def test_every_miss_is_listed_and_every_listed_miss_is_measured(report):
    listed = listed_items()
    missed = {sanity_item(r["view"], r["cell"], r["arc"])
              for r in report["deck_sanity_summary"] if not r["met"]}
    ours = {sanity_item(v, c, a) for c in FLOPS for a, _e in arcs_of(c) for v in VIEWS}
    assert missed <= listed, sorted(missed - listed)
    assert (listed & ours) <= missed, sorted((listed & ours) - missed)
    # the report's own unmet rows carry each miss with its measured error
    rows = {u["item"]: u["reason"] for u in report["unmet"]}
    for item in missed:
        assert re.search(r"median absolute delay error [0-9.]+%", rows[item]), rows[item]


def left_out_cells() -> set:
    """Cells whose clock arc misses in the extracted view, by the list of unmet figures."""
    listed = listed_items()
    return {c for c in FLOPS if sanity_item("extracted", c, config.cell(c).clock_arc) in listed}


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
