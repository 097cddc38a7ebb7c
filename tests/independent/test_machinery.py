"""The independent checks' own machinery, without the product's report: the relative
comparison, strike instants, node lists, the ngspice batch runs and their output, the Magic
script, deck templates and runs, netlist wrapping, Liberty reading, the cell cases against
the kit, the reading of the product's outputs; each at its limits and on missing or garbled
input, which must raise (never skip)."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from conftest import CELL

from .cells import (
    AsyncArc, CellCase, CLEAR_TABLES, GATE_BY_CELL, GateArc, GateCase, GATES, MORE, MORE_BY_CELL,
)
from .common import (
    CASES, CORNER, IndependentError, kit_netlist, MAX_NGSPICE, PIN_CAP_REL, rel_problems,
    STRIKE_MODEL_SET, T0_CLK, TABLES, TAU_F, TAU_R, THRESHOLDS, TIMING_REL, VDD, model_lib,
    own_section_lib, SPECIAL_FET_MARK,
)
from .decks import (
    async_arc_run, case, case_circuit, case_strike_t0, case_text, clock_arc_run, control_deck,
    CONTROL_END, control_timing_values, ControlRun, Copy, fill, full_ramp_s, _g, group_copies,
    input_sources, MORE_TMAX, MORE_TMAX_FAST, _pwl, settle_s, SETTLED_FRACTION, step_s,
    strike_circuit, strike_run, strike_t0, SUPPLIES, timing_copy, timing_deck,
)
from .extraction import EXTRACT_SCRIPT, extraction_problems, run_magic_script, subckt_of, wrap_cell
from .latch_decks import (
    clock_level, comb_arc_run, gate_circuit, gate_sources, gate_strike_circuit, gate_strike_run,
    gate_strike_times, HALF_S, kit_at, pin_caps_from, pin_charge_run, RAMP_S,
)
from .liberty_read import (
    arc_tables, _attr, cap_unit_pf, case_kit_tables, clk_q_arc, gate_kit_tables, group_one,
    header_thresholds, kit_cells_lib, liberty_header_text, one, parse_liberty_text,
    pin_capacitance_pf, read_liberty, time_unit_ns,
)
from .ngspice_batch import ngspice_procs, parse_control_meas, parse_meas, run_ngspice
from .nodes import case_nodes, gate_nodes, load_nodes
from .own_runs import eight_run, gate_report, Lat, need_timing, Product, run_latches
from .planted import _table


# ---------------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1's machinery, and what the checks of every cell share

def test_rel_gate_edges():
    for rel in (TIMING_REL, PIN_CAP_REL):
        assert rel_problems("x", 1 + rel * 0.999, 1.0, rel) == []
        assert rel_problems("x", 1 - rel * 0.999, 1.0, rel) == []
        assert rel_problems("x", 1 + rel * 1.001, 1.0, rel) != []
        assert rel_problems("x", 1 - rel * 1.001, 1.0, rel) != []
    for garbled in (None, float("nan"), float("inf"), "0.3", True):
        assert rel_problems("x", garbled, 1.0, TIMING_REL) != []
        assert rel_problems("x", 1.0, garbled, TIMING_REL) != []


def test_strike_instants():
    nodes = load_nodes()
    assert strike_t0(nodes["a_466_413#"], "opaque") == T0_CLK[1]
    assert strike_t0(nodes["a_466_413#"], "transparent") == T0_CLK[0]
    assert strike_t0(nodes["a_891_413#"], "opaque") == T0_CLK[0]
    assert strike_t0(nodes["a_891_413#"], "transparent") == T0_CLK[1]
    with pytest.raises(IndependentError, match="not opaque or transparent"):
        strike_t0(nodes["a_891_413#"], "hold")


def test_node_list_garbled(tmp_path):
    good = (CASES / "dfxtp_1_storage_nodes.toml").read_text()
    assert set(load_nodes()) == {"a_466_413#", "a_634_159#", "a_891_413#", "a_1059_315#"}
    cases = {
        "partner": (good.replace('partner = "a_634_159#"', 'partner = "a_891_413#"', 1), "partner"),
        "level": (good.replace('level = "Q"', 'level = "not Q"', 1), "partner"),
        "latch": (good.replace('opaque_while_clk = 0', 'opaque_while_clk = 1'), "opaque while CLK"),
        "missing": (good.replace('level = "Q"\n', '', 1), "lacks level"),
        "three": (good[:good.rindex("[[node]]")], "3 nodes"),
        "cell": (good.replace('cell = "sky130_fd_sc_hd__dfxtp_1"', 'cell = "nokit"'), "node list of"),
        "toml": (good + "\n[[node\n", "not TOML"),
    }
    check_node_list_garbled(good, cases, load_nodes, tmp_path)


def check_node_list_garbled(good: str, cases: dict, load, tmp_path: Path) -> None:
    """Each garbled text {name: (text, message)} of the node list `good`, written to a file,
    makes `load(file)` raise IndependentError matching its message; so does a missing
    file."""
    for name, (text, msg) in cases.items():
        assert text != good, name
        p = tmp_path / f"{name.replace(' ', '_')}.toml"
        p.write_text(text)
        with pytest.raises(IndependentError, match=msg):
            load(p)
    with pytest.raises(IndependentError, match="missing"):
        load(tmp_path / "absent.toml")


def test_parse_meas_missing_and_garbled():
    ok = "x\n  Measurements for Transient Analysis\n\nvq0 = 1.7e+00\nqi0 = -9.0e-15 from= 1 to= 2\n"
    assert parse_meas(ok, ["vq0", "qi0"], "deck") == {"vq0": 1.7, "qi0": -9.0e-15}
    with pytest.raises(IndependentError, match="vn0"):
        parse_meas(ok, ["vq0", "vn0"], "deck")
    with pytest.raises(IndependentError, match="no transient"):
        parse_meas("vq0 = 1.0\n", ["vq0"], "deck")
    with pytest.raises(IndependentError, match="failed"):
        parse_meas(ok + " .meas tran vn0 find v(sn0) at=9e-9 failed!\n", ["vq0"], "deck")
    with pytest.raises(IndependentError, match="missing: vq0"):
        parse_meas(ok.replace("1.7e+00", "nan"), ["vq0"], "deck")


def test_ngspice_run_folder_and_thread(tmp_path):
    deck = "* tiny\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 2n\n.meas tran va FIND v(a) AT=1n\n.end\n"
    assert run_ngspice(deck, tmp_path / "ok", ["va"]) == {"va": 1.0}
    assert "set num_threads=1" in (tmp_path / "ok" / ".spiceinit").read_text()
    with pytest.raises(FileExistsError):
        run_ngspice(deck, tmp_path / "ok", ["va"])          # a folder is never shared
    with pytest.raises(IndependentError, match="garbled"):
        run_ngspice(deck.replace("R1 a 0 1k", "R1 a 0 zz"), tmp_path / "garbled", ["va"])


def test_ngspice_procs(monkeypatch):
    monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", "2")
    assert ngspice_procs() == 2
    monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", "64")
    assert ngspice_procs() == MAX_NGSPICE
    monkeypatch.delenv("OMEN_STRIKE_TEST_JOBS")
    assert 1 <= ngspice_procs() <= MAX_NGSPICE
    for bad, msg in (("x", "not a whole number"), ("0", "at least 1")):
        monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", bad)
        with pytest.raises(IndependentError, match=msg):
            ngspice_procs()


def test_magic_script_fails_without_layout(tmp_path):
    """The own Magic script, run in a folder without the layout, fails by name."""
    with pytest.raises(IndependentError, match="no layout"):
        run_magic_script(tmp_path.resolve(), EXTRACT_SCRIPT)
    with pytest.raises(IndependentError, match="is not a cell name"):
        run_magic_script(tmp_path.resolve(), EXTRACT_SCRIPT, "nokit cell")
    with pytest.raises(IndependentError, match="script missing"):
        run_magic_script(tmp_path.resolve(), CASES / "no_such_script.tcl")


def test_fill_and_templates():
    with pytest.raises(IndependentError, match="NODE"):
        fill("a {{NODE}} b {{K}}", {"K": 1}, "t")
    for name in ("strike_head.sp", "strike_copy.sp", "timing.sp", "timing_copy.sp", "pincap.sp",
                 "extract_cell.tcl", "dfxtp_1_storage_nodes.toml", "control_head.sp",
                 "clock_arc_run.sp", "async_arc_run.sp", "strike_run.sp",
                 *(c.node_file.name for c in MORE)):
        text = case(name)
        assert not re.search(r'"/|/opt|/work|/home|/tmp', text), name      # no path of a machine
        if name in ("strike_head.sp", "timing.sp", "control_head.sp"):
            assert '.lib "{{MODEL_LIB}}" {{SECTION}}' in text and ".temp {{TEMP}}" in text, name
            assert ".options minbreak=1e-15 reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14" in text
    # one deck per model set
    th = dict({n: 50.0 for n in THRESHOLDS}, slew_lower_threshold_pct_rise=20.0)
    with pytest.raises(IndependentError, match="no span"):
        full_ramp_s(0.1, th, "fall")
    a = timing_copy("sanity", (), "s0", 0.01, 0.001, th, "continuous", "plain", "c")
    b = timing_copy("sanity", (), "s1", 0.01, 0.001, th, "discrete", "plain", "c")
    with pytest.raises(IndependentError, match="model sets"):
        timing_deck([a, b], Path("w.sp"), "mixed")
    groups = group_copies([a, b, a, a, a, a], 4)
    assert sorted(len(g) for g in groups) == [1, 2, 3]
    assert all(len({(c.model_set, c.view) for c in g}) == 1 for g in groups)
    with pytest.raises(IndependentError, match="template missing"):
        case("no_such_deck.sp")


def test_wrap_cell_garbled(tmp_path):
    good = tmp_path / "c.spice"
    good.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q n1 VGND VNB nfet w=1 l=0.15\n"
                    f"C0 n1 VGND 1f $ **FLOATING\n.ends\n")
    text, probes = wrap_cell(good, CELL, "w", ["n1"])
    assert ".subckt w_probe0 CLK D VGND VNB VPB VPWR Q n1" in text and "FLOATING" not in text
    reordered = tmp_path / "r.spice"
    reordered.write_text(good.read_text().replace("CLK D VGND", "D CLK VGND"))
    assert ".subckt w CLK D VGND VNB VPB VPWR Q" in wrap_cell(reordered, CELL, "w", [])[0]
    with pytest.raises(IndependentError, match="no node n9"):
        wrap_cell(good, CELL, "w", ["n9"])
    extra = tmp_path / "e.spice"
    extra.write_text(good.read_text().replace("VPWR Q", "VPWR Q QN"))
    with pytest.raises(IndependentError, match="not the kit's"):
        wrap_cell(extra, CELL, "w", [])
    noends = tmp_path / "n.spice"
    noends.write_text(good.read_text().replace(".ends\n", ""))
    with pytest.raises(IndependentError, match="no .ends"):
        wrap_cell(noends, CELL, "w", [])
    with pytest.raises(IndependentError, match="missing"):
        wrap_cell(tmp_path / "absent.spice", CELL, "w", [])


def test_extraction_problems_garbled(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q n1 VGND VNB nfet w=1 l=0.15\n.ends\n")
    good = tmp_path / "ext.spice"
    good.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n"
                    "X0 Q n1 VGND VNB nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\nC0 n1 VGND 1f\n.ends\n")
    assert extraction_problems(good, CELL, kit) == []
    for name, text, msg in (
            ("noad", good.read_text().replace("ad=0.1 ", ""), "lacks ad"),
            ("nocap", good.read_text().replace("C0 n1 VGND 1f\n", ""), "no wiring capacitor"),
            ("res", good.read_text().replace("C0 n1", "R0 n1 VGND 10\nC0 n1"), "resistors"),
            ("dev", good.read_text().replace("C0 n1", "X1 Q n1 VPWR VPB pfet ad=1 pd=1 as=1 ps=1 w=1 l=1\nC0 n1"),
             "2 devices")):
        p = tmp_path / f"{name}.spice"
        p.write_text(text)
        got = extraction_problems(p, CELL, kit)
        assert len(got) == 1 and msg in got[0], (name, got)


def test_liberty_reading_garbled():
    head = ('library (x) {\n time_unit : "1ns";\n capacitive_load_unit (1, "pf");\n'
            + "".join(f" {n} : 50.0;\n" for n in THRESHOLDS)
            + ' lu_table_template ("t") {\n variable_1 : "input_net_transition";\n'
              ' variable_2 : "total_output_net_capacitance";\n index_1 ("1, 2");\n index_2 ("1, 2");\n }\n')
    cell = (' cell ("' + CELL + '") {\n pin ("CLK") { direction : "input"; capacitance : 0.002; }\n'
            ' pin ("Q") { direction : "output"; function : "IQ";\n timing () { related_pin : "CLK";\n'
            ' timing_type : "rising_edge";\n'
            + "".join(f' {n} ("t") {{ index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1");'
                      f' values ("0.1, 0.2", "0.3, 0.4"); }}\n' for n in TABLES)
            + " }\n }\n }\n}\n")
    lib = parse_liberty_text(head + cell, "ok")
    assert header_thresholds(lib, "ok")["slew_derate_from_library"] == 50.0
    t = arc_tables(lib, CELL, "ok")["cell_fall"]
    assert t.at(1.5, 0.001) == 0.3 and t.at(0.01, 0.1) == 0.2 and t.at(0.02, 0.1) is None
    assert pin_capacitance_pf(lib, CELL, "CLK", "ok") == 0.002
    ff = parse_liberty_text((head + cell).replace('"1ns"', '"10ps"').replace('(1, "pf")', '(1, "ff")'), "ff")
    assert math.isclose(arc_tables(ff, CELL, "ff")["cell_fall"].at(0.015, 1e-6), 0.003)
    assert math.isclose(pin_capacitance_pf(ff, CELL, "CLK", "ff"), 2e-6)
    with pytest.raises(IndependentError, match="slew_derate_from_library"):
        header_thresholds(parse_liberty_text(head.replace("slew_derate_from_library", "slew_derate")
                                             + "}\n", "h"), "h")
    with pytest.raises(IndependentError, match="not a number"):
        header_thresholds(parse_liberty_text(head.replace("input_threshold_pct_rise : 50.0",
                                                          'input_threshold_pct_rise : "x5"') + "}\n", "h"), "h")
    with pytest.raises(IndependentError, match="time_unit"):
        time_unit_ns(parse_liberty_text(head.replace('"1ns"', '"1 furlong"') + "}\n", "u"), "u")
    with pytest.raises(IndependentError, match="capacitive_load_unit"):
        cap_unit_pf(parse_liberty_text(head.replace('"pf"', '"kg"') + "}\n", "u"), "u")
    with pytest.raises(IndependentError, match="liberty-parser"):
        parse_liberty_text(head + cell.replace("{", "", 1), "broken")
    with pytest.raises(IndependentError, match="cell_rise"):
        arc_tables(parse_liberty_text(head + cell.replace("cell_rise", "cell_bogus"), "g"), CELL, "g")
    with pytest.raises(IndependentError, match="variables"):
        arc_tables(parse_liberty_text((head + cell).replace('"input_net_transition"', '"time"'), "v"), CELL, "v")
    with pytest.raises(IndependentError, match="timing groups"):
        clk_q_arc(parse_liberty_text(head + cell, "k"), CELL, "k", "falling_edge")
    with pytest.raises(IndependentError, match="no cell group"):
        liberty_header_text(head, "h")
    with pytest.raises(IndependentError, match="missing"):
        read_liberty(Path("no_such.lib"))


# ---------------------------------------------------------------------------------------
# The four more flip-flops: conditions, decks and gates without the product's report

def test_more_cases_match_kit():
    """CellCase against the kit: the ports it drives are the kit netlist's inputs (every
    input has a source), its outputs are the kit's, the kit's Liberty has each arc (the
    clock arc's group of the active edge, the clear and preset groups) and clocks the ff
    group on the active edge; the node list files name the same clock pin and edge."""
    kit = kit_cells_lib()
    for case in MORE:
        ports, _ = subckt_of(kit_netlist(), case.cell)
        for fam in ("clock", "strike"):
            lines = input_sources(case, ports, fam)
            assert len(lines) == len(ports) - 4 - len(case.outputs), (case.cell, fam, lines)
        for a in case.async_arcs:
            assert any(l.startswith(f"V{a.pin.lower()} ") and "PWL" in l
                       for l in input_sources(case, ports, "async", a.pin)), a
        assert set(case.outputs) <= set(ports) and "D" in ports and case.clock_pin in ports
        tables = case_kit_tables(kit, case, "kit")
        assert set(tables) == set(case.arcs)
        for a in case.arcs:
            assert tuple(tables[a]) == case.arc_tables_wanted(a)
        ff = group_one(group_one(kit, "cell", case.cell, "kit"), "ff", None, "kit")
        want = case.clock_pin if case.active == "rising" else f"!{case.clock_pin}"
        assert one(ff, "clocked_on", "kit").replace(" ", "") == want, case.cell
        assert set(case_nodes(case)) and case.node_file.is_file()
    # an arc the kit's cell has not, or of the wrong timing type: named, never skipped
    d = MORE_BY_CELL["sky130_fd_sc_hd__dfrtp_4"]
    with pytest.raises(IndependentError, match="0 timing groups related to SET_B"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "rising", async_arcs=(AsyncArc("SET_B", "preset", "rise"),)), "kit")
    with pytest.raises(IndependentError, match="related to RESET_B of preset"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "rising", async_arcs=(AsyncArc("RESET_B", "preset", "rise"),)), "kit")
    with pytest.raises(IndependentError, match="related to CLK of falling_edge"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "falling"), "kit")


def test_more_node_lists_garbled(tmp_path):
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfbbn_1"]
    good = case.node_file.read_text()
    assert set(case_nodes(case)) == {"a_473_413#", "a_647_21#", "a_1256_413#", "a_1415_315#"}
    cases = {
        "edge": (good.replace('active_edge = "falling"', 'active_edge = "rising"'), "node list of"),
        "clock": (good.replace('clock_pin = "CLK_N"', 'clock_pin = "CLK"'), "node list of"),
        "levels": (good.replace("opaque_while_clk = 0", "opaque_while_clk = 2").replace(
            "opaque_while_clk = 1", "opaque_while_clk = 0").replace("opaque_while_clk = 2",
                                                                    "opaque_while_clk = 1"),
                   "opaque while CLK_N is 0"),
        "partner": (good.replace('partner = "a_647_21#"', 'partner = "a_1415_315#"'), "partner"),
    }
    check_node_list_garbled(good, cases, lambda p: case_nodes(case, p), tmp_path)


def test_more_strike_instants():
    """1.5 ns while the clock is at its active level, 3.5 ns while idle: for dfbbn_1
    (falling CLK_N) the master holds while CLK_N is 0, so its opaque strike is at 1.5 ns."""
    for short, master_opaque in (("dfbbn_1", 1.5e-9), ("dfrtp_4", 1.5e-9)):
        case = MORE_BY_CELL["sky130_fd_sc_hd__" + short]
        nodes = case_nodes(case)
        m = next(n for n in nodes.values() if n.latch == "master")
        s = next(n for n in nodes.values() if n.latch == "slave")
        assert case_strike_t0(case, m, "opaque") == master_opaque == case_strike_t0(case, s, "transparent")
        assert case_strike_t0(case, s, "opaque") == 3.5e-9 == case_strike_t0(case, m, "transparent")
        with pytest.raises(IndependentError, match="not opaque or transparent"):
            case_strike_t0(case, m, "hold")


def test_parse_control_meas_missing_and_garbled():
    ok = f"x\ndrise_p0            =  2.7e-10 targ= 1e-9 trig= 7e-10\nqa_p0 = 1.0e-03\n{CONTROL_END}\n"
    assert parse_control_meas(ok, ["drise_p0", "qa_p0"], "d", CONTROL_END) == {"drise_p0": 2.7e-10, "qa_p0": 1e-3}
    with pytest.raises(IndependentError, match="missing: qb_p0"):
        parse_control_meas(ok, ["qb_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="did not reach its end"):
        parse_control_meas(ok.replace(CONTROL_END, ""), ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="failed"):
        parse_control_meas(ok + " meas tran qz_p0 find v(q) at=5e-09 failed!\n", ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="Error"):
        parse_control_meas("Error: measure  qz_p0  find(AT) : out of interval\n" + ok, ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="more than once"):
        parse_control_meas("qa_p0 = 2.0\n" + ok, ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="missing: qa_p0"):
        parse_control_meas(ok.replace("1.0e-03", "nan"), ["qa_p0"], "d", CONTROL_END)


def _run(kind: str, arc=None) -> ControlRun:
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_derate_from_library=1.0)
    return ControlRun(kind, "p0", "", [], 1.0, (), {"th": th, "arc": arc})


def test_settle_gate_edges():
    """Q within 1 % of vdd of its rail before each measured edge and at the end: just
    inside passes, just outside raises naming the instant."""
    lo_in, lo_out = 0.999 * SETTLED_FRACTION * VDD, 1.001 * SETTLED_FRACTION * VDD
    hi_in, hi_out = VDD - lo_in, VDD - lo_out
    base = {"drise_p0": 3e-10, "dfall_p0": 3e-10, "trise_p0": 2e-11, "tfall_p0": 2e-11,
            "qa_p0": lo_in, "qb_p0": hi_in, "qz_p0": lo_in}
    v = control_timing_values(base, _run("clock"))
    assert math.isclose(v["cell_rise"], 0.3) and math.isclose(v["fall_transition"], 0.02)
    for name, bad, msg in (("qa_p0", lo_out, "before edge A"), ("qb_p0", hi_out, "before edge B"),
                           ("qz_p0", lo_out, "at the stop time")):
        with pytest.raises(IndependentError, match=msg):
            control_timing_values(dict(base, **{name: bad}), _run("clock"))
    clear, preset = AsyncArc("RESET_B", "clear", "fall"), AsyncArc("SET_B", "preset", "rise")
    a = {"d_p0": 3e-10, "t_p0": 2e-11, "qa_p0": hi_in, "qz_p0": lo_in}
    assert set(control_timing_values(a, _run("async", clear))) == {"cell_fall", "fall_transition"}
    with pytest.raises(IndependentError, match="before the pin falls"):
        control_timing_values(dict(a, qa_p0=hi_out), _run("async", clear))
    with pytest.raises(IndependentError, match="at the stop time"):
        control_timing_values(dict(a, qz_p0=lo_out), _run("async", clear))
    p = {"d_p0": 3e-10, "t_p0": 2e-11, "qa_p0": lo_in, "qz_p0": hi_in}
    assert set(control_timing_values(p, _run("async", preset))) == {"cell_rise", "rise_transition"}
    with pytest.raises(IndependentError, match="before the pin falls"):
        control_timing_values(dict(p, qa_p0=lo_out), _run("async", preset))


def test_more_decks_fill_and_step():
    """The runs and decks of the four cells fill every placeholder; the step rule picks
    1 ps below 40 ps of the kit's transition (0.039 ns) and 2 ps above (0.041 ns); a point off the kit's grid,
    a missing template, a PWL going back in time and an input pin with no rule raise."""
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfbbn_1"]
    fast = lambda a, b: 0.039 if b < 0.001 else 0.041     # noqa: E731
    kit = {case.clock_arc: {n: _table(tr, ld, (lambda a, b: 0.3) if n.startswith("cell") else fast)
                            for n in TABLES}}
    for a in case.async_arcs:
        kit[a.arc] = {n: _table(tr, ld, (lambda a, b: 0.3) if n.startswith("cell") else fast) for n in a.tables}
    assert step_s(kit[case.clock_arc], 0.01, 0.0005) == MORE_TMAX_FAST
    assert step_s(kit[case.clock_arc], 0.01, 0.01) == MORE_TMAX
    with pytest.raises(IndependentError, match="not on the kit's table grid"):
        settle_s(case, kit, [case.clock_arc], 0.02, 0.01)
    ports, _ = subckt_of(kit_netlist(), case.cell)
    runs = [clock_arc_run(case, "p0", 1.5, 0.1, th, kit, ()),
            async_arc_run(case, case.async_arcs[1], "p1", 0.01, 0.0005, th, kit, ())]
    assert "FALL=1 TD=" in runs[0].block and "alter @vclk_n[pwl]" in runs[0].block
    assert "alter @vset_b[pwl]" in runs[1].block and "RISE=1" in runs[1].block
    deck = control_deck(case, "t", "continuous", Path("w.sp"),
                        case_circuit(case, ports, "c", "async", pin="SET_B"), runs[1:])
    assert not re.findall(r"\{\{\w+\}\}", deck) and "clq_n q_n 0 2e-15" in deck.lower() and CONTROL_END in deck
    nodes = case_nodes(case)
    n = nodes["a_473_413#"]
    cp = Copy("b0", n.name, n.latch, 1, "opaque", case_strike_t0(case, n, "opaque"), 10.0, n.holds(1) == 0)
    sr = strike_run(case, {n.name: 0, "a_647_21#": 1}, cp)
    assert "alter @i1[exp] = [ 0 0 " in sr.block and "FALL=2" in sr.block and not re.findall(r"\{\{\w+\}\}", sr.block)
    assert "PULSE(1.8 0 0.475n" in strike_circuit(case, ports, "c", {n.name: 0})
    with pytest.raises(IndependentError, match="not increasing"):
        _pwl([(0, 0), (1e-9, 1), (1e-9, 0)])
    with pytest.raises(IndependentError, match="template missing"):
        case_text("no_such_run.sp")
    no_tie = CellCase(case.cell, "CLK_N", "falling", ties=(("RESET_B", 1),), outputs=("Q", "Q_N"))
    with pytest.raises(IndependentError, match="no source for input pin SET_B"):
        input_sources(no_tie, ports, "clock")


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate: conditions, decks and gates without the product's report

def test_latch_cases_match_kit():
    """GateCase against the kit: every input pin of the kit netlist has a source in the
    strike and combinational circuits; the kit's Liberty has each arc with its timing type
    and the tables wanted; the latch group's enable (GATE: transparent while high), data_in
    D and clear (!RESET_B, dlrtp_2); the clock gate's latch_posedge cell (its latch
    transparent while CLK is low) with GATE the enable pin and GCLK = CLK * M0; the node
    lists name the same pin and level."""
    kit = kit_cells_lib()
    for gc in GATES:
        ports, _ = subckt_of(kit_netlist(), gc.cell)
        n_inputs = len(ports) - len(SUPPLIES) - 1
        assert len(gate_sources(gc, ports, "strike")) == n_inputs, gc.cell
        for a in gc.arc_specs:
            if a.kind == "comb":
                assert len(gate_sources(gc, ports, "comb", a.related)) == n_inputs, (gc.cell, a)
        tables = gate_kit_tables(kit, gc, "kit")
        assert set(tables) == set(gc.arcs)
        for a in gc.arc_specs:
            assert tuple(tables[a.arc]) == a.tables
        cell = group_one(kit, "cell", gc.cell, "kit")
        if gc.family == "latch":
            latch = group_one(cell, "latch", None, "kit")
            assert one(latch, "enable", "kit").replace(" ", "") == ("GATE" if gc.transparent_while else "!GATE")
            assert one(latch, "data_in", "kit") == gc.data_pin
            clear = [a.related for a in gc.arc_specs if a.kind == "async"]
            assert (_attr(latch, "clear") or "").replace(" ", "") == "".join(f"!{p}" for p in clear)
            assert set(gc.ties) == {(p, 1) for p in clear}
        else:
            assert one(cell, "clock_gating_integrated_cell", "kit") == "latch_posedge"
            assert gc.transparent_while == 0
            gate = group_one(cell, "pin", gc.data_pin, "kit")
            assert one(gate, "clock_gate_enable_pin", "kit") == "true"
            clk = group_one(cell, "pin", gc.clock_pin, "kit")
            assert one(clk, "clock_gate_clock_pin", "kit") == "true"
            out = group_one(cell, "pin", gc.output, "kit")
            assert one(out, "state_function", "kit").replace(" ", "") == f"({gc.clock_pin}*M0)"
        assert len(gate_nodes(gc)) == 2
    d = GATE_BY_CELL["sky130_fd_sc_hd__dlxtp_1"]
    with pytest.raises(IndependentError, match="0 timing groups related to RESET_B of clear"):
        gate_kit_tables(kit, GateCase(d.cell, "latch", "GATE", 1, "D", "Q",
                                      (GateArc("RESET_B", "Q", "clear", "async", CLEAR_TABLES),)), "kit")
    with pytest.raises(IndependentError, match="related to D of rising_edge"):
        gate_kit_tables(kit, GateCase(d.cell, "latch", "GATE", 1, "D", "Q",
                                      (GateArc("D", "Q", "rising_edge", "enable"),)), "kit")
    with pytest.raises(IndependentError, match="no source for input pin RESET_B"):
        gate_sources(GateCase("sky130_fd_sc_hd__dlrtp_2", "latch", "GATE", 1, "D", "Q", ()),
                     subckt_of(kit_netlist(), "sky130_fd_sc_hd__dlrtp_2")[0], "strike")


def test_latch_node_lists_garbled(tmp_path):
    gc = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"]
    good = gc.node_file.read_text()
    assert set(gate_nodes(gc)) == {"a_476_413#", "a_642_307#"}
    for c in GATES:
        assert {n.latch for n in gate_nodes(c).values()} == {"latch"}
    cases = {
        "level": (good.replace("transparent_while = 0", "transparent_while = 1"), "not the node list of"),
        "clock": (good.replace('clock_pin = "CLK"', 'clock_pin = "GATE"'), "not the node list of"),
        "opaque": (good.replace("opaque_while_clk = 1", "opaque_while_clk = 0"), "opaque while CLK is 0"),
        "master": (good.replace('latch = "latch"', 'latch = "master"', 1), "one loop"),
        "partner": (good.replace('partner = "a_642_307#"', 'partner = "a_476_413#"'), "partner"),
        "same level": (good.replace('level = "not Q"', 'level = "Q"'), "partner"),
        "third": (good + '\n[[node]]\nname = "a_27_47#"\nlatch = "latch"\nopaque_while_clk = 1\n'
                  'partner = "a_642_307#"\nlevel = "Q"\n', "3 nodes"),
        "no level": (good.replace('level = "Q"\n', ""), "lacks level"),
        "not toml": (good.replace("cell =", "cell"), "not TOML"),
    }
    check_node_list_garbled(good, cases, lambda p: gate_nodes(gc, p), tmp_path)


def test_latch_strike_instants():
    """The strike instants are mid-phase at the loop's level, and each sampling instant is
    the one of bench specification, section 5.4: a latch where its enable starts to open
    it at the end of the opaque phase of the strike or of the one after; the clock gate
    where CLK starts to fall after a CLK-high strike, and mid-way through the next
    CLK-high phase after a CLK-low strike."""
    eps, tiny = 1e-12, 1e-6

    def at(t, v):
        return abs(clock_level(t) - v) < tiny
    for gc in GATES:
        nodes = gate_nodes(gc)
        for n in nodes.values():
            for ph in ("opaque", "transparent"):
                t0, ts = gate_strike_times(gc, n, ph)
                v = VDD * (gc.transparent_while if ph == "transparent" else 1 - gc.transparent_while)
                assert at(t0, v), (gc.cell, ph)
                # mid-phase: the clock at that level from one ramp after the phase's start to
                # one ramp before its end, and at the other level a ramp outside those
                assert at(t0 - HALF_S / 2 + 2 * RAMP_S, v) and at(t0 + HALF_S / 2 - 2 * RAMP_S, v)
                assert at(t0 - HALF_S / 2 - 2 * RAMP_S, VDD - v) and at(t0 + HALF_S / 2 + 2 * RAMP_S, VDD - v)
                if gc.family == "latch":
                    # opaque (enable low) at the reading, the enable starting to rise there
                    assert at(ts, 0.0) and clock_level(ts + eps) > 0.01, (gc.cell, ph)
                    assert ts - t0 == pytest.approx(HALF_S / 2 if ph == "opaque" else 3 * HALF_S / 2,
                                                    abs=RAMP_S)
                elif ph == "opaque":
                    assert at(ts, VDD) and clock_level(ts + eps) < VDD - 0.01
                    assert ts - t0 == pytest.approx(HALF_S / 2 - RAMP_S / 2)
                else:
                    assert at(ts, VDD) and ts - t0 == pytest.approx(HALF_S)
        with pytest.raises(IndependentError, match="not opaque or transparent"):
            gate_strike_times(gc, next(iter(nodes.values())), "hold")
    for gc, node, want in ((GATES[0], "a_560_47#", [5e-9, 5.975e-9, 7e-9, 9.975e-9]),
                           (GATES[1], "a_711_307#", [5e-9, 5.975e-9, 7e-9, 9.975e-9]),
                           (GATES[2], "a_642_307#", [3e-9, 3.975e-9, 5e-9, 7e-9])):
        got = [t for p in ("opaque", "transparent") for t in gate_strike_times(gc, gate_nodes(gc)[node], p)]
        assert got == pytest.approx(want, rel=1e-12), (gc.cell, got)
    with pytest.raises(IndependentError, match="is opaque while"):
        gate_strike_times(GATES[2], gate_nodes(GATES[0])["a_560_47#"], "opaque")


def test_latch_decks_fill():
    """The strike and combinational runs fill every placeholder: the stored value on D or
    GATE, the output read at the sampling instant, 2 fF on the output; a comb run drives
    its pin with the table's ramps and holds the other pin at vdd; the two-edge and
    asynchronous runs of the latches fill too; a point off the kit's grid raises."""
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    icg, dlr = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"], GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"]
    nodes = gate_nodes(icg)
    n = nodes["a_642_307#"]
    t0, _ = gate_strike_times(icg, n, "transparent")
    cp = Copy("b0", n.name, n.latch, 1, "transparent", t0, 10.0, n.holds(1) == 0)
    sr = gate_strike_run(icg, {"a_476_413#": 0, n.name: 1}, cp)
    assert not re.findall(r"\{\{\w+\}\}", sr.block)
    assert "alter vgate dc = 1.8" in sr.block and "FIND v(gclk) AT=7e-09" in sr.block
    assert "alter @i0[exp] = [ 0 0 " in sr.block
    assert f"alter @i1[exp] = [ 0 {-10e-15 / (TAU_F - TAU_R):.9g} 5e-09 5p 5e-09 50p ]" in sr.block
    assert "tran 1p 7.05e-09 0 1p" in sr.block
    ports = subckt_of(kit_netlist(), icg.cell)[0]
    circ = gate_strike_circuit(icg, ports, "c", {"a_476_413#": 0, n.name: 1})
    assert "Vclk clk 0 PULSE(0 1.8 1.975n 50p 50p 1.95n 4n)" in circ and "Vgate gate 0 0" in circ
    assert "CL gclk 0 2e-15" in circ and "VS1 sn1 m1 0" in circ
    with pytest.raises(IndependentError, match="is not the transparent strike instant"):
        gate_strike_run(icg, {n.name: 0}, Copy("x", n.name, n.latch, 1, "transparent", 3e-9, 1.0, False))
    kit = {a.arc: {name: _table(tr, ld, (lambda x, y: 0.3) if name.startswith("cell") else (lambda x, y: 0.05))
                   for name in a.tables} for gc in (icg, dlr) for a in gc.arc_specs}
    run = comb_arc_run(icg, icg.arc_spec("CLK->GCLK"), "p0", 0.1, 0.01, th, kit, ())
    assert not re.findall(r"\{\{\w+\}\}", run.block)
    assert "alter @vclk[pwl] = [ 0 0 2e-10 0 2.5e-10 1.8 7e-10 1.8 7.5e-10 0 2.75e-09 0 2.91666667e-09 1.8" \
        in run.block
    assert "TARG v(gclk)" in run.block and "GATE held at 1.8 V (the enable at 1)" in run.block
    circ = gate_circuit(icg, ports, "c", "comb", pin="CLK")
    assert "Vclk clk 0 PWL(0 0 1 0)" in circ and "Vgate gate 0 1.8" in circ
    dports = subckt_of(kit_netlist(), dlr.cell)[0]
    circ = gate_circuit(dlr, dports, "c", "comb", pin="D")
    assert "Vd d 0 PWL(0 0 1 0)" in circ and "Vgate gate 0 1.8" in circ and "Vreset_b reset_b 0 1.8" in circ
    runs = [comb_arc_run(dlr, dlr.arc_spec("D->Q"), "p0", 1.5, 0.1, th, kit, ()),
            clock_arc_run(dlr.cell_case(), "p1", 0.01, 0.0005, th, kit, ()),
            async_arc_run(dlr.cell_case(), AsyncArc("RESET_B", "clear", "fall"), "p2", 0.1, 0.01, th, kit, ())]
    assert "GATE held at 1.8 V (the latch open); RESET_B at 1.8 V." in runs[0].block
    assert "alter @vgate[pwl]" in runs[1].block and "RISE=1 TD=" in runs[1].block
    assert "alter @vreset_b[pwl]" in runs[2].block
    deck = control_deck(dlr, "t", "continuous", Path("w.sp"), case_circuit(dlr.cell_case(), dports, "c", "clock"), runs)
    assert not re.findall(r"\{\{\w+\}\}", deck) and CONTROL_END in deck
    with pytest.raises(IndependentError, match="not on the kit's table grid"):
        comb_arc_run(dlr, dlr.arc_spec("D->Q"), "p0", 0.2, 0.1, th, kit, ())
    with pytest.raises(IndependentError, match="drives the clock or data pin"):
        gate_circuit(dlr, dports, "c", "comb", pin="RESET_B")
    with pytest.raises(IndependentError, match="only a latch"):
        icg.cell_case()


