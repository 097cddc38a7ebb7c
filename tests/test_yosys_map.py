"""Yosys maps a design of five registers with a written five-cell Liberty (bench specification,
section 9: "Yosys maps a small design with it").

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
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from omen_strike.liberty.check import check_opensta, check_yosys
from omen_strike.liberty.write import write_library
from omen_strike.report.lib import yosys_notes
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
