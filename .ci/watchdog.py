#!/usr/bin/env python3
"""Run one command under the CI run-time limit of bench specification, section 9.

    python3 .ci/watchdog.py --limit-from omen_strike/config/bench.toml --since EPOCH -- CMD ARGS...
    python3 .ci/watchdog.py --limit-seconds N [--since EPOCH] -- CMD ARGS...
    python3 .ci/watchdog.py --limit-from omen_strike/config/bench.toml --check

The limit is [limits] ci_run_time_minutes of the file given with --limit-from
(--limit-seconds gives it directly, for the tests of this script). It counts from
--since (epoch seconds; default: now), so that .ci/run can count the whole run, venv
and pip install included.

The command starts in a session of its own: it, and every process it starts that does
not leave that session (pytest, its ngspice worker processes and what they start), form
one process group. When the limit is reached, the group gets SIGTERM, then SIGKILL
after --grace seconds, and this script exits 124 with a message naming the limit.
SIGTERM, SIGINT or SIGHUP sent to this script stops the group the same way (exit
128 + the signal number). Otherwise the command's exit status is passed through;
members of the group still running after the command ended are stopped as well.
On Linux this script takes over the orphans of its command (prctl
PR_SET_CHILD_SUBREAPER) and reaps them as they end: PID 1 of a container need not
reap them at once, and an ended but unreaped process still counts as a member of
the group.

A limit that cannot be read (file missing, not TOML, key missing, not a number, not
finite, not > 0) exits 2 with a message naming the file and key, before anything runs.
--check reads the limit, runs nothing, and prints "SECONDS MINUTES" (seconds rounded
down) on standard output.

Standard library only; run with the system python3 (3.11 or later, for tomllib).
"""
from __future__ import annotations

import argparse
import ctypes
import math
import os
import signal
import subprocess
import sys
import time
import tomllib

TIMED_OUT = 124       # the status of coreutils `timeout`
BAD_LIMIT = 2
KEY = "[limits] ci_run_time_minutes"
SPEC = "bench specification, section 9"
_PR_SET_CHILD_SUBREAPER = 36


def say(msg: str) -> None:
    sys.stderr.write(f"watchdog: {msg}\n")
    sys.stderr.flush()


class LimitError(Exception):
    pass


def _positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value):
        raise LimitError(f"{what} = {value!r} is not a finite number")
    if value <= 0:
        raise LimitError(f"{what} = {value!r} is not > 0")
    return float(value)


def limit_minutes_from(path: str) -> float:
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise LimitError(f"{path}: no such file; it holds {KEY}") from None
    except OSError as exc:
        raise LimitError(f"{path}: cannot read it ({exc}); it holds {KEY}") from None
    except tomllib.TOMLDecodeError as exc:
        raise LimitError(f"{path}: not TOML ({exc}); it holds {KEY}") from None
    limits = data.get("limits")
    if not isinstance(limits, dict):
        raise LimitError(f"{path}: no [limits] table, so no {KEY}")
    if "ci_run_time_minutes" not in limits:
        raise LimitError(f"{path}: no {KEY}")
    return _positive(limits["ci_run_time_minutes"], f"{path}: {KEY}")


def describe(seconds: float) -> str:
    minutes = seconds / 60
    return f"{minutes:g} minutes" if minutes == int(minutes) else f"{seconds:g} s"


def clock(seconds: float) -> str:
    s = int(seconds)
    return f"{s // 60}m{s % 60:02d}s"


def _become_subreaper() -> None:
    """Orphans of the group (a grandchild whose parent died) are handed to this
    script instead of PID 1, so that this script reaps them and the group ends."""
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(_PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0)
    except (OSError, AttributeError):
        pass   # not Linux: orphans go to PID 1


def _reap_orphans(child_pid: int) -> None:
    """Reap every ended child of this script but the command itself (Popen reaps that one)."""
    while True:
        try:
            info = os.waitid(os.P_ALL, 0, os.WEXITED | os.WNOHANG | os.WNOWAIT)
        except ChildProcessError:
            return
        if info is None or info.si_pid == child_pid:
            return
        try:
            os.waitpid(info.si_pid, 0)
        except ChildProcessError:
            pass


