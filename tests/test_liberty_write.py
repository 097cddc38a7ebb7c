"""Liberty writer: read-back of the hand-made case, planted unit and rise/fall faults."""
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from omen_strike.errors import LibertyError
from omen_strike.liberty import write
from omen_strike.liberty.parse import read_library
from omen_strike.liberty.write import (WrittenArc, WrittenCell, WrittenLibrary, qcrit_min,
                                       readback_mismatches, render, write_library)

CASE_FILE = Path(__file__).parent / "cases" / "written_cell.json"


def case_library(**cell_changes) -> WrittenLibrary:
    """The hand-made library of tests/cases/written_cell.json."""
    d = json.loads(CASE_FILE.read_text())
    L, C = d["library"], d["cell"]
    tables = {k: (C["index_1_ns"], C["index_2_pf"], v) for k, v in C["tables"].items()}
    cell = WrittenCell(C["name"], C["area"], C["pins"], C["clock_pin"], C["data_pin"], C["output_pin"],
                       (WrittenArc("CLK", "Q", "rising_edge", "non_unate", tables),),
                       ff=tuple(C["ff"]), qcrit=C["qcrit"], qcrit_corner=C["qcrit_corner"])
    cell = replace(cell, **cell_changes)
    return WrittenLibrary(L["name"], L["corner"], L["vdd_v"], L["temp_c"], L["thresholds"], (cell,),
                          L["process"], L["tau_rise_ps"], L["tau_fall_ps"])


@pytest.fixture
def written(tmp_path):
    lib = case_library()
    return lib, write_library(lib, tmp_path / "case.lib")


def test_read_back_same_numbers(written):
    lib, path = written
    assert readback_mismatches(lib, read_library(path)) == []
    r = read_library(path)
    h = r.header
    assert (h.time_unit_s, h.cap_unit_f, h.voltage_unit_v) == (1e-9, 1e-12, 1.0)
    assert (h.nom_voltage_v, h.nom_temperature_c) == (1.8, 25.0)
    c = r.cell("omen_test_dff")
    assert c.pin("CLK").capacitance == 0.0018 and c.pin("CLK").clock
    assert c.ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    t = c.pin("Q").timings[0]
    case = json.loads(CASE_FILE.read_text())["cell"]
    for name, vals in case["tables"].items():
        tab = t.tables[name]
        assert tab.template == "omen_delay_3x3"
        assert tab.variables == ("input_net_transition", "total_output_net_capacitance")
        assert list(tab.index_1) == case["index_1_ns"] and list(tab.index_2) == case["index_2_pf"]
        assert [list(row) for row in tab.values] == vals
    assert float(c.attributes["omen_qcrit_min_fc"]) == 2.5
    assert "slave:n2:1:transparent=none" in c.attributes["omen_qcrit_node"]
    assert r.attribute("omen_pulse_tau_fall_ps").value == "50.0"
    assert ("omen_qcrit_min_fc", "cell", "float") in r.defines()


def test_templates_declared_per_grid_size(written):
    _, path = written
    r = read_library(path)
    assert set(r.templates) == {"omen_delay_3x3"}
    assert r.templates["omen_delay_3x3"][0] == ("input_net_transition", "total_output_net_capacitance")


def test_thresholds_copied_from_a_header(tmp_path):
    # thresholds chosen unlike the defaults, as a header of another kit could give them
    th = dict(case_library().thresholds, slew_lower_threshold_pct_rise=10.0,
              slew_upper_threshold_pct_rise=90.0, slew_derate_from_library=0.5)
    lib = replace(case_library(), thresholds=th)
    r = read_library(write_library(lib, tmp_path / "th.lib"))
    assert r.header.thresholds() == th


@pytest.mark.parametrize("order", [(3.0, 1.5), (1.5, 3.0)])
def test_qcrit_min_is_the_least_in_both_orders(order):
    q = {"a": order[0], "b": order[1], "c": None}
    assert qcrit_min(q) == 1.5
    assert qcrit_min({"a": None}) is None


