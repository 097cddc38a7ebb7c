"""Liberty reader: the kit's tt Liberty, header errors, syntax errors with lines."""
import os
from pathlib import Path

import pytest

from omen_strike.errors import LibertyError
from omen_strike.liberty.parse import THRESHOLD_ATTRS, parse_text, read_library

CELL = "sky130_fd_sc_hd__dfxtp_1"


def _kit_lib(corner="tt_025C_1v80") -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's Liberty cannot be found"
    p = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    assert p.is_file(), f"{p} is missing"
    return p


@pytest.fixture(scope="module")
def kit():
    return read_library(_kit_lib())


def test_header_of_kit_tt(kit):
    h = kit.header
    assert h.time_unit_s == pytest.approx(1e-9)
    assert h.cap_unit_f == pytest.approx(1e-12)
    assert h.voltage_unit_v == 1.0
    assert h.input_threshold_pct_rise == 50 and h.output_threshold_pct_fall == 50
    assert h.slew_lower_threshold_pct_rise == 20 and h.slew_upper_threshold_pct_fall == 80
    assert h.slew_derate_from_library == 1.0
    # the corner name says 25 C and 1.80 V; the operating_conditions group must agree
    assert (h.nom_voltage_v, h.nom_temperature_c) == (1.8, 25.0)
    assert h.operating_conditions == "tt_025C_1v80"
    assert set(h.thresholds()) == set(THRESHOLD_ATTRS)


