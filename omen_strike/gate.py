"""The deck-sanity gate (bench specification, sections 8.2 and 9): median CLK->Q delay
error per cell, corner, view, arc and edge against the view's limit. Pure: it reads
SanityPoints and the configured limits, runs nothing."""
from __future__ import annotations

import statistics
from dataclasses import dataclass

from . import config
from .results import SanityPoint


@dataclass
class GateRow:
    cell: str
    corner: str
    view: str
    arc: str
    edge: str
    median_error: float | None     # median of the signed errors of the delay points
    median_abs_error: float | None
    points: int
    limit: float
    ok: bool
    reason: str = ""


def sanity_gate(points: list[SanityPoint]) -> list[GateRow]:
    """Median delay error per cell, corner, view, arc and edge against the view's limit
    (bench specification, section 9: 0.10 extracted, 0.25 plain). The gated figure is
    the median of the signed errors, |median| <= limit; a failed point makes the row fail."""
    lim = config.limits()
    limits = {"extracted": lim["deck_sanity_median_delay_error_extracted"],
              "plain": lim["deck_sanity_median_delay_error_plain"]}
    groups: dict[tuple, list[SanityPoint]] = {}
    for p in points:
        if p.quantity == "delay":
            groups.setdefault((p.cell, p.corner, p.view, p.arc, p.edge), []).append(p)
    rows = []
    for (cell, corner, view, arc, edge), pts in sorted(groups.items()):
        if view not in limits:
            raise ValueError(f"deck sanity: no limit for view '{view}'")
        failed = [p for p in pts if p.error is None]
        if failed:
            rows.append(GateRow(cell, corner, view, arc, edge, None, None, len(pts), limits[view],
                                False, f"{len(failed)} of {len(pts)} points failed: "
                                       f"{(failed[0].message.strip().splitlines() or [''])[0][:200]}"))
            continue
        if len(pts) < 9:
            rows.append(GateRow(cell, corner, view, arc, edge, None, None, len(pts), limits[view],
                                False, f"only {len(pts)} points (9 needed)"))
            continue
        med = statistics.median(p.error for p in pts)
        mabs = statistics.median(abs(p.error) for p in pts)
        ok = abs(med) <= limits[view]
        rows.append(GateRow(cell, corner, view, arc, edge, med, mabs, len(pts), limits[view], ok,
                            "" if ok else f"median delay error {med:+.1%} beyond {limits[view]:.0%}"))
    return rows
