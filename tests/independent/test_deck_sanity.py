"""Independent checks of deck sanity: every deck_sanity row (table_ns against the kit's
tt Liberty read here, measured_ns against an own run at that point, error against both) and
every deck_sanity_summary row (points, medians, limit, verdict re-derived from the own
figures); for sky130_fd_sc_hd__dfxtp_1 (both views), the four more flip-flops and the two
latches and the clock gate (extracted view, every arc). An undecided summary row stands on
the list of unmet figures (unmet.toml) by name; the test fails if a listed one is decided."""
from __future__ import annotations

import math
import re
import statistics
import tomllib
from pathlib import Path

from conftest import CELL

from .cells import GATE_BY_CELL, GATES, MORE, MORE_BY_CELL
from .common import (
    agree, ARC, CORNER, _finite, IndependentError, NAMES, rel_err, SAME_REL, SANITY_LIMITS,
    TABLES, TIMING_REL, VIEWS,
)
from .own_runs import need_timing
from .planted import (
    assert_new_problems, check_arc_rows_moved, check_coverage_planted, check_summary_planted,
    check_times2_and_edges_planted, max_for_min_rows, one_row_wrong_of_several,
    one_sanity_row_wrong, _table,
)
from .selection import (
    gate_sanity_rows, gate_summary_rows, more_sanity_rows, more_summary_rows, sanity_key,
    _sanity_rows, _summary_rows,
)


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems, at most one per item; empty = agrees)

def sanity_row_problems(rows: list[dict], own: dict, kit_tables: dict,
                        rel: float = TIMING_REL, cell: str = CELL, arc: str = ARC) -> list[str]:
    """Each deck_sanity row of `cell` and `arc` against the own figures: table_ns (the
    kit's table of that arc at that point, read here), measured_ns (own deck), error =
    (measured - table) / table (the row's own numbers, and the own figures within what the
    measured tolerance lets through). own: {(model_set, view, tr, ld): timing values};
    kit_tables: {table name: Table} of the arc. One problem per row."""
    out = []
    seen = set()
    for r in rows:
        try:
            name = NAMES[(r["edge"], r["quantity"])]
            key = sanity_key(r)
            what = (f"deck sanity {r.get('cell')} {r.get('arc')} {r['model_set']} {r['view']} "
                    f"{r['edge']} {r['quantity']} at {r['input_transition_ns']} ns, {r['load_pf']} pF")
        except (KeyError, TypeError):
            out.append(f"deck sanity row {r!r}: fields missing or not known")
            continue
        why = []
        if r.get("cell") != cell or r.get("corner") != CORNER or r.get("arc") != arc:
            why.append(f"cell/corner/arc {r.get('cell')}/{r.get('corner')}/{r.get('arc')}")
        if key + (name,) in seen:
            why.append("a second row for the same point")
        seen.add(key + (name,))
        if name not in kit_tables:
            out.append(f"{what}: the kit's {arc} arc has no {name} table")
            continue
        table = kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = own.get(key, {}).get(name)
        if table is None:
            why.append("the point is not on the kit's table grid")
        if meas is None:
            why.append("no independent run at this point")
        if why:
            out.append(f"{what}: " + "; ".join(why))
            continue
        e = rel_err("table_ns", r.get("table_ns"), table, SAME_REL)
        if e:
            why.append(e)
        e = rel_err("measured_ns", r.get("measured_ns"), meas, rel)
        if e:
            why.append(e)
        err = r.get("error")
        own_err = (meas - table) / table
        if not _finite(err):
            why.append(f"error {err!r} is not a number")
        else:
            if _finite(r.get("measured_ns")) and _finite(r.get("table_ns")) and r["table_ns"]:
                implied = (r["measured_ns"] - r["table_ns"]) / r["table_ns"]
                if not math.isclose(err, implied, rel_tol=1e-9, abs_tol=1e-12):
                    why.append(f"error {err:.6g} is not (measured - table) / table = {implied:.6g}")
            bound = rel * abs(meas / table)
            if abs(err - own_err) > bound:
                why.append(f"error {err:+.4%}, independent {own_err:+.4%}, apart by more than "
                           f"{bound:.3%}")
        if why:
            out.append(f"{what}: " + "; ".join(why))
    return out


