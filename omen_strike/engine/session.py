"""One deck loaded into the process's ngspice; transients and what they measure.

Models are loaded once per deck (`source`); each transient only alters source
values (pulse amplitude, data level) and reruns `tran` in the same session
(bench specification, section 6). A failed or non-converged transient, or a
measurement that cannot be taken, raises SimulationError: never a number.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SimulationError
from .ngspice import NgSpice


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


class DeckSession:
    def __init__(self, ng: NgSpice, deck):
        self.ng = ng
        self.deck = deck
        self.transients = 0
        ng.command("destroy all", check=False)
        ng.command("remcirc", check=False)
        out = ng.command(f"source {Path(deck.path)}")
        if not any("Circuit:" in line for line in out):
            raise SimulationError(f"{deck.path}: ngspice did not parse the circuit: "
                                  + " | ".join(out[-5:]))
        self._amps = {}

    def alter(self, element: str, param: str, value) -> None:
        if isinstance(value, (list, tuple)):
            body = "[ " + " ".join(f"{x:.9g}" for x in value) + " ]"
        else:
            body = f"{value:.9g}"
        self.ng.command(f"alter @{element}[{param}] = {body}")

    def set_pulse(self, source: str, t0: float, amplitude_a: float, tau_r: float, tau_f: float):
        self.alter(source, "exp", [0.0, amplitude_a, t0, tau_r, t0, tau_f])

    def run(self, nets: list[str], senses: list[str] = ()) -> Waves:
        tstep, tstop, tmax = self.deck.tran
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