def test_latch_comb_run_levels():
    """A combinational run's output must be settled low before its rising edge, high
    before its falling edge and low at the end (within 1 % of vdd): just outside fails."""
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_derate_from_library=1.0)
    run = ControlRun("clock", "p0", "", [], 1.0, (), {"th": th})
    base = {"drise_p0": 3e-10, "dfall_p0": 2e-10, "trise_p0": 2e-11, "tfall_p0": 3e-11,
            "qa_p0": 0.0, "qb_p0": VDD, "qz_p0": 0.0}
    assert control_timing_values(base, run)["cell_fall"] == pytest.approx(0.2)
    for name, bad in (("qa_p0", 0.0181), ("qb_p0", VDD - 0.0181), ("qz_p0", 0.0181)):
        with pytest.raises(IndependentError, match="not settled"):
            control_timing_values(dict(base, **{name: bad}), run)


def test_latch_strike_output_garbled():
    """A strike deck's output without its end line, with a failed measurement or a missing
    reading fails (parse_control_meas, as for the four flip-flops)."""
    ok = f"vn_b0 = 1.79e+00\nvq_b0 = 1.0e-03\nqi_b0 = 8.5e-15\n{CONTROL_END}\n"
    names = ["vn_b0", "vq_b0", "qi_b0"]
    assert parse_control_meas(ok, names, "d", CONTROL_END)["vq_b0"] == 1e-3
    with pytest.raises(IndependentError, match="did not reach its end"):
        parse_control_meas(ok.replace(CONTROL_END, ""), names, "d", CONTROL_END)
    with pytest.raises(IndependentError, match="missing: vq_b0"):
        parse_control_meas(ok.replace("vq_b0 = 1.0e-03\n", ""), names, "d", CONTROL_END)
    with pytest.raises(IndependentError, match="failed"):
        parse_control_meas(" meas tran vq_b0 find v(q) at=5.975e-09 failed!\n" + ok, names, "d", CONTROL_END)