def _swap(text: str, a: str, b: str) -> str:
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def _scale_values(text: str, table: str, factor: float) -> str:
    block = re.search(table + r' \("omen_delay_3x3"\) \{.*?\}', text, re.S).group(0)
    vals = re.search(r"values \((.*?)\);", block, re.S).group(1)
    scaled = re.sub(r"[0-9.]+(?:e-?\d+)?", lambda m: repr(float(m.group(0)) * factor), vals)
    return text.replace(block, block.replace(vals, scaled))


PLANTS = {
    "time unit 1ps": lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
    "capacitance unit ff": lambda t: t.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");'),
    "cell_rise in ps": lambda t: _scale_values(t, "cell_rise", 1000.0),
    "cell_rise and cell_fall swapped": lambda t: _swap(t, "cell_rise (", "cell_fall ("),
    "transitions swapped": lambda t: _swap(t, "rise_transition (", "fall_transition ("),
    "timing sense": lambda t: t.replace('timing_sense : "non_unate";', 'timing_sense : "positive_unate";'),
    "index axes swapped": lambda t: _swap(t, "index_1 (", "index_2 ("),
    "pin capacitance in fF": lambda t: t.replace("capacitance : 0.0017;", "capacitance : 1.7;"),
    "qcrit pC as fC": lambda t: t.replace("omen_qcrit_min_fc : 2.5;", "omen_qcrit_min_fc : 0.0025;"),
    "vdd": lambda t: t.replace("voltage : 1.8;", "voltage : 1.6;"),
    "slew threshold": lambda t: t.replace("slew_upper_threshold_pct_rise : 80.0;",
                                          "slew_upper_threshold_pct_rise : 70.0;"),
}


def assert_plant_caught(tmp_path, lib, plant, plants):
    """Render lib, apply plants[plant] to the text, and require the read-back to differ."""
    text = render(lib)
    patched = plants[plant](text)
    assert patched != text, f"the plant {plant!r} did not change the text"
    p = tmp_path / "patched.lib"
    p.write_text(patched)
    bad = readback_mismatches(lib, read_library(p))
    assert bad, f"planted fault {plant!r} not caught"


def assert_reads_back_clean(tmp_path, lib):
    p = tmp_path / "clean.lib"
    p.write_text(render(lib))
    assert readback_mismatches(lib, read_library(p)) == []


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_is_caught_by_read_back(tmp_path, plant):
    assert_plant_caught(tmp_path, case_library(), plant, PLANTS)


def test_unpatched_text_reads_back_clean(tmp_path):
    assert_reads_back_clean(tmp_path, case_library())


def test_write_library_raises_on_read_back_difference(tmp_path, monkeypatch):
    real = write.render
    monkeypatch.setattr(write, "render", lambda lib: _swap(real(lib), "cell_rise (", "cell_fall ("))
    with pytest.raises(LibertyError, match=r"arc CLK->Q cell_rise: values read back differ"):
        write_library(case_library(), tmp_path / "w.lib")


def _tables_with(name, index_1=None, index_2=None, values=None):
    case = json.loads(CASE_FILE.read_text())["cell"]
    tabs = {k: (case["index_1_ns"], case["index_2_pf"], v) for k, v in case["tables"].items()}
    i1, i2, v = tabs[name]
    tabs[name] = (index_1 or i1, index_2 or i2, values or v)
    return (WrittenArc("CLK", "Q", tables=tabs),)


