"""The deck-sanity gate (bench specification, sections 8.2 and 9): per cell, corner, model
set, view, arc and edge, the median of the absolute delay errors against the view's limit;
the signed median is reported beside it. Pure: it reads SanityPoints and the configured
limits, runs nothing."""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass

from . import config
from .results import SanityPoint

MIN_POINTS = 9     # section 8.2: at least 9 delay points (three transitions by three loads)


@dataclass
class GateRow:
    cell: str
    corner: str
    model_set: str
    view: str
    arc: str
    edge: str
    median_abs_error: float | None     # the gated figure: median of |error| of the delay points
    signed_median_error: float | None  # reported beside it: median of the signed errors
    points: int
    limit: float
    ok: bool
    reason: str = ""

    def to_json(self) -> dict:
        """The row as bench specification, section 12a names it (deck_sanity_summary)."""
        return {"cell": self.cell, "corner": self.corner, "model_set": self.model_set,
                "view": self.view, "arc": self.arc, "edge": self.edge, "points": self.points,
                "median_abs_error": self.median_abs_error,
                "signed_median_error": self.signed_median_error, "limit": self.limit,
                "gated": True, "met": self.ok, "reason": self.reason}


def view_limits() -> dict[str, float]:
    lim = config.limits()
    return {"extracted": lim["deck_sanity_median_delay_error_extracted"],
            "plain": lim["deck_sanity_median_delay_error_plain"]}


def sanity_gate(points: list[SanityPoint]) -> list[GateRow]:
    """One row per cell, corner, model set, view, arc and edge of the delay points.

    The row is met when the median of the absolute errors is at most the view's limit
    (section 9: 0.10 extracted, 0.25 plain). A failed point (no error, or one that is not
    a finite number), or fewer than 9 points, fails the row: an undecided figure is never a
    pass."""
    limits = view_limits()
    groups: dict[tuple, list[SanityPoint]] = {}
    for p in points:
        if p.quantity == "delay":
            groups.setdefault((p.cell, p.corner, p.model_set, p.view, p.arc, p.edge), []).append(p)
    rows = []
    for key, pts in sorted(groups.items()):
        view = key[3]
        if view not in limits:
            raise ValueError(f"deck sanity: no limit for view '{view}'")
        lim = limits[view]
        failed = [p for p in pts if p.error is None or not math.isfinite(p.error)]
        if failed:
            rows.append(GateRow(*key, None, None, len(pts), lim, False,
                                f"{len(failed)} of {len(pts)} points failed: "
                                f"{(failed[0].message.strip().splitlines() or [''])[0][:200]}"))
            continue
        if len(pts) < MIN_POINTS:
            rows.append(GateRow(*key, None, None, len(pts), lim, False,
                                f"only {len(pts)} points ({MIN_POINTS} needed)"))
            continue
        mabs = statistics.median(abs(p.error) for p in pts)
        med = statistics.median(p.error for p in pts)
        ok = mabs <= lim
        rows.append(GateRow(*key, mabs, med, len(pts), lim, ok,
                            "" if ok else f"median absolute delay error {mabs:.1%} beyond "
                                          f"{lim:.0%} (signed median {med:+.1%})"))
    return rows
