"""libngspice through ctypes: one ngspice per process, one thread.

The shared library keeps global state, so a process holds one ngspice. The
binding runs every command in the foreground (no background thread), keeps
the text ngspice printed for each command, and turns error lines into
SimulationError. The caller works in its own run folder: libngspice reads
`.spiceinit` from the working directory, and the binding writes one there that
sets `num_threads=1` (libngspice otherwise starts OpenMP threads).
"""
from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from ..errors import SimulationError

# Lines that mean a command failed. ngspice keeps going after most of them, so
# they are looked for in the text it printed.
_ERROR_PATTERNS = [
    re.compile(p, re.IGNORECASE) for p in (
        r"^\s*error\b", r"\berror:", r"timestep too small", r"singular matrix",
        r"no convergence", r"simulation\(s\) aborted", r"gmin stepping failed",
        r"source stepping failed", r"circuit not parsed", r"unknown subckt",
        r"could not find", r"no such vector", r"fatal", r"no such command",
        r"no such device"
    )
]

MAX_COMMAND = 1000     # characters; see NgSpice.command

_IGNORED = re.compile(r"\bignored\b", re.IGNORECASE)

SPICEINIT = """* written by omen-strike: one thread per ngspice run
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_INSTANCE: "NgSpice | None" = None


def library_path() -> str:
    """Where libngspice is: $OMEN_STRIKE_LIBNGSPICE, else the linker's search."""
    env = os.environ.get("OMEN_STRIKE_LIBNGSPICE")
    if env:
        if not Path(env).exists():
            raise SimulationError(f"OMEN_STRIKE_LIBNGSPICE names {env}, which does not exist")
        return env
    found = ctypes.util.find_library("ngspice")
    if not found:
        for cand in ("libngspice.so.0", "libngspice.so"):
            try:
                ctypes.CDLL(cand)
                return cand
            except OSError:
                continue
        raise SimulationError("libngspice not found (install ngspice's shared library, "
                              "or set OMEN_STRIKE_LIBNGSPICE to its path)")
    return found


class NgSpice:
    """The process's one libngspice. Use `NgSpice.get(run_dir)`."""

    def __init__(self, run_dir: Path):
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        os.chdir(self.run_dir)
        self._lines: list[str] = []
        self._exited = None
        self._lib = ctypes.CDLL(library_path())
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p,
                                     ctypes.c_void_p, _BGThreadRunning, ctypes.c_void_p]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        # Keep references to the callbacks for the life of the process.
        self._cb = (_SendChar(self._on_char), _SendStat(self._on_stat),
                    _ControlledExit(self._on_exit), _BGThreadRunning(self._on_bg))
        rc = lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        if rc != 0:
            raise SimulationError(f"ngSpice_Init returned {rc}")
        self.init_text = self._take()
        self.version = self._version()

    @classmethod
    def get(cls, run_dir: Path) -> "NgSpice":
        global _INSTANCE
        if _INSTANCE is None:
            _INSTANCE = cls(run_dir)
        elif Path(run_dir) != _INSTANCE.run_dir:
            raise SimulationError("one ngspice per process: this process already runs in "
                                  f"{_INSTANCE.run_dir}, not {run_dir}")
        return _INSTANCE

    # callbacks -------------------------------------------------------------
    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace") if text else "")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = (status, bool(unload), bool(quit_))
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    # commands --------------------------------------------------------------
    def _take(self) -> list[str]:
        lines, self._lines = self._lines, []
        return lines

    def _version(self) -> str:
        self._lib.ngSpice_Command(b"version -s")
        for line in self._take():
            m = re.search(r"ngspice-(\S+)", line)
            if m:
                return m.group(1)
        return "unknown"

    def command(self, cmd: str, check: bool = True) -> list[str]:
        """Run one control command; return what ngspice printed for it. A command of
        MAX_COMMAND characters or more is refused: libngspice cuts such a command short
        without a message (an alter of a 200-number PWL, 1037 characters, arrived with
        199 numbers; measured with ngspice-45, 2026-12-17)."""
        if len(cmd) >= MAX_COMMAND:
            raise SimulationError(f"ngspice command of {len(cmd)} characters refused (libngspice "
                                  f"cuts commands of {MAX_COMMAND} or more): {cmd[:80]}...")
        if self._exited is not None:
            raise SimulationError(f"ngspice asked to exit (status {self._exited[0]}) before '{cmd}'")
        rc = self._lib.ngSpice_Command(cmd.encode())
        out = self._take()
        if self._exited is not None:
            raise SimulationError(f"ngspice exited during '{cmd}': " + " | ".join(out[-8:]))
        if check:
            bad = errors_in(out)
            if rc != 0 or bad:
                raise SimulationError(f"ngspice '{cmd}' failed (rc {rc}): " + " | ".join(bad or out[-5:]))
        return out

    def vector(self, name: str) -> np.ndarray:
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            self._take()
            raise SimulationError(f"ngspice has no vector '{name}' in plot {self.current_plot()}")
        vi = info.contents
        if not vi.v_realdata or vi.v_length <= 0:
            raise SimulationError(f"ngspice vector '{name}' is empty or complex")
        return np.ctypeslib.as_array(vi.v_realdata, shape=(vi.v_length,)).copy()

    def current_plot(self) -> str:
        p = self._lib.ngSpice_CurPlot()
        return p.decode() if p else ""


def errors_in(lines: list[str]) -> list[str]:
    """The lines of ngspice output that report an error."""
    bad = []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        body = re.sub(r"^(stderr|stdout)\s*", "", text)
        if re.match(r"(?i)warning", body) or re.match(r"(?i)note:", body):
            # ngspice drops a netlist line it cannot read with only a warning
            # ("... is not a valid resistor instance line, ignored!"): the circuit
            # simulated would then differ from the netlist, so that is an error.
            if _IGNORED.search(body):
                bad.append(text)
            continue
        if any(p.search(body) for p in _ERROR_PATTERNS):
            bad.append(text)
    return bad
