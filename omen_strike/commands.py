"""What each subcommand does: measure, baseline save, compare, report.

Data flows one way: kit files -> decks -> runs -> stored results -> reports.
`measure` runs the strikes and the timing points (deck sanity against the
kit's table in both views, the grid of the written Liberty and the off-grid
points that check it); `report` only reads the store.
"""
from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

from . import __version__, config
from .compare import Flag, WorstOutcome, compare_strikes, compare_worst
from .qcrit import Prediction
from .errors import OmenError
from .measure import Setting, measure
from .report import qcrit_text, worst_strikes
from .gate import sanity_gate
from .report.lib import WHY_CELL, WHY_SANITY, cell_models, checked_models
from .sanity import timing_for_cells
from .store import Store
from .unmet import load_unmet

def open_store(workspace: Path) -> Store:
    workspace = Path(workspace).resolve()
    if workspace.exists() and not workspace.is_dir():
        raise OmenError(f"workspace {workspace} is a file, not a folder")
    workspace.mkdir(parents=True, exist_ok=True)
    return Store(workspace)


def _out(text: str = "") -> None:
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def _log(text: str) -> None:
    sys.stderr.write(text + "\n")
    sys.stderr.flush()


def strike_table(results) -> str:
    rows = ["| cell | node | latch | state | phase | Qcrit | bracket (fC) | transients |",
            "|---|---|---|---|---|---|---|---|"]
    for r in results:
        s = r.spec
        b = f"[{r.bracket_fc[0]:.4g}, {r.bracket_fc[1]:.4g}]" if r.bracket_fc else ""
        rows.append(f"| {s.cell} | {s.node} | {s.latch} | {s.state} | {s.phase} | "
                    f"{qcrit_text(r)} | {b} | {r.transients} |")
    return "\n".join(rows)


def measure_cmd(cells: list[str], corner: str, view: str, option_set: str, workspace: Path,
                jobs: int, netlist: Path | None = None, timing: bool = True) -> int:
    """Strikes of each cell, then its timing points; all in one run of kind 'measure'."""
    store = open_store(workspace)
    settings = [Setting(c, corner, option_set, view, netlist) for c in cells]
    m = measure(settings, workspace, jobs, kind="measure", command=" ".join(sys.argv),
                log=_log, store=store, finish=False)
    _out(f"run {m.run_id}: {m.computed} strikes run ({m.transients} transients), "
         f"{m.cached} taken from the cache")
    _out(strike_table(m.results))
    for c in cells:
        _out(f"observation rule of {c} (bench specification, section 5.4), "
             f"{config.cell(c).observation}")
    errors = [r for r in m.results if r.status == "error"]
    left_out = []
    if timing and netlist is None:
        timed = timing_for_cells(store, m.run_id, cells, corner, option_set, workspace, jobs,
                                 log=_log)
        for c in cells:
            lib_path, gate_rows = timed[c]
            _out(f"deck sanity of {c} at {corner} against {lib_path.name} (9 points of each "
                 "arc's table):")
            for g in gate_rows:
                mabs = "n/a" if g.median_abs_error is None else f"{g.median_abs_error:.1%}"
                med = "n/a" if g.signed_median_error is None else f"{g.signed_median_error:+.1%}"
                _out(f"  {g.view:9s} {g.arc} {g.edge}: median absolute delay error {mabs} "
                     f"(signed median {med}, limit {g.limit:.0%}) "
                     f"{'met' if g.ok else 'NOT MET: ' + g.reason}")
        strikes = store.run_strikes(m.run_id)
        models = checked_models(corner, strikes, store.run_sanity(m.run_id),
                                store.run_timing(m.run_id))
        for mod in models:
            for am in mod.arcs:
                if am.offgrid is not None:
                    w = am.offgrid.worst
                    _out(f"written Liberty of {mod.cell}, {am.arc}, against direct runs off its "
                         f"grid: worst {w.label}, error {w.error_ns * 1e3:.2f} ps (limit "
                         f"{w.limit_ns * 1e3:.2f} ps)")
            if not mod.written or any(not am.written for am in mod.arcs):
                left_out.append(mod)
    store.finish_run(m.run_id)
    store.close()
    rc = 0
    if errors:
        _out(f"{len(errors)} strikes ended in an error (stored as errors, rerun to retry):")
        for r in errors:
            _out(f"  {r.spec.node} state {r.spec.state} {r.spec.phase}: {r.message.splitlines()[0]}")
        rc = 1
    for mod in left_out:
        for line in left_out_lines(mod):
            _out(f"NOT MET: {line}")
        rc = 1
    return rc


