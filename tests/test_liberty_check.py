"""OpenSTA and Yosys checks of a written library, OpenSTA's lookup against
interp.lookup, and the off-grid gate verdict (bench specification, section 9).

The tests of the checks' failure paths put stand-in `sta` and `yosys` scripts, written
here into tmp_path, first on PATH: one that hangs (with TIMEOUT_S made small), one that
ends early or is killed, one whose output or stat files are missing or garbled, one that
prints a warning. Each stand-in is also run once in the form that passes, so that the
failure comes from the one thing changed."""
import os
import re
import sys
import time
from pathlib import Path

import pytest

from omen_strike import config
from omen_strike.errors import LibertyError
from omen_strike.liberty import check as check_mod
from omen_strike.liberty.check import (check_attributes, check_opensta, check_yosys, offgrid_verdict,
                                       opensta_delays)
from omen_strike.liberty.interp import lookup
from omen_strike.liberty.parse import read_library
from omen_strike.liberty.write import render, write_library
from test_liberty_write import case_library, five_library

CASES = Path(__file__).parent / "cases"
REGBANK = CASES / "regbank.v"
CELL = "omen_test_dff"


@pytest.fixture
def good(tmp_path):
    return write_library(case_library(), tmp_path / "good.lib")


def _patched(tmp_path, old, new, name="bad.lib"):
    text = render(case_library())
    assert old in text
    p = tmp_path / name
    p.write_text(text.replace(old, new, 1))
    return p


# -- OpenSTA read check -------------------------------------------------------

def test_opensta_reads_good_library(good):
    out = check_opensta(good)
    assert out.ok, out.lines
    assert "omen-strike: read_liberty done" in out.lines


@pytest.mark.parametrize("old, new", [
    ('timing_sense : "non_unate";', 'timing_sense : "non_unate" xx yy;'),     # garbled line
    ('index_1 ("0.01, 0.1, 0.5");', 'index_1 ("0.01, 0.1, 0.5";'),           # unbalanced parenthesis
    ('timing_sense : "non_unate";', 'timing_sense : "nonunate";'),            # OpenSTA warning, exit 0
    ('time_unit : "1ns";', 'time_unit : "1xs";'),                             # OpenSTA warning, exit 0
    ('cell_rise ("omen_delay_3x3")', 'cell_rise ("omen_delay_4x4")'),         # template not found
])
def test_opensta_fails_on_garbled_or_warned_library(tmp_path, old, new):
    out = check_opensta(_patched(tmp_path, old, new))
    assert not out.ok, out.lines


@pytest.mark.parametrize("old, new", [
    # no define() for a user attribute: OpenSTA itself prints nothing for it
    ("    define(omen_qcrit_min_fc, cell, float);\n", ""),
    ('            clock : "true";', '            clock : "true";\n            omen_extra : 1.0;'),
    ('timing_sense : "non_unate";', 'timing_sense : "non_unate";\n                timing_sence : "non_unate";'),
    # defined, but with a value that is not its type, or for another group
    ("omen_qcrit_min_fc : 2.5;", 'omen_qcrit_min_fc : "abc";'),
    ("define(omen_qcrit_min_fc, cell, float);", "define(omen_qcrit_min_fc, pin, float);"),
])
def test_opensta_check_fails_on_undefined_attribute(tmp_path, old, new):
    p = _patched(tmp_path, old, new)
    out = check_opensta(p)
    assert not out.ok, out.lines
    assert any("bad.lib:" in ln and "attribute" in ln for ln in out.lines), out.lines
    assert not check_attributes(p).ok


def test_opensta_alone_is_silent_on_undefined_attribute(tmp_path):
    """Records why check_opensta adds the attribute check: OpenSTA passes this file."""
    p = _patched(tmp_path, "    define(omen_qcrit_min_fc, cell, float);\n", "")
    assert check_opensta(p, attributes=False).ok