def test_kit_cell_dfxtp(kit):
    c = kit.cell(CELL)
    assert c.ff is not None and c.latch is None
    assert c.ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    assert c.pin("CLK").clock and c.pin("CLK").direction == "input"
    assert c.pin("D").rise_capacitance is not None and c.pin("D").fall_capacitance is not None
    q = c.pin("Q")
    assert q.direction == "output" and q.capacitance is None
    arcs = [t for t in q.timings if t.related_pin == "CLK"]
    assert len(arcs) == 1
    t = arcs[0]
    assert (t.timing_type, t.timing_sense) == ("rising_edge", "non_unate")
    assert set(t.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for tab in t.tables.values():
        assert tab.variables == ("input_net_transition", "total_output_net_capacitance")
        assert tab.axis_of("total_output_net_capacitance") == 2
        assert len(tab.values) == len(tab.index_1) == 7
        assert all(len(r) == len(tab.index_2) == 7 for r in tab.values)
    # a latch of the bench's list reads with its latch group
    lat = kit.cell("sky130_fd_sc_hd__dlxtp_1").latch
    assert lat is not None and lat.attributes == {"enable": "GATE", "data_in": "D"}


def test_same_tables_as_liberty_parser(kit):
    """The PyPI liberty-parser reads the same index and values for the dfxtp_1 CLK->Q arc."""
    from liberty.parser import LibertyParser
    p = LibertyParser()
    p.set_cell_name_filter(lambda n: n == CELL)
    other = p.parse_liberty(_kit_lib().read_text())
    cell = other.get_group("cell", CELL)
    q = cell.get_group("pin", "Q")
    timing = [g for g in q.get_groups("timing") if g["related_pin"] == "CLK"][0]
    mine = [t for t in kit.cell(CELL).pin("Q").timings if t.related_pin == "CLK"][0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = timing.get_group(name)
        assert list(mine.tables[name].index_1) == pytest.approx(list(g.get_array("index_1")[0]), rel=1e-12)
        assert list(mine.tables[name].index_2) == pytest.approx(list(g.get_array("index_2")[0]), rel=1e-12)
        theirs = g.get_array("values")
        assert [list(r) for r in mine.tables[name].values] == [pytest.approx(list(r), rel=1e-12) for r in theirs]


def test_unknown_cell_names_file(kit):
    with pytest.raises(LibertyError, match=r"tt_025C_1v80\.lib.*no cell 'nokit_cell'"):
        kit.cell("nokit_cell")


def test_truncated_header_fails_with_file_and_line(tmp_path):
    head = _kit_lib().read_text().splitlines(keepends=True)[:40]
    p = tmp_path / "truncated.lib"
    p.write_text("".join(head))
    with pytest.raises(LibertyError) as e:
        read_library(p)
    msg = str(e.value)
    assert str(p) in msg and ":40:" in msg and "missing '}'" in msg


def test_header_missing_slew_thresholds_fails(tmp_path):
    text = _kit_lib().read_text()
    lines = [ln for ln in text.splitlines(keepends=True)
             if not ln.lstrip().startswith(("slew_lower_threshold_pct", "slew_upper_threshold_pct"))]
    assert len(lines) == len(text.splitlines()) - 4
    p = tmp_path / "noslew.lib"
    p.write_text("".join(lines))
    with pytest.raises(LibertyError, match=r"noslew\.lib:1: .*lacks header attribute slew_lower_threshold_pct"):
        read_library(p)


@pytest.mark.parametrize("attr", THRESHOLD_ATTRS)
def test_each_threshold_is_required(tmp_path, attr):
    text = _small_lib().replace(f"{attr} : ", f"x_{attr} : ")
    p = tmp_path / "one_missing.lib"
    p.write_text(text)
    with pytest.raises(LibertyError, match=f"lacks header attribute {attr}"):
        read_library(p)


def _small_lib() -> str:
    return """library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  /* a comment
     over two lines */
  operating_conditions (typ) { voltage : 1.2; temperature : 27; }
  lu_table_template (t2) { variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition; index_1 ("1, 2"); index_2 ("1, 2"); }
  cell (c) {
    area : 1.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t2) { index_1 ("0.001, 0.01"); index_2 ("0.01, 0.1");
          values ("0.1, 0.2", \\
                  "0.3, 0.5"); }
      }
    }
  }
}
"""


def test_small_library_units_and_axis_order(tmp_path):
    p = tmp_path / "small.lib"
    p.write_text(_small_lib().replace('"1ns"', '"10ps"').replace("(1, pf)", "(1, ff)"))
    lib = read_library(p)
    assert lib.header.time_unit_s == pytest.approx(1e-11)
    assert lib.header.cap_unit_f == pytest.approx(1e-15)
    assert lib.header.slew_derate_from_library == 0.5
    assert (lib.header.nom_voltage_v, lib.header.nom_temperature_c) == (1.2, 27.0)
    t = lib.cell("c").pin("Y").timings[0]
    assert t.timing_type == "combinational" and t.timing_sense == "negative_unate"
    tab = t.tables["cell_rise"]
    # this template puts the load on index_1: the reader must say so
    assert tab.variables == ("total_output_net_capacitance", "input_net_transition")
    assert tab.axis_of("input_net_transition") == 2
    assert tab.values == ((0.1, 0.2), (0.3, 0.5))
    assert tab.line == 20   # the comment over two lines is counted


@pytest.mark.parametrize("bad, line, what", [
    ("pin (A) { direction : input; capacitance : 0.002; }",
     "pin (A) { direction : input; capacitance 0.002; }", "not followed by ':'"),
    ('values ("0.1, 0.2", \\', 'values ("0.1, 0.2, 0.7", \\', "values are"),
    ("area : 1.5;", "area : 1.5x;", "not a number"),
    ("index_2 (\"0.01, 0.1\")", "index_2 (\"0.1, 0.01\")", "not strictly increasing"),
    ("cell_rise (t2)", "cell_rise (t3)", "template 't3' is not defined"),
])
def test_garbled_lines_fail_with_line(tmp_path, bad, line, what):
    text = _small_lib()
    assert bad in text
    text = text.replace(bad, line)
    p = tmp_path / "garbled.lib"
    p.write_text(text)
    with pytest.raises(LibertyError, match=what) as e:
        read_library(p).cell("c")
    n = next(i for i, ln in enumerate(text.splitlines(), 1) if line.split("\\")[0] in ln)
    assert f"garbled.lib:{n}:" in str(e.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lib"):
        read_library(tmp_path / "nothing.lib")


def test_two_libraries_fail():
    with pytest.raises(LibertyError, match="exactly one library"):
        parse_text("library (a) { }\nlibrary (b) { }\n", "two.lib")


def test_unterminated_string_fails():
    with pytest.raises(LibertyError, match=r"open\.lib:2"):
        parse_text('library (a) {\n  comment : "abc;\n}\n', "open.lib")


def test_semicolon_may_be_left_out_at_end_of_line_or_group():
    g = parse_text('library (a) {\n  x : 1\n  pin (A) { direction : input }\n}\n', "semi.lib")
    assert g.simple("x").value == "1"
    assert next(g.subgroups("pin")).simple("direction").value == "input"
    with pytest.raises(LibertyError, match=r"semi2\.lib:2: attribute 'x': expected ';'"):
        parse_text('library (a) {\n  x : 1 ( 2\n}\n', "semi2.lib")