def test_latch_report_garbled(tmp_path):
    """A report whose strikes of a cell use another model set, name a node not in the own
    list, or hold no upset in one stored state stops the own runs with an error naming it
    (before any ngspice run); rows of an arc missing leave the timing checks failing."""
    gc = GATES[0]
    rows = [{"cell": gc.cell, "corner": CORNER, "view": "extracted", "option_set": "default",
             "sample": None, "model_set": STRIKE_MODEL_SET, "node": n, "latch": "latch", "state": s,
             "phase": ph, "qcrit_fc": 10.0 + s if ph == "opaque" else None,
             "status": "upset" if ph == "opaque" else "no_upset_to_limit"}
            for n in gate_nodes(gc) for s in (0, 1) for ph in ("opaque", "transparent")]
    for k, (planted, msg) in enumerate((
            ([dict(rows[0], model_set="discrete")] + rows[1:], "model set 'discrete'"),
            ([dict(rows[0], node="a_27_47#")] + rows[1:], "node not in the own node list"),
            ([r for r in rows if r["state"] == 0], "no upset strike of .* in stored state 1"))):
        rep = {"strikes": planted, "deck_sanity": [], "deck_sanity_summary": []}
        with pytest.raises(IndependentError, match=msg):
            run_latches(rep, tmp_path / f"r{k}")
        assert not (tmp_path / f"r{k}" / "runs").exists()
    with pytest.raises(IndependentError, match="no extracted deck_sanity rows of x GATE->Q"):
        need_timing(Lat(run_dir=tmp_path, timing_missing=["report: no extracted deck_sanity rows of x GATE->Q"]))
    need_timing(Lat(run_dir=tmp_path))