def sanity_coverage_problems(rows: list[dict], kit_tables: dict, views: tuple = VIEWS) -> list[str]:
    """Per model set and view (rows of one cell and arc): 9 points, three input
    transitions by three loads, the kit table's four corners among them, each with a row
    per table of the arc (four for a clock arc, two for an asynchronous one); the views
    `views`."""
    out = []
    groups: dict[tuple, set] = {}
    count: dict[tuple, int] = {}
    for r in rows:
        g = (r["model_set"], r["view"])
        groups.setdefault(g, set()).add((r["input_transition_ns"], r["load_pf"]))
        count[g] = count.get(g, 0) + 1
    got_views = {v for _, v in groups}
    if got_views != set(views):
        out.append(f"deck sanity views {sorted(got_views)}, expected {list(views)}")
    t = kit_tables.get("cell_rise") or kit_tables["cell_fall"]
    corners = {(a, b) for a in (t.tr_ns[0], t.tr_ns[-1]) for b in (t.ld_pf[0], t.ld_pf[-1])}
    for g, pts in sorted(groups.items()):
        trs, lds = {p[0] for p in pts}, {p[1] for p in pts}
        why = []
        if len(pts) != 9 or len(trs) != 3 or len(lds) != 3:
            why.append(f"{len(pts)} points over {len(trs)} transitions and {len(lds)} loads, "
                       "expected 3 x 3")
        if count[g] != len(kit_tables) * len(pts):
            why.append(f"{count[g]} rows for {len(pts)} points, expected {len(kit_tables)} per point")
        for c in sorted(corners):
            if not any(math.isclose(c[0], p[0], rel_tol=SAME_REL) and
                       math.isclose(c[1], p[1], rel_tol=SAME_REL) for p in pts):
                why.append(f"the table corner {c} is not among the points")
        if why:
            out.append(f"deck sanity {g}: " + "; ".join(why))
    return out


def own_sanity_errors(rows: list[dict], own: dict, kit_tables: dict) -> dict:
    """{(model_set, view, edge): [(own error, own measured / table)]} of the delay points
    the report names, from the own runs and the kit's table alone."""
    out: dict[tuple, list] = {}
    for r in rows:
        if r.get("quantity") != "delay":
            continue
        name = NAMES[(r["edge"], "delay")]
        table = kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = own.get(sanity_key(r), {}).get(name)
        if table is None or meas is None:
            raise IndependentError(f"deck sanity {sanity_key(r)} {name}: no own figure")
        out.setdefault((r["model_set"], r["view"], r["edge"]), []).append(((meas - table) / table, meas / table))
    return out


def summary_problems(summary: list[dict], rows: list[dict], own_errors: dict,
                     rel: float = TIMING_REL, cell: str = CELL, arc: str = ARC) -> list[str]:
    """Each deck_sanity_summary row against: its own deck_sanity rows (the medians of their
    errors, their count), the own figures (median of the own absolute and signed delay
    errors, within what the timing tolerance lets through), the section 9 limit and the
    verdict. One problem per row; a missing or extra row is one problem."""
    out = []
    rep_groups = {}
    for s in summary:
        g = (s.get("model_set"), s.get("view"), s.get("edge"))
        if g in rep_groups:
            out.append(f"summary {g}: a second row")
        rep_groups[g] = s
    for g in sorted(set(own_errors) - set(rep_groups)):
        out.append(f"summary {g}: no row in the report")
    for g, s in sorted(rep_groups.items(), key=lambda kv: str(kv[0])):
        if g not in own_errors:
            out.append(f"summary {g}: no deck_sanity delay points of its own")
            continue
        why = []
        if s.get("cell") != cell or s.get("corner") != CORNER or s.get("arc") != arc:
            why.append(f"cell/corner/arc {s.get('cell')}/{s.get('corner')}/{s.get('arc')}")
        errs = [r["error"] for r in rows if (r["model_set"], r["view"], r["edge"]) == g
                and r["quantity"] == "delay"]
        own = own_errors[g]
        if s.get("points") != len(own) or len(own) < 9:
            why.append(f"points {s.get('points')!r}, {len(own)} delay points measured (9 needed)")
        mabs, smed = s.get("median_abs_error"), s.get("signed_median_error")
        if not (_finite(mabs) and _finite(smed)):
            why.append(f"medians {mabs!r}, {smed!r} are not numbers")
        else:
            if all(_finite(e) for e in errs) and errs:
                for label, got, want in (("median_abs_error", mabs, statistics.median(abs(e) for e in errs)),
                                         ("signed_median_error", smed, statistics.median(errs))):
                    if not math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-12):
                        why.append(f"{label} {got:.6g} is not the median of its rows' errors {want:.6g}")
            bound = rel * max(ratio for _, ratio in own)
            own_abs = statistics.median(abs(e) for e, _ in own)
            own_signed = statistics.median(e for e, _ in own)
            for label, got, want in (("median_abs_error", mabs, own_abs),
                                     ("signed_median_error", smed, own_signed)):
                if abs(got - want) > bound:
                    why.append(f"{label} {got:+.4%}, independent {want:+.4%}, apart by more "
                               f"than {bound:.3%}")
            lim = SANITY_LIMITS.get(g[1])
            if lim is None or s.get("limit") != lim:
                why.append(f"limit {s.get('limit')!r}, bench specification section 9 gives {lim!r}")
            elif abs(own_abs - lim) <= bound:
                why.append(f"independent median {own_abs:.4%} is within {bound:.3%} of the limit "
                           f"{lim:.0%}: the verdict cannot be decided")
            elif s.get("met") is not (own_abs <= lim):
                why.append(f"met {s.get('met')!r}, the independent median {own_abs:.4%} against "
                           f"{lim:.0%} gives {own_abs <= lim}")
        if why:
            out.append(f"summary {g}: " + "; ".join(why))
    return out


# ---------------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1: every row and every summary row

def test_deck_sanity_covers_3x3_points_per_view(product, indep):
    rows = _sanity_rows(product.report)
    agree(sanity_coverage_problems(rows, indep.kit_tables))
    assert len(indep.sanity) == len({sanity_key(r) for r in rows}) >= 18


