"""The machine-readable report (bench specification, section 12a).

build_json returns one dict with the keys of section 12a: tool, version, pulse, strikes,
worst, deck_sanity, deck_sanity_summary, unmet; beside them "observation" (per cell, the
observation rule of section 5.4 its upsets were judged by), "runs" (the runs that made the
figures, with the kit files' hashes) and "written_liberty" (per cell and arc, the written
tables against the direct runs off their grid, and what is left out). dumps_json turns it into text and refuses NaN or
infinity.
"""
from __future__ import annotations

import json
from typing import Iterable

from .. import config
from ..errors import ConfigError, OmenError
from ..gate import sanity_gate
from ..results import SanityPoint, StrikeResult
from . import check_result, worst_strikes

TOOL = "omen-strike"


def _unmet_row(row: dict, i: int) -> dict:
    try:
        return {"item": row["item"], "reason": row["reason"]}
    except (KeyError, TypeError) as exc:
        raise OmenError(f"unmet row {i} ({row!r}) lacks item or reason") from exc


def written_liberty_rows(model) -> list[dict]:
    """One row per arc of a cell's written Liberty against the direct runs off its grid
    (report.lib.CellModel and its ArcModels). "written" is whether the arc's timing group
    is in the written library; "cell_written" whether the cell is."""
    from .lib import yosys_notes
    rows = []
    notes = yosys_notes([model.cell]) if model.written else []
    for a in model.arcs:
        v = a.offgrid
        row = {"cell": model.cell, "corner": model.corner, "arc": a.arc,
               "timing_type": a.timing_type, "written": a.written, "cell_written": model.written,
               "left_out": a.left_out or None, "offgrid_values": None, "worst": None,
               "limit_rel": None, "limit_abs_ps": None, "met": None,
               "untimed_outputs": list(model.untimed_outputs) if model.written else [],
               "yosys_mapping": notes[0] if notes else None}
        if v is not None:
            w = v.worst
            row.update({"offgrid_values": len(v.points), "limit_rel": v.rel,
                        "limit_abs_ps": v.abs_ps, "met": v.ok,
                        "worst": {"what": w.label, "table_ns": w.predicted_ns,
                                  "direct_ns": w.direct_ns, "error_ps": w.error_ns * 1e3,
                                  "limit_ps": w.limit_ns * 1e3}})
        rows.append(row)
    return rows


def observation_rows(strikes: list) -> list[dict]:
    """Per cell of the strikes, the observation rule of bench specification, section 5.4 its
    upsets were judged by, and the output sampled."""
    out = []
    for cell in sorted({r.spec.cell for r in strikes}):
        try:
            c = config.cell(cell)
        except ConfigError:
            raise OmenError(f"json report: cell {cell} is not a cell of the bench's "
                            "configuration; its observation rule is not known") from None
        out.append({"cell": cell, "family": c.family, "sampled_output": c.output,
                    "rule": c.observation})
    return out


def build_json(strikes: Iterable[StrikeResult], sanity: Iterable[SanityPoint],
               unmet_rows: Iterable[dict], version: str, runs: Iterable[dict] = (),
               models: Iterable = ()) -> dict:
    """The section 12a keys, plus "runs" when run rows are given (for each run that made a
    figure, its command, start, commit and the hashes of the kit files it read, section 12)
    and "written_liberty" when cell models are given."""
    strikes = list(strikes)
    sanity = list(sanity)
    models = list(models)
    for r in strikes:
        check_result(r)
    p = config.pulse()
    return {
        "tool": TOOL,
        "version": version,
        "pulse": {"tau_rise_ps": p.tau_rise_ps, "tau_fall_ps": p.tau_fall_ps},
        "strikes": [r.to_json() for r in strikes],
        "worst": worst_strikes(strikes),
        "deck_sanity": [s.to_json() for s in sanity],
        "deck_sanity_summary": [g.to_json() for g in sanity_gate(sanity)],
        "unmet": [_unmet_row(row, i) for i, row in enumerate(unmet_rows)],
        "observation": observation_rows(strikes),
        **({"runs": [_run_row(r) for r in runs]} if runs else {}),
        **({"written_liberty": [row for m in models for row in written_liberty_rows(m)]}
           if models else {}),
    }


def _run_row(run: dict) -> dict:
    return {k: run.get(k) for k in ("run_id", "kind", "command", "started_utc", "finished_utc",
                                     "git_commit", "corner", "option_set", "view", "kit_hashes")}


def dumps_json(report: dict) -> str:
    try:
        return json.dumps(report, indent=2, allow_nan=False)
    except ValueError as exc:
        raise OmenError(f"json report holds a value JSON cannot carry: {exc}") from exc
