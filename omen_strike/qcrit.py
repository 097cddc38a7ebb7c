"""Qcrit search: bracketing, then bisection (bench specification, section 5.5).

`search(strike, settings)` calls strike(q_fc) -> bool (True = upset) and
counts its calls. Limits are counts of steps, never seconds. Qcrit is the
upper end of the final bracket (a charge seen to upset). A search that runs
out of steps is an error, never a number.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Optional

from .config import Search


@dataclass
class SearchOutcome:
    status: str                        # "upset" | "no_upset_to_limit" | "error"
    qcrit_fc: Optional[float] = None
    bracket_fc: Optional[tuple] = None
    calls: int = 0
    message: str = ""


def width_ok(lo: float, hi: float, s: Search) -> bool:
    return (hi - lo) <= max(s.resolution_rel * hi, s.resolution_abs_fc)


def search(strike: Callable[[float], bool], s: Search) -> SearchOutcome:
    calls = 0

    def hit(q: float) -> bool:
        nonlocal calls
        calls += 1
        return bool(strike(q))

    lo, hi = 0.0, None
    q = float(s.first_bracket_fc)
    steps = 0
    while True:
        if hit(q):
            hi = q
            break
        lo = q
        if q >= s.search_limit_fc:
            return SearchOutcome("no_upset_to_limit", calls=calls,
                                 message=f"no upset up to {s.search_limit_fc:g} fC")
        steps += 1
        if steps > s.max_bracket_steps:
            return SearchOutcome("error", calls=calls,
                                 message=f"bracketing ran out of steps ({s.max_bracket_steps}) "
                                         f"at {q:g} fC below the search limit")
        q = min(2 * q, float(s.search_limit_fc))
    n = 0
    while not width_ok(lo, hi, s):
        if n >= s.max_bisection_steps:
            return SearchOutcome("error", calls=calls,
                                 message=f"bisection ran out of steps ({s.max_bisection_steps}) "
                                         f"with bracket [{lo:g}, {hi:g}] fC")
        mid = 0.5 * (lo + hi)
        if hit(mid):
            hi = mid
        else:
            lo = mid
        n += 1
    return SearchOutcome("upset", qcrit_fc=hi, bracket_fc=(lo, hi), calls=calls)