def test_deck_sanity_rows_agree(product, indep):
    """All deck_sanity rows (both views, 9 points, delay and transition, rise and fall):
    table_ns, measured_ns and error against the own figures."""
    rows = _sanity_rows(product.report)
    assert len(rows) >= 72
    agree(sanity_row_problems(rows, indep.sanity, indep.kit_tables))


def test_deck_sanity_planted_rejected(product, indep):
    rows = _sanity_rows(product.report)
    n = len(rows)
    other = {"rise": "fall", "fall": "rise"}
    kt = indep.kit_tables
    times2_meas = [dict(r, measured_ns=2 * r["measured_ns"], error=(2 * r["measured_ns"] - r["table_ns"]) / r["table_ns"])
                   for r in rows]
    times2_table = [dict(r, table_ns=2 * r["table_ns"], error=(r["measured_ns"] - 2 * r["table_ns"]) / (2 * r["table_ns"]))
                    for r in rows]
    times2_error = [dict(r, error=2 * r["error"]) for r in rows]
    swapped = [dict(r, edge=other[r["edge"]]) for r in rows]
    # the greatest input transition's rows given for the least one, and the other way
    trs = sorted({r["input_transition_ns"] for r in rows})
    flip = {trs[0]: trs[-1], trs[-1]: trs[0]}
    max_for_min = [dict(r, input_transition_ns=flip.get(r["input_transition_ns"], r["input_transition_ns"]))
                   for r in rows]
    assert len(sanity_row_problems(times2_meas, indep.sanity, kt)) == n
    assert len(sanity_row_problems(times2_table, indep.sanity, kt)) == n
    assert len(sanity_row_problems(times2_error, indep.sanity, kt)) >= n - 2   # an error of 0 stays 0
    assert len(sanity_row_problems(swapped, indep.sanity, kt)) >= n // 2
    assert len(sanity_row_problems(max_for_min, indep.sanity, kt)) >= n // 2
    # rows dropped or a point moved off the 3 x 3 spread: the coverage check
    assert sanity_coverage_problems(rows[1:], kt) != []
    assert sanity_coverage_problems([r for r in rows if r["view"] != "plain"], kt) != []


def test_deck_sanity_one_row_wrong_of_several(product, indep):
    """One row planted wrong (its measured_ns, table_ns or error) among all rows: exactly
    one problem more than the rows as reported, naming that row. The planted rows are
    delay rows that agree as reported."""
    rows = _sanity_rows(product.report)
    base = sanity_row_problems(rows, indep.sanity, indep.kit_tables)
    clean = [i for i, r in enumerate(rows) if r["quantity"] == "delay"
             and not sanity_row_problems([r], indep.sanity, indep.kit_tables)]

    def names(r):
        return f"{r['edge']} {r['quantity']} at {r['input_transition_ns']} ns"
    one_row_wrong_of_several(rows, clean, base,
                             lambda rs: sanity_row_problems(rs, indep.sanity, indep.kit_tables),
                             names)


def test_deck_sanity_summary_agrees(product, indep):
    """Each summary row (per model set, view and edge: 9 points, median of the absolute
    and of the signed delay errors, limit, met) re-derived from the own figures."""
    rows = _sanity_rows(product.report)
    own = own_sanity_errors(rows, indep.sanity, indep.kit_tables)
    summary = _summary_rows(product.report)
    assert len(summary) == len(own) >= 4
    agree(summary_problems(summary, rows, own))


def test_deck_sanity_summary_planted_rejected(product, indep):
    rows = _sanity_rows(product.report)
    own = own_sanity_errors(rows, indep.sanity, indep.kit_tables)
    summary = _summary_rows(product.report)
    n = len(summary)
    other = {"rise": "fall", "fall": "rise"}
    times2 = [dict(s, median_abs_error=2 * s["median_abs_error"]) for s in summary]
    swapped = [dict(s, edge=other[s["edge"]]) for s in summary]

    def least_err(s):
        errs = [abs(r["error"]) for r in rows if (r["model_set"], r["view"], r["edge"]) ==
                (s["model_set"], s["view"], s["edge"]) and r["quantity"] == "delay"]
        return min(errs)
    min_for_median = [dict(s, median_abs_error=least_err(s)) for s in summary]
    verdict_flipped = [dict(s, met=not s["met"]) for s in summary]
    assert len(summary_problems(times2, rows, own)) == n
    assert len(summary_problems(swapped, rows, own)) == n
    assert len(summary_problems(min_for_median, rows, own)) == n
    assert len(summary_problems(verdict_flipped, rows, own)) == n
    assert len(summary_problems(summary[1:], rows, own)) == 1
    one = [dict(s, signed_median_error=2 * s["signed_median_error"] + 0.01) if i == 0 else s
           for i, s in enumerate(summary)]
    assert len(summary_problems(one, rows, own)) == 1


# -- the comparison functions at their limits, and on missing or garbled input

