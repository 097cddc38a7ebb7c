"""`compare` end to end (bench specification, section 11) on the session's measured workspace.

The `measured` fixture (conftest.py) holds one measure of sky130_fd_sc_hd__dfxtp_1 at nominal
saved as baseline `nightly`. Each test here re-measures it through the command line. The moves
of each run (every strike, flagged or not) are printed from the store; run pytest with -s to
see them.

run_compare() and strike_moves() are also used by tests/test_faults.py.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from conftest import CELL, run_cli
from omen_strike import config
from omen_strike.compare import tolerance_fc
from omen_strike.store import Store

SUMMARY_RE = re.compile(r"^compare: (\d+) strikes matched, (\d+) within tolerance, (\d+) flagged",
                        re.M)
RUN_RE = re.compile(r"^run (\S+): (\d+) strikes re-measured", re.M)
FLAG_RE = re.compile(r"^  FLAG (\w+): ", re.M)
STRIKES_PER_CELL = 16      # 4 storage nodes x 2 states x 2 phases (bench specification, 5.3)


@dataclass
class CompareRun:
    returncode: int
    stdout: str
    stderr: str
    matched: int
    passed: int
    flagged: int
    run_id: str
    flag_kinds: list = field(default_factory=list)

    def output(self) -> str:
        return f"exit {self.returncode}\n--- stdout\n{self.stdout}\n--- stderr (tail)\n" + \
            "\n".join(self.stderr.splitlines()[-30:])


def run_compare(workspace: Path, *args: str, python_path: Path | None = None,
                cwd: Path | None = None) -> CompareRun:
    """Run `compare args...`; fails the test when the summary line or the run id is missing."""
    p = run_cli(workspace, "compare", *args, python_path=python_path, cwd=cwd)
    text = f"exit {p.returncode}\n--- stdout\n{p.stdout}\n--- stderr\n{p.stderr[-4000:]}"
    summary = SUMMARY_RE.search(p.stdout)
    run = RUN_RE.search(p.stdout)
    if summary is None or run is None:
        pytest.fail(f"compare {' '.join(args)} printed no summary line or no run id:\n{text}")
    kinds = FLAG_RE.findall(p.stdout)
    flagged = int(summary.group(3))
    if len(kinds) != flagged:
        pytest.fail(f"compare says {flagged} flagged but prints {len(kinds)} FLAG lines:\n{text}")
    return CompareRun(p.returncode, p.stdout, p.stderr, int(summary.group(1)),
                      int(summary.group(2)), flagged, run.group(1), kinds)


@dataclass(frozen=True)
class Move:
    node: str
    latch: str
    state: int
    phase: str
    base_status: str
    cur_status: str
    q_base: float | None
    q_cur: float | None
    tol_fc: float | None

    @property
    def delta_fc(self) -> float | None:
        if self.q_base is None or self.q_cur is None:
            return None
        return self.q_cur - self.q_base

    @property
    def delta_pct(self) -> float | None:
        d = self.delta_fc
        return None if d is None or not self.q_base else d / self.q_base * 100.0

    def line(self) -> str:
        def q(v, status):
            return f"{v:10.4f}" if v is not None else f"{status:>10s}"
        d = self.delta_fc
        dd = f"{d:+9.4f} fC {self.delta_pct:+8.2f} %" if d is not None else f"{'':>23s}"
        tol = f"tol {self.tol_fc:.4f} fC" if self.tol_fc is not None else ""
        out = "" if self.tol_fc is None or d is None or abs(d) <= self.tol_fc else "  OUTSIDE"
        if self.base_status != self.cur_status:
            out = "  STATUS"
        return (f"  {self.latch:6s} {self.node:12s} state {self.state} {self.phase:11s} "
                f"{q(self.q_base, self.base_status)} -> {q(self.q_cur, self.cur_status)}  {dd}  "
                f"{tol}{out}")


def strike_moves(workspace: Path, baseline: str, run_id: str) -> list[Move]:
    """Every strike of baseline `baseline` beside the same strike of run `run_id`, read from
    the store (matched on the node, state and phase of the one cell)."""
    lim = config.limits()
    with Store(workspace) as store:
        base, _sanity, _meta = store.baseline(baseline)
        cur = {(r.spec.node, r.spec.state, r.spec.phase): r for r in store.run_strikes(run_id)}
    rows = []
    for b in base:
        k = (b.spec.node, b.spec.state, b.spec.phase)
        c = cur.get(k)
        assert c is not None, f"run {run_id} holds no strike {k} of baseline {baseline}"
        tol = (tolerance_fc(b.qcrit_fc, lim["compare_tolerance_rel"], lim["compare_tolerance_abs_fc"])
               if b.qcrit_fc is not None else None)
        rows.append(Move(b.spec.node, b.spec.latch, b.spec.state, b.spec.phase, b.status,
                         c.status, b.qcrit_fc, c.qcrit_fc, tol))
    order = {"master": 0, "slave": 1, "latch": 2}
    return sorted(rows, key=lambda m: (order.get(m.latch, 9), m.node, m.state, m.phase))


def print_moves(title: str, run: CompareRun, moves: list[Move]) -> None:
    print(f"\n{title}: exit {run.returncode}, run {run.run_id}, {run.matched} matched, "
          f"{run.passed} within tolerance, {run.flagged} flagged ({', '.join(run.flag_kinds) or 'none'})")
    print("  latch  node         state phase       base (fC)     current (fC)  move")
    for m in moves:
        print(m.line())


# ------------------------------------------------------------------ tests

def test_unchanged_compare_passes(measured):
    run = run_compare(measured, "nightly")
    moves = strike_moves(measured, "nightly", run.run_id)
    print_moves("compare nightly (no change)", run, moves)
    assert run.returncode == 0, run.output()
    assert (run.matched, run.passed, run.flagged) == (STRIKES_PER_CELL, STRIKES_PER_CELL, 0), \
        run.output()
    assert f"run {run.run_id}: {STRIKES_PER_CELL} strikes re-measured" in run.stdout
    assert len(moves) == STRIKES_PER_CELL


def test_tight_reltol_compare_reports_its_moves(measured):
    run = run_compare(measured, "nightly", "--options", "tight_reltol")
    moves = strike_moves(measured, "nightly", run.run_id)
    print_moves("compare nightly --options tight_reltol", run, moves)
    # It ran (flagging or not is what it measures, not what this test decides) ...
    assert run.returncode in (0, 1), run.output()
    assert "re-measured with option set tight_reltol" in run.stdout, run.output()
    assert run.matched == STRIKES_PER_CELL, run.output()
    # ... and a flag from a failed simulation is a failure of the run, not a move.
    assert "error" not in run.flag_kinds, run.output()
    assert set(run.flag_kinds) <= {"moved", "status"}, run.output()
    assert run.returncode == (1 if run.flagged else 0), run.output()
    with Store(measured) as store:
        cur = store.run_strikes(run.run_id)
    assert {r.spec.option_set for r in cur} == {"tight_reltol"}
    outside = [m for m in moves if m.base_status != m.cur_status or
               (m.delta_fc is not None and abs(m.delta_fc) > m.tol_fc)]
    assert len(outside) == run.flagged, run.output()


def test_unknown_baseline_exits_2_and_names_it(measured):
    p = run_cli(measured, "compare", "no_such_baseline")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "no_such_baseline" in p.stderr, p.stderr
    assert "nightly" in p.stderr, p.stderr          # it lists the baselines it holds
    assert not SUMMARY_RE.search(p.stdout), p.stdout


def test_compare_with_a_missing_netlist_fails_naming_it(measured, tmp_path):
    absent = tmp_path / "absent.spice"
    p = run_cli(measured, "compare", "nightly", "--netlist", str(absent))
    assert p.returncode == 2, p.stdout + p.stderr
    assert str(absent) in p.stderr, p.stderr
    assert not SUMMARY_RE.search(p.stdout), p.stdout


def test_compare_with_a_garbled_netlist_fails_naming_the_node(measured, tmp_path):
    src = measured / "extract" / CELL / f"{CELL}.spice"
    assert src.is_file(), f"no extracted netlist at {src}"
    garbled = tmp_path / f"{CELL}.spice"
    text = src.read_text()
    assert "a_466_413#" in text
    garbled.write_text(text.replace("a_466_413#", "a_466_999#"))
    p = run_cli(measured, "compare", "nightly", "--netlist", str(garbled))
    assert p.returncode == 2, p.stdout + p.stderr
    assert "a_466_413#" in p.stderr and CELL in p.stderr, p.stderr
    assert not SUMMARY_RE.search(p.stdout), p.stdout


def test_compare_with_a_netlist_copy_of_another_cell_fails(measured, tmp_path):
    src = measured / "extract" / CELL / f"{CELL}.spice"
    other = tmp_path / "other.spice"
    shutil.copyfile(src, other)
    other.write_text(other.read_text().replace(CELL, "sky130_fd_sc_hd__nocell_1"))
    p = run_cli(measured, "compare", "nightly", "--netlist", str(other))
    assert p.returncode == 2, p.stdout + p.stderr
    assert CELL in p.stderr and str(other) in p.stderr, p.stderr
