"""Storage-node finding by structure (omen_strike/kit/nodes.py)."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from omen_strike.errors import NetlistError
from omen_strike.kit import Kit, read_subckt
from omen_strike.kit.nodes import check_nodes_exist, clock_nets, find_loops, find_storage_nodes
from omen_strike.results import StorageNode

CASES = Path(__file__).parent / "cases"
DFF = "sky130_fd_sc_hd__dfxtp_1"

# Read from the kit's netlist of dfxtp_1: CLK -> a_27_47# (inverted)
# -> a_193_47# (same as CLK). Master: a_466_413# -> a_634_159# by an inverter
# (X6/X7), back through the clocked inverter X10/X2 (pfet gate a_27_47#) and
# X14/X15 (nfet gate a_193_47#): enabled at CLK = 1. Slave: a_891_413# ->
# a_1059_315# (X1/X9), back through X22/X0 (pfet gate a_193_47#) and X8/X12
# (nfet gate a_27_47#): enabled at CLK = 0.
DFF_NODES = [
    StorageNode("a_466_413#", "a_634_159#", "master", 1, 0),
    StorageNode("a_634_159#", "a_466_413#", "master", 1, 0),
    StorageNode("a_891_413#", "a_1059_315#", "slave", 0, 1),
    StorageNode("a_1059_315#", "a_891_413#", "slave", 0, 1),
]


@pytest.fixture(scope="module")
def dff():
    return read_subckt(Kit.from_env().cell_netlist, DFF)


def reversed_items(sub):
    return dataclasses.replace(sub, items=list(reversed(sub.items)))


def test_dfxtp_1(dff):
    assert find_storage_nodes(dff, "CLK") == DFF_NODES


def test_dfxtp_1_clock_nets(dff):
    assert clock_nets(dff, "CLK") == {"CLK": 0, "a_27_47#": 1, "a_193_47#": 0}


def test_clock_chain_of_two_inverters():
    sub = read_subckt(CASES / "latch_clock_at_rail.spice", "latch_clock_at_rail")
    assert clock_nets(sub, "GATE") == {"GATE": 0, "gn": 1, "gp": 0}


def test_dfxtp_1_device_order_does_not_matter(dff):
    # the master/slave choice on the same devices listed in the other order
    assert find_storage_nodes(reversed_items(dff), "CLK") == DFF_NODES


def test_dfxtp_1_ports_in_other_order(dff):
    sub = dataclasses.replace(dff, ports=list(reversed(dff.ports)))
    assert find_storage_nodes(sub, "CLK") == DFF_NODES


@pytest.mark.parametrize("case", ["plain_latch", "latch_clock_at_rail"])
def test_latch_opaque_at_gate_low(case):
    sub = read_subckt(CASES / f"{case}.spice", case)
    expect = [StorageNode("m", "mb", "latch", 0, 0), StorageNode("mb", "m", "latch", 0, 0)]
    assert find_storage_nodes(sub, "GATE") == expect
    assert find_storage_nodes(reversed_items(sub), "GATE") == expect


def test_clocked_inverter_kind_recorded():
    for case in ("plain_latch", "latch_clock_at_rail"):
        loops = find_loops(read_subckt(CASES / f"{case}.spice", case), "GATE")
        assert [(lp.a, lp.b, lp.level) for lp in loops] == [("m", "mb", 0)]


def test_latch_with_transmission_gate_feedback():
    sub = read_subckt(CASES / "latch_tg_feedback.spice", "latch_tg_feedback")
    assert find_storage_nodes(sub, "GATE") == [
        StorageNode("m", "mb", "latch", 1, 0), StorageNode("mb", "m", "latch", 1, 0)]


def test_no_loop_names_cell():
    sub = read_subckt(CASES / "no_loop.spice", "no_loop")
    with pytest.raises(NetlistError, match="cell no_loop: no latch loop"):
        find_storage_nodes(sub, "CLK")


def test_wrong_clock_pin_names_cell_and_pin(dff):
    with pytest.raises(NetlistError, match=f"cell {DFF}: clock pin GATE"):
        find_storage_nodes(dff, "GATE")


def test_data_pin_as_clock_finds_no_loop(dff):
    # with D taken as the clock, no clocked feedback is recognised
    with pytest.raises(NetlistError, match="no latch loop"):
        find_storage_nodes(dff, "D")


def test_missing_supply_port(dff):
    sub = dataclasses.replace(dff, ports=[p for p in dff.ports if p not in ("VGND", "VNB")])
    with pytest.raises(NetlistError, match="low"):
        find_storage_nodes(sub, "CLK")


def test_three_loops_is_an_error():
    sub = read_subckt(CASES / "three_latches.spice", "three_latches")
    assert len(find_loops(sub, "GATE")) == 3
    with pytest.raises(NetlistError, match="cell three_latches: 3 latch loops"):
        find_storage_nodes(sub, "GATE")


def test_two_loops_at_equal_distance_is_an_error():
    sub = read_subckt(CASES / "two_latches_tie.spice", "two_latches_tie")
    with pytest.raises(NetlistError, match="cannot tell master from slave"):
        find_storage_nodes(sub, "GATE")


def test_check_nodes_exist_passes(dff):
    check_nodes_exist(DFF, DFF_NODES, dff)


def rename_net(sub, old, new):
    def r(n):
        return new if n == old else n
    items = []
    for it in sub.items:
        if hasattr(it, "drain"):
            items.append(dataclasses.replace(it, drain=r(it.drain), gate=r(it.gate),
                                             source=r(it.source), bulk=r(it.bulk)))
        else:
            items.append(dataclasses.replace(it, nodes=tuple(r(n) for n in it.nodes)))
    return dataclasses.replace(sub, items=items)


def test_check_nodes_exist_names_the_missing_node(dff):
    # one of the four nodes renamed away, the others present
    sub = rename_net(dff, "a_891_413#", "a_999_999#")
    with pytest.raises(NetlistError) as exc:
        check_nodes_exist(DFF, DFF_NODES, sub)
    msg = str(exc.value)
    assert DFF in msg and "a_891_413#" in msg
    for other in ("a_466_413#", "a_634_159#", "a_1059_315#"):
        assert other not in msg


def test_check_nodes_exist_empty_netlist(dff):
    sub = dataclasses.replace(dff, items=[])
    with pytest.raises(NetlistError, match="a_466_413#"):
        check_nodes_exist(DFF, DFF_NODES, sub)


# ---------------------------------------------------------------- the built cells of the kit

import tomllib  # noqa: E402

from omen_strike import config  # noqa: E402

KIT_NODES = tomllib.loads((CASES / "kit_storage_nodes.toml").read_text())
CELLS = sorted(KIT_NODES)
LOOP_LABELS = {"flip-flop": ("master", "slave"), "latch": ("latch",), "clock gate": ("latch",)}


def expected_nodes(cell: str) -> list:
    e = KIT_NODES[cell]
    labels = [k for k in ("master", "slave", "latch") if k in e]
    out = []
    for i, label in enumerate(labels):
        lp = e[label]
        out += [StorageNode(lp["a"], lp["b"], label, lp["opaque"], i),
                StorageNode(lp["b"], lp["a"], label, lp["opaque"], i)]
    return out


@pytest.fixture(scope="module")
def kit_subs():
    path = Kit.from_env().cell_netlist
    return {c: read_subckt(path, c) for c in CELLS}


def test_fixture_names_the_built_cells():
    built = [c for c, s in config.cells().items() if s.built]
    assert sorted(built) == CELLS
    for c in CELLS:
        cs = config.cell(c)
        assert KIT_NODES[c]["clock_pin"] == cs.clock_pin
        # a flip-flop is labelled master and slave, a latch and the clock gate one latch loop
        assert tuple(k for k in KIT_NODES[c] if k != "clock_pin") == LOOP_LABELS[cs.family], c


def test_fixture_has_the_three_new_cells():
    new = {"sky130_fd_sc_hd__dlxtp_1": 0, "sky130_fd_sc_hd__dlrtp_2": 0,
           "sky130_fd_sc_hd__dlclkp_1": 1}
    for cell, opaque in new.items():
        assert set(KIT_NODES[cell]) == {"clock_pin", "latch"}
        assert KIT_NODES[cell]["latch"]["opaque"] == opaque


@pytest.mark.parametrize("cell", CELLS)
def test_kit_cell_nodes(kit_subs, cell):
    cs = config.cell(cell)
    assert find_storage_nodes(kit_subs[cell], cs.clock_pin, dict(cs.ties)) == expected_nodes(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_kit_cell_nodes_device_and_port_order(kit_subs, cell):
    cs = config.cell(cell)
    sub = dataclasses.replace(reversed_items(kit_subs[cell]),
                              ports=list(reversed(kit_subs[cell].ports)))
    assert find_storage_nodes(sub, cs.clock_pin, dict(cs.ties)) == expected_nodes(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_kit_cell_nodes_device_order_only(kit_subs, cell):
    cs = config.cell(cell)
    assert find_storage_nodes(reversed_items(kit_subs[cell]), cs.clock_pin,
                              dict(cs.ties)) == expected_nodes(cell)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
                                  "sky130_fd_sc_hd__dlrtp_2"])
def test_reset_loops_need_the_inactive_ties(kit_subs, cell):
    # with set and reset not held, the NAND / OAI gates are not known to invert
    cs = config.cell(cell)
    with pytest.raises(NetlistError, match=f"cell {cell}: no latch loop.*no tied pins"):
        find_storage_nodes(kit_subs[cell], cs.clock_pin, {})


def test_dlrtp_2_reset_held_active_finds_no_loop(kit_subs):
    # RESET_B = 0 holds a_711_307# at 1 through X2: the NAND no longer inverts a_560_47#
    cell = "sky130_fd_sc_hd__dlrtp_2"
    with pytest.raises(NetlistError, match=f"cell {cell}: no latch loop.*RESET_B = 0"):
        find_storage_nodes(kit_subs[cell], "GATE", {"RESET_B": 0})


def test_dlclkp_1_enable_pin_as_clock_finds_no_loop(kit_subs):
    # GATE is the clock gate's data input; taken as the clock no clocked feedback is seen
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__dlclkp_1: no latch loop"):
        find_storage_nodes(kit_subs["sky130_fd_sc_hd__dlclkp_1"], "GATE", {})


def test_latch_clock_nets_of_the_kit(kit_subs):
    # read from the kit netlist: each of the three cells has the pin's two-inverter chain
    for cell in ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2"):
        assert clock_nets(kit_subs[cell], "GATE") == {"GATE": 0, "a_27_47#": 1, "a_193_47#": 0}
    assert clock_nets(kit_subs["sky130_fd_sc_hd__dlclkp_1"], "CLK") == {
        "CLK": 0, "a_27_47#": 1, "a_193_47#": 0}


def test_reset_held_active_finds_no_loop(kit_subs):
    # RESET_B = 0 forces a_1283_21# high: the slave loop is gone, and the master's NAND feedback
    # is stuck too; the finder must not label anything
    cell = "sky130_fd_sc_hd__dfrtp_4"
    with pytest.raises(NetlistError, match="no latch loop.*RESET_B = 0"):
        find_storage_nodes(kit_subs[cell], "CLK", {"RESET_B": 0})


def test_dfbbn_1_rising_clock_pin_is_not_a_port(kit_subs):
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__dfbbn_1: clock pin CLK is not a port"):
        find_storage_nodes(kit_subs["sky130_fd_sc_hd__dfbbn_1"], "CLK", {"RESET_B": 1, "SET_B": 1})


def test_tie_of_a_missing_pin_names_it(kit_subs):
    with pytest.raises(NetlistError, match="tied pin\\(s\\) SCE are not ports"):
        find_storage_nodes(kit_subs["sky130_fd_sc_hd__dfxtp_1"], "CLK", {"SCE": 0})


def test_tied_clock_pin_is_an_error(kit_subs):
    with pytest.raises(NetlistError, match="clock pin CLK is also tied"):
        find_storage_nodes(kit_subs["sky130_fd_sc_hd__dfxtp_1"], "CLK", {"CLK": 1})


# ---------------------------------------------------------------- new structures, own netlists

LATCH_CASES = [("latch_nand_reset", {"RESET_B": 1}), ("latch_clocked_nand", {"RESET_B": 1}),
               ("latch_nor_set", {"SET": 0}), ("latch_clocked_nor", {"SET": 0})]


@pytest.mark.parametrize("case,ties", LATCH_CASES)
def test_loop_through_nand_or_nor_with_inactive_set_or_reset(case, ties):
    sub = read_subckt(CASES / f"{case}.spice", case)
    expect = [StorageNode("m", "mb", "latch", 0, 0), StorageNode("mb", "m", "latch", 0, 0)]
    assert find_storage_nodes(sub, "GATE", ties) == expect
    assert find_storage_nodes(reversed_items(sub), "GATE", ties) == expect


@pytest.mark.parametrize("case,ties", LATCH_CASES)
def test_loop_through_nand_or_nor_with_set_or_reset_active(case, ties):
    # the other input held at its controlling level: the gate no longer inverts, no loop
    sub = read_subckt(CASES / f"{case}.spice", case)
    active = {p: 1 - v for p, v in ties.items()}
    with pytest.raises(NetlistError, match=f"cell {case}: no latch loop"):
        find_storage_nodes(sub, "GATE", active)


@pytest.mark.parametrize("case,ties", LATCH_CASES)
def test_loop_through_nand_or_nor_not_held(case, ties):
    sub = read_subckt(CASES / f"{case}.spice", case)
    with pytest.raises(NetlistError, match=f"cell {case}: no latch loop"):
        find_storage_nodes(sub, "GATE", {})


def test_falling_edge_clock_pin():
    sub = read_subckt(CASES / "dff_negedge.spice", "dff_negedge")
    assert find_storage_nodes(sub, "CLK_N") == [
        StorageNode("m", "mb", "master", 0, 0), StorageNode("mb", "m", "master", 0, 0),
        StorageNode("s", "sb", "slave", 1, 1), StorageNode("sb", "s", "slave", 1, 1)]


RISING = [StorageNode("m", "mb", "master", 1, 0), StorageNode("mb", "m", "master", 1, 0),
          StorageNode("s", "sb", "slave", 0, 1), StorageNode("sb", "s", "slave", 0, 1)]


@pytest.mark.parametrize("ties", [{"SCE": 0}, {}, {"SCE": 1}])
def test_scan_mux_adds_no_loop(ties):
    sub = read_subckt(CASES / "dff_scan_mux.spice", "dff_scan_mux")
    assert find_storage_nodes(sub, "CLK", ties) == RISING
    assert len(find_loops(sub, "CLK", ties)) == 2


@pytest.mark.parametrize("ties", [{"DE": 1}, {}, {"DE": 0}])
def test_enable_mux_feeding_q_back_adds_no_loop(ties):
    sub = read_subckt(CASES / "dff_enable_mux.spice", "dff_enable_mux")
    assert find_storage_nodes(sub, "CLK", ties) == RISING
    assert len(find_loops(sub, "CLK", ties)) == 2


# ---------------------------------------------------- latches and a clock gate, own netlists

def sto_fwd(opaque: int, partner: str = "fwd") -> list:
    return [StorageNode("sto", partner, "latch", opaque, 0),
            StorageNode(partner, "sto", "latch", opaque, 0)]


def both_orders(sub):
    """The netlist as written, its devices reversed, and its devices and ports reversed."""
    return [sub, reversed_items(sub),
            dataclasses.replace(reversed_items(sub), ports=list(reversed(sub.ports)))]


def test_latch_of_clocked_inverters_transparent_while_high():
    # the written node sto sorts after its partner fwd: the pair is not taken in name order
    sub = read_subckt(CASES / "latch_high_clkinv.spice", "latch_high_clkinv")
    for s in both_orders(sub):
        assert find_storage_nodes(s, "GATE") == sto_fwd(0)
    assert [(lp.a, lp.b, lp.level) for lp in find_loops(sub, "GATE")] == [("sto", "fwd", 0)]


def test_latch_of_clocked_inverters_transparent_while_low():
    sub = read_subckt(CASES / "latch_low_clkinv.spice", "latch_low_clkinv")
    for s in both_orders(sub):
        assert find_storage_nodes(s, "GATE_N") == sto_fwd(1)
    assert clock_nets(sub, "GATE_N") == {"GATE_N": 0, "cb": 1, "ct": 0}


def test_latch_while_low_and_while_high_differ_only_in_the_opaque_level():
    high = find_loops(read_subckt(CASES / "latch_high_clkinv.spice", "latch_high_clkinv"), "GATE")
    low = find_loops(read_subckt(CASES / "latch_low_clkinv.spice", "latch_low_clkinv"), "GATE_N")
    assert [(lp.a, lp.b) for lp in high] == [(lp.a, lp.b) for lp in low] == [("sto", "fwd")]
    assert [lp.level for lp in high] == [0] and [lp.level for lp in low] == [1]


RESET_LATCHES = [("latch_high_nand_reset", "RESET_B", 1), ("latch_high_nor_reset", "RESET", 0)]


@pytest.mark.parametrize("case,pin,inactive", RESET_LATCHES)
def test_clocked_inverter_latch_with_reset_gate_inactive(case, pin, inactive):
    sub = read_subckt(CASES / f"{case}.spice", case)
    for s in both_orders(sub):
        assert find_storage_nodes(s, "GATE", {pin: inactive}) == sto_fwd(0)


@pytest.mark.parametrize("case,pin,inactive", RESET_LATCHES)
def test_clocked_inverter_latch_with_reset_gate_active(case, pin, inactive):
    # reset held active: the NAND / NOR output is stuck, the loop is gone
    sub = read_subckt(CASES / f"{case}.spice", case)
    for s in both_orders(sub):
        with pytest.raises(NetlistError,
                           match=f"cell {case}: no latch loop.*{pin} = {1 - inactive}"):
            find_storage_nodes(s, "GATE", {pin: 1 - inactive})


@pytest.mark.parametrize("case,pin,inactive", RESET_LATCHES)
def test_clocked_inverter_latch_with_reset_gate_not_held(case, pin, inactive):
    sub = read_subckt(CASES / f"{case}.spice", case)
    for s in both_orders(sub):
        with pytest.raises(NetlistError, match=f"cell {case}: no latch loop.*no tied pins"):
            find_storage_nodes(s, "GATE", {})


def test_clock_gate_latch_transparent_while_clk_low():
    # the output NAND of the latched enable and CLK adds no loop
    sub = read_subckt(CASES / "icg_nand_out.spice", "icg_nand_out")
    for s in both_orders(sub):
        assert find_storage_nodes(s, "CLK") == sto_fwd(1, "en")
        assert len(find_loops(s, "CLK")) == 1
    assert clock_nets(sub, "CLK") == {"CLK": 0, "cb": 1, "ct": 0}


def test_clock_gate_enable_as_clock_finds_no_loop():
    sub = read_subckt(CASES / "icg_nand_out.spice", "icg_nand_out")
    with pytest.raises(NetlistError, match="cell icg_nand_out: no latch loop"):
        find_storage_nodes(sub, "GATE")


def test_clock_gate_missing_clock_pin_names_it():
    sub = read_subckt(CASES / "icg_nand_out.spice", "icg_nand_out")
    with pytest.raises(NetlistError, match="cell icg_nand_out: clock pin GATE_N is not a port"):
        find_storage_nodes(sub, "GATE_N")
