"""Reports of measured strikes: worst-node selection shared by the md and json reports,
by `baseline save` (which keeps the rows with the baseline) and by `compare` (which computes
the rows of its re-measurement).

worst_strikes follows bench specification, section 12a: per cell, corner and view, the
strike with the least Qcrit among those with status "upset".
"""
from __future__ import annotations

import math
from typing import Iterable, Optional

from .. import config
from ..errors import OmenError
from ..results import STATUSES, StrikeResult

WORST_KEYS = ("cell", "corner", "view", "node", "state", "phase", "qcrit_fc")


def strike_name(r: StrikeResult) -> str:
    s = r.spec
    return f"{s.cell} {s.corner} {s.view} node {s.node} state {s.state} {s.phase}"


def check_result(r: StrikeResult) -> None:
    """Raise OmenError naming the strike if its status or Qcrit cannot be reported."""
    if r.status not in STATUSES:
        raise OmenError(f"strike {strike_name(r)}: unknown status '{r.status}'")
    if r.status == "upset":
        q = r.qcrit_fc
        if not (isinstance(q, (int, float)) and not isinstance(q, bool) and math.isfinite(q)):
            raise OmenError(f"strike {strike_name(r)}: status upset without a finite Qcrit ({q!r})")


def qcrit_text(r: StrikeResult, limit_fc: Optional[float] = None) -> str:
    """Qcrit as printed: the number in fC, "no upset up to <limit> fC", or the error."""
    check_result(r)
    if r.status == "upset":
        return f"{r.qcrit_fc:.5g} fC"
    if r.status == "no_upset_to_limit":
        if limit_fc is None:
            limit_fc = config.search().search_limit_fc
        return f"no upset up to {limit_fc:g} fC"
    return f"error: {r.message or 'no message recorded'}"


def worst_strikes(results: Iterable[StrikeResult]) -> list[dict]:
    """Per (cell, corner, view), the upset strike with the least qcrit_fc.

    Groups with no upset strike have no entry. Ties go to the first in (node, state, phase)
    order, so the answer does not depend on input order. Sorted by (cell, corner, view).
    """
    best: dict[tuple, StrikeResult] = {}
    for r in results:
        check_result(r)
        if r.status != "upset":
            continue
        s = r.spec
        key = (s.cell, s.corner, s.view)
        cur = best.get(key)
        if cur is None or (r.qcrit_fc, s.node, s.state, s.phase) < (
                cur.qcrit_fc, cur.spec.node, cur.spec.state, cur.spec.phase):
            best[key] = r
    out = []
    for key in sorted(best):
        r = best[key]
        s = r.spec
        out.append({"cell": s.cell, "corner": s.corner, "view": s.view, "node": s.node,
                    "state": s.state, "phase": s.phase, "qcrit_fc": r.qcrit_fc})
    return out


def undecided_counts(results: Iterable[StrikeResult]) -> dict[tuple, int]:
    """Per (cell, corner, view), how many strikes have status error (their worst is then
    only the least among the strikes that finished)."""
    counts: dict[tuple, int] = {}
    for r in results:
        check_result(r)
        if r.status == "error":
            key = (r.spec.cell, r.spec.corner, r.spec.view)
            counts[key] = counts.get(key, 0) + 1
    return counts
