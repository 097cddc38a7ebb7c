"""The cache and the resume of an interrupted measure (bench specification, section 6).

Results are cached under a hash of the deck text, the contents of every model and
netlist file it reads, and the option values. These tests run the command line:
a rerun takes everything from the cache, a change of option set or of one byte of
the netlist misses it, a killed measure resumes from what it stored, and a garbled
store is refused with its file named.

Tests that add runs work on a copy of the session's `measured` workspace, so the
latest measure run of `measured` stays the one every other test reads.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import sqlite3
import subprocess
import sys
import time
from pathlib import Path

from omen_strike.store import Store

from conftest import CELL, ROOT, run_cli

N_STRIKES = 16      # 4 storage nodes x 2 states x 2 phases of dfxtp_1 (bench specification, 5.3)

SUMMARY = re.compile(r"^run (\S+): (\d+) strikes run \((\d+) transients\), (\d+) taken from the cache$",
                     re.MULTILINE)
TIMING_TO_RUN = re.compile(r"^(\w+), (\w+) view: (\d+) timing points to run, (\d+) taken from the cache$",
                           re.MULTILINE)
PROGRESS = re.compile(r"^\[\s*\d+/\d+\]", re.MULTILINE)


def summary(p: subprocess.CompletedProcess) -> tuple[str, int, int, int]:
    """(run id, strikes run, transients, strikes taken from the cache) of a measure's output."""
    found = SUMMARY.findall(p.stdout)
    assert len(found) == 1, f"expected one summary line, found {len(found)}:\n{p.stdout}\n{p.stderr}"
    run_id, computed, transients, cached = found[0]
    return run_id, int(computed), int(transients), int(cached)


def copy_workspace(src: Path, dst: Path) -> Path:
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("runs"))
    return dst


def rows(ws: Path, table: str) -> dict[str, tuple]:
    """cache_key -> (run, stored_utc) of every row of a store table."""
    con = sqlite3.connect(str(ws / "results.sqlite"))
    try:
        return {k: (r, t) for k, r, t in con.execute(f"SELECT cache_key, run, stored_utc FROM {table}")}
    finally:
        con.close()


def run_keys(ws: Path, run_id: str, kind: str) -> list[str]:
    con = sqlite3.connect(str(ws / "results.sqlite"))
    try:
        return [k for (k,) in con.execute(
            "SELECT cache_key FROM run_items WHERE run_id = ? AND kind = ? ORDER BY seq", (run_id, kind))]
    finally:
        con.close()


def test_rerun_runs_no_transient_and_takes_every_strike_and_timing_point_from_the_cache(measured, tmp_path):
    ws = copy_workspace(measured, tmp_path / "ws")
    store = Store(ws)
    before = store.latest_run("measure")
    store.close()
    strikes_before, timing_before = rows(ws, "strikes"), rows(ws, "timing")
    first_strikes = run_keys(ws, before["run_id"], "strike")
    first_timing = run_keys(ws, before["run_id"], "timing")
    assert len(first_strikes) == N_STRIKES
    assert first_timing, "the measured workspace holds no timing points"

    p = run_cli(ws, "measure", "--cells", CELL, "--corner", "nominal")
    assert p.returncode == 0, p.stdout + p.stderr
    run_id, computed, transients, cached = summary(p)
    assert (computed, transients, cached) == (0, 0, N_STRIKES), p.stdout
    # run_timing prints "<purpose>, <view> view: N timing points to run" only when it runs some,
    # and one progress line per strike or point it runs.
    assert TIMING_TO_RUN.findall(p.stderr) == [], p.stderr
    assert PROGRESS.findall(p.stderr) == [], p.stderr

    store = Store(ws)
    after = store.latest_run("measure")
    assert after["run_id"] == run_id != before["run_id"]
    assert after["finished_utc"] is not None
    store.close()
    assert sorted(run_keys(ws, run_id, "strike")) == sorted(first_strikes)
    assert sorted(run_keys(ws, run_id, "timing")) == sorted(first_timing)
    # Nothing was stored again: every row keeps the run that made it and its time.
    assert rows(ws, "strikes") == strikes_before
    assert rows(ws, "timing") == timing_before
    assert all(strikes_before[k][0] != run_id for k in first_strikes)
    assert all(timing_before[k][0] != run_id for k in first_timing)


