"""Planted fault F3 (bench specification, section 10): stored-state polarity swapped, caught by
`compare` by value.

tests/faults/F3.patch, applied with `patch --fuzz=0` to a copy of the project, makes every
search run on the other stored state and records its Qcrit under the state asked for (see the
patch's first lines). The test saves a baseline of two of the new flip-flops (dfbbn_1: falling
clock edge, set and reset held inactive, Q_N beside Q; sdfxtp_1: SCD held at the complement of
the state) from the session's five-flip-flop run, then:

- `compare` with the unpatched project passes: every strike within the compare tolerance;
- `compare` with the patched copy exits 1 with flags of kind moved or status only, on both cells;
  every strike whose two states differ beyond the tolerance in the baseline is flagged, and now
  reads (within the tolerance) what the baseline holds for the other state; a strike whose two
  states agree is not flagged.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import run_cli
from omen_strike import config
from omen_strike.compare import tolerance_fc
from omen_strike.store import Store
from test_compare_e2e import run_compare
from test_faults import CAUGHT_KINDS, FAULTS, apply_to_tree, project_copy

F3_CELLS = ("sky130_fd_sc_hd__dfbbn_1", "sky130_fd_sc_hd__sdfxtp_1")
BASELINE = "f3_cells"
STRIKES = 16 * len(F3_CELLS)


@pytest.fixture(scope="module")
def f3_workspace(flops, tmp_path_factory) -> Path:
    """A copy of the five-flip-flop workspace with baseline BASELINE: a run of the two cells'
    strikes, taken from the cache."""
    ws = tmp_path_factory.mktemp("ws-f3")
    shutil.copyfile(flops / "results.sqlite", ws / "results.sqlite")
    shutil.copytree(flops / "extract", ws / "extract")
    p = run_cli(ws, "measure", "--cells", ",".join(F3_CELLS), "--corner", "nominal", "--no-timing")
    assert p.returncode == 0, p.stdout + p.stderr[-4000:]
    assert f"0 strikes run (0 transients), {STRIKES} taken from the cache" in p.stdout, p.stdout
    b = run_cli(ws, "baseline", "save", BASELINE)
    assert b.returncode == 0, b.stdout + b.stderr
    return ws


def _by_ident(results) -> dict:
    return {(r.spec.cell, r.spec.node, r.spec.state, r.spec.phase): r for r in results}


def _differ(a, b, lim) -> bool:
    """Whether two strike results differ beyond the compare tolerance (taken on a)."""
    if a.status != b.status:
        return True
    if a.qcrit_fc is None:
        return False
    return abs(a.qcrit_fc - b.qcrit_fc) > tolerance_fc(a.qcrit_fc, lim["compare_tolerance_rel"],
                                                     lim["compare_tolerance_abs_fc"])


def test_unchanged_compare_of_new_cells_passes(f3_workspace):
    run = run_compare(f3_workspace, BASELINE)
    assert run.returncode == 0, run.output()
    assert (run.matched, run.passed, run.flagged) == (STRIKES, STRIKES, 0), run.output()


def test_f3_caught_by_compare(f3_workspace, tmp_path):
    lim = config.limits()
    proj = project_copy(tmp_path / "proj")
    apply_to_tree(FAULTS / "F3.patch", proj)
    run = run_compare(f3_workspace, BASELINE, python_path=proj, cwd=proj)
    print(run.stdout)
    assert run.returncode == 1, run.output()
    assert run.matched == STRIKES, run.output()
    assert "error" not in run.flag_kinds and set(run.flag_kinds) <= CAUGHT_KINDS, run.output()
    with Store(f3_workspace) as store:
        base = _by_ident(store.baseline(BASELINE)[0])
        cur = _by_ident(store.run_strikes(run.run_id))
    assert set(base) == set(cur)
    flagged_cells, swapped_nodes = set(), 0
    for (cell, node, state, phase), b in base.items():
        other = base[(cell, node, 1 - state, phase)]
        c = cur[(cell, node, state, phase)]
        assert c.status != "error", c.message
        if _differ(b, other, lim):
            # planted where the two states differ: caught, and reads the other state's value
            swapped_nodes += 1
            assert _differ(b, c, lim), f"{cell} {node} state {state} {phase}: not moved"
            assert not _differ(other, c, lim), \
                f"{cell} {node} state {state} {phase}: {c.qcrit_fc} is not the other state's {other.qcrit_fc}"
            flagged_cells.add(cell)
        else:
            assert not _differ(b, c, lim), f"{cell} {node} state {state} {phase}: moved"
    assert flagged_cells == set(F3_CELLS)
    assert swapped_nodes >= 4 and f"{swapped_nodes} flagged" in run.stdout, run.output()


def test_f3_patch_applies_once_and_only_to_strike_py(tmp_path):
    proj = project_copy(tmp_path / "proj")
    before = {p.relative_to(proj): p.read_bytes() for p in proj.rglob("*.py")}
    apply_to_tree(FAULTS / "F3.patch", proj)
    after = {p.relative_to(proj): p.read_bytes() for p in proj.rglob("*.py")}
    assert set(before) == set(after)
    assert [str(k) for k in before if before[k] != after[k]] == ["omen_strike/strike.py"]
    assert FAULTS.joinpath("F3.patch").read_text().startswith("DELIBERATE TEST BUG F3")
    with pytest.raises(AssertionError, match="patch exit"):
        apply_to_tree(FAULTS / "F3.patch", proj)          # already applied