def latest_measure(store: Store, run_id: str | None = None) -> dict:
    if run_id:
        return store.run(run_id)
    run = store.latest_run("measure")
    if run is None:
        raise OmenError(f"no finished measure run in {store.path}: run `omen-strike measure` first")
    return run


def baseline_save(name: str, workspace: Path, run_id: str | None = None, replace: bool = False) -> int:
    """Copy the run's strikes and deck-sanity points under `name`, with the run's worst-node
    report (bench specification, section 12a) as this code computes it; compare judges the
    report of its re-measurement against that one."""
    store = open_store(workspace)
    run = latest_measure(store, run_id)
    worst = worst_strikes(store.run_strikes(run["run_id"]))
    store.save_baseline(name, run["run_id"], replace=replace, worst=worst)
    _out(f"baseline '{name}' saved from run {run['run_id']} ({run['command']}), with its "
         f"worst-node report of {len(worst)} rows")
    return 0


def compare_cmd(name: str, workspace: Path, jobs: int, option_set: str | None = None,
                corner: str | None = None, view: str | None = None,
                netlist: Path | None = None) -> int:
    """Re-measure what baseline `name` holds under the given change; flag every strike that
    moved, and every row of the worst-node report (computed from the re-measured strikes by
    this code) that moved from the row kept with the baseline. A baseline that keeps no
    worst-node report is refused before anything is measured."""
    store = open_store(workspace)
    base, _sanity, meta = store.baseline(name)
    if not base:
        raise OmenError(f"baseline '{name}' holds no strikes")
    base_worst = store.baseline_worst(name)
    if base_worst is None:
        raise OmenError(f"baseline '{name}' (saved {meta['created_utc']} from run {meta['run_id']}) keeps "
                        "no worst-node report (it was saved before baselines kept one), so that report "
                        "cannot be compared and the compare is not made. Save a measure run as a "
                        "new baseline (`baseline save NAME --run RUN_ID`) and compare against that")
    groups = {}
    for r in base:
        s = r.spec
        groups.setdefault((s.cell, s.corner, s.view, s.option_set), []).append(r)
    settings, back = [], {}
    for (cell, c, v, o) in groups:
        st = Setting(cell, corner or c, option_set or o, view or v, netlist)
        k = (st.cell, st.corner, st.view, st.option_set)
        if k in back:
            raise OmenError(f"baseline '{name}': the change maps two of its groups ({back[k]} and "
                            f"{(cell, c, v, o)}) onto one measurement {k}; compare them one at a time")
        back[k] = (cell, c, v, o)
        settings.append(st)
    change = ", ".join(f"{k} {v}" for k, v in (("option set", option_set), ("corner", corner),
                                               ("view", view), ("netlist", netlist)) if v) or "no change"
    _out(f"compare against baseline '{name}' (run {meta['run_id']}), re-measured with {change}")
    m = measure(settings, workspace, jobs, kind="compare", command=" ".join(sys.argv),
                use_cache=False, log=_log, store=store,
                predictions=baseline_predictions(base, groups_to_settings(back), name))
    current = m.results
    # Match on what the baseline measured: a changed corner or view is the change itself.
    remap = []
    for r in current:
        s = r.spec
        cell, c, v, o = back[(s.cell, s.corner, s.view, s.option_set)]
        remap.append(dataclasses.replace(r, spec=dataclasses.replace(s, corner=c, view=v)))
    outcome = compare_strikes(base, remap)
    try:
        cur_worst = worst_strikes(remap)
    except OmenError as exc:
        outcome.worst = WorstOutcome(flags=[Flag("error", (), f"the worst-node report of this run "
                                                 f"cannot be computed: {exc}")])
    else:
        outcome.worst = compare_worst(base_worst, cur_worst, base, remap)
    _out(outcome.format())
    _out(largest_move(base, remap))
    _out(f"run {m.run_id}: {m.computed} strikes re-measured ({m.transients} transients)")
    return outcome.exit_code


