"""Strike and sampling instants (decks/deck.py strike_times and strike_deck) against the
rule of bench specification, section 5.4, with the conditions of section 5.2.

The expected numbers below are written from the words of those sections for T = 4 ns and
50 ps ramps, not computed by the code under test. Clock phases run between the clock's 50 %
crossings: [0, 2], [2, 4], [4, 6], [6, 8], [8, 10], [10, 12] ns. A clock that starts low
(the first edge, at T/2 = 2 ns, rises) is high in [2, 4], [6, 8] and [10, 12]; one that
starts high is low there. Each ramp is centred on its crossing, so it starts 25 ps before.
A strike lands in the middle of its phase (section 5.3).

Which phases are struck (section 5.2: the cell is initialised by at least one active edge
or transparent phase before the strike) is the bench's choice, written here as such:
- flip-flop: initialised by the first active edge (2 ns), struck in the two phases after it;
- latch: initialised by the first transparent phase that its enable opens with an edge,
  struck in the opaque phase after it and in the transparent phase after that;
- clock gate: its latch is open from t = 0 (CLK low at the operating point), which
  initialises it; struck in the first CLK-high phase (opaque) and the CLK-low phase after it.

Then a real strike deck of each new cell (plain view, no ngspice run) is checked: every
(node, phase) has a sampling instant after its strike and inside its transient, the
instants agree with the deck's own clock source, and the stored value is carried by VD
(VGATE for dlclkp_1).
"""
from __future__ import annotations

import dataclasses
import re

import pytest

from omen_strike import config
from omen_strike.decks.deck import strike_deck, strike_times
from omen_strike.kit import Kit, read_subckt
from omen_strike.kit.nodes import find_storage_nodes

T = 4e-9
RAMP = 50e-12
NS = 1e-9
PHASES = ("opaque", "transparent")

DFX, DFBBN = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfbbn_1"
DLX, DLR, ICG = "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1"
NEW_CELLS = (DLX, DLR, ICG)


def latch_low() -> config.CellSpec:
    """A latch transparent while its enable is low (no such cell is built on this kit)."""
    return config._cell("nokit_latch_low", {"kind": "latch", "clock_pin": "GATE_N",
                                            "active": "low", "built": False})


# (label, cell spec, opaque level) -> {phase: (t0 ns, sampling instant ns or None)}.
# None: a flip-flop is sampled at the next active edge's 50 % crossing, read from the clock
# in the transient (strike.py); that instant is 6 ns for every strike below.
EXPECTED = {
    # dfxtp_1, rising: CLK high in [2, 4] (mid 3), low in [4, 6] (mid 5); next active edge 6.
    ("dfxtp_1 master", DFX, 1): {"opaque": (3.0, None), "transparent": (5.0, None)},
    ("dfxtp_1 slave", DFX, 0): {"opaque": (5.0, None), "transparent": (3.0, None)},
    # dfbbn_1, falling: CLK_N low in [2, 4], high in [4, 6]; next active (falling) edge 6.
    ("dfbbn_1 master", DFBBN, 0): {"opaque": (3.0, None), "transparent": (5.0, None)},
    ("dfbbn_1 slave", DFBBN, 1): {"opaque": (5.0, None), "transparent": (3.0, None)},
    # dlxtp_1, GATE starts low, loop opaque at GATE = 0: transparent [2, 4] initialises.
    # Opaque strike in [4, 6] at 5, read at the end of that phase, just before GATE opens
    # again: its rise at 6 starts at 5.975. Transparent strike in [6, 8] at 7, read at the
    # end of the opaque phase that follows, [8, 10]: 9.975.
    ("dlxtp_1 opaque at 0", DLX, 0): {"opaque": (5.0, 5.975), "transparent": (7.0, 9.975)},
    # the other opaque level on the same clock: transparent while GATE = 0; the first such
    # phase opened by an edge is [4, 6]; opaque [6, 8] at 7, read where GATE's fall at 8
    # starts (7.975); transparent [8, 10] at 9, read at the end of [10, 12] (11.975).
    ("dlxtp_1 opaque at 1", DLX, 1): {"opaque": (7.0, 7.975), "transparent": (9.0, 11.975)},
    # a latch transparent while low (GATE_N starts high, first edge falls at 2), opaque at 1:
    # transparent [2, 4]; opaque [4, 6] at 5, read where GATE_N's fall at 6 starts (5.975);
    # transparent [6, 8] at 7, read at the end of [8, 10] (9.975).
    ("latch low, opaque at 1", latch_low(), 1): {"opaque": (5.0, 5.975),
                                                  "transparent": (7.0, 9.975)},
    # the same clock, loop opaque at 0: first edge-opened transparent phase [4, 6] (high);
    # opaque [6, 8] at 7, read at 7.975; transparent [8, 10] at 9, read at 11.975.
    ("latch low, opaque at 0", latch_low(), 0): {"opaque": (7.0, 7.975),
                                                  "transparent": (9.0, 11.975)},
    # dlrtp_2: as dlxtp_1 (RESET_B held inactive).
    ("dlrtp_2 opaque at 0", DLR, 0): {"opaque": (5.0, 5.975), "transparent": (7.0, 9.975)},
    # dlclkp_1: CLK starts low, latch opaque at CLK = 1. Opaque strike in [2, 4] at 3, GCLK
    # read at the instant CLK starts to fall at the end of that same phase: 4 - 0.025 =
    # 3.975. Transparent strike in [4, 6] at 5, GCLK read in the middle of the next CLK-high
    # phase, [6, 8]: 7.
    ("dlclkp_1", ICG, 1): {"opaque": (3.0, 3.975), "transparent": (5.0, 7.0)},
}


