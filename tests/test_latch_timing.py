"""Timing decks of the two latches and the clock gate (bench specification, sections 2 and
8.2): GATE->Q of dlxtp_1 and dlrtp_2 (the kit's rising_edge group: Q rises and falls when
GATE opens the latch), their D->Q (combinational through the open latch), RESET_B->Q of
dlrtp_2 (clear), and CLK->GCLK of dlclkp_1 (combinational, GATE held at 1).

Most checks read the decks the bench writes and run timing.measure_point on waveforms made
here with known crossings (a stand-in session); cell_arcs is run on the kit's tt Liberty
and on garbled copies of part of it (made in tmp_path; the kit is only read). One test runs
ngspice on one point of each arc (plain view) in three spawned processes.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks import deck as deckmod
from omen_strike.decks.deck import arc_edges, arc_names, sanity_deck
from omen_strike.engine.session import Waves, alters_between
from omen_strike.errors import LibertyError, OmenError, SimulationError
from omen_strike.kit import Kit
from omen_strike.liberty.parse import read_library
from omen_strike.measure import Setting
from omen_strike.sanity import (cell_arcs, grid_points, kit_liberty, sanity_grid, table_at,
                                timing_plan, unit_scales)
from omen_strike.timing import TimingRequest, full_ramp_s, measure_point

from e2e_checks import stored_point

DLX, DLR, ICG = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2",
                 "sky130_fd_sc_hd__dlclkp_1")
CELLS = (DLX, DLR, ICG)
VDD = 1.8
# thresholds whose rise and fall slew thresholds differ, so that each input edge's full ramp
# is its own (the kit's tt header has 20 and 80 % for both)
TH_ASYM = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
           "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
           "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 10.0,
           "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 90.0,
           "slew_derate_from_library": 1.0}


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


@pytest.fixture(scope="module")
def kitlib():
    return kit_liberty(Setting(DLX, "nominal"))


@pytest.fixture(scope="module")
def lib(kitlib):
    return kitlib[1]


@pytest.fixture(scope="module")
def th(lib):
    return lib.header.thresholds()


def ramps(tr_ns: float, th: dict, arc_cell: str, arc: str | None) -> dict:
    """The full ramp of each input edge the arc is timed from (as sanity.run_timing gives)."""
    cs = config.cell(arc_cell)
    return {e: full_ramp_s(tr_ns, th, e) for e in dict.fromkeys(arc_edges(cs, arc).values())}


def deck(kit, cell, arc, tr_ns, load_pf, where: Path, th, view="plain", netlist=None):
    cs = config.cell(cell)
    return sanity_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                       view, kit.model_lib, netlist or kit.cell_netlist,
                       ramps(tr_ns, th, cell, arc), load_pf, where, arc=arc)


def source_values(text: str, name: str) -> tuple[str, list[float]]:
    m = re.search(rf"^{name} \S+ 0 (PULSE|PWL)\(([^)]*)\)$", text, re.M)
    assert m, f"no PULSE or PWL source {name}"
    return m.group(1), [float(x) for x in m.group(2).split()]


def pwl_wave(text: str, name: str):
    _k, vals = source_values(text, name)
    ts, vs = vals[0::2], vals[1::2]
    return lambda t: np.interp(t, ts, vs)


def pulse_wave(text: str, name: str):
    _k, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(text, name)
    pts = [(0.0, v1)]
    for k in range(int(npulse)):
        b = td + k * per
        pts += [(b, v1), (b + tr, v2), (b + tr + pw, v2), (b + tr + pw + tf, v1)]
    ts, vs = zip(*(pts + [(1.0, v1)]))
    return lambda t: np.interp(t, ts, vs)


def pulse_crossings(text: str, name: str) -> tuple[list[float], list[float]]:
    """50 % crossings (v1 -> v2, v2 -> v1) of a PULSE source, read from its line."""
    _k, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(text, name)
    there = [td + tr / 2 + k * per for k in range(int(npulse))]
    back = [td + tr + pw + tf / 2 + k * per for k in range(int(npulse))]
    return there, back


def comb_corners(text: str) -> list[float]:
    out = []
    for m in re.finditer(r"^VCOMB(\d+) comb\d+ 0 PULSE\(([^)]*)\)$", text, re.M):
        v1, v2, td, tr, tf, pw, per, npulse = [float(x) for x in m.group(2).split()]
        out += [td + k * tr for k in range(3 * int(npulse) + 1)]
    return sorted(out)


def edge_steps(level_from, steps):
    """An output that makes linear edges of 20-80 % width `width` whose 50 % points are at
    the given times: steps [(t50, width), ...], each to the other level."""
    pts, level = [(0.0, level_from)], level_from
    for t50, width in steps:
        new = VDD - level
        full = width / 0.6
        pts += [(t50 - full / 2, level), (t50 + full / 2, new)]
        level = new
    ts, vs = zip(*(pts + [(1.0, level)]))
    return lambda t: np.interp(t, ts, vs)


class WaveSession:
    """Stands in for a DeckSession: run() returns the waveforms made for its deck."""

    def __init__(self, deck, waves: dict, currents: dict | None = None, dt=0.25e-12):
        self.deck = deck
        self.t = np.arange(0.0, deck.tran[1] + dt / 2, dt)
        self.waves = {k: f(self.t) for k, f in waves.items()}
        self.currents = {k: f(self.t) for k, f in (currents or {}).items()}

    def run(self, nets, senses=()):
        return Waves(time=self.t, v={n: self.waves[n] for n in nets},
                     i={s: self.currents.get(s, np.zeros_like(self.t)) for s in senses})


# -- which arcs -----------------------------------------------------------------------------

def test_arcs_of_the_latches_and_the_clock_gate(lib):
    got = {c: [(a.name, a.edges, a.input_edges, a.group.related_pin, a.group.timing_type,
                a.group.timing_sense) for a in cell_arcs(lib, config.cell(c))] for c in CELLS}
    gate_q = ("GATE->Q", ("rise", "fall"), ("rise", "rise"), "GATE", "rising_edge", "non_unate")
    d_q = ("D->Q", ("rise", "fall"), ("rise", "fall"), "D", "combinational", "positive_unate")
    assert got[DLX] == [gate_q, d_q]
    assert got[DLR] == [gate_q, d_q, ("RESET_B->Q", ("fall",), ("fall",), "RESET_B", "clear",
                                      "positive_unate")]
    assert got[ICG] == [("CLK->GCLK", ("rise", "fall"), ("rise", "fall"), "CLK", "combinational",
                         "positive_unate")]
    # the kit group of each arc is the one of the cell's sampled output (GCLK of the clock gate)
    icg = lib.cell(ICG)
    assert cell_arcs(lib, config.cell(ICG))[0].group in icg.pins["GCLK"].timings
    for c in CELLS:
        cs = config.cell(c)
        assert arc_names(cs) == [a.name for a in cell_arcs(lib, cs)]
        for a in cell_arcs(lib, cs):
            assert arc_edges(cs, a.name) == dict(zip(a.edges, a.input_edges))


def test_arc_edges_of_a_negative_unate_data_arc_and_an_unknown_arc():
    cs = config.cell(DLX)
    neg = dataclasses.replace(cs, data_arcs=(config.DataArc("D", "negative_unate"),))
    assert arc_edges(neg, "D->Q") == {"fall": "rise", "rise": "fall"}
    with pytest.raises(OmenError, match=r"has no arc RESET_B->Q \(its arcs: GATE->Q, D->Q\)"):
        arc_edges(cs, "RESET_B->Q")


def test_plan_of_the_three_cells(lib):
    st, sc = unit_scales(lib.header)
    per_arc = 2 * 9 + len(grid_points()) + len(config.written_liberty()["offgrid"])
    for c, arcs in ((DLX, ["GATE->Q", "D->Q"]), (DLR, ["GATE->Q", "D->Q", "RESET_B->Q"]),
                    (ICG, ["CLK->GCLK"])):
        plan = timing_plan(lib, c, "nominal", "default")
        assert len(plan) == per_arc * len(arcs)
        assert list(dict.fromkeys(p.arc for p in plan)) == arcs
        for a in cell_arcs(lib, config.cell(c)):
            for view in ("extracted", "plain"):
                san = [(p.input_transition_ns, p.load_pf) for p in plan if p.arc == a.name
                       and p.purpose == "sanity" and p.setting.view == view]
                table = a.group.tables["cell_" + a.edges[0]]
                assert san == [(x * st, y * sc) for x, y in sanity_grid(table)]


# -- a kit Liberty without the arc ----------------------------------------------------------

def _group_end(text: str, start: int) -> int:
    """The index just past the '}' that closes the first '{' at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise AssertionError("unbalanced braces")


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    i = text.index(f'cell ("{cell}")')
    return i, _group_end(text, i)