def synthetic_rows(cell: str, arc: str, tabs: dict, tr: list, ld: list, scales) -> tuple[dict, list]:
    """Own figures {("continuous", view, tr, ld): {table: value}} and deck_sanity rows of
    one arc of `cell` with the tables `tabs`: every table at every point of tr x ld, per
    (view, scale) of `scales` the own and reported measurement the table's value times
    the scale."""
    own, rows = {}, []
    for view, scale in scales:
        for a in tr:
            for b in ld:
                own[("continuous", view, a, b)] = {n: t.at(a, b) * scale for n, t in tabs.items()}
                for (edge, q), n in NAMES.items():
                    if n in tabs:
                        t, m = tabs[n].at(a, b), tabs[n].at(a, b) * scale
                        rows.append({"cell": cell, "corner": CORNER, "model_set": "continuous",
                                     "view": view, "arc": arc, "edge": edge, "quantity": q,
                                     "input_transition_ns": a, "load_pf": b, "table_ns": t,
                                     "measured_ns": m, "error": (m - t) / t})
    return own, rows


def synthetic_summary(cell: str, arc: str, errs: dict) -> list[dict]:
    """Summary rows of one arc of `cell` made from own errors {(model set, view, edge):
    [(error, bound)]} of 9 points: the medians, the view's limit and the verdict."""
    out = []
    for (ms, view, edge), x in errs.items():
        med = statistics.median(abs(v) for v, _ in x)
        out.append({"cell": cell, "corner": CORNER, "model_set": ms, "view": view, "arc": arc,
                    "edge": edge, "points": 9, "median_abs_error": med,
                    "signed_median_error": statistics.median(v for v, _ in x),
                    "limit": SANITY_LIMITS[view], "gated": True, "met": med <= SANITY_LIMITS[view]})
    return out


def check_synthetic_summary_gates(errs: dict, problems, n: int) -> None:
    """The n summary rows made from own errors {(cell, arc): {(model set, view, edge):
    [(error, bound)]}} (synthetic_summary) agree with `problems`; a row missing gives one
    problem, every verdict flipped one per row, a row of a cell not checked one."""
    summary = [s for (c, arc), e in errs.items() for s in synthetic_summary(c, arc, e)]
    assert len(summary) == n
    assert problems(summary) == []
    assert len(problems(summary[1:])) == 1
    assert len(problems([dict(s, met=not s["met"]) for s in summary])) == n
    assert len(problems(summary + [dict(summary[0], cell="nokit")])) == 1


# a measurement just inside (True) and just outside (False) the timing tolerance, each side
TIMING_EDGE_FACTORS = ((1 + 0.999 * TIMING_REL, True), (1 - 0.999 * TIMING_REL, True),
                       (1 + 1.001 * TIMING_REL, False), (1 - 1.001 * TIMING_REL, False))


def with_measured(r: dict, f: float) -> dict:
    """Row `r` with its measured_ns times f and its error to match."""
    m = r["measured_ns"] * f
    return dict(r, measured_ns=m, error=(m - r["table_ns"]) / r["table_ns"])