def test_opensta_missing_binary_fails(good, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = check_opensta(good)
    assert not out.ok and "no `sta` on PATH" in out.lines[0]


def test_opensta_missing_file_fails(tmp_path):
    out = check_opensta(tmp_path / "none.lib")
    assert not out.ok and "no such file" in out.lines[0]


# -- OpenSTA and the five-cell library -------------------------------------------

@pytest.fixture
def five(tmp_path):
    return write_library(five_library(), tmp_path / "five.lib")


def test_opensta_reads_five_cell_library(five):
    """Clock arcs on both edges, clear and preset arcs, ff groups with clear, preset and
    clear_preset_var1/2, scan and enable next_state, and Q_N without timing."""
    out = check_opensta(five)
    assert out.ok, out.lines
    assert out.lines == ["omen-strike: read_liberty done"]


@pytest.mark.parametrize("old, new, says", [
    ('clear : "!RESET_B";', 'clear : "!RESET_X";', "clear references unknown port RESET_X"),
    ('"(D&DE) | (IQ&!DE)"', '"(D&DE) | (IQ&!DX)"', "next_state references unknown port DX"),
    ('clear_preset_var1 : "H";', 'clear_preset_var1 : "Q";', "attribute clear_preset_var1 value Q not recognized"),
    ('timing_type : "clear";', 'timing_type : "clearr";', "timing_type clearr"),
])
def test_opensta_warns_on_a_garbled_five_cell_library(tmp_path, old, new, says):
    text = render(five_library())
    assert old in text
    p = tmp_path / "bad.lib"
    p.write_text(text.replace(old, new, 1))
    out = check_opensta(p, attributes=False)
    assert not out.ok, out.lines
    assert any(ln.startswith("Warning") and says in ln for ln in out.lines), out.lines


@pytest.mark.parametrize("cell, pin, edges", [
    ("w_dff_r", "RESET_B", ("fall",)), ("w_dff_sr_n", "RESET_B", ("fall",)),
    ("w_dff_sr_n", "SET_B", ("rise",)), ("w_dff_sr_n", "CLK_N", ("rise", "fall")),
])
def test_opensta_delays_of_each_arc_match_lookup(five, cell, pin, edges):
    """OpenSTA times each written arc from its own tables: a clear arc gives Q falling only, a
    preset arc Q rising only, the falling-edge clock arc both."""
    got = opensta_delays(five, cell, POINTS, related_pin=pin, output_pin="Q")
    (t,) = [t for t in read_library(five).cell(cell).pin("Q").timings if t.related_pin == pin]
    names = {n for e in edges for n in (f"cell_{e}", f"{e}_transition")}
    assert set(t.tables) == names
    for (tr, load), d in zip(POINTS, got):
        assert set(d) == names
        for name in names:
            assert d[name] == pytest.approx(lookup(t.tables[name], tr, load), rel=2e-6, abs=1e-9), \
                (cell, pin, name, tr, load)


def test_opensta_delays_need_the_output_of_a_two_output_cell(five):
    with pytest.raises(LibertyError, match=r"cell w_dff_sr_n: give output_pin \(outputs: \['Q', 'Q_N'\]\)"):
        opensta_delays(five, "w_dff_sr_n", POINTS[:1], related_pin="CLK_N")


# -- OpenSTA failure paths, with a stand-in `sta` ------------------------------

def stand_in(tmp_path, monkeypatch, name: str, body: str) -> Path:
    """A Python script called `name` in tmp_path/bin, first on PATH."""
    b = tmp_path / "bin"
    b.mkdir(exist_ok=True)
    exe = b / name
    exe.write_text(f"#!{sys.executable}\n" + body)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}{os.pathsep}{os.environ['PATH']}")
    return exe


STA_BODY = """import os, signal, subprocess, sys, time
mode = {mode!r}
print("stand-in sta", " ".join(sys.argv[1:]))
if mode == "hang":
    # a child of its own as well, which keeps the output pipe open
    child = subprocess.Popen(["sleep", "60"])
    open(os.environ["STAND_IN_CHILD"], "w").write(str(child.pid))
    time.sleep(60)
if mode == "crash":
    sys.stdout.flush()
    os.kill(os.getpid(), signal.SIGSEGV)
if mode != "no-marker":
    print("omen-strike: read_liberty done")
sys.exit(0)
"""


def hang(tmp_path, monkeypatch) -> Path:
    """TIMEOUT_S of 1 s; the file where a hanging stand-in writes the pid of its child."""
    monkeypatch.setattr(check_mod, "TIMEOUT_S", 1)
    pid_file = tmp_path / "child.pid"
    monkeypatch.setenv("STAND_IN_CHILD", str(pid_file))
    return pid_file