def spec_of(cell) -> config.CellSpec:
    return cell if isinstance(cell, config.CellSpec) else config.cell(cell)


def _ns(t) -> str:
    return "the clock's edge" if t is None else f"{t:.4f} ns"


def differences(times_fn, family: str | None = None) -> list[str]:
    """Every case of EXPECTED (of one family, if given) on which times_fn(cellspec,
    opaque_level, T, ramp) disagrees, or whose transient ends before its sampling instant."""
    out = []
    for (label, cell, level), want in EXPECTED.items():
        cs = spec_of(cell)
        if family is not None and cs.family != family:
            continue
        got = times_fn(cs, level, T, RAMP)
        if set(got) != set(PHASES):
            out.append(f"{label}: phases {sorted(got)}")
            continue
        for phase in PHASES:
            t0, t_s, t_stop = got[phase]
            w0, ws = want[phase]
            if abs(t0 - w0 * NS) > 1e-15:
                out.append(f"{label}, {phase}: strike at {_ns(t0 / NS)}, expected {_ns(w0)}")
            if (t_s is None) != (ws is None) or (ws is not None and abs(t_s - ws * NS) > 1e-15):
                out.append(f"{label}, {phase}: sampled at "
                           f"{_ns(None if t_s is None else t_s / NS)}, expected {_ns(ws)}")
            # the transient runs past the sampling instant (a flip-flop's: the edge at 6 ns,
            # whose ramp ends 25 ps after its crossing)
            last = (6.0 * NS + RAMP / 2) if ws is None else ws * NS
            if not t_stop > last:
                out.append(f"{label}, {phase}: transient ends at {_ns(t_stop / NS)}, not after "
                           f"the sampling instant {_ns(last / NS)}")
    return out


def test_expected_cases_cover_each_family_and_both_opaque_levels_of_a_latch():
    fams = {}
    for (_label, cell, level) in EXPECTED:
        fams.setdefault(spec_of(cell).family, set()).add((spec_of(cell).clock_waveform, level))
    assert set(fams) == {"flip-flop", "latch", "clock gate"}
    assert fams["latch"] == {("rising", 0), ("rising", 1), ("falling", 0), ("falling", 1)}


def test_conditions_are_those_the_numbers_assume():
    c = config.conditions()
    assert (c.clock_period_ns, c.clock_duty, c.input_ramp_ps) == (4, 0.5, 50)


@pytest.mark.parametrize("family", ["flip-flop", "latch", "clock gate"])
def test_strike_times_follow_section_5_4(family):
    assert any(spec_of(c).family == family for (_lb, c, _lv) in EXPECTED)
    assert differences(strike_times, family) == []


# -- planted wrong rules: each must be told apart from the rule of section 5.4 ----------------

def _with(edit):
    def fn(cs, level, period, ramp):
        return edit(cs, level, period, ramp, dict(strike_times(cs, level, period, ramp)))
    return fn


def _icg_transparent_in_following_low(cs, level, period, ramp, t):
    # the clock gate's transparent strike read in the CLK-low phase after the next CLK-high one
    if cs.family == "clock gate":
        t0, _s, stop = t["transparent"]
        t["transparent"] = (t0, t0 + period, max(stop, t0 + period + 2 * ramp))
    return t