def groups_to_settings(back: dict) -> dict:
    """(cell, corner, view, option set) of a baseline group -> the (corner, view) it is
    re-measured at."""
    return {orig: (k[1], k[2]) for k, orig in back.items()}


def baseline_predictions(base, where: dict, name: str) -> dict:
    """Where compare's searches start (bench specification, section 5.5): each strike of
    the baseline predicts its own re-measurement, an upset by its bracket and a strike with
    no upset up to the search limit by that; a strike that ended in an error predicts
    nothing (its search predicts from its own transients). Keyed by the re-measured strike's
    ident (the changed corner or view in place of the baseline's)."""
    out = {}
    for r in base:
        s = r.spec
        corner, view = where[(s.cell, s.corner, s.view, s.option_set)]
        ident = dataclasses.replace(s, corner=corner, view=view).ident()
        src = f"baseline {name}"
        if r.status == "upset" and r.bracket_fc is not None:
            out[ident] = Prediction.bracket(r.bracket_fc[0], r.bracket_fc[1], src)
        elif r.status == "no_upset_to_limit":
            out[ident] = Prediction.no_upset(src)
    return out


def largest_move(base, current) -> str:
    """The largest Qcrit move among strikes that upset on both sides, flagged or not."""
    cur = {r.spec.ident(): r for r in current}
    best = None
    for b in base:
        c = cur.get(b.spec.ident())
        if c is None or b.qcrit_fc is None or c.qcrit_fc is None:
            continue
        d = c.qcrit_fc - b.qcrit_fc
        if best is None or abs(d) > abs(best[0]):
            best = (d, b, c)
    if best is None:
        return "largest move: none (no strike upset on both sides)"
    d, b, c = best
    return (f"largest move: {d:+.4g} fC ({d / b.qcrit_fc:+.2%}) at {b.spec.cell} {b.spec.node} state "
            f"{b.spec.state} {b.spec.phase}, {b.qcrit_fc:.5g} -> {c.qcrit_fc:.5g} fC")


# ---------------------------------------------------------------- reports

def report_data(store: Store, run_id: str | None = None):
    run = latest_measure(store, run_id)
    latch_order = {"master": 0, "slave": 1, "latch": 2}
    strikes = sorted(store.run_strikes(run["run_id"]), key=lambda r: (
        r.spec.cell, r.spec.corner, r.spec.view, r.spec.option_set,
        latch_order.get(r.spec.latch, 9), r.spec.node, r.spec.state, r.spec.phase))
    sanity = store.run_sanity(run["run_id"])
    timing = store.run_timing(run["run_id"])
    return run, strikes, sanity, timing


def unmet_rows(sanity, models=()) -> list[dict]:
    """The committed list, with the misses of this run added: each deck-sanity row that
    misses its limit, and each cell whose written Liberty misses off its grid."""
    rows = [dict(r) for r in load_unmet()]
    measured: set[str] = set()

    def add(item: str, text: str) -> None:
        for r in rows:
            if r["item"] == item:
                if item not in measured:
                    r["reason"] = ""
                    measured.add(item)
                r["reason"] = (r["reason"] + "; " if r["reason"] else "") + text
                return
        rows.append({"item": item, "reason": text, "kind": "figure"})
        measured.add(item)

    for g in sanity_gate(sanity):
        if g.ok:
            continue
        item = f"deck sanity, {g.view} view, {g.cell} {g.corner}, {g.arc}"
        if g.median_abs_error is not None:
            add(item, f"{g.edge}: median absolute delay error {g.median_abs_error:.1%} (signed "
                      f"median {g.signed_median_error:+.1%}) against the kit's table, model set "
                      f"{g.model_set}, limit {g.limit:.0%}")
        else:
            add(item, f"{g.edge}: {g.reason}")
    for mod in models:
        for am in mod.arcs:
            # a deck-sanity miss has its row above; an arc of a cell left out stands under
            # the cell's clock arc
            if am.written or am.why in (WHY_SANITY, WHY_CELL):
                continue
            add(f"written Liberty, {mod.cell} {mod.corner}, {am.arc}", am.left_out)
    return rows


