"""The worst-node report and its compare (bench specification, sections 9, 11 and 12a).

worst_strikes (omen_strike/report) gives, per cell, corner and view, the upset strike with the
least Qcrit. `baseline save` keeps those rows with the baseline as the saving code computed
them (omen_strike/store.py, table baseline_worst); `compare` computes the rows of its
re-measurement with the code that runs it and judges them against the kept rows
(omen_strike/compare.py compare_worst) with the compare tolerance max(0.02 |Q|, 0.1 fC).

Synthetic strikes only (no ngspice). The cases: the selection on unequal inputs in both input
orders, against the greatest (what the planted fault F4 takes); each tolerance term just past
and just inside on each side; one wrong group among several; the minimum and maximum changing
places; a change of the worst strike that is a tie and one that is not; garbled, duplicate and
missing rows; the store keeping, replacing and upgrading the rows; `compare` refusing a
baseline that keeps no rows.
"""
from __future__ import annotations

import itertools
import json
import math
import random
import sqlite3

import pytest

from conftest import run_cli
from omen_strike import config
from omen_strike.compare import compare_strikes, compare_worst, tolerance_fc, worst_row_problem
from omen_strike.errors import ConfigError
from omen_strike.report import worst_strikes
from omen_strike.results import StrikeResult, StrikeSpec
from omen_strike.store import SCHEMA_VERSION, Store, StoreError

LIM = config.limits()
TOL_REL = LIM["compare_tolerance_rel"]
TOL_ABS = LIM["compare_tolerance_abs_fc"]
PAST = 1 + 1e-6
INSIDE = 1 - 1e-6
CELLS = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")
VIEWS = ("extracted", "plain")
GROUPS = sorted((c, "nominal", v) for c in CELLS for v in VIEWS)    # six, in the rows' order
STRIKES = list(itertools.product(("n1", "n2"), (0, 1), ("opaque", "transparent")))


def strike(q, cell=CELLS[0], node="n1", state=0, phase="opaque", view="extracted",
           corner="nominal", status="upset", option_set="default", message=""):
    spec = StrikeSpec(cell=cell, corner=corner, option_set=option_set, view=view, node=node,
                      latch="latch", state=state, phase=phase)
    up = status == "upset"
    return StrikeResult(spec=spec, status=status, qcrit_fc=q if up else None,
                        bracket_fc=(q * 0.998, q) if up else None, transients=12, run="r",
                        cache_key=f"{cell}|{corner}|{view}|{node}|{state}|{phase}|{option_set}",
                        message=message)


def group_strikes(g: int, q_least: float) -> list[StrikeResult]:
    """Eight strikes of group g, all unequal: the least is n1 state 1 opaque at q_least, the
    others from 1.5 x q_least up; the transparent strikes of n2 do not upset."""
    cell, corner, view = GROUPS[g]
    out = []
    for i, (n, s, p) in enumerate(STRIKES):
        if (n, s, p) == ("n1", 1, "opaque"):
            q = q_least
        else:
            q = q_least * (1.5 + 0.25 * i)
        if n == "n2" and p == "transparent":
            out.append(strike(None, cell, n, s, p, view, corner, status="no_upset_to_limit"))
        else:
            out.append(strike(q, cell, n, s, p, view, corner))
    return out


def planted(q_least=None) -> list[StrikeResult]:
    """Six groups; group g's least Qcrit is q_least[g] (default 3 + g fC)."""
    q_least = q_least or [3.0 + g for g in range(len(GROUPS))]
    return [r for g in range(len(GROUPS)) for r in group_strikes(g, q_least[g])]


def ordered(rs, order):
    rs = list(rs)
    if order == "reversed":
        return rs[::-1]
    if order == "shuffled":
        random.Random(7).shuffle(rs)
    return rs


def row_of(r: StrikeResult) -> dict:
    s = r.spec
    return {"cell": s.cell, "corner": s.corner, "view": s.view, "node": s.node, "state": s.state,
            "phase": s.phase, "qcrit_fc": r.qcrit_fc}