def test_tight_reltol_misses_the_cache_for_every_strike(measured, tmp_path):
    ws = copy_workspace(measured, tmp_path / "ws")
    store = Store(ws)
    default_keys = set(run_keys(ws, store.latest_run("measure")["run_id"], "strike"))
    store.close()
    assert len(default_keys) == N_STRIKES

    p = run_cli(ws, "measure", "--cells", CELL, "--corner", "nominal", "--options", "tight_reltol",
                "--no-timing")
    assert p.returncode == 0, p.stdout + p.stderr
    run_id, computed, transients, cached = summary(p)
    assert (computed, cached) == (N_STRIKES, 0), p.stdout
    assert transients > 0

    store = Store(ws)
    results = store.run_strikes(run_id)
    store.close()
    assert len(results) == N_STRIKES
    assert {r.spec.option_set for r in results} == {"tight_reltol"}
    assert {r.run for r in results} == {run_id}
    assert not {r.cache_key for r in results} & default_keys


def _one_byte_in_a_comment(src: Path, dst: Path) -> int:
    """Copy src to dst with one byte of its first comment line changed; return the line number."""
    data = src.read_bytes()
    lines = data.split(b"\n")
    for i, line in enumerate(lines):
        if line.startswith(b"*") and re.search(rb"[a-z]", line):
            pos = sum(len(l) + 1 for l in lines[:i]) + re.search(rb"[a-z]", line).start()
            break
    else:
        raise AssertionError(f"{src}: no comment line with a lower-case letter")
    changed = bytearray(data)
    changed[pos] = ord(chr(changed[pos]).upper())
    dst.write_bytes(bytes(changed))
    diff = [k for k, (a, b) in enumerate(zip(data, changed)) if a != b]
    assert diff == [pos] and len(changed) == len(data)
    return i + 1


def test_one_byte_changed_in_a_comment_of_the_netlist_misses_the_cache(tmp_path):
    from omen_strike.kit.pdk import Kit
    kit_netlist = Kit.from_env("sky130A").cell_netlist
    same = tmp_path / "same" / kit_netlist.name
    changed = tmp_path / "changed" / kit_netlist.name
    same.parent.mkdir()
    changed.parent.mkdir()
    shutil.copyfile(kit_netlist, same)
    line = _one_byte_in_a_comment(kit_netlist, changed)
    ws = tmp_path / "ws"
    args = ("measure", "--cells", CELL, "--corner", "nominal", "--view", "plain", "--no-timing")

    p = run_cli(ws, *args)
    assert p.returncode == 0, p.stdout + p.stderr
    _run, computed, transients, cached = summary(p)
    assert (computed, cached) == (N_STRIKES, 0) and transients > 0, p.stdout
    # Control: an unchanged copy of the kit's netlist (same name, other folder) hits the cache,
    # so a miss below comes from the changed byte, not from the copy.
    p = run_cli(ws, *args, "--netlist", str(same))
    assert p.returncode == 0, p.stdout + p.stderr
    assert summary(p)[1:] == (0, 0, N_STRIKES), p.stdout
    p = run_cli(ws, *args, "--netlist", str(changed))
    assert p.returncode == 0, p.stdout + p.stderr
    _run, computed, transients, cached = summary(p)
    assert (computed, cached) == (N_STRIKES, 0), (
        f"{changed} differs from the kit's netlist in one byte of comment line {line}, "
        f"yet {cached} of {N_STRIKES} strikes came from the cache:\n{p.stdout}")
    assert transients > 0


def _stored(db: Path) -> dict[str, str]:
    """cache_key -> status of the strikes stored so far (read-only, while a measure writes)."""
    if not db.is_file():
        return {}
    con = sqlite3.connect(f"file:{db}?mode=ro", uri=True, timeout=5.0)
    try:
        return dict(con.execute("SELECT cache_key, status FROM strikes"))
    except sqlite3.OperationalError as exc:
        if "no such table" in str(exc):
            return {}
        raise
    finally:
        con.close()


