"""Shared fixtures.

`measured` runs the README's main job once per test session (measure of
sky130_fd_sc_hd__dfxtp_1 at nominal, extracted view, with its timing points)
into a fresh workspace, saves it as baseline `nightly`, and hands the
workspace to every test that reads results. Tests that need their own runs
make their own workspace.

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


def jobs() -> int:
    from omen_strike.cli import usable_cores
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