def least_and_greatest(rs):
    """Per group, (least, greatest) upset strike, found here by sorting."""
    by = {}
    for r in rs:
        if r.status == "upset":
            by.setdefault((r.spec.cell, r.spec.corner, r.spec.view), []).append(r)
    return {k: (min(v, key=lambda r: r.qcrit_fc), max(v, key=lambda r: r.qcrit_fc))
            for k, v in by.items()}


# ------------------------------------------------------------------ the selection

@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
def test_worst_is_the_least_not_the_greatest_in_any_order(order):
    rs = planted()
    lg = least_and_greatest(rs)
    want = [row_of(lg[k][0]) for k in sorted(lg)]
    greatest = [row_of(lg[k][1]) for k in sorted(lg)]
    # the inputs are unequal: taking the greatest would give other rows in every group
    assert all(a["qcrit_fc"] < b["qcrit_fc"] for a, b in zip(want, greatest))
    got = worst_strikes(ordered(rs, order))
    assert got == want
    assert all(g["node"] == "n1" and g["state"] == 1 and g["phase"] == "opaque" for g in got)
    assert [g["qcrit_fc"] for g in got] == [3.0 + g for g in range(len(GROUPS))]


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_worst_when_least_and_greatest_change_places(order):
    """Swap the Qcrit of each group's least and greatest strike: the row follows the value."""
    rs = planted()
    lg = least_and_greatest(rs)
    for lo, hi in lg.values():
        lo.qcrit_fc, hi.qcrit_fc = hi.qcrit_fc, lo.qcrit_fc
        lo.bracket_fc, hi.bracket_fc = hi.bracket_fc, lo.bracket_fc
    got = worst_strikes(ordered(rs, order))
    assert got == [row_of(lg[k][1]) for k in sorted(lg)]       # the former greatest
    assert all((g["node"], g["state"], g["phase"]) != ("n1", 1, "opaque") for g in got)


# ------------------------------------------------------------------ compare of the rows

def run_worst(base, cur, **tol):
    return compare_worst(worst_strikes(base), worst_strikes(cur), base, cur, **tol)


def moved_least(rs, g, new_q):
    """A copy of rs where group g's least strike reads new_q."""
    out = [StrikeResult(**{**r.__dict__}) for r in rs]
    cell, corner, view = GROUPS[g]
    for r in out:
        s = r.spec
        if (s.cell, s.corner, s.view, s.node, s.state, s.phase) == (cell, corner, view, "n1", 1, "opaque"):
            r.qcrit_fc = new_q
            r.bracket_fc = (new_q * 0.998, new_q)
    return out


def test_tolerance_terms_bind_where_the_cases_say():
    # group 0: least 3 fC (floor 0.1 fC binds); the relative case uses a least of 30 fC
    assert TOL_REL * 3.0 < TOL_ABS < TOL_REL * 30.0


@pytest.mark.parametrize("order", ["as_is", "reversed"])
@pytest.mark.parametrize("g", [0, 3, 5])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("term", ["relative", "floor"])
def test_one_group_just_past_or_inside(term, sign, where, g, order):
    q_least = [3.0 + i for i in range(len(GROUPS))]
    q_least[g] = 30.0 if term == "relative" else 3.0
    base = planted(q_least)
    tol = tolerance_fc(q_least[g], TOL_REL, TOL_ABS)
    new_q = q_least[g] + sign * tol * (PAST if where == "past" else INSIDE)
    cur = ordered(moved_least(base, g, new_q), order)
    out = run_worst(base, cur)
    assert out.matched == len(GROUPS)
    if where == "inside":
        assert out.ok and out.flags == [] and out.passed == len(GROUPS) and out.notes == []
        return
    assert not out.ok and out.passed == len(GROUPS) - 1
    assert len(out.flags) == 1
    f = out.flags[0]
    assert f.kind == "moved" and f.ident == GROUPS[g]
    assert f.tolerance_fc == pytest.approx(tol, rel=1e-12)
    assert f.delta_fc == pytest.approx(sign * tol * PAST, rel=1e-9)
    cell = GROUPS[g][0]
    for part in (f"{cell} nominal {GROUPS[g][2]}", f"from {q_least[g]:g} fC (node n1 state 1 opaque)",
                 f"to {new_q:g} fC (node n1 state 1 opaque)", "counts because",
                 "relative term 0.02 x 30 fC" if term == "relative" else "absolute floor 0.1 fC"):
        assert part in f.text, (part, f.text)


