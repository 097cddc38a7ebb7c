"""Shared fixtures.

`measured` runs the measure of sky130_fd_sc_hd__dfxtp_1 at nominal (extracted view, with its
timing points) once per test session into a fresh workspace, saves it as baseline `nightly`,
and hands the workspace to every test that reads results. `flops` copies that store into a
workspace of its own and measures the five flip-flops of bench specification, section 2
(dfxtp_1's strikes and timing points come from the copied cache), then saves baseline
`flops`. `latches` copies the `flops` store and runs the user's first command of bench
specification, section 1, at nominal (dfrtp_4, taken from the cache, and dlclkp_1), then
measures the eight cells of section 2 in one run (the two latches measured, the others from
the cache; baseline `eight`), then saves a strikes-only run of the two latches and the clock
gate as baseline `latches`. Tests that need their own runs make their own workspace.

For development only: OMEN_STRIKE_TEST_CACHE=<a results.sqlite> copies that store into
the fresh workspace first, so that the measure takes every strike and timing point whose
cache key matches from it (the bench's own cache, section 6) instead of running it. CI
does not set it: there every figure of the session is measured anew.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
FLOPS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
         "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1")
LATCHES = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")
USER_CELLS = ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlclkp_1")   # section 1's command


def usable_cores() -> int:
    """Cores this process may run on (taskset and cgroup CPU sets count), at least 1; the
    standard library only, so that this file imports nothing from omen_strike (the
    independent checks of tests/independent/ use it)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def jobs() -> int:
    return int(os.environ.get("OMEN_STRIKE_TEST_JOBS", str(usable_cores())))


def run_cli(workspace: Path, *args: str, env: dict | None = None, cwd: Path | None = None,
            python_path: Path | None = None) -> subprocess.CompletedProcess:
    """Run `python -m omen_strike --workspace W --jobs N args...`; returns the process."""
    e = dict(os.environ)
    e["PYTHONPATH"] = str(python_path or ROOT)
    if env:
        e.update(env)
    cmd = [sys.executable, "-m", "omen_strike", "--workspace", str(workspace),
           "--jobs", str(jobs()), *args]
    # `python -m` puts the working folder first on sys.path: run a copy from inside it
    return subprocess.run(cmd, capture_output=True, text=True, env=e,
                          cwd=str(cwd or python_path or ROOT))


@pytest.fixture(scope="session")
def measured(tmp_path_factory) -> Path:
    ws = tmp_path_factory.mktemp("ws-main")
    seed = os.environ.get("OMEN_STRIKE_TEST_CACHE")
    if seed:
        assert Path(seed).is_file(), f"OMEN_STRIKE_TEST_CACHE={seed}: no such file"
        shutil.copyfile(seed, ws / "results.sqlite")
    p = run_cli(ws, "measure", "--cells", CELL, "--corner", "nominal")
    assert p.returncode == 0, p.stdout + p.stderr
    b = run_cli(ws, "baseline", "save", "nightly")
    assert b.returncode == 0, b.stdout + b.stderr
    return ws


@pytest.fixture(scope="session")
def flops(measured, tmp_path_factory) -> Path:
    """A workspace with the five flip-flops measured at nominal in one run (baseline `flops`)."""
    ws = tmp_path_factory.mktemp("ws-flops")
    shutil.copyfile(measured / "results.sqlite", ws / "results.sqlite")
    p = run_cli(ws, "measure", "--cells", ",".join(FLOPS), "--corner", "nominal")
    (ws / "measure.out").write_text(p.stdout)
    (ws / "measure.err").write_text(p.stderr)
    # exit 1 is what a cell or arc left out of the written Liberty gives (tests/test_flops_e2e.py
    # checks that each one stands on the list of unmet figures); a strike error never passes
    assert p.returncode in (0, 1), p.stdout + p.stderr[-4000:]
    assert "strikes ended in an error" not in p.stdout, p.stdout
    b = run_cli(ws, "baseline", "save", "flops")
    assert b.returncode == 0, b.stdout + b.stderr
    return ws


@pytest.fixture(scope="session")
def latches(flops, tmp_path_factory) -> Path:
    """A workspace with, in this order: the user's first command at nominal (measure.out /
    measure.err: dfrtp_4 from the copied cache, and dlclkp_1); the eight cells of section 2 in
    one run (eight.out / eight.err: the three latch-type cells measured, the rest from the
    cache), saved as baseline `eight`; and a strikes-only run of the two latches and the clock
    gate (all from the cache), saved as baseline `latches`."""
    ws = tmp_path_factory.mktemp("ws-latches")
    shutil.copyfile(flops / "results.sqlite", ws / "results.sqlite")
    shutil.copytree(flops / "extract", ws / "extract")
    for name, cells in (("measure", USER_CELLS), ("eight", FLOPS + LATCHES)):
        p = run_cli(ws, "measure", "--cells", ",".join(cells), "--corner", "nominal")
        (ws / f"{name}.out").write_text(p.stdout)
        (ws / f"{name}.err").write_text(p.stderr)
        # exit 1: a cell or arc left out of the written Liberty (tests/test_latches_e2e.py
        # checks each against the list of unmet figures); a strike error never passes
        assert p.returncode in (0, 1), p.stdout + p.stderr[-4000:]
        assert "strikes ended in an error" not in p.stdout, p.stdout
    b = run_cli(ws, "baseline", "save", "eight")
    assert b.returncode == 0, b.stdout + b.stderr
    p = run_cli(ws, "measure", "--cells", ",".join(LATCHES), "--corner", "nominal", "--no-timing")
    assert p.returncode == 0, p.stdout + p.stderr[-4000:]
    assert f"0 strikes run (0 transients), {8 * len(LATCHES)} taken from the cache" in p.stdout, \
        p.stdout
    b = run_cli(ws, "baseline", "save", "latches")
    assert b.returncode == 0, b.stdout + b.stderr
    return ws