@pytest.mark.parametrize("arcs, what", [
    (_tables_with("cell_fall", values=[[0.3, 0.3, float("nan")], [0.3, 0.3, 0.3], [0.3, 0.3, 0.3]]), "not finite"),
    (_tables_with("cell_fall", index_1=[0.01, 0.5, 0.1]), "not strictly increasing"),
    (_tables_with("cell_fall", values=[[0.3, 0.3, 0.3], [0.3, 0.3, 0.3]]), "not 3x3"),
    ((WrittenArc("D", "QN", tables={}),), "only arcs to the output pin"),
    ((WrittenArc("CLK", "Q", tables={"cell_rize": ((0.1, 0.2), (0.1, 0.2), ((1, 2), (3, 4)))}),), "unknown table"),
])
def test_bad_tables_name_cell_and_arc(arcs, what):
    with pytest.raises(LibertyError, match=f"cell omen_test_dff arc .*{what}"):
        render(case_library(arcs=arcs))


def test_bad_library_inputs_fail():
    lib = case_library()
    th = dict(lib.thresholds)
    del th["slew_derate_from_library"]
    with pytest.raises(LibertyError, match="thresholds lack slew_derate_from_library"):
        render(replace(lib, thresholds=th))
    with pytest.raises(LibertyError, match="not a Liberty name"):
        render(case_library(name="bad name"))
    with pytest.raises(LibertyError, match="exactly one of ff and latch"):
        render(case_library(latch=("GATE", "D")))
    with pytest.raises(LibertyError, match="qcrit node key"):
        render(case_library(qcrit={"a=b": 1.0}))
    with pytest.raises(LibertyError, match="no cells"):
        render(replace(lib, cells=()))


def test_latch_cell_reads_back(tmp_path):
    lib = case_library(name="omen_test_latch", ff=None, latch=("GATE", "D"), clock_pin="GATE",
                       pins={"GATE": 0.0018, "D": 0.0017},
                       arcs=(replace(case_library().cells[0].arcs[0], related_pin="GATE"),))
    r = read_library(write_library(lib, tmp_path / "latch.lib"))
    assert r.cell("omen_test_latch").latch.attributes == {"enable": "GATE", "data_in": "D"}


@pytest.mark.parametrize("factor, caught", [(1 + 2e-9, True), (1 - 2e-9, True),
                                            (1 + 5e-10, False), (1 - 5e-10, False)])
def test_read_back_tolerance_on_each_side(tmp_path, factor, caught):
    """readback_mismatches compares at rel=1e-9: a table value off by 2e-9 is caught."""
    lib = case_library()
    text = render(lib)
    old = '"0.32, 0.39, 0.64"'
    assert text.count(old) == 1
    p = tmp_path / "nudged.lib"
    p.write_text(text.replace(old, f'"0.32, {0.39 * factor!r}, 0.64"'))
    bad = readback_mismatches(lib, read_library(p))
    assert bool(bad) is caught, bad


# =========================================================================== five cells in one library
# Hand-made cells in the form of the five flip-flops the bench writes: the logic functions are
# typed here from the cell kinds of bench specification, section 2 (not read from the bench's
# configuration), the numbers are those of tests/cases/written_cell.json.

def _tables(names=None):
    case = json.loads(CASE_FILE.read_text())["cell"]
    tabs = {k: (case["index_1_ns"], case["index_2_pf"], v) for k, v in case["tables"].items()}
    return {k: tabs[k] for k in (names or tabs)}


CLEAR_TABLES = ("cell_fall", "fall_transition")
PRESET_TABLES = ("cell_rise", "rise_transition")