def _group_alive(pgid: int) -> bool:
    try:
        os.killpg(pgid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _signal_group(pgid: int, sig: int) -> None:
    try:
        os.killpg(pgid, sig)
    except ProcessLookupError:
        pass


def stop_group(child: subprocess.Popen, pgid: int, grace: float) -> bool:
    """SIGTERM to the group, SIGKILL after grace seconds if any member is left;
    reaps the child and the orphans. True when the group is gone."""
    _signal_group(pgid, signal.SIGTERM)
    end = time.monotonic() + grace
    while time.monotonic() < end:
        if child.poll() is not None:
            _reap_orphans(child.pid)
            if not _group_alive(pgid):
                return True
        time.sleep(0.05)
    if _group_alive(pgid):
        say(f"process group {pgid} still running {grace:g} s after SIGTERM: sending SIGKILL")
        _signal_group(pgid, signal.SIGKILL)
    child.wait()
    end = time.monotonic() + 10
    while time.monotonic() < end:
        _reap_orphans(child.pid)
        if not _group_alive(pgid):
            return True
        time.sleep(0.05)
    say(f"process group {pgid} still has members 10 s after SIGKILL")
    return False


_stop_signal = []


def _on_signal(signum, frame):
    _stop_signal.append(signum)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="watchdog.py", description=__doc__.split("\n\n")[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--limit-from", metavar="TOML", help=f"file holding {KEY}")
    src.add_argument("--limit-seconds", metavar="N", help="the limit in seconds (for tests)")
    ap.add_argument("--since", metavar="EPOCH", help="start of the run, epoch seconds (default: now)")
    ap.add_argument("--grace", metavar="S", default="10", help="seconds from SIGTERM to SIGKILL (default 10)")
    ap.add_argument("--check", action="store_true", help="read the limit, print it, run nothing")
    ap.add_argument("cmd", nargs=argparse.REMAINDER, help="-- CMD ARGS...")
    args = ap.parse_args(argv)
    cmd = args.cmd[1:] if args.cmd[:1] == ["--"] else args.cmd

    try:
        if args.limit_from is not None:
            limit_s = 60 * limit_minutes_from(args.limit_from)
            source = f"{args.limit_from} {KEY}"
        else:
            try:
                value = float(args.limit_seconds)
            except ValueError:
                value = args.limit_seconds
            limit_s = _positive(value, "--limit-seconds")
            source = "--limit-seconds"
    except LimitError as exc:
        say(f"cannot read the CI run-time limit ({SPEC}): {exc}")
        return BAD_LIMIT
    try:
        grace = _positive(float(args.grace), "--grace")
        since = time.time() if args.since is None else float(args.since)
        if not math.isfinite(since):
            raise ValueError(args.since)
    except (ValueError, LimitError) as exc:
        say(f"bad --since or --grace: {exc}")
        return BAD_LIMIT

    if args.check:
        if cmd:
            say("--check runs nothing; give no command")
            return BAD_LIMIT
        print(f"{math.floor(limit_s)} {limit_s / 60:g}")
        return 0
    if not cmd:
        say("no command given (after --)")
        return BAD_LIMIT

    deadline = since + limit_s
    limit_text = f"the CI run-time limit of {describe(limit_s)} ({SPEC}; from {source})"
    left = deadline - time.time()
    if left <= 0:
        say(f"the run had reached {limit_text} at {clock(time.time() - since)} before "
            f"{cmd[0]} started; it was not run")
        return TIMED_OUT
    say(f"{limit_text}; {clock(left)} left for {' '.join(cmd)}")

    _become_subreaper()
    for s in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        # SIGINT may be ignored here (bash starts background jobs so); a handler is reset
        # to the default in the child, so the command starts with default signal actions.
        signal.signal(s, _on_signal)
    try:
        child = subprocess.Popen(cmd, start_new_session=True)
    except OSError as exc:
        say(f"cannot run {cmd[0]}: {exc}")
        return 127
    pgid = child.pid
    rc = None
    while rc is None and not _stop_signal and time.time() < deadline:
        _reap_orphans(pgid)   # orphans of the group that ended during the run
        try:
            rc = child.wait(timeout=max(0.0, min(deadline - time.time(), 0.2)))
        except subprocess.TimeoutExpired:
            pass
    # from here on, a signal is only noted (in _stop_signal): the stop below goes on

    if rc is not None:
        # the command ended: stop what it left running in its group
        _reap_orphans(pgid)
        if _group_alive(pgid):
            say(f"{cmd[0]} ended (status {rc}) but left members of its process group "
                f"{pgid} running: stopping them")
            stop_group(child, pgid, grace)
        return rc if rc >= 0 else 128 - rc
    if _stop_signal:
        signum = _stop_signal[0]
        say(f"got {signal.Signals(signum).name}: stopping process group {pgid} of {cmd[0]} "
            f"(SIGTERM, SIGKILL after {grace:g} s)")
        stop_group(child, pgid, grace)
        return 128 + signum
    elapsed = time.time() - since
    say(f"the run reached {limit_text} at {clock(elapsed)} ({elapsed:.1f} s): "
        f"stopping process group {pgid} of {cmd[0]} (SIGTERM, SIGKILL after {grace:g} s)")
    gone = stop_group(child, pgid, grace)
    say(f"FAILED: the run did not end within {limit_text}"
        + ("" if gone else f"; process group {pgid} could not be stopped in full"))
    return TIMED_OUT


if __name__ == "__main__":
    sys.exit(main())