def test_exactly_at_the_limit_passes():
    # binary-exact: floor 0.25 fC binds at a least of 2 fC
    base = planted([2.0] * len(GROUPS))
    for q in (2.25, 1.75):
        assert run_worst(base, moved_least(base, 1, q), tol_rel=0.02, tol_abs_fc=0.25).ok
    for q in (math.nextafter(2.25, 3.0), math.nextafter(1.75, 0.0)):
        out = run_worst(base, moved_least(base, 1, q), tol_rel=0.02, tol_abs_fc=0.25)
        assert [f.kind for f in out.flags] == ["moved"]


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_least_and_greatest_change_places_every_group_is_flagged(order):
    """What F4 does: the current rows name each group's greatest strike; the strikes do not move."""
    base = planted()
    lg = least_and_greatest(base)
    max_rows = [row_of(lg[k][1]) for k in sorted(lg)]
    cur = ordered(base, order)
    out = compare_worst(worst_strikes(base), max_rows, base, cur)
    assert compare_strikes(base, cur).ok                  # no strike moved
    assert not out.ok and out.matched == len(GROUPS) and out.passed == 0
    assert [f.kind for f in out.flags] == ["moved"] * len(GROUPS)
    for f, k in zip(out.flags, sorted(lg)):
        lo, hi = lg[k]
        assert f.ident == k
        assert f.delta_fc == pytest.approx(hi.qcrit_fc - lo.qcrit_fc)
        assert f"from {lo.qcrit_fc:g} fC (node {lo.spec.node} state {lo.spec.state}" in f.text
        assert f"to {hi.qcrit_fc:g} fC (node {hi.spec.node} state {hi.spec.state}" in f.text
        assert (f"the strike now named read {hi.qcrit_fc:g} fC in the baseline, and the baseline's "
                f"worst strike reads {lo.qcrit_fc:g} fC in this run") in f.text


def test_rows_as_given_are_compared_not_recomputed():
    """The baseline's rows are taken as kept: rows naming the greatest, compared with rows
    computed correctly from the same strikes, are flagged the other way."""
    base = planted()
    lg = least_and_greatest(base)
    max_rows = [row_of(lg[k][1]) for k in sorted(lg)]
    out = compare_worst(max_rows, worst_strikes(base), base, base)
    assert [f.kind for f in out.flags] == ["moved"] * len(GROUPS)
    assert all(f.delta_fc < 0 for f in out.flags)