@pytest.fixture(scope="module")
def part_of_kit_lib(kitlib) -> str:
    """The kit Liberty's header and the groups of the three cells, as text."""
    text = Path(kitlib[0]).read_text()
    head = text[:text.index("    cell (")]
    return head + "".join(text[slice(*_cell_span(text, c))] + "\n" for c in CELLS) + "}\n"


def _timing_span(text: str, cell: str, pin: str, related: str, timing_type: str):
    a, b = _cell_span(text, cell)
    p = text.index(f'pin ("{pin}")', a)
    p_end = _group_end(text, p)
    assert p_end <= b
    i = p
    while True:
        i = text.find("timing () {", i, p_end)
        assert i >= 0, (cell, pin, related, timing_type)
        j = _group_end(text, i)
        body = text[i:j]
        if f'related_pin : "{related}";' in body and f'timing_type : "{timing_type}";' in body:
            return i, j
        i = j


def _edit_timing(text, cell, pin, related, timing_type, old, new):
    i, j = _timing_span(text, cell, pin, related, timing_type)
    body = text[i:j]
    assert body.count(old) == 1, (old, body[:300])
    return text[:i] + body.replace(old, new) + text[j:]


def _drop_table(text, cell, pin, related, timing_type, table):
    i, j = _timing_span(text, cell, pin, related, timing_type)
    body = text[i:j]
    k = body.index(f"{table} (")
    return text[:i] + body[:k] + body[_group_end(body, k):] + text[j:]


