"""The written Liberty of the two latches and the clock gate (bench specification, sections 2,
9 and 12: format lib), their checks, and the arcs that are left out.

Two kinds of libraries:

- hand-made cells (w_dlat, w_dlat_r, w_icg) beside the five flip-flops of
  tests/test_liberty_write.py: their logic is typed here from the cell kinds of bench
  specification, section 2 (a latch open while GATE is high, the same with a reset active
  low, a clock gate whose latch is transparent while CLK is low and whose output is CLK AND
  the held enable), the numbers are those of tests/cases/written_cell.json;
- the library the bench writes (report.lib.cell_models) from a synthetic run of
  sky130_fd_sc_hd__dlxtp_1, __dlrtp_2 and __dlclkp_1 (with the five flip-flops of
  tests/test_offgrid_miss.py for the eight-cell library): timing records made here, with
  values bilinear in input transition and load (so that the written tables give them back
  off the grid) and made-up pin charges, in the keys of the timing records; no ngspice.
  None of these numbers comes from a shipped Liberty.

The written logic of the bench's three cells is read back with the parser and compared with
the kit's tt Liberty: the latch groups, the output functions, the clock gate's statetable,
state_function and clock_gate_* pin attributes, the pins' directions and clock flags, and
each timing group's related pin, timing_type and timing_sense (not its tables).
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from omen_strike import commands, config
from omen_strike.errors import LibertyError, OmenError
from omen_strike.liberty.check import check_logic, check_opensta, opensta_delays
from omen_strike.liberty.interp import lookup
from omen_strike.liberty.parse import read_library
from omen_strike.liberty.write import (ClockGate, WrittenArc, WrittenCell, clock_gate_text, polarity,
                                       raw_cell, readback_mismatches, render, write_library)
from omen_strike.measure import Setting
from omen_strike.report.lib import WHY_OFFGRID, WHY_PINS, cell_arcs, clock_gate_logic, yosys_notes
from omen_strike.results import StrikeResult, StrikeSpec
from omen_strike.sanity import grid_points, kit_liberty

from test_liberty_write import (CLEAR_TABLES, _in_cell, _tables, assert_plant_caught,
                                assert_reads_back_clean, five_cells, five_library)
from test_offgrid_miss import JUST, RUN, VDD, Synth, bilinear, planted_direct, sanity_points, synth

DLXTP, DLRTP, DLCLKP = NEW3 = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2",
                               "sky130_fd_sc_hd__dlclkp_1")
FOUR = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLEAR = ("cell_fall", "fall_transition")

# The arcs of each cell as the contract of the timing records names them, with the Liberty
# timing_type and timing_sense the kit's tt Liberty gives them, and the tables each carries.
ARCS = {
    DLXTP: [("GATE->Q", "rising_edge", "non_unate", FOUR), ("D->Q", "combinational", "positive_unate", FOUR)],
    DLRTP: [("GATE->Q", "rising_edge", "non_unate", FOUR), ("D->Q", "combinational", "positive_unate", FOUR),
            ("RESET_B->Q", "clear", "positive_unate", CLEAR)],
    DLCLKP: [("CLK->GCLK", "combinational", "positive_unate", FOUR)],
}
# Storage nodes of the cells (found by omen_strike/kit/nodes.py in the kit netlist); here only
# labels of the synthetic strikes.
NODES = {DLXTP: ("a_560_47#", "a_713_21#"), DLRTP: ("a_560_47#", "a_711_307#"),
         DLCLKP: ("a_476_413#", "a_642_307#")}
# Where each input pin's capacitance comes from: (arc of the records, charge keys).
PIN_SOURCES = {
    DLXTP: {"GATE": ("GATE->Q", ("GATE_active",)), "D": ("D->Q", ("D_rise", "D_fall"))},
    DLRTP: {"GATE": ("GATE->Q", ("GATE_active",)), "D": ("D->Q", ("D_rise", "D_fall")),
            "RESET_B": ("RESET_B->Q", ("RESET_B_rise", "RESET_B_fall"))},
    DLCLKP: {"CLK": ("CLK->GCLK", ("CLK_active",)), "GATE": ("CLK->GCLK", ("GATE_rise", "GATE_fall"))},
}
DECOY_D_FC = 9.0      # D's charge in the GATE->Q records: not the one its capacitance is taken from


# =========================================================================== synthetic run

def charges(cell: str, arc: str, tr: float, ld: float) -> dict:
    """Made-up charges (fC) a record of `arc` holds, in the keys of the timing records."""
    k = NEW3.index(cell) + 1
    shift = 0.1 * tr + 0.5 * ld
    if arc == "GATE->Q":
        # D toggles between the gate pulses of these runs too; its charge here is not taken
        return {"GATE_active": -(3.1 + 0.1 * k + shift), "D_rise": DECOY_D_FC, "D_fall": -DECOY_D_FC}
    if arc == "CLK->GCLK":
        return {"CLK_active": -(4.3 + shift), "GATE_rise": 1.9 + shift, "GATE_fall": -(1.7 + shift)}
    pin = arc.split("->")[0]
    extra = 0.4 if pin == "D" else 0.0
    return {f"{pin}_rise": 2.2 + extra + 0.1 * k + shift, f"{pin}_fall": -(2.5 + extra + 0.1 * k + shift)}


def expected_pins(cell: str) -> dict:
    """C = mean |Q| / vdd over the keys of PIN_SOURCES, at the least grid point."""
    tr, ld = min(grid_points())
    return {pin: sum(abs(charges(cell, arc, tr, ld)[k]) for k in keys) / len(keys) / VDD * 1e-3
            for pin, (arc, keys) in PIN_SOURCES[cell].items()}


def record(cell, arc, tr, ld, purpose):
    ai = [a[0] for a in ARCS[cell]].index(arc)
    names = [a for a in ARCS[cell] if a[0] == arc][0][3]
    req = {"cell": cell, "corner": "nominal", "view": "extracted", "option_set": "default",
           "input_transition_ns": tr, "load_pf": ld, "thresholds": {}, "purpose": purpose,
           "key": f"{cell}|{arc}|{purpose}|{tr}|{ld}", "arc": arc}
    return {"request": req,
            "values": {n: bilinear(5 + NEW3.index(cell), ai, FOUR.index(n))(tr, ld) for n in names},
            "pin_charge_fc": charges(cell, arc, tr, ld), "error": "", "run": RUN}


def strikes(cell: str) -> list:
    """2 nodes x 2 states x 2 phases; (second node, state 1, transparent) has no upset up
    to the search limit."""
    out = []
    for i, node in enumerate(NODES[cell]):
        for state in (0, 1):
            for j, phase in enumerate(("opaque", "transparent")):
                spec = StrikeSpec(cell=cell, corner="nominal", option_set="default", view="extracted",
                                  node=node, latch="latch", state=state, phase=phase)
                if (i, state, phase) == (1, 1, "transparent"):
                    out.append(StrikeResult(spec, "no_upset_to_limit", None, None, 11, RUN))
                    continue
                q = 4.0 + 1.5 * i + 0.5 * state + 2.0 * j + NEW3.index(cell)
                out.append(StrikeResult(spec, "upset", q, (q - 0.01, q), 12, RUN))
    return out


def synth3(cells=NEW3) -> Synth:
    s = Synth()
    for cell in cells:
        s.strikes += strikes(cell)
        for arc, tt, _sense, _names in ARCS[cell]:
            s.sanity += sanity_points(cell, arc, tt)
            for tr, ld in grid_points():
                s.timing.append(record(cell, arc, tr, ld, "grid"))
            for tr, ld in config.written_liberty()["offgrid"]:
                s.timing.append(record(cell, arc, tr, ld, "offgrid"))
    return s


def synth8() -> Synth:
    a, b = synth(), synth3()
    return Synth(a.strikes + b.strikes, a.sanity + b.sanity, a.timing + b.timing)


@pytest.fixture(scope="module")
def three(tmp_path_factory):
    s = synth3()
    out = tmp_path_factory.mktemp("three") / "three.lib"
    models = s.models(out)
    return s, {m.cell: m for m in models}, out


@pytest.fixture(scope="module")
def eight(tmp_path_factory):
    out = tmp_path_factory.mktemp("eight") / "eight.lib"
    models = synth8().models(out)
    assert all(m.written for m in models) and len(models) == 8
    return out


@pytest.fixture(scope="module")
def kit_lib():
    _path, lib = kit_liberty(Setting(DLXTP, "nominal"))
    return lib


def test_configured_arcs_are_those_of_the_contract():
    for cell, arcs in ARCS.items():
        assert cell_arcs(config.cell(cell)) == [(a[0], a[1]) for a in arcs]


def test_three_cells_are_written_with_every_arc(three):
    s, models, out = three
    assert sorted(models) == sorted(NEW3)
    for cell, m in models.items():
        assert m.written and m.path == out, m.left_out
        assert [(a.arc, a.written, a.offgrid.ok) for a in m.arcs] == [(a[0], True, True) for a in ARCS[cell]]
        assert [len(a.offgrid.points) for a in m.arcs] == [3 * len(a[3]) for a in ARCS[cell]]
    lib = read_library(out)
    assert lib.cell_names() == sorted(NEW3)
    comment = lib.attribute("comment").value
    assert "absent" not in comment and "left out" not in comment and "no timing group" not in comment


@pytest.mark.parametrize("cell", NEW3)
def test_each_arc_has_its_type_sense_and_tables(three, cell):
    s, _models, out = three
    c = read_library(out).cell(cell)
    out_pin = config.cell(cell).output
    got = [(f"{t.related_pin}->{out_pin}", t.timing_type, t.timing_sense, tuple(n for n in FOUR if n in t.tables))
           for t in c.pin(out_pin).timings]
    assert got == ARCS[cell]
    # the tables hold the records' own numbers on the grid
    for t, (arc, _tt, _sense, names) in zip(c.pin(out_pin).timings, ARCS[cell]):
        for name in names:
            tab = t.tables[name]
            for tr, ld in grid_points()[::5]:
                i, j = list(tab.index_1).index(tr), list(tab.index_2).index(ld)
                assert tab.values[i][j] == s.rec(cell, arc, "grid", tr, ld)["values"][name], (arc, name)


# -- the logic against the kit's tt Liberty ------------------------------------------------

def _pins(c):
    return {n: (p.direction, p.clock, p.function) for n, p in c.pins.items()}


def _timings(c, pin):
    return sorted((t.related_pin, t.timing_type, t.timing_sense) for t in c.pin(pin).timings)


@pytest.mark.parametrize("cell", [DLXTP, DLRTP])
def test_latch_group_and_arcs_are_the_kits(three, kit_lib, cell):
    _s, _models, out = three
    w, k = read_library(out).cell(cell), kit_lib.cell(cell)
    assert w.ff is None and k.ff is None
    assert (w.latch.names, w.latch.attributes) == (k.latch.names, k.latch.attributes)
    assert w.latch.attributes == ({"enable": "GATE", "data_in": "D", "clear": "!RESET_B"} if cell == DLRTP
                                  else {"enable": "GATE", "data_in": "D"})
    assert _pins(w) == _pins(k)
    assert w.pin("Q").function == "IQ"
    assert _timings(w, "Q") == _timings(k, "Q")
    assert clock_gate_text(raw_cell(read_library(out), cell)) == clock_gate_text(raw_cell(kit_lib, cell))


def test_clock_gate_logic_and_arc_are_the_kits(three, kit_lib):
    _s, _models, out = three
    r = read_library(out)
    w, k = r.cell(DLCLKP), kit_lib.cell(DLCLKP)
    assert (w.ff, w.latch, k.ff, k.latch) == (None,) * 4
    assert w.attributes["clock_gating_integrated_cell"] == k.attributes["clock_gating_integrated_cell"] \
        == "latch_posedge"
    got, want = clock_gate_text(raw_cell(r, DLCLKP)), clock_gate_text(raw_cell(kit_lib, DLCLKP))
    assert got == want
    assert got["statetables"] == [(("CLK GATE", "M0"), "L L : - : L,L H : - : H,H - : - : N")]
    assert got["pins"]["GCLK"]["state_function"] == "(CLK*M0)"
    assert _pins(w) == _pins(k)
    assert _pins(w)["M0"] == ("internal", False, "")
    assert _timings(w, "GCLK") == _timings(k, "GCLK") == [("CLK", "combinational", "positive_unate")]


def test_clock_gate_logic_needs_a_known_kind():
    cs = replace(config.cell(DLCLKP), clock_gating_integrated_cell="latch_posedge_precontrol")
    with pytest.raises(OmenError, match=r"no logic for clock_gating_integrated_cell "
                                        r"'latch_posedge_precontrol' \(known: latch_posedge\)"):
        clock_gate_logic(cs)


# -- Qcrit and pin capacitance --------------------------------------------------------------

@pytest.mark.parametrize("cell", NEW3)
def test_qcrit_per_node_state_and_phase(three, cell):
    s, _models, out = three
    c = read_library(out).cell(cell)
    parts = dict(p.strip().split("=") for p in c.attributes["omen_qcrit_node"].split(";"))
    want = {}
    for r in s.strikes:
        if r.spec.cell == cell:
            sp = r.spec
            want[f"latch:{sp.node.replace('#', '')}:{sp.state}:{sp.phase}"] = \
                "none" if r.status == "no_upset_to_limit" else repr(r.qcrit_fc)
    assert parts == want and len(parts) == 8
    assert parts[f"latch:{NODES[cell][1].replace('#', '')}:1:transparent"] == "none"
    upsets = [r.qcrit_fc for r in s.strikes if r.spec.cell == cell and r.status == "upset"]
    assert float(c.attributes["omen_qcrit_min_fc"]) == min(upsets)
    assert c.attributes["omen_qcrit_corner"] == "nominal"


@pytest.mark.parametrize("cell", NEW3)
def test_pin_capacitances_are_the_runs_charges_over_vdd(three, cell):
    _s, _models, out = three
    c = read_library(out).cell(cell)
    got = {n: p.capacitance for n, p in c.pins.items() if p.direction == "input"}
    want = expected_pins(cell)
    assert set(got) == set(want)
    for p in want:
        assert got[p] == pytest.approx(want[p], rel=1e-12), p
    if cell != DLCLKP:
        assert got["D"] != pytest.approx(DECOY_D_FC / VDD * 1e-3)
    assert [n for n, p in c.pins.items() if p.clock] == [config.cell(cell).clock_pin]


@pytest.mark.parametrize("cell,arc,key", [
    (DLXTP, "D->Q", "D_"), (DLXTP, "GATE->Q", "GATE_active"), (DLRTP, "RESET_B->Q", "RESET_B_"),
    (DLCLKP, "CLK->GCLK", "GATE_"), (DLCLKP, "CLK->GCLK", "CLK_active")])
def test_a_missing_pin_charge_leaves_the_cell_out(tmp_path, cell, arc, key):
    s = synth3((cell,))
    for r in s.timing:
        if r["request"]["arc"] == arc:
            for k in [k for k in r["pin_charge_fc"] if k.startswith(key)]:
                del r["pin_charge_fc"][k]
    (m,) = s.models(tmp_path / "w.lib")
    assert not m.written and m.arcs[0].why == WHY_PINS, m.left_out
    assert "no charge of" in m.left_out and key.rstrip("_") in m.left_out
    assert not (tmp_path / "w.lib").exists()


def test_latch_d_charge_is_not_taken_from_the_gate_runs(tmp_path):
    """D of a latch has an arc of its own (D->Q): without D's charges there, the D charges
    of the GATE->Q records are not used in their place."""
    s = synth3((DLXTP,))
    for r in s.timing:
        if r["request"]["arc"] == "D->Q":
            r["pin_charge_fc"] = {k: v for k, v in r["pin_charge_fc"].items() if not k.startswith("D_")}
    (m,) = s.models(tmp_path / "w.lib")
    assert not m.written and m.arcs[0].why == WHY_PINS
    assert m.left_out.startswith("pin capacitance: pin D (from the runs of D->Q)")


# -- an arc just past / just inside its off-grid limit ----------------------------------------

OFFGRID_CASES = [  # (cell, arc, table, off-grid point index, whether the cell stays without the arc)
    (DLXTP, "D->Q", "cell_fall", 1, True),
    (DLRTP, "RESET_B->Q", "fall_transition", 2, True),
    (DLRTP, "GATE->Q", "rise_transition", 0, False),
    (DLCLKP, "CLK->GCLK", "cell_rise", 2, False),
]


def plant(s: Synth, cell, arc, name, k, side, factor) -> str:
    tr, ld = config.written_liberty()["offgrid"][k]
    r = s.rec(cell, arc, "offgrid", tr, ld)
    r["values"][name] = planted_direct(r["values"][name], "relative", side, factor)
    return f"{name} at {tr} ns, {ld} pF"


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("cell,arc,name,k,stays", OFFGRID_CASES, ids=[f"{c[0][-8:]}-{c[1]}" for c in OFFGRID_CASES])
def test_an_arc_just_past_its_limit_is_left_out(tmp_path, capsys, cell, arc, name, k, stays, side):
    s = synth3()
    label = plant(s, cell, arc, name, k, side, 1 + JUST)
    out = tmp_path / "w.lib"
    models = {m.cell: m for m in s.models(out)}
    m = models[cell]
    am = m.arc(arc)
    assert (am.written, am.why, am.offgrid.ok, am.offgrid.worst.label) == (False, WHY_OFFGRID, False, label)
    assert [p.label for p in am.offgrid.points if not p.ok] == [label]
    assert f"worst {label}" in am.left_out
    assert all(mm.written for c, mm in models.items() if c != cell)
    lib = read_library(out)
    comment = lib.attribute("comment").value
    related, out_pin = arc.split("->")
    if stays:
        assert m.written
        c = lib.cell(cell)
        assert related not in [t.related_pin for t in c.pin(out_pin).timings]
        assert related in c.pins, "the pin stays, with its capacitance"
        assert f"arc {arc} of {cell} is absent: its tables miss direct runs off the grid" in comment
    else:
        assert not m.written and cell not in lib.cell_names()
        assert f"cell {cell} is left out, its clock arc {arc}: its tables miss direct runs off the grid" \
            in comment
    assert check_opensta(out).ok
    rows = commands.unmet_rows(s.sanity, models.values())
    (row,) = [r for r in rows if r["item"] == f"written Liberty, {cell} nominal, {arc}"]
    assert label in row["reason"]
    assert commands.write_lib({"corner": "nominal", "run_id": RUN}, s.strikes, s.sanity, s.timing,
                              tmp_path, tmp_path / "r.lib") == 1
    assert label in capsys.readouterr().out


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("cell,arc,name,k,stays", OFFGRID_CASES, ids=[f"{c[0][-8:]}-{c[1]}" for c in OFFGRID_CASES])
def test_an_arc_just_inside_its_limit_is_written(tmp_path, cell, arc, name, k, stays, side):
    s = synth3()
    plant(s, cell, arc, name, k, side, 1 - JUST)
    models = {m.cell: m for m in s.models(tmp_path / "w.lib")}
    assert models[cell].written and models[cell].arc(arc).written and models[cell].arc(arc).offgrid.ok
    related, out_pin = arc.split("->")
    assert related in [t.related_pin for t in read_library(tmp_path / "w.lib").cell(cell).pin(out_pin).timings]


def test_a_data_arc_whose_deck_sanity_misses_is_left_out(tmp_path):
    s = synth3((DLRTP,))
    s.sanity = [p if p.arc != "D->Q" else replace(p, error=0.1 * (1 + JUST)) for p in s.sanity]
    (m,) = s.models(tmp_path / "w.lib")
    assert m.written and not m.arc("D->Q").written and m.arc("RESET_B->Q").written
    assert m.arc("D->Q").left_out.startswith("deck sanity of D->Q misses in the extracted view")
    assert [t.related_pin for t in read_library(tmp_path / "w.lib").cell(DLRTP).pin("Q").timings] == \
        ["GATE", "RESET_B"]
    s.sanity = [p if p.arc != "D->Q" else replace(p, error=0.1 * (1 - JUST)) for p in s.sanity]
    (m,) = s.models(tmp_path / "w2.lib")
    assert m.arc("D->Q").written


# -- OpenSTA ----------------------------------------------------------------------------------

def test_opensta_reads_the_eight_cells_the_bench_writes(eight):
    out = check_opensta(eight)
    assert out.ok, out.lines
    assert out.lines == ["omen-strike: read_liberty done"]
    assert sorted(read_library(eight).cell_names()) == sorted(
        ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
         "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", *NEW3])


POINTS = [(0.01, 0.001), (0.3, 0.02), (1.5, 0.1)]


@pytest.mark.parametrize("cell,related", [(DLXTP, "GATE"), (DLXTP, "D"), (DLRTP, "RESET_B"),
                                          (DLCLKP, "CLK")])
def test_opensta_times_each_new_arc_from_its_own_tables(three, cell, related):
    _s, _models, out = three
    out_pin = config.cell(cell).output
    got = opensta_delays(out, cell, POINTS, related_pin=related, output_pin=out_pin)
    (t,) = [t for t in read_library(out).cell(cell).pin(out_pin).timings if t.related_pin == related]
    for (tr, ld), d in zip(POINTS, got):
        assert set(d) == set(t.tables)
        for name in t.tables:
            assert d[name] == pytest.approx(lookup(t.tables[name], tr, ld), rel=2e-6, abs=1e-9), (name, tr, ld)


# =========================================================================== hand-made cells

GATE_KIT_TABLE = "L L : - : L,L H : - : H,H - : - : N"


def three_cells() -> dict:
    t4 = _tables()
    gate = WrittenArc("GATE", "Q", "rising_edge", "non_unate", t4)
    data = WrittenArc("D", "Q", "combinational", "positive_unate", t4)
    clear = WrittenArc("RESET_B", "Q", "clear", "positive_unate", _tables(CLEAR_TABLES))
    return {
        "latch": WrittenCell("w_dlat", 15.0, {"GATE": 0.0018, "D": 0.0017}, "GATE", "D", "Q",
                             (gate, data), latch=("GATE", "D"),
                             qcrit={"latch:n1:0:opaque": 6.5, "latch:n1:1:transparent": None}),
        "latch_r": WrittenCell("w_dlat_r", 17.5, {"GATE": 0.0018, "D": 0.0017, "RESET_B": 0.0024}, "GATE",
                               "D", "Q", (gate, data, clear), latch=("GATE", "D"), clear="!RESET_B"),
        "gate": WrittenCell("w_icg", 18.75, {"CLK": 0.0041, "GATE": 0.0018}, "CLK", "GATE", "GCLK",
                            (WrittenArc("CLK", "GCLK", "combinational", "positive_unate", t4),),
                            output_function="",
                            clock_gate=ClockGate("latch_posedge", "GATE", "M0", GATE_KIT_TABLE, "(CLK*M0)")),
    }


def eight_library(**changes):
    cells = {**five_cells(), **three_cells()}
    cells.update(changes)
    return replace(five_library(), name="omen_strike_eight", cells=tuple(cells.values()),
                   comment="hand-made eight cells")


def test_hand_made_eight_cells_read_back_and_pass_the_checks(tmp_path):
    lib = eight_library()
    path = write_library(lib, tmp_path / "eight.lib")
    assert readback_mismatches(lib, read_library(path)) == []
    r = read_library(path)
    assert r.cell("w_dlat_r").latch.attributes == {"enable": "GATE", "data_in": "D", "clear": "!RESET_B"}
    assert r.cell("w_dlat").attributes["omen_qcrit_node"] == "latch:n1:0:opaque=6.5; latch:n1:1:transparent=none"
    assert float(r.cell("w_dlat").attributes["omen_qcrit_min_fc"]) == 6.5
    assert check_logic(path).lines == []
    out = check_opensta(path)
    assert out.ok and out.lines == ["omen-strike: read_liberty done"], out.lines


def test_a_latch_enabled_while_low_is_written_with_falling_edge(tmp_path):
    c = three_cells()["latch"]
    low = replace(c, name="w_dlat_n", pins={"GATE_N": 0.0018, "D": 0.0017}, clock_pin="GATE_N",
                  latch=("!GATE_N", "D"),
                  arcs=(replace(c.arcs[0], related_pin="GATE_N", timing_type="falling_edge"), c.arcs[1]))
    path = write_library(eight_library(latch=low), tmp_path / "n.lib")
    assert check_logic(path).ok
    with pytest.raises(LibertyError, match=r"arc GATE_N->Q: timing_type rising_edge but the latch is "
                                           r"enabled by '!GATE_N'"):
        render(eight_library(latch=replace(low, arcs=(replace(low.arcs[0], timing_type="rising_edge"),))))


def _arcs(kind, i, **changes):
    c = three_cells()[kind]
    arcs = list(c.arcs)
    arcs[i] = replace(arcs[i], **changes)
    return replace(c, arcs=tuple(arcs))


@pytest.mark.parametrize("kind, cell, what", [
    ("latch", _arcs("latch", 1, timing_sense="negative_unate"),
     r"cell w_dlat arc D->Q: timing_sense negative_unate but the latch's data_in 'D' makes it positive_unate"),
    ("latch", replace(_arcs("latch", 1, timing_sense="negative_unate"), latch=("GATE", "!D")), None),
    ("latch", _arcs("latch", 0, timing_type="falling_edge"),
     r"cell w_dlat arc GATE->Q: timing_type falling_edge but the latch is enabled by 'GATE'"),
    ("latch", _arcs("latch", 0, timing_sense="positive_unate"),
     r"cell w_dlat arc GATE->Q: a rising_edge arc is non_unate, not positive_unate"),
    ("latch", _arcs("latch", 1, timing_type="rising_edge", timing_sense="non_unate"),
     r"cell w_dlat arc D->Q: a rising_edge arc is related to the clock pin GATE"),
    ("latch", _arcs("latch", 0, timing_type="combinational"),
     r"cell w_dlat arc GATE->Q: the clock pin's arc of a latch is its opening edge, not combinational"),
    ("latch_r", _arcs("latch_r", 2, timing_sense="negative_unate"),
     r"cell w_dlat_r arc RESET_B->Q: timing_sense negative_unate but clear '!RESET_B' makes it positive_unate"),
    ("latch_r", replace(three_cells()["latch_r"], clear=""),
     r"cell w_dlat_r arc RESET_B->Q: a clear arc in a cell without a clear function"),
    ("gate", _arcs("gate", 0, timing_sense="negative_unate"),
     r"cell w_icg arc CLK->GCLK: timing_sense negative_unate but the output's state_function '\(CLK\*M0\)' "
     r"makes it positive_unate"),
    ("gate", _arcs("gate", 0, timing_type="rising_edge", timing_sense="non_unate"),
     r"cell w_icg arc CLK->GCLK: a clock gate's clock arc is combinational, not rising_edge"),
    ("gate", _arcs("gate", 0, related_pin="GATE"),
     r"cell w_icg arc GATE->GCLK: a clock gate's combinational arc is related to its clock pin CLK"),
    ("gate", _arcs("gate", 0, timing_type="clear", tables=_tables(CLEAR_TABLES)),
     r"cell w_icg arc CLK->GCLK: a clear arc in a clock gate"),
    ("gate", replace(three_cells()["gate"], clock_gate=replace(three_cells()["gate"].clock_gate,
                                                               kind="latch_posedge_obs")),
     r"cell w_icg: clock_gating_integrated_cell 'latch_posedge_obs' is none of latch_posedge, latch_negedge"),
    ("gate", replace(three_cells()["gate"], clock_gate=replace(three_cells()["gate"].clock_gate,
                                                               enable_pin="CLK")),
     r"cell w_icg: clock gate enable pin CLK is not an input pin other than the clock CLK"),
    ("gate", replace(three_cells()["gate"], clock_gate=replace(three_cells()["gate"].clock_gate,
                                                               state_function="(CLK*M1)")),
     r"cell w_icg: state_function '\(CLK\*M1\)' does not name M0 at one polarity"),
    ("gate", replace(three_cells()["gate"], clock_gate=replace(three_cells()["gate"].clock_gate,
                                                               table="L L : L,L H : - : H")),
     r"cell w_icg: statetable table 'L L : L,L H : - : H' is not rows of"),
    ("gate", replace(three_cells()["gate"], latch=("CLK", "GATE")),
     r"cell w_icg: give exactly one of ff and latch, or a clock_gate alone"),
    ("gate", replace(three_cells()["gate"], other_outputs=(("GCLK_N", "IQ_N"),)),
     r"cell w_icg: a clock gate has one output, GCLK"),
])
def test_wrong_sense_type_or_group_fails_at_render(kind, cell, what):
    if what is None:      # data_in "!D" makes D->Q negative_unate: that cell is written
        render(eight_library(**{kind: cell}))
        return
    with pytest.raises(LibertyError, match=what):
        render(eight_library(**{kind: cell}))


def test_a_combinational_arc_in_a_flip_flop_fails_at_render():
    c = five_cells()["plain"]
    bad = replace(c, arcs=c.arcs + (WrittenArc("D", "Q", "combinational", "positive_unate", _tables()),))
    with pytest.raises(LibertyError, match=r"cell w_dff arc D->Q: a combinational arc to the output of a flip-flop"):
        render(eight_library(plain=bad))


@pytest.mark.parametrize("fn, pin, sense", [
    ("D", "D", "positive_unate"), ("!D", "D", "negative_unate"), ("D'", "D", "negative_unate"),
    ("(CLK*M0)", "CLK", "positive_unate"), ("(CLK&!M0)", "M0", "negative_unate"),
    ("(D&DE) | (IQ&!DE)", "DE", None), ("!(A&B)", "A", None), ("DX", "D", None), ("(A*B)'", "A", None)])
def test_polarity_of_a_pin_in_a_function(fn, pin, sense):
    assert polarity(fn, pin) == sense


# -- planted faults in the text: read-back, the logic check, and what OpenSTA says ------------

def _block_swap(name, a, b):
    """Swap the first a and b inside cell `name`."""
    def f(text):
        i = text.index(f'    cell ("{name}") {{')
        j = text.find('\n    cell ("', i + 1)
        j = len(text) if j < 0 else j
        blk = text[i:j]
        assert a in blk and b in blk, (name, a, b)
        return text[:i] + blk.replace(a, "\0", 1).replace(b, a, 1).replace("\0", b, 1) + text[j:]
    return f


LATCH_AS_FF = ('latch ("IQ", "IQ_N") {\n            enable : "GATE";\n            data_in : "D";',
               'ff ("IQ", "IQ_N") {\n            clocked_on : "GATE";\n            next_state : "D";')

# plant -> (text change, what check_logic says (None: check_logic does not read it),
#           what OpenSTA 3.1 prints reading the file (None: nothing))
PLANTS = {
    "D->Q sense": (_in_cell("w_dlat", 'timing_sense : "positive_unate";', 'timing_sense : "negative_unate";'),
                   "arc D->Q: timing_sense 'negative_unate' but the data_in 'D' makes it positive_unate", None),
    "GATE->Q falling edge": (_in_cell("w_dlat", 'timing_type : "rising_edge";', 'timing_type : "falling_edge";'),
                             "arc GATE->Q: timing_type falling_edge but the latch's enable is 'GATE'", None),
    "D->Q made rising_edge": (_in_cell("w_dlat", 'timing_type : "combinational";', 'timing_type : "rising_edge";'),
                              "arc D->Q: a rising_edge arc whose related pin is not the latch's enable", None),
    "GATE->Q made combinational": (
        _in_cell("w_dlat", 'timing_type : "rising_edge";', 'timing_type : "combinational";'),
        "arc GATE->Q: related pin is not of one polarity in the data_in 'D'", None),
    "latch group written as ff": (_in_cell("w_dlat", *LATCH_AS_FF),
                                  "arc D->Q: a combinational arc to the output of a flip-flop", None),
    "enable polarity": (_in_cell("w_dlat", 'enable : "GATE";', 'enable : "!GATE";'),
                        "arc GATE->Q: timing_type rising_edge but the latch's enable is '!GATE'", None),
    "data_in negated": (_in_cell("w_dlat", 'data_in : "D";', 'data_in : "!D";'),
                        "arc D->Q: timing_sense 'positive_unate' but the data_in '!D' makes it negative_unate",
                        None),
    "latch clear dropped": (_in_cell("w_dlat_r", '            clear : "!RESET_B";\n', ""),
                            "arc RESET_B->Q: a clear arc in a cell without a clear function", None),
    "latch clear arc as preset": (_in_cell("w_dlat_r", 'timing_type : "clear";', 'timing_type : "preset";'),
                                  "arc RESET_B->Q: a preset arc in a cell without a preset function", None),
    "latch clear arc sense": (_in_cell("w_dlat_r", 'timing_sense : "positive_unate";\n                cell_fall',
                                       'timing_sense : "negative_unate";\n                cell_fall'),
                              "arc RESET_B->Q: timing_sense 'negative_unate' but the clear function", None),
    "enable names no pin": (_in_cell("w_dlat", 'enable : "GATE";', 'enable : "GATX";'),
                            "arc GATE->Q: a rising_edge arc whose related pin is not the latch's enable 'GATX'",
                            "enable references unknown port GATX"),
    "data_in names no pin": (_in_cell("w_dlat", 'data_in : "D";', 'data_in : "DX";'),
                             "arc D->Q: related pin is not of one polarity in the data_in 'DX'",
                             "data_in references unknown port DX"),
    "CLK->GCLK sense": (_in_cell("w_icg", 'timing_sense : "positive_unate";', 'timing_sense : "negative_unate";'),
                        "arc CLK->GCLK: timing_sense 'negative_unate' but the state_function '(CLK*M0)' makes "
                        "it positive_unate", None),
    "CLK->GCLK rising_edge": (_in_cell("w_icg", 'timing_type : "combinational";', 'timing_type : "rising_edge";'),
                              "arc CLK->GCLK: a rising_edge arc in a clock gate", None),
    "CLK->GCLK related GATE": (_in_cell("w_icg", 'related_pin : "CLK";', 'related_pin : "GATE";'),
                               "arc GATE->GCLK: a clock gate's combinational arc is related to its clock pin CLK",
                               None),
    "state_function negated": (_in_cell("w_icg", '"(CLK*M0)"', '"(!CLK*M0)"'),
                               "arc CLK->GCLK: timing_sense 'positive_unate' but the state_function", None),
    "statetable inputs swapped": (_in_cell("w_icg", '("CLK GATE", "M0")', '("GATE CLK", "M0")'),
                                  "statetable inputs ['GATE', 'CLK'] are not the clock and enable pins", None),
    "statetable input names no pin": (_in_cell("w_icg", '("CLK GATE", "M0")', '("CLK GATX", "M0")'),
                                      "statetable inputs ['CLK', 'GATX']", "statetable input port GATX not found"),
    "clock gate kind dropped": (_in_cell("w_icg", '        clock_gating_integrated_cell : "latch_posedge";\n', ""),
                                "cell w_icg: has no logic function", None),
    "clock gate kind garbled": (_in_cell("w_icg", '"latch_posedge"', '"latch_posedgx"'),
                                "clock_gating_integrated_cell 'latch_posedgx' is none of", None),
    "enable flag on CLK": (_block_swap("w_icg", 'clock_gate_clock_pin : "true";', 'clock_gate_enable_pin : "true";'),
                           "statetable inputs ['CLK', 'GATE'] are not the clock and enable pins ['GATE', 'CLK']",
                           None),
    "out flag dropped": (_in_cell("w_icg", '            clock_gate_out_pin : "true";\n', ""),
                         "0 pins with clock_gate_out_pin", None),
    "internal pin made input": (_in_cell("w_icg", 'direction : "internal";', 'direction : "input";'),
                                "statetable state 'M0' is no internal pin", None),
    "state_function names no pin": (_in_cell("w_icg", '"(CLK*M0)"', '"(CLK*M9)"'),
                                    "state_function '(CLK*M9)' names M9, no pin of the cell", None),
    # read back only: the logic check does not read the statetable's rows or the kind's edge
    "statetable row": (_in_cell("w_icg", "L H : - : H", "L H : - : L"), None, None),
    "statetable value unknown": (_in_cell("w_icg", "L H : - : H", "L X : - : H"), None,
                                 "table input value 'X' not recognized"),
    "clock gate kind negedge": (_in_cell("w_icg", '"latch_posedge"', '"latch_negedge"'), None, None),
    "internal_node renamed": (_in_cell("w_icg", 'internal_node : "M0";', 'internal_node : "M1";'), None, None),
}


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_in_a_new_cell_is_caught_by_read_back(tmp_path, plant):
    assert_plant_caught(tmp_path, eight_library(), plant, {k: v[0] for k, v in PLANTS.items()})


def test_the_eight_cell_text_reads_back_clean(tmp_path):
    assert_reads_back_clean(tmp_path, eight_library())


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_and_the_file_checks(tmp_path, plant):
    """check_logic names the semantic faults from the file alone, and check_opensta fails with
    it; OpenSTA by itself prints nothing for most of them (pinned here: if it starts to warn,
    the text of check.py is out of date)."""
    change, logic_says, sta_says = PLANTS[plant]
    p = tmp_path / "planted.lib"
    p.write_text(change(render(eight_library())))
    alone = check_opensta(p, attributes=False)
    if sta_says is None:
        assert alone.ok and alone.lines == ["omen-strike: read_liberty done"], alone.lines
    else:
        assert not alone.ok and any(ln.startswith("Warning") and sta_says in ln for ln in alone.lines), alone.lines
    logic = check_logic(p)
    if logic_says is None:
        assert logic.ok, logic.lines
        return
    assert not logic.ok and any(logic_says in ln for ln in logic.lines), logic.lines
    full = check_opensta(p)
    assert not full.ok and any(logic_says in ln for ln in full.lines), full.lines


def test_logic_check_on_a_missing_or_garbled_file_fails(tmp_path):
    out = check_logic(tmp_path / "none.lib")
    assert not out.ok and out.lines[0].startswith("logic check: ") and "cannot read" in out.lines[0]
    p = tmp_path / "garbled.lib"
    p.write_text(render(eight_library()).replace('cell ("w_icg") {', 'cell ("w_icg") {{', 1))
    out = check_logic(p)
    assert not out.ok and out.lines[0].startswith("logic check: ")


def test_logic_check_rejects_a_timing_type_the_writer_does_not_use(tmp_path):
    p = tmp_path / "setup.lib"
    p.write_text(_in_cell("w_dlat", 'timing_type : "combinational";', 'timing_type : "setup_falling";')(
        render(eight_library())))
    out = check_logic(p)
    assert not out.ok
    assert any("arc D->Q: timing_type 'setup_falling' is none the writer uses" in ln for ln in out.lines), out.lines


def test_a_statetable_outside_a_clock_gate_fails_the_logic_check(tmp_path):
    text = render(eight_library())
    st = '        statetable ("CLK GATE", "M0") {\n            table : "' + GATE_KIT_TABLE + '";\n        }\n'
    assert st in text
    p = tmp_path / "st.lib"
    p.write_text(_in_cell("w_dlat", '        pin ("GATE") {', st + '        pin ("GATE") {')(text))
    out = check_logic(p)
    assert not out.ok and any("cell w_dlat: a statetable in a cell that is no clock gate" in ln
                              for ln in out.lines), out.lines


def test_reports_say_what_yosys_does_with_the_clock_gate():
    (note,) = yosys_notes([DLCLKP])
    assert "dfflibmap does not use the clock gate" in note and "clockgate -liberty" in note
    assert "reads neither its statetable nor its state_function" in note
    assert yosys_notes([DLXTP, DLRTP]) == []