def test_gate_report_takes_rows_from_the_cells_run(monkeypatch, tmp_path):
    """A cell without deck-sanity rows in the latest run's report takes them (and its
    summary rows) from the report of the run that made its strikes, once per run; a cell
    with rows keeps its own; a strike row naming no run fails."""
    from . import own_runs as mod
    a, b, c = (g.cell for g in GATES)

    def strike(cell, run):
        return {"cell": cell, "corner": CORNER, "view": "extracted", "option_set": "default",
                "sample": None, "run": run}
    latest = {"strikes": [strike(a, "R0"), strike(b, "R1"), strike(c, "R1")],
              "deck_sanity": [{"cell": a, "tag": "latest"}], "deck_sanity_summary": [{"cell": a, "tag": "latest"}]}
    r1 = {"deck_sanity": [{"cell": x, "tag": "R1"} for x in (a, b, c, "other")],
          "deck_sanity_summary": [{"cell": x, "tag": "R1"} for x in (b, c)]}
    asked = []
    monkeypatch.setattr(mod, "product_of", lambda ws, out, lib=True: Product(ws, json.loads(json.dumps(latest)), None, "", None))
    monkeypatch.setattr(mod, "report_json", lambda ws, *args: asked.append(args) or r1)
    got = gate_report(tmp_path, tmp_path).report
    assert asked == [("--run", "R1")]
    assert [(r["cell"], r["tag"]) for r in got["deck_sanity"]] == [(a, "latest"), (b, "R1"), (c, "R1")]
    assert [(r["cell"], r["tag"]) for r in got["deck_sanity_summary"]] == [(a, "latest"), (b, "R1"), (c, "R1")]
    latest["strikes"][2]["run"] = None
    with pytest.raises(IndependentError, match="names no run"):
        gate_report(tmp_path, tmp_path)