def test_sanity_and_summary_gates_at_their_limits():
    """A synthetic report of 9 points per view: rows within the timing tolerance pass,
    just past it fail; a median just inside and just outside the derived bound; the
    verdict against the limit; missing and garbled fields."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    kt = {n: _table(tr, ld, lambda a, b, k=k: 0.3 + a + 3 * b + 0.01 * k) for k, n in enumerate(TABLES)}
    own, rows = synthetic_rows(CELL, ARC, kt, tr, ld, (("extracted", 1.02), ("plain", 0.7)))
    assert sanity_row_problems(rows, own, kt) == []
    assert sanity_coverage_problems(rows, kt) == []
    for f, ok in TIMING_EDGE_FACTORS:
        got = sanity_row_problems([with_measured(rows[0], f)] + rows[1:], own, kt)
        assert (got == []) is ok, (f, got)
    assert len(sanity_row_problems([dict(rows[0], measured_ns=None)] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems([dict(rows[0], error="0.1")] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems([{"cell": CELL}] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems(rows + rows[:1], own, kt)) == 1
    off = dict(rows[0], input_transition_ns=0.02)
    assert len(sanity_row_problems([off] + rows[1:], own, kt)) == 1

    errs = own_sanity_errors(rows, own, kt)
    summary = synthetic_summary(CELL, ARC, errs)
    assert summary_problems(summary, rows, errs) == []
    assert [s["met"] for s in summary if s["view"] == "plain"] == [False, False]
    # own figures moved against the report: just inside and just outside the bound
    for f, ok in ((0.999, True), (1.001, False), (-0.999, True), (-1.001, False)):
        moved = {g: [(x + f * TIMING_REL * max(r for _, r in e), r) for x, r in e] for g, e in errs.items()}
        got = summary_problems(summary, rows, moved)
        assert (got == []) is ok, (f, got)
    assert len(summary_problems([dict(summary[0], points=8)] + summary[1:], rows, errs)) == 1
    assert len(summary_problems([dict(summary[0], limit=0.2)] + summary[1:], rows, errs)) == 1
    assert len(summary_problems([dict(summary[0], median_abs_error=None)] + summary[1:], rows, errs)) == 1
    # an own median within the bound of the limit: undecided, never a pass
    near = {g: ([(SANITY_LIMITS[g[1]] + 0.5 * TIMING_REL, 1.0)] * 9 if i == 0 else e)
            for i, (g, e) in enumerate(errs.items())}
    assert any("cannot be decided" in p for p in summary_problems(summary, rows, near))


# =======================================================================================
# The four more flip-flops (and, through `cells`, the latches and the clock gate): the
# rows of every arc

def _by_cell_arc(rows: list[dict], out: list[str], what: str, cells: dict | None = None) -> dict:
    """Rows grouped by (cell, arc); `cells` ({cell: case with .arcs}, MORE_BY_CELL if not
    given) names the checked cells and their arcs; a row of another is one problem."""
    cells = MORE_BY_CELL if cells is None else cells
    groups: dict[tuple, list] = {}
    for r in rows:
        c, a = r.get("cell"), r.get("arc")
        if c not in cells or a not in cells[c].arcs:
            out.append(f"{what} row of cell {c!r}, arc {a!r}: not an arc of the checked cells")
            continue
        groups.setdefault((c, a), []).append(r)
    return groups


def more_sanity_problems(rows: list[dict], own: dict, kit: dict, rel: float = TIMING_REL,
                         cells: dict | None = None) -> list[str]:
    """deck_sanity rows of the four cells (of `cells`, if given), per cell and arc against
    that arc's kit tables and the own runs (own: {(cell, arc): {(model_set, view, tr, ld):
    values}}). One problem per row; a row of a cell or arc not checked here is one problem."""
    out: list[str] = []
    for (c, a), rs in sorted(_by_cell_arc(rows, out, "deck sanity", cells).items()):
        out += sanity_row_problems(rs, own.get((c, a), {}), kit[c][a], rel, cell=c, arc=a)
    return out


def more_coverage_problems(rows: list[dict], kit: dict, cells: dict | None = None) -> list[str]:
    """Per cell (of the four, or of `cells`) and arc: every arc of the cell has rows; per
    model set and view 3 x 3 points with the table's corners, a row per table of the arc;
    both views."""
    out: list[str] = []
    groups = _by_cell_arc(rows, out, "deck sanity", cells)
    for c, case in (MORE_BY_CELL if cells is None else cells).items():
        for a in case.arcs:
            if (c, a) not in groups:
                out.append(f"deck sanity {c} {a}: no rows in the report")
                continue
            out += [f"{c} {a}: {p}" for p in sanity_coverage_problems(groups[(c, a)], kit[c][a])]
    return out


def more_own_errors(rows: list[dict], own: dict, kit: dict, cells: dict | None = None) -> dict:
    """{(cell, arc): own_sanity_errors of its rows}."""
    out: list[str] = []
    groups = _by_cell_arc(rows, out, "deck sanity", cells)
    if out:
        raise IndependentError("; ".join(out))
    return {(c, a): own_sanity_errors(rs, own.get((c, a), {}), kit[c][a]) for (c, a), rs in groups.items()}


UNDECIDED_RE = re.compile(r"(\S+) (\S+): summary \('(\w+)', '(\w+)', '(\w+)'\): independent median "
                          r"[0-9.]+% is within [0-9.]+% of the limit [0-9]+%: the verdict cannot be "
                          r"decided")
UNMET_TOML = Path(__file__).resolve().parents[2] / "unmet.toml"


def undecided_item(cell: str, view: str, arc: str, edge: str) -> str:
    """The item under which the list of unmet figures names an undecided summary check."""
    return (f"independent check of the deck-sanity summary, {cell} nominal, {view} view, "
            f"{arc} {edge}")


def listed_undecided() -> set:
    """Items of the list of unmet figures (unmet.toml, read here as TOML) that name an
    undecided summary check."""
    rows = tomllib.loads(UNMET_TOML.read_text())["unmet"]
    return {r["item"] for r in rows
            if r["item"].startswith("independent check of the deck-sanity summary, ")}


def test_undecided_pattern_matches_only_an_undecided_row():
    one = ("sky130_fd_sc_hd__edfxtp_1 CLK->Q: summary ('continuous', 'extracted', 'rise'): "
           "independent median 8.9700% is within 1.180% of the limit 10%: the verdict cannot be "
           "decided")
    m = UNDECIDED_RE.fullmatch(one)
    assert m and undecided_item(m[1], m[4], m[2], m[5]) == (
        "independent check of the deck-sanity summary, sky130_fd_sc_hd__edfxtp_1 nominal, "
        "extracted view, CLK->Q rise")
    # a second reason in the same row is not an undecided-only row
    assert UNDECIDED_RE.fullmatch(one.replace(": independent median", ": points 8, 9 delay points "
                                              "measured (9 needed); independent median")) is None
    assert UNDECIDED_RE.fullmatch(one + "; met True") is None


def more_summary_problems(summary: list[dict], rows: list[dict], own_errors: dict,
                          rel: float = TIMING_REL, cells: dict | None = None) -> list[str]:
    """deck_sanity_summary rows of the four cells (of `cells`, if given; the views the own
    runs cover), per cell and arc: summary_problems against their rows and own errors.
    Every (cell, arc) with own errors needs its rows."""
    out: list[str] = []
    groups = _by_cell_arc(summary, out, "summary", cells)
    row_groups = _by_cell_arc(rows, [], "deck sanity", cells)
    for g in sorted(set(own_errors) | set(groups)):
        if g not in own_errors:
            out.append(f"summary {g[0]} {g[1]}: no own runs for it")
            continue
        out += [f"{g[0]} {g[1]}: {p}" for p in summary_problems(groups.get(g, []), row_groups.get(g, []),
                                                                 own_errors[g], rel, cell=g[0], arc=g[1])]
    return out


def agree_but_listed_undecided(problems: list[str], listed: set) -> None:
    """A summary row whose only problem is an undecided verdict (the independent median too
    near the limit for the check's tolerance) is a miss of this check: it stands on the
    list of unmet figures by name and does not fail CI; any other problem fails, and so
    does a `listed` item that is decided now (it must leave the list)."""
    undecided = {}
    for prob in problems:
        m = UNDECIDED_RE.fullmatch(prob)
        if m:
            cell, arc, _ms, view, edge = m.groups()
            undecided[undecided_item(cell, view, arc, edge)] = prob
    agree([p for p in problems if p not in undecided.values()])
    print("\n".join(f"listed miss: {undecided[i]}" for i in sorted(undecided)))
    assert set(undecided) == listed, (sorted(undecided), sorted(listed))


# ---------------------------------------------------------------------------------------
# The four more flip-flops: deck sanity of every arc

def test_more_deck_sanity_coverage(five, more):
    """Per cell and arc (clock arc; RESET_B->Q of dfrtp_4 and dfbbn_1; SET_B->Q of
    dfbbn_1): 3 x 3 points with the kit table's corners per view, a row per table of the
    arc (four for the clock arc, two for an asynchronous arc), both views."""
    rows = more_sanity_rows(five.report)
    agree(more_coverage_problems(rows, more.kit))
    assert {(c, a) for c, a in more.sanity} == {(c.cell, a) for c in MORE for a in c.arcs}
    assert sum(len(v) for v in more.sanity.values()) == 9 * sum(len(c.arcs) for c in MORE)


def test_more_deck_sanity_rows_agree(five, more):
    """Every extracted-view deck_sanity row of the four cells: table_ns against the kit's
    table of its arc, measured_ns against the own run at that point (1 %), error against
    both."""
    rows = more_sanity_rows(five.report, "extracted")
    assert len(rows) == sum(len(MORE_BY_CELL[c].arc_tables_wanted(a)) * len(pts)
                            for (c, a), pts in more.sanity.items())
    agree(more_sanity_problems(rows, more.sanity, more.kit))


def test_more_deck_sanity_summary_agrees(five, more):
    """Each extracted-view summary row of the four cells (per cell, arc and edge) re-derived
    from the own figures: its points, medians, limit and verdict."""
    rows = more_sanity_rows(five.report, "extracted")
    own = more_own_errors(rows, more.sanity, more.kit)
    summary = more_summary_rows(five.report, "extracted")
    assert len(summary) == sum(len(v) for v in own.values()) == 2 * len(MORE) + 3
    agree_but_listed_undecided(more_summary_problems(summary, rows, own), listed_undecided())


def test_more_deck_sanity_planted_rejected(five, more):
    """Planted in the four cells' extracted rows: every measured_ns, table_ns or error times
    2; rise and fall swapped; the greatest input transition's rows given for the least;
    an asynchronous arc's rows given to the other arc or to the clock arc; a row dropped,
    an arc's rows removed (coverage); one row's measured_ns, table_ns or error wrong among
    all (exactly one problem more, naming the row)."""
    rows = more_sanity_rows(five.report, "extracted")
    n = len(rows)

    def problems(rs):
        return more_sanity_problems(rs, more.sanity, more.kit)
    base = problems(rows)
    check_times2_and_edges_planted(rows, problems)
    max_for_min, _ = max_for_min_rows(rows)
    assert len(problems(max_for_min)) >= n // 2
    dfbbn = "sky130_fd_sc_hd__dfbbn_1"
    arcs_swapped = [dict(r, arc={"RESET_B->Q": "SET_B->Q", "SET_B->Q": "RESET_B->Q"}.get(r["arc"], r["arc"]))
                    if r["cell"] == dfbbn else r for r in rows]
    n_async = sum(1 for r in rows if r["cell"] == dfbbn and r["arc"] != "CLK_N->Q")
    assert_new_problems(problems, arcs_swapped, base, n_async)
    check_arc_rows_moved(rows, base, problems, "RESET_B->Q", "CLK->Q")
    check_coverage_planted(more_sanity_rows(five.report), lambda rs: more_coverage_problems(rs, more.kit),
                           ("SET_B->Q",))
    one_sanity_row_wrong(rows, base, problems)


def test_more_deck_sanity_summary_planted_rejected(five, more):
    """check_summary_planted on the four cells' extracted summary rows."""
    rows = more_sanity_rows(five.report, "extracted")
    own = more_own_errors(rows, more.sanity, more.kit)
    check_summary_planted(more_summary_rows(five.report, "extracted"),
                          lambda s: more_summary_problems(s, rows, own))


def test_more_sanity_gates_at_their_limits():
    """Synthetic rows of an asynchronous arc (two tables) and a clock arc of one cell:
    coverage with a row per table and point, rows just inside and just outside the 1 %
    timing tolerance, a row of an arc the cell has not, the summary of the arc."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfrtp_4"]
    c, clear = case.cell, case.async_arcs[0]
    kit = {c: {case.clock_arc: {n: _table(tr, ld, lambda a, b, k=k: 0.3 + a + 3 * b + 0.01 * k)
                                for k, n in enumerate(TABLES)},
               clear.arc: {n: _table(tr, ld, lambda a, b, k=k: 0.2 + a + 2 * b + 0.01 * k)
                           for k, n in enumerate(clear.tables)}}}
    own, rows = {}, []
    for arc, tabs in kit[c].items():
        own[(c, arc)], arc_rows = synthetic_rows(c, arc, tabs, tr, ld, (("extracted", 1.03), ("plain", 0.8)))
        rows += arc_rows
    full = {c: kit[c], **{x.cell: {} for x in MORE if x.cell != c}}
    assert more_sanity_problems(rows, own, full) == []
    cov = more_coverage_problems(rows, full)
    assert cov and all(c not in p for p in cov)          # only the three other cells lack rows
    k = next(i for i, r in enumerate(rows) if r["arc"] == clear.arc)
    for f, ok in TIMING_EDGE_FACTORS:
        got = more_sanity_problems([with_measured(r, f) if i == k else r for i, r in enumerate(rows)], own, full)
        assert (got == []) is ok, (f, got)
    rise = dict(rows[k], edge="rise")
    got = more_sanity_problems(rows + [rise], own, full)
    assert len(got) == 1 and "has no cell_rise table" in got[0], got
    got = more_sanity_problems(rows + [dict(rows[k], arc="SET_B->Q")], own, full)
    assert len(got) == 1 and "not an arc of the checked cells" in got[0], got
    arc_rows = [r for r in rows if r["arc"] == clear.arc]
    assert sanity_coverage_problems(arc_rows, kit[c][clear.arc]) == []
    assert sanity_coverage_problems(arc_rows + [rise], kit[c][clear.arc]) != []
    assert sanity_coverage_problems(arc_rows[1:], kit[c][clear.arc]) != []
    ext = [r for r in rows if r["view"] == "extracted"]
    errs = more_own_errors(ext, own, full)
    check_synthetic_summary_gates(errs, lambda s: more_summary_problems(s, ext, errs), 3)


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate: deck sanity of every arc

def gate_sanity_problems(rows, own, kit, rel=TIMING_REL):
    return more_sanity_problems(rows, own, kit, rel, cells=GATE_BY_CELL)


def gate_coverage_problems(rows, kit):
    return more_coverage_problems(rows, kit, cells=GATE_BY_CELL)


def gate_own_errors(rows, own, kit):
    return more_own_errors(rows, own, kit, cells=GATE_BY_CELL)


def gate_summary_problems(summary, rows, errs, rel=TIMING_REL):
    return more_summary_problems(summary, rows, errs, rel, cells=GATE_BY_CELL)


def test_latch_deck_sanity_coverage(lat_product, lat):
    """Per cell and arc (GATE->Q, D->Q; RESET_B->Q of dlrtp_2; CLK->GCLK of dlclkp_1): 3 x 3
    points with the kit table's corners per view, a row per table of the arc (four, two
    for RESET_B->Q), both views."""
    need_timing(lat)
    agree(gate_coverage_problems(gate_sanity_rows(lat_product.report), lat.kit))
    assert set(lat.sanity) == {(c.cell, a) for c in GATES for a in c.arcs}
    assert sum(len(v) for v in lat.sanity.values()) == 9 * sum(len(c.arcs) for c in GATES)


def test_latch_deck_sanity_rows_agree(lat_product, lat):
    """Every extracted-view deck_sanity row of the three cells: table_ns against the kit's
    table of its arc, measured_ns against the own run at that point (1 %), error against
    both."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    assert len(rows) == sum(len(GATE_BY_CELL[c].arc_tables_wanted(a)) * len(pts)
                            for (c, a), pts in lat.sanity.items())
    agree(gate_sanity_problems(rows, lat.sanity, lat.kit))