def left_out_lines(mod) -> list[str]:
    """What of a cell is left out of the written Liberty, one line per cell or arc."""
    if not mod.written:
        return [f"{mod.cell} at {mod.corner} is left out of the written Liberty: {mod.left_out}"]
    return [f"{am.arc} of {mod.cell} at {mod.corner} is left out of the written Liberty (the "
            f"cell is written without it): {am.left_out}" for am in mod.arcs if not am.written]


def kit_hashes_of(runs: list[dict]) -> dict:
    """File -> hash over every run that made a figure of the report (section 12). A file
    read with different contents by two runs is listed once per run."""
    seen: dict[str, dict[str, list[str]]] = {}
    for r in runs:
        hashes = r.get("kit_hashes")
        if not isinstance(hashes, dict):
            raise OmenError(f"run {r.get('run_id')}: no kit file hashes recorded")
        for f, h in hashes.items():
            seen.setdefault(f, {}).setdefault(h, []).append(r["run_id"])
    out = {}
    for f, by_hash in seen.items():
        if len(by_hash) == 1:
            out[f] = next(iter(by_hash))
        else:
            for h, rids in by_hash.items():
                out[f"{f} (run {', '.join(rids)})"] = h
    return out


def report_cmd(fmt: str, workspace: Path, out: Path | None = None, run_id: str | None = None) -> int:
    from .report.json_report import build_json, dumps_json
    from .report.md import build_md, write_md
    store = open_store(workspace)
    workspace = store.path.parent
    run, strikes, sanity, timing = report_data(store, run_id)
    runs = [store.run(rid) for rid in sorted({r.run for r in strikes} | {p.run for p in sanity})]
    if fmt == "lib":
        return write_lib(run, strikes, sanity, timing, workspace, out)
    models = checked_models(run["corner"], strikes, sanity, timing) if timing else []
    rows = unmet_rows(sanity, models)
    if fmt == "json":
        _out(dumps_json(build_json(strikes, sanity, rows, __version__, runs, models)))
        return 0
    if fmt == "md":
        hashes = kit_hashes_of(runs)
        if out:
            path = write_md(out, strikes, sanity, rows, runs, hashes, __version__, models)
            _out(path.read_text())
            _log(f"report written to {path}")
        else:
            _out(build_md(strikes, sanity, rows, runs, hashes, __version__, models=models))
        return 0
    if fmt == "csv":
        from .report.csv_report import build_csv
        text = build_csv(strikes, sanity, runs)
        if out:
            Path(out).parent.mkdir(parents=True, exist_ok=True)
            Path(out).write_text(text)
            _log(f"csv report written to {out}")
        else:
            sys.stdout.write(text)
        return 0
    raise OmenError(f"report format '{fmt}' is not built (formats: md, json, csv, lib)")


def write_lib(run, strikes, sanity, timing, workspace: Path, out: Path | None) -> int:
    """The written Liberty of each cell of the run whose model meets its limits; exit 1
    when a cell is left out (or none is written)."""
    out = Path(out).resolve() if out else workspace / "liberty"
    models = cell_models(run["corner"], strikes, sanity, timing, out)
    for mod in models:
        for am in mod.arcs:
            if am.offgrid is None:
                continue
            for p in am.offgrid.points:
                _log(f"  {mod.cell} {am.arc} off-grid {p.label}: table {p.predicted_ns:.4f} ns, "
                     f"direct {p.direct_ns:.4f} ns, error {p.error_ns * 1e3:.2f} ps (limit "
                     f"{p.limit_ns * 1e3:.2f} ps) {'ok' if p.ok else 'MISS'}")
    paths = sorted({str(m.path) for m in models if m.written})
    for path in paths:
        _out(f"written Liberty: {path} (cells: "
             f"{', '.join(m.cell for m in models if m.written and str(m.path) == path)})")
    for mod in models:
        for line in left_out_lines(mod):
            _out(f"run {run['run_id']}: {line}")
    whole = all(m.written and all(am.written for am in m.arcs) for m in models)
    return 0 if models and whole else 1