def test_the_part_of_the_kit_liberty_gives_the_kits_arcs(part_of_kit_lib, lib, tmp_path):
    p = tmp_path / "part.lib"
    p.write_text(part_of_kit_lib)
    part = read_library(p)
    for c in CELLS:
        mine = [(a.name, a.edges, a.input_edges, a.group.tables["cell_rise"].values)
                for a in cell_arcs(part, config.cell(c))]
        assert mine == [(a.name, a.edges, a.input_edges, a.group.tables["cell_rise"].values)
                        for a in cell_arcs(lib, config.cell(c))]


@pytest.mark.parametrize("cell,garble,match", [
    # the D->Q group is gone (its related pin renamed)
    (DLX, lambda t: _edit_timing(t, DLX, "Q", "D", "combinational", 'related_pin : "D";',
                                 'related_pin : "DX";'),
     f"{DLX}: arc D->Q: no combinational timing of pin Q related to D"),
    # GATE->Q is a falling_edge group
    (DLR, lambda t: _edit_timing(t, DLR, "Q", "GATE", "rising_edge", 'timing_type : "rising_edge";',
                                 'timing_type : "falling_edge";'),
     f"{DLR}: arc GATE->Q: no rising_edge timing of pin Q related to GATE"),
    # RESET_B->Q is no clear group
    (DLR, lambda t: _edit_timing(t, DLR, "Q", "RESET_B", "clear", 'timing_type : "clear";',
                                 'timing_type : "preset";'),
     f"{DLR}: arc RESET_B->Q: no clear timing of pin Q related to RESET_B"),
    # CLK->GCLK: the GCLK group is related to another pin
    (ICG, lambda t: _edit_timing(t, ICG, "GCLK", "CLK", "combinational", 'related_pin : "CLK";',
                                 'related_pin : "GATE";'),
     f"{ICG}: arc CLK->GCLK: no combinational timing of pin GCLK related to CLK"),
    # the cell has no pin GCLK
    (ICG, lambda t: t.replace('pin ("GCLK")', 'pin ("ECK")'),
     f"{ICG}: arc CLK->GCLK: the cell has no pin GCLK"),
    # D->Q of another timing_sense than the deck measures
    (DLX, lambda t: _edit_timing(t, DLX, "Q", "D", "combinational", '"positive_unate"',
                                 '"negative_unate"'),
     f"{DLX}: arc D->Q: the kit's timing group .* is negative_unate, and the deck measures a "
     "positive_unate arc"),
    (ICG, lambda t: _edit_timing(t, ICG, "GCLK", "CLK", "combinational", '"positive_unate"',
                                 '"non_unate"'),
     f"{ICG}: arc CLK->GCLK: the kit's timing group .* is non_unate"),
    # a measured edge without its table
    (DLX, lambda t: _drop_table(t, DLX, "Q", "GATE", "rising_edge", "cell_fall"),
     f"{DLX}: arc GATE->Q: the rising_edge timing of pin Q related to GATE has no cell_fall table"),
    (DLR, lambda t: _drop_table(t, DLR, "Q", "RESET_B", "clear", "fall_transition"),
     f"{DLR}: arc RESET_B->Q: the clear timing .* has no fall_transition table"),
])
def test_a_kit_liberty_without_the_arc_fails(part_of_kit_lib, tmp_path, cell, garble, match):
    text = garble(part_of_kit_lib)
    assert text != part_of_kit_lib
    p = tmp_path / "garbled.lib"
    p.write_text(text)
    bad = read_library(p)
    with pytest.raises(LibertyError, match=match):
        cell_arcs(bad, config.cell(cell))
    with pytest.raises(LibertyError, match=match):
        timing_plan(bad, cell, "nominal", "default")