def assert_ended(pid_file: Path) -> None:
    """The stand-in's child (the `sleep 60`) is gone, or a zombie waiting to be reaped."""
    pid = int(pid_file.read_text())
    end = time.monotonic() + 5
    while time.monotonic() < end:
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            return
        stat = Path(f"/proc/{pid}/stat")
        if stat.is_file() and stat.read_text().rsplit(")", 1)[1].split()[0] == "Z":
            return
        time.sleep(0.05)
    raise AssertionError(f"the stand-in's child {pid} is still running after the time-out")


def test_stand_in_sta_that_ends_well_passes(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="ok"))
    out = check_opensta(good)
    assert out.ok, out.lines
    assert out.lines[0].startswith("stand-in sta -no_init"), out.lines


def test_opensta_time_out_fails(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="hang"))
    pid_file = hang(tmp_path, monkeypatch)
    t0 = time.monotonic()
    out = check_opensta(good)
    assert time.monotonic() - t0 < 20, "the time-out did not stop sta and its child"
    assert_ended(pid_file)
    assert not out.ok, out.lines
    assert "sta did not finish within 1 s; it was killed" in out.lines, out.lines
    assert any(ln.startswith("OpenSTA did not run to its end reading") for ln in out.lines), out.lines


def test_opensta_exit_0_without_end_marker_fails(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="no-marker"))
    out = check_opensta(good)
    assert not out.ok, out.lines
    assert f"OpenSTA did not reach the end of read_lib.tcl for {good}" in out.lines, out.lines


def test_opensta_crash_fails(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="crash"))
    out = check_opensta(good)
    assert not out.ok, out.lines
    assert "sta was ended by signal SIGSEGV" in out.lines, out.lines


def test_opensta_that_cannot_be_started_fails(good, tmp_path, monkeypatch):
    exe = stand_in(tmp_path, monkeypatch, "sta", "")
    exe.write_text("#!/nonexistent-interpreter\n")   # found on PATH, but exec fails
    out = check_opensta(good)
    assert not out.ok, out.lines
    assert out.lines[0].startswith("cannot run sta:"), out.lines


def test_opensta_delays_time_out_and_missing_marker_raise(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="hang"))
    pid_file = hang(tmp_path, monkeypatch)
    with pytest.raises(LibertyError, match=r"report_dcalc for omen_test_dff failed \(it did not run to its end\)"
                                           r"(.|\n)*sta did not finish within 1 s"):
        opensta_delays(good, CELL, POINTS[:1])
    assert_ended(pid_file)
    stand_in(tmp_path, monkeypatch, "sta", STA_BODY.format(mode="no-marker"))
    with pytest.raises(LibertyError, match="report_dcalc for omen_test_dff did not finish"):
        opensta_delays(good, CELL, POINTS[:1])


# -- OpenSTA's own lookup ------------------------------------------------------

POINTS = [(0.01, 0.001), (0.2, 0.02), (0.055, 0.0055), (0.8, 0.0005), (0.005, 0.1), (0.5, 0.05)]


def test_opensta_delays_match_lookup_on_and_off_grid(good):
    got = opensta_delays(good, CELL, POINTS)
    tables = read_library(good).cell(CELL).pin("Q").timings[0].tables
    for (tr, load), d in zip(POINTS, got):
        assert set(d) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
        for name, tab in tables.items():
            # OpenSTA keeps single-precision floats and prints 9 digits
            assert d[name] == pytest.approx(lookup(tab, tr, load), rel=2e-6, abs=1e-9), (name, tr, load)


def test_opensta_delays_fail_without_points_or_cell(good):
    with pytest.raises(LibertyError, match="no points"):
        opensta_delays(good, CELL, [])
    with pytest.raises(LibertyError, match="no cell 'nokit_dff'"):
        opensta_delays(good, "nokit_dff", POINTS)


# -- Yosys mapping check -------------------------------------------------------

def test_yosys_maps_every_flip_flop(good):
    out = check_yosys(good, REGBANK)
    assert out.ok, out.lines
    assert "flip-flops before dfflibmap: 16; mapped to library cells: {'omen_test_dff': 16}" in out.lines[-1]


