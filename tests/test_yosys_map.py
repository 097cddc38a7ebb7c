"""Yosys maps small designs with a written Liberty (bench specification, section 9: "Yosys maps
a small design with it"): a design of five registers with the five flip-flops, and (second part
of this file) a design of two latches and one of registers behind a clock gate with the eight
cells.

The design, tests/cases/five_regs.v, holds one register of each kind: plain, asynchronous
reset (active low), falling clock edge with asynchronous set and reset, a scan multiplexer
(D or SCD selected by SCE), and a data enable. check_yosys runs read_verilog, synth,
dfflibmap with the library, and `select -assert-count N t:<cell>` for each cell in Yosys
itself.

What Yosys 0.69 does with the scan register, pinned here: dfflibmap lists no match for the
scan flip-flop (its next_state, (D&!SCE) | (SCD&SCE), is not a form dfflibmap maps), so the
register is mapped to the plain flip-flop with a $_MUX_ cell (S = SCE, A = D, B = SCD) in
front of its D input, and the scan cell is not used. The reports say so in their
written-Liberty section (omen_strike/report/lib.py, yosys_notes).

Libraries: the hand-made five cells of tests/test_liberty_write.py, and the library the bench
writes (report.lib.cell_models) from the synthetic five-cell run of tests/test_offgrid_miss.py.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from omen_strike.liberty.check import check_opensta, check_yosys
from omen_strike.liberty.write import render, write_library
from omen_strike.report.lib import yosys_notes
from test_liberty_latch import DLCLKP, DLRTP, DLXTP, eight_library, synth8, three_cells
from test_liberty_write import five_cells, five_library
from test_offgrid_miss import CELLS5, synth

DESIGN = Path(__file__).parent / "cases" / "five_regs.v"
# the hand-made cells: plain, reset, set/reset, scan, enable
HAND = {"plain": "w_dff", "reset": "w_dff_r", "setreset": "w_dff_sr_n", "scan": "w_sdff",
        "enable": "w_edff"}
# per cell, the registers of five_regs.v it takes: the plain flip-flop takes q_plain and q_scan
COUNTS = {"plain": 2, "reset": 1, "setreset": 1, "scan": 0, "enable": 1}
KIT = dict(zip(("plain", "reset", "setreset", "scan", "enable"), CELLS5))


def expect(names: dict) -> dict:
    return {**{names[k]: n for k, n in COUNTS.items()}, "$_MUX_": 1}


@pytest.fixture
def hand(tmp_path):
    return write_library(five_library(), tmp_path / "hand.lib")


@pytest.fixture(scope="module")
def bench_lib(tmp_path_factory):
    """The five-cell library as the bench writes it, from the synthetic run."""
    out = tmp_path_factory.mktemp("bench") / "five.lib"
    models = synth().models(out)
    assert all(m.written for m in models)
    return out


def test_design_maps_with_the_hand_made_library(hand):
    out = check_yosys(hand, DESIGN, expect=expect(HAND))
    assert out.ok, out.lines
    assert out.lines[-2] == ("flip-flops before dfflibmap: 5; mapped to library cells: {'w_dff': 2, "
                             "'w_dff_r': 1, 'w_dff_sr_n': 1, 'w_edff': 1}; left unmapped: {}"), out.lines
    assert out.lines[-1] == ("asserted by Yosys in the mapped netlist: w_dff x 2, w_dff_r x 1, "
                             "w_dff_sr_n x 1, w_sdff x 0, w_edff x 1, $_MUX_ x 1")


def test_the_library_the_bench_writes_is_read_and_mapped(bench_lib):
    sta = check_opensta(bench_lib)
    assert sta.ok, sta.lines
    out = check_yosys(bench_lib, DESIGN, expect=expect(KIT))
    assert out.ok, out.lines


@pytest.mark.parametrize("kind", sorted(COUNTS))
@pytest.mark.parametrize("step", [+1, -1])
def test_a_count_one_off_fails(hand, kind, step):
    """select -assert-count is exact: one more or one fewer instance than mapped fails."""
    n = COUNTS[kind] + step
    if n < 0:
        n = COUNTS[kind] + 2      # no count below 0: two more instead
    want = dict(expect(HAND), **{HAND[kind]: n})
    out = check_yosys(hand, DESIGN, expect=want)
    assert not out.ok, out.lines
    assert any(ln.startswith("ERROR: Assertion failed: selection contains "
                             f"{COUNTS[kind]} elements instead of the asserted {n}: t:{HAND[kind]}")
               for ln in out.lines), out.lines


@pytest.mark.parametrize("kind", ["plain", "reset", "enable"])
def test_a_cell_removed_from_the_library_fails(tmp_path, kind):
    """Without the cell, Yosys maps its register to another cell (a plain register to the reset
    cell with its reset tied, a reset register to the set/reset cell, an enable register to the
    plain cell and a $_MUX_): the flip-flops are all mapped, the counts fail."""
    cells = five_cells()
    del cells[kind]
    lib = write_library(replace(five_library(), cells=tuple(cells.values())), tmp_path / "less.lib")
    assert check_yosys(lib, DESIGN).ok, "all five flip-flops still map to some cell"
    out = check_yosys(lib, DESIGN, expect=expect(HAND))
    assert not out.ok, out.lines
    assert any("Assertion failed" in ln for ln in out.lines), out.lines


def test_set_reset_cell_removed_leaves_a_flip_flop_unmapped(tmp_path):
    cells = five_cells()
    del cells["setreset"]
    lib = write_library(replace(five_library(), cells=tuple(cells.values())), tmp_path / "less.lib")
    out = check_yosys(lib, DESIGN, expect=expect(HAND))
    assert not out.ok, out.lines
    assert any("type $_DFFSR_NNN_) cannot be legalized" in ln for ln in out.lines), out.lines


@pytest.mark.parametrize("bad", [{"w_dff": -1}, {"w_dff": 1.0}, {"w_dff": True}, {"t:w_dff": 1},
                                 {"w dff": 1}])
def test_a_garbled_expectation_fails_without_running(hand, bad):
    out = check_yosys(hand, DESIGN, expect=bad)
    assert not out.ok
    assert out.lines[0].startswith("Yosys check: expected count"), out.lines


def test_missing_design_fails(hand, tmp_path):
    out = check_yosys(hand, tmp_path / "none.v", expect=expect(HAND))
    assert not out.ok and out.lines == [f"{tmp_path / 'none.v'}: no such file"]


def test_always_block_set_reset_register_warns(hand, tmp_path):
    """Why five_regs.v instantiates $_DFFSR_NNN_: the same register as an always block makes
    Yosys 0.69 print "Complex async reset", and the check fails on any warning."""
    text = DESIGN.read_text()
    inst = "    \\$_DFFSR_NNN_ sr (.C(clk), .S(set_n), .R(rst_n), .D(d_sr), .Q(q_sr));\n"
    assert inst in text
    v = text.replace(inst, "    always @(negedge clk or negedge rst_n or negedge set_n)\n"
                           "        if (!rst_n) q_sr_r <= 1'b0; else if (!set_n) q_sr_r <= 1'b1;\n"
                           "        else q_sr_r <= d_sr;\n    assign q_sr = q_sr_r;\n")
    v = v.replace("    always @(posedge clk)\n        q_plain", "    reg q_sr_r;\n    always @(posedge clk)\n        q_plain")
    d = tmp_path / "five_regs_always.v"
    d.write_text(v)
    out = check_yosys(hand, d, expect=expect(HAND))
    assert not out.ok, out.lines
    assert any(ln.startswith("Warning: Complex async reset for dff") for ln in out.lines), out.lines
    assert out.lines[-2:] == ["Yosys printed a warning or error",
                              "asserted by Yosys in the mapped netlist: w_dff x 2, w_dff_r x 1, "
                              "w_dff_sr_n x 1, w_sdff x 0, w_edff x 1, $_MUX_ x 1"], out.lines


# -- the scan register -----------------------------------------------------------------------

def yosys(lib: Path, tmp: Path, tail: str) -> str:
    """Run yosys on five_regs.v with the library: synth -noabc, then `tail`. Returns its log."""
    exe = shutil.which("yosys")
    assert exe, "no `yosys` on PATH: this test cannot run"
    scratch = tmp / "scratch"
    scratch.mkdir(exist_ok=True)
    # -noabc as in check_yosys (omen_strike/liberty/check.py): abc plays no part in flip-flop
    # mapping. Without it, in `.ci/run` of 2026-12-17 (standard input /dev/null, an empty
    # HOME), the yosys-abc child of this call sat blocked reading its pipe until the time-out,
    # twice in a row; standard input and a session of its own as check_yosys gives them.
    p = subprocess.run([exe, "-p", f'read_verilog -icells "{DESIGN}"; synth -flatten -noabc -top five_regs; '
                        + tail.replace("LIB", str(lib))],
                       capture_output=True, text=True, cwd=tmp, timeout=300,
                       stdin=subprocess.DEVNULL, start_new_session=True,
                       env=dict(os.environ, TMPDIR=str(scratch)))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return p.stdout


@pytest.mark.parametrize("names", [HAND, KIT], ids=["hand-made", "as written"])
def test_dfflibmap_lists_no_match_for_the_scan_cell(hand, bench_lib, tmp_path, names):
    lib = hand if names is HAND else bench_lib
    log = yosys(lib, tmp_path, "dfflibmap -info -liberty LIB")
    matches = {ln.split()[1]: ln.split()[-1].rstrip(".") for ln in log.splitlines()
               if ln.strip().startswith("cell ") and "is a direct match for cell type" in ln}
    assert matches == {names["plain"]: "$_DFF_P_", names["reset"]: "$_DFF_PN0_",
                       names["setreset"]: "$_DFFSR_NNN_", names["enable"]: "$_DFFE_PP_"}, log
    assert names["scan"] not in log


def test_scan_register_maps_to_the_plain_cell_behind_a_mux(hand, tmp_path):
    yosys(hand, tmp_path, 'dfflibmap -liberty LIB; opt_clean; write_json "mapped.json"')
    mod = json.loads((tmp_path / "mapped.json").read_text())["modules"]["five_regs"]
    bits = {n: tuple(v["bits"]) for n, v in mod["netnames"].items()}
    cells = list(mod["cells"].values())
    (flop,) = [c for c in cells if tuple(c["connections"].get("Q", ())) == bits["q_scan"]]
    assert flop["type"] == "w_dff"
    (mux,) = [c for c in cells if c["type"] == "$_MUX_"]
    con = {k: tuple(v) for k, v in mux["connections"].items()}
    assert con["Y"] == tuple(flop["connections"]["D"])
    assert (con["S"], con["A"], con["B"]) == (bits["sce"], bits["d_scan"], bits["scd"])
    assert not [c for c in cells if c["type"] == "w_sdff"]


def test_reports_say_what_yosys_does_with_the_scan_cell():
    (note,) = yosys_notes(list(CELLS5))
    assert "sky130_fd_sc_hd__sdfxtp_1" in note and "$_MUX_" in note and "no match" in note
    assert yosys_notes([c for c in CELLS5 if "sdfxtp" not in c]) == []


# =========================================================================== latches and the clock gate
# tests/cases/two_latches.v (a latch, and a latch with a reset active low, as Yosys's own
# $_DLATCH_P_ and $_DLATCH_PN0_ cells) and tests/cases/gated_regs.v (four registers sharing a
# clock and an enable, and a plain register), with the eight cells: the five above and the two
# latches and the clock gate of tests/test_liberty_latch.py (hand-made), or the eight cells the
# bench writes from the synthetic run of that file.
#
# What Yosys 0.69 does, pinned here (each test fails if it starts doing otherwise):
# - dfflibmap lists the latch cells as direct matches for $_DLATCH_P_ and $_DLATCH_PN0_ and
#   maps the latches onto them; it never uses the clock gate;
# - clockgate -liberty picks the clock gate, puts one in front of the four registers with the
#   enable (GATE = en, CLK = clk, GCLK on their clock pins) and drops their enable, so that
#   dfflibmap maps them onto the plain flip-flop; it takes the cell on
#   clock_gating_integrated_cell and the clock_gate_* pin flags, and reads neither the
#   statetable nor the state_function.


LATCHES = Path(__file__).parent / "cases" / "two_latches.v"
GATED = Path(__file__).parent / "cases" / "gated_regs.v"
HAND8 = {**HAND, "latch": "w_dlat", "latch_r": "w_dlat_r", "gate": "w_icg"}
KIT8 = {**KIT, "latch": DLXTP, "latch_r": DLRTP, "gate": DLCLKP}


def latch_counts(names: dict) -> dict:
    return {names["latch"]: 1, names["latch_r"]: 1, names["gate"]: 0}


def gated_counts(names: dict) -> dict:
    """With clockgate: one clock gate, the four gated registers and the plain one on the
    plain flip-flop, none on the enable flip-flop."""
    return {names["gate"]: 1, names["plain"]: 5, names["enable"]: 0}


@pytest.fixture
def hand8(tmp_path):
    return write_library(eight_library(), tmp_path / "hand8.lib")


@pytest.fixture(scope="module")
def bench8(tmp_path_factory):
    out = tmp_path_factory.mktemp("bench8") / "eight.lib"
    assert all(m.written for m in synth8().models(out))
    return out


def run_yosys(design: Path, top: str, lib: Path, tmp: Path, tail: str) -> str:
    """yosys on design with the library: read_verilog -icells, synth -noabc, then `tail`
    (LIB stands for the library). Returns its log; a non-zero exit fails."""
    exe = shutil.which("yosys")
    assert exe, "no `yosys` on PATH: this test cannot run"
    scratch = tmp / "scratch"
    scratch.mkdir(exist_ok=True)
    p = subprocess.run([exe, "-p", f'read_verilog -icells "{design}"; synth -flatten -noabc -top {top}; '
                        + tail.replace("LIB", str(lib))],
                       capture_output=True, text=True, cwd=tmp, timeout=300,
                       stdin=subprocess.DEVNULL, start_new_session=True,
                       env=dict(os.environ, TMPDIR=str(scratch)))
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return p.stdout


@pytest.mark.parametrize("names", [HAND8, KIT8], ids=["hand-made", "as written"])
def test_latches_map_onto_the_latch_cells(hand8, bench8, names):
    lib = hand8 if names is HAND8 else bench8
    out = check_yosys(lib, LATCHES, expect=latch_counts(names))
    assert out.ok, out.lines
    mapped = dict(sorted({names["latch"]: 1, names["latch_r"]: 1}.items()))     # Yosys lists them sorted
    assert out.lines[-2] == (f"flip-flops before dfflibmap: 2; mapped to library cells: {mapped}; "
                             "left unmapped: {}"), out.lines


@pytest.mark.parametrize("names", [HAND8, KIT8], ids=["hand-made", "as written"])
def test_enabled_registers_map_behind_the_clock_gate(hand8, bench8, names):
    lib = hand8 if names is HAND8 else bench8
    out = check_yosys(lib, GATED, expect=gated_counts(names), clock_gate=True)
    assert out.ok, out.lines
    assert f"clock-gating cells inserted by clockgate: {{'{names['gate']}': 1}}" in out.lines, out.lines


def test_the_clock_gate_drives_the_gated_registers(hand8, tmp_path):
    run_yosys(GATED, "gated_regs", hand8, tmp_path,
              'clockgate -liberty LIB; dfflibmap -liberty LIB; opt_clean; write_json "mapped.json"')
    mod = json.loads((tmp_path / "mapped.json").read_text())["modules"]["gated_regs"]
    bits = {n: tuple(v["bits"]) for n, v in mod["netnames"].items()}
    cells = list(mod["cells"].values())
    (icg,) = [c for c in cells if c["type"] == "w_icg"]
    con = {k: tuple(v) for k, v in icg["connections"].items()}
    assert (con["CLK"], con["GATE"]) == (bits["clk"], bits["en"])
    flops = [c for c in cells if c["type"] == "w_dff"]
    on_gclk = sorted(c["connections"]["Q"][0] for c in flops if tuple(c["connections"]["CLK"]) == con["GCLK"])
    assert on_gclk == sorted(bits["q"])
    (plain,) = [c for c in flops if tuple(c["connections"]["Q"]) == bits["q_plain"]]
    assert tuple(plain["connections"]["CLK"]) == bits["clk"]
    assert sorted(c["type"] for c in cells) == ["w_dff"] * 5 + ["w_icg"]


def test_without_clockgate_dfflibmap_does_not_use_the_clock_gate(hand8):
    out = check_yosys(hand8, GATED, expect={"w_icg": 0, "w_dff": 1, "w_edff": 4})
    assert out.ok, out.lines


@pytest.mark.parametrize("names", [HAND8, KIT8], ids=["hand-made", "as written"])
def test_dfflibmap_lists_the_latch_cells_and_not_the_clock_gate(hand8, bench8, tmp_path, names):
    lib = hand8 if names is HAND8 else bench8
    log = run_yosys(LATCHES, "two_latches", lib, tmp_path, "dfflibmap -info -liberty LIB")
    matches = {ln.split()[1]: ln.split()[-1].rstrip(".") for ln in log.splitlines()
               if ln.strip().startswith("cell ") and "is a direct match for cell type" in ln}
    assert matches == {names["plain"]: "$_DFF_P_", names["reset"]: "$_DFF_PN0_",
                       names["setreset"]: "$_DFFSR_NNN_", names["enable"]: "$_DFFE_PP_",
                       names["latch"]: "$_DLATCH_P_", names["latch_r"]: "$_DLATCH_PN0_"}, log
    assert names["gate"] not in log


def _text_lib(tmp_path: Path, change, name="changed.lib") -> Path:
    text = render(eight_library())
    new = change(text)
    assert new != text
    p = tmp_path / name
    p.write_text(new)
    return p


def test_clockgate_reads_neither_the_statetable_nor_the_state_function(tmp_path):
    """The clock gate without its statetable, internal pin and state_function (or with a
    state_function that says nothing of a clock gate) is inserted all the same."""
    def strip(text):
        text = re.sub(r'        statetable \("CLK GATE", "M0"\) \{\n.*?\n        \}\n', "", text, flags=re.S)
        text = re.sub(r'        pin \("M0"\) \{\n.*?\n        \}\n', "", text, flags=re.S)
        return text.replace('            state_function : "(CLK*M0)";\n', "")
    for lib in (_text_lib(tmp_path, strip, "stripped.lib"),
                _text_lib(tmp_path, lambda t: t.replace('"(CLK*M0)"', '"(!CLK)"'), "other.lib")):
        out = check_yosys(lib, GATED, expect=gated_counts(HAND8), clock_gate=True)
        assert out.ok, out.lines


def test_a_negedge_clock_gate_is_not_put_on_rising_edge_registers(tmp_path):
    lib = _text_lib(tmp_path, lambda t: t.replace('"latch_posedge"', '"latch_negedge"'))
    out = check_yosys(lib, GATED, clock_gate=True)
    assert not out.ok, out.lines
    assert out.lines[-1] == f"{GATED}: clockgate put no clock-gating cell of {lib} in the design", out.lines


def test_clock_gate_check_without_a_clock_gate_in_the_library_fails(hand, tmp_path):
    out = check_yosys(hand, GATED, clock_gate=True)
    assert not out.ok and out.lines == [f"{hand}: no cell with clock_gating_integrated_cell; the "
                                        "clock-gate mapping cannot be checked"]
    lib = _text_lib(tmp_path, lambda t: t.replace('        clock_gating_integrated_cell : "latch_posedge";\n', ""))
    assert not check_yosys(lib, GATED, clock_gate=True).ok


@pytest.mark.parametrize("flag", ["clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"])
def test_a_clock_gate_pin_flag_dropped_makes_yosys_warn(tmp_path, flag):
    lib = _text_lib(tmp_path, lambda t: t.replace(f'            {flag} : "true";\n', ""))
    out = check_yosys(lib, GATED, expect=gated_counts(HAND8), clock_gate=True)
    assert not out.ok, out.lines
    assert any(ln.startswith(f"Warning: Malformed liberty file - missing {flag} in cell w_icg")
               for ln in out.lines), out.lines


@pytest.mark.parametrize("design,kind,n", [(LATCHES, "latch", 1), (LATCHES, "latch_r", 1),
                                           (GATED, "gate", 1), (GATED, "plain", 5)])
@pytest.mark.parametrize("step", [+1, -1])
def test_a_new_cell_count_one_off_fails(hand8, design, kind, n, step):
    counts = latch_counts(HAND8) if design == LATCHES else gated_counts(HAND8)
    assert counts[HAND8[kind]] == n
    want = dict(counts, **{HAND8[kind]: n + step})
    out = check_yosys(hand8, design, expect=want, clock_gate=design == GATED)
    assert not out.ok, out.lines
    assert any(ln.startswith("ERROR: Assertion failed: selection contains "
                             f"{n} elements instead of the asserted {n + step}: t:{HAND8[kind]}")
               for ln in out.lines), out.lines


def _without(tmp_path, *kinds) -> Path:
    cells = {**five_cells(), **three_cells()}
    for k in kinds:
        del cells[k]
    return write_library(replace(eight_library(), cells=tuple(cells.values())), tmp_path / "less.lib")


def test_the_plain_latch_removed_fails_the_counts(tmp_path):
    """Without the plain latch, dfflibmap maps both latches onto the latch with a reset (its
    reset tied off): every latch is mapped, the counts fail."""
    lib = _without(tmp_path, "latch")
    assert check_yosys(lib, LATCHES).ok
    out = check_yosys(lib, LATCHES, expect=latch_counts(HAND8))
    assert not out.ok and any("Assertion failed" in ln for ln in out.lines), out.lines


@pytest.mark.parametrize("kinds, onto", [(("latch_r",), "{'w_dlat': 2}"),
                                         (("latch", "latch_r"), "{'w_dff_sr_n': 2}")])
def test_the_reset_latch_removed_makes_yosys_emulate_it_and_warn(tmp_path, kinds, onto):
    """Without the latch with a reset, Yosys 0.69 builds it from another cell and logic with a
    warning; without either latch cell, from the set/reset flip-flop."""
    lib = _without(tmp_path, *kinds)
    out = check_yosys(lib, LATCHES)
    assert not out.ok, out.lines
    assert any(ln.startswith("Warning: Emulating async reset latch with a plain D latch and logic for "
                             "two_latches.lat_r") for ln in out.lines), out.lines
    assert f"mapped to library cells: {onto}; left unmapped: {{}}" in out.lines[-2], out.lines


def test_latches_written_as_always_blocks_warn(hand8, tmp_path):
    """Why two_latches.v instantiates $_DLATCH_P_ and $_DLATCH_PN0_: the same latches as always
    blocks make Yosys 0.69 print "Latch inferred", and the check fails on any warning."""
    text = LATCHES.read_text()
    insts = ("    \\$_DLATCH_P_ lat (.E(en), .D(d_lat), .Q(q_lat));\n"
             "    \\$_DLATCH_PN0_ lat_r (.E(en), .R(rst_n), .D(d_lat_r), .Q(q_lat_r));\n")
    assert insts in text
    v = text.replace(insts, "    reg r_lat, r_lat_r;\n"
                            "    always @*\n        if (en) r_lat = d_lat;\n"
                            "    always @*\n        if (!rst_n) r_lat_r = 1'b0;\n        else if (en) r_lat_r = d_lat_r;\n"
                            "    assign q_lat = r_lat;\n    assign q_lat_r = r_lat_r;\n")
    d = tmp_path / "two_latches_always.v"
    d.write_text(v)
    out = check_yosys(hand8, d, expect=latch_counts(HAND8))
    assert not out.ok, out.lines
    assert sum(ln.startswith("Warning: Latch inferred for signal") for ln in out.lines) == 2, out.lines
    assert out.lines[-2:] == ["Yosys printed a warning or error",
                              "asserted by Yosys in the mapped netlist: w_dlat x 1, w_dlat_r x 1, w_icg x 0"], out.lines