def _latch_at_opening_50(cs, level, period, ramp, t):
    # a latch read at the next opening's 50 % point instead of the start of its ramp
    if cs.family == "latch":
        t = {p: (t0, s + ramp / 2, stop) for p, (t0, s, stop) in t.items()}
    return t


def _icg_opaque_at_fall_50(cs, level, period, ramp, t):
    # the clock gate's opaque strike read at CLK's 50 % fall instead of the start of its ramp
    if cs.family == "clock gate":
        t0, s, stop = t["opaque"]
        t["opaque"] = (t0, s + ramp / 2, stop)
    return t


def _latch_transparent_read_at_own_end(cs, level, period, ramp, t):
    # the transparent strike read when its own (transparent) phase closes
    if cs.family == "latch":
        t0, _s, stop = t["transparent"]
        t["transparent"] = (t0, t0 + period / 4 - ramp / 2, stop)
    return t


def _latch_opaque_level_ignored(cs, level, period, ramp, t):
    return strike_times(cs, 0, period, ramp) if cs.family == "latch" else t


def _flip_flop_phases_swapped(cs, level, period, ramp, t):
    if cs.family == "flip-flop":
        t = {"opaque": t["transparent"], "transparent": t["opaque"]}
    return t


def _strike_at_phase_start(cs, level, period, ramp, t):
    return {p: (t0 - period / 4, s, stop) for p, (t0, s, stop) in t.items()}


def _one_period_later(cs, level, period, ramp, t):
    return {p: (t0 + period, None if s is None else s + period, stop + period)
            for p, (t0, s, stop) in t.items()}


def _transient_stops_at_sample(cs, level, period, ramp, t):
    return {p: (t0, s, s if s is not None else stop) for p, (t0, s, stop) in t.items()}


PLANTED = {
    "clock gate, transparent strike read in the following CLK-low phase":
        (_icg_transparent_in_following_low, ["dlclkp_1, transparent: sampled at 9.0000 ns"]),
    "latch read at the 50 % point of the next opening":
        (_latch_at_opening_50, ["dlxtp_1 opaque at 0, opaque: sampled at 6.0000 ns",
                                "dlxtp_1 opaque at 0, transparent: sampled at 10.0000 ns"]),
    "clock gate, opaque strike read at CLK's 50 % fall":
        (_icg_opaque_at_fall_50, ["dlclkp_1, opaque: sampled at 4.0000 ns"]),
    "latch, transparent strike read when its own phase closes":
        (_latch_transparent_read_at_own_end, ["dlxtp_1 opaque at 0, transparent: sampled at "
                                              "7.9750 ns"]),
    "latch, opaque level ignored":
        (_latch_opaque_level_ignored, ["dlxtp_1 opaque at 1, opaque: strike at 5.0000 ns"]),
    "flip-flop, opaque and transparent phases swapped":
        (_flip_flop_phases_swapped, ["dfxtp_1 master, opaque: strike at 5.0000 ns"]),
    "strike at the start of its phase, not its middle":
        (_strike_at_phase_start, ["dlclkp_1, opaque: strike at 2.0000 ns"]),
    "everything one period later":
        (_one_period_later, ["dfxtp_1 master, opaque: strike at 7.0000 ns",
                             "dlclkp_1, transparent: sampled at 11.0000 ns"]),
    "transient cut at the sampling instant":
        (_transient_stops_at_sample, ["dlclkp_1, opaque: transient ends at 3.9750 ns"]),
}


@pytest.mark.parametrize("name", list(PLANTED))
def test_planted_wrong_rule_is_told_apart(name):
    edit, expect = PLANTED[name]
    diffs = differences(_with(edit))
    assert diffs, f"planted rule '{name}' compared equal"
    for e in expect:
        assert any(d.startswith(e) for d in diffs), (e, diffs)


# -- real strike decks of the new cells (plain view, no ngspice run) --------------------------

@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


@pytest.fixture(scope="module")
def decks(kit, tmp_path_factory):
    out = {}
    for cell in NEW_CELLS + (DFX,):
        cs = config.cell(cell)
        nodes = find_storage_nodes(read_subckt(kit.cell_netlist, cell), cs.clock_pin,
                                   dict(cs.ties))
        d = strike_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                        "plain", kit.model_lib, kit.cell_netlist, nodes,
                        tmp_path_factory.mktemp(cell.rsplit("__", 1)[1]))
        out[cell] = (cs, nodes, d)
    return out