def test_yosys_fails_when_a_flip_flop_stays_unmapped(good, tmp_path):
    # an asynchronous reset the library's only cell lacks
    v = REGBANK.read_text()
    v = v.replace("input  wire       clk,", "input  wire       clk,\n    input  wire       rst,")
    v = v.replace("always @(posedge clk) begin",
                  "always @(posedge clk or posedge rst)\n"
                  "        if (rst) begin r0 <= 0; r1 <= 0; r2 <= 0; r3 <= 0; end else begin")
    assert "posedge rst" in v
    d = tmp_path / "regbank_reset.v"
    d.write_text(v)
    out = check_yosys(good, d)
    assert not out.ok, out.lines
    # Yosys 0.69 stops in dfflibmap's legalization and names the flip-flop type
    assert any("$_DFF_PP0_" in ln for ln in out.lines), out.lines


def test_yosys_fails_on_garbled_or_missing_inputs(good, tmp_path, monkeypatch):
    garbled = _patched(tmp_path, 'next_state : "D";', 'next_state : "D" ((;')
    assert not check_yosys(garbled, REGBANK).ok
    noff = _patched(tmp_path, 'ff ("IQ", "IQ_N") {', 'statetable ("IQ", "IQ_N") {', "noff.lib")
    out = check_yosys(noff, REGBANK)
    assert not out.ok and "no cell with an ff or latch group" in out.lines[0]
    assert not check_yosys(good, tmp_path / "none.v").ok
    empty = tmp_path / "empty.v"
    empty.write_text("module empty (input a, output b);\n  assign b = a;\nendmodule\n")
    out = check_yosys(good, empty)
    assert not out.ok and any("no flip-flop in the design" in ln for ln in out.lines)
    monkeypatch.setenv("PATH", str(tmp_path))
    out = check_yosys(good, REGBANK)
    assert not out.ok and "no `yosys` on PATH" in out.lines[0]


# -- Yosys failure paths, with a stand-in `yosys` ------------------------------

YOSYS_BODY = """import json, os, re, signal, subprocess, sys, time
mode = {mode!r}
script = sys.argv[sys.argv.index("-p") + 1]
before, after = re.findall(r'tee -q -o "([^"]+)" stat -json', script)
with open(os.path.join(os.environ["TMPDIR"], "abc-scratch"), "w") as f:
    f.write("stand-in")
if mode == "hang":
    child = subprocess.Popen(["sleep", "60"])
    open(os.environ["STAND_IN_CHILD"], "w").write(str(child.pid))
    time.sleep(60)
if mode == "warning":
    print("Warning: stand-in warning from yosys")
if mode == "crash":
    sys.stdout.flush()
    os.kill(os.getpid(), signal.SIGSEGV)
stats = {{"before": {{"design": {{"num_cells_by_type": {{"$_DFF_P_": 16, "$_AND_": 3}}}}}},
         "after": {{"design": {{"num_cells_by_type": {{"omen_test_dff": 16, "$_AND_": 3}}}}}}}}
if mode == "no-stat":
    sys.exit(0)
if mode == "garbled-stat":
    open(before, "w").write(json.dumps(stats["before"]))
    open(after, "w").write('{{"design": {{"num_cells_by_type": ')
    sys.exit(0)
if mode == "no-counts":
    stats["after"] = {{"design": {{"num_cells": 19}}}}
if mode == "two-modules":
    stats["after"] = {{"modules": {{"a": {{}}, "b": {{}}}}}}
open(before, "w").write(json.dumps(stats["before"]))
open(after, "w").write(json.dumps(stats["after"]))
sys.exit(0)
"""


def test_stand_in_yosys_that_ends_well_passes(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "yosys", YOSYS_BODY.format(mode="ok"))
    out = check_yosys(good, REGBANK)
    assert out.ok, out.lines
    assert out.lines[-1] == ("flip-flops before dfflibmap: 16; mapped to library cells: {'omen_test_dff': 16}; "
                             "left unmapped: {}")


