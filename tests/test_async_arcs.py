"""Timing decks of every arc of a cell (bench specification, section 8.2): the clock arc,
CLK->Q or CLK_N->Q of a cell clocked on the falling edge, with the static pins (DE, SCE,
SCD) toggled after the measured edges for their capacitance; and the asynchronous arcs
RESET_B->Q (clear: RESET_B falls, Q falls) and SET_B->Q (preset: SET_B falls, Q rises).

Most checks read the decks the bench writes and run timing.measure_point on waveforms
made here with known crossings (a stand-in session); one test runs ngspice on the plain
view of dfrtp_4 and dfbbn_1 (in spawned processes).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks.deck import sanity_deck, static_pins, subckt_block
from omen_strike.engine.session import Waves
from omen_strike.errors import LibertyError, OmenError, SimulationError
from omen_strike.kit import Kit
from omen_strike.measure import Setting
from omen_strike.sanity import (cell_arcs, grid_points, kit_async_arc, kit_liberty, sanity_grid,
                                sanity_points, timing_plan, unit_scales)
from omen_strike.timing import TimingRequest, full_ramp_s, measure_point

from e2e_checks import stored_point

DFXTP, DFRTP, DFBBN = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4",
                       "sky130_fd_sc_hd__dfbbn_1")
SDFXTP, EDFXTP = "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1"
VDD = 1.8


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


@pytest.fixture(scope="module")
def lib():
    return kit_liberty(Setting(DFXTP, "nominal"))[1]


@pytest.fixture(scope="module")
def th(lib):
    return lib.header.thresholds()


def deck(kit, cell, arc, tr_ns, load_pf, where: Path, th):
    cs = config.cell(cell)
    edge = "rise" if (arc in (None, cs.clock_arc) and cs.active == "rising") else "fall"
    return sanity_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                       "plain", kit.model_lib, kit.cell_netlist, full_ramp_s(tr_ns, th, edge),
                       load_pf, where, arc=arc)


def source_values(text: str, name: str) -> tuple[str, list[float]]:
    m = re.search(rf"^{name} \S+ 0 (PULSE|PWL)\(([^)]*)\)$", text, re.M)
    assert m, f"no PULSE or PWL source {name}"
    return m.group(1), [float(x) for x in m.group(2).split()]


# -- which arcs, which points ----------------------------------------------------------------

def test_arcs_of_each_cell(lib):
    got = {c: [(a.name, a.edges, a.input_edges, a.group.timing_type)
               for a in cell_arcs(lib, config.cell(c))]
           for c in (DFXTP, DFRTP, DFBBN, SDFXTP, EDFXTP)}
    clk = ("CLK->Q", ("rise", "fall"), ("rise", "rise"), "rising_edge")
    assert got[DFXTP] == got[SDFXTP] == got[EDFXTP] == [clk]
    assert got[DFRTP] == [clk, ("RESET_B->Q", ("fall",), ("fall",), "clear")]
    # dfbbn_1: the falling clock; SET_B->Q measures Q rising only (its kit group also holds
    # cell_fall, which needs RESET_B active: not a condition of section 5.2)
    assert got[DFBBN] == [("CLK_N->Q", ("rise", "fall"), ("fall", "fall"), "falling_edge"),
                          ("RESET_B->Q", ("fall",), ("fall",), "clear"),
                          ("SET_B->Q", ("rise",), ("fall",), "preset")]
    assert [a.input_edge for a in cell_arcs(lib, config.cell(DFBBN))] == ["fall"] * 3
    for a in cell_arcs(lib, config.cell(DFBBN)):
        assert a.group.related_pin == a.name.split("->")[0]


def test_an_arc_missing_from_the_kit_fails(lib):
    with pytest.raises(LibertyError, match="no preset timing of pin Q related to SET_B"):
        kit_async_arc(lib, DFRTP, "SET_B", "preset")
    with pytest.raises(LibertyError, match="no clear timing of pin Q related to SET_B"):
        kit_async_arc(lib, DFBBN, "SET_B", "clear")


def test_plan_of_dfbbn_1(lib):
    plan = timing_plan(lib, DFBBN, "nominal", "default")
    st, sc = unit_scales(lib.header)
    per_arc = 2 * 9 + len(grid_points()) + len(config.written_liberty()["offgrid"])
    assert len(plan) == 3 * per_arc == 138
    for a in cell_arcs(lib, config.cell(DFBBN)):
        mine = [p for p in plan if p.arc == a.name]
        assert len(mine) == per_arc
        for view in ("extracted", "plain"):
            san = [(p.input_transition_ns, p.load_pf) for p in mine
                   if p.purpose == "sanity" and p.setting.view == view]
            table = a.group.tables["cell_" + a.edges[0]]
            assert san == [(x * st, y * sc) for x, y in sanity_grid(table)]
        assert {p.setting.view for p in mine if p.purpose != "sanity"} == {"extracted"}
        assert [(p.input_transition_ns, p.load_pf) for p in mine if p.purpose == "grid"] == grid_points()
        assert sum(p.purpose == "offgrid" for p in mine) == 3
        assert {p.setting.cell for p in mine} == {DFBBN}


def test_sanity_points_of_an_async_arc_use_its_one_edge(lib):
    a = next(x for x in cell_arcs(lib, config.cell(DFRTP)) if x.name == "RESET_B->Q")
    st, sc = unit_scales(lib.header)
    tr, ld = sanity_grid(a.group.tables["cell_fall"])[0]
    rec = {"request": {"input_transition_ns": tr * st, "load_pf": ld * sc, "key": "k",
                       "arc": "RESET_B->Q"},
           "values": {"cell_fall": 0.3, "fall_transition": 0.05}, "error": "", "run": "r"}
    out = sanity_points([rec], a.group.tables, Setting(DFRTP, "nominal"), (st, sc),
                        arc=a.name, edges=a.edges)
    assert [(p.arc, p.edge, p.quantity) for p in out] == [
        ("RESET_B->Q", "fall", "delay"), ("RESET_B->Q", "fall", "transition")]
    assert out[0].table_ns == pytest.approx(a.group.tables["cell_fall"].values[0][0] * st)
    assert out[0].error == pytest.approx((0.3 - out[0].table_ns) / out[0].table_ns)
    # a record of the arc without its value is a failed point, never a number
    rec2 = dict(rec, values={"fall_transition": 0.05})
    p = sanity_points([rec2], a.group.tables, Setting(DFRTP, "nominal"), (st, sc),
                      arc=a.name, edges=a.edges)[0]
    assert p.measured_ns is None and p.error is None
    # a record without "arc" (an older store) is the cell's clock arc
    clk = cell_arcs(lib, config.cell(DFRTP))[0]
    tr, ld = sanity_grid(clk.group.tables["cell_rise"])[0]
    old = {"request": {"input_transition_ns": tr * st, "load_pf": ld * sc, "key": "k2"},
           "values": {"cell_rise": 0.4, "cell_fall": 0.4, "rise_transition": 0.05,
                      "fall_transition": 0.05}, "error": "", "run": "r"}
    assert {p.arc for p in sanity_points([old], clk.group.tables, Setting(DFRTP, "nominal"),
                                         (st, sc))} == {"CLK->Q"}


# -- the decks ---------------------------------------------------------------------------------

def test_clock_deck_of_dfbbn_1_uses_the_falling_clock(kit, th, tmp_path):
    d = deck(kit, DFBBN, None, 0.1, 0.002, tmp_path / "c", th)
    kind, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(d.text, "VCLK")
    assert (kind, v1, v2, npulse) == ("PULSE", VDD, 0.0, 3)      # starts high, falls to 0
    ramp = full_ramp_s(0.1, th, "fall")
    assert tr == pytest.approx(ramp) and tf == pytest.approx(ramp)
    # the measured edges are the falling 50 % points at 3T/2 and 5T/2
    first_fall = td + tr / 2
    assert d.edges == pytest.approx({"rise": first_fall + per, "fall": first_fall + 2 * per})
    assert d.arc == "CLK_N->Q" and d.input_net == "clk_n" and not d.input_rising
    # both Q edges timed from the falling clock, whose ramp is the table point's fall ramp
    assert d.input_edges == {"rise": "fall", "fall": "fall"}
    assert d.ramps_s == pytest.approx({"fall": ramp})
    assert set(d.charge_windows) == {"CLK_N_active", "D_rise", "D_fall"}
    assert re.search(r"^CLOAD_Q_N q_n 0 2e-15$", d.text, re.M)
    assert re.search(r"^VRESET_B reset_b 0 1\.8$", d.text, re.M)
    assert re.search(r"^VSET_B set_b 0 1\.8$", d.text, re.M)


@pytest.mark.parametrize("cell,pins", [(SDFXTP, ["SCD", "SCE"]), (EDFXTP, ["DE"]), (DFXTP, []),
                                       (DFRTP, []), (DFBBN, [])])
def test_static_pins_toggle_after_the_measured_edges(kit, th, tmp_path, cell, pins):
    d = deck(kit, cell, None, 1.5, 0.12, tmp_path / "s", th)
    ports, _ = subckt_block(kit.cell_netlist, cell)
    assert static_pins(config.cell(cell), ports) == pins
    per = d.edges["fall"] - d.edges["rise"]
    ramp = full_ramp_s(1.5, th)
    if not pins:
        assert d.q_still_after is None and d.tran[1] == pytest.approx(3 * per)
        return
    # the clock's last ramp (at 3T) is over before the first toggle; Q holds from there
    assert d.q_still_after == pytest.approx(3 * per + ramp / 2 + 1e-9 - 5e-12)
    assert d.clock_quiet_after == d.q_still_after
    t = 3 * per + ramp / 2 + 1e-9
    cs = config.cell(cell)
    for p in pins:
        kind, vals = source_values(d.text, f"V{p}")
        assert kind == "PWL"
        times, levels = vals[0::2], vals[1::2]
        rest = VDD * cs.tie(p) if cs.tie(p) is not None else VDD    # SCD: complement of D = 0
        other = VDD - rest
        # to the other level at t, back at t + 1 ns, each over the 50 ps data ramp
        assert times[-4:] == pytest.approx([t, t + 50e-12, t + 1e-9, t + 1.05e-9])
        assert levels[-4:] == pytest.approx([rest, other, other, rest])
        first, second = ("fall", "rise") if rest > VDD / 2 else ("rise", "fall")
        src, a, b = d.charge_windows[f"{p}_{first}"]
        assert (src, a, b) == (f"v{p.lower()}", pytest.approx(t - 5e-12), pytest.approx(t + 0.3e-9))
        src, a, b = d.charge_windows[f"{p}_{second}"]
        assert (a, b) == (pytest.approx(t + 1e-9 - 5e-12), pytest.approx(t + 1.3e-9))
        t += 2e-9
    assert d.tran[1] == pytest.approx(t)
    # SCD also carries the complement of D before the toggles (section 5.2)
    if "SCD" in pins:
        _k, vals = source_values(d.text, "VSCD")
        assert vals[:10] == pytest.approx([0, VDD, per, VDD, per + 50e-12, 0, 2 * per, 0,
                                          2 * per + 50e-12, VDD])


@pytest.mark.parametrize("cell,arc,q_from", [(DFRTP, "RESET_B->Q", VDD), (DFBBN, "RESET_B->Q", VDD),
                                             (DFBBN, "SET_B->Q", 0.0)])
def test_async_deck(kit, th, tmp_path, cell, arc, q_from):
    cs = config.cell(cell)
    pin = arc.split("->")[0]
    load = 0.03
    d = deck(kit, cell, arc, 0.5, load, tmp_path / "a", th)
    ramp = full_ramp_s(0.5, th, "fall")
    # two clock pulses of section 5.2 store the level Q moves from, then the clock is quiet
    kind, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(d.text, "VCLK")
    assert kind == "PULSE" and npulse == 2 and per == pytest.approx(4e-9) and tr == pytest.approx(50e-12)
    assert (v1, v2) == ((0.0, VDD) if cs.active == "rising" else (VDD, 0.0))
    assert d.clock_quiet_after == pytest.approx(2 * per + 25e-12)
    assert d.clock_quiet_level == (0 if cs.active == "rising" else 1)      # the clock's idle level
    assert re.search(rf"^VD d 0 {q_from:g}$", d.text, re.M)
    # the pin: inactive (1), falls over the table point's ramp 1 ns after the clock's last
    # ramp, holds for the ramp, 3 ns and 30 ns/pF, is released over the same ramp
    kind, vals = source_values(d.text, f"V{pin}")
    start = 2 * per + 25e-12 + 1e-9
    release = start + ramp + 3e-9 + 30e-9 * load
    assert kind == "PWL"
    assert vals == pytest.approx([0, VDD, start, VDD, start + ramp, 0, release, 0,
                                  release + ramp, VDD])
    edge = "fall" if arc == "RESET_B->Q" else "rise"
    assert d.edges == pytest.approx({edge: start + ramp / 2})
    assert d.arc == arc and d.input_net == pin.lower() and not d.input_rising
    assert d.input_edges == {edge: "fall"} and d.ramps_s == pytest.approx({"fall": ramp})
    assert set(d.charge_windows) == {f"{pin}_fall", f"{pin}_rise"}
    assert d.q_still_after == pytest.approx(release - 5e-12)
    assert d.tran[1] > release + ramp
    # the other asynchronous pin is held inactive
    for other in {"RESET_B", "SET_B"} - {pin}:
        if cs.tie(other) is not None:
            assert re.search(rf"^V{other} {other.lower()} 0 1\.8$", d.text, re.M)
    assert d.altered[:2] == (f"v{pin.lower()}", "cload")


def test_an_arc_the_cell_does_not_have_fails(kit, th, tmp_path):
    with pytest.raises(OmenError, match="has no arc SET_B->Q"):
        deck(kit, DFRTP, "SET_B->Q", 0.1, 0.002, tmp_path / "x", th)


# -- measure_point on waveforms made here ------------------------------------------------------

class WaveSession:
    """Stands in for a DeckSession: run() returns the waveforms made for its deck."""

    def __init__(self, deck, waves: dict, currents: dict, dt=0.25e-12):
        self.deck = deck
        self.t = np.arange(0.0, deck.tran[1] + dt / 2, dt)
        self.waves = {k: f(self.t) for k, f in waves.items()}
        self.currents = {k: f(self.t) for k, f in currents.items()}

    def run(self, nets, senses=()):
        return Waves(time=self.t, v={n: self.waves[n] for n in nets},
                     i={s: self.currents.get(s, np.zeros_like(self.t)) for s in senses})


def ramp_wave(points):
    """A piecewise linear wave through (time, level) points."""
    ts, vs = zip(*points)
    return lambda t: np.interp(t, ts, vs)


def pulse_wave(text, name):
    _k, (v1, v2, td, tr, tf, pw, per, npulse) = source_values(text, name)
    pts = [(0.0, v1)]
    for k in range(int(npulse)):
        b = td + k * per
        pts += [(b, v1), (b + tr, v2), (b + tr + pw, v2), (b + tr + pw + tf, v1)]
    return ramp_wave(pts + [(1.0, v1)])


def q_steps(start_level, steps):
    """Q: linear 20-80 % edges of the given 10-90 % width at (50 % time, width) steps."""
    pts, level = [(0.0, start_level)], start_level
    for t50, width in steps:
        new = VDD - level
        full = width / 0.6            # 20 to 80 % of a linear ramp
        pts += [(t50 - full / 2, level), (t50 + full / 2, new)]
        level = new
    return ramp_wave(pts + [(1.0, level)])


def test_falling_clock_delay_is_taken_from_its_falling_edge(kit, th, tmp_path):
    d = deck(kit, DFBBN, None, 0.1, 0.002, tmp_path / "c", th)
    t_r, t_f = d.edges["rise"], d.edges["fall"]
    q = q_steps(0.0, [(t_r + 0.40e-9, 30e-12), (t_f + 0.35e-9, 20e-12)])
    s = WaveSession(d, {"clk_n": pulse_wave(d.text, "VCLK"), "q": q}, {})
    res = measure_point(s, TimingRequest(DFBBN, "nominal", "plain", "default", 0.1, 0.002,
                                         th, arc="CLK_N->Q"), "r")
    assert res.values["cell_rise"] == pytest.approx(0.40, abs=1e-5)
    assert res.values["cell_fall"] == pytest.approx(0.35, abs=1e-5)
    assert res.values["rise_transition"] == pytest.approx(0.030, abs=1e-5)
    assert res.values["fall_transition"] == pytest.approx(0.020, abs=1e-5)
    assert set(res.pin_charge_fc) == {"CLK_N_active", "D_rise", "D_fall"}


def test_clear_and_preset_delays(kit, th, tmp_path):
    for cell, arc, q0 in ((DFRTP, "RESET_B->Q", VDD), (DFBBN, "SET_B->Q", 0.0)):
        d = deck(kit, cell, arc, 0.2, 0.01, tmp_path / arc[:5], th)
        pin = arc.split("->")[0].lower()
        (edge, t_act), = d.edges.items()
        _k, vals = source_values(d.text, f"V{pin.upper()}")
        # 1 fF of gate charge moved at each pin edge: a current of 1 fC over 10 ps
        a, b = d.charge_windows[f"{pin.upper()}_fall"][1:]
        c, e = d.charge_windows[f"{pin.upper()}_rise"][1:]
        cur = ramp_wave([(a + 20e-12, 0.0), (a + 25e-12, 0.2e-3), (a + 30e-12, 0.0),
                         (c + 20e-12, 0.0), (c + 25e-12, -0.2e-3), (c + 30e-12, 0.0)])
        s = WaveSession(d, {pin: ramp_wave(list(zip(vals[0::2], vals[1::2]))),
                            "q": q_steps(q0, [(t_act + 0.3e-9, 40e-12)]),
                            d.clock_net: pulse_wave(d.text, "VCLK")}, {f"v{pin}": cur})
        res = measure_point(s, TimingRequest(cell, "nominal", "plain", "default", 0.2, 0.01, th,
                                             arc=arc), "r")
        assert set(res.values) == {f"cell_{edge}", f"{edge}_transition"}
        assert res.values[f"cell_{edge}"] == pytest.approx(0.3, abs=1e-5)
        assert res.values[f"{edge}_transition"] == pytest.approx(0.04, abs=1e-5)
        # the source gives -1 fC as the pin falls (charge flows out of the gate), +1 fC on release
        assert res.pin_charge_fc[f"{pin.upper()}_fall"] == pytest.approx(-1.0, rel=1e-6)
        assert res.pin_charge_fc[f"{pin.upper()}_rise"] == pytest.approx(1.0, rel=1e-6)


def test_measure_point_refuses_what_it_cannot_trust(kit, th, tmp_path):
    d = deck(kit, DFRTP, "RESET_B->Q", 0.2, 0.01, tmp_path / "r", th)
    (edge, t_act), = d.edges.items()
    _k, vals = source_values(d.text, "VRESET_B")
    pin = ramp_wave(list(zip(vals[0::2], vals[1::2])))
    clk = pulse_wave(d.text, "VCLK")
    req = TimingRequest(DFRTP, "nominal", "plain", "default", 0.2, 0.01, th, arc="RESET_B->Q")
    release = vals[6]

    def run(q, c=clk, p=pin, r=req):
        return measure_point(WaveSession(d, {"reset_b": p, "q": q, "clk": c}, {}), r, "r")
    ok = q_steps(VDD, [(t_act + 0.3e-9, 40e-12)])
    assert run(ok).values["cell_fall"] == pytest.approx(0.3, abs=1e-5)
    # Q never falls: no number
    with pytest.raises(SimulationError, match="no falling crossing"):
        run(ramp_wave([(0.0, VDD), (1.0, VDD)]))
    # the release moves Q back up: the edge is not trusted
    with pytest.raises(SimulationError, match="Q crosses 0.9 V after"):
        run(q_steps(VDD, [(t_act + 0.3e-9, 40e-12), (release + 0.2e-9, 40e-12)]))
    # Q moves just before the release window: still fine; just inside it: refused
    run(q_steps(VDD, [(t_act + 0.3e-9, 40e-12), (d.q_still_after - 0.1e-9, 40e-12),
                      (d.q_still_after - 0.05e-9, 20e-12)]))
    # the clock is not quiet after its two pulses
    with pytest.raises(SimulationError, match="does not stay at 0 V after"):
        run(ok, c=ramp_wave([(0.0, 0.0), (t_act, 0.0), (t_act + 1e-10, 0.05), (1.0, 0.05)]))
    # a request whose ramp is not the deck's
    with pytest.raises(SimulationError, match="is not the request's"):
        run(ok, r=TimingRequest(DFRTP, "nominal", "plain", "default", 0.21, 0.01, th,
                                arc="RESET_B->Q"))


def test_a_toggle_that_moves_q_is_refused(kit, th, tmp_path):
    d = deck(kit, SDFXTP, None, 0.1, 0.002, tmp_path / "s", th)
    t_r, t_f = d.edges["rise"], d.edges["fall"]
    good = [(t_r + 0.3e-9, 30e-12), (t_f + 0.3e-9, 30e-12)]
    clk = pulse_wave(d.text, "VCLK")
    s = WaveSession(d, {"clk": clk, "q": q_steps(0.0, good)}, {})
    req = TimingRequest(SDFXTP, "nominal", "plain", "default", 0.1, 0.002, th, arc="CLK->Q")
    res = measure_point(s, req, "r")
    assert set(res.pin_charge_fc) == {"CLK_active", "D_rise", "D_fall", "SCD_fall", "SCD_rise",
                                      "SCE_rise", "SCE_fall"}
    t_sce = d.charge_windows["SCE_rise"][1]
    bad = good + [(t_sce + 0.2e-9, 30e-12), (t_sce + 0.5e-9, 30e-12)]      # a glitch on Q
    with pytest.raises(SimulationError, match="Q crosses"):
        measure_point(WaveSession(d, {"clk": clk, "q": q_steps(0.0, bad)}, {}), req, "r")


# -- the plain view, as the session fixture measured it -------------------------------------------

def test_async_arcs_and_the_falling_clock_on_ngspice(flops, kit, lib, th, tmp_path):
    """One point each: RESET_B->Q of dfrtp_4, SET_B->Q and CLK_N->Q of dfbbn_1 (plain view,
    the kit table's least input transition, its middle load; a deck-sanity point, so read from
    the session fixture's store, which measured it with ngspice, instead of measured again).
    Each gives its one Q edge (both for the clock arc), a positive delay shorter than the
    pin's hold, a positive transition, and pin charges of the sign of the pin's edge."""
    items, got = {}, {}
    for cell, arc in ((DFRTP, "RESET_B->Q"), (DFBBN, "SET_B->Q"), (DFBBN, "CLK_N->Q")):
        a = next(x for x in cell_arcs(lib, config.cell(cell)) if x.name == arc)
        st, sc = unit_scales(lib.header)
        tr, ld = sanity_grid(a.group.tables["cell_" + a.edges[0]])[1]
        tr, ld = tr * st, ld * sc
        d = deck(kit, cell, arc, tr, ld, tmp_path / f"{cell[-7:]}-{arc[:5]}", th)
        items[(cell, arc)] = (d, TimingRequest(cell, "nominal", "plain", "default", tr, ld, th,
                                               arc=arc))
        got[(cell, arc)] = stored_point(flops, cell, arc, "plain", tr, ld)
    reset, preset, clock = (got[(DFRTP, "RESET_B->Q")], got[(DFBBN, "SET_B->Q")],
                            got[(DFBBN, "CLK_N->Q")])
    print("RESET_B->Q", reset, "\nSET_B->Q", preset, "\nCLK_N->Q", clock)
    assert set(reset["values"]) == {"cell_fall", "fall_transition"}
    assert set(preset["values"]) == {"cell_rise", "rise_transition"}
    assert set(clock["values"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for (cell, arc), r in (((DFRTP, "RESET_B->Q"), reset), ((DFBBN, "SET_B->Q"), preset),
                           ((DFBBN, "CLK_N->Q"), clock)):
        d = items[(cell, arc)][0]
        for k, v in r["values"].items():
            assert 0.0 < v < 3.0, (arc, k, v)             # ns; the pin holds 3 ns and more
        if arc != "CLK_N->Q":
            pin = arc.split("->")[0]
            assert r["charges"][f"{pin}_fall"] < 0 < r["charges"][f"{pin}_rise"], r["charges"]
        else:
            assert set(r["charges"]) == {"CLK_N_active", "D_rise", "D_fall"}
            assert r["charges"]["D_rise"] > 0 > r["charges"]["D_fall"]