def test_latch_deck_sanity_summary_agrees(lat_product, lat):
    """Each extracted-view summary row of the three cells (per cell, arc and edge: 11 rows)
    re-derived from the own figures: its points, medians, limit and verdict. A row whose
    only problem is an undecided verdict stands on the list of unmet figures by name (as
    for the four flip-flops); any other problem fails, and so does a listed row of these
    cells that is decided now."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    errs = gate_own_errors(rows, lat.sanity, lat.kit)
    summary = gate_summary_rows(lat_product.report, "extracted")
    assert len(summary) == sum(len(v) for v in errs.values()) == 11
    agree_but_listed_undecided(gate_summary_problems(summary, rows, errs),
                               {i for i in listed_undecided() if any(c in i for c in GATE_BY_CELL)})


def test_latch_deck_sanity_planted_rejected(lat_product, lat):
    """Planted in the three cells' extracted rows: every measured_ns, table_ns or error
    times 2; rise and fall swapped; the greatest input transition's rows given for the
    least; the D->Q rows given to GATE->Q and the other way; the RESET_B->Q rows given to
    D->Q; a row dropped, an arc's rows removed (coverage); one row's measured_ns, table_ns
    or error wrong among all (exactly one problem more, naming cell, arc and point)."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")

    def problems(rs):
        return gate_sanity_problems(rs, lat.sanity, lat.kit)
    base = problems(rows)
    check_times2_and_edges_planted(rows, problems)
    max_for_min, n_moved = max_for_min_rows(rows)
    assert_new_problems(problems, max_for_min, base, n_moved)
    swap = {"D->Q": "GATE->Q", "GATE->Q": "D->Q"}
    assert_new_problems(problems, [dict(r, arc=swap.get(r["arc"], r["arc"])) for r in rows], base,
                        sum(1 for r in rows if r["arc"] in swap))
    check_arc_rows_moved(rows, base, problems, "RESET_B->Q", "D->Q")
    check_coverage_planted(gate_sanity_rows(lat_product.report), lambda rs: gate_coverage_problems(rs, lat.kit),
                           ("CLK->GCLK", "D->Q"))
    one_sanity_row_wrong(rows, base, problems)