def five_cells() -> dict:
    t4 = _tables()
    clk = WrittenArc("CLK", "Q", "rising_edge", "non_unate", t4)
    clear = WrittenArc("RESET_B", "Q", "clear", "positive_unate", _tables(CLEAR_TABLES))
    return {
        "plain": WrittenCell("w_dff", 20.0, {"CLK": 0.0018, "D": 0.0017}, "CLK", "D", "Q", (clk,),
                             ff=("CLK", "D")),
        "reset": WrittenCell("w_dff_r", 25.0, {"CLK": 0.0018, "D": 0.0017, "RESET_B": 0.0035}, "CLK",
                             "D", "Q", (clk, clear), ff=("CLK", "D"), clear="!RESET_B"),
        "setreset": WrittenCell(
            "w_dff_sr_n", 32.5, {"CLK_N": 0.0019, "D": 0.0016, "RESET_B": 0.0034, "SET_B": 0.0036},
            "CLK_N", "D", "Q",
            (WrittenArc("CLK_N", "Q", "falling_edge", "non_unate", t4),
             clear, WrittenArc("SET_B", "Q", "preset", "negative_unate", _tables(PRESET_TABLES))),
            ff=("!CLK_N", "D"), clear="!RESET_B", preset="!SET_B", clear_preset_var1="H",
            clear_preset_var2="L", other_outputs=(("Q_N", "IQ_N"),)),
        "scan": WrittenCell("w_sdff", 26.0, {"CLK": 0.0018, "D": 0.0017, "SCD": 0.0015, "SCE": 0.0031},
                            "CLK", "D", "Q", (clk,), ff=("CLK", "(D&!SCE) | (SCD&SCE)")),
        "enable": WrittenCell("w_edff", 30.0, {"CLK": 0.0018, "D": 0.0017, "DE": 0.0024}, "CLK", "D",
                              "Q", (clk,), ff=("CLK", "(D&DE) | (IQ&!DE)")),
    }


def five_library(comment="hand-made five cells; Q_N of w_dff_sr_n has no timing group",
                 **changes) -> WrittenLibrary:
    cells = five_cells()
    for k, v in changes.items():
        cells[k] = v
    return replace(case_library(), name="omen_strike_five", cells=tuple(cells.values()), comment=comment)


