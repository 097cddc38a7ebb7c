"""Planted fault F4 (bench specification, section 10): min taken for max in the worst-node
report, caught by `compare` by value.

tests/faults/F4.patch, applied with `patch --fuzz=0` to a copy of the project, makes
worst_strikes (omen_strike/report/__init__.py) keep, per cell, corner and view, the upset
strike with the greatest Qcrit instead of the least (see the patch's first lines). The strikes
are measured as before, so only the worst-node report moves.

`baseline save` keeps the worst-node rows that the saving code computed; `compare` computes the
rows of its re-measurement with the code that runs it and flags each row whose Qcrit moved
beyond the compare tolerance (bench specification, sections 9 and 11). The test copies the
three-latch workspace (fixture `latches`), measures two of its cells there with every strike
taken from the cache and saves that run, with the unpatched code, as baseline BASELINE (a
baseline of two cells keeps compare's re-measure short: 16 strikes, and two worst-node rows,
each flagged on its own). Then:

- `compare` with the unpatched project passes: every strike and both rows within tolerance;
- `compare` with the patched copy exits 1 with no strike flag and one worst-node flag of kind
  `moved` per row, each from the group's least Qcrit in the baseline to its greatest.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_cli
from omen_strike import config
from omen_strike.compare import tolerance_fc
from omen_strike.report import worst_strikes
from omen_strike.store import Store
from test_compare_e2e import run_compare
from test_faults import FAULTS, WORST_CAUGHT_KINDS, apply_to_tree, project_copy

F4_CELLS = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1")
BASELINE = "f4_cells"
STRIKES = 8 * len(F4_CELLS)      # 2 storage nodes x 2 states x 2 phases per cell (5.3)
WORST_HEAD = "compare worst-node report: {} rows matched, {} within tolerance, {} flagged"
WORST_FLAG = "  WORST "


def worst_lines(stdout: str) -> list[str]:
    return [ln for ln in stdout.splitlines() if ln.startswith(WORST_FLAG)]


@pytest.fixture(scope="module")
def f4_workspace(latches, tmp_path_factory) -> Path:
    """A copy of the three-latch workspace with baseline BASELINE: a run of F4_CELLS' strikes,
    taken from the cache, saved by the unpatched code."""
    ws = tmp_path_factory.mktemp("ws-f4")
    shutil.copyfile(latches / "results.sqlite", ws / "results.sqlite")
    shutil.copytree(latches / "extract", ws / "extract")
    p = run_cli(ws, "measure", "--cells", ",".join(F4_CELLS), "--corner", "nominal", "--no-timing")
    assert p.returncode == 0, p.stdout + p.stderr[-4000:]
    assert f"0 strikes run (0 transients), {STRIKES} taken from the cache" in p.stdout, p.stdout
    b = run_cli(ws, "baseline", "save", BASELINE)
    assert b.returncode == 0, b.stdout + b.stderr
    assert f"with its worst-node report of {len(F4_CELLS)} rows" in b.stdout, b.stdout
    return ws


def baseline_groups(ws: Path) -> dict:
    """Per (cell, corner, view): (kept row, least upset strike, greatest upset strike)."""
    with Store(ws) as store:
        strikes = store.baseline(BASELINE)[0]
        rows = store.baseline_worst(BASELINE)
    assert rows == worst_strikes(strikes)            # saved by the unpatched code
    out = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["view"])
        up = [r for r in strikes if (r.spec.cell, r.spec.corner, r.spec.view) == key
              and r.status == "upset"]
        out[key] = (row, min(up, key=lambda r: r.qcrit_fc), max(up, key=lambda r: r.qcrit_fc))
    assert sorted(k[0] for k in out) == sorted(F4_CELLS)
    return out


def test_unchanged_compare_passes_with_the_worst_rows(f4_workspace):
    run = run_compare(f4_workspace, BASELINE)
    print(run.stdout)
    assert run.returncode == 0, run.output()
    assert (run.matched, run.passed, run.flagged) == (STRIKES, STRIKES, 0), run.output()
    n = len(F4_CELLS)
    assert WORST_HEAD.format(n, n, 0) in run.stdout, run.output()
    assert worst_lines(run.stdout) == [], run.output()


def test_f4_caught_by_compare(f4_workspace, tmp_path):
    lim = config.limits()
    groups = baseline_groups(f4_workspace)
    proj = project_copy(tmp_path / "proj")
    apply_to_tree(FAULTS / "F4.patch", proj)
    run = run_compare(f4_workspace, BASELINE, python_path=proj, cwd=proj)
    print(run.stdout)
    assert run.returncode == 1, run.output()
    # the strikes themselves do not move
    assert (run.matched, run.passed, run.flagged) == (STRIKES, STRIKES, 0), run.output()
    # every row is flagged by value, each on its own line
    n = len(F4_CELLS)
    assert WORST_HEAD.format(n, 0, n) in run.stdout, run.output()
    lines = worst_lines(run.stdout)
    assert len(lines) == n, run.output()
    kinds = {ln[len(WORST_FLAG):].split(":", 1)[0] for ln in lines}
    assert kinds == {"moved"} and kinds <= WORST_CAUGHT_KINDS, run.output()
    for (cell, corner, view), (row, lo, hi) in groups.items():
        # the baseline keeps the least; the patched run names the greatest
        assert (row["node"], row["state"], row["phase"], row["qcrit_fc"]) == \
            (lo.spec.node, lo.spec.state, lo.spec.phase, lo.qcrit_fc)
        tol = tolerance_fc(lo.qcrit_fc, lim["compare_tolerance_rel"], lim["compare_tolerance_abs_fc"])
        assert hi.qcrit_fc - lo.qcrit_fc > tol, f"{cell}: least and greatest within the tolerance"
        line = next(ln for ln in lines if ln.startswith(f"{WORST_FLAG}moved: {cell} {corner} {view}: "))
        assert (f"worst-node Qcrit moved from {lo.qcrit_fc:g} fC (node {lo.spec.node} state "
                f"{lo.spec.state} {lo.spec.phase}) to ") in line, line
        # the current row reads the greatest strike's node, and its Qcrit within the tolerance
        target = f"fC (node {hi.spec.node} state {hi.spec.state} {hi.spec.phase})"
        assert target in line, line
        q_now = float(line.split(" to ", 1)[1].split(" fC", 1)[0])
        assert abs(q_now - hi.qcrit_fc) <= tolerance_fc(hi.qcrit_fc, lim["compare_tolerance_rel"],
                                                        lim["compare_tolerance_abs_fc"]), line
        assert "counts because" in line and f"tolerance {tol:.4g} fC" in line, line


def test_f4_patch_applies_once_and_only_to_the_report(tmp_path):
    proj = project_copy(tmp_path / "proj")
    before = {p.relative_to(proj): p.read_bytes() for p in proj.rglob("*.py")}
    apply_to_tree(FAULTS / "F4.patch", proj)
    after = {p.relative_to(proj): p.read_bytes() for p in proj.rglob("*.py")}
    assert set(before) == set(after)
    assert [str(k) for k in before if before[k] != after[k]] == ["omen_strike/report/__init__.py"]
    assert FAULTS.joinpath("F4.patch").read_text().startswith("DELIBERATE TEST BUG F4")
    with pytest.raises(AssertionError, match="patch exit"):
        apply_to_tree(FAULTS / "F4.patch", proj)          # already applied


PROBE = """
import json, sys
from omen_strike.report import worst_strikes
from omen_strike.results import StrikeResult, StrikeSpec
rows = []
for cell, qs in (("c1", (7.0, 3.0, 5.0)), ("c2", (2.0, 9.0, 4.0))):
    for i, q in enumerate(qs):
        spec = StrikeSpec(cell=cell, corner="nominal", option_set="default", view="extracted",
                          node=f"n{i}", latch="latch", state=0, phase="opaque")
        rows.append(StrikeResult(spec=spec, status="upset", qcrit_fc=q, bracket_fc=(q - 0.01, q),
                                 cache_key=f"{cell}{i}"))
json.dump([worst_strikes(rows), worst_strikes(rows[::-1])], sys.stdout)
"""


def test_f4_copy_takes_the_greatest_and_the_project_the_least(tmp_path):
    """The same unequal strikes, in both orders, through each copy of worst_strikes."""
    proj = project_copy(tmp_path / "proj")
    apply_to_tree(FAULTS / "F4.patch", proj)
    root = Path(__file__).resolve().parents[1]
    got = {}
    for name, path in (("project", root), ("patched", proj)):
        p = subprocess.run([sys.executable, "-c", PROBE], capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": str(path)}, cwd=str(path),
                           stdin=subprocess.DEVNULL, timeout=120)
        assert p.returncode == 0, p.stderr
        fwd, rev = json.loads(p.stdout)
        assert fwd == rev, f"{name}: the answer depends on the input order"
        got[name] = [(r["cell"], r["node"], r["qcrit_fc"]) for r in fwd]
    assert got["project"] == [("c1", "n1", 3.0), ("c2", "n0", 2.0)]
    assert got["patched"] == [("c1", "n0", 7.0), ("c2", "n1", 9.0)]
