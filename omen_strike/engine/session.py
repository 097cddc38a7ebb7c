"""One deck loaded into the process's ngspice; transients and what they measure.

Models are loaded once per deck (`source`); each transient only alters source
values (pulse amplitude, data level) and reruns `tran` in the same session
(bench specification, section 6). A failed or non-converged transient, or a
measurement that cannot be taken, raises SimulationError: never a number.

Timing points of one family (same cell, corner, view, option set and arc) share a
session: the first point's deck is loaded, and each point's own deck is brought in
by altering the sources and the load that differ between the family's decks
(`DeckSession.use`). A point's deck that differs from the loaded one anywhere else
is refused.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks.files import file_hash
from ..errors import SimulationError
from .ngspice import NgSpice

# libngspice (ngspice 45) cuts a command at about 1000 characters and runs what is left
# without a word: an alter of 200 PWL numbers (1037 characters) left 199 values, an odd
# count (tried 2026-12-17); and ngspice drops an alter of 1000 numbers or more with only
# "alter: too many args.". A longer alter is refused before it is sent, and every alter of
# a shared session is read back from ngspice.
ALTER_MAX_CHARS = 1000

_SOURCE_LINE = re.compile(r"^(V\S*)\s+(\S+)\s+(\S+)\s+(PULSE|PWL)\s*\(([^()]*)\)\s*$", re.I)
_CAP_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


@dataclass
class Waves:
    time: np.ndarray
    v: dict          # net name -> voltage array
    i: dict          # sense source name -> current array


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float:
    """Time of the first crossing of `level` in the given direction after `after`."""
    ok = t >= after
    idx = np.nonzero(ok)[0]
    if idx.size < 2:
        raise SimulationError(f"no waveform after t = {after:.4g} s")
    s = idx[0]
    a = v[s:-1] - level
    b = v[s + 1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    k = np.nonzero(hit)[0]
    if k.size == 0:
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of "
                              f"{level:.4g} V after t = {after:.4g} s")
    j = s + k[0]
    t0, t1, v0, v1 = t[j], t[j + 1], v[j], v[j + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def integral(y: np.ndarray, t: np.ndarray) -> float:
    """Trapezoidal time integral over ngspice's own time points."""
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    return float(trap(y, t))


def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    if when < t[0] or when > t[-1]:
        raise SimulationError(f"t = {when:.4g} s is outside the transient [{t[0]:.4g}, {t[-1]:.4g}] s")
    return float(np.interp(when, t, v))


def _element(line: str) -> str:
    return line.split(None, 1)[0].lower() if line.strip() else ""


def _alter_of(line: str, where) -> tuple:
    """(element, parameter or None, value or values) that make an element what `line` says:
    a PULSE or PWL voltage source, or a capacitor."""
    m = _SOURCE_LINE.match(line.strip())
    if m:
        try:
            vals = [float(x) for x in m.group(5).split()]
        except ValueError as exc:
            raise SimulationError(f"{where}: cannot read the values of '{line.strip()[:120]}'") from exc
        return m.group(1).lower(), m.group(4).lower(), vals
    m = _CAP_LINE.match(line.strip())
    if m:
        try:
            return m.group(1).lower(), None, float(m.group(4))
        except ValueError as exc:
            raise SimulationError(f"{where}: cannot read the value of '{line.strip()}'") from exc
    raise SimulationError(f"{where}: '{line.strip()[:120]}' is neither a PULSE or PWL voltage "
                          "source nor a capacitor: a session cannot alter it")


def _shape(line: str) -> tuple:
    """What an alter cannot change: element, nodes, and the kind of source."""
    m = _SOURCE_LINE.match(line.strip())
    if m:
        return (m.group(1).lower(), m.group(2).lower(), m.group(3).lower(), m.group(4).lower())
    m = _CAP_LINE.match(line.strip())
    if m:
        return (m.group(1).lower(), m.group(2).lower(), m.group(3).lower(), "c")
    return (line.strip(),)


def alters_between(loaded, deck) -> list[tuple]:
    """The alters that turn the loaded deck's circuit into `deck`'s, one per element that
    the family alters (deck.altered), each with the values `deck`'s own text gives.

    Raises SimulationError, naming both decks, when the two decks differ anywhere else: in
    another line (the first line is the title, which SPICE does not read), in the number of
    lines, in an altered element's nodes or kind of source, in the elements the family
    alters, or in the contents of a file they read."""
    where = f"deck {deck.path} in the session of deck {loaded.path}"
    if tuple(deck.altered) != tuple(loaded.altered) or not deck.altered:
        raise SimulationError(f"{where}: the decks alter other elements "
                              f"({', '.join(deck.altered) or 'none'} / {', '.join(loaded.altered) or 'none'})")
    a_lines, b_lines = loaded.text.splitlines(), deck.text.splitlines()
    if len(a_lines) != len(b_lines):
        raise SimulationError(f"{where}: {len(b_lines)} lines against {len(a_lines)}")
    altered = set(deck.altered)
    alters, seen = [], set()
    for i, (a, b) in enumerate(zip(a_lines, b_lines)):
        if i == 0:
            continue
        name = _element(b)
        if name in altered:
            if _shape(a) != _shape(b):
                raise SimulationError(f"{where}: line {i + 1} changes more than values: "
                                      f"'{a.strip()[:120]}' / '{b.strip()[:120]}'")
            alters.append(_alter_of(b, where))
            seen.add(name)
        elif a != b:
            raise SimulationError(f"{where}: line {i + 1} differs outside the altered lines: "
                                  f"'{a.strip()[:120]}' / '{b.strip()[:120]}'")
    missing = altered - seen
    if missing:
        raise SimulationError(f"{where}: no line for {', '.join(sorted(missing))}")
    fa = [(p.name, file_hash(p)) for p in loaded.files]
    fb = [(p.name, file_hash(p)) for p in deck.files]
    if fa != fb:
        diff = [x[0] for x, y in zip(fb, fa) if x != y] or ["the list of files"]
        raise SimulationError(f"{where}: the files they read differ ({', '.join(diff)})")
    return alters