def _gone(pgid: int, within_s: float = 20.0) -> bool:
    end = time.time() + within_s
    while time.time() < end:
        try:
            os.killpg(pgid, 0)
        except ProcessLookupError:
            return True
        time.sleep(0.2)
    return False


def test_interrupted_measure_resumes_from_the_stored_strikes(tmp_path):
    ws = tmp_path / "ws"
    db = ws / "results.sqlite"
    cmd = [sys.executable, "-m", "omen_strike", "--workspace", str(ws), "--jobs", "2",
           "measure", "--cells", CELL, "--corner", "nominal", "--no-timing"]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    log = tmp_path / "first.log"
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=str(ROOT),
                                start_new_session=True)
    try:
        deadline = time.time() + 600
        while True:
            done = {k for k, s in _stored(db).items() if s != "error"}
            if done:
                break
            assert proc.poll() is None, f"measure ended (exit {proc.returncode}) before a strike was stored:\n" \
                                        + log.read_text()
            assert time.time() < deadline, "no strike stored within 600 s:\n" + log.read_text()
            time.sleep(0.1)
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)       # the measure and its ngspice workers
        proc.wait(timeout=60)
    assert _gone(proc.pid), "processes of the killed measure are still running"

    stored = _stored(db)
    kept = {k for k, s in stored.items() if s != "error"}
    assert 1 <= len(kept) < N_STRIKES, f"{len(kept)} strikes stored when killed:\n{log.read_text()}"
    store = Store(ws)
    killed = store.runs("measure")
    assert len(killed) == 1 and killed[0]["finished_utc"] is None
    made_by = {k: store.stored_strike(k).run for k in kept}
    print(f"measure killed with {len(kept)} of {N_STRIKES} strikes stored")
    store.close()
    assert set(made_by.values()) == {killed[0]["run_id"]}

    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=str(ROOT))
    assert p.returncode == 0, p.stdout + p.stderr
    run_id, computed, transients, cached = summary(p)
    assert (computed, cached) == (N_STRIKES - len(kept), len(kept)), p.stdout
    assert transients > 0

    store = Store(ws)
    results = store.run_strikes(run_id)
    assert store.run(run_id)["finished_utc"] is not None
    store.close()
    assert len(results) == N_STRIKES
    assert len({r.spec.ident() for r in results}) == N_STRIKES
    assert {r.cache_key for r in results if r.run != run_id} == kept
    for r in results:
        if r.cache_key in kept:
            assert r.run == made_by[r.cache_key]
        else:
            assert r.run == run_id and r.status != "error", (r.spec, r.message)


GARBLE = b"this is not the bench's results store\n" * 200


def _garbled_store_is_refused(ws: Path, *args: str) -> str:
    db = ws / "results.sqlite"
    data = db.read_bytes()
    p = run_cli(ws, *args)
    assert p.returncode == 2, f"exit {p.returncode}:\n{p.stdout}\n{p.stderr}"
    assert str(db) in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
    assert db.read_bytes() == data, "the garbled store was written to"
    return p.stderr


def test_garbled_store_gives_a_clear_error_naming_the_file(tmp_path):
    ws = tmp_path / "ws"
    ws.mkdir()
    (ws / "results.sqlite").write_bytes(GARBLE)
    for args in (("report", "--format", "json"),
                 ("measure", "--cells", CELL, "--corner", "nominal", "--no-timing"),
                 ("baseline", "save", "nightly")):
        err = _garbled_store_is_refused(ws, *args)
        assert "cannot be read" in err, err


def test_truncated_store_gives_a_clear_error_naming_the_file(measured, tmp_path):
    ws = tmp_path / "ws"
    ws.mkdir()
    data = (measured / "results.sqlite").read_bytes()
    assert len(data) > 8192
    (ws / "results.sqlite").write_bytes(data[: len(data) // 2])
    _garbled_store_is_refused(ws, "report", "--format", "json")