def test_eight_run_garbled(tmp_path):
    with pytest.raises(IndependentError, match="missing"):
        eight_run(tmp_path)
    (tmp_path / "eight.out").write_text("no run here\n")
    with pytest.raises(IndependentError, match="names no run"):
        eight_run(tmp_path)
    (tmp_path / "eight.out").write_text("run 2026X-abc: 72 strikes run\n")
    assert eight_run(tmp_path) == "2026X-abc"


def test_pin_caps_from_signs():
    assert pin_caps_from({("D", "rise"): -1.8e-15, ("D", "fall"): 3.6e-15})["D"] == pytest.approx(1.5e-3)
    with pytest.raises(IndependentError, match="wrong sign"):
        pin_caps_from({("D", "rise"): 1.8e-15})
    with pytest.raises(IndependentError, match="wrong sign"):
        pin_caps_from({("D", "fall"): float("nan")})


def test_pin_charge_run_fills():
    """pin_charge_run.sp for RESET_B (after a RESET_B->Q run) and the clock gate's GATE
    (after a CLK->GCLK run): every placeholder filled, the pin falls then rises 1 ns later,
    both windows 5 ps before each ramp; none for GATE->Q or D->Q (their runs make the
    edges); no machine path in the template."""
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    icg, dlr = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"], GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"]
    kit = {a.arc: {n: _table(tr, ld, (lambda x, y: 0.3) if n.startswith("cell") else (lambda x, y: 0.05))
                   for n in a.tables} for gc in (icg, dlr) for a in gc.arc_specs}
    assert not re.search(r'"/|/opt|/work|/home|/tmp', case_text("pin_charge_run.sp"))
    ar = async_arc_run(dlr.cell_case(), AsyncArc("RESET_B", "clear", "fall"), "w0", 0.01, 0.0005, th, kit, ())
    c = pin_charge_run(dlr, dlr.arc_spec("RESET_B->Q"), ar, 0.01, 0.0005, th, 1e-12)
    assert not re.findall(r"\{\{\w+\}\}", c.block) and c.names == ["cpf_cw0", "cpr_cw0", "qz_cw0"]
    tp0, r = ar.meta["tp0"], full_ramp_s(0.01, th, "fall")
    assert f"alter @vreset_b[pwl] = [ 0 1.8 {_g(tp0)} 1.8 {_g(tp0 + r)} 0 {_g(tp0 + r + 1e-9)} 0" in c.block
    assert f"INTEG i(vreset_b) FROM={_g(tp0 - 5e-12)} TO={_g(tp0 + r + 0.1e-9)}" in c.block
    cr = comb_arc_run(icg, icg.arc_spec("CLK->GCLK"), "w0", 0.01, 0.0005, th, kit, ())
    g = pin_charge_run(icg, icg.arc_spec("CLK->GCLK"), cr, 0.01, 0.0005, th, 1e-12)
    t0 = cr.meta["tstop"]
    assert f"INTEG i(vgate) FROM={_g(t0 - 5e-12)} TO={_g(t0 + 50e-12 + 0.3e-9)}" in g.block
    assert "FIND v(gclk)" in g.block and g.meta == {"pin": "GATE", "out_level": 0}
    circ = gate_circuit(icg, subckt_of(kit_netlist(), icg.cell)[0], "c", "comb", pin="CLK", held_pwl=True)
    assert "Vgate gate 0 PWL(0 1.8 1 1.8)" in circ
    for spec in (dlr.arc_spec("GATE->Q"), dlr.arc_spec("D->Q")):
        assert pin_charge_run(dlr, spec, cr, 0.01, 0.0005, th, 1e-12) is None