def clock_pulse(text: str) -> list[float]:
    m = re.search(r"^VCLK \S+ 0 PULSE\(([^)]*)\)", text, re.M)
    assert m, "no VCLK PULSE line in the deck"
    return [float(x) for x in m.group(1).split()[:7]]


def clock_v(pulse: list[float], t: float) -> float:
    """The PULSE source's value at t (linear ramps, repeating with its period)."""
    v1, v2, td, tr, tf, pw, per = pulse
    if t < td:
        return v1
    u = (t - td) % per
    if u < tr:
        return v1 + (v2 - v1) * u / tr
    if u < tr + pw:
        return v2
    if u < tr + pw + tf:
        return v2 + (v1 - v2) * (u - tr - pw) / tf
    return v1


def crossings(pulse: list[float], until: float) -> list[tuple[float, int]]:
    """(50 % crossing, level reached 0 or 1) of the clock, in time order."""
    v1, v2, td, tr, tf, pw, per = pulse
    high_first = v2 > v1
    out, k = [], 0
    while td + k * per < until:
        out.append((td + k * per + tr / 2, 1 if high_first else 0))
        out.append((td + k * per + tr + pw + tf / 2, 0 if high_first else 1))
        k += 1
    return out


def level_at(pulse: list[float], t: float, vdd: float):
    """The clock's level at t, or None inside a ramp."""
    v = clock_v(pulse, t)
    return int(v == vdd) if v in (0.0, vdd) else None


def deck_problems(cs, nodes, d) -> list[str]:
    """What is wrong with a strike deck's instants and data source (empty: nothing)."""
    out = []
    pulse = clock_pulse(d.text)
    ramp = pulse[3]
    vdd = d.vdd_v
    xs = crossings(pulse, d.tran[1] + 2 * T)
    keys = {(n.node, p) for n in nodes for p in PHASES}
    if set(d.sources) != keys:
        out.append(f"strike sources {sorted(d.sources)}, expected {sorted(keys)}")
    if set(d.stop_times) != keys:
        out.append(f"stop times for {sorted(d.stop_times)}, expected {sorted(keys)}")
    want_samples = set() if cs.family == "flip-flop" else keys
    if set(d.sample_times) != want_samples:
        out.append(f"sample times for {sorted(d.sample_times)}, expected {sorted(want_samples)}")
    data = "vgate" if cs.family == "clock gate" else "vd"
    if d.data_source != data:
        out.append(f"data source {d.data_source}, expected {data}")
    pin = cs.data_pin
    if not re.search(rf"^{d.data_source.upper()} {pin.lower()} 0 0$", d.text, re.M) \
            or d.data_source != f"v{pin.lower()}":
        out.append(f"no DC source {d.data_source.upper()} on net {pin.lower()} in the deck")
    want_out = "gclk" if cs.family == "clock gate" else "q"
    if d.output_net != want_out:
        out.append(f"output net {d.output_net}, expected {want_out}")
    for n in nodes:
        for phase in PHASES:
            key = (n.node, phase)
            if key not in d.sources or key not in d.stop_times:
                continue
            t0, stop = d.sources[key][2], d.stop_times[key]
            lvl = level_at(pulse, t0, vdd)
            if lvl is None or (lvl == n.opaque_level) != (phase == "opaque"):
                out.append(f"{key}: clock at {lvl} at the strike ({t0} s)")
            if stop > d.tran[1]:
                out.append(f"{key}: stop {stop} s after the deck's end {d.tran[1]} s")
            if cs.family == "flip-flop":
                # read at the first active crossing after sample_edge_after: the next after t0
                act = 1 if cs.clock_waveform == "rising" else 0
                nxt = next(t for t, lv in xs if lv == act and t > t0)
                seen = next(t for t, lv in xs if lv == act and t > d.sample_edge_after)
                if abs(seen - nxt) > 1e-15:
                    out.append(f"{key}: read at the edge at {seen} s, not the next active "
                               f"one after the strike ({nxt} s)")
                t_s = seen
            else:
                if key not in d.sample_times:
                    continue
                t_s = d.sample_times[key]
                if cs.family == "latch":
                    # the end of the opaque phase: where the ramp of the next crossing to
                    # the transparent level after the strike starts (for a strike in a
                    # transparent phase that is the end of the opaque phase that follows)
                    opens = [t for t, lv in xs if lv != n.opaque_level and t > t0]
                    want = opens[0] - ramp / 2
                else:
                    if phase == "opaque":
                        want = next(t for t, lv in xs if lv == 0 and t > t0) - ramp / 2
                    else:
                        up = next(t for t, lv in xs if lv == 1 and t > t0)
                        down = next(t for t, lv in xs if lv == 0 and t > up)
                        want = (up + down) / 2
                if abs(t_s - want) > 1e-15:
                    out.append(f"{key}: sampled at {t_s} s, the deck's clock gives {want} s")
            if not t0 < t_s:
                out.append(f"{key}: sampled at {t_s} s, not after the strike at {t0} s")
            if not t_s < stop:
                out.append(f"{key}: sampled at {t_s} s, not inside its transient (ends {stop} s)")
    return out