def test_a_changed_worst_strike_decided_on_both_sides_is_flagged():
    # group 0 least n1/1/opaque at 10 fC (tolerance 0.2 fC); put n1/0/opaque at 10.5 fC
    base = planted([10.0] + [4.0 + i for i in range(1, len(GROUPS))])
    a = ("n1", 1, "opaque")
    b = ("n1", 0, "opaque")

    def at(rs, which, q):
        out = [StrikeResult(**{**r.__dict__}) for r in rs]
        for r in out:
            s = r.spec
            if (s.cell, s.corner, s.view, s.node, s.state, s.phase) == (*GROUPS[0], *which):
                r.qcrit_fc, r.bracket_fc = q, (q * 0.998, q)
        return out
    base = at(base, b, 10.5)
    # now b reads 9.9 fC (0.1 below the baseline's worst: within the tolerance) and a 10.15
    cur = at(at(base, b, 9.9), a, 10.15)
    out = run_worst(base, cur)
    assert [f.kind for f in out.flags] == ["node"] and out.flags[0].ident == GROUPS[0]
    t = out.flags[0].text
    assert "from node n1 state 1 opaque (10 fC) to node n1 state 0 opaque (9.9 fC)" in t, t
    assert "told apart beyond the tolerance in the baseline and in this run" in t, t
    # a tie in the baseline (b at 10.1, within 0.2 of 10): a note, not a flag
    base_tie = at(base, b, 10.1)
    cur_tie = at(at(base_tie, b, 10.05), a, 10.15)
    out = run_worst(base_tie, cur_tie)
    assert out.ok and out.passed == len(GROUPS)
    assert len(out.notes) == 1 and "in the baseline the two strikes lie within the tolerance" in out.notes[0]
    # a tie in this run (a 10.15, b 9.98 there; b at 10.5 in the baseline): a note, not a flag
    cur_tie = at(at(base, b, 9.98), a, 10.15)
    out = run_worst(base, cur_tie)
    assert out.ok and len(out.notes) == 1 and "in this run the two strikes lie" in out.notes[0]
    # the baseline's worst strike no longer upsets: the change cannot be a tie
    cur_gone = at(base, b, 9.95)
    for r in cur_gone:
        s = r.spec
        if (s.cell, s.corner, s.view, s.node, s.state, s.phase) == (*GROUPS[0], *a):
            r.status, r.qcrit_fc, r.bracket_fc = "no_upset_to_limit", None, None
    out = run_worst(base, cur_gone)
    assert [f.kind for f in out.flags] == ["node"]
    assert "the baseline's worst strike reads no upset in this run" in out.flags[0].text


def test_a_change_of_the_worst_strike_moving_beyond_the_tolerance_is_one_flag():
    base = planted()
    cur = moved_least(base, 2, 100.0)              # group 2's least is now another strike
    out = run_worst(base, cur)
    assert len(out.flags) == 1 and out.flags[0].kind == "moved" and out.flags[0].ident == GROUPS[2]


GARBLES = {
    "qcrit missing": lambda r: {k: v for k, v in r.items() if k != "qcrit_fc"},
    "node missing": lambda r: {k: v for k, v in r.items() if k != "node"},
    "qcrit a string": lambda r: {**r, "qcrit_fc": str(r["qcrit_fc"])},
    "qcrit nan": lambda r: {**r, "qcrit_fc": float("nan")},
    "qcrit negative": lambda r: {**r, "qcrit_fc": -r["qcrit_fc"]},
    "qcrit zero": lambda r: {**r, "qcrit_fc": 0.0},
    "qcrit null": lambda r: {**r, "qcrit_fc": None},
    "state 2": lambda r: {**r, "state": 2},
    "state true": lambda r: {**r, "state": True},
    "phase empty": lambda r: {**r, "phase": ""},
    "not a dict": lambda r: [r["cell"], r["qcrit_fc"]],
}


@pytest.mark.parametrize("side", ["baseline", "current"])
@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_a_garbled_row_fails_with_a_message(garble, side):
    base = planted()
    rows_b, rows_c = worst_strikes(base), worst_strikes(base)
    rows = rows_b if side == "baseline" else rows_c
    rows[4] = GARBLES[garble](rows[4])
    assert worst_row_problem(rows[4]) is not None
    out = compare_worst(rows_b, rows_c, base, base)
    assert not out.ok
    kinds = [f.kind for f in out.flags]
    assert "garbled" in kinds, kinds
    f = out.flags[kinds.index("garbled")]
    assert "cannot be compared" in f.text and "never a pass" in f.text
    want_side = "baseline's" if side == "baseline" else "current run's"
    assert want_side in f.text, f.text
    # the other five groups pass; the garbled group is never one of them
    assert out.passed == len(GROUPS) - 1
    if garble not in ("not a dict",):
        assert f.ident == GROUPS[4]


