"""PNG bar chart of Qcrit per node, stored state and phase (matplotlib, Agg canvas).

A strike with no upset up to the search limit has no bar, only the words "no upset up to
<limit> fC"; a strike in error has no bar, only the word "error" (neither is drawn as a
number).
"""
from __future__ import annotations

from pathlib import Path
from typing import Iterable, Optional

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .. import config
from ..errors import OmenError
from ..results import StrikeResult
from . import check_result


def _short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def plot_qcrit(strikes: Iterable[StrikeResult], path: Path | str,
               limit_fc: Optional[float] = None) -> Path:
    """Write the chart to `path` (PNG) and return the path."""
    strikes = list(strikes)
    if not strikes:
        raise OmenError(f"Qcrit plot {path}: no strikes to plot")
    for r in strikes:
        check_result(r)
    if limit_fc is None:
        limit_fc = config.search().search_limit_fc
    strikes.sort(key=lambda r: (r.spec.cell, r.spec.corner, r.spec.view, r.spec.option_set,
                                r.spec.sample is not None, r.spec.sample or 0, r.spec.latch != "master",
                                r.spec.node, r.spec.state, r.spec.phase))
    groups = {(r.spec.cell, r.spec.corner, r.spec.view, r.spec.option_set, r.spec.sample) for r in strikes}
    labels, heights, colours, notes = [], [], [], []
    for r in strikes:
        s = r.spec
        lab = f"{s.node}\n{s.latch} Q={s.state}\n{s.phase}"
        if len(groups) > 1:
            lab = f"{_short(s.cell)}\n{s.corner}\n{s.view}\n" + lab
        labels.append(lab)
        if r.status == "upset":
            heights.append(r.qcrit_fc)
            colours.append("tab:blue" if s.state == 1 else "tab:orange")
            notes.append(f"{r.qcrit_fc:.3g}")
        elif r.status == "no_upset_to_limit":
            heights.append(0.0)
            colours.append("white")
            notes.append(f"no upset\nup to\n{limit_fc:g} fC")
        else:
            heights.append(0.0)
            colours.append("white")
            notes.append("error")

    fig = Figure(figsize=(max(6.0, 1.1 * len(strikes) + 2.0), 5.5))
    FigureCanvasAgg(fig)
    ax = fig.add_subplot(1, 1, 1)
    xs = list(range(len(strikes)))
    ax.bar(xs, heights, color=colours, edgecolor="black")
    for x, h, note in zip(xs, heights, notes):
        ax.text(x, h, note, ha="center", va="bottom", fontsize=7)
    ax.set_xticks(xs)
    ax.set_xticklabels(labels, fontsize=7)
    ax.set_ylabel("Qcrit (fC)")
    pulse = config.pulse()
    if len(groups) == 1:
        cell, corner, view, opts, sample = next(iter(groups))
        where = f"{cell}, {corner}, {view} view, options {opts}" + (f", sample {sample}" if sample is not None else "")
    else:
        where = f"{len(groups)} cell/corner/view groups"
    ax.set_title(f"Qcrit per storage node, state and phase: {where}\n"
                 f"pulse tau_rise {pulse.tau_rise_ps:g} ps, tau_fall {pulse.tau_fall_ps:g} ps; "
                 f"blue: Q=1, orange: Q=0", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, format="png", dpi=100)
    return path