# -- the decks --------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [DLX, DLR])
@pytest.mark.parametrize("tr_ns,load_pf", [(0.01, 0.0005), (1.5, 0.160227)])
def test_gate_deck_opens_the_latch_on_a_settled_d(kit, th, tmp_path, cell, tr_ns, load_pf):
    d = deck(kit, cell, "GATE->Q", tr_ns, load_pf, tmp_path / "g", th)
    ramp = full_ramp_s(tr_ns, th, "rise")
    kind, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(d.text, "VCLK")
    assert d.clock_net == "gate" and re.search(r"^VCLK gate 0 PULSE", d.text, re.M)
    assert (kind, v1, v2, npulse) == ("PULSE", 0.0, VDD, 3)     # GATE starts low: latch closed
    assert tr == pytest.approx(ramp) and tf == pytest.approx(ramp)
    opens, closes = pulse_crossings(d.text, "VCLK")
    # Q is timed from the second and third opening edges, both rising
    assert d.edges == pytest.approx({"rise": opens[1], "fall": opens[2]})
    assert opens[1] == pytest.approx(1.5 * per) and closes[0] == pytest.approx(per)
    assert d.input_edges == {"rise": "rise", "fall": "rise"} and d.ramps_s == pytest.approx({"rise": ramp})
    assert d.arc == "GATE->Q" and d.input_net == "gate" and d.output_net == "q"
    # D: 0 through the first pulse, 1 before the second opening, 0 before the third; it moves
    # (50 ps) in the middle of the opaque phase, at least 1.4 ns away from both gate ramps
    _k, vals = source_values(d.text, "VD")
    times, levels = vals[0::2], vals[1::2]
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]
    d_ramps = [(times[1], times[2]), (times[3], times[4])]
    for (a, b), close, open_ in zip(d_ramps, closes[:2], opens[1:]):
        assert b - a == pytest.approx(50e-12)
        assert (a + b) / 2 == pytest.approx((close + open_) / 2)       # middle of the phase
        assert a - (close + ramp / 2) >= 1.4e-9                        # after the closing ramp
        assert (open_ - ramp / 2) - b >= 1.4e-9                        # before the opening ramp
    d_at = pwl_wave(d.text, "VD")
    for te, level in ((d.edges["rise"], VDD), (d.edges["fall"], 0.0)):
        assert d_at(np.array([te - ramp / 2 - 1e-9, te + ramp / 2 + 1e-9])) == pytest.approx([level] * 2)
    # what is held: RESET_B of dlrtp_2 inactive; nothing else but D and GATE moves
    if cell == DLR:
        assert re.search(r"^VRESET_B reset_b 0 1\.8$", d.text, re.M)
    assert re.search(rf"^CLOAD q 0 {load_pf * 1e-12:.9g}$", d.text, re.M)
    assert d.altered[:3] == ("vclk", "vd", "cload")
    assert d.q_still_after is None and d.clock_quiet_after is None
    assert d.tran[1] == pytest.approx(3 * per)
    # pin charges: GATE's opening (active) and closing edges, D's two edges
    open_start = opens[1] - ramp / 2
    close_start = closes[1] - ramp / 2
    want = {"GATE_active": ("vclk", open_start - 5e-12, open_start + ramp + 0.1e-9),
            "GATE_rise": ("vclk", open_start - 5e-12, open_start + ramp + 0.1e-9),
            "GATE_fall": ("vclk", close_start - 5e-12, close_start + ramp + 0.1e-9),
            "D_rise": ("vd", d_ramps[0][0] - 5e-12, d_ramps[0][0] + 0.3e-9),
            "D_fall": ("vd", d_ramps[1][0] - 5e-12, d_ramps[1][0] + 0.3e-9)}
    assert set(d.charge_windows) == set(want)
    for k, (src, a, b) in want.items():
        assert d.charge_windows[k] == (src, pytest.approx(a), pytest.approx(b)), k
    # the comb: no corner twice, and fine corners through each measured edge and its output
    corners = comb_corners(d.text)
    assert all(b > a + 0.5e-12 for a, b in zip(corners, corners[1:]))
    for te in d.edges.values():
        fine_end = te + min(ramp / 2, 50e-12) + 50e-12
        near = [x for x in corners if te - min(ramp / 2, 50e-12) - 5e-12 <= x <= fine_end + 1e-15]
        spacing = 2e-12 if ramp <= 100e-12 else 4e-12
        assert max(b - a for a, b in zip(near, near[1:])) == pytest.approx(spacing)
        assert near[-1] == pytest.approx(fine_end)
    # the comb through the charge windows of the data edges (4 ps apart over the ramp and
    # 30 ps past it, four corners up to the window's end) and of the closing edge (2 ps apart
    # for 0.3 ns)
    for key in ("D_rise", "D_fall"):
        _src, a, b = d.charge_windows[key]
        inside = [x for x in corners if a - 1e-15 <= x <= b + 1e-15]
        fine = [x for x in inside if x <= a + 0.09e-9]
        assert fine[-1] >= a + 0.08e-9 and len(inside) == len(fine) + 4, key
        assert max(y - x for x, y in zip(fine, fine[1:])) == pytest.approx(4e-12), key
        assert inside[-1] == pytest.approx(b), key
    _src, a, b = d.charge_windows["GATE_fall"]
    inside = [x for x in corners if a - 1e-15 <= x <= a + 0.3e-9 + 1e-15]
    assert len(inside) == 151 and max(y - x for x, y in zip(inside, inside[1:])) == pytest.approx(2e-12)


@pytest.mark.parametrize("cell", [DLX, DLR])
def test_d_deck_holds_the_latch_open(kit, tmp_path, cell):
    # each D edge with its own ramp (rise and fall thresholds of TH_ASYM differ)
    d = deck(kit, cell, "D->Q", 0.5, 0.03, tmp_path / "d", TH_ASYM)
    r_up, r_dn = full_ramp_s(0.5, TH_ASYM, "rise"), full_ramp_s(0.5, TH_ASYM, "fall")
    assert r_dn == pytest.approx(0.625e-9) and r_up == pytest.approx(0.5 / 0.6 * 1e-9)
    # GATE held at 1 over the whole transient: a PULSE between two equal levels
    kind, vals = source_values(d.text, "VCLK")
    assert kind == "PULSE" and vals[:2] == [VDD, VDD]
    assert d.clock_quiet_after == 0.0 and d.clock_quiet_level == 1
    # D rises over its rise ramp (50 % at T/2) and falls over its fall ramp (50 % at T)
    _k, vals = source_values(d.text, "VD")
    times, levels = vals[0::2], vals[1::2]
    assert levels == [0.0, 0.0, VDD, VDD, 0.0]
    per = d.edges["fall"]
    assert d.edges == pytest.approx({"rise": per / 2, "fall": per})
    assert per == pytest.approx(deckmod.sanity_period(max(r_up, r_dn), 4e-9, 0.03e-12))
    assert times[2] - times[1] == pytest.approx(r_up) and times[4] - times[3] == pytest.approx(r_dn)
    assert (times[1] + times[2]) / 2 == pytest.approx(per / 2)
    assert (times[3] + times[4]) / 2 == pytest.approx(per)
    assert d.input_edges == {"rise": "rise", "fall": "fall"}
    assert d.ramps_s == pytest.approx({"rise": r_up, "fall": r_dn})
    assert d.arc == "D->Q" and d.input_net == "d" and d.output_net == "q"
    assert d.tran[1] == pytest.approx(1.5 * per)
    if cell == DLR:
        assert re.search(r"^VRESET_B reset_b 0 1\.8$", d.text, re.M)
    # only D, the load and the comb change from point to point
    assert d.altered[:2] == ("vd", "cload") and "vclk" not in d.altered
    assert set(d.charge_windows) == {"D_rise", "D_fall"}
    assert d.charge_windows["D_rise"] == ("vd", pytest.approx(times[1] - 5e-12),
                                          pytest.approx(times[2] + 0.1e-9))
    assert d.charge_windows["D_fall"] == ("vd", pytest.approx(times[3] - 5e-12),
                                          pytest.approx(times[4] + 0.1e-9))
    assert d.q_still_after is None