@pytest.mark.parametrize("cell", NEW_CELLS + (DFX,))
def test_strike_deck_instants_and_data_source(decks, cell):
    cs, nodes, d = decks[cell]
    assert deck_problems(cs, nodes, d) == []


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_strike_deck_instants_are_the_expected_numbers(decks, cell):
    cs, nodes, d = decks[cell]
    assert len(nodes) == 2 and {n.latch for n in nodes} == {"latch"}
    want = next(v for (_lb, c, lv), v in EXPECTED.items()
                if c == cell and lv == nodes[0].opaque_level)
    for n in nodes:
        for phase in PHASES:
            assert d.sources[(n.node, phase)][2] == pytest.approx(want[phase][0] * NS, abs=1e-15)
            assert d.sample_times[(n.node, phase)] == pytest.approx(want[phase][1] * NS,
                                                                    abs=1e-15)


def test_strike_deck_data_sources_by_name(decks):
    assert {c: decks[c][2].data_source for c in NEW_CELLS} == {DLX: "vd", DLR: "vd",
                                                               ICG: "vgate"}
    assert re.search(r"^VRESET_B reset_b 0 1\.8$", decks[DLR][2].text, re.M)
    assert not re.search(r"^VD ", decks[ICG][2].text, re.M)


def _first_key(d):
    return sorted(d.sample_times)[0]


def _replace(d, **kw):
    return dataclasses.replace(d, **kw)


DECK_PLANTS = {
    "sample before its strike": lambda d: _replace(d, sample_times={
        **d.sample_times, _first_key(d): d.sources[_first_key(d)][2] - 1e-10}),
    "sample after its transient": lambda d: _replace(d, sample_times={
        **d.sample_times, _first_key(d): d.stop_times[_first_key(d)] + 1e-12}),
    "sample at the opening's 50 % point": lambda d: _replace(d, sample_times={
        k: v + 25e-12 for k, v in d.sample_times.items()}),
    "a (node, phase) without a sample": lambda d: _replace(d, sample_times={
        k: v for k, v in d.sample_times.items() if k != _first_key(d)}),
    "stop past the deck's end": lambda d: _replace(d, stop_times={
        **d.stop_times, _first_key(d): d.tran[1] + 1e-9}),
    "the other data source": lambda d: _replace(
        d, data_source="vd" if d.data_source == "vgate" else "vgate"),
    "strike in the other phase": lambda d: _replace(d, sources={
        k: (v[0], v[1], v[2] + T / 2) for k, v in d.sources.items()}),
    "strike on a clock ramp": lambda d: _replace(d, sources={
        k: (v[0], v[1], v[2] + T / 4) for k, v in d.sources.items()}),
}


@pytest.mark.parametrize("cell", NEW_CELLS)
@pytest.mark.parametrize("plant", list(DECK_PLANTS))
def test_planted_deck_fault_is_found(decks, cell, plant):
    cs, nodes, d = decks[cell]
    assert deck_problems(cs, nodes, DECK_PLANTS[plant](d)), f"{cell}: planted '{plant}' passed"


def test_deck_check_fails_on_a_deck_without_clock(decks):
    cs, nodes, d = decks[DLX]
    text = re.sub(r"^VCLK .*$", "* no clock", d.text, flags=re.M)
    with pytest.raises(AssertionError, match="no VCLK PULSE line"):
        deck_problems(cs, nodes, dataclasses.replace(d, text=text))
