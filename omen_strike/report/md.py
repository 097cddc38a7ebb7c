"""The Markdown report (bench specification, section 12).

It prints the pulse time constants, the corners, option sets and views of the figures,
the kit files' hashes (passed in), the per-node Qcrit table, the worst node per cell, the
deck-sanity table and the list of unmet figures, and names the run that made each figure
(run id, kind, command, dates, commit). A figure whose run record is not passed in is an
error, as is a report without kit hashes.
"""
from __future__ import annotations

from pathlib import Path
from typing import Iterable, Optional

from .. import config
from ..errors import ConfigError, OmenError
from ..results import SanityPoint, StrikeResult
from . import check_result, qcrit_text, undecided_counts, worst_strikes
from ..gate import sanity_gate
from .plot import plot_qcrit

PLOT_NAME = "qcrit.png"
REPORT_NAME = "report.md"


def _cell(x) -> str:
    return str(x).replace("|", "\\|").replace("\n", " ")


def _table(header: list[str], rows: list[list]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(_cell(v) for v in row) + " |" for row in rows]
    return out


def _num(x, fmt: str = ".4g") -> str:
    return "" if x is None else format(x, fmt)


def _corner_line(name: str) -> str:
    try:
        c = config.corner(name)
    except ConfigError:
        return f"{name} (not a corner of the bench's configuration)"
    return f"{name} (model section {c.model_section}, {c.vdd_v:g} V, {c.temp_c:g} C, {c.kit})"


def _options_line(name: str) -> str:
    try:
        o = config.option_set(name)
    except ConfigError:
        return f"{name} (not an option set of the bench's configuration)"
    vals = ", ".join(f"{k} {v:g}" for k, v in o.values().items())
    return f"{name} ({vals})"


def observation_text(cell: str) -> str:
    """The observation rule of bench specification, section 5.4 used for the cell's strikes."""
    try:
        return config.cell(cell).observation + "."
    except ConfigError:
        raise OmenError(f"md report: cell {cell} is not a cell of the bench's configuration; "
                        "its observation rule is not known") from None


def sampled_output(cell: str) -> str:
    try:
        return config.cell(cell).output
    except ConfigError:
        raise OmenError(f"md report: cell {cell} is not a cell of the bench's configuration") from None