def test_d_deck_of_a_negative_unate_arc_times_each_edge_from_the_other(kit, th, tmp_path):
    cs = dataclasses.replace(config.cell(DLX), data_arcs=(config.DataArc("D", "negative_unate"),))
    d = sanity_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"), "plain",
                    kit.model_lib, kit.cell_netlist, 0.2e-9, 0.002, tmp_path / "n", arc="D->Q")
    per = d.edges["rise"]
    assert list(d.edges) == ["fall", "rise"] and d.edges["fall"] == pytest.approx(per / 2)
    assert d.input_edges == {"fall": "rise", "rise": "fall"}


def test_reset_deck_of_the_latch_clears_a_closed_latch(kit, th, tmp_path):
    d = deck(kit, DLR, "RESET_B->Q", 0.5, 0.03, tmp_path / "r", th)
    ramp = full_ramp_s(0.5, th, "fall")
    # two GATE pulses of section 5.2 store D = 1, then GATE stays low (the latch closed)
    kind, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(d.text, "VCLK")
    assert (v1, v2, npulse, per, tr) == (0.0, VDD, 2, pytest.approx(4e-9), pytest.approx(50e-12))
    assert re.search(r"^VCLK gate 0 ", d.text, re.M)
    assert re.search(r"^VD d 0 1\.8$", d.text, re.M)
    assert d.clock_quiet_after == pytest.approx(2 * per + 25e-12) and d.clock_quiet_level == 0
    kind, vals = source_values(d.text, "VRESET_B")
    start = 2 * per + 25e-12 + 1e-9
    release = start + ramp + 3e-9 + 30e-9 * 0.03
    assert vals == pytest.approx([0, VDD, start, VDD, start + ramp, 0, release, 0, release + ramp, VDD])
    assert d.edges == pytest.approx({"fall": start + ramp / 2})
    assert d.input_edges == {"fall": "fall"} and d.ramps_s == pytest.approx({"fall": ramp})
    assert d.output_net == "q" and d.input_net == "reset_b"
    assert set(d.charge_windows) == {"RESET_B_fall", "RESET_B_rise"}
    assert d.q_still_after == pytest.approx(release - 5e-12)


@pytest.mark.parametrize("tr_ns,load_pf", [(0.01, 0.0005), (1.5, 0.152903)])
def test_clock_gate_deck(kit, tmp_path, tr_ns, load_pf):
    d = deck(kit, ICG, "CLK->GCLK", tr_ns, load_pf, tmp_path / "c", TH_ASYM)
    r_up, r_dn = full_ramp_s(tr_ns, TH_ASYM, "rise"), full_ramp_s(tr_ns, TH_ASYM, "fall")
    kind, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(d.text, "VCLK")
    assert (kind, v1, v2, npulse) == ("PULSE", 0.0, VDD, 2)         # CLK starts low
    assert tr == pytest.approx(r_up) and tf == pytest.approx(r_dn)  # each edge its own ramp
    assert per == pytest.approx(deckmod.sanity_period(max(r_up, r_dn), 4e-9, load_pf * 1e-12))
    ups, downs = pulse_crossings(d.text, "VCLK")
    assert ups == pytest.approx([per / 2, 1.5 * per]) and downs == pytest.approx([per, 2 * per])
    # GCLK rises from the second CLK rise and falls from the CLK fall after it
    assert d.edges == pytest.approx({"rise": ups[1], "fall": downs[1]})
    assert d.input_edges == {"rise": "rise", "fall": "fall"}
    assert d.ramps_s == pytest.approx({"rise": r_up, "fall": r_dn})
    assert d.arc == "CLK->GCLK" and d.input_net == "clk" and d.output_net == "gclk"
    assert re.search(rf"^CLOAD gclk 0 {load_pf * 1e-12:.9g}$", d.text, re.M)
    assert re.search(r"^XDUT clk gate vgnd vnb vpb vpwr gclk ", d.text, re.M)
    # GATE at 1 through the measured edges and the half period after them; then it falls and
    # rises over 50 ps, 1 ns apart, with CLK low
    _k, vals = source_values(d.text, "VGATE")
    t = downs[1] + per / 2 + r_dn / 2 + 1e-9
    assert vals == pytest.approx([0, VDD, t, VDD, t + 50e-12, 0, t + 1e-9, 0, t + 1.05e-9, VDD])
    assert d.q_still_after == pytest.approx(t - 5e-12) == d.clock_quiet_after
    assert d.clock_quiet_level == 0
    assert d.tran[1] == pytest.approx(t + 2e-9)
    w_up = ("vclk", pytest.approx(ups[1] - r_up / 2 - 5e-12), pytest.approx(ups[1] + r_up / 2 + 0.1e-9))
    assert d.charge_windows["CLK_active"] == w_up and d.charge_windows["CLK_rise"] == w_up
    assert d.charge_windows["CLK_fall"] == ("vclk", pytest.approx(downs[1] - r_dn / 2 - 5e-12),
                                            pytest.approx(downs[1] + r_dn / 2 + 0.1e-9))
    assert d.charge_windows["GATE_fall"] == ("vgate", pytest.approx(t - 5e-12), pytest.approx(t + 0.3e-9))
    assert d.charge_windows["GATE_rise"] == ("vgate", pytest.approx(t + 1e-9 - 5e-12),
                                             pytest.approx(t + 1.3e-9))
    assert list(d.charge_windows) == ["CLK_active", "CLK_rise", "CLK_fall", "GATE_fall", "GATE_rise"]
    assert d.altered[:3] == ("vclk", "vgate", "cload")
    corners = comb_corners(d.text)
    assert all(b > a + 0.5e-12 for a, b in zip(corners, corners[1:]))