def test_latch_deck_sanity_summary_planted_rejected(lat_product, lat):
    """Summary medians doubled, a median replaced by its rows' least absolute error,
    verdicts flipped, a row missing, one signed median wrong (exactly one problem more),
    rise and fall swapped."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    errs = gate_own_errors(rows, lat.sanity, lat.kit)
    summary = gate_summary_rows(lat_product.report, "extracted")

    def least_err(s):
        return min(abs(r["error"]) for r in rows if (r["cell"], r["arc"], r["model_set"], r["edge"]) ==
                   (s["cell"], s["arc"], s["model_set"], s["edge"]) and r["quantity"] == "delay")
    least_for_median = [dict(s, median_abs_error=least_err(s)) for s in summary]
    assert len(gate_summary_problems(least_for_median, rows, errs)) == len(summary)
    check_summary_planted(summary, lambda s: gate_summary_problems(s, rows, errs))


def test_latch_sanity_gates_at_their_limits():
    """Synthetic rows of dlrtp_2 (GATE->Q, D->Q, RESET_B->Q) and dlclkp_1 (CLK->GCLK): rows
    just inside and just outside the 1 % timing tolerance; a row of an arc the cell has
    not; D->Q rows given to GATE->Q; coverage with a row too few; the summary rows."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    dlr, icg = GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"], GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"]
    kit, own, rows = {}, {}, []
    for gc in (dlr, icg):
        kit[gc.cell] = {}
        for j, spec in enumerate(gc.arc_specs):
            tabs = {n: _table(tr, ld, lambda a, b, k=k, j=j: 0.2 + 0.1 * j + a + 3 * b + 0.01 * k)
                    for k, n in enumerate(spec.tables)}
            kit[gc.cell][spec.arc] = tabs
            own[(gc.cell, spec.arc)], arc_rows = synthetic_rows(gc.cell, spec.arc, tabs, tr, ld,
                                                                (("extracted", 1.03), ("plain", 0.8)))
            rows += arc_rows
    full = {**kit, GATES[0].cell: {}}
    assert gate_sanity_problems(rows, own, full) == []
    cov = gate_coverage_problems(rows, full)
    assert len(cov) == 2 and all(GATES[0].cell in p for p in cov), cov     # dlxtp_1 has no rows
    k = next(i for i, r in enumerate(rows) if r["arc"] == "RESET_B->Q")
    kd = next(i for i, r in enumerate(rows) if r["arc"] == "CLK->GCLK")
    for idx in (k, kd):
        for f, ok in TIMING_EDGE_FACTORS:
            got = gate_sanity_problems([with_measured(r, f) if i == idx else r for i, r in enumerate(rows)], own, full)
            assert (got == []) is ok, (idx, f, got)
            assert ok or len(got) == 1
    got = gate_sanity_problems(rows + [dict(rows[kd], cell=dlr.cell)], own, full)
    assert len(got) == 1 and "not an arc of the checked cells" in got[0], got
    got = gate_sanity_problems(rows + [dict(rows[k], edge="rise")], own, full)
    assert len(got) == 1 and "has no cell_rise table" in got[0], got
    to_gate = [dict(r, arc="GATE->Q") if r["arc"] == "D->Q" and r["view"] == "extracted" else r for r in rows]
    n_d = sum(1 for r in rows if r["arc"] == "D->Q" and r["view"] == "extracted")
    assert len(gate_sanity_problems(to_gate, own, full)) == n_d
    assert gate_coverage_problems([r for i, r in enumerate(rows) if i != k], full) != cov
    ext = [r for r in rows if r["view"] == "extracted"]
    errs = gate_own_errors(ext, own, full)
    check_synthetic_summary_gates(errs, lambda s: gate_summary_problems(s, ext, errs), 7)
