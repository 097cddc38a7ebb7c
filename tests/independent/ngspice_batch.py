"""The ngspice executable in batch mode (`ngspice -b deck.sp`, not the libngspice the product
drives): one run folder and one thread (`.spiceinit`: set num_threads=1) per process, at most
4 processes at a time; every quantity read from `.meas` or `meas` output."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .common import IndependentError, MAX_NGSPICE, NGSPICE_TIMEOUT_S


# ---------------------------------------------------------------------------------------
# ngspice in batch mode: one run folder and one thread per process

SPICEINIT_MARK = "omen-independent spiceinit: num_threads="
SPICEINIT = ("* written by tests/independent/: one thread for this ngspice process\n"
             "set num_threads=1\n"
             f"echo {SPICEINIT_MARK}$num_threads\n")


def ngspice_procs() -> int:
    """ngspice processes at a time: OMEN_STRIKE_TEST_JOBS, else the core count; at most 4."""
    raw = os.environ.get("OMEN_STRIKE_TEST_JOBS")
    if raw is None:
        try:
            n = len(os.sched_getaffinity(0))
        except (AttributeError, OSError):
            n = os.cpu_count() or 1
    else:
        try:
            n = int(raw)
        except ValueError:
            raise IndependentError(f"OMEN_STRIKE_TEST_JOBS={raw!r} is not a whole number") from None
        if n < 1:
            raise IndependentError(f"OMEN_STRIKE_TEST_JOBS={raw!r}: at least 1 needed")
    return max(1, min(n, MAX_NGSPICE))


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def parse_meas(output: str, names: list[str], where: str) -> dict:
    """The .meas results named in `names` from ngspice's batch output; a failed or missing
    measurement, or an error line, raises IndependentError naming the deck."""
    bad = [l.strip() for l in output.splitlines()
           if re.search(r"\berror\b", l, re.I) or re.search(r"\bfailed\b", l, re.I)]
    if bad:
        raise IndependentError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))
    marker = output.find("Measurements for Transient Analysis")
    if marker < 0:
        raise IndependentError(f"{where}: ngspice printed no transient measurements")
    found = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(output[marker:])}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise IndependentError(f"{where}: measurement(s) missing: {', '.join(missing)}")
    out = {n: found[n.lower()] for n in names}
    nonfinite = [n for n, v in out.items() if not math.isfinite(v)]
    if nonfinite:
        raise IndependentError(f"{where}: measurement(s) not finite: {', '.join(nonfinite)}")
    return out


RUN_LOG: list = []          # (deck, seconds) of every ngspice run of this session
_RUN_LOG_LOCK = threading.Lock()


def parse_control_meas(output: str, names: list[str], where: str, end_mark: str) -> dict:
    """The results of `meas` commands of a .control block (each prints `name = value`),
    named in `names`; an error or failed line, a missing end mark (the block did not run
    to its end), a missing, repeated or not finite measurement raises IndependentError."""
    bad = [l.strip() for l in output.splitlines()
           if re.search(r"\berror\b", l, re.I) or re.search(r"\bfailed\b", l, re.I)]
    if bad:
        raise IndependentError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))
    if not re.search(r"^\s*" + re.escape(end_mark) + r"\s*$", output, re.M):
        raise IndependentError(f"{where}: the .control block did not reach its end "
                               f"(no line {end_mark!r})")
    found: dict = {}
    for m in _MEAS.finditer(output):
        found.setdefault(m.group(1), []).append(float(m.group(2)))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise IndependentError(f"{where}: measurement(s) missing: {', '.join(missing[:8])}")
    twice = [n for n in names if len(found[n.lower()]) != 1]
    if twice:
        raise IndependentError(f"{where}: measurement(s) printed more than once: {', '.join(twice[:8])}")
    out = {n: found[n.lower()][0] for n in names}
    nonfinite = [n for n, v in out.items() if not math.isfinite(v)]
    if nonfinite:
        raise IndependentError(f"{where}: measurement(s) not finite: {', '.join(nonfinite)}")
    return out


def run_ngspice(deck_text: str, run_dir: Path, names: list[str],
                timeout: float = NGSPICE_TIMEOUT_S, end_mark: str | None = None) -> dict:
    """`ngspice -b deck.sp` in its own new run folder (with a .spiceinit for one thread),
    that folder as the working folder; returns the named .meas results (with `end_mark`:
    the `meas` results of the deck's .control block, which echoes end_mark last)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise IndependentError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=False)     # one folder per ngspice process
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    t0 = time.monotonic()
    try:
        p = subprocess.run([exe, "-b", deck.name], cwd=run_dir, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IndependentError(f"{deck}: ngspice did not finish within {timeout} s") from None
    with _RUN_LOG_LOCK:
        RUN_LOG.append((str(deck), time.monotonic() - t0))
    out = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "ngspice.log").write_text(out)
    if p.returncode != 0:
        tail = " | ".join(out.strip().splitlines()[-6:])
        raise IndependentError(f"{deck}: ngspice exited {p.returncode}: {tail}")
    if SPICEINIT_MARK + "1" not in out:
        raise IndependentError(f"{deck}: ngspice did not read the .spiceinit of its run folder "
                               "(no num_threads=1 line)")
    if end_mark is not None:
        return parse_control_meas(out, names, str(deck), end_mark)
    return parse_meas(out, names, str(deck))