def test_the_decks_of_one_family_differ_in_altered_values_only(kit, th, tmp_path):
    """A shared session brings in each point's deck by alters (engine/session.py): two points
    of each new arc, at both ends of the kit's table, differ only in the altered elements."""
    for cell in CELLS:
        for arc in arc_names(config.cell(cell)):
            tag = arc.replace("->", "_")
            a = deck(kit, cell, arc, 0.01, 0.0005, tmp_path / f"{cell[-8:]}-{tag}-a", th)
            b = deck(kit, cell, arc, 1.5, 0.285654, tmp_path / f"{cell[-8:]}-{tag}-b", th)
            alters = alters_between(a, b)
            assert sorted(x[0] for x in alters) == sorted(b.altered), (cell, arc)


def test_comb_segments_are_kept_apart():
    # the earlier segment runs into the next: cut short by whole PULSE periods
    segs = deckmod._apart([(1e-9, 4e-12, 100), (1.2e-9, 2e-12, 10)])
    first, step, n = segs[0]
    assert (n - 1) % 3 == 0 and first + (n - 1) * step <= 1.2e-9 - step + 1e-18
    assert first + (n + 2) * step > 1.2e-9 - step
    assert segs[1] == (1.2e-9, 2e-12, 10)
    # segments that already keep apart are left as they are
    apart = [(1e-9, 4e-12, 10), (2e-9, 2e-12, 10)]
    assert deckmod._apart(apart) == apart
    # one period (4 corners) is the least: a segment that cannot keep apart fails
    with pytest.raises(OmenError, match="runs into the next one"):
        deckmod._apart([(1e-9, 4e-12, 10), (1.01e-9, 2e-12, 10)])
    with pytest.raises(OmenError, match="does not come before the next one"):
        deckmod._apart([(2e-9, 4e-12, 10), (1e-9, 2e-12, 10)])


def test_a_missing_ramp_fails(kit, tmp_path):
    cs = config.cell(ICG)
    with pytest.raises(OmenError, match=r"arc CLK->GCLK: no ramp for the input fall"):
        sanity_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                    "plain", kit.model_lib, kit.cell_netlist, {"rise": 1e-10}, 0.002,
                    tmp_path / "x", arc="CLK->GCLK")
    with pytest.raises(OmenError, match=r"the input rise ramp 0.0 s is not a positive time"):
        sanity_deck(kit.name, config.cell(DLX), config.corner("nominal"),
                    config.option_set("default"), "plain", kit.model_lib, kit.cell_netlist,
                    0.0, 0.002, tmp_path / "y", arc="D->Q")


# -- measure_point on waveforms made here ------------------------------------------------------

def _session(dk, out_steps, out_from, over: dict | None = None):
    """The deck's own input waves (PULSE clock, PWL pins) and an output of given edges;
    `over`: net -> a wave that replaces the deck's own."""
    waves = {dk.clock_net: pulse_wave(dk.text, "VCLK")}
    for name in re.findall(r"^V(\S+) \S+ 0 PWL\(", dk.text, re.M):
        waves[name.lower()] = pwl_wave(dk.text, f"V{name}")
    waves[dk.output_net] = edge_steps(out_from, out_steps)
    waves.update(over or {})
    return WaveSession(dk, waves)


ARCS = [(DLX, "GATE->Q"), (DLX, "D->Q"), (DLR, "GATE->Q"), (DLR, "D->Q"), (DLR, "RESET_B->Q"),
        (ICG, "CLK->GCLK")]