def test_yosys_scratch_folder_is_the_checks_own(good, tmp_path, monkeypatch):
    """yosys-abc's $TMPDIR is a folder inside the check's temporary folder, removed with it."""
    stand_in(tmp_path, monkeypatch, "yosys", YOSYS_BODY.format(mode="ok").replace(
        'f.write("stand-in")', 'f.write("stand-in")\nprint("TMPDIR", os.environ["TMPDIR"], os.getcwd())'))
    out = check_yosys(good, REGBANK)
    assert out.ok, out.lines
    tmpdir, cwd = next(ln.split()[1:] for ln in out.lines if ln.startswith("TMPDIR "))
    assert Path(tmpdir) == Path(cwd) / "scratch" and Path(cwd).name.startswith("omen_yosys_")
    assert not Path(cwd).exists(), "the check's temporary folder was left behind"


@pytest.mark.parametrize("mode, says", [
    ("no-stat", r"before\.json: cannot read yosys stat -json output: \[Errno 2\]"),
    ("garbled-stat", r"after\.json: cannot read yosys stat -json output: Expecting value"),
    ("no-counts", r"after\.json: stat -json lacks num_cells_by_type"),
    ("two-modules", r"after\.json: stat -json has no design total and 2 modules"),
    ("warning", r"^Yosys printed a warning or error$"),
    ("crash", r"^yosys was ended by signal SIGSEGV$"),
])
def test_yosys_unreadable_output_or_warning_fails(good, tmp_path, monkeypatch, mode, says):
    stand_in(tmp_path, monkeypatch, "yosys", YOSYS_BODY.format(mode=mode))
    out = check_yosys(good, REGBANK)
    assert not out.ok, out.lines
    assert any(re.search(says, ln) for ln in out.lines), out.lines


def test_yosys_time_out_fails(good, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "yosys", YOSYS_BODY.format(mode="hang"))
    pid_file = hang(tmp_path, monkeypatch)
    t0 = time.monotonic()
    out = check_yosys(good, REGBANK)
    assert time.monotonic() - t0 < 20, "the time-out did not stop yosys and its child"
    assert_ended(pid_file)
    assert not out.ok, out.lines
    assert out.lines[-2:] == ["yosys did not finish within 1 s; it was killed",
                              "Yosys did not run to its end; the mapping check did not run"], out.lines


# -- off-grid gate -------------------------------------------------------------

LIM = config.limits()
REL = LIM["written_model_worst_error_rel"]          # 0.05, bench specification, section 9
ABS_PS = LIM["written_model_worst_error_abs_ps"]    # 2 ps


def test_limits_are_the_specification_figures():
    assert (REL, ABS_PS) == (0.05, 2)


@pytest.mark.parametrize("direct, term", [(1.0, "relative"), (0.01, "absolute floor")])
def test_verdict_at_the_limit_on_each_side(direct, term):
    lim = max(REL * direct, ABS_PS * 1e-3)
    assert lim == (REL * direct if term == "relative" else ABS_PS * 1e-3)
    eps = 1e-6 * lim
    for sign in (+1, -1):
        inside = offgrid_verdict([("p", direct + sign * (lim - eps), direct)], REL, ABS_PS)
        past = offgrid_verdict([("p", direct + sign * (lim + eps), direct)], REL, ABS_PS)
        assert inside.ok, (term, sign)
        assert not past.ok, (term, sign)
        assert past.worst.limit_ns == pytest.approx(lim)


def test_one_point_failing_fails_the_verdict():
    pts = [("a", 1.01, 1.0), ("b", 0.505, 0.5), ("c", 0.011, 0.01), ("d", 2.2, 2.0), ("e", 3.03, 3.0)]
    v = offgrid_verdict(pts, REL, ABS_PS)
    assert not v.ok
    assert [p.label for p in v.points if not p.ok] == ["d"]
    assert v.worst.label == "d"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_error_in_both_orders(order):
    pts = [("small", 1.001, 1.0), ("large", 0.96, 1.0), ("mid", 1.02, 1.0)][::order]
    v = offgrid_verdict(pts, REL, ABS_PS)
    assert v.ok
    assert v.worst.label == "large" and v.worst.error_ns == pytest.approx(0.04)
    assert [p.label for p in v.points] == [p[0] for p in pts]


def test_verdict_without_points_or_with_nan_cannot_pass():
    with pytest.raises(LibertyError, match="no points"):
        offgrid_verdict([], REL, ABS_PS)
    with pytest.raises(LibertyError, match="not finite"):
        offgrid_verdict([("a", float("nan"), 1.0)], REL, ABS_PS)
