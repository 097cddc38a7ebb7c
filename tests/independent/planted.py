"""Planted figures: the helpers that plant wrong entries in a copy of the written Liberty
(_in_cell, _swap, _reparse) or wrong rows among the report's rows and see each check reject
them, one wrong item among several giving exactly one problem more; and a synthetic Table."""
from __future__ import annotations

import re

from conftest import CELL

from .common import IndependentError
from .liberty_read import parse_liberty_text, Table


def _reparse(text: str, name: str):
    return parse_liberty_text(text, name)


def _cell_span(text: str, cell: str = CELL) -> tuple[int, int]:
    """Start and end of the group of `cell` in a Liberty text (to the next cell group)."""
    m = re.search(r'^\s*cell \("' + re.escape(cell) + r'"\)', text, re.M)
    if not m:
        raise IndependentError(f"planted: no cell group {cell}")
    nxt = re.compile(r"^\s*cell \(", re.M).search(text, m.end())
    return m.start(), (nxt.start() if nxt else len(text))


def _in_cell(text: str, a: str, b: str, cell: str = CELL) -> str:
    """`text` with the one `a` of the group of `cell` replaced by `b`."""
    s, e = _cell_span(text, cell)
    if text[s:e].count(a) != 1:
        raise IndependentError(f"planted: {a!r} occurs {text[s:e].count(a)} times in cell {cell}")
    return text[:s] + text[s:e].replace(a, b) + text[e:]


def _swap(text: str, a: str, b: str) -> str:
    if a not in text or b not in text:
        raise IndependentError(f"planted: {a!r} or {b!r} not in the text")
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def one_row_wrong_of_several(rows: list[dict], clean: list[int], base: list[str], problems,
                             names) -> None:
    """Plant one wrong row at a time among all rows (measured_ns x 2 at the first clean row,
    table_ns x 2 at the middle one, error x 2 + 0.01 at the last): `problems` of the rows must
    give exactly one problem more than `base`, and it must hold `names(row)`."""
    assert len(clean) >= 3
    k1, k2, k3 = clean[0], clean[len(clean) // 2], clean[-1]
    for k, planted in ((k1, {"measured_ns": 2 * rows[k1]["measured_ns"]}),
                       (k2, {"table_ns": rows[k2]["table_ns"] * 2}),
                       (k3, {"error": rows[k3]["error"] * 2 + 0.01})):
        one = [dict(r, **planted) if i == k else r for i, r in enumerate(rows)]
        got = problems(one)
        new = [x for x in got if x not in base]
        assert len(got) == len(base) + 1 and len(new) == 1, planted
        assert names(rows[k]) in new[0], new


def _table(tr, ld, f):
    return Table("t", list(tr), list(ld), [[f(a, b) for b in ld] for a in tr])


def check_times2_and_edges_planted(rows: list[dict], problems) -> None:
    """Every row's measured_ns or table_ns times 2 (its error with it): a problem per row;
    every error times 2: a problem per row but at most 2 (an error of 0 stays 0); rise and
    fall swapped: a problem for at least half the rows."""
    n = len(rows)
    other = {"rise": "fall", "fall": "rise"}
    times2_meas = [dict(r, measured_ns=2 * r["measured_ns"], error=(2 * r["measured_ns"] - r["table_ns"]) / r["table_ns"])
                   for r in rows]
    times2_table = [dict(r, table_ns=2 * r["table_ns"], error=(r["measured_ns"] - 2 * r["table_ns"]) / (2 * r["table_ns"]))
                    for r in rows]
    assert len(problems(times2_meas)) == n
    assert len(problems(times2_table)) == n
    assert len(problems([dict(r, error=2 * r["error"]) for r in rows])) >= n - 2
    assert len(problems([dict(r, edge=other[r["edge"]]) for r in rows])) >= n // 2


def max_for_min_rows(rows: list[dict]) -> tuple[list[dict], int]:
    """The rows with the greatest input transition's rows given for the least and the
    other way, and how many rows that moved."""
    trs = sorted({r["input_transition_ns"] for r in rows})
    flip = {trs[0]: trs[-1], trs[-1]: trs[0]}
    return ([dict(r, input_transition_ns=flip.get(r["input_transition_ns"], r["input_transition_ns"]))
             for r in rows], sum(1 for r in rows if r["input_transition_ns"] in flip))


def assert_new_problems(problems, planted: list[dict], base: list[str], n: int) -> None:
    """`problems(planted)` has exactly n > 0 problems that `base` has not."""
    new = [x for x in problems(planted) if x not in base]
    assert len(new) == n > 0, new


def check_arc_rows_moved(rows: list[dict], base: list[str], problems, arc: str, to: str) -> None:
    """The rows of `arc` given to arc `to`: one problem more per row moved."""
    assert_new_problems(problems, [dict(r, arc=to) if r["arc"] == arc else r for r in rows], base,
                        sum(1 for r in rows if r["arc"] == arc))


def check_coverage_planted(all_rows: list[dict], coverage, arcs) -> None:
    """A row dropped, and the rows of each arc of `arcs` removed: coverage problems."""
    assert coverage(all_rows[1:]) != []
    for a in arcs:
        assert coverage([r for r in all_rows if r["arc"] != a]) != []


def one_sanity_row_wrong(rows: list[dict], base: list[str], problems) -> None:
    """one_row_wrong_of_several over the rows that agree alone, the new problem naming the
    row's cell, arc, model set, view, edge, quantity and input transition."""
    clean = [i for i, r in enumerate(rows) if not problems([r])]

    def names(r):
        return (f"{r['cell']} {r['arc']} {r['model_set']} extracted {r['edge']} {r['quantity']} "
                f"at {r['input_transition_ns']} ns")
    one_row_wrong_of_several(rows, clean, base, problems, names)


def check_summary_planted(summary: list[dict], problems) -> None:
    """Summary medians doubled, verdicts flipped: a problem per row; a row missing, the
    middle row's signed median wrong: one problem more each; rise and fall swapped: at
    least a problem per row."""
    n = len(summary)
    base = problems(summary)
    assert len(problems([dict(s, median_abs_error=2 * s["median_abs_error"]) for s in summary])) == n
    assert len(problems([dict(s, met=not s["met"]) for s in summary])) == n
    assert len(problems(summary[1:])) == len(base) + 1
    k = n // 2
    one = [dict(s, signed_median_error=2 * s["signed_median_error"] + 0.01) if i == k else s
           for i, s in enumerate(summary)]
    assert len(problems(one)) == len(base) + 1
    other = {"rise": "fall", "fall": "rise"}
    assert len(problems([dict(s, edge=other[s["edge"]]) for s in summary])) >= n


def _cell_starts(text: str) -> list[int]:
    return [m.start() for m in re.finditer(r"^\s*cell \(", text, re.M)]


def _span(text: str, cell: str) -> tuple:
    return _cell_span(text, cell)