def coverage_md(sanity) -> str:
    """Which cell, corner, view and arc the deck sanity covers (met its limit), and which not."""
    lines = ["", "## Coverage", "",
             "Deck sanity per edge against the kit's table (bench specification, sections 8.2 "
             "and 9): the gated figure, per cell, view, arc and edge, is the median of the "
             "absolute delay errors; the signed median stands beside it. A row that misses is not covered: it is left out "
             "of the written Liberty and stands on the list of unmet figures.", "",
             "| cell | corner | model set | view | arc | edge | points | median abs delay error "
             "| signed median | limit | covered |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for g in sanity_gate(sanity):
        mabs = "n/a" if g.median_abs_error is None else f"{g.median_abs_error:.2%}"
        med = "n/a" if g.signed_median_error is None else f"{g.signed_median_error:+.2%}"
        lines.append(f"| {g.cell} | {g.corner} | {g.model_set} | {g.view} | {g.arc} | {g.edge} | "
                     f"{g.points} | {mabs} | {med} | {g.limit:.0%} | "
                     f"{'yes' if g.ok else 'no: ' + g.reason} |")
    return "\n".join(lines) + "\n"


def written_md(models) -> str:
    """Per cell and arc, the written Liberty against the direct runs off its grid (section 9),
    what of each cell is left out and why, and what the written library does not carry."""
    from .lib import yosys_notes
    lim = config.limits()
    models = list(models)
    lines = ["", "### Written Liberty against direct runs off its grid", "",
             "One library holds every written cell. Per cell and arc, the off-grid value (delay "
             "or transition) whose error is largest against its limit, max("
             f"{lim['written_model_worst_error_rel']:.0%}, "
             f"{lim['written_model_worst_error_abs_ps']:g} ps) of bench specification, section 9; "
             "each arc is checked on its own tables (the clock arc on cell_rise, cell_fall, "
             "rise_transition and fall_transition, a clear arc on cell_fall and fall_transition, "
             "a preset arc on cell_rise and rise_transition). A cell whose clock arc misses is "
             "left out of the written Liberty; an asynchronous arc that misses is left out of its "
             "cell, which is written without that timing group (it keeps its clear or preset "
             "function), and the library comment names the absent arc. Each miss stands on the "
             "list of unmet figures.", "",
             "| cell | corner | arc | timing type | values | worst | table (ns) | direct (ns) "
             "| error (ps) | limit (ps) | written |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for m in models:
        for a in m.arcs:
            v = a.offgrid
            state = "yes" if a.written else "no: " + _cell(a.left_out)
            if v is None:
                lines.append(f"| {m.cell} | {m.corner} | {a.arc} | {a.timing_type} | | | | | | | {state} |")
                continue
            w = v.worst
            lines.append(f"| {m.cell} | {m.corner} | {a.arc} | {a.timing_type} | {len(v.points)} | "
                         f"{w.label} | {w.predicted_ns:.5g} | {w.direct_ns:.5g} | "
                         f"{w.error_ns * 1e3:.3f} | {w.limit_ns * 1e3:.3f} | {state} |")
    notes = [f"Pin {o} of {m.cell} is written with its function and no timing group: its timing "
             "is not measured in this release." for m in models if m.written for o in m.untimed_outputs]
    notes += yosys_notes([m.cell for m in models if m.written])
    if notes:
        lines += [""] + [f"- {n}" for n in notes]
    return "\n".join(lines) + "\n"


def build_md(strikes: Iterable[StrikeResult], sanity: Iterable[SanityPoint], unmet_rows: Iterable[dict],
             runs: Iterable[dict], kit_hashes: dict, version: str,
             plot_file: Optional[str] = None, limit_fc: Optional[float] = None,
             models: Iterable = ()) -> str:
    """The report text. `runs` are run rows (as Store.run returns them) for every run that
    made a figure; `kit_hashes` maps each kit file to its hash; `plot_file` is a relative
    path to the Qcrit chart, linked when given."""
    strikes = list(strikes)
    sanity = list(sanity)
    unmet_rows = list(unmet_rows)
    for r in strikes:
        check_result(r)
    if not kit_hashes:
        raise OmenError("md report: no kit file hashes given (bench specification, section 12 asks for them)")
    run_by_id = {r["run_id"]: r for r in runs}
    used = []
    for what, run in [(f"strike {r.spec.cell} node {r.spec.node}", r.run) for r in strikes] + \
                     [(f"sanity point {p.cell} {p.arc} {p.edge} {p.quantity}", p.run) for p in sanity]:
        if run not in run_by_id:
            raise OmenError(f"md report: {what} was made by run '{run}', whose record was not given")
        if run not in used:
            used.append(run)
    if limit_fc is None:
        limit_fc = config.search().search_limit_fc

    pulse = config.pulse()
    corners = sorted({r.spec.corner for r in strikes} | {p.corner for p in sanity})
    options = sorted({r.spec.option_set for r in strikes} | {p.option_set for p in sanity})
    views = sorted({r.spec.view for r in strikes} | {p.view for p in sanity})

    L = ["# omen-strike report", "", f"omen-strike version {version}.", "", "## Conditions", ""]
    L.append(f"- Pulse: double exponential, tau_rise {pulse.tau_rise_ps:g} ps, tau_fall {pulse.tau_fall_ps:g} ps.")
    L.append("- Corner: " + ("; ".join(_corner_line(c) for c in corners) if corners else "none"))
    L.append("- Option set: " + ("; ".join(_options_line(o) for o in options) if options else "none"))
    L.append("- View: " + (", ".join(views) if views else "none"))
    L.append(f"- Search limit: {limit_fc:g} fC.")
    L += ["", "## Kit files", ""]
    L += _table(["file", "hash"], [[f, kit_hashes[f]] for f in sorted(kit_hashes)])

    L += ["", "## Qcrit per storage node", ""]
    if plot_file:
        L += [f"![Qcrit per node, state and phase]({plot_file})", ""]
    if not strikes:
        L.append("No strikes.")
    groups: dict[tuple, list[StrikeResult]] = {}
    for r in strikes:
        s = r.spec
        groups.setdefault((s.kit, s.cell, s.corner, s.view, s.option_set, s.sample), []).append(r)
    for (kit, cell, corner, view, opts, sample), rs in sorted(groups.items(), key=lambda kv: str(kv[0])):
        head = f"### {cell}, {corner}, {view} view, option set {opts}"
        if sample is not None:
            head += f", sample {sample}"
        L += [head, "", f"Observation rule (bench specification, section 5.4), "
              f"{observation_text(cell)}", ""]
        rows = []
        others = sorted({p for r in rs for p in r.other_outputs()})
        for r in rs:
            s = r.spec
            br = f"{r.bracket_fc[0]:.5g} .. {r.bracket_fc[1]:.5g}" if r.bracket_fc else ""
            oo = r.other_outputs()
            extra = [" / ".join("-" if oo.get(p, {}).get(k) is None
                                else f"{0.0 if abs(oo[p][k]) < 5e-4 else oo[p][k]:.3f}"
                                for k in ("no_strike", "at_qcrit")) for p in others]
            rows.append([s.node, s.latch, s.state, s.phase, qcrit_text(r, limit_fc), br, *extra,
                         r.transients, r.run])
        L += _table(["node", "latch", "state", "phase", "Qcrit", "bracket (fC)",
                     *[f"{p} (V): no strike / at Qcrit" for p in others], "transients", "run"], rows)
        if others:
            L += ["", f"{sampled_output(cell)} is the sampled output; {', '.join(others)} is read "
                  "at the same sampling instant, in the run with no charge and in the run at the "
                  "Qcrit charge."]
        L.append("")

    L += ["## Worst node per cell", ""]
    worst = worst_strikes(strikes)
    errors = undecided_counts(strikes)
    run_of = {}
    for r in strikes:
        if r.status == "upset":
            run_of[(r.spec.cell, r.spec.corner, r.spec.view, r.spec.node, r.spec.state, r.spec.phase,
                    r.qcrit_fc)] = r.run
    rows = []
    for w in worst:
        key = (w["cell"], w["corner"], w["view"])
        n_err = errors.get(key, 0)
        note = (f"{n_err} strike(s) in error: least among the finished strikes only" if n_err else "")
        rows.append([w["cell"], w["corner"], w["view"], w["node"], w["state"], w["phase"],
                     f"{w['qcrit_fc']:.5g} fC",
                     run_of[(w["cell"], w["corner"], w["view"], w["node"], w["state"], w["phase"],
                             w["qcrit_fc"])], note])
    groups_with_worst = {(w["cell"], w["corner"], w["view"]) for w in worst}
    for key in sorted({(r.spec.cell, r.spec.corner, r.spec.view) for r in strikes} - groups_with_worst):
        rows.append([*key, "", "", "", "no upset strike", "", f"{errors.get(key, 0)} strike(s) in error"])
    if rows:
        L += _table(["cell", "corner", "view", "node", "state", "phase", "least Qcrit", "run", "note"], rows)
    else:
        L.append("No strikes.")

    L += ["", "## Deck sanity", ""]
    if sanity:
        rows = []
        for p in sanity:
            if p.measured_ns is None or p.error is None:
                meas, err = f"failed: {p.message or 'no message recorded'}", ""
            else:
                meas, err = _num(p.measured_ns), f"{p.error * 100:+.2f} %"
            rows.append([p.cell, p.corner, p.model_set, p.view, p.arc, p.edge, p.quantity,
                         _num(p.input_transition_ns), _num(p.load_pf), _num(p.table_ns), meas, err, p.run])
        L += _table(["cell", "corner", "model set", "view", "arc", "edge", "quantity", "input transition (ns)",
                     "load (pF)", "table (ns)", "measured (ns)", "error", "run"], rows)
    else:
        L.append("No deck-sanity points.")
    if sanity:
        L += coverage_md(sanity).rstrip("\n").split("\n")
    models = list(models)
    if models:
        L += written_md(models).rstrip("\n").split("\n")

    L += ["", "## Unmet figures", ""]
    if unmet_rows:
        for i, row in enumerate(unmet_rows):
            if not isinstance(row, dict) or "item" not in row or "reason" not in row:
                raise OmenError(f"md report: unmet row {i} ({row!r}) lacks item or reason")
            kind = f"[{row['kind']}] " if row.get("kind") else ""
            L.append(f"- {kind}{row['item']}: {row['reason']}")
    else:
        L.append("None.")

    L += ["", "## Runs that made these figures", ""]
    rows = []
    for rid in used:
        run = run_by_id[rid]
        rows.append([rid, run.get("kind", ""), run.get("command", ""), run.get("started_utc", ""),
                     run.get("finished_utc") or "not finished", run.get("git_commit") or "none recorded"])
    if rows:
        L += _table(["run", "kind", "command", "started (UTC)", "finished (UTC)", "commit"], rows)
    else:
        L.append("No runs.")
    return "\n".join(L) + "\n"


def write_md(folder: Path | str, strikes: Iterable[StrikeResult], sanity: Iterable[SanityPoint],
             unmet_rows: Iterable[dict], runs: Iterable[dict], kit_hashes: dict, version: str,
             models: Iterable = ()) -> Path:
    """Write <folder>/report.md and, when there are strikes, <folder>/qcrit.png (linked
    from the report). Returns the report's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    strikes = list(strikes)
    plot = PLOT_NAME if strikes else None
    text = build_md(strikes, sanity, unmet_rows, runs, kit_hashes, version, plot_file=plot,
                    models=models)
    if plot:
        plot_qcrit(strikes, folder / PLOT_NAME)
    out = folder / REPORT_NAME
    out.write_text(text)
    return out
