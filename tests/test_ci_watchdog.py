"""The CI run-time watchdog (.ci/watchdog.py) and the way .ci/run uses it: the CI run-time
limit of bench specification, section 9, read from omen_strike/config/bench.toml, stops the
test command's whole process group when the run reaches it.

Limits here are a few seconds and the commands are `sh` and `sleep`, so the file runs in
seconds. The .ci/run tests run the parts of .ci/run itself (its first part up to the venv,
and its test section), cut from the file, in a scratch folder with a configuration of their
own and a stand-in for the venv's python; the venv, pip install and pytest run of .ci/run
are not run here.
"""
from __future__ import annotations

import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from omen_strike import config

ROOT = Path(__file__).resolve().parents[1]
WATCHDOG = ROOT / ".ci" / "watchdog.py"
CI_RUN = ROOT / ".ci" / "run"
BENCH_TOML = "omen_strike/config/bench.toml"
KEY = "[limits] ci_run_time_minutes"
TIMED_OUT = 124
HEAD_END = 'mkdir "$TMP_ROOT/home"\n'
TESTS_START = "# ---- the tests (the README's test command), under the watchdog\n"


def watchdog(*args: str, timeout: float = 60) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(WATCHDOG), *args], capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL)


def _gone(send, ident: int) -> bool:
    """True when signal 0 finds no such process (os.kill) or process group (os.killpg)."""
    try:
        send(ident, 0)
    except ProcessLookupError:
        return True
    return False


def group_gone(pgid: int) -> bool:
    return _gone(os.killpg, pgid)


def pid_gone(pid: int) -> bool:
    return _gone(os.kill, pid)


def wait_for(path: Path, seconds: float = 10) -> str:
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        if path.is_file() and path.read_text().strip():
            return path.read_text().strip()
        time.sleep(0.02)
    raise AssertionError(f"{path} not written within {seconds} s")


def sleeper(tmp_path: Path, trap_term: bool = False) -> list:
    """sh that writes its pid (its process group: it leads a session of its own) and the pid
    of a background sleep (a grandchild of the watchdog, same group), then sleeps itself."""
    trap = "trap '' TERM; " if trap_term else ""
    return ["sh", "-c", f"{trap}echo $$ > '{tmp_path}/pgid'; sleep 600 & echo $! > '{tmp_path}/grandchild'; "
                        f"sleep 600"]


def group_of_running_child(tmp_path: Path, proc: subprocess.Popen) -> tuple:
    pgid = int(wait_for(tmp_path / "pgid"))
    gc = int(wait_for(tmp_path / "grandchild"))
    assert os.getpgid(gc) == pgid, "the grandchild is not in the child's process group"
    assert pgid != os.getpgid(0) and pgid != os.getpgid(proc.pid), "the child has no process group of its own"
    return pgid, gc


# -- the limit stops the whole process group -------------------------------------------

