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


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_is_caught_by_read_back(tmp_path, plant):
    lib = case_library()
    text = render(lib)
    patched = PLANTS[plant](text)
    assert patched != text, f"the plant {plant!r} did not change the text"
    p = tmp_path / "patched.lib"
    p.write_text(patched)
    bad = readback_mismatches(lib, read_library(p))
    assert bad, f"planted fault {plant!r} not caught"


def test_unpatched_text_reads_back_clean(tmp_path):
    lib = case_library()
    p = tmp_path / "clean.lib"
    p.write_text(render(lib))
    assert readback_mismatches(lib, read_library(p)) == []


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