@pytest.mark.parametrize("cell,arc", ARCS)
def test_measure_point_times_each_edge_from_its_input_edge(kit, tmp_path, cell, arc):
    d = deck(kit, cell, arc, 0.3, 0.01, tmp_path / "m", TH_ASYM)
    delays = {"rise": 0.21e-9, "fall": 0.17e-9}
    widths = {"rise": 40e-12, "fall": 30e-12}
    steps = [(d.edges[e] + delays[e], widths[e]) for e in d.edges]
    first = next(iter(d.edges))
    s = _session(d, steps, 0.0 if first == "rise" else VDD)
    req = TimingRequest(cell, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc=arc)
    res = measure_point(s, req, "r")
    assert set(res.values) == {f"cell_{e}" for e in d.edges} | {f"{e}_transition" for e in d.edges}
    for e in d.edges:
        assert res.values[f"cell_{e}"] == pytest.approx(delays[e] * 1e9, abs=1e-5)
        # a linear edge of 20-80 % width w: between the edge's own slew thresholds (10 and 90 %
        # for the fall in TH_ASYM) it takes w / 0.6 times their span
        span = (TH_ASYM[f"slew_upper_threshold_pct_{e}"] - TH_ASYM[f"slew_lower_threshold_pct_{e}"]) / 100
        assert res.values[f"{e}_transition"] == pytest.approx(widths[e] / 0.6 * span * 1e9, abs=1e-5)
    assert set(res.pin_charge_fc) == set(d.charge_windows)


@pytest.mark.parametrize("cell,arc", ARCS)
def test_an_output_edge_before_its_input_edge_fails(kit, tmp_path, cell, arc):
    d = deck(kit, cell, arc, 0.3, 0.01, tmp_path / "m", TH_ASYM)
    req = TimingRequest(cell, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc=arc)
    edges = list(d.edges.items())
    first = edges[0][0]
    # the first output edge 1 ns before its input edge's 50 % point (before the input's
    # ramp starts), or 0.4 ns before it (inside the ramp, more than half a ramp early)
    for early in (1e-9, 0.4e-9):
        steps = [(t - early if k == 0 else t + 0.2e-9, 30e-12) for k, (_e, t) in enumerate(edges)]
        s = _session(d, steps, 0.0 if first == "rise" else VDD)
        with pytest.raises(SimulationError, match=f"{first} .*comes before its input edge"):
            measure_point(s, req, "r")
    # just after the input's 50 % point it is measured
    steps = [(t + 1e-12, 30e-12) for _e, t in edges]
    res = measure_point(_session(d, steps, 0.0 if first == "rise" else VDD), req, "r")
    assert res.values[f"cell_{first}"] == pytest.approx(0.001, abs=1e-5)


def test_an_output_settling_before_a_slow_input_ramp_starts_is_measured(kit, tmp_path):
    """The output must be on the side it leaves where the input's ramp starts (its threshold
    crossing less that fraction of the ramp), not a whole ramp before the crossing: with the
    table's slowest input transition (1.5 ns) an output that crosses before the ramp starts is
    measured (its 50 % point 10 ps before the ramp starts), and one whose 50 % point is 10 ps
    after the ramp starts is refused (TH_ASYM's rise and fall input thresholds both 50 %)."""
    d = deck(kit, DLR, "RESET_B->Q", 1.5, 0.01, tmp_path / "m", TH_ASYM)
    req = TimingRequest(DLR, "nominal", "plain", "default", 1.5, 0.01, TH_ASYM, arc="RESET_B->Q")
    (edge, t_nom), = d.edges.items()
    assert edge == "fall"
    ramp = d.ramps_s["fall"]
    start = t_nom - ramp / 2
    assert ramp > 1.5e-9
    for t_mid, ok in ((start - 10e-12, True), (start + 10e-12, False)):
        # Q rises from 0 (50 % point at t_mid, 1 ns before the old check's instant, a whole
        # ramp before the crossing), then falls 0.2 ns after RESET_B's 50 % point
        steps = [(t_mid, 60e-12), (t_nom + 0.2e-9, 30e-12)]
        assert t_mid > t_nom - ramp + 0.5e-9
        s = _session(d, steps, 0.0)
        if ok:
            res = measure_point(s, req, "r")
            assert res.values["cell_fall"] == pytest.approx(0.2, abs=1e-5)
        else:
            with pytest.raises(SimulationError, match="fall comes before its input edge"):
                measure_point(s, req, "r")


@pytest.mark.parametrize("cell,arc", [(DLX, "D->Q"), (ICG, "CLK->GCLK"), (DLR, "GATE->Q")])
def test_a_swapped_input_direction_fails(kit, tmp_path, cell, arc):
    d = deck(kit, cell, arc, 0.3, 0.01, tmp_path / "m", TH_ASYM)
    req = TimingRequest(cell, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc=arc)
    steps = [(t + 0.2e-9, 30e-12) for t in d.edges.values()]
    assert measure_point(_session(d, steps, 0.0), req, "r").values["cell_rise"] == pytest.approx(0.2, abs=1e-5)
    # the deck names the other input edge for the output rise: the rise measured from a
    # falling input is refused (the input's fall is not at the rise's edge)
    swapped = dict(d.input_edges, rise=deckmod._other(d.input_edges["rise"]))
    bad = dataclasses.replace(d, input_edges=swapped,
                              ramps_s={e: full_ramp_s(0.3, TH_ASYM, e) for e in ("rise", "fall")})
    with pytest.raises(SimulationError, match="not at the deck's edge"):
        measure_point(_session(bad, steps, 0.0), req, "r")
    # or the input itself moves the other way at the measured edge
    inp = d.input_net
    src = pulse_wave(d.text, "VCLK") if inp == d.clock_net else pwl_wave(d.text, f"V{inp.upper()}")
    with pytest.raises(SimulationError, match="not at the deck's edge"):
        measure_point(_session(d, steps, 0.0, {inp: lambda t: VDD - src(t)}), req, "r")