class DeckSession:
    def __init__(self, ng: NgSpice, deck):
        self.ng = ng
        self.deck = deck
        self.loaded = deck                 # the deck whose text ngspice parsed
        self.transients = 0
        ng.command("destroy all", check=False)
        ng.command("remcirc", check=False)
        out = ng.command(f"source {Path(deck.path)}")
        if not any("Circuit:" in line for line in out):
            raise SimulationError(f"{deck.path}: ngspice did not parse the circuit: "
                                  + " | ".join(out[-5:]))
        self._amps = {}

    def alter(self, element: str, param: str | None, value, verify: bool = False) -> None:
        """alter @element[param] = value (or [values]); with param None, alter element = value
        (a capacitor's capacitance). ngspice prints nothing for an alter it made: any text it
        prints is an error. verify: read the parameter back from ngspice and compare."""
        if isinstance(value, (list, tuple)):
            body = "[ " + " ".join(f"{x:.9g}" for x in value) + " ]"
        else:
            body = f"{value:.9g}"
        cmd = f"alter {element} = {body}" if param is None else f"alter @{element}[{param}] = {body}"
        if len(cmd) >= ALTER_MAX_CHARS:
            raise SimulationError(f"{self.deck.path}: alter of {element} is {len(cmd)} characters "
                                  f"long (libngspice cuts a command at about {ALTER_MAX_CHARS})")
        out = [line for line in self.ng.command(cmd) if line.strip()]
        if out:
            raise SimulationError(f"{self.deck.path}: ngspice '{cmd[:80]}...': " + " | ".join(out[:3]))
        if verify:
            self.ng.command(f"let omen_alter_check = @{element}[{param or 'capacitance'}]")
            got = self.ng.vector("omen_alter_check")
            want = np.atleast_1d(np.asarray(value, dtype=float))
            if got.shape != want.shape or not np.allclose(got, want, rtol=1e-12, atol=0.0):
                raise SimulationError(f"{self.deck.path}: ngspice holds {got.size} values for "
                                      f"@{element}[{param or 'capacitance'}] after the alter, not "
                                      f"the {want.size} values sent")

    def use(self, deck) -> None:
        """Make the loaded circuit `deck`'s (a point of the loaded deck's family): every
        element the family alters takes the values of `deck`'s text, and the transient takes
        `deck`'s stop time. A deck that differs elsewhere raises SimulationError."""
        alters = alters_between(self.loaded, deck)
        for element, param, value in alters:
            self.alter(element, param, value, verify=True)
        self.deck = deck

    def set_pulse(self, source: str, t0: float, amplitude_a: float, tau_r: float, tau_f: float):
        self.alter(source, "exp", [0.0, amplitude_a, t0, tau_r, t0, tau_f])

    def run(self, nets: list[str], senses: list[str] = (), tstop: float | None = None) -> Waves:
        """One transient of the loaded circuit, to the deck's stop time or to `tstop` (a
        strike whose sampling instant comes earlier, decks/deck.py strike_times)."""
        tstep, deck_stop, tmax = self.deck.tran
        tstop = deck_stop if tstop is None else tstop
        self.ng.command("destroy all", check=False)
        self.transients += 1
        self.ng.command(f"tran {tstep:.6g} {tstop:.6g} 0 {tmax:.6g}")
        t = self.ng.vector("time")
        if t.size < 10 or abs(t[-1] - tstop) > 1e-3 * tstop:
            raise SimulationError(f"{self.deck.path}: transient stopped at {t[-1]:.4g} s, "
                                  f"not {tstop:.4g} s")
        v = {n: self.ng.vector(n) for n in nets}
        i = {s: self.ng.vector(f"{s}#branch") for s in senses}
        for name, arr in list(v.items()) + list(i.items()):
            if arr.shape != t.shape or not np.all(np.isfinite(arr)):
                raise SimulationError(f"{self.deck.path}: vector {name} is not finite or has "
                                      "another length than time")
        return Waves(time=t, v=v, i=i)