def test_kit_at_interpolates_inside_only():
    t = _table([0.01, 0.1], [0.001, 0.01], lambda a, b: a + 10 * b)
    got = kit_at({"cell_rise": t}, [(0.055, 0.0055), (0.01, 0.001)])["cell_rise"]
    assert got.at(0.055, 0.0055) == pytest.approx(0.055 + 0.055)
    assert got.at(0.01, 0.001) == pytest.approx(0.02)
    with pytest.raises(IndependentError, match="outside the kit's index"):
        kit_at({"cell_rise": t}, [(0.2, 0.001)])


# ---------------------------------------------------------------------------------------
# The own decks' section file against the kit's whole library

SECTION_CHECK_DECK = """* the three device kinds of the cells, with the model library {{LIB}}
.lib "{{LIB}}" tt
.temp 25
VDD vdd 0 1.8
VIN in 0 PULSE(0 1.8 100p 50p 50p 400p 1n)
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 out2 out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XS2 out2 out 0 0 sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
COUT out2 0 2f
.tran 1p 1.2n 0 2p
.meas tran dfall TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
.meas tran drise TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
.meas tran d2 TRIG v(in) VAL=0.9 RISE=1 TARG v(out2) VAL=0.9 RISE=1
.meas tran v2a FIND v(out2) AT=180p
.meas tran ivdd INTEG i(VDD) FROM=0 TO=1.2n
.end
"""


def test_own_section_gives_the_kits_whole_library_results(tmp_path):
    """The own decks read own_section_lib: on a deck of the cells' three device kinds it
    gives the same measurements as the kit's whole library, digit for digit."""
    names = ["dfall", "drise", "d2", "v2a", "ivdd"]
    own = own_section_lib(STRIKE_MODEL_SET)
    whole = model_lib(STRIKE_MODEL_SET)
    assert own != whole and "all.spice" not in own.read_text()
    assert own.read_text().count(SPECIAL_FET_MARK) == 4
    a = run_ngspice(SECTION_CHECK_DECK.replace("{{LIB}}", str(own)), tmp_path / "own", names)
    b = run_ngspice(SECTION_CHECK_DECK.replace("{{LIB}}", str(whole)), tmp_path / "whole", names)
    assert a == b, (a, b)
    assert 0 < a["dfall"] < 1e-10 and 0 < a["drise"] < 1e-10 and a["ivdd"] < 0