@pytest.mark.parametrize("side", ["baseline", "current"])
def test_a_missing_row_fails_with_a_message(side):
    base = planted()
    rows_b, rows_c = worst_strikes(base), worst_strikes(base)
    (rows_b if side == "baseline" else rows_c).pop(3)
    out = compare_worst(rows_b, rows_c, base, base)
    want = "missing_in_baseline" if side == "baseline" else "missing_in_current"
    assert [f.kind for f in out.flags] == [want] and out.flags[0].ident == GROUPS[3]
    assert out.passed == len(GROUPS) - 1
    # no rows kept at all, against rows of this run: every group fails
    out = compare_worst([], worst_strikes(base), base, base)
    assert [f.kind for f in out.flags] == ["missing_in_baseline"] * len(GROUPS)


def test_a_duplicate_row_fails():
    base = planted()
    rows = worst_strikes(base)
    rows.append(dict(rows[1]))
    out = compare_worst(rows, worst_strikes(base), base, base)
    assert [f.kind for f in out.flags] == ["duplicate"] and out.flags[0].ident == GROUPS[1]
    assert out.passed == len(GROUPS) - 1


def test_no_upset_anywhere_is_nothing_to_compare():
    rs = [strike(None, status="no_upset_to_limit")]
    out = compare_worst(worst_strikes(rs), worst_strikes(rs), rs, rs)
    assert out.ok and out.matched == 0


@pytest.mark.parametrize("tol", [{"tol_rel": -0.02}, {"tol_abs_fc": float("nan")}, {"tol_rel": "0.02"}])
def test_bad_tolerance_is_refused(tol):
    base = planted()
    with pytest.raises(ConfigError, match="compare tolerance"):
        run_worst(base, base, **tol)


def test_outcome_with_a_worst_flag_fails_and_prints_it_apart_from_the_strike_flags():
    base = planted()
    out = compare_strikes(base, base)
    assert out.ok
    out.worst = run_worst(base, moved_least(base, 0, 50.0))
    assert not out.ok and out.exit_code == 1
    text = out.format()
    lines = text.splitlines()
    assert lines[0].startswith(f"compare: {len(base)} strikes matched, {len(base)} within tolerance, 0 flagged")
    assert lines[1].startswith("compare worst-node report: 6 rows matched, 5 within tolerance, 1 flagged")
    assert lines[2].startswith(f"  WORST moved: {' '.join(GROUPS[0])}: ")
    assert not any(ln.startswith("  FLAG ") for ln in lines)
    out.worst = run_worst(base, base)
    assert out.ok and out.exit_code == 0


# ------------------------------------------------------------------ the store keeps the rows

def finished_run(st: Store, rs) -> str:
    r = st.new_run("measure", "m", corner="nominal")
    for s in rs:
        st.put_strike(r, s)
    st.finish_run(r)
    return r


def test_store_keeps_the_rows_as_given_and_replaces_them(tmp_path):
    st = Store(tmp_path)
    base = planted()
    r = finished_run(st, base)
    rows = worst_strikes(base)
    st.save_baseline("b", r, worst=rows)
    assert st.baseline_worst("b") == rows
    lg = least_and_greatest(base)
    max_rows = [row_of(lg[k][1]) for k in sorted(lg)]
    with pytest.raises(StoreError, match="baseline 'b' exists"):
        st.save_baseline("b", r, worst=max_rows)
    st.save_baseline("b", r, replace=True, worst=max_rows)
    assert st.baseline_worst("b") == max_rows          # kept as given, not recomputed
    st.save_baseline("b", r, replace=True)             # saved without rows: none kept
    assert st.baseline_worst("b") is None
    st.save_baseline("c", r, worst=[])
    assert st.baseline_worst("c") == []
    assert [(b["name"], b["worst"]) for b in st.baselines()] == [("b", False), ("c", True)]
    with pytest.raises(StoreError, match="no baseline 'd'"):
        st.baseline_worst("d")
    with pytest.raises(StoreError, match="worst-node report must be a list of rows"):
        st.save_baseline("e", r, worst={"cell": "x"})
    with pytest.raises(StoreError, match="worst-node report must be a list of rows"):
        st.save_baseline("e", r, worst=[1.0])
    with pytest.raises(StoreError, match="cannot be stored as JSON"):
        st.save_baseline("e", r, worst=[{"qcrit_fc": float("nan")}])
    assert [b["name"] for b in st.baselines()] == ["b", "c"]
    st.close()


