"""The command line with a relative workspace, as a user types the README's first command.

The default workspace is `./omen-strike-work`, a relative path, and Magic, ngspice,
OpenSTA and Yosys each run in folders of their own: every path the bench hands them must
be absolute. These tests run `python -m omen_strike` from a fresh folder, once with no
--workspace (the default) and once with a relative --workspace, through the Magic
extraction of the cell (run anew in that workspace) and one strike run in libngspice.

So that one strike runs rather than sixteen, the workspace starts with a copy of the
session's `measured` store from which one strike is deleted: the other fifteen come from
the bench's cache (their keys hold no workspace path), the deleted one is searched anew.
"""
from __future__ import annotations

import os
import re
import shutil
import sqlite3
import subprocess
import sys
from pathlib import Path

import pytest

from omen_strike.store import Store

from conftest import CELL, ROOT, jobs

SUMMARY = re.compile(r"^run (\S+): (\d+) strikes run \((\d+) transients\), (\d+) taken from the cache$",
                     re.MULTILINE)


def seeded(measured: Path, ws: Path) -> tuple[str, str]:
    """Copy the measured store into ws and delete one strike of its latest measure run (the
    one of fewest transients). Returns (cache key, node) of the deleted strike."""
    ws.mkdir(parents=True)
    shutil.copyfile(measured / "results.sqlite", ws / "results.sqlite")
    store = Store(ws)
    run = store.latest_run("measure")
    victim = min(store.run_strikes(run["run_id"]), key=lambda r: (r.transients, r.cache_key))
    store.close()
    con = sqlite3.connect(str(ws / "results.sqlite"))
    try:
        con.execute("DELETE FROM strikes WHERE cache_key = ?", (victim.cache_key,))
        con.execute("DELETE FROM run_items WHERE cache_key = ?", (victim.cache_key,))
        con.commit()
    finally:
        con.close()
    return victim.cache_key, victim.spec.node


def cli_in(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    """`python -m omen_strike ARGS` run from cwd, with no workspace set in the environment."""
    env = {k: v for k, v in os.environ.items() if k != "OMEN_STRIKE_WORKSPACE"}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "omen_strike", "--jobs", str(jobs()), *args],
                          capture_output=True, text=True, env=env, cwd=str(cwd),
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("how", ["default", "relative"])
def test_measure_in_a_relative_workspace(measured, tmp_path, how):
    cwd = tmp_path / "user"
    cwd.mkdir()
    rel = Path("omen-strike-work") if how == "default" else Path("sub") / "my-ws"
    key, node = seeded(measured, cwd / rel)
    ws_args = () if how == "default" else ("--workspace", str(rel))
    p = cli_in(cwd, *ws_args, "measure", "--cells", CELL, "--corner", "nominal", "--no-timing")
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "couldn't read file" not in out, out
    found = SUMMARY.findall(p.stdout)
    assert len(found) == 1, out
    run_id, computed, transients, cached = found[0]
    assert (int(computed), int(cached)) == (1, 15), out
    assert int(transients) > 0
    ws = cwd / rel
    # Magic ran in this workspace, into its own folder, and wrote the extracted netlist
    ext = ws / "extract" / CELL / f"{CELL}.spice"
    assert ext.is_file() and (ws / "extract" / CELL / "run" / "magic.log").is_file()
    assert node in ext.read_text()
    # the deleted strike was searched anew and stored under its old key
    store = Store(ws)
    try:
        again = store.get_strike(key)
        assert again is not None and again.run == run_id and again.spec.node == node
    finally:
        store.close()
    # one run folder per worker, each with its .spiceinit holding one thread
    inits = list((ws / "runs" / run_id).glob("worker-*/.spiceinit"))
    assert inits and all("set num_threads=1" in f.read_text() for f in inits)
    # nothing was written beside the workspace
    assert sorted(x.name for x in cwd.iterdir()) == [rel.parts[0]]


def test_report_to_a_relative_folder(measured, tmp_path):
    cwd = tmp_path / "user"
    cwd.mkdir()
    shutil.copytree(measured, cwd / "omen-strike-work", ignore=shutil.ignore_patterns("runs", "decks"))
    p = cli_in(cwd, "report", "--format", "md", "--out", "rep")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (cwd / "rep" / "report.md").is_file() and (cwd / "rep" / "qcrit.png").is_file()