@pytest.mark.parametrize("trap_term", [False, True], ids=["sigterm", "sigkill-after-grace"])
def test_limit_stops_the_whole_process_group(tmp_path, trap_term):
    t0 = time.monotonic()
    proc = subprocess.Popen([sys.executable, str(WATCHDOG), "--limit-seconds", "2", "--grace", "1", "--",
                             *sleeper(tmp_path, trap_term)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pgid, gc = group_of_running_child(tmp_path, proc)
    out, err = proc.communicate(timeout=60)
    took = time.monotonic() - t0
    assert proc.returncode == TIMED_OUT, err
    assert 1.9 <= took < 12, f"stopped after {took:.1f} s with a limit of 2 s"
    assert "the run reached the CI run-time limit of 2 s (bench specification, section 9" in err, err
    assert "FAILED: the run did not end within the CI run-time limit of 2 s" in err, err
    assert ("sending SIGKILL" in err) == trap_term, err
    assert group_gone(pgid), f"process group {pgid} still exists"
    assert pid_gone(gc), f"grandchild {gc} still exists"


def test_limit_counts_from_since(tmp_path):
    """--since in the past: the run already used 100 of its 101 s, the command gets about 1 s."""
    t0 = time.monotonic()
    p = watchdog("--limit-seconds", "101", "--since", str(time.time() - 100), "--grace", "1", "--",
                 *sleeper(tmp_path))
    took = time.monotonic() - t0
    assert p.returncode == TIMED_OUT, p.stderr
    assert took < 10, f"stopped after {took:.1f} s; about 1 s was left"
    assert group_gone(int((tmp_path / "pgid").read_text()))


def test_limit_already_past_runs_nothing(tmp_path):
    mark = tmp_path / "ran"
    p = watchdog("--limit-seconds", "60", "--since", str(time.time() - 61), "--", "touch", str(mark))
    assert p.returncode == TIMED_OUT, p.stderr
    assert "before touch started; it was not run" in p.stderr, p.stderr
    assert not mark.exists()


def test_signal_to_the_watchdog_stops_the_group(tmp_path):
    proc = subprocess.Popen([sys.executable, str(WATCHDOG), "--limit-seconds", "600", "--grace", "1", "--",
                             *sleeper(tmp_path)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pgid, gc = group_of_running_child(tmp_path, proc)
    proc.send_signal(signal.SIGTERM)
    out, err = proc.communicate(timeout=30)
    assert proc.returncode == 128 + signal.SIGTERM, err
    assert f"got SIGTERM: stopping process group {pgid}" in err, err
    assert group_gone(pgid) and pid_gone(gc)


def parent_of(pid: int) -> int:
    return int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])


def test_orphans_that_end_during_the_run_are_reaped(tmp_path):
    """A grandchild whose parent has ended is handed to the watchdog (not to PID 1, which
    need not reap it at once); when it ends, the watchdog reaps it while the command runs."""
    gc_file = tmp_path / "grandchild"
    proc = subprocess.Popen([sys.executable, str(WATCHDOG), "--limit-seconds", "60", "--", "sh", "-c",
                             f"sh -c 'sleep 1 & echo $! > {shlex.quote(str(gc_file))}'; sleep 4"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    gc = int(wait_for(gc_file))
    time.sleep(0.3)                       # its parent, the inner sh, has ended by now
    adopted_by = parent_of(gc)
    end = time.monotonic() + 2
    while not pid_gone(gc) and time.monotonic() < end:
        time.sleep(0.05)
    gone_during_run = pid_gone(gc)
    still_running = proc.poll() is None
    out, err = proc.communicate(timeout=30)
    assert adopted_by == proc.pid, f"the orphan {gc} went to process {adopted_by}, not to the watchdog"
    assert still_running, "the command ended before the check"
    assert gone_during_run, f"the ended grandchild {gc} was not reaped during the run"
    assert proc.returncode == 0, err


# -- exit status passed through -----------------------------------------------------------

@pytest.mark.parametrize("status", [0, 3])
def test_exit_status_is_passed_through(status):
    p = watchdog("--limit-seconds", "60", "--", "sh", "-c", f"exit {status}")
    assert p.returncode == status, p.stderr
    assert "reached" not in p.stderr


def test_command_ended_by_a_signal_gives_128_plus_it():
    p = watchdog("--limit-seconds", "60", "--", "sh", "-c", "kill -KILL $$")
    assert p.returncode == 128 + signal.SIGKILL, p.stderr


def test_group_members_left_behind_are_stopped(tmp_path):
    p = watchdog("--limit-seconds", "60", "--grace", "1", "--", "sh", "-c",
                 f"sleep 600 & echo $! > '{tmp_path}/grandchild'; exit 0")
    assert p.returncode == 0, p.stderr
    assert "left members of its process group" in p.stderr, p.stderr
    assert pid_gone(int((tmp_path / "grandchild").read_text()))


# -- a limit that cannot be read: exit 2 before anything runs ----------------------------

@pytest.mark.parametrize("text, says", [
    (None, "no such file"),
    ("[limits]\nci_run_time_minutes = \n", "not TOML"),
    ("[paths]\nci_run_time_minutes = 60\n", f"no [limits] table, so no {KEY}"),
    ("[limits]\nother_minutes = 60\n", f"no {KEY}"),
    ('[limits]\nci_run_time_minutes = "sixty"\n', f"{KEY} = 'sixty' is not a number"),
    ("[limits]\nci_run_time_minutes = true\n", f"{KEY} = True is not a number"),
    ("[limits]\nci_run_time_minutes = [60]\n", f"{KEY} = [60] is not a number"),
    ("[limits]\nci_run_time_minutes = nan\n", f"{KEY} = nan is not a finite number"),
    ("[limits]\nci_run_time_minutes = inf\n", f"{KEY} = inf is not a finite number"),
    ("[limits]\nci_run_time_minutes = 0\n", f"{KEY} = 0 is not > 0"),
    ("[limits]\nci_run_time_minutes = -60\n", f"{KEY} = -60 is not > 0"),
], ids=["missing-file", "not-toml", "no-limits-table", "missing-key", "string", "boolean", "list", "nan",
        "inf", "zero", "negative"])
@pytest.mark.parametrize("mode", ["run", "check"])
def test_garbled_limit_exits_2_naming_file_and_key(tmp_path, text, says, mode):
    toml = tmp_path / "bench.toml"
    if text is not None:
        toml.write_text(text)
    mark = tmp_path / "ran"
    tail = ["--check"] if mode == "check" else ["--", "touch", str(mark)]
    p = watchdog("--limit-from", str(toml), *tail)
    assert p.returncode == 2, p.stderr
    assert f"cannot read the CI run-time limit (bench specification, section 9): {toml}: " in p.stderr
    assert says in p.stderr, p.stderr
    assert KEY in p.stderr, p.stderr
    assert not mark.exists(), "the command ran although the limit could not be read"
    assert p.stdout == ""


@pytest.mark.parametrize("value, says", [("0", "is not > 0"), ("-5", "is not > 0"), ("nan", "not a finite"),
                                         ("inf", "not a finite"), ("abc", "is not a number")])
def test_garbled_limit_seconds_exits_2(tmp_path, value, says):
    mark = tmp_path / "ran"
    p = watchdog("--limit-seconds", value, "--", "touch", str(mark))
    assert p.returncode == 2, p.stderr
    assert "--limit-seconds = " in p.stderr and says in p.stderr, p.stderr
    assert not mark.exists()


def test_check_reads_the_project_limit():
    p = subprocess.run([sys.executable, str(WATCHDOG), "--limit-from", BENCH_TOML, "--check"],
                       capture_output=True, text=True, cwd=str(ROOT))
    assert p.returncode == 0, p.stderr
    minutes = config.limits()["ci_run_time_minutes"]
    assert p.stdout.split() == [str(int(minutes * 60)), f"{minutes:g}"]


# -- .ci/run ------------------------------------------------------------------------------

def test_ci_run_calls_the_watchdog_with_the_configuration_and_no_typed_limit():
    text = CI_RUN.read_text()
    code = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    assert ('python3 .ci/watchdog.py --limit-from omen_strike/config/bench.toml --since "$START" -- "$@"'
            in code)
    assert "python3 .ci/watchdog.py --limit-from omen_strike/config/bench.toml --check" in code
    # the README's test command, run through the watchdog
    readme = (ROOT / "README.md").read_text()
    assert "`python -m pytest -q`" in readme
    assert re.search(r'^watched "\$PY" -m pytest -q$', code, re.M), "the test command is not run under the watchdog"
    runs = [ln for ln in code.splitlines() if "-m pytest" in ln and not ln.lstrip().startswith("echo ")]
    assert len(runs) == 1, f"pytest is run outside the watchdog as well: {runs}"
    # no limit typed into .ci/run: neither the figure, nor it in seconds, nor --limit-seconds
    # (elapsed() turns seconds into minutes with "/ 60" and "% 60": that 60 is not the limit)
    minutes = config.limits()["ci_run_time_minutes"]
    bare = re.sub(r"[/%] 60\b", "", text)
    for n in {int(minutes), int(minutes * 60)}:
        assert not re.search(rf"(?<![\w.]){n}(?![\w.])", bare), f"{n} is typed into .ci/run"
    assert "--limit-seconds" not in text and "LIMIT_MIN=" not in text


def ci_run_parts(tmp_path: Path, minutes: str | None, tests_rc: int | None = None, body: str = "") -> Path:
    """A scratch copy of .ci/run's first part (up to the venv), then body, then (with
    tests_rc) its test section with a stand-in python that exits tests_rc."""
    text = CI_RUN.read_text()
    assert text.count(HEAD_END) == 1 and text.count(TESTS_START) == 1
    head = text[:text.index(HEAD_END)]
    tests = text[text.index(TESTS_START):]
    (tmp_path / ".ci").mkdir()
    shutil.copy(WATCHDOG, tmp_path / ".ci" / "watchdog.py")
    (tmp_path / "omen_strike" / "config").mkdir(parents=True)
    if minutes is not None:
        (tmp_path / BENCH_TOML).write_text(f"[limits]\nci_run_time_minutes = {minutes}\n")
    script = head + body
    if tests_rc is not None:
        fake = tmp_path / "python"
        fake.write_text(f"#!/bin/sh\necho \"stand-in python $*\"\nexit {tests_rc}\n")
        fake.chmod(0o755)
        script += f"PY='{fake}'\n" + tests
    run = tmp_path / ".ci" / "run"
    run.write_text(script)
    return run


def bash(script: Path, timeout: float = 60) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(script)], capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)


def test_ci_run_fails_at_the_limit_and_stops_the_group(tmp_path):
    run = ci_run_parts(tmp_path, "0.05", body=f'watched {shlex.join(sleeper(tmp_path))}\n'
                                             'echo "not reached"\n')
    t0 = time.monotonic()
    p = bash(run)
    took = time.monotonic() - t0
    assert p.returncode == 1, p.stdout + p.stderr
    assert took < 30, f"{took:.1f} s with a limit of 3 s and a grace of 10 s"
    assert "not reached" not in p.stdout
    assert ("FAILED: the run reached the CI run-time limit of 0.05 minutes (bench specification, section 9)"
            in p.stderr), p.stderr
    assert re.search(r"== \.ci/run: elapsed \d+m\d\ds \(\d+ s\), exit 1", p.stdout), p.stdout
    assert group_gone(int((tmp_path / "pgid").read_text()))
    assert pid_gone(int((tmp_path / "grandchild").read_text()))


def test_ci_run_stops_when_the_limit_cannot_be_read(tmp_path):
    run = ci_run_parts(tmp_path, None, tests_rc=0)
    p = bash(run)
    assert p.returncode == 1, p.stdout + p.stderr
    assert ("the CI run-time limit (bench specification, section 9) could not be read from "
            "omen_strike/config/bench.toml, [limits] ci_run_time_minutes") in p.stderr, p.stderr
    assert "no such file" in p.stderr
    assert "stand-in python" not in p.stdout


@pytest.mark.parametrize("rc, says", [(0, "== .ci/run: passed"), (5, "pytest collected no tests (exit 5)"),
                                      (1, "pytest exit 1")])
def test_ci_run_test_section_under_the_watchdog(tmp_path, rc, says):
    p = bash(ci_run_parts(tmp_path, "60", tests_rc=rc))
    assert p.returncode == (0 if rc == 0 else 1), p.stdout + p.stderr
    assert "stand-in python -m pytest -q" in p.stdout
    assert "the CI run-time limit of 60 minutes (bench specification, section 9; from omen_strike/config/" \
           "bench.toml [limits] ci_run_time_minutes)" in p.stderr, p.stderr
    assert says in (p.stdout if rc == 0 else p.stderr)
    assert re.search(rf"== \.ci/run: elapsed \d+m\d\ds \(\d+ s\), exit {0 if rc == 0 else 1}", p.stdout)


def test_signal_to_ci_run_stops_the_group(tmp_path):
    run = ci_run_parts(tmp_path, "60", body=f'watched {shlex.join(sleeper(tmp_path))}\n')
    proc = subprocess.Popen(["bash", str(run)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            stdin=subprocess.DEVNULL)
    pgid = int(wait_for(tmp_path / "pgid"))
    gc = int(wait_for(tmp_path / "grandchild"))
    t0 = time.monotonic()
    proc.send_signal(signal.SIGTERM)
    out, err = proc.communicate(timeout=60)
    assert proc.returncode == 128 + signal.SIGTERM, out + err
    assert time.monotonic() - t0 < 20
    assert "got SIGTERM: stopping the running command's process group" in err, err
    assert group_gone(pgid) and pid_gone(gc)