def test_a_deck_that_names_no_input_edge_or_another_ramp_fails(kit, tmp_path):
    d = deck(kit, ICG, "CLK->GCLK", 0.3, 0.01, tmp_path / "m", TH_ASYM)
    steps = [(t + 0.2e-9, 30e-12) for t in d.edges.values()]
    req = TimingRequest(ICG, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc="CLK->GCLK")
    with pytest.raises(SimulationError, match="names no input edge for the GCLK fall"):
        measure_point(_session(dataclasses.replace(d, input_edges={"rise": "rise"}), steps, 0.0),
                      req, "r")
    # the fall ramp of the request (its own thresholds) is not the deck's
    sym = dict(TH_ASYM, slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0)
    with pytest.raises(SimulationError, match=r"the deck's clk fall ramp \(0\.375 ns\) is not the "
                                              r"request's 0\.5 ns"):
        measure_point(_session(d, steps, 0.0), dataclasses.replace(req, thresholds=sym), "r")


def test_gclk_moved_by_the_enable_toggles_or_a_gate_not_held_fails(kit, tmp_path):
    d = deck(kit, ICG, "CLK->GCLK", 0.3, 0.01, tmp_path / "m", TH_ASYM)
    req = TimingRequest(ICG, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc="CLK->GCLK")
    good = [(t + 0.2e-9, 30e-12) for t in d.edges.values()]
    t_tog = d.charge_windows["GATE_fall"][1]
    with pytest.raises(SimulationError, match="GCLK crosses 0.9 V after"):
        measure_point(_session(d, good + [(t_tog + 0.2e-9, 30e-12), (t_tog + 0.6e-9, 30e-12)], 0.0),
                      req, "r")
    dq = deck(kit, DLX, "D->Q", 0.3, 0.01, tmp_path / "dq", TH_ASYM)
    req = TimingRequest(DLX, "nominal", "plain", "default", 0.3, 0.01, TH_ASYM, arc="D->Q")
    good = [(t + 0.2e-9, 30e-12) for t in dq.edges.values()]
    measure_point(_session(dq, good, 0.0), req, "r")
    # GATE dips for 0.1 ns: the latch was not held open
    dip = lambda t: np.interp(t, [0, 1e-9, 1.01e-9, 1.1e-9, 1.11e-9, 1], [VDD, VDD, 0, 0, VDD, VDD])
    with pytest.raises(SimulationError, match="the clock gate does not stay at 1.8 V after 0 s"):
        measure_point(_session(dq, good, 0.0, {"gate": dip}), req, "r")


# -- the plain view, as the session fixture measured it -----------------------------------------

def test_one_point_of_each_arc_on_ngspice(latches, kit, lib, th, tmp_path):
    """One point per arc (plain view, the kit table's middle input transition and its least
    load; a deck-sanity point, so read from the session fixture's store, which measured it
    with ngspice, instead of measured again): every delay and transition is positive and shorter than
    the time the deck leaves before its next input edge; each output edge's delay is within
    a factor of two of the kit table's value at that point (the deck-sanity gate is the
    measure of agreement; this only shows that the right edge was timed); every pin charge
    has the sign of its edge (charge flows into the pin as it rises)."""
    st, sc = unit_scales(lib.header)
    got, expect = {}, {}
    for cell in CELLS:
        got[cell] = []
        for a in cell_arcs(lib, config.cell(cell)):
            tr, ld = sanity_grid(a.group.tables["cell_" + a.edges[0]])[3]
            tr, ld = tr * st, ld * sc
            d = deck(kit, cell, a.name, tr, ld, tmp_path / f"{cell[-8:]}-{a.name.replace('->', '_')}", th)
            got[cell].append({"arc": a.name, **stored_point(latches, cell, a.name, "plain", tr, ld)})
            expect[(cell, a.name)] = (d, {e: table_at(a.group.tables["cell_" + e], tr / st, ld / sc) * st
                                          for e in a.edges})
    for cell in CELLS:
        for r in got[cell]:
            d, table = expect[(cell, r["arc"])]
            print(cell, r["arc"], r["values"], "kit:", table, r["charges"])
            assert set(r["values"]) == {f"cell_{e}" for e in d.edges} | {f"{e}_transition" for e in d.edges}
            times = sorted(d.edges.values())
            for e, t_in in d.edges.items():
                later = [t for t in times if t > t_in] + [d.q_still_after or d.tran[1]]
                hold_ns = (min(later) - t_in) * 1e9
                assert 0 < r["values"][f"cell_{e}"] < hold_ns, (cell, r["arc"], e)
                assert 0 < r["values"][f"{e}_transition"] < hold_ns, (cell, r["arc"], e)
                assert 0.5 < r["values"][f"cell_{e}"] / table[e] < 2.0, (cell, r["arc"], e)
            assert set(r["charges"]) == set(d.charge_windows)
            for k, q in r["charges"].items():
                if k.endswith("_rise") or k.endswith("_active"):
                    assert q > 0, (cell, r["arc"], k, q)
                else:
                    assert k.endswith("_fall") and q < 0, (cell, r["arc"], k, q)
