"""Qcrit search: bracketing, then bisection (bench specification, section 5.5).

`search(strike, settings)` calls strike(q_fc) -> bool (True = upset) and
counts its calls. Limits are counts of steps, never seconds. Qcrit is the
upper end of the final bracket (a charge seen to upset). A search that runs
out of steps is an error, never a number.

Two ways to find the first bracket:

- doubling (no prediction): from first_bracket_fc, doubling until an upset, at most
  max_bracket_steps times and never past search_limit_fc;
- predicted (section 5.5, its second paragraph): a predicted bracket [a, b], or a
  predicted charge q_p taken as [q_p (1 - w), q_p (1 + w)] with w = predict_window_rel,
  or a prediction of no upset. Both ends are run; a lower end that upsets or an upper
  end that does not is moved outward, doubling its distance from the other end each
  time, at most max_bracket_steps times, never below 0 and never past search_limit_fc.
  That distance starts at the bracket's width, or at first_bracket_fc for a narrower
  bracket: a baseline's bracket is as narrow as the resolution (0.06 fC at 26 fC), and ten
  doublings from there reach 61 fC, not the search limit (a compare of planted fault F3,
  2026-12-18, ended a strike with no upset in such an error).
  A strike predicted to give no upset runs search_limit_fc first.

Transients that the caller ran before the search (`seen`: the pilot strikes whose
waveforms made a prediction) are bracket ends like any other: the greatest charge
seen not to upset and the least seen to upset bound the search, and an end of a
window that they already decide is not run again. Charge 0 is the run with no
charge, which the caller has seen not to upset. Every bracket end is a charge seen
to upset or seen not to; bisection and resolution are the same for both ways.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Iterable, Optional

from .config import Search


@dataclass
class SearchOutcome:
    status: str                        # "upset" | "no_upset_to_limit" | "error"
    qcrit_fc: Optional[float] = None
    bracket_fc: Optional[tuple] = None
    calls: int = 0
    message: str = ""


@dataclass(frozen=True)
class Prediction:
    """Where a predicted search starts (bench specification, section 5.5).

    kind "bracket": [lo_fc, hi_fc] (the same strike's bracket in a baseline);
    kind "charge": q_fc, run as [q (1 - w), q (1 + w)];
    kind "no_upset": the strike is predicted to give no upset up to search_limit_fc.
    source says what made it (printed, and part of a strike's cache key)."""
    kind: str
    lo_fc: Optional[float] = None
    hi_fc: Optional[float] = None
    q_fc: Optional[float] = None
    source: str = ""

    @classmethod
    def bracket(cls, lo: float, hi: float, source: str = "") -> "Prediction":
        return cls("bracket", lo_fc=float(lo), hi_fc=float(hi), source=source)

    @classmethod
    def charge(cls, q: float, source: str = "") -> "Prediction":
        return cls("charge", q_fc=float(q), source=source)

    @classmethod
    def no_upset(cls, source: str = "") -> "Prediction":
        return cls("no_upset", source=source)

    def window(self, s: Search) -> tuple[float, float]:
        """The first bracket [a, b] of a bracket or charge prediction, inside [0, limit]."""
        if self.kind == "bracket":
            a, b = self.lo_fc, self.hi_fc
        elif self.kind == "charge":
            w = s.predict_window_rel
            a, b = self.q_fc * (1 - w), self.q_fc * (1 + w)
        else:
            raise ValueError(f"a '{self.kind}' prediction has no window")
        limit = float(s.search_limit_fc)
        a, b = max(0.0, float(a)), min(limit, float(b))
        if a >= b:      # a prediction at or past the search limit: its window ends there
            a, b = limit * (1 - 2 * s.predict_window_rel), limit
        return a, b

    def describe(self) -> str:
        if self.kind == "bracket":
            what = f"bracket [{self.lo_fc:g}, {self.hi_fc:g}] fC"
        elif self.kind == "charge":
            what = f"charge {self.q_fc:g} fC"
        else:
            what = "no upset"
        return what + (f" ({self.source})" if self.source else "")

    def key(self) -> dict:
        return {"kind": self.kind, "lo": self.lo_fc, "hi": self.hi_fc, "q": self.q_fc}


def width_ok(lo: float, hi: float, s: Search) -> bool:
    return (hi - lo) <= max(s.resolution_rel * hi, s.resolution_abs_fc)


class _NotMonotone(Exception):
    pass


class _Runs:
    """The strike function with its calls counted and the tightest ends seen so far:
    lo, the greatest charge seen not to upset (0: the run with no charge), and hi, the
    least charge seen to upset (None until one upsets)."""

    def __init__(self, strike: Callable[[float], bool]):
        self.strike = strike
        self.calls = 0
        self.lo, self.hi = 0.0, None

    def note(self, q: float, up: bool) -> None:
        if up:
            if q <= self.lo:
                raise _NotMonotone(f"an upset at {q:g} fC but none at {self.lo:g} fC")
            self.hi = q if self.hi is None else min(self.hi, q)
        else:
            if self.hi is not None and q >= self.hi:
                raise _NotMonotone(f"no upset at {q:g} fC but an upset at {self.hi:g} fC")
            self.lo = max(self.lo, q)

    def hit(self, q: float) -> bool:
        self.calls += 1
        up = bool(self.strike(q))
        self.note(q, up)
        return up


def search(strike: Callable[[float], bool], s: Search, prediction: Optional[Prediction] = None,
           seen: Iterable = ()) -> SearchOutcome:
    """The Qcrit search of one strike: doubling when there is no prediction, else
    predicted (module doc). `seen`: (charge, upset) of transients run before the search."""
    runs = _Runs(strike)
    try:
        for q, up in seen:
            runs.note(float(q), bool(up))
        if prediction is None:
            out = _doubling(runs, s)
        else:
            out = _predicted(runs, s, prediction)
        if out is not None:
            return out
        return _bisect(runs, s)
    except _NotMonotone as exc:
        return SearchOutcome("error", calls=runs.calls,
                             message=f"the upset is not monotone in charge: {exc}")


def _no_upset(runs: _Runs, s: Search) -> SearchOutcome:
    return SearchOutcome("no_upset_to_limit", calls=runs.calls,
                         message=f"no upset up to {s.search_limit_fc:g} fC")


def _doubling(runs: _Runs, s: Search) -> Optional[SearchOutcome]:
    q = float(s.first_bracket_fc)
    steps = 0
    while True:
        if runs.hit(q):
            return None
        if q >= s.search_limit_fc:
            return _no_upset(runs, s)
        steps += 1
        if steps > s.max_bracket_steps:
            return SearchOutcome("error", calls=runs.calls,
                                 message=f"bracketing ran out of steps ({s.max_bracket_steps}) "
                                         f"at {q:g} fC below the search limit")
        q = min(2 * q, float(s.search_limit_fc))


def _predicted(runs: _Runs, s: Search, p: Prediction) -> Optional[SearchOutcome]:
    limit = float(s.search_limit_fc)
    if p.kind == "no_upset":
        if runs.hi is None:
            if runs.lo >= limit or not runs.hit(limit):
                return _no_upset(runs, s)
        return None
    a, b = p.window(s)
    if not b > a:
        raise ValueError(f"predicted window [{a:g}, {b:g}] fC is empty")
    # the two ends: each one that the runs seen so far do not decide is run
    lo_up = a > runs.lo and (runs.hi is not None and a >= runs.hi or runs.hit(a))
    hi_up = runs.hi is not None and b >= runs.hi or (b > runs.lo and runs.hit(b))
    steps = 0
    # a moved end's distance from the other end starts at the bracket's width, or at
    # first_bracket_fc when the bracket is narrower (a baseline's bracket is as narrow as the
    # resolution), and doubles with each move: so the moves reach 0 and the search limit
    # within the steps the doubling search needs from first_bracket_fc
    d = max(b - a, float(s.first_bracket_fc))
    while lo_up:                      # the lower end upset: move it down
        steps += 1
        if steps > s.max_bracket_steps:
            return SearchOutcome("error", calls=runs.calls,
                                 message=f"moving the lower end of the predicted bracket ran out "
                                         f"of steps ({s.max_bracket_steps}) at {a:g} fC")
        d *= 2
        a = max(runs.lo, runs.hi - d)
        lo_up = a > runs.lo and runs.hit(a)
    while not hi_up:                  # the upper end did not upset: move it up
        if runs.lo >= limit:
            return _no_upset(runs, s)
        steps += 1
        if steps > s.max_bracket_steps:
            return SearchOutcome("error", calls=runs.calls,
                                 message=f"moving the upper end of the predicted bracket ran out "
                                         f"of steps ({s.max_bracket_steps}) at {b:g} fC below "
                                         "the search limit")
        d *= 2
        b = min(limit, runs.lo + d)
        hi_up = runs.hit(b)
    return None


def _bisect(runs: _Runs, s: Search) -> SearchOutcome:
    lo, hi = runs.lo, runs.hi
    n = 0
    while not width_ok(lo, hi, s):
        if n >= s.max_bisection_steps:
            return SearchOutcome("error", calls=runs.calls,
                                 message=f"bisection ran out of steps ({s.max_bisection_steps}) "
                                         f"with bracket [{lo:g}, {hi:g}] fC")
        mid = 0.5 * (lo + hi)
        runs.hit(mid)
        lo, hi = runs.lo, runs.hi
        n += 1
    return SearchOutcome("upset", qcrit_fc=hi, bracket_fc=(lo, hi), calls=runs.calls)