def test_five_cells_read_back(tmp_path):
    lib = five_library()
    path = write_library(lib, tmp_path / "five.lib")
    r = read_library(path)
    assert r.cell_names() == ["w_dff", "w_dff_r", "w_dff_sr_n", "w_sdff", "w_edff"]
    assert r.attribute("comment").value == lib.comment
    sr = r.cell("w_dff_sr_n")
    assert sr.ff.attributes == {"clocked_on": "!CLK_N", "next_state": "D", "clear": "!RESET_B",
                                "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}
    assert [(n, p.direction, p.clock, p.function) for n, p in sr.pins.items()] == [
        ("CLK_N", "input", True, ""), ("D", "input", False, ""), ("RESET_B", "input", False, ""),
        ("SET_B", "input", False, ""), ("Q", "output", False, "IQ"), ("Q_N", "output", False, "IQ_N")]
    assert sr.pin("Q_N").timings == ()
    got = [(t.related_pin, t.timing_type, t.timing_sense, sorted(t.tables)) for t in sr.pin("Q").timings]
    assert got == [("CLK_N", "falling_edge", "non_unate", sorted(TABLE_NAMES_4)),
                   ("RESET_B", "clear", "positive_unate", sorted(CLEAR_TABLES)),
                   ("SET_B", "preset", "negative_unate", sorted(PRESET_TABLES))]
    assert r.cell("w_dff_r").ff.attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert r.cell("w_sdff").ff.attributes["next_state"] == "(D&!SCE) | (SCD&SCE)"
    assert r.cell("w_edff").ff.attributes["next_state"] == "(D&DE) | (IQ&!DE)"
    assert r.cell("w_edff").pin("DE").capacitance == 0.0024


TABLE_NAMES_4 = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _cell_block(text: str, name: str) -> tuple[int, int]:
    a = text.index(f'    cell ("{name}") {{')
    b = text.index('\n    cell ("', a + 1) if '\n    cell ("' in text[a + 1:] else len(text)
    return a, b


def _in_block(name: str, change):
    """A plant that changes the text of cell `name` only, with change(block) -> block."""
    def f(text):
        a, b = _cell_block(text, name)
        return text[:a] + change(text[a:b]) + text[b:]
    return f


def _in_cell(name: str, old: str, new: str):
    """A plant that changes the first `old` inside cell `name` only."""
    def change(block):
        assert old in block, (name, old)
        return block.replace(old, new, 1)
    return _in_block(name, change)


FIVE_PLANTS = {
    "clear dropped": _in_cell("w_dff_r", '            clear : "!RESET_B";\n', ""),
    "clear on the other pin": _in_cell("w_dff_sr_n", 'clear : "!RESET_B";', 'clear : "!SET_B";'),
    "clear polarity": _in_cell("w_dff_r", 'clear : "!RESET_B";', 'clear : "RESET_B";'),
    "preset and clear swapped": lambda t: _swap(t, 'clear : "!RESET_B";\n            preset : "!SET_B";',
                                                'clear : "!SET_B";\n            preset : "!RESET_B";'),
    "clear_preset_var1 H to L": _in_cell("w_dff_sr_n", 'clear_preset_var1 : "H";', 'clear_preset_var1 : "L";'),
    "clocked_on edge": _in_cell("w_dff_sr_n", 'clocked_on : "!CLK_N";', 'clocked_on : "CLK_N";'),
    "scan select swapped": _in_cell("w_sdff", '"(D&!SCE) | (SCD&SCE)"', '"(D&SCE) | (SCD&!SCE)"'),
    "enable hold dropped": _in_cell("w_edff", '"(D&DE) | (IQ&!DE)"', '"(D&DE)"'),
    "Q_N function": _in_cell("w_dff_sr_n", 'function : "IQ_N";', 'function : "IQ";'),
    "Q_N made an input": _in_cell("w_dff_sr_n", 'pin ("Q_N") {\n            direction : "output";',
                                  'pin ("Q_N") {\n            direction : "input";'),
    "clock flag on D as well": _in_cell("w_dff_sr_n", "capacitance : 0.0016;",
                                        'capacitance : 0.0016;\n            clock : "true";'),
    "clock flag dropped": _in_cell("w_edff", '            clock : "true";\n', ""),
    "clear arc tables rise for fall": _in_block("w_dff_r", lambda b: _swap_after(
        b, 'timing_type : "clear";', "cell_fall (", "cell_rise (")),
    "clear arc timing type preset": _in_cell("w_dff_r", 'timing_type : "clear";', 'timing_type : "preset";'),
    "preset arc sense": _in_cell("w_dff_sr_n", 'timing_sense : "negative_unate";',
                                 'timing_sense : "positive_unate";'),
    "clock arc edge": _in_cell("w_dff_sr_n", 'timing_type : "falling_edge";', 'timing_type : "rising_edge";'),
    "async pin capacitance in fF": _in_cell("w_dff_r", "capacitance : 0.0035;", "capacitance : 3.5;"),
    "comment": lambda t: t.replace("hand-made five cells", "hand-made six cells"),
    "cell order": lambda t: _swap(t, 'cell ("w_sdff")', 'cell ("w_edff")'),
}


def _swap_after(text: str, marker: str, a: str, b: str) -> str:
    """Swap the first a and b that come after marker."""
    i = text.index(marker)
    return text[:i] + _swap(text[i:], a, b)


@pytest.mark.parametrize("plant", sorted(FIVE_PLANTS))
def test_five_cell_planted_fault_is_caught_by_read_back(tmp_path, plant):
    assert_plant_caught(tmp_path, five_library(), plant, FIVE_PLANTS)


def test_five_cell_text_reads_back_clean(tmp_path):
    assert_reads_back_clean(tmp_path, five_library())


def test_write_library_raises_on_an_async_arc_difference(tmp_path, monkeypatch):
    real = write.render
    monkeypatch.setattr(write, "render", lambda lib: real(lib).replace(
        'timing_sense : "negative_unate";', 'timing_sense : "positive_unate";'))
    with pytest.raises(LibertyError, match=r"cell w_dff_sr_n arc SET_B->Q: timing_sense reads back as "
                                           r"'positive_unate', written 'negative_unate'"):
        write_library(five_library(), tmp_path / "w.lib")


def _sr(**changes):
    return replace(five_cells()["setreset"], **changes)


def _arcs_sr(i, **changes):
    arcs = list(five_cells()["setreset"].arcs)
    arcs[i] = replace(arcs[i], **changes)
    return tuple(arcs)


@pytest.mark.parametrize("cell, what", [
    (_sr(arcs=_arcs_sr(1, tables=_tables())), r"arc RESET_B->Q: a clear arc carries cell_fall, "
                                              r"fall_transition; given cell_fall, cell_rise"),
    (_sr(arcs=_arcs_sr(2, tables=_tables(CLEAR_TABLES))), r"arc SET_B->Q: a preset arc carries cell_rise"),
    (_sr(arcs=_arcs_sr(0, tables=_tables(CLEAR_TABLES))), r"arc CLK_N->Q: a falling_edge arc carries"),
    (_sr(arcs=_arcs_sr(1, timing_sense="negative_unate")),
     r"arc RESET_B->Q: timing_sense negative_unate but clear '!RESET_B' makes it positive_unate"),
    (_sr(arcs=_arcs_sr(2, timing_sense="positive_unate")),
     r"arc SET_B->Q: timing_sense positive_unate but preset '!SET_B' makes it negative_unate"),
    (_sr(arcs=_arcs_sr(0, timing_type="rising_edge")),
     r"arc CLK_N->Q: timing_type rising_edge but the ff is clocked_on '!CLK_N'"),
    (_sr(arcs=_arcs_sr(0, related_pin="D")), r"arc D->Q: a falling_edge arc is related to the clock pin CLK_N"),
    (_sr(arcs=_arcs_sr(1, timing_type="recovery_rising")), r"arc RESET_B->Q: timing_type 'recovery_rising' is none of"),
    (_sr(preset="!RESET_B"), r"arc SET_B->Q: related pin does not appear in the preset function"),
    (_sr(preset="", clear_preset_var1="", clear_preset_var2=""),
     r"arc SET_B->Q: a preset arc in a cell without a preset function"),
    (_sr(clear_preset_var1="Z"), r"clear_preset_var1 'Z' is none of L, H, N, T, X"),
    (_sr(preset=""), r"clear_preset_var1/2 without both a clear and a preset"),
    (_sr(other_outputs=(("D", "IQ_N"),)), r"output pin D is listed among the input pins"),
    (_sr(other_outputs=(("Q", "IQ_N"),)), r"output pins repeat"),
])
def test_bad_five_cell_inputs_fail_at_render(cell, what):
    with pytest.raises(LibertyError, match=f"cell w_dff_sr_n.*{what}"):
        render(five_library(setreset=cell))


@pytest.mark.parametrize("fn, sense", [("RESET_B", "negative_unate"), ("!RESET_B", "positive_unate")])
def test_clear_sense_follows_the_pin_polarity(tmp_path, fn, sense):
    """An active-high clear pin makes Q fall as it rises: negative_unate; active low: positive."""
    cell = replace(five_cells()["reset"], clear=fn)
    arcs = list(cell.arcs)
    arcs[1] = replace(arcs[1], timing_sense=sense)
    r = read_library(write_library(five_library(reset=replace(cell, arcs=tuple(arcs))), tmp_path / "c.lib"))
    assert r.cell("w_dff_r").pin("Q").timings[1].timing_sense == sense
    other = "positive_unate" if sense == "negative_unate" else "negative_unate"
    arcs[1] = replace(arcs[1], timing_sense=other)
    with pytest.raises(LibertyError, match=f"timing_sense {other} but clear"):
        render(five_library(reset=replace(cell, arcs=tuple(arcs))))