@pytest.mark.parametrize("stored, match", [("{not json", "cannot be read as JSON"),
                                           ('{"cell": "x"}', "is dict, not a list of rows")])
def test_store_refuses_an_unreadable_report(tmp_path, stored, match):
    st = Store(tmp_path)
    r = finished_run(st, planted())
    st.save_baseline("b", r, worst=worst_strikes(planted()))
    st.close()
    con = sqlite3.connect(tmp_path / "results.sqlite")
    con.execute("UPDATE baseline_worst SET rows = ? WHERE name = 'b'", (stored,))
    con.commit()
    con.close()
    with Store(tmp_path) as st, pytest.raises(StoreError, match=f"baseline 'b'.*{match}"):
        st.baseline_worst("b")


def test_a_version_2_store_is_upgraded_and_its_baselines_keep_no_rows(tmp_path):
    st = Store(tmp_path)
    r = finished_run(st, planted())
    st.save_baseline("old", r)
    st.close()
    con = sqlite3.connect(tmp_path / "results.sqlite")
    con.execute("DROP TABLE baseline_worst")
    con.execute("PRAGMA user_version = 2")
    con.commit()
    con.close()
    with Store(tmp_path) as st:
        assert st.baseline_worst("old") is None
        st.save_baseline("new", r, worst=worst_strikes(planted()))
        assert len(st.baseline_worst("new")) == len(GROUPS)
    con = sqlite3.connect(tmp_path / "results.sqlite")
    assert con.execute("PRAGMA user_version").fetchone()[0] == SCHEMA_VERSION == 3
    con.close()
    # a current store that lost the table is damaged, not upgraded
    con = sqlite3.connect(tmp_path / "results.sqlite")
    con.execute("DROP TABLE baseline_worst")
    con.commit()
    con.close()
    with pytest.raises(StoreError, match="results.sqlite.*missing tables baseline_worst"):
        Store(tmp_path)


# ------------------------------------------------------------------ the commands (no ngspice)

def test_baseline_save_keeps_the_rows_this_code_computes(tmp_path):
    base = planted()
    with Store(tmp_path) as st:
        finished_run(st, ordered(base, "shuffled"))
    p = run_cli(tmp_path, "baseline", "save", "b")
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"with its worst-node report of {len(GROUPS)} rows" in p.stdout, p.stdout
    with Store(tmp_path) as st:
        assert st.baseline_worst("b") == worst_strikes(base)


def test_compare_refuses_a_baseline_that_keeps_no_rows(tmp_path):
    with Store(tmp_path) as st:
        r = finished_run(st, planted())
        st.save_baseline("old", r)                     # as a baseline saved before
        n_runs = len(st.runs())
    p = run_cli(tmp_path, "compare", "old")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "baseline 'old'" in p.stderr and "keeps no worst-node report" in p.stderr, p.stderr
    assert "the compare is not made" in p.stderr and "baseline save" in p.stderr, p.stderr
    assert "compare:" not in p.stdout, p.stdout
    with Store(tmp_path) as st:
        assert len(st.runs()) == n_runs                # refused before anything was measured


def test_compare_refuses_an_unreadable_report(tmp_path):
    with Store(tmp_path) as st:
        r = finished_run(st, planted())
        st.save_baseline("b", r, worst=worst_strikes(planted()))
    con = sqlite3.connect(tmp_path / "results.sqlite")
    con.execute("UPDATE baseline_worst SET rows = ? WHERE name = 'b'", (json.dumps({"x": 1})[:-1],))
    con.commit()
    con.close()
    p = run_cli(tmp_path, "compare", "b")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "baseline 'b'" in p.stderr and "cannot be read as JSON" in p.stderr, p.stderr
    assert "compare:" not in p.stdout, p.stdout
