"""Kit access (omen_strike/kit/pdk.py) and the SPICE reader (omen_strike/kit/netlist.py)."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from omen_strike.errors import KitError, NetlistError
from omen_strike.kit import Kit, parse_value, read_subckt

CASES = Path(__file__).parent / "cases"
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


# -- pdk.py ----------------------------------------------------------------------
def test_kit_paths(kit):
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    assert kit.name == "sky130A"
    assert kit.root == root
    assert kit.model_lib == root / "libs.tech/combined/sky130.lib.spice"
    assert kit.cell_netlist == root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit.liberty("tt_025C_1v80") == \
        root / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.magicrc == root / "libs.tech/magic/sky130A.magicrc"
    assert kit.mag(DFF) == root / f"libs.ref/sky130_fd_sc_hd/mag/{DFF}.mag"
    assert kit.gds.is_file() and kit.gds.suffix == ".gds"
    assert DFF in kit.cells


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.from_env("sky130A")


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.from_env("sky130A")


def test_unknown_kit_folder():
    with pytest.raises(KitError, match="nokit"):
        Kit.from_env("nokit")


def test_missing_kit_files(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = Kit.from_env("sky130A")
    with pytest.raises(KitError, match="sky130.lib.spice"):
        kit.model_lib
    with pytest.raises(KitError, match="sky130_fd_sc_hd.spice"):
        kit.cell_netlist
    with pytest.raises(KitError, match="sky130A.magicrc"):
        kit.magicrc
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd\.gds"):
        kit.gds


def test_missing_liberty_corner(kit):
    with pytest.raises(KitError, match="xx_999C_9v99"):
        kit.liberty("xx_999C_9v99")


def test_cell_not_in_library(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.mag("sky130_fd_sc_hd__nocell_1")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.check_cell("sky130_fd_sc_hd__nocell_1")


# -- netlist.py: numbers -----------------------------------------------------------
@pytest.mark.parametrize("text,value", [
    ("420000u", 0.42), ("1e+06u", 1.0), ("0.42", 0.42), ("150000u", 0.15), (".0877", 0.0877),
    ("150n", 150e-9), ("1meg", 1e6), ("2fF", 2e-15), ("0.12813f", 0.12813e-15),
    ("10k", 1e4), ("-3.5e-3", -3.5e-3), ("1.5e-15", 1.5e-15), ("0", 0.0), ("3mil", 3 * 25.4e-6),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "femto", "w", "1.2.3", "u5", "--1"])
def test_parse_value_rejects(text):
    with pytest.raises(ValueError):
        parse_value(text)


# -- netlist.py: reading ---------------------------------------------------------------
def test_read_kit_dff(kit):
    sub = read_subckt(kit.cell_netlist, DFF)
    assert sub.name == DFF
    assert sub.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(sub.devices) == 24 and sub.elements == []
    x9 = next(d for d in sub.devices if d.name == "X9")
    assert (x9.drain, x9.gate, x9.source, x9.bulk) == ("a_1059_315#", "a_891_413#", "VPWR", "VPB")
    assert x9.model == "sky130_fd_pr__pfet_01v8_hvt" and x9.polarity == "p"
    assert x9.params == {"w": pytest.approx(1.0), "l": pytest.approx(0.15)}
    assert x9.raw_params == {"w": "1e+06u", "l": "150000u"}
    x1 = next(d for d in sub.devices if d.name == "X1")
    assert x1.polarity == "n" and x1.params["w"] == pytest.approx(0.65)


def test_read_syntax_case():
    path = CASES / "netlist_syntax.spice"
    sub = read_subckt(path, "syntax_cell")
    assert sub.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    names = [it.name for it in sub.items]
    assert names == ["X1", "X2", "M3", "C1", "C2", "C3"]
    x1, x2, m3 = sub.devices
    assert x1.params == {"w": pytest.approx(0.42), "l": pytest.approx(0.15)}
    assert x2.params == {"w": pytest.approx(1.0), "l": pytest.approx(0.15), "ad": pytest.approx(0.169),
                         "as": pytest.approx(0.0877), "pd": pytest.approx(1.82),
                         "ps": pytest.approx(0.92)}
    assert m3.params["w"] == pytest.approx(0.42) and m3.params["l"] == pytest.approx(150e-9)
    c1, c2, c3 = sub.capacitors
    assert c1.nodes == ("Y", "VGND") and c1.value == pytest.approx(0.12813e-15)
    assert c2.nodes == ("A", "VNB") and c2.value == pytest.approx(1.5e-15)
    assert c3.value == 0.0
    assert x2.line == 12       # first physical line of a continued line
    # keywords in any case, subckt name in any case
    assert read_subckt(path, "SYNTAX_CELL").name == "syntax_cell"
    assert len(read_subckt(path, "other_cell").devices) == 1


def test_nets_order():
    sub = read_subckt(CASES / "plain_latch.spice", "plain_latch")
    nets = sub.nets()
    assert nets[:7] == sub.ports
    assert nets[7:] == ["gn", "m", "mb", "x1", "x2"]


def test_to_spice_round_trip(tmp_path):
    sub = read_subckt(CASES / "netlist_syntax.spice", "syntax_cell")
    order = list(reversed(sub.ports))
    out = tmp_path / "round.spice"
    out.write_text(sub.to_spice(port_order=order))
    again = read_subckt(out, "syntax_cell")
    assert again.ports == order
    assert [(d.name, d.terminals, d.model, d.params) for d in again.devices] == \
        [(d.name, d.terminals, d.model, d.params) for d in sub.devices]
    assert [(c.name, c.nodes, c.value) for c in again.elements] == \
        [(c.name, c.nodes, c.value) for c in sub.elements]


def test_to_spice_bad_port_order():
    sub = read_subckt(CASES / "plain_latch.spice", "plain_latch")
    with pytest.raises(NetlistError, match="GATE"):
        sub.to_spice(port_order=["D", "VGND", "VNB", "VPB", "VPWR", "Q"])
    with pytest.raises(NetlistError, match="CLK"):
        sub.to_spice(port_order=["D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"])


def test_absent_cell_names_file_and_cell():
    path = CASES / "plain_latch.spice"
    with pytest.raises(NetlistError) as exc:
        read_subckt(path, "sky130_fd_sc_hd__nocell_1")
    assert "plain_latch.spice" in str(exc.value) and "sky130_fd_sc_hd__nocell_1" in str(exc.value)


def test_missing_file():
    with pytest.raises(NetlistError, match="no_such_file.spice"):
        read_subckt(CASES / "no_such_file.spice", "plain_latch")


@pytest.mark.parametrize("case,line,word", [
    ("garbled_device", 4, "terminals"),
    ("garbled_capacitor", 4, "femto"),
    ("garbled_parameter", 3, "w="),
    ("missing_ends", 3, ".ends"),
])
def test_garbled_names_file_and_line(case, line, word):
    with pytest.raises(NetlistError) as exc:
        read_subckt(CASES / f"{case}.spice", case)
    msg = str(exc.value)
    assert f"{case}.spice:{line}" in msg and word in msg
