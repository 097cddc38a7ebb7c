"""Test conditions of the strike decks of the five flip-flops (bench specification, section
5.2): data enables select D (DE = 1, SCE = 0), asynchronous set and reset inactive
(RESET_B = SET_B = 1), SCD at the complement of the stored value, the 2 fF load on every output,
the falling clock of dfbbn_1; and the stored state set per strike (D and SCD) by the striker.

Decks are built on the plain view (the kit's SPICE netlist): no Magic run, no ngspice run. The
striker is driven by a stand-in session that records what it is asked to alter and returns
waveforms in which Q holds the level D was set to.
"""
from __future__ import annotations

import re
from types import SimpleNamespace

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks.deck import _input_sources, strike_deck
from omen_strike.engine.session import Waves
from omen_strike.errors import OmenError, SimulationError
from omen_strike.kit import Kit, read_subckt
from omen_strike.kit.nodes import find_storage_nodes
from omen_strike.results import StrikeSpec
from omen_strike.strike import NodeStriker

FLOPS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
         "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1")
VDD = 1.8
# Expected DC sources besides VD, per bench specification, section 5.2 (read off the spec's
# words, not from the configuration): volts at nominal.
EXPECTED = {
    "sky130_fd_sc_hd__dfxtp_1": {},
    "sky130_fd_sc_hd__dfrtp_4": {"VRESET_B": VDD},
    "sky130_fd_sc_hd__dfbbn_1": {"VRESET_B": VDD, "VSET_B": VDD},
    "sky130_fd_sc_hd__sdfxtp_1": {"VSCE": 0.0, "VSCD": VDD},     # SCD = !D, D = 0 in the deck
    "sky130_fd_sc_hd__edfxtp_1": {"VDE": VDD},
}


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


def build(kit, cell, tmp_path):
    cs = config.cell(cell)
    nodes = find_storage_nodes(read_subckt(kit.cell_netlist, cell), cs.clock_pin, dict(cs.ties))
    return strike_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                       "plain", kit.model_lib, kit.cell_netlist, nodes, tmp_path / cell)


def dc_sources(text: str) -> dict:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(V\w+) \S+ 0 ([-0-9.e+]+)$", text, re.M)}


@pytest.mark.parametrize("cell", FLOPS)
def test_input_sources_follow_section_5_2(kit, tmp_path, cell):
    d = build(kit, cell, tmp_path)
    dc = dc_sources(d.text)
    got = {k: v for k, v in dc.items() if k not in ("VVPWR", "VVPB", "VVGND", "VVNB", "VD")}
    assert got == EXPECTED[cell]
    assert dc["VD"] == 0.0
    assert d.complement_sources == (("vscd",) if cell.endswith("sdfxtp_1") else ())


@pytest.mark.parametrize("cell", FLOPS)
def test_every_output_carries_the_load(kit, tmp_path, cell):
    d = build(kit, cell, tmp_path)
    loads = dict(re.findall(r"^CLOAD\w* (\S+) 0 (\S+)$", d.text, re.M))
    want = {"q": 2e-15, **({"q_n": 2e-15} if cell.endswith("dfbbn_1") else {})}
    assert {k: float(v) for k, v in loads.items()} == want
    assert d.other_outputs == (("q_n",) if cell.endswith("dfbbn_1") else ())


def test_dfbbn_1_clock_is_clk_n_falling(kit, tmp_path):
    d = build(kit, "sky130_fd_sc_hd__dfbbn_1", tmp_path)
    m = re.search(r"^VCLK (\S+) 0 PULSE\(([^)]*)\)", d.text, re.M)
    assert m and m.group(1) == "clk_n"
    v1, v2, delay, ramp = (float(x) for x in m.group(2).split()[:4])
    assert (v1, v2) == (VDD, 0.0)                 # starts high: the first edge falls
    assert delay + ramp / 2 == pytest.approx(2e-9)   # its 50 % point at T/2
    assert d.active == "falling" and d.clock_net == "clk_n"


def test_pin_without_rule_names_cell_and_pin():
    cs = config.cell("sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(OmenError, match="sky130_fd_sc_hd__dfxtp_1: no rule for input pin SCE"):
        _input_sources(["CLK", "D", "SCE", "VGND", "VPWR", "Q"], cs, "0", "1.8", VDD)


# ---------------------------------------------------------------- the state set per strike

class StandIn:
    """A DeckSession stand-in: records alters; Q and the node follow D's level."""

    def __init__(self, deck, q_follows=True):
        self.deck = deck
        self.altered = []
        self.transients = 0
        self.q_follows = q_follows

    def alter(self, element, param, value):
        self.altered.append((element, param, value))

    def set_pulse(self, source, t0, amp, tr, tf):
        self.altered.append((source, "exp", amp))

    def run(self, nets, senses=(), tstop=None):
        self.transients += 1
        d = [v for e, p, v in self.altered if e == self.deck.data_source and p == "dc"][-1]
        q = d if self.q_follows else VDD - d
        t = np.linspace(0, self.deck.tran[1] if tstop is None else tstop, 2001)
        clk = VDD * (np.sin(2 * np.pi * (t - 2e-9) / 4e-9) > 0)   # active edges at 2, 6, 10 ns
        if self.deck.active == "falling":
            clk = VDD - clk
        v = {n: np.full_like(t, q) for n in nets}
        v[self.deck.clock_net] = clk
        return Waves(time=t, v=v, i={s: np.zeros_like(t) for s in senses})


def spec(cell, node, state):
    return StrikeSpec(cell=cell, corner="nominal", option_set="default", view="plain",
                      node=node, latch="master", state=state, phase="opaque")


@pytest.mark.parametrize("state", [0, 1])
def test_striker_sets_d_to_the_state_and_scd_to_its_complement(kit, tmp_path, state):
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    d = build(kit, cell, tmp_path)
    s = StandIn(d)
    node = next(iter(d.sources))[0]
    NodeStriker(s, spec(cell, node, state)).prepare()
    dcs = {e: v for e, p, v in s.altered if p == "dc"}
    assert dcs == {"vd": VDD * state, "vscd": VDD * (1 - state)}


def test_striker_refuses_q_at_the_other_level(kit, tmp_path):
    # with no charge Q must hold the state: a deck whose Q does not is an error, never a result
    cell = "sky130_fd_sc_hd__edfxtp_1"
    d = build(kit, cell, tmp_path)
    s = StandIn(d, q_follows=False)
    node = next(iter(d.sources))[0]
    with pytest.raises(SimulationError, match="with no strike Q is .* not state 1"):
        NodeStriker(s, spec(cell, node, 1)).prepare()


def test_striker_records_q_n_beside_q(kit, tmp_path):
    cell = "sky130_fd_sc_hd__dfbbn_1"
    d = build(kit, cell, tmp_path)
    s = StandIn(d)
    node = next(iter(d.sources))[0]
    run = NodeStriker(s, spec(cell, node, 1)).prepare()
    assert set(run.others_v) == {"q_n"}
